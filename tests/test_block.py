import itertools
import re
import shutil

import pytest
import z3

from optal import ROOT
from optal.block import generate, proof
from optal.block.generate import WIDTH, Block, check_injective, group, passing, specify, under_test
from optal.block.library import BlockError, cell_functions, read_library


@pytest.fixture(scope="module")
def library():
    return read_library()


@pytest.fixture(scope="module")
def functions():
    return cell_functions()


@pytest.fixture(scope="module")
def chain(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    blocks = generate.generate(library, folder)
    path = folder / "chain.v"
    path.write_text(generate.chain_verilog(blocks))
    return blocks, proof.read_netlist(path)


def build(block, table, folder, name="op12_block_0"):
    """A block's module as the generator writes it, from a stage-2 table given here."""
    block.table = table
    generate.map_stage2(block, generate.synthesise(block, table, folder))
    path = folder / f"{name}.v"
    path.write_text("\n".join(generate.block_verilog(block)))
    return proof.read_netlist(path)[block.name]


# GROUPS

def test_every_row_cell_with_logic_is_in_a_block(chain, library):
    blocks, _ = chain
    tested = {unit.cell.name for block in blocks for unit in block.units if unit.cell}
    assert tested == set(library)


def test_a_group_with_the_full_adder_is_accepted(library):
    block = group("op12_block_0", library["op12_fa_1"])  # design review S1
    assert [unit.name for unit in block.units] == ["s1_op12_fa_1", "pass0", "pass1"]


def test_a_group_that_is_not_injective_is_refused(library):
    with pytest.raises(BlockError, match=r"gives the same word for inputs 000 and 010"):
        check_injective("op12_block_9", [under_test(library["op12_inv_1"]), passing(2)])


def test_a_cell_with_no_liberty_function_is_refused_by_name(tmp_path):
    text = (ROOT / "lib" / "op12_tt_027C_1v80.lib").read_text()
    damaged = re.sub(r'function : "!\(\(A1&A2\)\|B1\)";', "", text)
    assert damaged != text
    (tmp_path / "op12.lib").write_text(damaged)
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    with pytest.raises(BlockError, match="op12_a21oi_1 has no Liberty function for its output Y"):
        read_library(tmp_path / "op12.lib", tmp_path / "lef")


def test_a_mapping_that_does_not_compute_its_gate_is_refused(library, monkeypatch):
    monkeypatch.setitem(generate.GATES, "$_NOR_", ("op12_a21oi_1", {"A1": "A", "B1": "B"}, {"A2": 0}, "Y"))
    with pytest.raises(BlockError, match=r"op12_a21oi_1 with \{'A2': 0\} does not compute \$_NOR_"):
        generate.check_gates(library)


def test_a_three_input_xor_maps_onto_library_cells_only(library, tmp_path):
    block = Block("op12_block_0", [passing(index) for index in range(WIDTH)])
    table = {word: bin(word).count("1") % 2 for word in range(1 << WIDTH)}  # Out[0] = In[0] ^ In[1] ^ In[2]
    module = build(block, table, tmp_path)
    assert {cell for cell, _, _ in module.instances} <= {"op12_a21oi_1", "op12_ha_1", "op12_inv_1", "op12_conb_1"}
    assert any(cell == "op12_ha_1" for cell, _, _ in block.stage2)


# STAGE 2

def test_stage_two_meets_its_rule_at_every_word(chain):
    blocks, _ = chain
    for block in blocks:
        words = {value: generate.code(block.word(value)) for value in range(1 << WIDTH)}
        for value, word in words.items():
            assert block.table[word] == value
            for unit, mask, wrong in generate.wrong_words(block, value):
                assert block.table[generate.code(wrong)] != value, (block.name, unit.name, mask)


@pytest.mark.parametrize("ones, free, expected", [
    ({0b01, 0b11}, set(), [(0b01, 0b01)]),  # W[0]
    ({0b11}, {0b01}, [(0b01, 0b01)]),  # a free word lets the cover drop W[1]
    (set(), {0b11}, []),
])
def test_cover(ones, free, expected):
    assert generate.cover(ones, free, 2) == expected


# PROOF

def test_the_chain_is_proved(chain, functions):
    _, modules = chain
    for module in proof.blocks_of(modules):
        assert proof.prove_block(module, functions) == [], module.name


def test_a_stage_two_that_meets_only_the_single_bit_rule_is_refused(library, functions, tmp_path):
    # Design review S2, worked on op12_fa_1's two outputs: a table that keeps Out off x for one wrong bit but gives
    # x back where COUT and SUM are both wrong.
    block = group("op12_block_0", library["op12_fa_1"])
    table = specify(block)
    reachable = {generate.code(block.word(value)) for value in range(1 << WIDTH)}
    single = {}
    for value in range(1 << WIDTH):
        for _, mask, wrong in generate.wrong_words(block, value):
            if bin(mask).count("1") == 1:
                single.setdefault(generate.code(wrong), set()).add(value)
    start, count = block.spans()["s1_op12_fa_1"]
    both = sum(1 << (start + offset) for offset in range(count))
    given = 0
    for value in range(1 << WIDTH):
        word = generate.code(block.word(value)) ^ both
        if word not in reachable and value not in single.get(word, set()):
            table[word] = value
            given += 1
    assert given
    faults = proof.prove_block(build(block, table, tmp_path), functions)
    assert faults and all("s1_op12_fa_1 wrong on W[0] W[1]" in fault for fault in faults)


def test_a_dropped_output_bit_gives_a_counterexample(chain, functions):
    _, modules = chain
    module = proof.blocks_of(modules)[1]
    dropped = proof.Module(module.name, module.instances, module.assigns | {"Out[1]": "lo"})
    dropped.instances = [(cell, instance, {pin: "gone" if net == "Out[1]" else net for pin, net in wiring.items()})
                         for cell, instance, wiring in module.instances]
    if not any(cell == generate.TIE for cell, _, _ in dropped.instances):
        dropped.instances.append((generate.TIE, "tie", {"HI": "hi", "LO": "lo"}))
    faults = proof.prove_block(dropped, functions)
    assert any(re.fullmatch(rf"counterexample: {module.name} In=[01]{{3}} gives Out=[01]{{3}}", fault)
               for fault in faults)


def test_an_undecided_proof_fails(chain, functions):
    class Undecided(z3.Solver):
        def check(self, *arguments):
            return z3.unknown

        def reason_unknown(self):
            return "stubbed"

    _, modules = chain
    with pytest.raises(BlockError, match="z3 gave no answer: stubbed"):
        proof.prove_block(proof.blocks_of(modules)[0], functions, Undecided)


def test_a_net_with_no_driver_fails(chain, functions):
    _, modules = chain
    module = proof.blocks_of(modules)[0]
    cut = proof.Module(module.name, [entry for entry in module.instances if "Out[0]" not in entry[2].values()],
                       {target: source for target, source in module.assigns.items() if target != "Out[0]"})
    with pytest.raises(BlockError, match="net Out\\[0\\] has no driver"):
        proof.prove_block(cut, functions)


def test_a_stage_two_that_reads_the_input_word_fails(chain, functions):
    _, modules = chain
    module = proof.blocks_of(modules)[2]
    cell, instance, wiring = next(entry for entry in module.instances if entry[1].startswith("s2_"))
    pin = next(pin for pin, net in wiring.items() if net.startswith("W["))
    bypass = proof.Module(module.name, [entry if entry[1] != instance else (cell, instance, wiring | {pin: "In[0]"})
                                        for entry in module.instances], module.assigns)
    with pytest.raises(BlockError, match=f"stage-2 instance {instance} reads the input word"):
        proof.prove_block(bypass, functions)


@pytest.mark.parametrize("line", ["wire;;", "op12_inv_1 u0 (A, Y);", "module broken"])
def test_a_garbled_netlist_fails(tmp_path, line):
    path = tmp_path / "chain.v"
    path.write_text(f"module op12_block_0 (In, Out);\n  {line}\nendmodule\n")
    with pytest.raises(BlockError):
        proof.read_netlist(path)


def test_an_unended_module_fails(tmp_path):
    path = tmp_path / "chain.v"
    path.write_text("module op12_block_0 (In, Out);\n  input [2:0] In;\n")
    with pytest.raises(BlockError, match="is not ended"):
        proof.read_netlist(path)


# HAND CHECK

# The inverters' block worked out by hand: its four drives side by side, W = (!In[0] four times, In[1], In[2]), and
# stage 2 must give In back.
INVERTER_WORDS = {value: (1 - (value & 1),) * 4 + (value >> 1 & 1, value >> 2 & 1) for value in range(8)}


def test_the_inverter_block_against_a_table_written_by_hand(chain, functions):
    assert INVERTER_WORDS[0b000] == (1, 1, 1, 1, 0, 0) and INVERTER_WORDS[0b101] == (0, 0, 0, 0, 0, 1)
    blocks, modules = chain
    block = next(block for block in blocks if block.units[0].name == "s1_op12_inv_1")
    module = modules[block.name]
    for value, word in INVERTER_WORDS.items():
        assert block.word(value) == word
        assert proof.simulate(module, functions, value) == value
    # one flipped bit of W, simulated on the netlist with the stage-1 output forced
    circuit = proof.Circuit(module, functions)
    for value, word in INVERTER_WORDS.items():
        for flip in range(len(word)):
            leaves = {f"W[{bit}]": word[bit] ^ (bit == flip) for bit in range(len(word))}
            out = sum(circuit.value(f"Out[{bit}]", leaves) << bit for bit in range(WIDTH))
            assert out != value, (value, flip)


# OUT NETS IN STAGE 2

def test_no_generated_block_reads_its_own_out_nets(chain):
    blocks, _ = chain
    assert any(block.stage2 for block in blocks)
    for block in blocks:
        assert generate.out_net_readers(block) == [], block.name


def planted(assigned):
    """A block of one stage-1 inverter whose stage 2 reads its own Out[0]: Out[0] = !W[0], Out[1] = NAND(Out[0],
    W[1]) = W[0] | !W[1], which is not In[1], but the rule is about wiring, not function. With assigned, Out[0] is
    assigned from an inner net."""
    first = "n5" if assigned else "Out[0]"
    block = generate.Block("op12_block_9", [])
    block.stage2 = [("op12_inv_1", "s2_0", {"A": "W[0]", "Y": first}),
                    ("op12_a21oi_1", "s2_1", {"A1": first, "A2": "W[1]", "B1": "lo", "Y": "Out[1]"})]
    block.assigns = [("Out[0]", "n5")] if assigned else []
    return block


@pytest.mark.parametrize("assigned", [False, True])
def test_a_cover_that_reads_its_own_out_net_is_found_and_copied(assigned):
    block = planted(assigned)
    net = "n5" if assigned else "Out[0]"
    assert generate.out_net_readers(block) == [("s2_1", "A1", net)]
    copied = generate.copy_out_readers(block)
    assert generate.out_net_readers(copied) == []
    assert copied.stage2[1] == ("op12_a21oi_1", "s2_1", {"A1": "n_copy0", "A2": "W[1]", "B1": "lo", "Y": "Out[1]"})
    assert copied.stage2[2] == ("op12_inv_1", "s2_2", {"A": "W[0]", "Y": "n_copy0"})
    assert copied.stage2[0] == ("op12_inv_1", "s2_0", {"A": "W[0]", "Y": net})


def test_a_copied_block_computes_what_it_did(chain, functions, tmp_path):
    blocks, modules = chain
    block = next(block for block in blocks if any(instance.endswith(("_copy0",)) or "n_copy0" in wiring.values()
                                                  for _, instance, wiring in block.stage2))
    path = tmp_path / "copied.v"
    path.write_text("\n".join(generate.block_verilog(block)))
    module = proof.read_netlist(path)[block.name]
    assert [proof.simulate(module, functions, value) for value in range(8)] == list(range(8))
    assert proof.prove_block(module, functions) == []


# CHECKING ON ONE OUT BIT

def test_each_block_checks_on_one_bit_where_its_cell_allows(chain):
    blocks, _ = chain
    found = {block.units[0].cell.name: block.check for block in blocks}
    assert found == {"op12_buf_2": (1,), "op12_inv_1": (0,), "op12_fa_1": (0,), "op12_ha_1": (0,),
                     "op12_pri_1": (2,), "op12_a21oi_1": (0, 1, 2), "op12_maj3_1": (0, 1, 2)}


@pytest.mark.parametrize("name", ["op12_a21oi_1", "op12_maj3_1"])
def test_the_three_input_cells_cannot_check_on_one_bit(library, name):
    block = generate.group("op12_block_0", library[name])
    assert all(generate.specify_checked(block, (bit,)) is None for bit in range(WIDTH))
    assert generate.specify_checked(block, (0, 1)) is not None


def test_a_blocks_pass_bits_outside_its_checking_are_wires(chain):
    blocks, _ = chain
    text = "\n".join(line for block in blocks for line in generate.block_verilog(block))
    modules = generate.block_modules(text)
    for block in blocks:
        expected = tuple(sorted(set(generate.pass_bits(block)) - set(block.check)))
        assert modules[block.name][2] == block.check and modules[block.name][3] == expected, block.name


@pytest.mark.parametrize("name", ["op12_ha_1", "op12_pri_1", "op12_fa_1"])
def test_a_checked_table_moves_only_its_check_bit_off_the_wires(library, name, tmp_path):
    block = generate.choose_check(generate.group("op12_block_0", library[name]), tmp_path)
    (check,) = block.check
    passing = generate.pass_bits(block)
    for wrong, value in block.table.items():
        for bit, index in passing.items():
            if bit != check:
                assert value >> bit & 1 == wrong >> index & 1, (wrong, value)


# DRIVES OF ONE FUNCTION IN ONE BLOCK

def test_drives_of_one_function_share_a_block(library):
    groups = generate.functions(library)
    assert groups["op12_inv_1"] == ["op12_inv_1", "op12_inv_2", "op12_inv_4", "op12_inv_8"]
    assert groups["op12_buf_2"] == ["op12_buf_2", "op12_buf_4"]
    assert all(len(names) == 1 for first, names in groups.items() if first not in ("op12_inv_1", "op12_buf_2"))


def test_a_wrong_output_of_either_of_two_drives_is_caught(library, functions, tmp_path):
    block = generate.choose_check(generate.group("op12_block_0", library["op12_inv_1"], library["op12_inv_2"]),
                                  tmp_path / "yosys")
    generate.map_stage2(block, generate.synthesise(block, block.table, tmp_path / "yosys"))
    path = tmp_path / "two.v"
    path.write_text("\n".join(generate.block_verilog(block)))
    module = proof.read_netlist(path)[block.name]
    assert proof.prove_block(module, functions) == []
    units = [name for name, _ in proof.Circuit(module, functions).units()]
    assert {"s1_op12_inv_1", "s1_op12_inv_2"} <= set(units)

    # A stage 2 that reads the first drive's W bit wherever it read the second's never sees the second go wrong.
    second = next(nets[0] for name, nets in proof.Circuit(module, functions).units() if name == "s1_op12_inv_2")
    first = next(nets[0] for name, nets in proof.Circuit(module, functions).units() if name == "s1_op12_inv_1")
    blind = proof.Module(module.name, [(cell, instance, {pin: first if net == second and not instance.startswith("s1_")
                                                         else net for pin, net in wiring.items()})
                                       for cell, instance, wiring in module.instances], module.assigns)
    faults = proof.prove_block(blind, functions)
    assert any("with s1_op12_inv_2 wrong" in fault for fault in faults)
