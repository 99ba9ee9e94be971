import argparse
import bisect
import concurrent.futures
import dataclasses
import datetime
import itertools
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..cells import describe, library_cells
from ..char.arcs import arcs
from ..char.characterise import RETRIES, WIDER
from ..char.grid import LOADS
from ..char.liberty import LibertyError, children, parse, table_values
from ..char.measure import SETTLED, Unsettled, measured_edge
from ..char.simulate import (MAX_STEP, PULL, CharError, Corner, Trial, deck, read_leakage, read_trial, run,
                             subckt_ports)
from ..netlist import read_cdl
from ..views.lef import macro_size as lef_size

COMMAND = "python -m optal.report.datasheet"
KIT = "sky130_fd_sc_hd"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / KIT / "lef" / f"{KIT}.lef"
OURS_EXTRACTED = ROOT / "build" / "extracted"
KIT_EXTRACTED = OURS_EXTRACTED / "kit"
RUNS = ROOT / "build" / "report"
DATASHEETS = ROOT / "doc" / "datasheets"
TYPICAL = "op12_tt_027C_1v80.lib"
LIBERTIES = (ROOT / "lib" / TYPICAL, ROOT / "build" / "lib" / TYPICAL)
LEF_FOLDERS = (ROOT / "build" / "lef", ROOT / "lef")

TIMING = Corner("tt_027C_1v80", "tt", 1.8, 27)
HOT = Corner("tt_125C_1v80", "tt", 1.8, 125)
SLEW = 50e-12  # s, 20 % to 80 %
FANOUT = 4
FANOUT_TOLERANCE = 0.10  # bench load against four times the typical Liberty's pin capacitance
PROBE_LOAD = LOADS[0]  # F; the typical Liberty reads pin capacitance at this load
MOST_STATES = 4  # side states tried for each arc
LEAST_CAPACITANCE = 0.1e-15  # F; a gate input under this is a floating or misread pin
LEAKAGE_FLOOR = -1e-12  # W; solver noise on a cell with no DC path stays well above this
DIRECTIONS = {"VPWR": "power", "VGND": "ground", "VPB": "n-well", "VNB": "p-well"}

# Kit neighbours that differ from ours in name or pins: our cell -> [(kit cell, {kit pin: our pin})]. Supply and
# well pins keep their names and are left out.
KIT_PINS = {
    "op12_pri_1": [(f"{KIT}__and2b_1", {"A_N": "KILL_IN", "B": "REQ", "X": "GRANT"}),
                   (f"{KIT}__or2_1", {"A": "KILL_IN", "B": "REQ", "X": "KILL_OUT"})],
}


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Side:
    """One cell as simulated: ours or the kit's, with the port order of its extracted netlist."""

    name: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict = field(hash=False)
    start: dict = field(hash=False, default_factory=dict)


@dataclass
class Figures:
    capacitance: dict = field(default_factory=dict)  # input: F, on this bench
    load: dict = field(default_factory=dict)  # input: F, on every output
    delay: dict = field(default_factory=dict)  # (output, input, edge): (s, side state)
    energy: dict = field(default_factory=dict)  # (output, input, edge): J, internal, largest over side states
    leakage: float | None = None  # W, mean over input vectors
    vectors: int = 0
    error: str | None = None


@dataclass
class Neighbour:
    """One kit cell beside ours, with its pins on ours (None where they share names), its simulated side or the
    reason it has none, and its figures on our pin names."""

    name: str
    pins: dict | None
    side: Side | None = None
    note: str | None = None
    figures: Figures = field(default_factory=Figures)
    size: tuple | None = None  # (width, height) in um, from the kit's LEF

    def stands_on(self, pin):
        return self.pins is None or pin in self.pins.values()

    def beside(self, ours):
        """The outputs of ours that this kit cell stands beside."""
        if self.pins is None:
            return tuple(ours.outputs)
        return tuple(pin for pin in ours.outputs if pin in self.pins.values())


# NETLISTS AND VIEWS

def our_lef(name):
    for folder in LEF_FOLDERS:
        if (folder / f"{name}.lef").exists():
            return folder / f"{name}.lef"
    raise ReportError(f"no LEF for {name} in build/lef or lef")


def nearest_kit(name, kit_text):
    candidate = f"{KIT}__{name.removeprefix('op12_')}"
    return candidate if re.search(rf"^MACRO {re.escape(candidate)}\s*$", kit_text, re.M) else None


def kit_pin_names(kit_text, kit):
    body = re.search(rf"^MACRO {re.escape(kit)}\s*$(.*?)^END {re.escape(kit)}\s*$", kit_text, re.M | re.S)
    if not body:
        raise ReportError(f"the kit's LEF has no cell {kit}")
    return re.findall(r"^\s*PIN\s+(\S+)", body[1], re.M)


def kit_neighbours(name, kit_text):
    """[(kit cell, {kit pin: our pin} or None)]: the cells of KIT_PINS, else the kit cell of the same name on our
    pin names. A kit cell or pin of KIT_PINS that the kit's LEF lacks is refused."""
    if name not in KIT_PINS:
        kit = nearest_kit(name, kit_text)
        return [(kit, None)] if kit else []
    for kit, pins in KIT_PINS[name]:
        lacking = sorted(set(pins) - set(kit_pin_names(kit_text, kit)))
        if lacking:
            raise ReportError(f"{name}: the kit cell {kit} has no pin {' '.join(lacking)}")
    return KIT_PINS[name]


def datasheet_cells():
    return [name for name in library_cells() if read_cdl(ROOT / "cells" / name / f"{name}.cdl").devices]


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def typical_liberty():
    for path in LIBERTIES:
        if path.exists():
            return path
    raise ReportError("no typical Liberty in lib/ or build/lib/")


# LIBERTY

def liberty_cell(library, name):
    found = [cell for cell in children(library, "cell") if cell["name"] == name]
    if len(found) != 1:
        raise LibertyError(f"the Liberty has no single cell {name}")
    return found[0]


def liberty_capacitance(library, name):
    """{input: F} from the pin capacitance of one cell."""
    found = {}
    for pin in children(liberty_cell(library, name), "pin"):
        if pin["attributes"].get("direction") == "input":
            found[pin["name"]] = float(pin["attributes"]["capacitance"]) * 1e-12
    return found


def interpolate(slews, loads, rows, slew, load):
    """Bilinear look-up in a Liberty table (ns, pF), refusing a point outside it."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError(f"slew {slew:g} ns and load {load:g} pF lie outside the table")
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = rows[row][column] + down * (rows[row][column + 1] - rows[row][column])
    high = rows[row + 1][column] + down * (rows[row + 1][column + 1] - rows[row + 1][column])
    return low + across * (high - low)


def liberty_delay(library, name, related, output, edge, slew, load):
    """Delay in s of one arc at a slew (s) and load (F), the slowest of its timing groups."""
    found = []
    for pin in children(liberty_cell(library, name), "pin"):
        if pin["name"] != output:
            continue
        for timing in children(pin, "timing"):
            if timing["attributes"].get("related_pin") == related:
                tables = children(timing, f"cell_{edge}")
                if len(tables) != 1:
                    raise LibertyError(f"{name} {related} to {output}: no single cell_{edge}")
                slews, loads, rows = table_values(tables[0])
                found.append(interpolate(slews, loads, rows, slew * 1e9, load * 1e12) * 1e-9)
    if not found:
        raise LibertyError(f"{name} has no arc from {related} to {output}")
    return max(found)


# MEASUREMENT

def our_side(name):
    description = describe(name)
    netlist = read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    path = OURS_EXTRACTED / f"{name}.spice"
    if not path.exists():
        raise ReportError(f"{path.relative_to(ROOT)} is missing: run signoff extract signoff/op12.toml")
    ports = subckt_ports(path, name)
    if set(ports) != set(netlist.ports):
        raise ReportError(f"{path.relative_to(ROOT)} has the ports {ports}, not those of the CDL")
    return Side(name, path, ports, netlist.inputs, netlist.outputs, description.functions, description.start)


def kit_side(kit, ours, pins=None, folder=None):
    """The kit cell on our pin names, or the reason it cannot be simulated. Given pins, {kit pin: our pin}, the kit
    cell keeps its own pins and takes the functions of the outputs of ours that its outputs stand for."""
    folder = Path(folder or KIT_EXTRACTED)
    path = folder / f"{kit}.spice"
    if not path.exists():
        return None, f"no extracted netlist of {kit} was found in {shown(folder)}"
    ports = subckt_ports(path, kit)
    if pins is not None:
        return mapped_side(kit, path, ports, ours, pins), None
    if set(ports) != set(ours.ports):
        return None, f"{kit} has the ports {' '.join(ports)}, which differ from ours"
    return Side(kit, path, ports, ours.inputs, ours.outputs, ours.functions), None


def mapped_side(kit, path, ports, ours, pins):
    """The kit cell on its own pins, refusing a mapping that names a pin the kit cell lacks, leaves one of its
    signal pins out, puts two of its pins on one of ours or a kit pin on no signal pin of ours."""
    lacking = sorted(set(pins) - set(ports))
    if lacking:
        raise ReportError(f"the kit cell {kit} has no pin {' '.join(lacking)}")
    unmapped = [port for port in ports if port not in pins and port not in DIRECTIONS]
    if unmapped:
        raise ReportError(f"the pins of {kit} leave {' '.join(unmapped)} without a pin of {ours.name}")
    strays = sorted(pin for pin in pins.values() if pin not in set(ours.inputs) | set(ours.outputs))
    if strays:
        raise ReportError(f"the pins of {kit} name {' '.join(strays)}, which is no signal pin of {ours.name}")
    if len(set(pins.values())) != len(pins):
        raise ReportError(f"the pins of {kit} put two of its pins on one pin of {ours.name}")
    missing = [port for port in DIRECTIONS if port in ours.ports and port not in ports]
    if missing:
        raise ReportError(f"{kit} has no {' '.join(missing)}")

    kit_of = {mine: theirs for theirs, mine in pins.items()}
    inputs = tuple(kit_of[pin] for pin in ours.inputs if pin in kit_of)
    outputs = tuple(kit_of[pin] for pin in ours.outputs if pin in kit_of)
    functions = {}
    for output in outputs:
        expression = ours.functions[pins[output]]
        for pin in re.findall(r"[A-Za-z_]\w*", expression):
            if kit_of.get(pin) not in inputs:
                raise ReportError(f"{ours.name} {pins[output]} = {expression} needs {pin}, which no pin of {kit} "
                                  "stands for")
        functions[output] = re.sub(r"[A-Za-z_]\w*", lambda found: kit_of[found[0]], expression)
    return Side(kit, path, ports, inputs, outputs, functions)


def on_our_pins(figures, pins):
    """Figures of a kit cell simulated on its own pins, keyed by the pins of ours that they stand for."""
    if pins is None:
        return figures

    def state(side):
        return {pins[pin]: level for pin, level in side.items()}

    return dataclasses.replace(
        figures, capacitance={pins[pin]: value for pin, value in figures.capacitance.items()},
        load={pins[pin]: value for pin, value in figures.load.items()},
        delay={(pins[output], pins[pin], edge): (delay, state(side))
               for (output, pin, edge), (delay, side) in figures.delay.items()},
        energy={(pins[output], pins[pin], edge): value for (output, pin, edge), value in figures.energy.items()})


def sensitising(arc, limit=MOST_STATES):
    return arc.states[:limit]


@dataclass(frozen=True)
class BenchTrial(Trial):
    """A datasheet trial. Its time step stays at 5 ps whatever its slew and load, where the characteriser's grows
    with a heavy load, because the datasheet compares single delays of two cells and not tables."""

    @property
    def step(self):
        return MAX_STEP


def plan(side, loads=None):
    """Trials at the bench slew: at the probe load when loads is None, else at each input's own load."""
    found = arcs(list(side.inputs), side.functions)
    trials = [BenchTrial(arc.related, tuple(sorted(state.items())), SLEW,
                         PROBE_LOAD if loads is None else loads[arc.related], PULL[TIMING.process], edge=edge)
              for arc in found for state in sensitising(arc) for edge in ("rise", "fall")]
    return list(dict.fromkeys(trials))


def vectors(side):
    return [dict(zip(side.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(side.inputs))]


def read_session(folder, log, side, corner, trials, probes, count, unsettled=None):
    """Measured edges of every trial and the leakage of count vectors, refusing missing or garbled output. With
    the leakage of every vector known, each edge carries its internal energy. Given a list, trials whose outputs
    have not settled are put on it instead of failing."""
    leakage = read_leakage(log, count) if count else []
    standing = None
    if count:
        standing = {tuple(vector.items()): watts for vector, watts in zip(vectors(side), leakage)}
    measured = []
    for index, trial in enumerate(trials):
        time, waves = read_trial(folder, index, probes)
        try:
            measured.append((trial, measured_edge(trial, time, waves, corner.vdd, side.functions,
                                                  list(side.inputs), standing)))
        except Unsettled:
            if unsettled is None:
                raise
            unsettled.append(trial)
    return measured, leakage


def session(side, corner, trials, folder, count=0):
    """Every trial and count input vectors in one ngspice session. Trials whose outputs have not settled run
    again with WIDER times the time to settle their load, as in the characteriser, each time in a folder of its
    own."""
    measured, waiting, leakage = [], list(trials), []
    for attempt in range(RETRIES + 1):
        place = Path(folder) if attempt == 0 else Path(folder) / f"wider{attempt}"
        unsettled = [] if attempt < RETRIES else None
        path, probes = deck(side.name, list(side.ports), list(side.inputs), list(side.outputs), side.netlist, corner,
                            waiting, place, side.start, vectors(side) if count else ())
        log = run(path, max(1, len(waiting)))
        found, leaks = read_session(place, log, side, corner, waiting, probes, count, unsettled)
        measured += found
        leakage = leakage or leaks
        if not unsettled:
            return measured, leakage
        waiting = [dataclasses.replace(trial, wider=trial.wider * WIDER) for trial in unsettled]


def pin_capacitance(measured):
    """{input: F}: charge over swing, averaged over trials for each input edge, the larger edge kept."""
    drawn = {}
    for trial, (_, charge) in measured:
        drawn.setdefault(trial.related, {}).setdefault(trial.edge, []).append(charge)
    found = {}
    for pin, by_edge in drawn.items():
        value = max(sum(values) / len(values) for values in by_edge.values())
        if not math.isfinite(value) or value < LEAST_CAPACITANCE:
            raise ReportError(f"input {pin} draws {value * 1e15:.3g} fF, under the {LEAST_CAPACITANCE * 1e15:g} fF "
                              "of any gate")
        found[pin] = value
    return found


def fanout_loads(capacitance):
    return {pin: FANOUT * value for pin, value in capacitance.items()}


def check_fanout(name, loads, liberty_caps):
    """Refuse a bench load that lies more than FANOUT_TOLERANCE from four times the Liberty capacitance."""
    for pin, load in loads.items():
        if pin not in liberty_caps:
            raise ReportError(f"{name}: the typical Liberty gives no capacitance for input {pin}")
        expected = FANOUT * liberty_caps[pin]
        if not math.isfinite(load) or abs(load - expected) > FANOUT_TOLERANCE * expected:
            raise ReportError(f"{name}: the FO4 load on {pin} is {load * 1e15:.3g} fF, more than "
                              f"{FANOUT_TOLERANCE * 100:g} % from four times its Liberty capacitance "
                              f"({expected * 1e15:.3g} fF)")


def slowest(measured):
    """{(output, input, edge): (delay, side state)}, the slowest state kept for every arc and output edge."""
    found = {}
    for trial, (switching, _) in measured:
        for output, (edge, delay, *_) in switching.items():
            if not math.isfinite(delay) or delay <= 0:
                raise ReportError(f"{trial.related} to {output} {edge} gives a delay of {delay * 1e12:.3g} ps")
            key = (output, trial.related, edge)
            if key not in found or delay > found[key][0]:
                found[key] = (delay, dict(trial.side))
    return found


def largest_energy(measured):
    """{(output, input, edge): J}, the largest internal energy over side states for every arc and output edge."""
    found = {}
    for trial, (switching, _) in measured:
        for output, (edge, _, _, energy) in switching.items():
            if energy is None or not math.isfinite(energy):
                raise ReportError(f"{trial.related} to {output} {edge} gives no energy")
            key = (output, trial.related, edge)
            found[key] = max(energy, found.get(key, -math.inf))
    return found


def mean_leakage(values):
    if not values:
        raise ReportError("no leakage figures")
    bad = [value for value in values if not math.isfinite(value) or value < LEAKAGE_FLOOR]
    if bad:
        raise ReportError(f"leakage {bad[0]:.3g} W is no reading of a cell")
    return sum(values) / len(values)


def measure_timing(side, folder):
    """Pin capacitance on the bench, then delays and energies into four times that load."""
    figures = Figures()
    if not side.inputs:
        return figures
    figures.capacitance = pin_capacitance(session(side, TIMING, plan(side), Path(folder) / "capacitance")[0])
    figures.load = fanout_loads(figures.capacitance)

    # energy needs the standing power of every input state at the same corner
    measured, _ = session(side, TIMING, plan(side, figures.load), Path(folder) / "delay", len(vectors(side)))
    figures.delay = slowest(measured)
    figures.energy = largest_energy(measured)
    return figures


def measure_leakage(side, folder):
    count = len(vectors(side))
    return mean_leakage(session(side, HOT, [], Path(folder) / "leakage", count)[1]), count


def measure_all(sides, workers, runs=None):
    """Every side's timing and leakage, each ngspice session in a folder of its own under runs (build/report)."""
    runs = Path(runs or RUNS)
    timing, leakage, errors = {}, {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {}
        for side in sides:
            jobs[pool.submit(measure_timing, side, runs / side.name)] = (side.name, timing)
            jobs[pool.submit(measure_leakage, side, runs / side.name)] = (side.name, leakage)
        for future in concurrent.futures.as_completed(jobs):
            name, found = jobs[future]
            try:
                found[name] = future.result()
            except (CharError, ReportError) as error:
                errors.setdefault(name, str(error))
    results = {}
    for side in sides:
        results[side.name] = timing.get(side.name, Figures())
        results[side.name].leakage, results[side.name].vectors = leakage.get(side.name, (None, 0))
        results[side.name].error = errors.get(side.name)
    return results


# WRITING

def corner_text(corner):
    return f"{corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C"


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in sorted(state.items())) or "none"


def number(value, scale, digits=1):
    return "n/a" if value is None else f"{value * scale:.{digits}f}"


def watts(value):
    if value is None:
        return "n/a"
    nanowatts = value * 1e9
    return "< 0.001" if abs(nanowatts) < 1e-3 else f"{nanowatts:.3g}"


def ratio(ours, kit):
    if ours is None or kit is None or abs(kit) < 1e-15:
        return ""
    return f"{ours / kit:.2f}" if abs(ours / kit) < 100 else f"{ours / kit:.0f}"


def models(path):
    found = re.findall(r"^X\S*\s.*?\bsky130_fd_pr__(\w+)", Path(path).read_text(), re.M)
    return sorted(set(found))


def arc_order(side):
    return lambda key: (side.inputs.index(key[1]), side.outputs.index(key[0]), key[2] == "fall")


def pins_table(netlist, liberty_caps):
    rows = ["| pin | direction | capacitance (fF) |", "|---|---|---|"]
    for port in netlist.ports:
        if port in netlist.inputs:
            rows.append(f"| {port} | input | {liberty_caps[port] * 1e15:.2f} |")
        elif port in netlist.outputs:
            rows.append(f"| {port} | output | |")
        else:
            rows.append(f"| {port} | {DIRECTIONS.get(port, 'inout')} | |")
    return rows


def area(size):
    return None if size is None else size[0] * size[1]


def total(values):
    return None if not values or any(value is None for value in values) else sum(values)


def pin_pairs(pins):
    return ", ".join(f"{kit} on {ours}" for kit, ours in pins.items())


def comparison(ours, neighbours, our_figures, our_area, run_text):
    """Our figures beside each kit cell's. With several kit cells, each one's figures stand only on the rows of the
    outputs it drives, and leakage is set against their sum."""
    columns = neighbours or [Neighbour("kit", None)]
    several = len(columns) > 1
    rows = [f"| figure | corner | {ours.name} | {' | '.join(column.name for column in columns)} | ratio |",
            "|---" * (len(columns) + 4) + "|"]
    if not several:
        kit_area = area(columns[0].size)
        rows.append(f"| area (um2) | LEF | {our_area:.2f} | {number(kit_area, 1, 2)} | {ratio(our_area, kit_area)} |")
    timing = corner_text(TIMING)
    for pin in ours.inputs:
        theirs = [number(column.figures.load.get(pin), 1e15, 2) if column.stands_on(pin) else "" for column in columns]
        rows.append(f"| FO4 load, 4 x C({pin}) (fF) | {timing} | {number(our_figures.load.get(pin), 1e15, 2)} | "
                    f"{' | '.join(theirs)} | |")

    # delay and energy, each kit cell on the rows of its own outputs
    for label, unit, scale, digits, our_arcs, theirs_of in (
            ("delay", "ps", 1e12, 1, {key: value[0] for key, value in our_figures.delay.items()},
             lambda figures: {key: value[0] for key, value in figures.delay.items()}),
            ("internal energy", "fJ", 1e15, 2, our_figures.energy, lambda figures: figures.energy)):
        for key in sorted(our_arcs, key=arc_order(ours)):
            output, pin, edge = key
            mine = our_arcs[key]
            beside = [column for column in columns if output in column.beside(ours)]
            theirs = [number(theirs_of(column.figures).get(key), scale, digits) if column in beside else ""
                      for column in columns]
            against = theirs_of(beside[0].figures).get(key) if len(beside) == 1 else None
            rows.append(f"| {label} {pin} to {output} {edge} ({unit}) | {timing} | {number(mine, scale, digits)} | "
                        f"{' | '.join(theirs)} | {ratio(mine, against)} |")

    states = f", mean of {our_figures.vectors} input states" if ours.inputs else ""
    leakages = [column.figures.leakage for column in columns]
    rows.append(f"| leakage{states} (nW) | {corner_text(HOT)} | {watts(our_figures.leakage)} | "
                f"{' | '.join(watts(value) for value in leakages)} | {ratio(our_figures.leakage, total(leakages))} |")
    note = f"Every figure in this table comes from the run `{run_text}`, at the corner in its row."
    if several:
        note += (" Leakage is set against the sum of the kit cells, which together do the work of ours. Where one "
                 "input edge moves both of our outputs, our energy is split between them, while each kit cell's "
                 "energy is the whole of its own.")
    else:
        note += " Areas are read from the LEF views in the same run."
    return rows + ["", note]


def size_table(name, width, height, neighbours):
    """Ours, each kit cell and the kit cells together, with the ratio of ours to their sum."""
    rows = ["| cell | width (um) | height (um) | area (um2) |", "|---|---|---|---|",
            f"| {name} | {width:.2f} | {height:.2f} | {width * height:.2f} |"]
    for neighbour in neighbours:
        kit_width, kit_height = neighbour.size
        rows.append(f"| {neighbour.name} | {kit_width:.2f} | {kit_height:.2f} | {kit_width * kit_height:.2f} |")
    widths = sum(neighbour.size[0] for neighbour in neighbours)
    heights = {neighbour.size[1] for neighbour in neighbours}
    areas = sum(area(neighbour.size) for neighbour in neighbours)
    rows += [f"| the kit cells side by side | {widths:.2f} | {number(heights.pop(), 1, 2) if len(heights) == 1 else ''}"
             f" | {areas:.2f} |",
             f"| ratio of ours to the kit cells | {ratio(width, widths)} | | {ratio(width * height, areas)} |"]
    return rows


def state_table(ours, neighbours, our_figures):
    columns = neighbours or [Neighbour("kit", None)]
    rows = [f"| arc | {ours.name} | {' | '.join(column.name for column in columns)} |",
            "|---" * (len(columns) + 2) + "|"]
    for key in sorted(our_figures.delay, key=arc_order(ours)):
        theirs = []
        for column in columns:
            found = column.figures.delay.get(key)
            theirs.append("" if key[0] not in column.beside(ours) else state_text(found[1]) if found else "n/a")
        rows.append(f"| {key[1]} to {key[0]} {key[2]} | {state_text(our_figures.delay[key][1])} | "
                    f"{' | '.join(theirs)} |")
    return rows


def listed(names):
    return " and ".join(names) if len(names) < 3 else f"{', '.join(names[:-1])} and {names[-1]}"


def bench(ours, kit_cells, timing, runs):
    netlists = listed([shown(side.netlist) for side in [ours, *kit_cells]])
    lines = [f"- Every cell is simulated from its extracted netlist ({netlists}), written by "
             "`signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library."]
    if timing:
        lines += ["- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from "
                  "the input's 50 % crossing to the output's.",
                  "- Each output is loaded with four times the capacitance of the switching input of the same cell. "
                  "That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the "
                  "Liberty does.",
                  f"- The load lies within {FANOUT_TOLERANCE * 100:g} % of four times the input's capacitance in the "
                  "typical Liberty, or the run fails.",
                  f"- Up to {MOST_STATES} side states are tried for each arc, and the slowest is kept.",
                  "- Internal energy is the supply energy of an edge less the DC power of the input states around "
                  "it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the "
                  "energy is split between them. The largest over the side states is given.",
                  "- The time step is at most 5 ps.",
                  f"- An output that has not settled to within {SETTLED * 100:g} % of the supply by the end of its "
                  f"window is run again with {WIDER} times the time to settle its load, at most {RETRIES} times."]
    lines += ["- Leakage is the supply power at the DC operating point of every input state, averaged." if timing
              else "- Leakage is the supply power at the DC operating point.",
              f"- Each ngspice session runs on one thread in a folder of its own under {shown(runs)}/."]
    return lines


def datasheet(name, ours, neighbours, our_figures, liberty, library, run_text, site, runs=None):
    description = describe(name)
    netlist = read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    lef = our_lef(name)
    width, height = lef_size(lef.read_text(), name)
    kit_text = KIT_LEF.read_text() if neighbours else ""
    for neighbour in neighbours:
        neighbour.size = lef_size(kit_text, neighbour.name)
    several = len(neighbours) > 1
    mapped = any(neighbour.pins is not None for neighbour in neighbours)
    names = [neighbour.name for neighbour in neighbours]

    functions = ", ".join(f"{pin} = {expression}" for pin, expression in description.functions.items())
    if not neighbours:
        compared = " The kit has no cell of the same name, so only our own figures are given."
    elif not mapped:
        compared = f" We compare it with {names[0]}, the kit cell of the same name."
    else:
        compared = (" We compare " + " and ".join(f"{listed(neighbour.beside(ours))} with {neighbour.name}"
                                                  for neighbour in neighbours) + ", each kit cell on its own pins.")
    lines = [f"<!-- written by {run_text} -->", f"# {name}", "", f"{description.text}: {functions}." + compared, "",
             "## Pins", ""]
    lines += pins_table(netlist, liberty_capacitance(library, name) if netlist.inputs else {})
    if netlist.inputs:
        lines += ["", f"Input capacitance is read from the typical Liberty ({shown(liberty)}, "
                      f"{corner_text(TIMING)}), written by `python -m optal lib`."]
    lines += ["", "## Size", "", "| width (um) | height (um) | sites | area (um2) |", "|---|---|---|---|",
              f"| {width:.2f} | {height:.2f} | {round(width / site)} | {width * height:.2f} |", "",
              f"Read from the LEF view ({shown(lef)}) in the run `{run_text}`.", "",
              f"## Beside {' and '.join(names) or 'the kit'}", ""]

    # which kit cell stands beside which output
    if mapped:
        lines += ["Each kit cell is simulated on its own pins, with its own FO4 loads, and its figures stand on the "
                  "rows of the outputs of ours that it drives.", "",
                  "| output | kit cell | kit pins on ours |", "|---|---|---|"]
        lines += [f"| {listed(neighbour.beside(ours))} | {neighbour.name} | "
                  f"{pin_pairs(neighbour.pins) if neighbour.pins else 'the same names'} |" for neighbour in neighbours]
        lines += [""]
    if several:
        lines += size_table(name, width, height, neighbours)
        lines += ["", f"Read from our LEF view ({shown(lef)}) and the kit's ({KIT_LEF.name}) in the same run.", ""]
    for neighbour in neighbours:
        if neighbour.note:
            lines += [f"{neighbour.name if several else 'The kit cell'} was not simulated because {neighbour.note}.",
                      ""]
    if not ours.inputs:
        lines += ["The cell has no inputs, so only its area and leakage are compared.", ""]
    lines += comparison(ours, neighbours, our_figures, width * height, run_text)

    kit_cells = [neighbour.side for neighbour in neighbours if neighbour.side]
    if kit_cells:
        mine = models(ours.netlist)
        theirs = sorted({model for side in kit_cells for model in models(side.netlist)})
        if mine != theirs:
            lines += ["", f"Our cell is built from {' and '.join(mine)} devices, the kit "
                          f"{'cells' if len(kit_cells) > 1 else 'cell'} from {' and '.join(theirs) or 'no devices'} "
                          "(sky130_fd_pr models)."]
    if any(state for _, state in our_figures.delay.values()):
        lines += ["", "The slowest side state of each arc, which sets its delay:", ""]
        lines += state_table(ours, neighbours, our_figures)
    for side, figures in [(ours.name, our_figures)] + [(neighbour.name, neighbour.figures) for neighbour in neighbours]:
        if figures.error:
            lines += ["", f"The simulation of {side} failed, so its figures are given as n/a: {figures.error}"]
    lines += ["", "## Bench", ""] + bench(ours, kit_cells, bool(ours.inputs), runs or RUNS)
    return "\n".join(lines) + "\n"


def index(entries, run_text, site):
    lines = [f"<!-- written by {run_text} -->", "# Datasheets", "",
             f"One page for each OPTAL cell with devices, beside the nearest {KIT} cell. "
             f"The figures come from the run `{run_text}`.", "",
             "| cell | function | kit cell |", "|---|---|---|"]
    for name, kits in entries:
        lines.append(f"| [{name}]({name}.md) | {describe(name).text} | {' and '.join(kits) or 'none'} |")
    bare = [name for name in library_cells() if name not in dict(entries)]
    if bare:
        lines += ["", "Cells with no device have no page and no Liberty arc.", "",
                  "| cell | function | width (sites) |", "|---|---|---|"]
        for name in bare:
            width, _ = lef_size(our_lef(name).read_text(), name)
            lines.append(f"| {name} | {describe(name).text} | {round(width / site)} |")
    return "\n".join(lines) + "\n"


# COMMAND

def git(*arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReportError("git is not on this machine, so the run cannot be named") from None
    if done.returncode != 0:
        raise ReportError(f"git {' '.join(arguments)} failed, so the run cannot be named: {done.stderr.strip()}")
    return done.stdout


def run_name(now=None):
    """The command, the short commit with +dirty where the tree differs from it, and the UTC time."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}", commit):
        raise ReportError(f"git gives '{commit}' as the commit, so the run cannot be named")
    dirty = "+dirty" if git("status", "--porcelain").strip() else ""
    now = now or datetime.datetime.now(datetime.timezone.utc)
    return f"{COMMAND} at {commit}{dirty}, {now:%Y-%m-%d %H:%M} UTC"


def summary(figures):
    return {"capacitance_fF": {pin: value * 1e15 for pin, value in figures.capacitance.items()},
            "delay_ps": {" ".join(key): value[0] * 1e12 for key, value in figures.delay.items()},
            "energy_fJ": {" ".join(key): value * 1e15 for key, value in figures.energy.items()},
            "leakage_nW": None if figures.leakage is None else figures.leakage * 1e9, "error": figures.error}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="*", help="cells of cells/ (default: every one with devices)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--kit-names", action="store_true", help="print the kit cells to extract, and stop")
    parser.add_argument("--out", type=Path, help="folder of the pages (default: doc/datasheets)")
    parser.add_argument("--runs", type=Path, help="folder of the ngspice sessions and datasheets.json "
                                                  "(default: build/report)")
    parser.add_argument("--kit-netlists", type=Path, help="folder of the extracted kit cells "
                                                          "(default: build/extracted/kit)")
    parser.add_argument("--liberty", type=Path, help="typical Liberty (default: lib/ or else build/lib/)")
    options = parser.parse_args(argv)
    names = options.cells or datasheet_cells()
    kit_text = KIT_LEF.read_text()
    pairs = [(name, kit_neighbours(name, kit_text)) for name in names]
    if options.kit_names:
        print(" ".join(dict.fromkeys(kit for _, found in pairs for kit, _ in found)))
        return 0

    out, runs = options.out or DATASHEETS, options.runs or RUNS
    run_text = run_name()
    liberty = options.liberty or typical_liberty()
    if not liberty.exists():
        raise ReportError(f"the Liberty {liberty} does not exist")
    library = parse(liberty.read_text())
    site = lef_size(next(folder / "op12_site.lef" for folder in LEF_FOLDERS if (folder / "op12_site.lef").exists())
                    .read_text(), "op12")[0]

    # each kit cell is simulated once, whichever cells of ours it stands beside
    sides, neighbours, notes = {}, {}, {}
    simulated = {}
    for name, found in pairs:
        sides[name] = our_side(name)
        simulated[name] = sides[name]
        neighbours[name] = [Neighbour(kit, pins, *kit_side(kit, sides[name], pins, options.kit_netlists))
                            for kit, pins in found]
        notes[name] = [neighbour.note for neighbour in neighbours[name] if neighbour.note]
        if not found:
            notes[name] = [f"the kit has no cell named {KIT}__{name.removeprefix('op12_')}"]
        for neighbour in neighbours[name]:
            if neighbour.side and simulated.setdefault(neighbour.name, neighbour.side) != neighbour.side:
                raise ReportError(f"{neighbour.name} stands beside two cells on different pins")
    figures = measure_all(list(simulated.values()), options.workers, runs)
    failed = [name for name in names if figures[name].error]
    if failed:
        raise ReportError("; ".join(f"{name}: {figures[name].error}" for name in failed))
    for name in names:
        if sides[name].inputs:
            check_fanout(name, figures[name].load, liberty_capacitance(library, name))

    out.mkdir(parents=True, exist_ok=True)
    record = {"run": run_text, "liberty": shown(liberty), "cells": {}}
    for name, _ in pairs:
        for neighbour in neighbours[name]:
            if neighbour.side:
                neighbour.figures = on_our_pins(figures[neighbour.name], neighbour.pins)
        text = datasheet(name, sides[name], neighbours[name], figures[name], liberty, library, run_text, site, runs)
        (out / f"{name}.md").write_text(text)
        record["cells"][name] = {name: summary(figures[name])}
        for neighbour in neighbours[name] or [Neighbour("kit", None)]:
            record["cells"][name][neighbour.name] = summary(neighbour.figures) | (
                {"pins": neighbour.pins} if neighbour.pins else {})
    (out / "README.md").write_text(index([(name, [kit for kit, _ in found]) for name, found in pairs], run_text,
                                         site))
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "datasheets.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, found in pairs:
        print(f"{name}: written" + (f", beside {' and '.join(kit for kit, _ in found)}" if found else "")
              + (f" ({'; '.join(notes[name])})" if notes[name] else ""))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
