import dataclasses
import datetime
import itertools
import math
import os
import re
import subprocess

import numpy as np
import pytest

from optal import ROOT
from optal.char.arcs import Arc
from optal.char.liberty import LibertyError, children, parse
from optal.char.simulate import CharError, Trial
from optal.logic import evaluate
from optal.report import datasheet
from optal.report.datasheet import Figures, ReportError, Side

INVERTER = Side("op12_inv_1", None, ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), ("A",), ("Y",), {"Y": "!A"})
PROBES = ["v(A)", "v(Y)", "i(vVPWR)", "i(vVGND)", "i(vVPB)", "i(vVNB)", "i(vA)"]
DELAY = 30e-12
KIT_INVERTER = f"{datasheet.KIT}__inv_1"

# The kit's tt Liberty is characterised at 25 C and the bench runs at 27 C. The 2 C between them move an inverter's
# delay by under 1 %, far inside the tolerance.
KIT_LIBERTY = datasheet.KIT_LEF.parents[1] / "lib" / f"{datasheet.KIT}__tt_025C_1v80.lib"
KIT_TOLERANCE = 0.15
KIT_MISSES = ROOT / "build" / "report" / "datasheet_misses.txt"

# The kit's Liberty gives the inverter's rising output 90 ps at the bench point, where the extracted kit cell gives
# 112 ps on this bench and the kit's own pre-layout netlist 105 ps with the same tt models. The gap lies between the
# kit's Liberty and the models, so the edge stays in the test as a listed miss and is written to KIT_MISSES.
LISTED_MISSES = {(KIT_INVERTER, "rise")}


def trial(related="A", side=(), slew=datasheet.SLEW, load=10e-15, edge="rise"):
    return datasheet.BenchTrial(related, side, slew, load, edge=edge)


def switched(delay, output="Y", edge="fall"):
    return {output: (edge, delay, 20e-12, 0.0)}, 2e-15


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def inverter_waves(run, vdd=1.8):
    """Rows of an ideal inverter whose input moves once, held before at the level it leaves, and whose output
    moves as a ramp of the input's own length, DELAY after it."""
    at, end = run.times
    time = np.arange(0, end + 1e-12, 1e-12)
    half = run.ramp / 2
    held, moved = (0, vdd) if run.edge == "rise" else (vdd, 0)
    into = ramp(time, at - half, at + half, held, moved)
    out = ramp(time, at - half + DELAY, at + half + DELAY, vdd - held, vdd - moved)
    zero = np.zeros_like(time)
    return np.column_stack([time, into, out, zero, zero, zero, zero, zero])


def write_waves(folder, rows, header=None, index=0):
    lines = [header or " ".join(["time"] + PROBES)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / f"trial{index}.txt").write_text("\n".join(lines) + "\n")


# LIMITS

@pytest.mark.parametrize("count, kept", [(4, 4), (5, 4)])
def test_side_states_stop_at_four(count, kept):
    states = tuple({"B": index} for index in range(count))
    arc = Arc("Y", "A", states, ("negative",) * count)
    assert datasheet.sensitising(arc) == states[:kept]


def test_bench_slew_keeps_the_five_picosecond_step():
    assert all(run.step == 5e-12 for run in datasheet.plan(INVERTER))


@pytest.mark.parametrize("load", [20e-15, 176e-15])
def test_a_heavy_load_keeps_the_five_picosecond_step(load):
    # at 25 kohm the characteriser's step passes 5 ps above 15 fF, and the bench's must not follow it
    runs = datasheet.plan(INVERTER, {"A": load})
    assert sorted(run.edge for run in runs) == ["fall", "rise"]
    for run in runs:
        assert run.load == load and run.step == 5e-12
        assert Trial(run.related, run.side, run.slew, run.load, run.pull, edge=run.edge).step > 5e-12


@pytest.mark.parametrize("slew", [149e-12, 151e-12])
def test_a_slow_input_keeps_the_five_picosecond_step(slew):
    assert trial(slew=slew).step == 5e-12


def both_edges(charges):
    """Measured trials of input A, a rising and a falling one at each level of B, drawing the given charges."""
    return [(trial(side=(("B", level),), edge=edge), ({}, charge))
            for level, pair in enumerate(charges) for edge, charge in zip(("rise", "fall"), pair)]


def test_capacitance_floor():
    floor = datasheet.LEAST_CAPACITANCE
    assert datasheet.pin_capacitance(both_edges([(floor * 1.01, floor * 1.01)]))["A"] > floor
    with pytest.raises(ReportError):
        datasheet.pin_capacitance(both_edges([(floor * 0.99, floor * 0.99)]))


@pytest.mark.parametrize("rises, falls", [((3e-15, 5e-15), (2e-15, 2e-15)), ((2e-15, 2e-15), (3e-15, 5e-15))])
def test_capacitance_keeps_the_larger_edge_in_either_order(rises, falls):
    assert datasheet.pin_capacitance(both_edges(list(zip(rises, falls))))["A"] == pytest.approx(4e-15)


def test_capacitance_keeps_the_larger_edge_mean():
    assert datasheet.pin_capacitance(both_edges([(2e-15, 3e-15), (4e-15, 3e-15)]))["A"] == pytest.approx(3e-15)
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
    runs = [trial(edge="rise"), trial(edge="fall")]
    for index, run in enumerate(runs):
        write_waves(tmp_path, inverter_waves(run), index=index)
    measured, leakage = datasheet.read_session(tmp_path, "", INVERTER, datasheet.TIMING, runs, PROBES, 0)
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


def unsettled_waves(run):
    """The ideal inverter whose output stops 2 % short of its rail."""
    rows = inverter_waves(run)
    rows[:, 2] = np.clip(rows[:, 2], 0.02 * 1.8, 0.98 * 1.8)
    return rows


def fake_ngspice(runs):
    """A stand-in for ngspice that writes, for each session folder, the waves runs gives for its one trial."""
    def run(path, count):
        trial, waves = runs(path.parent.name)
        write_waves(path.parent, waves(trial))
        return ""
    return run


def test_unsettled_trial_runs_again_with_a_longer_window(tmp_path, monkeypatch):
    first = trial(load=20e-15)
    wider = dataclasses.replace(first, wider=datasheet.WIDER)
    runs = {"run": (first, unsettled_waves), "wider1": (wider, inverter_waves)}
    monkeypatch.setattr(datasheet, "run", fake_ngspice(runs.get))
    side = Side("op12_inv_1", tmp_path / "op12_inv_1.spice", INVERTER.ports, ("A",), ("Y",), {"Y": "!A"})
    measured, _ = datasheet.session(side, datasheet.TIMING, [first], tmp_path / "run")
    assert [run for run, _ in measured] == [wider]
    assert wider.step == first.step == 5e-12
    assert wider.window - first.window == pytest.approx(2 * first.settling)
    assert {line.split()[-1] for line in (tmp_path / "run" / "wider1" / "char.sp").read_text().splitlines()
            if line.startswith("tran ")} == {"5e-12"}
    assert datasheet.slowest(measured)[("Y", "A", "fall")][0] == pytest.approx(DELAY, abs=0.5e-12)


def test_trial_that_never_settles_fails(tmp_path, monkeypatch):
    first = trial()
    runs = {"run": (first, unsettled_waves)}
    for attempt in range(1, datasheet.RETRIES + 1):
        runs[f"wider{attempt}"] = (dataclasses.replace(first, wider=datasheet.WIDER ** attempt), unsettled_waves)
    monkeypatch.setattr(datasheet, "run", fake_ngspice(runs.get))
    side = Side("op12_inv_1", tmp_path / "op12_inv_1.spice", INVERTER.ports, ("A",), ("Y",), {"Y": "!A"})
    with pytest.raises(CharError, match="settles"):
        datasheet.session(side, datasheet.TIMING, [first], tmp_path / "run")
    assert (tmp_path / "run" / f"wider{datasheet.RETRIES}" / "char.sp").exists()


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


# FO4 LOAD

@pytest.mark.parametrize("share, holds", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_fanout_load_within_ten_percent_of_the_liberty(share, holds):
    liberty_caps = {"A": 2.5e-15}
    loads = {"A": datasheet.FANOUT * 2.5e-15 * share}
    if holds:
        datasheet.check_fanout("op12_inv_1", loads, liberty_caps)
    else:
        with pytest.raises(ReportError, match="FO4 load on A"):
            datasheet.check_fanout("op12_inv_1", loads, liberty_caps)


@pytest.mark.parametrize("loads, liberty_caps", [({"A": 10e-15}, {"B": 2.5e-15}), ({"A": math.nan}, {"A": 2.5e-15})])
def test_fanout_load_without_a_liberty_figure_fails(loads, liberty_caps):
    with pytest.raises(ReportError):
        datasheet.check_fanout("op12_inv_1", loads, liberty_caps)


STUB_RUN = "python -m optal.report.datasheet at 1234abc+dirty, 2026-12-20 09:05 UTC"


def stub_figures(load):
    return Figures(capacitance={"A": load / 4}, load={"A": load},
                   delay={("Y", "A", "rise"): (110e-12, {}), ("Y", "A", "fall"): (60e-12, {})},
                   energy={("Y", "A", "rise"): 7.5e-15, ("Y", "A", "fall"): -0.5e-15}, leakage=7.6e-11, vectors=2)


def write_stub_datasheet(tmp_path, monkeypatch, share):
    """The command on op12_inv_1 with the simulations replaced by figures at share times the Liberty's FO4 load."""
    library = parse(datasheet.typical_liberty().read_text())
    load = datasheet.FANOUT * datasheet.liberty_capacitance(library, "op12_inv_1")["A"] * share
    monkeypatch.setattr(datasheet, "measure_all", lambda sides, workers, runs: {side.name: stub_figures(load)
                                                                                for side in sides})
    monkeypatch.setattr(datasheet, "run_name", lambda: STUB_RUN)
    monkeypatch.setattr(datasheet, "DATASHEETS", tmp_path / "datasheets")
    monkeypatch.setattr(datasheet, "RUNS", tmp_path / "runs")
    datasheet.main(["op12_inv_1", "--workers", "1"])
    return tmp_path / "datasheets"


def test_a_load_off_the_liberty_fails_the_datasheet(tmp_path, monkeypatch):
    with pytest.raises(ReportError, match="FO4 load on A"):
        write_stub_datasheet(tmp_path, monkeypatch, 1.2)
    assert not (tmp_path / "datasheets").exists()


def test_datasheet_names_its_run_and_the_liberty_by_path(tmp_path, monkeypatch):
    folder = write_stub_datasheet(tmp_path, monkeypatch, 1.05)
    page, index = (folder / "op12_inv_1.md").read_text(), (folder / "README.md").read_text()
    for text in (page, index):
        assert text.startswith(f"<!-- written by {STUB_RUN} -->")
        assert f"run `{STUB_RUN}`" in text
    assert "typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`." in page
    assert "dated" not in page
    assert "| internal energy A to Y rise (fJ) | tt, 1.80 V, 27 C | 7.50 |" in page
    assert "| internal energy A to Y fall (fJ) | tt, 1.80 V, 27 C | -0.50 |" in page


# HOT CORNER

def test_leakage_bench_runs_at_125_c(tmp_path, monkeypatch):
    assert datasheet.HOT.temp == 125
    monkeypatch.setattr(datasheet, "run", lambda path, count: "leak0 = 1e-10\nleak1 = 3e-10\n")
    side = Side("op12_inv_1", tmp_path / "op12_inv_1.spice", INVERTER.ports, ("A",), ("Y",), {"Y": "!A"})
    leakage, count = datasheet.measure_leakage(side, tmp_path)
    assert (leakage, count) == (pytest.approx(2e-10), 2)
    deck = (tmp_path / "leakage" / "char.sp").read_text().splitlines()
    assert ".temp 125" in deck
    assert ".param vdd=1.8" in deck


def test_printed_leakage_says_125_c():
    kit = datasheet.Neighbour(KIT_INVERTER, None, figures=Figures(leakage=7.57e-11), size=(1.38, 2.72))
    rows = datasheet.comparison(INVERTER, [kit], Figures(leakage=7.64e-11, vectors=2), 5.63, "run")
    leakage = [row for row in rows if row.startswith("| leakage")]
    assert leakage == ["| leakage, mean of 2 input states (nW) | tt, 1.80 V, 125 C | 0.0764 | 0.0757 | 1.01 |"]


# RUN NAME

NOW = datetime.datetime(2026, 12, 20, 9, 5, tzinfo=datetime.timezone.utc)


def stub_git(commit, status):
    def git(*arguments):
        return {"rev-parse": commit, "status": status}[arguments[0]]
    return git


@pytest.mark.parametrize("status, mark", [("", ""), (" M optal/report/datasheet.py\n", "+dirty"),
                                          ("?? doc/new.md\n", "+dirty")])
def test_run_name_gives_commit_dirt_and_time(monkeypatch, status, mark):
    monkeypatch.setattr(datasheet, "git", stub_git("ffaac60\n", status))
    assert datasheet.run_name(NOW) == f"python -m optal.report.datasheet at ffaac60{mark}, 2026-12-20 09:05 UTC"


def test_garbled_commit_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "git", stub_git("HEAD\n", ""))
    with pytest.raises(ReportError, match="cannot be named"):
        datasheet.run_name(NOW)


def test_run_outside_a_repository_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(ReportError, match="cannot be named"):
        datasheet.run_name(NOW)


def test_run_without_git_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReportError, match="git is not on this machine"):
        datasheet.run_name(NOW)


def test_run_name_of_this_tree():
    found = datasheet.run_name(NOW)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert re.fullmatch(rf"python -m optal\.report\.datasheet at {commit.stdout.strip()}(\+dirty)?, "
                        r"2026-12-20 09:05 UTC", found)


# ENERGY

@pytest.mark.parametrize("order", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_largest_energy_wins_in_either_order(order):
    measured = [(trial(side=((("B", level),))), ({"Y": ("fall", 30e-12, 20e-12, energy)}, 2e-15))
                for level, energy in enumerate(order)]
    assert datasheet.largest_energy(measured)[("Y", "A", "fall")] == 5e-15


@pytest.mark.parametrize("energy", [None, math.nan])
def test_missing_energy_fails(energy):
    with pytest.raises(ReportError, match="no energy"):
        datasheet.largest_energy([(trial(), ({"Y": ("fall", 30e-12, 20e-12, energy)}, 2e-15))])


# AGAINST THE LIBERTY AND AN OWN OPERATING POINT

def extracted(path):
    assert path.exists(), f"{path.relative_to(ROOT)} is missing: run signoff extract signoff/op12.toml"
    return path


@pytest.fixture(scope="module")
def inverter_bench(tmp_path_factory):
    """op12_inv_1 on the datasheet bench, with the folder of its ngspice runs."""
    extracted(datasheet.OURS_EXTRACTED / "op12_inv_1.spice")
    folder = tmp_path_factory.mktemp("inverter")
    return datasheet.measure_timing(datasheet.our_side("op12_inv_1"), folder), folder


def test_inverter_fanout_delay_matches_the_typical_liberty(inverter_bench):
    library = parse(datasheet.typical_liberty().read_text())
    figures, _ = inverter_bench
    load = figures.load["A"]
    datasheet.check_fanout("op12_inv_1", figures.load, datasheet.liberty_capacitance(library, "op12_inv_1"))
    for edge in ("rise", "fall"):
        expected = datasheet.liberty_delay(library, "op12_inv_1", "A", "Y", edge, datasheet.SLEW, load)
        assert figures.delay[("Y", "A", edge)][0] == pytest.approx(expected, rel=0.10)


def test_inverter_edge_energy_against_c_v_squared(inverter_bench):
    """The rising output's supply energy, integrated here from the bench's waves, lies between the load's C V^2
    and 1.35 times it, since the cell adds only its own output capacitance and some crowbar current. The bench's
    internal energy plus the load's C V^2 must match it within 3 %, and the falling output must draw under a tenth
    of C V^2, so that a factor of 2 or a swapped edge fails. The bench's first trial raises the input and its
    second lowers it, each once from a held level."""
    figures, folder = inverter_bench
    vdd = datasheet.TIMING.vdd
    load_energy = figures.load["A"] * vdd ** 2

    supplied = {}
    for index, (edge, output) in enumerate((("rise", "fall"), ("fall", "rise"))):
        lines = (folder / "delay" / f"trial{index}.txt").read_text().splitlines()
        columns = dict(zip(lines[0].split(), np.array([line.split() for line in lines[1:] if line.strip()], float).T))
        time, into = columns["time"], columns["v(A)"]
        crossings = time[np.nonzero(np.diff((into > vdd / 2).astype(int)))[0]]
        assert len(crossings) == 1, f"the input does not move once in trial {index}"
        assert (into[0] < vdd / 2) == (edge == "rise"), f"trial {index} does not start with A held {edge}"
        after = time >= crossings[0]
        supplied[output] = np.trapezoid(-(columns["i(vVPWR)"] + columns["i(vVPB)"])[after] * vdd, time[after])

    assert load_energy < supplied["rise"] < 1.35 * load_energy
    assert figures.energy[("Y", "A", "rise")] + load_energy == pytest.approx(supplied["rise"], rel=0.03)
    assert abs(figures.energy[("Y", "A", "fall")]) < 0.1 * load_energy
    assert abs(supplied["fall"]) < 0.1 * load_energy


def operating_point_leakage(netlist, name, vdd, temperature, folder):
    """Supply power in W of an inverter with its input low and high, from one .op of two instances."""
    text = netlist.read_text().replace("\n+", " ")
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)[1].split()
    models = datasheet.KIT_LEF.parents[3] / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* {name} leakage with its input low and high", f'.lib "{models}" tt', f'.include "{netlist}"',
             f".temp {temperature}"]
    for level in (0, 1):
        nodes = {"A": f"a{level}", "Y": f"y{level}", "VPWR": f"p{level}", "VPB": f"b{level}", "VGND": "0", "VNB": "0"}
        lines += [f"x{level} {' '.join(nodes[port] for port in ports)} {name}", f"vp{level} p{level} 0 {vdd}",
                  f"vb{level} b{level} 0 {vdd}", f"va{level} a{level} 0 {vdd * level}"]
    lines += [".control", "op"]
    lines += [f"let power{level} = -({vdd} * i(vp{level}) + {vdd} * i(vb{level}) + v(a{level}) * i(va{level}))"
              for level in (0, 1)]
    lines += ["print power0 power1", "quit", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leakage.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^power(\d) = (\S+)$", done.stdout, re.M))
    assert sorted(found) == ["0", "1"], done.stdout
    return [float(found[level]) for level in ("0", "1")]


def test_inverter_hot_leakage_matches_an_own_operating_point(tmp_path):
    netlist = extracted(datasheet.OURS_EXTRACTED / "op12_inv_1.spice")
    leakage, count = datasheet.measure_leakage(datasheet.our_side("op12_inv_1"), tmp_path / "bench")
    powers = operating_point_leakage(netlist, "op12_inv_1", 1.8, 125, tmp_path / "own")
    assert count == 2
    assert all(power > 0 for power in powers)
    assert leakage == pytest.approx(sum(powers) / 2, rel=0.05)


def kit_cell_liberty(path, name):
    """One cell group of the kit's Liberty, wrapped as a library of its own."""
    text = path.read_text()
    start = text.index(f'cell ("{name}")')
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            break
    return parse("library (kit) {\n" + text[start:position + 1] + "\n}\n")


def test_kit_inverter_delay_matches_the_kit_liberty(tmp_path):
    kit_netlist = datasheet.KIT_EXTRACTED / f"{KIT_INVERTER}.spice"
    assert kit_netlist.exists(), f"{kit_netlist.relative_to(ROOT)} is missing: run make datasheets"
    assert KIT_LIBERTY.exists(), f"the kit's tt Liberty {KIT_LIBERTY.name} is missing"
    side, note = datasheet.kit_side(KIT_INVERTER, datasheet.our_side("op12_inv_1"))
    assert side, note
    figures = datasheet.measure_timing(side, tmp_path)
    library = kit_cell_liberty(KIT_LIBERTY, KIT_INVERTER)

    misses = set()
    for edge in ("rise", "fall"):
        expected = datasheet.liberty_delay(library, KIT_INVERTER, "A", "Y", edge, datasheet.SLEW, figures.load["A"])
        found = figures.delay[("Y", "A", edge)][0]
        if abs(found - expected) > KIT_TOLERANCE * expected:
            misses.add((KIT_INVERTER, edge, f"{found * 1e12:.1f} ps on the bench against {expected * 1e12:.1f} ps "
                                            f"in the kit's Liberty at {figures.load['A'] * 1e15:.2f} fF"))

    KIT_MISSES.parent.mkdir(parents=True, exist_ok=True)
    KIT_MISSES.write_text("".join(f"{name} A to Y {edge}: {text}\n" for name, edge, text in sorted(misses)))
    print(KIT_MISSES.read_text())
    assert {(name, edge) for name, edge, _ in misses} == LISTED_MISSES


# KIT NEIGHBOURS ON OTHER PINS

PRIORITY = "op12_pri_1"
AND2B, OR2 = f"{datasheet.KIT}__and2b_1", f"{datasheet.KIT}__or2_1"
PRIORITY_PINS = {AND2B: {"A_N": "KILL_IN", "B": "REQ", "X": "GRANT"},
                 OR2: {"A": "KILL_IN", "B": "REQ", "X": "KILL_OUT"}}


def our_library(name):
    """The first typical Liberty of lib/ and build/lib/ that holds the cell."""
    for path in datasheet.LIBERTIES:
        if path.exists():
            library = parse(path.read_text())
            if any(cell["name"] == name for cell in children(library, "cell")):
                return path, library
    pytest.fail(f"no typical Liberty in lib/ or build/lib/ holds {name}: run make lib")


def liberty_pins(library, name):
    """({input}, {output: function}) of one cell of a Liberty."""
    pins = children(datasheet.liberty_cell(library, name), "pin")
    return ({pin["name"] for pin in pins if pin["attributes"].get("direction") == "input"},
            {pin["name"]: pin["attributes"]["function"] for pin in pins if "function" in pin["attributes"]})


def differences(name, kit, pins):
    """Every input vector of ours where the kit cell's Liberty function, on its pins, differs from ours."""
    assert KIT_LIBERTY.exists(), f"the kit's tt Liberty {KIT_LIBERTY.name} is missing"
    our_inputs, ours = liberty_pins(our_library(name)[1], name)
    kit_inputs, theirs = liberty_pins(kit_cell_liberty(KIT_LIBERTY, kit), kit)
    assert {pins[pin] for pin in kit_inputs} <= our_inputs
    found = []
    for levels in itertools.product((0, 1), repeat=len(our_inputs)):
        vector = dict(zip(sorted(our_inputs), levels))
        on_kit = {pin: vector[pins[pin]] for pin in kit_inputs}
        for output, function in theirs.items():
            if evaluate(function, on_kit) != evaluate(ours[pins[output]], vector):
                found.append((pins[output], vector))
    return found


def test_priority_kit_pins_compute_our_functions():
    found = datasheet.kit_neighbours(PRIORITY, datasheet.KIT_LEF.read_text())
    assert dict(found) == PRIORITY_PINS
    for kit, pins in found:
        assert differences(PRIORITY, kit, pins) == []


def test_swapped_priority_pins_are_caught():
    swapped = {"A_N": "REQ", "B": "KILL_IN", "X": "GRANT"}
    assert len(differences(PRIORITY, AND2B, swapped)) == 2


@pytest.mark.parametrize("name", ["op12_inv_4", "op12_buf_2", "op12_ha_1"])
def test_same_name_kit_cell_computes_our_functions(name):
    (kit, pins), = datasheet.kit_neighbours(name, datasheet.KIT_LEF.read_text())
    assert (kit, pins) == (f"{datasheet.KIT}__{name.removeprefix('op12_')}", None)
    _, functions = liberty_pins(our_library(name)[1], name)
    names = {pin: pin for pin in set(datasheet.read_cdl(ROOT / "cells" / name / f"{name}.cdl").ports)}
    assert set(functions) == set(liberty_pins(kit_cell_liberty(KIT_LIBERTY, kit), kit)[1])
    assert differences(name, kit, names) == []


def kit_netlist(folder, kit, ports):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{kit}.spice").write_text(f"* {kit}\n.subckt {kit} {' '.join(ports)}\n.ends\n")
    return folder


AND2B_PORTS = ("A_N", "B", "VGND", "VNB", "VPB", "VPWR", "X")
INVERTER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_kit_cell_keeps_its_own_pins(tmp_path):
    folder = kit_netlist(tmp_path, AND2B, AND2B_PORTS)
    side, note = datasheet.kit_side(AND2B, datasheet.our_side(PRIORITY), PRIORITY_PINS[AND2B], folder)
    assert note is None
    assert (side.ports, side.inputs, side.outputs, side.functions) == (AND2B_PORTS, ("B", "A_N"), ("X",),
                                                                       {"X": "B&!A_N"})


@pytest.mark.parametrize("ports, pins, fault", [
    (AND2B_PORTS, {"A_N": "KILL_IN", "B": "REQ", "C": "REQ", "X": "GRANT"}, "has no pin C"),
    (AND2B_PORTS, {"A_N": "KILL_IN", "X": "GRANT"}, "leave B"),
    (AND2B_PORTS, {"A_N": "KILL_IN", "B": "REQUEST", "X": "GRANT"}, "name REQUEST"),
    (AND2B_PORTS, {"A_N": "KILL_IN", "B": "KILL_IN", "X": "GRANT"}, "two of its pins"),
    (tuple(port for port in AND2B_PORTS if port != "VNB"), PRIORITY_PINS[AND2B], "no VNB"),
    (INVERTER_PORTS, {"A": "REQ", "Y": "GRANT"}, "needs KILL_IN"),
])
def test_faulty_kit_pins_fail(tmp_path, ports, pins, fault):
    folder = kit_netlist(tmp_path, AND2B, ports)
    with pytest.raises(ReportError, match=fault):
        datasheet.kit_side(AND2B, datasheet.our_side(PRIORITY), pins, folder)


def test_kit_pins_the_kit_lef_lacks_fail(monkeypatch):
    text = datasheet.KIT_LEF.read_text()
    monkeypatch.setitem(datasheet.KIT_PINS, PRIORITY, [(AND2B, {"A_N": "KILL_IN", "C": "REQ", "X": "GRANT"})])
    with pytest.raises(ReportError, match="has no pin C"):
        datasheet.kit_neighbours(PRIORITY, text)
    monkeypatch.setitem(datasheet.KIT_PINS, PRIORITY, [(f"{datasheet.KIT}__nokit_1", {"A": "REQ"})])
    with pytest.raises(ReportError, match="no cell"):
        datasheet.kit_neighbours(PRIORITY, text)


def test_kit_names_list_both_priority_neighbours(capsys):
    datasheet.main([PRIORITY, "--kit-names"])
    assert capsys.readouterr().out.split() == [AND2B, OR2]
    datasheet.main(["--kit-names"])
    printed = capsys.readouterr().out.split()
    assert {AND2B, OR2} <= set(printed)
    assert len(printed) == len(set(printed))


def test_kit_figures_come_back_on_our_pins():
    figures = Figures(capacitance={"A_N": 1e-15, "B": 2e-15}, load={"A_N": 4e-15, "B": 8e-15},
                      delay={("X", "B", "rise"): (50e-12, {"A_N": 0})}, energy={("X", "A_N", "fall"): 3e-15},
                      leakage=1e-11, vectors=4)
    found = datasheet.on_our_pins(figures, PRIORITY_PINS[AND2B])
    assert found.capacitance == {"KILL_IN": 1e-15, "REQ": 2e-15}
    assert found.load == {"KILL_IN": 4e-15, "REQ": 8e-15}
    assert found.delay == {("GRANT", "REQ", "rise"): (50e-12, {"KILL_IN": 0})}
    assert found.energy == {("GRANT", "KILL_IN", "fall"): 3e-15}
    assert (found.leakage, found.vectors) == (1e-11, 4)


# Stub delays (ps), energies (fJ) and leakages (nW) of each side, unequal so that a column mix-up shows.
STUB_SIDES = {PRIORITY: (100.0, 4.0, 0.03), AND2B: (50.0, 2.0, 0.01), OR2: (80.0, 5.0, 0.02)}


def stub_side_figures(side, capacitance):
    delay, energy, leakage = STUB_SIDES[side.name]
    found = Figures(capacitance=dict(capacitance), load=datasheet.fanout_loads(capacitance), leakage=leakage * 1e-9,
                    vectors=2 ** len(side.inputs))
    for arc in datasheet.arcs(list(side.inputs), side.functions):
        for edge in ("rise", "fall"):
            found.delay[(arc.pin, arc.related, edge)] = (delay * 1e-12, {})
            found.energy[(arc.pin, arc.related, edge)] = energy * 1e-15
    return found


def test_priority_page_names_each_kit_cell_beside_its_output(tmp_path, monkeypatch):
    liberty, library = our_library(PRIORITY)
    capacitance = datasheet.liberty_capacitance(library, PRIORITY)
    monkeypatch.setattr(datasheet, "measure_all", lambda sides, workers, runs: {
        side.name: stub_side_figures(side, capacitance if side.name == PRIORITY else
                                     {pin: 1e-15 for pin in side.inputs}) for side in sides})
    monkeypatch.setattr(datasheet, "run_name", lambda: STUB_RUN)
    folder = kit_netlist(tmp_path / "kit", AND2B, AND2B_PORTS)
    kit_netlist(folder, OR2, ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"))
    datasheet.main([PRIORITY, "--workers", "1", "--out", str(tmp_path / "pages"), "--runs", str(tmp_path / "runs"),
                    "--kit-netlists", str(folder), "--liberty", str(liberty)])
    page = (tmp_path / "pages" / f"{PRIORITY}.md").read_text()

    assert f"We compare GRANT with {AND2B} and KILL_OUT with {OR2}, each kit cell on its own pins." in page
    assert f"## Beside {AND2B} and {OR2}" in page
    assert f"| GRANT | {AND2B} | A_N on KILL_IN, B on REQ, X on GRANT |" in page
    assert f"| KILL_OUT | {OR2} | A on KILL_IN, B on REQ, X on KILL_OUT |" in page

    text = datasheet.KIT_LEF.read_text()
    (and_width, height), (or_width, _) = (datasheet.lef_size(text, kit) for kit in (AND2B, OR2))
    width, our_height = datasheet.lef_size(datasheet.our_lef(PRIORITY).read_text(), PRIORITY)
    assert f"| {AND2B} | {and_width:.2f} | {height:.2f} | {and_width * height:.2f} |" in page
    assert f"| {OR2} | {or_width:.2f} | {height:.2f} | {or_width * height:.2f} |" in page
    assert (f"| the kit cells side by side | {and_width + or_width:.2f} | {height:.2f} | "
            f"{(and_width + or_width) * height:.2f} |") in page
    assert (f"| ratio of ours to the kit cells | {width / (and_width + or_width):.2f} | | "
            f"{width * our_height / ((and_width + or_width) * height):.2f} |") in page

    timing = "tt, 1.80 V, 27 C"
    assert f"| delay REQ to GRANT rise (ps) | {timing} | 100.0 | 50.0 |  | 2.00 |" in page
    assert f"| delay KILL_IN to KILL_OUT fall (ps) | {timing} | 100.0 |  | 80.0 | 1.25 |" in page
    assert f"| internal energy KILL_IN to GRANT fall (fJ) | {timing} | 4.00 | 2.00 |  | 2.00 |" in page
    assert f"| internal energy REQ to KILL_OUT rise (fJ) | {timing} | 4.00 |  | 5.00 | 0.80 |" in page
    assert f"| FO4 load, 4 x C(REQ) (fF) | {timing} | {4 * capacitance['REQ'] * 1e15:.2f} | 4.00 | 4.00 | |" in page
    assert ("| leakage, mean of 4 input states (nW) | tt, 1.80 V, 125 C | 0.03 | 0.01 | 0.02 | 1.00 |") in page
    assert not any(row.startswith("| area") for row in page.splitlines())
