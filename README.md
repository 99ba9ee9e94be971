# OPTAL

OPTAL (Open Placement and Transistor Auto-Layout) turns a hand-written CDL subcircuit into a finished SKY130
standard cell on a 12-track row of 4.08 um with a 0.46 um site. Each cell is folded, placed as one row of gate
columns, drawn through laygo2 grids and templates, routed on li1 and met1 by our own grid router, and written as
GDS, LEF and a Verilog model. The library is signed off by the machine's `signoff` command.

## Commands

Both commands start from a clean clone and need no set-up beyond the tools below.

| command | what it does |
|---|---|
| `make` | creates `.venv`, builds every cell, extracts it with `signoff extract`, characterises it at the three corners, writes the Verilog models and runs `signoff run signoff/op12.toml`; fails when sign-off fails |
| `make test` | creates `.venv` if needed, reads the cells, extractions and routed chain that `make` built (remaking a step only where its stamp in `build/stamps/` is missing or older than what it reads), extracts the kit cells that the datasheets compare with, runs the datasheet bench into `build/datasheets/`, and runs the pytest suite |

The steps of `make` can be run alone:

| target | writes |
|---|---|
| `make cells` | `build/gds/`, `build/lef/` |
| `make extract` | `build/extracted/NAME.spice`, the netlists that sign-off also simulates |
| `make lib` | `build/lib/op12_tt_027C_1v80.lib`, `build/lib/op12_ss_125C_1v60.lib` |
| `make lib-ff` | `build/lib/op12_ff_n40C_1v95.lib` |
| `make verilog` | `build/verilog/`, with specify delays from the typical Liberty |
| `make block` | `build/block/chain.v`, the chain of proof blocks with the maps of `flow/chain_maps.toml` between them |
| `make proof` | the z3 proof of every block and of the whole chain; fails with a counterexample |
| `make block-routed` | `build/block/6_final.odb` and `.gds`, the chain placed and routed by OpenROAD (see `flow/README.md`) |
| `make datasheets` | `doc/datasheets/` (or the folder given as `DATASHEETS=`), each cell beside the nearest sky130_fd_sc_hd cell |
| `make views` | copies LEF, Verilog and Liberty into the committed `lef/`, `verilog/` and `lib/` |
| `make maps` | `flow/chain_maps.toml`, each block's transitions ranked alone on the chain that `make chain` last built (a design step, not run by `make`) |

Sign-off's rebuilt check compares the committed views with `build/`, so `make views` follows any change that
alters a view.

## Cells

Gates sit on the site boundaries (x = 0.46 k) and the diffusion contacts between them at the site centres. A gate
next to the cell side or a diffusion break moves 10 nm away from it, and the outermost contact of a diffusion
sits 0.21 um from its gate, so a gate keeps 0.47 um from the side and a break keeps 0.94 um between gate centres.
Gate contacts stay on the boundary, which is the input pin's li1 track. A cell of g gate columns is g + 1 sites
wide, plus one column for each break, plus one for each gate that would have to move away from both of its sides
(the gate of a diffusion that holds a single gate, such as op12_inv_1's).

The table compares the cells before this template and after it, beside the kit's cell of the same name. Sites
and met1 jumpers are as `make cells` printed them at 4012a4b and at ff9398c. Delays come from the datasheet runs at
the same two commits, and are the slowest arc into a fanout-of-4 load at tt, 1.80 V and 27 C.

| cell | sites before | sites now | kit sites | met1 jumpers before | met1 jumpers now | slowest delay before (ps) | slowest delay now (ps) | kit slowest delay (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| op12_inv_1 | 3 | 3 | 3 | 0 | 0 | 118.0 | 118.2 | 111.7 |
| op12_a21oi_1 | 5 | 4 | 4 | 0 | 2 | 263.2 | 254.4 | 242.0 |
| op12_maj3_1 | 8 | 7 | 8 | 3 | 9 | 293.1 | 294.2 | 447.7 |
| op12_fa_1 | 18 | 17 | 16 | 8 | 20 | 894.2 | 904.7 | 778.4 |
| op12_conb_1 | 4 | 3 | 3 | 0 | 0 | | | |
| op12_tap_1 | 1 | 1 | | 0 | 0 | | | |

The pin access that the routed block needed (design review, F1) came after this comparison. It left every width as
it was and took op12_fa_1 to 23 met1 jumpers, as `make cells` printed them at the commit that added it.

op12_fill_1, added after this comparison, is one site of rails, wells and implants with no device, which fills
gaps in a row (two cells one site apart would otherwise leave their nwells under nwell.2a).

The four cells added next are compared below with the kit's nearest cells, from the datasheet run at d48dd62
(tt, 1.80 V, 27 C, fanout-of-4 loads, leakage at 125 C). op12_pri_1 stands beside sky130_fd_sc_hd__and2b_1 for
GRANT and sky130_fd_sc_hd__or2_1 for KILL_OUT, and its KILL_IN, which drives three gates, loads its driver with
4.8 fF against 2.1 fF for REQ.

| cell | sites, ours / kit | slowest delay (ps), ours / kit | largest internal energy (fJ), ours / kit | leakage at 125 C (nW), ours / kit |
|---|---|---|---|---|---|---|---|---|
| op12_inv_4 | 5 / 5 | 111.2 / 108.5 | 26.3 / 25.4 | 0.248 / 0.246 |
| op12_buf_2 | 5 / 4 | 129.2 / 144.4 | 21.6 / 17.7 | 0.200 / 0.177 |
| op12_ha_1 | 10 / 10 | 449.3 / 362.3 | 21.0 / 15.8 | 0.276 / 0.248 |
| op12_pri_1 | 7 / 6 and 5 | 372.2 / 237.2 and 268.1 | 34.8 / 17.0 and 13.3 | 0.222 / 0.152 and 0.109 |

op12_inv_4 and op12_buf_2 are the first cells whose devices fold. op12_inv_4's n 2.6 um cannot split into the
least three fingers on the 5 nm grid, so it takes four of 0.65 um, as its p 4.0 um takes four of 1.0 um, and both
fill the same four gate columns. op12_buf_2 draws every finger at n 0.65 um and p 1.0 um so that its three gates
share one diffusion, but at 4 sites the router leaves X and ab crowding each other, so it is one site wider than
the kit's, a miss listed in `build/report/width_misses.txt`.

op12_fa_1 misses the template's 16 sites. None of the placements of the least width routes with our router,
because the cell side and the second column of a break no longer give li1 a track through the gate contact
channel, so the build widens its break by one column (design review, T3). `tests/test_width.py` lists the miss in
`build/report/width_misses.txt`, which CI prints.

### Drives and the hvtp band

op12_inv_2, op12_inv_8 and op12_buf_4 are the first drives of the second release. Each is its own CDL, written from
its logic, whose wide devices the folder splits into fingers of n 0.65 um and p 1.0 um. op12_buf_4 keeps the _1
input inverter, so its input loads its driver about as op12_buf_2's does. op12_inv_8 keeps the specification's
default pfet_01v8 pull-ups, because a high drive is where speed counts, and the others use pfet_01v8_hvt as the rest
of the library does (see the leakage study). The figures are from the datasheet run at ea297d7 (tt, 1.80 V, 27 C,
fanout-of-4 loads, leakage at 125 C), each beside the kit cell of the same name.

| cell | pull-ups | sites, ours / kit | slowest delay (ps), ours / kit | largest internal energy (fJ), ours / kit | leakage at 125 C (nW), ours / kit |
|---|---|---|---|---|---|
| op12_inv_2 | pfet_01v8_hvt | 3 / 3 | 114.1 / 106.3 | 14.6 / 12.3 | 0.134 / 0.123 |
| op12_inv_8 | pfet_01v8 | 9 / 9 | 85.8 / 108.5 | 53.5 / 51.1 | 207 / 0.492 |
| op12_buf_4 | pfet_01v8_hvt | 7 / 6 | 162.1 / 150.7 | 34.9 / 30.9 | 0.340 / 0.322 |

op12_buf_4 is one site wider than its template count of 6, for the reason that keeps op12_buf_2 wide, and is listed in
`build/report/width_misses.txt`.

A cell with pfet_01v8 pull-ups draws no hvtp. The hvtp band of the other cells used to reach the row border, and
corner to corner across the border such a band met the band of a cell in the next row beside a cell without one
(design review A4). The band now stops half of hvtp.2 (0.19 um) under the border, so the bands of two rows always
stand hvtp.2 apart, and it still runs the full width of the cell, so bands of neighbours in one row merge. Because
the band must enclose the p gates by hvtp.3 (0.18 um), the p band now ends at 3.71 um instead of 3.805 um and the
widest p finger is 1.305 um instead of 1.4 um. No cell had a finger wider than 1.0 um, but every p finger moved down
by 95 nm, so every cell was rebuilt and characterised again. After the move op12_ha_1 routed at its 10 sites only with
more rip-up passes, so a placement that leaves no more than four nets crowding after 8 passes is routed again with 24.
In the datasheet run at ea297d7 the slowest delays moved from -0.9 % (op12_fa_1 and op12_inv_4) to +3.4 % (op12_pri_1's KILL_IN to
GRANT rise, 372.2 to 385.0 ps) against the run at 5ff86ee, and op12_ha_1's by +2.8 % (449.3 to 461.7 ps). A cell
that mixes the two pfet kinds is refused with a message, since its band would cover every pfet. `signoff`'s
abutment passes with op12_inv_8 beside every hvt cell in every flip, in `signoff run` on the tree of ea297d7.

### Widths of the library and of cells that users write

The fingers of a folded device are separate edges of the placement graph. They are laid in index order, which
loses nothing since they are equal, but they need not stand side by side. o21ai_2's pull-ups, Y to VPWR, VPWR to
pa and pa to Y, two fingers each, then take one trail with no break, and its template's count is 7 sites, where
keeping each pair together cost a break and 8 sites (the router still builds it at 8, below). The brute-force count of breaks, which the placer must meet for every netlist of up to ten
devices, follows the same rule, and it now runs over the set of fingers laid instead of over every pairing of n and
p fingers, so the 26 netlists take 97 s on one core and none is a miss.

`tests/cases/logic/` holds netlists that users write, each from its logic: series stacks of three (nand3, nor3),
AOI and OAI cells with two and three inputs a group (a31oi, aoi22, o21ai, o22ai, o31ai), an XOR and an XNOR in two
stages, a 2:1 inverting mux and folded _2 versions (a21oi_2, nand2_2, nor2_2, o21ai_2). The table gives every library
cell and every case as built on the tree of the landing of this change, from `build/report/widths.txt`, which the
tests write and CI prints, beside the kit's cell of the same function in its own sites of 0.46 um.

| cell | template's count | built | met1 jumpers | kit |
|---|---|---|---|---|
| op12_inv_1 | 3 | 3 | 0 | 3 (inv_1) |
| op12_a21oi_1 | 4 | 4 | 2 | 4 (a21oi_1) |
| op12_maj3_1 | 7 | 7 | 9 | 8 (maj3_1) |
| op12_fa_1 | 16 | 17 | 23 | 16 (fa_1) |
| op12_inv_4 | 5 | 5 | 5 | 5 (inv_4) |
| op12_buf_2 | 4 | 5 | 4 | 4 (buf_2) |
| op12_conb_1 | 3 | 3 | 0 | 3 (conb_1) |
| op12_ha_1 | 10 | 10 | 25 | 10 (ha_1) |
| op12_pri_1 | 7 | 7 | 10 | none |
| op12_tap_1, op12_fill_1 | 1 | 1 | 0 | 1 (tap_1, fill_1) |
| a21oi | 4 | 4 | 2 | 4 (a21oi_1) |
| a21oi_2 | 7 | 8 | 12 | 7 (a21oi_2) |
| a31oi | 5 | 5 | 2 | 5 (a31oi_1) |
| and2 | 6 | 6 | 1 | 5 (and2_1) |
| aoi22 | 5 | 5 | 6 | 6 (a22oi_1) |
| buf | 3 | 4 | 4 | 3 (buf_1) |
| inv_nand2 | 6 | 6 | 0 | none |
| inv_wide | 5 | 5 | 5 | 5 (inv_4) |
| mux2i | 9 | 9 | 2 | 8 (mux2i_1) |
| nand2 | 3 | 3 | 2 | 3 (nand2_1) |
| nand2_2 | 5 | 6 | 0 | 5 (nand2_2) |
| nand3 | 4 | 4 | 2 | 4 (nand3_1) |
| nor2 | 3 | 4 | 0 | 3 (nor2_1) |
| nor2_2 | 5 | 5 | 4 | 5 (nor2_2) |
| nor3 | 4 | 5 | 0 | 4 (nor3_1) |
| o21ai | 4 | 5 | 2 | 4 (o21ai_1) |
| o21ai_2 | 7 | 8 | 5 | 7 (o21ai_2) |
| o22ai | 5 | 6 | 0 | 5 (o22ai_1) |
| o31ai | 5 | 5 | 2 | 6 (o31ai_1) |
| xnor2 | 7 | 7 | 4 | 7 (xnor2_1) |
| xor2 | 8 | 8 | 10 | 7 (xor2_1) |

Ten cells are built wider than the template's count, and `build/report/width_misses.txt` lists each with the
errors of its placements at that count. The router did not learn to route them. What was tried: more rip-up passes
(op12_buf_2 still crowds after 40, op12_fa_1 after 24), and for nor2 every one of the 16 ways to reserve the escape
of its two input pins. nor2's Y routes at 3 sites once no way out is asked for its pins, but with any reservation
either Y finds no path or a pin is left without a way out of the block router's via pad, because Y's met1 jumper
crosses the channel one site from each input pin. The ways that the plan names and that were not tried are met1
across the cell on the horizontal tracks, a net order chosen by the router, pins chosen with the routes (an input
pin moved along its gate's track), and a second li1 crossing at a break. No library cell changed, so the routed
block and the datasheets are those of the chain's landing (7 rows of 64 sites, 85.7 % with taps, the detailed
router's violations 115, 51, 56, 0).

The build checks NPC itself. Magic reads GDS with NPC ignored, and the kit's KLayout deck checks NPC around poly
contacts only inside areaid.ce, so `signoff` drc would pass a cell whose NPC misses its gate contacts (design
review N1). `make cells` therefore measures every licon over poly in each GDS that it writes and stops where NPC
encloses one by less than licon.15 (0.10 um) on any side, naming the cell, the contact and the shortfall
(`optal.npc`, which also runs alone as `python -m optal.npc build/gds/*.gds`). npc.1 and npc.2 stay with the kit's
deck. The row `release1:npc_licon_15` in `signoff/pending` says why this check is ours, and it stays until
`signoff` can judge NPC.

## Characterisation

Every cell is simulated by ngspice on the netlist that `signoff extract` writes, with the kit's
`libs.tech/combined` models. Each corner is a section of the specification's table.

| corner | process | VPWR | temperature |
|---|---|---|---|
| tt_027C_1v80 | tt | 1.80 V | 27 C |
| ss_125C_1v60 | ss | 1.60 V | 125 C |
| ff_n40C_1v95 | ff | 1.95 V | -40 C |

At 1.60 V a path of these cells can be slower at -40 C than at 125 C, so the ss_125C_1v60 view does not bound delay,
slew or max_capacitance at -40 C. No shipped view covers the slow process at -40 C.

The input is a straight ramp. Delays are taken at 50 % and slews from 20 % to 80 %, on 7 slews (0.01 to 1.5 ns) by
7 loads (0.0005 to 0.176 pF). Every side state that lets an input through to an output is simulated. An arc with
one such state has one timing group. An arc with more has one timing group and one internal power group for each
state, with its `when`, its `sdf_cond` and the timing sense that the output takes in that state, as below for
op12_ha_1's SUM from A. `signoff`'s arcs check holds each group to the slowest state that its `when` allows. Each
transient starts from the DC operating point with the related input at the level it leaves and moves that input
once, so that every internal node starts where an input held for any time leaves it, and every output carries the
same load. Internal energy is the supply energy of an edge less leakage and less the energy the load gained where
the output rises. Pin capacitance is the charge that the input draws over its edge's transient, over its swing, at
0.0531 ns and 0.0005 pF. An output's max_capacitance is
the load at which its slowest output slew reaches the 1.5 ns maximum transition, or the table's largest load where
none does. An output that no timing arc reaches (HI and LO of op12_conb_1) has no slew to limit, so its
max_capacitance is the table's largest load, 0.176 pF. Leakage is the DC operating point of every input vector.
The operating point meets each supply current only to ngspice's abstol (1 pA), so a reading under abstol times
VPWR (1.8 pW at tt) is written as that floor. The Verilog specify delays are the typical table's entries at 0.0531
ns and 0.0035 pF, the slowest of an arc's groups there.

| `when` | `sdf_cond` | timing sense | SUM rise at ss, 0.1224 ns, 0.0035 pF (Liberty) | the same in a deck of its own |
|---|---|---|---|---|
| `!B` | `B == 1'b0` | positive_unate | 0.3005 ns | 0.3001 ns |
| `B` | `B == 1'b1` | negative_unate | 0.6526 ns | 0.6523 ns |

The deck of its own (`tests/test_char.py`) places two extracted op12_ha_1 side by side, one with B low and A rising
and one with B high and A falling, and lets ngspice measure each delay; the figures are from that test on the tree
of ce2165f. Another deck of the same file simulates op12_maj3_1 A to X when B&!C, op12_fa_1 A to COUT when B&!CIN
and op12_a21oi_1 A1 to Y at tt, 0.01 ns and 0.0005 pF, each from the DC operating point of its held input, and holds
the typical Liberty to 5 % or 2 ps there. In these cells a series-stack node that one edge leaves floating keeps its
charge for about a microsecond, so a table taken soon after the opposite edge comes out fast. The datasheet bench
starts its edges the same way, and in its run at ce2165f the slowest fanout-of-4 delays moved by at most +2.0 %
against the run at ea297d7 (op12_a21oi_1, 253.1 to 258.2 ps, and the kit's a21oi_1 by as much, 242.0 to 246.8
ps). The library holds 45 timing groups for 26 arcs, and `signoff`'s arcs check simulated 753 items at the three
corners, all passed, in `signoff run` in the CI run of ce2165f.

A cell's trials run in ngspice sessions of up to 600 transients, each session in its own folder with one thread.
Between trials the session alters the input sources and the loads in place, since a `reset` would parse the kit's
models again. The largest time step is 5 ps, a fiftieth of the input ramp, or a hundredth of the time given to
settle the load, whichever is longest. A window whose output has not settled within 0.5 % of its rail runs again
with three times the time to settle its load at the same step, twice at most, and then fails.

## Proof block

The library is proved in a chain of self-checking blocks after the cell-validation paper (Circuit Design for
Testing Standard Cell Libraries, section 3). Each block takes a 3-bit word In. Stage 1 is one row cell with
logic under test, on the input word, with the fewest pass-through bits of In that make its word W injective
(the lowest bits first among sets of one size).
Stage 2 gives In back from W. It is specified at every word that one stage-1 cell or pass-through bit can make
wrong, in any combination of its outputs, where it must give an Out other than every input that word could have
come from. The generator puts all of a block's checking on one Out bit where it can: at every such wrong word the
other Out bits are their pass-through wires or, for a bit with no pass-through, the bit of the nearest input that
the word could have come from. The pass-through bits outside the checking are then plain wires from In to Out. Of
the bits that can carry the checking alone, the one whose stage 2 is smallest is taken. The cells of op12_a21oi_1
and op12_maj3_1 read all three bits, and no one bit can carry their checking. A version that checked them on two
bits with the third a wire put exclusive-or logic on the path of their aligned transition and gave 30.1 % at ss
and 29.7 % at ff in our own run of the chain bench, so these two blocks keep the earlier rule: every bit may check,
at the input whose W is nearest. Every other word is free. The generator covers each Out bit in two levels over the
free words, Yosys and ABC (`abc -g NAND,NOR,XOR`) turn the cover into generic gates, and each gate is put on a
library cell, which is first checked against its Liberty function:

| gate | cell |
|---|---|
| NOT | op12_inv_1 |
| NAND2 | op12_a21oi_1 with B1 tied low |
| NOR2 | op12_a21oi_1 with A2 tied high |
| XOR2 | SUM of op12_ha_1 |

Ties come from one op12_conb_1 in each block. No gate of stage 2 reads an Out net of its own block: where the
cover reuses one, the gate that drives it is copied, because the Out net carries the routed load to the next
block (design review A11). `make proof` reads the chain's netlist and the typical Liberty's
functions, and asks z3, for every block, for an input whose Out is not In, and for an input and a wrong combination
of one stage-1 unit's outputs that gives In back. It then asks for an input whose chain Out, through every block
and map, is not that input. Only unsat passes. A sat answer prints the counterexample, and an answer of unknown
within z3's resource limit fails.

### Aligned chain

The blocks are chained, Out of one into In of the next, through a fixed map of the word between each pair: a
permutation of the bits (wires) and an inversion of some of them (op12_inv_1). OpenSTA prices each block at about
its own slowest transition, and the blocks are slow on different words, so with the same word in every block no
transition drives OpenSTA's longest path (design review A1). The maps are chosen so that one single-bit transition
of the chain's In reaches every block as that block's slowest single-bit transition. After the last block a map
restores the word, with op12_inv_1 on the bits it inverts and op12_buf_2 on the others, so that the chain's Out is
its In and no port of the chain is a wire from another.

`make maps` (`optal.block.align`) ranks each block alone. For every block and for ss_125C_1v60 and ff_n40C_1v95
it writes a deck of the block's cells from the routed chain, with their extracted netlists, the SPEF capacitance
of every net the block drives, the Liberty capacitance of the pins outside the block that its Out nets feed, and
ideal ramps of the chain's slew on its In. The deck walks all 24 single-bit transitions. A transition is scored by
its changed bit's own delay, from the In bit's 50 % crossing to the last 50 % crossing of the Out bit, and only
where no other Out bit crosses 50 % in the step, since such a pulse would travel down the chain (design review
A9). A block may align only a transition that switches an output of its cell under test and changes a bit that
is not a wire, and where it can, one off its checking bit, so that the aligned bit's logic is not the checking's
(design review A12). The chosen transition has the largest delay at both corners, each taken as a share of that
corner's slowest.

The transitions fix where each map sends the changed bit and which bits it inverts, but the other two bits may go
either way, and the blocks may stand in any order with the one-input cells first. OpenSTA's longest path can cross
bits inside a block, so `make maps` also times every block alone in OpenSTA, from each In bit to each Out bit
with the chain's slew and 5 fF on each Out bit, and takes the order and the maps whose longest path through the
chain exceeds the aligned path least at the worse corner. `flow/chain_maps.toml` holds the blocks in that order,
each block's ranking, its choice and the map after it, names its generator, and records the digest of each
block's netlist, so that `make block` refuses maps that were chosen for other blocks. The maps change the
routing and so the loads, so the ranking was made twice: first on the chain without maps, then on the first
aligned chain, as the plan asks.

The chain below was written and proved by `make proof` on the tree of ea297d7, with the maps of
`flow/chain_maps.toml`, and the areas are those that `make block` printed. Drives of one function stand side by side
in one stage 1 on the same bits (the paper's stage 1 holds every cell under test in parallel), and stage 2 must
give an Out other than In for a wrong output of any one of them, so the chain grows with the library's functions and
not with its drives. Where a block's Out bit is a wire, the block is a wire for that bit.

| block | stage 1 | W (bits) | checking on | stage-2 cells | instances | area by LEF (um2) | aligned transition of its In |
|---|---|---|---|---|---|---|---|---|
| op12_block_0 | op12_buf_2, op12_buf_4, In[1], In[2] | 4 | Out[1] | 4 | 7 | 78.8 | 000 to 001 |
| op12_block_1 | op12_inv_1, op12_inv_2, op12_inv_4, op12_inv_8, In[1], In[2] | 6 | Out[0] | 12 | 17 | 127.6 | 000 to 001 |
| op12_block_2 | op12_pri_1, In[0], In[2] | 4 | Out[2] | 7 | 9 | 78.8 | 110 to 100 |
| op12_block_3 | op12_ha_1, In[0], In[2] | 4 | Out[0] | 4 | 6 | 75.1 | 110 to 100 |
| op12_block_4 | op12_maj3_1, In[0], In[1], In[2] | 4 | every bit | 18 | 20 | 170.8 | 100 to 101 |
| op12_block_5 | op12_a21oi_1, In[0], In[1], In[2] | 4 | every bit | 13 | 15 | 129.5 | 010 to 011 |
| op12_block_6 | op12_fa_1, In[0], In[1] | 4 | Out[0] | 14 | 16 | 148.3 | 100 to 000 |
| six maps and the last | | | | | 12 | 75.1 | |
| chain | | | | | 102 | 884.0 | |

The chain holds 48 op12_a21oi_1, 26 op12_inv_1, 11 op12_ha_1, 7 op12_conb_1, 3 op12_buf_2 and one of each other row
cell with logic. The chain of 82 cells of b395cb7 had a block for each of op12_inv_1 and op12_inv_4.

## Routed block

`make block-routed` places and routes the chain with plain OpenROAD scripts in `flow/`, on 12-track rows of our
site, with op12_fill_1 in every gap and the proved netlist kept exactly. `tapcell -distance 14` puts op12_tap_1 every
27.6 um in a row, with neighbouring rows offset by 13.8 um. After placement the flow measures every cell's diffusion
against LU.2 and LU.3 (15 um from a tap contact on the same well) and stops past them, since `signoff run --early`
does not take a library. KLayout merges our cells' GDS into the block, and `signoff run`'s routed check takes its DRC
and LVS. At the default 85 % the chain of ea297d7 is 8 rows of 70 sites, its farthest diffusion lies 13.895 um from
a tap, and it routes with no violation left (the chain of 5ff86ee without maps was 8 rows of 76 sites). The densest
block of that chain that routed clean was 94.6 %, and a denser one failed detailed placement,
not routing. `flow/README.md` gives the figures of each run.

## Chain bench

`make chain` extracts the routed block's wires with OpenRCX (`flow/parasitics.tcl`, the kit platform's rules from
`$FLOW_HOME`) and runs `optal.block.chain`. That writes `build/chain/chain.sp`, an ngspice deck that instantiates
every logic cell of the routed netlist by name, so that `signoff` supplies its own extracted cells, and gives each
routed net its SPEF capacitance to ground. The input word In walks through every single-bit transition once each
way (24 steps after holding 000), with a 0.122 ns slew. Each step lasts twice OpenSTA's chain delay at the corner,
which the deck picks by the supply voltage, and at least four input ramps. OpenSTA times the same routed netlist
with the corner's Liberty, the SPEF and the same input slew.

No path is declared false in OpenSTA. An earlier bench declared false the paths through stage-2 nets that z3 showed
unchanged for a transition of one In bit, but in the chain a block's In changes in two or three bits at once behind
a block whose stage 2 pulses, and a stage-1 cell can glitch within one input's edge, so those proofs did not hold
(design review A2). Removing the exceptions left OpenSTA's chain delay unchanged.

The `post` script (`optal.block.post`) reads the waveforms and prints these figures:

| figure | meaning |
|---|---|
| `vectors_missed` | steps at whose end a bit of some block's In or Out, or of the chain's Out, is not within 10 % of a rail, some block's In is not the applied word through the maps before it, some block's Out differs from its In, or the chain's Out is not the applied word |
| `sim_delay_ns` | the largest time over all transitions from the changed In bit's 50 % crossing to the last 50 % crossing of the chain's Out in the step, pulses included |
| `sta_delay_ns` | OpenSTA's longest In-to-Out path at the corner |
| `sta_error_pct` | 100 \|sta - sim\| / sim |

For the step that takes the aligned transition it also prints OpenSTA's delay along that transition and, for each
block, OpenSTA's delay between the drivers of its changed In and Out nets on that path, the simulated delay from
the last crossing of its changed In bit to the last of its Out bit, and the block's delay alone from
`flow/chain_maps.toml`, so that a miss points at a block. A missing or garbled waveform file, a run of another
corner's schedule, or a walk without the aligned transition makes the script fail, and a step whose Out is still
moving at its end gives no delay.

The figures below are from `signoff run` in the CI run of ce2165f, whose Liberty takes every edge from a held input,
with the new drives in their functions' blocks (seven blocks, six maps and the last, 102 cells).

| corner | vectors missed | ngspice delay | OpenSTA delay | error | OpenSTA along the aligned transition | time points |
|---|---|---|---|---|---|---|
| ss_125C_1v60 | 0 | 8.997 ns | 10.477 ns | 16.4 % | 9.843 ns | 10,627 |
| ff_n40C_1v95 | 0 | 4.270 ns | 4.842 ns | 13.4 % | 4.605 ns | 5,002 |

The same run's per-block table, for the aligned transition 000 to 001 of In (ns):

| block | cells | bit | OpenSTA ss | ngspice ss | alone ss | OpenSTA ff | ngspice ff | alone ff |
|---|---|---|---|---|---|---|---|---|---|
| block0 | op12_buf_2, op12_buf_4 | 0 | 0.781 | 0.788 | 0.753 | 0.464 | 0.488 | 0.449 |
| block1 | op12_inv_1, _2, _4, _8 | 0 | 1.209 | 1.126 | 1.006 | 0.558 | 0.499 | 0.514 |
| block2 | op12_pri_1 | 1 | 0.610 | 0.617 | 0.610 | 0.286 | 0.293 | 0.301 |
| block3 | op12_ha_1 | 1 | 1.246 | 0.851 | 0.890 | 0.514 | 0.394 | 0.424 |
| block4 | op12_maj3_1 | 0 | 1.917 | 1.737 | 1.428 | 0.921 | 0.830 | 0.673 |
| block5 | op12_a21oi_1 | 0 | 1.476 | 1.444 | 1.300 | 0.680 | 0.653 | 0.612 |
| block6 | op12_fa_1 | 2 | 2.024 | 1.858 | 1.837 | 0.874 | 0.797 | 0.812 |

The alone columns are each block simulated alone in ngspice when the maps were chosen at ea297d7, as
`flow/chain_maps.toml` records them; the chain was not changed for the new tables. The aligned transition is the
slowest step of the walk at both corners. Along it OpenSTA is 9.4 % over the simulation at ss and 7.8 % at ff, most
of it in the op12_ha_1 block (0.40 ns at ss) and the op12_maj3_1 block (0.18 ns). OpenSTA's longest path leaves the
aligned path for 0.63 ns more at ss. Since the one-input blocks now hold several drives, their aligned bit runs
through the stage-2 logic that tells a wrong drive (0.79 and 1.13 ns at ss, against 0.19 and 0.14 ns for the single
cells of b395cb7), which adds OpenSTA's overestimate of those gates to the path. The error stays over the
specification's 10 % at both corners and open in `signoff/pending`.

Earlier chains: the same chain with the tables of ea297d7, whose input-falling edges followed the rising ones by a
few ns, gave 15.4 % at ss and 12.7 % at ff in `signoff run` on that tree. Each of the following is from `signoff
run` in a CI run: with one Liberty group for each side state, the chain of 82 cells of 8d14359 gave 13.1 % at ss and
10.9 % at ff; with one group an arc, the chain of b395cb7 16.7 % and 19.2 %; the aligned chain of f432f6f (132
cells) 20.2 % and 25.0 %; the chain without maps of 5ff86ee (119 cells) 30.7 % and 34.8 %; and the first chain, of
four blocks and 72 cells with stage 2's XOR on op12_fa_1, 65.3 % and 68.2 %.

## Sign-off

`signoff` is the project's sign-off tool, installed and tested on the machine (read `signoff help`). It is
configured in `signoff/op12.toml`, which includes the locked limits in `signoff/op12.limits.toml`. Its last line
gives the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands on
a row of `signoff/pending`, which also lists every cell, corner, view, block row and planted fault of the
specification that is not built yet.

## Tools

| tool | used for |
|---|---|
| `signoff` | DRC (the kit's KLayout deck and Magic), abutment, LVS, extraction, LEF, originality and model checks |
| Magic, Netgen, KLayout, ngspice | run by `signoff` |
| Yosys with ABC | stage 2 of the proof blocks |
| OpenROAD, KLayout | the routed block |
| sky130A under `$PDK_ROOT` | rule values, layer numbers and models |
| Python 3.11 | the `optal` package; `make` installs laygo2, gdstk, networkx, numpy, PyYAML, matplotlib, z3-solver and pytest at pinned versions into `.venv` |

laygo2 writes GDS only through gdspy, which is not installed, so `optal.views.gds` writes the laygo2 database
with gdstk.

## Layout

| path | contents |
|---|---|
| `cells/NAME/` | the hand-written CDL of each cell and a short description with its logic function |
| `tech/` | the row template, the design-rule table read from the kit, and the layer map |
| `optal/` | netlist reader, folder, placer, drawing, router, view writers, characteriser (`optal.char`), datasheets (`optal.report`) and the chain of proof blocks (`optal.block`) |
| `lef/`, `verilog/`, `lib/` | committed views, each naming its generator on its first line |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table, datasheets and the index of references |
| `tests/` | pytest files; `cases/` holds inputs we wrote |

## CI

`.ci/run` installs what is missing, runs `make`, then `make test`, and prints `signoff/pending` and the lists of
misses in `build/report/`. The specification lets CI take 60 minutes on a 2-core machine, and we hold it to 50. The
runs below were pinned to two cores with `taskset`, each on a clean clone with an empty HOME, on this 8-core
machine on 2026-12-20. The first is of d48dd62, with all eleven cells, the second of 75708a7, which made the
characterisation cheaper, the third of 5ff86ee, which added the datasheet bench to `make test`, the tap check to
the flow and the far_taps fault, the fourth of ff0164c, which added the NPC check and its fault, let `make test`
read what `make` built, and let a fault that patches one cell remake that cell only, the fifth of f432f6f, the
first aligned chain, the sixth of b395cb7, the chain of 82 cells with the generator rules, the seventh of
8d14359, with one Liberty group for each side state, the eighth of e931f09, with folded fingers free to part and
eleven more logic cases, and the ninth of ce2165f, on 2026-12-21, with the drives of ea297d7 and every edge
characterised from a held input (3,528 transients a corner, where the eighth had 1,617). While the ninth ran, a
one-off held-input simulation took three of the machine's other cores. The tenth, of d98e229, and the eleventh,
of a3bc971, each changed only the README after the one before, and both ran with the other six cores idle.

| step | d48dd62 | 75708a7 | 5ff86ee | ff0164c | f432f6f | b395cb7 | 8d14359 | e931f09 | ce2165f | d98e229 | a3bc971 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| setup (venv and pip) | 39 s | 36 s | 42 s | 30 s | 30 s | 32 s | 28 s | 33 s | 46 s | 40 s | 41 s |
| `make`, all steps | 2,693 s | 1,787 s | 1,706 s | 1,294 s | 1,251 s | 1,033 s | 1,072 s | 1,135 s | 1,821 s | 1,623 s | 1,750 s |
| of which `make lib` (tt and ss) | 1,093 s | 392 s | 440 s | 357 s | 328 s | 329 s | 345 s | 420 s | 529 s | 514 s | 545 s |
| of which `make lib-ff` | 482 s | 224 s | 238 s | 189 s | 168 s | 199 s | 213 s | 191 s | 294 s | 249 s | 279 s |
| of which `make block-routed` | 41 s | 44 s | 41 s | 35 s | 31 s | 24 s | 27 s | 24 s | 41 s | 38 s | 43 s |
| of which `make chain` | 4 s | 6 s | 1 s | 1 s | 2 s | 1 s | 2 s | 1 s | 2 s | 2 s | 2 s |
| of which `signoff run` | 957 s | 1,001 s | 865 s (faults 631 s) | 606 s (faults 388 s, 7 faults) | 633 s (faults 409 s, spec 219 s) | 380 s (faults 206 s, spec 160 s) | 406 s (faults 255 s, arcs 149 s) | 377 s (faults 228 s, spec 147 s) | 772 s (faults 482 s, arcs 288 s) | 649 s (faults 375 s, arcs 256 s) | 712 s (faults 427 s, arcs 281 s) |
| `make test` | 767 s (683 tests) | 848 s (689 tests) | 1,053 s (693 tests) | 836 s (714 tests) | 826 s (752 tests) | 766 s (771 tests) | 713 s (792 tests) | 827 s (861 tests) | 1,121 s (912 tests) | 918 s (916 tests) | 1,197 s (916 tests) |
| of which the datasheet bench | | | 354 s | 285 s | 299 s | 273 s | 252 s | 307 s | 443 s | 303 s | 481 s |
| of which pytest | | | 541 s | 540 s | 518 s | 485 s | 453 s | 511 s | 666 s | 604 s | 703 s |
| whole run | about 58 minutes | about 45 minutes | 46 minutes 41 s from clone to the last line | 36 minutes 0 s | 35 minutes 7 s | 30 minutes 31 s | 30 minutes 13 s | 33 minutes 15 s | 49 minutes 48 s | 43 minutes 1 s | 49 minutes 48 s |

The first run passed our 50 minutes. The characterisation then kept every side state and
corner but stopped resetting ngspice between trials (a `reset` parses the kit's models again), took up to 300
trials a session, and let the time step grow with the time given to settle a heavy load. Its ngspice sessions fell
from 3,124 s to 1,210 s over the three corners, and no table entry moved by more than 0.36 % in delay or 1.5 % in
slew (design review D4). `signoff run` is the largest step. Its faults group took 631 s in the run of 5ff86ee, since
each fault rebuilt every cell or routed the block in a copy, and the chain fault simulates the chain at both corners
again. In the run of ff0164c the three faults that patch one cell remake only that cell, and `make test` no longer
builds the cells, extracts them or places and routes the chain again. That run, with the NPC fault added, was 10
minutes 41 s shorter than the run of 5ff86ee (design review N2). The chain of 82 cells of b395cb7 took the chain
bench's spec check and the chain fault down again, to 30 minutes 31 s in all. The runs from f432f6f on shared this 8-core machine with other
work on its other six cores, which is the likely cause of e931f09's slower characterisation (420 s for `make lib`
against 329 s for the same cells at b395cb7). Taking every edge from a held input doubled the transients. With the rest of the machine
idle the run of d98e229 took 43 minutes 1 s and the run of a3bc971 49 minutes 48 s, 12 s inside the 50 we hold CI
to, so the next step that adds work to CI must first take some out.
