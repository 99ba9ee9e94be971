import os
import re
from pathlib import Path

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
            "op12_fill_1": 1, "op12_inv_4": 5, "op12_buf_2": 4, "op12_ha_1": 10, "op12_pri_1": 7,
            "op12_inv_2": 3, "op12_inv_8": 9, "op12_buf_4": 6}
LISTED_MISSES = {
    "op12_buf_4": "at 6 sites X and ab still crowd each other after 8 rip-up passes and after 24, as in op12_buf_2, "
                  "so the build widens the cell by a column",
    "op12_buf_2": "at 4 sites the router leaves X and ab crowding each other after 8 rip-up passes, and after 40, "
                  "because ab runs from the diffusion at the cell side to both output gates around X's contact, so "
                  "the build widens the cell by a column",
    "op12_fa_1": "no placement routes at 16 sites with the present router, nor with 24 rip-up passes (A, B, CIN, "
                 "COUT, SUM, cb, nc2, pc2 and sb still crowd), so a second column at the diffusion break gives li1 "
                 "a track through the gate contact channel",
}
MISSES = ROOT / "build" / "report" / "width_misses.txt"
WIDTHS = ROOT / "build" / "report" / "widths.txt"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / \
    "sky130_fd_sc_hd.lef"
# The kit's cell of the same function and drive, where it has one.
KIT = {"op12_inv_1": "inv_1", "op12_a21oi_1": "a21oi_1", "op12_maj3_1": "maj3_1", "op12_fa_1": "fa_1",
       "op12_conb_1": "conb_1", "op12_tap_1": "tap_1", "op12_fill_1": "fill_1", "op12_inv_4": "inv_4",
       "op12_buf_2": "buf_2", "op12_ha_1": "ha_1", "op12_inv_2": "inv_2", "op12_inv_8": "inv_8",
       "op12_buf_4": "buf_4", "a21oi": "a21oi_1", "a21oi_2": "a21oi_2", "a31oi": "a31oi_1",
       "and2": "and2_1", "aoi22": "a22oi_1", "buf": "buf_1", "inv_wide": "inv_4", "mux2i": "mux2i_1",
       "nand2": "nand2_1", "nand2_2": "nand2_2", "nand3": "nand3_1", "nor2": "nor2_1", "nor2_2": "nor2_2",
       "nor3": "nor3_1", "o21ai": "o21ai_1", "o21ai_2": "o21ai_2", "o22ai": "o22ai_1", "o31ai": "o31ai_1",
       "xnor2": "xnor2_1", "xor2": "xor2_1"}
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


def kit_sites(template):
    """{kit cell: width in its own sites of 0.46 um} from the kit's LEF."""
    text = KIT_LEF.read_text()
    found = {}
    for name, width in re.findall(r"^MACRO sky130_fd_sc_hd__(\S+)\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", text, re.M | re.S):
        found[name] = round(float(width) * 1000) // template.site_width
    return found


def width_rows(cells, template, kit):
    """A line for each cell: its template count, its built width and met1 jumpers, the kit cell's width, and where
    the built cell is wider, the errors of the placements of the template's width."""
    rows, misses = [], []
    for name, cell in cells.items():
        count = template.width_of(cell.placement.width - cell.placement.crossings) // template.site_width \
            if cell.placement else sites(cell, template)
        theirs = KIT.get(name)
        kit_text = f"{kit[theirs]} ({theirs})" if theirs in kit else "none"
        rows.append(f"{name}: template {count}, built {sites(cell, template)}, met1 jumpers {cell.met1_jumpers}, "
                    f"kit {kit_text}")
        if sites(cell, template) > count:
            tried = "; ".join(sorted(set(cell.narrow_failures))) or "no error kept"
            misses.append(f"{name}: {sites(cell, template)} sites against {count}; at {count} sites: {tried}")
    return rows, misses


def test_every_cell_and_case_beside_the_kit(library, logic_cells, template):
    kit = kit_sites(template)
    assert kit["inv_1"] == 3 and kit["fa_1"] == 16
    cells = {name: cell for name, (cell, _) in library.items()} | logic_cells
    rows, misses = width_rows(cells, template, kit)
    WIDTHS.parent.mkdir(parents=True, exist_ok=True)
    WIDTHS.write_text("\n".join(["cells and logic cases: template count, built width in sites, met1 jumpers, kit"]
                                + rows) + "\n")
    case_misses = [line for line in misses if not line.startswith("op12_")]
    with MISSES.open("a") as handle:
        handle.write("\n".join([f"logic cases wider than the template's count, {len(case_misses)}"]
                               + case_misses) + "\n")
    assert len(rows) == len(cells)


def test_a_cell_built_wider_lists_the_errors_at_the_template_width(template):
    from types import SimpleNamespace
    placement = SimpleNamespace(width=4, crossings=1)
    wider = SimpleNamespace(placement=placement, width=5 * template.site_width, met1_jumpers=2,
                            narrow_failures=["nor2: net Y cannot be routed"])
    fitting = SimpleNamespace(placement=SimpleNamespace(width=2, crossings=0), width=3 * template.site_width,
                              met1_jumpers=0, narrow_failures=[])
    rows, misses = width_rows({"nor2": wider, "nand2": fitting}, template, {"nor2_1": 3, "nand2_1": 3})
    assert rows == ["nor2: template 4, built 5, met1 jumpers 2, kit 3 (nor2_1)",
                    "nand2: template 3, built 3, met1 jumpers 0, kit 3 (nand2_1)"]
    assert misses == ["nor2: 5 sites against 4; at 4 sites: nor2: net Y cannot be routed"]
