import json
import math
import tomllib

import numpy as np
import pytest

from optal import ROOT
from optal.block import post

VDD = 1.6
STEP = 4e-9
RAMP = 0.2e-9
CORNER = "ss_125C_1v60"


def error_limit():
    rows = tomllib.loads((ROOT / "signoff" / "op12.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "chain_sta_error")


def make_plan(steps, sta=1e-9, blocks=2):
    names = ["in"] + [f"link{index}" for index in range(1, blocks)] + ["out"]
    ends = [[f"{name}_{bit}" for bit in range(3)] for name in names]
    return {
        "steps": steps,
        "width": 3,
        "blocks": [{"name": f"block{index}", "in": ends[index], "out": ends[index + 1]} for index in range(blocks)],
        "columns": [column for end in ends for column in end],
        "corners": {CORNER: {"vdd": VDD, "step_s": STEP, "sta_delay_s": sta}},
    }


def ideal_waves(plan, delays=None, override=None):
    """Every block passes In to Out after a delay. override maps (column, step) to a level held in that step only."""
    delays, override = delays or {}, override or {}
    steps = plan["steps"]
    time = np.linspace(0, len(steps) * STEP, 40 * len(steps) + 1)
    waves = {}
    for block_index, block in enumerate([None] + plan["blocks"]):
        columns = plan["blocks"][0]["in"] if block is None else block["out"]
        for bit, column in enumerate(columns):
            held = steps[0] >> bit & 1
            points_t, points_v = [0.0], [held * VDD]
            for index in range(1, len(steps)):
                level = override.get((column, index), steps[index] >> bit & 1)
                if level != held:
                    start = index * STEP + (0 if block is None else delays.get(index, 0.5e-9) * block_index / 2)
                    points_t += [start, start + RAMP]
                    points_v += [held * VDD, level * VDD]
                held = level
            points_t.append(time[-1])
            points_v.append(held * VDD)
            waves[column] = np.interp(time, points_t, points_v)
    return time, waves


def write(folder, plan, time, waves):
    lines = ["time " + " ".join(f"v({column})" for column in plan["columns"])]
    for index, moment in enumerate(time):
        lines.append(f"{moment:.6e} " + " ".join(f"{waves[column][index]:.6e}" for column in plan["columns"]))
    (folder / "chain.dat").write_text("\n".join(lines) + "\n")
    (folder / "chain.json").write_text(json.dumps(plan))


def run(folder, capsys):
    code = post.main(["--dir", str(folder), "--corner", CORNER, "--vdd", str(VDD), "--plan",
                      str(folder / "chain.json")])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, printed.err


STEPS = [0, 1, 3, 2, 6]


# MISSED VECTORS

def test_a_clean_chain_misses_no_vector(tmp_path, capsys):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan))
    code, values, _ = run(tmp_path, capsys)
    assert code == 0 and values["vectors_missed"] == 0


def test_one_wrong_bit_at_the_end_of_a_step_is_one_missed_vector(tmp_path, capsys):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan, override={("out_2", 2): 1}))
    code, values, _ = run(tmp_path, capsys)
    assert code == 0 and values["vectors_missed"] == 1


def test_a_bit_between_the_rails_is_missed(tmp_path, capsys):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan, override={("link1_1", 3): 0.5}))
    _, values, _ = run(tmp_path, capsys)
    assert values["vectors_missed"] >= 1


def test_two_blocks_that_cancel_at_the_last_out_still_miss_the_vector(tmp_path, capsys):
    # design review S3: block0 inverts bit 2 at step 4 and block1 inverts it back, so Out is right
    plan = make_plan(STEPS)
    time, waves = ideal_waves(plan, override={("link1_2", 4): 0})
    write(tmp_path, plan, time, waves)
    at = 5 * STEP
    assert post.level(waves["out_2"], time, at, VDD) == STEPS[4] >> 2 & 1
    _, values, _ = run(tmp_path, capsys)
    assert values["vectors_missed"] == 1


def test_a_pulse_that_settles_within_its_step_is_no_miss(tmp_path, capsys):
    plan = make_plan(STEPS)
    time, waves = ideal_waves(plan)
    pulse = (time > 2 * STEP + 1e-9) & (time < 2 * STEP + 2e-9)
    waves["out_2"] = np.where(pulse, VDD, waves["out_2"])
    write(tmp_path, plan, time, waves)
    _, values, _ = run(tmp_path, capsys)
    assert values["vectors_missed"] == 0


# DELAY

def test_the_simulated_delay_runs_to_the_end_of_a_pulse(tmp_path, capsys):
    plan = make_plan(STEPS)
    time, waves = ideal_waves(plan)
    pulse = (time > 2 * STEP + 2.0e-9) & (time < 2 * STEP + 2.5e-9)
    waves["out_2"] = np.where(pulse, VDD, waves["out_2"])
    write(tmp_path, plan, time, waves)
    _, values, _ = run(tmp_path, capsys)
    assert values["sim_delay_ns"] == pytest.approx(2.5 - RAMP * 1e9 / 2, abs=0.11)


@pytest.mark.parametrize("slow_step", [1, 4])
def test_unequal_delays_in_either_order_keep_the_larger(tmp_path, capsys, slow_step):
    plan = make_plan(STEPS)
    delays = {index: 0.5e-9 for index in range(1, len(STEPS))} | {slow_step: 1.5e-9}
    write(tmp_path, plan, *ideal_waves(plan, delays=delays))
    _, values, _ = run(tmp_path, capsys)
    assert values["sim_delay_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["slowest_step"] == slow_step


@pytest.mark.parametrize("error, beyond", [(10.1, True), (9.9, False), (-10.1, True), (-9.9, False)])
def test_an_error_either_side_of_the_row(tmp_path, capsys, error, beyond):
    plan = make_plan(STEPS)
    time, waves = ideal_waves(plan)
    write(tmp_path, plan, time, waves)
    _, values, _ = run(tmp_path, capsys)
    sim = values["sim_delay_ns"] * 1e-9
    plan["corners"][CORNER]["sta_delay_s"] = sim * (1 + error / 100)
    (tmp_path / "chain.json").write_text(json.dumps(plan))
    _, values, _ = run(tmp_path, capsys)
    assert values["sta_error_pct"] == pytest.approx(abs(error), abs=0.01)
    assert (values["sta_error_pct"] > error_limit()) is beyond


def test_a_transition_whose_out_never_crosses_gives_no_delay(tmp_path, capsys):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan, override={("out_1", 2): 0}))
    _, values, _ = run(tmp_path, capsys)
    assert math.isnan(values["sim_delay_ns"]) and math.isnan(values["sta_error_pct"])


def test_an_out_still_moving_at_the_end_of_its_step_gives_no_delay(tmp_path, capsys):
    plan = make_plan(STEPS)
    time, waves = ideal_waves(plan)
    late = (time > 3 * STEP - 0.3e-9) & (time <= 3 * STEP)
    waves["out_1"] = np.where(late, 0.5 * VDD, waves["out_1"])
    write(tmp_path, plan, time, waves)
    _, values, _ = run(tmp_path, capsys)
    assert values["vectors_missed"] == 1
    assert math.isnan(values["sim_delay_ns"]) and math.isnan(values["sta_error_pct"])


# BAD INPUT

def test_a_missing_waveform_file_fails(tmp_path, capsys):
    plan = make_plan(STEPS)
    (tmp_path / "chain.json").write_text(json.dumps(plan))
    code, values, err = run(tmp_path, capsys)
    assert code != 0 and not values and "missing" in err


@pytest.mark.parametrize("damage", ["word", "columns", "short", "nan"])
def test_a_garbled_waveform_file_fails(tmp_path, capsys, damage):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan))
    path = tmp_path / "chain.dat"
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[50] = lines[50].replace("e", "x", 1)
    elif damage == "columns":
        lines[0] = lines[0].replace("v(out_2)", "v(out_9)")
    elif damage == "short":
        lines = lines[:5]
    else:
        lines[50] = lines[50].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    code, values, _ = run(tmp_path, capsys)
    assert code != 0 and not values


def test_a_run_of_another_corners_schedule_fails(tmp_path, capsys):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan))
    plan["corners"][CORNER]["step_s"] = 2 * STEP
    (tmp_path / "chain.json").write_text(json.dumps(plan))
    code, values, err = run(tmp_path, capsys)
    assert code != 0 and "another corner" in err


def test_a_corner_missing_from_the_plan_fails(tmp_path, capsys):
    plan = make_plan(STEPS)
    write(tmp_path, plan, *ideal_waves(plan))
    code = post.main(["--dir", str(tmp_path), "--corner", "nokit_corner", "--vdd", str(VDD), "--plan",
                      str(tmp_path / "chain.json")])
    assert code != 0 and "no corner" in capsys.readouterr().err
