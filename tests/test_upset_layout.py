# ---------------------------------------------------------------------------
# tests/test_upset_layout.py  --  polarity and spacing of struck nodes
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.upset import layout

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = ROOT / "cells"
CASES   = ROOT / "tests" / "cases"
BUILT   = ROOT / "build" / "gds"
REPORT  = ROOT / "reports" / "seu_spacing.csv"
STUDIED = ("hdr_cdr_1", "hdr_csr_1", "hdr_rep_1")

# Series nodes touch only one device type, every other node is a drain of
# both an NMOS and a PMOS.
POLARITY = {
    "hdr_cdr_1": {"t": "np", "f": "np", "n_set": "n", "n_reset": "n",
                  "tb": "np", "fb": "np", "Q_T": "np", "Q_F": "np"},
    "hdr_csr_1": {"x": "np", "n_mid": "n", "p_mid": "p", "Q": "np"},
    "hdr_rep_1": {"t": "np", "f": "np", "tb": "np", "fb": "np", "Q_T": "np", "Q_F": "np"},
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "hedgedrail.layout.cells", "--out", str(folder), *STUDIED],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    return folder


def nodes_of(gds, cell):
    return layout.node_diffusion(gds / f"{cell}.gds", cell, CELLS / f"{cell}.spice")


def command(*words):
    return subprocess.run([sys.executable, "-m", "hedgedrail.upset.layout", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def box(left, bottom, right, top):
    return kdb.Polygon(kdb.Box(left, bottom, right, top))


def ring():
    polygon = box(0, 0, 30, 30)
    polygon.insert_hole(kdb.Box(8, 8, 22, 22))
    return polygon


def corner():
    return kdb.Polygon([kdb.Point(x, y) for x, y in ((0, 0), (20, 0), (20, 5), (5, 5), (5, 20), (0, 20))])


# ---------------------------------------------------------------- polarity
@pytest.mark.parametrize("cell", STUDIED)
def test_polarity_follows_the_schematic(gds, cell):
    assert layout.polarities(gds / f"{cell}.gds", cell, CELLS / f"{cell}.spice") == POLARITY[cell]


# ---------------------------------------------------------------- spacing
@pytest.mark.parametrize("first, second, distance_um", [
    # one A_T gate length
    ("f", "n_set", 0.45),
    # A_T, F keeper, T keeper and A_F gates (4 x 0.45) and the F, VSS and T
    # diffusions, each a 0.16 contact with 0.11 to the gate on either side
    # (3 x 0.38), all in one 1.33 tall NMOS row: 1.80 + 1.14 = 2.94
    ("n_reset", "n_set", 2.94),
])
def test_spacing_from_generator_coordinates(gds, first, second, distance_um):
    nodes = nodes_of(gds, "hdr_cdr_1")
    assert layout.node_distance(nodes[first], nodes[second]) == pytest.approx(distance_um, abs=1e-3)
    assert (first, second, pytest.approx(distance_um, abs=1e-3)) in layout.spacings(nodes)


def test_every_pair_once_in_order(gds):
    nodes = nodes_of(gds, "hdr_csr_1")
    pairs = layout.spacings(nodes)
    assert [(a, b) for a, b, _ in pairs] == [
        ("Q", "n_mid"), ("Q", "p_mid"), ("Q", "x"), ("n_mid", "p_mid"), ("n_mid", "x"), ("p_mid", "x")]
    assert all(distance > 0 for _, _, distance in pairs)


@pytest.mark.parametrize("first, second, distance", [
    (box(0, 0, 10, 10), box(13, 2, 20, 8), 3),
    (box(0, 0, 10, 10), box(13, 14, 20, 20), 5),
    (box(0, 0, 10, 10), box(10, 10, 20, 20), 0),
    (box(0, 0, 10, 10), box(10, 2, 20, 8), 0),
    (box(0, 0, 30, 30), box(10, 10, 20, 20), 0),
    (ring(), box(10, 10, 20, 20), 2),
    (corner(), box(8, 8, 12, 12), 3),
    (corner(), box(23, 8, 30, 12), 18 ** 0.5),
], ids=["side", "diagonal", "corner_touch", "edge_touch", "nested", "in_hole", "notch", "past_arm"])
@pytest.mark.parametrize("swap", [False, True], ids=["forward", "swapped"])
def test_polygon_distance(first, second, distance, swap):
    if swap:
        first, second = second, first
    assert layout.polygon_distance(first, second) == pytest.approx(distance, abs=1e-12)


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("gds_name, schematic", [
    ("none.gds", CELLS / "hdr_csr_1.spice"),
    ("hdr_csr_1.gds", CASES / "upset_layout_csr_garbled.spice"),
    ("hdr_csr_1.gds", CASES / "upset_layout_csr_swapped.spice"),
    ("hdr_csr_1.gds", CELLS / "hdr_cdr_1.spice"),
], ids=["missing_gds", "garbled", "swapped", "other_cell"])
def test_bad_input_stops_the_command(gds, tmp_path, gds_name, schematic):
    (tmp_path / "gds").mkdir()
    (tmp_path / "cells").mkdir()
    if (gds / gds_name).exists():
        shutil.copy(gds / gds_name, tmp_path / "gds" / "hdr_csr_1.gds")
    shutil.copy(schematic, tmp_path / "cells" / "hdr_csr_1.spice")
    out = tmp_path / "seu_spacing.csv"

    done = command("--gds", str(tmp_path / "gds"), "--schematics", str(tmp_path / "cells"),
                   "--out", str(out), "hdr_csr_1")
    assert done.returncode == 1
    assert "hdr_csr_1" in done.stderr
    assert not out.exists()


def test_unmatched_net_is_named(gds):
    with pytest.raises(CharacteriseError, match=r"does not match .*\(nets A, X\)"):
        layout.node_diffusion(gds / "hdr_csr_1.gds", "hdr_csr_1", CASES / "upset_layout_csr_swapped.spice")


# ---------------------------------------------------------------- committed report
def test_report_matches_a_fresh_run(tmp_path):
    out = tmp_path / "seu_spacing.csv"
    done = command("--gds", str(BUILT), "--schematics", str(CELLS), "--out", str(out), *STUDIED)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == REPORT.read_text()
