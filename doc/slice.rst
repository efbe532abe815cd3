.. ---------------------------------------------------------------------------
.. doc/slice.rst  --  datasheet of the demonstrator slice hdr_slice
.. ---------------------------------------------------------------------------

================================
hdr_slice demonstrator slice
================================

1. Slice
========

hdr_slice is the stdRS controller of one pipeline stage (doc/demonstrator.rst),
placed and routed by OpenROAD in two rows of the library template. Every port
is a dual-rail pair, so the slice is built for a dual-rail neighbourhood. Its
four hdr_rsnor_1 hold Ro, Ao, csc0 and csc1, and the AND2, OR2, AO21 and OA21
gates of the folded covers (doc/demonstrator.rst Section 3.1) drive their set
and reset pins. While RST is high every latch is forced to its value in the
initial state at any input code. The slice is pictured below, lower row
upright and upper row flipped (doc/slice.png, written by
``make slice-picture`` with hedgedrail/block/picture.py from the routed GDS).

.. image:: slice.png
   :width: 100%

The cells of the slice are listed below.

=============  =====  ========================================================
Cell           Count  Use
=============  =====  ========================================================
hdr_rsnor_1    4      latches of Ro, Ao, csc0 and csc1
hdr_and2_1     8      products of the covers, RST_F into each opposite product
hdr_or2_1      2      sums with RST_T
hdr_ao21_1     3      two covers with RST_T, one spare
hdr_oa21_1     2      one cover, one spare
hdr_tielo_1    1      inputs of the spare hdr_ao21_1
hdr_tiehi_1    1      inputs of the spare hdr_oa21_1
hdr_tap_1      4      both ends of each row
hdr_fill_*     20     remaining sites (5 of 1 site, 8 of 2, 7 of 4)
=============  =====  ========================================================

The spares serve metal-only fixes. Each spare gate has all three inputs on its
tie cell and its output open.

2. Ports
========

Every signal port leaves through the left edge of the slice as a
0.52 x 0.20 um Metal3 strip centred on a horizontal track (0.21 + 0.42 k um).
The handshake with the previous stage (Ri in, Ao out) is in the lower row, the
handshake with the next stage (Ro out, Ai in) in the upper row, and the reset
pair over the shared VDD rail. A block therefore places the joining cells to
the left of a column of stacked slices, and two stacked slices never have a
pin on the same track. The ports are listed below, y in um from the lower
edge.

=========  =========  ======  ========  =====  ===================
Port       Direction  Layer   y         Track  Row
=========  =========  ======  ========  =====  ===================
Ri_T       in         Metal3  1.47      3      lower
Ri_F       in         Metal3  2.31      5      lower
Ao_T       out        Metal3  3.15      7      lower
Ao_F       out        Metal3  3.99      9      lower
RST_T      in         Metal3  5.25      12     over the VDD rail
RST_F      in         Metal3  6.09      14     over the VDD rail
Ro_T       out        Metal3  7.35      17     upper
Ro_F       out        Metal3  8.19      19     upper
Ai_T       in         Metal3  9.03      21     upper
Ai_F       in         Metal3  9.87      23     upper
VDD        power      Metal1  4.66 to   -      shared middle rail
                              7.10
VSS        ground     Metal1  0 to      -      lower and upper
                              1.22 and         edge rails
                              10.54 to
                              11.76
=========  =========  ======  ========  =====  ===================

The supply pins run the whole width of the slice, so the rails of row cells
placed against either end abut into them. The two VSS rails meet only through
the substrate inside the slice. The level above joins them, as it joins the
rails of a row cell, and the sign-off configuration says so (joined = VSS).

3. Floorplan
============

The slice is 79.68 um wide and 11.76 um high: two rows of 83 sites of
0.96 x 5.88 um. The lower row is upright, with VSS at the slice's lower edge,
and the upper row is flipped, so the two VDD rails abut in the middle and VSS
lies on both edges. Slices therefore stack at the 11.76 um pitch, two stacked
slices sharing a VSS rail. The row width gives the logic cells a utilisation
of 70 percent before one tap at each row end, rounded up to whole sites; the
logic cells fill 68.1 percent of the slice.

flow/slice.tcl places the taps at the row ends, the pins as in Section 2 and
the logic cells by global and detailed placement, fills the remaining sites
with hdr_fill_4, hdr_fill_2 and hdr_fill_1, and routes on Metal2 and Metal3
with the tracks of the routing trial (doc/template.rst). Metal4 and above stay
free over the slice. The cells' Metal1 rails abut into the slice rails, so no
power grid is drawn. The flow stops with an error when the router leaves a DRC
violation, when its report and its own count disagree, or when a signal net
of two or more terminals has no wire. hedgedrail/block/gds.py writes the GDS
with KLayout from the DEF and the cells' GDS, and labels every pin.

The LEF view lef/hdr_slice.lef is OpenROAD's abstract: CLASS BLOCK, the pins
of Section 2 with VDD as USE POWER and VSS as USE GROUND, and Metal1 to Metal3
obstructed over the whole slice. A block reaches the signal pins from the
left, and its power grid joins the slice rails through the row cells that
abut the slice's ends, because the obstruction leaves no room for vias onto
the rails over the slice. flow/stack.tcl stacks two abstracts at the 11.76 um
pitch with a 9.6 um strip on their left, wires the lower slice's Ro and Ai to
the upper slice's Ri and Ao, and routes them on Metal2 to Metal4; the test
test_stacked_slices_route_to_each_other requires 0 router violations. With
the handshake pins on the lower and upper edges, as first drawn, the same
stack did not route (review finding L1, doc/design_review.rst Section 7).

The committed LEF and schematic are compared with the ones just built in
every sign-off run (rebuilt).

4. Schematic
============

cells/hdr_slice.spice is written by ``python -m hedgedrail.block.slice`` from
the stdRS netlist that ``make synth`` writes, with the cells' schematics
(cells/CELL.spice) as subcircuits, and never from the layout. Tap and fill
cells hold no devices and are left out. The same run writes the slice's
gate-level netlist for OpenROAD, with the four taps added.

Before it writes either file, the writer evaluates the netlist's gates from
the catalogue functions at all 64 codes of (Ri, Ai, Ro, Ao, csc0, csc1), with
RST high and low, and requires the S and R pin of every latch to equal its
folded cover (tests/cases/pipeline_stage.folded.covers). lvs then holds the
layout to the same netlist. A pin swapped in the writer or in a cover gate,
which both the schematic and the layout would carry and the ring bench need
not show, is refused with the latch, the pin and the first code. The writer
also refuses a netlist whose module lacks the slice's ports, a cell that is
not a logic cell of the catalogue, an instance with a pin left out, and a
cell schematic whose ports differ from the catalogue.

5. Sign-off
===========

signoff/hdr_slice.toml signs the slice off as a cell of its own (row =
false, kind analog) at the three corners listed below. The corners carry no
Liberty, so the slice is judged only on its extracted netlist.

==============  =======  ======  ===========
Corner          Process  Supply  Temperature
==============  =======  ======  ===========
tt_3p30V_25C    tt       3.3 V   25 C
ss_3p00V_125C   ss       3.0 V   125 C
ff_3p60V_m40C   ff       3.6 V   -40 C
==============  =======  ======  ===========

The checks of the configuration and their results are listed below, from the
CI runs named in the README's time table (Section 4), which ended SIGNOFF
PASS. CI runs the configuration whole after the library and margin
configurations.

=========  ======  ===============================================================
Check      Result  Content
=========  ======  ===============================================================
drc        pass    the kit's KLayout deck on the slice GDS, 0 errors; antenna and
                   density rules are not run
lvs        pass    Magic extraction against cells/hdr_slice.spice; the two VSS
                   rails taken as joined by the level above
pex        pass    the extracted netlist that the ring bench simulates
lef        pass    size, pins on their own nets' metal, all metal under a pin
                   or obstruction
rebuilt    pass    committed schematic and LEF equal to the ones just built
spec       pass    ring_cycles, ring_both_high and ring_latch_set_reset at all
                   three corners
faults     pass    node_cut caught by lvs (Section 8)
=========  ======  ===============================================================

6. Ring bench
=============

The ring bench (hedgedrail/block/ring.py, run by sign-off once per corner on
the extracted slice) closes the slice on itself through an eager environment
of the library's extracted hdr_and2_1 and hdr_or2_1: Ri_T follows Ao_F and
Ri_F follows Ao_T, and Ai_T follows Ro_T and Ai_F follows Ro_F. Each true rail
passes an hdr_and2_1 with RST_F and each false rail an hdr_or2_1 with RST_T,
so Ri and Ai rest at the code word 0 while RST is high. RST_T falls from 5.0
to 5.1 ns and RST_F rises from 5.3 to 5.4 ns, so the two never overlap. The
environment has a supply of its own, so the energy figure is the slice's
alone. ngspice runs with its default tolerances and a 5 ps step limit (a
2 ps run at reltol 1e-5 moved the cycle time by 0.02 percent).

Cycles are the rising crossings of Ro_T through VDD / 2 in the 200 ns after
RST_F crosses VDD / 2; a cycle still under way at the end of the window
counts. The cycle time and the energy per cycle run from the second crossing
to the last. The both-high time is the longest stretch in which both rails of
any port pair (Ri, Ai, RST, Ro, Ao) are above VDD / 2, found between samples
by linear interpolation. The latch figure is the longest stretch in which S
and R of one latch are above VDD / 2 together, which hdr_rsnor_1 does not
allow (finding I1, doc/design_review.rst Section 5). The figures on the
extracted slice are listed below, from the CI runs of commits 631fcf5 (8
cores) and 5f5e922 (2 cores), which gave the same values.

=============================  =============  ==============  ==============
Figure                         tt_3p30V_25C   ss_3p00V_125C   ff_3p60V_m40C
=============================  =============  ==============  ==============
cycles in 200 ns (min 10)      44             28              63
both rails high, ps (max 0)    0              0               0
latch S and R together, ps     0              0               0
(max 0)
cycle time, ns                 4.56           7.16            3.21
energy per cycle, pJ           7.75           6.24            9.61
shortest spacer of a pair, ps  225 (Ai)       255 (Ri)        142 (Ai)
=============================  =============  ==============  ==============

The bench's figures are not simulated again by sign-off, so tests/test_ring.py
compares each kind with a second calculation at the typical corner. A timed
event run of the slice's gate-level netlist and the same environment
(hedgedrail/block/eventsim.py) takes each arc's delay, transition and
internal energy from the typical Liberty's tables at its input slew and load,
with each net's wire capacitance from the slice's extraction, and charges
C V^2 to the driving gate's supply on every rising output. The comparisons
are listed below.

==========================  ===========  ===========  ==========  ===========
Figure                      ngspice      Liberty run  Difference  Band
==========================  ===========  ===========  ==========  ===========
cycle time                  4.564 ns     4.795 ns     5.1 %       25 %
energy per cycle            7.754 pJ     8.005 pJ     3.2 %       10 %
shortest Ri spacer          246.8 ps     239.6 ps     2.9 %       25 %
shortest Ai spacer          225.0 ps     219.5 ps     2.4 %       25 %
shortest Ro spacer          253.7 ps     251.9 ps     0.7 %       25 %
shortest Ao spacer          266.4 ps     271.2 ps     1.8 %       25 %
==========================  ===========  ===========  ==========  ===========

The cycle time also agrees on the schematic over the cells' extracted
netlists, without wiring (3.83 ns against 3.96 ns). A factor of 2 fails every
row. The energy band fails a charge term of C V^2 / 2 in place of C V^2, and a
Liberty run with the latch's rise and fall tables exchanged gives a negative
Ro spacer, which fails its row. The Liberty holds no energy for an input edge
that moves no output (26 per cycle, about 0.2 pJ by a scratch run of the
cells that is not kept in the repository), which the Liberty figure leaves out. The cycle count must match the
cycle time within one cycle. A single missing stage does not fail the
cycle-time band: the slowest arc (Ro_latch S to Q) is 11 percent of the loop,
so the test that asks for it is kept as an expected failure and listed in
signoff/pending (slice:liberty_stage).

The loop of the Liberty run is listed below, Ro_T rise to Ro_T rise
(``python -m hedgedrail.block.ring --liberty lib/hdr_hv_typ_3p30V_25C.lib
--extracted build/extracted/hdr_slice.spice``). Loads hold the pin and wire
capacitance of the driven net. Every arc of the loop is a rising output, so
an exchange of rise and fall in a gate's tables moves the cycle time little;
only the latch edges are held by the spacer rows.

==================  ===========  ========  =============  =========  ===========
Gate                Cell         Arc       Net, edge      Load (fF)  Delay (ns)
==================  ===========  ========  =============  =========  ===========
set_Ao_t1_and2      hdr_and2_1   A to Y    set_Ao_t1 up   8.46       0.169
set_Ao_and2         hdr_and2_1   A to Y    set_Ao up      9.14       0.161
Ao_latch            hdr_rsnor_1  S to Q    Ao_T up        33.97      0.539
reset_csc0_t1_and2  hdr_and2_1   B to Y    reset_csc0_t1  8.91       0.162
                                           up
reset_csc0_and2     hdr_and2_1   A to Y    reset_csc0 up  15.57      0.201
csc0_latch          hdr_rsnor_1  R to QN   csc0_F up      19.76      0.457
reset_Ro_ao21       hdr_ao21_1   A1 to Y   reset_Ro up    15.07      0.222
Ro_latch            hdr_rsnor_1  R to QN   Ro_F up        31.17      0.526
ring_Ai_F           hdr_or2_1    A to Y    Ai_F up        8.90       0.135
set_csc1_or2        hdr_or2_1    A to Y    set_csc1 up    9.59       0.142
csc1_latch          hdr_rsnor_1  S to Q    csc1_T up      10.03      0.392
set_csc0_ao21       hdr_ao21_1   A2 to Y   set_csc0 up    9.75       0.177
csc0_latch          hdr_rsnor_1  S to Q    csc0_T up      16.92      0.435
set_Ro_t1_and2      hdr_and2_1   B to Y    set_Ro_t1 up   8.47       0.158
set_Ro_t2_and2      hdr_and2_1   A to Y    set_Ro_t2 up   9.33       0.161
set_Ro_and2         hdr_and2_1   A to Y    set_Ro up      10.62      0.170
Ro_latch            hdr_rsnor_1  S to Q    Ro_T up        41.81      0.588
==================  ===========  ========  =============  =========  ===========

7. Rail-pair loads
==================

The rails of a pair must carry loads within 20 fF of each other, because the
cells' rail buffers otherwise hold both rails above VDD / 2 for a while
(architecture Section 4.1). ``make slice-loads`` extracts the routed slice
(``signoff extract``) and runs hedgedrail/block/railpairs.py. Each rail's load
is the sum of the input pin capacitances of the typical Liberty on its net
and the capacitance of every extracted capacitor with a terminal on it. The
figures of every pair are listed below in fF, as the CI run of commit 5f5e922
printed them.

======  ======  =======  =======  ======  =======  =======  ==========
Pair    T pin   T wire   T total  F pin   F wire   F total  Difference
======  ======  =======  =======  ======  =======  =======  ==========
Ri      5.77    9.52     15.29    6.58    11.96    18.53    3.25
Ai      6.46    4.85     11.31    6.46    2.44     8.90     2.41
RST     25.41   11.21    36.62    23.06   18.75    41.82    5.20
Ro      12.91   22.44    35.35    11.56   13.16    24.71    10.64
Ao      5.77    21.74    27.51    6.46    18.33    24.78    2.73
csc0    11.53   5.38     16.92    11.33   8.42     19.76    2.84
csc1    5.54    4.49     10.03    5.54    3.49     9.03     1.00
======  ======  =======  =======  ======  =======  =======  ==========

Every pair is within 20 fF. The outputs Ro and Ao carry only the slice's own
loads here, and the block must add what it hangs on them. One converter
driving the reset pair of two slices would see about 10.4 fF of difference
before the block's own wiring. The Liberty pin capacitance already holds each
cell's own wiring on the pin, which the flat extraction counts again (at most
4.5 fF on a rail). A coupling capacitor between the two rails of a pair counts
on both.

8. Fault node_cut
=================

The fault node_cut (tests/faults/node_cut.patch) deletes the routed wire of
set_Ro_t1, the net from the first to the second hdr_and2_1 of Set(Ro), in a
copy of flow/slice.tcl after the router's checks. Its entry in
signoff/hdr_slice.toml places and routes the copy's slice again and writes its
GDS, and lvs must fail. In the sign-off runs it failed with set_ro_t1
unmatched in the schematic and the two severed pieces unmatched in the
layout.

9. Reset
========

RST must be held high long enough for every latch to be forced and for every
pair that enters the slice to settle at its reset value; the covers force a
latch at any input code, so the inputs need not be low before RST rises. The
ring bench holds RST high for 5 ns, and no shorter reset is simulated. A
shorter pulse in a block, where a repeater that powered up in the wrong word
must clear before RST_F rises, is not shown safe yet (pending row
slice:reset_width, review finding L6). RST_T must fall before RST_F rises.
With both rails high the folded covers set and reset a latch together at 72
pairs of latch and code, which hdr_rsnor_1 does not allow, so the two rails
must come from a source that never drives both high (hdr_s2dr_1 in the
block).
