# ---------------------------------------------------------------------------
# hedgedrail/synth/netlist.py  --  gate-level netlists and the fork measure
# ---------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .checks import analyse
from .model import Event, SynthError, literal_text

GENERATOR      = "python -m hedgedrail.synth netlists"
TIMESCALE      = "`timescale 1ns/1ps"
LINE_WIDTH     = 100          # characters before a declaration wraps
MAX_CANDIDATES = 2000         # decompositions tried per cover
DIRECTIONS     = ("set", "reset")

# ---------------------------------------------------------------- cells
CELL_PINS = {
    "hdr_inv_1":   (("A",), ("Y",)),
    "hdr_and2_1":  (("A", "B"), ("Y",)),
    "hdr_or2_1":   (("A", "B"), ("Y",)),
    "hdr_ao21_1":  (("A1", "A2", "B"), ("Y",)),
    "hdr_oa21_1":  (("A1", "A2", "B"), ("Y",)),
    "hdr_rsnor_1": (("S", "R"), ("Q", "QN")),
}
CELL_INPUTS = {cell: inputs for cell, (inputs, _) in CELL_PINS.items()}

GATES = {
    "and2": ("hdr_and2_1", lambda a, b: a & b),
    "or2":  ("hdr_or2_1",  lambda a, b: a | b),
    "ao21": ("hdr_ao21_1", lambda a1, a2, b: (a1 & a2) | b),
    "oa21": ("hdr_oa21_1", lambda a1, a2, b: (a1 | a2) & b),
}
LATCH    = "hdr_rsnor_1"
INVERTER = "hdr_inv_1"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")
KEYWORDS = frozenset("""
    always and assign begin buf case default else end endcase endmodule function if initial inout input
    integer module nand nor not or output parameter reg supply0 supply1 tri wire xnor xor
""".split())


@dataclass(frozen=True)
class Gate:
    kind: str             # key of GATES
    inputs: tuple         # nets in pin order
    output: str

    @property
    def cell(self):
        return GATES[self.kind][0]


@dataclass(frozen=True)
class Mapping:
    """One set or reset cover on the library gates."""
    signal: str
    direction: str            # "set" or "reset"
    terms: tuple              # cubes of net names
    net: str                  # net on the latch pin
    gates: tuple              # Gate, inputs before outputs; the last drives net
    entered_outside: tuple    # (inner net, arcs) turning it on where the output event is not enabled
    withdrawn: tuple          # (inner net, on arc, off arc) turning it off before the output event

    @property
    def decomposed(self):
        return len(self.gates) > 1


class _Names:
    """Names of one module, which share a single Verilog name space."""

    def __init__(self, module):
        self.module = module
        self.seen = {}

    def add(self, name, what):
        if not IDENTIFIER.match(name) or name in KEYWORDS:
            raise SynthError(f"module {self.module}: {what} {name!r} is not a Verilog identifier")
        if name in self.seen:
            raise SynthError(f"module {self.module}: {what} {name} clashes with the {self.seen[name]} of that name")
        self.seen[name] = what
        return name


# ---------------------------------------------------------------- state graph values
class _Spec:
    """Reachable states with the value of every rail; a reset input with no arc is low throughout."""

    def __init__(self, graph):
        analysis = analyse(graph)
        self.states = [state for state in graph.states if state in analysis.reachable]
        self.successors = analysis.successors
        self.enabled = analysis.enabled
        self.marking = graph.marking
        self.rails = {}
        for state in self.states:
            values = {}
            for signal, value in zip(analysis.signals, analysis.codes[state]):
                values[f"{signal}_T"] = value
                values[f"{signal}_F"] = 1 - value
            self.rails[state] = values

    def code(self, state, signal):
        return self.rails[state][f"{signal}_T"]


def _evaluate(gates, values):
    """Values of the gate outputs, in order, over the given nets."""
    values = dict(values)
    for gate in gates:
        values[gate.output] = GATES[gate.kind][1](*(values[net] for net in gate.inputs))
    return values


# ---------------------------------------------------------------- decomposition
def _or_tree(terms, add):
    first, rest = terms[0], terms[1:]
    if not rest:
        return first[0] if len(first) == 1 else add("and2", *first)
    if len(rest) == 1:
        second = rest[0]
        if len(first) == 1 and len(second) == 1:
            return add("or2", first[0], second[0])
        if len(first) == 2 and len(second) == 2:
            shared = set(first) & set(second)
            if len(shared) == 1:
                (common,) = shared
                others = [next(net for net in cube if net != common) for cube in (first, second)]
                return add("oa21", *others, common)
            return add("ao21", *first, add("and2", *second))
        pair, single = (first, second) if len(first) == 2 else (second, first)
        return add("ao21", *pair, single[0])
    below = _or_tree(rest, add)
    return add("ao21", *first, below) if len(first) == 2 else add("or2", first[0], below)


def _shape(terms):
    """(gates, root) of one term order; gate outputs are their indices until named."""
    gates = []

    def add(kind, *inputs):
        gates.append((kind, inputs))
        return len(gates) - 1

    # Cubes of more than two literals become AND2 chains down to a pair,
    # which then takes the A1 A2 pins of an AO21 or an AND2.
    reduced = []
    for cube in terms:
        operands = list(cube)
        while len(operands) > 2:
            operands[:2] = [add("and2", *operands[:2])]
        reduced.append(tuple(operands))
    return gates, _or_tree(reduced, add)


def _literal_orders(cube):
    if len(cube) <= 2:
        return [cube]
    orders = {}
    for order in itertools.permutations(cube):
        orders.setdefault((frozenset(order[:2]), order[2:]), order)
    return list(orders.values())


def _candidates(terms):
    seen = set()
    count = 0
    for order in itertools.permutations(terms):
        for cubes in itertools.product(*(_literal_orders(cube) for cube in order)):
            shaped = _shape(cubes)
            key = (tuple(shaped[0]), shaped[1])
            if key in seen:
                continue
            seen.add(key)
            yield shaped
            count += 1
            if count >= MAX_CANDIDATES:
                return


def _named(shaped, root_name):
    gates, root = shaped
    names = {index: f"{root_name}_t{index + 1}" for index in range(len(gates))}
    if isinstance(root, int):
        names[root] = root_name
    named = tuple(Gate(kind, tuple(names.get(net, net) if isinstance(net, int) else net for net in inputs),
                       names[index]) for index, (kind, inputs) in enumerate(gates))
    return named, names[root] if isinstance(root, int) else root


# ---------------------------------------------------------------- inner nets
def _inner_values(spec, gates):
    return {state: _evaluate(gates, spec.rails[state]) for state in spec.states}


def _entered_outside(spec, gates, values, wanted):
    """(inner net, arcs) for inner nets that turn on where the output event is not enabled."""
    found = []
    for gate in gates[:-1]:
        net = gate.output
        arcs = tuple(f"{state} {event} {target}" for state in spec.states
                     for event, target in spec.successors[state]
                     if not values[state][net] and values[target][net] and wanted not in spec.enabled[target])
        if arcs:
            found.append((net, arcs))
    return tuple(found)


def _withdrawn(spec, gates, values, wanted):
    """(inner net, arc turning it on, arc turning it off) where it turns off before the output event fires.

    Such a net can be turned off while it is still rising, which gives the
    runt pulse of the paper's Figure 9(d). Only nets turned on while the
    output still has to change are followed, since a pulse on a latch pin
    that already holds its value does nothing.
    """
    found = []
    for gate in gates[:-1]:
        net = gate.output
        on = {state for state in spec.states if values[state][net]}
        entries = [(state, event, target) for state in spec.states for event, target in spec.successors[state]
                   if state not in on and target in on and spec.code(target, wanted.signal) != wanted.rising]
        hit = None
        for entry in entries:
            stack, seen = [entry[2]], {entry[2]}
            while stack and not hit:
                state = stack.pop()
                for event, target in spec.successors[state]:
                    if event == wanted:
                        continue
                    if target not in on:
                        hit = (entry, (state, event, target))
                        break
                    if target not in seen:
                        seen.add(target)
                        stack.append(target)
            if hit:
                break
        if hit:
            found.append((net, " ".join(map(str, hit[0])), " ".join(map(str, hit[1]))))
    return tuple(found)


# ---------------------------------------------------------------- stdRS mapping
def _cover_name(signal, direction):
    return f"{direction.capitalize()}({signal})"


def _check_signals(graph, what, covers):
    """One cover for exactly every output and internal signal."""
    extra = sorted(set(covers) - set(graph.non_inputs))
    missing = [signal for signal in graph.non_inputs if signal not in covers]
    if extra or missing:
        raise SynthError(f"{what}: missing {' '.join(missing) or 'none'}, "
                         f"not outputs or internal signals: {' '.join(extra) or 'none'}")


def _check_cover(graph, where, cover):
    """Every cube non-empty and every literal a (signal, 0 or 1) of the graph."""
    for cube in cover:
        if not cube:
            raise SynthError(f"{where} has an empty cube, which is constant 1")
        for literal in cube:
            if (not isinstance(literal, tuple) or len(literal) != 2 or literal[0] not in graph.signals
                    or literal[1] not in (0, 1)):
                raise SynthError(f"{where}: {literal!r} is not a literal (signal, 0 or 1) of {graph.model}")


def _terms(graph, signal, direction, cover):
    _check_cover(graph, _cover_name(signal, direction), cover)
    return [tuple(literal_text(literal) for literal in cube) for cube in cover]


def stdrs_mapping(graph, set_covers, reset_covers):
    """Mapping of every set and reset cover, in non-input order, set before reset."""
    given = {"set": set_covers, "reset": reset_covers}
    for direction, covers in given.items():
        _check_signals(graph, f"{direction} covers", covers)

    spec = _Spec(graph)
    mappings = []
    for signal in graph.non_inputs:
        for direction in DIRECTIONS:
            terms = _terms(graph, signal, direction, given[direction][signal])
            if not terms:
                raise SynthError(f"{_cover_name(signal, direction)} is empty; the latch pin would need a tie cell")
            mappings.append(_best(spec, signal, direction, terms))
    return tuple(mappings)


def _best(spec, signal, direction, terms):
    """Fewest withdrawn inner nets, then fewest entries outside the excitation region, then fewest gates."""
    wanted = Event(signal, direction == "set")
    best = None
    for shaped in _candidates(terms):
        gates, net = _named(shaped, f"{direction}_{signal}")
        values = _inner_values(spec, gates)
        outside = _entered_outside(spec, gates, values, wanted)
        withdrawn = _withdrawn(spec, gates, values, wanted)
        score = (len(withdrawn), sum(len(arcs) for _, arcs in outside), len(gates))
        if best is None or score < best[0]:
            best = (score, Mapping(signal, direction, tuple(terms), net, gates, outside, withdrawn))
        if best[0] <= (0, 0, 1):
            break
    return best[1]


# ---------------------------------------------------------------- text helpers
def _header(graph, generator):
    """First lines; a given generator is the whole command, else the module's with the graph's path."""
    if generator is None:
        generator = f"{GENERATOR} {graph.path}" if graph.path else GENERATOR
    return [f"// generated by {generator}; do not edit", TIMESCALE, ""]


def _declaration(keyword, names):
    """One declaration, wrapped under its first name."""
    if not names:
        return []
    prefix = f"  {keyword:<6} "
    lines, line, fresh = [], prefix, True
    for index, name in enumerate(names):
        word = name + (";" if index == len(names) - 1 else ",")
        if not fresh and len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line, fresh = " " * len(prefix), True
        line += word if fresh else " " + word
        fresh = False
    return lines + [line]


def _instances(rows):
    """Rows (cell, instance, [(pin, net)]) in aligned columns; None gives a blank line, a str a comment."""
    placed = [row for row in rows if isinstance(row, tuple)]
    cell_width = max(len(cell) for cell, _, _ in placed)
    name_width = max(len(name) for _, name, _ in placed)
    lines = []
    for row in rows:
        if row is None:
            lines.append("")
        elif isinstance(row, str):
            lines.append(f"  // {row}")
        else:
            cell, name, pins = row
            connections = ", ".join(f".{pin}({net})" for pin, net in pins)
            lines.append(f"  {cell:<{cell_width}} {name:<{name_width}} ({connections});")
    return lines


def _gate_row(gate):
    cell = gate.cell
    pins = CELL_PINS[cell][0] + CELL_PINS[cell][1]
    return cell, f"{gate.output}_{gate.kind}", list(zip(pins, gate.inputs + (gate.output,)))


# ---------------------------------------------------------------- stdRS netlist
def stdrs_verilog(graph, set_covers, reset_covers, module, generator=None):
    """Dual-rail netlist: set and reset gates and one hdr_rsnor_1 per output or internal signal.

    A reset input is an input of the graph with no arc, folded into the covers
    beforehand (covers.fold_reset), so it gets both rails like any input.
    """
    mappings = stdrs_mapping(graph, set_covers, reset_covers)
    names = _Names(module)
    names.add(module, "module")

    def rails(signals):
        return [f"{signal}_{rail}" for signal in signals for rail in "TF"]

    inputs = [names.add(net, "input") for net in rails(graph.inputs)]
    outputs = [names.add(net, "output") for net in rails(graph.outputs)]
    internal = [names.add(net, "internal rail") for net in rails(graph.internal)]
    gate_nets = [names.add(gate.output, "gate output") for mapping in mappings for gate in mapping.gates]

    rows = []
    for signal in graph.non_inputs:
        pins = {}
        rows += [None, f"{signal} covers and latch"] if rows else [f"{signal} covers and latch"]
        for mapping in (m for m in mappings if m.signal == signal):
            rows += _notes(mapping)
            rows += [_gate_row(gate) for gate in mapping.gates]
            pins[mapping.direction] = mapping.net
        instance = names.add(f"{signal}_latch", "latch instance")
        rows.append((LATCH, instance, [("S", pins["set"]), ("R", pins["reset"]),
                                       ("Q", f"{signal}_T"), ("QN", f"{signal}_F")]))
    for row in rows:
        if isinstance(row, tuple) and row[0] != LATCH:
            names.add(row[1], "gate instance")

    lines = _header(graph, generator)
    lines.append(f"module {module} ({', '.join(inputs + outputs)});")
    lines += _declaration("input", inputs) + _declaration("output", outputs)
    lines += _declaration("wire", internal) + _declaration("wire", gate_nets)
    lines += [""] + _instances(rows) + ["endmodule"]
    return "\n".join(lines) + "\n"


def _notes(mapping):
    """Comments on inner nets that turn on outside the excitation region."""
    event = f"{mapping.signal}{'+' if mapping.direction == 'set' else '-'}"
    name = _cover_name(mapping.signal, mapping.direction)
    withdrawn = {net for net, _, _ in mapping.withdrawn}
    notes = [f"{net} turns on at {on} and off at {off} before {event}, so it can glitch; "
             f"every decomposition of {name} tried has such a net" for net, on, off in mapping.withdrawn]
    notes += [f"{net} turns on at {arcs[0]} where {event} is not enabled, but stays on until {event}"
              for net, arcs in mapping.entered_outside if net not in withdrawn]
    return notes


# ---------------------------------------------------------------- complex-gate netlist
def complex_gate_verilog(graph, next_covers, module, generator=None):
    """Single-rail netlist: one complex gate per output or internal signal and shared input inverters."""
    _check_signals(graph, "next-state covers", next_covers)

    names = _Names(module)
    names.add(module, "module")
    inputs = [names.add(signal, "input") for signal in graph.inputs]
    outputs = [names.add(signal, "output") for signal in graph.outputs]
    internal = [names.add(signal, "internal signal") for signal in graph.internal]

    gates = {}
    for signal in graph.non_inputs:
        cover = next_covers[signal]
        where = f"Nxt({signal})"
        if not cover:
            raise SynthError(f"{where} is empty, so {signal} would be constant 0")
        _check_cover(graph, where, cover)
        gates[signal] = [tuple(signal_name if value else f"{signal_name}_n" for signal_name, value in cube)
                         for cube in cover]

    inverted = [signal for signal in graph.signals
                if any((signal, 0) in cube for cover in next_covers.values() for cube in cover)]
    bubbles = [names.add(f"{signal}_n", "inverter output") for signal in inverted]

    lines = _header(graph, generator)
    rows = ["input bubbles"] if inverted else []
    for signal in inverted:
        rows.append((INVERTER, names.add(f"{signal}_inverter", "inverter instance"),
                     [("A", signal), ("Y", f"{signal}_n")]))
    rows += ([None] if inverted else []) + ["complex gates"]
    for signal in graph.non_inputs:
        cell = names.add(f"{module}_{signal}", "complex gate module")
        read = [net for name in graph.signals for net in (name, f"{name}_n")
                if any(net in cube for cube in gates[signal])]
        if "Y" in read:
            raise SynthError(f"{cell}: a signal named Y clashes with the gate output pin")
        body = " | ".join(" & ".join(cube) for cube in gates[signal])
        lines += [f"module {cell} ({', '.join(read + ['Y'])});"]
        lines += _declaration("input", read) + _declaration("output", ["Y"])
        lines += ["", f"  assign Y = {body};", "endmodule", ""]
        rows.append((cell, names.add(f"{signal}_gate", "gate instance"),
                     [(net, net) for net in read] + [("Y", signal)]))

    lines.append(f"module {module} ({', '.join(inputs + outputs)});")
    lines += _declaration("input", inputs) + _declaration("output", outputs)
    lines += _declaration("wire", internal) + _declaration("wire", bubbles)
    lines += [""] + _instances(rows) + ["endmodule"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- structural reader
TOKEN = re.compile(r"""
    (?P<newline>\n) | (?P<space>[ \t\r\f\v]+) | (?P<comment>//[^\n]*) | (?P<block>/\*.*?\*/) | (?P<open>/\*)
  | (?P<directive>`\w+[^\n]*) | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+) | (?P<symbol>[][(){}.,;:=&|~!^#@?*+\-<>/%'"\\])
""", re.X | re.S)
DIRECTIVES  = {"timescale", "celldefine", "endcelldefine", "default_nettype"}
OPERATORS   = {"&", "|", "~", "!", "^", "(", ")"}


@dataclass
class _Module:
    name: str
    line: int
    ports: list
    directions: dict      # port: "input" or "output"
    wires: dict           # wire: line
    instances: list       # (cell, name, [(pin, net, line)], line)
    assigns: list         # line of each assign
    uses: list            # (net, line) read or driven


class _Reader:
    def __init__(self, text, source):
        self.source = source
        self.tokens = self._tokens(text)
        self.position = 0

    def fail(self, line, message):
        raise SynthError(f"{self.source}:{line}: {message}")

    def _tokens(self, text):
        tokens, line, position = [], 1, 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                self.fail(line, f"cannot read {text[position]!r}")
            kind, value = match.lastgroup, match.group()
            if kind == "open":
                self.fail(line, "a /* comment is not closed")
            if kind == "directive":
                word = value[1:].split()[0]
                if word not in DIRECTIVES:
                    self.fail(line, f"directive `{word} is not read")
            elif kind in ("name", "number", "symbol"):
                tokens.append((kind, value, line))
            line += value.count("\n")
            position = match.end()
        return tokens

    # tokens
    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "end of text", None)

    def take(self):
        token = self.peek()
        if token[0] == "end":
            last = self.tokens[-1][2] if self.tokens else 1
            self.fail(last, "the text ends inside a statement")
        self.position += 1
        return token

    def expect(self, text):
        kind, value, line = self.take()
        if value != text:
            self.fail(line, f"expected {text!r}, found {value!r}")
        return line

    def accept(self, text):
        if self.peek()[1] == text:
            self.position += 1
            return True
        return False

    def name(self, what):
        kind, value, line = self.take()
        if kind != "name" or value in KEYWORDS:
            self.fail(line, f"expected {what}, found {value!r}")
        return value, line

    # statements
    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            kind, value, line = self.peek()
            if value != "module":
                self.fail(line, f"expected 'module', found {value!r}")
            module = self.module()
            if module.name in found:
                self.fail(module.line, f"module {module.name} is defined twice")
            found[module.name] = module
        return found

    def module(self):
        line = self.expect("module")
        name, _ = self.name("a module name")
        module = _Module(name, line, [], {}, {}, [], [], [])
        self.expect("(")
        if not self.accept(")"):
            while True:
                port, port_line = self.name("a port name")
                if port in module.ports:
                    self.fail(port_line, f"port {port} is listed twice")
                module.ports.append(port)
                if self.accept(")"):
                    break
                self.expect(",")
        self.expect(";")

        while not self.accept("endmodule"):
            kind, value, line = self.peek()
            if kind == "end":
                self.fail(module.line, f"module {name} has no endmodule")
            if value in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif value == "assign":
                self.assign(module)
            elif kind == "name" and value not in KEYWORDS:
                self.instance(module)
            else:
                self.fail(line, f"{value!r} is not a declaration, assign or instance")

        for port in module.ports:
            if port not in module.directions:
                self.fail(module.line, f"port {port} of {name} has no input or output declaration")
        declared = set(module.ports) | set(module.wires)
        for net, net_line in module.uses:
            if net not in declared:
                self.fail(net_line, f"net {net} is not declared in {name}")
        return module

    def declaration(self, module):
        keyword = self.take()[1]
        if keyword != "wire":
            self.accept("wire")
        while True:
            kind, value, line = self.peek()
            if value == "[":
                self.fail(line, "vectors are not read; declare one net per bit")
            net, line = self.name("a net name")
            if keyword == "wire":
                if net in module.wires:
                    self.fail(line, f"wire {net} is declared twice")
                if net not in module.directions:
                    module.wires[net] = line
            elif net in module.directions:
                self.fail(line, f"{net} has two directions")
            elif net not in module.ports:
                self.fail(line, f"{keyword} {net} is not in the port list of {module.name}")
            else:
                module.directions[net] = keyword
            if self.accept(";"):
                return
            self.expect(",")

    def assign(self, module):
        line = self.expect("assign")
        target, target_line = self.name("a net name")
        module.uses.append((target, target_line))
        self.expect("=")
        count = 0
        while not self.accept(";"):
            kind, value, token_line = self.take()
            if kind == "name":
                module.uses.append((value, token_line))
            elif kind != "number" and value not in OPERATORS:
                self.fail(token_line, f"{value!r} is not read in an assign")
            count += 1
        if not count:
            self.fail(line, "assign has no expression")
        module.assigns.append(line)

    def instance(self, module):
        cell, line = self.name("a cell name")
        if self.peek()[1] == "#":
            self.fail(self.peek()[2], "parameters are not read")
        instance, _ = self.name("an instance name")
        if any(instance == other[1] for other in module.instances):
            self.fail(line, f"instance {instance} is named twice")
        pins = []
        self.expect("(")
        if not self.accept(")"):
            while True:
                pin_line = self.expect(".")
                pin, _ = self.name("a pin name")
                if any(pin == other[0] for other in pins):
                    self.fail(pin_line, f"pin {pin} of {instance} is connected twice")
                self.expect("(")
                net = None
                if not self.accept(")"):
                    net, net_line = self.name("a net name")
                    module.uses.append((net, net_line))
                    self.expect(")")
                pins.append((pin, net, pin_line))
                if self.accept(")"):
                    break
                self.expect(",")
        self.expect(";")
        module.instances.append((cell, instance, pins, line))


# ---------------------------------------------------------------- fork measure
def fork_degrees(verilog_text, inputs_of=None, source="netlist"):
    """{net: branches} of the top module: instance input pins driven, plus one for an output port."""
    reader = _Reader(verilog_text, source)
    modules = reader.modules()
    if not modules:
        raise SynthError(f"{source}: no module")
    used = {cell for module in modules.values() for cell, _, _, _ in module.instances}
    tops = [module for module in modules.values() if module.name not in used]
    if len(tops) != 1:
        listed = ", ".join(f"{module.name} (line {module.line})" for module in tops) or "none"
        raise SynthError(f"{source}: one top module expected, found {listed}")
    top = tops[0]
    if top.assigns:
        reader.fail(top.assigns[0], f"assign in the top module {top.name} is not counted; use instances")

    library = CELL_INPUTS if inputs_of is None else inputs_of
    degrees = dict.fromkeys(top.ports + list(top.wires), 0)
    for cell, instance, pins, line in top.instances:
        if cell in modules:
            inner = modules[cell]
            if inner.instances:
                reader.fail(line, f"{cell} holds instances itself; only one level of modules is counted")
            inputs = {port for port, direction in inner.directions.items() if direction == "input"}
            known = set(inner.ports)
        elif cell in library:
            inputs = set(library[cell])
            known = set(sum(CELL_PINS[cell], ())) if cell in CELL_PINS else None
        else:
            reader.fail(line, f"cell {cell} is neither a library cell nor a module of this text")
        for pin, net, pin_line in pins:
            if known is not None and pin not in known:
                reader.fail(pin_line, f"{cell} has no pin {pin}")
            if net is not None and pin in inputs:
                degrees[net] += 1
    for port, direction in top.directions.items():
        if direction == "output":
            degrees[port] += 1
    return degrees


def _text_of(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise SynthError(f"{path}: no such file") from None
    except (UnicodeDecodeError, IsADirectoryError):
        raise SynthError(f"{path}: not a text file") from None


def fork_degrees_of_file(path, inputs_of=None):
    return fork_degrees(_text_of(path), inputs_of, str(path))


def fork_measure(degrees):
    """f(C), the sum of k(k - 1) / 2 over the nets of k >= 2 branches."""
    return sum(k * (k - 1) // 2 for k in degrees.values() if k >= 2)


def forks(degrees):
    """Branch counts of 2 or more, smallest first."""
    return sorted(k for k in degrees.values() if k >= 2)


# ---------------------------------------------------------------- modules of a file
@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    directions: dict      # port: "input", "output" or "inout"
    wires: tuple          # in order of declaration
    instances: list       # (cell, instance, {pin: net})


def read_modules(path):
    """{module name: Netlist} of a structural Verilog file."""
    reader = _Reader(_text_of(path), str(path))
    found = {}
    for name, module in reader.modules().items():
        if module.assigns:
            reader.fail(module.assigns[0], f"assign in {name} is not read; use instances")
        instances = [(cell, instance, {pin: net for pin, net, _ in pins})
                     for cell, instance, pins, _ in module.instances]
        found[name] = Netlist(name, tuple(module.ports), dict(module.directions), tuple(module.wires), instances)
    return found
