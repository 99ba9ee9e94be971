import itertools

import pytest

from optal.cells import CELLS, describe, library_cells
from optal.logic import LogicError, evaluate, switch_level, truth_table
from optal.netlist import parse_cdl, read_cdl

from .conftest import CASES

CASE_FUNCTIONS = {
    "nand2": {"Y": "!(A&B)"},
    "nor2": {"Y": "!(A|B)"},
    "a21oi": {"Y": "!((A1&A2)|B1)"},
    "inv_wide": {"Y": "!A"},
    "buf": {"X": "A"},
    "aoi22": {"Y": "!((A1&A2)|(B1&B2))"},
    "nand3": {"Y": "!(A&B&C)"},
    "and2": {"X": "A&B"},
    "xor2": {"X": "A^B"},
    "inv_nand2": {"X": "!A", "Y": "!(B&C)"},
    "nor3": {"Y": "!(A|B|C)"},
    "a31oi": {"Y": "!((A1&A2&A3)|B1)"},
    "o21ai": {"Y": "!((A1|A2)&B1)"},
    "o22ai": {"Y": "!((A1|A2)&(B1|B2))"},
    "o31ai": {"Y": "!((A1|A2|A3)&B1)"},
    "xnor2": {"Y": "!(A^B)"},
    "mux2i": {"Y": "!((A0&!S)|(A1&S))"},
    "nand2_2": {"Y": "!(A&B)"},
    "nor2_2": {"Y": "!(A|B)"},
    "a21oi_2": {"Y": "!((A1&A2)|B1)"},
    "o21ai_2": {"Y": "!((A1|A2)&B1)"},
}


def functions_of(path):
    if path.parent.parent == CELLS:
        return describe(path.stem).functions
    return CASE_FUNCTIONS[path.stem]


def start_of(path):
    return describe(path.stem).start if path.parent.parent == CELLS else {}


PATHS = [CELLS / name / f"{name}.cdl" for name in library_cells()] + sorted((CASES / "logic").glob("*.cdl"))


@pytest.mark.parametrize("path", PATHS, ids=lambda path: path.stem)
def test_transistors_do_what_the_function_says(path):
    netlist, functions = read_cdl(path), functions_of(path)
    assert set(functions) == set(netlist.outputs)
    for vector, values in truth_table(netlist, start_of(path)):
        for output, expression in functions.items():
            assert values[output] == evaluate(expression, vector), (vector, output)


def test_precedence_and_brackets():
    for a, b, c in itertools.product((0, 1), repeat=3):
        values = {"A": a, "B": b, "C": c}
        assert evaluate("A&!B", values) == (a & (1 - b))
        assert evaluate("A^B|C", values) == ((a ^ b) | c)
        assert evaluate("A|B&C", values) == (a | (b & c))
        assert evaluate("!(A|B)&C", values) == ((1 - (a | b)) & c)


@pytest.mark.parametrize("garbled", ["A+B", "(A&B", "A&", "A B", "D", ""])
def test_garbled_functions_are_refused(garbled):
    with pytest.raises(LogicError):
        evaluate(garbled, {"A": 1, "B": 0})


def test_a_tie_needs_its_start_state():
    netlist = read_cdl(CELLS / "op12_conb_1" / "op12_conb_1.cdl")
    assert switch_level(netlist, {})["HI"] == "Z"
    assert switch_level(netlist, {}, {"HI": 1, "LO": 0})["HI"] == 1


def test_a_fight_and_a_float_are_seen():
    netlist = parse_cdl(""".SUBCKT bad A Y Z VPWR VGND VPB VNB
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMP1 Y VGND VPWR VPB pfet_01v8 w=1.0 l=0.15
MMN1 Z A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS
""", cell="bad")
    values = switch_level(netlist, {"A": 1})
    assert values["Y"] == "X" and values["Z"] == "X"  # the fight shorts VPWR to VGND, and Z with it
    assert switch_level(netlist, {"A": 0})["Z"] == "Z"
