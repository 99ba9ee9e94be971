Leakage at 125 C
================

The specification allows pfet_01v8_hvt pull-ups where the 125 C leakage report justifies them. We measured
every logic cell twice with the datasheet bench, once with pfet_01v8 pull-ups and once with pfet_01v8_hvt, and
the nearest sky130_fd_sc_hd cell beside it each time. Leakage is the mean over input states of the DC operating
point at tt, 1.80 V and 125 C. Delay is the slowest arc into a fanout-of-4 load of the cell's own input, at tt,
1.80 V and 27 C, with a 50 ps input slew.

.. list-table::
   :header-rows: 1

   * - cell
     - leakage, pfet_01v8 (nW)
     - leakage, pfet_01v8_hvt (nW)
     - leakage, kit (nW)
     - slowest delay, pfet_01v8 (ps)
     - slowest delay, pfet_01v8_hvt (ps)
     - slowest delay, kit (ps)
   * - op12_inv_1
     - 25.9
     - 0.076
     - 0.076
     - 92.5
     - 118.0
     - 111.7
   * - op12_a21oi_1
     - 27.4
     - 0.105
     - 0.097
     - 207.6
     - 263.2
     - 242.0
   * - op12_maj3_1
     - 57.9
     - 0.192
     - 0.154
     - 252.9
     - 293.1
     - 447.7
   * - op12_fa_1
     - 60.9
     - 0.281
     - 0.276
     - 709.6
     - 893.6
     - 778.4

The nfets are the same in both runs, and the hvt pull-ups remove a factor of 220 to 340, so almost all of the
pfet_01v8 leakage flows through the off pull-ups. In op12_inv_1 the state with the nfet off leaks 64.5 pW, against
51.7 nW with the pfet off. These two figures cannot be traced to either run, because the datasheets record only the
mean of the two states (25.9 nW), which they match. The hvt pull-ups bring every cell to within 25 % of its kit
neighbour, at a cost of 16 to 28 % in the slowest delay. We therefore use pfet_01v8_hvt for every pull-up. An hvtp
band covers the whole p half of each cell and of the tap, so that cells abut with one band along the row.

op12_conb_1 is left out of the table because its two devices both conduct. Both runs give its leakage as under
0.001 nW, the least figure a datasheet prints. The Liberty files give it as measured, which at ss, 1.60 V and 125 C
is 2.2e-17 W with pfet_01v8 pull-ups (commit 11f03f3) and -1.1e-17 W with pfet_01v8_hvt (commit ffaac60). Both are
residue of the DC solution rather than leakage.

Drives of the second release
----------------------------

The new drives were measured once each, with the pull-ups they have, in the datasheet run at ea297d7 (tt, 1.80 V,
125 C for leakage, 27 C for delay, fanout-of-4 loads), beside the kit cell of the same name.

.. list-table::
   :header-rows: 1

   * - cell
     - pull-ups
     - leakage (nW)
     - leakage, kit (nW)
     - slowest delay (ps)
     - slowest delay, kit (ps)
   * - op12_inv_2
     - pfet_01v8_hvt
     - 0.134
     - 0.123
     - 114.1
     - 106.3
   * - op12_inv_8
     - pfet_01v8
     - 207
     - 0.492
     - 85.8
     - 108.5
   * - op12_buf_4
     - pfet_01v8_hvt
     - 0.340
     - 0.322
     - 162.1
     - 150.7

op12_inv_2 and op12_buf_4 keep hvt pull-ups, and their leakage stays within 10 % of the kit's, as the cells of the
first release do. op12_inv_8 keeps the specification's default pfet_01v8 pull-ups, which need no justification: it
leaks 421 times the kit's hvt inv_8 at 125 C and is 21 % faster on its slower edge. A designer who places it pays
that leakage for the speed. The hvt version of op12_inv_8 was not simulated.

Runs
----

Every figure in the table is read from the datasheets of one of two runs of ``python -m optal.report.datasheet``,
each on extracted netlists of our cells and of the kit's.

.. list-table::
   :header-rows: 1

   * - pull-ups
     - datasheets
     - date in the datasheets
   * - pfet_01v8
     - as committed in 11f03f3
     - 2026-12-19
   * - pfet_01v8_hvt
     - as committed in ffaac60, with this note
     - 2026-12-19

The datasheets of both runs record the date only. Neither the time of day nor the commit and state of the tree that
each run simulated can be traced from them. Datasheets now name their run by short commit, with +dirty where the
tree differed from it, and by UTC time.
