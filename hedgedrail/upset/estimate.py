# ---------------------------------------------------------------------------
# hedgedrail/upset/estimate.py  --  critical charge from the keeper loop's saddle
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hedgedrail.characterise import spice
from hedgedrail.characterise.errors import CharacteriseError, MeasurementError
from hedgedrail.catalogue import CELLS

from . import strike
from .cases import State

# ---------------------------------------------------------------- sweep and ramp
SWEEP_V     = 1e-3         # step of the DC sweep of the struck node
RAMP_S      = 5e-12        # both loop nodes from the held state to the saddle
TAIL_S      = 100e-12      # end of the hold, averaged for the tail current
TAIL_SHARE  = 0.01         # of the estimate: charge the tail current may add over the hold


@dataclass(frozen=True)
class Estimate:
    node: str
    partner: str
    start_v: float         # struck node just before the ramp
    separatrix_v: float    # struck node at the saddle
    partner_v: float       # other loop node at the saddle
    charge_fc: float       # delivered to the struck node, held state to saddle
    tail_a: float          # source current at the end of the hold

    @property
    def capacitance_ff(self):
        return self.charge_fc / abs(self.separatrix_v - self.start_v)


# ---------------------------------------------------------------- separatrix
def crossing(opposing):
    """Fractional sample index where the opposing current first turns from positive to zero or below."""
    opposing = np.asarray(opposing, dtype=float)
    if opposing.ndim != 1 or opposing.size < 2 or not np.isfinite(opposing).all():
        raise CharacteriseError("the opposing current needs two or more finite samples")
    turns = np.flatnonzero((opposing[:-1] > 0) & (opposing[1:] <= 0))
    if not turns.size:
        raise MeasurementError("the cell never stops opposing the forced node, so the loop has no separatrix")
    index = turns[0]
    return index + opposing[index] / (opposing[index] - opposing[index + 1])


def separatrix(volts, opposing):
    """Forced node voltage at which the cell stops opposing the strike and starts to help it."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != np.shape(opposing):
        raise CharacteriseError(f"{volts.size} voltages against {np.size(opposing)} currents")
    return float(np.interp(crossing(opposing), np.arange(volts.size), volts))


def opposing_current(source_current, sense):
    """Current the forcing source must push in the strike's direction.

    ngspice gives the current from the forced node into the source, so a
    charge strike opposes with its negative.
    """
    if sense == strike.CHARGE:
        return -np.asarray(source_current, dtype=float)
    if sense == strike.DISCHARGE:
        return np.asarray(source_current, dtype=float)
    raise CharacteriseError(f"strike sense {sense!r} is not {strike.CHARGE} or {strike.DISCHARGE}")


# ---------------------------------------------------------------- decks
def _common(deck, state, title):
    cell = CELLS[deck.cell]
    lines = [title, *deck.prelude, strike.SOLVERS[0],
             f"vvdd vdd 0 {deck.vdd:.9g}", "vvss vss 0 0",
             *strike.input_sources(deck.cell, state, deck.vdd),
             f"xdut {' '.join(spice.node(port) for port in cell.ports)} {deck.cell}"]
    lines += [f"c{spice.node(pin)} {spice.node(pin)} 0 {strike.LOAD_F:.6g}" for pin in cell.outputs]
    return lines


def sweep_text(deck, case, state, node, partner, sense):
    """DC sweep of node from its held level by VDD in the strike's direction, inputs at their last step."""
    held = State(state.name, (state.steps[-1],), state.levels)
    start = state.levels[node] * deck.vdd
    stop = start + deck.vdd if sense == strike.CHARGE else start - deck.vdd
    step = SWEEP_V if stop > start else -SWEEP_V
    target, other = strike.probe(node, deck.cell), strike.probe(partner, deck.cell)

    lines = _common(deck, held, f"* {deck.cell} {case.name} {state.name}, DC sweep of {node} for a {sense}")
    lines += [f"vforce {target[2:-1]} 0 dc {start:.9g}",
              ".control", f"save {target} {other} i(vforce)",
              f"dc vforce {start:.9g} {stop:.9g} {step:.9g}",
              "set wr_singlescale", f"wrdata sweep.txt {target} {other} i(vforce)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_text(deck, case, state, node, partner, start, saddle):
    """Node and partner held at start, then ramped together to saddle at the strike time."""
    at, end = strike.strike_time(state), strike.end_time(state)
    target, other = strike.probe(node, deck.cell)[2:-1], strike.probe(partner, deck.cell)[2:-1]

    lines = _common(deck, state, f"* {deck.cell} {case.name} {state.name}, {node} and {partner} forced to the saddle")
    for name, where, index in (("vforce", target, 0), ("vhold", other, 1)):
        points = [(0.0, start[index]), (at, start[index]), (at + RAMP_S, saddle[index])]
        lines.append(f"{name} {where} 0 pwl({' '.join(f'{time:.12g} {volt:.9g}' for time, volt in points)})")
    lines += [".control", "save i(vforce)",
              f"tran 1p {end:.9g} 0 {deck.step:.6g}",
              f"meas tran qforce integ i(vforce) from={at:.9g} to={end:.9g}",
              f"meas tran tail avg i(vforce) from={end - TAIL_S:.9g} to={end:.9g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
def saddle(deck, case, state, node, partner, sense, folder):
    """(node, partner) voltages where the forced DC sweep finds the loop's unstable point."""
    spice.run(folder, "sweep", sweep_text(deck, case, state, node, partner, sense))
    data = spice.read_table(Path(folder) / "sweep.txt", 4)
    try:
        position = crossing(opposing_current(data[3], sense))
    except MeasurementError as error:
        raise MeasurementError(f"{deck.cell} {case.name} {state.name}, {sense} of {node}: {error}") from None
    indices = np.arange(data.shape[1])
    return float(np.interp(position, indices, data[1])), float(np.interp(position, indices, data[2]))


def estimate(deck, case, state, node, partner, sense, folder):
    """Charge that takes node and partner from the held state to the saddle of their loop.

    Both nodes are forced, so the keeper conducts only during the ramp and
    not at the saddle. The charge the keeper drains while the partner falls
    in a real strike is left out, so the estimate reads low.
    """
    folder = Path(folder)
    if node == partner or {node, partner} - set(state.levels):
        raise CharacteriseError(f"{node} and {partner} are not two state nodes of {case.name} {state.name}")

    point = saddle(deck, case, state, node, partner, sense, folder / "sweep")
    held = strike.settle(deck, case, state, [node, partner], folder / "settle")
    start = (held[node], held[partner])
    moved = point[0] - start[0]
    if (moved > 0) != (sense == strike.CHARGE):
        raise MeasurementError(f"{deck.cell} {case.name} {state.name}: the saddle at {point[0]:.4f} V lies against "
                               f"a {sense} of {node} from {start[0]:.4f} V")

    log = spice.run(folder / "ramp", "ramp", ramp_text(deck, case, state, node, partner, start, point))
    figures = spice.printed(log, ["qforce", "tail"], f"{folder / 'ramp'}")
    charge = -figures["qforce"] if sense == strike.CHARGE else figures["qforce"]
    if charge <= 0:
        raise MeasurementError(f"{folder}: forcing {node} to the saddle took {charge * 1e15:.4g} fC")

    hold = strike.end_time(state) - strike.strike_time(state)
    if abs(figures["tail"]) * hold > TAIL_SHARE * charge:
        raise MeasurementError(f"{folder}: {figures['tail']:.3g} A still flows at the end of the hold, "
                               f"so the saddle at {point[0]:.4f} V is not a rest point")
    return Estimate(node, partner, start[0], point[0], point[1], charge * 1e15, figures["tail"])
