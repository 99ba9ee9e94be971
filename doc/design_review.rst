Design review
=============

The plan was reviewed before any cell was drawn. Three reviews each hunted
one kind of failure across the whole design (ordinary operation, limits and
errors and mode changes, budgets). Each was given only the specification and
the plan, and worked concrete cases through the plan with numbers read from
the kit and from ``signoff``. Where a case needed it, a small probe was run
(Yosys and ABC on stand-in Liberty files, ngspice timing of kit cells,
enumeration scripts). The plan was changed for findings 1 to 11 and no
requirement was eased.

A second review then read the plan against the specification and found cases
S1 to S4 by reasoning alone, with nothing simulated. The plan was later
changed to carry their fixes.

The first landing builds only op12_inv_1 and op12_tap_1, so most rows wait for
a part that is not built yet. Such a row names its entry in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - ABC cannot map stage 2 onto the library. There is no two-input
       single-output gate and ABC ignores the two-output cells, so
       ``abc -liberty`` stops on an assertion and no chain netlist exists.
     - blocking
     - Yosys and ABC map to generic NAND, NOR, XOR and NOT gates. A techmap
       puts these on op12_a21oi_1 (B1 tied low or A2 tied high), the SUM of
       op12_ha_1 and op12_inv_1. The ties come from op12_conb_1, which is
       built before the block.
     - ``make proof`` on the chain of the central cells with ties from
       op12_conb_1; ``tests/test_block.py`` maps a three-input XOR and finds
       only op12 cells, and refuses a tie that does not compute its gate
     - built
   * - 2
     - A contact on the li1 track at x = 0.23 um leaves diffusion 0.105 um
       from the edge. Two abutted op12_inv_1 then have 0.21 um between
       diffusions, short of difftap.3 (0.27 um).
     - blocking
     - Each gate centre keeps 0.47 um from the edge, the sum of terms from
       difftap.3, licon.5a, licon.1, licon.11a and poly.1a. The first fix
       put gates at x = 0.69 um with contacts on site boundaries, so g gates
       took g + 2 sites. Gates now sit on site boundaries, moved 10 nm away
       from a side or break (P1 to P4).
     - ``tests/test_template.py`` derives 0.47 um from ``tech/rules.csv``;
       ``signoff run`` drc and abutment on every cell
     - built
   * - 3
     - With pass-through bits a stage-1 output can go unread (op12_a21oi_1
       beside a, b and c, or fa_1 COUT beside a and b). The proof then fails
       on a correct block, and a wrong cell is never seen.
     - blocking
     - W must be injective, with no irredundancy rule (S1). Stage 2 is
       specified against every wrong output combination of one stage-1
       cell (S2), and z3 proves Out = In and that every such combination
       changes Out.
     - ``tests/test_block.py`` checks the rule on every generated block and
       refuses a group that is not injective; ``make proof``
     - built
   * - 4
     - A small stage-2 cover can map the W of the planted op12_pri_1 fault
       (kill_in on the req gate) back to In. 64 of 256 don't-care fills do
       so, and the fault would escape the chain.
     - major
     - The stage-2 rule of finding 3. S2 shows that this rule alone is not
       enough. On the built cell the fault turns both outputs, not kill_out
       alone: with REQ on KILL_IN's net, nk = !KILL_IN, so KILL_OUT =
       KILL_IN and GRANT = 0, and at REQ = 1, KILL_IN = 0 both GRANT and
       KILL_OUT are wrong (read from the faulty cell's Magic extraction and
       an ngspice operating point at tt). That is the pair of S2, which the
       z3 proof covers.
     - ``signoff run`` faults: kill_in_to_req_chain is caught by
       chain_vectors_missed (6 missed steps at ss_125C_1v60 and at
       ff_n40C_1v95 in the CI run of 5ff86ee)
     - built
   * - 5
     - A fault build that runs ``signoff extract`` fails, because extract
       exits 1 when LVS fails, and a failed build is no catch. The chain also
       read ``build/extracted``, which such a build removes.
     - major
     - Fault builds remake only the GDS with ``make cells``. The chain deck
       instantiates cells by name, so ``signoff`` supplies its own
       extraction. ``signoff extract`` writes no netlist for a cell whose
       LVS fails, but the chain bench under ``signoff run`` simulates the
       faulty op12_pri_1 all the same.
     - ``signoff run`` faults: a21oi_swap, narrow_finger and
       kill_in_to_req_lvs are caught by lvs, and kill_in_to_req_chain by
       the chain bench, all with ``make cells`` as their build
     - built
   * - 6
     - A pending row under ``op12:`` for a part not built yet matches no
       failing item, and the verdict becomes FAIL in place of OPEN.
     - major
     - Rows for parts not built yet use the key ``release1:``. Rows under
       ``op12:`` name only items that fail now.
     - the CI run, which ends in SIGNOFF OPEN with the release1 rows printed
     - built
   * - 7
     - Characterisation was budgeted at 1,100 transients. Counting every
       sensitising side state gives 42 arc and state pairs, 2,058 transients
       a corner, and at about 9 s of model loading for each ngspice run some
       19,000 s of CPU a corner.
     - blocking
     - One ngspice session for each cell and corner, stepped with alterparam
       and reset at a 5 ps maximum step. Three corners take about 16 minutes
       on 2 cores, and CI about 50 minutes in all.
     - CI prints the time of ``make lib`` and ``make lib-ff`` and the
       ngspice time of each corner; the README's table names the run. The
       step and the sessions were changed again, see C1 and D4
     - built
   * - 8
     - A li1 strap cannot cross the gate contact channel beside a gate
       contact (0.06 um to its landing, li.3 asks 0.17 um). Y of a two-site
       op12_inv_1 and several nets of op12_fa_1 cannot be routed.
     - major
     - The placer scores columns plus met1 jumpers and leaves a crossing for
       every net that joins the rows. The router may add short vertical met1
       jumpers, all under OBS.
     - ``tests/test_route.py`` asserts that every net of every library cell
       forms one connected group of li1, mcon and met1 shapes with its pin,
       and prints the met1 use and the met1 tracks left free; ``signoff
       run`` drc, lvs and lef on them
     - built
   * - 9
     - The build wrote the committed views in place, so ``[[rebuilt]]``
       compared a file with itself.
     - blocking
     - Every generated view goes under ``build/``, and ``make views`` copies
       the views into ``lef/`` and ``verilog/``.
     - ``[[rebuilt]]`` compares the committed and built copies in
       ``signoff run``
     - built
   * - 10
     - Magic extracts an nfet under 0.42 um as special_nfet_01v8, and
       nfet_01v8 has no model there. A CDL that names nfet_01v8 at 0.36 um
       fails LVS or simulation.
     - major
     - Nfets stay at 0.42 um or wider. A cell that needs a narrower one names
       special_nfet_01v8 in its CDL, as the kit does.
     - the CDL reader refuses nfet_01v8 under 0.42 um;
       ``tests/test_netlist.py``
     - built
   * - 11
     - Chain size and sequence were left open. At 8 to 13 us for each device
       and time point, all 56 ordered transitions on a large chain take most
       of an hour a corner.
     - major
     - About 60 instances (72 were built) and a fixed walk of In. The walk
       built takes every single-bit transition once each way, 24 in all, in
       place of the plan's 16, so that the transition of OpenSTA's longest
       path is in it whatever the side inputs.
     - the chain bench in ``signoff run``: 212 s at ss_125C_1v60 and 143 s at
       ff_n40C_1v95, one thread each, in the CI run of 5ff86ee on two cores
       (eight blocks, 119 cells), listed in the README
     - built
   * - S1
     - The irredundancy rule keeps op12_fa_1 out of every stage-1 group.
       COUT is irredundant only if two inputs give words that differ in COUT
       alone, and monotone outputs cannot separate the middle words. The
       central adder never enters the chain, yet the routed block must use
       every cell.
     - blocking
     - Drop the irredundancy rule, and keep the stage-2 rule of S2 and its
       z3 proof. The plan now carries this fix.
     - ``tests/test_block.py`` accepts a group with op12_fa_1, and ``make
       proof`` proves its block (op12_block_2)
     - built
   * - S2
     - Stage 2 can correct a double error, so the op12_pri_1 fault can
       escape. With W = (grant, kill_out, req, c) at req = 1 and
       kill_in = 0, the fault gives 001c in place of 111c, two bits away.
       The single-bit rule keeps Out off 00c and 11c only, and allows the
       correct 10c.
     - major
     - Out must differ from x for every wrong combination of one stage-1
       cell's outputs, both in the stage-2 specification and in the z3
       proof. The plan now carries this fix.
     - ``tests/test_block.py``: a stage 2 that meets only the single-bit
       rule is refused by the proof where COUT and SUM of op12_fa_1 are both
       wrong; ``signoff run`` faults kill_in_to_req_lvs and
       kill_in_to_req_chain
     - built
   * - S3
     - The same cell fault in two blocks can cancel before Out of the last
       block, the only word checked. Stage 2 may return the right req and
       kill bits with c inverted, and the next block inverts c again.
     - major
     - At the end of each step, Out of every block is compared with its In,
       and the first block's In with the word applied.
     - ``tests/test_chain_post.py``: two blocks that cancel at the last Out
       still miss the vector; the chain bench's vectors_missed, 0 at both
       corners
     - built
   * - S4
     - OpenSTA's longest chain path may be one that no input transition can
       sensitise (an invalid-code term that settles at 0 in a correct
       chain). The 10 % STA error limit can then fail with perfect cells.
     - major
     - The first fix declared false every path from an In bit through a
       stage-2 net that z3 showed no word between W(a) and W(b) could move,
       where b is a with that bit inverted. On the chain of four blocks
       that cut 7 pairs of bit and net. A2 showed that the proof does not
       hold in the chain, and the exceptions were removed. No path is
       declared false.
     - ``tests/test_chain.py``: the OpenSTA script holds no exception
     - withdrawn (A2); the STA error is still open, see H1
   * - P2
     - The stage-2 rule forces pulses. A single input transition passes
       through words of W that are wrong for both the old and the new input,
       so Out must leave both for a while. OpenSTA must keep the paths of
       these pulses, and the simulated delay runs to their end.
     - major
     - Pulse paths stay in OpenSTA. A pulse that settles within its step is
       no missed vector, and the simulated delay runs to the last Out
       crossing, pulses included.
     - ``tests/test_chain_pulse.py``: the op12_fa_1 block alone, c rising
       and falling at a = 0 and b = 1. Out[0] pulses for 0.568 ns (rising)
       and 0.316 ns (falling) at ss_125C_1v60, and 0.200 and 0.098 ns at
       ff_n40C_1v95, OpenSTA times a path from In[2] to Out[0], and no
       vector is missed
     - built
   * - H1
     - OpenSTA's chain delay is far above the simulated one. On the first
       chain (four blocks, 72 instances) it was 11.13 against 6.74 ns at
       ss_125C_1v60 (65.3 %) and 5.22 against 3.10 ns at ff_n40C_1v95
       (68.2 %). Two causes were measured there on one-block chains. The
       inverter block's n10, the XOR of the inverter's output and its own
       input, could only pulse for the inverter's delay (0.11 to 0.19 ns at
       ss), which died in op12_fa_1's SUM (a swept bench needs 0.40 ns or
       more), yet OpenSTA charged 2.73 ns for a block that took 0.85 ns.
       op12_fa_1's SUM tables also took CIN = 1 (about 1.2 ns at ss), while
       stage 2 tied CIN low (0.31 ns). On the chain of all eight cells it is
       10.01 against 7.66 ns at ss (30.7 %) and 4.88 against 3.62 ns at ff
       (34.8 %). A study of that chain's 2.49 ns gap at ss found pulse
       segments that never occur or die (0.43 ns), non-unate SUM arcs whose
       tables take the side state where the output moves against the input
       (0.52 ns), op12_a21oi_1 side states that the ties rule out
       (0.12 ns), and arcs that are slow only in different input words,
       which no one transition excites together (1.41 ns).
     - major
     - Stage 2's XOR2 moved onto op12_ha_1's SUM, and each block takes the
       fewest pass-through bits, which removed the inverter block's XOR.
       The rest is not fixed. No path is declared false (A2), and the
       largest part is OpenSTA's pessimism about input words, which the
       aligned chain of A1 answers.
       Splitting non-unate arcs into positive and negative groups with
       ``when`` conditions would take about 0.5 ns off and was not built.
     - ``signoff run`` spec, chain_sta_error
     - open (op12:spec:chain_sta_error)

Two more faults of the plan were found when the first cells went through
``signoff``. They are kept in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - B1
     - The plan lets the fingers of a device differ by one grid step. Two
       fingers of 0.870 and 0.865 um sharing a diffusion at the 0.46 um
       pitch leave a 5 nm step that Magic flags as poly.4 (30 nm from the
       next gate) or, with the step at the contact, as poly.7 (155 nm of
       overhang). No step position between gates 0.46 um apart keeps both.
     - major
     - Fingers of a device have one width: the folder takes the fewest
       equal fingers on the grid and refuses a width with no such split.
       The placer shares a diffusion only between fingers of equal width.
     - ``tests/test_fold.py``; ``tests/test_drawn.py`` sums the drawn
       diffusion of each device; ``signoff run`` drc on the folded
       op12_inv_4 and op12_buf_2
     - built
   * - B2
     - A tap cell whose psdm and nsdm change over at the row's implant
       border meets each neighbour's nsdm and psdm corner to corner, which
       the KLayout deck flags as nsdm.1, nsdm.2, psdm.1 and psdm.2.
     - major
     - The tap's implants stop one implant spacing (0.38 um) short of the
       border on each side, so no implant corner meets another diagonally.
     - ``signoff run`` drc and abutment on op12_tap_1
     - built


The changes above, together with the placer's search and the negotiated
router that op12_fa_1 needed, were reviewed in the same way before the
next cells were built. The review had only the specification, the plan and
a description of the changes, and ran Magic DRC and OpenROAD's tapcell on
small cases of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Magic keeps a poly contact 0.235 um from p diffusion (licon.9 with
       psdm.5a), which the rule table lacked. The upper gate contact row
       at 2.13 um left 0.19 um to a 1.4 um p finger.
     - blocking
     - licon.9 is in the rule table and the upper row is derived from it,
       now at 2.085 um. Pads of neighbouring columns stay 0.279 um apart
       corner to corner, over poly.2.
     - ``tests/test_template.py``; ``signoff run`` drc on a 1.4 um p finger
       once a cell has one
     - built; no library cell has a p finger over 1.0 um, so DRC has not
       seen the 1.4 um case
   * - R2
     - A gate landing is 0.06 um from the straps on both sides, so a strap
       needs 0.16 um of vertical clearance. A 1.0 um n finger's strap ended
       0.09 um below the lower landings.
     - major
     - The template derives the highest n strap top (1.205 um) and the
       lowest p strap bottom (2.535 um) from the landings and input pins,
       and the contact stacks stop there.
     - ``tests/test_template.py``; ``signoff run`` drc
     - built
   * - R3
     - The block router reaches a li1 pin through an mcon and a met1 pad on
       it. A met1 jumper on the next site boundary leaves 0.045 um to that
       pad, under m1.2, and a jumper across the channel covers both pin
       tracks.
     - major
     - Every pin gets an mcon and a 0.29 by 0.23 um met1 pad of keep-out
       that other nets must clear.
     - ``tests/test_route.py`` checks the keep-outs in every library cell;
       ``signoff run`` routed on the block
     - built
   * - R4
     - mcon vias of different nets on vertically adjacent crossings are
       0.17 um apart, under ct.2, and nothing said that a cell with
       conflicts left after the last pass fails.
     - major
     - Already so: the router checks mcon spacing across all nets and
       raises an error while any conflict remains.
     - ``tests/test_route.py`` (a crossing left in conflict after the last
       pass raises); ``signoff run`` drc
     - built
   * - R5
     - OpenROAD's ``tapcell -distance d`` puts a tap every 2d in a
       checkerboard and the first at d. Passing the 30 um pitch leaves
       diffusion 15.13 um from a tap at a row start, over LU.2.
     - major
     - The block passes a distance of 14 um, which tapcell rounds down to
       30 sites (13.8 um): a tap every 27.6 um in a row, neighbouring rows
       offset by 13.8 um. The farthest diffusion of the chain lies 13.895 um
       from a tap contact, measured by the check of A3.
     - the tap check of A3 in every run of the flow; ``signoff run`` routed
     - built
   * - R6
     - A width step on one net is charged as a full break of two columns,
       though one empty column gives room for the step. op12_fa_1 pays one
       column for it between its stages and its inverters.
     - minor
     - None yet. The placer and the brute-force test share the rule, so a
       change must move both.
     - the area of op12_fa_1 in the closing table
     - open
   * - R7
     - The equal-width rule refuses some widths (n 2.05 um, p 2.81 um) and
       folds others into many fingers (p 3.01 um into seven), and the n
       and p fingers of one gate are counted apart.
     - minor
     - None in the rule. Cells are written with widths that fold well, and
       a refusal names the device. The first folded cells were checked
       against it: op12_inv_4's n 2.6 um cannot split into the least three
       fingers on the grid and takes four of 0.65 um, and its p 4.0 um takes
       four of 1.0 um for the same reason, so both sides fill the same four
       gate columns and the extra finger costs no width. op12_buf_2's output
       stage folds n 1.3 um and p 2.0 um into two fingers each, the least
       count.
     - ``tests/test_fold.py``; ``tests/test_drawn.py`` sums the drawn
       fingers of op12_inv_4 and op12_buf_2 to their CDL widths
     - open

Characterisation and the first library comparison brought three more
changes, each measured before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - With a 5 ps step everywhere and windows sized for the slowest pull,
       one corner took 764 s on 8 workers (1,176 transients), most of it in
       op12_fa_1's single session. Three corners on 2 cores would not fit
       the CI budget.
     - major
     - The step is 5 ps or a fiftieth of the input ramp, whichever is
       longer, windows follow the corner's pull, and a cell's trials run in
       sessions of up to 120 transients. Against the 5 ps run every delay
       and slew entry of the typical library agrees within 1.7 % (2.2 ps,
       op12_fa_1 SUM fall slew at the 1.5 ns input), measured on
       2026-12-19 with both libraries built from commit 0b26e0f's cells.
       The step now also grows to a hundredth of the time given to settle
       the load, and trials alter the sources in place instead of a reset,
       see D4.
     - ``signoff run`` arcs at all three corners; ``tests/test_char.py``
     - built
   * - C2
     - A window too short for a slow corner left an output short of its
       rail, and the run stopped after 6 minutes with nothing written.
     - minor
     - A trial whose output has not settled within 0.5 % of its rail (D2)
       runs again with three times the time to settle its load, twice at
       most, before the run fails.
     - ``tests/test_char.py``: an output 0.4 % short is accepted and one
       0.6 % short is refused, and a stubbed run that never settles is run
       twice more with longer windows and then fails; ``make lib`` in CI
     - built
   * - C3
     - With pfet_01v8 pull-ups the cells leak 220 to 380 times more than
       their kit neighbours at 125 C (op12_inv_1 25.9 nW against 0.076 nW),
       almost all through the off pfets.
     - major
     - Pull-ups are pfet_01v8_hvt under an hvtp band over the whole p half
       of every cell and the tap. The leakage study gives the figures of
       both kinds.
     - ``doc/leakage_study.rst``; ``signoff run`` drc, lvs and arcs
     - built

The characterisation as built was then reviewed in the same way, with only the
specification, the plan and a description of the method, and with probes of
its own in ngspice on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - D1
     - Taking the slew and energy of the slowest delay's side state makes a
       table jump where two states nearly tie. The ss fa_1 SUM fall slew
       from A read 0.087 and 0.096 ns at 0.5 and 1.3 fF in a row whose
       neighbours read 0.120 and 0.131 ns, a sharp bend that sign-off
       simulates.
     - blocking
     - Each entry is the envelope over side states: the largest delay, the
       largest slew and the largest energy at each point, taken apart.
     - ``tests/test_char.py``; ``signoff run`` arcs, which simulates every
       sharp bend
     - built
   * - D2
     - A window could end with the output 2 % short of its rail, and the
       full C V2 of the load was taken off the supply energy. At 0.176 pF
       that is 11 fJ, as much as a cell's internal energy, and inv_1 rise
       energy read -8.9 fJ at tt.
     - major
     - The load's energy is C vdd times what the output gained in the
       window, and a window must end within 0.5 % of the rail.
     - ``tests/test_char.py``; ``signoff run`` arcs energy items
     - built
   * - D3
     - An output 2 % short of its rail at the second edge starts that edge
       early: a probe at ff gave a fall delay 3.2 % short.
     - minor
     - The same 0.5 % settling rule.
     - ``signoff run`` arcs
     - built
   * - D4
     - The rest of release 1 adds about 441 transients a corner. At the
       present cost that takes characterisation to about 34 minutes on 2
       cores and CI past its 60.
     - major
     - Measured on 2 cores (``taskset -c 0,1``) with the eleven cells at
       d48dd62: ``make lib`` 1,093 s, ``make lib-ff`` 482 s and the whole of
       ``.ci/run`` about 58 minutes, past the 50 we hold CI to (the
       specification allows 60). The
       characterisation was made cheaper with every side state and corner
       kept. Trials alter the input sources and loads in place, since a
       ``reset`` parses the kit's models again (about 65 ms a trial), a
       session holds up to 600 one-edge transients, and the largest step grows to a
       hundredth of the time given to settle the load, kept when a trial
       runs again with a wider window. On op12_fa_1 and op12_a21oi_1 at ss
       this took 0.43 of the time, and every table entry of the three
       libraries moved by at most 0.36 % in delay and 1.5 % in slew
       (op12_inv_4 at ss, 4.5 ps). The screen of side states proposed here
       first was not built, because it would drop side states.
     - the 2-core CI run at 75708a7: ``make lib`` 392 s and ``make lib-ff``
       224 s; ``signoff run`` arcs at all three corners
     - built
   * - C4
     - At the slowest input (1.5 ns) the step of a fiftieth of the ramp
       (50 ps) makes output slews 1.6 to 2.5 % slower than a 1 ps step
       (op12_buf_2 rise 120.97 against 118.05 ps), and op12_fa_1's fixed
       0.5 ns of window is shorter than its SUM delay at small loads at ss,
       so 30 of its trials run twice.
     - minor
     - None yet. ``signoff run`` arcs passes at every corner, and the
       slowest-input error sits inside its 5 % bar.
     - ``signoff run`` arcs
     - open
   * - D5
     - Pin capacitance taken over the input ramp alone misses the Miller
       charge that flows after it (-14 % on a falling edge).
     - minor
     - Already so: the charge is taken over the edge's whole transient,
       which ends after the output has settled.
     - ``tests/test_char.py`` against the gate area; ``signoff run`` arcs
     - built
   * - D6
     - The max_capacitance rule is undefined where no load of the table
       slows the output to the 1.5 ns maximum transition, as for a drive-4
       cell.
     - minor
     - Already so: the pin then takes the table's largest load, 0.176 pF.
       The README states it.
     - ``tests/test_char.py`` reads max_capacitance back from all three
       Liberty files, and one ngspice run of op12_inv_1 at its ss
       max_capacitance gives an output slew within 5 % of 1.5 ns
     - built
   * - C5
     - Input-falling edges started a few ns after the rising one, leaving
       stack-node charge: op12_maj3_1 A to X was 9.5 % fast.
     - major
     - Each edge starts from its own DC operating point.
     - ``tests/test_char.py`` held-input deck
     - built

The review also measured one case that is not a fault. Two kit fa_1 SUM arcs
in series at ss 125 C simulate at 1,169 ps, against 1,235 ps from summing the
worst table arcs. The 5.7 % gap is within the 10 % chain limit but leaves
little margin for table interpolation.

The review did not check the run time of ``signoff`` itself, OpenROAD pin
access on li1 pins, the tap distance, or the hvtp rules at the cell edge.

Making the project's own checks able to fail brought four more findings.
Each was found by a planted case or a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - E1
     - The datasheet bench had no settling retry. After the 0.5 % rule
       (D2) its op12_fa_1 run stopped on "SUM settles at 1.787 V", so the
       datasheets could not be made again.
     - major
     - The bench runs an unsettled trial again with three times the time
       to settle its load, twice at most, as the characteriser does. Until
       G1 the retry also grew the time step, which the bench then refused.
     - ``tests/test_datasheet.py``: a trial that settles on its second run
       is kept at the 5 ps step, and one that never settles fails
     - built
   * - E2
     - The router's gap fill wrote li1 boxes of no area where two shapes of
       one net meet along a line (one each in op12_a21oi_1, op12_maj3_1 and
       op12_fa_1), which went into the GDS as degenerate polygons.
     - minor
     - No fill is made for two boxes that meet along a line. The LEF views
       are unchanged.
     - ``tests/test_route.py``: a gap fill between boxes that meet at a
       corner line, in both orders, and the closure test on every cell
     - built
   * - E3
     - op12_conb_1's leakage at ss read -1.1e-17 W and was written into the
       Liberty as a negative figure, under what the DC solution can
       resolve.
     - minor
     - A leakage under ngspice's abstol times VPWR is written as that
       floor, in every ``leakage_power`` group and in the cell's mean.
     - ``tests/test_char.py``: a negative value, and values just under and
       just over the floor
     - built
   * - E4
     - The kit inverter's rise delay on the datasheet bench (111.7 ps in
       the datasheet run) is 24 % over the kit's own tt Liberty at the same
       slew and load (90.1 ps), while the fall edge agrees within 3.6 %.
       The kit's Liberty is at 25 C against the bench's 27 C, which
       explains no more than a few percent. The cause is not settled.
     - minor
     - None. The rise edge is a listed miss of the 15 % comparison and is
       written to ``build/report/datasheet_misses.txt``.
     - ``tests/test_datasheet.py``
     - open

Moving the gates onto the site boundaries was reviewed before it was built,
with only the specification and the changed plan. The review drew scratch
cells through the kit's KLayout deck and found P1, P3 and P4 (P2 belongs to
the chain). Building the change found T1 to T3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - P1
     - A diffusion that holds a single gate cannot move 10 nm away from both
       of its ends. op12_inv_1 in 2 sites leaves 0.25 um between abutted
       diffusions (difftap.3 0.27 um), and a lone gate beside a break fails
       the same way.
     - blocking
     - A gate next to a side or a break moves away from it, and a gate that
       would have to move both ways costs one more column. The placer and
       the brute-force count follow the same rule, so op12_inv_1 stays at
       3 sites and op12_conb_1 fits in 3.
     - ``tests/test_width.py``: op12_inv_1 at 3 sites, a lone gate beside a
       break and a two-gate run at 6 sites, gates 0.93 um apart across a
       break refused; ``tests/test_breaks.py``; ``signoff run`` drc and
       abutment
     - built
   * - P3
     - A column with its poly cut between different n and p gates leaves
       0.205 um of poly spacing (poly.2 0.21 um) and gains no width.
     - minor
     - No cut columns. op12_conb_1 is two single-finger columns.
     - ``signoff run`` drc on op12_conb_1 at 3 sites
     - built
   * - P4
     - The outermost contact cannot sit at a site centre next to a side or
       a break, and gates moved 10 nm lie off a 0.46 um placement grid.
     - minor
     - The outermost contact sits 0.21 um from its moved gate. The laygo2 x
       grids carry offsets of 0, 10, 200, 230, 260 and 450 nm within each
       0.46 um pitch.
     - ``tests/test_grid.py`` on every cell and logic case, op12_inv_1,
       op12_a21oi_1 and the break case inv_nand2 among them
     - built
   * - T1
     - A gate contact moved 10 nm with its gate joins a wire on the site
       boundary track with a 10 nm step, and the merged li1 has two corners
       160 nm apart across it. KLayout and Magic flagged li.1 in
       op12_conb_1.
     - major
     - The gate contact stays on the site boundary and its poly pad widens
       by the move on both sides. The template checks the widened pad
       against poly.2 for neighbours that both moved towards each other.
     - ``signoff run`` drc and abutment; ``tests/test_template.py`` just
       past each pad limit
     - built
   * - T2
     - An outermost contact 0.21 um from a moved gate lies 30 nm off the
       site centre track that wires join it on, with the same notch (li.1
       in op12_maj3_1).
     - major
     - Such a contact gets a second li1 strap on the site centre track.
     - ``signoff run`` drc
     - built
   * - T3
     - op12_fa_1 does not route in 16 sites. None of the 64 placements of
       the best score, nor their mirror images, routed in 8 rip-up passes,
       and 16 passes with 16 cost settings on two of them failed too. The
       cell side and the second column of a break no longer give li1 a
       track through the gate contact channel.
     - major
     - The router's crossing candidates now widen a break first. With one
       more column at its break, the third placement routes with 20 met1
       jumpers, so op12_fa_1 is 17 sites against the kit's 16. No router
       change was found in time.
     - ``tests/test_width.py`` lists the miss in
       ``build/report/width_misses.txt``
     - open

The template as built was then reviewed again, with only the specification,
the plan and a description of the changes above, by drawing scratch cells
through the kit's KLayout decks. It found Q1 to Q4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - Q1
     - A strap over a 1.0 um n finger that runs to 0.04 um below the
       diffusion top, 0.03 um across from its gate's landing, is 0.076 um
       from it (li.3 0.17 um). The outermost contact's merged strap needs
       10 nm more clearance than an inner one.
     - major
     - Already so: the template derives the highest n strap top (1.195 um)
       and the lowest p strap bottom (2.545 um) from li.3 with the landing
       0.03 um across, and the contact stacks stop there.
     - ``tests/test_template.py`` (strap clearance 170 nm, limits 1195 and
       2545 nm); ``signoff run`` drc
     - built
   * - Q2
     - A break of one empty column carries no li1 crossing beside n fingers
       over 0.57 um (lower landing row) or p fingers over 1.015 um (upper
       row): the free track comes 0.10 um from a strap.
     - major
     - The router checks every move against li.3, so it takes met1 there.
       Where no placement routes, the build first widens a break to two
       empty columns, which carries a crossing with the widest fingers
       (T3).
     - ``tests/test_route.py`` closure on every cell; the met1 jumper counts
       in the README
     - built
   * - Q3
     - No horizontal li1 track in the gate contact channel passes a gate
       column: the two landing rows are at most 0.58 um apart under
       licon.14, and a free track between them needs 0.84 um. Every net
       that joins two gate columns takes met1.
     - major
     - None in the cell. The met1 that cells use is under OBS, and the
       routed block shows what it costs the block router.
     - the routed block's met1 wire length in ``flow/README.md``
     - built
   * - Q4
     - A p break before a column and an n break after it make the column's
       gate move both ways, so the placer adds a column (11 sites where a
       10-site layout with 20 nm moves is clean in both decks).
     - minor
     - None. Moves of 20 nm would need more grid offsets. The README states
       the width rule as built.
     - ``tests/test_place.py`` refuses a gate that must move both ways
     - open

Placing and routing the chain found one more fault of the cells. The change
that fixed it moves a cell's own met1 into its LEF pin, which the plan puts
under OBS, so it was reviewed after it was built, again with only the
specification, the plan and a description, and with OpenROAD run on small
cells of the reviewer's own (F2 to F5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - OpenROAD's detailed router found no access point for input C of
       op12_maj3_1 at (1.38, 1.53): net B's met1 jumper boxed in the via
       pad on both sides and above, and no pad could leave for three met1
       widths. Keeping every net's met1 off the pads instead left
       op12_fa_1 unroutable.
     - blocking
     - After routing a cell, every pin's pad must keep a way out (0.14 by
       0.42 um of met1 beyond the pad, inside the cell, 0.14 um from other
       nets' met1); a closed pin gets one reserved, east, west, north or
       south in turn. A signal's own met1 is part of its LEF pin.
     - ``tests/test_route.py`` (the limit in both directions, a pin boxed
       in, every built pin); ``make block-routed``; ``signoff run`` routed
       and lef
     - built
   * - F2
     - The way-out check tests only the wire beyond the pad, so a pad
       0.085 um from another net's met1 or an mcon 0.18 um from another
       mcon would pass it, and OpenROAD then finds no access point.
     - major
     - Already so: the pad and the mcon above every pin are fixed shapes
       for the cell router, which keeps other nets' met1 m1.2 from the pad
       and every mcon ct.2 from the pin's mcon.
     - ``tests/test_route.py`` keeps the block router's via clear in every
       cell
     - built
   * - F3
     - Two pins one track apart vertically (0.34 um) have reserved mcons
       0.17 um apart (ct.2 0.19 um), and OpenROAD finds no access pattern.
     - major
     - Already so: pins are 0.33 um tall li1 on crossings, so two pins one
       track apart would be 0.01 um apart on li1, and pin placement refuses
       a crossing under li.3 from another pin.
     - ``tests/test_grid.py`` pins on crossings; ``make block-routed``
     - built
   * - F4
     - A reroute that reserves one pin's way out can close another's, and
       the search could accept it.
     - major
     - Already so: after every reroute the check runs on every pin, and a
       cell is accepted only when every pin has a way out.
     - ``tests/test_route.py`` checks every pin of every built cell
     - built
   * - F5
     - A pin on a crossing at the cell side would put its pad across the
       boundary, beside a mirrored neighbour's pad.
     - minor
     - Already so: pin crossings exclude the cell sides.
     - ``tests/test_grid.py``
     - built

The chain bench and the four cells of the second part of the release were
reviewed after they were built, with only the specification, the plan and a
list of what had changed (the fewest pass-through bits, XOR2 on op12_ha_1, the
24-step walk, false paths for one In bit, the vector check and the measured
figures). The reviewer ran z3, OpenSTA and ngspice probes of its own on
stage 2s that it wrote, since it did not see the built netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - V1
     - If a block's Out bits at its pass-through positions were bare wires,
       no stage 2 could meet the rule for op12_ha_1, op12_pri_1 or
       op12_fa_1, and the op12_a21oi_1 and op12_maj3_1 blocks would test
       nothing (their Y and X stuck at either level would escape all 24
       steps).
     - blocking, as stated
     - None needed on the built chain. Stage 2 is specified and proved as
       before, so an Out bit is a wire only where the rule allows it: the
       op12_a21oi_1 and op12_maj3_1 blocks hold 12 and 18 stage-2 cells,
       and only the inverter and buffer blocks pass bits straight on.
       ``make proof`` finds every block unsat, so every wrong output of one
       stage-1 unit changes Out at every input.
     - ``make proof``; ``tests/test_block.py``
     - no fault on the built chain
   * - V2
     - Stage 2 is built from the cells under test, so a design error that
       sits in every instance of a cell can cancel inside its own block.
     - minor
     - None. The proof takes the library's functions as given, as the
       cell-validation paper's structure does. Such an error is caught by
       LVS against the CDL and by signoff's logic check on each cell.
     - ``signoff run`` lvs and logic
     - open
   * - V3
     - False paths are read for a change of one In bit. A block downstream
       of a pulsing block can see a pulse on one bit while another changes,
       a word that the rule does not try.
     - minor
     - None at first: the reviewer's probes found no net of the inverter,
       buffer, op12_ha_1, op12_pri_1 or op12_fa_1 blocks that the rule cuts
       and such a word moves. The review of the landed release found such
       words in the chain (A2), and the false paths were removed.
     - ``tests/test_chain.py``: the OpenSTA script holds no exception
     - withdrawn with S4 (A2)
   * - V4
     - The simulated delay of a step whose Out is still moving at the step's
       end is capped at the step and printed as measured.
     - minor
     - Such a step gives no delay (nan), so the error row fails as well as
       the vector row.
     - ``tests/test_chain_post.py``: an Out still moving at the end of its
       step gives no delay
     - built


Release 1 was then reviewed as landed, from a clean clone of 322ccdb with an
empty HOME, together with the plan for the second release. The review ran
the chain by every method that a scratch copy could try, a mutation draw of
20 mutants (seed 20261221), eight cells of common functions that the
project had never seen, and a reading of the new code. Rows A1 to A12 are
its findings on the plan, which was changed for each. Rows G1 to G5 are the
faults of the landed release that it found besides A2 and A3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - A1
     - OpenSTA gives the chain 10.007 ns against 7.655 ns in ngspice at
       ss_125C_1v60 (30.7 %) and 4.884 against 3.622 ns at ff_n40C_1v95
       (34.8 %). The sum of each block's slowest simulated delay over all
       56 transitions is 10.079 ns at ss, within 1 % of OpenSTA, while the
       slowest single transition of the chain takes 7.745 ns. The blocks
       are slow on different words.
     - blocking
     - The aligned chain: fixed maps of the word between blocks
       (permutations, and inversions by op12_inv_1) so that one
       single-bit transition reaches every block as its slowest. Built
       with ``make maps`` and ``flow/chain_maps.toml``; the error fell to
       20.2 % at ss and 25.0 % at ff, and along the aligned transition
       OpenSTA is within 7.0 % and 7.5 % of the simulation. Its longest
       path still crosses bits inside the blocks (A11, A12).
     - ``signoff run`` spec, chain_sta_error at both corners, and the
       per-block table that the post script prints;
       ``tests/test_align.py`` (maps worked by hand, the inverse, every
       automorphism)
     - open (op12:spec:chain_sta_error)
   * - A2
     - The false-path exceptions of S4 rest on a change of one In bit and
       a stage 1 without glitches. In the chain a block's In changes in two
       or three bits at once behind a block whose stage 2 pulses (block 3's
       In has two or three bits at X in 22 of the 24 steps under
       three-valued simulation), and op12_pri_1's GRANT pulses to 0.52 to
       0.61 V when KILL_IN falls with REQ low. With W[0] left free, six
       exceptions come out undecided. Removing them all leaves OpenSTA's
       chain delay unchanged.
     - major
     - No path is declared false. The z3 search for unchanging nets and its
       exceptions are removed from the chain bench, and an exception may
       return only with a proof over the whole chain under three-valued
       simulation.
     - ``tests/test_chain.py``: the OpenSTA script of the built chain holds
       no set_false_path, set_disable_timing or set_case_analysis;
       ``make chain`` at 5ff86ee gives 10.007 ns at ss_125C_1v60 and
       4.884 ns at ff_n40C_1v95, as with the exceptions
     - built
   * - A3
     - The ``release1:early_taps`` row named check_placement and the routed
       DRC and LVS as stand-ins for the tap rule of ``signoff run
       --early``, but none measures tap distance. With ``tapcell`` removed
       the flow exited 0 and routed clean with no tap in the block.
     - major
     - After placement and fill the flow writes ``3_place.def``, and
       ``optal.block.taps`` measures, for every placed cell other than taps
       and fill, the square distance from each point of its diffusion to
       the nearest tap contact on the same well, read from the cells' own
       GDS. It stops the flow past LU.2 (n diffusion) or LU.3 (p diffusion)
       of the rule table and names the worst cell.
     - ``tests/test_taps.py``: a placement with one tap removed, a cell
       0.005 um inside and one 0.005 um past 15 um, the worst of two cells
       in both orders, a missing DEF or GDS and six garbled DEFs; the
       ``far_taps`` fault (tapcell at 20 um) stops the flow in ``signoff
       run``
     - built
   * - A4
     - A cell with pfet_01v8 pull-ups draws no hvtp, while every library
       cell draws hvtp to the row border. Corner to corner across a row
       border the two give four hvtp.1 and four hvtp.2 errors in the
       KLayout deck, which ``signoff``'s abutment finds on some junction
       samples only.
     - major
     - hvtp only in cells whose pull-ups are all hvt, with its edges kept
       off the row border. Built: the band stops half of hvtp.2 under the
       border and runs the full cell width, and the p band ends hvtp.3
       under the band (3.71 um, widest p finger 1.305 um), which moved
       every p finger down by 95 nm.
     - ``signoff run`` abutment and drc with op12_inv_8 (pfet_01v8) beside
       every hvt cell, on the tree of ea297d7; ``tests/test_hvtp.py``: the
       band of every built cell, three planted bands that could not abut,
       and two rows' bands hvtp.2 apart and not 1 nm nearer;
       ``tests/test_template.py``: the band from the rule table, and hvtp.2
       and hvtp.3 just past the limits they set
     - built
   * - A5
     - OpenSTA with case analysis cannot rank a block's transitions. In a
       transition that flips every bit only the ties stay constant, so
       every complementary transition scores the block's longest path. A
       multi-bit change also reaches the next block as words in between
       (op12_buf_2's Out[0] 0.09 to 0.14 ns after the wires at ss).
     - blocking
     - Rank each block's single-bit transitions by simulating the block
       alone at ss and ff with its routed loads, align single-bit
       transitions only, and commit the maps with their generator.
     - ``tests/test_align.py``: rankings with unequal delays in both
       orders, a transition slow at one corner only, a pulsing one, a
       missing or garbled maps file, maps chosen for other blocks, the
       inverter block simulated alone again against OpenSTA's tables
       (within 15 %); the per-block table of the chain bench
     - built
   * - A6
     - The second release's characterisation was counted at 1.6 times
       today's. Counting the sensitising states gives 4,214 trials a
       corner, 1,127 of them for op12_mcc4_1 alone, about 62 minutes of CI
       on two cores.
     - blocking
     - Inputs outside an output's function are screened at two grid points
       and only the slowest state runs the whole grid; ``make test`` down
       to 5 minutes; ff out of CI if the measured run passes 50 minutes.
     - CI on two cores, with its times in the README
     - open (release2:higher_drives)
   * - A7
     - op12_inc8_1's rows of eight 10-site bits are 36.8 um long with taps
       at the ends only, which leaves diffusion in bits 3 and 4 about
       18.6 um from a tap, past LU.2 and LU.3.
     - blocking
     - A tap column at both ends of each row and one between bits 3 and 4.
     - ``signoff run`` drc on op12_inc8_1
     - open (release2:incrementer_8bit)
   * - A8
     - With inverting maps between blocks the chain's Out is the composed
       map of In, not In.
     - minor
     - The inverse of the composed map after the last block, proved by z3
       and checked by the post script. Its bits that are not inverted
       go through op12_buf_2, so no chain port is a wire from another.
     - ``make proof`` proves the whole chain; ``tests/test_align.py``:
       z3 finds the counterexample of a chain with its last map left
       out; ``tests/test_chain_post.py``: a block whose In is not the
       word through its maps and a chain Out left mapped are missed
       vectors; vectors_missed in ``signoff run``
     - built
   * - A9
     - Ranked by the last Out crossing, a prototype of the aligned chain
       chose for the op12_a21oi_1 block a transition whose 1.649 ns was a
       pulse on another bit, which then travelled down the chain (20.1 %
       at ss, 19.3 % at ff). Ranked by the changed bit's own delay where no
       other bit pulses, it reached 13.8 % and 16.5 %.
     - major
     - Rank by the changed bit's own delay where no other bit pulses, with
       the aligned chain's own loads, at both corners.
     - ``tests/test_align.py``: a changed bit's delay to its last
       crossing and a pulse on another bit, on planted waveforms; the
       per-block table of the chain bench
     - built
   * - A10
     - A schematic study of op12_mcc4_1 as first planned found CI a channel
       net (read as an output, left at Z by switch-level evaluation), CI's
       load varying 29 times with P, the driver pulled to 1.15 V at ss, C4
       later than the kit's and2 into and4, and the placer stopping at its
       count with 50 sites and the bits mixed.
     - blocking
     - CI through an inverter inside the cell, the chain chosen by a
       schematic study at three corners, and the placer held to one band a
       bit.
     - the study in the README; ``signoff run`` logic and arcs on
       op12_mcc4_1
     - open (release2:manchester_carry)
   * - A11
     - OpenSTA prices the a21oi block's aligned arc at 1.996 ns against
       1.335 ns simulated. 0.53 ns of it is a section that never switches,
       where ABC reused the block's Out[2] net, with its routed load, inside
       Out[0]'s logic.
     - major
     - No block Out net feeds its own stage 2 (the gate is copied), and
       one Liberty group for each side state. Both are built: one
       op12_a21oi_1 of the a21oi block is copied, and the library holds 42
       timing groups for 23 arcs. With both, OpenSTA prices the a21oi
       block's aligned arc at 1.772 ns against 1.740 ns simulated at ss.
     - ``tests/test_block.py``: no generated block reads its own Out
       nets, and a planted cover that reads Out[0], directly or through
       an assigned net, is found and copied, and still proves; the
       per-block table of the chain bench; ``tests/test_char.py``: each
       side state keeps its own table in both orders, one group without a
       condition for an arc of one state, a missing state and a state that
       does not sensitise its arc refused, garbled conditions, every
       committed group against its cell's function with two planted
       faults, and op12_ha_1's A to SUM rise at ss in both states against a
       deck of its own (0.2944 and 0.6080 ns against 0.2948 and 0.6036 ns)
     - built
   * - A12
     - Cells with two outputs make a pass-through Out bit depend on the
       cell, so an In bit reaches another Out bit through its wire and
       through the cell. The Out bit pulses and OpenSTA follows the slow
       branch (fa block In[2] to Out[1], 2.79 ns).
     - major
     - Keep such paths off the longest path: checking on one Out bit a
       block, maps that carry it through wires only, a cover in which the
       aligned bit does not read it, one-input blocks first. Built as:
       the fa, ha and pri blocks check on one bit, their other pass-through
       bits are wires and their aligned bit is off the checking; the
       one-input blocks check on their cell's bit, which is also the only
       bit they can align; a21oi and maj3 cannot check on one bit (M5);
       ``make maps`` takes the order, with the one-input blocks first, and
       the maps whose longest path through OpenSTA's blocks alone exceeds
       the aligned path least. The error fell to 16.7 % at ss and 19.2 %
       at ff; OpenSTA's longest path still leaves the aligned bits in the
       maj3 and ha blocks (0.59 ns at ss).
     - ``tests/test_block.py``: which bit each block checks on, a21oi and
       maj3 with no one bit, wires outside the checking, tables that move
       only the check bit; ``tests/test_align.py``: the chain's delays
       worked by hand in both orders, an arrangement that keeps a crossing
       block off the front, one-input cells kept first, an order refused;
       chain_sta_error at both corners
     - open (op12:spec:chain_sta_error)
   * - G1
     - ``make datasheets`` failed from 75708a7 on. The shared trial's time
       step grows with the time given to settle its load, and the datasheet
       bench refused any step over 5 ps, so every FO4 load above about
       15 fF (op12_fa_1, op12_inv_4, op12_maj3_1, op12_ha_1 and
       op12_pri_1) stopped it. E1's retry also grew the step with the
       window.
     - major
     - The datasheet's trials keep the 5 ps step whatever their load, and
       a retry widens only the time to settle, as the characteriser's
       does. ``make test`` runs the datasheet bench into
       ``build/datasheets``, so that it cannot break unseen.
     - ``tests/test_datasheet.py``: trials at 20 fF and 176 fF keep 5 ps
       where the characteriser's trial would not, and a retry at 20 fF
       keeps 5 ps; the bench in ``make test``
     - built
   * - G2
     - The LEF writer gave every pin without met1 a ``LAYER met1 ;`` with no
       shape after it, 15 statements in 9 of the committed views, and
       OpenROAD warned LEFPARS-2065 for each at every read.
     - minor
     - A layer with no shape is left out. The flow stops on any warning of
       the LEF reader.
     - ``tests/test_views.py`` finds no empty LAYER statement in any built
       or committed LEF, and the finder flags a planted one;
       ``tests/test_flow.py``: a planted empty LAYER stops the flow
     - built
   * - G3
     - Figures in the README and in this table named no run or no longer
       held: op12_block_1's area, the chain's area, the routed block's rows
       and densest run, the pending row's errors, the missed steps of row 4,
       the run times of row 11, the exceptions of S4, and the status of S1,
       S2, B1, R1, R3 and R5.
     - minor
     - Each figure is stated from the run that made it, with its commit.
     - this table and the README at 5ff86ee
     - built
   * - G4
     - The template's own check ran only under pytest, so ``make cells``
       would build from a template that breaks it.
     - minor
     - Loading the template runs its check.
     - ``tests/test_template.py``: a rule table with li.3 at 0.185 um is
       refused by the loader and stops ``python -m optal build`` before
       anything is written
     - built
   * - G5
     - When one characterisation session failed, the pool ran the others
       on (374 s on one worker) before ``make lib`` reported the error.
     - minor
     - The pool stops at the first failed session and ends the ngspice
       runs of its other workers. A worker that dies fails the run.
     - ``tests/test_char.py``: two of four sessions fail at once and the
       two whose ngspice would run for a minute are ended with them; a
       worker that exits fails the characterisation
     - built


The landing of those repairs (d12e5e0) was then reviewed from a clean clone on
two cores, with a mutation draw of the files the repairs changed (seed
20261222, 12 mutants). Its two findings are the review's B1 and B2, written
N1 and N2 here because B1 and B2 above are older rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - N1
     - ``signoff``'s DRC cannot see NPC. A template whose NPC band takes
       licon.15 off its margin instead of adding it draws NPC from 1.565
       to 2.070 um in every gated cell, while op12_a21oi_1's poly contacts
       sit at 1.465 to 1.635 and 2.000 to 2.170 um, half outside it. Every
       cell passed ``signoff`` drc and all 694 tests. Magic reads GDS with
       NPC ignored, and the kit's KLayout deck checks NPC round poly
       contacts only inside areaid.ce (licon.6). Of the layers that Magic's
       GDS input ignores, NPC is the only one the cells draw.
     - blocking
     - ``optal.npc`` measures every licon over poly in each GDS that
       ``make cells`` writes, and the build stops where NPC encloses one by
       less than licon.15 (0.10 um) on any side, naming the cell, the
       contact and the shortfall. npc.1 and npc.2 stay with the kit's deck.
       A ``tool:`` row in ``signoff/pending`` says why the check is ours.
     - ``tests/test_npc.py``: contacts at licon.15 and 5 nm short of it on
       each side, one half outside NPC, one with no NPC, the worse of two
       in both orders, a GDS with no poly contact, a missing and a garbled
       GDS, the ignored layers of the kit's Magic file against the layers
       of every built cell, and the mutant as a patch that stops ``make
       cells``; the ``npc_margin`` fault in ``signoff run``
     - built (release1:npc_licon_15)
   * - N2
     - CI on two cores went from 26 min (322ccdb) to 36 min 47 s
       (d12e5e0). ``make test`` placed and routed the block again (41 s),
       and the three faults that patch one cell rebuilt every cell. The
       second release would reach about 56 minutes.
     - major
     - ``make test`` reads what ``make`` built and remakes a step only
       where its stamp in ``build/stamps`` is missing or older than what
       the step reads. A fault that patches one cell remakes that cell only
       (``make cells CELLS=NAME``), since the copy keeps the others as
       built.
     - CI on two cores, with its times in the README
     - built


Building the aligned chain (A1, A5, A8, A9) and then the generator rules (A11,
A12) found six more faults, each in a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - M1
     - The chain bench named a net that a wire joins by its upstream
       name. With maps, ``make chain`` stopped on the first aligned chain
       ("block4's net link9[0] has no driver"): OpenROAD had named the
       net of link9[0] and link10[0] link10[0]. In every joined group of
       the routed chain OpenROAD keeps the least name in byte order,
       which for links 1 to 8 had looked like the upstream one.
     - major
     - The chain's aliases keep the least name of each joined group.
     - ``tests/test_chain.py``: link9 and link10 joined by a map, and the
       routed netlist against the flattened chain
     - built
   * - M2
     - OpenSTA's ``report_checks`` with ``-from`` a port and
       ``-through`` or ``-rise_through`` a net ends in a segmentation
       fault on the routed chain, so the aligned path cannot be pinned
       through its nets.
     - minor
     - The aligned path is held through the pin that drives each changed
       net.
     - ``tests/test_chain.py``: the aligned script on a small case, and
       every block on the built chain's aligned path
     - built
   * - M3
     - The aligned table measured a block from the first crossing of its
       changed In bit. op12_block_6's aligned Out bit crosses three times
       at ss, so op12_block_7 was given 2.076 ns against 0.867 ns alone.
     - minor
     - A block's delay runs from the last crossing of its changed In bit
       to the last of its Out bit (0.858 ns).
     - ``tests/test_chain_post.py``: a block whose In glitches twice
     - built
   * - M4
     - The ranking does not settle. The first maps, ranked on the chain
       without maps, gave 15.5 % at ss and 19.5 % at ff in our own run of
       the deck; ranked again on that chain's loads, as planned, five of
       the eight transitions changed and the chain gave 20.3 % and
       23.6 %, and a third ranking would change three again. The pulse
       test flips where another bit's glitch comes near 50 %
       (op12_block_3's 101 to 111 passed on the first loads and pulsed
       on the second). With the generator rules the second ranking changed
       four transitions, and the arrangement then moved the blocks, so the
       alone delays come from loads of another order (op12_a21oi_1's
       aligned bit: 1.303 ns alone, 1.740 ns in the chain at ss).
     - major
     - None yet. The maps of the second ranking are committed, as the plan
       asks, and the measurements stand here.
     - ``signoff run`` spec, chain_sta_error, and the per-block table
     - open (op12:spec:chain_sta_error)
   * - M5
     - Neither op12_a21oi_1 nor op12_maj3_1 can put its checking on one
       bit: their cells read all three bits, and with the other two bits
       wires some wrong words leave no Out that differs from every input
       they could come from. Checked on two bits with the third a wire,
       the chain put exclusive-or logic on the aligned path of both blocks
       and gave 30.1 % at ss and 29.7 % at ff in our own run of the bench.
     - minor
     - These two blocks keep the earlier rule, with every bit free to
       check, at a cost of 13 and 18 stage-2 cells against 9 and 14 for
       two checking bits.
     - ``tests/test_block.py``: no one bit, and two bits that do
     - built
   * - M6
     - Keeping the aligned bit off the checking bits left the one-input
       blocks and the a21oi and maj3 blocks only wires to align, 0 ns
       each, so the chain exercised none of their cells. Ranked without
       that rule, the maj3 block chose 111 to 110, which does not switch
       its cell.
     - major
     - A block aligns only a transition that switches an output of its
       cell under test and changes a bit that is not a wire, and one off
       its checking where there is such a bit.
     - ``signoff run`` spec and the per-block table (the maj3 block aligns
       010 to 011)
     - built


Letting folded fingers part and building the cells that users write brought
three more findings, each from the run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - The placer kept a folded device's fingers side by side. o21ai_2's
       pull-ups run Y to VPWR, VPWR to pa and pa to Y, two fingers each;
       each pair ends where it began, so the pairs could not join without
       a break (8 sites), though one Euler circuit through all six fingers
       needs none (7 sites).
     - major
     - Fingers are separate edges, laid in index order but not side by
       side; the brute-force count follows the same rule.
     - ``tests/test_place.py``: o21ai_2 with no break and its pull-up
       fingers apart; ``tests/test_breaks.py``: every netlist of up to ten
       devices against the brute force
     - built
   * - W2
     - With fingers free to part, the brute force over every pairing of n
       and p fingers took over 120 s for xnor2 alone, past what CI can
       give it.
     - minor
     - The brute force runs over the set of fingers laid and pairs them as
       it lays them: 26 netlists in 97 s on one core.
     - ``tests/test_breaks.py``, with the planted extra break
     - built
   * - W3
     - Ten cells are built wider than the template's count: op12_fa_1,
       op12_buf_2 and the cases a21oi_2, buf, nand2_2, nor2, nor3, o21ai,
       o21ai_2 and o22ai. More rip-up passes do not help (op12_buf_2 after
       40, op12_fa_1 after 24). nor2's Y routes at 3 sites until its input
       pins ask for a way out of the block router's via pad; with any of
       the 16 reservations either Y finds no path or a pin keeps no way
       out.
     - major
     - None yet. Each miss is listed with its errors; met1 across the cell,
       a net order chosen by the router, pins chosen with the routes and a
       second li1 crossing at a break are not tried.
     - ``build/report/width_misses.txt`` and ``widths.txt``, written by
       ``tests/test_width.py`` and printed by CI
     - open (width list)


The first drives of the second release (op12_inv_2, op12_inv_8 with
pfet_01v8 pull-ups, op12_buf_4) and the hvtp fix of A4 brought two more
findings, from the runs named in their rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - X1
     - With the p band 95 nm lower, no placement of op12_ha_1 routed at its
       10 sites in 8 rip-up passes; the build widened it to 11. With 24
       passes one placement routes.
     - major
     - A placement that leaves no more than four nets crowding after 8
       passes is routed again with 24; op12_fa_1, whose placements leave
       six to eight nets crowding, is not, which keeps its build time.
     - ``tests/test_width.py``: op12_ha_1 at 10 sites
     - built
   * - X2
     - Drives of one function in one block leave the one-input blocks a
       stage 2 that tells a wrong drive, and their aligned bit runs through
       it (0.79 and 1.13 ns at ss against 0.19 and 0.14 ns for the single
       cells). With the new drives the chain's error rose from 13.1 % to
       15.4 % at ss and from 10.9 % to 12.7 % at ff (``signoff run`` on the
       tree of ea297d7).
     - major
     - None yet; the block rule is the plan's, and the error stays open.
     - ``signoff run`` spec, chain_sta_error, and the per-block table
     - open (op12:spec:chain_sta_error)
