import re
import subprocess
import sys

import pytest

from optal import ROOT
from optal.block import taps
from optal.tech import read_layermap, read_rules

PLACED = ROOT / "tests" / "cases" / "taps" / "3_place.def"  # from a flow run on the chain
BUILT = ROOT / "build" / "block" / "3_place.def"
STEP = 0.005
SITE = 0.46

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40020 4080 ) ;
ROW ROW_0 op12 0 0 N DO 87 BY 1 STEP 460 0 ;
COMPONENTS {count} ;
{components}
END COMPONENTS
END DESIGN
"""


def view(master):
    return taps.read_view(master, taps.LEF, taps.GDS, read_layermap())


def limit():
    return read_rules().um("LU.2")


def inverter_at(distance):
    """x of an op12_inv_1 whose diffusion reaches distance from the contacts of a tap at x = 0"""
    tap, inverter = view("op12_tap_1"), view("op12_inv_1")
    contact = max(x for x, _ in tap.p_contacts + tap.n_contacts)
    right = max(x for polygon in inverter.n_diffusion + inverter.p_diffusion for x, _ in polygon.points)
    return round(contact + distance - right, 3)


def row(cells):
    """One N row with a tap at x = 0, cells [(name, x)] of op12_inv_1, and fill up to each cell. A cell off the
    site grid is left a gap of under a site, which the cells' nwell overhang of 0.19 um closes below 0.38 um."""
    width = view("op12_inv_1").width
    lines = ["    - tap op12_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;"]
    lines += [f"    - {name} op12_inv_1 + PLACED ( {round(x * 1000)} 0 ) N ;" for name, x in cells]
    edge, count = SITE, 0
    for start in sorted(x for _, x in cells):
        while edge + SITE <= start + 1e-9:
            lines.append(f"    - fill_{count} op12_fill_1 + SOURCE DIST + PLACED ( {round(edge * 1000)} 0 ) N ;")
            edge, count = edge + SITE, count + 1
        edge = start + width
    return DEF.format(count=len(lines), components="\n".join(lines))


def check(tmp_path, text, *options):
    path = tmp_path / "3_place.def"
    path.write_text(text)
    return taps.main([str(path), *options])


def distance(line):
    return float(re.search(r"diffusion ([\d.]+) um", line)[1])


def test_the_built_block_passes():
    run = subprocess.run([sys.executable, "-m", "optal.block.taps", str(BUILT)], capture_output=True, text=True,
                         cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("taps: worst of ")
    assert distance(run.stdout) <= limit()


def test_a_removed_tap_puts_cells_beyond_the_distance(tmp_path, capsys):
    text = PLACED.read_text()
    assert check(tmp_path, text) == 0
    capsys.readouterr()

    count = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M)[1])
    text = re.sub(r"^\s*- TAP_TAPCELL_ROW_0_1 .*\n", "", text, flags=re.M)
    text = text.replace(f"COMPONENTS {count} ;", f"COMPONENTS {count - 1} ;")
    assert check(tmp_path, text) == 1
    worst = capsys.readouterr().err.splitlines()[1]
    assert worst.startswith("taps: block2/tie (op12_conb_1)")
    assert distance(worst) > limit()


@pytest.mark.parametrize("step, status", [(-STEP, 0), (STEP, 1)])
def test_a_cell_just_inside_and_just_past_the_distance(tmp_path, capsys, step, status):
    assert check(tmp_path, row([("u", inverter_at(limit() + step))])) == status
    output = capsys.readouterr()
    assert distance(output.out + output.err) == pytest.approx(limit() + step, abs=1e-6)
    assert "u (op12_inv_1)" in output.out + output.err


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_two_cells_is_named_in_either_order(tmp_path, capsys, order):
    cells = [("near", 4 * SITE), ("far", inverter_at(limit() - 1))][::order]
    assert check(tmp_path, row(cells)) == 0
    output = capsys.readouterr().out
    assert "worst of 2 cells is far (op12_inv_1)" in output
    assert distance(output) == pytest.approx(limit() - 1, abs=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS"),
    (lambda text: text.split("COMPONENTS")[0], "no COMPONENTS"),
    (lambda text: text.replace(" N ;\n    - u ", " N ;\n    - u op12_inv_1 + PLACED ( 2760\n    - v "), "cannot read"),
    (lambda text: text.replace("PLACED ( 2760 0 ) N", "UNPLACED"), "is not placed"),
    (lambda text: text.replace("u op12_inv_1", "u op12_nand9_1"), "op12_nand9_1 has no LEF"),
    (lambda text: text.replace("tap op12_tap_1 + SOURCE DIST + FIXED", "tap op12_fill_1 + SOURCE DIST + PLACED"),
     "has no tap"),
])
def test_a_garbled_def_fails(tmp_path, capsys, edit, message):
    text = row([("u", 6 * SITE)])
    assert check(tmp_path, text) == 0
    capsys.readouterr()
    assert check(tmp_path, edit(text)) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert output.out == ""


def test_a_missing_def_or_gds_fails(tmp_path, capsys):
    assert taps.main([str(tmp_path / "none.def")]) == 1
    assert "no DEF at" in capsys.readouterr().err
    layouts = tmp_path / "gds"
    layouts.mkdir()
    for master in ("op12_tap_1", "op12_fill_1"):
        (layouts / f"{master}.gds").symlink_to(taps.GDS / f"{master}.gds")
    assert check(tmp_path, row([("u", 6 * SITE)]), "--gds", str(layouts)) == 1
    assert "op12_inv_1 has no GDS" in capsys.readouterr().err
