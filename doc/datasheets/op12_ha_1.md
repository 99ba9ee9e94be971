<!-- written by python -m optal.report.datasheet at 5ff86ee, 2026-12-20 17:07 UTC -->
# op12_ha_1

Half adder, the incrementer bit: COUT = A&B, SUM = A^B. We compare it with sky130_fd_sc_hd__ha_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 3.44 |
| B | input | 3.88 |
| COUT | output | |
| SUM | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

Input capacitance is read from the typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`.

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 4.60 | 4.08 | 10 | 18.77 |

Read from the LEF view (build/lef/op12_ha_1.lef) in the run `python -m optal.report.datasheet at 5ff86ee, 2026-12-20 17:07 UTC`.

## Beside sky130_fd_sc_hd__ha_1

| figure | corner | op12_ha_1 | sky130_fd_sc_hd__ha_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 18.77 | 12.51 | 1.50 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 13.75 | 13.02 | |
| FO4 load, 4 x C(B) (fF) | tt, 1.80 V, 27 C | 15.53 | 12.19 | |
| delay A to COUT rise (ps) | tt, 1.80 V, 27 C | 240.3 | 223.7 | 1.07 |
| delay A to COUT fall (ps) | tt, 1.80 V, 27 C | 257.4 | 248.6 | 1.04 |
| delay A to SUM rise (ps) | tt, 1.80 V, 27 C | 425.1 | 362.3 | 1.17 |
| delay A to SUM fall (ps) | tt, 1.80 V, 27 C | 329.9 | 346.1 | 0.95 |
| delay B to COUT rise (ps) | tt, 1.80 V, 27 C | 259.1 | 213.2 | 1.22 |
| delay B to COUT fall (ps) | tt, 1.80 V, 27 C | 285.7 | 226.6 | 1.26 |
| delay B to SUM rise (ps) | tt, 1.80 V, 27 C | 449.3 | 345.0 | 1.30 |
| delay B to SUM fall (ps) | tt, 1.80 V, 27 C | 341.9 | 329.9 | 1.04 |
| internal energy A to COUT rise (fJ) | tt, 1.80 V, 27 C | 11.63 | 8.58 | 1.36 |
| internal energy A to COUT fall (fJ) | tt, 1.80 V, 27 C | 18.39 | 14.41 | 1.28 |
| internal energy A to SUM rise (fJ) | tt, 1.80 V, 27 C | 18.39 | 14.41 | 1.28 |
| internal energy A to SUM fall (fJ) | tt, 1.80 V, 27 C | 19.92 | 15.83 | 1.26 |
| internal energy B to COUT rise (fJ) | tt, 1.80 V, 27 C | 11.19 | 8.78 | 1.27 |
| internal energy B to COUT fall (fJ) | tt, 1.80 V, 27 C | 18.97 | 13.98 | 1.36 |
| internal energy B to SUM rise (fJ) | tt, 1.80 V, 27 C | 18.97 | 13.98 | 1.36 |
| internal energy B to SUM fall (fJ) | tt, 1.80 V, 27 C | 20.98 | 15.50 | 1.35 |
| leakage, mean of 4 input states (nW) | tt, 1.80 V, 125 C | 0.276 | 0.248 | 1.12 |

Every figure in this table comes from the run `python -m optal.report.datasheet at 5ff86ee, 2026-12-20 17:07 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

The slowest side state of each arc, which sets its delay:

| arc | op12_ha_1 | sky130_fd_sc_hd__ha_1 |
|---|---|---|
| A to COUT rise | B=1 | B=1 |
| A to COUT fall | B=1 | B=1 |
| A to SUM rise | B=1 | B=1 |
| A to SUM fall | B=1 | B=0 |
| B to COUT rise | A=1 | A=1 |
| B to COUT fall | A=1 | A=1 |
| B to SUM rise | A=1 | A=1 |
| B to SUM fall | A=1 | A=0 |

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_ha_1.spice and build/extracted/kit/sky130_fd_sc_hd__ha_1.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
