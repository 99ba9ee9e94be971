import math
import os
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ROOT
from ..netlist import SUPPLIES

LIMITS = ROOT / "signoff" / "op12.limits.toml"
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
ABSTOL = 1e-12  # A, ngspice's default, written out because the leakage floor rests on it
OPTIONS = f".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol={ABSTOL:g}"
MAX_STEP = 5e-12
STEPS_PER_RAMP = 50  # a slow input edge lets the step grow to this share of its ramp
STEPS_PER_SETTLE = 100  # a heavy load lets the step grow to this share of the time first given to settle it
SETTLE = 0.3e-9
PULL = {"tt": 25e3, "ss": 45e3, "ff": 18e3}  # ohms; how long an edge is given to settle against its load
STOP = None  # in a pool worker, the event that ends its ngspice run when another session fails
POLL = 1  # s between looks at it
FAILURES = ("aborted", "timestep too small", "interrupted", "is not available", " failed!")


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    found = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not found:
        raise CharError(f"{path} names no corner")
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in found}


@dataclass(frozen=True)
class Trial:
    """One transient: the related input, held at the level it leaves since the DC operating point, moves once
    at times[0] while the others hold, so that every internal node starts where a held input leaves it."""

    related: str
    side: tuple  # ((input, level), ...)
    slew: float  # s, 20 % to 80 %
    load: float  # F, on every output
    pull: float = 25e3  # ohms
    wider: float = 1.0  # how much more time to settle a trial is given when run again
    edge: str = field(kw_only=True)  # "rise" or "fall", of the related input

    def __post_init__(self):
        if self.edge not in ("rise", "fall"):
            raise CharError(f"a trial's input edge is rise or fall, not {self.edge!r}")

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def settling(self):
        return self.pull * (self.load + 5e-15)

    @property
    def window(self):
        return 0.5e-9 + 2 * self.ramp + self.wider * self.settling

    @property
    def times(self):
        """The middle of the input edge and the end of the transient."""
        first = SETTLE + self.ramp
        return first, first + self.window

    @property
    def step(self):
        """The largest time step: 5 ps, a fiftieth of a slower input ramp, or a hundredth of the time first given
        to settle a heavier load. A trial run again with a wider window keeps its step, so its edges are no coarser."""
        return max(MAX_STEP, self.ramp / STEPS_PER_RAMP, self.settling / STEPS_PER_SETTLE)


def subckt_ports(path, name):
    """Port order of a .subckt in a netlist file, continuation lines included."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise CharError(f"{path} holds no .subckt {name}")
    ports = tuple(word for word in found[1].split() if "=" not in word)
    if not ports:
        raise CharError(f"{path}: .subckt {name} has no ports")
    return ports


def kit_models(corner):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.exists():
        raise CharError(f"no model library at {path}")
    return f'.lib "{path}" {corner.process}'


def deck(name, ports, inputs, outputs, netlist, corner, trials, folder, start=None, vectors=()):
    """An ngspice deck that runs every trial in one session, altering the input sources and loads in place, then
    the DC operating point of every input vector, stepping parameters with alterparam and reset. Each trial's
    transient starts from its own DC operating point, with the related input at the level it leaves."""
    lines = [f"* {name} characterisation at {corner.name}", kit_models(corner), f'.include "{netlist}"',
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".param ramp=1e-10 t1=1e-9 t2=2e-9 cl=1e-15"]
    lines += [f".param low_{pin}=0 high_{pin}=0" for pin in inputs]
    lines.append(f"xdut {' '.join(ports)} {name}")
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {{{'vdd' if supply in ('VPWR', 'VPB') else 0}}}")
    for pin in inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 {{low_{pin}}} {{t1-ramp/2}} {{low_{pin}}} {{t1+ramp/2}} {{high_{pin}}} "
                     f"{{t2-ramp/2}} {{high_{pin}}} {{t2+ramp/2}} {{low_{pin}}})")
    lines += [f"c{pin} {pin} 0 {{cl}}" for pin in outputs]
    for net, level in (start or {}).items():
        lines.append(f".nodeset v({net if net in ports else 'xdut.' + net})={level * corner.vdd:g}")
    probes = [f"v({pin})" for pin in inputs + outputs] + [f"i(v{supply})" for supply in SUPPLIES]
    probes += [f"i(v{pin})" for pin in inputs]
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    # Trials alter the sources and loads in place rather than take alterparam and reset, because reset parses
    # the kit's models again, which costs about 65 ms a trial. Edge times keep six digits, as the stop time does.
    for index, trial in enumerate(trials):
        ramp, first, end = (float(f"{value:.6g}") for value in (trial.ramp, *trial.times))
        levels = dict(trial.side)
        half = ramp / 2
        for pin in inputs:
            if pin == trial.related:
                held, moved = (0, corner.vdd) if trial.edge == "rise" else (corner.vdd, 0)
            else:
                held = moved = levels[pin] * corner.vdd
            points = (0, held, first - half, held, first + half, moved)
            lines.append(f"alter @v{pin}[pwl] = [ {' '.join(repr(value) for value in points)} ]")
        lines += [f"alter c{pin} = {trial.load:.6g}" for pin in outputs]
        lines += [f"tran 1e-12 {end:.6g} 0 {trial.step:.4g}", f"wrdata trial{index}.txt {' '.join(probes)}",
                  "destroy all"]
    for index, vector in enumerate(vectors):
        lines += [f"alterparam low_{pin}={level * corner.vdd:g}" for pin, level in vector.items()]
        lines += [f"alterparam high_{pin}={level * corner.vdd:g}" for pin, level in vector.items()]
        lines += ["alterparam cl=1e-15", "reset", "op"]
        terms = " + ".join([f"{corner.vdd:g} * i(v{supply})" for supply in ("VPWR", "VPB")]
                           + [f"v({pin}) * i(v{pin})" for pin in vector])
        lines += [f"let leak{index} = -({terms})", f"print leak{index}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "char.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return folder / "char.sp", probes


def run(path, count, timeout_per_trial=60):
    """Run a deck in its own folder with one thread; refuse a run whose output is missing or garbled."""
    folder = Path(path).parent
    for old in folder.glob("trial*.txt"):
        old.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, env=env)
    except FileNotFoundError:
        raise CharError("ngspice is not on this machine") from None
    limit = time.monotonic() + 120 + timeout_per_trial * max(1, count)
    while True:
        try:
            stdout, stderr = process.communicate(timeout=POLL)
            break
        except subprocess.TimeoutExpired:
            stopped = STOP is not None and STOP.is_set()
            if stopped or time.monotonic() > limit:
                process.kill()
                process.communicate()
                raise CharError(f"ngspice was stopped on {path}, since another session failed" if stopped
                                else f"ngspice did not finish {path}") from None
    done = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    log = done.stdout + done.stderr
    (folder / "char.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"ngspice exited with {done.returncode} on {path}; see char.log")
    bad = [line.strip() for line in log.splitlines() if failing(line)]
    if bad:
        raise CharError(f"ngspice reported '{bad[0]}' on {path}")
    return log


def stop_on(event):
    """In a pool worker: end the ngspice run under way once event is set."""
    global STOP
    STOP = event


def failing(line):
    """Whether an ngspice line spoils the run. ngspice can report an error and still exit 0, so every line is
    read, indented or not."""
    text = line.strip().lower()
    return text.startswith(("error", "fatal")) or any(phrase in text for phrase in FAILURES)


def read_trial(folder, index, probes):
    """(time, {probe: values}) from a trial's wrdata file, refusing a missing, short or garbled one."""
    return read_wrdata(Path(folder) / f"trial{index}.txt", probes)


def read_wrdata(path, probes):
    """(time, {probe: values}) from a wrdata file with vector names, refusing a missing, short or garbled one."""
    path = Path(path)
    if not path.exists():
        raise CharError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if [name.lower() for name in names] != ["time"] + [probe.lower() for probe in probes]:
        raise CharError(f"{path} has the columns {names[:6]}, not time and the {len(probes)} probes in order")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharError(f"{path} holds a line that is no row of numbers") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise CharError(f"{path} is cut off or holds no finite numbers")
    return data[:, 0], dict(zip(probes, data[:, 1:].T))


def read_leakage(log, count):
    """Leakage in W of each DC vector, in order, from the printed leak lines."""
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0].startswith("leak") and words[1] == "=":
            try:
                found[int(words[0][4:])] = float(words[2])
            except ValueError:
                raise CharError(f"unreadable leakage line '{line.strip()}'") from None
    missing = [index for index in range(count) if index not in found or not math.isfinite(found[index])]
    if missing:
        raise CharError(f"no leakage printed for vectors {missing}")
    return [found[index] for index in range(count)]
