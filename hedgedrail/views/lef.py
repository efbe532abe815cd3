# ---------------------------------------------------------------------------
# hedgedrail/views/lef.py  --  LEF abstracts from the cell layouts
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from ..catalogue import CELLS
from . import write_each

# ---------------------------------------------------------------- layers and grid
BOUNDARY = (189, 0)
DRAWING  = 0
PIN      = 2
LABEL    = 25

METALS = (
    ("Metal1",      8),
    ("Metal2",     10),
    ("Metal3",     30),
    ("Metal4",     50),
    ("Metal5",     67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
)

DBU_UM     = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"

PHYSICAL_CLASSES = (
    ("_tap_",  "CORE WELLTAP"),
    ("_fill_", "CORE SPACER"),
)
SUPPLY_USES = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def at(point):
    return f"({um(point.x)}, {um(point.y)})"


# ---------------------------------------------------------------- reading
def read_site(path):
    """(name, width, height) of the placement site, in nm."""
    path = Path(path)
    if not path.is_file():
        raise AbstractError(f"site file {path} is missing")
    text = re.sub(r"#.*", "", path.read_text())
    match = re.search(r"\bSITE\s+(\S+)\s.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S)
    if not match:
        raise AbstractError(f"{path} defines no SITE with a SIZE")
    name, width, height = match.groups()
    return name, round(float(width) * 1000), round(float(height) * 1000)


def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise AbstractError(f"layout {path} is missing")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise AbstractError(f"{path} is not a GDS file (no GDSII header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise AbstractError(f"{path} has a database unit of {layout.dbu:g} um; LEF is written on a {DBU_UM:g} um grid")
    top = layout.cell(name)
    if top is None:
        held = " ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise AbstractError(f"{path} holds no cell {name} (cells: {held})")
    return layout, top


def flat(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def labels(layout, top, number):
    """Texts of the top cell only: labels inside subcells name their own nets."""
    index = layout.find_layer(number, LABEL)
    if index is None:
        return []
    found = [(shape.text.string, kdb.Point(shape.text.x, shape.text.y))
             for shape in top.shapes(index).each() if shape.is_text()]
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


# ---------------------------------------------------------------- abstract
def outline(layout, top, site):
    region = flat(layout, top, *BOUNDARY)
    if region.is_empty():
        raise AbstractError(f"no boundary on {BOUNDARY[0]}/{BOUNDARY[1]} (prBoundary)")
    pieces = list(region.each_merged())
    if len(pieces) != 1 or not pieces[0].is_box():
        raise AbstractError(f"the boundary on {BOUNDARY[0]}/{BOUNDARY[1]} is not one rectangle")
    box = pieces[0].bbox()

    site_name, site_width, site_height = site
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"the boundary's lower left corner is at {at(box.p1)}, not at the origin")
    if box.width() % site_width:
        raise AbstractError(f"the boundary is {um(box.width())} um wide, "
                            f"no whole number of {site_name} sites ({um(site_width)} um)")
    if box.height() != site_height:
        raise AbstractError(f"the boundary is {um(box.height())} um high, "
                            f"and the {site_name} row {um(site_height)} um")
    return box


def pins_of(layout, top, cell):
    """{port: {metal: region}}; every fault is collected before one error is raised."""
    pins = {port: {} for port in cell.ports}
    labelled, faults = set(), []

    for metal, number in METALS:
        drawn = flat(layout, top, number, DRAWING)
        shapes = list(flat(layout, top, number, PIN).each_merged())
        names = [set() for _ in shapes]

        for text, point in labels(layout, top, number):
            if text not in pins:
                faults.append(f"the {metal} label {text} at {at(point)} is no port of {cell.name} "
                              f"({' '.join(cell.ports)})")
                continue
            labelled.add(text)
            inside = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not inside:
                faults.append(f"the {metal} label {text} at {at(point)} lies on no {metal} pin shape "
                              f"({number}/{PIN})")
            for index in inside:
                names[index].add(text)

        for shape, held in zip(shapes, names):
            where = at(shape.bbox().center())
            if not held:
                faults.append(f"the {metal} pin shape at {where} carries no label")
                continue
            if len(held) > 1:
                faults.append(f"the {metal} pin shape at {where} carries the labels {' and '.join(sorted(held))}")
                continue
            port = held.pop()
            off = kdb.Region(kdb.Polygon(shape)) - drawn
            if not off.is_empty():
                faults.append(f"pin {port}: its {metal} pin shape at {where} is off the drawn {metal} "
                              f"({number}/{DRAWING}) at {at(off.bbox().center())}")
            pins[port].setdefault(metal, kdb.Region()).insert(kdb.Polygon(shape))

    faults += [f"the port {port} has no label on any metal" for port in cell.ports if port not in labelled]
    if faults:
        raise AbstractError("; ".join(faults))
    for regions in pins.values():
        for region in regions.values():
            region.merge()
    return pins


def obstructions_of(layout, top, pins):
    found = {}
    for metal, number in METALS:
        rest = flat(layout, top, number, DRAWING)
        for regions in pins.values():
            rest -= regions.get(metal, kdb.Region())
        if not rest.is_empty():
            found[metal] = rest
    return found


def macro_class(cell):
    if cell.kind != "physical":
        return "CORE"
    for part, kind in PHYSICAL_CLASSES:
        if part in cell.name:
            return kind
    raise AbstractError(f"no LEF class is known for the physical cell {cell.name}")


# ---------------------------------------------------------------- writing
def geometry(region, indent):
    """RECT lines for the boxes of a region, POLYGON lines for slanted pieces, sorted."""
    boxes, polygons = [], []
    for polygon in region.each_merged():
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if part.is_box():
                boxes.append(part.bbox())
            else:
                polygons.append([(point.x, point.y) for point in part.each_point()])

    lines = [f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
             for box in sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))]
    lines += [f"{indent}POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in points)} ;"
              for points in sorted(polygons)]
    return lines


def layers_text(regions, indent):
    lines = []
    for metal, _ in METALS:
        if metal in regions:
            lines.append(f"{indent}LAYER {metal} ;")
            lines += geometry(regions[metal], indent + "  ")
    return lines


def macro_text(cell, box, site_name, pins, obstructions, source):
    lines = [
        f"# Generated by hedgedrail.views.lef from {source}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        f"  CLASS {macro_class(cell)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]

    for port in cell.ports:
        lines.append(f"  PIN {port}")
        if port in SUPPLY_USES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USES[port]} ;", "    SHAPE ABUTMENT ;"]
        elif port in cell.inputs:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
        elif port in cell.outputs:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
        else:
            raise AbstractError(f"the port {port} is neither an input, an output nor a supply in the catalogue")
        lines.append("    PORT")
        lines += layers_text(pins[port], "      ")
        lines += ["    END", f"  END {port}"]

    if obstructions:
        lines.append("  OBS")
        lines += layers_text(obstructions, "    ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def abstract(name, gds_folder, site):
    if name not in CELLS:
        raise AbstractError(f"no cell {name} in the catalogue")
    cell = CELLS[name]
    path = Path(gds_folder) / f"{name}.gds"
    layout, top = read_layout(path, name)
    try:
        box = outline(layout, top, site)
        pins = pins_of(layout, top, cell)
    except AbstractError as error:
        raise AbstractError(f"{path}: {error}") from None
    obstructions = obstructions_of(layout, top, pins)
    return macro_text(cell, box, site[0], pins, obstructions, path.name)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts from the cell layouts")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef")
    parser.add_argument("--site", default="lef/hdr_hv_site.lef", help="LEF file defining the site")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    try:
        site = read_site(args.site)
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    return write_each("lef", args.cells, args.out, ".lef",
                      lambda name: abstract(name, args.gds, site), AbstractError)


if __name__ == "__main__":
    sys.exit(main())
