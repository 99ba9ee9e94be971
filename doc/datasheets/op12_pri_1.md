<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_pri_1

Priority inhibit: GRANT = REQ&!KILL_IN, KILL_OUT = KILL_IN|REQ. We compare GRANT with sky130_fd_sc_hd__and2b_1 and KILL_OUT with sky130_fd_sc_hd__or2_1, each kit cell on its own pins.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| REQ | input | 1.89 |
| KILL_IN | input | 4.99 |
| GRANT | output | |
| KILL_OUT | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

Input capacitance is read from the typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`.

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 3.22 | 4.08 | 7 | 13.14 |

Read from the LEF view (build/lef/op12_pri_1.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__and2b_1 and sky130_fd_sc_hd__or2_1

Each kit cell is simulated on its own pins, with its own FO4 loads, and its figures stand on the rows of the outputs of ours that it drives.

| output | kit cell | kit pins on ours |
|---|---|---|
| GRANT | sky130_fd_sc_hd__and2b_1 | A_N on KILL_IN, B on REQ, X on GRANT |
| KILL_OUT | sky130_fd_sc_hd__or2_1 | A on KILL_IN, B on REQ, X on KILL_OUT |

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| op12_pri_1 | 3.22 | 4.08 | 13.14 |
| sky130_fd_sc_hd__and2b_1 | 2.76 | 2.72 | 7.51 |
| sky130_fd_sc_hd__or2_1 | 2.30 | 2.72 | 6.26 |
| the kit cells side by side | 5.06 | 2.72 | 13.76 |
| ratio of ours to the kit cells | 0.64 | | 0.95 |

Read from our LEF view (build/lef/op12_pri_1.lef) and the kit's (sky130_fd_sc_hd.lef) in the same run.

| figure | corner | op12_pri_1 | sky130_fd_sc_hd__and2b_1 | sky130_fd_sc_hd__or2_1 | ratio |
|---|---|---|---|---|---|
| FO4 load, 4 x C(REQ) (fF) | tt, 1.80 V, 27 C | 7.55 | 7.36 | 6.46 | |
| FO4 load, 4 x C(KILL_IN) (fF) | tt, 1.80 V, 27 C | 19.99 | 7.22 | 6.50 | |
| delay REQ to GRANT rise (ps) | tt, 1.80 V, 27 C | 241.5 | 156.7 |  | 1.54 |
| delay REQ to GRANT fall (ps) | tt, 1.80 V, 27 C | 300.4 | 179.2 |  | 1.68 |
| delay REQ to KILL_OUT rise (ps) | tt, 1.80 V, 27 C | 155.6 |  | 120.3 | 1.29 |
| delay REQ to KILL_OUT fall (ps) | tt, 1.80 V, 27 C | 295.2 |  | 251.5 | 1.17 |
| delay KILL_IN to GRANT rise (ps) | tt, 1.80 V, 27 C | 388.2 | 237.3 |  | 1.64 |
| delay KILL_IN to GRANT fall (ps) | tt, 1.80 V, 27 C | 99.9 | 188.6 |  | 0.53 |
| delay KILL_IN to KILL_OUT rise (ps) | tt, 1.80 V, 27 C | 255.7 |  | 124.4 | 2.05 |
| delay KILL_IN to KILL_OUT fall (ps) | tt, 1.80 V, 27 C | 358.2 |  | 270.6 | 1.32 |
| internal energy REQ to GRANT rise (fJ) | tt, 1.80 V, 27 C | 8.97 | 8.16 |  | 1.10 |
| internal energy REQ to GRANT fall (fJ) | tt, 1.80 V, 27 C | 11.32 | 12.73 |  | 0.89 |
| internal energy REQ to KILL_OUT rise (fJ) | tt, 1.80 V, 27 C | 8.97 |  | 7.35 | 1.22 |
| internal energy REQ to KILL_OUT fall (fJ) | tt, 1.80 V, 27 C | 11.32 |  | 12.29 | 0.92 |
| internal energy KILL_IN to GRANT rise (fJ) | tt, 1.80 V, 27 C | 14.69 | 17.03 |  | 0.86 |
| internal energy KILL_IN to GRANT fall (fJ) | tt, 1.80 V, 27 C | -1.85 | 12.11 |  | -0.15 |
| internal energy KILL_IN to KILL_OUT rise (fJ) | tt, 1.80 V, 27 C | 8.57 |  | 7.86 | 1.09 |
| internal energy KILL_IN to KILL_OUT fall (fJ) | tt, 1.80 V, 27 C | 34.42 |  | 13.34 | 2.58 |
| leakage, mean of 4 input states (nW) | tt, 1.80 V, 125 C | 0.222 | 0.152 | 0.109 | 0.85 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Leakage is set against the sum of the kit cells, which together do the work of ours. Where one input edge moves both of our outputs, our energy is split between them, while each kit cell's energy is the whole of its own.

The slowest side state of each arc, which sets its delay:

| arc | op12_pri_1 | sky130_fd_sc_hd__and2b_1 | sky130_fd_sc_hd__or2_1 |
|---|---|---|---|
| REQ to GRANT rise | KILL_IN=0 | KILL_IN=0 |  |
| REQ to GRANT fall | KILL_IN=0 | KILL_IN=0 |  |
| REQ to KILL_OUT rise | KILL_IN=0 |  | KILL_IN=0 |
| REQ to KILL_OUT fall | KILL_IN=0 |  | KILL_IN=0 |
| KILL_IN to GRANT rise | REQ=1 | REQ=1 |  |
| KILL_IN to GRANT fall | REQ=1 | REQ=1 |  |
| KILL_IN to KILL_OUT rise | REQ=0 |  | REQ=0 |
| KILL_IN to KILL_OUT fall | REQ=0 |  | REQ=0 |

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_pri_1.spice, build/extracted/kit/sky130_fd_sc_hd__and2b_1.spice and build/extracted/kit/sky130_fd_sc_hd__or2_1.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
