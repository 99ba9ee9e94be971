import itertools
import json
import re
import shutil
import subprocess
from dataclasses import dataclass

import pytest

from optal.block import chain, generate, post, proof
from optal.block.generate import WIDTH
from optal.block.library import cell_functions, read_library

CORNERS = ["ss_125C_1v60", "ff_n40C_1v95"]
RISING, FALLING = 1, 2
SIMULATION_TIMEOUT = 600  # s


@dataclass(frozen=True)
class Case:
    """One cell under test in a chain of one block, and the input bit stepped up and down with the others held."""

    cell: str
    before: int
    after: int
    units: tuple  # stage-1 unit names
    inputs: dict  # pins of the cell under test: bit of In
    words: tuple  # W(before), W(after)
    between: tuple  # every word W passes through, sorted
    wrong_against_both: dict  # word between with one unit wrong against each end: Out, from the netlist
    pulsing: frozenset  # Out bits that hold across the step and leave their level on a word between

    @property
    def steps(self):
        return [self.before, self.after, self.before]

    @property
    def changed(self):
        return f"In[{(self.before ^ self.after).bit_length() - 1}]"


CASES = [
    # c rises at a = 0, b = 1, and the sum and carry swap
    Case("op12_fa_1", 0b010, 0b110, ("s1_op12_fa_1", "pass0", "pass1"), {"A": 0, "B": 1, "CIN": 2},
         ((0, 1, 0, 1), (1, 0, 0, 1)), ((0, 0, 0, 1), (1, 1, 0, 1)),
         {(0, 0, 0, 1): 0b011, (1, 1, 0, 1): 0b011}, frozenset({0})),
    # REQ rises at KILL_IN = 0 with In[2] = 0. W = (GRANT, KILL_OUT, REQ passed, In[2] passed), and the REQ pass bit
    # switches before both outputs of the cell, giving (0, 0, 1, 0).
    Case("op12_pri_1", 0b000, 0b001, ("s1_op12_pri_1", "pass0", "pass2"), {"REQ": 0, "KILL_IN": 1},
         ((0, 0, 0, 0), (1, 1, 1, 0)),
         ((0, 0, 1, 0), (0, 1, 0, 0), (0, 1, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0), (1, 1, 0, 0)),
         {(0, 0, 1, 0): 0b010, (1, 1, 0, 0): 0b011}, frozenset({1})),
]


# BENCH

@pytest.fixture(scope="module", params=CASES, ids=[case.cell for case in CASES])
def bench(request, tmp_path_factory):
    case = request.param
    folder = tmp_path_factory.mktemp(f"pulse_{case.cell}")
    library = read_library()
    generate.check_gates(library)
    block = generate.group("op12_block_0", library[case.cell])
    block.table = generate.specify(block)
    generate.map_stage2(block, generate.synthesise(block, block.table, folder / "yosys"))
    path = folder / "chain.v"
    path.write_text(generate.chain_verilog([block]))
    deck, _, _ = chain.build(chain=path, routed_path=None, spef_path=None, out=folder / "bench",
                             corner_names=CORNERS, steps=case.steps)
    plan = json.loads((folder / "bench" / "chain.json").read_text())
    module = proof.read_netlist(path)[block.name]
    return {"case": case, "folder": folder, "block": block, "module": module, "deck": deck,
            "plan": plan, "instance": "block0"}


def words_between(block, before, after):
    """Every mix of the two words' bits other than the two words: the words W passes through on the way."""
    old, new = block.word(before), block.word(after)
    changed = [index for index in range(len(old)) if old[index] != new[index]]
    found = []
    for count in range(1, len(changed)):
        for switched in itertools.combinations(changed, count):
            found.append(tuple(new[index] if index in switched else old[index] for index in range(len(old))))
    return found


def leaves(word):
    return {f"W[{index}]": bit for index, bit in enumerate(word)}


def out_value(circuit, word):
    return sum(circuit.value(f"Out[{bit}]", leaves(word)) << bit for bit in range(WIDTH))


def predicted_bits(bench):
    """Out bits that hold their level across the step but leave it on some word in between."""
    case, block = bench["case"], bench["block"]
    circuit = proof.Circuit(bench["module"], cell_functions())
    steady = [bit for bit in range(WIDTH) if (case.before ^ case.after) >> bit & 1 == 0]
    return {bit for word in words_between(block, case.before, case.after) for bit in steady
            if out_value(circuit, word) >> bit & 1 != case.before >> bit & 1}


def stage2_nets(module, functions):
    """{net: (instance, output pin)} of every stage-2 cell's outputs that drive a net, ties aside."""
    found = {}
    for cell, instance, wiring in module.instances:
        if instance.startswith("s1_") or cell not in functions:
            continue
        for pin in functions[cell]:
            if pin in wiring and functions[cell][pin] not in ("0", "1"):
                found[wiring[pin]] = (instance, pin)
    return found


def pulse_nets(bench, bit):
    """{net: (instance, pin)} of the stage-2 nets in Out[bit]'s fan-in that change level on the way from W(before)
    to W(after) through a word in between that pulses Out[bit]."""
    case, module, functions = bench["case"], bench["module"], cell_functions()
    circuit = proof.Circuit(module, functions)
    reads = {cell: {pin: sorted(set(re.findall(r"[A-Za-z_]\w*", function))) for pin, function in pins.items()}
             for cell, pins in functions.items()}
    sources = {}
    for cell, _, wiring in module.instances:
        for output, inputs in reads[cell].items():
            if output in wiring:
                sources[wiring[output]] = [wiring[pin] for pin in inputs if pin in wiring]
    cone, waiting = set(), [f"Out[{bit}]"]
    while waiting:
        net = waiting.pop()
        if net not in cone:
            cone.add(net)
            waiting += sources.get(net, [])
    stage2 = stage2_nets(module, functions)
    old, new = bench["block"].word(case.before), bench["block"].word(case.after)
    found = {}
    for word in words_between(bench["block"], case.before, case.after):
        if out_value(circuit, word) >> bit & 1 == case.before >> bit & 1:
            continue
        for net in sorted(cone & set(stage2)):
            if len({circuit.value(net, leaves(each)) for each in (old, word, new)}) > 1:
                found[net] = stage2[net]
    return found


# NGSPICE RUN

@pytest.fixture(scope="module", params=CORNERS)
def run(request, bench):
    corner = request.param
    folder = bench["folder"] / f"sim_{corner}"
    cells = set(generate.cells_of(bench["block"])) | {generate.BUFFER, generate.INVERTER}  # the last map
    seconds = chain.simulate_own(bench["deck"], corner, cells, folder,
                                 timeout=SIMULATION_TIMEOUT)
    time, waves = post.read_waveforms(folder / "chain.dat", bench["plan"]["columns"])
    settings = bench["plan"]["corners"][corner]
    print(f"\n{bench['case'].cell} at {corner}: ngspice ran {seconds:.1f} s, step {settings['step_s'] * 1e9:.2f} ns")
    return {"corner": corner, "seconds": seconds, "time": time, "waves": waves, "vdd": settings["vdd"],
            "step": settings["step_s"]}


def pulses(bench, run, index):
    """{Out bit: [crossings of vdd/2]} of the Out bits that hold their level across the step."""
    time, waves, vdd, step = run["time"], run["waves"], run["vdd"], run["step"]
    start, end = index * step, (index + 1) * step
    found = {}
    for bit, column in enumerate(bench["plan"]["blocks"][0]["out"]):
        first, last = post.level(waves[column], time, start, vdd), post.level(waves[column], time, end, vdd)
        assert first is not None and last is not None, f"Out[{bit}] is off the rails at a step edge"
        if first == last:
            found[bit] = post.crossings(waves[column], time, start, end, vdd / 2)
    return found


def label(bench, run):
    return f"{bench['case'].cell} at {run['corner']}"


# LOGIC

def test_the_words_between_are_wrong_against_both_inputs(bench):
    case, block, plan = bench["case"], bench["block"], bench["plan"]
    assert plan["steps"] == case.steps
    assert tuple(unit.name for unit in block.units) == case.units
    assert block.units[0].inputs == case.inputs
    assert (block.word(case.before), block.word(case.after)) == case.words
    between = words_between(block, case.before, case.after)
    assert tuple(sorted(between)) == case.between

    # one unit wrong against each end, so stage 2 is bound to give neither input
    against = [{wrong for _, _, wrong in generate.wrong_words(block, value)} for value in (case.before, case.after)]
    assert {word for word in between if word in against[0] & against[1]} == set(case.wrong_against_both)
    circuit = proof.Circuit(bench["module"], cell_functions())
    for word, out in case.wrong_against_both.items():
        assert block.table[generate.code(word)] == out, word
        assert out_value(circuit, word) == out, word
        assert out not in (case.before, case.after), word
    assert predicted_bits(bench) == case.pulsing


# PULSE IN NGSPICE

def test_out_pulses_while_the_bit_rises(bench, run):
    found = pulses(bench, run, RISING)
    pulsed = {bit: times for bit, times in found.items() if len(times) == 2}
    for bit, times in sorted(pulsed.items()):
        print(f"{label(bench, run)}: {bench['case'].changed} rising, Out[{bit}] pulses "
              f"{(times[1] - times[0]) * 1e9:.3f} ns")
    assert pulsed, f"no steady Out bit crosses vdd/2 twice at {run['corner']}: {found}"
    assert set(pulsed) & predicted_bits(bench)


def test_a_pulse_while_the_bit_falls_is_whole(bench, run):
    found = pulses(bench, run, FALLING)
    for bit, times in sorted(found.items()):
        if len(times) == 2:
            print(f"{label(bench, run)}: {bench['case'].changed} falling, Out[{bit}] pulses "
                  f"{(times[1] - times[0]) * 1e9:.3f} ns")
        assert len(times) % 2 == 0, f"Out[{bit}] ends the step away from its level"


# PATH KEPT

def pulsing_bit(bench, run):
    pulsed = [bit for bit, times in pulses(bench, run, RISING).items() if len(times) == 2]
    assert pulsed, f"no pulse at {run['corner']}"
    return min(pulsed)


def test_opensta_times_a_path_from_the_bit_to_the_pulsing_bit(bench, run):
    assert shutil.which("sta"), "OpenSTA (sta) is not on this machine"
    corner, bit, changed = run["corner"], pulsing_bit(bench, run), bench["case"].changed
    script = (bench["folder"] / "bench" / f"sta_{corner}.tcl").read_text()
    reports = {"ports": f"-from [get_ports {{{changed}}}] -to [get_ports {{Out[{bit}]}}]"}
    # A hierarchical net given to -through crashes OpenSTA 3.1.0, so the path is asked through each net's driver pin.
    for net, (instance, pin) in sorted(pulse_nets(bench, bit).items()):
        if not net.startswith("Out["):
            reports[net] = (f"-from [get_ports {{{changed}}}] -through [get_pins {{{bench['instance']}/{instance}/"
                            f"{pin}}}] -to [get_ports {{Out[{bit}]}}]")
    lines = [script]
    for name, selection in reports.items():
        lines += [f"puts {{REPORT {name}}}", f"report_checks -unconstrained -path_delay max {selection} -digits 4"]
    path = bench["folder"] / "bench" / f"pulse_{corner}.tcl"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                          timeout=chain.STA_TIMEOUT)
    assert done.returncode == 0, done.stderr
    sections = re.split(r"^REPORT (\S+)\s*$", done.stdout, flags=re.M)
    found = dict(zip(sections[1::2], sections[2::2]))
    assert set(found) == set(reports)
    for name, text in found.items():
        timing = chain.read_report(text, corner)
        assert timing.path[0][0] == changed and timing.path[-1][0] == f"Out[{bit}]", name
        assert timing.delay > 0, name
    print(f"{label(bench, run)}: OpenSTA {changed} to Out[{bit}] "
          f"{chain.read_report(found['ports'], corner).delay * 1e9:.3f} ns")


# POST

def test_the_pulse_settles_within_its_step(bench, run):
    values, missed, _ = post.figures(bench["plan"], run["corner"], run["time"], run["waves"], run["vdd"])
    assert values["vectors_missed"] == 0, missed
