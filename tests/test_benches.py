# ---------------------------------------------------------------------------
# tests/test_benches.py  --  the sign-off benches of hdr_cdr_1 on known circuits
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.characterise.spice import bench_deck, printed, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL, = (corner for corner in read_corners(ROOT / "signoff" / "hdr_hv.limits.toml")
            if corner.name == "typ_3p30V_25C")


def schematic_as_devices(path, folder):
    """The schematic with its M lines as X lines, since the kit's MOSFETs are subcircuits."""
    text = re.sub(r"^M", "X", Path(path).read_text(), flags=re.M)
    out = Path(folder) / Path(path).name
    out.write_text(text)
    return out


def coupled_rails(capacitance, folder):
    """The coupled-rails case with another value of its coupling capacitor."""
    line = "CCOUPLE Q_T Q_F 3f"
    text = (CASES / "cdr_coupled_rails.spice").read_text()
    assert line in text, f"{line!r} not in cdr_coupled_rails.spice"
    out = Path(folder) / "cdr_coupled_rails.spice"
    out.write_text(text.replace(line, f"CCOUPLE Q_T Q_F {capacitance}"))
    return out


def bench_figures(bench, netlist, folder, names, loads=None):
    """Run a bench deck on one netlist at the typical corner; the figures it prints."""
    deck = bench_deck(ROOT / "benches" / bench, TYPICAL, netlist, loads)
    return printed(run(folder, "bench", deck), names, bench)


def bench_figure(bench, netlist, folder, name, loads=None):
    """The one named figure a bench deck prints."""
    return bench_figures(bench, netlist, folder, (name,), loads)[name]


# ---------------------------------------------------------------- rail isolation
def test_rail_isolation_passes_buffered_cell(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    assert abs(bench_figure("cdr_rail_isolation.sp", netlist, tmp_path, "qt_shift_pct")) < 2


def test_rail_isolation_fails_unbuffered_cell(tmp_path):
    shift = bench_figure("cdr_rail_isolation.sp", CASES / "cdr_unbuffered.spice", tmp_path, "qt_shift_pct")

    # 190.5 %, 313 ps light against 908 ps heavy
    assert 100 < shift < 300


def test_rail_isolation_fails_coupled_rails(tmp_path):
    shift = bench_figure("cdr_rail_isolation.sp", CASES / "cdr_coupled_rails.spice", tmp_path, "qt_shift_pct")

    # 3 fF coupling, 2.53 %
    assert 2 < shift < 3


def test_rail_isolation_passes_lighter_coupling(tmp_path):
    netlist = coupled_rails("2f", tmp_path)
    shift = bench_figure("cdr_rail_isolation.sp", netlist, tmp_path, "qt_shift_pct")

    # 2 fF coupling, 1.64 %
    assert 1 < shift < 2


def test_rail_isolation_fails_without_cell(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(CharacteriseError):
        bench_figure("cdr_rail_isolation.sp", empty, tmp_path, "qt_shift_pct")


# ---------------------------------------------------------------- rail overlap
def test_rail_overlap_zero_at_rule_loads(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    assert bench_figure("cdr_rail_overlap.sp", netlist, tmp_path, "overlap_ps") == 0


def test_rail_overlap_seen_at_threshold(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    threshold = {"CF1": 65, "CT2": 66}
    overlap = bench_figures("cdr_rail_overlap.sp", netlist, tmp_path, ("set_overlap", "reset_overlap"), threshold)

    # Overlap starts at 65 fF on the set with 2.25 ps and at 66 fF on the
    # reset with 1.5 ps, far past the 21 fF of the usage rule. The figure
    # resolves no finer than the deck's 2 ps step, and another solver setting
    # or step moves either threshold by about 1 fF.
    assert overlap["set_overlap"] > 0
    assert overlap["reset_overlap"] > 0


def test_rail_overlap_zero_below_threshold(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    below = {"CF1": 64, "CT2": 65}
    assert bench_figure("cdr_rail_overlap.sp", netlist, tmp_path, "overlap_ps", below) == 0


def test_rail_overlap_fails_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="include file"):
        bench_figure("cdr_rail_overlap.sp", tmp_path / "absent.spice", tmp_path, "overlap_ps")


def test_rail_overlap_fails_missing_port(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        bench_figure("cdr_rail_overlap.sp", CASES / "cdr_missing_port.spice", tmp_path, "overlap_ps")
