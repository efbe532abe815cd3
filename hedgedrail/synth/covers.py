# ---------------------------------------------------------------------------
# hedgedrail/synth/covers.py  --  set, reset and next-state covers
# ---------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .model import SynthError, cover_text

MAX_CUBES = 4
LINE      = re.compile(r"^(Set|Reset)\((\w+)\)\s*=\s*(.*)$")
LITERAL   = re.compile(r"^(\w+)_([TF])$")


@dataclass(frozen=True)
class Regions:
    """Reachable states of one signal, by what it does there."""
    rising: frozenset      # excitation region of z+
    falling: frozenset     # excitation region of z-
    high: frozenset        # quiescent with z = 1
    low: frozenset         # quiescent with z = 0


def regions(analysis, signal):
    index = analysis.signals.index(signal)
    rising, falling, high, low = set(), set(), set(), set()
    for state in analysis.reachable:
        events = {(event.signal, event.rising) for event in analysis.enabled[state]}
        if (signal, True) in events:
            rising.add(state)
        elif (signal, False) in events:
            falling.add(state)
        elif analysis.codes[state][index]:
            high.add(state)
        else:
            low.add(state)
    return Regions(frozenset(rising), frozenset(falling), frozenset(high), frozenset(low))


# ---------------------------------------------------------------- cubes
def covers_code(cover, code, signals):
    return any(all(code[signals.index(signal)] == value for signal, value in cube) for cube in cover)


def _cubes(signals):
    """Every cube over the signals, fewest literals first."""
    choices = [((signal, None), (signal, 1), (signal, 0)) for signal in signals]
    cubes = [tuple(literal for literal in pick if literal[1] is not None) for pick in itertools.product(*choices)]
    return sorted(cubes, key=len)


def _function(analysis, on_states, off_states):
    on = {analysis.codes[state] for state in on_states}
    off = {analysis.codes[state] for state in off_states}
    if on & off:
        raise SynthError(f"{analysis.graph.path}: a code lies in both the on-set and the off-set; the graph lacks CSC")
    return on, off


def entries(analysis, cover):
    """Arcs (state, event, state) that leave a state outside the cover for one inside it."""
    signals = analysis.signals
    found = []
    for state in sorted(analysis.reachable):
        if covers_code(cover, analysis.codes[state], signals):
            continue
        for event, target in analysis.successors[state]:
            if covers_code(cover, analysis.codes[target], signals):
                found.append((state, event, target))
    return found


def cover_problems(analysis, cover, on_states, off_states, monotonic):
    """Why cover is not a correct (and, if asked, monotonic) cover of on_states; empty when it is."""
    signals = analysis.signals
    problems = []
    missed = sorted(state for state in on_states if not covers_code(cover, analysis.codes[state], signals))
    if missed:
        problems.append(f"misses excitation states {' '.join(missed)}")
    extra = sorted(state for state in off_states if covers_code(cover, analysis.codes[state], signals))
    if extra:
        problems.append(f"covers states {' '.join(extra)}, where the opposite function is required")
    if monotonic:
        bad = [f"{source} {event} {target}" for source, event, target in entries(analysis, cover)
               if target not in on_states]
        if bad:
            problems.append("breaks the Monotonic Cover Condition, entered by " + ", ".join(bad))
    return problems


def minimise(analysis, on_states, off_states, monotonic):
    """Fewest cubes, then fewest literals, covering on_states and no off state; unreachable codes are free."""
    signals = analysis.signals
    on, off = _function(analysis, on_states, off_states)
    implicants = [cube for cube in _cubes(signals)
                  if not any(covers_code((cube,), code, signals) for code in off)
                  and any(covers_code((cube,), code, signals) for code in on)]
    if not monotonic:
        # a least cover without the condition needs prime implicants only
        found = set(implicants)
        implicants = [cube for cube in implicants
                      if not any(cube[:index] + cube[index + 1:] in found for index in range(len(cube)))]

    for count in range(1, MAX_CUBES + 1):
        best = None
        for cover in itertools.combinations(implicants, count):
            if not all(covers_code(cover, code, signals) for code in on):
                continue
            if monotonic and any(target not in on_states for _, _, target in entries(analysis, cover)):
                continue
            cost = sum(len(cube) for cube in cover)
            if best is None or cost < best[0]:
                best = (cost, cover)
        if best:
            return _ordered(best[1], signals)
    raise SynthError(f"{analysis.graph.path}: no cover of up to {MAX_CUBES} cubes meets the conditions")


def _ordered(cover, signals):
    cubes = [tuple(sorted(cube, key=lambda literal: signals.index(literal[0]))) for cube in cover]
    return tuple(sorted(cubes, key=lambda cube: [(signals.index(signal), -value) for signal, value in cube]))


# ---------------------------------------------------------------- functions of a signal
def set_reset(analysis, signal):
    """(on states, off states) of Set(z) and of Reset(z)."""
    region = regions(analysis, signal)
    return ((region.rising, region.falling | region.low),
            (region.falling, region.rising | region.high))


def derive(analysis):
    """{signal: (Set cover, Reset cover)} of every non-input signal, monotonic."""
    found = {}
    for signal in analysis.graph.non_inputs:
        (set_on, set_off), (reset_on, reset_off) = set_reset(analysis, signal)
        found[signal] = (minimise(analysis, set_on, set_off, True), minimise(analysis, reset_on, reset_off, True))
    return found


def next_state(analysis):
    """{signal: cover of Nxt(z)} for the complex gates; literals of value 0 are bubbles."""
    found = {}
    for signal in analysis.graph.non_inputs:
        region = regions(analysis, signal)
        found[signal] = minimise(analysis, region.rising | region.high, region.falling | region.low, False)
    return found


def check(analysis, covers):
    """{(signal, 'Set' or 'Reset'): [problems]} of given covers; every non-input signal must have both."""
    found = {}
    for signal in analysis.graph.non_inputs:
        if signal not in covers:
            found[(signal, "Set")] = ["no cover given"]
            continue
        for name, cover, (on_states, off_states) in zip(("Set", "Reset"), covers[signal], set_reset(analysis, signal)):
            problems = cover_problems(analysis, cover, on_states, off_states, True)
            if problems:
                found[(signal, name)] = problems
    return found


# ---------------------------------------------------------------- reset input
# The reset input is dual-rail. RST_T is OR-ed into the folded covers, which
# force each latch to its value in the marking, and RST_F is AND-ed into every
# product of the opposite covers, so that while RST is high no latch is set
# and reset together at any code of the signals.
RESET = "RST"
FOLDS = {("Ro", "reset"), ("Ao", "reset"), ("csc0", "set"), ("csc1", "set")}


def fold_reset(covers, folds=FOLDS, reset=RESET):
    """{signal: (Set cover, Reset cover)} with the reset input folded in."""
    folded = {}
    for signal, pair in covers.items():
        changed = []
        for direction, opposite, cover in (("set", "reset", pair[0]), ("reset", "set", pair[1])):
            if (signal, direction) in folds:
                cover = cover + (((reset, 1),),)
            elif (signal, opposite) in folds:
                cover = tuple(cube + ((reset, 0),) for cube in cover)
            changed.append(cover)
        folded[signal] = tuple(changed)
    return folded


def evaluate(cover, values):
    return any(all(values[signal] == value for signal, value in cube) for cube in cover)


def _codes(signals):
    for code in itertools.product((0, 1), repeat=len(signals)):
        yield "".join(map(str, code)), dict(zip(signals, code))


def reset_problems(signals, folded, initial, reset=RESET):
    """(signal, code, what) at every code where, with the reset high, a latch is not forced to initial[signal]."""
    found = []
    for code, values in _codes(signals):
        values[reset] = 1
        for signal, (set_cover, reset_cover) in folded.items():
            on = (evaluate(set_cover, values), evaluate(reset_cover, values))
            if all(on):
                found.append((signal, code, "set and reset together"))
            elif on != ((True, False) if initial[signal] else (False, True)):
                found.append((signal, code, f"not forced to {initial[signal]}"))
    return found


def reset_low_changes(signals, covers, folded, reset=RESET):
    """(signal, code) at every code where a folded cover with the reset low differs from the graph's cover."""
    found = []
    for code, values in _codes(signals):
        values[reset] = 0
        for signal in covers:
            if any(evaluate(before, values) != evaluate(after, values)
                   for before, after in zip(covers[signal], folded[signal])):
                found.append((signal, code))
    return found


# ---------------------------------------------------------------- covers file
def covers_text(covers, generator):
    lines = [f"# generated by {generator}; do not edit"]
    for signal, (set_cover, reset_cover) in covers.items():
        lines += [f"Set({signal}) = {cover_text(set_cover)}", f"Reset({signal}) = {cover_text(reset_cover)}"]
    return "\n".join(lines) + "\n"


def read_covers(path, graph, extra=()):
    """{signal: (Set cover, Reset cover)} of a covers file, each line checked; extra inputs may be named too."""
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{path}: no such file")
    signals = graph.signals + tuple(extra)
    found = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        match = LINE.match(line)
        if not match:
            raise SynthError(f"{where}: not 'Set(signal) = cover' or 'Reset(signal) = cover'")
        name, signal, text = match.groups()
        if signal not in graph.non_inputs:
            raise SynthError(f"{where}: {signal} is not an output or internal signal of {graph.path}")
        cover = _parse_cover(text, signals, where)
        index = 0 if name == "Set" else 1
        pair = found.setdefault(signal, [None, None])
        if pair[index] is not None:
            raise SynthError(f"{where}: {name}({signal}) given twice")
        pair[index] = _ordered(cover, signals)
    for signal, pair in found.items():
        if None in pair:
            raise SynthError(f"{path}: {'Set' if pair[0] is None else 'Reset'}({signal}) missing")
    return {signal: tuple(found[signal]) for signal in graph.non_inputs if signal in found}


def _parse_cover(text, signals, where):
    if text.strip() == "0":
        return ()
    cover = []
    for term in text.split("+"):
        cube = []
        for word in term.split():
            literal = LITERAL.match(word)
            if not literal or literal.group(1) not in signals:
                raise SynthError(f"{where}: {word!r} is not a rail x_T or x_F of a signal")
            cube.append((literal.group(1), 1 if literal.group(2) == "T" else 0))
        if not cube or len({signal for signal, _ in cube}) != len(cube):
            raise SynthError(f"{where}: term {term.strip()!r} is empty or names a signal twice")
        cover.append(tuple(cube))
    return tuple(cover)
