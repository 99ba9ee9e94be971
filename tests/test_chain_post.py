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
        "blocks": [{"name": f"block{index}", "in": ends[index], "out": ends[index + 1],
                    "map": {"targets": [0, 1, 2], "invert": 0}} for index in range(blocks)],
        "out": ends[-1],
        "aligned": None,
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


def run(folder, capsys, printed_lines=None):
    code = post.main(["--dir", str(folder), "--corner", CORNER, "--vdd", str(VDD), "--plan",
                      str(folder / "chain.json")])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values[name] = float(value)
    if printed_lines is not None:
        printed_lines += printed.out.splitlines()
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


# MAPS AND THE ALIGNED TABLE

def mapped_plan(steps, block_map, aligned=None):
    """Two blocks with a map between them: block0 sees the word, block1 sees it through block_map, and the chain's
    Out is the word again."""
    ends = {name: [f"{name}_{bit}" for bit in range(3)] for name in ("in", "a", "b", "c", "out")}
    plan = make_plan(steps)
    plan["blocks"] = [
        {"name": "block0", "in": ends["in"], "out": ends["a"], "map": {"targets": [0, 1, 2], "invert": 0}},
        {"name": "block1", "in": ends["b"], "out": ends["c"], "map": block_map},
    ]
    plan["out"] = ends["out"]
    plan["columns"] = [column for end in ends.values() for column in end]
    if aligned:
        plan["aligned"] = aligned
        plan["corners"][CORNER] |= {"aligned_sta_s": {"block0": 0.4e-9, "block1": 0.6e-9},
                                    "aligned_sta_delay_s": 1.2e-9}
        for block in plan["blocks"]:
            block["isolated_s"] = {CORNER: 0.5e-9}
    return plan


def word_waves(plan, words, edges=None):
    """{column: wave} where words[column](step word) gives the column's word and edges[(column, step)] lists the
    times within the step at which it toggles; by default a column toggles 0.5 ns into the step."""
    edges = edges or {}
    steps = plan["steps"]
    time = np.linspace(0, len(steps) * STEP, 400 * len(steps) + 1)
    waves = {}
    for name, columns in words.items():
        for bit, column in enumerate(columns["columns"]):
            values = [columns["word"](word) >> bit & 1 for word in steps]
            points_t, points_v = [0.0], [values[0] * VDD]
            for index in range(1, len(steps)):
                level = values[index - 1]
                for moment in edges.get((column, index), [0.5e-9] if values[index] != level else []):
                    start = index * STEP + moment
                    level = 1 - level
                    points_t += [start, start + RAMP]
                    points_v += [(1 - level) * VDD, level * VDD]
            points_t.append(time[-1])
            points_v.append(values[-1] * VDD)
            waves[column] = np.interp(time, points_t, points_v)
    return time, waves


def mapped(word, word_map):
    return post.mapped(word, word_map)


MAP = {"targets": [1, 0, 2], "invert": 0b001}


def columns_of(plan, through=True, out_word=None):
    block1 = plan["blocks"][1]["map"]
    return {
        "in": {"columns": plan["blocks"][0]["in"], "word": lambda word: word},
        "a": {"columns": plan["blocks"][0]["out"], "word": lambda word: word},
        "b": {"columns": plan["blocks"][1]["in"], "word": lambda word: mapped(word, block1) if through else word},
        "c": {"columns": plan["blocks"][1]["out"], "word": lambda word: mapped(word, block1) if through else word},
        "out": {"columns": plan["out"], "word": out_word or (lambda word: word)},
    }


def test_a_block_that_sees_the_word_through_its_map_misses_nothing(tmp_path, capsys):
    plan = mapped_plan(STEPS, MAP)
    write(tmp_path, plan, *word_waves(plan, columns_of(plan)))
    code, values, _ = run(tmp_path, capsys)
    assert code == 0 and values["vectors_missed"] == 0


def test_a_block_whose_in_is_not_the_mapped_word_is_missed(tmp_path, capsys):
    plan = mapped_plan(STEPS, MAP)
    write(tmp_path, plan, *word_waves(plan, columns_of(plan, through=False)))
    lines = []
    code, values, _ = run(tmp_path, capsys, lines)
    missed = sum(mapped(word, MAP) != word for word in STEPS)
    assert code == 0 and values["vectors_missed"] == missed
    assert sum("block1's In is not the word applied through the maps before it" in line for line in lines) == missed


def test_a_chain_out_left_without_the_last_map_is_missed(tmp_path, capsys):
    plan = mapped_plan(STEPS, MAP)
    write(tmp_path, plan, *word_waves(plan, columns_of(plan, out_word=lambda word: mapped(word, MAP))))
    code, values, _ = run(tmp_path, capsys)
    # the map changes every word of STEPS but 010, which it keeps
    assert code == 0 and values["vectors_missed"] == sum(mapped(word, MAP) != word for word in STEPS)


def test_the_aligned_table_runs_from_each_blocks_last_in_edge(tmp_path, capsys):
    # STEPS go 000 001 011 010 110; the aligned transition is 001 to 011 (step 2), so block1 sees 011 to 010
    # through MAP (bit 0 changes). Block0's In bit 1 rises at 0.5 ns and its Out at 0.9 ns; block1's In bit 0
    # glitches at 1.0 and 1.2 ns and settles at 1.4 ns, and its Out at 2.0 ns.
    plan = mapped_plan(STEPS, MAP, aligned={"word": 0b001, "bit": 1})
    plan["blocks"][0]["transition"] = {"word": 0b001, "bit": 1}
    plan["blocks"][1]["transition"] = {"word": 0b011, "bit": 0}
    edges = {("a_1", 2): [0.9e-9], ("b_0", 2): [1.0e-9, 1.2e-9, 1.4e-9], ("c_0", 2): [2.0e-9]}
    time, waves = word_waves(plan, columns_of(plan), edges)
    write(tmp_path, plan, time, waves)
    table = post.aligned_table(plan, CORNER, time, waves, STEP, VDD)
    assert [(name, bit) for name, bit, *_ in table] == [("block0", 1), ("block1", 0)]
    assert table[0][3] == pytest.approx(0.4e-9, abs=1e-12) and table[1][3] == pytest.approx(0.6e-9, abs=1e-12)
    assert table[1][2] == 0.6e-9 and table[1][4] == 0.5e-9
    lines = []
    code, _, _ = run(tmp_path, capsys, lines)
    assert code == 0 and "* aligned block1 bit 0: OpenSTA 0.6000 ns, ngspice 0.6000 ns, alone 0.5000 ns" in lines


def test_an_aligned_transition_that_the_walk_never_takes_fails(tmp_path, capsys):
    plan = mapped_plan(STEPS, MAP, aligned={"word": 0b111, "bit": 2})
    for block in plan["blocks"]:
        block["transition"] = {"word": 0b111, "bit": 2}
    write(tmp_path, plan, *word_waves(plan, columns_of(plan)))
    code, _, error = run(tmp_path, capsys)
    assert code == 1 and "never takes the aligned transition 111 to 011" in error
