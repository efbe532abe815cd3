# ---------------------------------------------------------------------------
# tests/test_sizing.py  --  tests of the sizing studies
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hedgedrail.characterise import spice
from hedgedrail.characterise.errors import CharacteriseError, MeasurementError
from hedgedrail.sizing import margin as write_margin
from hedgedrail.sizing import study

ROOT       = Path(__file__).resolve().parents[1]
CELL       = ROOT / "cells" / "hdr_cdr_1.spice"
UNBUFFERED = ROOT / "tests" / "cases" / "cdr_unbuffered.spice"
BENCHES    = ROOT / "benches"
WORST      = study.point("sf", 3.0, 125.0)
TYPICAL    = study.point("tt", 3.3, 25.0)

LOG = """
No. of Data Rows : 2516
level_before_ramp   =  1.645711e-07
input_at_trip       =  1.734718e+00
trip_a_t = 0.578239
flip_a_t = 1
"""


def command(*words):
    return subprocess.run([sys.executable, "-m", "hedgedrail.sizing", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def margin(width_um, corner, folder):
    netlist = study.keeper_netlist(CELL, width_um, folder / "netlists")
    job = study.MarginJob(width_um, corner, netlist, BENCHES / study.MARGIN_BENCH, folder / "run")
    return study.margin_figures(job)


def made_up(trip, dc_trip=None, corner=WORST):
    """Figures of one point with the given transient and DC trip points per input."""
    dc_trip = trip if dc_trip is None else dc_trip
    return study.MarginFigures(0.76, corner, dict(trip), dict.fromkeys(study.INPUTS, 1), dict(dc_trip))


# ---------------------------------------------------------------- keeper rule
@pytest.mark.parametrize("trip, passes", [(0.699, True), (0.700, True), (0.701, False)])
def test_keeper_rule_at_the_trip_limit(trip, passes):
    trips = {"a_t": 0.55, "b_t": trip, "a_f": 0.55, "b_f": 0.50}
    assert study.keeper_passes(trips, dict.fromkeys(study.INPUTS, 1)) is passes


@pytest.mark.parametrize("missed", study.INPUTS)
def test_keeper_rule_fails_on_one_missed_flip(missed):
    flips = {**dict.fromkeys(study.INPUTS, 1), missed: 0}
    assert not study.keeper_passes(dict.fromkeys(study.INPUTS, 0.5), flips)


# ---------------------------------------------------------------- worst and least
@pytest.mark.parametrize("figures", [{"x": 0.61, "y": 0.64}, {"y": 0.64, "x": 0.61}])
def test_worst_is_the_greatest_in_either_order(figures):
    assert study.worst(figures) == ("y", 0.64)


@pytest.mark.parametrize("figures", [{"x": 0, "y": 1}, {"y": 1, "x": 0}])
def test_least_is_the_least_in_either_order(figures):
    assert study.least(figures) == ("x", 0)


@pytest.mark.parametrize("dc", [False, True])
@pytest.mark.parametrize("stack, first, second", [("set", "a_t", "b_t"), ("reset", "a_f", "b_f")])
def test_stack_trip_is_its_worst_input_in_either_order(stack, first, second, dc):
    for high, low in ((first, second), (second, first)):
        trips = {**dict.fromkeys(study.INPUTS, 0.3), high: 0.58, low: 0.51}
        swapped = {**trips, high: 0.51, low: 0.58}
        found = made_up(swapped, trips) if dc else made_up(trips, swapped)
        assert found.stack_trip(stack, dc=dc) == (high, 0.58)


@pytest.mark.parametrize("far", study.INPUTS)
def test_dc_gap_is_the_widest_input(far):
    trip = dict.fromkeys(study.INPUTS, 0.5)
    dc_trip = {**dict.fromkeys(study.INPUTS, 0.499), far: 0.51}
    name, gap = made_up(trip, dc_trip).dc_gap()
    assert name == far and gap == pytest.approx(0.01)


@pytest.mark.parametrize("gap, passes", [(0.0099, True), (0.0101, False)])
def test_dc_check_on_the_widest_gap_of_all_points(gap, passes):
    near = made_up(dict.fromkeys(study.INPUTS, 0.5), dict.fromkeys(study.INPUTS, 0.496))
    far = made_up(dict.fromkeys(study.INPUTS, 0.5), {**dict.fromkeys(study.INPUTS, 0.496), "b_f": 0.5 - gap}, TYPICAL)
    for margins in ([near, far], [far, near]):
        if passes:
            assert study.check_dc(margins)[2:] == ("b_f", pytest.approx(gap))
        else:
            with pytest.raises(MeasurementError, match="b_f"):
                study.check_dc(margins)


def test_pick_from_no_figure_fails():
    with pytest.raises(CharacteriseError):
        study.worst({})
    with pytest.raises(CharacteriseError):
        study.least({})


# ---------------------------------------------------------------- netlists and decks
def test_keeper_width_is_set_in_the_copy(tmp_path):
    text = study.keeper_netlist(CELL, 1.33, tmp_path).read_text()
    keepers = re.findall(r"^XP_KEEP[TF] .* w=(\S+)", text, flags=re.M)
    assert keepers == ["1.33u", "1.33u"]
    assert not re.search(r"^M", text, flags=re.M)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no netlist"):
        study.keeper_netlist(tmp_path / "none.spice", 0.76, tmp_path)


def test_netlist_without_keeper_lines_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="0 keeper PMOS lines"):
        study.keeper_netlist(UNBUFFERED, 0.76, tmp_path)


def test_missing_netlist_stops_the_command(tmp_path):
    done = command("--cell", str(tmp_path / "none.spice"), "--out", str(tmp_path / "reports"),
                   "--work", str(tmp_path / "work"))
    assert done.returncode == 1
    assert "no netlist" in done.stderr
    assert not (tmp_path / "reports").exists()


def test_bench_without_the_load_line_fails():
    with pytest.raises(CharacteriseError, match="0 lines of load CX9"):
        spice.bench_deck(BENCHES / study.OVERLAP[0], TYPICAL, CELL, {"CX9": 80})


def test_bench_load_line_is_replaced():
    deck = spice.bench_deck(BENCHES / study.OVERLAP[0], TYPICAL, CELL, study.OVERLAP[1])
    assert "CF1 q_f1 0 80f" in deck and "CT2 q_t2 0 80f" in deck
    assert "21f" not in deck


# ---------------------------------------------------------------- ngspice output
def test_figures_are_read():
    assert spice.printed(LOG, ["trip_a_t", "flip_a_t"], "log") == {"trip_a_t": 0.578239, "flip_a_t": 1.0}


@pytest.mark.parametrize("garbled, said", [
    ("",                          "0 times"),
    ("trip_a_t = 0.578239\n" * 2, "2 times"),
    ("trip_a_t = 0.57x239\n",     "no number"),
    ("trip_a_t = \n",             "no number"),
    ("trip_a_t = nan\n",          "no number"),
    ("trip_a_t = 1e999\n",        "not finite"),
])
def test_garbled_figures_fail(garbled, said):
    text = LOG.replace("trip_a_t = 0.578239\n", garbled)
    with pytest.raises(MeasurementError, match=said):
        spice.printed(text, ["trip_a_t", "flip_a_t"], "log")


def test_ngspice_failure_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    job = study.MarginJob(0.76, TYPICAL, empty, BENCHES / study.MARGIN_BENCH, tmp_path / "run")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        study.margin_figures(job)


# ---------------------------------------------------------------- simulations
def test_transient_trip_point_agrees_with_dc_sweep(tmp_path):
    found = margin(0.76, WORST, tmp_path)
    for name in study.INPUTS:
        assert abs(found.trip[name] - found.dc_trip[name]) <= study.DC_GAP_LIMIT, name

    # inputs of a stack told apart
    for first, second in study.STACKS.values():
        for name, other in ((first, second), (second, first)):
            assert abs(found.dc_trip[name] - found.trip[name]) < abs(found.dc_trip[name] - found.trip[other])


def test_cell_that_never_writes_fails_the_rule(tmp_path):
    found = margin(3.0, TYPICAL, tmp_path)
    assert found.trip == dict.fromkeys(study.INPUTS, 1.0)
    assert found.flip == dict.fromkeys(study.INPUTS, 0.0)
    assert not study.keeper_passes(found.trip, found.flip)


# ---------------------------------------------------------------- ratioed cells
RISE = write_margin.CELLS["hdr_csr_1"].write("rise_a")
FALL = write_margin.CELLS["hdr_csr_1"].write("fall_a")


def margin_command(*words):
    return subprocess.run([sys.executable, "-m", "hedgedrail.sizing.margin", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("write, trip, passes", [
    (RISE, 0.699, True), (RISE, 0.700, True), (RISE, 0.701, False), (RISE, 1.0, False),
    (FALL, 0.301, True), (FALL, 0.300, True), (FALL, 0.299, False), (FALL, 0.0, False),
])
def test_write_rule_at_its_limit(write, trip, passes):
    assert write_margin.write_passes(write, trip, 1) is passes


@pytest.mark.parametrize("write", [RISE, FALL])
def test_write_rule_fails_on_a_missed_flip(write):
    assert not write_margin.write_passes(write, 0.5, 0)


def test_worst_falling_trip_is_the_least():
    trips = {"x": 0.41, "y": 0.33, "z": 0.52}
    assert write_margin.worst_trip(FALL, trips) == ("y", 0.33)
    assert write_margin.worst_trip(RISE, trips) == ("z", 0.52)


def test_every_deck_figure_has_a_write():
    for name, ratioed in write_margin.CELLS.items():
        text = (BENCHES / ratioed.bench).read_text()
        assert f" {name}" in text
        for write in ratioed.writes:
            assert write.ramped in ratioed.ports and write.output in ratioed.ports
            assert all(port in ratioed.ports for port, _ in write.levels)


def test_dc_check_skips_writes_that_never_happened():
    typical = write_margin.PointFigures("hdr_csr_1", "schematic", TYPICAL,
                                        {"rise_a": 1.0, "rise_b": 0.45, "fall_a": 0.0, "fall_b": 0.55},
                                        dict.fromkeys(("rise_a", "rise_b", "fall_a", "fall_b"), 1),
                                        {"rise_a": 0.50, "rise_b": 0.447, "fall_a": 0.50, "fall_b": 0.556})
    assert write_margin.check_dc([typical])[3:] == ("fall_b", pytest.approx(0.006))
    typical.dc_trip["fall_b"] = 0.53
    with pytest.raises(MeasurementError, match="fall_b"):
        write_margin.check_dc([typical])


def test_keeper_option_sets_both_keeper_lengths(tmp_path):
    path = write_margin.device_netlist(ROOT / "cells" / "hdr_csr_1.spice", "hdr_csr_1", tmp_path, "option",
                                       write_margin.option_lengths(1.2))
    text = path.read_text()
    assert re.findall(r"^XN_KEEP .* l=(\S+)", text, flags=re.M) == ["1.2u"]
    assert re.findall(r"^XP_KEEP .* l=(\S+)", text, flags=re.M) == ["0.45u"]
    assert not re.search(r"^M", text, flags=re.M)


def test_keeper_option_without_the_device_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="0 lines of MN_KEEP"):
        write_margin.device_netlist(CELL, "hdr_cdr_1", tmp_path, "option", {"MN_KEEP": 1.2})


def test_netlist_of_another_cell_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no .subckt hdr_csr_1"):
        write_margin.device_netlist(CELL, "hdr_csr_1", tmp_path)


@pytest.mark.parametrize("write, sweep, start", [
    (RISE, ".dc vramp 0 3.3 0.001", "v(xcell.x)=3.3"),
    (FALL, ".dc vramp 3.3 0 -0.001", "v(xcell.x)=0"),
])
def test_dc_deck_sweeps_from_the_state_written_over(write, sweep, start):
    deck = write_margin.dc_deck(write_margin.CELLS["hdr_csr_1"], write, TYPICAL, CELL)
    assert sweep in deck and start in deck
    assert "xcell ramp b q vdd vss hdr_csr_1" in deck


def test_missing_cells_stop_the_margin_command(tmp_path):
    done = margin_command("--cells", str(tmp_path), "--out", str(tmp_path / "reports"),
                          "--work", str(tmp_path / "work"))
    assert done.returncode == 1
    assert "no netlist" in done.stderr
    assert not (tmp_path / "reports").exists()
