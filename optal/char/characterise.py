import concurrent.futures
import dataclasses
import itertools
import math
import multiprocessing
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..cells import describe
from ..netlist import read_cdl
from .arcs import arcs
from .grid import CAPACITANCE_POINT, LOADS, SLEWS
from .measure import Unsettled, measured_edge
from .simulate import PULL, CharError, Trial, corners, deck, read_leakage, read_trial, run, stop_on

EXTRACTED = ROOT / "build" / "extracted"
RETRIES, WIDER = 2, 3  # an unsettled trial runs again with this much more time to settle its load


@dataclass
class Timing:
    """The envelope over side states of one arc and output edge, on the slew by load grid."""

    delay: dict = field(default_factory=dict)  # (slew index, load index): seconds
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)  # joules
    state: dict = field(default_factory=dict)  # the side state that set each delay


@dataclass
class CellResult:
    name: str
    corner: str
    arcs: list
    timing: dict  # (output, input, edge): Timing, the envelope over side states
    capacitance: dict  # input: {"rise": F, "fall": F}
    leakage: dict  # vector as a tuple of (input, level): W
    transients: int = 0
    seconds: float = 0.0  # of ngspice sessions, added up
    states: dict = field(default_factory=dict)  # (output, input, edge, side state as ((input, level), ...)): Timing

    def state_timing(self, pin, related, edge, state):
        """The tables of one side state of an arc; a state that was not simulated fails."""
        key = (pin, related, edge, tuple(sorted(dict(state).items())))
        if key not in self.states:
            raise CharError(f"{self.name} at {self.corner}: no {edge} tables from {related} to {pin} with "
                            f"{dict(key[3])}")
        return self.states[key]

    def heaviest(self, pin, transition):
        """The largest load at which no arc into pin, from any input slew, gives a slower output slew than
        transition: linear between table loads, and the least table load where even that one is too slow."""
        worst = [max(found.slew[slew, load] for (output, _, _), found in self.timing.items() if output == pin
                     for slew in range(len(SLEWS))) for load in range(len(LOADS))]
        if worst[0] > transition:
            return LOADS[0]
        for load in range(1, len(LOADS)):
            if worst[load] > transition:
                share = (transition - worst[load - 1]) / (worst[load] - worst[load - 1])
                return LOADS[load - 1] + share * (LOADS[load] - LOADS[load - 1])
        return LOADS[-1]


def plan(name, corner):
    description = describe(name)
    netlist = read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    found = arcs(list(netlist.inputs), description.functions)
    pull = PULL[corner.process]
    trials = [Trial(arc.related, tuple(sorted(state.items())), slew, load, pull, edge=edge)
              for arc in found for state in arc.states for edge in ("rise", "fall") for slew in SLEWS
              for load in LOADS]
    trials = list(dict.fromkeys(trials))
    vectors = [dict(zip(netlist.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(netlist.inputs))]
    return netlist, description, found, trials, vectors


def slowest(timings, key, edge, delay, slew, energy, state):
    """Keep the envelope over side states: the largest delay, slew and energy at each table point, each taken
    on its own, so that a near tie between two states cannot make a table jump from one point to the next."""
    entry = timings.setdefault(key, Timing())
    if delay > entry.delay.get(edge, -math.inf):
        entry.delay[edge], entry.state[edge] = delay, state
    entry.slew[edge] = max(slew, entry.slew.get(edge, -math.inf))
    entry.energy[edge] = max(energy, entry.energy.get(edge, -math.inf))


def simulate_part(name, corner, folder, trials, vectors, netlist_path=None):
    """One ngspice session over some of a cell's trials: [(trial, edges)] and the leakage of the vectors."""
    netlist, description, *_ = plan(name, corner)
    netlist_path = Path(netlist_path or EXTRACTED / f"{name}.spice")
    if not netlist_path.exists():
        raise CharError(f"{netlist_path} is missing: run signoff extract first")
    started, measured, leaks, waiting = clock.monotonic(), [], None, list(trials)
    for attempt in range(RETRIES + 1):
        path, probes = deck(name, list(netlist.ports), list(netlist.inputs), list(netlist.outputs), netlist_path,
                            corner, waiting, Path(folder) / f"attempt{attempt}", description.start,
                            vectors if leaks is None else [])
        log = run(path, len(waiting))
        if leaks is None:
            leaks = read_leakage(log, len(vectors))
            standing = {tuple(vector.items()): watts for vector, watts in zip(vectors, leaks)}
        unsettled = []
        for index, trial in enumerate(waiting):
            time, waves = read_trial(path.parent, index, probes)
            try:
                measured.append((trial, measured_edge(trial, time, waves, corner.vdd, description.functions,
                                                      netlist.inputs, standing)))
            except Unsettled as error:
                if attempt == RETRIES:
                    raise CharError(f"{name} at {corner.name}: {error}") from None
                unsettled.append(dataclasses.replace(trial, wider=trial.wider * WIDER))
        if not unsettled:
            break
        waiting = unsettled
    return measured, leaks, clock.monotonic() - started


def gather(name, corner, parts):
    """Keep the tables of every side state of every arc, and their envelope."""
    netlist, _, found, trials, vectors = plan(name, corner)
    timing, states, capacitance = {}, {}, {pin: {"rise": [], "fall": []} for pin in netlist.inputs}
    leakage, seconds = {}, sum(part[2] for part in parts)
    for measured, leaks, _ in parts:
        for trial, (switching, drawn) in measured:
            spot = (SLEWS.index(trial.slew), LOADS.index(trial.load))
            for pin, (edge, delay, slew, energy) in switching.items():
                slowest(timing, (pin, trial.related, edge), spot, delay, slew, energy, dict(trial.side))
                slowest(states, (pin, trial.related, edge, tuple(sorted(trial.side))), spot, delay, slew, energy,
                        dict(trial.side))
            if spot == CAPACITANCE_POINT:
                capacitance[trial.related][trial.edge].append(drawn)
        if leaks and not leakage:
            leakage = {tuple(vector.items()): watts for vector, watts in zip(vectors, leaks)}
    if any(not found_edges["rise"] or not found_edges["fall"] for found_edges in capacitance.values()):
        raise CharError(f"{name}: no trial at the capacitance point {CAPACITANCE_POINT} of the grid")
    return CellResult(name, corner.name, found, timing,
                      {pin: {edge: sum(values) / len(values) for edge, values in edges_.items() if values}
                       for pin, edges_ in capacitance.items()}, leakage, len(trials), seconds, states)


def characterise(name, corner, folder, netlist_path=None):
    """Simulate one cell at one corner in one ngspice session and keep, for every arc, the slowest side state."""
    _, _, _, trials, vectors = plan(name, corner)
    part = simulate_part(name, corner, folder, trials, vectors, netlist_path)
    return gather(name, corner, [part])


def simulate_job(corner, name, folder, trials, vectors):
    return simulate_part(name, corner, folder, trials, vectors)


def characterise_all(names, corner_names, out, workers=1, part_size=600):
    """Every cell at every corner. A cell's trials are split into sessions of up to part_size, each in a folder
    of its own, so that the workers share the long cells. The first session that fails stops the others."""
    every = corners()
    jobs = []
    for corner_name in corner_names:
        corner = every[corner_name]
        for name in names:
            _, _, _, trials, vectors = plan(name, corner)
            for start in range(0, max(1, len(trials)), part_size):
                folder = Path(out) / "char" / corner_name / f"{name}.{start // part_size}"
                jobs.append((corner, name, folder, trials[start:start + part_size], vectors))
    jobs.sort(key=lambda job: -len(job[3]))

    context = multiprocessing.get_context("fork")
    stop, found = context.Event(), {}
    with concurrent.futures.ProcessPoolExecutor(max(1, workers), mp_context=context, initializer=stop_on,
                                                initargs=(stop,)) as pool:
        futures = {pool.submit(simulate_job, *job): index for index, job in enumerate(jobs)}
        try:
            for future in concurrent.futures.as_completed(futures):
                found[futures[future]] = future.result()
        except BaseException:
            stop.set()
            for future in futures:
                future.cancel()
            raise

    # parts in job order, so that ties between side states fall the same way on any number of workers
    parts = {}
    for index, (corner, name, *_) in enumerate(jobs):
        parts.setdefault((corner.name, name), []).append(found[index])
    return {key: gather(key[1], every[key[0]], found_parts) for key, found_parts in parts.items()}
