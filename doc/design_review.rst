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
       and on 2 cores (taskset), exists for the cells built so far. The
       budget of the whole library is not measured yet.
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
     - The sizing study (``make sizing``, reports/cdr_keeper.csv) simulates
       the hdr_cdr_1 schematic at those 20 points for three keeper widths
       (doc/cells.rst). The margin configuration on the extracted cells and
       the mismatch samples are not built yet (pending).
   * - R4
     - The margin criterion compared a figure with itself and had no bound at
       corners without Liberty.
     - medium
     - Write trip point at most 0.70 x VDD and a flip-within-10-ns figure.
     - Not built yet (margin bench, pending).
   * - R5
     - Skewed corners in the library configuration would need Liberty at four
       or five corners.
     - medium
     - Margin corners in a configuration of their own, of kind analog.
     - Not built yet (margin bench, pending).
   * - R6
     - Four NOR RS latches power up in either state, so 15 of 16 start states
       of the slice are wrong.
     - high
     - Input RST folded into the covers.
     - Not built yet (demonstrator, pending).
   * - R7
     - Ri- and Ai+ are concurrent, so a fixed-order check fails a correct
       circuit under random environment delays.
     - medium
     - Random runs judged against the state graph, one directed run for the
       paper's order.
     - Not built yet (demonstrator, pending).
   * - R8
     - Pin strips landed 0.095 to 0.225 um off the 0.48 um Metal2 tracks.
     - medium
     - Pins on the grid or tracks that meet them; template final only after
       a routed row of every cell.
     - Not run yet (routing trial, pending); doc/template.rst gives the
       present pin positions.
   * - R9
     - 17 row cells in two flips give 1,156 junctions, over sign-off's 500.
     - medium
     - Every landing checks 500; a release run checks all.
     - The ordinary run's abutment check runs in CI. No release run yet.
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
     - Not built yet (upset study, pending).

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
       of the buffered schematic are then 441.4 and 441.7 ps (sizing study). hdr_rep_1 gets the same buffers, and
       hdr_rsnor_1 buffered outputs or delays measured with the other output
       loaded (both pending).
     - Sign-off spec row qt_load_coupling (bench rail_isolation, at most 2 %
       change), which exists. hdr_rsnor_1 and hdr_rep_1 are not built yet.
   * - C2
     - The margin bench only raised inputs, so the falling write of hdr_csr_1
       (series PMOS against the keeper NMOS, worst at mos_fs) was never
       measured, and a lowered input read against "at most 0.70" has the
       wrong sense.
     - medium
     - For hdr_csr_1, lower each input with the other low, require a trip
       point of at least 0.30 x VDD, and apply the 10 ns flip check.
     - Not built yet (margin bench, pending row with this rule).
   * - C3
     - The series node of two NMOS has only n+ diffusion, so a strike can only
       pull it down; injecting positive charge there reports a critical charge
       for an impossible event. The series PMOS node of hdr_csr_1 has the
       opposite error.
     - medium
     - Strike polarity chosen from the node's diffusion in the layout: n+
       only is discharged, p+ only is charged, both follow the logic level.
     - Not built yet (upset study, pending row with this rule).

3. Review of the buffered C-element
===================================

The change of C1 adds eight devices to hdr_cdr_1, so the changed plan was
read once more against the statement of work alone, and schematics with
assumed sizes were simulated. The findings are given below. A figure in this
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
     - Sign-off spec row rail_overlap (no overlap at 1 and 21 fF), which
       exists. The block flow check of the load rule does not exist yet
       (pending).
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
     - The sizing study ramps all four inputs on the schematic and finds A_T
       and A_F the worse ones (reports/cdr_keeper.csv). The margin bench on
       the extracted cells is not built yet (pending row with this rule).
   * - B4
     - Strike searches per corner rise from 32 to 56 with the larger cells,
       about 26 min on 2 cores at a 1 ps step, which breaks the CI budget.
     - medium
     - The upset study states its time step, checks it against a 1 ps run at
       one node per cell, and runs at the library corners only.
     - Not built yet (upset study, pending row with this rule).
   * - B5
     - Against the 8-device hdr_csr_1 the 16-device hdr_cdr_1 is about 2.5
       times the area, so a whole-cell comparison credits the dual-rail style
       with the buffers' area.
     - low
     - The comparison gives the whole cell and its 8-device storage core.
     - Not built yet (comparison, pending row with this rule).
