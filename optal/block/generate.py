import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT
from ..views.lef import macro_size
from .library import LEF, WIDTH, BlockError, read_library
from .maps import MAPS, check_blocks, identity, module_digest, read_maps

TIE = "op12_conb_1"
INVERTER = "op12_inv_1"  # the maps between blocks
BUFFER = "op12_buf_2"
CHAIN = ROOT / "build" / "block" / "chain.v"
YOSYS_STEPS = "synth -top stage2 -flatten; abc -g NAND,NOR,XOR; opt_clean -purge"

# Yosys's generic gates and the library cell that computes each: (cell, {cell pin: gate pin}, {tied pin: level},
# output). The mapping is checked against the Liberty functions before it is used.
GATES = {
    "$_NOT_": ("op12_inv_1", {"A": "A"}, {}, "Y"),
    "$_NAND_": ("op12_a21oi_1", {"A1": "A", "A2": "B"}, {"B1": 0}, "Y"),
    "$_NOR_": ("op12_a21oi_1", {"A1": "A", "B1": "B"}, {"A2": 1}, "Y"),
    "$_XOR_": ("op12_ha_1", {"A": "A", "B": "B"}, {}, "SUM"),
}
GENERIC = {
    "$_NOT_": lambda levels: 1 - levels["A"],
    "$_NAND_": lambda levels: 1 - (levels["A"] & levels["B"]),
    "$_NOR_": lambda levels: 1 - (levels["A"] | levels["B"]),
    "$_XOR_": lambda levels: levels["A"] ^ levels["B"],
}


@dataclass(frozen=True)
class Unit:
    """One stage-1 cell on the input word, or a pass-through bit of it."""

    name: str
    cell: object | None  # LibraryCell, None for a pass-through bit
    inputs: dict  # cell pin: bit of In
    outputs: tuple  # cell pins, in the order they enter W

    def word(self, bits):
        if self.cell is None:
            return (bits[self.inputs["A"]],)
        levels = self.cell.outputs_at({pin: bits[index] for pin, index in self.inputs.items()})
        return tuple(levels[pin] for pin in self.outputs)


@dataclass
class Block:
    name: str
    units: list
    stage2: list = field(default_factory=list)  # (cell, instance, {pin: net}), mapped
    assigns: list = field(default_factory=list)  # (Out bit, net) driven with no gate
    table: dict = field(default_factory=dict)  # W code: Out value, where specified
    check: tuple = tuple(range(WIDTH))  # Out bits that may differ from the wires and the nearest input

    @property
    def bits(self):
        return sum(len(unit.outputs) for unit in self.units)

    def word(self, value):
        bits = [value >> index & 1 for index in range(WIDTH)]
        return tuple(bit for unit in self.units for bit in unit.word(bits))

    def spans(self):
        """{unit name: (first bit of W, count)}"""
        found, start = {}, 0
        for unit in self.units:
            found[unit.name] = (start, len(unit.outputs))
            start += len(unit.outputs)
        return found


def passing(index):
    return Unit(f"pass{index}", None, {"A": index}, ("A",))


def under_test(cell):
    return Unit(f"s1_{cell.name}", cell, {pin: index % WIDTH for index, pin in enumerate(cell.inputs)}, cell.outputs)


def code(word):
    return sum(bit << index for index, bit in enumerate(word))


def check_injective(name, units):
    block = Block(name, list(units))
    seen = {}
    for value in range(1 << WIDTH):
        word = block.word(value)
        if word in seen:
            raise BlockError(f"{name}: stage 1 ({', '.join(unit.name for unit in units)}) gives the same word for "
                             f"inputs {seen[word]:0{WIDTH}b} and {value:0{WIDTH}b}")
        seen[word] = value
    return block


def group(name, cell, *drives):
    """The cell under test, and the other drives of its function beside it on the same bits, with the fewest
    pass-through bits that make the word injective, the lowest bits first among sets of one size."""
    units = [under_test(each) for each in (cell, *drives)]
    for count in range(WIDTH + 1):
        for bits in itertools.combinations(range(WIDTH), count):
            try:
                return check_injective(name, units + [passing(index) for index in bits])
            except BlockError:
                if count == WIDTH:
                    raise


# STAGE 2 SPECIFICATION

def wrong_words(block, value):
    """Every word with the outputs of one unit wrong, in any combination, and the others right."""
    word, spans = list(block.word(value)), block.spans()
    for unit in block.units:
        start, count = spans[unit.name]
        for mask in range(1, 1 << count):
            wrong = list(word)
            for offset in range(count):
                wrong[start + offset] ^= mask >> offset & 1
            yield unit, mask, tuple(wrong)


def specify(block):
    """{code of W: Out}. A reachable word gives its input back; a word with one unit wrong gives an Out other than
    every input it could have come from, the one whose word is nearest; every other word is free."""
    table, forbidden = {}, {}
    words = {value: block.word(value) for value in range(1 << WIDTH)}
    for value, word in words.items():
        table[code(word)] = value
    for value in words:
        for _, _, wrong in wrong_words(block, value):
            forbidden.setdefault(code(wrong), set()).add(value)
    for wrong, values in sorted(forbidden.items()):
        if wrong in table:
            continue
        bits = [wrong >> index & 1 for index in range(block.bits)]
        allowed = [value for value in words if value not in values]
        table[wrong] = min(allowed, key=lambda value: (sum(a != b for a, b in zip(words[value], bits)), value))
    return table


def pass_bits(block):
    """{bit of In: its bit of W} of the block's pass-through units."""
    spans = block.spans()
    return {unit.inputs["A"]: spans[unit.name][0] for unit in block.units if unit.cell is None}


def wires(block):
    """{Out bit: W bit} of the pass-through bits outside the block's checking, which stage 2 passes as wires."""
    return {bit: index for bit, index in pass_bits(block).items() if bit not in block.check}


def specify_checked(block, check):
    """The stage-2 table with its checking on the bits of check: at a wrong word every other bit is its
    pass-through wire or, with none, the bit of the nearest input the word could have come from, and only the bits
    of check differ. None where some wrong word leaves no such Out."""
    words = {value: block.word(value) for value in range(1 << WIDTH)}
    table = {code(word): value for value, word in words.items()}
    forbidden = {}
    for value in words:
        for _, _, wrong in wrong_words(block, value):
            forbidden.setdefault(code(wrong), set()).add(value)
    passing_bits = pass_bits(block)
    for wrong, values in sorted(forbidden.items()):
        if wrong in table:
            continue
        bits = [wrong >> index & 1 for index in range(block.bits)]
        found = None
        for origin in sorted(values, key=lambda value: (sum(a != b for a, b in zip(words[value], bits)), value)):
            base = 0
            for bit in range(WIDTH):
                if bit not in check:
                    base |= (bits[passing_bits[bit]] if bit in passing_bits else origin >> bit & 1) << bit
            levels = [origin >> bit & 1 for bit in check]
            masks = sorted(range(1 << len(check)), key=lambda mask: (mask == 0, bin(mask).count("1"), mask))
            options = [base | sum((level ^ (mask >> index & 1)) << bit for index, (bit, level) in
                                  enumerate(zip(check, levels))) for mask in masks]
            found = next((option for option in options if option not in values), None)
            if found is not None:
                break
        if found is None:
            return None
        table[wrong] = found
    return table


def choose_check(block, folder):
    """The Out bit that can carry all of the block's checking and whose stage 2 is smallest, then the lowest bit:
    the block with its check and table set. A block where no one bit can is specified as before, with every bit
    free to check, because checking on two bits with the third a wire put exclusive-or logic on the path that
    the aligned transition must take (op12_a21oi_1 and op12_maj3_1)."""
    candidates = []
    for bit in range(WIDTH):
        table = specify_checked(block, (bit,))
        if table is None:
            continue
        trial = Block(block.name, block.units, check=(bit,), table=table)
        candidates.append((len(map_stage2(trial, synthesise(trial, table, folder)).stage2), (bit,), table))
    if candidates:
        _, block.check, block.table = min(candidates, key=lambda item: (item[0], item[1]))
        return block
    block.check, block.table = tuple(range(WIDTH)), specify(block)
    return block


# TWO-LEVEL COVER

def primes(ones, free, width):
    """Prime implicants of the ones with the free codes, as (care mask, value) pairs, by Quine and McCluskey."""
    full = (1 << width) - 1
    current = {(full, term) for term in ones | free}
    found = set()
    while current:
        merged, used = set(), set()
        for (mask, value), (other_mask, other_value) in itertools.combinations(sorted(current), 2):
            difference = value ^ other_value
            if mask == other_mask and difference and not difference & (difference - 1) and difference & mask:
                merged.add((mask & ~difference, value & ~difference))
                used |= {(mask, value), (other_mask, other_value)}
        found |= current - used
        current = merged
    return found


def cover(ones, free, width):
    """Implicants that cover every one and no zero: essential ones first, then the widest."""
    candidates = sorted(primes(ones, free, width), key=lambda term: (bin(term[0]).count("1"), term))
    covers = {term: {one for one in ones if one & term[0] == term[1]} for term in candidates}
    chosen, left = [], set(ones)
    while left:
        term = max(candidates, key=lambda term: (len(covers[term] & left), -bin(term[0]).count("1")))
        chosen.append(term)
        left -= covers[term]
    return chosen


def expression(terms, width):
    if not terms:
        return "1'b0"
    products = []
    for mask, value in terms:
        literals = [f"{'' if value >> index & 1 else '~'}W[{index}]" for index in range(width) if mask >> index & 1]
        products.append("(" + " & ".join(literals) + ")" if literals else "1'b1")
    return " | ".join(products)


def stage2_verilog(block, table):
    lines = [f"module stage2 (W, Out);", f"  input [{block.bits - 1}:0] W;", f"  output [{WIDTH - 1}:0] Out;"]
    passed = wires(block)
    for bit in range(WIDTH):
        if bit in passed:
            lines.append(f"  assign Out[{bit}] = W[{passed[bit]}];")
            continue
        ones = {word for word, value in table.items() if value >> bit & 1}
        free = set(range(1 << block.bits)) - set(table)
        lines.append(f"  assign Out[{bit}] = {expression(cover(ones, free, block.bits), block.bits)};")
    return "\n".join(lines + ["endmodule", ""])


# MAPPING

def check_gates(library):
    """Refuse a mapping whose cell, with its ties, does not compute its generic gate."""
    for gate, (name, pins, ties, output) in GATES.items():
        if name not in library:
            raise BlockError(f"{gate} maps onto {name}, which the library lacks")
        cell = library[name]
        for levels in itertools.product((0, 1), repeat=len(pins)):
            inputs = dict(zip(sorted(set(pins.values())), levels))
            bound = {pin: inputs[source] for pin, source in pins.items()} | ties
            if cell.outputs_at(bound)[output] != GENERIC[gate](inputs):
                raise BlockError(f"{name} with {ties} does not compute {gate} at {inputs}")


def synthesise(block, table, folder):
    """Stage 2 through Yosys and ABC into generic gates: the JSON netlist of module stage2."""
    folder.mkdir(parents=True, exist_ok=True)
    source, netlist = folder / f"{block.name}_stage2.v", folder / f"{block.name}_stage2.json"
    source.write_text(stage2_verilog(block, table))
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {source.name}; {YOSYS_STEPS}; "
                               f"write_json {netlist.name}"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=300)
    except FileNotFoundError:
        raise BlockError("yosys is not on this machine") from None
    (folder / f"{block.name}_yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.exists():
        raise BlockError(f"yosys failed on {block.name}'s stage 2: {(done.stdout + done.stderr).strip()[-300:]}")
    return json.loads(netlist.read_text())["modules"]["stage2"]


def map_stage2(block, module):
    """Put each generic gate on its library cell, with nets named for the block."""
    ports = module["ports"]
    names = {bit: f"W[{index}]" for index, bit in enumerate(ports["W"]["bits"])}
    outputs = ports["Out"]["bits"]
    for index, bit in enumerate(outputs):
        if isinstance(bit, int) and bit not in names:
            names[bit] = f"Out[{index}]"

    def net(bit):
        if bit in ("0", "1"):
            return {"0": "lo", "1": "hi"}[bit]
        return names.setdefault(bit, f"n{bit}")

    for number, (_, instance) in enumerate(sorted(module["cells"].items())):
        if instance["type"] not in GATES:
            raise BlockError(f"{block.name}: yosys left a {instance['type']}, which maps onto no library cell")
        name, pins, ties, output = GATES[instance["type"]]
        connections = instance["connections"]
        wiring = {pin: net(connections[source][0]) for pin, source in pins.items()}
        wiring |= {pin: "hi" if level else "lo" for pin, level in ties.items()}
        wiring[output] = net(connections["Y"][0])
        block.stage2.append((name, f"s2_{number}", wiring))
    for index, bit in enumerate(outputs):
        if net(bit) != f"Out[{index}]":
            block.assigns.append((f"Out[{index}]", net(bit)))
    return block


# OUT NETS

OUTPUTS = {cell: output for cell, _, _, output in GATES.values()}


def stage2_drivers(block):
    """{net: index of the stage-2 instance whose output drives it}."""
    return {wiring[OUTPUTS[cell]]: index for index, (cell, _, wiring) in enumerate(block.stage2)}


def out_nets(block):
    """The nets that carry the block's Out bits and that stage 2 drives: Out[i] itself, or the net that it is
    assigned from."""
    driven = stage2_drivers(block)
    found = {f"Out[{bit}]" for bit in range(WIDTH)} & set(driven)
    return found | {source for _, source in block.assigns if source in driven}


def out_net_readers(block):
    """[(instance, pin, net)] where a stage-2 gate reads one of the block's own Out nets."""
    nets = out_nets(block)
    return [(instance, pin, wiring[pin]) for cell, instance, wiring in block.stage2
            for pin in sorted(wiring) if pin != OUTPUTS[cell] and wiring[pin] in nets]


def copy_out_readers(block):
    """Give every gate that reads an Out net of its own block a copy of that net's driver instead. The Out net
    carries the routed load to the next block, which would otherwise slow the logic that reads it."""
    copies = {}
    while readers := out_net_readers(block):
        driven = stage2_drivers(block)
        for _, _, net in readers:
            if net in copies:
                continue
            cell, instance, wiring = block.stage2[driven[net]]
            copy = f"n_copy{len(copies)}"
            block.stage2.append((cell, f"s2_{len(block.stage2)}", dict(wiring) | {OUTPUTS[cell]: copy}))
            copies[net] = copy
        block.stage2 = [(cell, instance, {pin: copies.get(net, net) if pin != OUTPUTS[cell] else net
                                          for pin, net in wiring.items()})
                        for cell, instance, wiring in block.stage2]
    return block


# VERILOG

def block_verilog(block):
    lines = [f"module {block.name} (In, Out);", f"  // checking on {', '.join(f'Out[{bit}]' for bit in block.check)}",
             f"  input [{WIDTH - 1}:0] In;", f"  output [{WIDTH - 1}:0] Out;", f"  wire [{block.bits - 1}:0] W;"]
    nets = sorted({net for _, _, wiring in block.stage2 for net in wiring.values()
                   if not net.startswith(("W[", "Out[")) and net not in ("lo", "hi")})
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    tied = {net for _, _, wiring in block.stage2 for net in wiring.values()} | {net for _, net in block.assigns}
    if tied & {"lo", "hi"}:
        lines += ["  wire lo, hi;", f"  {TIE} tie (.HI(hi), .LO(lo));"]
    start = 0
    for unit in block.units:
        if unit.cell is None:
            lines.append(f"  assign W[{start}] = In[{unit.inputs['A']}];")
        else:
            wiring = [f".{pin}(In[{index}])" for pin, index in unit.inputs.items()]
            wiring += [f".{pin}(W[{start + offset}])" for offset, pin in enumerate(unit.outputs)]
            lines.append(f"  {unit.cell.name} {unit.name} ({', '.join(wiring)});")
        start += len(unit.outputs)
    for name, instance, wiring in block.stage2:
        lines.append(f"  {name} {instance} ({', '.join(f'.{pin}({net})' for pin, net in sorted(wiring.items()))});")
    lines += [f"  assign {target} = {net};" for target, net in block.assigns]
    return lines + ["endmodule", ""]


def map_verilog(name, word_map, last=False):
    """A map of the word between blocks: wires, and op12_inv_1 on the inverted bits. After the last block every
    bit goes through a cell (op12_buf_2 where it is not inverted), so no chain port is a wire from another."""
    lines = [f"module {name} (In, Out);", f"  input [{WIDTH - 1}:0] In;", f"  output [{WIDTH - 1}:0] Out;"]
    for source, target, inverted in word_map.wires():
        if inverted:
            lines.append(f"  {INVERTER} inv{target} (.A(In[{source}]), .Y(Out[{target}]));")
        elif last:
            lines.append(f"  {BUFFER} buf{target} (.A(In[{source}]), .X(Out[{target}]));")
        else:
            lines.append(f"  assign Out[{target}] = In[{source}];")
    return lines + ["endmodule", ""]


def chain_verilog(blocks, maps=None):
    """The chain: block, map, block, ... and the map after the last block that restores the word, which in a chain
    without maps is a buffer on every bit."""
    if maps is None:
        between, last = [], identity()
        lines = ["// Chain of proof blocks, written by optal.block.generate, not aligned.", ""]
    else:
        between, last = maps.maps()
        lines = [f"// Chain of proof blocks, written by optal.block.generate, aligned for "
                 f"{' '.join(transition.describe().replace(' to ', '>') for transition in maps.choices)}.", ""]
    for block in blocks:
        lines += block_verilog(block)
    stages = []
    for index, block in enumerate(blocks):
        stages.append((block.name, f"block{index}"))
        if index < len(between):
            lines += map_verilog(f"op12_map_{index + 1}", between[index])
            stages.append((f"op12_map_{index + 1}", f"map{index + 1}"))
    lines += map_verilog("op12_map_out", last, last=True)
    stages.append(("op12_map_out", "map_out"))
    lines += ["module op12_chain (In, Out);", f"  input [{WIDTH - 1}:0] In;", f"  output [{WIDTH - 1}:0] Out;"]
    links = [f"link{index}" for index in range(1, len(stages))]
    if links:
        lines.append(f"  wire [{WIDTH - 1}:0] {', '.join(links)};")
    ends = ["In"] + links + ["Out"]
    for index, (module, instance) in enumerate(stages):
        lines.append(f"  {module} {instance} (.In({ends[index]}), .Out({ends[index + 1]}));")
    return "\n".join(lines + ["endmodule", ""])


def block_modules(text):
    """{block module: (cell under test, digest of its Verilog, Out bits of its checking, Out bits that are wires
    from In)} from a chain's Verilog text."""
    found, current = {}, None
    for line in text.splitlines():
        if found_name := re.match(r"^module\s+(op12_block_\d+)\b", line):
            current = {"name": found_name.group(1), "lines": [line], "cells": [], "check": (), "assigns": {}}
        elif current is not None:
            current["lines"].append(line)
            if instance := re.match(r"^\s*(\w+)\s+s1_\w+\s*\(", line):
                current["cells"].append(instance.group(1))
            if checking := re.match(r"^\s*// checking on (.*)$", line):
                current["check"] = tuple(int(bit) for bit in re.findall(r"Out\[(\d+)\]", checking.group(1)))
            if assign := re.match(r"^\s*assign\s+(\S+)\s*=\s*(\S+);$", line):
                current["assigns"][assign.group(1)] = assign.group(2)
            if line.strip() == "endmodule":
                wired = []
                for bit in range(WIDTH):
                    net = f"Out[{bit}]"
                    while net in current["assigns"]:
                        net = current["assigns"][net]
                    if net == f"In[{bit}]":
                        wired.append(bit)
                found[current["name"]] = (" ".join(current["cells"]), module_digest(current["lines"]),
                                          current["check"], tuple(wired))
                current = None
    return found





def functions(library):
    """{first cell: [every cell of its function]}: drives of one function, the same inputs and the same output
    functions, share a block, named for the first of them by name."""
    found = {}
    for name in sorted(library):
        cell = library[name]
        key = (cell.inputs, tuple(sorted(cell.functions.items())))
        found.setdefault(key, []).append(name)
    return {names[0]: names for names in found.values()}


def generate(library=None, folder=None, order=None):
    """One block for each function of the row cells with logic, its drives side by side in stage 1, in the order
    given (the committed maps', by the first cell of each function) or with the one-input functions first and then
    by name: [Block], mapped."""
    library = library or read_library()
    check_gates(library)
    folder = Path(folder or CHAIN.parent)
    groups = functions(library)
    single = {name for name in groups if len(library[name].inputs) == 1}
    order = list(order or sorted(groups, key=lambda name: (name not in single, name)))
    if sorted(order) != sorted(groups):
        raise BlockError(f"the chain's order ({', '.join(order)}) is not the library's functions "
                         f"({', '.join(sorted(groups))}); make maps chooses it again")
    if [name for name in order if name in single] != order[:len(single)]:
        raise BlockError(f"the chain's order ({', '.join(order)}) puts a cell of two or more inputs ahead of one of "
                         "one input")
    blocks = []
    for index, name in enumerate(order):
        cells = [library[each] for each in groups[name]]
        block = choose_check(group(f"op12_block_{index}", *cells), folder / "yosys")
        blocks.append(copy_out_readers(map_stage2(block, synthesise(block, block.table, folder / "yosys"))))
    return blocks


def aligned(blocks, path=MAPS):
    """The committed maps, refused where they were chosen for other blocks."""
    found = block_modules("\n".join(line for block in blocks for line in block_verilog(block)))
    return check_blocks(read_maps(path), [(block.name, *found[block.name][:2]) for block in blocks])


def cells_of(block):
    """The library cell of every instance of a block, the tie included."""
    found = [unit.cell.name for unit in block.units if unit.cell] + [name for name, _, _ in block.stage2]
    tied = {net for _, _, wiring in block.stage2 for net in wiring.values()} | {net for _, net in block.assigns}
    return found + ([TIE] if tied & {"lo", "hi"} else [])


def map_cells(word_map, last=False):
    return [INVERTER if inverted else BUFFER for _, _, inverted in word_map.wires() if inverted or last]


def cell_area(name):
    width, height = macro_size((LEF / f"{name}.lef").read_text(), name)
    return width * height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal.block.generate")
    parser.add_argument("--out", default=str(CHAIN))
    parser.add_argument("--maps", default=str(MAPS), help="the committed maps, or 'none' for a chain not aligned, "
                        "whose loads make maps ranks with first")
    args = parser.parse_args(argv)
    started = time.monotonic()
    library = read_library()
    try:
        order = None if args.maps == "none" else [block.stage1.split()[0] for block in read_maps(args.maps).blocks]
        blocks = generate(library, Path(args.out).parent, order)
        maps = None if args.maps == "none" else aligned(blocks, args.maps)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(chain_verilog(blocks, maps))
    for block in blocks:
        print(f"{block.name}: stage 1 {', '.join(unit.name for unit in block.units)}; W of {block.bits} bits; "
              f"checking on {', '.join(f'Out[{bit}]' for bit in block.check)}; "
              f"stage 2 of {len(block.stage2)} cells; {len(cells_of(block))} instances, "
              f"{sum(cell_area(cell) for cell in cells_of(block)):.1f} um2")
    counts = {}
    for block in blocks:
        for cell in cells_of(block):
            counts[cell] = counts.get(cell, 0) + 1
    if maps is not None:
        between, last = maps.maps()
        for index, word_map in enumerate(between + [last]):
            name = f"op12_map_{index + 1}" if index < len(between) else "op12_map_out"
            cells = map_cells(word_map, last=index == len(between))
            print(f"{name}: {word_map.describe()}; {len(cells)} instances")
            for cell in cells:
                counts[cell] = counts.get(cell, 0) + 1
    area = sum(count * cell_area(cell) for cell, count in counts.items())
    print(f"{out}: {len(blocks)} blocks, {sum(counts.values())} instances "
          f"({', '.join(f'{count} {cell}' for cell, count in sorted(counts.items()))}), {area:.1f} um2 of cells "
          f"by LEF, written in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
