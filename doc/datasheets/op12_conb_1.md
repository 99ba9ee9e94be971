<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# op12_conb_1

Constant high and low: HI = 1, LO = 0. We compare it with sky130_fd_sc_hd__conb_1, the kit cell of the same name.

## Pins

| pin | direction | capacitance (fF) |
|---|---|---|
| HI | output | |
| LO | output | |
| VPWR | power | |
| VGND | ground | |
| VPB | n-well | |
| VNB | p-well | |

## Size

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 1.38 | 4.08 | 3 | 5.63 |

Read from the LEF view (build/lef/op12_conb_1.lef) in the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

## Beside sky130_fd_sc_hd__conb_1

The cell has no inputs, so only its area and leakage are compared.

| figure | corner | op12_conb_1 | sky130_fd_sc_hd__conb_1 | ratio |
|---|---|---|---|---|
| area (um2) | LEF | 5.63 | 3.75 | 1.50 |
| leakage (nW) | tt, 1.80 V, 125 C | < 0.001 | < 0.001 |  |

Every figure in this table comes from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`, at the corner in its row. Areas are read from the LEF views in the same run.

Our cell is built from nfet_01v8 and pfet_01v8_hvt devices, the kit cell from res_generic_po (sky130_fd_pr models).

## Bench

- Every cell is simulated from its extracted netlist (build/extracted/op12_conb_1.spice and build/extracted/kit/sky130_fd_sc_hd__conb_1.spice), written by `signoff extract signoff/op12.toml`, with the tt section of the kit's combined model library.
- Leakage is the supply power at the DC operating point.
- Each ngspice session runs on one thread in a folder of its own under build/report/.
