.. ---------------------------------------------------------------------------
.. doc/template.rst  --  leaf template of the HV library
.. ---------------------------------------------------------------------------

==========================
hedgedrail-hv leaf template
==========================

1. Template
===========

Every cell is drawn on one c4m-flexcell canvas (hedgedrail/template.py) with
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

2. Pin grid
===========

The generators place pin strips where the flexcell compaction puts them, which
is not yet the 0.48 um Metal2 track grid (x = 0.24 + k x 0.48). In hdr_inv_1 the
pin A lies at x = 0.255 and Y at x = 1.085. The routing trial that settles this
(pins moved onto the grid, or tracks defined to meet them) has not been run,
so the template is not final yet; it is listed in signoff/pending.

3. Sign-off status
==================

The template's cells (hdr_inv_1, hdr_cdr_1, hdr_tap_1 and the three fill
cells) are judged in every run of ``signoff run signoff/hdr_hv.toml``. The
table below lists every check of the sign-off run inside ``bash .ci/run`` on
a fresh clone of commit f2232b8, on this machine with 8 cores, with the notes
that the run printed. The run ended with SIGNOFF OPEN, because the routed
check has no block to judge yet.

==============  ===================  ===============================================
Check           Items passed         Content and notes of the run
==============  ===================  ===============================================
lock            2 of 2               limits file equal to the locked one
drc             6 of 6               kit KLayout deck; density and antenna rules
                                     not run
abutment        1 of 1               row cells side by side in every pair and flip;
                                     above and below, each cell meets itself and a
                                     sample of the others
lvs             12 of 12             Magic and Netgen against cells/; a tap's well
                                     ties are not judged in its own cell
pex             6 of 6               capacitance only, no wire resistance
lef             18 of 18             size, site, pins and cover
original        2 of 2               no cell equals a kit cell; cells without
                                     devices are not compared
routed          0 of 1 (open)        no routed block yet, a row of signoff/pending
logic           13 of 13             extracted cells against Verilog and Liberty
                                     functions; cells without outputs not simulated
liberty         54 of 54             OpenSTA and Yosys read the Liberty files, which
                                     agree with the other views
arcs            66 of 66             Liberty tables against fresh ngspice runs; the
                                     output energies of hdr_cdr_1 are not simulated,
                                     since no legal input sequence shows them alone
spec            2 of 2               qt_load_coupling and rail_overlap at both
                                     library corners
rebuilt         14 of 14             committed LEF, Liberty and Verilog equal the
                                     rebuilt ones
goals           not applicable       no goal has a bound
faults          1 of 1               networks_swapped is caught by lvs
==============  ===================  ===============================================

The template is not final until the routing trial of section 2 has run.
