# ---------------------------------------------------------------------------
# hedgedrail/synth/graph.py  --  reader of the astg .state graph form
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .model import Arc, Event, StateGraph, SynthError

EVENT   = re.compile(r"^(\S+)([+-])$")
MARKING = re.compile(r"^\{\s*([^\s{}]+)\s*\}$")
CLASSES = {".inputs": "an input", ".outputs": "an output", ".internal": "an internal signal"}


def _text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SynthError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SynthError(f"{path}: not a text file") from None
    except OSError as error:
        raise SynthError(f"{path}: {error.strerror}") from None


def read_state_graph(path):
    """The state graph of an astg file written in the .state graph form."""
    path = Path(path)
    lines = _text(path).splitlines()
    model = ""
    declared = {}             # signal: (class, line)
    arcs, seen = [], {}       # seen: (source, event, target): line
    marking = None            # (state, line)
    graph_line = end_line = None

    for number, raw in enumerate(lines, 1):
        text = raw.split("#", 1)[0].strip()
        words = text.split()
        if not words:
            continue
        where = f"{path}:{number}"
        keyword = words[0]

        if end_line:
            raise SynthError(f"{where}: text after .end (line {end_line})")

        # directives
        if keyword.startswith("."):
            if keyword == ".model":
                if model:
                    raise SynthError(f"{where}: a second .model")
                if len(words) != 2:
                    raise SynthError(f"{where}: .model needs exactly one name")
                model = words[1]
            elif keyword in CLASSES:
                if graph_line:
                    raise SynthError(f"{where}: {keyword} after .state graph (line {graph_line})")
                kind = CLASSES[keyword]
                for signal in words[1:]:
                    if signal in declared:
                        first_kind, first_line = declared[signal]
                        if first_kind == kind:
                            raise SynthError(f"{where}: {signal} is declared twice (first at line {first_line})")
                        raise SynthError(f"{where}: {signal} is declared {kind}, "
                                         f"but is already {first_kind} (line {first_line})")
                    declared[signal] = (kind, number)
            elif words == [".state", "graph"]:
                if graph_line:
                    raise SynthError(f"{where}: a second .state graph (first at line {graph_line})")
                graph_line = number
            elif keyword.startswith(".marking"):
                if marking:
                    raise SynthError(f"{where}: a second .marking (first at line {marking[1]})")
                found = MARKING.match(text[len(".marking"):].strip())
                if not found:
                    raise SynthError(f"{where}: .marking must name one state as {{STATE}}")
                marking = (found[1], number)
            elif keyword == ".end" and len(words) == 1:
                end_line = number
            else:
                raise SynthError(f"{where}: unknown directive {' '.join(words)}")
            continue

        # arcs
        if not graph_line:
            raise SynthError(f"{where}: arc before .state graph")
        if len(words) != 3:
            raise SynthError(f"{where}: an arc must be STATE EVENT STATE, found '{' '.join(words)}'")
        source, label, target = words
        found = EVENT.match(label)
        if not found:
            raise SynthError(f"{where}: event {label} is not SIGNAL+ or SIGNAL-")
        if found[1] not in declared:
            raise SynthError(f"{where}: event {label} names the undeclared signal {found[1]}")
        event = Event(found[1], found[2] == "+")
        if (source, event, target) in seen:
            raise SynthError(f"{where}: arc {source} {label} {target} repeats line {seen[source, event, target]}")
        seen[source, event, target] = number
        arcs.append(Arc(source, event, target, number))

    # whole file
    if not end_line:
        raise SynthError(f"{path}:{max(len(lines), 1)}: no .end")
    if not arcs:
        raise SynthError(f"{path}:{end_line}: no arc before .end")
    if not marking:
        raise SynthError(f"{path}:{end_line}: no .marking before .end")
    states = tuple(dict.fromkeys(state for arc in arcs for state in (arc.source, arc.target)))
    if marking[0] not in states:
        raise SynthError(f"{path}:{marking[1]}: marked state {marking[0]} has no arc")

    def signals(directive):
        return tuple(signal for signal, (kind, _) in declared.items() if kind == CLASSES[directive])

    return StateGraph(path=str(path), model=model, inputs=signals(".inputs"), outputs=signals(".outputs"),
                      internal=signals(".internal"), states=states, arcs=tuple(arcs), marking=marking[0])
