# ---------------------------------------------------------------------------
# tests/test_row.py  --  netlist and GDS writers of the routing trial row
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CELLS = ["hdr_inv_1", "hdr_cdr_1", "hdr_tap_1", "hdr_fill_1", "hdr_fill_2", "hdr_fill_4"]


# ---------------------------------------------------------------- helpers
def library(folder, cells=CELLS):
    path = folder / "library.toml"
    listed = ", ".join(f'"{name}"' for name in cells)
    path.write_text(f'kind = "cells"\n[library]\ncells = [{listed}]\ntap = "hdr_tap_1"\n')
    return path


def abstracts(folder, cells=CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    for name in cells:
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS CORE ;\nEND {name}\n")
    return folder


def row(tmp_path, cells=CELLS, config=None, lef=None):
    out = tmp_path / "row.v"
    command = [sys.executable, "-m", "hedgedrail.block.row",
               "--library", str(config or library(tmp_path)),
               "--lef", str(lef or abstracts(tmp_path / "lef")),
               "--out", str(out), "--cells", *cells]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60), out


def refused(done, out):
    assert done.returncode != 0
    assert not out.exists()
    return done.stderr


def instances(text):
    return re.findall(r"^\s+(hdr_\w+)\s+(\w+)\s*\(", text, re.M)


# ---------------------------------------------------------------- netlist of the row
def test_one_instance_per_cell(tmp_path):
    done, out = row(tmp_path)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    masters = [master for master, _ in instances(text)]
    assert sorted(set(masters)) == sorted(CELLS)
    # taps at both ends, every other cell once
    assert masters.count("hdr_tap_1") == 2
    assert all(masters.count(name) == 1 for name in CELLS if name != "hdr_tap_1")
    assert masters[0] == masters[-1] == "hdr_tap_1"


def test_every_signal_pin_has_its_own_port(tmp_path):
    done, out = row(tmp_path)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert ".A(inv_1_A), .Y(inv_1_Y)" in text
    assert ".Q_T(cdr_1_Q_T), .Q_F(cdr_1_Q_F)" in text
    ports = re.search(r"module hdr_hv_row \((.*?)\);", text).group(1).split(", ")
    assert len(ports) == len(set(ports)) == 2 + 6 + 2
    assert "hdr_fill_4 fill_4 ();" in text


def test_cell_left_out_of_row(tmp_path):
    done, out = row(tmp_path, cells=[name for name in CELLS if name != "hdr_cdr_1"])
    assert "the library cell hdr_cdr_1 is missing from the row" in refused(done, out)


def test_cell_without_lef(tmp_path):
    lef = abstracts(tmp_path / "lef", [name for name in CELLS if name != "hdr_fill_2"])
    done, out = row(tmp_path, lef=lef)
    assert "hdr_fill_2 has no LEF" in refused(done, out)


def test_lef_of_another_macro(tmp_path):
    lef = abstracts(tmp_path / "lef")
    (lef / "hdr_inv_1.lef").write_text("MACRO hdr_inv_2\nEND hdr_inv_2\n")
    done, out = row(tmp_path, lef=lef)
    assert "defines no MACRO hdr_inv_1" in refused(done, out)


def test_garbled_library(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[library\ncells = hdr_inv_1\n")
    done, out = row(tmp_path, config=config)
    assert "is no TOML file" in refused(done, out)


def test_missing_library(tmp_path):
    done, out = row(tmp_path, config=tmp_path / "absent.toml")
    assert "is missing" in refused(done, out)


def test_unknown_cell(tmp_path):
    done, out = row(tmp_path, cells=CELLS + ["hdr_nand9_1"])
    assert "no catalogue entry for hdr_nand9_1" in refused(done, out)


def test_stale_netlist_removed(tmp_path):
    done, out = row(tmp_path)
    assert done.returncode == 0, done.stderr
    done, out = row(tmp_path, cells=CELLS[1:])
    refused(done, out)


# ---------------------------------------------------------------- GDS of the routed row
ROUTED = """VERSION 5.8 ;
DESIGN hdr_hv_row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 5880 ) ;
COMPONENTS 2 ;
    - tap_1_left hdr_tap_1 + FIXED ( 0 0 ) N ;
    - inv_1 hdr_inv_1 + FIXED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
"""


def test_gds_refuses_missing_cell_layout(tmp_path):
    routed = tmp_path / "row.def"
    routed.write_text(ROUTED)
    gds = tmp_path / "gds"
    gds.mkdir()
    out = tmp_path / "row.gds"
    out.write_bytes(b"stale")
    command = [sys.executable, "-m", "hedgedrail.block.gds", "--def", str(routed), "--gds", str(gds),
               "--lef", str(abstracts(tmp_path / "lef")), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "hdr_inv_1 has no GDS" in done.stderr and "hdr_tap_1 has no GDS" in done.stderr
    assert not out.exists()


def test_gds_names_unset_flow_home(tmp_path):
    routed = tmp_path / "row.def"
    routed.write_text(ROUTED)
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    command = [sys.executable, "-m", "hedgedrail.block.gds", "--def", str(routed), "--gds", str(tmp_path),
               "--lef", str(abstracts(tmp_path / "lef")), "--out", str(tmp_path / "row.gds")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr
