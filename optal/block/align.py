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
from .chain import (CHAIN, LIBERTY, ROUTED, SPEF, aliases, block_ends, cube_walk, instance_line, logic_instances,
                    node, pwl_sources, read_routed, read_spef, simulate_own)
from .generate import block_modules
from .library import BlockError
from .maps import CORNERS, GENERATOR, MAPS, Choice, Maps, Rank, Transition, choose, write_maps
from .post import crossings, level, read_waveforms
from .proof import read_netlist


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="rank each block's transitions and choose the maps")
    parser.add_argument("--out", default=str(MAPS))
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        source = chain_source()
        ranks, order, modules = rank_blocks(ROOT / "build" / "align", workers=args.workers)
        blocks = []
        for cell, instance in order:
            transition = choose(ranks[instance], CORNERS, instance).transition
            stage1, digest = modules[cell]
            blocks.append(Choice(cell, stage1, digest, transition, ranks[instance]))
        maps = Maps(CORNERS, f"build/block/6_final.spef of the chain {source}", blocks)
        path = write_maps(maps, args.out)
    except (BlockError, OSError) as error:
        print(f"align: {error}", file=sys.stderr)
        return 1
    between_maps, last = maps.maps()
    for index, block in enumerate(maps.blocks):
        rank = next(rank for rank in block.ranks if rank.transition == block.transition)
        after = between_maps[index] if index < len(between_maps) else last
        print(f"{block.name} ({block.stage1}): {block.transition.describe()}, "
              + ", ".join(f"{rank.delays[corner] * 1e9:.3f} ns at {corner}" for corner in CORNERS)
              + f"; then {after.describe()}")
    print(f"{path}: written in {time.monotonic() - started:.0f} s")
    return 0


def chain_source():
    """How the routed chain was aligned, from the first line of its Verilog."""
    first = Path(CHAIN).read_text().splitlines()[0] if Path(CHAIN).exists() else ""
    found = re.search(r"(aligned for .*|not aligned)\.$", first)
    if not found:
        raise BlockError(f"{CHAIN} does not say how it was aligned")
    return found.group(1)


if __name__ == "__main__":
    sys.exit(main())
