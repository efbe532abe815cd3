# ---------------------------------------------------------------------------
# hedgedrail/synth/checks.py  --  state graph enumeration and property checks
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .model import StateGraph

PROPERTIES = ("consistency", "determinism", "output persistence", "CSC", "reachability", "deadlock")


@dataclass(frozen=True)
class Analysis:
    graph: StateGraph
    signals: tuple
    reachable: frozenset
    codes: dict           # reachable state: tuple of 0/1 in signals order
    enabled: dict         # state: frozenset of Event
    successors: dict      # state: tuple of (Event, target), file order
    problems: dict        # property: list of messages, in PROPERTIES order

    def passed(self, name):
        return not self.problems[name]

    @property
    def ok(self):
        return not any(self.problems.values())


def code_text(code):
    return "".join(str(value) for value in code)


def _where(arc):
    return f"line {arc.line}" if arc.line else f"arc {arc.source} {arc.event} {arc.target}"


# ---------------------------------------------------------------- enumeration
def _explore(graph, leaving, index):
    """Breadth-first order from the marking, and the parity of every signal in each state."""
    parity = {graph.marking: (0,) * len(index)}
    order = [graph.marking]
    for state in order:
        for arc in leaving[state]:
            if arc.target not in parity:
                flipped = list(parity[state])
                flipped[index[arc.event.signal]] ^= 1
                parity[arc.target] = tuple(flipped)
                order.append(arc.target)
    return order, parity


def _initial_values(order, parity, leaving, index):
    """Value of each signal in the marking, from its first arc in breadth-first order; None when it has none."""
    initial = [None] * len(index)
    for state in order:
        for arc in leaving[state]:
            i = index[arc.event.signal]
            if initial[i] is None:
                initial[i] = parity[state][i] ^ (0 if arc.event.rising else 1)
    return initial


# ---------------------------------------------------------------- properties
def _consistency(graph, codes, initial, index):
    problems = []
    used = {arc.event.signal for arc in graph.arcs}
    for signal, value in zip(graph.signals, initial):
        if value is None and signal in used:
            problems.append(f"{signal} has no arc from a reachable state, so its value is undefined")
        elif value is None:
            problems.append(f"{signal} has no arc, so its value is undefined")

    # Codes come from the breadth-first tree, so an arc that disagrees with
    # them is blamed, not the tree arc that reached the state first.
    for arc in graph.arcs:
        if arc.source not in codes:
            continue
        signal = arc.event.signal
        before = codes[arc.source]
        after = codes[arc.target]
        i = index[signal]
        faults = []
        if before[i] != (0 if arc.event.rising else 1):
            faults.append(f"leaves {arc.source} with {signal}={before[i]}")
        if after[i] != (1 if arc.event.rising else 0):
            faults.append(f"enters {arc.target} with {signal}={after[i]}")
        if faults:
            problems.append(f"{_where(arc)}: {arc.event} {' and '.join(faults)}")
        changed = [other for other, j in index.items() if other != signal and before[j] != after[j]]
        if changed:
            problems.append(f"{_where(arc)}: {arc.event} from {arc.source} to {arc.target} "
                            f"also changes {', '.join(changed)}")
    return problems


def _determinism(graph):
    grouped = {}
    for arc in graph.arcs:
        grouped.setdefault((arc.source, arc.event), []).append(arc)
    problems = []
    for (source, event), arcs in grouped.items():
        if len(arcs) > 1:
            targets = ", ".join(f"{arc.target} ({_where(arc)})" for arc in arcs)
            problems.append(f"{source} has {len(arcs)} arcs {event}, to {targets}")
    return problems


def _persistence(graph, reachable, leaving, enabled):
    non_inputs = set(graph.non_inputs)
    problems = []
    for state in graph.states:
        if state not in reachable:
            continue
        events = dict.fromkeys(arc.event for arc in leaving[state] if arc.event.signal in non_inputs)
        for event in events:
            # The other sense of the same signal is an inconsistency and is
            # reported there only.
            for arc in leaving[state]:
                if arc.event.signal != event.signal and event not in enabled[arc.target]:
                    problems.append(f"{_where(arc)}: {arc.event} from {state} to {arc.target} "
                                    f"disables {event}")
    return problems


def _complete_state_coding(graph, codes, enabled):
    non_inputs = set(graph.non_inputs)
    by_code = {}
    for state in graph.states:
        if state in codes:
            by_code.setdefault(codes[state], []).append(state)

    problems = []
    for code, states in by_code.items():
        outputs = {state: sorted((event for event in enabled[state] if event.signal in non_inputs), key=str)
                   for state in states}
        if len({frozenset(event.signal for event in events) for events in outputs.values()}) < 2:
            continue
        listed = ", ".join(f"{state} enables {' '.join(map(str, events)) or 'none'}"
                           for state, events in outputs.items())
        problems.append(f"code {code_text(code)} ({' '.join(graph.signals)}): {listed}")
    return problems


# ---------------------------------------------------------------- analysis
def analyse(graph):
    """Codes, enabled events and property problems of the states reachable from the marking."""
    index = {signal: i for i, signal in enumerate(graph.signals)}
    leaving = {state: [] for state in graph.states}
    for arc in graph.arcs:
        leaving[arc.source].append(arc)

    order, parity = _explore(graph, leaving, index)
    reachable = frozenset(order)
    initial = _initial_values(order, parity, leaving, index)
    codes = {state: tuple((initial[i] or 0) ^ parity[state][i] for i in range(len(index)))
             for state in graph.states if state in reachable}
    enabled = {state: frozenset(arc.event for arc in leaving[state]) for state in graph.states}
    successors = {state: tuple((arc.event, arc.target) for arc in leaving[state]) for state in graph.states}

    problems = {
        "consistency":        _consistency(graph, codes, initial, index),
        "determinism":        _determinism(graph),
        "output persistence": _persistence(graph, reachable, leaving, enabled),
        "CSC":                _complete_state_coding(graph, codes, enabled),
        "reachability":       [f"{state} is not reachable from {graph.marking}"
                               for state in graph.states if state not in reachable],
        "deadlock":           [f"{state} has no outgoing arc" for state in graph.states
                               if state in reachable and not leaving[state]],
    }
    return Analysis(graph=graph, signals=graph.signals, reachable=reachable, codes=codes,
                    enabled=enabled, successors=successors, problems=problems)
