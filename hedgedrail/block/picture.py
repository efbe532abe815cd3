# ---------------------------------------------------------------------------
# hedgedrail/block/picture.py  --  PNG picture of a routed layout
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Drawing layers shown, in the kit's names and GDS numbers; implants, marker
# and text layers would hide the routing.
SHOWN = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
}


class PictureError(Exception):
    pass


def render(gds, properties, out, width_px):
    gds, properties = Path(gds), Path(properties)
    for path in (gds, properties):
        if not path.is_file():
            raise PictureError(f"{path} is missing")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.active_cellview().layout()
    if layout.top_cell() is None:
        raise PictureError(f"{gds} holds no top cell")

    wanted = set(SHOWN.values())
    found = set()
    node = view.begin_layers()
    while not node.at_end():
        properties_node = node.current()
        key = (properties_node.source_layer, properties_node.source_datatype)
        properties_node.visible = key in wanted
        found.add(key)
        node.next()
    missing = [name for name, key in SHOWN.items() if key not in found]
    if missing:
        raise PictureError(f"layer properties {properties} lack {' '.join(missing)}")

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height_px = max(1, round(width_px * box.height() / box.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width_px, height_px)
    return width_px, height_px


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a routed layout to PNG")
    parser.add_argument("--gds", default="build/slice/hdr_slice.gds")
    parser.add_argument("--properties", help="KLayout layer properties (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    parser.add_argument("--out", default="doc/slice.png")
    args = parser.parse_args(argv)

    properties = args.properties
    if properties is None:
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            print("picture: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2", file=sys.stderr)
            return 1
        properties = Path(root) / LAYER_PROPERTIES
    try:
        width, height = render(args.gds, properties, args.out, args.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {args.gds} -> {args.out}, {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
