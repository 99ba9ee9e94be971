import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from optal import ROOT
from optal.cells import library_cells
from optal.npc import NpcError, check, main, measure
from optal.tech import read_layermap, read_rules

LAYERS = read_layermap()
LIMIT = read_rules().um("licon.15")
CONTACT = 0.17
MAGIC_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def shape(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name, "drawing"]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def contact(cell, x, y, margins=None, on="poly"):
    """A licon of 0.17 um at (x, y) on a poly pad, with NPC around it at margins (left, bottom, right, top)."""
    half = CONTACT / 2
    shape(cell, on, x - half - 0.05, y - half - 0.08, x + half + 0.05, y + half + 0.08)
    shape(cell, "licon1", x - half, y - half, x + half, y + half)
    if margins is not None:
        left, bottom, right, top = margins
        shape(cell, "npc", x - half - left, y - half - bottom, x + half + right, y + half + top)


def write(tmp_path, build, name="cell"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    build(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def test_every_built_cell_keeps_licon_15():
    for name in library_cells():
        report = check(ROOT / "build" / "gds" / f"{name}.gds", name)
        assert all(contact.enclosure >= report.limit for contact in report.contacts), name


def test_built_gated_cells_have_poly_contacts():
    counts = {name: len(measure(ROOT / "build" / "gds" / f"{name}.gds", name).contacts) for name in library_cells()}
    assert counts["op12_inv_1"] == 1 and counts["op12_a21oi_1"] == 3
    assert counts["op12_tap_1"] == 0 and counts["op12_fill_1"] == 0


def test_a_contact_at_licon_15_passes(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, (LIMIT,) * 4))
    report = check(path)
    assert len(report.contacts) == 1 and report.contacts[0].enclosure == round(LIMIT * 1000)


@pytest.mark.parametrize("side", range(4))
def test_a_contact_five_nm_short_fails(tmp_path, side):
    margins = [LIMIT] * 4
    margins[side] = LIMIT - 0.005
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, margins))
    with pytest.raises(NpcError, match=r"0\.005 um short of licon\.15") as error:
        check(path)
    assert ("left", "bottom", "right", "top")[side] in str(error.value)


def test_a_contact_half_outside_npc_fails(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, (LIMIT, -0.05, LIMIT, LIMIT)))
    with pytest.raises(NpcError, match=r"by -0\.050 um on its bottom side, 0\.150 um short"):
        check(path)


@pytest.mark.parametrize("order", [(0.02, 0.07), (0.07, 0.02)])
def test_the_worse_of_two_contacts_is_named(tmp_path, order):
    def build(cell):
        for x, short in zip((1, 3), order):
            contact(cell, x, 1, (LIMIT - short, LIMIT, LIMIT, LIMIT))

    with pytest.raises(NpcError) as error:
        check(write(tmp_path, build))
    worst_x = (1, 3)[order.index(0.07)]
    assert "2 of 2 poly contacts miss" in str(error.value)
    assert re.search(rf"the worst, poly contact at \({worst_x}\.000, 1\.000\).*0\.070 um short", str(error.value))


def test_a_poly_contact_with_no_npc_fails(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1))
    with pytest.raises(NpcError, match="has no NPC over it"):
        check(path)


def test_npc_in_two_abutting_pieces_encloses(tmp_path):
    def build(cell):
        contact(cell, 1, 1)
        shape(cell, "npc", 0.5, 0.5, 1, 1.5)
        shape(cell, "npc", 1, 0.5, 1.5, 1.5)

    assert not check(write(tmp_path, build)).misses


def test_a_licon_on_diffusion_is_not_a_poly_contact(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, on="diff"))
    assert measure(path).contacts == []


def test_no_poly_contact_passes_and_says_so(tmp_path, capsys):
    path = write(tmp_path, lambda cell: shape(cell, "li1", 0, 0, 1, 1), name="empty")
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == "empty: no poly contact, nothing for licon.15 to enclose"


def test_a_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds")]) == 1
    assert "no GDS at" in capsys.readouterr().err


def test_an_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream")
    assert main([str(path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_a_cell_missing_from_its_gds_fails(tmp_path):
    path = write(tmp_path, lambda cell: contact(cell, 1, 1, (LIMIT,) * 4))
    with pytest.raises(NpcError, match="has no cell op12_inv_1"):
        check(path, "op12_inv_1")


def test_npc_is_the_only_layer_magic_ignores_that_the_cells_draw():
    text = MAGIC_TECH.read_text()
    cifinput = text[text.index("\ncifinput"):]
    style = cifinput[:cifinput.index("\n layer ")]
    ignored = set(re.findall(r"^\s*ignore\s+(\S+)", style, re.M))
    numbers = {name: tuple(map(int, found.groups()))
               for name in ignored
               if (found := re.search(rf"^\s*calma\s+{name}\s+(\d+)\s+(\d+)", cifinput, re.M))}
    assert "NPC" in ignored and len(numbers) == len(ignored)
    drawn = set()
    for name in library_cells():
        cell = gdstk.read_gds(str(ROOT / "build" / "gds" / f"{name}.gds")).top_level()[0]
        drawn |= {(polygon.layer, polygon.datatype) for polygon in cell.get_polygons()}
    assert {name for name, number in numbers.items() if number in drawn} == {"NPC"}


def test_the_npc_margin_fault_stops_make_cells(tmp_path):
    copy = tmp_path / "tree"
    for part in ("optal", "tech", "cells"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    for part in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / part, copy / part)
    patched = subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / "npc_margin.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout
    run = subprocess.run(["make", "cells", f"PY={sys.executable}"], cwd=copy, capture_output=True, text=True)
    assert run.returncode != 0
    assert re.search(r"optal build: op12_a21oi_1: 3 of 3 poly contacts miss licon\.15", run.stderr), run.stderr
