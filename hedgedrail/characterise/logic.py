# ---------------------------------------------------------------------------
# hedgedrail/characterise/logic.py  --  cell states, side states and set-up paths
# ---------------------------------------------------------------------------
import collections
import itertools

from ..views import liberty
from .errors import CharacteriseError


# ---------------------------------------------------------------- expressions
def parse(text):
    """Liberty boolean as a tree of hedgedrail.views.liberty; empty is 1."""
    try:
        return liberty.parse_expression(text.strip() or "1")
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None


def names(tree):
    return liberty.names_of(tree)


def evaluate(tree, levels):
    """0 or 1; None where a level it needs is unknown."""
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "name":
        return levels[tree[1]]
    parts = [evaluate(part, levels) for part in tree[1:]]
    if None in parts:
        return None
    if kind == "not":
        return 1 - parts[0]
    return {"&": min(parts), "|": max(parts), "^": sum(parts) % 2}[kind]


def condition(levels):
    """Liberty text of a full or partial state, such as "B & !IQ"."""
    return " & ".join(name if level else f"!{name}" for name, level in levels.items())


# ---------------------------------------------------------------- cell behaviour
Side = collections.namedtuple("Side", "vector state")


class Logic:
    """The catalogue cell as a state machine over its input vectors."""

    def __init__(self, cell):
        self.cell = cell
        self.inputs = tuple(cell.inputs)
        self.functions, self.state, self.rows, self._paths = {}, None, (), None
        if cell.kind == "sequential":
            self._read_statetable()
        self.legal_tree = parse(cell.legal or "1")
        self._check_names(self.legal_tree, "legal")
        for output in cell.outputs:
            text = cell.state_outputs.get(output) if self.state else cell.function.get(output)
            if not text:
                raise CharacteriseError(f"{cell.name}: output {output} has no function")
            self.functions[output] = parse(text)
            self._check_names(self.functions[output], f"function of {output}")

    def _check_names(self, tree, what):
        known = set(self.inputs) | ({self.state} if self.state else set())
        if strangers := names(tree) - known:
            raise CharacteriseError(f"{self.cell.name}: {what} names {', '.join(sorted(strangers))}")

    def _read_statetable(self):
        cell = self.cell
        nodes = set().union(*(names(parse(text)) for text in cell.state_outputs.values())) - set(self.inputs)
        if len(nodes) != 1 or not cell.statetable:
            raise CharacteriseError(f"{cell.name}: a sequential cell needs one stored node and a statetable")
        self.state = nodes.pop()
        order, rows = cell.statetable
        order = order.split()
        if sorted(order) != sorted(self.inputs):
            raise CharacteriseError(f"{cell.name}: statetable inputs {' '.join(order)} are not the cell's inputs")
        parsed = []
        for row in rows:
            if len(row) != 3 or len(row[0].split()) != len(order) or row[2] not in ("H", "L", "N", "X"):
                raise CharacteriseError(f"{cell.name}: cannot read the statetable row {row!r}")
            parsed.append((dict(zip(order, row[0].split())), row[1], row[2]))
        self.rows = tuple(parsed)

    # ------------------------------------------------------------ one step
    def levels(self, vector, state=None):
        found = dict(zip(self.inputs, vector))
        if self.state:
            found[self.state] = state
        return found

    def legal(self, vector):
        return evaluate(self.legal_tree, self.levels(vector)) == 1

    def next_state(self, vector, state):
        """Stored level after the vector is applied; None where unknown."""
        if not self.state:
            return None
        levels = self.levels(vector)
        for pattern, current, upcoming in self.rows:
            if not all(word == "-" or levels[pin] == (word == "H") for pin, word in pattern.items()):
                continue
            if current != "-" and state != (current == "H"):
                continue
            return {"H": 1, "L": 0, "N": state, "X": None}[upcoming]
        return None

    def shown(self, vector, state=None):
        levels = self.levels(vector, state)
        return {output: evaluate(tree, levels) for output, tree in self.functions.items()}

    # ------------------------------------------------------------ whole machine
    def power_up(self):
        """States that a vector alone sets, in a fixed order."""
        found = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            if not self.legal(vector):
                continue
            state = self.next_state(vector, None)
            if self.state is None or state is not None:
                found.append(Side(vector, state))
        if not found:
            raise CharacteriseError(f"{self.cell.name}: no legal vector sets a known state")
        return found

    def moves(self, side):
        for at in range(len(self.inputs)):
            vector = tuple(1 - level if k == at else level for k, level in enumerate(side.vector))
            if not self.legal(vector):
                continue
            state = self.next_state(vector, side.state)
            if self.state is None or state is not None:
                yield self.inputs[at], Side(vector, state)

    def _search(self):
        """{side: the vectors that reach it from power-up, shortest first found}."""
        if self._paths is not None:
            return self._paths
        paths, queue = {}, collections.deque()
        for side in self.power_up():
            paths[side] = (side.vector,)
            queue.append(side)
        while queue:
            side = queue.popleft()
            for _, after in self.moves(side):
                if after not in paths:
                    paths[after] = paths[side] + (after.vector,)
                    queue.append(after)
        self._paths = paths
        return paths

    def reachable(self):
        """Every state of inputs and stored level, in a fixed order."""
        return sorted(self._search())

    def path_to(self, side):
        found = self._search().get(side)
        if found is None:
            raise CharacteriseError(f"{self.cell.name}: no input sequence reaches {condition(self.levels(*side))}")
        return found

    def transitions(self):
        """(side, pin, after) for every legal one-pin move of every reachable state."""
        return [(side, pin, after) for side in self.reachable() for pin, after in self.moves(side)]

    # ------------------------------------------------------------ arcs
    def output_edge(self, arc):
        rising_input = arc.edge == "rise"
        return int(rising_input == (arc.sense == "positive_unate"))

    def side_states(self, arc):
        """[Side] before the edge in each side state that the arc's when allows."""
        cell = self.cell
        if arc.related not in self.inputs or arc.output not in cell.outputs or arc.edge not in ("rise", "fall"):
            raise CharacteriseError(f"{cell.name}: arc {arc.related} {arc.edge} to {arc.output} names no such pins")
        if strangers := set(arc.when) - set(self.inputs) - {arc.related} - ({self.state} if self.state else set()):
            raise CharacteriseError(f"{cell.name}: arc {arc.related}-{arc.output} when names {', '.join(sorted(strangers))}")
        free = [pin for pin in self.inputs if pin != arc.related and pin not in arc.when]
        before = 0 if arc.edge == "rise" else 1
        wanted = self.output_edge(arc)
        state = arc.start if self.state else None
        reachable = set(self._search())

        found = []
        for levels in itertools.product((0, 1), repeat=len(free)):
            given = dict(zip(free, levels)) | dict(arc.when) | {arc.related: before}
            vector = tuple(given[pin] for pin in self.inputs)
            after = tuple(1 - level if pin == arc.related else level for pin, level in zip(self.inputs, vector))
            if not (self.legal(vector) and self.legal(after)) or (self.state and Side(vector, state) not in reachable):
                continue
            shown = self.shown(vector, state)[arc.output], self.shown(after, self.next_state(after, state))[arc.output]
            if shown == (1 - wanted, wanted):
                found.append(Side(vector, state))
        if not found:
            raise CharacteriseError(f"{cell.name}: arc {arc.related} {arc.edge} to {arc.output} has no legal side state that switches it")
        return found

    def arc_when(self, arc):
        """The arc's Liberty when, with the stored level for a sequential cell; "" for none."""
        levels = {pin: arc.when[pin] for pin in self.inputs if pin in arc.when}
        if self.state:
            levels[self.state] = arc.start
        return condition(levels)
