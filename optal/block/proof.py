import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import z3

from ..logic import evaluate
from .generate import CHAIN, WIDTH
from .library import BlockError, cell_functions

RESOURCE_LIMIT = 20_000_000  # z3 rlimit for each check, a count of its own steps, so that a verdict does not
# hang on the machine's speed

MODULE = re.compile(r"^module\s+(\w+)\s*\(([^)]*)\);$")
INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\);$")
CONNECTION = re.compile(r"\.(\w+)\(([\w\[\]]+)\)")
ASSIGN = re.compile(r"^assign\s+([\w\[\]]+)\s*=\s*([\w\[\]]+);$")
DECLARATION = re.compile(r"^(input|output|wire)(\s+\[\d+:\d+\])?\s+\w+(\s*,\s*\w+)*;$")


@dataclass
class Module:
    name: str
    instances: list = field(default_factory=list)  # (cell, instance, {pin: net})
    assigns: dict = field(default_factory=dict)  # net: net


def read_netlist(path):
    """The modules of a chain written by optal.block.generate: {name: Module}. A line of another form fails."""
    modules, current = {}, None
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        if current is None:
            found = MODULE.match(line)
            if not found:
                raise BlockError(f"{path}:{number}: expected a module, read '{line}'")
            current = modules[found.group(1)] = Module(found.group(1))
        elif line == "endmodule":
            current = None
        elif DECLARATION.match(line):
            continue
        elif found := ASSIGN.match(line):
            current.assigns[found.group(1)] = found.group(2)
        elif found := INSTANCE.match(line):
            wiring = dict(CONNECTION.findall(found.group(3)))
            if not wiring:
                raise BlockError(f"{path}:{number}: instance {found.group(2)} has no named connection")
            current.instances.append((found.group(1), found.group(2), wiring))
        else:
            raise BlockError(f"{path}:{number}: cannot read '{line}'")
    if current is not None:
        raise BlockError(f"{path}: module {current.name} is not ended")
    return modules


class Circuit:
    """Symbolic values of a block's nets, with z3 bit-vectors of one bit."""

    def __init__(self, module, functions):
        self.module, self.drivers = module, {}
        for cell, instance, wiring in module.instances:
            if cell not in functions:
                raise BlockError(f"{module.name}: {instance} is a {cell}, which has no Liberty function")
            for pin, function in functions[cell].items():
                if pin in wiring:
                    self.drivers[wiring[pin]] = (instance, function, wiring)
        for target, source in module.assigns.items():
            self.drivers[target] = (None, None, source)

    def value(self, net, leaves, seen=()):
        if net in leaves:
            return leaves[net]
        if net not in self.drivers:
            raise BlockError(f"{self.module.name}: net {net} has no driver")
        if net in seen:
            raise BlockError(f"{self.module.name}: net {net} is in a loop")
        instance, function, wiring = self.drivers[net]
        if instance is None:
            return self.value(wiring, leaves, seen + (net,))
        inputs = {pin: self.value(other, leaves, seen + (net,)) for pin, other in wiring.items()
                  if re.search(rf"\b{pin}\b", function)}
        return evaluate(function, inputs)

    def units(self):
        """Stage-1 units: [(name, [bits of W])], each s1_ instance and each bit of W passed from In."""
        found = []
        for cell, instance, wiring in self.module.instances:
            if instance.startswith("s1_"):
                found.append((instance, sorted(net for net in wiring.values() if net.startswith("W["))))
        for target, source in sorted(self.module.assigns.items()):
            if target.startswith("W[") and source.startswith("In["):
                found.append((f"pass {source}", [target]))
        return found


def symbolic(value):
    return z3.BitVecVal(value, 1) if isinstance(value, int) else value


def simulate(module, functions, value):
    """Out of a block for the input value, with no z3: the netlist's own answer, for checks by hand."""
    circuit = Circuit(module, functions)
    leaves = {f"In[{bit}]": value >> bit & 1 for bit in range(WIDTH)}
    return sum(circuit.value(f"Out[{bit}]", leaves) << bit for bit in range(WIDTH))


def bits_of(net):
    return int(net[net.index("[") + 1:-1])


def check(solver):
    solver.set("rlimit", RESOURCE_LIMIT)
    verdict = solver.check()
    if verdict == z3.unknown:
        raise BlockError(f"z3 gave no answer: {solver.reason_unknown()}")
    return verdict


def prove_block(module, functions, solver_factory=z3.Solver):
    """Out = In for every input, and Out other than In for every wrong combination of one unit's outputs. Returns
    the counterexample lines, none where both are proved; an undecided check raises."""
    circuit = Circuit(module, functions)
    for cell, instance, wiring in module.instances:
        if not instance.startswith("s1_") and any(net.startswith("In[") for net in wiring.values()):
            raise BlockError(f"{module.name}: stage-2 instance {instance} reads the input word, past W")
    inputs = {f"In[{bit}]": z3.BitVec(f"in{bit}", 1) for bit in range(WIDTH)}
    units = circuit.units()
    words = sorted({net for _, nets in units for net in nets}, key=bits_of)
    free = {net: z3.BitVec(f"w{bits_of(net)}", 1) for net in words}
    truth = {net: symbolic(circuit.value(net, inputs)) for net in words}
    out = [symbolic(circuit.value(f"Out[{bit}]", free)) for bit in range(WIDTH)]

    def out_at(word):
        return [z3.substitute(expression, *[(free[net], word[net]) for net in words]) for expression in out]

    def text(model, expression):
        return model.eval(expression, model_completion=True).as_long()

    def word_text(model, values):
        return "".join(str(text(model, values[bit])) for bit in reversed(range(WIDTH)))

    faults = []
    solver = solver_factory()
    recovered = out_at(truth)
    solver.add(z3.Or([recovered[bit] != inputs[f"In[{bit}]"] for bit in range(WIDTH)]))
    if check(solver) == z3.sat:
        model = solver.model()
        given = [inputs[f"In[{bit}]"] for bit in range(WIDTH)]
        faults.append(f"counterexample: {module.name} In={word_text(model, given)} gives "
                      f"Out={word_text(model, recovered)}")
    for name, nets in units:
        errors = {net: z3.BitVec(f"e_{bits_of(net)}", 1) for net in nets}
        wrong = {net: truth[net] ^ errors[net] if net in errors else truth[net] for net in words}
        solver = solver_factory()
        solver.add(z3.Or([error == 1 for error in errors.values()]))
        result = out_at(wrong)
        solver.add(z3.And([result[bit] == inputs[f"In[{bit}]"] for bit in range(WIDTH)]))
        if check(solver) == z3.sat:
            model = solver.model()
            given = [inputs[f"In[{bit}]"] for bit in range(WIDTH)]
            flipped = " ".join(net for net in nets if text(model, errors[net]))
            faults.append(f"counterexample: {module.name} In={word_text(model, given)} with {name} wrong on "
                          f"{flipped} gives Out={word_text(model, result)}, its own input")
    return faults


def blocks_of(modules):
    return [module for name, module in modules.items() if name.startswith("op12_block_")]


def maps_of(modules):
    return [module for name, module in modules.items() if name.startswith("op12_map_")]


def chain_outputs(modules, functions, leaves, top="op12_chain"):
    """The chain's Out bits as expressions of its In, through every block and map in the top module's order."""
    if top not in modules:
        raise BlockError(f"the netlist has no module {top}")
    nets = dict(leaves)
    for cell, instance, wiring in modules[top].instances:
        if cell not in modules:
            raise BlockError(f"the chain's instance {instance} is a {cell}, which is no block or map")
        inner = {f"In[{bit}]": nets.get(f"{wiring['In']}[{bit}]") for bit in range(WIDTH)}
        if None in inner.values():
            raise BlockError(f"{instance} reads {wiring['In']}, which no earlier stage of the chain drives")
        circuit = Circuit(modules[cell], functions)
        for bit in range(WIDTH):
            nets[f"{wiring['Out']}[{bit}]"] = symbolic(circuit.value(f"Out[{bit}]", inner))
    missing = [bit for bit in range(WIDTH) if f"Out[{bit}]" not in nets]
    if missing:
        raise BlockError(f"no stage of the chain drives Out[{missing[0]}]")
    return [nets[f"Out[{bit}]"] for bit in range(WIDTH)]


def prove_chain(modules, functions, top="op12_chain"):
    """Out = In for the whole chain, maps included; the counterexample lines, none where it is proved."""
    inputs = [z3.BitVec(f"in{bit}", 1) for bit in range(WIDTH)]
    out = chain_outputs(modules, functions, {f"In[{bit}]": inputs[bit] for bit in range(WIDTH)}, top)
    solver = z3.Solver()
    solver.add(z3.Or([out[bit] != inputs[bit] for bit in range(WIDTH)]))
    if check(solver) == z3.unsat:
        return []
    model = solver.model()

    def word(values):
        return "".join(str(model.eval(values[bit], model_completion=True).as_long())
                       for bit in reversed(range(WIDTH)))

    return [f"counterexample: {top} In={word(inputs)} gives Out={word(out)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="optal.block.proof")
    parser.add_argument("netlist", nargs="?", default=str(CHAIN))
    args = parser.parse_args(argv)
    try:
        modules, functions = read_netlist(args.netlist), cell_functions()
        blocks = blocks_of(modules)
        if not blocks:
            raise BlockError(f"{args.netlist} holds no block")
        failed = False
        for module in blocks:
            started = time.monotonic()
            circuit = Circuit(module, functions)
            stage1 = [name for name, _ in circuit.units()]
            words = sum(len(nets) for _, nets in circuit.units())
            faults = prove_block(module, functions)
            verdict = "unsat, proved" if not faults else "sat, NOT proved"
            print(f"{module.name}: stage 1 {', '.join(stage1)}; W of {words} bits; Out = In and every wrong "
                  f"output of one stage-1 unit changes Out: {verdict} in {time.monotonic() - started:.2f} s")
            for line in faults:
                print(line)
            failed |= bool(faults)
        started = time.monotonic()
        faults = prove_chain(modules, functions)
        print(f"op12_chain: {len(blocks)} blocks and {len(maps_of(modules))} maps; Out = In: "
              f"{'unsat, proved' if not faults else 'sat, NOT proved'} in {time.monotonic() - started:.2f} s")
        for line in faults:
            print(line)
        failed |= bool(faults)
    except (BlockError, OSError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    print("proof: every block and the chain proved" if not failed else "proof: FAILED")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
