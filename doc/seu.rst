.. ---------------------------------------------------------------------------
.. doc/seu.rst  --  upset study of the state-holding cells
.. ---------------------------------------------------------------------------

=========================
hedgedrail-hv upset study
=========================

1. Method
=========

The study strikes every inner and output node of the extracted netlists of
hdr_cdr_1, hdr_csr_1 and hdr_rep_1, one node and one pulse at a time, and
finds the least charge that changes the stored state. It runs inside sign-off
as the benches seu_cdr, seu_csr and seu_rep (hedgedrail/upset), once at each
library corner, on the netlists that sign-off extracts.

The pulse is the double exponential I(t) = Q / (tf - tr) x (exp(-t / tf) -
exp(-t / tr)) with tr = 5 ps and tf = 50 ps, written as an ngspice EXP source
whose two delays are equal. Every run measures ngspice's integral of the source
current and fails when it differs from Q by more than 1 %.

The sense of a strike follows the diffusion of the node in the layout, which
hedgedrail/upset/layout.py extracts from the generated GDS with klayout.db and
matches to the schematic. A node with n+ diffusion only is discharged, one
with p+ diffusion only is charged, and a node with both is struck against the
level it holds. The series nodes n_set and n_reset of hdr_cdr_1 and n_mid of
hdr_csr_1 are n+ only and p_mid of hdr_csr_1 is p+ only. Every other struck
node has both.

Each held state is reached by a legal input sequence. The operating point is
taken with the inputs in a code word that drives the wanted value, the inputs
then move to the holding word in steps 0.5 ns apart, and the strike comes 2 ns
after the last input change. By then every state node is within 2 % of VDD
of its rail, which each run checks. Each output carries 5 fF, about one library
input.

A strike has one of three verdicts, judged 2 ns after the pulse starts.

=========  =================================================================
Verdict    Condition
=========  =================================================================
upset      a storage node or an output is on the wrong side of VDD / 2
glitch     no upset, but an output crossed VDD / 2 after the strike
clean      neither
=========  =================================================================

Three figures are searched per node, each by 14 bisection steps between 0 and
500 fC, so each is given to 0.03 fC. The runs are shared between the three
searches. All runs of one node are served by one interactive ngspice process,
which loads the models and the cell once and takes each new charge with an
alter of the pulse source. tests/test_spice_session.py shows that a strike
late in such a session gives the same waves, sample for sample, as a session
started for that strike alone.

=================  ==========================================================
Figure             Least charge that gives
=================  ==========================================================
qcrit_fc           an upset (the critical charge)
qglitch_fc         an upset or a glitch
qboth_fc           both outputs of a dual-rail cell above VDD / 2 together
=================  ==========================================================

A node with no upset at 500 fC is reported as "above 500" with its least
glitch charge, so every node has a figure. Where the first output crossing is
already an upset, as at x and n_mid of hdr_csr_1 in q0, the glitch charge
equals the critical charge.

1.1 Time step and solver
------------------------

Every strike run limits its time step to 10 ps. tests/test_upset.py repeats the
search at a 1 ps limit on one node per cell and requires the two critical
charges to agree within 2 %. The table below gives the figures of that test at
the typical corner, from a run of the test's search on the tree of commit
53ee2f9.

===========  ==========  =====  ===========  ==========  ===========
Case         Node        State  10 ps (fC)   1 ps (fC)   Difference
===========  ==========  =====  ===========  ==========  ===========
dr_hold      t           q1     56.549       56.610      -0.11 %
sr_keeper    x           q1     31.433       31.494      -0.19 %
rep_spacer   t           q1     53.131       53.192      -0.11 %
===========  ==========  =====  ===========  ==========  ===========

The runs use the characteriser's solver settings (Gear, reltol 1e-4, chgtol
1e-17 C). With these, some strikes of 60 to 500 fC on hdr_csr_1 stop with a time
step too small, each while a node sits 2 to 3 V past the supply and the
3.33 um keeper devices carry the current. No setting tried ran all of them, so
a stopped run is repeated with reltol 1e-3, and then with reltol 1e-3 and
chgtol 1e-16 C. The column fallback_runs of the reports counts such runs per
node. Every search of hdr_cdr_1 and hdr_rep_1 ran on the first setting.

1.2 Second estimate
-------------------

One critical charge is compared with a different simulation
(hedgedrail/upset/estimate.py, tests/test_upset_estimate.py). For node x of
hdr_csr_1 held at 0 by its keeper (sr_keeper q1), a DC sweep finds the saddle
of the keeper loop, and a 5 ps ramp of x and Q to that point measures the
charge stored on x there. The keeper drains charge from x while Q falls, so the
estimate lies below the critical charge by that amount. The test requires the
ratio to lie between 0.75 and 1.33, which a factor of 2 or a wrong strike sense
cannot meet.

=================  ============  ============  =========
Corner             Estimate      qcrit         Ratio
=================  ============  ============  =========
typ_3p30V_25C      24.20 fC      31.43 fC      0.770
slow_3p00V_125C    21.71 fC      26.76 fC      0.811
=================  ============  ============  =========

2. Cases
========

The table below gives the held states of the four cases.

===========  ===========  ==================================================
Case         Cell         State
===========  ===========  ==================================================
dr_hold      hdr_cdr_1    A and B in opposite code words, so set and reset
                          are both 0 (q1: A = T, B = F; q0: A = F, B = T)
sr_keeper    hdr_csr_1    A different from B, so only the keeper holds Q
                          (q1: A = 0, B = 1; q0: A = 1, B = 0)
rep_code     hdr_rep_1    input in a code word (q1: T, q0: F)
rep_spacer   hdr_rep_1    input in the spacer, holding the last code word
===========  ===========  ==================================================

3. Results
==========

reports/seu_typ_3p30V_25C.csv and reports/seu_slow_3p00V_125C.csv hold one row
per cell, case, state and node. They are copied from the sign-off run folder by
`make seu-reports`, and `make test` fails when a new sign-off run differs from
them by more than 1 % or in a row. The least figures of each case are given
below in fC.

===========  ==========  ===========  ===========  ===========  ===========
Case         qcrit typ   qcrit slow   qglitch typ  qboth typ    qboth slow
===========  ==========  ===========  ===========  ===========  ===========
dr_hold      56.5        47.1         35.0         49.6         37.7
sr_keeper    31.4        26.8         30.7         n/a          n/a
rep_code     above 500   above 500    35.0         49.2         37.4
rep_spacer   53.1        43.7         35.0         49.3         37.5
===========  ==========  ===========  ===========  ===========  ===========

The critical charges of the storage nodes are listed below in fC. Every other
node of the three cells has no upset up to 500 fC.

===========  ========  =====  =========  =========  ==========
Case         Node      State  Sense      qcrit typ  qcrit slow
===========  ========  =====  =========  =========  ==========
dr_hold      t         q1     discharge  56.5       47.1
dr_hold      f         q0     discharge  56.5       47.1
dr_hold      t         q0     charge     94.3       75.0
dr_hold      f         q1     charge     94.3       74.9
dr_hold      n_set     q0     discharge  300.9      291.6
dr_hold      n_reset   q1     discharge  301.2      291.9
sr_keeper    x         q1     charge     31.4       26.8
sr_keeper    p_mid     q1     charge     31.6       28.5
sr_keeper    x         q0     discharge  39.2       32.9
sr_keeper    n_mid     q0     discharge  39.1       32.8
sr_keeper    Q         q1     discharge  161.8      131.5
sr_keeper    Q         q0     charge     251.8      213.3
rep_spacer   t         q1     discharge  53.1       43.8
rep_spacer   f         q0     discharge  53.1       43.7
rep_spacer   t         q0     charge     85.5       67.0
rep_spacer   f         q1     charge     85.5       67.0
===========  ========  =====  =========  =========  ==========

The high storage node of hdr_cdr_1 is the weaker one, because the keeper PMOS
is at the canvas minimum of 0.76 um. A series node upsets the cell only when
the storage node on the far side of its stack is high (f for n_set in q0, t
for n_reset in q1). The strike must then drive the series node far enough
below 0 V to turn on the stack device whose gate is low, which discharges the
storage node, and this takes about five times the charge.

4. Dual-rail against single-rail C-element
==========================================

The least critical charge of hdr_cdr_1 in dr_hold is 1.80 times that of
hdr_csr_1 in sr_keeper at the typical corner (56.5 against 31.4 fC) and 1.76
times at the slow corner (47.1 against 26.8 fC). The sign-off records the
typical ratio as the goal seu_dr_vs_sr.

5. Both outputs high
====================

A strike can put both outputs of a dual-rail cell above VDD / 2 without an
upset, which the three verdicts do not show. qboth_fc gives the least charge
for it. The least is 49.2 fC in hdr_rep_1 and 49.6 fC in hdr_cdr_1 at the
typical corner, both on the inner buffer node (tb or fb) that drives the low
output. In the spacer a charge just below the critical charge of t or f puts
both outputs high (t in rep_spacer q0: qboth 85.4 fC, qcrit 85.5 fC).

6. Node spacing
===============

reports/seu_spacing.csv gives, for every pair of struck nodes of a cell, the
least distance between their source and drain diffusions in the generated
layout (`make seu-spacing`). The pairs closer than 2 um are listed below. Each
strike of this study hits one node, so a strike that collects on two of these
nodes at once is not covered.

===========  =============================================================
Cell         Pairs closer than 2 um (um)
===========  =============================================================
hdr_cdr_1    f and n_set 0.45, n_reset and t 0.45, Q_F and fb 1.28,
             Q_T and tb 1.28, f and t 1.28, fb and n_set 1.32,
             n_reset and tb 1.32
hdr_csr_1    n_mid and x 0.45, p_mid and x 0.45, n_mid and p_mid 1.24
hdr_rep_1    Q_F and fb 1.28, f and t 1.28, t and tb 1.32, f and fb 1.355,
             Q_T and tb 1.56
===========  =============================================================

The storage nodes t and f of hdr_cdr_1 and hdr_rep_1 are 1.28 um apart, so a
single particle track can disturb both.

7. The paper's claims
=====================

The paper's three claims on robustness are compared below. They are stretch
rows of the sign-off and gate nothing.

=============================================  ========================  ======
Claim                                          Figure                    Held
=============================================  ========================  ======
A repeater in a code word recovers             0 upsets up to 500 fC     yes
                                               at both corners
A repeater in the spacer does not recover      4 upsets up to 500 fC     yes
from one strike                                at both corners
The symmetric keeper of the dual-rail          least qcrit ratio 1.80    yes
C-element is stronger than the single-rail     (typ) and 1.76 (slow)
keeper
=============================================  ========================  ======

8. Runs
=======

The figures of Sections 3 to 7 are those of the committed reports, which
`make seu-reports` copied from a sign-off run of the tree of commit 53ee2f9.
The CI run of that commit on a fresh clone reproduced every row with no
difference over 1 %. The estimates of Section 1.2 come from
hedgedrail/upset/estimate.py run on the same extracted netlists. The study's
share of the CI time is in the README's time table (signoff step).
