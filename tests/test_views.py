import re

import pytest

from optal import ROOT
from optal.build import gate_areas
from optal.netlist import directions
from optal.views import lef, verilog


@pytest.fixture(scope="module")
def built(library):
    return library


def test_lef_pins_follow_the_cdl_port_order(built, template):
    for name, (cell, netlist) in built.items():
        text = lef.cell_lef(cell, template, netlist.ports, directions(netlist), gate_areas(netlist))
        assert re.findall(r"^  PIN (\S+)", text, re.M) == list(netlist.ports)
        assert text.startswith("# written by optal.views.lef")


def test_gate_area_by_hand(built):
    _, netlist = built["op12_inv_1"]
    assert gate_areas(netlist) == {"A": pytest.approx(0.65 * 0.15 + 1.0 * 0.15)}


def test_site_lef(template):
    text = lef.site_lef(template)
    assert "SITE op12" in text and "SIZE 0.460 BY 4.080 ;" in text and "SYMMETRY Y ;" in text


def test_verilog_model(built):
    _, netlist = built["op12_inv_1"]
    text = verilog.cell_verilog("op12_inv_1", "Inverter op12_inv_1", netlist.ports, directions(netlist), {"Y": "!A"})
    assert "assign Y = ~A;" in text and "`celldefine" in text and "`ifdef USE_POWER_PINS" in text
    assert text.splitlines()[0].startswith("// Inverter op12_inv_1, written by optal.views.verilog")


@pytest.mark.parametrize("garbled", ["A+B", "A*B", "A'"])
def test_verilog_refuses_operators_it_cannot_translate(garbled):
    with pytest.raises(ValueError):
        verilog.to_verilog(garbled)


# EMPTY LAYERS

def empty_layers(text):
    """LAYER statements of a LEF text with no RECT or POLYGON after them: [(line number, line)]."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if re.match(r"\s*LAYER\s+\S+\s*;", line):
            following = lines[index + 1].strip() if index + 1 < len(lines) else ""
            if not following.startswith(("RECT", "POLYGON")):
                found.append((index + 1, line.strip()))
    return found


def test_empty_layer_finder_on_a_planted_pin():
    text = "  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n      LAYER met1 ;\n    END\n  END A\n"
    assert empty_layers(text) == [(5, "LAYER met1 ;")]
    assert empty_layers(text.replace("      LAYER met1 ;\n", "")) == []


def test_no_built_lef_has_an_empty_layer(built, template):
    for name, (cell, netlist) in built.items():
        text = lef.cell_lef(cell, template, netlist.ports, directions(netlist), gate_areas(netlist))
        assert empty_layers(text) == [], name


@pytest.mark.parametrize("folder", ["build/lef", "lef"])
def test_no_written_lef_has_an_empty_layer(folder):
    paths = sorted((ROOT / folder).glob("op12_*.lef"))
    if not paths:
        pytest.fail(f"no LEF in {folder}; make cells writes build/lef and make views copies it")
    for path in paths:
        assert empty_layers(path.read_text()) == [], path.name
