import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import ROOT
from ..char.simulate import CharError, read_wrdata

PLAN = ROOT / "build" / "chain" / "chain.json"
RAIL = 0.1  # a bit is read within this share of the supply from its rail


class PostError(RuntimeError):
    pass


def read_waveforms(path, columns):
    """(time, {column: values}) of a wrdata file with one time column and the plan's columns in order."""
    try:
        time, waves = read_wrdata(path, [f"v({column})" for column in columns])
    except CharError as error:
        raise PostError(str(error)) from None
    if np.any(np.diff(time) < 0):
        raise PostError(f"{path}: time runs backwards")
    return time, {column: waves[f"v({column})"] for column in columns}


def level(values, time, at, vdd):
    """0 or 1 for the value at a time, None where it is not within RAIL of a rail."""
    value = float(np.interp(at, time, values))
    if value <= RAIL * vdd:
        return 0
    if value >= (1 - RAIL) * vdd:
        return 1
    return None


def crossings(values, time, start, end, threshold):
    """Times of every crossing of the threshold within [start, end), by linear interpolation."""
    inside = np.nonzero((time >= start) & (time < end))[0]
    if len(inside) < 2:
        return []
    first, last = inside[0], inside[-1]
    span = slice(max(first - 1, 0), last + 1)
    t, v = time[span], values[span] - threshold
    found = []
    for index in np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]:
        moment = t[index] + (t[index + 1] - t[index]) * (0 - v[index]) / (v[index + 1] - v[index])
        if start <= moment < end:
            found.append(float(moment))
    return found


def mapped(word, word_map):
    """A word through a map of the plan: bit i to targets[i], then the inverted bits."""
    moved = sum(1 << target for source, target in enumerate(word_map["targets"]) if word >> source & 1)
    return moved ^ word_map["invert"]


def missed_steps(plan, time, waves, step, vdd):
    """[(step, reason)] of the steps where some block's In is not the applied word through the maps before it, its
    Out differs from its In, or the chain's Out is not the applied word."""
    width, missed = plan["width"], []
    for index, word in enumerate(plan["steps"]):
        at = (index + 1) * step
        reasons = []
        for block in plan["blocks"]:
            expected = mapped(word, block["map"])
            ins = [level(waves[column], time, at, vdd) for column in block["in"]]
            outs = [level(waves[column], time, at, vdd) for column in block["out"]]
            if None in ins or None in outs:
                reasons.append(f"{block['name']} has a bit off the rails")
            elif ins != [expected >> bit & 1 for bit in range(width)]:
                reasons.append(f"{block['name']}'s In is not the word applied through the maps before it")
            elif outs != ins:
                reasons.append(f"{block['name']}'s Out differs from its In")
        chain = [level(waves[column], time, at, vdd) for column in plan["out"]]
        if None in chain:
            reasons.append("the chain's Out has a bit off the rails")
        elif chain != [word >> bit & 1 for bit in range(width)]:
            reasons.append("the chain's Out is not the word applied")
        if reasons:
            missed.append((index, "; ".join(reasons)))
    return missed


def step_delays(plan, time, waves, step, vdd):
    """[(step, delay in s)] of each transition: from the changed In bit's 50 % crossing to the last 50 % crossing of
    the chain's Out in the step. A transition whose In or Out does not cross, or whose Out has not reached a rail by
    the end of the step, gives nan."""
    width, delays = plan["width"], []
    first, last = plan["blocks"][0], {"out": plan["out"]}
    for index in range(1, len(plan["steps"])):
        start, end = index * step, (index + 1) * step
        changed = [bit for bit in range(width) if (plan["steps"][index] ^ plan["steps"][index - 1]) >> bit & 1]
        begins = [moment for bit in changed for moment in crossings(waves[first["in"][bit]], time, start, end,
                                                                     vdd / 2)]
        ends = [moment for column in last["out"] for moment in crossings(waves[column], time, start, end, vdd / 2)]
        # an Out bit still between the rails may cross after the step, so the step's delay is unknown
        moving = any(level(waves[column], time, end, vdd) is None for column in last["out"])
        if not begins or not ends or moving:
            delays.append((index, math.nan))
        else:
            delays.append((index, max(ends) - min(begins)))
    return delays


def aligned_table(plan, corner, time, waves, step, vdd):
    """[(block, changed bit, OpenSTA s, ngspice s, alone s)] for each step of the walk that takes the aligned
    transition, the first in its own sense; ngspice's delay runs from the last 50 % crossing of the block's changed
    In bit to the last of its Out bit in the step, nan where either does not cross. A glitch of an earlier block
    reaches this one as several edges, and only the last is its transition."""
    aligned = plan.get("aligned")
    if not aligned:
        return []
    after = aligned["word"] ^ 1 << aligned["bit"]
    found = [index for index in range(1, len(plan["steps"]))
             if (plan["steps"][index - 1], plan["steps"][index]) == (aligned["word"], after)]
    if not found:
        raise PostError(f"the walk never takes the aligned transition {aligned['word']:0{plan['width']}b} to "
                        f"{after:0{plan['width']}b}")
    start, end = found[0] * step, (found[0] + 1) * step
    rows = []
    for block in plan["blocks"]:
        bit = block["transition"]["bit"]
        begins = crossings(waves[block["in"][bit]], time, start, end, vdd / 2)
        ends = crossings(waves[block["out"][bit]], time, start, end, vdd / 2)
        simulated = max(ends) - max(begins) if begins and ends else math.nan
        sta = plan["corners"][corner]["aligned_sta_s"][block["name"]]
        rows.append((block["name"], bit, sta, simulated, block["isolated_s"].get(corner, math.nan)))
    return rows


def figures(plan, corner, time, waves, vdd):
    if corner not in plan["corners"]:
        raise PostError(f"the plan has no corner {corner}; make chain writes it")
    settings = plan["corners"][corner]
    if not math.isclose(vdd, settings["vdd"], rel_tol=1e-3):
        raise PostError(f"the run's supply {vdd} V is not {corner}'s {settings['vdd']} V")
    step, count = settings["step_s"], len(plan["steps"])
    if not math.isclose(time[-1], count * step, rel_tol=1e-3):
        raise PostError(f"the run ends at {time[-1] * 1e9:.3f} ns, not at {count} steps of "
                        f"{step * 1e9:.3f} ns: it ran another corner's schedule")
    missed = missed_steps(plan, time, waves, step, vdd)
    delays = step_delays(plan, time, waves, step, vdd)
    measured = [delay for _, delay in delays]
    sim = max(measured) if measured and not any(math.isnan(delay) for delay in measured) else math.nan
    sta = settings["sta_delay_s"]
    worst = max(delays, key=lambda item: item[1])[0] if not math.isnan(sim) else -1
    return {
        "vectors_missed": len(missed),
        "sim_delay_ns": sim * 1e9,
        "sta_delay_ns": sta * 1e9,
        "sta_error_pct": 100 * abs(sta - sim) / sim if sim > 0 else math.nan,
        "slowest_step": worst,
        "time_points": len(time),
    }, missed, delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal.block.post")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--plan", default=str(PLAN))
    args = parser.parse_args(argv)
    try:
        if not args.dir or not args.corner or args.vdd is None:
            raise PostError("the run folder, corner and supply are not given (SIGNOFF_DIR, SIGNOFF_CORNER, "
                            "SIGNOFF_VDD)")
        path = Path(args.plan)
        if not path.exists():
            raise PostError(f"no plan at {path}; make chain writes it")
        try:
            plan = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PostError(f"{path} is no JSON: {error}") from None
        time, waves = read_waveforms(Path(args.dir) / "chain.dat", plan["columns"])
        values, missed, delays = figures(plan, args.corner, time, waves, float(args.vdd))
        table = aligned_table(plan, args.corner, time, waves, plan["corners"][args.corner]["step_s"], float(args.vdd))
    except PostError as error:
        print(f"chain post: {error}", file=sys.stderr)
        return 1
    for index, reason in missed:
        print(f"* step {index} (In = {plan['steps'][index]:0{plan['width']}b}) missed: {reason}")
    for index, delay in delays:
        print(f"* step {index} (In = {plan['steps'][index]:0{plan['width']}b}): {delay * 1e9:.4f} ns")
    if table:
        print(f"* aligned path: OpenSTA {plan['corners'][args.corner]['aligned_sta_delay_s'] * 1e9:.4f} ns")
    for name, bit, sta, simulated, alone in table:
        print(f"* aligned {name} bit {bit}: OpenSTA {sta * 1e9:.4f} ns, ngspice {simulated * 1e9:.4f} ns, "
              f"alone {alone * 1e9:.4f} ns")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
