.. ---------------------------------------------------------------------------
.. doc/design_review.rst  --  design review findings and their cover
.. ---------------------------------------------------------------------------

==============================
hedgedrail-hv design review
==============================

1. Findings on the plan
=======================

Before design work the plan was read against the statement of work alone,
in three separate passes (ordinary operation, limits and mode changes, and
budgets), and concrete cases were worked through it step by step. The table
below keeps each finding with its failing case, its severity, the fix made to
the plan and the test or run that covers it. The failing cases and their
figures are those of the plan's own review record (hedgedrail-hv design
review, Section 2). The runs that gave them are not in this repository and
were not repeated here, except where the last column names a run. That column
also says whether the cover exists in this repository yet. A cover that does
not exist yet is a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - R1
     - The step table added up to 33 min on 8 cores, about 99 min on 2 cores
       against the 60 min CI limit; the upset study ran twice and fixed pools
       lose 4x on 2 cores.
     - high
     - Budget with 8-core and 2-core columns, pools sized to the core count,
       one ngspice process per 7 x 7 table, upset study only inside sign-off.
     - The README's step-time table, from timed runs of .ci/run on 8 cores
       and on 2 cores (taskset), exists for the cells built so far and the
       upset study: 919 s and 2108 s at commit 53ee2f9, 547 s and 1696 s
       with the 17 cells of the first release (commits 1202cc9 and 7f07aaa).
       The tests run across the cores and each node's strikes share one
       ngspice process (hedgedrail-hv design review, Section 5, finding
       S1). The upset study runs only inside sign-off, and its pools take
       the number of cores that the run may use.
   * - R2
     - hdr_buf_4 and the tie cells had no use in the routed block, and greedy
       fill need not place every fill width, so sign-off's routed check fails.
     - high
     - A named use for every cell in the block; the block script refuses to
       route with a cell missing.
     - Not built yet (block of the demonstrator, pending).
   * - R3
     - A 1.65 um keeper PMOS did not write at mos_sf 3.3 to 3.6 V; hdr_csr_1
       did not write at ss and fs at -40 C.
     - high
     - Margin bench at tt, ss, ff, sf and fs, each at 3.0 and 3.6 V and -40
       and 125 C, plus 30 mismatch samples.
     - The margin configuration signoff/hdr_hv_margin.toml holds the
       extracted hdr_cdr_1, hdr_rep_1 and hdr_csr_1 at the 20 points, with
       30 mismatch samples at margin_tt at one point per cell, in every CI
       run (doc/cells.rst, Section 6). It showed that hdr_csr_1 with the
       minimum keeper never writes its falling edge, so its keeper gates are
       3.33 um long.
   * - R4
     - The margin criterion compared a figure with itself and had no bound at
       corners without Liberty.
     - medium
     - Write trip point at most 0.70 x VDD and a flip-within-10-ns figure.
     - The rows of the margin configuration. Its fault keeper_strong widens
       the keeper PMOS of hdr_cdr_1 to 1.33 um, and the row cdr_trip_a_t
       must then fail.
   * - R5
     - Skewed corners in the library configuration would need Liberty at four
       or five corners.
     - medium
     - Margin corners in a configuration of their own, of kind analog.
     - signoff/hdr_hv_margin.toml, which CI runs whole after the library
       configuration.
   * - R6
     - Four NOR RS latches power up in either state, so 15 of 16 start states
       of the slice are wrong.
     - high
     - Input RST folded into the covers. Folded alone it sets and resets Ao
       and csc0 together at some power-up codes, so the products of Set(Ao)
       and Reset(csc0) also take RST_F (doc/demonstrator.rst Section 3.1).
     - The cover check prints both reset results, and tests/test_synth_covers.py
       shows that with RST low the covers equal the graph's at all 64 codes,
       that with RST high no latch is set and reset together, and that RST
       without RST_F conflicts for Ao and csc0. Every Icarus run of
       ``make icarus`` starts with RST high, and its judge fails a run whose
       code at the release of RST is not that of s0.
   * - R7
     - Ri- and Ai+ are concurrent, so a fixed-order check fails a correct
       circuit under random environment delays.
     - medium
     - Random runs judged against the state graph, one directed run for the
       paper's order.
     - The state graph exists (tests/cases/pipeline_stage.sg), and a test
       shows that the paper's order is one of its paths. ``make icarus``
       judges seeds 1 to 12 against the graph and the directed run against
       the paper's order (doc/demonstrator.rst Section 5), in every CI run.
   * - R8
     - Pin strips landed 0.095 to 0.225 um off the 0.48 um Metal2 tracks.
     - medium
     - Pins on the grid or tracks that meet them; template final only after
       a routed row of every cell.
     - Every pin strip is on a track, and the routing trial
       (``make row``, flow/row.tcl) routes a row of every row cell with no
       router or kit DRC fault (doc/template.rst, Section 2). The template
       is final.
   * - R9
     - 17 row cells in two flips give 1,156 junctions, over sign-off's 500.
     - medium
     - Every landing checks 500; a release run checks all.
     - The ordinary run's abutment check runs in CI and lays 500 of the 595
       side-by-side junctions of the 17 row cells. A release run on a fresh
       clone of commit 1202cc9 laid all 595 with no violation (README,
       Section 1).
   * - R10
     - Datasheets were written from a sign-off report that does not exist yet
       on a clean checkout.
     - medium
     - Datasheets written after sign-off from its report.
     - Not built yet (datasheets, pending).
   * - R11
     - The keeper_weak fault compared the lowered figure with itself.
     - medium
     - Study writes into its run folder; the committed CSV is the baseline.
     - The sign-off benches seu_cdr, seu_csr and seu_rep write into their run
       folders, and `make test` compares them with the committed
       reports/seu_CORNER.csv. The fault keeper_weak runs `make seu-check`
       on its copy against the committed typical report (doc/seu.rst).

2. Cases from the second review
===============================

Three more cases were found by reading the plan and the statement of work.
Each was tried with the shortest simulation that shows it, where the part
exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - C1
     - The outputs of hdr_cdr_1 were its storage nodes, so the Q_T delay
       depended on the Q_F load. Simulated at mos_tt, 3.3 V, 25 C on that
       circuit (tests/cases/cdr_unbuffered.spice) by the sizing study: 312.5 ps
       with 1 fF on Q_F and 907.9 ps with 80 fF. The same holds for
       hdr_rsnor_1 and hdr_rep_1.
     - high
     - hdr_cdr_1 drives each rail through a two-inverter buffer. The delays
       of the buffered schematic are then 441.4 and 441.7 ps (sizing study).
       hdr_rep_1 and hdr_rsnor_1 buffer every output in the same way (D1).
     - Sign-off spec rows qt_load_coupling, rep_qt_load_coupling and
       rsnor_q_load_coupling (at most 2 % change), with tests on coupled
       schematics either side of the limit.
   * - C2
     - The margin bench only raised inputs, so the falling write of hdr_csr_1
       (series PMOS against the keeper NMOS, worst at mos_fs) was never
       measured, and a lowered input read against "at most 0.70" has the
       wrong sense.
     - medium
     - For hdr_csr_1, lower each input with the other low, require a trip
       point of at least 0.30 x VDD, and apply the 10 ns flip check.
     - Rows csr_trip_fall_a, csr_trip_fall_b and their flip rows in the
       margin configuration. The worst falling trip point is at margin_ss,
       3.0 V, -40 C, not at mos_fs.
   * - C3
     - The series node of two NMOS has only n+ diffusion, so a strike can only
       pull it down; injecting positive charge there reports a critical charge
       for an impossible event. The series PMOS node of hdr_csr_1 has the
       opposite error.
     - medium
     - Strike polarity chosen from the node's diffusion in the layout: n+
       only is discharged, p+ only is charged, both follow the logic level.
     - The upset study reads each node's diffusion from the generated GDS
       (hedgedrail/upset/layout.py). tests/test_upset_layout.py checks that
       n_set, n_reset and n_mid are n+ only and p_mid is p+ only, and
       tests/test_upset.py that n_reset is discharged while it sits at 0.

3. Review of the buffered C-element
===================================

The change of C1 adds eight devices to hdr_cdr_1, so the changed plan was
read once more against the statement of work alone, and schematics with
assumed sizes were run in ngspice. The findings are given below. A figure in this
table that names no run or report comes from those schematic runs, which are
not in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - B1
     - The two rails run through separate buffers, so nothing keeps Q_F
       falling before Q_T rises. With 1 fF on Q_T and 80 fF on Q_F both rails
       are above VDD / 2 at once, for 35.7 ps at the typical corner and
       27.8 ps at the slow corner on the schematic (sizing study,
       reports/cdr_rails.csv). A buffered NOR latch is expected to show the
       same.
     - medium
     - The loads of a pair must differ by at most 20 fF (doc/cells.rst). A
       weaker output PMOS would keep the order but slows the rising edge into
       80 fF by about 2.6 times, so it was not taken. hdr_rsnor_1 is decided
       when it is built.
     - Sign-off spec rows rail_overlap, rep_rail_overlap and
       rsnor_output_overlap (no overlap at 1 and 21 fF). The block flow
       check of the load rule does not exist yet (pending).
   * - B2
     - The stored state now sits on internal nets, so an initial condition
       on the output pins no longer sets it, and an arc measured that way
       never happens.
     - medium
     - The characteriser sets the state with a legal input sequence (reset
       or set, then the side inputs, then the measured edge) and never with
       an initial condition.
     - The characteriser's decks and tests; the sign-off's arcs check
       re-simulates every table at one point.
   * - B3
     - Ramping the bottom input of a stack reads a lower trip point than the
       top one, so a bench that ramps B_T passes a keeper that fails on A_T.
     - medium
     - The margin bench ramps each of the four inputs and reports the worst
       per stack.
     - The margin configuration has a row for each of the four inputs of
       hdr_cdr_1 on the extracted cell. A_T and A_F are the worse ones
       (0.579 against 0.512 at margin_sf, 3.0 V, 125 C).
   * - B4
     - Strike searches per corner rise from 32 to 56 with the larger cells,
       about 26 min on 2 cores at a 1 ps step, which breaks the CI budget.
     - medium
     - The upset study states its time step, checks it against a 1 ps run at
       one node per cell, and runs at the library corners only.
     - The study runs 48 searches per corner at a 10 ps step limit, only in
       sign-off. tests/test_upset.py repeats one node per cell at 1 ps and
       requires the critical charges to agree within 2 %. The README's time
       table gives the signoff step.
   * - B5
     - Against the 8-device hdr_csr_1 the 16-device hdr_cdr_1 is about 2.5
       times the area, so a whole-cell comparison credits the dual-rail style
       with the buffers' area.
     - low
     - The comparison gives the whole cell and its 8-device storage core.
     - Not built yet (comparison, pending row with this rule).

4. Review of the repeater and latch buffers
===========================================

Building hdr_rep_1 and hdr_rsnor_1 as the plan gave them (one inverter per
output) showed the failing case D1 on their schematics. The change to two
inverters per output was then given, with the statement of work and the plan
alone, to a fresh review. Its schematic runs of both versions, with assumed
sizes, reproduced the figures of D1 within 15 % and showed no both-high time
with the change at 1 and 21 fF in 270 runs over the five sections at 3.0, 3.3
and 3.6 V, -40, 25 and 125 C and three input slews. The other findings are D2
to D4. Their figures come from the review's runs, which are not in this
repository, except where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - D1
     - With one inverter per output, the rising output follows the storage
       node that falls first, so both outputs of a pair are above VDD / 2
       together: 240 ps for hdr_rep_1 and 270 ps for hdr_rsnor_1 at 1 and
       21 fF on the schematic at the typical corner. Both-high is the
       illegal word of a dual-rail pair.
     - high
     - Two inverters per output from the node of the same sense (hdr_rep_1
       14 devices, hdr_rsnor_1 16 devices). The overlap then starts at 63
       and 77 fF against 1 fF.
     - Sign-off rows rep_rail_overlap and rsnor_output_overlap; the cases
       tests/cases/rep_one_inverter.spice and rsnor_one_inverter.spice and
       the load thresholds in tests/test_benches.py, which exist.
   * - D2
     - At the block edge Ri and Ai are made dual-rail by hdr_inv_1, so both
       rails are high for 23 to 189 ps on every rising edge, and the stdRS
       covers read both rails.
     - medium
     - Convert with hdr_rsnor_1 (S the input, R its inverse), which showed
       no both-high time in 80 of the review's runs, or have the cover
       checker treat both rails high as reachable and show that no latch is
       set or reset by it.
     - The converter hdr_s2dr_1 is built (finding S5 below). Its use at
       the block edge is not built yet (block of the demonstrator, pending
       row block:two_slices).
   * - D3
     - An illegal input (S and R, or A_T and A_F, high together) gives 0 V
       on both outputs of the changed cells instead of VDD, and the plan did
       not say so.
     - low
     - The response is written in doc/cells.rst. Liberty leaves the illegal
       input out, and the Verilog model drives the state to X.
     - A run of both schematics at the typical corner gave 0.34 nV on both
       outputs. The sign-off's logic check runs with each cell's legal set.
   * - D4
     - A strike just below a node's critical charge in the spacer still puts
       both outputs of hdr_rep_1 above VDD / 2 (193 ps when F is charged
       with 67.9 fC), which the verdicts upset, glitch and clean cannot show.
     - low
     - The upset study also reports, per node of the dual-rail cells, the
       least charge that puts both outputs above VDD / 2.
     - Column qboth_fc of reports/seu_CORNER.csv and doc/seu.rst Section 5.
       The least is 49.2 fC (hdr_rep_1) and 49.6 fC (hdr_cdr_1) at the
       typical corner.

5. Finding of the Icarus run
============================

The gate-level run of the stdRS controller (doc/demonstrator.rst Section 5)
gave one case against the plan. It is kept below in the form of the tables
above. Its figures come from ``make icarus``, whose testbench records every
time that S and R of a latch are high together.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - I1
     - Set(csc1) = Ai_F + RST_T passes through hdr_or2_1, while Reset(csc1)
       is the rail Ai_T itself. On Ai+ the csc1 latch therefore sees S and R
       high together from the rise of Ai_T until the OR2 output falls, which
       is the OR2's fall delay from A (245 ps typical, 339 ps slow) less the
       spacer of Ai. In ``make icarus`` (seeds 1 to 12 and the directed run,
       typical models, spacers of 50 ps to 3 ns) 9 of 13 runs show it, the
       longest for 195 ps. In the architecture (Section 4.1) no bench applies
       S and R together, and the models of hdr_rsnor_1 leave that input out.
     - medium
     - The covers of the slice fold RST_F into every product of the
       opposite covers, so Reset(csc1) = Ai_T RST_F now passes through
       hdr_and2_1 and R rises one AND2 delay after Ai_T (176 ps typical).
       The overlap is then the OR2's fall delay less the AND2's rise delay
       less the spacer, at most 69 ps. With these covers ``make icarus``
       shows it in 2 of 13 runs, the longest for 19 ps (doc/demonstrator.rst Section
       5.6). The NOR latch holds both outputs low while S and R are high
       (the spacer, finding D3) and resolves to csc1- when S falls, because
       R stays high, so no pair shows both rails high. The overlap is still
       outside the legal set of hdr_rsnor_1, so the finding stays open.
     - The latch probes of sim/pipeline_stage_tb.v and the overlap line that
       ``make icarus`` prints for every run, which exist. The ring bench of
       the slice prints the same figure at transistor level
       (ring_latch_set_reset), 0 ps at all three corners on the extracted
       slice, where the environment gives Ai a spacer of 193 ps or more
       (doc/slice.rst Section 6). The finding stays open as the pending row
       demonstrator:csc1_overlap, because a shorter spacer of Ai is allowed.

6. Findings on the slice
========================

Findings S1 to S5 of the plan's review of the slice and the block
(hedgedrail-hv design review, Section 5) are kept below with their covers in
this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - S1
     - The 2-core times measured at commit 53ee2f9 put the old 49-minute
       budget at 60.8 min, with no row for the slice configuration and the
       second place and route of node_cut.
     - high
     - Budget rebased on measured 2-core times with a slice row, 52.5 min in
       all; tests across the cores and batched strike runs.
     - The README's time table holds the CI runs of the slice landing,
       626 s on 8 cores (commit 631fcf5) and 1479 s on 2 cores under taskset
       (commit 5f5e922), with the slice configuration timed as its own step:
       396 s on 2 cores, 1.6 min over its 5 min row, with the whole run 27.9
       min under the 52.5 min budget. It exists; the block's runs are still
       to come.
   * - S2
     - One RST converter for both slices loads RST_T with 8 pins and RST_F
       with 4, about 24 fF apart before wire, which breaks the 20 fF
       rail-pair rule.
     - medium
     - RST_F is AND-ed into every product of the opposite covers, so each
       slice loads each rail of RST with four pins.
     - The folded covers give four pins on each rail (test
       test_every_latch_takes_four_reset_pins), and ``make slice-loads``
       checks every pair of the routed slice (hedgedrail/block/railpairs.py):
       the RST pair is 10.3 fF apart, all 7 pairs within 20 fF
       (doc/slice.rst Section 7). The check on the block's pairs is not
       built yet (pending row cdr:rail_balance).
   * - S3
     - Ri and Ai need not be low while RST is high. A repeater that powers
       up in the wrong word gives the Ro latch of the next stage S = R = 1,
       and the cover check looked only at the 16 codes with Ri and Ai low.
     - medium
     - RST forces every latch at all 64 codes, and RST_T falls before RST_F
       rises.
     - The cover check at all 64 codes in ``make synth``, which rejects the
       case tests/cases/pipeline_stage_no_rstf.folded.covers at code
       100010; the ring bench releases RST_T before RST_F. The Icarus runs
       of the block with repeaters powered up in the wrong word come with
       the block (pending row block:two_slices).
   * - S4
     - The slice configuration had only two corners, while a configuration
       of kind analog needs a typical corner and two extremes, and node_cut
       named a net that the netlist does not have.
     - medium
     - Three corners from the start; node_cut cuts the net between the
       first two AND2 gates of Set(Ro).
     - signoff/hdr_slice.toml holds mos_tt 3.3 V 25 C, mos_ss 3.0 V 125 C
       and mos_ff 3.6 V -40 C, passes ``signoff validate`` and runs whole in
       CI. With RST_F folded in, Set(Ro) is a chain of three AND2 gates, and
       node_cut removes the wire of set_Ro_t1 between the first two; its lvs
       fails with set_ro_t1 unmatched (doc/slice.rst Section 8). It exists.
   * - S5
     - hdr_rsnor_1 used as a converter sees S and R high on every rising
       input, which its Liberty and Verilog call illegal, so Icarus shows X
       for 0.5 ns at a 0.3 ns overlap and the model's Q delay uses a fall
       arc (0.27 ns against 0.43 ns in ngspice).
     - low
     - The converter cell hdr_s2dr_1 with combinational models (Y_T = A,
       Y_F = !A) and the NOR latch inside.
     - hdr_s2dr_1 (doc/cells.rst Section 9) is signed off in
       signoff/hdr_hv.toml. Its rows s2dr_both_high_* hold 0 ps at 0.1 and
       2 ns slews with 1 and 21 fF in both orders at both library corners,
       its arcs check simulates A to Y_T and A to Y_F, and ``make
       s2dr-hazard`` compares the bench's crossing gap with the Liberty.
       tests/test_verilog.py runs its model in Icarus through a spacer with
       no X after the first edge. It exists; its use at the block edge comes
       with the block (pending row block:two_slices).

7. Review of the slice
======================

The slice's datasheet, LEF, sign-off configuration and folded covers went,
with the statement of work and the plan, to one fresh reviewer, who worked
cases by reading and by runs of its own: OpenROAD routes of two stacked
slice abstracts and a power grid over them, and ngspice rings of the slice
schematic with wiring faults. The reviewer's schematic runs carry no wiring
capacitance. The findings are kept below with the fix made in this landing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - L1
     - Two slice abstracts stacked at the 11.76 um pitch, the lower slice's
       Ro and Ai wired to the upper slice's Ri and Ao: with those pins on the
       shared edge under an obstruction of Metal1 to Metal3, the router left
       55 shorts, all at the shared edge. With a 5.88 um gap it routed clean.
     - high
     - Every signal pin moved to the left edge on Metal3 tracks, Ri and Ao in
       the lower row, Ro and Ai in the upper row, RST over the VDD rail.
     - flow/stack.tcl and test_stacked_slices_route_to_each_other: 0 router
       violations. The same stack with the first abstract did not finish in
       300 s. It exists.
   * - L2
     - The abstract marked VDD and VSS as USE SIGNAL, so OpenROAD took them
       for signal nets and pdngen refused the slice (PDN-0006). Nothing joins
       the two VSS rails inside the slice.
     - medium
     - VDD is USE POWER and VSS USE GROUND. The datasheet states that a
       block joins the rails through row cells that abut the slice's ends,
       because the obstruction leaves no room for vias over the slice.
     - The committed LEF, compared by rebuilt. The block's own power grid and
       lvs come with the block (pending row block:two_slices).
   * - L3
     - The schematic and the layout both come from the slice writer, so a pin
       swapped there passes lvs. The OA21 of Reset(Ao) with Ri_F and csc0_F
       exchanged left the ring unchanged (49 cycles, 4.08 ns, 0 ps) while it
       breaks the handshake with a slow previous stage.
     - medium
     - The writer evaluates the netlist at all 64 codes with RST high and low
       and refuses one whose latch pins differ from the folded covers. The
       latch figure (S and R together) became a spec row with max 0.
     - tests/test_slice.py: the committed schematic passes, and three
       rewirings (the review's two and RST_F replaced in Reset(csc1)) are
       refused; ring_latch_set_reset holds at 0 ps at every corner. It
       exists.
   * - L4
     - One converter driving the RST pair of both slices added up to 20.6 fF
       of difference with the first routing (10.3 fF per slice), over the
       20 fF rule before any block wire.
     - low
     - None in the slice beyond the re-route of L1, which left 5.2 fF per
       slice, about 10.4 fF for two. The block's check decides.
     - ``make slice-loads`` prints the RST pair in every CI run; the block's
       check is pending (cdr:rail_balance).
   * - L5
     - Every arc of the ring's loop is a rising output, and the AND2 rise
       and fall delays are close, so the 25 % cycle-time band cannot see a
       gate's rise and fall exchanged (0.5 % change). The energy figure had
       no second check at all.
     - medium
     - The Liberty event run now also gives the energy per cycle (10 % band)
       and the spacer of each pair (25 % band), and the latch's rise and fall
       exchanged makes the Ro spacer negative.
     - tests/test_ring.py. The gate-edge exchange is an expected failure and
       the pending row slice:edge_swap.
   * - L6
     - No shortest reset is given. A repeater that powered up in the wrong
       word must clear its pair before RST_F rises, about 0.8 ns at the
       typical and 1.2 ns at the slow corner by the reviewer's estimate.
     - low
     - The datasheet states what the ring applies (5 ns) and that nothing
       shorter is shown.
     - Pending row slice:reset_width, for the block's runs.

The reviewer found sound: the pin tracks, the floorplan sums, the cell
counts, the folded covers at all 64 codes, the 20 fF rule's margin (a 20 fF
difference still left a 108 ps spacer at the fast corner), the consistency of
the ring figures, and node_cut as an lvs fault.


8. Review of the converter
==========================

hdr_s2dr_1 went, with the statement of work, the plan and its own schematic,
extracted netlist, LEF, Liberty, Verilog model and bench, to a fresh review.
It ran the extracted cell in ngspice over 120 edge cases (five process
sections, 3.0 and 3.6 V, -40 and 125 C, 0.02, 2 and 10 ns slews, 1 and
21 fF in both orders), pulses of 30 to 390 ps on A, a slow A with sine noise
and power-up ramps, and found no time with both outputs above VDD / 2. It
found the two cases below. Their figures come from the review's runs, which
are not in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and whether it exists
   * - V1
     - A 330 ps positive pulse on A (20 ps edges, mos_tt, 3.3 V, 25 C, 10 fF
       on each output) puts Y_T above VDD / 2 for 126 ps, up to 0.84 x VDD.
       The Verilog model, run in Icarus with its specify delays, shows no
       pulse on Y_T for any pulse under 436 ps, so a gate-level run of the
       block hides a code-word pulse that could set a latch downstream.
     - low
     - A must move once per handshake phase, which doc/cells.rst Section
       9.1 states with the figures. A minimum pulse width of A in the
       Liberty and a width check in the model are not written yet.
     - Pending row s2dr:pulse_width. No run in this repository shows the
       pulse.
   * - V2
     - On a falling A, AN rises 91 ps after A falls, and S and R of the
       latch are both low for that time, not both high as the plan's
       Section 4.2 and the schematic's comment said. The 221 ps spacer from
       QI falling to QNI rising comes from the cross-coupling alone.
     - low
     - The schematic's comment and doc/cells.rst Section 9.1 give both
       edges. The plan (hedgedrail-hv architecture, Section 4.2) is not
       changed here.
     - The bench row s2dr_gap_a_fall (344.7 ps at 1 and 21 fF, typical)
       and its Liberty comparison in ``make s2dr-hazard``, which exist.

