# Block flow

The chain of proof blocks is placed and routed by plain OpenROAD scripts, and its GDS is merged by KLayout from
our cells' own GDS. The flow reads `build/block/chain.v` as it is and never resizes, buffers, clones, ties or
resynthesises, so the routed chain is the one that `make proof` proved. Before it writes the block it compares the
routed instances and signal connections with the netlist it read, and stops on any difference.

We chose this over an OpenROAD-flow-scripts platform because ORFS starts from Yosys and runs its repair, resize
and buffer steps at floorplan, placement and routing, each of which would have to be switched off to keep the
netlist. The whole flow is about a hundred lines of Tcl, and its platform parts (tracks, taps and power grid) sit
in their own files so that a platform could take them over.

## Running

From the project's root, after `make cells` and `make block`:

    openroad -no_init -exit flow/block.tcl

It writes into `build/block/`:

| file | contents |
|---|---|
| `2_floorplan.odb` | rows, tracks, taps, power grid and pins |
| `3_place.odb`, `3_place.def` | placed and filled |
| `6_final.odb`, `6_final.def`, `6_final.v` | routed block |
| `6_final.gds` | routed block with our cells' GDS |
| `6_drc.rpt` | what the detailed router left, empty when clean |
| `6_report.md` | the block's figures |

Settings are environment variables:

| variable | default | meaning |
|---|---|---|
| `FLOW_UTILISATION` | 85 | area of the netlist's cells over the core area, in % |
| `FLOW_FILL` | `op12_fill_1` | fill cell; `none` leaves the rows unfilled |
| `FLOW_THREADS` | `max` | OpenROAD threads; the routed block is the same for any count |
| `FLOW_NETLIST`, `FLOW_TOP` | `build/block/chain.v`, `op12_chain` | netlist and top module |
| `FLOW_OUT` | `build/block` | run folder |
| `FLOW_GDS` | `build/gds` | folder of the cells' GDS |

`openroad -no_init -exit flow/parasitics.tcl` reads `6_final.odb`, extracts its wires with OpenRCX and the
sky130hd platform's `rcx_patterns.rules` from `$FLOW_HOME` (or `FLOW_RCX_RULES`), and writes `6_final.spef` for
the chain bench. `openroad -no_init -exit flow/netlist.tcl` reads the netlist and stops there. A message beginning `flow:` and a
non-zero exit mean that the flow stopped.

## Steps

| step | what it does |
|---|---|
| library | the kit's `sky130_fd_sc_hd__nom.tlef` from `$PDK_ROOT`, then `lef/op12_site.lef` and every cell LEF |
| netlist | stops on a cell with no LEF, on a pin that the cell's LEF lacks and on any warning of the reader |
| floorplan | a nearly square core of whole rows and sites at `FLOW_UTILISATION`, with margins of one row and three sites |
| tracks | li1 and met2 at x = 0.46 i, met1 at y = 0.17 + 0.34 j, upper layers as the kit's platform has them |
| taps | `tapcell -distance 14` rounds the distance down to 30 sites (13.8 um) and places op12_tap_1 every 27.6 um in a row, from 13.8 um past the core's left edge in even rows and from 27.6 um in odd rows, so neighbouring rows are offset by 13.8 um. The bottom and top rows hold a tap every 13.8 um. After placement and fill, `optal.block.taps` reads `3_place.def` and the cells' GDS and stops the flow where any diffusion lies farther than LU.2's 15 um (LU.3 for p-diffusion) from a tap licon on its own well |
| power | met1 rails of 0.48 um on every row, a VPWR and a VGND strap of 1.6 um on met4 in every 13.8 um, pins on met4 |
| placement | global and detailed placement, mirroring, then op12_fill_1 in every gap |
| pin access | stops on the first pin that the detailed router cannot reach, naming the cell and the pin |
| routing | global and detailed routing on met1 to met4 |
| GDS | `flow/gds.py` reads the DEF with every macro taken from `build/gds/`, and stops on a cell with no GDS |

The tracks start at the die's corner, and the core margins are whole sites and rows, so every pin of a placed cell
lies on a crossing of an li1 track and a met1 track. Neither the placer nor the router uses a random seed, and two
runs write the same DEF.

## Pin access

OpenROAD's detailed router reaches an li1 pin through an mcon, and accepts the mcon only where its met1 pad can leave
in a plane direction for three met1 widths without breaking a spacing. A via stacked straight up to met2 does not
count. The cell router therefore keeps an mcon and its pad free of other nets above every pin, checks after routing
that every pad still has a way out (a met1 wire 0.14 um wide and 0.42 um long beyond the pad, inside the cell and
0.14 um from other nets' met1), and reserves one where the routed met1 closed them all. A pin's own met1 is part of
its LEF pin, so the block router may also land on it. op12_maj3_1's input C, boxed in by the met1 jumper of B, was
the case that needed both (design review, F1).

## Results

The figures below are from `make block-routed` on the tree of the landing commit of the chain that checks on one
bit, on the eight blocks, seven maps and the last map (82 cells) that `make block` writes there, on an 8-core
machine. `signoff run`'s routed check (DRC in KLayout and Magic, LVS) passes on it in the same tree.

| figure | value |
|---|---|
| rows | 7 of 64 sites |
| core area | 840.8 um2 |
| utilisation by the netlist's cells | 83.7 % |
| utilisation with taps | 85.7 % |
| instances | 38 op12_a21oi_1, 24 op12_inv_1, 9 op12_ha_1, 5 op12_conb_1, 2 op12_buf_2, one each of op12_fa_1, op12_inv_4, op12_maj3_1 and op12_pri_1, 9 op12_tap_1, 64 op12_fill_1 |
| farthest diffusion from a tap | 13.895 um (an op12_a21oi_1 of op12_block_4) |
| wire length | 964 um |
| met1 wire length | 361 um |
| detailed router's violations after each iteration | 115, 51, 56, 0 |

Runs at other utilisations were made on the tree of 5ff86ee (the chain without maps, 119 cells), each with `FLOW_UTILISATION` set, one OpenROAD thread and
its own `FLOW_OUT`:

| asked (%) | core | with taps (%) | violations after each iteration | result |
|---|---|---|---|---|
| 75 | 9 x 76 sites | 76.5 | 111, 171, 139, 21, 0 | clean |
| 85 | 8 x 76 | 85.9 | 161, 99, 125, 16, 0 | clean |
| 90 | 8 x 72 | 90.6 | 149, 125, 131, 23, 2, 0 | clean |
| 94 | 8 x 69 | 94.6 | 176, 182, 133, 35, 27, 15, then 2 for 14 iterations, 5, 0 | clean after 22 iterations (212 s) |
| 96 | | | | detailed placement fails on 8 instances |

The densest clean block is 94.6 % with taps, and it took the router 22 iterations. What stops a denser one is
detailed placement, not routing. The routed check was run on the 85 % block only. We keep 85 % as the default,
which leaves room below the first placement failure.

Without fill the gaps between cells break the nwell, so cells lose the n tap of their well and the tap check stops
the flow. `FLOW_FILL=none` therefore only shows that check at work.
