<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_fa_1

Full adder (mirror): COUT = (A&B)|(A&CIN)|(B&CIN), SUM = A^B^CIN. We compare it with sky130_fd_sc_hd__fa_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 6.70 |
| B | input | 7.70 |
| CIN | input | 5.76 |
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

Read from the LEF view (build/lef/op12_fa_1.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__fa_1

| figure | corner | op12_fa_1 | sky130_fd_sc_hd__fa_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 31.91 | 20.02 | 1.59 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 26.80 | 29.46 | |
| FO4 load, 4 x C(B) (fF) | tt, 1.80 V, 27 C | 30.82 | 25.54 | |
| FO4 load, 4 x C(CIN) (fF) | tt, 1.80 V, 27 C | 23.04 | 19.51 | |
| delay A to COUT rise (ps) | tt, 1.80 V, 27 C | 376.2 | 380.9 | 0.99 |
| delay A to COUT fall (ps) | tt, 1.80 V, 27 C | 665.4 | 611.5 | 1.09 |
| delay A to SUM rise (ps) | tt, 1.80 V, 27 C | 859.2 | 782.7 | 1.10 |
| delay A to SUM fall (ps) | tt, 1.80 V, 27 C | 685.9 | 658.5 | 1.04 |
| delay B to COUT rise (ps) | tt, 1.80 V, 27 C | 410.8 | 342.8 | 1.20 |
| delay B to COUT fall (ps) | tt, 1.80 V, 27 C | 697.3 | 561.2 | 1.24 |
| delay B to SUM rise (ps) | tt, 1.80 V, 27 C | 899.4 | 719.8 | 1.25 |
| delay B to SUM fall (ps) | tt, 1.80 V, 27 C | 726.6 | 623.8 | 1.16 |
| delay CIN to COUT rise (ps) | tt, 1.80 V, 27 C | 333.0 | 293.0 | 1.14 |
| delay CIN to COUT fall (ps) | tt, 1.80 V, 27 C | 559.2 | 499.4 | 1.12 |
| delay CIN to SUM rise (ps) | tt, 1.80 V, 27 C | 737.4 | 644.9 | 1.14 |
| delay CIN to SUM fall (ps) | tt, 1.80 V, 27 C | 693.1 | 579.6 | 1.20 |
| internal energy A to COUT rise (fJ) | tt, 1.80 V, 27 C | 13.28 | 9.29 | 1.43 |
| internal energy A to COUT fall (fJ) | tt, 1.80 V, 27 C | 22.90 | 19.99 | 1.15 |
| internal energy A to SUM rise (fJ) | tt, 1.80 V, 27 C | 22.90 | 19.99 | 1.15 |
| internal energy A to SUM fall (fJ) | tt, 1.80 V, 27 C | 24.04 | 24.74 | 0.97 |
| internal energy B to COUT rise (fJ) | tt, 1.80 V, 27 C | 12.06 | 9.47 | 1.27 |
| internal energy B to COUT fall (fJ) | tt, 1.80 V, 27 C | 23.73 | 19.42 | 1.22 |
| internal energy B to SUM rise (fJ) | tt, 1.80 V, 27 C | 23.73 | 19.42 | 1.22 |
| internal energy B to SUM fall (fJ) | tt, 1.80 V, 27 C | 26.36 | 23.08 | 1.14 |
| internal energy CIN to COUT rise (fJ) | tt, 1.80 V, 27 C | 11.59 | 10.59 | 1.09 |
| internal energy CIN to COUT fall (fJ) | tt, 1.80 V, 27 C | 19.04 | 17.99 | 1.06 |
| internal energy CIN to SUM rise (fJ) | tt, 1.80 V, 27 C | 19.04 | 17.99 | 1.06 |
| internal energy CIN to SUM fall (fJ) | tt, 1.80 V, 27 C | 25.34 | 20.91 | 1.21 |
| leakage, mean of 8 input states (nW) | tt, 1.80 V, 125 C | 0.28 | 0.276 | 1.01 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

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
