# ---------------------------------------------------------------------------
# hedgedrail/layout/template.py  --  leaf template of the HV library
# ---------------------------------------------------------------------------
from c4m.flexcell import factory as flexcell_factory
from c4m.pdk.ihpsg13g2 import cktfab, layoutfab, tech
from pdkmaster.design import library as pdk_library

# ---------------------------------------------------------------- numbers (um)
ROW_HEIGHT   = 5.88
SITE_WIDTH   = 0.96
RAIL_WIDTH   = 1.22
WELL_EDGE    = 2.94
GATE_LENGTH  = 0.45
NMOS_MIN_W   = 0.50
PMOS_MIN_W   = 0.76

# ---------------------------------------------------------------- canvas
canvas = flexcell_factory.StdCellCanvas(
    tech=tech,
    nmos=tech.primitives["sg13g2_hv_nmos"], nmos_min_w=NMOS_MIN_W,
    pmos=tech.primitives["sg13g2_hv_pmos"], pmos_min_w=PMOS_MIN_W,
    l=GATE_LENGTH,
    cell_height=ROW_HEIGHT, cell_horplacement_grid=SITE_WIDTH,
    m1_vssrail_width=RAIL_WIDTH, m1_vddrail_width=RAIL_WIDTH,
    well_edge_height=WELL_EDGE,
)


def new_factory(name="hdr_hv"):
    """Fresh library and flexcell factory on the template canvas."""
    library = pdk_library.RoutingGaugeLibrary(name=name, tech=tech, routinggauge=canvas.routinggauge)
    return flexcell_factory.StdCellFactory(lib=library, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
