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

The four RS latches power up in either state, so the input RST, high while Ri
and Ai are low, is OR-ed into the reset covers of Ro and Ao and the set covers
of csc0 and csc1. With RST alone, Ao and csc0 can be set and reset together
during reset, for example csc0 when a latch powers up with Ro and Ao high.
Every product of the opposite cover that can be true while Ri and Ai are low
therefore also takes RST_F, the false rail of RST. These are Set(Ao), which
becomes Ro_T csc0_T RST_F, and Reset(csc0), which becomes Ro_T Ao_T RST_F. The
check shows that with RST low every folded cover equals the graph's cover at
all 64 codes, and that with RST high no latch is set and reset together at the
16 codes with Ri and Ai low.

4. Netlists and forks
=====================

`make synth` writes both gate-level netlists into build/synth
(hedgedrail/synth/netlist.py). The stdRS netlist,
pipeline_stage_stdrs.v, has one hdr_rsnor_1 per output and internal signal,
whose Q and QN are the signal's true and false rails, and maps each folded
cover onto hdr_and2_1, hdr_or2_1, hdr_ao21_1 and hdr_oa21_1 (pins as the plan
gives them; these four cells have no views yet). Its ports are both rails of
Ri, Ai, RST, Ro and Ao. The complex-gate netlist, pipeline_stage_cg.v, is the
single-rail circuit of the same graph, with one complex gate per signal for
its next-state function and one hdr_inv_1 per signal read inverted (Ai, Ro, Ao
and csc1). The gates used by the stdRS netlist are listed below.

======  ==========================================  ===========================
Signal  Set                                         Reset
======  ==========================================  ===========================
Ro      two hdr_and2_1 (Ao_F csc0_T, then Ri_T)     hdr_ao21_1 with RST_T
Ao      two hdr_and2_1 (Ro_T csc0_T, then RST_F)    hdr_oa21_1, hdr_or2_1 with
                                                    RST_T
csc0    hdr_ao21_1 with RST_T                       two hdr_and2_1 (Ro_T Ao_T,
                                                    then RST_F)
csc1    hdr_or2_1 (Ai_F, RST_T)                     the rail Ai_T
======  ==========================================  ===========================

Set(Ro) has three literals and is split into two AND2 gates. No pairing keeps
the inner AND within the excitation region of Ro+. The pair Ao_F csc0_T is
taken, because its output turns on at s34 csc0+ s0 and s35 Ao- s0, where Ro+
waits for Ri+, and then stays on until Ro+ fires, so it cannot give a runt
pulse. The pair Ri_T csc0_T would be turned off again by Ri- before Ro+
fires. The netlist carries this as a comment at the gate.

f(C) is the sum of k(k - 1) / 2 over every net with k branches, a branch being
an input pin of a gate or latch, or the output port to the environment.
`make synth` prints the figures below in every CI run; these are from the CI
run of commit e00f4aa. The paper's figures are comparisons only. The paper's
circuit has no reset, so the stdRS netlist is also counted without the two
reset rails.

=====================  ===============================  ========  ===========
Netlist                Forks (nets with k >= 2)         f(C)      Paper f(C)
=====================  ===============================  ========  ===========
complex gates          Ao_n 2, Ri 2, Ao 3, csc0 3,      17        22
                       csc1 3, Ro 4
stdRS                  Ao_F 2, Ao_T 2, csc0_F 2,        17        10
                       csc0_T 2, Ro_F 3, Ro_T 3,
                       RST_F 2, RST_T 4
stdRS without RST      as above without RST_T, RST_F    10        10
=====================  ===============================  ========  ===========
