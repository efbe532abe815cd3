# ---------------------------------------------------------------------------
# tests/test_stretch.py  --  klayout.db stretch of a cell across one line
# ---------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from hedgedrail.layout.stretch import StretchError, free_line, stretch

METAL1, CONTACT, BOUNDARY = (8, 0), (6, 0), (189, 0)


def flat_cell(boxes, boundary=(0, 0, 4000, 5880)):
    """A one-cell layout, dbu 1 nm; boxes maps a layer to (left, bottom, right, top) tuples."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    if boundary:
        cell.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(*boundary))
    for layer, entries in boxes.items():
        index = layout.layer(*layer)
        for entry in entries:
            cell.shapes(index).insert(kdb.Box(*entry))
    return layout, cell


def boxes_of(layout, cell, layer):
    region = kdb.Region(cell.shapes(layout.find_layer(*layer)))
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each_merged()))


# ---------------------------------------------------------------- stretch
def test_shapes_grow_move_or_stay():
    layout, cell = flat_cell({METAL1: [(100, 2000, 900, 2200), (500, 3000, 1500, 3200), (1200, 4000, 1400, 4200)]})
    stretch(layout, cell, 1000, 2880)
    assert boxes_of(layout, cell, METAL1) == [(100, 2000, 900, 2200), (500, 3000, 4380, 3200), (4080, 4000, 4280, 4200)]
    assert boxes_of(layout, cell, BOUNDARY) == [(0, 0, 6880, 5880)]


def test_shape_ending_on_line_keeps_length():
    layout, cell = flat_cell({METAL1: [(100, 2000, 1000, 2200)]})
    stretch(layout, cell, 1000, 500)
    assert boxes_of(layout, cell, METAL1) == [(100, 2000, 1000, 2200)]


def test_label_moves_with_its_side():
    layout, cell = flat_cell({})
    text = layout.layer(8, 25)
    cell.shapes(text).insert(kdb.Text("A", kdb.Trans(kdb.Point(900, 100))))
    cell.shapes(text).insert(kdb.Text("B", kdb.Trans(kdb.Point(1100, 100))))
    stretch(layout, cell, 1000, 500)
    found = sorted((shape.text.string, shape.text.x) for shape in cell.shapes(text).each())
    assert found == [("A", 900), ("B", 1600)]


def test_narrowing_spares_pieces_on_the_boundary_edges():
    layout, cell = flat_cell({METAL1: [(0, 0, 4000, 1220), (500, 2570, 1500, 2830)]})
    stretch(layout, cell, 1000, 500, narrow={METAL1: 20})
    region = kdb.Region(cell.shapes(layout.find_layer(*METAL1)))

    # rail whole, row thinned only where it was drawn out
    assert (kdb.Region(kdb.Box(0, 0, 4500, 1220)) - region).is_empty()
    assert (kdb.Region(kdb.Box(500, 2570, 1000, 2830)) - region).is_empty()
    assert (kdb.Region(kdb.Box(1000, 2590, 1500, 2810)) - region).is_empty()
    assert (kdb.Region(kdb.Box(1100, 2570, 1400, 2589)) & region).is_empty()


def test_negative_distance_fails():
    layout, cell = flat_cell({})
    with pytest.raises(StretchError, match="negative"):
        stretch(layout, cell, 1000, -10)


def test_missing_boundary_fails():
    layout, cell = flat_cell({METAL1: [(0, 0, 100, 100)]}, boundary=None)
    with pytest.raises(StretchError, match="no boundary"):
        stretch(layout, cell, 50, 10)


def test_line_through_cut_fails():
    layout, cell = flat_cell({CONTACT: [(900, 100, 1060, 260)]})
    with pytest.raises(StretchError, match="crosses a shape"):
        stretch(layout, cell, 1000, 500)


# ---------------------------------------------------------------- free line
def test_free_line_takes_widest_gap_either_order():
    # gap 200 then gap 400
    layout, cell = flat_cell({CONTACT: [(1200, 100, 1360, 260), (1760, 100, 1920, 260)]})
    assert free_line(layout, cell, 1.0, 2.2) == 1560
    # gap 400 then gap 200
    layout, cell = flat_cell({CONTACT: [(1400, 100, 1560, 260), (1760, 100, 1920, 260)]})
    assert free_line(layout, cell, 1.0, 2.0) == 1200


def test_free_line_fails_when_every_line_crosses_a_cut():
    layout, cell = flat_cell({CONTACT: [(900, 100, 1400, 260)]})
    with pytest.raises(StretchError, match="crosses a cut"):
        free_line(layout, cell, 1.0, 1.3)


def test_free_line_fails_on_empty_span():
    layout, cell = flat_cell({})
    with pytest.raises(StretchError, match="no room"):
        free_line(layout, cell, 1.0, 1.0)
