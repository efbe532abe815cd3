# ---------------------------------------------------------------------------
# tests/test_benches.py  --  the sign-off benches on known circuits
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


# ---------------------------------------------------------------- repeater and latch rails
def coupled_schematic(cell, first, second, capacitance, folder):
    """The cell's schematic as devices, with a capacitor between two of its outputs."""
    text = re.sub(r"^M", "X", (ROOT / "cells" / f"{cell}.spice").read_text(), flags=re.M)
    end = f".ends {cell}"
    assert end in text, f"{end!r} not in the schematic of {cell}"
    out = Path(folder) / f"{cell}_coupled.spice"
    out.write_text(text.replace(end, f"CCOUPLE {first} {second} {capacitance}\n{end}"))
    return out


# bench, output pair, printed figure, cell, one-inverter case, overlap loads, first overlapping load (fF)
RAIL_PAIRS = {
    "hdr_rep_1": ("rep_rail_isolation.sp", ("Q_T", "Q_F"), "qt_shift_pct",
                  "rep_rail_overlap.sp", "rep_one_inverter.spice", ("CF1", "CT2"), 63),
    "hdr_rsnor_1": ("rsnor_output_isolation.sp", ("Q", "QN"), "q_shift_pct",
                    "rsnor_output_overlap.sp", "rsnor_one_inverter.spice", ("CN1", "CQ2"), 77),
}


@pytest.mark.parametrize("cell", RAIL_PAIRS)
def test_pair_isolation_passes_schematic(cell, tmp_path):
    bench, _, figure, *_ = RAIL_PAIRS[cell]
    netlist = schematic_as_devices(ROOT / "cells" / f"{cell}.spice", tmp_path)
    assert 0 <= bench_figure(bench, netlist, tmp_path, figure) < 2


@pytest.mark.parametrize("cell", RAIL_PAIRS)
def test_pair_isolation_is_the_delay_change(cell, tmp_path):
    bench, pair, figure, *_ = RAIL_PAIRS[cell]
    netlist = coupled_schematic(cell, *pair, "3f", tmp_path)
    found = bench_figures(bench, netlist, tmp_path, ("delay_light", "delay_heavy", figure))
    light, heavy = found["delay_light"], found["delay_heavy"]
    assert found[figure] == pytest.approx(100 * abs(heavy - light) / light, rel=1e-4)


@pytest.mark.parametrize("cell, capacitance, low, high", [
    # 3 fF: 2.86 % (hdr_rep_1) and 2.68 % (hdr_rsnor_1); 2 fF: 1.83 % and 1.71 %
    ("hdr_rep_1", "3f", 2, 3.5), ("hdr_rep_1", "2f", 1, 2),
    ("hdr_rsnor_1", "3f", 2, 3.5), ("hdr_rsnor_1", "2f", 1, 2),
])
def test_pair_isolation_either_side_of_limit(cell, capacitance, low, high, tmp_path):
    bench, pair, figure, *_ = RAIL_PAIRS[cell]
    netlist = coupled_schematic(cell, *pair, capacitance, tmp_path)
    assert low < bench_figure(bench, netlist, tmp_path, figure) < high


@pytest.mark.parametrize("cell", RAIL_PAIRS)
def test_pair_overlap_zero_at_rule_loads(cell, tmp_path):
    overlap_bench = RAIL_PAIRS[cell][3]
    netlist = schematic_as_devices(ROOT / "cells" / f"{cell}.spice", tmp_path)
    assert bench_figure(overlap_bench, netlist, tmp_path, "overlap_ps") == 0


@pytest.mark.parametrize("cell", RAIL_PAIRS)
def test_pair_overlap_fails_one_inverter_per_output(cell, tmp_path):
    overlap_bench, case = RAIL_PAIRS[cell][3:5]

    # 240 ps (hdr_rep_1) and 270 ps (hdr_rsnor_1) at 1 and 21 fF
    assert 150 < bench_figure(overlap_bench, CASES / case, tmp_path, "overlap_ps") < 400


@pytest.mark.parametrize("cell", RAIL_PAIRS)
@pytest.mark.parametrize("side", (0, 1))
def test_pair_overlap_threshold(cell, side, tmp_path):
    overlap_bench, _, loads, first = RAIL_PAIRS[cell][3:]
    netlist = schematic_as_devices(ROOT / "cells" / f"{cell}.spice", tmp_path)
    name = ("set_overlap", "reset_overlap")[side]

    # Overlap starts at 63 fF (hdr_rep_1) and 77 fF (hdr_rsnor_1) on the heavy
    # output of one edge, with 1 fF on the other output and the other edge
    # at its bench loads, in whole-fF steps. The figure resolves no finer
    # than the deck's 2 ps step, so a threshold can move by 1 fF with both
    # edges loaded at once.
    at = bench_figure(overlap_bench, netlist, tmp_path / "at", name, {loads[side]: first})
    below = bench_figure(overlap_bench, netlist, tmp_path / "below", name, {loads[side]: first - 1})
    assert at > 0
    assert below == 0


@pytest.mark.parametrize("cell", RAIL_PAIRS)
def test_pair_benches_fail_missing_netlist(cell, tmp_path):
    bench, _, figure, overlap_bench, *_ = RAIL_PAIRS[cell]
    with pytest.raises(CharacteriseError, match="include file"):
        bench_figure(bench, tmp_path / "absent.spice", tmp_path, figure)
    with pytest.raises(CharacteriseError, match="include file"):
        bench_figure(overlap_bench, tmp_path / "absent.spice", tmp_path, "overlap_ps")


# ---------------------------------------------------------------- converter
CONVERTER_BENCH = "s2dr_both_high.sp"
CONVERTER_POINTS = ("fast_yt1_yf21_ps", "fast_yt21_yf1_ps", "slow_yt1_yf21_ps", "slow_yt21_yf1_ps")
CONVERTER_GAPS = ("gap_a_rise_ps", "gap_a_fall_ps", "least_gap_ps")


def test_converter_never_both_high(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_s2dr_1.spice", tmp_path)
    figures = bench_figures(CONVERTER_BENCH, netlist, tmp_path, CONVERTER_POINTS + CONVERTER_GAPS)
    assert [figures[name] for name in CONVERTER_POINTS] == [0, 0, 0, 0]

    # The falling output crosses first on both edges: 139 and 322 ps at the
    # gap point on the schematic, and at least 100 ps at any point, the least
    # at another point than the gap point.
    assert 100 < figures["least_gap_ps"] < min(figures["gap_a_rise_ps"], figures["gap_a_fall_ps"])


def test_converter_bench_sees_an_inverter_alone(tmp_path):
    # Y_T = A and Y_F = !A through one inverter, the conversion of review
    # finding D2: Y_F falls an inverter delay after Y_T has risen, 87 and
    # 18 ps at the 0.1 ns points. At 2 ns the inverter switches while A
    # passes VDD / 2, so the slow points show no overlap.
    figures = bench_figures(CONVERTER_BENCH, CASES / "s2dr_inverter_only.spice", tmp_path,
                            CONVERTER_POINTS + CONVERTER_GAPS)
    assert figures["fast_yt1_yf21_ps"] > 50, figures
    assert figures["fast_yt21_yf1_ps"] > 10, figures

    # Here the least gap is the negative one of A's rise at the gap point,
    # where on the converter itself it lies at another point.
    assert figures["gap_a_rise_ps"] < 0 < figures["gap_a_fall_ps"]
    assert figures["least_gap_ps"] <= figures["gap_a_rise_ps"]


def test_converter_bench_fails_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="include file"):
        bench_figure(CONVERTER_BENCH, tmp_path / "absent.spice", tmp_path, CONVERTER_POINTS[0])
