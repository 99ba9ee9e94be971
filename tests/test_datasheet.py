import math

import numpy as np
import pytest

from optal.char.arcs import Arc
from optal.char.liberty import LibertyError, parse
from optal.char.simulate import CharError, Trial
from optal.report import datasheet
from optal.report.datasheet import ReportError, Side

INVERTER = Side("op12_inv_1", None, ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), ("A",), ("Y",), {"Y": "!A"})
PROBES = ["v(A)", "v(Y)", "i(vVPWR)", "i(vVGND)", "i(vVPB)", "i(vVNB)", "i(vA)"]
DELAY = 30e-12


def trial(related="A", side=(), slew=datasheet.SLEW, load=10e-15):
    return Trial(related, side, slew, load)


def switched(delay, output="Y", edge="fall"):
    return [({output: (edge, delay, 20e-12, 0.0)}, 2e-15), ({}, 2e-15)]


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def inverter_waves(run, vdd=1.8):
    """Rows of an ideal inverter whose output moves as a ramp of the input's own length, DELAY after it."""
    first, second, end = run.times
    time = np.arange(0, end + 1e-12, 1e-12)
    half = run.ramp / 2
    into = np.where(time < second - half, ramp(time, first - half, first + half, 0, vdd),
                    ramp(time, second - half, second + half, vdd, 0))
    out = np.where(time < second - half + DELAY, ramp(time, first - half + DELAY, first + half + DELAY, vdd, 0),
                   ramp(time, second - half + DELAY, second + half + DELAY, 0, vdd))
    zero = np.zeros_like(time)
    return np.column_stack([time, into, out, zero, zero, zero, zero, zero])


def write_waves(folder, rows, header=None):
    lines = [header or " ".join(["time"] + PROBES)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "trial0.txt").write_text("\n".join(lines) + "\n")


# LIMITS

@pytest.mark.parametrize("count, kept", [(4, 4), (5, 4)])
def test_side_states_stop_at_four(count, kept):
    states = tuple({"B": index} for index in range(count))
    arc = Arc("Y", "A", states, ("negative",) * count)
    assert datasheet.sensitising(arc) == states[:kept]


def test_time_step_stays_at_five_picoseconds():
    assert datasheet.check_step(trial(slew=149e-12)).step == pytest.approx(5e-12)
    with pytest.raises(ReportError):
        datasheet.check_step(trial(slew=151e-12))


def test_bench_slew_keeps_the_five_picosecond_step():
    assert all(run.step <= 5e-12 for run in datasheet.plan(INVERTER))


def test_capacitance_floor():
    floor = datasheet.LEAST_CAPACITANCE
    assert datasheet.pin_capacitance([(trial(), [({}, floor * 1.01), ({}, floor * 1.01)])])["A"] > floor
    with pytest.raises(ReportError):
        datasheet.pin_capacitance([(trial(), [({}, floor * 0.99), ({}, floor * 0.99)])])


def test_capacitance_keeps_the_larger_edge_mean():
    measured = [(trial(side=(("B", 0),)), [({}, 2e-15), ({}, 3e-15)]),
                (trial(side=(("B", 1),)), [({}, 4e-15), ({}, 3e-15)])]
    assert datasheet.pin_capacitance(measured)["A"] == pytest.approx(3e-15)
    assert datasheet.fanout_loads({"A": 3e-15})["A"] == pytest.approx(12e-15)


def test_delay_must_be_positive():
    assert datasheet.slowest([(trial(), switched(1e-15))])[("Y", "A", "fall")][0] == 1e-15
    for bad in (-1e-15, 0.0, math.nan):
        with pytest.raises(ReportError):
            datasheet.slowest([(trial(), switched(bad))])


def test_leakage_floor():
    floor = datasheet.LEAKAGE_FLOOR
    assert datasheet.mean_leakage([floor * 0.99, 0.0]) == pytest.approx(floor * 0.99 / 2)
    for bad in ([floor * 1.01], [math.nan], []):
        with pytest.raises(ReportError):
            datasheet.mean_leakage(bad)


def test_liberty_lookup_refuses_points_outside_the_table():
    slews, loads, rows = [0.01, 0.1], [0.001, 0.01], [[1.0, 2.0], [3.0, 4.0]]
    assert datasheet.interpolate(slews, loads, rows, 0.1, 0.01) == pytest.approx(4.0)
    assert datasheet.interpolate(slews, loads, rows, 0.055, 0.0055) == pytest.approx(2.5)
    for slew, load in ((0.1001, 0.005), (0.0099, 0.005), (0.05, 0.01001), (0.05, 0.00099)):
        with pytest.raises(LibertyError):
            datasheet.interpolate(slews, loads, rows, slew, load)


# WORST STATE

@pytest.mark.parametrize("order", [(20e-12, 35e-12), (35e-12, 20e-12)])
def test_slowest_state_wins_in_either_order(order):
    states = ((("B", 0),), (("B", 1),))
    measured = [(trial(side=state), switched(delay)) for state, delay in zip(states, order)]
    delay, state = datasheet.slowest(measured)[("Y", "A", "fall")]
    assert delay == 35e-12
    assert state == dict(states[order.index(35e-12)])


# NGSPICE OUTPUT

def test_ideal_inverter_waves_give_the_delay(tmp_path):
    run = trial()
    write_waves(tmp_path, inverter_waves(run))
    measured, leakage = datasheet.read_session(tmp_path, "", INVERTER, datasheet.TIMING, [run], PROBES, 0)
    found = datasheet.slowest(measured)
    assert found[("Y", "A", "fall")][0] == pytest.approx(DELAY, abs=0.5e-12)
    assert found[("Y", "A", "rise")][0] == pytest.approx(DELAY, abs=0.5e-12)
    assert leakage == []


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharError):
        datasheet.read_session(tmp_path, "", INVERTER, datasheet.TIMING, [trial()], PROBES, 0)


@pytest.mark.parametrize("damage", ["words", "cut", "columns", "nan", "flat"])
def test_garbled_waves_fail(tmp_path, damage):
    run = trial()
    rows = inverter_waves(run)
    header = None
    if damage == "cut":
        rows = rows[:5]
    elif damage == "columns":
        header = "time v(A) v(Y)"
    elif damage == "nan":
        rows[100, 2] = math.nan
    elif damage == "flat":
        rows[:, 2] = 0.9
    write_waves(tmp_path, rows, header)
    if damage == "words":
        text = (tmp_path / "trial0.txt").read_text().splitlines()
        text[50] = "Error: no such vector"
        (tmp_path / "trial0.txt").write_text("\n".join(text))
    with pytest.raises(CharError):
        datasheet.read_session(tmp_path, "", INVERTER, datasheet.TIMING, [run], PROBES, 0)


@pytest.mark.parametrize("log", ["", "leak0 = 1e-9\n", "leak0 = 1e-9\nleak1 = garbage\n",
                                 "leak0 = 1e-9\nleak1 = nan\n"])
def test_missing_or_garbled_leakage_fails(tmp_path, log):
    with pytest.raises(CharError):
        datasheet.read_session(tmp_path, log, INVERTER, datasheet.HOT, [], PROBES, 2)


def test_leakage_lines_are_read(tmp_path):
    _, leakage = datasheet.read_session(tmp_path, "leak0 = 1e-9\nleak1 = 3e-9\n", INVERTER, datasheet.HOT, [],
                                        PROBES, 2)
    assert datasheet.mean_leakage(leakage) == pytest.approx(2e-9)


def test_failed_ngspice_run_fails(tmp_path):
    broken = Side("op12_inv_1", tmp_path / "nothing.spice", INVERTER.ports, ("A",), ("Y",), {"Y": "!A"})
    with pytest.raises(CharError):
        datasheet.session(broken, datasheet.TIMING, datasheet.plan(broken), tmp_path / "run")


# VIEWS

def test_subckt_ports_follow_the_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* kit cell\n.subckt kit_inv_1 A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=0.15\n.ends\n")
    assert datasheet.subckt_ports(path, "kit_inv_1") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    with pytest.raises(CharError):
        datasheet.subckt_ports(path, "nokit_inv_1")


def test_lef_size_of_one_macro():
    text = "MACRO a\n  SIZE 1.380 BY 2.720 ;\nEND a\nMACRO b\n  CLASS CORE ;\nEND b\n"
    assert datasheet.lef_size(text, "a") == (1.38, 2.72)
    with pytest.raises(ValueError):
        datasheet.lef_size(text, "b")


def test_unknown_cell_has_no_kit_neighbour():
    text = datasheet.KIT_LEF.read_text()
    assert datasheet.nearest_kit("op12_inv_1", text) == "sky130_fd_sc_hd__inv_1"
    assert datasheet.nearest_kit("op12_nokit_1", text) is None


# AGAINST THE LIBERTY

def test_inverter_fanout_delay_matches_the_typical_liberty(tmp_path):
    found = [path for path in datasheet.LIBERTIES if path.exists()]
    assert found, "no typical Liberty in lib/ or build/lib/"
    library = parse(found[0].read_text())
    figures = datasheet.measure_timing(datasheet.our_side("op12_inv_1"), tmp_path)
    load = figures.load["A"]
    for edge in ("rise", "fall"):
        expected = datasheet.liberty_delay(library, "op12_inv_1", "A", "Y", edge, datasheet.SLEW, load)
        assert figures.delay[("Y", "A", edge)][0] == pytest.approx(expected, rel=0.10)
