import argparse
import functools
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..cells import CELLS, describe
from ..netlist import read_cdl
from ..char.grid import SLEWS
from ..char.simulate import corners, failing, kit_models, subckt_ports
from .maps import Map, Transition, identity, read_maps
from .generate import BUFFER, CHAIN, INVERTER, MAPS, WIDTH
from .library import BlockError
from .proof import blocks_of, maps_of, read_netlist

BLOCK = ROOT / "build" / "block"
OUT = ROOT / "build" / "chain"
ROUTED = BLOCK / "6_final.v"
SPEF = BLOCK / "6_final.spef"
LIBERTY = ROOT / "lib" / "op12_{corner}.lib"
EXTRACTED = ROOT / "build" / "extracted"
SLEW = SLEWS[3]  # s, 20 % to 80 %, of every In bit in the deck and in OpenSTA
HOLD = 2  # each step lasts this many times OpenSTA's chain delay at the corner
STEP_GRAIN = 0.01e-9  # s; a step is rounded up to this
STA_TIMEOUT = 300  # s
MAX_STEP = 50e-12  # s; ngspice's time step is at most the print step, and the edges set smaller ones
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


# ROUTED NETLIST

@dataclass
class Routed:
    top: str
    ports: dict  # port: direction
    instances: list = field(default_factory=list)  # (cell, instance, {pin: net})


def _name(text):
    """A Verilog identifier as OpenROAD writes it: '\\block0/W [0]' is block0/W[0]."""
    text = text.strip()
    if text.startswith("\\"):
        head, _, rest = text[1:].partition(" ")
        return head + rest.replace(" ", "")
    return text.replace(" ", "")


def read_routed(path=ROUTED):
    """The flat netlist that OpenROAD writes after routing. A statement of another form fails."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no routed netlist at {path}; make block-routed writes it")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    statements = [statement.strip() for statement in text.split(";")]
    if not statements or not statements[0].startswith("module"):
        raise BlockError(f"{path} does not begin with a module")
    head = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statements[0], re.S)
    if not head:
        raise BlockError(f"{path}: cannot read the module header")
    routed = Routed(head.group(1), {})
    for statement in statements[1:]:
        if statement in ("", "endmodule"):
            continue
        if found := re.fullmatch(r"(input|output|inout)\s+(\[(\d+):(\d+)\]\s+)?(\S+)", statement):
            direction, name = found.group(1), found.group(5)
            if found.group(2):
                high, low = int(found.group(3)), int(found.group(4))
                for bit in range(min(high, low), max(high, low) + 1):
                    routed.ports[f"{name}[{bit}]"] = direction
            else:
                routed.ports[name] = direction
        elif re.fullmatch(r"wire\s+(\[\d+:\d+\]\s+)?.+", statement, re.S):
            continue
        elif found := re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S):
            wiring = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", found.group(3)):
                if net.strip():
                    wiring[pin] = _name(net)
            leftover = re.sub(r"\.(\w+)\s*\(([^()]*)\)|,|\s", "", found.group(3))
            if leftover:
                raise BlockError(f"{path}: cannot read the connections of {_name(found.group(2))}: '{leftover}'")
            routed.instances.append((found.group(1), _name(found.group(2)), wiring))
        elif statement.startswith("assign"):
            raise BlockError(f"{path}: '{statement}': the routed netlist has an assign, which the deck cannot hold")
        else:
            raise BlockError(f"{path}: cannot read '{statement[:80]}'")
    if not routed.instances:
        raise BlockError(f"{path} holds no instance")
    return routed


def aliases(modules, top="op12_chain"):
    """{chain net: the net it is one with}. A block or map whose Out bit is a wire from its In joins the two, and
    OpenROAD keeps the least of the joined names in byte order (link10[0] over link9[0], In[1] over link1[1])."""
    if top not in modules:
        raise BlockError(f"the netlist has no module {top}")
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for cell, instance, wiring in modules[top].instances:
        if cell not in modules:
            raise BlockError(f"the chain's instance {instance} is a {cell}, which is no block or map")
        module = modules[cell]
        for bit in range(WIDTH):
            net = f"Out[{bit}]"
            while net in module.assigns:
                net = module.assigns[net]
            if net.startswith("In["):
                outer = f"{wiring['Out']}[{bit}]"
                if outer.startswith("Out["):
                    raise BlockError(f"{instance} passes {net} straight to the chain's {outer}, a port that OpenROAD "
                                     f"would write as an assign")
                first, second = root(outer), root(f"{wiring['In']}[{net[3:-1]}]")
                if first != second:
                    parent[max(first, second)] = min(first, second)
    return {net: root(net) for net in parent if root(net) != net}


def flatten(modules, top="op12_chain"):
    """The chain as one level, named as OpenROAD names it after routing: block0/s2_3, block0/n10, link1[0]. A bit of
    W passed from In is that In net, and links that a block or map joins by a wire keep the least of their names."""
    joined = aliases(modules, top)
    routed = Routed(top, {f"{port}[{bit}]": direction for port, direction in (("In", "input"), ("Out", "output"))
                          for bit in range(WIDTH)})
    for cell, instance, wiring in modules[top].instances:
        module = modules[cell]
        ends = {f"{port}[{bit}]": f"{wiring[port]}[{bit}]" for port in ("In", "Out") for bit in range(WIDTH)}
        for bit in range(WIDTH):
            source = f"Out[{bit}]"
            while source in module.assigns:
                source = module.assigns[source]
            ends.setdefault(source, ends[f"Out[{bit}]"])

        def outer(net, module=module, ends=ends, instance=instance):
            while net in module.assigns:
                net = module.assigns[net]
            if net in ends:
                return joined.get(ends[net], ends[net])
            return f"{instance}/{net}"

        for inner_cell, inner, inner_wiring in module.instances:
            routed.instances.append((inner_cell, f"{instance}/{inner}",
                                     {pin: outer(net) for pin, net in inner_wiring.items()}))
    return routed


# SPEF

def read_spef(path=SPEF):
    """{net: total capacitance in F}, ground and coupling together, from the D_NET lines of a SPEF file."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no SPEF at {path}; make chain extracts it")
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|F)\s*$", text, re.M)
    if not unit:
        raise BlockError(f"{path} has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^\s*$", text, re.M | re.S)
    if mapping:
        for line in mapping.group(1).strip().splitlines():
            found = re.fullmatch(r"(\*\d+)\s+(\S+)", line.strip())
            if not found:
                raise BlockError(f"{path}: cannot read the name map line '{line.strip()}'")
            names[found.group(1)] = found.group(2).replace("\\", "")
    capacitance = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        found = re.fullmatch(r"\*D_NET\s+(\S+)\s+(\S+)", line.strip())
        if not found:
            raise BlockError(f"{path}: cannot read '{line.strip()}'")
        key, value = found.groups()
        if key.startswith("*") and key not in names:
            raise BlockError(f"{path}: net {key} is not in the name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise BlockError(f"{path}: '{line.strip()}' has no number for its capacitance") from None
        if not math.isfinite(farads) or farads < 0:
            raise BlockError(f"{path}: '{line.strip()}' has no finite capacitance")
        capacitance[names.get(key, key).replace("\\", "")] = farads
    if not capacitance:
        raise BlockError(f"{path} holds no D_NET")
    return capacitance


# OPENSTA

@dataclass
class Timing:
    corner: str
    delay: float  # s
    path: list  # [(pin, edge, time in s)]


def sta_script(corner, routed_path, spef_path, top):
    lines = [f"read_liberty {LIBERTY.as_posix().format(corner=corner)}", f"read_verilog {routed_path}",
             f"link_design {top}"]
    if spef_path:
        lines.append(f"read_spef {spef_path}")
    lines.append(f"set_input_transition {SLEW * 1e9:.4f} [get_ports In*]")
    lines.append("report_checks -unconstrained -path_delay max -from [get_ports In*] -to [get_ports Out*] "
                 "-fields {slew cap} -digits 4")
    return "\n".join(lines) + "\n"


def read_report(text, corner):
    """The longest path of an OpenSTA report_checks run. A warning or an unread report fails."""
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if problems:
        raise BlockError(f"OpenSTA at {corner}: {problems[0]}")
    arrival = re.search(r"^\s*(\S+)\s+data arrival time\s*$", text, re.M)
    if not arrival:
        raise BlockError(f"OpenSTA at {corner} reported no data arrival time")
    path = []
    for found in re.finditer(r"^\s*(?:\S+\s+){1,3}?(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$", text, re.M):
        path.append((found.group(3), found.group(2), float(found.group(1)) * 1e-9))
    if not path:
        raise BlockError(f"OpenSTA at {corner} printed no path")
    return Timing(corner, float(arrival.group(1)) * 1e-9, path)


def sta_log(script_text, name, folder):
    """Run an OpenSTA script written into folder as name.tcl; its log, which is also kept as name.log."""
    if not shutil.which("sta"):
        raise BlockError("OpenSTA (sta) is not on this machine")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(script_text)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, cwd=ROOT, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockError(f"OpenSTA did not finish {script} in {STA_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"OpenSTA exited with {done.returncode} on {script}; see {name}.log")
    return log


def run_sta(corner, routed_path, spef_path, top, folder):
    return read_report(sta_log(sta_script(corner, routed_path, spef_path, top), f"sta_{corner}", folder), corner)


def drivers(routed):
    """{net: the output pin that drives it, or the input port that is it}."""
    found = {port: port for port, direction in routed.ports.items() if direction == "input"}
    for cell, instance, wiring in routed.instances:
        for pin in cell_outputs(cell):
            if pin in wiring:
                found[wiring[pin]] = f"{instance}/{pin}"
    return found


@functools.cache
def cell_outputs(cell):
    return tuple(read_cdl(CELLS / cell / f"{cell}.cdl").outputs)


def aligned_script(corner, routed_path, spef_path, routed, plan):
    """OpenSTA's path along the aligned transition: from the changed In bit through the driver of each block's
    changed In and Out net, with the sense that each takes. Nets given to -through crash this OpenSTA with a
    segmentation fault, so the path is held through the pins that drive them."""
    lines = sta_script(corner, routed_path, spef_path, routed.top).splitlines()[:-1]
    start = f"-{'rise' if plan.aligned.rising else 'fall'}_from [get_ports {{In[{plan.aligned.bit}]}}]"
    driving, through = drivers(routed), []
    for name, ins, outs in plan.probes:
        transition = plan.transition(name)
        sense = "rise" if transition.rising else "fall"
        for net in dict.fromkeys((ins[transition.bit], outs[transition.bit])):
            if net not in driving:
                raise BlockError(f"{name}'s net {net} has no driver in the routed netlist")
            if driving[net] not in routed.ports:
                through.append(f"-{sense}_through [get_pins {{{driving[net]}}}]")
    lines.append(f"report_checks -unconstrained -path_delay max {start} {' '.join(through)} -to [get_ports Out*] "
                 "-fields {slew cap} -digits 4")
    return "\n".join(lines) + "\n"


def block_delays(timing, plan, routed):
    """{block: s} from the arrival at the driver of its changed In net to that of its changed Out net, on a path
    that OpenSTA reported along the aligned transition."""
    nets = {f"{instance}/{pin}": net for _, instance, wiring in routed.instances for pin, net in wiring.items()}
    nets |= {port: port for port in routed.ports}
    arrivals = {}
    for pin, _, moment in timing.path:
        arrivals.setdefault(nets.get(pin), moment)
    found = {}
    for name, ins, outs in plan.probes:
        bit = plan.transition(name).bit
        if ins[bit] not in arrivals or outs[bit] not in arrivals:
            raise BlockError(f"OpenSTA's aligned path at {timing.corner} misses {name}'s changed bit")
        found[name] = arrivals[outs[bit]] - arrivals[ins[bit]]
    return found


def run_aligned_sta(corner, routed_path, spef_path, routed, plan, folder):
    log = sta_log(aligned_script(corner, routed_path, spef_path, routed, plan), f"sta_aligned_{corner}", folder)
    timing = read_report(log, corner)
    return timing.delay, block_delays(timing, plan, routed)


# STIMULUS

def cube_walk(width=WIDTH):
    """Input words from 0, one bit changed at each step, taking every single-bit transition once in each sense: an
    Euler circuit of the width-cube with both senses of each edge, width * 2 ** width transitions."""
    left = {value: [value ^ (1 << bit) for bit in range(width)] for value in range(1 << width)}
    stack, walk = [0], []
    while stack:
        here = stack[-1]
        if left[here]:
            stack.append(left[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


# DECK

def pwl_sources(walk, nets, vdd="vdd"):
    """One PWL source a bit, stepping through the words of walk at t_step with edges of t_ramp."""
    lines = []
    for bit, net in enumerate(nets):
        points = [f"0 {{{walk[0] >> bit & 1} * {vdd}}}"]
        for index in range(1, len(walk)):
            before, after = walk[index - 1] >> bit & 1, walk[index] >> bit & 1
            if before != after:
                points += [f"{{{index} * t_step}} {{{before} * {vdd}}}",
                           f"{{{index} * t_step + t_ramp}} {{{after} * {vdd}}}"]
        lines.append(f"vin{bit} {node(net)} 0 pwl({' '.join(points)})")
    return lines


def instance_line(cell, instance, wiring):
    """The subcircuit call of a routed instance, and the nets it touches."""
    nodes, touched = [], []
    for pin in cell_ports(cell):
        if pin in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[pin])
        elif pin in wiring:
            nodes.append(node(wiring[pin]))
            touched.append(wiring[pin])
        else:
            nodes.append(node(f"nc_{instance}_{pin}"))
    return f"x{node(instance)} {' '.join(nodes)} {cell}", touched


def node(net):
    return re.sub(r"[^a-z0-9_]+", "_", net.lower()).strip("_")


@dataclass
class Plan:
    steps: list  # input word of each step; the first is held from time 0
    ramp: float  # s, 0 to 100 %
    probes: list  # [(block, In nets, Out nets)], in the chain's order
    timing: dict  # corner: Timing
    vdd: dict  # corner: V
    out: list = field(default_factory=lambda: [f"Out[{bit}]" for bit in range(WIDTH)])  # the chain's Out nets
    maps: dict = field(default_factory=dict)  # block: Map from the chain's In to the block's In
    aligned: Transition | None = None  # of the chain's In, where the chain is aligned
    isolated: dict = field(default_factory=dict)  # block: {corner: s}, its aligned transition simulated alone
    aligned_timing: dict = field(default_factory=dict)  # corner: {block: s}, OpenSTA along the aligned path
    aligned_delay: dict = field(default_factory=dict)  # corner: s, OpenSTA's whole aligned path

    def transition(self, block):
        """The aligned transition as the block's In sees it."""
        word_map = self.maps[block]
        before, after = word_map.apply(self.aligned.word), word_map.apply(self.aligned.after)
        return Transition(before, (before ^ after).bit_length() - 1)

    def step(self, corner):
        """Twice OpenSTA's delay, and at least four ramps, which a chain of wires alone would otherwise undercut"""
        least = max(HOLD * self.timing[corner].delay, 4 * self.ramp)
        return math.ceil(least / STEP_GRAIN - 1e-9) * STEP_GRAIN


def stage_ends(chain_module, joined=None):
    """[(module, instance, [In nets], [Out nets])] of every block and map of the chain's top module, in its order,
    each net by the name that it keeps in the chain (see aliases)."""
    joined = joined or {}
    found = []
    for cell, instance, wiring in chain_module.instances:
        ends = []
        for port in ("In", "Out"):
            bus = wiring.get(port)
            if not bus:
                raise BlockError(f"block {instance} has no {port} connection")
            ends.append([joined.get(f"{bus}[{bit}]", f"{bus}[{bit}]") for bit in range(WIDTH)])
        found.append((cell, instance, *ends))
    return found


def block_ends(chain_module, joined=None):
    """[(block instance, [In nets], [Out nets])] of the chain's blocks, in its order."""
    return [(instance, ins, outs) for cell, instance, ins, outs in stage_ends(chain_module, joined)
            if cell.startswith("op12_block_")]


def module_map(module):
    """The word map that a map module computes: wires, op12_inv_1 and op12_buf_2 from In to Out."""
    targets, invert = [None] * WIDTH, 0
    for target, source in module.assigns.items():
        if not (target.startswith("Out[") and source.startswith("In[")):
            raise BlockError(f"{module.name}: 'assign {target} = {source}' is not a wire of the map")
        targets[int(source[3:-1])] = int(target[4:-1])
    for cell, instance, wiring in module.instances:
        source, target = wiring.get("A", ""), wiring.get("Y", wiring.get("X", ""))
        if cell not in (INVERTER, BUFFER) or not source.startswith("In[") or not target.startswith("Out["):
            raise BlockError(f"{module.name}: {instance} ({cell}) is not an inverter or buffer from In to Out")
        targets[int(source[3:-1])] = int(target[4:-1])
        invert |= (cell == INVERTER) << int(target[4:-1])
    if None in targets:
        raise BlockError(f"{module.name} leaves In[{targets.index(None)}] unread")
    return Map(tuple(targets), invert)


def maps_to_blocks(modules, top="op12_chain"):
    """{block instance: the map from the chain's In to that block's In}, and the map from the chain's In to its Out."""
    composed, found = identity(), {}
    for cell, instance, _ in modules[top].instances:
        if cell.startswith("op12_block_"):
            found[instance] = composed
        else:
            composed = composed.then(module_map(modules[cell]))
    return found, composed


def cell_ports(cell):
    return subckt_ports(CELLS / cell / f"{cell}.cdl", cell)


def logic_instances(routed):
    return [(cell, instance, wiring) for cell, instance, wiring in routed.instances
            if describe(cell).kind == "core"]


def deck_text(routed, capacitance, plan, source):
    """The bench's deck: no models and no cells, which signoff or our own header supply."""
    used = {}
    lines = [f"* Chain of proof blocks, extracted cells and routed net capacitance. Written by optal.block.chain "
             f"from {source}.",
             "* Each step of In lasts twice OpenSTA's chain delay at the corner, chosen here by the supply voltage.",
             ".option klu"]
    by_vdd = sorted(plan.vdd.items(), key=lambda item: item[1])
    choice = f"{plan.step(by_vdd[-1][0]):.12g}"
    for (corner, volts), (above_corner, above) in reversed(list(zip(by_vdd, by_vdd[1:]))):
        middle = f"{(volts + above) / 2:.12g}"
        if not volts < float(middle) < above:
            raise BlockError(f"corners {corner} and {above_corner} are too near in supply ({volts} and {above} V) "
                             f"for the deck to tell them apart")
        choice = f"vdd < {middle} ? {plan.step(corner):.12g} : {choice}"
    lines += [f".param t_step = {{{choice}}}", f".param t_ramp = {plan.ramp:.12g}",
              f".param t_stop = {{{len(plan.steps)} * t_step}}", "vpwr vpwr 0 {vdd}"]
    lines += pwl_sources(plan.steps, [f"In[{bit}]" for bit in range(WIDTH)])
    for cell, instance, wiring in logic_instances(routed):
        line, touched = instance_line(cell, instance, wiring)
        lines.append(line)
        for net in touched:
            used.setdefault(node(net), net)
    clash = [name for name, group in itertools.groupby(sorted(
        (node(net), net) for net in {net for _, _, wiring in routed.instances for net in wiring.values()}),
        key=lambda pair: pair[0]) if len(list(group)) > 1]
    if clash:
        raise BlockError(f"two nets share the deck node {clash[0]}")
    for number, (net, farads) in enumerate(sorted(capacitance.items())):
        if node(net) not in used:
            raise BlockError(f"the SPEF net {net} reaches no cell of the routed netlist")
        if farads > 0:
            lines.append(f"cnet{number} {node(net)} 0 {farads:.4e}")
    columns = probe_columns(plan)
    lines += [f".save {' '.join(f'v({column})' for column in columns)}", f".tran {MAX_STEP:g} {{t_stop}}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata chain.dat {' '.join(f'v({column})' for column in columns)}", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_columns(plan):
    columns = []
    for net in [net for _, ins, outs in plan.probes for net in ins + outs] + plan.out:
        if node(net) not in columns:
            columns.append(node(net))
    return columns


def plan_json(plan):
    return {
        "generator": "optal.block.chain",
        "steps": plan.steps,
        "ramp_s": plan.ramp,
        "slew_s": SLEW,
        "width": WIDTH,
        "blocks": [{"name": name, "in": [node(net) for net in ins], "out": [node(net) for net in outs],
                    "map": {"targets": list(plan.maps[name].targets), "invert": plan.maps[name].invert}}
                   | ({"transition": vars(plan.transition(name)), "isolated_s": plan.isolated[name]}
                      if plan.aligned else {})
                   for name, ins, outs in plan.probes],
        "out": [node(net) for net in plan.out],
        "aligned": vars(plan.aligned) if plan.aligned else None,
        "columns": probe_columns(plan),
        "corners": {corner: {"vdd": plan.vdd[corner], "step_s": plan.step(corner),
                             "sta_delay_s": timing.delay, "sta_path": [list(item) for item in timing.path]}
                    | ({"aligned_sta_s": plan.aligned_timing[corner], "aligned_sta_delay_s": plan.aligned_delay[corner]}
                       if plan.aligned else {})
                    for corner, timing in plan.timing.items()},
    }


# OWN RUN

def own_deck(deck, corner, cells):
    """The bench's deck with the kit's models and our extraction of the cells, for a run outside signoff."""
    header = [f"* chain bench at {corner.name}, run by optal.block.chain", kit_models(corner),
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    header += [f'.include "{EXTRACTED / f"{cell}.spice"}"' for cell in sorted(cells)]
    body = deck.split("\n", 1)[1]
    return "\n".join(header) + "\n" + body


def simulate_own(deck_path, corner_name, cells, folder, timeout=3600):
    corner = corners()[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        if not (EXTRACTED / f"{cell}.spice").exists():
            raise BlockError(f"no extracted netlist of {cell}; make extract writes it")
    (folder / "chain.sp").write_text(own_deck(Path(deck_path).read_text(), corner, cells))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "chain.dat").unlink(missing_ok=True)
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BlockError(f"ngspice did not finish the chain at {corner_name} in {timeout} s") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if failing(line)]
    if done.returncode != 0 or bad:
        raise BlockError(f"ngspice failed on the chain at {corner_name}: {(bad or ['exit code'])[0].strip()}")
    return time.monotonic() - started


# MAIN

def is_aligned(chain=CHAIN):
    """Whether the generator aligned the chain, as the first line of its Verilog says."""
    first = Path(chain).read_text().splitlines()[0]
    if not re.search(r"(aligned for .*|not aligned)\.$", first):
        raise BlockError(f"{chain} does not say whether it is aligned")
    return "not aligned" not in first


def align_plan(plan, maps):
    """The aligned transition and each block's isolated delay, from the committed maps, which must be those that
    the chain's map modules carry out."""
    plan.aligned = maps.choices[0]
    if len(maps.blocks) != len(plan.probes):
        raise BlockError(f"the maps name {len(maps.blocks)} blocks and the chain has {len(plan.probes)}")
    for (name, _, _), choice in zip(plan.probes, maps.blocks):
        if plan.transition(name) != choice.transition:
            raise BlockError(f"the chain's maps bring {name} {plan.transition(name).describe()}, and the maps file "
                             f"chose {choice.transition.describe()}")
        rank = next(rank for rank in choice.ranks if rank.transition == choice.transition)
        plan.isolated[name] = {corner: rank.delays[corner] for corner in maps.corners}
    return plan


def build(chain=CHAIN, routed_path=ROUTED, spef_path=SPEF, out=OUT, corner_names=None, steps=None, maps_path=MAPS):
    """Write the deck and its plan; returns (deck path, plan, routed netlist)."""
    modules = read_netlist(chain)
    if "op12_chain" not in modules:
        raise BlockError(f"{chain} has no module op12_chain")
    routed = read_routed(routed_path) if routed_path else flatten(modules)
    capacitance = read_spef(spef_path) if spef_path else {}
    stages = {module.name for module in blocks_of(modules) + maps_of(modules)}
    for cell, instance, _ in modules["op12_chain"].instances:
        if cell not in stages:
            raise BlockError(f"the chain's instance {instance} is a {cell}, which is no block or map")

    # No path is declared false. A block's In can change in two or three bits at once behind a block whose stage 2
    # pulses, and a stage-1 cell can glitch within one input's edge, so a proof over one bit's change does not hold.
    every = corners()
    corner_names = corner_names or list(every)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    timed = Path(routed_path or chain).resolve()
    timing = {name: run_sta(name, timed, Path(spef_path).resolve() if spef_path else None, routed.top, out)
              for name in corner_names}
    joined = aliases(modules)
    stages = stage_ends(modules["op12_chain"], joined)
    to_blocks, through = maps_to_blocks(modules)
    if through != identity():
        raise BlockError(f"the chain's maps compose to {through.describe()}, so its Out is not its In")
    plan = Plan(steps or cube_walk(), SLEW / 0.6, block_ends(modules["op12_chain"], joined), timing,
                {name: every[name].vdd for name in corner_names}, stages[-1][3], to_blocks)
    if is_aligned(chain):
        align_plan(plan, read_maps(maps_path))
        for name in corner_names:
            plan.aligned_delay[name], plan.aligned_timing[name] = run_aligned_sta(
                name, timed, Path(spef_path).resolve() if spef_path else None, routed, plan, out)
    deck = out / "chain.sp"
    deck.write_text(deck_text(routed, capacitance, plan, f"{routed_path or chain} and {spef_path or 'no SPEF'}"))
    (out / "chain.json").write_text(json.dumps(plan_json(plan), indent=1) + "\n")
    return deck, plan, routed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal.block.chain")
    parser.add_argument("--sim", nargs="*", metavar="CORNER", help="also run the deck with our own header")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        deck, plan, routed = build()
        print(f"{deck}: {len(logic_instances(routed))} cells, {len(plan.steps) - 1} transitions of In after "
              f"holding {plan.steps[0]:0{WIDTH}b}")
        for corner, timing in plan.timing.items():
            start, end = timing.path[0], timing.path[-1]
            print(f"chain: OpenSTA at {corner}: {timing.delay * 1e9:.3f} ns from {start[0]} {start[1]} to "
                  f"{end[0]} {end[1]}, through {len(timing.path)} pins; step {plan.step(corner) * 1e9:.2f} ns")
            if plan.aligned:
                print(f"chain: OpenSTA at {corner} along the aligned transition "
                      f"{plan.aligned.describe()} of In: {plan.aligned_delay[corner] * 1e9:.3f} ns")
        for corner in args.sim or []:
            seconds = simulate_own(deck, corner, {cell for cell, _, _ in logic_instances(routed)},
                                   deck.parent / f"sim_{corner}")
            print(f"chain: own ngspice run at {corner} took {seconds:.0f} s")
    except (BlockError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    print(f"chain: written in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
