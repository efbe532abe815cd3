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

The ports leave the slice as listed below. The handshake with the previous
stage (Ri in, Ao out) leaves through the lower edge at the left end, and the
handshake with the next stage (Ro out, Ai in) through the upper edge at the
right end, each pin a 0.20 x 0.52 um Metal2 strip centred on a vertical track
(0.24 + 0.48 k um). Two stacked slices therefore never have pins on the same
track of their shared edge. The reset pair leaves through the left edge on
Metal3 tracks of the lower row (0.21 + 0.42 k um). Coordinates are in um from
the lower left corner.

=========  =========  ======  ===========  ==========  ========================
Port       Direction  Layer   x            y           Edge
=========  =========  ======  ===========  ==========  ========================
Ri_T       in         Metal2  2.16         0 to 0.52   lower
Ri_F       in         Metal2  3.12         0 to 0.52   lower
Ao_T       out        Metal2  4.08         0 to 0.52   lower
Ao_F       out        Metal2  5.04         0 to 0.52   lower
Ai_T       in         Metal2  74.64        11.24 to    upper
                                           11.76
Ai_F       in         Metal2  75.60        11.24 to    upper
                                           11.76
Ro_T       out        Metal2  76.56        11.24 to    upper
                                           11.76
Ro_F       out        Metal2  77.52        11.24 to    upper
                                           11.76
RST_T      in         Metal3  0 to 0.52    2.31        left
RST_F      in         Metal3  0 to 0.52    3.15        left
VSS        supply     Metal1  0 to 79.68   0 to 1.22   lower rail
                                           and 10.54
                                           to 11.76    and upper rail
VDD        supply     Metal1  0 to 79.68   4.66 to     shared middle rail
                                           7.10
=========  =========  ======  ===========  ==========  ========================

The two VSS rails meet only through the substrate inside the slice. The level
above joins them, as it joins the rails of a row cell, and the sign-off
configuration says so (joined = VSS).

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

The LEF view lef/hdr_slice.lef is OpenROAD's abstract (CLASS BLOCK, the pins
of Section 2, and Metal1 to Metal3 obstructed over the whole slice). A block
reaches the slice only at its edge pins. The committed LEF and schematic are
compared with the ones just built in every sign-off run (rebuilt).

4. Schematic
============

cells/hdr_slice.spice is written by ``python -m hedgedrail.block.slice`` from
the stdRS netlist that ``make synth`` writes, with the cells' schematics
(cells/CELL.spice) as subcircuits, and never from the layout. Tap and fill
cells hold no devices and are left out. The same run writes the slice's
gate-level netlist for OpenROAD, with the four taps added. The writer refuses
a netlist whose module lacks the slice's ports, a cell that is not a logic
cell of the catalogue, an instance with a pin left out, and a cell schematic
whose ports differ from the catalogue.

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
CI runs of commits e166f5b (8 cores, 214 s) and 6a7abfa (2 cores, 341 s), which
both ended SIGNOFF PASS with the same figures. CI runs the configuration whole
after the library and margin configurations.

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
spec       pass    ring_cycles and ring_both_high at all three corners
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
by linear interpolation. The bench also prints the longest stretch in which
S and R of one latch are above VDD / 2 together, the figure of finding I1
(doc/design_review.rst Section 5). The figures on the extracted slice, from
the CI runs of Section 5, are listed below.

=============================  =============  ==============  ==============
Figure                         tt_3p30V_25C   ss_3p00V_125C   ff_3p60V_m40C
=============================  =============  ==============  ==============
cycles in 200 ns (min 10)      44             28              62
both rails high, ps (max 0)    0              0               0
cycle time, ns                 4.62           7.23            3.26
energy per cycle, pJ           7.96           6.39            9.88
latch S and R together, ps     0              0               0
shortest spacer of a pair, ps  284 (Ro)       344 (Ri)        193 (Ai)
=============================  =============  ==============  ==============

The cycle time is compared with the Liberty in tests/test_ring.py. A timed
event run of the slice's gate-level netlist and the same environment
(hedgedrail/block/eventsim.py), with each arc's delay and transition
interpolated in the typical Liberty's tables at its load, finds the loop of
6 latch and 11 gate arcs listed below, Ro_T rise to Ro_T rise. With each net's
wire capacitance from the slice's extraction it gives 4.80 ns against the
bench's 4.62 ns on the extracted slice (3.8 percent). Without wire capacitance
it gives 3.96 ns against 3.83 ns for the schematic over the cells' extracted
netlists (3.3 percent). Both must agree within 25 percent, which a factor of 2
fails. A single missing stage does not fail it: the slowest arc (Ro_latch S to
Q) is 11 percent of the loop, so the test that asks for it is kept as an
expected failure and listed in signoff/pending (slice:liberty_stage).

The loop with the extracted wire loads is listed below (``python -m
hedgedrail.block.ring --liberty lib/hdr_hv_typ_3p30V_25C.lib --extracted
build/extracted/hdr_slice.spice``). Loads hold the pin and wire capacitance
of the driven net.

==================  ===========  ========  =============  =========  ===========
Gate                Cell         Arc       Net, edge      Load (fF)  Delay (ns)
==================  ===========  ========  =============  =========  ===========
set_Ao_t1_and2      hdr_and2_1   A to Y    set_Ao_t1 up   8.46       0.168
set_Ao_and2         hdr_and2_1   A to Y    set_Ao up      9.19       0.161
Ao_latch            hdr_rsnor_1  S to Q    Ao_T up        30.03      0.515
reset_csc0_t1_and2  hdr_and2_1   B to Y    reset_csc0_t1  8.59       0.160
                                           up
reset_csc0_and2     hdr_and2_1   A to Y    reset_csc0 up  19.45      0.224
csc0_latch          hdr_rsnor_1  R to QN   csc0_F up      18.31      0.452
reset_Ro_ao21       hdr_ao21_1   A1 to Y   reset_Ro up    11.51      0.199
Ro_latch            hdr_rsnor_1  R to QN   Ro_F up        32.43      0.531
ring_Ai_F           hdr_or2_1    A to Y    Ai_F up        19.14      0.197
set_csc1_or2        hdr_or2_1    A to Y    set_csc1 up    9.51       0.144
csc1_latch          hdr_rsnor_1  S to Q    csc1_T up      9.00       0.386
set_csc0_ao21       hdr_ao21_1   A2 to Y   set_csc0 up    10.61      0.181
csc0_latch          hdr_rsnor_1  S to Q    csc0_T up      18.90      0.448
set_Ro_t1_and2      hdr_and2_1   B to Y    set_Ro_t1 up   8.46       0.159
set_Ro_t2_and2      hdr_and2_1   A to Y    set_Ro_t2 up   9.00       0.159
set_Ro_and2         hdr_and2_1   A to Y    set_Ro up      10.21      0.168
Ro_latch            hdr_rsnor_1  S to Q    Ro_T up        35.34      0.548
==================  ===========  ========  =============  =========  ===========

7. Rail-pair loads
==================

The rails of a pair must carry loads within 20 fF of each other, because the
cells' rail buffers otherwise hold both rails above VDD / 2 for a while
(architecture Section 4.1). ``make slice-loads`` extracts the routed slice
(``signoff extract``) and runs hedgedrail/block/railpairs.py. Each rail's load
is the sum of the input pin capacitances of the typical Liberty on its net
and the capacitance of every extracted capacitor with a terminal on it. The
figures of every pair, from ``make slice-loads`` in the CI run of commit
e166f5b, are listed below in fF.

======  ======  =======  =======  ======  =======  =======  ==========
Pair    T pin   T wire   T total  F pin   F wire   F total  Difference
======  ======  =======  =======  ======  =======  =======  ==========
Ri      5.77    15.14    20.91    6.58    14.65    21.22    0.31
Ai      6.46    15.59    22.05    6.46    12.68    19.14    2.91
RST     25.41   12.79    38.20    23.06   25.42    48.49    10.28
Ro      12.91   15.97    28.89    11.56   14.41    25.97    2.92
Ao      5.77    17.81    23.57    6.46    21.97    28.42    4.85
csc0    11.53   7.37     18.90    11.33   6.98     18.31    0.59
csc1    5.54    3.47     9.01     5.54    2.77     8.31     0.69
======  ======  =======  =======  ======  =======  =======  ==========

Every pair is within 20 fF. The outputs Ro and Ao carry only the slice's own
loads here, and the block must add what it hangs on them. The Liberty pin
capacitance already holds each cell's own wiring on the pin, which the flat
extraction counts again (at most 4.5 fF on a rail, 1.1 fF of difference on
RST). A coupling capacitor between the two rails of a pair counts on both.

8. Fault node_cut
=================

The fault node_cut (tests/faults/node_cut.patch) deletes the routed wire of
set_Ro_t1, the net from the first to the second hdr_and2_1 of Set(Ro), in a
copy of flow/slice.tcl after the router's checks. Its entry in
signoff/hdr_slice.toml places and routes the copy's slice again and writes its
GDS, and lvs must fail. In the CI runs of Section 5 it failed with set_ro_t1
unmatched in the schematic and the two severed pieces unmatched in the
layout.
