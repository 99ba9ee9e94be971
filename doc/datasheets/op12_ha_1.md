<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_ha_1

Half adder, the incrementer bit: COUT = A&B, SUM = A^B. We compare it with sky130_fd_sc_hd__ha_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 3.76 |
| B | input | 3.77 |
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

Read from the LEF view (build/lef/op12_ha_1.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__ha_1

| figure | corner | op12_ha_1 | sky130_fd_sc_hd__ha_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 18.77 | 12.51 | 1.50 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 15.04 | 13.02 | |
| FO4 load, 4 x C(B) (fF) | tt, 1.80 V, 27 C | 15.11 | 12.13 | |
| delay A to COUT rise (ps) | tt, 1.80 V, 27 C | 261.5 | 223.7 | 1.17 |
| delay A to COUT fall (ps) | tt, 1.80 V, 27 C | 281.6 | 248.5 | 1.13 |
| delay A to SUM rise (ps) | tt, 1.80 V, 27 C | 462.2 | 362.2 | 1.28 |
| delay A to SUM fall (ps) | tt, 1.80 V, 27 C | 356.8 | 349.3 | 1.02 |
| delay B to COUT rise (ps) | tt, 1.80 V, 27 C | 261.7 | 212.7 | 1.23 |
| delay B to COUT fall (ps) | tt, 1.80 V, 27 C | 293.6 | 226.2 | 1.30 |
| delay B to SUM rise (ps) | tt, 1.80 V, 27 C | 461.5 | 346.4 | 1.33 |
| delay B to SUM fall (ps) | tt, 1.80 V, 27 C | 356.8 | 329.6 | 1.08 |
| internal energy A to COUT rise (fJ) | tt, 1.80 V, 27 C | 12.68 | 8.58 | 1.48 |
| internal energy A to COUT fall (fJ) | tt, 1.80 V, 27 C | 18.84 | 14.43 | 1.31 |
| internal energy A to SUM rise (fJ) | tt, 1.80 V, 27 C | 18.84 | 14.43 | 1.31 |
| internal energy A to SUM fall (fJ) | tt, 1.80 V, 27 C | 21.36 | 15.90 | 1.34 |
| internal energy B to COUT rise (fJ) | tt, 1.80 V, 27 C | 12.11 | 8.78 | 1.38 |
| internal energy B to COUT fall (fJ) | tt, 1.80 V, 27 C | 18.87 | 14.06 | 1.34 |
| internal energy B to SUM rise (fJ) | tt, 1.80 V, 27 C | 18.87 | 14.06 | 1.34 |
| internal energy B to SUM fall (fJ) | tt, 1.80 V, 27 C | 21.50 | 15.49 | 1.39 |
| leakage, mean of 4 input states (nW) | tt, 1.80 V, 125 C | 0.276 | 0.248 | 1.12 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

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
