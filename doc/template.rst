.. ---------------------------------------------------------------------------
.. doc/template.rst  --  leaf template of the HV library
.. ---------------------------------------------------------------------------

===========================
hedgedrail-hv leaf template
===========================

1. Template
===========

Every cell is drawn on one c4m-flexcell canvas (hedgedrail/layout/template.py) with
sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Rows are 5.88 um high, which is 14
tracks of the kit's 0.42 um Metal1 and Metal3 pitch, and cells are whole
multiples of a 0.96 um site, which is two 0.48 um Metal2 tracks. The template
does not abut sg13g2_stdcell, so the library has its own site, hdr_hv_site
(lef/hdr_hv_site.lef).

The numbers of the template are given in the table below. Distances are in um
from the cell's lower left corner.

=========================  ===========================================  ==========================================
Item                       Value                                        Note
=========================  ===========================================  ==========================================
Row height                 5.88                                         14 x 0.42 Metal1 and Metal3 pitch
Site                       hdr_hv_site, 0.96 x 5.88, CLASS CORE,        two 0.48 Metal2 tracks
                           SYMMETRY Y
Cell width                 n x 0.96
Slice pitch                11.76                                        two rows, VSS at both edges, shared VDD
Rails                      Metal1, 1.22 wide inside the cell at each    2.44 where two flipped rows share a rail
                           edge (VSS 0 to 1.22, VDD 4.66 to 5.88)
Pins                       Metal1 strips 0.21 wide, labelled on         see section 2 for the track grid
                           Metal1 text (8/25) over Metal1 pin (8/2)
Routing                    Metal2 vertical, Metal3 horizontal;          kit tech LEF directions
                           Metal4 and Metal5 for the block grid
NWell                      from y = 2.94 to 0.62 above the VDD edge,    flipped rows share one NWell
                           0.62 past the left and right edges
pSD                        PMOS region from y = 2.94 up; p+ substrate   same line as the NWell edge
                           tap under VSS; 0.075 past the cell edges
ThickGateOx                whole cell, 0.27 overhang                    abutted cells merge their oxide
prBoundary                 189/0, the cell's LEF size
Taps                       every logic cell ties substrate under VSS    LU.a and LU.b allow 20 um;
                           and NWell under VDD; hdr_tap_1 at row ends   sign-off places row cells between taps
Device widths              column maximum 1.33, canvas minimum 0.50     one minimum per device type
=========================  ===========================================  ==========================================

2. Pin grid and routing trial
=============================

Every signal pin is a Metal1 strip 0.21 um wide whose centre lies on the
Metal2 track grid of the cell, x = 0.24 + k x 0.48 um. A Via1 in such a strip
can only sit at the strip centre, so the via lands on a track. The generators
hold each strip on its track with a stand-in left neighbour
(ColumnsCell.on_track in hedgedrail/layout/columns.py), because flexcell has no
absolute placement. A pin whose own diffusion or pad cannot reach a track,
such as an output at the first or last column of a cell (x = 0.255 at the
least), gets its own strip on the nearest reachable track, joined to the
diffusion strap by a short Metal1 row. Those output strips are 1.43 um high
instead of 3.0 um. The pin tracks of every cell are listed below.

===========  ==============================================
Cell         Pin and track k
===========  ==============================================
hdr_inv_1    A 1, Y 3
hdr_cdr_1    Q_F 1, B_T 5, A_T 6, A_F 14, B_F 16, Q_T 20
hdr_csr_1    B 1, A 3, Q 12
hdr_rsnor_1  QN 1, S 6, R 14, Q 19
hdr_rep_1    Q_F 1, A_T 5, A_F 12, Q_T 17
hdr_s2dr_1   Y_F 1, A 11, Y_T 24
hdr_and2_1   A 1, B 3, Y 5
hdr_or2_1    A 1, B 3, Y 5
hdr_ao21_1   B 1, A1 3, A2 5, Y 8
hdr_oa21_1   B 1, A1 3, A2 5, Y 8
hdr_buf_1    A 1, Y 5
hdr_buf_4    A 1, Y 5
hdr_tiehi_1  Y 3
hdr_tielo_1  Y 3
===========  ==============================================

The routing trial places one row of every row cell and routes each signal pin
to a port of its own with OpenROAD (``make row``, flow/row.tcl). The netlist is
written by hedgedrail/block/row.py, which refuses to write it when a cell of the
sign-off configuration is missing or has no LEF. hdr_tap_1 stands at both row
ends, the logic cells lie side by side with every second one mirrored in x, and
one instance of each fill cell sits next to the right tap. The row is 91.20 um
long. Tracks are made on Metal1 to Metal5 at x = 0.24 + k x 0.48 and
y = 0.21 + k x 0.42 um, which are the same in a cell mirrored in x and in a row
flipped in y. The supplies are the cells' own Metal1 rails, pinned as VDD and
VSS. Signals are routed on Metal2 and Metal3. The GDS of the row is written by
KLayout from the DEF with the cells' own GDS (hedgedrail/block/gds.py).

The result of the trial in ``bash .ci/run`` on a fresh clone of commit 1ad0fa1
(8 cores) is given below.

=================================  ===============================================
Item                               Result
=================================  ===============================================
Pins on a Metal2 track             42 of 42 strips centred on a track (make row, tests/test_pin_grid.py)
Router's DRC count                 0 (detailed_route)
Kit DRC of the routed row          no violation (sign-off check routed)
LVS of the routed row              devices and nets match (sign-off check routed)
=================================  ===============================================

The trial routes one row with every net from an edge pin to one cell pin, so it
shows pin access and the rails but not congestion, and no pair of flipped rows
sharing a rail is routed. Until the two-slice block of the demonstrator is
routed, the sign-off's routed check judges this row. With the pins on the grid
and the trial clean in the kit's DRC, the template of section 1 is final.

3. Sign-off status
==================

The library's cells are judged in every run of ``signoff run
signoff/hdr_hv.toml``, and the three ratioed cells again in ``signoff run
signoff/hdr_hv_margin.toml``. The table below lists every check of the library
configuration in the sign-off run inside ``bash .ci/run`` on a fresh clone of
commit 1ad0fa1, on this machine with 8 cores, with the notes that the run
printed. The run ended with SIGNOFF PASS.

==============  ===================  ===============================================
Check           Items passed         Content and notes of the run
==============  ===================  ===============================================
lock            2 of 2               limits file equal to the locked one
drc             18 of 18             kit KLayout deck; density and antenna rules
                                     not run
abutment        1 of 1               row cells side by side in every pair and flip,
                                     500 of the 666 junctions laid; above and below,
                                     each cell meets itself and a sample of the
                                     others
lvs             36 of 36             Magic and Netgen against cells/; a tap's well
                                     ties are not judged in its own cell
pex             18 of 18             capacitance only, no wire resistance
lef             54 of 54             size, site, pins and cover
original        14 of 14             no cell equals a kit cell; cells without
                                     devices are not compared
routed          20 of 20             the routing trial row (section 2); its timing,
                                     antennas and density are not checked
logic           73 of 73             extracted cells against Verilog and Liberty
                                     functions, with each cell's legal inputs;
                                     cells without outputs not simulated
liberty         184 of 184           OpenSTA and Yosys read the Liberty files, which
                                     agree with the other views
arcs            350 of 350           Liberty tables against fresh ngspice runs; the
                                     output energies of hdr_cdr_1, hdr_rsnor_1 and
                                     hdr_rep_1 are not simulated, since no legal
                                     input sequence shows them alone; the tie cells
                                     have no arc
spec            13 of 13             load coupling and overlap of the output pairs
                                     of hdr_cdr_1, hdr_rep_1 and hdr_rsnor_1, the
                                     both-high bench of hdr_s2dr_1, and the upset
                                     study's benches, at both library corners
rebuilt         38 of 38             committed LEF, Liberty and Verilog equal the
                                     rebuilt ones
goals           not applicable       no goal has a bound
faults          4 of 4               networks_swapped and rs_swapped are caught by
                                     lvs, keeper_weak by make seu-check and
                                     mcc_broken by the cover checker
==============  ===================  ===============================================

A release run (``--release``) in the working tree that became commit 1ad0fa1,
with its views and row built, laid all 666 junctions in its abutment check, with no
violation, and ended with SIGNOFF PASS.

The margin configuration in the same CI run passed lock, drc (3 of 3), lvs
(3 of 3), pex (3 of 3), spec (41 of 41) and faults (keeper_strong, 1 of 1),
and ended with SIGNOFF PASS. It has no LEF or rebuilt views to judge. No
limits file of its name is locked, so its limits (doc/cells.rst, Section 6)
are written in the configuration itself.
