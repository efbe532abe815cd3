# ---------------------------------------------------------------------------
# tests/test_synth_netlist.py  --  stdRS and complex-gate netlists, fork measure
# ---------------------------------------------------------------------------
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hedgedrail.synth import covers, netlist
from hedgedrail.synth.model import Arc, Event, StateGraph, SynthError

ROOT  = Path(__file__).resolve().parents[1]
FORKS = ROOT / "tests" / "cases" / "synth_netlist_forks.v"

HAND_COUNTED = {
    "a_T": 2, "a_F": 1, "b_T": 4, "b_F": 1, "RST": 1, "c_T": 3, "c_F": 1, "d": 1, "e": 1,
    "set_c": 1, "reset_c": 1, "b_n": 1,
}

# Behavioural stand-ins for the cells, enough for the compiler to check ports
STUBS = """`timescale 1ns/1ps
module hdr_inv_1 (A, Y); input A; output Y; assign Y = ~A; endmodule
module hdr_and2_1 (A, B, Y); input A, B; output Y; assign Y = A & B; endmodule
module hdr_or2_1 (A, B, Y); input A, B; output Y; assign Y = A | B; endmodule
module hdr_ao21_1 (A1, A2, B, Y); input A1, A2, B; output Y; assign Y = (A1 & A2) | B; endmodule
module hdr_oa21_1 (A1, A2, B, Y); input A1, A2, B; output Y; assign Y = (A1 | A2) & B; endmodule
module hdr_rsnor_1 (S, R, Q, QN); input S, R; output Q, QN; assign Q = ~(R | QN); assign QN = ~(S | Q); endmodule
"""


# ---------------------------------------------------------------- helpers
def celement(inputs, model="celement"):
    """Muller C-element with output c; its inputs rise and fall concurrently."""
    def name(code, c):
        return "s" + "".join(map(str, code)) + str(c)

    start = ((0,) * len(inputs), 0)
    queue, seen, arcs = [start], {start}, []
    for code, c in queue:
        moves = []
        if all(value != c for value in code):
            moves.append((Event("c", not c), (code, 1 - c)))
        else:
            for i, value in enumerate(code):
                if value == c:
                    flipped = code[:i] + (1 - value,) + code[i + 1:]
                    moves.append((Event(inputs[i], not value), (flipped, c)))
        for event, target in moves:
            arcs.append(Arc(name(code, c), event, name(*target), 0))
            if target not in seen:
                seen.add(target)
                queue.append(target)
    return StateGraph("", model, tuple(inputs), ("c",), (), tuple(name(*state) for state in queue),
                      tuple(arcs), name(*start))


def chain(events, inputs, outputs, model):
    """State graph of one cycle of events, every signal starting low."""
    states = [f"s{i}" for i in range(len(events))]
    arcs = [Arc(states[i], Event(text[:-1], text[-1] == "+"), states[(i + 1) % len(events)], 0)
            for i, text in enumerate(events)]
    return StateGraph("", model, tuple(inputs), tuple(outputs), (), tuple(states), tuple(arcs), states[0])


def cube(*rails):
    return tuple((rail[:-2], 1 if rail.endswith("_T") else 0) for rail in rails)


def cells_of(text):
    return [line.split()[0] for line in text.splitlines() if re.match(r"\s+hdr_\w+\s", line)]


def ports_of(text, module):
    match = re.search(rf"^module {module} \((.*?)\);", text, re.M)
    return match.group(1).split(", ")


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not installed"
    return found


def compiles(tmp_path, text, name="netlist"):
    """iverilog reads the netlist with the cell stand-ins, without errors or warnings."""
    stubs = tmp_path / "cells.v"
    stubs.write_text(STUBS)
    source = tmp_path / f"{name}.v"
    source.write_text(text)
    done = subprocess.run([tool("iverilog"), "-Wimplicit", "-Wportbind", "-Wtimescale", "-o", "/dev/null",
                           str(stubs), str(source)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not done.stderr, done.stderr
    return True


# ---------------------------------------------------------------- fork counter
def test_hand_counted_netlist():
    degrees = netlist.fork_degrees_of_file(FORKS)
    assert degrees == HAND_COUNTED
    assert netlist.forks(degrees) == [2, 3, 4]
    assert netlist.fork_measure(degrees) == 10


def test_hand_counted_netlist_compiles(tmp_path):
    assert compiles(tmp_path, FORKS.read_text())


def two_forks(first, second):
    """x drives `first` inverters and y `second` ones, x declared first."""
    rows = [f"  hdr_inv_1 x_load{i} (.A(x), .Y(x_out{i}));" for i in range(first)]
    rows += [f"  hdr_inv_1 y_load{i} (.A(y), .Y(y_out{i}));" for i in range(second)]
    outputs = [f"x_out{i}" for i in range(first)] + [f"y_out{i}" for i in range(second)]
    return "\n".join([f"module pair (x, y, {', '.join(outputs)});", "  input  x, y;",
                      f"  output {', '.join(outputs)};", *rows, "endmodule", ""])


def test_unequal_fanouts_in_either_order():
    found = []
    for first, second in ((3, 2), (2, 3)):
        degrees = netlist.fork_degrees(two_forks(first, second))
        assert (degrees["x"], degrees["y"]) == (first, second)
        found.append((netlist.forks(degrees), netlist.fork_measure(degrees)))
    assert found == [([2, 3], 4), ([2, 3], 4)]


def test_output_port_is_a_branch():
    text = ("module one (a, y, z);\n  input  a;\n  output y, z;\n"
            "  hdr_inv_1 first (.A(a), .Y(y));\n  hdr_inv_1 second (.A(y), .Y(z));\nendmodule\n")
    degrees = netlist.fork_degrees(text)
    assert degrees == {"a": 1, "y": 2, "z": 1}
    assert netlist.fork_measure(degrees) == 1


GARBLED = [
    ("e_or2", "  hdr_or2_1 e_or2 (.A(b_T) .B(c_T), .Y(e));", "expected ','"),
    ("e_or2", "  hdr_or2_1 e_or2 (b_T, c_T, e);", "expected '.'"),
    ("e_or2", "  hdr_nand2_1 e_or2 (.A(b_T), .B(c_T), .Y(e));", "cell hdr_nand2_1 is neither"),
    ("e_or2", "  hdr_or2_1 e_or2 (.A(b_T), .B(c_x), .Y(e));", "net c_x is not declared"),
    ("e_or2", "  hdr_or2_1 e_or2 (.A(b_T), .C(c_T), .Y(e));", "has no pin C"),
    ("wire   set_c", "  wire   [1:0] set_c, reset_c, b_n;", "vectors are not read"),
    ("assign Y", "  assign Y = a & b_n | b & c @;", "'@' is not read"),
]


@pytest.mark.parametrize("target, replacement, message", GARBLED)
def test_garbled_line_is_named(tmp_path, target, replacement, message):
    lines = FORKS.read_text().splitlines()
    number = next(i for i, line in enumerate(lines, 1) if target in line and not line.startswith("//"))
    lines[number - 1] = replacement
    garbled = tmp_path / "garbled.v"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(SynthError) as error:
        netlist.fork_degrees_of_file(garbled)
    assert f"{garbled}:{number}: " in str(error.value)
    assert message in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(SynthError, match="no such file"):
        netlist.fork_degrees_of_file(tmp_path / "absent.v")


# ---------------------------------------------------------------- stdRS netlist
C_SET = {"c": (cube("a_T", "b_T"),)}
C_RESET = {"c": (cube("a_F", "b_F"),)}


def test_celement_stdrs(tmp_path):
    text = netlist.stdrs_verilog(celement(("a", "b")), C_SET, C_RESET, "celement_stdrs")
    assert text.startswith("// generated by python -m hedgedrail.synth")
    assert ports_of(text, "celement_stdrs") == ["a_T", "a_F", "b_T", "b_F", "c_T", "c_F"]
    assert sorted(cells_of(text)) == ["hdr_and2_1", "hdr_and2_1", "hdr_rsnor_1"]
    assert "hdr_rsnor_1 c_latch" in text and ".S(set_c), .R(reset_c), .Q(c_T), .QN(c_F)" in text
    degrees = netlist.fork_degrees(text)
    assert degrees["c_T"] == 1 and netlist.forks(degrees) == []
    assert compiles(tmp_path, text)


def with_reset(graph):
    """The graph with a reset input that has no arc, so it is low in every state."""
    return StateGraph(graph.path, graph.model, graph.inputs + ("RST",), graph.outputs, graph.internal,
                      graph.states, graph.arcs, graph.marking)


def folded(sets, resets, folds):
    both = covers.fold_reset({"c": (sets["c"], resets["c"])}, folds)
    return {"c": both["c"][0]}, {"c": both["c"][1]}


def test_reset_folded_into_a_product_gives_ao21(tmp_path):
    """Reset(c) takes RST_T in an AO21; Set(c) takes RST_F as a third literal, two AND2 in a chain."""
    sets, resets = folded(C_SET, C_RESET, {("c", "reset")})
    text = netlist.stdrs_verilog(with_reset(celement(("a", "b"))), sets, resets, "celement_stdrs")
    assert sorted(cells_of(text)) == ["hdr_and2_1", "hdr_and2_1", "hdr_ao21_1", "hdr_rsnor_1"]
    assert "(.A1(a_F), .A2(b_F), .B(RST_T), .Y(reset_c))" in text
    assert re.search(r"\.Y\(set_c\)\)", text) and "RST_F" in text
    degrees = netlist.fork_degrees(text)
    assert degrees["RST_T"] == 1 and degrees["RST_F"] == 1
    assert compiles(tmp_path, text)


def test_reset_folded_into_a_rail_gives_or2(tmp_path):
    """Set(c) = a_T takes RST_T, and Reset(c) = a_F, true while a is low, takes RST_F."""
    graph = with_reset(chain(["a+", "c+", "a-", "c-"], ["a"], ["c"], "follower"))
    sets, resets = folded({"c": (cube("a_T"),)}, {"c": (cube("a_F"),)}, {("c", "set")})
    text = netlist.stdrs_verilog(graph, sets, resets, "follower_stdrs")
    assert sorted(cells_of(text)) == ["hdr_and2_1", "hdr_or2_1", "hdr_rsnor_1"]
    assert re.search(r"hdr_or2_1 +\w+ +\(\.A\((RST_T|a_T)\), \.B\((a_T|RST_T)\), \.Y\(set_c\)\)", text)
    assert re.search(r"hdr_and2_1 +\w+ +\(\.A\((a_F|RST_F)\), \.B\((RST_F|a_F)\), \.Y\(reset_c\)\)", text)
    assert compiles(tmp_path, text)


SHAPES = [
    [("a",)], [("a", "b")], [("a",), ("b",)], [("a", "b"), ("c",)], [("a", "c"), ("b", "c")],
    [("a", "b"), ("c", "d")], [("a", "b", "c")], [("a", "b"), ("c", "d"), ("e",)], [("a", "b", "c", "d"), ("e",)],
]


@pytest.mark.parametrize("terms", SHAPES)
def test_every_decomposition_computes_its_cover(terms):
    nets = sorted({net for cube in terms for net in cube})
    tried = 0
    for shaped in netlist._candidates(terms):
        gates, root = netlist._named(shaped, "set_c")
        for values in itertools.product((0, 1), repeat=len(nets)):
            given = dict(zip(nets, values))
            expected = int(any(all(given[net] for net in cube) for cube in terms))
            assert netlist._evaluate(gates, given)[root] == expected, (gates, given)
        tried += 1
    assert tried >= 1


def test_shared_literal_gives_one_oa21():
    gates, root = netlist._named(next(netlist._candidates([("a", "c"), ("b", "c")])), "set_c")
    assert [(gate.kind, gate.inputs) for gate in gates] == [("oa21", ("a", "b", "c"))] and root == "set_c"


def test_three_literal_cube_keeps_its_partial_product_on():
    """Of the three AND2 pairs of a d b, only a d turns on inside the excitation region of c+."""
    graph = chain(["a+", "b+", "a-", "d+", "a+", "c+", "a-", "b-", "d-", "c-"], ["a", "b", "d"], ["c"],
                  "late")
    mappings = netlist.stdrs_mapping(graph, {"c": (cube("a_T", "b_T", "d_T"),)},
                                     {"c": (cube("a_F", "b_F", "d_F"),)})
    set_c, reset_c = mappings
    assert [(gate.kind, gate.inputs, gate.output) for gate in set_c.gates] == [
        ("and2", ("a_T", "d_T"), "set_c_t1"), ("and2", ("set_c_t1", "b_T"), "set_c")]
    assert set_c.entered_outside == () and set_c.withdrawn == ()
    assert reset_c.gates[0].inputs == ("b_F", "d_F")
    assert reset_c.entered_outside == () and reset_c.withdrawn == ()


def test_pair_turned_off_before_the_output_is_reported():
    """With b+ a- before d+, a b turns on and off again while c+ is not yet enabled."""
    graph = chain(["a+", "b+", "a-", "d+", "a+", "c+", "a-", "b-", "d-", "c-"], ["a", "b", "d"], ["c"],
                  "late")
    spec = netlist._Spec(graph)
    gates = (netlist.Gate("and2", ("a_T", "b_T"), "t1"), netlist.Gate("and2", ("t1", "d_T"), "root"))
    values = netlist._inner_values(spec, gates)
    assert netlist._withdrawn(spec, gates, values, Event("c", True)) == (("t1", "s1 b+ s2", "s2 a- s3"),)


def test_concurrent_inputs_note_the_early_partial_product(tmp_path):
    """Every AND2 pair of a three-input C-element turns on before c+ is enabled, but stays on until it fires."""
    graph = celement(("a", "b", "d"), "celement3")
    text = netlist.stdrs_verilog(graph, {"c": (cube("a_T", "b_T", "d_T"),)},
                                 {"c": (cube("a_F", "b_F", "d_F"),)}, "celement3_stdrs")
    set_c = netlist.stdrs_mapping(graph, {"c": (cube("a_T", "b_T", "d_T"),)},
                                  {"c": (cube("a_F", "b_F", "d_F"),)})[0]
    assert set_c.decomposed and set_c.withdrawn == () and set_c.entered_outside
    assert "// set_c_t1 turns on at" in text and "but stays on until c+" in text
    assert sorted(cells_of(text)) == ["hdr_and2_1"] * 4 + ["hdr_rsnor_1"]
    assert compiles(tmp_path, text)


def test_reset_as_a_graph_input_gets_rails_and_no_port():
    text = netlist.stdrs_verilog(with_reset(celement(("a", "b"))), C_SET,
                                 {"c": (cube("a_F", "b_F"), cube("RST_T"))}, "celement_stdrs")
    assert ports_of(text, "celement_stdrs") == ["a_T", "a_F", "b_T", "b_F", "RST_T", "RST_F", "c_T", "c_F"]
    assert "(.A1(a_F), .A2(b_F), .B(RST_T), .Y(reset_c))" in text


@pytest.mark.parametrize("sets, resets, message", [
    ({}, C_RESET, "missing c"),
    (C_SET, {"c": ((("e", 1),),)}, "is not a literal"),
    (C_SET, {"c": ()}, "Reset(c) is empty"),
    (C_SET, {"c": ((),)}, "empty cube"),
])
def test_stdrs_refuses(sets, resets, message):
    with pytest.raises(SynthError) as error:
        netlist.stdrs_verilog(celement(("a", "b")), sets, resets, "celement_stdrs")
    assert message in str(error.value)


# ---------------------------------------------------------------- complex-gate netlist
def test_celement_complex_gate(tmp_path):
    next_state = {"c": (cube("a_T", "b_T"), cube("a_T", "c_T"), cube("b_T", "c_T"))}
    text = netlist.complex_gate_verilog(celement(("a", "b")), next_state, "celement_cg")
    assert ports_of(text, "celement_cg") == ["a", "b", "c"]
    assert ports_of(text, "celement_cg_c") == ["a", "b", "c", "Y"]
    assert "  assign Y = a & b | a & c | b & c;" in text
    assert cells_of(text) == [] and "hdr_inv_1" not in text
    assert "celement_cg_c c_gate (.a(a), .b(b), .c(c), .Y(c));" in text
    assert netlist.fork_degrees(text) == {"a": 1, "b": 1, "c": 2}
    assert compiles(tmp_path, text)


def test_inverted_input_shares_one_inverter(tmp_path):
    """c is a C-element of a and !b, d follows !b; both gates read the one b_n."""
    graph = StateGraph("", "bubbles", ("a", "b"), ("c", "d"), (), ("s0",), (), "s0")
    next_state = {"c": (cube("a_T", "b_F"), cube("a_T", "c_T"), cube("b_F", "c_T")), "d": (cube("b_F"),)}
    text = netlist.complex_gate_verilog(graph, next_state, "bubbles_cg")
    assert cells_of(text) == ["hdr_inv_1"]
    assert "hdr_inv_1 b_inverter (.A(b), .Y(b_n));" in re.sub(r" +", " ", text)
    assert ports_of(text, "bubbles_cg_c") == ["a", "b_n", "c", "Y"]
    assert "  assign Y = a & b_n | a & c | b_n & c;" in text
    degrees = netlist.fork_degrees(text)
    assert (degrees["b"], degrees["b_n"], degrees["c"], degrees["d"]) == (1, 2, 2, 1)
    assert compiles(tmp_path, text)


def test_complex_gate_refuses_a_constant():
    with pytest.raises(SynthError, match="constant 0"):
        netlist.complex_gate_verilog(celement(("a", "b")), {"c": ()}, "celement_cg")


# ---------------------------------------------------------------- pipeline-stage controller
def test_pipeline_netlists_compile(tmp_path):
    """Both netlists of the committed graph and covers, as make synth writes them."""
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-m", "hedgedrail.synth", "netlists", "tests/cases/pipeline_stage.sg",
                           "--covers", "tests/cases/pipeline_stage.covers",
                           "--folded", "tests/cases/pipeline_stage.folded.covers", "--out", str(tmp_path / "out")],
                          cwd=root, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    for name in ("stdrs", "cg"):
        assert compiles(tmp_path, (tmp_path / "out" / f"pipeline_stage_{name}.v").read_text(), name)
