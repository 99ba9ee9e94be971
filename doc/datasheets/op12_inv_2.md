<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_inv_2

Inverter, 2x drive: Y = !A. We compare it with sky130_fd_sc_hd__inv_2, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 5.04 |
| Y | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

Input capacitance is read from the typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`.

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 1.38 | 4.08 | 3 | 5.63 |

Read from the LEF view (build/lef/op12_inv_2.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__inv_2

| figure | corner | op12_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 5.63 | 3.75 | 1.50 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 20.18 | 18.82 | |
| delay A to Y rise (ps) | tt, 1.80 V, 27 C | 114.1 | 106.3 | 1.07 |
| delay A to Y fall (ps) | tt, 1.80 V, 27 C | 59.8 | 56.5 | 1.06 |
| internal energy A to Y rise (fJ) | tt, 1.80 V, 27 C | 14.59 | 12.27 | 1.19 |
| internal energy A to Y fall (fJ) | tt, 1.80 V, 27 C | -2.34 | -2.24 | 1.04 |
| leakage, mean of 2 input states (nW) | tt, 1.80 V, 125 C | 0.134 | 0.123 | 1.09 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_inv_2.spice and build/extracted/kit/sky130_fd_sc_hd__inv_2.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
