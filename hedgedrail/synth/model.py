# ---------------------------------------------------------------------------
# hedgedrail/synth/model.py  --  state graphs, covers and synthesis errors
# ---------------------------------------------------------------------------
from dataclasses import dataclass


class SynthError(Exception):
    """A failure that stops synthesis; the message names the file and line where one applies."""


@dataclass(frozen=True)
class Event:
    signal: str
    rising: bool

    def __str__(self):
        return f"{self.signal}{'+' if self.rising else '-'}"


@dataclass(frozen=True)
class Arc:
    source: str
    event: Event
    target: str
    line: int             # line of the file that gave it, 0 when made in code


@dataclass(frozen=True)
class StateGraph:
    path: str
    model: str
    inputs: tuple
    outputs: tuple
    internal: tuple
    states: tuple         # state names, first seen first
    arcs: tuple           # Arc, in file order
    marking: str          # initial state

    @property
    def signals(self):
        return self.inputs + self.outputs + self.internal

    @property
    def non_inputs(self):
        return self.outputs + self.internal


# ---------------------------------------------------------------- covers
# A literal is (signal, value): value 1 is the true rail x_T (or x in a
# single-rail gate), value 0 the false rail x_F (or the bubble !x). A cube is
# a tuple of literals, a cover a tuple of cubes (a sum of products).
def literal_text(literal):
    signal, value = literal
    return f"{signal}_{'T' if value else 'F'}"


def cover_text(cover):
    if not cover:
        return "0"
    return " + ".join(" ".join(literal_text(literal) for literal in cube) or "1" for cube in cover)
