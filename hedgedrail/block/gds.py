# ---------------------------------------------------------------------------
# hedgedrail/block/gds.py  --  GDS of a routed block from its DEF
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

PIN        = 2
LABEL      = 25

TECH_LEF   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
PLATFORM   = "platforms/ihp-sg13g2"
LAYER_MAP  = "sg13g2.map"
TECHNOLOGY = "sg13g2.lyt"

# KLayout resolves macros from the layouts given, never from LEF geometry.
FOREIGN_ALWAYS = 2


class StreamError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def design_of(def_path):
    """(design name, {master: [instances]}, [pin names]) read from the DEF text."""
    def_path = Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"DEF {def_path} is missing")
    text = def_path.read_text()
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    components = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not design or not components:
        raise StreamError(f"{def_path} holds no DESIGN or no COMPONENTS section")

    masters = {}
    for instance, master in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", components.group(1), re.M):
        masters.setdefault(master, []).append(instance)
    pins_section = re.search(r"^PINS\s+\d+\s*;(.*?)^END PINS", text, re.M | re.S)
    pins = re.findall(r"^\s*-\s+(\S+)\s", pins_section.group(1), re.M) if pins_section else []
    return design.group(1), masters, pins


def cell_layouts(masters, gds_folder):
    layouts, faults = [], []
    for master in sorted(masters):
        path = Path(gds_folder) / f"{master}.gds"
        if not path.is_file():
            faults.append(f"{master} has no GDS ({path})")
            continue
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            faults.append(f"{path} cannot be read: {str(error).splitlines()[0]}")
            continue
        if layout.cell(master) is None:
            faults.append(f"{path} holds no cell {master}")
            continue
        layouts.append(layout)
    if faults:
        raise StreamError("; ".join(faults))
    return layouts


def lef_files(masters, tech_lef, site_lef, lef_folder):
    paths = [Path(tech_lef), Path(site_lef)] + [Path(lef_folder) / f"{master}.lef" for master in sorted(masters)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise StreamError(f"LEF files missing: {' '.join(missing)}")
    # The reader takes relative LEF paths from the DEF's folder.
    return [str(path.resolve()) for path in paths]


# ---------------------------------------------------------------- stream
def read_routed(def_path, lefs, layouts, platform):
    platform = Path(platform)
    for name in (TECHNOLOGY, LAYER_MAP):
        if not (platform / name).is_file():
            raise StreamError(f"{platform / name} is missing")
    technology = kdb.Technology()
    technology.load(str(platform / TECHNOLOGY))
    options = technology.load_layout_options
    config = options.lefdef_config
    config.map_file = str((platform / LAYER_MAP).resolve())
    config.read_lef_with_def = False
    config.lef_files = lefs
    config.macro_layouts = layouts
    config.macro_resolution_mode = FOREIGN_ALWAYS
    options.lefdef_config = config

    layout = kdb.Layout()
    layout.read(str(def_path), options)
    return layout


def label_pins(layout, top, pins):
    """Give every top-level pin shape a label on its metal's text layer, as the cells have."""
    labelled = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN:
            continue
        labels = layout.layer(info.layer, LABEL)
        texts = [shape.text for shape in top.shapes(labels).each() if shape.is_text()]
        labelled.update(text.string for text in texts)
        for shape in top.shapes(index).each():
            name = shape.property(1)
            if name is None or shape.is_text():
                continue
            box = shape.bbox()
            if not any(text.string == name and box.contains(kdb.Point(text.x, text.y)) for text in texts):
                top.shapes(labels).insert(kdb.Text(name, kdb.Trans(box.center())))
                labelled.add(name)
    missing = [pin for pin in pins if pin not in labelled]
    if missing:
        raise StreamError(f"no labelled pin shape came out of the DEF for {' '.join(missing)}")


def stream(def_path, gds_folder, lef_folder, tech_lef, site_lef, platform, out):
    design, masters, pins = design_of(def_path)
    layouts = cell_layouts(masters, gds_folder)
    lefs = lef_files(masters, tech_lef, site_lef, lef_folder)
    layout = read_routed(def_path, lefs, layouts, platform)

    top = layout.cell(design)
    if top is None:
        raise StreamError(f"the DEF gave no cell {design}")
    empty = [cell.name for cell in layout.each_cell() if cell.is_empty() and cell.name != design]
    if empty:
        raise StreamError(f"cells with no geometry after reading: {' '.join(sorted(empty))}")
    label_pins(layout, top, pins)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    partial.replace(out)
    return design, sum(len(instances) for instances in masters.values()), len(pins)


# ---------------------------------------------------------------- command line
def under(variable, path):
    """path below the folder an environment variable names, or an error naming the variable."""
    folder = os.environ.get(variable, "")
    if not folder:
        raise StreamError(f"{variable} is not set; it must name the folder that holds {path.split('/')[0]}")
    return os.path.join(folder, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of a routed block, cells from their own GDS")
    parser.add_argument("--def", dest="def_path", default="build/row/row.def")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--tech-lef", help="technology LEF (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--site", default="lef/hdr_hv_site.lef")
    parser.add_argument("--platform", help=f"folder holding {LAYER_MAP} and {TECHNOLOGY} "
                                           "(default: the flow's ihp-sg13g2 platform, under FLOW_HOME)")
    parser.add_argument("--out", default="build/row/row.gds")
    args = parser.parse_args(argv)

    try:
        args.tech_lef = args.tech_lef or under("PDK_ROOT", TECH_LEF)
        args.platform = args.platform or under("FLOW_HOME", PLATFORM)
        design, instances, pins = stream(args.def_path, args.gds, args.lef, args.tech_lef, args.site,
                                         args.platform, args.out)
    except StreamError as error:
        print(f"gds: {error}", file=sys.stderr)
        Path(args.out).unlink(missing_ok=True)
        return 1
    print(f"gds: {design}, {instances} instances, {pins} pins -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
