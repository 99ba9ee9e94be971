# OPTAL

OPTAL (Open Placement and Transistor Auto-Layout) turns a hand-written CDL subcircuit into a finished SKY130
standard cell on a 12-track row of 4.08 um with a 0.46 um site. Each cell is folded, placed as one row of gate
columns, drawn through laygo2 grids and templates, routed on li1 and met1 by our own grid router, and written as
GDS, LEF and a Verilog model. The library is signed off by the machine's `signoff` command.

## Commands

Both commands start from a clean clone and need no set-up beyond the tools below.

| command | what it does |
|---|---|
| `make` | creates `.venv`, builds every cell under `build/` and runs `signoff run signoff/op12.toml`; fails when sign-off fails |
| `make test` | creates `.venv` if needed and runs the pytest suite |

`make views` copies the LEF and Verilog just built into the committed folders `lef/` and `verilog/`. Sign-off's
rebuilt check compares those committed copies with `build/`, so run it after any change that alters a view.

## Sign-off

`signoff` is the project's sign-off tool, installed and tested on the machine (read `signoff help`). It is
configured in `signoff/op12.toml`, which includes the locked limits in `signoff/op12.limits.toml`. Its last line
gives the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands on
a row of `signoff/pending`, which also lists every cell, corner, view, block row and planted fault of the
specification that is not built yet.

## Tools

| tool | used for |
|---|---|
| `signoff` | DRC (the kit's KLayout deck and Magic), abutment, LVS, extraction, LEF, originality and model checks |
| Magic, Netgen, KLayout, ngspice | run by `signoff` |
| sky130A under `$PDK_ROOT` | rule values, layer numbers and models |
| Python 3.11 | the `optal` package; `make` installs laygo2, gdstk, networkx, numpy, PyYAML, matplotlib, z3-solver and pytest at pinned versions into `.venv` |

laygo2 writes GDS only through gdspy, which is not installed, so `optal.views.gds` writes the laygo2 database
with gdstk.

## Layout

| path | contents |
|---|---|
| `cells/NAME/` | the hand-written CDL of each cell and a short description with its logic function |
| `tech/` | the row template, the design-rule table read from the kit, and the layer map |
| `optal/` | netlist reader, folder, placer, drawing, router and view writers |
| `lef/`, `verilog/` | committed views, each naming its generator on its first line |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and the index of references |
| `tests/` | pytest files; `cases/` holds inputs we wrote |

## CI

`.ci/run` installs what is missing, runs `make`, then `make test`, and prints `signoff/pending`. The times below
are from one run of `.ci/run` on a clean clone with an empty HOME on an 8-core machine, at the commit that added
this table.

| step | time |
|---|---|
| setup (venv and pip) | 45 s |
| `make` (2 cells and `signoff run`) | 16 s |
| `make test` | 4 s |
