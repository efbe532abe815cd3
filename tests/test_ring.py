# ---------------------------------------------------------------------------
# tests/test_ring.py  --  ring bench of the slice and its Liberty cycle
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hedgedrail.block import eventsim, ring

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
VDD     = 3.3
STEP_S  = 5e-12
TYPICAL = ROOT / "lib" / "hdr_hv_typ_3p30V_25C.lib"
SLICE_V = ROOT / "build" / "slice" / "hdr_slice.v"


# ---------------------------------------------------------------- synthetic waveforms
def rail(times, start, edges):
    """A rail at start (0 or 1) that turns over at each (start_ns, length_ns) edge."""
    at, volts, level = [0.0], [start * VDD], start
    for begin, length in edges:
        at += [begin * 1e-9, (begin + length) * 1e-9]
        volts += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    at.append(times[-1])
    volts.append(level * VDD)
    return np.interp(times, at, volts)


def waves(end_ns=206.0, **rails):
    """Every port at its reset level, RST released as the bench does, unless a rail is given."""
    times = np.arange(round(end_ns * 1e-9 / STEP_S) + 1) * STEP_S
    given = {"rst_t": (1, [(5.0, 0.1)]), "rst_f": (0, [(5.3, 0.1)])} | rails
    found = {"time": times}
    for port in ring.VOLTAGES:
        name = port.lower()
        start, edges = given.get(name, (0 if name.endswith("_t") else 1, []))
        found[f"v({name})"] = rail(times, start, edges)
    for net in ring.LATCH_PINS:
        start, edges = given.get(net.split(".")[1], (0, []))
        found[f"v({net})"] = rail(times, start, edges)
    found[f"i({ring.SLICE_SUPPLY})"] = np.full(times.shape, -1e-3)
    found[f"i({ring.ENVIRONMENT_SUPPLY})"] = np.full(times.shape, -0.5e-3)
    return found


def overlapping(name, at_ns, overlap_ps):
    """Rails of a pair moving from 0 to 1 with both above VDD / 2 for overlap_ps."""
    return {f"{name}_t": (0, [(at_ns, 0.1)]), f"{name}_f": (1, [(at_ns + overlap_ps / 1000, 0.1)])}


def ro_edges(second_crossing_ns, count, period_ns=20.0):
    """Ro_T rising from 6 ns, then from second_crossing_ns every period_ns, each for 5 ns."""
    crossings = [6.05] + [second_crossing_ns + k * period_ns for k in range(count - 1)]
    edges = []
    for crossing in crossings:
        edges += [(crossing - 0.05, 0.1), (crossing + 5.0, 0.1)]
    return {"ro_t": (0, edges)}


# ---------------------------------------------------------------- both rails high
def test_known_overlap():
    figures = ring.measure(waves(**overlapping("ai", 20.0, 90)), VDD)
    assert figures.both_high_ps == pytest.approx(90.0, abs=0.01)
    assert figures.both_high_pair == "Ai"
    assert figures.both_high_at_ns == pytest.approx(20.05, abs=1e-6)


def test_later_pair_worse():
    figures = ring.measure(waves(**overlapping("ri", 20.0, 40), **overlapping("ao", 60.0, 70)), VDD)
    assert figures.both_high_pair == "Ao"
    assert figures.both_high_ps == pytest.approx(70.0, abs=0.01)


def test_earlier_pair_worse():
    figures = ring.measure(waves(**overlapping("ri", 20.0, 70), **overlapping("ao", 60.0, 40)), VDD)
    assert figures.both_high_pair == "Ri"
    assert figures.both_high_ps == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(30, 50), (50, 30)])
def test_longest_overlap_of_one_pair(first, second):
    # Ro to 1 at 20 ns and back to 0 at 40 ns; on the way back Ro_F rises early
    rails = {"ro_t": (0, [(20.0, 0.1), (40.0, 0.1)]),
             "ro_f": (1, [(20.0 + first / 1000, 0.1), (40.0 - second / 1000, 0.1)])}
    figures = ring.measure(waves(**rails), VDD)
    assert figures.both_high_ps == pytest.approx(50.0, abs=0.01)


def test_no_overlap_is_zero():
    spacer = {"ai_t": (0, [(20.1, 0.1)]), "ai_f": (1, [(20.0, 0.1)])}
    figures = ring.measure(waves(**spacer), VDD)
    assert figures.both_high_ps == 0.0
    assert figures.both_high_pair is None
    assert figures.spacers_ps["Ai"] == pytest.approx(100.0, abs=0.01)


def test_overlap_inside_one_step():
    times = np.array([0.0, 5e-12, 10e-12, 15e-12])
    true = np.array([0.0, 0.0, VDD, VDD])
    false = np.array([VDD, VDD, 0.2 * VDD, 0.0])
    length, start = ring.longest_both_high(times, true, false, VDD / 2)

    # true crosses at 7.5 ps, false at 5 + 5 * 0.5 / 0.8 = 8.125 ps
    assert length == pytest.approx(0.625e-12, rel=1e-9)
    assert start == pytest.approx(7.5e-12, rel=1e-9)


def test_overlap_in_reset_reported_apart():
    rails = {"ro_t": (0, [(1.0, 0.1), (1.2, 0.1)])}
    figures = ring.measure(waves(**rails), VDD)
    assert figures.both_high_ps == 0.0
    assert figures.reset_both_high_ps == pytest.approx(200.0, abs=0.01)
    assert figures.reset_both_high_pair == "Ro"


# ---------------------------------------------------------------- latch set and reset together
def set_reset(latch, at_ns, overlap_ps):
    """S of a latch high for 1 ns from at_ns, R rising overlap_ps before S falls."""
    name = latch.lower()
    return {f"set_{name}": (0, [(at_ns, 0.1), (at_ns + 1.0, 0.1)]),
            f"reset_{name}": (0, [(at_ns + 1.0 - overlap_ps / 1000, 0.1)])}


def test_latch_overlap_known():
    figures = ring.measure(waves(**set_reset("csc1", 20.0, 60)), VDD)
    assert figures.latch == "csc1"
    assert figures.latch_ps == pytest.approx(60.0, abs=0.01)
    assert figures.both_high_ps == 0.0


@pytest.mark.parametrize("first, second, worst", [(40, 70, "Ao"), (70, 40, "Ro")])
def test_latch_overlap_worst_in_both_orders(first, second, worst):
    figures = ring.measure(waves(**set_reset("Ro", 20.0, first), **set_reset("Ao", 60.0, second)), VDD)
    assert figures.latch == worst
    assert figures.latch_ps == pytest.approx(max(first, second), abs=0.01)


def test_no_latch_overlap():
    figures = ring.measure(waves(), VDD)
    assert figures.latch is None and figures.latch_ps == 0.0
    assert "ring_latch_set_reset_ps = 0.0" in ring.figure_lines(figures)


# ---------------------------------------------------------------- cycles, cycle time and energy
def test_ten_cycles_just_inside_window():
    # release at 5.35 ns, window end at 205.35 ns, tenth edge 10 ps before it
    figures = ring.measure(waves(**ro_edges(45.34, 10)), VDD)
    assert figures.cycles == 10
    assert figures.cycle_ns == pytest.approx(20.0, abs=1e-6)


def test_nine_cycles_when_tenth_edge_is_late():
    figures = ring.measure(waves(**ro_edges(45.36, 10)), VDD)
    assert figures.cycles == 9
    assert figures.cycle_ns == pytest.approx(20.0, abs=1e-6)


def test_energy_per_cycle():
    figures = ring.measure(waves(**ro_edges(45.34, 10)), VDD)

    # 1 mA from 3.3 V over 20 ns
    assert figures.energy_pj == pytest.approx(66.0, rel=1e-6)
    assert figures.environment_pj == pytest.approx(33.0, rel=1e-6)


def test_too_few_edges_give_no_cycle_time():
    figures = ring.measure(waves(**ro_edges(45.34, 2)), VDD)
    assert figures.cycles == 2
    assert figures.cycle_ns is None and figures.energy_pj is None
    lines = ring.figure_lines(figures)
    assert "ring_cycles = 2" in lines
    assert not any(line.startswith("ring_cycle_ns") for line in lines)


def test_run_short_of_window_fails():
    with pytest.raises(ring.RingError, match="before the window ends"):
        ring.measure(waves(end_ns=150.0), VDD)


def test_reset_never_released_fails():
    with pytest.raises(ring.RingError, match="RST_F crosses VDD / 2 rising 0 times"):
        ring.measure(waves(rst_f=(0, [])), VDD)


# ---------------------------------------------------------------- waveform files
def test_waveform_file_read():
    found = ring.read_waves(CASES / "ring_good.dat", until_ns=6.0)
    assert set(found) == set(ring.columns())
    assert found["v(rst_f)"][-1] == 3.3


def test_missing_waveform_file(tmp_path):
    with pytest.raises(ring.RingError, match="no waveform file"):
        ring.read_waves(tmp_path / "ring.dat")


def test_garbled_waveform_file():
    with pytest.raises(ring.RingError, match="no number"):
        ring.read_waves(CASES / "ring_garbled.dat")


def test_waveform_file_with_missing_column():
    with pytest.raises(ring.RingError, match="has the columns"):
        ring.read_waves(CASES / "ring_columns.dat")


def test_cut_waveform_file():
    with pytest.raises(ring.RingError, match="short of"):
        ring.read_waves(CASES / "ring_short.dat", until_ns=6.0)


# ---------------------------------------------------------------- command
def bench(tmp_path, netlist, *extra):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt_3p30V_25C"}
    command = [sys.executable, "-m", "hedgedrail.block.ring",
               "--environment", str(CASES / "ring_resistive"), *extra]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_simulation_error_exits_non_zero(tmp_path):
    done = bench(tmp_path, CASES / "ring_unknown_cell.spice", "--window", "20")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "ring_cycles" not in done.stdout


def test_stuck_ring_prints_zero_cycles(tmp_path):
    done = bench(tmp_path, CASES / "ring_stuck.spice", "--window", "20")
    assert done.returncode == 0, done.stderr
    assert re.search(r"^ring_cycles = 0$", done.stdout, re.M)
    assert re.search(r"^ring_both_high_ps = 0\.0$", done.stdout, re.M)
    assert "ring_cycle_ns" not in done.stdout


def test_outside_signoff_without_corner_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hedgedrail.block.ring"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "not set" in done.stderr


def test_environment_cell_missing(tmp_path):
    with pytest.raises(ring.RingError, match="no extracted hdr_and2_1"):
        ring.environment_text(tmp_path)


def test_environment_cell_with_other_ports(tmp_path):
    for cell in ("hdr_and2_1", "hdr_or2_1"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} B A Y VDD VSS\n.ends {cell}\n")
    with pytest.raises(ring.RingError, match="has ports B A Y"):
        ring.environment_text(tmp_path)


# ---------------------------------------------------------------- Liberty cycle
def test_bilinear_table():
    xs, ys = np.array([1.0, 2.0]), np.array([10.0, 20.0])
    values = np.array([[1.0, 2.0], [3.0, 4.0]])
    assert eventsim.bilinear(xs, ys, values, 1.0, 20.0) == pytest.approx(2.0)
    assert eventsim.bilinear(xs, ys, values, 1.5, 15.0) == pytest.approx(2.5)
    assert eventsim.bilinear(xs, ys, values, 3.0, 10.0) == pytest.approx(5.0)


@pytest.mark.parametrize("measured, agrees", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_agreement_limit(measured, agrees):
    assert eventsim.within(measured, 1.0, 0.25) is agrees


def test_liberty_loop_is_the_longest_handshake_loop():
    cycle = ring.liberty_cycle(TYPICAL, SLICE_V)
    latches = [event for event in cycle.loop if event.cell == "hdr_rsnor_1"]
    assert (len(latches), len(cycle.loop) - len(latches)) == (6, 11)
    assert cycle.loop_cycles == 1
    assert sum(event.delay for event in cycle.loop) == pytest.approx(cycle.cycle_ns, rel=1e-9)
    assert cycle.loop[-1].net == "Ro_T" and cycle.loop[-1].value == 1
    assert not cycle.overlaps


def test_liberty_without_a_cell(tmp_path):
    lib = tmp_path / "typ.lib"
    lib.write_text(TYPICAL.read_text().replace("cell (hdr_ao21_1)", "cell (hdr_ao21_9)"))
    with pytest.raises(ring.RingError, match="no cell hdr_ao21_1"):
        ring.liberty_cycle(lib, SLICE_V)


def test_missing_liberty(tmp_path):
    with pytest.raises(ring.RingError, match="is missing"):
        ring.liberty_cycle(tmp_path / "typ.lib", SLICE_V)


def test_garbled_gate_netlist():
    with pytest.raises(eventsim.EventError, match="ring_garbled.v:6: expected"):
        eventsim.read_gates(CASES / "ring_garbled.v", "hdr_slice")


def test_missing_gate_netlist(tmp_path):
    with pytest.raises(eventsim.EventError, match="no gate-level netlist"):
        eventsim.read_gates(tmp_path / "hdr_slice.v", "hdr_slice")


# ---------------------------------------------------------------- ngspice against the Liberty
def test_ring_matches_liberty(tmp_path):
    # One ngspice run of the slice's schematic over the cells' extracted
    # netlists, the netlists the Liberty was characterised from, at the
    # typical corner. Neither side holds wiring between the cells.
    command = [sys.executable, "-m", "hedgedrail.block.ring", "--corner", "tt_3p30V_25C",
               "--window", "20", "--out", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    found = re.search(r"^ring_cycle_ns = (\S+)$", done.stdout, re.M)
    assert found, done.stdout
    measured = float(found[1])

    cycle = ring.liberty_cycle(TYPICAL, SLICE_V)
    print(f"ngspice {measured:.4f} ns, Liberty {cycle.cycle_ns:.4f} ns")
    print("\n".join(eventsim.path_lines(cycle)))
    assert eventsim.within(measured, cycle.cycle_ns, 0.25)
    assert not eventsim.within(measured, 2 * cycle.cycle_ns, 0.25)


def test_extracted_ring_matches_liberty_with_its_wires(tmp_path):
    # The figure that sign-off reports: the ring on the extracted slice,
    # against the Liberty with each net's wire capacitance from the same
    # extraction.
    extracted = ROOT / "build" / "extracted" / "hdr_slice.spice"
    command = [sys.executable, "-m", "hedgedrail.block.ring", "--corner", "tt_3p30V_25C", "--slice", str(extracted),
               "--window", "20", "--out", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    measured = float(re.search(r"^ring_cycle_ns = (\S+)$", done.stdout, re.M)[1])

    cycle = ring.liberty_cycle(TYPICAL, SLICE_V, ring.extracted_wires(extracted))
    print(f"ngspice {measured:.4f} ns, Liberty with wires {cycle.cycle_ns:.4f} ns")
    print("\n".join(eventsim.path_lines(cycle)))
    assert eventsim.within(measured, cycle.cycle_ns, 0.25)
    assert not eventsim.within(measured, 2 * cycle.cycle_ns, 0.25)
    assert not eventsim.within(2 * measured, cycle.cycle_ns, 0.25)


# Listed miss: the slowest arc is about 11 % of the loop, so a 25 % band
# cannot tell a loop without it from the whole one.
@pytest.mark.xfail(strict=True, reason="listed miss: a 25 % band does not catch one missing stage")
def test_liberty_loop_without_its_slowest_arc_is_rejected():
    # The full loop stands in for a measurement that equals the Liberty.
    cycle = ring.liberty_cycle(TYPICAL, SLICE_V)
    shorter = cycle.cycle_ns - max(event.delay for event in cycle.loop)
    assert not eventsim.within(cycle.cycle_ns, shorter, 0.25)
