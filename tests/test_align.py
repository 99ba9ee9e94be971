import itertools
import json
import math
import types

import numpy as np
import pytest

from optal import ROOT
from optal.block import align, chain, generate, proof
from optal.block import maps as mapping
from optal.block.maps import Choice, Map, Maps, Rank, Transition, between, chain_maps, choose, identity
from optal.block.library import BlockError, cell_functions, read_library

SS, FF = mapping.CORNERS


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    order = [block.stage1.split()[0] for block in mapping.read_maps().blocks]
    return generate.generate(read_library(), tmp_path_factory.mktemp("align"), order)


def rank(word, bit, ss, ff, pulsed=()):
    return Rank(Transition(word, bit), {SS: ss * 1e-9, FF: ff * 1e-9}, tuple(pulsed))


# MAPS

def test_the_map_between_two_blocks_worked_by_hand():
    # Block A is slowest from 011 to 010 (bit 0 falls), block B from 100 to 000 (bit 2 falls). Bit 0 must go to
    # bit 2, bits 1 and 2 keep their order onto bits 0 and 1, so 011 becomes 101, and inverting bit 0 gives 100.
    word_map = between(Transition(0b011, 0), Transition(0b100, 2))
    assert word_map == Map((2, 0, 1), 0b001)
    assert word_map.apply(0b011) == 0b100 and word_map.apply(0b010) == 0b000


def test_maps_carry_every_block_its_transition_and_the_last_restores_the_word():
    choices = [Transition(0b011, 0), Transition(0b100, 2), Transition(0b110, 1), Transition(0b000, 0)]
    maps, last = chain_maps(choices)
    word, after = choices[0].word, choices[0].after
    for step, choice in zip(maps, choices[1:]):
        word, after = step.apply(word), step.apply(after)
        assert (word, after) == (choice.word, choice.after)
    composed = identity()
    for step in maps + [last]:
        composed = composed.then(step)
    assert composed == identity()


def test_a_map_of_two_bits_onto_one_is_refused():
    with pytest.raises(BlockError, match="sends bits 0 and 1 onto bit 0, so it is no automorphism"):
        Map((0, 0, 2))


def test_a_map_that_inverts_a_bit_the_word_lacks_is_refused():
    with pytest.raises(BlockError, match="inverts bits that the word does not have"):
        Map((0, 1, 2), 0b1000)


def test_every_automorphism_composes_with_its_inverse_to_the_identity():
    for targets in itertools.permutations(range(3)):
        for invert in range(8):
            word_map = Map(targets, invert)
            assert word_map.then(word_map.inverse()) == identity()
            assert [word_map.inverse().apply(word_map.apply(word)) for word in range(8)] == list(range(8))


# RANKING

@pytest.mark.parametrize("order", [0, 1])
def test_the_slower_transition_is_chosen_in_either_order(order):
    ranks = [rank(0, 0, 1.0, 0.5), rank(1, 1, 1.2, 0.6)]
    ranks = ranks if order == 0 else ranks[::-1]
    assert choose(ranks, mapping.CORNERS).transition == Transition(1, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_a_transition_slow_at_one_corner_only_loses_to_one_slow_at_both(order):
    ranks = [rank(0, 0, 1.0, 0.30), rank(2, 1, 0.95, 0.60)]
    ranks = ranks if order == 0 else ranks[::-1]
    assert choose(ranks, mapping.CORNERS).transition == Transition(2, 1)


def test_a_transition_that_pulses_another_bit_is_not_chosen():
    ranks = [rank(0, 0, 2.0, 1.0, pulsed=[FF]), rank(1, 1, 1.0, 0.5)]
    assert choose(ranks, mapping.CORNERS).transition == Transition(1, 1)


def test_a_block_with_no_usable_transition_fails():
    with pytest.raises(BlockError, match="every single-bit transition that it may align pulses"):
        choose([rank(0, 0, 2.0, 1.0, pulsed=[SS]), rank(1, 1, math.nan, 0.5)], mapping.CORNERS)


# MEASUREMENT

def ramps(time, edges, vdd=1.6, ramp=0.1e-9):
    """A waveform from 0 with a ramp starting at each edge time."""
    level, values = 0, np.zeros_like(time)
    for moment in edges:
        values = values + (1 - 2 * level) * vdd * np.clip((time - moment) / ramp, 0, 1)
        level = 1 - level
    return values


def test_measure_takes_the_changed_bits_last_crossing_and_flags_a_pulse():
    walk, step, vdd = [0, 1, 3], 4e-9, 1.6
    time = np.linspace(0, 3 * step, 3001)
    ins = ["a0", "a1", "a2"]
    outs = ["b0", "b1", "b2"]
    waves = {"a0": ramps(time, [step]), "a1": ramps(time, [2 * step]), "a2": ramps(time, []),
             "b0": ramps(time, [step + 0.5e-9]),
             "b1": ramps(time, [2 * step + 0.3e-9, 2 * step + 0.6e-9, 2 * step + 1.0e-9]),
             "b2": ramps(time, [step + 0.2e-9, step + 0.7e-9])}
    found = align.measure(time, waves, ins, outs, walk, step, vdd)
    (first, delay0, pulsed0), (second, delay1, pulsed1) = found
    assert first == Transition(0, 0) and second == Transition(1, 1)
    assert delay0 == pytest.approx(0.5e-9, abs=2e-12) and pulsed0
    assert delay1 == pytest.approx(1.0e-9, abs=2e-12) and not pulsed1


def test_measure_fails_on_an_out_bit_left_between_the_rails():
    walk, step, vdd = [0, 1], 4e-9, 1.6
    time = np.linspace(0, 2 * step, 2001)
    waves = {"a0": ramps(time, [step]), "a1": ramps(time, []), "a2": ramps(time, []),
             "b0": np.clip(ramps(time, [step + 0.5e-9]), 0, 0.8), "b1": ramps(time, []), "b2": ramps(time, [])}
    with pytest.raises(BlockError, match="has not settled"):
        align.measure(time, waves, ["a0", "a1", "a2"], ["b0", "b1", "b2"], walk, step, vdd)


def test_the_isolated_priority_block_against_openstas_tables(tmp_path):
    """The op12_pri_1 block's chosen transition simulated alone again, against OpenSTA's figure for the same block
    on the aligned path of the routed chain, which adds up the Liberty tables."""
    maps = mapping.read_maps()
    index = next(index for index, block in enumerate(maps.blocks) if block.stage1 == "op12_pri_1")
    instance = f"block{index}"
    plan = json.loads((chain.OUT / "chain.json").read_text())
    modules = proof.read_netlist(chain.CHAIN)
    routed, capacitance = chain.read_routed(chain.ROUTED), chain.read_spef(chain.SPEF)
    ins, outs = next((ins, outs) for name, ins, outs in chain.block_ends(modules["op12_chain"],
                                                                      chain.aliases(modules)) if name == instance)
    step = max(plan["corners"][SS]["sta_delay_s"] / 2, 4 * plan["ramp_s"])
    deck, columns = align.block_deck(routed, capacitance, align.pin_capacitance(SS), instance, ins, outs, step,
                                     plan["ramp_s"], chain.cube_walk())
    cells = {cell for cell, name, _ in chain.logic_instances(routed) if name.startswith(f"{instance}/")}
    found = align.run_block((deck, columns, cells, SS, str(tmp_path), ins, outs, chain.cube_walk(), step, 1.6))
    delay = next(delay for transition, delay, _ in found if transition == maps.blocks[index].transition)
    sta = plan["corners"][SS]["aligned_sta_s"][instance]
    assert delay == pytest.approx(sta, rel=0.1)


# MAPS FILE

def example(blocks=2):
    ranks = [rank(word, bit, 1.0 + word / 10, 0.5 + bit / 10) for word in range(8) for bit in range(3)]
    choices = [Transition(index, 0) for index in range(blocks)]
    afters = [between(first, second) for first, second in zip(choices, choices[1:])] + [None]
    return Maps(mapping.CORNERS, "a test", [Choice(f"op12_block_{index}", "op12_inv_1", "0123456789abcdef",
                                                   choices[index], ranks, afters[index]) for index in range(blocks)])


def test_a_maps_file_reads_back_as_written(tmp_path):
    path = mapping.write_maps(example(), tmp_path / "maps.toml")
    read = mapping.read_maps(path)
    assert read.choices == example().choices
    assert read.blocks[1].ranks[5].delays[SS] == pytest.approx(example().blocks[1].ranks[5].delays[SS])


def test_a_missing_maps_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no maps at"):
        mapping.read_maps(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("# Written by optal.block.align", "# Written by hand", "does not name its generator"),
    ("width = 3", "width = 4", "word of 4 bits"),
    ("width = 3", "width = ", "is not TOML"),
    ("transition = { word = 1, bit = 0 }", "transition = { word = 9, bit = 0 }", "off the 3-bit word"),
    ("transition = { word = 1, bit = 0 }", "transition = { word = 1 }", "garbled"),
    ("pulsed = []", "pulsed = 3", "garbled"),
])
def test_a_garbled_maps_file_fails(tmp_path, old, new, message):
    path = mapping.write_maps(example(), tmp_path / "maps.toml")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(BlockError, match=message):
        mapping.read_maps(path)


def test_a_map_that_does_not_carry_the_transitions_fails(tmp_path):
    path = mapping.write_maps(example(), tmp_path / "maps.toml")
    text = path.read_text()
    assert "after = { targets = [0, 1, 2], invert = 1 }" in text
    path.write_text(text.replace("after = { targets = [0, 1, 2], invert = 1 }",
                                 "after = { targets = [0, 1, 2], invert = 2 }"))
    with pytest.raises(BlockError, match="does not take its 000 to 001 to op12_block_1's 001 to 000"):
        mapping.read_maps(path)


def test_a_block_without_its_map_fails(tmp_path):
    path = mapping.write_maps(example(), tmp_path / "maps.toml")
    path.write_text(path.read_text().replace("after = { targets = [0, 1, 2], invert = 1 }\n", ""))
    with pytest.raises(BlockError, match="op12_block_0 lacks a map after it"):
        mapping.read_maps(path)


def test_a_chosen_transition_missing_from_its_ranking_fails(tmp_path):
    path = mapping.write_maps(example(), tmp_path / "maps.toml")
    path.write_text(path.read_text().replace("{ word = 1, bit = 0, ", "{ word = 1, bit = 2, ", 2))
    with pytest.raises(BlockError, match="is not in its ranking"):
        mapping.read_maps(path)


def test_maps_chosen_for_other_blocks_are_refused():
    maps = example()
    blocks = [(block.name, block.stage1, block.digest) for block in maps.blocks]
    assert mapping.check_blocks(maps, blocks) is maps
    with pytest.raises(BlockError, match="chosen for op12_block_1 of op12_inv_1 where the chain now has "
                                         "op12_block_1 of op12_buf_2"):
        mapping.check_blocks(maps, [blocks[0], ("op12_block_1", "op12_buf_2", blocks[1][2])])
    with pytest.raises(BlockError, match="with another netlist"):
        mapping.check_blocks(maps, [blocks[0], (*blocks[1][:2], "fedcba9876543210")])
    with pytest.raises(BlockError, match="where the chain now has no block"):
        mapping.check_blocks(maps, blocks[:1])


def test_the_committed_maps_fit_the_generated_blocks(blocks):
    maps = generate.aligned(blocks)
    assert [choice.name for choice in maps.blocks] == [block.name for block in blocks]


# THE CHAIN WITH ITS MAPS

def test_the_aligned_chain_is_proved_and_without_its_last_map_is_not(blocks, tmp_path):
    functions, maps = cell_functions(), generate.aligned(blocks)
    path = tmp_path / "chain.v"
    path.write_text(generate.chain_verilog(blocks, maps))
    modules = proof.read_netlist(path)
    assert proof.prove_chain(modules, functions) == []
    assert proof.maps_of(modules) and all(proof.prove_block(module, functions) == []
                                          for module in proof.blocks_of(modules))

    unrestored = types.SimpleNamespace(choices=maps.choices,
                                       maps=lambda *given: (maps.maps(*given)[0], identity()))
    path.write_text(generate.chain_verilog(blocks, unrestored))
    faults = proof.prove_chain(proof.read_netlist(path), functions)
    assert len(faults) == 1 and faults[0].startswith("counterexample: op12_chain In=")


def test_the_chains_maps_are_read_back_from_its_netlist(blocks, tmp_path):
    maps = generate.aligned(blocks)
    path = tmp_path / "chain.v"
    path.write_text(generate.chain_verilog(blocks, maps))
    modules = proof.read_netlist(path)
    between, last = maps.maps()
    assert [chain.module_map(module) for module in proof.maps_of(modules)] == between + [last]
    to_blocks, through = chain.maps_to_blocks(modules)
    assert through == identity()
    for (name, choice) in zip(sorted(to_blocks, key=lambda name: int(name[5:])), maps.choices):
        assert to_blocks[name].apply(maps.choices[0].word) == choice.word


def test_a_map_module_with_another_cell_is_refused():
    module = proof.Module("op12_map_1", [("op12_a21oi_1", "x", {"A1": "In[0]", "Y": "Out[0]"})],
                          {"Out[1]": "In[1]", "Out[2]": "In[2]"})
    with pytest.raises(BlockError, match="is not an inverter or buffer"):
        chain.module_map(module)


def test_joined_links_keep_the_least_name_in_byte_order():
    # OpenROAD named the net of link9[0] and link10[0], joined by a wire of a map, link10[0]
    modules = {
        "op12_map_5": proof.Module("op12_map_5", [("op12_inv_1", "inv2", {"A": "In[2]", "Y": "Out[2]"})],
                                   {"Out[0]": "In[0]", "Out[1]": "In[1]"}),
        "op12_chain": proof.Module("op12_chain", [("op12_map_5", "map5", {"In": "link9", "Out": "link10"})]),
    }
    assert chain.aliases(modules) == {"link9[0]": "link10[0]", "link9[1]": "link10[1]"}


def test_the_walk_takes_the_aligned_transition_both_ways():
    maps, walk = mapping.read_maps(), chain.cube_walk()
    pairs = set(zip(walk, walk[1:]))
    first = maps.choices[0]
    assert (first.word, first.after) in pairs and (first.after, first.word) in pairs


# ARRANGEMENT

def test_both_ways_of_placing_the_other_bits_carry_the_transition():
    first, second = Transition(0b011, 0), Transition(0b100, 2)
    options = mapping.between_options(first, second)
    assert options[0] == between(first, second) == Map((2, 0, 1), 0b001)
    assert options[1] == Map((2, 1, 0), 0b010)
    assert all(mapping.carries(option, first, second) for option in options)


def timing(paths, inverter=0.1, buffer=0.15):
    return mapping.Timing(paths, inverter, buffer)


NONE = None
STRAIGHT = ((1.0, NONE, NONE), (NONE, 0.0, NONE), (NONE, NONE, 0.0))  # In[0] to Out[0] through a cell, wires
CROSSING = ((1.0, NONE, NONE), (NONE, 0.0, NONE), (2.0, NONE, 0.0))  # and In[2] to Out[0] in 2 ns


def test_chain_delays_worked_by_hand():
    # Block a: only In[0] to Out[0] (1 ns). Block b: In[0] to Out[0] 1 ns and In[2] to Out[0] 2 ns. Both align on
    # 000 to 001, so the order-keeping map between them is a wire on every bit and the last map a buffer on each.
    # Aligned: 1 + 1 + 0.15 = 2.15 ns either way. With a first, In[2] passes a by a wire and takes 2 ns in b, no
    # more than In[0]'s 1 + 1, so the longest is 2.15 ns. With b first, In[2] takes 2 ns in b and 1 ns more in a:
    # 3.15 ns.
    transitions = {"a": Transition(0, 0), "b": Transition(0, 0)}
    longest, aligned = mapping.chain_delays(["a", "b"], timing({"a": STRAIGHT, "b": CROSSING}), transitions,
                                            [Map((0, 1, 2))])
    assert aligned == pytest.approx(2.15) and longest == pytest.approx(2.15)
    longest, aligned = mapping.chain_delays(["b", "a"], timing({"a": STRAIGHT, "b": CROSSING}), transitions,
                                            [Map((0, 1, 2))])
    assert aligned == pytest.approx(2.15) and longest == pytest.approx(3.15)


@pytest.mark.parametrize("cells", [["x", "y", "z"], ["y", "z", "x"]])
def test_arrange_keeps_the_crossing_block_off_the_front(cells):
    # y has a 1.5 ns path from In[2] to Out[0] against 1 ns along its aligned bit 0. First in the chain, that path
    # starts with the chain's In and leads by 0.5 ns; behind another block, In[0] arrives 1 ns late and the aligned
    # path is the longest. Either list of cells gives an order with y behind another block.
    paths = {"x": STRAIGHT, "y": ((1.0, NONE, NONE), (NONE, 0.0, NONE), (1.5, NONE, 0.0)), "z": STRAIGHT}
    transitions = {name: Transition(0, 0) for name in paths}
    order, maps, figures = mapping.arrange(cells, set(), {"ss": timing(paths)}, transitions)
    longest, aligned = figures["ss"]
    assert order[0] != "y" and longest == pytest.approx(aligned) == pytest.approx(3.15)
    assert len(maps) == 2
    front = mapping.chain_delays(["y", "x", "z"], timing(paths), transitions, [Map((0, 1, 2))] * 2)
    assert front[0] - front[1] == pytest.approx(0.5)


def test_arrange_keeps_the_one_input_cells_ahead():
    paths = {"x": STRAIGHT, "y": CROSSING}
    transitions = {name: Transition(0, 0) for name in paths}
    order, _, _ = mapping.arrange(["x", "y"], {"x"}, {"ss": timing(paths)}, transitions)
    assert order == ["x", "y"]


def test_the_generator_refuses_an_order_that_puts_a_wider_cell_first(tmp_path):
    library = read_library()
    order = sorted(generate.functions(library), key=lambda name: (len(library[name].inputs) == 1, name))
    with pytest.raises(BlockError, match="puts a cell of two or more inputs ahead of one of one input"):
        generate.generate(library, tmp_path, order)
    with pytest.raises(BlockError, match="is not the library's functions"):
        generate.generate(library, tmp_path, order[1:])
