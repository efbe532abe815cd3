# ---------------------------------------------------------------------------
# tests/test_synth_graph.py  --  state graph reader and property checks
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from hedgedrail.synth.checks import PROPERTIES, analyse, code_text
from hedgedrail.synth.graph import read_state_graph
from hedgedrail.synth.model import Arc, Event, SynthError

CASES = Path(__file__).resolve().parent / "cases"

HANDSHAKE = [
    ".model handshake",
    ".inputs a",
    ".outputs b",
    ".state graph",
    "s0 a+ s1",
    "s1 b+ s2",
    "s2 a- s3",
    "s3 b- s0",
    ".marking {s0}",
    ".end",
]


# ---------------------------------------------------------------- helpers
def analysed(name):
    return analyse(read_state_graph(CASES / f"synth_{name}.sg"))


def failing(analysis):
    return [name for name in PROPERTIES if not analysis.passed(name)]


def handshake(tmp_path, changes=None, extra=()):
    """The handshake with lines replaced ({line: text}) or dropped ({line: None})."""
    lines = list(HANDSHAKE)
    for number, text in sorted((changes or {}).items(), reverse=True):
        if text is None:
            del lines[number - 1]
        else:
            lines[number - 1] = text
    path = tmp_path / "handshake.sg"
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


# ---------------------------------------------------------------- reader
def test_celement_is_read_in_file_order():
    graph = read_state_graph(CASES / "synth_celement.sg")
    assert (graph.model, graph.inputs, graph.outputs, graph.internal) == ("celement", ("a", "b"), ("c",), ())
    assert graph.states == ("s0", "s1", "s2", "s3", "s4", "s5", "s6", "s7")
    assert graph.arcs[0] == Arc("s0", Event("a", True), "s1", 8)
    assert graph.arcs[-1] == Arc("s7", Event("c", False), "s0", 17)
    assert graph.marking == "s0"


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = handshake(tmp_path, {6: "s1 b+ s2    # b follows a"}, extra=["", "# after the end"])
    assert len(read_state_graph(path).arcs) == 4


def test_missing_file():
    path = CASES / "synth_missing.sg"
    with pytest.raises(SynthError) as error:
        read_state_graph(path)
    assert str(error.value) == f"{path}: no such file"


def test_garbled_line_is_named():
    path = CASES / "synth_garbled.sg"
    with pytest.raises(SynthError) as error:
        read_state_graph(path)
    assert str(error.value) == f"{path}:9: an arc must be STATE EVENT STATE, found 's1 b+'"


@pytest.mark.parametrize("changes, extra, line, reason", [
    ({4: ".graph"},               (),           4,  "unknown directive .graph"),
    ({2: ".inputs a a"},          (),           2,  "a is declared twice (first at line 2)"),
    ({3: ".outputs b a"},         (),           3,  "a is declared an output, but is already an input (line 2)"),
    ({6: "s1 b+ s2 s3"},          (),           6,  "an arc must be STATE EVENT STATE, found 's1 b+ s2 s3'"),
    ({6: "s1 b s2"},              (),           6,  "event b is not SIGNAL+ or SIGNAL-"),
    ({6: "s1 c+ s2"},             (),           6,  "event c+ names the undeclared signal c"),
    ({4: "s9 a+ s0"},             (),           4,  "arc before .state graph"),
    ({9: None},                   (),           9,  "no .marking before .end"),
    ({9: ".marking s0"},          (),           9,  ".marking must name one state as {STATE}"),
    ({9: ".marking {s0 s1}"},     (),           9,  ".marking must name one state as {STATE}"),
    ({9: ".marking {s7}"},        (),           9,  "marked state s7 has no arc"),
    ({},                          ("s0 a+ s1",), 11, "text after .end (line 10)"),
    ({10: None},                  (),           9,  "no .end"),
    (dict.fromkeys(range(5, 9)),  (),           6,  "no arc before .end"),
    ({7: "s0 a+ s1"},             (),           7,  "arc s0 a+ s1 repeats line 5"),
    ({1: ".model a b"},           (),           1,  ".model needs exactly one name"),
    ({5: ".state graph"},         (),           5,  "a second .state graph (first at line 4)"),
    ({5: ".internal c"},          (),           5,  ".internal after .state graph (line 4)"),
    ({10: ".marking {s1}"},       (".end",),    10, "a second .marking (first at line 9)"),
])
def test_reader_errors_name_the_line(tmp_path, changes, extra, line, reason):
    path = handshake(tmp_path, changes, extra)
    with pytest.raises(SynthError) as error:
        read_state_graph(path)
    assert str(error.value) == f"{path}:{line}: {reason}"


# ---------------------------------------------------------------- checks
def test_celement_has_eight_states_and_passes():
    analysis = analysed("celement")
    # From 000 (a b c) a+ and b+ fire in either order, giving 100 and 010,
    # and meet in 110. c+ gives 111, a- and b- fall in either order through
    # 011 and 101 to 001, and c- returns to 000: 1 + 2 + 1 + 1 + 2 + 1 = 8.
    codes = {"s0": "000", "s1": "100", "s2": "010", "s3": "110",
             "s4": "111", "s5": "011", "s6": "101", "s7": "001"}
    assert analysis.reachable == frozenset(codes)
    assert {state: code_text(code) for state, code in analysis.codes.items()} == codes
    assert analysis.enabled["s0"] == {Event("a", True), Event("b", True)}
    assert analysis.successors["s3"] == ((Event("c", True), "s4"),)
    assert analysis.ok and failing(analysis) == []


@pytest.mark.parametrize("name, failed, problems", [
    ("csc",              "CSC",                ["code 00 (a x): s0 enables none, s2 enables x+"]),
    ("inconsistent",     "consistency",        ["line 10: a+ leaves s2 with a=1 and enters s3 with a=0"]),
    ("deadlock",         "deadlock",           ["s2 has no outgoing arc"]),
    ("nondeterministic", "determinism",        ["s0 has 2 arcs a+, to s1 (line 8), s2 (line 9)"]),
    ("nonpersistent",    "output persistence", ["line 10: a- from s1 to s3 disables b+"]),
    ("unreachable",      "reachability",       ["s9 is not reachable from s0", "s8 is not reachable from s0"]),
])
def test_each_fault_fails_its_own_property(name, failed, problems):
    analysis = analysed(name)
    assert failing(analysis) == [failed]
    assert analysis.problems[failed] == problems


def test_signal_without_arc_is_inconsistent(tmp_path):
    analysis = analyse(read_state_graph(handshake(tmp_path, {3: ".outputs b c"})))
    assert failing(analysis) == ["consistency"]
    assert analysis.problems["consistency"] == ["c has no arc, so its value is undefined"]
