# ---------------------------------------------------------------------------
# hedgedrail/upset/cases.py  --  held states of the strike study
# ---------------------------------------------------------------------------
from dataclasses import dataclass


@dataclass(frozen=True)
class State:
    """One held state, reached by a legal input sequence."""
    name: str
    steps: tuple          # input levels, pin -> 0/1; the first is the DC start
    levels: dict          # state node -> level held before the strike


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    outputs: tuple
    dual_rail: bool
    states: tuple

    @property
    def state_nodes(self):
        return tuple(self.states[0].levels)


def word(pin, value):
    """Input levels of a dual-rail pair in code word T or F, or in the spacer (-)."""
    return {f"{pin}_T": int(value == "T"), f"{pin}_F": int(value == "F")}


def _pairs(*words):
    levels = {}
    for pin, value in words:
        levels.update(word(pin, value))
    return levels


def _rails(value):
    """Storage nodes and outputs of a dual-rail cell holding value."""
    return {"t": value, "f": 1 - value, "Q_T": value, "Q_F": 1 - value}


# ---------------------------------------------------------------- cases
# Each state starts from a code word that drives the stored value, so the
# operating point is set by the inputs, then moves to the holding inputs.
CASES = {
    "dr_hold": Case(
        name="dr_hold", cell="hdr_cdr_1", outputs=("Q_T", "Q_F"), dual_rail=True,
        states=(
            State("q1", (_pairs(("A", "T"), ("B", "T")), _pairs(("A", "T"), ("B", "-")),
                         _pairs(("A", "T"), ("B", "F"))), _rails(1)),
            State("q0", (_pairs(("A", "F"), ("B", "F")), _pairs(("A", "F"), ("B", "-")),
                         _pairs(("A", "F"), ("B", "T"))), _rails(0)),
        ),
    ),
    "sr_keeper": Case(
        name="sr_keeper", cell="hdr_csr_1", outputs=("Q",), dual_rail=False,
        states=(
            State("q1", ({"A": 1, "B": 1}, {"A": 0, "B": 1}), {"x": 0, "Q": 1}),
            State("q0", ({"A": 0, "B": 0}, {"A": 1, "B": 0}), {"x": 1, "Q": 0}),
        ),
    ),
    "rep_code": Case(
        name="rep_code", cell="hdr_rep_1", outputs=("Q_T", "Q_F"), dual_rail=True,
        states=(
            State("q1", (word("A", "T"),), _rails(1)),
            State("q0", (word("A", "F"),), _rails(0)),
        ),
    ),
    "rep_spacer": Case(
        name="rep_spacer", cell="hdr_rep_1", outputs=("Q_T", "Q_F"), dual_rail=True,
        states=(
            State("q1", (word("A", "T"), word("A", "-")), _rails(1)),
            State("q0", (word("A", "F"), word("A", "-")), _rails(0)),
        ),
    ),
}

CELL_CASES = {}
for _case in CASES.values():
    CELL_CASES.setdefault(_case.cell, []).append(_case.name)
