<!-- written by python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC -->
# Datasheets

One page for each OPTAL cell with devices, beside the nearest sky130_fd_sc_hd cell. The figures come from the run `python -m optal.report.datasheet at ce2165f, 2026-12-21 08:43 UTC`.

| cell | function | kit cell |
|---|---|---|
| [op12_a21oi_1](op12_a21oi_1.md) | 2-input AND into 2-input NOR | sky130_fd_sc_hd__a21oi_1 |
| [op12_buf_2](op12_buf_2.md) | Buffer, 2x drive | sky130_fd_sc_hd__buf_2 |
| [op12_buf_4](op12_buf_4.md) | Buffer, 4x drive | sky130_fd_sc_hd__buf_4 |
| [op12_conb_1](op12_conb_1.md) | Constant high and low | sky130_fd_sc_hd__conb_1 |
| [op12_fa_1](op12_fa_1.md) | Full adder (mirror) | sky130_fd_sc_hd__fa_1 |
| [op12_ha_1](op12_ha_1.md) | Half adder, the incrementer bit | sky130_fd_sc_hd__ha_1 |
| [op12_inv_1](op12_inv_1.md) | Inverter | sky130_fd_sc_hd__inv_1 |
| [op12_inv_2](op12_inv_2.md) | Inverter, 2x drive | sky130_fd_sc_hd__inv_2 |
| [op12_inv_4](op12_inv_4.md) | Inverter, 4x drive | sky130_fd_sc_hd__inv_4 |
| [op12_inv_8](op12_inv_8.md) | Inverter, 8x drive | sky130_fd_sc_hd__inv_8 |
| [op12_maj3_1](op12_maj3_1.md) | 3-input majority | sky130_fd_sc_hd__maj3_1 |
| [op12_pri_1](op12_pri_1.md) | Priority inhibit | sky130_fd_sc_hd__and2b_1 and sky130_fd_sc_hd__or2_1 |

Cells with no device have no page and no Liberty arc.

| cell | function | width (sites) |
|---|---|---|
| op12_fill_1 | Fill | 1 |
| op12_tap_1 | Well tap | 1 |
