# ---------------------------------------------------------------------------
# hedgedrail/block/eventsim.py  --  event run of a gate netlist with Liberty delays
# ---------------------------------------------------------------------------
import heapq
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..catalogue import CELLS
from ..characterise.logic import evaluate, parse
from ..synth.model import SynthError
from ..synth.netlist import read_modules
from ..views import liberty


# Liberty's index names and voltage units, as V
DELAY_INDEX   = "input_net_transition"
ENERGY_INDEX  = "input_transition_time"
VOLTAGE_UNITS = {"1v": 1.0, "100mv": 0.1, "10mv": 0.01, "1mv": 1e-3}


class EventError(Exception):
    pass


@dataclass
class Gate:
    cell: str
    name: str
    pins: dict              # pin -> net


def read_gates(path, module):
    """Logic instances of a gate-level netlist; tap and fill cells are left out."""
    path = Path(path)
    if not path.is_file():
        raise EventError(f"no gate-level netlist {path}")
    try:
        modules = read_modules(path)
    except SynthError as error:
        raise EventError(str(error)) from None
    if module not in modules:
        raise EventError(f"{path} holds no module {module}")
    gates = []
    for cell, name, pins in modules[module].instances:
        if cell not in CELLS:
            raise EventError(f"{path}: {name} is a {cell}, which is no catalogue cell")
        if CELLS[cell].kind == "physical":
            continue
        if set(pins) != set(CELLS[cell].signal_pins) or None in pins.values():
            raise EventError(f"{path}: {name} connects {' '.join(sorted(pins))}, "
                             f"not {' '.join(sorted(CELLS[cell].signal_pins))}")
        gates.append(Gate(cell, name, dict(pins)))
    if not gates:
        raise EventError(f"{path} holds no logic instance")
    return gates


class Delays:
    """NLDM delay and transition of each arc, in ns, from one Liberty file."""

    def __init__(self, path):
        try:
            self.library = liberty.read(path)
        except liberty.LibertyError as error:
            raise EventError(str(error)) from None
        self.path = Path(path)
        self.arcs, self.powers = {}, {}

    def capacitance(self, cell, pin):
        """Input pin capacitance in fF."""
        try:
            group = self.library.cell(cell)
        except liberty.LibertyError as error:
            raise EventError(str(error)) from None
        found = [entry for entry in group.all("pin") if entry.args == [pin]]
        if len(found) != 1 or "capacitance" not in found[0].simple:
            raise EventError(f"{self.path}: pin {pin} of {cell} has no capacitance")
        return float(found[0].simple["capacitance"][0]) * self.library.load_pf * 1e3

    def arc(self, cell, related, output):
        key = (cell, related, output)
        if key not in self.arcs:
            try:
                found = [arc for arc in self.library.arcs(cell) if arc.related == related and arc.output == output]
            except liberty.LibertyError as error:
                raise EventError(str(error)) from None
            if len(found) != 1:
                raise EventError(f"{self.path}: {cell} has {len(found)} arcs {related} to {output}, not 1")
            self.arcs[key] = found[0]
        return self.arcs[key]

    def lookup(self, cell, related, output, rising, slew_ns, load_ff):
        """(delay, transition) in ns of one output edge."""
        arc = self.arc(cell, related, output)
        edge = "rise" if rising else "fall"
        values = []
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            if kind not in arc.tables:
                raise EventError(f"{self.path}: {cell} {related} to {output} has no {kind} table")
            values.append(self.table(arc.tables[kind], slew_ns, load_ff, f"{cell} {related} to {output} {kind}"))
        return tuple(values)

    def table(self, table, slew_ns, load_ff, where, first=DELAY_INDEX, scale=None):
        if table.variables != (first, "total_output_net_capacitance"):
            raise EventError(f"{self.path}: {where} is indexed by {', '.join(table.variables) or 'nothing'}")
        slews = np.array(table.indices[0]) * self.library.time_ns
        loads = np.array(table.indices[1]) * self.library.load_pf * 1e3
        values = np.array(table.values) * (self.library.time_ns if scale is None else scale)
        return bilinear(slews, loads, values, slew_ns, load_ff)

    # ------------------------------------------------ energy
    def energy_unit_pj(self):
        """Liberty's internal energy unit, a capacitive_load_unit times a voltage_unit squared, in pJ."""
        if "internal_power_unit" in self.library.root.simple:
            raise EventError(f"{self.path}: internal_power_unit is not read")
        return self.library.load_pf * self.volts_unit() ** 2

    def volts_unit(self):
        if "voltage_unit" not in self.library.root.simple:
            raise EventError(f"{self.path}: the library gives no voltage_unit")
        text, line = self.library.root.simple["voltage_unit"]
        unit = VOLTAGE_UNITS.get(text.replace(" ", "").lower())
        if unit is None:
            raise EventError(f"{self.path}:{line}: voltage_unit {text} is not one of {', '.join(VOLTAGE_UNITS)}")
        return unit

    def supply(self):
        """nom_voltage of the library in V."""
        if "nom_voltage" not in self.library.root.simple:
            raise EventError(f"{self.path}: the library gives no nom_voltage")
        text, line = self.library.root.simple["nom_voltage"]
        try:
            return float(text) * self.volts_unit()
        except ValueError:
            raise EventError(f"{self.path}:{line}: nom_voltage {text} is no number") from None

    def power_tables(self, cell, related, output):
        """{edge: table} of the internal_power groups of an output pin for one related pin."""
        key = (cell, related, output)
        if key in self.powers:
            return self.powers[key]
        try:
            pins = [pin for pin in self.library.cell(cell).all("pin") if output in pin.args]
        except liberty.LibertyError as error:
            raise EventError(str(error)) from None
        if len(pins) != 1:
            raise EventError(f"{self.path}: {cell} has {len(pins)} pins {output}, not 1")

        found = {}
        for group in pins[0].all("internal_power"):
            if related not in group.simple.get("related_pin", ("", 0))[0].split():
                continue
            where = f"{self.path}:{group.line}: internal_power of {cell} {related} to {output}"
            for child in group.groups:
                if child.kind not in ("rise_power", "fall_power"):
                    raise EventError(f"{where} holds {child.kind}, which is not read")
                if child.kind in found:
                    raise EventError(f"{where} gives a second {child.kind} table")
                try:
                    found[child.kind] = self.library.table(child, where)
                except liberty.LibertyError as error:
                    raise EventError(str(error)) from None
        self.powers[key] = found
        return found

    def internal(self, cell, related, output, rising, slew_ns, load_ff):
        """Internal energy in pJ of one output edge."""
        edge = "rise_power" if rising else "fall_power"
        tables = self.power_tables(cell, related, output)
        if edge not in tables:
            raise EventError(f"{self.path}: {cell} {related} to {output} has no internal {edge} table")
        return self.table(tables[edge], slew_ns, load_ff, f"{cell} {related} to {output} {edge}",
                          ENERGY_INDEX, self.energy_unit_pj())


def segment(axis, value):
    """Index of the table segment for value, the end segments extended."""
    if len(axis) < 2:
        raise EventError("a delay table needs two points on each index")
    return int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))


def bilinear(xs, ys, values, x, y):
    """Bilinear interpolation in a table, extrapolated linearly past its ends."""
    i, j = segment(xs, x), segment(ys, y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


@dataclass
class Event:
    time: float             # ns at VDD / 2
    net: str
    value: int
    slew: float             # ns, 20 to 80 %
    gate: str = ""
    cell: str = ""
    related: str = ""
    output: str = ""
    delay: float = 0.0
    load: float = 0.0
    cause: "Event | None" = None
    order: int = 0
    cancelled: bool = False


class EventRun:
    """Timed event simulation of the slice and its environment with Liberty delays."""

    def __init__(self, gates, delays, wires):
        self.gates, self.delays = gates, delays
        self.loads, self.fanout, drivers = {}, {}, {}
        for gate in gates:
            cell = CELLS[gate.cell]
            for pin in cell.inputs:
                net = gate.pins[pin]
                self.loads[net] = self.loads.get(net, wires(net)) + delays.capacitance(gate.cell, pin)
                self.fanout.setdefault(net, []).append((gate, pin))
            for pin in cell.outputs:
                net = gate.pins[pin]
                if net in drivers:
                    raise EventError(f"net {net} is driven by {drivers[net]} and {gate.name}")
                drivers[net] = gate.name
        self.functions = {(gate.name, pin): parse(CELLS[gate.cell].function[pin])
                          for gate in gates if CELLS[gate.cell].kind == "logic"
                          for pin in CELLS[gate.cell].outputs}
        self.values, self.last, self.pending, self.state = {}, {}, {}, {}
        self.queue, self.count = [], itertools.count()
        self.overlaps, self.applied, self.initial = [], [], {}

    # ------------------------------------------------ levels
    def output_level(self, gate, pin):
        cell = CELLS[gate.cell]
        if cell.kind == "sequential":
            state = self.state[gate.name]
            return state if cell.state_outputs[pin] == "IQ" else 1 - state
        return evaluate(self.functions[(gate.name, pin)], {name: self.values[gate.pins[name]] for name in cell.inputs})

    def next_state(self, gate):
        """The latch's next state from its statetable; None where no row applies."""
        cell = CELLS[gate.cell]
        order, rows = cell.statetable
        levels = [self.values[gate.pins[pin]] for pin in order.split()]
        for vector, _, result in rows:
            if all(want == "-" or (want == "H") == bool(level) for want, level in zip(vector.split(), levels)):
                return self.state[gate.name] if result == "N" else int(result == "H")
        return None

    def settle(self, sources, states):
        """Levels of every net with the sources held and the latches in the given states."""
        self.values = dict(sources)
        self.state = dict(states)
        for _ in range(4 * len(self.gates)):
            changed = False
            for gate in self.gates:
                for pin in CELLS[gate.cell].outputs:
                    try:
                        level = self.output_level(gate, pin)
                    except KeyError:
                        continue
                    if self.values.get(gate.pins[pin]) != level:
                        self.values[gate.pins[pin]] = level
                        changed = True
            if not changed:
                break
        else:
            raise EventError("the reset state does not settle")
        loose = [net for net in self.fanout if net not in self.values]
        if loose:
            raise EventError(f"nets without a level in reset: {' '.join(sorted(loose))}")
        for gate in self.gates:
            if CELLS[gate.cell].kind == "sequential" and self.next_state(gate) != self.state[gate.name]:
                raise EventError(f"reset does not hold {gate.name} at {self.state[gate.name]}")
        self.initial = dict(self.values)

    # ------------------------------------------------ events
    def schedule(self, event):
        event.order = next(self.count)
        heapq.heappush(self.queue, (event.time, event.order, event))

    def source(self, time_ns, net, value, slew_ns):
        self.schedule(Event(time_ns, net, value, slew_ns))

    def drive(self, gate, pin, value, related, cause, now):
        net = gate.pins[pin]
        load = self.loads.get(net, 0.0)
        delay, slew = self.delays.lookup(gate.cell, related, pin, value == 1, cause.slew, load)
        event = Event(now + delay, net, value, slew, gate.name, gate.cell, related, pin, delay, load, cause)
        self.pending[net] = event
        self.schedule(event)

    def react(self, gate, pin, cause):
        """New output events of a gate after its input pin changed."""
        cell = CELLS[gate.cell]
        if cell.kind == "sequential":
            state = self.next_state(gate)
            if state is None:
                self.overlaps.append((gate.name, cause.time))
                return
            if state == self.state[gate.name]:
                return
            self.state[gate.name] = state
            for output in cell.outputs:
                arcs = [arc for arc in cell.arcs if arc.output == output and arc.start == 1 - state]
                related = pin if any(arc.related == pin for arc in arcs) else arcs[0].related
                self.drive(gate, output, self.output_level(gate, output), related, cause, cause.time)
            return
        for output in cell.outputs:
            net = gate.pins[output]
            level = self.output_level(gate, output)
            waiting = self.pending.get(net)
            if waiting is not None and not waiting.cancelled:
                if waiting.value == level:
                    continue
                waiting.cancelled = True
                del self.pending[net]
            if level != self.values[net]:
                self.drive(gate, output, level, pin, cause, cause.time)

    def run(self, watched, edges_wanted, limit_ns):
        """Events until the watched net has risen edges_wanted times; its rising events."""
        edges = []
        while self.queue and len(edges) < edges_wanted:
            at, _, event = heapq.heappop(self.queue)
            if event.cancelled:
                continue
            if at > limit_ns:
                break
            if self.pending.get(event.net) is event:
                del self.pending[event.net]
            if self.values[event.net] == event.value:
                continue
            self.values[event.net] = event.value
            self.last[event.net] = event
            self.applied.append(event)
            if event.net == watched and event.value == 1:
                edges.append(event)
            for gate, pin in self.fanout.get(event.net, []):
                self.react(gate, pin, event)
        return edges


def critical_loop(last):
    """The first closed loop on the chain of causes back from an event: events in time order."""
    chain, seen = [], {}
    event = last
    while event is not None:
        key = (event.net, event.value)
        if key in seen:
            return list(reversed(chain[seen[key]:])), event
        seen[key] = len(chain)
        chain.append(event)
        event = event.cause
    raise EventError(f"the chain of causes back from the last {last.net} edge closes no loop")


# ---------------------------------------------------------------- energy and spacers
def cycle_energy(events, delays, vdd, start, end, supplies):
    """{supply: pJ} of the output edges in (start, end]; supplies maps each gate to its supply.

    Every edge costs its arc's internal energy, and a rising edge also the
    charge of its whole load (pins and wire) from the driving gate's supply.
    """
    found = {supply: 0.0 for supply in set(supplies.values())}
    for event in events:
        if not event.gate or not start < event.time <= end:
            continue
        if event.gate not in supplies:
            raise EventError(f"{event.gate} is on no supply")
        rising = event.value == 1
        energy = delays.internal(event.cell, event.related, event.output, rising, event.cause.slew, event.load)
        if rising:
            energy += event.load * 1e-3 * vdd ** 2
        found[supplies[event.gate]] += energy
    return found


def unmoved_edges(events, fanout, start, end):
    """(gate, cell, pin, rising) of each input edge in (start, end] that moved no output of its gate."""
    moved = {(id(event.cause), event.gate) for event in events if event.cause is not None}
    return [(gate.name, gate.cell, pin, event.value == 1)
            for event in events if start < event.time <= end
            for gate, pin in fanout.get(event.net, []) if (id(event), gate.name) not in moved]


def pair_spacers(events, true, false, initial):
    """[(ns, ps)] of each change of a rail pair from one code word to the other.

    The spacer is the rising rail's crossing less the falling rail's, so a
    change through both rails high gives a negative one. A rail that turns
    back to the code word it left is no change.
    """
    level = {true: initial[true], false: initial[false]}
    found, left = [], None
    for event in events:
        if event.net not in level:
            continue
        level[event.net] = event.value
        if level[true] == level[false]:
            left = event
            continue
        if left is not None and left.net != event.net:
            falling, rising = (left, event) if left.value == 0 else (event, left)
            found.append((event.time, (rising.time - falling.time) * 1e3))
        left = None
    return found


def least(spacers):
    """(ns, ps) of the shortest spacer, the earlier on a tie; None without one."""
    return min(spacers, key=lambda spacer: (spacer[1], spacer[0]), default=None)


def path_lines(cycle):
    lines = [f"{'gate':<18} {'cell':<12} {'arc':<9} {'net':<14} {'edge':<5} {'load fF':>8} "
             f"{'slew ns':>8} {'delay ns':>9}"]
    for event in cycle.loop:
        lines.append(f"{event.gate:<18} {event.cell:<12} {event.related + '->' + event.output:<9} "
                     f"{event.net:<14} {'rise' if event.value else 'fall':<5} {event.load:>8.2f} "
                     f"{event.slew:>8.4f} {event.delay:>9.4f}")
    latches = sum(1 for event in cycle.loop if CELLS[event.cell].kind == "sequential")
    lines.append(f"{len(cycle.loop)} arcs ({latches} latch, {len(cycle.loop) - latches} gate), "
                 f"{cycle.cycle_ns * cycle.loop_cycles:.4f} ns over {cycle.loop_cycles} cycle(s)")
    return lines


def within(measured, estimate, tolerance):
    """True when measured is within tolerance (a fraction) of estimate."""
    return abs(measured - estimate) <= tolerance * estimate


# ---------------------------------------------------------------- command line
