# ---------------------------------------------------------------------------
# hedgedrail/block/ring.py  --  ring bench of the slice
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..catalogue import CELLS
from ..characterise import spice
from ..characterise.corners import read_corners
from ..characterise.errors import CharacteriseError
from .eventsim import (Delays, EventError, EventRun, Gate, critical_loop, cycle_energy, least, pair_spacers,
                       path_lines, read_gates, unmoved_edges)
from .railpairs import RailPairsError, read_extracted
from .slice import INPUTS, MODULE, OUTPUTS, PORTS, SliceError
from .slice import subcircuit as slice_subcircuit

PROGRAM   = "ring"
STEM      = "ring"
PAIRS     = ("Ri", "Ai", "RST", "Ro", "Ao")
LATCHES   = ("Ro", "Ao", "csc0", "csc1")

# ---------------------------------------------------------------- bench timing
RESET_NS  = 5.0       # RST_T starts to fall
EDGE_NS   = 0.1       # RST edges, 0 to 100 %
GAP_NS    = 0.2       # RST_T at 0 V to the start of the RST_F rise
WINDOW_NS = 200.0     # counted from the RST_F crossing of VDD / 2
TAIL_NS   = 0.25
FIRST_NS  = 1e-3

# ngspice's own tolerances, and a 5 ps step limit that sets the sample
# spacing, since the truncation error never asked for a shorter step. A
# 25 ns run on the typical schematic agreed with gear at reltol 1e-4 within
# 0.01 % in cycle time and 0.03 % in energy at half the run time, and a
# 2.5 ps limit moved no figure by more than 0.02 %. Both-high stretches are
# found between samples by linear interpolation, so one shorter than the
# step still counts.
STEP_PS   = 5.0

# The eager environment: each rail of Ri and Ai copies a rail of the slice's
# outputs, gated by RST so that Ri and Ai rest at the code word 0 in reset.
ENVIRONMENT = (
    ("ring_Ri_T", "hdr_and2_1", "Ao_F", "RST_F", "Ri_T"),
    ("ring_Ri_F", "hdr_or2_1",  "Ao_T", "RST_T", "Ri_F"),
    ("ring_Ai_T", "hdr_and2_1", "Ro_T", "RST_F", "Ai_T"),
    ("ring_Ai_F", "hdr_or2_1",  "Ro_F", "RST_T", "Ai_F"),
)
RENAMED   = "ring_"

# Supplies of the deck: the slice alone on vvdd, so its energy is read apart.
SLICE_SUPPLY       = "vvdd"
ENVIRONMENT_SUPPLY = "vvdd_ring"
CURRENTS  = (SLICE_SUPPLY, ENVIRONMENT_SUPPLY)
VOLTAGES  = INPUTS + OUTPUTS

# Set and reset pins of each latch, inner nets of the slice instance.
LATCH_PINS = tuple(f"xslice.{direction}_{latch.lower()}" for latch in LATCHES for direction in ("set", "reset"))


class RingError(Exception):
    pass


def node(name):
    return name.lower()


# ---------------------------------------------------------------- netlists
def subcircuit(text, name, where):
    """Lines of the one .subckt NAME block of a netlist text."""
    try:
        return slice_subcircuit(text, name, where)
    except SliceError as error:
        raise RingError(str(error)) from None


def renamed_cell(folder, cell):
    """A cell's extracted subcircuit under the environment's own name."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise RingError(f"no extracted {cell} ({path}); make extract writes it")
    block = subcircuit(path.read_text(errors="replace"), cell, path)
    ports = tuple(block[0].split()[2:])
    if ports != CELLS[cell].ports:
        raise RingError(f"{path} has ports {' '.join(ports)}, the schematic {' '.join(CELLS[cell].ports)}")
    block[0] = " ".join([".subckt", RENAMED + cell, *ports])
    block[-1] = f".ends {RENAMED + cell}"
    return [f"* {cell} of {path}, renamed for the ring environment"] + block


def environment_text(folder):
    cells = sorted({cell for _, cell, _, _, _ in ENVIRONMENT})
    lines = []
    for cell in cells:
        lines += renamed_cell(folder, cell) + [""]
    return "\n".join(lines)


def slice_over_cells(schematic, cells_folder):
    """The slice block of a schematic with every cell taken from an extracted netlist."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise RingError(f"no slice schematic {schematic}")
    block = subcircuit(schematic.read_text(errors="replace"), MODULE, schematic)
    used = sorted({line.split()[-1] for line in block[1:-1] if line.strip() and line[0] in "Xx"})
    lines = [f"* written by python -m hedgedrail.block.{PROGRAM}: {MODULE} of {schematic} "
             f"over the cells of {cells_folder}"]
    for cell in used:
        path = Path(cells_folder) / f"{cell}.spice"
        if not path.is_file():
            raise RingError(f"no extracted {cell} ({path}); make extract writes it")
        lines += subcircuit(path.read_text(errors="replace"), cell, path) + [""]
    return "\n".join(lines + block) + "\n"


# ---------------------------------------------------------------- deck
def reset_waves(vdd):
    """PWL points (ns, V) of RST_T and RST_F; RST_F starts to rise GAP_NS after RST_T is at 0 V."""
    low = RESET_NS + EDGE_NS
    rise = low + GAP_NS
    rst_t = [(0.0, vdd), (RESET_NS, vdd), (low, 0.0)]
    rst_f = [(0.0, 0.0), (rise, 0.0), (rise + EDGE_NS, vdd)]
    return rst_t, rst_f


def stop_ns(window_ns):
    return RESET_NS + 2 * EDGE_NS + GAP_NS + window_ns + TAIL_NS


def deck(title, prelude, environment, vdd, window_ns=WINDOW_NS, step_ps=STEP_PS):
    def source(name, points):
        pairs = " ".join(f"{at:g}n {volts:.6g}" for at, volts in points)
        return f"v{node(name)} {node(name)} 0 pwl({pairs})"

    rst_t, rst_f = reset_waves(vdd)
    instance = " ".join(node(port) for port in PORTS)
    lines = [f"* {title}", *prelude, f".include \"{environment}\"", "",
             f"{SLICE_SUPPLY} vdd 0 {vdd:.6g}",
             f"{ENVIRONMENT_SUPPLY} vdd_ring 0 {vdd:.6g}",
             "vvss vss 0 0",
             source("RST_T", rst_t),
             source("RST_F", rst_f), "",
             f"xslice {instance} {MODULE}"]
    for name, cell, rail, reset, out in ENVIRONMENT:
        lines.append(f"x{node(name)} {node(rail)} {node(reset)} {node(out)} vdd_ring vss {RENAMED + cell}")

    vectors = " ".join(columns()[1:])
    lines += ["", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {FIRST_NS:g}n {stop_ns(window_ns):g}n 0 {step_ps:g}p",
              f"wrdata {STEM}.dat {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- waveforms
def columns():
    return (["time"] + [f"v({node(port)})" for port in VOLTAGES] + [f"v({net})" for net in LATCH_PINS]
            + [f"i({supply})" for supply in CURRENTS])


def read_waves(path, until_ns=None):
    """{column: array} of the wrdata file, time in s; refused when missing, garbled or short."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RingError(f"{path} is empty")
    names = lines[0].split()
    if names != columns():
        raise RingError(f"{path} has the columns {' '.join(names)}, not {' '.join(columns())}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise RingError(f"{path} holds text that is no number") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise RingError(f"{path} holds {len(rows)} rows, not rows of {len(names)} numbers")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise RingError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[0]) <= 0):
        raise RingError(f"{path}: time does not increase")
    if until_ns is not None and data[0, -1] < until_ns * 1e-9 * (1 - 1e-6):
        raise RingError(f"{path} ends at {data[0, -1] * 1e9:.4f} ns, short of {until_ns:.4f} ns")
    return dict(zip(names, data))


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated linearly."""
    below = values < level
    if rising:
        found = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        found = np.flatnonzero(~below[:-1] & below[1:])
    share = (level - values[found]) / (values[found + 1] - values[found])
    return times[found] + share * (times[found + 1] - times[found])


def above(times, values, level):
    """[(start, end)] in which values exceed level, ends interpolated linearly."""
    high = values > level
    changes = np.flatnonzero(high[:-1] != high[1:])
    share = (level - values[changes]) / (values[changes + 1] - values[changes])
    at = times[changes] + share * (times[changes + 1] - times[changes])
    starts = [at[k] for k, index in enumerate(changes) if high[index + 1]]
    ends = [at[k] for k, index in enumerate(changes) if high[index]]
    if high[0]:
        starts.insert(0, times[0])
    if high[-1]:
        ends.append(times[-1])
    return list(zip(starts, ends))


def overlaps(first, second):
    """Intersections of two sorted interval lists."""
    found, i, j = [], 0, 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        end = min(first[i][1], second[j][1])
        if end > start:
            found.append((start, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return found


def longest_both_high(times, true, false, level, start=None, end=None):
    """(length, start) of the longest stretch with both rails above level, within [start, end]."""
    start = times[0] if start is None else start
    end = times[-1] if end is None else end
    best = (0.0, None)
    for low, high in overlaps(above(times, true, level), above(times, false, level)):
        low, high = max(low, start), min(high, end)
        if high - low > best[0]:
            best = (high - low, low)
    return best


def least_spacer(times, true, false, level, start, end):
    """Length of the shortest stretch with both rails below level that lies inside (start, end); None without one."""
    lows = overlaps(above(times, -true, -level), above(times, -false, -level))
    inside = [high - low for low, high in lows if low > start and high < end]
    return min(inside) if inside else None


def integral(times, values, start, end):
    """Trapezoidal integral of values over [start, end], ends interpolated."""
    inside = (times > start) & (times < end)
    x = np.concatenate(([start], times[inside], [end]))
    y = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(end, times, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


@dataclass
class Figures:
    release_ns: float
    edges_ns: list                  # rising Ro_T crossings inside the window
    cycle_ns: float | None
    energy_pj: float | None
    environment_pj: float | None
    both_high_ps: float
    both_high_pair: str | None
    both_high_at_ns: float | None
    reset_both_high_ps: float
    reset_both_high_pair: str | None
    spacers_ps: dict                # pair -> shortest spacer after the release, or None
    latch_ps: float = 0.0           # longest S and R of one latch above VDD / 2 after the release
    latch: str | None = None
    latch_at_ns: float | None = None

    @property
    def cycles(self):
        return len(self.edges_ns)


def worst_pair(times, waves, level, start=None, end=None):
    """(ps, pair, ns) of the pair with the longest both-high stretch; the earlier pair on a tie."""
    worst = (0.0, None, None)
    for pair in PAIRS:
        length, at = longest_both_high(times, waves[f"v({node(pair)}_t)"], waves[f"v({node(pair)}_f)"],
                                       level, start, end)
        if length * 1e12 > worst[0]:
            worst = (length * 1e12, pair, at * 1e9)
    return worst


def worst_latch(times, waves, level, start, end):
    """(ps, latch, ns) of the latch whose S and R are longest above level together; the earlier on a tie."""
    worst = (0.0, None, None)
    for latch in LATCHES:
        length, at = longest_both_high(times, waves[f"v(xslice.set_{latch.lower()})"],
                                       waves[f"v(xslice.reset_{latch.lower()})"], level, start, end)
        if length * 1e12 > worst[0]:
            worst = (length * 1e12, latch, at * 1e9)
    return worst


def measure(waves, vdd, window_ns=WINDOW_NS):
    """The ring's figures from its waveforms: cycles, cycle time, energy and both-high time."""
    times = waves["time"]
    level = vdd / 2
    released = crossings(times, waves["v(rst_f)"], level)
    if len(released) != 1:
        raise RingError(f"RST_F crosses VDD / 2 rising {len(released)} times, not once")
    release = released[0]
    end = release + window_ns * 1e-9
    if times[-1] < end * (1 - 1e-9):
        raise RingError(f"the run ends at {times[-1] * 1e9:.4f} ns, before the window ends at {end * 1e9:.4f} ns")

    # RST_T must be below 0.1 V before RST_F leaves 0.1 V.
    fallen = crossings(times, waves["v(rst_t)"], 0.1, rising=False)
    risen = crossings(times, waves["v(rst_f)"], 0.1)
    if len(fallen) != 1 or len(risen) != 1 or fallen[0] >= risen[0]:
        raise RingError("RST_T and RST_F are not one falling and one later rising edge")

    edges = crossings(times, waves["v(ro_t)"], level)
    edges = edges[(edges >= release) & (edges <= end)]

    # The first cycle from the release is left out of the cycle time and
    # the energy, which run from the second edge to the last.
    cycle = energy = environment = None
    if len(edges) >= 3:
        span = edges[-1] - edges[1]
        count = len(edges) - 2
        cycle = span / count * 1e9
        energy = -vdd * integral(times, waves[f"i({SLICE_SUPPLY})"], edges[1], edges[-1]) / count * 1e12
        environment = -vdd * integral(times, waves[f"i({ENVIRONMENT_SUPPLY})"], edges[1], edges[-1]) / count * 1e12

    both, pair, at = worst_pair(times, waves, level, release, end)
    reset_both, reset_pair, _ = worst_pair(times, waves, level, None, end)
    spacers = {}
    for name in PAIRS:
        least = least_spacer(times, waves[f"v({node(name)}_t)"], waves[f"v({node(name)}_f)"], level, release, end)
        spacers[name] = None if least is None else least * 1e12
    latch_ps, latch, latch_at = worst_latch(times, waves, level, release, end)
    return Figures(release * 1e9, list(edges * 1e9), cycle, energy, environment,
                   both, pair, at, reset_both, reset_pair, spacers, latch_ps, latch, latch_at)


def figure_lines(figures, window_ns=WINDOW_NS):
    lines = [f"ring_cycles = {figures.cycles}"]
    if figures.cycle_ns is not None:
        lines += [f"ring_cycle_ns = {figures.cycle_ns:.4f}",
                  f"ring_energy_pj = {figures.energy_pj:.4f}"]
    lines.append(f"ring_both_high_ps = {figures.both_high_ps:.1f}")
    lines.append(f"ring_both_high_with_reset_ps = {figures.reset_both_high_ps:.1f}")
    lines.append(f"ring_latch_set_reset_ps = {figures.latch_ps:.1f}")

    notes = [f"* ring: {figures.cycles} rising edges of Ro_T in the {window_ns:g} ns from "
             f"{figures.release_ns:.3f} ns (RST_F at VDD / 2)"]
    if figures.cycle_ns is None:
        notes.append("* ring: fewer than 3 edges, so no cycle time and no energy per cycle")
    else:
        notes.append(f"* ring: environment supply {figures.environment_pj:.4f} pJ per cycle, not in ring_energy_pj")
    if figures.both_high_pair is None:
        notes.append("* ring: no pair has both rails above VDD / 2 after the release")
    else:
        notes.append(f"* ring: worst both-high pair {figures.both_high_pair} "
                     f"({figures.both_high_pair}_T and {figures.both_high_pair}_F), "
                     f"{figures.both_high_ps:.1f} ps from {figures.both_high_at_ns:.3f} ns")
    if figures.latch is None:
        notes.append("* ring: no latch has S and R above VDD / 2 together after the release")
    else:
        notes.append(f"* ring: longest S and R together at the {figures.latch} latch, "
                     f"{figures.latch_ps:.1f} ps from {figures.latch_at_ns:.3f} ns")
    spacers = [f"{name} {least:.1f} ps" for name, least in figures.spacers_ps.items() if least is not None]
    if spacers:
        notes.append(f"* ring: shortest spacer (both rails below VDD / 2) {', '.join(spacers)}")
    if figures.reset_both_high_pair is not None and figures.reset_both_high_ps > figures.both_high_ps:
        notes.append(f"* ring: with the reset phase, worst pair {figures.reset_both_high_pair}, "
                     f"{figures.reset_both_high_ps:.1f} ps")
    return lines + notes


# ---------------------------------------------------------------- runs
def run(folder, title, prelude, vdd, environment_folder, window_ns=WINDOW_NS, step_ps=STEP_PS):
    """Write and run the ring deck in folder; its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = folder / "environment.spice"
    environment.write_text(f"* written by python -m hedgedrail.block.{PROGRAM}\n"
                           + environment_text(environment_folder))
    (folder / f"{STEM}.dat").unlink(missing_ok=True)
    spice.run(folder, STEM, deck(title, prelude, environment.resolve(), vdd, window_ns, step_ps))
    waves = read_waves(folder / f"{STEM}.dat", stop_ns(window_ns))
    return measure(waves, vdd, window_ns)


def signoff_run(arguments):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RingError(f"{', '.join(missing)} not set; without --corner the bench runs inside signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise RingError(f"no {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise RingError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is no number") from None
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    prelude = [f".include \"{header.resolve()}\"", f".include \"{netlist.resolve()}\""]
    return run(os.environ["SIGNOFF_DIR"], f"ring bench of {MODULE} at {corner}", prelude, vdd,
               arguments.environment, arguments.window, arguments.step)


def standalone_run(arguments):
    corners = {corner.name: corner for corner in read_corners(arguments.config)}
    if arguments.corner not in corners:
        raise RingError(f"{arguments.config} has no corner {arguments.corner}")
    corner = corners[arguments.corner]
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.slice:
        netlist = Path(arguments.slice).resolve()
        if not netlist.is_file():
            raise RingError(f"no slice netlist {netlist}")
        subcircuit(netlist.read_text(errors="replace"), MODULE, netlist)
    else:
        netlist = out / f"{MODULE}.spice"
        netlist.write_text(slice_over_cells(arguments.schematic, arguments.cells))
    prelude = spice.header("", corner, netlist, supplies=False)[1:]
    return run(out, f"ring bench of {MODULE} at {corner.name}", prelude, corner.vdd,
               arguments.environment, arguments.window, arguments.step)


# ---------------------------------------------------------------- Liberty cycle
SPACER_PAIRS = ("Ri", "Ai", "Ro", "Ao")


@dataclass
class LibertyCycle:
    cycle_ns: float
    loop: list              # events of one loop, in time order
    loop_cycles: int
    edges_ns: list          # Ro_T rising times
    overlaps: list = field(default_factory=list)   # (latch, ns) where S and R were high together
    energy_pj: float = 0.0                         # slice supply per cycle
    environment_pj: float = 0.0                    # environment supply per cycle
    spacers: dict = field(default_factory=dict)    # pair -> [(ns, ps)] of every change of code word
    unmoved: list = field(default_factory=list)    # input edges of one cycle that moved no output

    def least_spacer(self, pair):
        """(ns, ps) of the shortest spacer of a pair; None without one."""
        return least(self.spacers[pair])


def extracted_wires(path):
    """{net: wire capacitance in fF} of an extracted slice, as the rail-pair check reads it."""
    try:
        wiring, _, _ = read_extracted(path, MODULE)
    except RailPairsError as error:
        raise RingError(str(error)) from None
    return {net: float(value) for net, value in wiring.items()}


def environment_gates():
    return [Gate(cell, name, {"A": rail, "B": reset, "Y": out}) for name, cell, rail, reset, out in ENVIRONMENT]


def liberty_cycle(lib, verilog, wires=None, edges_wanted=8, limit_ns=2000.0, delays=None):
    """Cycle time, energy and spacers of the slice and its eager environment from the Liberty's tables.

    wires gives each net's wire capacitance in fF, by net name in any case; a
    net it lacks has none. delays, when given, stands in for Delays(lib).
    """
    wires = {net.lower(): value for net, value in (wires or {}).items()}
    try:
        delays = Delays(lib) if delays is None else delays
        slice_gates = read_gates(verilog, MODULE)
        gates = slice_gates + environment_gates()
        simulation = EventRun(gates, delays, lambda net: wires.get(net.lower(), 0.0))

        # Reset values of architecture Section 8.3: Ro and Ao 0, csc0 and csc1 1.
        initial = {"Ro_latch": 0, "Ao_latch": 0, "csc0_latch": 1, "csc1_latch": 1}
        latches = {gate.name for gate in gates if CELLS[gate.cell].kind == "sequential"}
        if latches != set(initial):
            raise RingError(f"the slice's latches are {' '.join(sorted(latches))}, "
                            f"not {' '.join(sorted(initial))}")
        simulation.settle({"RST_T": 1, "RST_F": 0}, initial)

        # 20 to 80 % of a straight edge is 0.6 of its length.
        fall = RESET_NS + EDGE_NS / 2
        simulation.source(fall, "RST_T", 0, 0.6 * EDGE_NS)
        simulation.source(fall + EDGE_NS / 2 + GAP_NS + EDGE_NS / 2, "RST_F", 1, 0.6 * EDGE_NS)
        edges = simulation.run("Ro_T", edges_wanted, limit_ns)
        if len(edges) < 3:
            raise RingError(f"Ro_T rises {len(edges)} times in the Liberty run, which stops at "
                            f"{max([0.0] + [event.time for event in simulation.last.values()]):.3f} ns")
        loop, start = critical_loop(edges[-1])

        # Energy from the second Ro_T rise to the last, as the bench counts it.
        # An edge is paid by the supply of the gate that drives it: the slice
        # pays for its own nets, Ro and Ao with the environment's pins among
        # their loads, and the environment for Ri and Ai with the slice's
        # pins and wires on them.
        supplies = {gate.name: SLICE_SUPPLY for gate in slice_gates}
        supplies |= {gate.name: ENVIRONMENT_SUPPLY for gate in gates[len(slice_gates):]}
        count = len(edges) - 2
        energy = cycle_energy(simulation.applied, delays, delays.supply(), edges[1].time, edges[-1].time, supplies)
        unmoved = [edge for edge in unmoved_edges(simulation.applied, simulation.fanout, edges[-2].time, edges[-1].time)
                   if supplies[edge[0]] == SLICE_SUPPLY]
        spacers = {pair: pair_spacers(simulation.applied, f"{pair}_T", f"{pair}_F", simulation.initial)
                   for pair in SPACER_PAIRS}
    except EventError as error:
        raise RingError(str(error)) from None

    span = loop[-1].time - start.time
    period = (edges[-1].time - edges[1].time) / count
    loop_cycles = round(span / period)
    if loop_cycles < 1 or abs(span / loop_cycles - period) > 1e-6 * period:
        raise RingError(f"the loop of {span:.4f} ns is no whole number of cycles of {period:.4f} ns")
    return LibertyCycle(span / loop_cycles, loop, loop_cycles, [event.time for event in edges],
                        simulation.overlaps, energy[SLICE_SUPPLY] / count, energy[ENVIRONMENT_SUPPLY] / count,
                        spacers, unmoved)


def liberty_lines(cycle):
    """Printed figures and notes of a Liberty run."""
    lines = [f"liberty_cycle_ns = {cycle.cycle_ns:.4f}",
             f"liberty_energy_pj = {cycle.energy_pj:.4f}"]
    lines += [f"* {line}" for line in path_lines(cycle)]
    lines.append(f"* liberty: environment supply {cycle.environment_pj:.4f} pJ per cycle, not in liberty_energy_pj")
    spacers = []
    for pair in SPACER_PAIRS:
        found = cycle.least_spacer(pair)
        spacers.append(f"{pair} {'none' if found is None else f'{found[1]:.1f} ps'}")
    lines.append(f"* liberty: shortest spacer (falling to rising rail) {', '.join(spacers)}")
    # The Liberty holds no energy for an input edge that moves no output. In
    # a scratch run, not kept in the repository, on the extracted cells at
    # the typical corner (10 fF loads) ngspice drew
    # about 23 fJ for an S or R fall of hdr_rsnor_1 that holds its state,
    # and at most about 5 fJ for a rise and a fall of a gate input, so the
    # slice's energy per cycle reads about 0.2 pJ (2 %) low.
    if cycle.unmoved:
        kinds = {}
        for _, cell, pin, rising in cycle.unmoved:
            kinds[(cell, pin, rising)] = kinds.get((cell, pin, rising), 0) + 1
        edges = ", ".join(f"{cell} {pin} {'rise' if rising else 'fall'} x{number}"
                          for (cell, pin, rising), number in sorted(kinds.items()))
        lines.append(f"* liberty: {len(cycle.unmoved)} input edges per cycle move no output and have no "
                     f"internal energy in the Liberty ({edges})")
    for latch, at in cycle.overlaps:
        lines.append(f"* {latch}: S and R high together at {at:.3f} ns")
    return lines


def arguments_of(argv):
    parser = argparse.ArgumentParser(prog=f"python -m hedgedrail.block.{PROGRAM}",
                                     description="Ring bench of the slice: cycles, cycle time, energy "
                                                 "and both-high time of its ports")
    parser.add_argument("--corner", help="run outside signoff at this corner of --config")
    parser.add_argument("--config", default="signoff/hdr_slice.toml")
    parser.add_argument("--schematic", default=f"cells/{MODULE}.spice", help="slice schematic (with --corner)")
    parser.add_argument("--slice", help="ready slice netlist, such as the extracted one, in place of the "
                                        "schematic over --cells (with --corner)")
    parser.add_argument("--cells", default="build/extracted", help="cell netlists for the slice (with --corner)")
    parser.add_argument("--out", default="build/ring", help="run folder (with --corner)")
    parser.add_argument("--environment", default="build/extracted", help="folder of the environment's cells")
    parser.add_argument("--window", type=float, default=WINDOW_NS, help="ns counted after the release")
    parser.add_argument("--step", type=float, default=STEP_PS, help="maximum time step, ps")
    parser.add_argument("--liberty", help="print the cycle, loop, energy and spacers of this Liberty file instead")
    parser.add_argument("--verilog", default=f"build/slice/{MODULE}.v", help="gate-level slice (with --liberty)")
    parser.add_argument("--extracted", help="extracted slice whose wire capacitance loads each net (with --liberty)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = arguments_of(sys.argv[1:] if argv is None else argv)
    started = time.monotonic()
    try:
        if arguments.liberty:
            wires = extracted_wires(arguments.extracted) if arguments.extracted else None
            cycle = liberty_cycle(arguments.liberty, arguments.verilog, wires)
            print("\n".join(liberty_lines(cycle)))
            return 0
        figures = standalone_run(arguments) if arguments.corner else signoff_run(arguments)
    except (RingError, CharacteriseError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(figures, arguments.window):
        print(line)
    print(f"* ring: ngspice and analysis {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
