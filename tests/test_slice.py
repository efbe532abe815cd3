# ---------------------------------------------------------------------------
# tests/test_slice.py  --  slice netlist, schematic and flow files
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hedgedrail.block import slice as slice_module
from hedgedrail.synth import covers
from hedgedrail.synth.graph import read_state_graph

ROOT  = Path(__file__).resolve().parents[1]
GRAPH = "tests/cases/pipeline_stage"


def run(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", *words], cwd=cwd, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def stdrs(tmp_path_factory):
    out = tmp_path_factory.mktemp("synth")
    done = run("hedgedrail.synth", "netlists", f"{GRAPH}.sg", "--covers", f"{GRAPH}.covers",
               "--folded", f"{GRAPH}.folded.covers", "--out", str(out))
    assert done.returncode == 0, done.stderr
    return out / "pipeline_stage_stdrs.v"


def write_slice(stdrs, folder, schematics=ROOT / "cells"):
    return run("hedgedrail.block.slice", "--stdrs", str(stdrs), "--schematics", str(schematics),
               "--verilog", str(folder / "hdr_slice.v"), "--schematic", str(folder / "hdr_slice.spice"))


# ---------------------------------------------------------------- committed schematic
def test_committed_schematic_is_written_from_the_netlist(stdrs, tmp_path):
    done = write_slice(stdrs, tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "hdr_slice.spice").read_text() == (ROOT / "cells" / "hdr_slice.spice").read_text()


def test_slice_holds_the_controller_spares_and_taps(stdrs, tmp_path):
    assert write_slice(stdrs, tmp_path).returncode == 0
    text = (tmp_path / "hdr_slice.v").read_text()
    cells = [line.split()[0] for line in text.splitlines() if re.match(r"\s+hdr_\w+\s", line)]
    assert cells.count("hdr_rsnor_1") == 4 and cells.count("hdr_tap_1") == 4
    assert cells.count("hdr_ao21_1") == 3 and cells.count("hdr_oa21_1") == 2
    assert re.search(r"hdr_ao21_1 +spare_ao21 \(\.A1\(spare_lo\), \.A2\(spare_lo\), \.B\(spare_lo\), "
                     r"\.Y\(spare_ao21_Y\)\);", text)
    assert re.search(r"hdr_oa21_1 +spare_oa21 \(\.A1\(spare_hi\), \.A2\(spare_hi\), \.B\(spare_hi\), "
                     r"\.Y\(spare_oa21_Y\)\);", text)
    assert "module hdr_slice (Ri_T, Ri_F, Ai_T, Ai_F, RST_T, RST_F, Ro_T, Ro_F, Ao_T, Ao_F, VDD, VSS);" in text


def test_reset_rails_drive_four_pins_each(stdrs):
    instances = slice_module.slice_instances(stdrs)
    for rail in ("RST_T", "RST_F"):
        assert sum(list(pins.values()).count(rail) for _, _, pins in instances) == 4, rail


# ---------------------------------------------------------------- refused inputs
def test_missing_netlist_fails(tmp_path):
    done = write_slice(tmp_path / "none.v", tmp_path)
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not (tmp_path / "hdr_slice.spice").exists()


def test_garbled_netlist_fails(stdrs, tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text(stdrs.read_text().replace("hdr_rsnor_1 Ro_latch", "hdr_rsnor_1 Ro_latch Ro_latch", 1))
    done = write_slice(garbled, tmp_path)
    assert done.returncode == 1 and f"{garbled}:" in done.stderr


def test_wrong_ports_fail(stdrs, tmp_path):
    renamed = tmp_path / "renamed.v"
    renamed.write_text(stdrs.read_text().replace("RST_F", "RSTB"))
    done = write_slice(renamed, tmp_path)
    assert done.returncode == 1 and "not the slice's" in done.stderr


def test_unknown_cell_fails(stdrs, tmp_path):
    changed = tmp_path / "changed.v"
    changed.write_text(stdrs.read_text().replace("hdr_or2_1   set_csc1_or2", "hdr_or3_1   set_csc1_or2"))
    done = write_slice(changed, tmp_path)
    assert done.returncode == 1 and "set_csc1_or2 is a hdr_or3_1" in done.stderr


def test_unconnected_pin_fails(stdrs, tmp_path):
    changed = tmp_path / "changed.v"
    changed.write_text(stdrs.read_text().replace(".B(RST_T), .Y(set_csc1)", ".Y(set_csc1)"))
    done = write_slice(changed, tmp_path)
    assert done.returncode == 1 and "set_csc1_or2 (hdr_or2_1) connects A Y" in done.stderr


def test_missing_cell_schematic_fails(stdrs, tmp_path):
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    (schematics / "hdr_oa21_1.spice").unlink()
    done = write_slice(stdrs, tmp_path, schematics)
    assert done.returncode == 1 and "hdr_oa21_1 has no schematic" in done.stderr


def test_cell_schematic_with_other_ports_fails(stdrs, tmp_path):
    schematics = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", schematics)
    path = schematics / "hdr_and2_1.spice"
    path.write_text(path.read_text().replace(".subckt hdr_and2_1 A B Y VDD VSS", ".subckt hdr_and2_1 B A Y VDD VSS"))
    done = write_slice(stdrs, tmp_path, schematics)
    assert done.returncode == 1 and "has ports B A Y VDD VSS" in done.stderr


# ---------------------------------------------------------------- fault patch
def test_node_cut_patch_applies_to_the_flow(tmp_path):
    (tmp_path / "flow").mkdir()
    shutil.copy(ROOT / "flow" / "slice.tcl", tmp_path / "flow" / "slice.tcl")
    patch = ROOT / "tests" / "faults" / "node_cut.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert "odb::dbWire_destroy [[$block findNet set_Ro_t1] getWire]" in (tmp_path / "flow" / "slice.tcl").read_text()
    schematic = (ROOT / "cells" / "hdr_slice.spice").read_text()
    assert "Xset_Ro_t1_and2 Ao_F csc0_T set_Ro_t1 VDD VSS hdr_and2_1" in schematic
    assert "Xset_Ro_t2_and2 set_Ro_t1 Ri_T set_Ro_t2 VDD VSS hdr_and2_1" in schematic


# ---------------------------------------------------------------- picture
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def square_gds(folder):
    import klayout.db as kdb
    layout = kdb.Layout()
    top = layout.create_cell("square")
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 4000, 2000))
    layout.write(str(folder / "square.gds"))
    return folder / "square.gds"


def picture(gds, properties, out, *more):
    return run("hedgedrail.block.picture", "--gds", str(gds), "--properties", str(properties), "--out", str(out),
               *more)


def test_picture_of_a_small_layout(tmp_path):
    done = picture(square_gds(tmp_path), PROPERTIES, tmp_path / "square.png", "--width", "200")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "square.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "200 x 100 px" in done.stdout


def test_picture_without_layout_fails(tmp_path):
    done = picture(tmp_path / "none.gds", PROPERTIES, tmp_path / "none.png")
    assert done.returncode == 1 and "none.gds is missing" in done.stderr
    assert not (tmp_path / "none.png").exists()


def test_picture_without_layer_properties_fails(tmp_path):
    done = picture(square_gds(tmp_path), tmp_path / "none.lyp", tmp_path / "none.png")
    assert done.returncode == 1 and "none.lyp is missing" in done.stderr
    assert not (tmp_path / "none.png").exists()


# ---------------------------------------------------------------- latch pins against the folded covers
def committed_instances():
    return slice_module.schematic_instances(ROOT / "cells" / "hdr_slice.spice")


def faults_of(instances):
    graph = read_state_graph(ROOT / f"{GRAPH}.sg")
    folded = covers.read_covers(ROOT / f"{GRAPH}.folded.covers", graph, (covers.RESET,))
    return slice_module.cover_faults(instances, folded, graph.signals)


def rewired(name, **nets):
    return [(cell, instance, pins | nets if instance == name else pins) for cell, instance, pins in committed_instances()]


def test_committed_schematic_computes_the_folded_covers():
    assert faults_of(committed_instances()) == []


@pytest.mark.parametrize("name, nets, signal, pin", [
    # review case: the OA21 of Reset(Ao) with Ri_F and csc0_F exchanged
    ("reset_Ao_t1_oa21", {"A2": "Ri_F", "B": "csc0_F"}, "Ao", "R"),
    # review case: the AO21 of Reset(Ro) with RST_T on A1 and csc1_F on B
    ("reset_Ro_ao21", {"A1": "RST_T", "B": "csc1_F"}, "Ro", "R"),
    # RST_F of Reset(csc1) replaced by the other input
    ("reset_csc1_and2", {"B": "Ai_T"}, "csc1", "R"),
])
def test_rewired_schematic_is_refused(name, nets, signal, pin):
    found = faults_of(rewired(name, **nets))
    assert found and {(latch, which) for latch, which, _, _ in found} == {(signal, pin)}


def test_rst_f_left_out_shows_with_reset_high_only():
    found = faults_of(rewired("reset_csc1_and2", B="Ai_T"))
    assert {level for _, _, _, level in found} == {1}
    assert found[0][2] == "010000"


def test_writer_refuses_a_netlist_off_its_covers(stdrs, tmp_path):
    changed = tmp_path / "changed.v"
    changed.write_text(stdrs.read_text().replace(".A1(Ro_F), .A2(csc0_F), .B(Ri_F)", ".A1(Ro_F), .A2(Ri_F), .B(csc0_F)"))
    done = write_slice(changed, tmp_path)
    assert done.returncode == 1
    assert "the netlist's R of the Ao latch differs from" in done.stderr
    assert not (tmp_path / "hdr_slice.spice").exists()


@pytest.mark.parametrize("text, said", [
    (None, "no such file"),
    ("Set(Ro) = Ri_T RST_Q\n", "is not a rail"),
])
def test_writer_refuses_missing_or_garbled_folded_covers(stdrs, tmp_path, text, said):
    folded = tmp_path / "folded.covers"
    if text is not None:
        folded.write_text(text)
    done = run("hedgedrail.block.slice", "--stdrs", str(stdrs), "--folded", str(folded),
               "--verilog", str(tmp_path / "hdr_slice.v"), "--schematic", str(tmp_path / "hdr_slice.spice"))
    assert done.returncode == 1 and said in done.stderr


def test_garbled_schematic_is_refused(tmp_path):
    path = tmp_path / "hdr_slice.spice"
    path.write_text((ROOT / "cells" / "hdr_slice.spice").read_text().replace(
        "XRo_latch set_Ro reset_Ro Ro_T Ro_F VDD VSS hdr_rsnor_1", "XRo_latch set_Ro reset_Ro Ro_T VDD VSS hdr_rsnor_1"))
    with pytest.raises(slice_module.SliceError, match=r"hdr_slice.spice:\d+: not an instance"):
        slice_module.schematic_instances(path)


# ---------------------------------------------------------------- stacked slices
def test_stacked_slices_route_to_each_other(tmp_path):
    """Two abstracts stacked at the 11.76 um pitch, the handshake between them routed from the left."""
    done = subprocess.run(["openroad", "-exit", "-no_init", "flow/stack.tcl"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env=os.environ | {"STACK_OUT": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "router DRC count: 0" in done.stdout
