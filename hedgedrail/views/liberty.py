# ---------------------------------------------------------------------------
# hedgedrail/views/liberty.py  --  strict Liberty reader for the view writers
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


# ---------------------------------------------------------------- syntax
TOKEN = re.compile(r"""
    (?P<space>    [ \t\r\n]+ | \\\r?\n )
  | (?P<comment>  /\*.*?\*/ )
  | (?P<string>   "(?:[^"\\]|\\.)*" )
  | (?P<punct>    [(){}:;,] )
  | (?P<word>     [^\s(){}:;,"\\]+ )
""", re.X | re.S)


@dataclass
class Group:
    kind: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)      # name -> (value, line)
    complex: dict = field(default_factory=dict)     # name -> [(args, line)]
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def where(self):
        name = f" ({', '.join(self.args)})" if self.args else ""
        return f"{self.kind}{name} at line {self.line}"


def tokens(text, source):
    line, at, found = 1, 0, []
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            snippet = text[at:at + 20].split("\n")[0]
            if text.startswith('"', at):
                raise LibertyError(f"{source}:{line}: string is never closed")
            raise LibertyError(f"{source}:{line}: cannot read {snippet!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "word" and value.startswith(("/*", "//")):
            raise LibertyError(f"{source}:{line}: {value[:2]} starts a comment that Liberty does not close")
        if kind == "string":
            found.append(("word", value[1:-1].replace("\\\n", "").replace("\\\r\n", ""), line))
        elif kind in ("punct", "word"):
            found.append((value if kind == "punct" else "word", value, line))
        line += value.count("\n")
        at = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.items = tokens(text, source)
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else ("end", "", self.last_line())

    def last_line(self):
        return self.items[-1][2] if self.items else 1

    def take(self, kind, context):
        item = self.peek()
        if item[0] == "end":
            raise LibertyError(f"{self.source}:{item[2]}: the file ends {context}; it is cut off")
        if item[0] != kind:
            raise LibertyError(f"{self.source}:{item[2]}: expected {kind!r} {context}, found {item[1]!r}")
        self.at += 1
        return item

    def arguments(self, context):
        self.take("(", context)
        found = []
        while self.peek()[0] != ")":
            words = [self.take("word", context)[1]]
            while self.peek()[0] == "word":
                words.append(self.take("word", context)[1])
            found.append(" ".join(words))
            if self.peek()[0] == ",":
                self.take(",", context)
            elif self.peek()[0] != ")":
                self.take(")", context)
        self.take(")", context)
        return found

    def body(self, group):
        while True:
            kind, name, line = self.peek()
            if kind == "}":
                self.take("}", f"closing {group.where()}")
                return group
            if kind == "end":
                raise LibertyError(f"{self.source}:{line}: the file ends inside {group.where()}; it is cut off")
            self.take("word", f"in {group.where()}")
            context = f"after {name} in {group.where()}"

            if self.peek()[0] == ":":
                self.take(":", context)
                words = [self.take("word", context)[1]]
                while self.peek()[0] == "word":
                    words.append(self.take("word", context)[1])
                self.take(";", context)
                if name in group.simple:
                    raise LibertyError(f"{self.source}:{line}: {name} is given twice in {group.where()}")
                group.simple[name] = (" ".join(words), line)
                continue

            args = self.arguments(context)
            if self.peek()[0] == "{":
                self.take("{", context)
                group.groups.append(self.body(Group(name, args, line)))
            else:
                self.take(";", context)
                group.complex.setdefault(name, []).append((args, line))

    def library(self):
        kind, name, line = self.take("word", "at the start of the file")
        if name != "library":
            raise LibertyError(f"{self.source}:{line}: the file starts with {name!r}, not with a library group")
        args = self.arguments("after library")
        self.take("{", "after library (...)")
        group = self.body(Group("library", args, line))
        if self.peek()[0] != "end":
            raise LibertyError(f"{self.source}:{self.peek()[2]}: text follows the end of the library group")
        return group


# ---------------------------------------------------------------- timing model
TIME_UNITS        = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}       # to ns
LOAD_UNITS        = {"ff": 1e-3, "pf": 1.0}                                    # to pF
DELAY_TABLES      = ("cell_rise", "cell_fall")
SLEW_TABLES       = ("rise_transition", "fall_transition")
TIMING_ATTRIBUTES = {"related_pin", "timing_type", "timing_sense", "when", "sdf_cond"}
COMBINATIONAL     = {"combinational", "combinational_rise", "combinational_fall"}


@dataclass
class Table:
    kind: str
    line: int
    variables: tuple     # variable_1, variable_2 of the template, () for a scalar
    indices: tuple       # index_1, index_2 as lists of floats
    values: list         # rows of floats

    def middle(self):
        """(row, column, value) at the middle index, the lower one of an even count."""
        row = (len(self.values) - 1) // 2
        column = (len(self.values[row]) - 1) // 2
        return row, column, self.values[row][column]


@dataclass
class Arc:
    related: str
    output: str
    timing_type: str
    when: str
    line: int
    tables: dict         # kind -> Table


@dataclass
class Library:
    path: Path
    name: str
    time_ns: float       # one time unit in ns
    load_pf: float       # one load unit in pF
    root: Group
    templates: dict

    def cell(self, name):
        found = [group for group in self.root.all("cell") if group.args == [name]]
        if not found:
            raise LibertyError(f"{self.path}: no cell {name}")
        if len(found) > 1:
            raise LibertyError(f"{self.path}: cell {name} is defined {len(found)} times")
        return found[0]

    def arcs(self, name):
        """Every timing arc of a cell, from its pin groups."""
        cell, found = self.cell(name), []
        for group in cell.groups:
            if group.kind in ("bus", "bundle"):
                raise LibertyError(f"{self.path}:{group.line}: {group.where()} in cell {name} is not read; "
                                   "only single pins are")
        for pin in cell.all("pin"):
            for output in pin.args:
                for timing in pin.all("timing"):
                    found += self.timing_arcs(name, output, timing)
        return found

    def pin_names(self, name):
        return [pin_name for pin in self.cell(name).all("pin") for pin_name in pin.args]

    def timing_arcs(self, cell, output, timing):
        where = f"{self.path}:{timing.line}: timing of pin {output} in cell {cell}"
        unread = sorted(set(timing.simple) - TIMING_ATTRIBUTES) + sorted(timing.complex)
        unread += sorted({group.kind for group in timing.groups} - set(DELAY_TABLES + SLEW_TABLES))
        if unread:
            raise LibertyError(f"{where} holds {', '.join(unread)}, which is not read")
        if "related_pin" not in timing.simple:
            raise LibertyError(f"{where} has no related_pin")
        timing_type = timing.simple.get("timing_type", ("combinational", 0))[0]
        if timing_type not in COMBINATIONAL:
            raise LibertyError(f"{where} has timing_type {timing_type}, which is not written to Verilog")

        tables = {}
        for group in timing.groups:
            if group.kind in tables:
                raise LibertyError(f"{where} has two {group.kind} tables")
            tables[group.kind] = self.table(group, where)
        if not any(kind in tables for kind in DELAY_TABLES):
            raise LibertyError(f"{where} has neither a cell_rise nor a cell_fall table")

        when = timing.simple.get("when", ("", 0))[0]
        return [Arc(related, output, timing_type, when, timing.line, tables)
                for related in timing.simple["related_pin"][0].split()]

    def table(self, group, where):
        where = f"{where}, {group.kind} at line {group.line}"
        if len(group.args) != 1:
            raise LibertyError(f"{where} names no single template")
        template_name = group.args[0]
        if template_name == "scalar":
            variables, indices = (), ([0.0], [0.0])
        elif template_name in self.templates:
            variables, indices = self.templates[template_name]
        else:
            raise LibertyError(f"{where} uses the template {template_name}, which the library does not define")

        unread = sorted(set(group.complex) - {"index_1", "index_2", "values"}) + sorted(group.simple)
        unread += sorted(child.kind for child in group.groups)
        if unread:
            raise LibertyError(f"{where} holds {', '.join(unread)}, which is not read")
        indices = list(indices)
        for position, key in enumerate(("index_1", "index_2")):
            if key in group.complex:
                indices[position] = numbers(group.complex[key], where, key)[0]
        if "values" not in group.complex:
            raise LibertyError(f"{where} has no values")
        values = numbers(group.complex["values"], where, "values")

        if len(variables) == 1:
            shape = (1, len(indices[0]))
            indices[1] = [0.0]
        elif len(variables) == 2:
            shape = (len(indices[0]), len(indices[1]))
        else:
            shape = (1, 1)
        if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            given = " x ".join(str(len(row)) for row in values)
            raise LibertyError(f"{where} has values of rows {given}; its indices need {shape[0]} rows of {shape[1]}")

        # A one-variable table is written as one row; it is kept as a column so that rows follow index_1.
        if len(variables) == 1:
            values = [[value] for value in values[0]]
        return Table(group.kind, group.line, variables, tuple(indices), values)


def numbers(entries, where, key):
    if len(entries) != 1:
        raise LibertyError(f"{where} gives {key} {len(entries)} times")
    args, line = entries[0]
    rows = []
    for text in args:
        try:
            rows.append([float(part) for part in text.replace(",", " ").split()])
        except ValueError:
            raise LibertyError(f"{where}: {key} holds {text!r}, which is not a list of numbers") from None
    if not rows or not all(rows):
        raise LibertyError(f"{where}: {key} is empty")
    return rows


def read_templates(root, path):
    templates = {}
    for group in root.all("lu_table_template") + root.all("power_lut_template"):
        name = group.args[0] if group.args else ""
        variables = tuple(group.simple[key][0] for key in ("variable_1", "variable_2", "variable_3")
                          if key in group.simple)
        if not name or not variables:
            raise LibertyError(f"{path}:{group.line}: {group.kind} {name} has no name or no variable_1")
        if len(variables) > 2:
            raise LibertyError(f"{path}:{group.line}: {group.kind} {name} has three variables; two are read")
        indices = [[0.0], [0.0]]
        for position, key in enumerate(("index_1", "index_2")[:len(variables)]):
            if key in group.complex:
                indices[position] = numbers(group.complex[key], f"{path}:{group.line}", key)[0]
        templates[name] = (variables, tuple(indices))
    return templates


def time_unit(root, path):
    if "time_unit" not in root.simple:
        raise LibertyError(f"{path}: the library gives no time_unit")
    text, line = root.simple["time_unit"]
    compact = text.replace(" ", "").lower()
    if compact not in TIME_UNITS:
        raise LibertyError(f"{path}:{line}: time_unit {text} is not one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[compact]


def load_unit(root, path):
    entries = root.complex.get("capacitive_load_unit", [])
    if len(entries) != 1:
        raise LibertyError(f"{path}: the library gives capacitive_load_unit {len(entries)} times, not once")
    (args, line), = entries
    try:
        return float(args[0]) * LOAD_UNITS[args[1].strip().lower()]
    except (IndexError, KeyError, ValueError):
        raise LibertyError(f"{path}:{line}: capacitive_load_unit ({', '.join(args)}) is not read") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    root = Parser(path.read_text(errors="replace"), str(path)).library()
    name = root.args[0] if root.args else ""
    return Library(path, name, time_unit(root, path), load_unit(root, path), root, read_templates(root, path))


# ---------------------------------------------------------------- boolean expressions
EXPRESSION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w\[\]]*)|(?P<constant>[01])|(?P<operator>[!'&*|+^()]))")
# Liberty binds ^ tighter than &, unlike Verilog.
PRECEDENCE = {"|": 1, "&": 2, "^": 3}


def expression_tokens(text):
    found, at = [], 0
    while at < len(text.rstrip()):
        match = EXPRESSION_TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"cannot read the expression {text!r} at {text[at:]!r}")
        found.append(match.group(match.lastgroup))
        at = match.end()
    return found


def parse_expression(text):
    """Liberty boolean to a tree: ("name", x), ("const", 0/1), ("not", a), (op, a, b)."""
    items = expression_tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def advance():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        item = peek()
        if item is None:
            raise LibertyError(f"the expression {text!r} ends early")
        if item == "!":
            advance()
            node = ("not", primary())
        elif item == "(":
            advance()
            node = binary(1)
            if advance_if(")") is None:
                raise LibertyError(f"the expression {text!r} misses a ')'")
        elif item in "01":
            advance()
            node = ("const", int(item))
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", item):
            advance()
            node = ("name", item)
        else:
            raise LibertyError(f"the expression {text!r} has {item!r} where an operand belongs")
        while peek() == "'":
            advance()
            node = ("not", node)
        return node

    def advance_if(item):
        return advance() if peek() == item else None

    def operator():
        item = peek()
        if item in ("&", "*"):
            return "&"
        if item in ("|", "+"):
            return "|"
        if item == "^":
            return "^"
        if item is not None and (item in ("!", "(") or item in "01" or re.fullmatch(r"[A-Za-z_][\w\[\]]*", item)):
            return "and-by-space"
        return None

    def binary(level):
        node = primary()
        while True:
            found = operator()
            symbol = "&" if found == "and-by-space" else found
            if symbol is None or PRECEDENCE[symbol] < level:
                return node
            if found != "and-by-space":
                advance()
            node = (symbol, node, binary(PRECEDENCE[symbol] + 1))

    tree = binary(1)
    if position != len(items):
        raise LibertyError(f"the expression {text!r} has {items[position]!r} left over")
    return tree


def names_of(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_of(child) for child in tree[1:]))


def verilog_expression(text):
    """A Liberty boolean with Verilog operators, mixed operators always parenthesised."""
    def write(node, parent):
        if node[0] == "name":
            return node[1]
        if node[0] == "const":
            return f"1'b{node[1]}"
        if node[0] == "not":
            return f"~{write(node[1], 'not')}"
        joined = f"{write(node[1], node[0])} {node[0]} {write(node[2], node[0])}"
        return joined if parent in (None, node[0]) else f"({joined})"

    return write(parse_expression(text), None)
