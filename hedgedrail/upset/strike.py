# ---------------------------------------------------------------------------
# hedgedrail/upset/strike.py  --  one strike on one node, and its verdict
# ---------------------------------------------------------------------------
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hedgedrail.characterise import spice
from hedgedrail.characterise.errors import CharacteriseError, MeasurementError
from hedgedrail.catalogue import CELLS

# ---------------------------------------------------------------- timing and pulse
FIRST_S     = 0.1e-9       # first input change
CHANGE_S    = 0.5e-9       # between input changes
RAMP_S      = 50e-12       # input edge
SETTLE_S    = 2.0e-9       # last input change to the strike
AFTER_S     = 2.0e-9       # strike to verdict
RISE_S      = 5e-12        # tr of the double exponential
FALL_S      = 50e-12       # tf of the double exponential
LOAD_F      = 5e-15        # on each output, about one library input
STEP_S      = 10e-12       # largest time step of every strike run
SET_SHARE   = 0.02         # of VDD: how close a state node must sit to its rail
CHARGE_TOL  = 0.01         # injected charge against ngspice's integral

# Solver settings, tried in order on a time step too small. The first is the
# characteriser's. The 3.33 um keeper devices of hdr_csr_1 stop some strikes
# of 60 to 500 fC with it, at a node 2 to 3 V past the supply, and every
# setting tried failed on at least one such strike, so a run falls back.
SOLVERS     = (".option method=gear reltol=1e-4 chgtol=1e-17",
               ".option method=gear reltol=1e-3 chgtol=1e-17",
               ".option method=gear reltol=1e-3 chgtol=1e-16")
STOPPED     = "timestep too small"

DISCHARGE   = "discharge"
CHARGE      = "charge"


@dataclass(frozen=True)
class Deck:
    """What every run of one cell at one corner shares."""
    cell: str
    prelude: tuple        # lines that bring in models, temperature and the cell
    vdd: float
    step: float = STEP_S


@dataclass(frozen=True)
class Outcome:
    charge_fc: float
    measured_fc: float
    upset: bool           # a state node on the wrong side of VDD / 2 at the verdict
    crossed: bool         # an output crossed VDD / 2 after the strike
    both_high: bool       # both outputs of a pair above VDD / 2 together
    solver: int = 0       # index into SOLVERS of the setting that ran

    @property
    def verdict(self):
        return "upset" if self.upset else "glitch" if self.crossed else "clean"


# ---------------------------------------------------------------- timeline
def strike_time(state):
    return FIRST_S + CHANGE_S * (len(state.steps) - 2) + SETTLE_S if len(state.steps) > 1 else SETTLE_S


def end_time(state):
    return strike_time(state) + AFTER_S


def input_sources(cell, state, vdd):
    """One PWL source per input pin, changing at each step of the state."""
    lines = []
    for pin in CELLS[cell].inputs:
        levels = [step[pin] for step in state.steps]
        times, volts = [0.0], [levels[0] * vdd]
        for index, level in enumerate(levels[1:]):
            if level == levels[index]:
                continue
            centre = FIRST_S + CHANGE_S * index
            times += [centre - RAMP_S / 2, centre + RAMP_S / 2]
            volts += [levels[index] * vdd, level * vdd]
        points = " ".join(f"{time:.12g} {volt:.9g}" for time, volt in zip(times, volts))
        wave = f"pwl({points})" if len(times) > 1 else f"dc {volts[0]:.9g}"
        lines.append(f"v{spice.node(pin)} {spice.node(pin)} 0 {wave}")
    return lines


def probe(node, cell):
    """The ngspice vector of a cell node: outputs at the top, inner nets inside xdut."""
    ports = CELLS[cell].ports
    return f"v({spice.node(node)})" if node in ports else f"v(xdut.{node.lower()})"


def direction(polarity, level):
    """Strike sense from the node's diffusion, and for n+ and p+ from its level."""
    if polarity == "n":
        return DISCHARGE
    if polarity == "p":
        return CHARGE
    if polarity == "np":
        return DISCHARGE if level else CHARGE
    raise CharacteriseError(f"node polarity {polarity!r} is not n, p or np")


# ---------------------------------------------------------------- deck
def pulse(charge, at):
    """EXP parameters of a strike of charge fC at time at; both delays are at."""
    peak = charge * 1e-15 / (FALL_S - RISE_S)
    return f"0 {peak:.9g} {at:.9g} {RISE_S:.6g} {at:.9g} {FALL_S:.6g}"


def circuit_lines(deck, case, state, strike=None):
    """The circuit of one state; strike is (node, sense, charge in fC) or None for the settling run."""
    cell = CELLS[deck.cell]
    title = f"* {deck.cell} {case.name} {state.name}"
    lines = [title + (f", {strike[1]} of {strike[0]} with {strike[2]:.6g} fC" if strike else ", no strike"),
             *deck.prelude, SOLVERS[0],
             f"vvdd vdd 0 {deck.vdd:.9g}", "vvss vss 0 0",
             *input_sources(deck.cell, state, deck.vdd),
             f"xdut {' '.join(spice.node(port) for port in cell.ports)} {deck.cell}"]
    lines += [f"c{spice.node(pin)} {spice.node(pin)} 0 {LOAD_F:.6g}" for pin in cell.outputs]
    if strike:
        node, sense, charge = strike
        target = probe(node, deck.cell)[2:-1]
        ends = f"{target} 0" if sense == DISCHARGE else f"0 {target}"
        lines.append(f"iinj {ends} exp({pulse(charge, strike_time(state))})")
    return lines


def run_lines(deck, state, nodes, struck):
    """Control lines of one run that writes the waves of nodes, and with struck the injected charge."""
    vectors = [probe(node, deck.cell) for node in nodes] + (["@iinj[current]"] if struck else [])
    at, end = strike_time(state), end_time(state)
    lines = [f"save {' '.join(vectors)}", f"tran 1p {end:.9g} 0 {deck.step:.6g}"]
    if struck:
        lines.append(f"meas tran qinj integ @iinj[current] from={at:.9g} to={end:.9g}")
    return lines + ["set wr_singlescale", f"wrdata strike.txt {' '.join(vectors)}"]


def deck_text(deck, case, state, nodes, strike=None):
    """The batch deck of one run."""
    lines = [*circuit_lines(deck, case, state, strike),
             ".control", *run_lines(deck, state, nodes, bool(strike)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
def settle(deck, case, state, nodes, folder):
    """Voltage of every node just before the strike, with the held state checked."""
    spice.run(folder, "settle", deck_text(deck, case, state, nodes))
    data = spice.read_table(Path(folder) / "strike.txt", 1 + len(nodes), until=end_time(state))
    before = np.flatnonzero(data[0] <= strike_time(state))[-1]
    volts = {node: float(data[1 + index, before]) for index, node in enumerate(nodes)}
    for node, level in state.levels.items():
        if node not in volts:
            raise CharacteriseError(f"{deck.cell} {case.name} {state.name}: state node {node} is not struck")
        if abs(volts[node] - level * deck.vdd) > SET_SHARE * deck.vdd:
            raise MeasurementError(f"{deck.cell} {case.name} {state.name}: {node} sits at {volts[node]:.3f} V "
                                   f"before the strike, not at {level}")
    return volts


class Striker:
    """Strikes of one node in one held state, served by one ngspice session.

    The session starts with the first strike's charge in its circuit. Every
    strike then sets the solver and the pulse again, so each run is the one a
    fresh deck of that charge would give.
    """

    def __init__(self, deck, case, state, node, sense, folder):
        self.deck, self.case, self.state = deck, case, state
        self.node, self.sense = node, sense
        self.folder = Path(folder)
        self.watched = list(dict.fromkeys([*state.levels, *case.outputs]))
        self.session = None

    def _start(self, charge):
        circuit = circuit_lines(self.deck, self.case, self.state, (self.node, self.sense, charge))
        self.session = spice.Session(self.folder, "strike", "\n".join([*circuit, ".end"]))

    def strike(self, charge):
        """Outcome of one strike of charge fC."""
        saves, *lines = run_lines(self.deck, self.state, self.watched, True)
        if self.session is None:
            self._start(charge)
            lines.insert(0, saves)
        alter = f"alter @iinj[exp] = [ {pulse(charge, strike_time(self.state))} ]"
        (self.folder / "strike.txt").unlink(missing_ok=True)
        for solver in range(len(SOLVERS)):
            try:
                log = self.session.command([SOLVERS[solver].lstrip("."), alter, *lines, "destroy all"])
                break
            except CharacteriseError as error:
                if STOPPED not in str(error).lower() or solver == len(SOLVERS) - 1:
                    raise
        measured = spice.printed(log, ["qinj"], f"{self.folder}")["qinj"] * 1e15
        if abs(measured - charge) > CHARGE_TOL * charge:
            raise MeasurementError(f"{self.folder}: ngspice integrates {measured:.6g} fC "
                                   f"for a strike of {charge:.6g} fC")

        data = spice.read_table(self.folder / "strike.txt", 2 + len(self.watched), until=end_time(self.state))
        outcome = judge(data, self.watched, self.state, self.case.outputs, strike_time(self.state), self.deck.vdd,
                        charge, measured)
        return dataclasses.replace(outcome, solver=solver)

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def strike(deck, case, state, node, sense, charge, folder):
    """Outcome of one strike of charge fC on node, in a session of its own."""
    with Striker(deck, case, state, node, sense, folder) as striker:
        return striker.strike(charge)


def judge(data, watched, state, outputs, at, vdd, charge, measured):
    """Verdict of one run from its waveforms (time first, then the watched nodes)."""
    half = vdd / 2
    after = data[0] >= at
    wave = {node: data[1 + index] for index, node in enumerate(watched)}

    upset = any((wave[node][-1] > half) != bool(level) for node, level in state.levels.items())
    crossed = any(((wave[pin][after] > half) != bool(state.levels[pin])).any() for pin in outputs)
    both_high = len(outputs) == 2 and bool(((wave[outputs[0]] > half) & (wave[outputs[1]] > half))[after].any())
    return Outcome(charge, measured, upset, crossed, both_high)
