# ---------------------------------------------------------------------------
# hedgedrail/layout/stretch.py  --  klayout.db stretch of a layout across one gate
# ---------------------------------------------------------------------------
import klayout.db as kdb

# ---------------------------------------------------------------- layers
# Cuts keep their size, so the stretch line must miss every shape on these.
CUT_LAYERS  = ((6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))
BOUNDARY    = (189, 0)
FAR         = 10**9


class StretchError(ValueError):
    pass


def free_line(layout, cell, x_from, x_to):
    """x in dbu of the middle of the widest span between x_from and x_to (um) that no cut crosses."""
    low, high = round(x_from / layout.dbu), round(x_to / layout.dbu)
    if high - low < 2:
        raise StretchError(f"stretch: no room between x = {x_from} and {x_to} um")
    taken = []
    for number, datatype in CUT_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            taken.append((box.left, box.right))

    # free spans, open at both ends
    spans, start = [], low
    for left, right in sorted(taken):
        if right <= start or left >= high:
            continue
        if left > start:
            spans.append((start, left))
        start = max(start, right)
    if start < high:
        spans.append((start, high))
    spans = [(left, right) for left, right in spans if right - left >= 2]
    if not spans:
        raise StretchError(f"stretch: every line between x = {x_from} and {x_to} um crosses a cut")
    left, right = max(spans, key=lambda span: span[1] - span[0])
    return (left + right) // 2


def stretch(layout, cell, x_line, distance, narrow=None):
    """Widen a flat cell by distance (dbu) at x_line (dbu): shapes right of it move, shapes across it grow.

    narrow maps (layer, datatype) to dbu taken off the top and bottom of each
    drawn-out piece of that layer that stays clear of the lower and upper
    edges of the cell's boundary (prBoundary).
    """
    if distance < 0:
        raise StretchError("stretch: the distance must not be negative")
    left_half = kdb.Region(kdb.Box(-FAR, -FAR, x_line, FAR))
    right_half = kdb.Region(kdb.Box(x_line, -FAR, FAR, FAR))
    narrowed = {layout.find_layer(*pair): amount for pair, amount in (narrow or {}).items()}
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or cell.bbox_per_layer(boundary).empty():
        raise StretchError(f"stretch: {cell.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    bottom, top = cell.bbox_per_layer(boundary).bottom, cell.bbox_per_layer(boundary).top
    cuts = {layout.find_layer(*pair) for pair in CUT_LAYERS} - {None}

    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        boxes = [shape.bbox() for shape in shapes.each() if not shape.is_text()]
        region = kdb.Region(shapes)

        if index in cuts and any(box.left < x_line < box.right for box in boxes):
            raise StretchError(f"stretch: x = {x_line * layout.dbu} um crosses a shape on layer {layout.get_info(index)}")
        # Only what lies on both sides of the line is drawn out across the
        # gap, so a shape that ends on the line keeps its length.
        before = (region & kdb.Region(kdb.Box(x_line - 1, -FAR, x_line, FAR))).moved(1, 0)
        after = region & kdb.Region(kdb.Box(x_line, -FAR, x_line + 1, FAR))
        bridge = kdb.Region()
        for polygon in (before & after).each_merged():
            low, high = polygon.bbox().bottom, polygon.bbox().top
            amount = narrowed.get(index, 0)
            if low > bottom and high < top:
                low, high = low + amount, high - amount
            bridge.insert(kdb.Box(x_line, low, x_line + distance, high))
        grown = (region & left_half) + (region & right_half).moved(distance, 0) + bridge
        grown.merge()

        shapes.clear()
        shapes.insert(grown)
        for text in texts:
            shapes.insert(text.moved(distance, 0) if text.x >= x_line else text)
