import dataclasses
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import optal.char.characterise as characteriser
from optal import ROOT
from optal.cells import describe
from optal.char import liberty
from optal.char.arcs import arcs
from optal.char.characterise import CellResult, Timing, slowest
from optal.char.measure import SETTLED, Unsettled, crossing, measured_edge
from optal.char.simulate import OPTIONS, PULL, CharError, Trial, corners, deck, read_leakage, read_trial, run
from optal.char.simulate import kit_models, subckt_ports
from optal.logic import evaluate
from optal.netlist import read_cdl

PROBES = ["v(A)", "v(Y)", "i(vVPWR)", "i(vVGND)", "i(vVPB)", "i(vVNB)", "i(vA)"]
TYPICAL = "tt_027C_1v80"
VDD = 1.8
EPSILON_OX = 3.9 * 8.854e-12  # F/m

# Oxide thickness of the sky130 1.8 V devices, read from the kit's model cards (toxe under the subcircuits
# sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, which has the same 4.23 nm,
# in the continuous FET models of the combined library).
TOX = {"nfet": 4.148e-9, "pfet": 4.23e-9}

# Grid cut to 2 x 2 so that one characterisation run takes seconds. The capacitance point keeps the
# product's slew and load (0.0531 ns, 0.0005 pF).
SLEWS = (0.01e-9, 0.0531e-9)
LOADS = (0.0005e-12, 0.0249e-12)
CAPACITANCE_POINT = (1, 0)


# CROSSING
def ramp(rising=True):
    time = np.linspace(0.0, 10.0, 11)
    values = time / 10.0
    return time, values if rising else 1.0 - values


def test_crossing_of_a_ramp():
    time, values = ramp()
    assert crossing(time, values, 0.5, True, 0.0, 10.0) == pytest.approx(5.0)
    assert crossing(time, values, 0.25, True, 0.0, 10.0) == pytest.approx(2.5)


@pytest.mark.parametrize("level, expected", [(0.001, 0.01), (0.999, 9.99), (-0.001, None), (1.001, None)])
def test_crossing_level_inside_and_outside_the_values(level, expected):
    time, values = ramp()
    found = crossing(time, values, level, True, 0.0, 10.0)
    assert found == (None if expected is None else pytest.approx(expected))


def test_crossing_sense():
    time, rising = ramp()
    _, falling = ramp(rising=False)
    assert crossing(time, rising, 0.3, False, 0.0, 10.0) is None
    assert crossing(time, falling, 0.3, True, 0.0, 10.0) is None
    assert crossing(time, falling, 0.3, False, 0.0, 10.0) == pytest.approx(7.0)


@pytest.mark.parametrize("start, stop, expected", [
    (0.0, 10.0, 4.5),
    (4.0, 5.0, 4.5),  # bracketing samples on the window edges
    (5.0, 10.0, None),  # crossing before the window
    (0.0, 4.0, None),  # crossing after the window
    (4.6, 10.0, None),
    (0.0, 4.4, None),
])
def test_crossing_window_edges(start, stop, expected):
    time, values = ramp()
    found = crossing(time, values, 0.45, True, start, stop)
    assert found == (None if expected is None else pytest.approx(expected))


def test_crossing_inside_the_window_next_to_its_start():
    time, values = ramp()
    assert crossing(time, values, 0.45, True, 4.2, 10.0) == pytest.approx(4.5)


GLITCHES = {
    "high first": [0.0, 0.0, 1.0, 1.0, 0.2, 0.2, 0.7, 0.7, 0.7],
    "low first": [0.0, 0.0, 0.7, 0.7, 0.2, 0.2, 1.0, 1.0, 1.0],
}


@pytest.mark.parametrize("name", GLITCHES)
def test_crossing_takes_the_last_of_several(name):
    time = np.arange(9.0)
    values = np.array(GLITCHES[name])
    high = max(values[2], values[6])
    assert crossing(time, values, 0.5, True, 0.0, 8.0) == pytest.approx(5.0 + 0.3 / (values[6] - 0.2))
    assert crossing(time, values, 0.5, False, 0.0, 8.0) == pytest.approx(3.0 + (values[3] - 0.5) / (values[3] - 0.2))
    assert crossing(time, values, 0.5, True, 0.0, 4.0) == pytest.approx(1.0 + 0.5 / values[2])
    assert crossing(time, values, 0.9, True, 0.0, 8.0) == pytest.approx(1.0 + 0.9 / high if values[2] == high
                                                                        else 5.0 + 0.7 / 0.8)


# SETTLING
def settling_waves(ramp, times, vdd, edge, share=0.0):
    """An inverter whose input moves once, held before at the level it leaves, and whose output follows and ends
    short of its rail by the given share of vdd."""
    at, end = times
    time = np.linspace(0.0, end, 4001)
    held, moved = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    source = np.interp(time, [0, at - ramp / 2, at + ramp / 2, end], [held, held, moved, moved])
    final = share * vdd if edge == "rise" else (1 - share) * vdd
    output = np.interp(time, [0, at, at + 0.2e-9, end], [vdd - held, vdd - held, final, final])
    quiet = np.zeros_like(time)
    waves = {"v(A)": source, "v(Y)": output, "i(vVPWR)": quiet, "i(vVGND)": quiet, "i(vVPB)": quiet,
             "i(vVNB)": quiet, "i(vA)": quiet}
    return time, waves


def short_edge(edge, share):
    """The output edge of an inverter that ends short of its rail by share."""
    trial = Trial("A", (), 0.0531e-9, 0.0005e-12, edge="rise" if edge == "fall" else "fall")
    time, waves = settling_waves(trial.ramp, trial.times, VDD, trial.edge, share)
    return measured_edge(trial, time, waves, VDD, {"Y": "!A"}, ["A"])


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_output_just_inside_its_rail_has_settled(edge):
    assert SETTLED == 0.005
    found, _ = short_edge(edge, 0.004)
    assert found["Y"][0] == edge


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_output_just_outside_its_rail_has_not_settled(edge):
    with pytest.raises(Unsettled, match="settles at"):
        short_edge(edge, 0.006)


def requested_trials(deck):
    """[(ramp, t1, stop, input edge)] of every transient in a characterisation deck, in order, from the source of
    input A, whose one edge is centred on t1."""
    found, points = [], None
    for line in deck.read_text().splitlines():
        if line.startswith("alter @vA[pwl] = [ "):
            points = [float(word) for word in line.split("[ ")[1].rstrip(" ]").split()]
        elif line.startswith("tran "):
            times, levels = points[0::2], points[1::2]
            assert len(times) == 3 and times[0] == 0 and levels[0] == levels[1] != levels[2]
            found.append((times[2] - times[1], (times[1] + times[2]) / 2, float(line.split()[2]),
                          "rise" if levels[2] > levels[0] else "fall"))
    return found


@pytest.fixture
def stand_in_runs(monkeypatch):
    """Stand-ins for ngspice and its trial files: every output ends short of its rail by the share in
    shortfall[attempt], 1 % where none is given. Each run is recorded as (folder, trials, [(ramp, t1, t2,
    stop)]) from its deck."""
    requested, shortfall = [], {}

    def run(path, count):
        requested.append((path.parent.name, count, requested_trials(path)))
        return "leak0 = 3e-12\nleak1 = 5e-10\n"

    def read_trial(folder, index, probes):
        ramp, first, end, edge = requested[-1][2][index]
        return settling_waves(ramp, (first, end), VDD, edge, shortfall.get(len(requested) - 1, 0.01))

    monkeypatch.setattr("optal.char.simulate.kit_models", lambda corner: "* models left out of a stand-in run")
    monkeypatch.setattr(characteriser, "run", run)
    monkeypatch.setattr(characteriser, "read_trial", read_trial)
    return requested, shortfall


def stand_in_part(tmp_path):
    corner = corners()[TYPICAL]
    trial = Trial("A", (), liberty.SLEWS[2], liberty.LOADS[0], PULL[corner.process], edge="fall")
    netlist = tmp_path / "op12_inv_1.spice"
    netlist.write_text("* stand-in\n")
    return trial, lambda: characteriser.simulate_part("op12_inv_1", corner, tmp_path / "run", [trial],
                                                      [{"A": 0}, {"A": 1}], netlist)


def test_unsettled_trial_runs_again_longer_then_fails(tmp_path, stand_in_runs):
    requested, _ = stand_in_runs
    trial, simulate = stand_in_part(tmp_path)
    with pytest.raises(CharError, match="settles at"):
        simulate()
    assert (characteriser.RETRIES, characteriser.WIDER) == (2, 3)
    assert [(folder, count, len(trials)) for folder, count, trials in requested] == [
        ("attempt0", 1, 1), ("attempt1", 1, 1), ("attempt2", 1, 1)]
    # Only the window's time to settle the load, pull * (load + 5 fF), grows threefold, not the whole window.
    settling = trial.pull * (trial.load + 5e-15)
    for attempt, (_, _, [(ramp, first, stop, edge)]) in enumerate(requested):
        window = 0.5e-9 + 2 * trial.ramp + settling * 3 ** attempt
        assert (ramp, edge) == (pytest.approx(trial.ramp, rel=1e-5), "fall")
        assert first == pytest.approx(trial.times[0], rel=1e-5)
        assert stop - first == pytest.approx(window, rel=1e-5)


def test_trial_that_settles_when_run_again_is_kept(tmp_path, stand_in_runs):
    requested, shortfall = stand_in_runs
    shortfall[1] = 0.004
    trial, simulate = stand_in_part(tmp_path)
    measured, leaks, _ = simulate()
    assert [folder for folder, _, _ in requested] == ["attempt0", "attempt1"]
    assert leaks == [3e-12, 5e-10]
    [(kept, (found, _))] = measured
    assert (kept.pull, kept.wider, kept.step, kept.edge) == (trial.pull, 3, trial.step, "fall")
    assert kept.window - trial.window == pytest.approx(2 * trial.pull * (trial.load + 5e-15))
    assert (kept.slew, kept.load) == (trial.slew, trial.load)
    assert found["Y"][0] == "rise"


# TIME STEP
# At 45 kohm the time to settle, pull * (load + 5 fF), is a hundred 5 ps steps at a load of 6.11 fF.
@pytest.mark.parametrize("load, expected", [(6.0e-15, 5e-12), (6.2e-15, 45e3 * 11.2e-15 / 100)])
def test_step_grows_with_the_time_to_settle_just_past_5_ps(load, expected):
    assert Trial("A", (), 0.01e-9, load, 45e3, edge="rise").step == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("slew, load, expected", [(1.5e-9, 0.0005e-12, 1.5e-9 / 0.6 / 50),
                                                  (0.01e-9, 0.176e-12, 45e3 * 0.181e-12 / 100)])
def test_step_takes_the_longer_of_ramp_and_settling(slew, load, expected):
    assert Trial("A", (), slew, load, 45e3, edge="fall").step == pytest.approx(expected, rel=1e-9, abs=0)


def test_wider_window_keeps_the_step():
    trial = Trial("A", (), 0.0531e-9, 0.0662e-12, 45e3, edge="rise")
    wider = dataclasses.replace(trial, wider=3)
    assert wider.step == trial.step
    assert wider.window - trial.window == pytest.approx(2 * trial.settling)


def test_deck_alters_sources_and_loads_without_reset(tmp_path, monkeypatch):
    monkeypatch.setattr("optal.char.simulate.kit_models", lambda corner: "* models left out")
    corner = corners()[TYPICAL]
    trials = [Trial("A", (("B", 1),), slew, 0.0094e-12, PULL[corner.process], edge=edge)
              for slew, edge in ((0.01e-9, "rise"), (0.6514e-9, "fall"))]
    path, _ = deck("op12_nand", ["A", "B", "Y"], ["A", "B"], ["Y"], tmp_path / "cell.spice", corner, trials, tmp_path,
                   vectors=[{"A": 0, "B": 0}])
    text = path.read_text()
    trial_part, vector_part = text.split("\nop\n", 1)[0].rsplit("destroy all", 1)
    assert "reset" not in trial_part.split(".control")[1] and "alterparam" not in trial_part.split(".control")[1]
    assert "alterparam" in vector_part and "reset" in vector_part
    assert requested_trials(path) == [
        (pytest.approx(trial.ramp, rel=1e-5), pytest.approx(trial.times[0], rel=1e-5),
         pytest.approx(trial.times[1], rel=1e-5), trial.edge) for trial in trials]
    held = [line for line in text.splitlines() if line.startswith("alter @vB[pwl]")]
    assert held and all(set(line.split("[ ")[1].rstrip(" ]").split()[1::2]) == {"1.8"} for line in held)
    assert text.count("alter cY = 9.4e-15") == 2
    # each transient starts from its own DC operating point: no uic, no initial condition
    assert "uic" not in text and ".ic" not in text


def test_a_trial_names_its_input_edge():
    with pytest.raises(TypeError):
        Trial("A", (), 0.01e-9, 0.0005e-12)
    with pytest.raises(CharError, match="rise or fall"):
        Trial("A", (), 0.01e-9, 0.0005e-12, edge="up")


def test_every_table_point_has_a_trial_of_each_input_edge():
    _, _, found, trials, _ = characteriser.plan("op12_a21oi_1", corners()[TYPICAL])
    points = {(trial.related, trial.side, trial.slew, trial.load) for trial in trials}
    assert len(trials) == 2 * len(points) == 2 * 5 * len(liberty.SLEWS) * len(liberty.LOADS)
    assert {trial.edge for trial in trials} == {"rise", "fall"}


# SLOWEST SIDE STATE
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_keeps_the_envelope_over_states(order):
    # the slower state has the faster slew and the smaller energy, so each figure's largest is kept apart
    entries = [(2e-11, 4e-11, 7e-15, {"A2": 1, "B1": 0}), (5e-11, 1e-11, 3e-15, {"A2": 0, "B1": 0})]
    timings = {}
    for index in order:
        slowest(timings, ("Y", "A1", "fall"), (0, 0), *entries[index])
    entry = timings["Y", "A1", "fall"]
    assert (entry.delay[0, 0], entry.slew[0, 0], entry.energy[0, 0]) == (5e-11, 4e-11, 7e-15)
    assert entry.state[0, 0] == {"A2": 0, "B1": 0}


def test_slowest_keeps_table_points_apart():
    timings = {}
    slowest(timings, ("Y", "A", "rise"), (0, 0), 5e-11, 1e-11, 1e-15, {})
    slowest(timings, ("Y", "A", "rise"), (0, 1), 2e-11, 2e-11, 2e-15, {})
    slowest(timings, ("Y", "A", "fall"), (0, 0), 1e-11, 3e-11, 3e-15, {})
    assert timings["Y", "A", "rise"].delay == {(0, 0): 5e-11, (0, 1): 2e-11}
    assert timings["Y", "A", "fall"].slew == {(0, 0): 3e-11}


# TRIAL FILES
def trial_text(rows=12, header=None, bad_row=None):
    lines = [" ".join(header or ["time"] + PROBES)]
    for row in range(rows):
        lines.append(" ".join(f"{value:.8e}" for value in [row * 1e-12] + [row * 0.1 + column for column in range(7)]))
    if bad_row is not None:
        lines[3] = bad_row
    return "\n".join(lines) + "\n"


def test_read_trial(tmp_path):
    (tmp_path / "trial3.txt").write_text(trial_text())
    time, waves = read_trial(tmp_path, 3, PROBES)
    assert list(waves) == PROBES
    assert time[-1] == pytest.approx(11e-12)
    assert waves["v(Y)"][2] == pytest.approx(1.2)
    assert waves["i(vA)"][0] == pytest.approx(6.0)


@pytest.mark.parametrize("text", [
    trial_text(header=["time"] + PROBES[:-1]),
    trial_text(header=["time"] + PROBES + ["i(vB)"]),
    trial_text(header=["v(A)"] + PROBES),
    trial_text(bad_row="2e-12 0.2 1.2 2.2 3.2 4.2 5.2 oops"),
    trial_text(bad_row="2e-12 0.2 1.2 2.2 3.2 4.2 5.2"),
    trial_text(bad_row="2e-12 0.2 nan 2.2 3.2 4.2 5.2 6.2"),
    trial_text(bad_row="2e-12 0.2 inf 2.2 3.2 4.2 5.2 6.2"),
    trial_text(rows=9),
    "",
], ids=["short header", "long header", "no time", "word", "short row", "nan", "inf", "nine rows", "empty"])
def test_read_trial_refuses(tmp_path, text):
    (tmp_path / "trial0.txt").write_text(text)
    with pytest.raises(CharError):
        read_trial(tmp_path, 0, PROBES)


def test_read_trial_refuses_a_missing_file(tmp_path):
    with pytest.raises(CharError):
        read_trial(tmp_path, 0, PROBES)


def test_read_trial_refuses_other_column_names(tmp_path):
    (tmp_path / "trial0.txt").write_text(trial_text(header=["time", "v(Y)", "v(A)"] + PROBES[2:]))
    with pytest.raises(CharError):
        read_trial(tmp_path, 0, PROBES)


# LEAKAGE LINES
def test_read_leakage():
    log = "Circuit: op12_inv_1\nleak1 = 5.758342e-10\nnoise line = 3\nleak0=3.4766e-12\n"
    assert read_leakage(log, 2) == [3.4766e-12, 5.758342e-10]


@pytest.mark.parametrize("log", [
    "leak0 = 3e-12\nleak2 = 1e-12\n",
    "leak0 = 3e-12\n",
    "leak0 = 3e-12\nleak1 = 1.2.3\n",
    "leak0 = 3e-12\nleak1 = nan\n",
    "leak0 = 3e-12\nleakx = 1e-12\n",
    "",
], ids=["gap", "one short", "garbled", "nan", "no index", "empty"])
def test_read_leakage_refuses(log):
    with pytest.raises(CharError):
        read_leakage(log, 2)


# NGSPICE RUN
def stand_in_ngspice(folder, monkeypatch, lines, stream=""):
    """An ngspice first on PATH that prints lines, to stderr with stream ">&2", and exits 0."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}' {stream}\n" for line in lines) + "exit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def stand_in_deck(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "char.sp").write_text("* stand-in deck\n.end\n")
    return folder / "char.sp"


@pytest.mark.parametrize("line", ["Error: no such vector", "ERROR: fatal error in ngspice, exit(1)",
                                  "  Error: no such vector nothere", "    Simulation interrupted due to error!",
                                  "Warning from checkvalid: vector leak1 is not available or has zero length.",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09", "tran simulation(s) aborted",
                                  " meas tran rise_slew trig v(y) val=0.32 rise=1 failed!"])
@pytest.mark.parametrize("stream", ["", ">&2"], ids=["stdout", "stderr"])
def test_run_fails_on_an_error_line_despite_exit_0(tmp_path, monkeypatch, line, stream):
    stand_in_ngspice(tmp_path / "bin", monkeypatch, ["Circuit: * stand-in deck", line, "leak0 = 3e-12"], stream)
    with pytest.raises(CharError, match="ngspice reported"):
        run(stand_in_deck(tmp_path / "run"), 1)


def test_run_passes_a_clean_log(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path / "bin", monkeypatch, ["Circuit: * stand-in deck", "Note: no error here",
                                                     "leak0 = 3e-12"])
    log = run(stand_in_deck(tmp_path / "run"), 1)
    assert read_leakage(log, 1) == [3e-12]
    assert (tmp_path / "run" / "char.log").read_text() == log


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharError, match="not on this machine"):
        run(stand_in_deck(tmp_path / "run"), 1)


# POOL
def test_first_failed_session_stops_the_others(tmp_path, monkeypatch):
    """Four sessions on four workers: the two of op12_inv_1 fail at once, and the two whose ngspice would run for
    a minute are ended with them."""
    pids = tmp_path / "pids"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\ncase "$PWD" in *op12_inv_1*) echo "Error: planted" ; exit 1 ;; esac\n'
                      f'echo $$ >> {pids}\nexec sleep 60\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def simulate_part(name, corner, folder, trials, vectors):
        assert Path(folder).name.startswith(f"{name}.") and Path(folder).parent.name == corner.name
        run(stand_in_deck(Path(folder)), 1)
        return [], [], 0.0

    monkeypatch.setattr(characteriser, "simulate_part", simulate_part)
    started = time.monotonic()
    with pytest.raises(CharError, match="exited with 1"):
        characteriser.characterise_all(["op12_inv_1", "op12_a21oi_1"], [TYPICAL, "ss_125C_1v60"], tmp_path / "out",
                                       workers=4)
    assert time.monotonic() - started < 30
    time.sleep(0.5)
    sleeping = [int(line) for line in pids.read_text().split()]
    assert len(sleeping) == 2
    for pid in sleeping:
        assert not Path(f"/proc/{pid}").exists() or "Z" in Path(f"/proc/{pid}/stat").read_text().split()[2]


def test_a_lost_worker_fails_the_characterisation(tmp_path, monkeypatch):
    def simulate_part(name, corner, folder, trials, vectors):
        os._exit(1)

    monkeypatch.setattr(characteriser, "simulate_part", simulate_part)
    with pytest.raises(BrokenProcessPool):
        characteriser.characterise_all(["op12_inv_1"], [TYPICAL], tmp_path / "out", workers=2)


# CORNERS
def test_corners():
    found = corners()
    assert {name: (corner.process, corner.vdd, corner.temp) for name, corner in found.items()} == {
        "tt_027C_1v80": ("tt", 1.8, 27.0),
        "ss_125C_1v60": ("ss", 1.6, 125.0),
        "ff_n40C_1v95": ("ff", 1.95, -40.0),
    }


def test_corners_refuses_a_file_without_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\nkit = "sky130"\n')
    with pytest.raises(CharError):
        corners(path)


def test_corners_refuses_a_corner_without_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_027C_1v80"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises((CharError, KeyError)):
        corners(path)


# ARCS
def test_inverter_arc():
    (arc,) = arcs(["A"], {"Y": "!A"})
    assert (arc.pin, arc.related, arc.states, arc.sense) == ("Y", "A", ({},), "negative_unate")


def test_a21oi_arcs():
    found = {arc.related: arc for arc in arcs(["A1", "A2", "B1"], describe("op12_a21oi_1").functions)}
    assert list(found) == ["A1", "A2", "B1"]
    assert found["A1"].states == ({"A2": 1, "B1": 0},)
    assert sorted(tuple(sorted(state.items())) for state in found["B1"].states) == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert {arc.sense for arc in found.values()} == {"negative_unate"}


def test_full_adder_arcs():
    found = {(arc.pin, arc.related): arc for arc in arcs(["A", "B", "CIN"], describe("op12_fa_1").functions)}
    assert len(found["SUM", "A"].states) == 4
    assert found["SUM", "A"].sense == "non_unate"
    assert sorted(found["SUM", "A"].senses) == ["negative", "negative", "positive", "positive"]
    assert found["COUT", "A"].sense == "positive_unate"
    assert sorted(tuple(sorted(state.items())) for state in found["COUT", "A"].states) == [
        (("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))]
    assert len(found) == 6


def test_constant_output_has_no_arc():
    assert arcs(["A"], {"HI": "1", "Y": "!A"}) == arcs(["A"], {"Y": "!A"})
    assert arcs(["A", "B"], {"LO": "0", "X": "A|!A"}) == []


# LIBERTY
def grid(scale, offset):
    return {(slew, load): (offset + slew + 10 * load) * scale
            for slew in range(len(liberty.SLEWS)) for load in range(len(liberty.LOADS))}


def fake_inverter(rise=2.5e-15, fall=2.25e-15, low=3e-12):
    timing = {("Y", "A", "rise"): Timing(grid(1e-12, 100), grid(1e-12, 300), grid(1e-15, 500)),
              ("Y", "A", "fall"): Timing(grid(1e-12, 200), grid(1e-12, 400), grid(1e-15, 600))}
    result = CellResult("op12_inv_1", TYPICAL, arcs(["A"], {"Y": "!A"}), timing,
                        {"A": {"rise": rise, "fall": fall}}, {(("A", 0),): low, (("A", 1),): 5e-10})
    return ("op12_inv_1", 1.25, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"], ["A"], ["Y"], {"Y": "!A"}, result, "core")


@pytest.fixture
def written(tmp_path):
    return liberty.write(corners()[TYPICAL], [fake_inverter()], tmp_path / "fake.lib")


def only(group, kind, name=None):
    (found,) = [child for child in liberty.children(group, kind) if name is None or child["name"] == name]
    return found


def test_liberty_round_trip(written):
    library = liberty.parse(written.read_text())
    assert library["name"] == f"op12_{TYPICAL}"
    cell = only(library, "cell", "op12_inv_1")
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx((3e-12 + 5e-10) / 2 * 1e9)
    leaks = {group["attributes"]["when"]: float(group["attributes"]["value"])
             for group in liberty.children(cell, "leakage_power")}
    assert leaks == {"!A": pytest.approx(0.003), "A": pytest.approx(0.5)}
    pin = only(cell, "pin", "A")
    assert float(pin["attributes"]["rise_capacitance"]) == pytest.approx(0.0025)
    assert float(pin["attributes"]["fall_capacitance"]) == pytest.approx(0.00225)
    assert float(pin["attributes"]["capacitance"]) == pytest.approx(0.0025)
    timing = only(only(cell, "pin", "Y"), "timing")
    slews, loads, rows = liberty.table_values(only(timing, "fall_transition"))
    assert slews == pytest.approx([slew * 1e9 for slew in liberty.SLEWS])
    assert loads == pytest.approx([load * 1e12 for load in liberty.LOADS])
    assert rows[2][5] == pytest.approx((400 + 2 + 50) * 1e-3)
    power = only(only(cell, "pin", "Y"), "internal_power")
    assert liberty.table_values(only(power, "rise_power"))[2][1][6] == pytest.approx((500 + 1 + 60) * 1e-3)
    assert liberty.table_values(only(power, "fall_power"))[2][6][1] == pytest.approx((600 + 6 + 10) * 1e-3)
    assert liberty.senses(written) == {"op12_inv_1": {("A", "Y"): "negative_unate"}}


def written_cell(tmp_path, cell, corner_name=TYPICAL):
    path = liberty.write(corners()[corner_name], [cell], tmp_path / "cell.lib")
    return only(liberty.parse(path.read_text()), "cell", cell[0])


@pytest.mark.parametrize("rise, fall", [(2.5e-15, 2.25e-15), (2.25e-15, 2.5e-15)])
def test_pin_capacitance_is_the_larger_edge(tmp_path, rise, fall):
    pin = only(written_cell(tmp_path, fake_inverter(rise=rise, fall=fall)), "pin", "A")["attributes"]
    assert float(pin["rise_capacitance"]) == pytest.approx(rise * 1e12)
    assert float(pin["fall_capacitance"]) == pytest.approx(fall * 1e12)
    assert float(pin["capacitance"]) == pytest.approx(0.0025)


# LEAKAGE FLOOR
def test_leakage_floor_is_the_decks_abstol():
    assert re.search(r"\babstol=(\S+)", OPTIONS)[1] == f"{liberty.LEAKAGE_FLOOR:g}"


@pytest.mark.parametrize("share, floored", [(-6e-6, True), (-1.0, True), (0.999, True), (1.001, False)],
                         ids=["negative as conb_1 at ss", "negative", "just under", "just over"])
@pytest.mark.parametrize("corner_name", [TYPICAL, "ss_125C_1v60"])
def test_leakage_under_the_floor_is_written_as_the_floor(tmp_path, corner_name, share, floored):
    floor = liberty.LEAKAGE_FLOOR * corners()[corner_name].vdd
    cell = written_cell(tmp_path, fake_inverter(low=share * floor), corner_name)
    leaks = {group["attributes"]["when"]: float(group["attributes"]["value"])
             for group in liberty.children(cell, "leakage_power")}
    low = floor if floored else share * floor
    assert leaks == {"!A": pytest.approx(low * 1e9, rel=1e-5), "A": pytest.approx(0.5)}
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx((low + 5e-10) / 2 * 1e9, rel=1e-5)


def tie_cell(leakage):
    result = CellResult("op12_conb_1", TYPICAL, [], {}, {}, {(): leakage})
    return ("op12_conb_1", 7.5072, ["HI", "LO", "VPWR", "VGND", "VPB", "VNB"], [], ["HI", "LO"],
            {"HI": "1", "LO": "0"}, result, "core")


@pytest.mark.parametrize("share, floored", [(-6e-6, True), (0.999, True), (1.001, False)])
def test_leakage_of_a_cell_without_inputs_has_the_same_floor(tmp_path, share, floored):
    floor = liberty.LEAKAGE_FLOOR * VDD
    cell = written_cell(tmp_path, tie_cell(share * floor))
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx((1 if floored else share) * floor * 1e9,
                                                                              rel=1e-5)
    assert not liberty.children(cell, "leakage_power")


# OUTPUTS WITHOUT AN ARC
def test_output_without_an_arc_takes_the_largest_table_load(tmp_path):
    cell = written_cell(tmp_path, tie_cell(1e-11))
    for pin in ("HI", "LO"):
        assert float(only(cell, "pin", pin)["attributes"]["max_capacitance"]) == pytest.approx(liberty.LOADS[-1] * 1e12)
        assert not liberty.children(only(cell, "pin", pin), "timing")


def test_constant_output_beside_a_timed_one(tmp_path):
    name, area, ports, inputs, _, _, result, kind = fake_inverter()
    functions = {"HI": "1", "Y": "!A"}
    result.arcs = arcs(inputs, functions)
    result.timing["Y", "A", "fall"].slew = grid(1e-10, 0)  # 1.5 ns is reached between the first two loads
    cell = written_cell(tmp_path, (name, area, ports + ["HI"], inputs, ["HI", "Y"], functions, result, kind))
    assert float(only(cell, "pin", "HI")["attributes"]["max_capacitance"]) == pytest.approx(liberty.LOADS[-1] * 1e12)
    timed = float(only(cell, "pin", "Y")["attributes"]["max_capacitance"])
    assert timed == pytest.approx(result.heaviest("Y", liberty.SLEWS[-1]) * 1e12, rel=1e-5)
    assert timed < liberty.LOADS[-1] * 1e12
    assert not liberty.children(only(cell, "pin", "HI"), "timing")


@pytest.mark.parametrize("spot", [(0, 0), (6, 0), (0, 6), (3, 5), (5, 3), (6, 6)])
def test_liberty_delays(written, spot):
    slew, load = spot
    rise, fall = liberty.delays(written, slew, load)["op12_inv_1"]["A", "Y"]
    assert rise == pytest.approx((100 + slew + 10 * load) * 1e-3)
    assert fall == pytest.approx((200 + slew + 10 * load) * 1e-3)


@pytest.mark.parametrize("spot", [(7, 0), (0, 7), (-1, 0), (0, -1)])
def test_liberty_delays_outside_the_table(written, spot):
    with pytest.raises(liberty.LibertyError):
        liberty.delays(written, *spot)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLED = {
    "unclosed group": lambda text: text.rstrip().removesuffix("}"),
    "attribute without semicolon": lambda text: garble(text, "area : 1.2500;", "area : 1.2500"),
    "group without brace": lambda text: garble(text, "pin (A) {", "pin (A)"),
    "text after library": lambda text: text + "cell (extra) { }\n",
    "no library": lambda text: "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_liberty_parse_refuses(written, name):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(GARBLED[name](written.read_text()))


def short_row(text):
    start = text.index('"', text.index("values", text.index("cell_rise (delay_7x7)")))
    end = text.index('"', start + 1)
    return text[:start + 1] + text[start + 1:end].rsplit(",", 1)[0] + text[end:]


def no_index(text):
    start = text.index("index_1", text.index("cell_rise (delay_7x7)"))
    return text[:start] + "nothing" + text[start + len("index_1"):]


@pytest.mark.parametrize("change", [
    short_row,
    no_index,
    lambda text: garble(text, "cell_fall (delay_7x7) {", "cell_fall (delay_7x7) {\n  values (\"1, x\");"),
], ids=["short row", "no index", "word in table"])
def test_liberty_delays_refuse_bad_tables(tmp_path, written, change):
    path = tmp_path / "bad.lib"
    path.write_text(change(written.read_text()))
    with pytest.raises(liberty.LibertyError):
        liberty.delays(path, 0, 0)


@pytest.mark.parametrize("text", ["library (x) { cell (a { } }", "library (x)", "library (x) { area ("],
                         ids=["unclosed bracket", "bare head", "bracket at end"])
def test_liberty_parse_refuses_unclosed_brackets(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_liberty_table_with_empty_index():
    library = liberty.parse('library (x) { cell_rise (t) { index_1 (); index_2 ("1"); values ("1"); } }')
    with pytest.raises(liberty.LibertyError):
        liberty.table_values(library["groups"][0])


# SIMULATED INVERTER
def extracted(name):
    path = characteriser.EXTRACTED / f"{name}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make extract (signoff extract) before these tests")
    return path


def need_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on this machine, so the simulated checks cannot run")


def wire_capacitance(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and net in words[1:3]:
            total += float(words[3])
    return total


def gate_areas(netlist):
    """{'nfet' or 'pfet': W * L in m2} of the extracted devices"""
    areas = {"nfet": 0.0, "pfet": 0.0}
    for line in netlist.read_text().splitlines():
        found = re.search(r"sky130_fd_pr__([np]fet)_01v8(?:_hvt)? .*\bw=([\d.e-]+) l=([\d.e-]+)", line)
        if found:
            areas[found[1]] += float(found[2]) * float(found[3]) * 1e-12
    return areas


def deck_head(title, netlist, process, temp):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return f"""* {title}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp:g}
"""


def reference_deck(netlist, load, slew):
    """Our own runs: nfet on-current at two drain levels, a swept drain for the fall time, leakage of both
    input levels, and one full output cycle for the switched charge."""
    ramp = slew / 0.6
    return deck_head("op12_inv_1 reference runs", netlist, "tt", 27) + f"""
* ON CURRENT
xfull afull yfull pfull 0 pfull 0 op12_inv_1
vpfull pfull 0 {VDD}
vafull afull 0 {VDD}
vyfull yfull 0 {VDD}
xhalf ahalf yhalf phalf 0 phalf 0 op12_inv_1
vphalf phalf 0 {VDD}
vahalf ahalf 0 {VDD}
vyhalf yhalf 0 {VDD / 2}

* LEAKAGE
xlow alow ylow plow 0 wlow 0 op12_inv_1
vplow plow 0 {VDD}
vwlow wlow 0 {VDD}
valow alow 0 0
xhigh ahigh yhigh phigh 0 whigh 0 op12_inv_1
vphigh phigh 0 {VDD}
vwhigh whigh 0 {VDD}
vahigh ahigh 0 {VDD}

* CYCLE
xcycle acycle ycycle pcycle 0 wcycle 0 op12_inv_1
vpcycle pcycle 0 {VDD}
vwcycle wcycle 0 {VDD}
vacycle acycle 0 pwl(0 0 0.2n 0 {0.2e-9 + ramp:.6g} {VDD} 1.2n {VDD} {1.2e-9 + ramp:.6g} 0)
ccycle ycycle 0 {load:.6g}

.control
set wr_singlescale
set wr_vecnames
op
let on_full = -i(vyfull)
let on_half = -i(vyhalf)
let leak_low = -{VDD} * (i(vplow) + i(vwlow))
let leak_high = -{VDD} * (i(vphigh) + i(vwhigh) + i(vahigh))
print on_full on_half leak_low leak_high
dc vyhalf 0 {VDD} 0.01
wrdata sweep.txt i(vyhalf)
tran 1p 2.4n 0 2p
meas tran power_first integ i(vpcycle) from=0 to=1.2n
meas tran well_first integ i(vwcycle) from=0 to=1.2n
meas tran power_second integ i(vpcycle) from=1.2n to=2.4n
meas tran well_second integ i(vwcycle) from=1.2n to=2.4n
quit
.endc
.end
"""


def printed(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """The characteriser's figures and our reference figures, the two ngspice runs going side by side."""
    need_ngspice()
    netlist = extracted("op12_inv_1")
    corner = corners()[TYPICAL]
    assert corner.vdd == VDD and corner.process == "tt"
    folder = tmp_path_factory.mktemp("reference")
    (folder / "reference.sp").write_text(reference_deck(netlist, LOADS[0], SLEWS[0]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    process = subprocess.Popen(["ngspice", "-b", "reference.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    try:
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(characteriser, "SLEWS", SLEWS)
            patch.setattr(characteriser, "LOADS", LOADS)
            patch.setattr(characteriser, "CAPACITANCE_POINT", CAPACITANCE_POINT)
            result = characteriser.characterise("op12_inv_1", corner, tmp_path_factory.mktemp("char"))
        log, _ = process.communicate(timeout=240)
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
    assert process.returncode == 0, log[-2000:]
    reference = printed(log)
    sweep = np.loadtxt(folder / "sweep.txt", skiprows=1)
    reference["sweep"] = (sweep[:, 0], -sweep[:, 1])
    return result, reference, netlist


def test_inverter_fall_delay_against_rc(inverter):
    result, reference, netlist = inverter
    # Effective resistance of the nfet over the first half of the fall, as the mean of V/I at the two ends
    # (Y at vdd and at vdd/2, A at vdd), and the step response t = 0.69 R C. We read the smallest slew.
    resistance = (VDD / reference["on_full"] + (VDD / 2) / reference["on_half"]) / 2
    capacitance = LOADS[-1] + wire_capacitance(netlist, "Y")
    estimate = 0.69 * resistance * capacitance
    delay = result.timing["Y", "A", "fall"].delay[0, 1]
    assert estimate / 1.5 < delay < estimate * 1.5, (delay, estimate)


def test_inverter_rise_is_slower_than_fall(inverter):
    timing = inverter[0].timing
    for spot in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        assert timing["Y", "A", "rise"].delay[spot] > timing["Y", "A", "fall"].delay[spot] > 0
    assert timing["Y", "A", "rise"].delay[0, 1] > timing["Y", "A", "rise"].delay[0, 0]
    assert timing["Y", "A", "fall"].delay[1, 1] > timing["Y", "A", "fall"].delay[0, 1]


def test_inverter_fall_slew_against_swept_current(inverter):
    result, reference, netlist = inverter
    # A step into the gate leaves the nfet to discharge C from 0.8 vdd to 0.2 vdd, so t = C * integral of dV / I
    # over the swept on-current.
    volts, current = reference["sweep"]
    inside = (volts >= 0.2 * VDD - 1e-9) & (volts <= 0.8 * VDD + 1e-9)
    capacitance = LOADS[-1] + wire_capacitance(netlist, "Y")
    estimate = capacitance * np.trapezoid(1 / current[inside], volts[inside])
    slew = result.timing["Y", "A", "fall"].slew[0, 1]
    assert estimate / 1.5 < slew < estimate * 1.5, (slew, estimate)


def test_inverter_pin_capacitance_against_gate_area(inverter):
    result, _, netlist = inverter
    areas = gate_areas(netlist)
    assert areas["nfet"] == pytest.approx(0.65e-6 * 0.15e-6, abs=0)
    assert areas["pfet"] == pytest.approx(1e-6 * 0.15e-6, abs=0)
    estimate = sum(EPSILON_OX / TOX[kind] * area for kind, area in areas.items()) + wire_capacitance(netlist, "A")
    for edge in ("rise", "fall"):
        figure = result.capacitance["A"][edge]
        assert estimate / 1.5 < figure < estimate * 1.5, (edge, figure, estimate)


def test_inverter_leakage_against_own_run(inverter):
    result, reference, _ = inverter
    low, high = result.leakage[("A", 0),], result.leakage[("A", 1),]
    assert low == pytest.approx(reference["leak_low"], rel=0.05)
    assert high == pytest.approx(reference["leak_high"], rel=0.05)
    assert (high > low) == (reference["leak_high"] > reference["leak_low"])
    assert min(low, high) > 0


def cycle_energy(reference):
    """(Y falling, Y rising) internal energy of our own cycle: supply energy less leakage (A high for 1 ns of the
    first 1.2 ns, low for the second 1.2 ns) and less the energy that charges the load as Y rises."""
    falling = -(reference["power_first"] + reference["well_first"]) * VDD
    falling -= reference["leak_high"] * 1e-9 + reference["leak_low"] * 0.2e-9
    rising = -(reference["power_second"] + reference["well_second"]) * VDD
    rising -= reference["leak_low"] * 1.2e-9 + LOADS[0] * VDD ** 2
    return falling, rising


def test_inverter_energy_against_own_cycle(inverter):
    result, reference, _ = inverter
    estimate = sum(cycle_energy(reference))
    timing = result.timing
    figure = timing["Y", "A", "rise"].energy[0, 0] + timing["Y", "A", "fall"].energy[0, 0]
    assert estimate > 0 and figure > 0
    assert estimate / 1.5 < figure < estimate * 1.5, (figure, estimate)


def test_inverter_energy_of_each_edge(inverter):
    result, reference, _ = inverter
    # Coupling from A into the supplies makes the falling edge's share negative, so each edge is held to an
    # absolute margin of a fifth of the load's C vdd^2, the amount a load charged on the wrong edge would move.
    margin = 0.2 * LOADS[0] * VDD ** 2
    falling, rising = cycle_energy(reference)
    assert result.timing["Y", "A", "fall"].energy[0, 0] == pytest.approx(falling, abs=margin)
    assert result.timing["Y", "A", "rise"].energy[0, 0] == pytest.approx(rising, abs=margin)


def test_inverter_result_shape(inverter):
    result = inverter[0]
    assert [arc.sense for arc in result.arcs] == ["negative_unate"]
    assert set(result.timing) == {("Y", "A", "rise"), ("Y", "A", "fall")}
    assert set(result.leakage) == {(("A", 0),), (("A", 1),)}
    assert result.transients == 2 * len(SLEWS) * len(LOADS)  # one transient for each input edge
    assert all(math.isfinite(value) for timing in result.timing.values() for table in (timing.delay, timing.slew,
               timing.energy) for value in table.values())


# MAX_CAPACITANCE AND SPECIFY
def fake_result(worst_slews):
    grid = {(slew, load): worst_slews[load] * (0.5 if slew else 1.0)
            for slew in range(len(characteriser.SLEWS)) for load in range(len(characteriser.LOADS))}
    timing = {("Y", "A", "rise"): Timing(slew=grid), ("Y", "A", "fall"): Timing(slew={key: value / 2 for key, value in grid.items()})}
    return CellResult("cell", "tt", [], timing, {}, {})


def test_heaviest_interpolates_just_past_the_transition():
    loads = characteriser.LOADS
    worst = [0.2e-9, 1.0e-9, 2.0e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    found = fake_result(worst).heaviest("Y", 1.5e-9)
    assert found == pytest.approx(loads[1] + 0.5 * (loads[2] - loads[1]))
    assert fake_result(worst).heaviest("Y", 0.1e-9) == loads[0]
    assert fake_result(worst).heaviest("Y", 7e-9) == loads[-1]
    assert fake_result(worst).heaviest("Y", 1.0e-9) == pytest.approx(loads[1])


def test_heaviest_takes_the_slower_edge_in_both_orders():
    loads = characteriser.LOADS
    fast = {(slew, load): 0.1e-9 for slew in range(7) for load in range(7)}
    slow = {(slew, load): (2e-9 if load >= 3 else 0.1e-9) for slew in range(7) for load in range(7)}
    for first, second in ((fast, slow), (slow, fast)):
        result = CellResult("cell", "tt", [], {("Y", "A", "rise"): Timing(slew=first),
                                               ("Y", "A", "fall"): Timing(slew=second)}, {}, {})
        assert loads[2] < result.heaviest("Y", 1.5e-9) < loads[3]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_heaviest_takes_the_slower_arc_in_both_orders(order):
    loads = characteriser.LOADS
    fast = {(slew, load): 0.1e-9 for slew in range(7) for load in range(7)}
    slow = {(slew, load): (2e-9 if slew == 6 and load >= 3 else 0.1e-9) for slew in range(7) for load in range(7)}
    timing = {("Y", related, edge): Timing(slew=table) for related, table in zip(order, (slow, fast))
              for edge in ("rise", "fall")}
    assert loads[2] < CellResult("cell", "tt", [], timing, {}, {}).heaviest("Y", 1.5e-9) < loads[3]


def committed_library(corner_name=TYPICAL):
    path = ROOT / "lib" / f"op12_{corner_name}.lib"
    assert path.exists(), f"{path} is not committed"
    return path


def table_heaviest(pin, limit):
    """The load at which the slowest output slew of a pin's tables, taken at each table load and linear between,
    reaches limit: the least table load where even that one is slower, the largest where none is."""
    tables = [liberty.table_values(group) for timing in liberty.children(pin, "timing")
              for kind in ("rise_transition", "fall_transition") for group in liberty.children(timing, kind)]
    assert len(tables) == 2 * len(liberty.children(pin, "timing")), pin["name"]
    loads = tables[0][1]
    assert all(found == loads for _, found, _ in tables), pin["name"]
    slowest = [max(row[index] for _, _, rows in tables for row in rows) for index in range(len(loads))]
    if slowest[0] > limit:
        return loads[0]
    for index in range(1, len(loads)):
        if slowest[index] > limit:
            share = (limit - slowest[index - 1]) / (slowest[index] - slowest[index - 1])
            return loads[index - 1] + share * (loads[index] - loads[index - 1])
    return loads[-1]


@pytest.mark.parametrize("corner_name", ["tt_027C_1v80", "ss_125C_1v60", "ff_n40C_1v95"])
def test_committed_max_capacitance_follows_the_tables(corner_name):
    library = liberty.parse(committed_library(corner_name).read_text())
    limit = float(library["attributes"]["default_max_transition"])
    assert limit == pytest.approx(1.5)
    largest = float(only(library, "lu_table_template", "delay_7x7")["attributes"]["index_2"][0].split(",")[-1])
    timed, untimed = [], []
    for cell in liberty.children(library, "cell"):
        for pin in liberty.children(cell, "pin"):
            if pin["attributes"]["direction"] != "output":
                continue
            written = float(pin["attributes"]["max_capacitance"])
            if liberty.children(pin, "timing"):
                timed.append((cell["name"], pin["name"], written, pytest.approx(table_heaviest(pin, limit), rel=1e-4)))
            else:
                untimed.append((cell["name"], pin["name"], written, largest))
    assert timed and all(written == expected for *_, written, expected in timed), timed
    assert [(cell, pin) for cell, pin, *_ in untimed] == [("op12_conb_1", "HI"), ("op12_conb_1", "LO")]
    assert all(written == expected for *_, written, expected in untimed), untimed


def output_slew_deck(netlist, corner, slew, load):
    """One transient of op12_inv_1 with both input edges at the given slew into the given load; the output's
    20-80 % times come from ngspice's own measure."""
    ramp, vdd = slew / 0.6, corner.vdd
    rising, falling = 0.5e-9, 0.5e-9 + ramp + 15e-9
    end = falling + ramp + 15e-9
    return deck_head("op12_inv_1 output slew at max_capacitance", netlist, corner.process, corner.temp) + f"""
xinv a y p 0 p 0 op12_inv_1
vp p 0 {vdd:g}
va a 0 pwl(0 0 {rising:.6g} 0 {rising + ramp:.6g} {vdd:g} {falling:.6g} {vdd:g} {falling + ramp:.6g} 0)
cload y 0 {load:.6g}

.control
tran 1p {end:.6g} 0 5p
meas tran fall_slew trig v(y) val={0.8 * vdd:.6g} fall=1 targ v(y) val={0.2 * vdd:.6g} fall=1
meas tran rise_slew trig v(y) val={0.2 * vdd:.6g} rise=1 targ v(y) val={0.8 * vdd:.6g} rise=1
quit
.endc
.end
"""


def test_inverter_reaches_max_transition_at_its_max_capacitance(tmp_path):
    need_ngspice()
    netlist = extracted("op12_inv_1")
    corner = corners()["ss_125C_1v60"]
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.6, 125.0)
    library = liberty.parse(committed_library(corner.name).read_text())
    limit = float(library["attributes"]["default_max_transition"]) * 1e-9
    load = float(only(only(library, "cell", "op12_inv_1"), "pin", "Y")["attributes"]["max_capacitance"]) * 1e-12
    assert load < liberty.LOADS[-1]
    (tmp_path / "slew.sp").write_text(output_slew_deck(netlist, corner, liberty.SLEWS[-1], load))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "slew.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=240)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    found = printed(log)
    assert {"rise_slew", "fall_slew"} <= set(found), log[-2000:]
    assert max(found["rise_slew"], found["fall_slew"]) == pytest.approx(limit, rel=0.05), found


def test_specify_delays_are_the_stated_table_entry():
    from optal.views.verilog import SPECIFY_POINT
    delays = liberty.delays(committed_library(), *SPECIFY_POINT)
    for cell, arcs in delays.items():
        text = (ROOT / "verilog" / f"{cell}.v").read_text()
        for (source, target), (rise, fall) in arcs.items():
            found = re.search(rf"\({source} \S+ {target}\) = \(([\d.]+), ([\d.]+)\);", text)
            assert found, (cell, source, target)
            assert (float(found[1]), float(found[2])) == (round(rise, 4), round(fall, 4))


def test_energy_of_a_load_that_falls_short_of_its_rail_is_zero_inside():
    """A supply that only charges the load gives no internal energy, even where the window ends 0.4 % short."""
    trial = Trial("A", (), 0.05e-9, 20e-15, edge="fall")
    at, end = trial.times
    time = np.linspace(0, end, 20001)
    output = np.clip((time - at) / 0.3e-9, 0, 1) * 0.996 * VDD
    source = (1 - np.clip((time - at + trial.ramp / 2) / trial.ramp, 0, 1)) * VDD
    supply = -trial.load * np.gradient(output, time)
    waves = {"v(A)": source, "v(Y)": output, "i(vVPWR)": supply, "i(vVGND)": 0 * time,
             "i(vVPB)": 0 * time, "i(vVNB)": 0 * time, "i(vA)": 0 * time}
    standing = {(("A", 0),): 0.0, (("A", 1),): 0.0}
    rising, _ = measured_edge(trial, time, waves, VDD, {"Y": "!A"}, ["A"], standing)
    assert rising["Y"][0] == "rise"
    assert abs(rising["Y"][3]) < 0.001 * trial.load * VDD ** 2  # a full CV2 taken off would leave -0.8 %
    leaky = {(("A", 0),): 1e-6, (("A", 1),): 3e-6}  # their mean, 2 uW over the window, comes off the energy
    found, _ = measured_edge(trial, time, waves, VDD, {"Y": "!A"}, ["A"], leaky)
    span = end - (at - trial.ramp / 2)
    assert found["Y"][3] == pytest.approx(rising["Y"][3] - 2e-6 * span, abs=1e-18)
    with pytest.raises(CharError, match="no leakage"):
        measured_edge(trial, time, waves, VDD, {"Y": "!A"}, ["A"], {(("A", 0),): 0.0})


# ONE TIMING GROUP FOR EACH SIDE STATE

def half_adder(states_order=(0, 1)):
    """op12_ha_1's SUM from A with B low and high, each state with a table of its own (B low slower), and COUT."""
    functions = {"COUT": "A&B", "SUM": "A^B"}
    found = arcs(["A", "B"], functions)
    timing, states = {}, {}
    for output, related, other in (("SUM", "A", "B"), ("SUM", "B", "A"), ("COUT", "A", "B"), ("COUT", "B", "A")):
        for edge, offset in (("rise", 100), ("fall", 200)):
            per_state = {level: Timing(grid(1e-12, offset + 50 * (1 - level)), grid(1e-12, 300),
                                       grid(1e-15, 500 + level)) for level in (0, 1)}
            for level in states_order:
                states[output, related, edge, ((other, level),)] = per_state[level]
            timing[output, related, edge] = per_state[0]
    result = CellResult("op12_ha_1", TYPICAL, found, timing, {"A": {"rise": 2e-15, "fall": 2e-15},
                                                            "B": {"rise": 2e-15, "fall": 2e-15}}, {}, states=states)
    return ("op12_ha_1", 9.4, ["A", "B", "COUT", "SUM", "VPWR", "VGND", "VPB", "VNB"], ["A", "B"],
            ["COUT", "SUM"], functions, result, "core")


def groups_of(cell, output, related):
    return [timing for timing in liberty.children(only(cell, "pin", output), "timing")
            if timing["attributes"]["related_pin"] == related]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_side_state_keeps_its_own_table(tmp_path, order):
    cell = written_cell(tmp_path, half_adder(order))
    groups = {timing["attributes"]["when"]: timing for timing in groups_of(cell, "SUM", "A")}
    assert set(groups) == {"!B", "B"}
    assert groups["!B"]["attributes"]["timing_sense"] == "positive_unate"
    assert groups["B"]["attributes"]["timing_sense"] == "negative_unate"
    assert groups["!B"]["attributes"]["sdf_cond"] == "B == 1'b0"
    low = liberty.table_values(only(groups["!B"], "cell_rise"))[2][0][0]
    high = liberty.table_values(only(groups["B"], "cell_rise"))[2][0][0]
    assert (low, high) == (pytest.approx(0.150), pytest.approx(0.100))
    powers = [power for power in liberty.children(only(cell, "pin", "SUM"), "internal_power")
              if power["attributes"]["related_pin"] == "A"]
    assert sorted(power["attributes"]["when"] for power in powers) == ["!B", "B"]


def test_an_arc_of_one_state_keeps_one_group_without_a_condition(tmp_path):
    cell = written_cell(tmp_path, half_adder())
    (group,) = groups_of(cell, "COUT", "A")
    assert "when" not in group["attributes"] and group["attributes"]["timing_sense"] == "positive_unate"


def test_a_missing_side_state_fails(tmp_path):
    entry = half_adder()
    del entry[6].states["SUM", "A", "rise", (("B", 1),)]
    with pytest.raises(CharError, match=r"no rise tables from A to SUM with \{'B': 1\}"):
        written_cell(tmp_path, entry)


def test_a_state_that_does_not_sensitise_the_arc_is_refused():
    with pytest.raises(liberty.LibertyError, match="A&B does not pass A with !B"):
        liberty.state_sense("A&B", "A", [("B", 0)])
    assert liberty.state_sense("A&B", "A", [("B", 1)]) == "positive_unate"
    assert liberty.state_sense("A^B", "A", [("B", 1)]) == "negative_unate"


@pytest.mark.parametrize("text", ["A&&B", "A|B", "!", "A&!", "C", "A&A", ""])
def test_a_garbled_condition_fails(text):
    with pytest.raises(liberty.LibertyError, match="is not a product of distinct inputs"):
        liberty.read_condition(text, ["A", "B"])


def test_a_condition_is_read_back():
    assert liberty.read_condition("!A&B", ["A", "B"]) == {"A": 0, "B": 1}


def group_faults(text):
    """What breaks the rule of one timing group for each side state in a Liberty text: a group whose when is no
    sensitising state of its arc or whose sense is not the one the state gives, a state with no group, or an arc of
    one state with a condition. Returns the faults and the count of groups with a when."""
    faults, groups = [], 0
    for cell in liberty.children(liberty.parse(text), "cell"):
        inputs = [pin["name"] for pin in liberty.children(cell, "pin") if pin["attributes"]["direction"] == "input"]
        for pin in liberty.children(cell, "pin"):
            if pin["attributes"]["direction"] != "output":
                continue
            function = pin["attributes"]["function"]
            for arc in arcs(inputs, {pin["name"]: function}):
                where = f"{cell['name']} {arc.related} to {pin['name']}"
                found = groups_of(cell, pin["name"], arc.related)
                if len(arc.states) == 1:
                    if len(found) != 1 or "when" in found[0]["attributes"]:
                        faults.append(f"{where}: one state, but {len(found)} groups or a condition")
                    continue
                states = [liberty.read_condition(group["attributes"]["when"], inputs) for group in found]
                if sorted(sorted(state.items()) for state in states) != \
                        sorted(sorted(state.items()) for state in arc.states):
                    faults.append(f"{where}: the groups' states are not the arc's sensitising states")
                for group, state in zip(found, states):
                    try:
                        sense = liberty.state_sense(function, arc.related, sorted(state.items()))
                    except liberty.LibertyError as error:
                        faults.append(f"{where}: {error}")
                        continue
                    if sense != group["attributes"]["timing_sense"]:
                        faults.append(f"{where} with {group['attributes']['when']}: {sense} written as "
                                      f"{group['attributes']['timing_sense']}")
                groups += len(found)
    return faults, groups


@pytest.mark.parametrize("corner_name", ["tt_027C_1v80", "ss_125C_1v60", "ff_n40C_1v95"])
def test_every_committed_group_is_a_sensitising_state_of_its_arc(corner_name):
    faults, groups = group_faults((ROOT / "lib" / f"op12_{corner_name}.lib").read_text())
    assert faults == [] and groups >= 30


@pytest.mark.parametrize("old, new, fault", [
    ('when : "B";\n        sdf_cond : "B == 1\'b1";\n        timing_sense : negative_unate;',
     'when : "B";\n        sdf_cond : "B == 1\'b1";\n        timing_sense : positive_unate;', "written as"),
    ('when : "B";\n        sdf_cond : "B == 1\'b1";', 'when : "!B";\n        sdf_cond : "B == 1\'b0";',
     "are not the arc's sensitising states"),
])
def test_a_planted_group_breaks_the_rule(old, new, fault):
    text = (ROOT / "lib" / "op12_ss_125C_1v60.lib").read_text()
    start = text.index("cell (op12_ha_1)")
    assert old in text[start:]
    faults, _ = group_faults(text[:start] + text[start:].replace(old, new, 1))
    assert any(fault in found for found in faults)


def test_half_adder_sum_rise_in_both_states_against_a_plain_deck(tmp_path):
    """op12_ha_1's A to SUM rise at ss, slew 0.1224 ns and 3.5 fF, with B low (A rises) and B high (A falls), in a
    deck of its own: two instances of the extracted cell side by side, each output loaded as the characteriser
    loads it, and the delays measured by ngspice from 50 % to 50 %."""
    corner, spot = corners()["ss_125C_1v60"], (3, 2)
    slew, load = liberty.SLEWS[spot[0]], liberty.LOADS[spot[1]]
    extracted = ROOT / "build" / "extracted" / "op12_ha_1.spice"
    ports = subckt_ports(extracted, "op12_ha_1")
    ramp, start = slew / 0.6, 1e-9

    def instance(name, a, b):
        nodes = {"A": a, "B": b, "COUT": f"cout_{name}", "SUM": f"sum_{name}", "VPWR": "vpwr", "VGND": "0",
                 "VPB": "vpwr", "VNB": "0"}
        return [f"x{name} {' '.join(nodes[port] for port in ports)} op12_ha_1",
                f"c{name}s sum_{name} 0 {load:g}", f"c{name}c cout_{name} 0 {load:g}"]

    lines = ["* op12_ha_1 A to SUM rise in both side states", kit_models(corner),
             f'.include "{extracted}"', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             "vpwr vpwr 0 {vdd}", "vhigh high 0 {vdd}",
             f"vrise arise 0 pwl(0 0 {start:g} 0 {start + ramp:g} {{vdd}})",
             f"vfall afall 0 pwl(0 {{vdd}} {start:g} {{vdd}} {start + ramp:g} 0)"]
    lines += instance("low", "arise", "0") + instance("high", "afall", "high")
    lines += [".options klu", f".tran 1p {start + 4e-9:g}",
              ".meas tran in_rise when v(arise)={vdd/2} rise=1",
              ".meas tran in_fall when v(afall)={vdd/2} fall=1",
              ".meas tran out_low when v(sum_low)={vdd/2} rise=1",
              ".meas tran out_high when v(sum_high)={vdd/2} rise=1", ".end", ""]
    (tmp_path / "ha.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "ha.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    measured = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout, re.M))
    assert {"in_rise", "in_fall", "out_low", "out_high"} <= set(measured), done.stdout[-2000:]
    simulated = {"!B": float(measured["out_low"]) - float(measured["in_rise"]),
                 "B": float(measured["out_high"]) - float(measured["in_fall"])}

    cell = only(liberty.parse((ROOT / "lib" / "op12_ss_125C_1v60.lib").read_text()), "cell", "op12_ha_1")
    tables = {group["attributes"]["when"]: liberty.table_values(only(group, "cell_rise"))[2][spot[0]][spot[1]] * 1e-9
              for group in groups_of(cell, "SUM", "A")}
    assert set(tables) == {"!B", "B"}
    print("\nop12_ha_1 A to SUM rise at ss: " + ", ".join(f"{state} {simulated[state] * 1e9:.4f} ns in the deck, "
                                                      f"{tables[state] * 1e9:.4f} ns in Liberty" for state in tables))
    for state, delay in simulated.items():
        assert tables[state] == pytest.approx(delay, rel=0.03), state
    assert abs(simulated["B"] - simulated["!B"]) > 0.1 * simulated["!B"]




@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_datasheet_reads_the_slowest_group_of_an_arc(tmp_path, order):
    from optal.report import datasheet
    path = liberty.write(corners()[TYPICAL], [half_adder(order)], tmp_path / "ha.lib")
    library = liberty.parse(path.read_text())
    delay = datasheet.liberty_delay(library, "op12_ha_1", "A", "SUM", "rise", liberty.SLEWS[0], liberty.LOADS[0])
    assert delay == pytest.approx(150e-12)


# HELD INPUTS
# A table entry is the delay of an edge from a settled input: an input held at its level for any time leaves every
# internal node at its DC level. Each point is simulated again in a plain deck: one instance of the extracted cell
# for each point, at the group's side state, every output loaded with the table's load, the related input a
# straight ramp from the DC operating point of its held level, and ngspice's own measures from 50 % to 50 % and of
# the 20 % to 80 % output transition. One deck holds many points, since ngspice takes about 10 s to read the kit's
# models.
HELD_POINTS = [
    # cell, related input, side state, output, output edge, slew index, load index; the group is the one whose
    # when is the side state, or the arc's only group, which has no when
    ("op12_maj3_1", "A", "B&!C", "X", "fall", 0, 0),
    ("op12_fa_1", "A", "B&!CIN", "COUT", "fall", 0, 0),
    ("op12_a21oi_1", "A1", "A2&!B1", "Y", "rise", 0, 0),
]


@dataclass(frozen=True)
class HeldPoint:
    name: str
    related: str
    side: tuple  # ((input, level), ...)
    output: str
    edge: str  # of the output
    slew: float  # s, 20 % to 80 %
    load: float  # F, on every output

    @property
    def input_edge(self):
        """The edge of the related input that gives the output's edge in the side state."""
        function, side = describe(self.name).functions[self.output], dict(self.side)
        after = [level for level in (0, 1) if evaluate(function, side | {self.related: level}) == (self.edge == "rise")]
        if len(after) != 1:
            raise CharError(f"{self.related} does not move {self.output} of {self.name} with {side}")
        return "rise" if after[0] == 1 else "fall"


HELD_START = 1e-9  # s, where every related input's ramp begins


def held_input_deck(points, corner, later=0.0):
    """Deck lines for points, instance k with its nodes suffixed _k: the stop lies past the slowest output's
    settling at every corner, and the largest step is 1 ps, or 25 ohms times the least load where that is longer.
    A step of a two-hundredth of a 1.5 ns input's ramp (12.5 ps) made op12_ha_1's SUM transition at ff and
    0.0005 pF 43.0 ps, where 1 ps and 0.25 ps give 39.8 ps."""
    names = sorted({point.name for point in points})
    lines = [f"* {len(points)} edges from held inputs at {corner.name}", kit_models(corner)]
    lines += [f'.include "{ROOT / "build" / "extracted" / f"{name}.spice"}"' for name in names]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", "vpwr vpwr 0 {vdd}"]
    ports = {name: subckt_ports(ROOT / "build" / "extracted" / f"{name}.spice", name) for name in names}
    netlists = {name: read_cdl(ROOT / "cells" / name / f"{name}.cdl") for name in names}
    stop, step = 0.0, math.inf
    for index, point in enumerate(points):
        nodes = {port: f"{port.lower()}_{index}" for port in ports[point.name]}
        nodes |= {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        lines.append(f"x{index} {' '.join(nodes[port] for port in ports[point.name])} {point.name}")
        ramp, side = point.slew / 0.6, dict(point.side)
        for pin in netlists[point.name].inputs:
            if pin == point.related:
                first, last = ("0", "{vdd}") if point.input_edge == "rise" else ("{vdd}", "0")
                lines.append(f"v{pin.lower()}_{index} {nodes[pin]} 0 pwl(0 {first} {HELD_START:g} {first} "
                             f"{HELD_START + ramp:g} {last})")
            else:
                lines.append(f"v{pin.lower()}_{index} {nodes[pin]} 0 {{{'vdd' if side[pin] else 0}}}")
        lines += [f"c{pin.lower()}_{index} {nodes[pin]} 0 {point.load:g}" for pin in netlists[point.name].outputs]
        stop = max(stop, HELD_START + 2 * ramp + 2e-9 + 100e3 * point.load)
        step = min(step, max(1e-12, 25 * point.load))
        into, out = nodes[point.related], nodes[point.output]
        low, high = ("0.2", "0.8") if point.edge == "rise" else ("0.8", "0.2")
        lines += [f".meas tran delay_{index} trig v({into}) val={{vdd/2}} {point.input_edge}=1 targ v({out}) "
                  f"val={{vdd/2}} {point.edge}=1",
                  f".meas tran transition_{index} trig v({out}) val={{{low}*vdd}} {point.edge}=1 targ v({out}) "
                  f"val={{{high}*vdd}} {point.edge}=1"]
    return lines + [".options klu method=gear", f".tran 0.1p {stop + later:.7g} 0 {step:g}", ".end", ""]


def held_input_edges(folder, points, corner):
    """[(delay, transition)] in s of each point's output after its related input moves once from a held level.
    ngspice can end a deck on a time step too small (1.25e-24 s) at the stop itself, as two decks of 90 points did
    at tt and 0.0035 pF; such a deck runs once more with its stop 0.3 ps later."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    for later in (0.0, 0.3e-12):
        (folder / "held.sp").write_text("\n".join(held_input_deck(points, corner, later)))
        done = subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=3600)
        if "Timestep too small" not in done.stdout + done.stderr:
            break
    measured = {(kind, int(index)): float(value) for kind, index, value in
                re.findall(r"^(delay|transition)_(\d+)\s*=\s*([-+\d.eE]+)", done.stdout, re.M)}
    wanted = {(kind, index) for kind in ("delay", "transition") for index in range(len(points))}
    if done.returncode != 0 or set(measured) != wanted:
        raise CharError(f"{folder / 'held.sp'} measured {len(measured)} of {len(wanted)} values: "
                        f"{done.stdout[-1000:]}{done.stderr[-1000:]}")
    return [(measured["delay", index], measured["transition", index]) for index in range(len(points))]


def held_input_miss(simulated, table):
    """|simulated - table| over 5 % of |simulated| or 2 ps, whichever is larger: 1 is the limit. A slow input
    into a strong cell gives a negative delay."""
    return abs(simulated - table) / max(0.05 * abs(simulated), 2e-12)


@pytest.mark.parametrize("miss, expected", [
    ((100e-12, 105.1e-12), 1.02), ((100e-12, 94.9e-12), 1.02), ((20e-12, 22.1e-12), 1.05), ((20e-12, 17.9e-12), 1.05),
    ((100e-12, 104.9e-12), 0.98), ((100e-12, 95.1e-12), 0.98), ((20e-12, 21.9e-12), 0.95),
    ((-100e-12, -105.1e-12), 1.02), ((-100e-12, -94.9e-12), 1.02), ((-96.2e-12, -94.2e-12), 0.42)])
def test_held_input_miss_around_its_limits(miss, expected):
    assert held_input_miss(*miss) == pytest.approx(expected, abs=0.011)


def held_group(name, related, when, output):
    cell = only(liberty.parse((ROOT / "lib" / f"op12_{TYPICAL}.lib").read_text()), "cell", name)
    (group,) = [group for group in groups_of(cell, output, related) if group["attributes"].get("when", when) == when]
    return group


@pytest.fixture(scope="module")
def held_edges(tmp_path_factory):
    """The three points of HELD_POINTS, simulated in one deck at tt."""
    points = [HeldPoint(name, related, tuple(sorted(side_state(name, when).items())), output, edge,
                        liberty.SLEWS[slew],
                        liberty.LOADS[load]) for name, related, when, output, edge, slew, load in HELD_POINTS]
    return held_input_edges(tmp_path_factory.mktemp("held"), points, corners()[TYPICAL])


def side_state(name, when):
    return liberty.read_condition(when, list(read_cdl(ROOT / "cells" / name / f"{name}.cdl").inputs))


@pytest.mark.parametrize("index", range(len(HELD_POINTS)))
def test_a_table_entry_is_the_delay_from_a_held_input(held_edges, index):
    name, related, when, output, edge, slew, load = HELD_POINTS[index]
    group = held_group(name, related, when, output)
    delay, transition = held_edges[index]
    table_delay = liberty.table_values(only(group, f"cell_{edge}"))[2][slew][load] * 1e-9
    table_transition = liberty.table_values(only(group, f"{edge}_transition"))[2][slew][load] * 1e-9
    print(f"\n{name} {related} to {output} {edge} when {when}: delay {delay * 1e12:.2f} ps from a held input, "
          f"{table_delay * 1e12:.2f} ps in Liberty; transition {transition * 1e12:.2f} and "
          f"{table_transition * 1e12:.2f} ps")
    assert held_input_miss(delay, table_delay) <= 1
    assert held_input_miss(transition, table_transition) <= 1


def test_a_point_whose_input_moves_no_output_is_refused():
    with pytest.raises(CharError, match="does not move"):
        HeldPoint("op12_a21oi_1", "A1", (("A2", 0), ("B1", 0)), "Y", "rise", 1e-11, 5e-16).input_edge


def test_a_missing_measure_fails_the_held_input_deck(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path / "bin", monkeypatch, ["delay_0 = 1.2e-10", "transition_0 = 3e-11", "delay_1 = 2e-10"])
    points = [HeldPoint(name, related, tuple(sorted(side_state(name, when).items())), output, edge,
                        liberty.SLEWS[slew],
                        liberty.LOADS[load]) for name, related, when, output, edge, slew, load in HELD_POINTS[:2]]
    with pytest.raises(CharError, match="measured 3 of 4"):
        held_input_edges(tmp_path / "run", points, corners()[TYPICAL])


def test_a_deck_that_ends_on_a_tiny_step_runs_once_more_then_fails(tmp_path, monkeypatch):
    count = tmp_path / "count"
    stand_in_ngspice(tmp_path / "bin", monkeypatch, [f"x' >> {count} ; echo 'doAnalyses: TRAN:  Timestep too small"])
    points = [HeldPoint(name, related, tuple(sorted(side_state(name, when).items())), output, edge,
                        liberty.SLEWS[slew],
                        liberty.LOADS[load]) for name, related, when, output, edge, slew, load in HELD_POINTS[:1]]
    with pytest.raises(CharError, match="measured 0 of 2"):
        held_input_edges(tmp_path / "run", points, corners()[TYPICAL])
    assert count.read_text().split() == ["x", "x"]
    stop = float((tmp_path / "run" / "held.sp").read_text().split(".tran ")[1].split()[1])
    assert stop - float(held_input_deck(points, corners()[TYPICAL])[-3].split()[2]) == pytest.approx(0.3e-12)
