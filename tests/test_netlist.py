from pathlib import Path

import pytest

from optal.netlist import SUPPLIES, Device, NetlistError, parse_cdl, read_cdl

CASES = Path(__file__).parent / "cases" / "cdl"


# ACCEPTED
def test_inverter():
    netlist = read_cdl(CASES / "inv.cdl")
    assert netlist.name == "inv"
    assert netlist.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert netlist.supplies == SUPPLIES
    assert (netlist.signals, netlist.inputs, netlist.outputs) == (("A", "Y"), ("A",), ("Y",))
    assert netlist.nets == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert netlist.devices == (
        Device("MMN0", "Y", "A", "VGND", "VNB", "nfet_01v8", 650, 150, 4),
        Device("MMP0", "Y", "A", "VPWR", "VPB", "pfet_01v8", 1000, 150, 6),
    )
    assert [device.polarity for device in netlist.devices] == ["n", "p"]


def test_tap_without_devices():
    netlist = read_cdl(CASES / "tap.cdl")
    assert (netlist.devices, netlist.signals, netlist.nets) == ((), (), tuple(sorted(SUPPLIES)))


def test_mixed_style():
    netlist = read_cdl(CASES / "mixed_style.cdl")
    assert netlist.ports == ("A", "B", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert [(device.model, device.width, device.length, device.line) for device in netlist.devices] == [
        ("nfet_01v8", 650, 150, 3),
        ("nfet_01v8", 650, 150, 4),
        ("pfet_01v8_hvt", 420, 150, 5),
        ("pfet_01v8_hvt", 420, 150, 6),
    ]
    assert netlist.inputs == ("A", "B")
    assert "net0" in netlist.nets


@pytest.mark.parametrize(
    "case, model, width, length",
    [
        ("nfet_least", "nfet_01v8", 420, 150),
        ("special_least", "special_nfet_01v8", 360, 150),
        ("l_least", "pfet_01v8", 1000, 150),
        ("w_on_grid", "nfet_01v8", 655, 150),
    ],
)
def test_limit_accepted(case, model, width, length):
    sizes = {(device.model, device.width, device.length) for device in read_cdl(CASES / f"{case}.cdl").devices}
    assert (model, width, length) in sizes


def test_cell_name_is_checked_only_when_given():
    text = (CASES / "wrong_name.cdl").read_text()
    assert parse_cdl(text).name == "op12_inv_1"


# REFUSED
@pytest.mark.parametrize(
    "case, line, phrase",
    [
        ("empty", 1, "no .SUBCKT"),
        ("unknown_card", 5, "unknown card .GLOBAL"),
        ("too_few_nodes", 3, "too few nodes"),
        ("missing_w", 3, "has no w"),
        ("unreadable_l", 4, "unreadable l=0.15um"),
        ("outside_subckt", 6, "outside .SUBCKT"),
        ("after_end", 4, "outside .SUBCKT"),
        ("no_ends", 1, "has no .ENDS"),
        ("second_subckt", 6, "second .SUBCKT"),
        ("wrong_name", 1, "is not the cell wrong_name"),
        ("port_twice", 1, "port A is listed twice"),
        ("unknown_model", 3, "unknown device model sky130_fd_pr__nfet_g5v0d10v5"),
        ("resistor", 5, "element R0 (resistor) is refused"),
        ("multiplier", 4, "write the total width in w"),
        ("mult", 4, "write the total width in w"),
        ("w_off_grid", 3, "w=0.651 on MMN0 is off the 5 nm grid"),
        ("l_short", 4, "l=0.145 um, under the 0.15 um minimum"),
        ("nfet_narrow", 3, "the kit's special_nfet_01v8 serves from 0.36 um under areaid.standardc"),
        ("special_narrow", 3, "0.355 um wide, under the 0.36 um minimum"),
        ("pfet_narrow", 4, "pfet_01v8 MMP0 is 0.415 um wide, under the 0.42 um minimum"),
        ("pfet_hvt_narrow", 4, "pfet_01v8_hvt MMP0 is 0.415 um wide, under the 0.42 um minimum"),
        ("missing_supply", 1, "missing supply port VPB"),
        ("nfet_body", 3, "body on VGND, not VNB"),
        ("pfet_body", 4, "body on VPWR, not VPB"),
        ("unused_port", 1, "signal port B reaches no device"),
        ("floating_gate", 4, "gate net nb of MMP0 is driven by nothing"),
    ],
)
def test_refused(case, line, phrase):
    path = CASES / f"{case}.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    assert caught.value.line == line
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert phrase in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_cdl(tmp_path / "absent.cdl")


def test_reader_limits_agree_with_the_template(template):
    from optal.netlist import LEAST_LENGTH, MODELS
    assert LEAST_LENGTH == template.min_length
    for model, (polarity, least) in MODELS.items():
        assert template.polarity(model) == polarity
        assert least == template.min_width(model)
