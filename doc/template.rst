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
results below are those of that run inside ``bash .ci/run`` on a fresh clone
of this landing, on this machine with 8 cores.

==============  ===================  ==========================================
Check           Items passed         Content
==============  ===================  ==========================================
drc             6 of 6               kit KLayout deck, density and antenna
                                     rules not run
abutment        1 of 1               every pair and flip of the row cells
lvs             12 of 12             Magic and Netgen against cells/
pex             6 of 6               capacitance only
lef             18 of 18             size, pins and cover
original        2 of 2               no cell equals a kit cell
==============  ===================  ==========================================

The template is not final until the routing trial of section 2 has run.
