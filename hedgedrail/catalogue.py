# ---------------------------------------------------------------------------
# hedgedrail/catalogue.py  --  logical description of every library cell
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    """One input edge that moves one output, measured in one side state."""
    related: str          # input pin
    edge: str             # "rise" or "fall" of the input
    output: str
    sense: str            # "positive_unate" or "negative_unate"
    when: dict            # other inputs and stored state, pin -> 0/1
    start: int = 0        # stored state before the edge (sequential cells)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple                      # schematic port order, supplies last
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)   # output -> Liberty function
    kind: str = "logic"               # logic, sequential, physical
    legal: str = ""                   # Liberty-style boolean, empty for any
    statetable: tuple = ()            # (input order, rows) for sequential cells
    state_outputs: dict = field(default_factory=dict)  # output -> "IQ" or "!IQ"
    arcs: tuple = ()

    @property
    def signal_pins(self):
        return self.inputs + self.outputs


SUPPLIES = ("VDD", "VSS")

# ---------------------------------------------------------------- dual-rail C-element
# Set (A_T & B_T) drives IQ high, reset (A_F & B_F) drives it low, and any
# other legal input keeps it.
_CDR_ARCS = []
for _rail, _pair, _value in (("T", "F", 1), ("F", "T", 0)):
    for _pin, _other in (("A", "B"), ("B", "A")):
        _when = {f"{_other}_{_rail}": 1, f"{_other}_{_pair}": 0, f"{_pin}_{_pair}": 0}
        _CDR_ARCS.append(Arc(f"{_pin}_{_rail}", "rise", "Q_T",
                             "positive_unate" if _value else "negative_unate",
                             _when, start=1 - _value))
        _CDR_ARCS.append(Arc(f"{_pin}_{_rail}", "rise", "Q_F",
                             "negative_unate" if _value else "positive_unate",
                             _when, start=1 - _value))

# ---------------------------------------------------------------- single-rail C-element
# Both inputs high drive IQ high, both low drive it low, and the keeper
# holds it while they differ.
_CSR_ARCS = tuple(
    Arc(pin, edge, "Q", "positive_unate", {other: level}, start=1 - level)
    for level, edge in ((1, "rise"), (0, "fall"))
    for pin, other in (("A", "B"), ("B", "A"))
)

# ---------------------------------------------------------------- NOR RS latch
_RSNOR_ARCS = (
    Arc("S", "rise", "Q", "positive_unate", {"R": 0}, start=0),
    Arc("S", "rise", "QN", "negative_unate", {"R": 0}, start=0),
    Arc("R", "rise", "Q", "negative_unate", {"S": 0}, start=1),
    Arc("R", "rise", "QN", "positive_unate", {"S": 0}, start=1),
)

# ---------------------------------------------------------------- dual-rail repeater
_REP_ARCS = (
    Arc("A_T", "rise", "Q_T", "positive_unate", {"A_F": 0}, start=0),
    Arc("A_T", "rise", "Q_F", "negative_unate", {"A_F": 0}, start=0),
    Arc("A_F", "rise", "Q_T", "negative_unate", {"A_T": 0}, start=1),
    Arc("A_F", "rise", "Q_F", "positive_unate", {"A_T": 0}, start=1),
)

# ---------------------------------------------------------------- combinational cells
def _combinational(name, inputs, function):
    """A single-output cell whose output follows every input with the same sense."""
    return Cell(
        name=name, ports=inputs + ("Y",) + SUPPLIES,
        inputs=inputs, outputs=("Y",), function={"Y": function},
        arcs=tuple(Arc(pin, edge, "Y", "positive_unate", {}) for pin in inputs for edge in ("rise", "fall")),
    )


def _converter(name):
    """Single-rail to dual-rail converter, Y_T = A and Y_F = !A, both combinational."""
    return Cell(
        name=name, ports=("A", "Y_T", "Y_F") + SUPPLIES,
        inputs=("A",), outputs=("Y_T", "Y_F"), function={"Y_T": "A", "Y_F": "!A"},
        arcs=tuple(Arc("A", edge, output, sense, {})
                   for output, sense in (("Y_T", "positive_unate"), ("Y_F", "negative_unate"))
                   for edge in ("rise", "fall")),
    )


def _tie(name, level):
    return Cell(name=name, ports=("Y",) + SUPPLIES, outputs=("Y",), function={"Y": level})


CELLS = {
    "hdr_inv_1": Cell(
        name="hdr_inv_1", ports=("A", "Y") + SUPPLIES,
        inputs=("A",), outputs=("Y",), function={"Y": "!A"},
        arcs=(Arc("A", "rise", "Y", "negative_unate", {}),
              Arc("A", "fall", "Y", "negative_unate", {})),
    ),
    "hdr_cdr_1": Cell(
        name="hdr_cdr_1", ports=("A_T", "A_F", "B_T", "B_F", "Q_T", "Q_F") + SUPPLIES,
        inputs=("A_T", "A_F", "B_T", "B_F"), outputs=("Q_T", "Q_F"),
        kind="sequential",
        legal="!(A_T & A_F) & !(B_T & B_F)",
        statetable=("A_T B_T A_F B_F", (
            ("H H L L", "-", "H"),
            ("L L H H", "-", "L"),
            ("L - L -", "-", "N"),
            ("L - - L", "-", "N"),
            ("- L L -", "-", "N"),
            ("- L - L", "-", "N"),
        )),
        state_outputs={"Q_T": "IQ", "Q_F": "!IQ"},
        arcs=tuple(_CDR_ARCS),
    ),
    "hdr_csr_1": Cell(
        name="hdr_csr_1", ports=("A", "B", "Q") + SUPPLIES,
        inputs=("A", "B"), outputs=("Q",),
        kind="sequential",
        statetable=("A B", (
            ("H H", "-", "H"),
            ("L L", "-", "L"),
            ("H L", "-", "N"),
            ("L H", "-", "N"),
        )),
        state_outputs={"Q": "IQ"},
        arcs=_CSR_ARCS,
    ),
    "hdr_rsnor_1": Cell(
        name="hdr_rsnor_1", ports=("S", "R", "Q", "QN") + SUPPLIES,
        inputs=("S", "R"), outputs=("Q", "QN"),
        kind="sequential",
        legal="!(S & R)",
        statetable=("S R", (
            ("H L", "-", "H"),
            ("L H", "-", "L"),
            ("L L", "-", "N"),
        )),
        state_outputs={"Q": "IQ", "QN": "!IQ"},
        arcs=_RSNOR_ARCS,
    ),
    "hdr_rep_1": Cell(
        name="hdr_rep_1", ports=("A_T", "A_F", "Q_T", "Q_F") + SUPPLIES,
        inputs=("A_T", "A_F"), outputs=("Q_T", "Q_F"),
        kind="sequential",
        legal="!(A_T & A_F)",
        statetable=("A_T A_F", (
            ("H L", "-", "H"),
            ("L H", "-", "L"),
            ("L L", "-", "N"),
        )),
        state_outputs={"Q_T": "IQ", "Q_F": "!IQ"},
        arcs=_REP_ARCS,
    ),
    "hdr_and2_1": _combinational("hdr_and2_1", ("A", "B"), "A & B"),
    "hdr_or2_1": _combinational("hdr_or2_1", ("A", "B"), "A | B"),
    "hdr_ao21_1": _combinational("hdr_ao21_1", ("A1", "A2", "B"), "(A1 & A2) | B"),
    "hdr_oa21_1": _combinational("hdr_oa21_1", ("A1", "A2", "B"), "(A1 | A2) & B"),
    "hdr_s2dr_1": _converter("hdr_s2dr_1"),
    "hdr_buf_1": _combinational("hdr_buf_1", ("A",), "A"),
    "hdr_buf_4": _combinational("hdr_buf_4", ("A",), "A"),
    "hdr_tiehi_1": _tie("hdr_tiehi_1", "1"),
    "hdr_tielo_1": _tie("hdr_tielo_1", "0"),
    "hdr_tap_1": Cell(name="hdr_tap_1", ports=SUPPLIES, kind="physical"),
    "hdr_fill_1": Cell(name="hdr_fill_1", ports=SUPPLIES, kind="physical"),
    "hdr_fill_2": Cell(name="hdr_fill_2", ports=SUPPLIES, kind="physical"),
    "hdr_fill_4": Cell(name="hdr_fill_4", ports=SUPPLIES, kind="physical"),
}

LOGIC_CELLS = tuple(name for name, cell in CELLS.items() if cell.kind != "physical")
