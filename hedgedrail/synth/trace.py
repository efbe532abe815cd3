# ---------------------------------------------------------------------------
# hedgedrail/synth/trace.py  --  reader and judge of Icarus handshake traces
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from .checks import code_text
from .covers import RESET
from .model import Event, SynthError

PAPER_ORDER = tuple("Ri+ Ro+ Ao+ csc0- Ai+ csc1- Ro- Ri- Ao- Ai- csc1+ csc0+".split())
MAX_ORDERS  = 20000       # orders tried for the changes of one time step

RUN     = re.compile(r"^run (?:seed (\d+)|(directed))$")
CHANGE  = re.compile(r"^(\d+) (\S+) ([01xz]) ([01xz])$")
END     = re.compile(r"^end (\d+) cycles$")
OVERLAP = re.compile(r"^(\d+) overlap (\S+) (\d+)$")
ERROR   = re.compile(r"^error (.+)$")

HIGH, LOW, SPACER = "10", "01", "00"


@dataclass(frozen=True)
class Change:
    time: int             # ps
    pair: str
    rails: str            # true rail, then false rail
    line: int


@dataclass(frozen=True)
class Trace:
    path: str
    run: str              # "seed N" or "directed"
    changes: tuple        # Change, in file order
    overlaps: tuple       # (latch, ps) of each time its S and R were high together
    end: tuple            # (cycles, line), or None
    error: tuple          # (message, line), or None


@dataclass(frozen=True)
class Verdict:
    cycles: int           # cycles closed, every event fired once more
    events: int
    homes: int            # returns to the marking
    sequences: tuple      # events of each cycle in firing order
    last_time: int        # ps
    overlaps: tuple       # (latch, ps), as the trace gives them


# ---------------------------------------------------------------- reader
def read_trace(path, pairs, latches=()):
    """The trace file of one run; every line must parse."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SynthError(f"{path}: no such file") from None
    except (UnicodeDecodeError, IsADirectoryError):
        raise SynthError(f"{path}: not a text file") from None
    numbered = [(number, raw.strip()) for number, raw in enumerate(lines, 1)
                if raw.strip() and not raw.strip().startswith("#")]
    if not numbered:
        raise SynthError(f"{path}: empty trace")

    first, text = numbered[0]
    found = RUN.match(text)
    if not found:
        raise SynthError(f"{path}:{first}: expected 'run seed N' or 'run directed', found '{text}'")
    run = "directed" if found[2] else f"seed {found[1]}"

    changes, overlaps, end, error = [], [], None, None
    last_time = 0
    for number, text in numbered[1:]:
        where = f"{path}:{number}"
        if end or error:
            raise SynthError(f"{where}: text after the {'end' if end else 'error'} line {(end or error)[1]}")

        timed = CHANGE.match(text) or OVERLAP.match(text)
        if timed:
            time = int(timed[1])
            if time < last_time:
                raise SynthError(f"{where}: time {time} ps runs back from {last_time} ps")
            last_time = time

        if found := CHANGE.match(text):
            pair = found[2]
            if pair not in pairs:
                raise SynthError(f"{where}: unknown pair {pair}; the pairs are {' '.join(pairs)}")
            changes.append(Change(time, pair, found[3] + found[4], number))
        elif found := OVERLAP.match(text):
            latch = found[2]
            if latch not in latches:
                raise SynthError(f"{where}: unknown latch {latch}; the latches are {' '.join(latches) or 'none'}")
            overlaps.append((latch, int(found[3])))
        elif found := END.match(text):
            end = (int(found[1]), number)
        elif found := ERROR.match(text):
            error = (found[1], number)
        else:
            raise SynthError(f"{where}: unparsed line '{text}'")

    return Trace(str(path), run, tuple(changes), tuple(overlaps), end, error)


# ---------------------------------------------------------------- judge
class _Violation(Exception):
    def __init__(self, change, message):
        super().__init__(message)
        self.change = change
        self.message = message
        self.context = None


@dataclass
class _Run:
    """Progress through the trace: the reset phase, then states of the graph."""
    phase: str                        # "start", "reset", "release" or "running"
    state: str                        # None until RST leaves its high word
    values: dict                      # pair: rails
    left: dict                        # pair in the spacer: the code it left
    fired: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)
    closed: list = field(default_factory=list)     # index in fired of each cycle's last event
    homes: int = 0

    def copy(self):
        return _Run(self.phase, self.state, dict(self.values), dict(self.left), list(self.fired),
                    dict(self.counts), list(self.closed), self.homes)


class _Judge:
    def __init__(self, analysis, order):
        self.analysis = analysis
        self.graph = analysis.graph
        self.signals = analysis.signals
        self.order = order
        self.events = sorted({str(event) for events in analysis.enabled.values() for event in events})
        self.home = dict(zip(self.signals, analysis.codes[self.graph.marking]))

    def where(self, run):
        if run.state is None:
            return f"reset phase, RST {run.values.get(RESET, 'unseen')}"
        code = "".join(_code_of(run.values.get(signal)) for signal in self.signals)
        return f"state {run.state}, code {code} of {' '.join(self.signals)}"

    def step(self, run, change):
        context = self.where(run)
        try:
            self.judged(run, change)
        except _Violation as violation:
            violation.context = violation.context or context
            raise

    def judged(self, run, change):
        pair, rails = change.pair, change.rails
        old = run.values.get(pair)
        if rails == "11":
            raise _Violation(change, f"{pair} holds the illegal word 11")
        if rails == old:
            raise _Violation(change, f"{pair} repeats its word {rails}")

        if run.phase == "start":
            self.start(run, change)
        elif pair == RESET:
            self.reset(run, change)
        elif run.phase == "reset":
            if pair in self.analysis.graph.inputs and rails != LOW:
                raise _Violation(change, f"{pair} is {rails}, not low, while RST is high")
        else:
            self.event(run, change, old)
        run.values[pair] = rails

    def start(self, run, change):
        if change.pair == RESET:
            if change.time != 0 or change.rails != HIGH:
                raise _Violation(change, f"the run starts with RST {change.rails} at {change.time} ps, "
                                         f"not high at 0 ps")
            run.phase = "reset"
        elif change.pair in self.graph.inputs and change.rails != LOW:
            raise _Violation(change, f"{change.pair} is {change.rails}, not low, while RST is high")

    def reset(self, run, change):
        if run.phase == "reset" and change.rails != SPACER:
            raise _Violation(change, f"RST leaves its high word for {change.rails}, not the spacer")
        if run.phase == "reset":
            wrong = [f"{signal} {run.values.get(signal, 'unseen')}" for signal in self.signals
                     if run.values.get(signal) != (HIGH if self.home[signal] else LOW)]
            if wrong:
                raise _Violation(change, f"RST is released with {', '.join(wrong)}, not the code "
                                         f"{code_text(self.home[signal] for signal in self.signals)} "
                                         f"of the initial state {self.graph.marking}")
            run.phase, run.state = "release", self.graph.marking
        elif run.phase == "release" and change.rails == LOW:
            run.phase = "running"
        else:
            raise _Violation(change, f"RST goes to {change.rails} after its release")

    def event(self, run, change, old):
        pair, rails = change.pair, change.rails
        if "x" in rails or "z" in rails:
            raise _Violation(change, f"{pair} is {rails} after RST is released")

        if rails == SPACER:
            event = Event(pair, old == LOW)
            if event not in self.analysis.enabled[run.state]:
                raise _Violation(change, f"{pair} leaves {old} for the spacer, but {event} is not enabled")
            run.left[pair] = old
            return

        if old != SPACER:
            raise _Violation(change, f"{pair} goes from {old} to {rails} without the spacer")
        before = run.left.pop(pair)
        event = Event(pair, rails == HIGH)
        if before == rails:
            raise _Violation(change, f"{pair} returns from the spacer to {rails}, "
                                     f"a withdrawn {Event(pair, rails == LOW)}")
        target = dict(self.analysis.successors[run.state]).get(event)
        if target is None:
            raise _Violation(change, f"{event} is not enabled")

        run.state = target
        run.fired.append(str(event))
        run.counts[str(event)] = run.counts.get(str(event), 0) + 1
        if target == self.graph.marking:
            run.homes += 1
        if min(run.counts.get(name, 0) for name in self.events) > len(run.closed):
            run.closed.append(len(run.fired))
            if self.order:
                self.check_order(run, change)

    def check_order(self, run, change):
        start = run.closed[-2] if len(run.closed) > 1 else 0
        sequence = tuple(run.fired[start:run.closed[-1]])
        if sequence != tuple(self.order):
            raise _Violation(change, f"cycle {len(run.closed)} runs {' '.join(sequence)}, "
                                     f"not {' '.join(self.order)}")

    # One time step at a time: its changes may be taken in any order that
    # keeps each pair's own changes in file order. The file order is tried
    # first, and its violation is the one reported when no order passes.
    def group(self, run, changes):
        trial = run.copy()
        try:
            for change in changes:
                self.step(trial, change)
            return trial
        except _Violation as first:
            found = self.search(run, changes, [0])
            if found is None:
                raise first
            return found

    def search(self, run, changes, tried):
        if not changes:
            return run
        tried[0] += 1
        if tried[0] > MAX_ORDERS:
            violation = _Violation(changes[0], f"more than {MAX_ORDERS} orders of the changes at this time "
                                               f"step tried without a pass")
            violation.context = self.where(run)
            raise violation
        taken = set()
        for index, change in enumerate(changes):
            if change.pair in taken:
                continue
            taken.add(change.pair)
            trial = run.copy()
            try:
                self.step(trial, change)
            except _Violation:
                continue
            found = self.search(trial, changes[:index] + changes[index + 1:], tried)
            if found is not None:
                return found
        return None


def _code_of(rails):
    return {HIGH: "1", LOW: "0", SPACER: "-"}.get(rails, "?")


def judge(trace, analysis, order=None):
    """Verdict of a trace against the state graph; SynthError at the first violation.

    With order given, every cycle must fire exactly these events in turn.
    """
    if not analysis.ok:
        raise SynthError(f"{analysis.graph.path}: the state graph fails its checks")
    known = {str(event) for events in analysis.enabled.values() for event in events}
    unknown = [event for event in order or () if event not in known]
    if unknown:
        raise SynthError(f"the order names events that the graph lacks: {' '.join(unknown)}")

    judging = _Judge(analysis, tuple(order) if order else None)
    run = _Run("start", None, {}, {})
    changes = trace.changes
    start = 0
    try:
        while start < len(changes):
            stop = start
            while stop < len(changes) and changes[stop].time == changes[start].time:
                stop += 1
            run = judging.group(run, changes[start:stop])
            start = stop
    except _Violation as violation:
        change = violation.change
        raise SynthError(f"{trace.path}:{change.line}: at {change.time} ps, {violation.message} "
                         f"({violation.context})") from None

    last = changes[-1] if changes else None
    end_line = trace.end[1] if trace.end else (last.line + 1 if last else 2)
    where = f"{trace.path}:{end_line}"
    if trace.error:
        raise SynthError(f"{trace.path}:{trace.error[1]}: the run stopped with: {trace.error[0]}")
    if run.state is None:
        raise SynthError(f"{where}: the trace ends before RST is released")
    if run.state != analysis.graph.marking or run.left:
        spacer = f", {' '.join(sorted(run.left))} in the spacer" if run.left else ""
        raise SynthError(f"{where}: the trace ends in {judging.where(run)}{spacer}, before cycle "
                         f"{len(run.closed) + 1} closes")
    if run.phase != "running":
        raise SynthError(f"{where}: the trace ends with RST in the spacer")
    if not trace.end:
        raise SynthError(f"{where}: no end line; the run did not finish")
    if trace.end[0] != len(run.closed):
        raise SynthError(f"{where}: the testbench counts {trace.end[0]} cycles, the graph {len(run.closed)}")
    if not run.closed:
        raise SynthError(f"{where}: no cycle closes")

    sequences = tuple(tuple(run.fired[start:stop]) for start, stop in zip([0] + run.closed[:-1], run.closed))
    return Verdict(cycles=len(run.closed), events=len(run.fired), homes=run.homes, sequences=sequences,
                   last_time=last.time, overlaps=trace.overlaps)


def pairs_of(analysis):
    return analysis.signals + (RESET,)


def latches_of(analysis):
    """Signals of the graph that an RS latch holds."""
    return analysis.graph.non_inputs


def overlap_text(overlaps):
    """Count and longest S and R overlap of each latch, as one line."""
    if not overlaps:
        return "no latch with S and R high together"
    lengths = {}
    for latch, length in overlaps:
        lengths.setdefault(latch, []).append(length)
    return ", ".join(f"{latch} S and R high together {len(found)}x, longest {max(found)} ps"
                     for latch, found in lengths.items())
