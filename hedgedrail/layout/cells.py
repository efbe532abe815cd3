# ---------------------------------------------------------------------------
# hedgedrail/layout/cells.py  --  layout generation of every library cell
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import template
from ..catalogue import CELLS

# ---------------------------------------------------------------- GDS layers
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
BOUNDARY = (189, 0)

SUPPLY_NAMES = {"vdd": "VDD", "vss": "VSS"}


def _generators(factory):
    """Cell name -> (flexcell cell, flexcell net -> port name)."""
    return {
        "hdr_inv_1": (lambda: _columns_cell(factory, "inv", "gates", "Inverter"), {}),
        "hdr_and2_1": (lambda: _columns_cell(factory, "and2", "gates", "And2"), {}),
        "hdr_or2_1": (lambda: _columns_cell(factory, "or2", "gates", "Or2"), {}),
        "hdr_ao21_1": (lambda: _columns_cell(factory, "ao21", "gates", "AndOr21"), {}),
        "hdr_oa21_1": (lambda: _columns_cell(factory, "oa21", "gates", "OrAnd21"), {}),
        "hdr_tap_1": (lambda: factory.fill(well_tie=True), {}),
        "hdr_fill_1": (lambda: factory.fill(width=1), {}),
        "hdr_fill_2": (lambda: factory.fill(width=2), {}),
        "hdr_fill_4": (lambda: factory.fill(width=4), {}),
        "hdr_cdr_1": (lambda: _columns_cell(factory, "cdr", "celements", "DualRailCElement"), {}),
        "hdr_csr_1": (lambda: _columns_cell(factory, "csr", "celements", "SingleRailCElement"), {}),
        "hdr_rep_1": (lambda: _columns_cell(factory, "rep", "celements", "DualRailRepeater"), {}),
        "hdr_rsnor_1": (lambda: _columns_cell(factory, "rsnor", "latches", "NorLatch"), {}),
        "hdr_s2dr_1": (lambda: _columns_cell(factory, "s2dr", "latches", "NorConverter"), {}),
        "hdr_buf_1": (lambda: _columns_cell(factory, "buf1", "support", "BufferOne"), {}),
        "hdr_buf_4": (lambda: _columns_cell(factory, "buf4", "support", "BufferFour"), {}),
        "hdr_tiehi_1": (lambda: _columns_cell(factory, "tiehi", "support", "TieHigh"), {}),
        "hdr_tielo_1": (lambda: _columns_cell(factory, "tielo", "support", "TieLow"), {}),
    }


def _columns_cell(factory, name, module, class_name):
    import importlib

    cell_class = getattr(importlib.import_module(f".{module}", __package__), class_name)
    return factory.new_cell(name=name, cell_class=cell_class)


def _finish(layout, flexcell_name, cell_name, ports, width_um):
    """Rename the top cell and its labels, add the boundary."""
    top = layout.cell(flexcell_name)
    top.name = cell_name
    pin = layout.layer(*METAL1_PIN)
    text = layout.layer(*METAL1_TEXT)
    for shape in list(top.shapes(pin).each()):
        if not shape.is_text():
            continue
        label = shape.text
        name = ports.get(label.string, SUPPLY_NAMES.get(label.string, label.string))
        top.shapes(text).insert(kdb.Text(name, label.trans))
        shape.delete()
    dbu = layout.dbu
    top.shapes(layout.layer(*BOUNDARY)).insert(
        kdb.Box(0, 0, round(width_um / dbu), round(template.ROW_HEIGHT / dbu)))
    return top


def build(names, out_dir):
    from pdkmaster.io.klayout import export2db, merge
    from c4m.pdk.ihpsg13g2 import gds_layers

    factory = template.new_factory()
    generators = _generators(factory)
    unknown = [name for name in names if name not in generators]
    if unknown:
        raise SystemExit(f"cells: no generator for {', '.join(unknown)}")

    made = {}
    for name in names:
        make, ports = generators[name]
        flexcell = make()
        flexcell.layout
        made[name] = (flexcell, ports)
    merge(factory.lib)
    layout = export2db(factory.lib, gds_layers=gds_layers, merge=False, add_pin_label=True)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, (flexcell, ports) in made.items():
        top = _finish(layout, flexcell.name, name, ports, flexcell.width)
        if hasattr(flexcell, "finish_layout"):
            flexcell.finish_layout(layout, top)
        expected = set(CELLS[name].ports)
        found = {shape.text.string for shape in top.shapes(layout.layer(*METAL1_TEXT)).each()
                 if shape.is_text()}
        if found != expected:
            raise SystemExit(f"cells: {name} labels {sorted(found)} differ from ports {sorted(expected)}")
        top.write(str(out_dir / f"{name}.gds"))
        width = top.dbbox_per_layer(layout.layer(*BOUNDARY)).width()
        print(f"cells: {name} {width:.2f} x {template.ROW_HEIGHT:.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate cell layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    build(args.cells, args.out)


if __name__ == "__main__":
    sys.exit(main())
