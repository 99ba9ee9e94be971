<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_inv_8

Inverter, 8x drive: Y = !A. We compare it with sky130_fd_sc_hd__inv_8, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| A | input | 20.08 |
| Y | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

Input capacitance is read from the typical Liberty (lib/op12_tt_027C_1v80.lib, tt, 1.80 V, 27 C), written by `python -m optal lib`.

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 4.14 | 4.08 | 9 | 16.89 |

Read from the LEF view (build/lef/op12_inv_8.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__inv_8

| figure | corner | op12_inv_8 | sky130_fd_sc_hd__inv_8 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 16.89 | 11.26 | 1.50 |
| FO4 load, 4 x C(A) (fF) | tt, 1.80 V, 27 C | 80.35 | 76.62 | |
| delay A to Y rise (ps) | tt, 1.80 V, 27 C | 85.8 | 108.5 | 0.79 |
| delay A to Y fall (ps) | tt, 1.80 V, 27 C | 58.8 | 57.5 | 1.02 |
| internal energy A to Y rise (fJ) | tt, 1.80 V, 27 C | 53.51 | 51.05 | 1.05 |
| internal energy A to Y fall (fJ) | tt, 1.80 V, 27 C | -11.94 | -8.66 | 1.38 |
| leakage, mean of 2 input states (nW) | tt, 1.80 V, 125 C | 207 | 0.492 | 421 |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

Our cell is built from nfet_01v8 and pfet_01v8 devices, the kit cell from nfet_01v8 and pfet_01v8_hvt (sky130_fd_pr models).

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_inv_8.spice and build/extracted/kit/sky130_fd_sc_hd__inv_8.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- The input is a straight ramp of 50 ps from 20 % to 80 % of the supply, and delay is taken from the input's 50 % crossing to the output's.
- Each output is loaded with four times the capacitance of the switching input of the same cell. That capacitance is measured on this bench as charge over swing at a 0.5 fF load, as the Liberty does.
- The load lies within 10 % of four times the input's capacitance in the typical Liberty, or the run fails.
- Up to 4 side states are tried for each arc, and the slowest is kept.
- Internal energy is the supply energy of an edge less the DC power of the input states around it and less the load's C V^2 where the output rises. Where one input edge moves two outputs, the energy is split between them. The largest over the side states is given.
- The time step is at most 5 ps.
- An output that has not settled to within 0.5 % of the supply by the end of its window is run again with 3 times the time to settle its load, at most 2 times.
- Leakage is the supply power at the DC operating point of every input state, averaged.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
