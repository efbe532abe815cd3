# ---------------------------------------------------------------------------
# hedgedrail/characterise/pins.py  --  pin capacitance and leakage of one cell
# ---------------------------------------------------------------------------
import collections
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..catalogue import CELLS
from . import measure, spice
from .errors import CharacteriseError, MeasurementError
from .grid import LOADS_FF, QUICK_SLEW_NS, SETTLE_NS, ramp_ns
from .logic import Logic, condition
from .netlist import read_netlist

NS, FF = 1e-9, 1e-15

LEVEL_SHARE = 0.1          # outputs at the end of each step lie this near their rail
LEAKAGE_GMIN = 1e-15
_PRINTED = re.compile(r"^\s*([\w().\[\]]+)\s*=\s*(\S+)\s*$", re.M)


@dataclass(frozen=True)
class PinJob:
    corner: object
    cell: str
    netlist: Path
    folder: Path


@dataclass
class PinResult:
    cell: str
    capacitance: dict        # input -> F, greatest over its moves
    moves: dict              # input -> [F] of each move, for the record
    leakage: list            # (when, W) of every state
    cell_leakage: float      # W, the greatest state


def capacitance_of(moves):
    """{input: F}, the greatest charge over swing of each input's moves."""
    empty = [pin for pin, values in moves.items() if not values]
    if empty:
        raise MeasurementError(f"no move of {', '.join(empty)} was measured")
    return {pin: max(values) for pin, values in moves.items()}


def greatest_state(states):
    """The (when, W) of most leakage; the first of equals."""
    if not states:
        raise CharacteriseError("no leakage state to choose from")
    return max(states, key=lambda state: state[1])


# ---------------------------------------------------------------- tour
def tour(logic):
    """Vectors from power-up through every legal one-pin move of every state."""
    wanted = {(side, pin) for side, pin, _ in logic.transitions()}
    moves = {side: dict((pin, after) for pin, after in logic.moves(side)) for side in logic.reachable()}
    side = next(iter(logic.power_up()))
    sides = [side]

    while wanted:
        # nearest state with a move not yet made
        routes, queue, goal = {side: []}, collections.deque([side]), None
        while queue:
            here = queue.popleft()
            left = sorted(pin for pin in moves[here] if (here, pin) in wanted)
            if left:
                goal = (here, left[0])
                break
            for pin, after in moves[here].items():
                if after not in routes:
                    routes[after] = routes[here] + [after]
                    queue.append(after)
        if goal is None:
            raise CharacteriseError(f"{logic.cell.name}: some moves cannot be reached from power-up")
        here, pin = goal
        wanted.discard(goal)
        sides += routes[here] + [moves[here][pin]]
        side = sides[-1]
    return sides


# ---------------------------------------------------------------- capacitance
def _tour_deck(job, cell, logic, netlist, sides):
    vdd = job.corner.vdd
    step, ramp = SETTLE_NS * NS, ramp_ns(QUICK_SLEW_NS) * NS
    lines = spice.header(f"{cell.name} pins", job.corner, job.netlist)
    lines.append(f"xdut {' '.join(spice.node(port) for port in cell.ports)} {cell.name}")
    for at, pin in enumerate(logic.inputs):
        edges = [(k * step, ramp) for k in range(1, len(sides)) if sides[k].vector[at] != sides[k - 1].vector[at]]
        times, volts = spice.input_wave(sides[0].vector[at], edges, vdd)
        lines.append(f"v{spice.node(pin)} {spice.node(pin)} 0 pwl(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in zip(times, volts)) + ")")
    for output in cell.outputs:
        lines.append(f"cload_{spice.node(output)} {spice.node(output)} 0 {LOADS_FF[0] * FF:.9g}")

    nets = [net for net in netlist.nets if "#" not in net]
    probes = [*(f"v({spice.node(pin)})" for pin in cell.outputs), *(f"v(xdut.{net.lower()})" for net in nets),
              *(f"i(v{spice.node(pin)})" for pin in logic.inputs)]
    tstop = len(sides) * step
    lines += [spice.OPTIONS, ".control", "set wr_singlescale", f"save {' '.join(probes)}",
              f"tran {step / 2000:.6g} {tstop:.12g} 0 {step / 40:.6g}", f"wrdata tour.txt {' '.join(probes)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines), probes, nets, tstop


def _tour_figures(job, cell, logic, sides, data, nets):
    """({input: [F]}, {side: {node: V}}) from the tour's waves."""
    vdd, step = job.corner.vdd, SETTLE_NS * NS
    ramp = ramp_ns(QUICK_SLEW_NS) * NS
    time = data[0]
    outputs = dict(zip(cell.outputs, data[1:1 + len(cell.outputs)]))
    inner = dict(zip(nets, data[1 + len(cell.outputs):1 + len(cell.outputs) + len(nets)]))
    currents = dict(zip(logic.inputs, data[1 + len(cell.outputs) + len(nets):]))

    moves, settled = {pin: [] for pin in logic.inputs}, {}
    for k, side in enumerate(sides):
        end = (k + 1) * step - ramp
        shown = logic.shown(*side)
        for output, volts in outputs.items():
            level = measure.level_at(time, volts, end) / vdd
            if abs(level - shown[output]) > LEVEL_SHARE:
                raise MeasurementError(f"{cell.name} at {job.corner.name}: {output} is at {100 * level:.0f} % of the supply "
                                       f"in {condition(logic.levels(*side))}, not at {shown[output]}")
        settled[side] = {**{spice.node(output): measure.level_at(time, volts, end) for output, volts in outputs.items()},
                         **{f"xdut.{net.lower()}": measure.level_at(time, volts, end) for net, volts in inner.items()}}
        if k == 0:
            continue
        window = (time >= k * step - ramp) & (time <= end)
        for at, pin in enumerate(logic.inputs):
            if side.vector[at] != sides[k - 1].vector[at]:
                farads = abs(measure.charge(time[window], currents[pin][window])) / vdd
                moves[pin].append(farads)
    return moves, settled


# ---------------------------------------------------------------- leakage
def _leakage_deck(job, cell, logic, states, settled):
    vdd = job.corner.vdd
    lines = spice.header(f"{cell.name} leakage", job.corner, job.netlist, supplies=False)
    prints = []
    for k, side in enumerate(states):
        nodes = {port: f"{spice.node(port)}_{k}" for port in cell.ports}
        lines.append(f"xs{k} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        lines.append(f"vvdd_{k} {nodes['VDD']} 0 {vdd:.9g}")
        lines.append(f"vvss_{k} {nodes['VSS']} 0 0")
        for pin, level in zip(logic.inputs, side.vector):
            lines.append(f"v{spice.node(pin)}_{k} {nodes[pin]} 0 {level * vdd:.9g}")
        for name, volts in settled[side].items():
            target = f"xs{k}.{name[5:]}" if name.startswith("xdut.") else f"{name}_{k}"
            lines.append(f".nodeset v({target})={volts:.6g}")
        prints.append(f"i(vvdd_{k})")
        prints += [f"v({spice.node(output)}_{k})" for output in cell.outputs]
    lines += [".option klu abstol=1e-15 vntol=1e-7 itl1=1000", ".control",
              f"option gmin={LEAKAGE_GMIN:g}", "op", *(f"print {name}" for name in prints), "quit", ".endc", ".end"]
    return "\n".join(lines)


def _leakage_figures(job, cell, logic, states, text):
    vdd = job.corner.vdd
    printed = {name.lower(): value for name, value in _PRINTED.findall(text)}
    found = []
    for k, side in enumerate(states):
        label = condition(logic.levels(*side))
        try:
            amperes = float(printed[f"i(vvdd_{k})"])
            levels = {output: float(printed[f"v({spice.node(output)}_{k})"]) / vdd for output in cell.outputs}
            if not all(math.isfinite(value) for value in (amperes, *levels.values())):
                raise ValueError
        except (KeyError, ValueError):
            raise MeasurementError(f"{cell.name} at {job.corner.name}: ngspice printed no operating point for {label}") from None
        shown = logic.shown(*side)
        for output, level in levels.items():
            if abs(level - shown[output]) > LEVEL_SHARE:
                raise MeasurementError(f"{cell.name} at {job.corner.name}: the operating point of {label} "
                                       f"loses its state ({output} at {100 * level:.0f} %)")
        watts = -amperes * vdd
        if watts < 0:
            raise MeasurementError(f"{cell.name} at {job.corner.name}: {label} draws {watts:.3g} W from VDD, less than nothing")
        found.append((label, watts))
    return found


# ---------------------------------------------------------------- one cell
def characterise_pins(job):
    cell = CELLS[job.cell]
    logic = Logic(cell)
    netlist = read_netlist(job.netlist, cell)
    sides = tour(logic)

    deck, probes, nets, tstop = _tour_deck(job, cell, logic, netlist, sides)
    spice.run(job.folder, "pins", deck)
    data = spice.read_table(job.folder / "tour.txt", 1 + len(probes), until=tstop)
    moves, settled = _tour_figures(job, cell, logic, sides, data, nets)
    (job.folder / "tour.txt").unlink()
    capacitance = capacitance_of(moves)

    states = logic.reachable()
    missing = [side for side in states if side not in settled]
    if missing:
        raise CharacteriseError(f"{cell.name}: the tour missed {condition(logic.levels(*missing[0]))}")
    text = spice.run(job.folder, "leakage", _leakage_deck(job, cell, logic, states, settled))
    leakage = _leakage_figures(job, cell, logic, states, text)

    lines = ["# pin move_fF", *(f"{pin} {farads * 1e15:.4f}" for pin, values in moves.items() for farads in values),
             "# state leakage_pW", *(f"{when.replace(' ', '')} {watts * 1e12:.4f}" for when, watts in leakage)]
    (job.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return PinResult(cell.name, capacitance, moves, leakage, greatest_state(leakage)[1])
