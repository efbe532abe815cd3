.. ---------------------------------------------------------------------------
.. doc/demonstrator.rst  --  pipeline-stage controller of the demonstrator
.. ---------------------------------------------------------------------------

=====================================
hedgedrail-hv demonstrator controller
=====================================

1. Specification
================

The demonstrator's controller is the pipeline-stage controller of the paper's
case study (Section IV). It synchronises the handshake (Ri, Ao) with the
previous stage and the handshake (Ro, Ai) with the next one. Ri+ brings data,
the controller asks the next stage to latch it (Ro+) and acknowledges it
(Ao+). The two handshakes then reset concurrently, Ri- then Ao- beside Ai+,
Ro- then Ai-. The internal signals csc0 and csc1 give the graph complete state
coding.

The signal transition graph is written in tests/cases/pipeline_stage.g in the
astg .graph form. Its arcs are listed below. Two implicit places are marked,
<Ao-,Ri+> and <csc0+,Ro+>, so every signal starts low except csc0 and csc1.

==========  ======================  =============================================
Event       Enables                 Role
==========  ======================  =============================================
Ri+         Ro+                     request from the previous stage
Ro+         Ao+, Ai+                request to the next stage
Ao+         Ri-, csc0-              acknowledge to the previous stage
Ri-         Ao-                     previous stage resets its request
Ao-         Ri+                     acknowledge reset, next request allowed
csc0-       Ao-, Ro-                state coding, after Ao+
Ai+         csc1-                   acknowledge from the next stage
csc1-       Ro-                     state coding, after Ai+
Ro-         Ai-                     request to the next stage reset
Ai-         csc1+                   next stage's acknowledge reset
csc1+       csc0+                   state coding back to its start
csc0+       Ro+                     next transfer allowed
==========  ======================  =============================================

`make synth-files` expands it into the state graph tests/cases/pipeline_stage.sg
(.state graph form, 37 states and 64 arcs) and derives the committed covers
tests/cases/pipeline_stage.covers from that graph.

The paper's event sequence of Section IV, with the CG circuit's inverter
events i1 to i5 left out, is the cycle Ri+, Ro+, Ao+, csc0-, Ai+, csc1-, Ro-,
Ri-, Ao-, Ai-, csc1+, csc0+. In the state graph it is the path below, which
ends in the initial state (tests/test_synth_covers.py).

=====  ==============  =====  ==============  =====  ==============
Step   Arc             Step   Arc             Step   Arc
=====  ==============  =====  ==============  =====  ==============
1      s0 Ri+ s1       5      s8 Ai+ s10      9      s23 Ao- s26
2      s1 Ro+ s2       6      s10 csc1- s15   10     s26 Ai- s30
3      s2 Ao+ s4       7      s15 Ro- s19     11     s30 csc1+ s34
4      s4 csc0- s8     8      s19 Ri- s23     12     s34 csc0+ s0
=====  ==============  =====  ==============  =====  ==============

The paper gives the graph only as a figure. The arcs of the csc signals were
therefore chosen so that this sequence is a path, the graph has complete state
coding, and no input waits for an internal signal. With the two signals left
out and the arcs through them joined up (tests/cases/synth_pipeline_nocsc.g),
the graph has 18 states and lacks CSC at the codes 1010 and 1110 of (Ri, Ai,
Ro, Ao), where one state enables Ao+ and the other does not.

2. Checks
=========

`python -m hedgedrail.synth check` (hedgedrail/synth) reads the state graph,
enumerates it from its marking and checks the properties below. Every reader
error names its file and line.

===================  ==========================================================
Property             Condition
===================  ==========================================================
consistency          every arc z+ leaves a state with z = 0 and enters one with
                     z = 1 (z- the reverse), other signals keep their values,
                     each state has one code
determinism          no two arcs from one state with the same event
output persistence   an enabled output or internal event stays enabled after
                     any other event
CSC                  no two states with one code and different enabled output
                     or internal events
reachability         every state reached from the marking
deadlock             every reachable state has an arc out
===================  ==========================================================

The pipeline-stage graph passes all six.

3. Covers
=========

For every output and internal signal z the set function is 1 in the
excitation region of z+ and 0 where the next value of z is 0, and the reset
function is the reverse (the paper's Section III). Each is covered by the
fewest products of positive dual-rail literals (x_T, x_F), then the fewest
literals, with the unreachable codes as don't cares. A cover must meet the
Monotonic Cover Condition: every arc that enters it ends in a state that
enables z. The derived covers are listed below.

======  ==================================  ===================
Signal  Set                                 Reset
======  ==================================  ===================
Ro      Ri_T Ao_F csc0_T                    csc0_F csc1_F
Ao      Ro_T csc0_T                         Ri_F Ro_F + Ri_F csc0_F
csc0    Ro_F csc1_T                         Ro_T Ao_T
csc1    Ai_F                                Ai_T
======  ==================================  ===================

The check also reads covers from a file, as for the committed ones, and then
requires each to cover its excitation region, no state where the opposite
function is required, and the Monotonic Cover Condition. The fault
mcc_broken widens Set(csc1) to Ai_F csc0_F. That cover still holds its region,
but csc0- enters it in states s8 and s12, which do not enable csc1+, so the
check rejects it.

3.1 Reset
---------

The four RS latches power up in either state, and a neighbouring stage or a
repeater that powers up in the wrong code word can hold Ri or Ai high, so
reset must force every latch at every input code. RST is dual-rail. RST_T is
OR-ed into the reset covers of Ro and Ao and the set covers of csc0 and csc1,
and RST_F is AND-ed into every product of the opposite covers. With RST_T
alone a latch would be set and reset together at some code, for example Ro
with Ri, Ao_F and csc0 high. The folded covers are listed below
(tests/cases/pipeline_stage.folded.covers, written by
`python -m hedgedrail.synth fold`).

======  ==================================  ==================================
Signal  Set                                 Reset
======  ==================================  ==================================
Ro      Ri_T Ao_F csc0_T RST_F              csc0_F csc1_F + RST_T
Ao      Ro_T csc0_T RST_F                   Ri_F Ro_F + Ri_F csc0_F + RST_T
csc0    Ro_F csc1_T + RST_T                 Ro_T Ao_T RST_F
csc1    Ai_F + RST_T                        Ai_T RST_F
======  ==================================  ==================================

Each rail of RST therefore drives four pins, one per latch. The check
(`make synth`) enumerates all 64 codes of (Ri, Ai, Ro, Ao, csc0, csc1). With
RST high every latch must have exactly its forcing function true, so Ro and Ao
are reset and csc0 and csc1 are set, and none is set and reset together. With
RST low every folded cover must equal the graph's cover. A failure names the
signal and the code. The case tests/cases/pipeline_stage_no_rstf.folded.covers
leaves RST_F out of Set(Ro), and the check rejects it with "Ro set and reset
together at 100010".

4. Netlists and forks
=====================

`make synth` writes both gate-level netlists into build/synth
(hedgedrail/synth/netlist.py). The stdRS netlist,
pipeline_stage_stdrs.v, has one hdr_rsnor_1 per output and internal signal,
whose Q and QN are the signal's true and false rails, and maps each folded
cover onto hdr_and2_1, hdr_or2_1, hdr_ao21_1 and hdr_oa21_1 (doc/cells.rst
Section 7). Its ports are both rails of
Ri, Ai, RST, Ro and Ao. The complex-gate netlist, pipeline_stage_cg.v, is the
single-rail circuit of the same graph, with one complex gate per signal for
its next-state function and one hdr_inv_1 per signal read inverted (Ai, Ro, Ao
and csc1). The gates used by the stdRS netlist are listed below.

======  ==========================================  ===========================
Signal  Set                                         Reset
======  ==========================================  ===========================
Ro      three hdr_and2_1 (Ao_F csc0_T, then Ri_T,   hdr_ao21_1 with RST_T
        then RST_F)
Ao      two hdr_and2_1 (Ro_T csc0_T, then RST_F)    hdr_oa21_1, hdr_or2_1 with
                                                    RST_T
csc0    hdr_ao21_1 with RST_T                       two hdr_and2_1 (Ro_T Ao_T,
                                                    then RST_F)
csc1    hdr_or2_1 (Ai_F, RST_T)                     hdr_and2_1 (Ai_T, RST_F)
======  ==========================================  ===========================

Set(Ro) has four literals and is split into three AND2 gates in a chain. No
pairing keeps the first AND within the excitation region of Ro+. The pair
Ao_F csc0_T is taken, because its output (set_Ro_t1) turns on at s34 csc0+ s0
and s35 Ao- s0, where Ro+ waits for Ri+, and then stays on until Ro+ fires, so
it cannot give a runt pulse. The pair Ri_T csc0_T would be turned off again by
Ri- before Ro+ fires. The netlist carries this as a comment at the gate. The
fault node_cut of the slice cuts set_Ro_t1 (doc/slice.rst).

f(C) is the sum of k(k - 1) / 2 over every net with k branches, a branch being
an input pin of a gate or latch, or the output port to the environment.
`make synth` prints the figures below in every CI run; these are from the CI
run of commit 5f5e922, on the folded covers of Section 3.1. The paper's figures are comparisons only. The paper's
circuit has no reset, so the stdRS netlist is also counted without the two
reset rails.

=====================  ===============================  ========  ===========
Netlist                Forks (nets with k >= 2)         f(C)      Paper f(C)
=====================  ===============================  ========  ===========
complex gates          Ao_n 2, Ri 2, Ao 3, csc0 3,      17        22
                       csc1 3, Ro 4
stdRS                  Ao_F 2, Ao_T 2, csc0_F 2,        22        10
                       csc0_T 2, Ro_F 3, Ro_T 3,
                       RST_F 4, RST_T 4
stdRS without RST      as above without RST_T, RST_F    10        10
=====================  ===============================  ========  ===========

5. Icarus run
=============

Icarus Verilog simulates the stdRS netlist with the cells' Verilog models and
their specify delays, against an environment that follows the state graph.
`python -m hedgedrail.synth simulate` compiles the testbench
sim/pipeline_stage_tb.v with the netlist once, runs it for every seed and for
the directed run, each in its own folder under build/icarus, and judges each
trace. It prints one line per run and exits 0 only when every run passes.

5.1 Testbench
-------------

The testbench instantiates pipeline_stage_stdrs and takes each cell from the
models folder by its module name. It is compiled with -gspecify, because Icarus
otherwise ignores the specify paths and every gate switches in zero time. Every
run starts with RST high while Ri and Ai are low. RST is then released through
the spacer, RST_T falling first.

Two processes form the environment. The left one raises Ri once Ao is 0 and
lowers it once Ao is 1. The right one raises Ai once Ro is 1 and lowers it once
Ro is 0. Each moves its pair through the spacer, so the old rail falls, the pair
rests at (0, 0), and the new rail rises. The parameters of the testbench are
listed below.

===========  ========  ===================================================
Parameter    Value     Use
===========  ========  ===================================================
CYCLES       20        transfers of the left handshake
RESET_TIME   10 ns     RST high from time 0
RESET_GAP    1 ns      from the fall of RST_T to the rise of RST_F
DELAY_MIN    0.05 ns   least environment delay and spacer
DELAY_MAX    3 ns      greatest environment delay and spacer
SETTLE_TIME  20 ns     time at the initial code before the end line
TIME_LIMIT   2000 ns   simulated time at which the run stops with an error
===========  ========  ===================================================

In a random run every response delay and every spacer is drawn anew with
$urandom between DELAY_MIN and DELAY_MAX. The plusarg +seed=N seeds the left
handshake with 2N and the right one with 2N + 1, so each draws its own fixed
sequence.

A probe on each pair (RST, Ri, Ai, Ro, Ao, csc0 and csc1) writes one trace line
per change of either rail, with the time in ps and both rails. Once the 20th
transfer is complete and the controller has held the initial code for
SETTLE_TIME, the run writes the line "end 20 cycles". A run that reaches
TIME_LIMIT first writes an error line instead. Both limits are in simulated
time.

5.2 Judge
---------

The judge (hedgedrail/synth/trace.py) takes the graph from
tests/cases/pipeline_stage.sg through read_state_graph and analyse, and follows
the trace through it from the release of RST. A pair at (0, 0) is in the
spacer, and an event is the pair's arrival at its new code word. The changes
of one time step may be taken in any order that the graph allows. A run fails
on any of the conditions below, with one line that names the trace line, the
time, the event and the state.

===============  ===============================================================
Check            Failure
===============  ===============================================================
trace file       missing or unreadable file, an unparsed line, a time that runs
                 back
start            RST not high at 0 ps, Ri or Ai not low while RST is high
release          a pair off the code of s0, 000011 of Ri Ai Ro Ao csc0 csc1,
                 when RST_T falls
words            (1, 1) on any pair, X or Z on any pair after the release
spacer entry     a pair that leaves its code word when its event is not enabled
arrival          an event that the state does not enable, a return from the
                 spacer to the old word, a change between code words without
                 the spacer
end              an error line, a last state other than s0, a pair left in the
                 spacer, no end line, a cycle count other than the testbench's
directed order   a cycle whose events differ from the paper's order
===============  ===============================================================

A cycle closes when every event of the graph has fired once more. In the
random runs the cycles overlap, since Ri+ of the next transfer may come before
csc1+ and csc0+ of the present one (state s36). The judge therefore prints the
returns to s0 beside the cycles. Its tests, in tests/test_icarus.py, run on the
traces tests/cases/icarus_*.trace.

5.3 Command and seeds
---------------------

The options of `python -m hedgedrail.synth simulate` are listed below.

=============  ==================================  ============================
Option         Default                             Use
=============  ==================================  ============================
--graph        tests/cases/pipeline_stage.sg       state graph of the judge
--netlist      build/synth/pipeline_stage_stdrs.v  netlist written by make synth
--models       verilog                             one CELL.v per cell
--testbench    sim/pipeline_stage_tb.v             testbench
--seeds        1 to 12                             seeds of the random runs
--no-directed  off                                 leaves the directed run out
--out          build/icarus                        one folder per run
=============  ==================================  ============================

Each run folder holds icarus.trace and vvp.log. A missing iverilog or vvp, a
compile error or warning, a vvp that exits with an error or prints an error
line, a missing trace and a trace of another run each fail. CI runs seeds 1 to
12 and the directed run through `make icarus`. The command
`python -m hedgedrail.synth judge TRACE [--directed]` judges one trace again.

5.4 Directed run
----------------

The directed run (+directed) holds each response back until the controller
has finished the events that come before it in the paper's order, for any gate
delay from 0.1 to 0.5 ns. Every cycle must then run Ri+, Ro+, Ao+, csc0-, Ai+,
csc1-, Ro-, Ri-, Ao-, Ai-, csc1+, csc0+. Its delays are listed below. Each pair
rests 0.1 ns in the spacer.

========  =====  =======  ===========================
Response  After  Delay    Waits past
========  =====  =======  ===========================
Ri+       Ao-    10 ns    Ai-, csc1+, csc0+
Ri-       Ao+    10 ns    csc0-, Ai+, csc1-, Ro-
Ai+       Ro+    6 ns     Ao+, csc0-
Ai-       Ro-    9 ns     Ri-, Ao-
========  =====  =======  ===========================

5.5 Limits
----------

Icarus applies a specify path delay at the output of a model, and a pulse
shorter than that delay does not reach the output. S and R of hdr_rsnor_1 high
together drive the latch state to X, but the X reaches Q and QN only when the
overlap lasts longer than the latch's own path delay, 0.201 ns from R to Q. A
shorter both-high overlap leaves no mark on the pairs. When S falls and R
rises in the same time step, Icarus takes the shorter path delay for both
outputs, and the pair changes between code words without the spacer, which
the judge rejects. Icarus cannot show a both-high overlap of two rails that is
shorter than a gate delay either, so the pairs of the slice are held to zero
both-high time in ngspice as well.

The testbench therefore also probes S and R of every latch and writes a trace
line each time both have been high together, with the length of the overlap.
The judge reads these lines, and ``make icarus`` prints their count and the
longest for every run. They do not fail a run, because the plan gives no limit
for them. They are an open finding (doc/design_review.rst Section 5, I1).

The overlap occurs at the csc1 latch. Set(csc1) = Ai_F + RST_T passes through
hdr_or2_1 and Reset(csc1) = Ai_T RST_F through hdr_and2_1. On Ai+ both pins of
the latch are high from the rise of the AND2 output until the OR2 output
falls, that is for the OR2's fall delay from pin A (0.245 ns in the typical
model) less the AND2's rise delay from pin A (0.176 ns) and less the spacer of
Ai. The overlap is at most 69 ps, well under the latch's 0.201 ns, so it never
shows as X. Before RST_F was folded into Reset(csc1), the bare rail Ai_T made
the overlap up to 0.245 ns less the spacer.

5.6 Results
-----------

The runs of ``make icarus`` with the committed models are listed below, from
the CI run of commit 5f5e922. Every run closes its 20 cycles and passes. Icarus runs the same way on every
machine, so the figures repeat in every CI run.

=========  ===========  ==================  =================================
Run        Returns to   Last event (ps)     S and R of a latch high together
           s0
=========  ===========  ==================  =================================
seed 1     8            213100              none
seed 2     9            211600              none
seed 3     10           217473              none
seed 4     8            222957              csc1 once, 19 ps
seed 5     8            214625              none
seed 6     8            198853              none
seed 7     11           212339              none
seed 8     6            205584              csc1 once, 2 ps
seed 9     7            205872              none
seed 10    9            201685              none
seed 11    7            200826              none
seed 12    11           207951              none
directed   20           465975              none
=========  ===========  ==================  =================================

The directed run keeps the paper's order, Ri+ Ro+ Ao+ csc0- Ai+ csc1- Ro- Ri-
Ao- Ai- csc1+ csc0+, in all 20 cycles. No latch other than csc1 saw S and R
high together. The inner net of the split cover Set(Ro) is not traced, so a
withdrawn pulse on it would show only through the Ro pair.
