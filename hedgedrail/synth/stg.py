# ---------------------------------------------------------------------------
# hedgedrail/synth/stg.py  --  signal transition graphs expanded to state graphs
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from .model import SynthError

EVENT     = re.compile(r"^([A-Za-z_]\w*)([+-])$")
PLACE     = re.compile(r"^<([^,<>]+),([^,<>]+)>$")
MAX_STATE = 100000


@dataclass(frozen=True)
class SignalGraph:
    path: str
    model: str
    inputs: tuple
    outputs: tuple
    internal: tuple
    arcs: tuple           # (node, node) in file order; a node is a transition or a place
    marking: tuple        # marked places; an implicit place is the arc (transition, transition)


# ---------------------------------------------------------------- reader
def read_stg(path):
    """The .graph form of the astg format, with implicit places written <a+,b-> in the marking."""
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{path}: no such file")
    model, classes, arcs, marking = "", {"inputs": (), "outputs": (), "internal": ()}, [], None
    section, ended = "", False

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if ended:
            raise SynthError(f"{where}: text after .end")
        words = line.split()
        keyword = words[0]
        if keyword == ".model":
            model = " ".join(words[1:])
        elif keyword[1:] in classes and keyword.startswith("."):
            classes[keyword[1:]] += tuple(words[1:])
        elif keyword == ".graph":
            section = "graph"
        elif keyword == ".marking":
            marking = _marking(line, where)
        elif keyword == ".end":
            ended = True
        elif keyword.startswith("."):
            raise SynthError(f"{where}: directive {keyword} is not read")
        elif section != "graph":
            raise SynthError(f"{where}: an arc before .graph")
        elif len(words) < 2:
            raise SynthError(f"{where}: an arc line needs a source and at least one target")
        else:
            arcs += [(words[0], target) for target in words[1:]]

    if not ended:
        raise SynthError(f"{path}: no .end")
    if marking is None:
        raise SynthError(f"{path}: no .marking")
    graph = SignalGraph(str(path), model, classes["inputs"], classes["outputs"], classes["internal"],
                        tuple(arcs), marking)
    _check(graph)
    return graph


def _marking(line, where):
    inside = re.fullmatch(r"\.marking\s*\{(.*)\}", line)
    if not inside:
        raise SynthError(f"{where}: .marking must be written {{ place ... }}")
    places = []
    for word in re.findall(r"<[^>]*>|[^\s<>]+", inside.group(1)):
        implicit = PLACE.match(word)
        places.append((implicit.group(1).strip(), implicit.group(2).strip()) if implicit else word)
    return tuple(places)


def _check(graph):
    signals = graph.inputs + graph.outputs + graph.internal
    if len(set(signals)) != len(signals):
        raise SynthError(f"{graph.path}: a signal is declared twice")
    for node in {node for arc in graph.arcs for node in arc}:
        event = EVENT.match(node)
        if event and event.group(1) not in signals:
            raise SynthError(f"{graph.path}: transition {node} of an undeclared signal")
    for place in graph.marking:
        if isinstance(place, tuple) and place not in graph.arcs:
            raise SynthError(f"{graph.path}: marked place <{place[0]},{place[1]}> is no arc between transitions")


# ---------------------------------------------------------------- token game
def _places(graph):
    """(preset, postset) of every transition, over explicit and implicit places."""
    transitions = {node for arc in graph.arcs for node in arc if EVENT.match(node)}
    preset = {transition: set() for transition in transitions}
    postset = {transition: set() for transition in transitions}
    for source, target in graph.arcs:
        if source in transitions and target in transitions:
            postset[source].add((source, target))
            preset[target].add((source, target))
        elif source in transitions:
            postset[source].add(target)
        elif target in transitions:
            preset[target].add(source)
        else:
            raise SynthError(f"{graph.path}: arc {source} {target} joins two places")
    return preset, postset


def expand(graph):
    """(states in breadth-first order, arcs (state, event, state)) of the safe net from its marking."""
    preset, postset = _places(graph)
    start = frozenset(graph.marking)
    names, order, arcs = {start: "s0"}, [start], []
    for marking in order:
        for transition in sorted(preset):
            if not preset[transition] <= marking:
                continue
            after = (marking - preset[transition])
            if after & postset[transition]:
                raise SynthError(f"{graph.path}: firing {transition} puts a second token on a place; the net is not safe")
            after = frozenset(after | postset[transition])
            if after not in names:
                if len(names) >= MAX_STATE:
                    raise SynthError(f"{graph.path}: more than {MAX_STATE} states")
                names[after] = f"s{len(names)}"
                order.append(after)
            arcs.append((names[marking], transition, names[after]))
    return [names[marking] for marking in order], arcs


def state_graph_text(graph, generator):
    """The .state graph form of the expanded net."""
    states, arcs = expand(graph)
    lines = [f"# generated by {generator}; do not edit",
             f".model {graph.model}"]
    for name, signals in (("inputs", graph.inputs), ("outputs", graph.outputs), ("internal", graph.internal)):
        if signals:
            lines.append(f".{name} {' '.join(signals)}")
    lines.append(".state graph")
    lines += [f"{source} {event} {target}" for source, event, target in arcs]
    lines += [f".marking {{{states[0]}}}", ".end"]
    return "\n".join(lines) + "\n"
