<!-- written by python -m optal.report.datasheet at ea297d7, 2026-12-21 01:02 UTC -->
# op12_ha_1

Half adder, the incrementer bit: COUT = A&B, SUM = A^B. We compare it with sky130_fd_sc_hd__ha_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 3.78 |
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

Read from the LEF view (build/lef/op12_ha_1.lef) in the run `python -m optal.report.datasheet at ea297d7, 2026-12-21 01:02 UTC`.

## Beside sky130_fd_sc_hd__ha_1

| figure | corner | op12_ha_1 | sky130_fd_sc_hd__ha_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 18.77 | 12.51 | 1.50 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 15.11 | 13.02 | |
| FO4 load, 4 x C(B) (fF) | tt, 1.80 V, 27 C | 15.11 | 12.19 | |
| delay A to COUT rise (ps) | tt, 1.80 V, 27 C | 262.0 | 223.7 | 1.17 |
| delay A to COUT fall (ps) | tt, 1.80 V, 27 C | 282.1 | 248.6 | 1.13 |
| delay A to SUM rise (ps) | tt, 1.80 V, 27 C | 460.2 | 362.3 | 1.27 |
| delay A to SUM fall (ps) | tt, 1.80 V, 27 C | 357.0 | 346.1 | 1.03 |
| delay B to COUT rise (ps) | tt, 1.80 V, 27 C | 261.7 | 213.2 | 1.23 |
| delay B to COUT fall (ps) | tt, 1.80 V, 27 C | 293.7 | 226.6 | 1.30 |
| delay B to SUM rise (ps) | tt, 1.80 V, 27 C | 461.7 | 345.0 | 1.34 |
| delay B to SUM fall (ps) | tt, 1.80 V, 27 C | 356.8 | 329.9 | 1.08 |
| internal energy A to COUT rise (fJ) | tt, 1.80 V, 27 C | 12.68 | 8.58 | 1.48 |
| internal energy A to COUT fall (fJ) | tt, 1.80 V, 27 C | 18.74 | 14.41 | 1.30 |
| internal energy A to SUM rise (fJ) | tt, 1.80 V, 27 C | 18.74 | 14.41 | 1.30 |
| internal energy A to SUM fall (fJ) | tt, 1.80 V, 27 C | 21.37 | 15.83 | 1.35 |
| internal energy B to COUT rise (fJ) | tt, 1.80 V, 27 C | 12.11 | 8.78 | 1.38 |
| internal energy B to COUT fall (fJ) | tt, 1.80 V, 27 C | 18.84 | 13.98 | 1.35 |
| internal energy B to SUM rise (fJ) | tt, 1.80 V, 27 C | 18.84 | 13.98 | 1.35 |
| internal energy B to SUM fall (fJ) | tt, 1.80 V, 27 C | 21.41 | 15.50 | 1.38 |
| leakage, mean of 4 input states (nW) | tt, 1.80 V, 125 C | 0.276 | 0.248 | 1.12 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ea297d7, 2026-12-21 01:02 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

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
