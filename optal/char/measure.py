import numpy as np

from ..logic import evaluate
from .simulate import CharError

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8  # slew and delay thresholds, as shares of the swing
SETTLED = 0.005  # share of the swing that an output may still lack at the end of its window


class Unsettled(CharError):
    pass


def crossing(time, values, level, rising, start, stop):
    """The last time in [start, stop] at which values cross level in the given sense."""
    low, high = values[:-1], values[1:]
    sense = (low < level) & (high >= level) if rising else (low > level) & (high <= level)
    found = np.nonzero(sense)[0]
    share = (level - low[found]) / (high[found] - low[found])
    moments = time[found] + share * (time[found + 1] - time[found])
    moments = moments[(moments >= start) & (moments <= stop)]
    return float(moments[-1]) if len(moments) else None


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside])) if inside.sum() > 1 else 0.0


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def internal_energy(time, waves, vdd, load, vectors, span, switching):
    """Supply energy over a window less the mean DC power of the vectors around it and less what a rising load
    gained, which may fall short of a full swing."""
    start, stop = span
    supply = -(waves["i(vVPWR)"] + waves["i(vVPB)"]) * vdd
    energy = charge(time, supply, start, stop) - sum(vectors) / 2 * (stop - start)
    return energy - sum(load * vdd * (level_at(time, waves[f"v({pin})"], stop) - level_at(time, waves[f"v({pin})"], start))
                        for pin, value in switching.items() if value == 1)


def measured_edge(trial, time, waves, vdd, functions, inputs, leakage=None):
    """For the related input's one edge: {output: (edge, delay, slew, internal energy)} of each output that
    switches, and the input's charge over swing. leakage gives the DC power of each input vector, keyed as
    ((input, level), ...) in input order; without it no energy is given."""
    ramp, (at, stop) = trial.ramp, trial.times
    start, level = at - ramp / 2, 1 if trial.edge == "rise" else 0
    side = dict(trial.side)
    before = side | {trial.related: 1 - level}
    after = side | {trial.related: level}
    switching = {pin: evaluate(expression, after) for pin, expression in functions.items()
                 if evaluate(expression, before) != evaluate(expression, after)}
    if not switching:
        raise CharError(f"{trial.related} moves no output from {before}")
    energy = None
    if leakage is not None:
        standing = [leakage.get(tuple((pin, vector[pin]) for pin in inputs)) for vector in (before, after)]
        if None in standing:
            raise CharError(f"no leakage is known for the vectors around {trial.related} moving from {before}")
        energy = internal_energy(time, waves, vdd, trial.load, standing, (start, stop), switching) / len(switching)
    found = {}
    for pin, value in switching.items():
        volts = waves[f"v({pin})"]
        rising = value == 1
        middle = crossing(time, volts, MIDDLE * vdd, rising, start, stop)
        lower = crossing(time, volts, LOWER * vdd, rising, start, stop)
        upper = crossing(time, volts, UPPER * vdd, rising, start, stop)
        if None in (middle, lower, upper):
            raise Unsettled(f"{pin} does not cross its thresholds after {trial.related} moves from {before}")
        settled = level_at(time, volts, stop)
        if abs(settled - value * vdd) > SETTLED * vdd:
            raise Unsettled(f"{pin} settles at {settled:.3f} V after {trial.related} moves from {before}")
        found[pin] = ("rise" if rising else "fall", middle - at, abs(upper - lower), energy)
    drawn = -charge(time, waves[f"i(v{trial.related})"], start, stop)
    return found, abs(drawn) / vdd
