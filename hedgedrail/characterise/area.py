# ---------------------------------------------------------------------------
# hedgedrail/characterise/area.py  --  cell area from the layout boundary
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as kdb

from .errors import CharacteriseError

# Row height as in hedgedrail.layout.template, copied since importing that module
# loads the whole kit description, which takes seconds.
ROW_HEIGHT = 5.88       # um
BOUNDARY   = (189, 0)


def cell_width(gds, name):
    """Width in um of the boundary box of the cell's top in its GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise CharacteriseError(f"no layout {gds} for {name}; run 'python -m hedgedrail.layout.cells {name}' first")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    if top is None:
        raise CharacteriseError(f"{gds} has no cell {name}")
    index = layout.find_layer(*BOUNDARY)
    box = top.bbox_per_layer(index) if index is not None else kdb.Box()
    if box.empty():
        raise CharacteriseError(f"{gds}: {name} has no boundary on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = box.to_dtype(layout.dbu)
    if abs(box.height() - ROW_HEIGHT) > 1e-6:
        raise CharacteriseError(f"{gds}: the boundary of {name} is {box.height():g} um high, not the row's {ROW_HEIGHT:g}")
    return box.width()


def cell_area(gds, name):
    return cell_width(gds, name) * ROW_HEIGHT
