import collections
import json
import math
import re
import subprocess

import pytest

from optal import ROOT
from optal.block import chain, generate, proof
from optal.block.chain import Plan, Routed, Timing
from optal.block.library import BlockError, read_library

CORNER = "ss_125C_1v60"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


@pytest.fixture(scope="module")
def modules():
    return proof.read_netlist(chain.CHAIN)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """chain.build on the routed netlist and SPEF as built, at every corner, written outside build/."""
    out = tmp_path_factory.mktemp("chain")
    deck, plan, routed = chain.build(out=out)
    return out, deck, plan, routed


def by_instance(instances):
    found = {}
    for cell, instance, wiring in instances:
        assert instance not in found, f"instance {instance} is given twice"
        found[instance] = (cell, wiring)
    return found


def differences(routed, flat):
    """Names of the logic instances whose cell or connections differ between two flat netlists."""
    left, right = by_instance(chain.logic_instances(routed)), by_instance(flat.instances)
    return sorted(name for name in left.keys() | right.keys() if left.get(name) != right.get(name))


# ROUTED NETLIST

def test_the_routed_netlist_holds_the_chain_as_proved(modules):
    routed, flat = chain.read_routed(chain.ROUTED), chain.flatten(modules)
    stages = proof.blocks_of(modules) + proof.maps_of(modules)
    assert len(flat.instances) == sum(len(module.instances) for module in stages)
    assert differences(routed, flat) == []


def test_a_swapped_connection_in_the_routed_netlist_is_caught(modules, tmp_path):
    text = chain.ROUTED.read_text()
    found = re.findall(r"(\\(\S+)  \(\.A\(([^()]+)\),)", text)
    (first, first_name, first_net), (second, second_name, second_net) = next(
        (one, other) for one, other in zip(found, found[1:]) if one[2] != other[2])
    assert text.count(first) == 1 and text.count(second) == 1
    planted = tmp_path / "6_final.v"
    planted.write_text(text.replace(first, first.replace(f"(.A({first_net})", f"(.A({second_net})"))
                       .replace(second, second.replace(f"(.A({second_net})", f"(.A({first_net})")))
    assert differences(chain.read_routed(planted), chain.flatten(modules)) == sorted([first_name, second_name])


ROUTED_TEXT = """module op12_chain (In,
    Out,
    VGND,
    VPWR);
 input [2:0] In;
 output [2:0] Out;
 inout VGND;
 inout VPWR;

 wire \\block0/n9 ;
 op12_fill_1 FILLER_0_0 ();
 op12_inv_1 \\block0/s2_0  (.A(In[2]),
    .Y(\\block0/n9 ));
 op12_inv_1 \\block0/s2_1  (.A(\\block0/n9 ),
    .Y(Out[0]));
endmodule
"""


def test_a_routed_netlist_is_read_with_its_names_unescaped(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text(ROUTED_TEXT)
    routed = chain.read_routed(path)
    assert routed.top == "op12_chain"
    assert routed.ports == {"In[0]": "input", "In[1]": "input", "In[2]": "input", "Out[0]": "output",
                            "Out[1]": "output", "Out[2]": "output", "VGND": "inout", "VPWR": "inout"}
    assert routed.instances == [("op12_fill_1", "FILLER_0_0", {}),
                                ("op12_inv_1", "block0/s2_0", {"A": "In[2]", "Y": "block0/n9"}),
                                ("op12_inv_1", "block0/s2_1", {"A": "block0/n9", "Y": "Out[0]"})]


@pytest.mark.parametrize("old, new, message", [
    (" wire \\block0/n9 ;", " reg \\block0/n9 ;", "cannot read 'reg"),
    (" wire \\block0/n9 ;", " assign Out[1] = In[1];", "has an assign"),
    (".A(In[2]),", ".A(In[2]), In[1],", "cannot read the connections of block0/s2_0: 'In\\[1\\]'"),
    (".A(In[2]),", ".A(In[2]) .B(In[1] .C(x)),", "cannot read"),
    ("module op12_chain", "modul op12_chain", "does not begin with a module"),
    (" op12_fill_1 FILLER_0_0 ();\n op12_inv_1 \\block0/s2_0  (.A(In[2]),\n    .Y(\\block0/n9 ));\n"
     " op12_inv_1 \\block0/s2_1  (.A(\\block0/n9 ),\n    .Y(Out[0]));\n", "", "holds no instance"),
])
def test_a_garbled_routed_netlist_fails(tmp_path, old, new, message):
    assert ROUTED_TEXT.count(old) == 1
    path = tmp_path / "6_final.v"
    path.write_text(ROUTED_TEXT.replace(old, new))
    with pytest.raises(BlockError, match=message):
        chain.read_routed(path)


def test_a_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="no routed netlist"):
        chain.read_routed(tmp_path / "6_final.v")


# SPEF

SPEF_TEXT = """*SPEF "ieee 1481-1999"
*DESIGN "op12_chain"
*DIVIDER /
*T_UNIT 1 NS
*C_UNIT 1 {unit}
*R_UNIT 1 OHM

*NAME_MAP
*1 In[0]
*2 block0/W\\[0\\]

*D_NET *1 {first}
*CONN
*P In[0] I
*I *3:A I *D op12_inv_1
*CAP
1 In[0] {first}
*END

*D_NET *2 0.25
*END
"""


def write_spef(folder, unit="PF", first="0.0123"):
    path = folder / "6_final.spef"
    path.write_text(SPEF_TEXT.format(unit=unit, first=first))
    return path


def test_every_net_of_the_built_spef_reaches_a_cell():
    capacitance = chain.read_spef(chain.SPEF)
    routed = chain.read_routed(chain.ROUTED)
    reached = {net for _, _, wiring in chain.logic_instances(routed) for net in wiring.values()}
    assert len(capacitance) == len(re.findall(r"^\*D_NET ", chain.SPEF.read_text(), re.M)) > 0
    assert all(farads > 0 for farads in capacitance.values())
    assert sorted(set(capacitance) - reached) == []


def test_spef_units_pf_and_ff_give_the_same_farads(tmp_path):
    (tmp_path / "pf").mkdir()
    (tmp_path / "ff").mkdir()
    picofarads = chain.read_spef(write_spef(tmp_path / "pf", "PF", "0.0123"))
    femtofarads = chain.read_spef(write_spef(tmp_path / "ff", "FF", "12.3"))
    assert picofarads.keys() == femtofarads.keys() == {"In[0]", "block0/W[0]"}
    assert math.isclose(picofarads["In[0]"], 1.23e-14) and math.isclose(femtofarads["In[0]"], 1.23e-14)
    assert math.isclose(picofarads["block0/W[0]"], 0.25e-12)
    assert math.isclose(femtofarads["block0/W[0]"], 0.25e-15)


def test_a_spef_net_of_no_capacitance_is_read_as_zero(tmp_path):
    assert chain.read_spef(write_spef(tmp_path, first="0"))["In[0]"] == 0.0


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "no \\*C_UNIT line"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "no \\*C_UNIT line"),
    ("*D_NET *2 0.25", "*D_NET *4 0.25", "net \\*4 is not in the name map"),
    ("*D_NET *2 0.25", "*D_NET *2", "cannot read '\\*D_NET \\*2'"),
    ("*D_NET *2 0.25", "*D_NET *2 wide", "has no number for its capacitance"),
    ("*D_NET *2 0.25", "*D_NET *2 -1e-9", "has no finite capacitance"),
    ("*D_NET *2 0.25", "*D_NET *2 nan", "has no finite capacitance"),
    ("*2 block0/W\\[0\\]", "*2 block0/W\\[0\\] extra", "cannot read the name map line"),
])
def test_a_garbled_spef_fails(tmp_path, old, new, message):
    text = SPEF_TEXT.format(unit="PF", first="0.0123")
    assert text.count(old) == 1
    path = tmp_path / "6_final.spef"
    path.write_text(text.replace(old, new))
    with pytest.raises(BlockError, match=message):
        chain.read_spef(path)


def test_a_missing_spef_fails(tmp_path):
    with pytest.raises(BlockError, match="no SPEF"):
        chain.read_spef(tmp_path / "6_final.spef")


# OPENSTA REPORT

REPORT = """Startpoint: In[1] (input port)
Endpoint: Out[0] (output port)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 v input external delay
   0.0076    0.1224    0.0000    0.0000 v In[1] (in)
   0.0118    0.4250    0.4179    0.4179 ^ block0/s1_op12_a21oi_1/Y (op12_a21oi_1)
   0.0026    0.1042    1.2672    1.6851 ^ block0/s2_8/SUM (op12_fa_1)
             0.0562    0.0000    1.6851 ^ Out[0] (out)
                                 1.6851   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)
"""


def test_a_report_gives_its_delay_and_pins_in_order():
    timing = chain.read_report(REPORT, CORNER)
    assert timing.corner == CORNER
    assert math.isclose(timing.delay, 1.6851e-9)
    assert [(pin, edge) for pin, edge, _ in timing.path] == [
        ("In[1]", "v"), ("block0/s1_op12_a21oi_1/Y", "^"), ("block0/s2_8/SUM", "^"), ("Out[0]", "^")]
    assert [round(time * 1e9, 4) for _, _, time in timing.path] == [0.0, 0.4179, 1.6851, 1.6851]


@pytest.mark.parametrize("text, message", [
    ("Warning: op12_chain.v line 3, module op12_bogus_1 not found.\n" + REPORT, "Warning: op12_chain.v"),
    ("Error: cannot read the SPEF\n" + REPORT, "Error: cannot read"),
    (REPORT.replace("data arrival time", "data required time"), "no data arrival time"),
    ("\n".join(line for line in REPORT.splitlines() if not re.search(r" [\^v] \S+ \(", line)), "printed no path"),
    ("", "no data arrival time"),
])
def test_a_bad_report_fails(text, message):
    with pytest.raises(BlockError, match=message):
        chain.read_report(text, CORNER)


# EXCEPTIONS

def test_the_chain_declares_no_false_path(tmp_path):
    chain.build(out=tmp_path, corner_names=[CORNER])
    script = (tmp_path / f"sta_{CORNER}.tcl").read_text()
    assert "report_checks" in script
    assert not re.search(r"set_false_path|set_disable_timing|set_case_analysis", script)


# In[0] -> u1 -> a; (In[0], In[1], a) -> u2 -> b; (b, In[2], a) -> u3 -> Out[0], Out[1]; In[2] -> u4 -> Out[2]
TINY = Routed("tiny", {**{f"In[{bit}]": "input" for bit in range(3)}, **{f"Out[{bit}]": "output" for bit in range(3)}},
              [("op12_inv_1", "u1", {"A": "In[0]", "Y": "a"}),
               ("op12_a21oi_1", "u2", {"A1": "In[0]", "A2": "In[1]", "B1": "a", "Y": "b"}),
               ("op12_fa_1", "u3", {"A": "b", "B": "In[2]", "CIN": "a", "SUM": "Out[0]", "COUT": "Out[1]"}),
               ("op12_inv_1", "u4", {"A": "In[2]", "Y": "Out[2]"}),
               ("op12_conb_1", "tie", {"HI": "hi", "LO": "lo"}),
               ("op12_fill_1", "FILLER_0_0", {})])


# STIMULUS

@pytest.mark.parametrize("width", [1, 2, 3, 4])
def test_the_cube_walk_takes_every_transition_once(width):
    walk = chain.cube_walk(width)
    transitions = list(zip(walk, walk[1:]))
    assert walk[0] == 0
    assert len(transitions) == width * 2 ** width
    assert all(bin(before ^ after).count("1") == 1 for before, after in transitions)
    assert max(collections.Counter(transitions).values()) == 1
    assert set(walk) == set(range(2 ** width))


def test_the_default_walk_has_24_transitions():
    assert len(chain.cube_walk()) - 1 == 24


# DECK

def cdl_ports(cell):
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text().replace("\n+", " ")
    return re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.I | re.M).group(1).split()


def test_every_logic_instance_is_in_the_deck_once_in_port_order(built):
    _, deck, _, routed = built
    lines = [line.split() for line in deck.read_text().splitlines() if line.startswith("x")]
    instances = chain.logic_instances(routed)
    assert len(lines) == len(instances) == sum(cell != "op12_tap_1" and cell != "op12_fill_1"
                                               for cell, _, _ in routed.instances)
    for cell, instance, wiring in instances:
        found = [words for words in lines if words[0] == f"x{chain.node(instance)}"]
        assert len(found) == 1, instance
        expected = [SUPPLIES[port] if port in SUPPLIES else chain.node(wiring[port]) if port in wiring
                    else chain.node(f"nc_{instance}_{port}") for port in cdl_ports(cell)]
        assert found[0][1:] == expected + [cell], instance


def test_every_spef_net_has_one_capacitor(built):
    _, deck, _, _ = built
    capacitors = collections.defaultdict(list)
    for line in deck.read_text().splitlines():
        if line.startswith("c"):
            name, node, ground, farads = line.split()
            assert ground == "0"
            capacitors[node].append(float(farads))
    capacitance = chain.read_spef(chain.SPEF)
    assert len(capacitors) == len(capacitance)
    for net, farads in capacitance.items():
        assert len(capacitors[chain.node(net)]) == 1, net
        assert math.isclose(capacitors[chain.node(net)][0], farads, rel_tol=1e-3), net


def step_of(deck_text, vdd):
    """The value of the deck's t_step ternary at a supply voltage."""
    expression = re.search(r"^\.param t_step = \{(.*)\}$", deck_text, re.M).group(1)
    while "?" in expression:
        condition, rest = expression.split("?", 1)
        chosen, expression = rest.split(":", 1)
        if vdd < float(re.fullmatch(r"\s*vdd\s*<\s*(\S+)\s*", condition).group(1)):
            return float(chosen)
    return float(expression)


def test_the_deck_picks_each_corners_step_by_vdd(built):
    out, deck, _, _ = built
    corners = json.loads((out / "chain.json").read_text())["corners"]
    assert {name: corner["vdd"] for name, corner in corners.items()} == {
        "ss_125C_1v60": 1.6, "tt_027C_1v80": 1.8, "ff_n40C_1v95": 1.95}
    steps = {name: corner["step_s"] for name, corner in corners.items()}
    assert len(set(steps.values())) == 3
    text = deck.read_text()
    for name, corner in corners.items():
        assert math.isclose(step_of(text, corner["vdd"]), steps[name], rel_tol=1e-9), name


def tiny_plan(vdd, delay=1e-9):
    """A plan for TINY with a corner of each supply voltage given, in the order given."""
    return Plan([0, 1], 0.2e-9, [("block0", [f"In[{bit}]" for bit in range(3)], [f"Out[{bit}]" for bit in range(3)])],
                {name: Timing(name, delay * (index + 1), []) for index, name in enumerate(vdd)}, dict(vdd))


@pytest.mark.parametrize("order", [("low", "high", "top"), ("top", "high", "low"), ("high", "top", "low")])
def test_the_step_is_picked_by_vdd_in_any_corner_order(order):
    vdd = {"low": 1.6, "high": 1.8, "top": 1.95}
    plan = tiny_plan({name: vdd[name] for name in order})
    text = chain.deck_text(TINY, {}, plan, "tiny")
    for name in order:
        assert math.isclose(step_of(text, vdd[name]), plan.step(name), rel_tol=1e-9), name


def test_two_corners_sharing_a_vdd_fail():
    with pytest.raises(BlockError, match="too near in supply"):
        chain.deck_text(TINY, {}, tiny_plan({"slow": 1.6, "hot": 1.6}), "tiny")


def test_two_corners_just_apart_in_vdd_each_get_their_step():
    plan = tiny_plan({"slow": 1.6, "hot": 1.6002})
    text = chain.deck_text(TINY, {}, plan, "tiny")
    assert step_of(text, 1.6) == pytest.approx(plan.step("slow"), rel=1e-9), text.splitlines()[3]
    assert step_of(text, 1.6002) == pytest.approx(plan.step("hot"), rel=1e-9), text.splitlines()[3]


def test_the_deck_step_matches_the_plan_for_a_long_chain():
    plan = tiny_plan({"slow": 1.6}, delay=60.003e-9)
    assert plan.step("slow") == pytest.approx(120.01e-9)
    text = chain.deck_text(TINY, {}, plan, "tiny")
    assert step_of(text, 1.6) == pytest.approx(plan.step("slow"), rel=1e-9), text.splitlines()[3]


@pytest.mark.parametrize("delay, step", [(5e-9, 10e-9), (5.00001e-9, 10.01e-9), (4.99999e-9, 10e-9)])
def test_a_step_is_twice_the_delay_rounded_up_to_the_grain(delay, step):
    assert tiny_plan({"slow": 1.6}, delay).step("slow") == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("delay, step", [(0.39e-9, 0.8e-9), (0.41e-9, 0.82e-9), (0.0, 0.8e-9)])
def test_a_step_is_at_least_four_ramps(delay, step):
    # the ramp of tiny_plan is 0.2 ns; a chain of wires alone has no delay at all
    assert tiny_plan({"slow": 1.6}, delay).step("slow") == pytest.approx(step, rel=1e-9)


def test_a_spef_net_that_reaches_no_cell_fails():
    with pytest.raises(BlockError, match="the SPEF net stray reaches no cell"):
        chain.deck_text(TINY, {"a": 1e-15, "stray": 1e-15}, tiny_plan({"slow": 1.6}), "tiny")


# HAND CHECK

def liberty_group(text, head):
    """The body of the first group of text whose opening matches head, braces balanced."""
    found = re.search(head + r"\s*\{", text)
    assert found, head
    depth, start = 1, found.end()
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index]
    raise AssertionError(f"{head} is not closed")


def liberty_tables(text, cell, output, related, name):
    """[(timing_sense, (index_1, index_2, values))] of a cell's tables on an output pin for one related pin, one
    for each of its timing groups."""
    pin = liberty_group(liberty_group(text, rf"cell\s*\(\s*{cell}\s*\)"), rf"pin\s*\(\s*{output}\s*\)")
    timings = []
    rest = pin
    while re.search(r"timing\s*\(\s*\)\s*\{", rest):
        body = liberty_group(rest, r"timing\s*\(\s*\)")
        timings.append(body)
        rest = rest[rest.index(body) + len(body):]
    chosen = [body for body in timings if re.search(rf'related_pin\s*:\s*"{related}"\s*;', body)]
    assert chosen, (cell, output, related)
    found = []
    for body in chosen:
        table = liberty_group(body, rf"{name}\s*\(\s*\w+\s*\)")

        def numbers(key, table=table):
            return [[float(value) for value in row.split(",")]
                    for row in re.findall(r'"([^"]*)"', re.search(rf"{key}\s*\((.*?)\)\s*;", table, re.S).group(1))]

        sense = re.search(r"timing_sense\s*:\s*(\w+)\s*;", body).group(1)
        found.append((sense, (numbers("index_1")[0], numbers("index_2")[0], numbers("values"))))
    return found


def bilinear(index_1, index_2, values, x, y):
    """Linear in each index between its two nearest points, and past the ends along the last segment."""
    def segment(index, value):
        for position in range(len(index) - 2):
            if value <= index[position + 1]:
                return position
        return len(index) - 2

    i, j = segment(index_1, x), segment(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_bilinear_meets_the_table_at_its_points_and_between():
    index, values = [0.0, 1.0, 3.0], [[0.0, 1.0, 3.0], [1.0, 2.0, 4.0], [3.0, 4.0, 6.0]]  # x + y
    assert bilinear(index, index, values, 1.0, 3.0) == 4.0
    assert bilinear(index, index, values, 0.5, 2.0) == 2.5
    assert bilinear(index, index, values, 4.0, -1.0) == 3.0


def report_rows(log):
    """[(pin, cell, edge, cap or None, slew, time)] of an OpenSTA path with input pins, in ns and pF."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 6 and words[-1].startswith("(") and words[-3] in ("^", "v"):
            numbers = [float(word) for word in words[:-3]]
            cap = numbers[0] if len(numbers) == 4 else None
            rows.append((words[-2], words[-1].strip("()"), words[-3], cap, numbers[-3], numbers[-1]))
    return rows


def test_openstas_delay_of_one_block_against_the_liberty_tables_by_hand(tmp_path):
    cells = read_library()
    block = generate.group("op12_block_0", cells["op12_a21oi_1"])
    block.table = generate.specify(block)
    generate.map_stage2(block, generate.synthesise(block, block.table, tmp_path / "yosys"))
    netlist = tmp_path / "chain.v"
    netlist.write_text(generate.chain_verilog([block]))
    _, plan, _ = chain.build(chain=netlist, routed_path=None, spef_path=None, out=tmp_path,
                             corner_names=[CORNER])

    script = (tmp_path / f"sta_{CORNER}.tcl").read_text()
    assert script.count("-fields {slew cap}") == 1
    pins = tmp_path / "sta_pins.tcl"
    pins.write_text(script.replace("-fields {slew cap}", "-fields {slew cap input_pins}"))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(pins)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    rows = report_rows(done.stdout)
    timing = plan.timing[CORNER]
    reported = {pin for pin, _, _ in timing.path}
    assert [(pin, edge) for pin, _, edge, _, _, _ in rows if pin in reported] == \
        [(pin, edge) for pin, edge, _ in timing.path]

    liberty = chain.LIBERTY.as_posix().format(corner=CORNER)
    text = open(liberty).read()
    total, arcs = 0.0, []
    for before, after in zip(rows, rows[1:]):
        (in_pin, cell, in_edge, _, slew, _), (out_pin, out_cell, edge, load, _, _) = before, after
        if cell != out_cell or in_pin.rsplit("/", 1)[0] != out_pin.rsplit("/", 1)[0]:
            continue
        # of an arc's groups, those whose sense takes this input edge to this output edge; OpenSTA takes the slowest
        wanted = {"positive_unate": in_edge == edge, "negative_unate": in_edge != edge, "non_unate": True}
        tables = [table for sense, table in liberty_tables(text, cell, out_pin.rsplit("/", 1)[1],
                                                           in_pin.rsplit("/", 1)[1],
                                                           "cell_rise" if edge == "^" else "cell_fall")
                  if wanted[sense]]
        assert tables, (in_pin, out_pin, in_edge, edge)
        delay = max(bilinear(*table, slew, load) for table in tables)
        arcs.append(f"{in_pin}->{out_pin.rsplit('/', 1)[1]} {edge} {delay:.4f}")
        total += delay
    assert len(arcs) == len(timing.path) - 2
    sta = timing.delay * 1e9
    assert abs(total - sta) <= 0.1 * sta, f"OpenSTA {sta:.4f} ns, Liberty tables by hand {total:.4f} ns: {arcs}"
    print(f"OpenSTA {sta:.4f} ns, by hand {total:.4f} ns: {', '.join(arcs)}")


# THE ALIGNED PATH IN OPENSTA

def aligned_case():
    from optal.block.maps import Transition, identity
    routed = Routed("op12_chain", {"In[0]": "input", "Out[0]": "output"},
                    [("op12_inv_1", "block0/s1", {"A": "In[0]", "Y": "block0/n1"}),
                     ("op12_inv_1", "block0/s2", {"A": "block0/n1", "Y": "link1[0]"}),
                     ("op12_inv_1", "map_out/inv0", {"A": "link1[0]", "Y": "Out[0]"})])
    ins, outs = ["In[0]", "In[1]", "In[2]"], ["link1[0]", "In[1]", "In[2]"]
    plan = Plan([0, 1], 0.1e-9, [("block0", ins, outs)], {}, {}, maps={"block0": identity()},
                aligned=Transition(0, 0))
    return routed, plan


def test_a_blocks_aligned_delay_runs_between_the_drivers_of_its_changed_nets():
    routed, plan = aligned_case()
    path = [("In[0]", "^", 0.0), ("block0/s1/A", "^", 0.0), ("block0/s1/Y", "v", 0.2e-9),
            ("block0/s2/A", "v", 0.2e-9), ("block0/s2/Y", "^", 0.5e-9), ("map_out/inv0/A", "^", 0.5e-9),
            ("map_out/inv0/Y", "v", 0.7e-9), ("Out[0]", "v", 0.7e-9)]
    assert chain.block_delays(Timing(CORNER, 0.7e-9, path), plan, routed) == {"block0": pytest.approx(0.5e-9)}
    script = chain.aligned_script(CORNER, "6_final.v", None, routed, plan)
    assert "-rise_from [get_ports {In[0]}] -rise_through [get_pins {block0/s2/Y}] -to [get_ports Out*]" in script


def test_an_aligned_path_that_misses_a_block_fails():
    routed, plan = aligned_case()
    path = [("In[0]", "^", 0.0), ("map_out/inv0/Y", "v", 0.7e-9), ("Out[0]", "v", 0.7e-9)]
    with pytest.raises(BlockError, match="misses block0's changed bit"):
        chain.block_delays(Timing(CORNER, 0.7e-9, path), plan, routed)


def test_the_built_chains_aligned_path_covers_every_block(built):
    _, _, plan, _ = built
    assert plan.aligned is not None
    for corner in ("ss_125C_1v60", "ff_n40C_1v95"):
        delays = plan.aligned_timing[corner]
        assert set(delays) == {name for name, _, _ in plan.probes}
        assert all(delay >= 0 for delay in delays.values())
        assert sum(delays.values()) <= plan.aligned_delay[corner] <= plan.timing[corner].delay
