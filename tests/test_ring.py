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


# ---------------------------------------------------------------- Liberty energy
def cell_edited(text, cell, old, new):
    """Liberty text with old replaced by new inside one cell group only."""
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start)
    assert old in text[start:end]
    return text[:start] + text[start:end].replace(old, new) + text[end:]


def test_internal_energy_in_the_library_unit():
    # loads in fF, so the energy unit is a fF times a V squared, 1 fJ
    delays = eventsim.Delays(CASES / "ring_energy.lib")
    assert delays.energy_unit_pj() == pytest.approx(1e-3)
    assert delays.supply() == pytest.approx(3.3)
    assert delays.internal("hdr_inv_1", "A", "Y", True, 0.1, 10.0) == pytest.approx(0.010, rel=1e-9)
    assert delays.internal("hdr_inv_1", "A", "Y", True, 0.2, 20.0) == pytest.approx(0.025, rel=1e-9)
    assert delays.internal("hdr_inv_1", "A", "Y", False, 0.3, 30.0) == pytest.approx(0.008, rel=1e-9)


def test_internal_energy_of_a_missing_arc():
    with pytest.raises(eventsim.EventError, match="hdr_inv_1 B to Y has no internal rise_power table"):
        eventsim.Delays(CASES / "ring_energy.lib").internal("hdr_inv_1", "B", "Y", True, 0.1, 10.0)


def test_energy_unit_follows_the_voltage_unit(tmp_path):
    lib = tmp_path / "typ.lib"
    text = TYPICAL.read_text().replace('voltage_unit : "1V"', 'voltage_unit : "1mV"')
    lib.write_text(text.replace("nom_voltage : 3.3 ;", "nom_voltage : 3300 ;"))
    delays, typical = eventsim.Delays(lib), eventsim.Delays(TYPICAL)
    assert delays.supply() == pytest.approx(3.3)
    assert delays.internal("hdr_and2_1", "A", "Y", True, 0.1, 10.0) == pytest.approx(
        1e-6 * typical.internal("hdr_and2_1", "A", "Y", True, 0.1, 10.0), rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ('voltage_unit : "1V" ;', "", "gives no voltage_unit"),
    ('voltage_unit : "1V" ;', 'voltage_unit : "1kV" ;', "voltage_unit 1kV is not one of"),
    ("nom_voltage : 3.3 ;", "", "gives no nom_voltage"),
    ("nom_voltage : 3.3 ;", "nom_voltage : high ;", "nom_voltage high is no number"),
    ('voltage_unit : "1V" ;', 'voltage_unit : "1V" ;\n  internal_power_unit : "1pW" ;', "internal_power_unit"),
])
def test_unread_energy_units_fail(tmp_path, old, new, message):
    lib = tmp_path / "typ.lib"
    lib.write_text(TYPICAL.read_text().replace(old, new, 1))
    with pytest.raises(ring.RingError, match=message):
        ring.liberty_cycle(lib, SLICE_V)


def test_arc_without_internal_energy_fails(tmp_path):
    lib = tmp_path / "typ.lib"
    text = cell_edited(TYPICAL.read_text(), "hdr_ao21_1", "rise_power (energy_template)", "fall_power (energy_template)")
    lib.write_text(text)
    with pytest.raises(ring.RingError, match="a second fall_power table"):
        ring.liberty_cycle(lib, SLICE_V)
    text = cell_edited(TYPICAL.read_text(), "hdr_rsnor_1", 'related_pin : "S" ;\n        when', 'related_pin : "R" ;\n        when')
    lib.write_text(text)
    with pytest.raises(ring.RingError, match="hdr_rsnor_1 S to QN? has no internal"):
        ring.liberty_cycle(lib, SLICE_V)


class FlatEnergy:
    """Internal energy of 10 fJ on every arc."""

    def internal(self, cell, related, output, rising, slew_ns, load_ff):
        return 0.01


def edge(time, net, value, gate="", load=10.0):
    cause = eventsim.Event(time - 0.1, "in", value, 0.1)
    return eventsim.Event(time, net, value, 0.1, gate, "hdr_and2_1", "A", "Y", 0.1, load, cause)


def test_cycle_energy_by_supply():
    events = [edge(1.0, "a", 1, "slice_gate"), edge(2.0, "b", 0, "slice_gate"), edge(3.0, "Ri_T", 1, "ring_gate"),
              edge(4.0, "RST_F", 1)]
    supplies = {"slice_gate": "vvdd", "ring_gate": "vvdd_ring"}
    found = eventsim.cycle_energy(events, FlatEnergy(), 3.3, 0.0, 5.0, supplies)

    # 10 fF from 3.3 V on each rise, 10 fJ on each edge
    assert found["vvdd"] == pytest.approx(0.01 + 0.01e-3 * 3.3 ** 2 * 1e3 + 0.01, rel=1e-9)
    assert found["vvdd_ring"] == pytest.approx(0.01 + 0.01 * 3.3 ** 2, rel=1e-9)


@pytest.mark.parametrize("start, end, counted", [(0.999, 1.0, 1), (1.0, 1.001, 0), (0.998, 0.999, 0)])
def test_cycle_energy_window_ends(start, end, counted):
    found = eventsim.cycle_energy([edge(1.0, "b", 0, "gate")], FlatEnergy(), 3.3, start, end, {"gate": "vvdd"})
    assert found["vvdd"] == pytest.approx(0.01 * counted)


def test_cycle_energy_of_a_gate_on_no_supply():
    with pytest.raises(eventsim.EventError, match="on no supply"):
        eventsim.cycle_energy([edge(1.0, "b", 0, "stray")], FlatEnergy(), 3.3, 0.0, 2.0, {"gate": "vvdd"})


@pytest.mark.parametrize("net, payer", [("Ri_T", "environment"), ("Ai_F", "environment"),
                                        ("set_Ro", "slice"), ("Ro_T", "slice")])
def test_wire_charge_on_the_driving_supply(net, payer):
    # 100 fF of wire on one net, which rises once a cycle
    plain = ring.liberty_cycle(TYPICAL, SLICE_V)
    loaded = ring.liberty_cycle(TYPICAL, SLICE_V, {net: 100.0})
    charge = 0.1 * VDD ** 2
    slice_pj = loaded.energy_pj - plain.energy_pj
    environment_pj = loaded.environment_pj - plain.environment_pj
    paid, other = (slice_pj, environment_pj) if payer == "slice" else (environment_pj, slice_pj)
    assert charge <= paid <= 1.15 * charge
    assert abs(other) < 0.15 * charge


def test_unmoved_input_edges():
    gate = ring.Gate("hdr_and2_1", "g", {"A": "a", "B": "b", "Y": "y"})
    a_rise = edge(1.0, "a", 1, "x")
    b_rise = edge(2.0, "b", 1, "x")
    y_rise = eventsim.Event(2.2, "y", 1, 0.1, "g", "hdr_and2_1", "B", "Y", 0.2, 5.0, b_rise)
    found = eventsim.unmoved_edges([a_rise, b_rise, y_rise], {"a": [(gate, "A")], "b": [(gate, "B")]}, 0.0, 3.0)
    assert found == [("g", "hdr_and2_1", "A", True)]


def test_liberty_lines_printed(capsys):
    assert ring.main(["--liberty", str(TYPICAL), "--verilog", str(SLICE_V)]) == 0
    text = capsys.readouterr().out
    figures, spacers = printed(text), printed_spacers(text)
    assert set(figures) == {"liberty_cycle_ns", "liberty_energy_pj"}
    assert set(spacers) == set(ring.SPACER_PAIRS)
    assert "move no output" in text


# ---------------------------------------------------------------- Liberty spacers
def rails(*changes, pair="Ro"):
    """Events of (ns, rail, value) on one pair."""
    return [eventsim.Event(at, f"{pair}_{rail}", value, 0.1) for at, rail, value in changes]


RESET = {"Ro_T": 0, "Ro_F": 1}


def test_spacer_of_one_change():
    events = rails((10.0, "F", 0), (10.3, "T", 1))
    assert eventsim.pair_spacers(events, "Ro_T", "Ro_F", RESET) == [(10.3, pytest.approx(300.0))]


def test_spacer_through_both_rails_high_is_negative():
    events = rails((10.0, "T", 1), (10.25, "F", 0))
    assert eventsim.pair_spacers(events, "Ro_T", "Ro_F", RESET) == [(10.25, pytest.approx(-250.0))]


def test_rail_back_to_its_code_word_is_no_change():
    events = rails((10.0, "F", 0), (10.1, "F", 1), (20.0, "F", 0), (20.2, "T", 1))
    assert eventsim.pair_spacers(events, "Ro_T", "Ro_F", RESET) == [(20.2, pytest.approx(200.0))]


def test_other_pairs_left_out():
    events = rails((10.0, "F", 0), (10.3, "T", 1), pair="Ao")
    assert eventsim.pair_spacers(events, "Ro_T", "Ro_F", RESET) == []
    assert eventsim.least([]) is None


@pytest.mark.parametrize("first, second", [(300, 200), (200, 300)])
def test_shortest_spacer_in_both_orders(first, second):
    events = rails((10.0, "F", 0), (10.0 + first / 1000, "T", 1), (20.0, "T", 0), (20.0 + second / 1000, "F", 1))
    at, least = eventsim.least(eventsim.pair_spacers(events, "Ro_T", "Ro_F", RESET))
    assert least == pytest.approx(200.0)
    assert at == pytest.approx(10.2 if first == 200 else 20.2)


def test_shortest_spacer_tie_is_the_earlier():
    assert eventsim.least([(20.3, 300.0), (10.3, 300.0)]) == (10.3, 300.0)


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


# ---------------------------------------------------------------- ngspice on the extracted slice
# One 20 ns run of the ring on the extracted slice at the typical corner
# serves every test below. The Liberty side takes each net's wire
# capacitance from a copy of the same extraction, which is copied first
# because the flow can rewrite build/extracted at any time.
def printed(text):
    """{name: value} of the figure lines of a ring or Liberty run."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def printed_spacers(text):
    """{pair: ps} of the spacer note of a ring or Liberty run."""
    notes = re.findall(r"^\* (?:ring|liberty): shortest spacer \([^)]*\) (.*)$", text, re.M)
    assert len(notes) == 1, f"{len(notes)} spacer notes in\n{text}"
    spacers = {}
    for entry in notes[0].split(", "):
        found = re.fullmatch(r"(\w+) ([-+]?\d+\.?\d*) ps", entry)
        assert found, f"unread spacer {entry!r}"
        spacers[found[1]] = float(found[2])
    return spacers


def printed_window_ns(text):
    found = re.findall(r"^\* ring: \d+ rising edges of Ro_T in the (\S+) ns from", text, re.M)
    assert len(found) == 1, f"{len(found)} window notes in\n{text}"
    return float(found[0])


@pytest.fixture(scope="module")
def extracted_ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted_ring")
    extracted = folder / "hdr_slice.extracted.spice"
    extracted.write_text((ROOT / "build" / "extracted" / "hdr_slice.spice").read_text())
    command = [sys.executable, "-m", "hedgedrail.block.ring", "--corner", "tt_3p30V_25C", "--slice", str(extracted),
               "--window", "20", "--out", str(folder / "run")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures, spacers = printed(done.stdout), printed_spacers(done.stdout)
    wires = ring.extracted_wires(extracted)
    return {"text": done.stdout, "figures": figures, "spacers": spacers, "wires": wires,
            "cycle": ring.liberty_cycle(TYPICAL, SLICE_V, wires)}


def test_extracted_ring_matches_liberty_with_its_wires(extracted_ring):
    # The figure that sign-off reports, against the Liberty with each net's
    # wire capacitance from the same extraction.
    measured = extracted_ring["figures"]["ring_cycle_ns"]
    cycle = extracted_ring["cycle"]
    print(f"ngspice {measured:.4f} ns, Liberty with wires {cycle.cycle_ns:.4f} ns")
    print("\n".join(eventsim.path_lines(cycle)))
    assert eventsim.within(measured, cycle.cycle_ns, 0.25)
    assert not eventsim.within(measured, 2 * cycle.cycle_ns, 0.25)
    assert not eventsim.within(2 * measured, cycle.cycle_ns, 0.25)


def test_extracted_ring_energy_matches_liberty(extracted_ring):
    measured = extracted_ring["figures"]["ring_energy_pj"]
    cycle = extracted_ring["cycle"]
    environment = re.search(r"environment supply (\S+) pJ", extracted_ring["text"])[1]
    print(f"ngspice {measured:.4f} pJ, Liberty with wires {cycle.energy_pj:.4f} pJ per cycle "
          f"(environment {environment} and {cycle.environment_pj:.4f} pJ)")
    # A 10 % band: the charge of the loads is about 45 % of the Liberty
    # figure, so a charge term of C V^2 / 2 in place of C V^2 (22 % low)
    # fails as well as a factor of 2.
    assert eventsim.within(measured, cycle.energy_pj, 0.10)
    assert not eventsim.within(2 * measured, cycle.energy_pj, 0.10)
    assert not eventsim.within(measured / 2, cycle.energy_pj, 0.10)
    assert not eventsim.within(measured, 0.78 * cycle.energy_pj, 0.10)


@pytest.mark.parametrize("pair", ring.SPACER_PAIRS)
def test_extracted_spacer_matches_liberty(extracted_ring, pair):
    measured = extracted_ring["spacers"][pair]
    found = extracted_ring["cycle"].least_spacer(pair)
    assert found is not None, f"the Liberty run changes {pair} never"
    print(f"{pair}: ngspice {measured:.1f} ps, Liberty with wires {found[1]:.1f} ps at {found[0]:.3f} ns")
    assert eventsim.within(measured, found[1], 0.25)


class SwappedLatchEdges(eventsim.Delays):
    """Delays with every hdr_rsnor_1 edge read from the other output's opposite edge."""

    def lookup(self, cell, related, output, rising, slew_ns, load_ff):
        if cell == "hdr_rsnor_1":
            output, rising = {"Q": "QN", "QN": "Q"}[output], not rising
        return super().lookup(cell, related, output, rising, slew_ns, load_ff)


def test_swapped_latch_edges_miss_the_ro_spacer(extracted_ring):
    measured = extracted_ring["spacers"]["Ro"]
    swapped = ring.liberty_cycle(TYPICAL, SLICE_V, extracted_ring["wires"], delays=SwappedLatchEdges(TYPICAL))
    found = swapped.least_spacer("Ro")
    print(f"Ro: ngspice {measured:.1f} ps, Liberty with the latch edges swapped {found[1]:.1f} ps")
    assert not eventsim.within(measured, found[1], 0.25)


class SwappedGateEdges(eventsim.Delays):
    """Delays with the rise and fall tables of every gate other than the latch exchanged."""

    def lookup(self, cell, related, output, rising, slew_ns, load_ff):
        if cell != "hdr_rsnor_1":
            rising = not rising
        return super().lookup(cell, related, output, rising, slew_ns, load_ff)


# Listed miss (signoff/pending, slice:edge_swap): every arc of the loop is a
# rising output and the gates' rise and fall delays are close, so the band
# cannot see their tables exchanged.
@pytest.mark.xfail(strict=True, reason="listed miss: gate rise and fall exchanged stay within the 25 % band")
def test_swapped_gate_edges_miss_the_cycle_time(extracted_ring):
    measured = extracted_ring["figures"]["ring_cycle_ns"]
    swapped = ring.liberty_cycle(TYPICAL, SLICE_V, extracted_ring["wires"], delays=SwappedGateEdges(TYPICAL))
    print(f"ngspice {measured:.4f} ns, Liberty with the gate edges swapped {swapped.cycle_ns:.4f} ns")
    assert not eventsim.within(measured, swapped.cycle_ns, 0.25)


def cycles_agree(cycles, cycle_ns, window_ns):
    """True when a count of Ro_T rises is within one of the count the cycle time predicts in the window."""
    return abs(cycles - window_ns / cycle_ns) <= 1


@pytest.mark.parametrize("cycles, window_ns, agrees", [(5, 16.0, True), (5, 15.96, False),
                                                       (3, 16.0, True), (3, 16.04, False)])
def test_cycle_count_limit(cycles, window_ns, agrees):
    assert cycles_agree(cycles, 4.0, window_ns) is agrees


def test_cycle_count_of_the_sign_off_window():
    # ten edges of 20 ns in the 200 ns sign-off window
    text = "\n".join(ring.figure_lines(ring.measure(waves(**ro_edges(45.34, 10)), VDD)))
    figures = printed(text)
    assert printed_window_ns(text) == ring.WINDOW_NS
    assert cycles_agree(figures["ring_cycles"], figures["ring_cycle_ns"], ring.WINDOW_NS)
    assert not cycles_agree(figures["ring_cycles"] + 2, figures["ring_cycle_ns"], ring.WINDOW_NS)


def test_extracted_ring_cycle_count(extracted_ring):
    figures = extracted_ring["figures"]
    window = printed_window_ns(extracted_ring["text"])
    print(f"{figures['ring_cycles']:g} edges in {window:g} ns, {window / figures['ring_cycle_ns']:.2f} predicted")
    assert cycles_agree(figures["ring_cycles"], figures["ring_cycle_ns"], window)


def test_run_text_without_spacer_note_fails():
    with pytest.raises(AssertionError, match="0 spacer notes"):
        printed_spacers("ring_cycles = 5\nring_cycle_ns = 4.6\n")


def test_run_text_with_garbled_spacer_fails():
    with pytest.raises(AssertionError, match="unread spacer"):
        printed_spacers("* ring: shortest spacer (both rails below VDD / 2) Ri 319.0 ps, Ro 2x4 ps\n")


# Listed miss: the slowest arc is about 11 % of the loop, so a 25 % band
# cannot tell a loop without it from the whole one.
@pytest.mark.xfail(strict=True, reason="listed miss: a 25 % band does not catch one missing stage")
def test_liberty_loop_without_its_slowest_arc_is_rejected():
    # The full loop stands in for a measurement that equals the Liberty.
    cycle = ring.liberty_cycle(TYPICAL, SLICE_V)
    shorter = cycle.cycle_ns - max(event.delay for event in cycle.loop)
    assert not eventsim.within(cycle.cycle_ns, shorter, 0.25)
