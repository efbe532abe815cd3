.. ---------------------------------------------------------------------------
.. doc/design_review.rst  --  design review findings and their cover
.. ---------------------------------------------------------------------------

==============================
hedgedrail-hv design review
==============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who saw only the
statement of work and the plan, and who worked concrete cases through it. The
table below keeps each finding with its failing case, its severity, the fix
made to the plan and the test or run that covers it. The last column says
whether that test or run exists in this repository yet; a cover that does not
exist yet is a row of signoff/pending.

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
     - The README's step-time table from a timed CI run on 8 cores exists.
       A 2-core run before a release does not exist yet.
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
     - The schematic sizing of hdr_cdr_1 was simulated at those 20 points
       (doc/cells.rst). The margin configuration is not built yet (pending).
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
