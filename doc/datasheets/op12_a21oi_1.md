<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_a21oi_1

2-input AND into 2-input NOR: Y = !((A1&A2)|B1). We compare it with sky130_fd_sc_hd__a21oi_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A1 | input | 2.67 |
| A2 | input | 2.49 |
| B1 | input | 2.63 |
| Y | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

Input capacitance is read from the typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`.

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 1.84 | 4.08 | 4 | 7.51 |

Read from the LEF view (build/lef/op12_a21oi_1.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__a21oi_1

| figure | corner | op12_a21oi_1 | sky130_fd_sc_hd__a21oi_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 7.51 | 5.00 | 1.50 |
| FO4 load, 4 x C(A1) (fF) | tt, 1.80 V, 27 C | 10.68 | 10.49 | |
| FO4 load, 4 x C(A2) (fF) | tt, 1.80 V, 27 C | 9.95 | 9.46 | |
| FO4 load, 4 x C(B1) (fF) | tt, 1.80 V, 27 C | 10.53 | 10.27 | |
| delay A1 to Y rise (ps) | tt, 1.80 V, 27 C | 251.4 | 245.3 | 1.02 |
| delay A1 to Y fall (ps) | tt, 1.80 V, 27 C | 103.5 | 101.6 | 1.02 |
| delay A2 to Y rise (ps) | tt, 1.80 V, 27 C | 258.2 | 246.8 | 1.05 |
| delay A2 to Y fall (ps) | tt, 1.80 V, 27 C | 102.4 | 98.4 | 1.04 |
| delay B1 to Y rise (ps) | tt, 1.80 V, 27 C | 242.9 | 236.5 | 1.03 |
| delay B1 to Y fall (ps) | tt, 1.80 V, 27 C | 64.2 | 62.8 | 1.02 |
| internal energy A1 to Y rise (fJ) | tt, 1.80 V, 27 C | 11.65 | 11.03 | 1.06 |
| internal energy A1 to Y fall (fJ) | tt, 1.80 V, 27 C | 2.12 | 2.07 | 1.02 |
| internal energy A2 to Y rise (fJ) | tt, 1.80 V, 27 C | 14.05 | 13.38 | 1.05 |
| internal energy A2 to Y fall (fJ) | tt, 1.80 V, 27 C | 2.16 | 2.07 | 1.04 |
| internal energy B1 to Y rise (fJ) | tt, 1.80 V, 27 C | 11.66 | 11.01 | 1.06 |
| internal energy B1 to Y fall (fJ) | tt, 1.80 V, 27 C | -0.11 | -0.07 |  |
| leakage, mean of 8 input states (nW) | tt, 1.80 V, 125 C | 0.0968 | 0.0965 | 1.00 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

The slowest side state of each arc, which sets its delay:

| arc | op12_a21oi_1 | sky130_fd_sc_hd__a21oi_1 |
|---|---|---|
| A1 to Y rise | A2=1 B1=0 | A2=1 B1=0 |
| A1 to Y fall | A2=1 B1=0 | A2=1 B1=0 |
| A2 to Y rise | A1=1 B1=0 | A1=1 B1=0 |
| A2 to Y fall | A1=1 B1=0 | A1=1 B1=0 |
| B1 to Y rise | A1=1 A2=0 | A1=1 A2=0 |
| B1 to Y fall | A1=1 A2=0 | A1=1 A2=0 |

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_a21oi_1.spice and build/extracted/kit/sky130_fd_sc_hd__a21oi_1.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
