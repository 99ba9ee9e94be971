<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_maj3_1

3-input majority: X = (A&B)|(B&C)|(A&C). We compare it with sky130_fd_sc_hd__maj3_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 5.21 |
| B | input | 5.44 |
| C | input | 2.61 |
| X | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

Input capacitance is read from the typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`.

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 3.22 | 4.08 | 7 | 13.14 |

Read from the LEF view (build/lef/op12_maj3_1.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__maj3_1

| figure | corner | op12_maj3_1 | sky130_fd_sc_hd__maj3_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 13.14 | 10.01 | 1.31 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 20.83 | 11.86 | |
| FO4 load, 4 x C(B) (fF) | tt, 1.80 V, 27 C | 21.76 | 11.99 | |
| FO4 load, 4 x C(C) (fF) | tt, 1.80 V, 27 C | 10.43 | 13.98 | |
| delay A to X rise (ps) | tt, 1.80 V, 27 C | 265.8 | 222.5 | 1.19 |
| delay A to X fall (ps) | tt, 1.80 V, 27 C | 280.9 | 430.2 | 0.65 |
| delay B to X rise (ps) | tt, 1.80 V, 27 C | 273.1 | 224.5 | 1.22 |
| delay B to X fall (ps) | tt, 1.80 V, 27 C | 294.8 | 400.3 | 0.74 |
| delay C to X rise (ps) | tt, 1.80 V, 27 C | 179.2 | 239.6 | 0.75 |
| delay C to X fall (ps) | tt, 1.80 V, 27 C | 216.0 | 447.5 | 0.48 |
| internal energy A to X rise (fJ) | tt, 1.80 V, 27 C | 9.41 | 7.75 | 1.21 |
| internal energy A to X fall (fJ) | tt, 1.80 V, 27 C | 26.72 | 21.49 | 1.24 |
| internal energy B to X rise (fJ) | tt, 1.80 V, 27 C | 7.60 | 8.42 | 0.90 |
| internal energy B to X fall (fJ) | tt, 1.80 V, 27 C | 28.32 | 19.42 | 1.46 |
| internal energy C to X rise (fJ) | tt, 1.80 V, 27 C | 10.20 | 8.12 | 1.26 |
| internal energy C to X fall (fJ) | tt, 1.80 V, 27 C | 20.14 | 22.19 | 0.91 |
| leakage, mean of 8 input states (nW) | tt, 1.80 V, 125 C | 0.191 | 0.154 | 1.24 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

The slowest side state of each arc, which sets its delay:

| arc | op12_maj3_1 | sky130_fd_sc_hd__maj3_1 |
|---|---|---|
| A to X rise | B=1 C=0 | B=1 C=0 |
| A to X fall | B=0 C=1 | B=1 C=0 |
| B to X rise | A=0 C=1 | A=0 C=1 |
| B to X fall | A=0 C=1 | A=0 C=1 |
| C to X rise | A=0 B=1 | A=0 B=1 |
| C to X fall | A=1 B=0 | A=0 B=1 |

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_maj3_1.spice and build/extracted/kit/sky130_fd_sc_hd__maj3_1.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
