import pytest

from optal import ROOT
from optal.draw import DrawError, check_breaks, draw
from optal.fold import fold
from optal.netlist import read_cdl
from optal.place import place
from optal.route import route_cell

from .conftest import LOGIC_CASES

# Widths in sites that the template gives each cell, the kit's where it has the same cell. op12_ha_1 has seven
# gate columns and six nodes of odd degree in its n network, so two breaks; op12_pri_1 has five gate columns and one
# break between its 0.42 um and 0.65 um n fingers.
EXPECTED = {"op12_inv_1": 3, "op12_a21oi_1": 4, "op12_maj3_1": 7, "op12_fa_1": 16, "op12_conb_1": 3, "op12_tap_1": 1,
            "op12_fill_1": 1, "op12_inv_4": 5, "op12_buf_2": 4, "op12_ha_1": 10, "op12_pri_1": 7}
LISTED_MISSES = {
    "op12_buf_2": "at 4 sites the router leaves X and ab crowding each other after 8 rip-up passes, because ab runs "
                  "from the diffusion at the cell side to both output gates around X's contact, so the build widens "
                  "the cell by a column",
    "op12_fa_1": "no placement routes at 16 sites with the present router, so a second column at the diffusion "
                 "break gives li1 a track through the gate contact channel",
}
MISSES = ROOT / "build" / "report" / "width_misses.txt"
BREAK_CASE = next(path for path in LOGIC_CASES if path.stem == "inv_nand2")


def sites(cell, template):
    return cell.width // template.site_width


def test_drawn_width_is_the_placements(library, template):
    for name, (cell, _) in library.items():
        columns = cell.placement.width if cell.placement else 0
        assert cell.width == (template.width_of(columns) if cell.placement else template.site_width), name


def test_library_widths(library, template):
    found = []
    for name, (cell, _) in library.items():
        wanted = EXPECTED[name]
        if sites(cell, template) == wanted:
            assert name not in LISTED_MISSES, f"{name} now meets its width and leaves the list of misses"
            continue
        assert name in LISTED_MISSES, f"{name} is {sites(cell, template)} sites wide against {wanted}"
        found.append(f"{name}: {sites(cell, template)} sites against {wanted}; {LISTED_MISSES[name]}")
    MISSES.parent.mkdir(parents=True, exist_ok=True)
    MISSES.write_text("\n".join([f"cells wider than the template's count, {len(found)}"] + found) + "\n")


def test_a_lone_gate_beside_a_break_and_a_two_gate_run_take_six_sites(template):
    netlist = read_cdl(BREAK_CASE)
    fingers = fold(netlist, template)
    placement = place(fingers, gap=template.break_columns)
    assert placement.breaks == 1
    cell = route_cell(draw(netlist, fingers, placement, template), template)
    assert sites(cell, template) == 6


def test_gates_just_inside_the_break_pitch_are_refused(template):
    netlist = read_cdl(BREAK_CASE)
    placement = place(fold(netlist, template), gap=template.break_columns)
    lone = next(column for column in placement.columns if column.gate == "A")
    others = [column for column in placement.columns if column is not lone]
    neighbour = min(others, key=lambda column: abs(column.position - lone.position))
    step = 1 if neighbour.position > lone.position else -1
    centres = {column.position: column.position * template.site_width for column in placement.columns}
    centres[neighbour.position] = centres[lone.position] + step * template.break_pitch
    check_breaks(netlist.name, placement, centres, template)
    centres[neighbour.position] -= step * template.grid * 2  # 0.93 um apart
    with pytest.raises(DrawError, match="930 nm apart"):
        check_breaks(netlist.name, placement, centres, template)


def test_logic_cases_build(logic_cells, template, capsys):
    widths = {name: sites(cell, template) for name, cell in logic_cells.items()}
    with capsys.disabled():
        print("\nlogic cases, width in sites: " + ", ".join(f"{name} {count}" for name, count in widths.items()))
    assert all(count >= 2 for count in widths.values())
