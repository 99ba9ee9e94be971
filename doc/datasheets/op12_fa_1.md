<!-- written by python -m optal.report.datasheet at 5ff86ee, 2026-12-20 17:07 UTC -->
# op12_fa_1

Full adder (mirror): COUT = (A&B)|(A&CIN)|(B&CIN), SUM = A^B^CIN. We compare it with sky130_fd_sc_hd__fa_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 6.77 |
| B | input | 7.78 |
| CIN | input | 5.82 |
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
| 7.82 | 4.08 | 17 | 31.91 |

Read from the LEF view (build/lef/op12_fa_1.lef) in the run `python -m optal.report.datasheet at 5ff86ee, 2026-12-20 17:07 UTC`.

## Beside sky130_fd_sc_hd__fa_1

| figure | corner | op12_fa_1 | sky130_fd_sc_hd__fa_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 31.91 | 20.02 | 1.59 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 27.09 | 29.46 | |
| FO4 load, 4 x C(B) (fF) | tt, 1.80 V, 27 C | 31.13 | 25.54 | |
| FO4 load, 4 x C(CIN) (fF) | tt, 1.80 V, 27 C | 23.28 | 19.58 | |
| delay A to COUT rise (ps) | tt, 1.80 V, 27 C | 379.5 | 380.9 | 1.00 |
| delay A to COUT fall (ps) | tt, 1.80 V, 27 C | 670.9 | 609.0 | 1.10 |
| delay A to SUM rise (ps) | tt, 1.80 V, 27 C | 865.3 | 778.4 | 1.11 |
| delay A to SUM fall (ps) | tt, 1.80 V, 27 C | 694.6 | 649.9 | 1.07 |
| delay B to COUT rise (ps) | tt, 1.80 V, 27 C | 414.2 | 342.9 | 1.21 |
| delay B to COUT fall (ps) | tt, 1.80 V, 27 C | 700.3 | 561.2 | 1.25 |
| delay B to SUM rise (ps) | tt, 1.80 V, 27 C | 905.2 | 719.7 | 1.26 |
| delay B to SUM fall (ps) | tt, 1.80 V, 27 C | 723.8 | 612.2 | 1.18 |
| delay CIN to COUT rise (ps) | tt, 1.80 V, 27 C | 335.7 | 293.5 | 1.14 |
| delay CIN to COUT fall (ps) | tt, 1.80 V, 27 C | 563.5 | 499.7 | 1.13 |
| delay CIN to SUM rise (ps) | tt, 1.80 V, 27 C | 742.9 | 644.7 | 1.15 |
| delay CIN to SUM fall (ps) | tt, 1.80 V, 27 C | 691.6 | 579.9 | 1.19 |
| internal energy A to COUT rise (fJ) | tt, 1.80 V, 27 C | 13.48 | 9.29 | 1.45 |
| internal energy A to COUT fall (fJ) | tt, 1.80 V, 27 C | 23.53 | 19.85 | 1.19 |
| internal energy A to SUM rise (fJ) | tt, 1.80 V, 27 C | 23.53 | 19.85 | 1.19 |
| internal energy A to SUM fall (fJ) | tt, 1.80 V, 27 C | 24.50 | 24.58 | 1.00 |
| internal energy B to COUT rise (fJ) | tt, 1.80 V, 27 C | 12.37 | 9.47 | 1.31 |
| internal energy B to COUT fall (fJ) | tt, 1.80 V, 27 C | 24.02 | 19.50 | 1.23 |
| internal energy B to SUM rise (fJ) | tt, 1.80 V, 27 C | 24.02 | 19.50 | 1.23 |
| internal energy B to SUM fall (fJ) | tt, 1.80 V, 27 C | 26.51 | 22.76 | 1.16 |
| internal energy CIN to COUT rise (fJ) | tt, 1.80 V, 27 C | 11.79 | 10.59 | 1.11 |
| internal energy CIN to COUT fall (fJ) | tt, 1.80 V, 27 C | 19.22 | 18.03 | 1.07 |
| internal energy CIN to SUM rise (fJ) | tt, 1.80 V, 27 C | 19.22 | 18.03 | 1.07 |
| internal energy CIN to SUM fall (fJ) | tt, 1.80 V, 27 C | 23.19 | 20.92 | 1.11 |
| leakage, mean of 8 input states (nW) | tt, 1.80 V, 125 C | 0.28 | 0.276 | 1.01 |

Every figure in this table comes from the run `python -m optal.report.datasheet at 5ff86ee, 2026-12-20 17:07 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

The slowest side state of each arc, which sets its delay:

| arc | op12_fa_1 | sky130_fd_sc_hd__fa_1 |
|---|---|---|
| A to COUT rise | B=0 CIN=1 | B=0 CIN=1 |
| A to COUT fall | B=0 CIN=1 | B=0 CIN=1 |
| A to SUM rise | B=0 CIN=1 | B=0 CIN=1 |
| A to SUM fall | B=0 CIN=0 | B=0 CIN=0 |
| B to COUT rise | A=0 CIN=1 | A=1 CIN=0 |
| B to COUT fall | A=0 CIN=1 | A=0 CIN=1 |
| B to SUM rise | A=0 CIN=1 | A=0 CIN=1 |
| B to SUM fall | A=0 CIN=0 | A=0 CIN=0 |
| CIN to COUT rise | A=1 B=0 | A=0 B=1 |
| CIN to COUT fall | A=1 B=0 | A=0 B=1 |
| CIN to SUM rise | A=1 B=0 | A=0 B=1 |
| CIN to SUM fall | A=0 B=0 | A=0 B=0 |

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_fa_1.spice and build/extracted/kit/sky130_fd_sc_hd__fa_1.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
