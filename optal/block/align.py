import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import ROOT
from ..char.liberty import children, parse
from ..char.simulate import corners
from .chain import (CHAIN, LIBERTY, ROUTED, SLEW, SPEF, aliases, block_ends, cube_walk, instance_line,
                    logic_instances, node, pwl_sources, read_routed, read_spef, simulate_own, sta_log)
from .generate import BUFFER, INVERTER, block_modules, under_test
from .library import WIDTH, BlockError, read_library
from .maps import (CORNERS, GENERATOR, MAPS, Choice, Maps, Rank, Timing, Transition, aligned_bits, arrange, choose,
                   write_maps)
from .post import crossings, level, read_waveforms
from .proof import read_netlist

LOAD = 5e-15  # F on each Out bit of a block timed alone, about the inputs that a bit feeds in the next block


# SIMULATION OF ONE BLOCK

def pin_capacitance(corner):
    """{(cell, pin): F} of the input pins of a corner's Liberty."""
    library = parse(Path(LIBERTY.as_posix().format(corner=corner)).read_text())
    found = {}
    for cell in children(library, "cell"):
        for pin in children(cell, "pin"):
            if "capacitance" in pin["attributes"]:
                found[cell["name"], pin["name"]] = float(pin["attributes"]["capacitance"]) * 1e-12
    return found


def block_deck(routed, capacitance, pins, instance, ins, outs, step, ramp, walk, vdd_name="vdd"):
    """The deck of one block alone: its cells from the routed netlist, ideal ramps on its In nets, the SPEF
    capacitance of every net it drives and, on its Out nets, the input pins outside the block that they feed."""
    inside = [entry for entry in logic_instances(routed) if entry[1].startswith(f"{instance}/")]
    outside = [entry for entry in routed.instances if not entry[1].startswith(f"{instance}/")]
    lines = [f"* {instance} alone at the loads of the routed chain, written by {GENERATOR}", ".option klu",
             f".param t_step = {step:.12g}", f".param t_ramp = {ramp:.12g}",
             f".param t_stop = {{{len(walk)} * t_step}}", f"vpwr vpwr 0 {{{vdd_name}}}"]
    lines += pwl_sources(walk, ins, vdd_name)
    driven = set()
    for cell, name, wiring in inside:
        line, touched = instance_line(cell, name, wiring)
        lines.append(line)
        driven.update(touched)
    if not inside:
        raise BlockError(f"{instance} has no logic cell in the routed netlist")
    loads = {}
    for net in driven - set(ins):
        loads[net] = capacitance.get(net, 0.0)
    for cell, name, wiring in outside:
        for pin, net in wiring.items():
            if net in outs and net not in ins and (cell, pin) in pins:
                loads[net] = loads.get(net, 0.0) + pins[cell, pin]
    for number_, (net, farads) in enumerate(sorted(loads.items())):
        if farads > 0:
            lines.append(f"cload{number_} {node(net)} 0 {farads:.4e}")
    columns = list(dict.fromkeys(node(net) for net in ins + outs))
    lines += [f".save {' '.join(f'v({column})' for column in columns)}", f".tran 5p {{t_stop}} 0 20p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata chain.dat {' '.join(f'v({column})' for column in columns)}", ".endc", ".end", ""]
    return "\n".join(lines), columns


def measure(time_points, waves, ins, outs, walk, step, vdd):
    """[Rank] of one block's run at one corner: each step's changed bit, its delay and whether another Out bit
    crossed 50 %. An Out bit off its rail at the end of a step fails, since the next step would start unsettled."""
    found = []
    for index in range(1, len(walk)):
        start, end = index * step, (index + 1) * step
        changed = walk[index] ^ walk[index - 1]
        if changed & (changed - 1) or not changed:
            raise BlockError(f"step {index} of the walk changes {bin(changed).count('1')} bits")
        bit = changed.bit_length() - 1
        for column in outs:
            if level(waves[node(column)], time_points, end, vdd) is None:
                raise BlockError(f"{column} has not settled at the end of step {index}; the step is too short")
        begins = crossings(waves[node(ins[bit])], time_points, start, end, vdd / 2)
        ends = crossings(waves[node(outs[bit])], time_points, start, end, vdd / 2)
        if not begins or not ends:
            raise BlockError(f"step {index}: In[{bit}] or Out[{bit}] does not cross 50 %")
        others = [other for other in range(len(outs)) if other != bit and outs[other] != outs[bit]
                  and crossings(waves[node(outs[other])], time_points, start, end, vdd / 2)]
        found.append((Transition(walk[index - 1], bit), max(ends) - min(begins), bool(others)))
    return found


def run_block(job):
    """One block at one corner in its own folder: [(Transition, delay, pulsed)]."""
    deck, columns, cells, corner, folder, ins, outs, walk, step, vdd = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "block.sp").write_text(deck)
    simulate_own(folder / "block.sp", corner, cells, folder)
    time_points, waves = read_waveforms(folder / "chain.dat", columns)
    return measure(time_points, waves, ins, outs, walk, step, vdd)


def rank_blocks(out, corner_names=CORNERS, workers=None):
    """Simulate every block of the routed chain alone at each corner: {block instance: [Rank]}, and the blocks'
    (module, cell under test, digest) in the chain's order."""
    plan_path = ROOT / "build" / "chain" / "chain.json"
    if not plan_path.exists():
        raise BlockError(f"no chain plan at {plan_path}; make chain writes it")
    plan = json.loads(plan_path.read_text())
    modules = read_netlist(CHAIN)
    routed, capacitance = read_routed(ROUTED), read_spef(SPEF)
    ends = {name: (ins, outs) for name, ins, outs in block_ends(modules["op12_chain"], aliases(modules))}
    order = [(cell, instance) for cell, instance, _ in modules["op12_chain"].instances
             if cell.startswith("op12_block_")]
    every, walk, jobs = corners(), cube_walk(), []
    for corner in corner_names:
        if corner not in plan["corners"]:
            raise BlockError(f"the chain plan has no corner {corner}")
        pins = pin_capacitance(corner)
        step = max(plan["corners"][corner]["sta_delay_s"] / 2, 4 * plan["ramp_s"])
        for cell, instance in order:
            ins, outs = ends[instance]
            deck, columns = block_deck(routed, capacitance, pins, instance, ins, outs, step, plan["ramp_s"], walk)
            cells = {name for name, inner, _ in logic_instances(routed) if inner.startswith(f"{instance}/")}
            jobs.append((instance, (deck, columns, cells, corner, str(Path(out) / f"{instance}_{corner}"), ins, outs,
                                    walk, step, every[corner].vdd)))
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        results = list(pool.map(run_block, [job for _, job in jobs]))
    ranks = {}
    for (instance, job), result in zip(jobs, results):
        corner = job[3]
        for transition, delay, pulsed in result:
            entry = ranks.setdefault(instance, {}).setdefault(transition, ({}, []))
            entry[0][corner] = delay
            if pulsed:
                entry[1].append(corner)
    found = {instance: [Rank(transition, delays, tuple(pulsed)) for transition, (delays, pulsed) in
                        sorted(entries.items(), key=lambda item: (item[0].word, item[0].bit))]
             for instance, entries in ranks.items()}
    return found, order, block_modules(Path(CHAIN).read_text())


def path_timing(corner, chain=CHAIN, folder=None):
    """OpenSTA's paths from each In bit to each Out bit of every block of the chain alone, with the chain's input
    slew and a load of LOAD on every Out bit, and the delays of op12_inv_1 and op12_buf_2 at that load."""
    modules = {name: module for name, module in read_netlist(chain).items() if name.startswith("op12_block_")}
    cells = {name: " ".join(cell for cell, instance, _ in module.instances if instance.startswith("s1_"))
             for name, module in modules.items()}
    folder = Path(folder or ROOT / "build" / "align")
    folder.mkdir(parents=True, exist_ok=True)
    lone = folder / "map_cells.v"
    lone.write_text("module map_cells (A, Y, X);\n  input A;\n  output Y, X;\n"
                    f"  {INVERTER} inv (.A(A), .Y(Y));\n  {BUFFER} buf (.A(A), .X(X));\nendmodule\n")
    lines = [f"read_liberty {LIBERTY.as_posix().format(corner=corner)}"]
    for design, path, pairs in [(name, chain, [(f"In[{i}]", f"Out[{j}]") for i in range(WIDTH) for j in range(WIDTH)])
                                for name in modules] + [("map_cells", lone, [("A", "Y"), ("A", "X")])]:
        lines += [f"read_verilog {Path(path).resolve()}", f"link_design {design}",
                  f"set_input_transition {SLEW * 1e9:.4f} [all_inputs]", f"set_load {LOAD * 1e12:.4f} [all_outputs]"]
        for start, end in pairs:
            lines += [f'puts "PAIR {design} {start} {end}"', f"report_checks -unconstrained -path_delay max "
                      f"-from [get_ports {{{start}}}] -to [get_ports {{{end}}}] -digits 4"]
    log = sta_log("\n".join(lines) + "\n", f"paths_{corner}", folder)
    found = {}
    for chunk in log.split("PAIR ")[1:]:
        head, _, body = chunk.partition("\n")
        design, start, end = head.split()
        if "No paths found." in body:
            found[design, start, end] = None
            continue
        arrival = re.search(r"^\s*(\S+)\s+data arrival time\s*$", body, re.M)
        if not arrival:
            raise BlockError(f"OpenSTA gave no path or arrival from {start} to {end} of {design} at {corner}")
        found[design, start, end] = float(arrival.group(1)) * 1e-9
    expected = len(modules) * WIDTH * WIDTH + 2
    if len(found) != expected:
        raise BlockError(f"OpenSTA timed {len(found)} of the {expected} paths at {corner}; see paths_{corner}.log")
    paths = {cells[name]: tuple(tuple(found[name, f"In[{i}]", f"Out[{j}]"] for j in range(WIDTH))
                                for i in range(WIDTH)) for name in modules}
    return Timing(paths, found["map_cells", "A", "Y"], found["map_cells", "A", "X"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="rank each block's transitions and choose the maps")
    parser.add_argument("--out", default=str(MAPS))
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        source, library = chain_source(), read_library()
        ranks, order, modules = rank_blocks(ROOT / "build" / "align", workers=args.workers)
        transitions, found = {}, {}
        for cell, instance in order:
            stage1, digest, checking, wired = modules[cell]
            first = library[stage1.split()[0]]  # drives of one function switch alike
            transitions[stage1] = choose(ranks[instance], CORNERS, instance,
                                         alignable(first, aligned_bits(checking, wired))).transition
            found[stage1] = (digest, ranks[instance])
        timings = {corner: path_timing(corner) for corner in CORNERS}
        one_input = {name for name in found if len(library[name.split()[0]].inputs) == 1}
        cells = sorted(found, key=lambda name: (name not in one_input, name))
        arranged, between_maps, figures = arrange(cells, one_input, timings, transitions)
        blocks = [Choice(f"op12_block_{index}", cell, found[cell][0], transitions[cell], found[cell][1],
                         between_maps[index] if index < len(between_maps) else None)
                  for index, cell in enumerate(arranged)]
        maps = Maps(CORNERS, f"build/block/6_final.spef of the chain {source}", blocks)
        path = write_maps(maps, args.out)
    except (BlockError, OSError) as error:
        print(f"align: {error}", file=sys.stderr)
        return 1
    for block in maps.blocks:
        rank = next(rank for rank in block.ranks if rank.transition == block.transition)
        print(f"{block.name} ({block.stage1}): {block.transition.describe()}, "
              + ", ".join(f"{rank.delays[corner] * 1e9:.3f} ns at {corner}" for corner in CORNERS)
              + (f"; then {block.after.describe()}" if block.after else ""))
    for corner, (longest, aligned) in figures.items():
        print(f"align: OpenSTA's blocks alone at {corner}: longest path {longest * 1e9:.3f} ns, aligned path "
              f"{aligned * 1e9:.3f} ns")
    print(f"{path}: written in {time.monotonic() - started:.0f} s")
    return 0


def alignable(cell, bits):
    """The single-bit transitions of a block's In that change a bit of bits and switch an output of the cell under
    test, on the pins that the generator gives it."""
    found = set()
    for word in range(1 << WIDTH):
        for bit in bits:
            levels = [under_test(cell).word([value >> index & 1 for index in range(WIDTH)])
                      for value in (word, word ^ 1 << bit)]
            if levels[0] != levels[1]:
                found.add(Transition(word, bit))
    return found


def chain_source():
    """How the routed chain was aligned, from the first line of its Verilog."""
    first = Path(CHAIN).read_text().splitlines()[0] if Path(CHAIN).exists() else ""
    found = re.search(r"(aligned for .*|not aligned)\.$", first)
    if not found:
        raise BlockError(f"{CHAIN} does not say how it was aligned")
    return found.group(1)


if __name__ == "__main__":
    sys.exit(main())
