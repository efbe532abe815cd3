# ---------------------------------------------------------------------------
# hedgedrail/template.py  --  leaf template of the HV library
# ---------------------------------------------------------------------------
from pdkmaster.design import library as _lbry
from c4m.flexcell import factory as _fab
from c4m.pdk.ihpsg13g2 import tech, cktfab, layoutfab

# ---------------------------------------------------------------- numbers (um)
ROW_HEIGHT = 5.88
SITE_WIDTH = 0.96
SLICE_PITCH = 2 * ROW_HEIGHT
RAIL_WIDTH = 1.22
WELL_EDGE = 2.94
GATE_LENGTH = 0.45
NMOS_MIN_W = 0.50
PMOS_MIN_W = 0.76
SITE_NAME = "hdr_hv_site"
M2_PITCH = 0.48

_prims = tech.primitives
_activ = _prims["Activ"]

canvas = _fab.StdCellCanvas(
    tech=tech,
    nmos=_prims["sg13g2_hv_nmos"], nmos_min_w=NMOS_MIN_W,
    pmos=_prims["sg13g2_hv_pmos"], pmos_min_w=PMOS_MIN_W,
    l=GATE_LENGTH,
    cell_height=ROW_HEIGHT, cell_horplacement_grid=SITE_WIDTH,
    m1_vssrail_width=RAIL_WIDTH, m1_vddrail_width=RAIL_WIDTH,
    well_edge_height=WELL_EDGE,
)


def new_factory(name="hdr_hv"):
    """Fresh library and flexcell factory on the template canvas."""
    lib = _lbry.RoutingGaugeLibrary(name=name, tech=tech, routinggauge=canvas.routinggauge)
    return _fab.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
