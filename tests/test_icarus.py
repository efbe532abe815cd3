# ---------------------------------------------------------------------------
# tests/test_icarus.py  --  trace judge and the Icarus run of the controller
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from hedgedrail.synth import trace
from hedgedrail.synth.checks import analyse
from hedgedrail.synth.graph import read_state_graph
from hedgedrail.synth.model import SynthError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
GRAPH  = CASES / "pipeline_stage"
GOOD   = CASES / "icarus_good.trace"

SECOND_CYCLE = tuple("Ri+ Ro+ Ai+ Ao+ csc1- csc0- Ri- Ro- Ai- Ao- csc1+ csc0+".split())


@pytest.fixture(scope="module")
def analysis():
    return analyse(read_state_graph(f"{GRAPH}.sg"))


def judged(analysis, path, order=None):
    return trace.judge(trace.read_trace(path, trace.pairs_of(analysis), trace.latches_of(analysis)), analysis, order)


def variant(tmp_path, *changes):
    """The good trace with whole lines replaced; an empty list deletes the line."""
    lines = GOOD.read_text().splitlines()
    for old, new in changes:
        assert lines.count(old) == 1, old
        index = lines.index(old)
        lines[index:index + 1] = new
    path = tmp_path / "variant.trace"
    path.write_text("\n".join(lines) + "\n")
    return path


def command(*words, env=None):
    return subprocess.run([sys.executable, "-m", "hedgedrail.synth", *words], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env=env)


# ---------------------------------------------------------------- good traces
def test_good_trace_passes(analysis):
    verdict = judged(analysis, GOOD)
    assert (verdict.cycles, verdict.events, verdict.homes) == (2, 24, 2)
    assert verdict.sequences == (trace.PAPER_ORDER, SECOND_CYCLE)


def test_paper_trace_keeps_the_order(analysis):
    verdict = judged(analysis, CASES / "icarus_paper.trace", trace.PAPER_ORDER)
    assert verdict.sequences == (trace.PAPER_ORDER,)


def test_other_order_fails_the_directed_check(analysis):
    with pytest.raises(SynthError, match=r"icarus_good.trace:69: at 24000 ps, cycle 2 runs Ri\+ Ro\+ Ai\+ Ao\+"):
        judged(analysis, GOOD, trace.PAPER_ORDER)


def test_overlapping_cycles_are_counted(analysis, tmp_path):
    """Ri+ of the second cycle before csc1+ csc0+ of the first passes s36, not the marking."""
    path = variant(tmp_path, ("17600 Ai 0 1", ["17600 Ai 0 1", "17700 Ri 0 0", "17800 Ri 1 0"]),
                   ("20000 Ri 0 0", []), ("20100 Ri 1 0", []))
    verdict = judged(analysis, path)
    assert (verdict.cycles, verdict.events, verdict.homes) == (2, 24, 1)
    assert verdict.sequences[0][-4:] == ("Ai-", "Ri+", "csc1+", "csc0+")


# ---------------------------------------------------------------- latch overlaps
def test_overlap_lines_are_kept(analysis, tmp_path):
    path = variant(tmp_path, ("12500 Ro 0 0", ["12400 overlap csc1 120", "12500 Ro 0 0"]),
                   ("12700 Ro 1 0", ["12700 Ro 1 0", "12800 overlap csc1 175"]))
    verdict = judged(analysis, path)
    assert verdict.overlaps == (("csc1", 120), ("csc1", 175))
    assert verdict.cycles == 2


@pytest.mark.parametrize("overlaps", [(("csc1", 120), ("csc1", 175)), (("csc1", 175), ("csc1", 120))])
def test_longest_overlap_in_either_order(overlaps):
    assert trace.overlap_text(overlaps) == "csc1 S and R high together 2x, longest 175 ps"


def test_no_overlap_is_said(analysis):
    assert trace.overlap_text(judged(analysis, GOOD).overlaps) == "no latch with S and R high together"


@pytest.mark.parametrize("line, said", [
    ("12400 overlap Ri 120", "unknown latch Ri"),
    ("12400 overlap csc1", "unparsed line"),
    ("12000 overlap csc1 120", "runs back"),
])
def test_broken_overlap_line_fails(analysis, tmp_path, line, said):
    path = variant(tmp_path, ("12500 Ro 0 0", [line, "12500 Ro 0 0"]))
    with pytest.raises(SynthError, match=said):
        judged(analysis, path)


# ---------------------------------------------------------------- broken traces
@pytest.mark.parametrize("case, said", [
    ("icarus_not_enabled.trace", ":24: at 12300 ps, Ai leaves 01 for the spacer, but Ai+ is not enabled "
                                 "(state s1,"),
    ("icarus_out_of_turn.trace", ":30: at 14400 ps, Ro leaves 10 for the spacer, but Ro- is not enabled "
                                 "(state s8,"),
    ("icarus_unclosed.trace", ":62: the trace ends in state s23, code 010100 of Ri Ai Ro Ao csc0 csc1, "
                              "before cycle 2 closes"),
    ("icarus_garbled.trace", ":27: unparsed line '13400 Ao 10'"),
    ("icarus_missing.trace", ": no such file"),
])
def test_broken_trace_fails(analysis, case, said):
    with pytest.raises(SynthError) as raised:
        judged(analysis, CASES / case)
    assert said in str(raised.value)


@pytest.mark.parametrize("changes, said", [
    ((("12700 Ro 1 0", ["12700 Ro 1 1"]),), "at 12700 ps, Ro holds the illegal word 11"),
    ((("13400 Ao 1 0", ["13400 Ao x 0"]),), "at 13400 ps, Ao is x0 after RST is released"),
    ((("13400 Ao 1 0", ["13400 Ao 1 z"]),), "at 13400 ps, Ao is 1z after RST is released"),
    ((("714 csc1 1 0", []),), "RST is released with csc1 x0, not the code 000011 of the initial state s0"),
    ((("0 RST 1 0", ["0 RST 0 1"]),), "the run starts with RST 01 at 0 ps, not high at 0 ps"),
    ((("0 RST 1 0", []), ("0 csc1 x x", ["0 csc1 x x", "1 RST 1 0"])), "the run starts with RST 10 at 1 ps"),
    ((("714 Ao 0 1", ["714 Ao 0 1", "5000 Ri 0 0"]),), "at 5000 ps, Ri is 00, not low, while RST is high"),
    ((("10000 RST 0 0", []),), "RST leaves its high word for 01, not the spacer"),
    ((("24000 csc0 1 0", ["24000 csc0 1 0", "24100 RST 0 0"]),), "RST goes to 00 after its release"),
    ((("12700 Ro 1 0", ["12700 Ro 0 1"]),), "Ro returns from the spacer to 01, a withdrawn Ro+"),
    ((("12500 Ro 0 0", []),), "at 12700 ps, Ro goes from 01 to 10 without the spacer"),
    ((("12100 Ri 1 0", ["12100 Ri 1 0", "12200 Ri 1 0"]),), "Ri repeats its word 10"),
    ((("end 2 cycles", ["error time limit of 2000 ns reached after 2 cycles"]),),
     "the run stopped with: time limit of 2000 ns reached after 2 cycles"),
    ((("end 2 cycles", ["end 3 cycles"]),), "the testbench counts 3 cycles, the graph 2"),
    ((("end 2 cycles", []),), "no end line; the run did not finish"),
    ((("end 2 cycles", ["end 2 cycles", "25000 Ri 0 0"]),), "text after the end line"),
    ((("12100 Ri 1 0", ["12100 Ri 1 0", "12050 Ro 0 0"]),), "time 12050 ps runs back from 12100 ps"),
    ((("12100 Ri 1 0", ["12100 Ri 1 0", "12200 Rx 0 0"]),), "unknown pair Rx"),
    ((("run seed 1", ["run seed"]),), "expected 'run seed N' or 'run directed'"),
])
def test_broken_variant_fails(analysis, tmp_path, changes, said):
    with pytest.raises(SynthError) as raised:
        judged(analysis, variant(tmp_path, *changes))
    assert said in str(raised.value)


def test_trace_ending_in_reset_fails(analysis, tmp_path):
    lines = GOOD.read_text().splitlines()
    path = tmp_path / "reset.trace"
    path.write_text("\n".join(lines[:lines.index("714 Ao 0 1") + 1] + ["end 0 cycles"]) + "\n")
    with pytest.raises(SynthError, match="reset.trace:20: the trace ends before RST is released"):
        judged(analysis, path)


def test_empty_trace_fails(analysis, tmp_path):
    path = tmp_path / "empty.trace"
    path.write_text("# banner only\n")
    with pytest.raises(SynthError, match="empty trace"):
        judged(analysis, path)


def test_binary_trace_fails(analysis, tmp_path):
    path = tmp_path / "binary.trace"
    path.write_bytes(b"\xff\xfe\x00run")
    with pytest.raises(SynthError, match="not a text file"):
        judged(analysis, path)


def test_order_with_unknown_event_fails(analysis):
    with pytest.raises(SynthError, match="the graph lacks: Rx-"):
        judged(analysis, GOOD, ("Ri+", "Rx-"))


# ---------------------------------------------------------------- one time step
# Ro- leaving its code word at the same time as csc1- arrives, listed first
SAME_TIME = (("15000 csc1 0 1", []), ("15400 Ro 0 0", ["15000 Ro 0 0", "15000 csc1 0 1"]))


def test_same_time_changes_in_either_order(analysis, tmp_path):
    assert judged(analysis, variant(tmp_path, *SAME_TIME)).cycles == 2


def test_same_time_changes_without_a_good_order_fail(analysis, tmp_path):
    path = variant(tmp_path, ("15000 csc1 0 1", []), ("15400 Ro 0 0", ["15000 Ro 0 0", "15000 Ri 0 0"]))
    with pytest.raises(SynthError, match="at 15000 ps, Ro leaves 10 for the spacer, but Ro- is not enabled"):
        judged(analysis, path)


@pytest.mark.parametrize("limit, passes", [(2, True), (1, False)])
def test_order_search_limit(analysis, tmp_path, monkeypatch, limit, passes):
    """The swapped pair needs two searched steps: one limit passes, one below it fails."""
    monkeypatch.setattr(trace, "MAX_ORDERS", limit)
    path = variant(tmp_path, *SAME_TIME)
    if passes:
        assert judged(analysis, path).cycles == 2
    else:
        with pytest.raises(SynthError, match="more than 1 orders of the changes at this time step"):
            judged(analysis, path)


# ---------------------------------------------------------------- judge command
def test_judge_command():
    done = command("judge", str(CASES / "icarus_paper.trace"), "--directed")
    assert done.returncode == 0, done.stderr
    assert "pass, 1 cycles" in done.stdout
    done = command("judge", str(CASES / "icarus_garbled.trace"))
    assert done.returncode == 1
    assert "unparsed line" in done.stderr


# ---------------------------------------------------------------- simulate command
FAKE = """`timescale 1ns/1ps
module fake_bench;
  integer trace, seed;
  reg [8*256:1] name;
  initial begin
    if (!$value$plusargs("trace=%s", name)) name = "icarus.trace";
    if (!$value$plusargs("seed=%d", seed)) seed = 0;
BODY
  end
endmodule
"""


def fake_bench(tmp_path, body):
    """A testbench that writes the given statements, and an empty netlist, so no cell model is needed."""
    bench = tmp_path / "fake_bench.v"
    bench.write_text(FAKE.replace("BODY", body))
    netlist = tmp_path / "empty.v"
    netlist.write_text("`timescale 1ns/1ps\nmodule empty_netlist;\nendmodule\n")
    models = tmp_path / "models"
    models.mkdir(exist_ok=True)
    return ["--testbench", str(bench), "--netlist", str(netlist), "--models", str(models), "--out",
            str(tmp_path / "out")]


def writes(lines, first='"run seed %0d", seed'):
    statements = ["    trace = $fopen(name, \"w\");", f"    $fdisplay(trace, {first});"]
    statements += [f'    $fdisplay(trace, "{line}");' for line in lines]
    return "\n".join(statements + ["    $fclose(trace);"])


GOOD_LINES = [line for line in GOOD.read_text().splitlines()[4:]]


def test_simulate_judges_each_run(tmp_path):
    options = fake_bench(tmp_path, writes(GOOD_LINES))
    done = command("simulate", *options, "--seeds", "1", "--no-directed")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "seed 1     pass  2 cycles, 24 events" in done.stdout
    assert "simulate: pass, 1 runs" in done.stdout

    # Without +seed the bench names its run seed 0, which is not the directed run.
    done = command("simulate", *options, "--seeds", "1", "2")
    assert done.returncode == 1
    assert "seed 1     pass" in done.stdout and "seed 2     pass" in done.stdout
    assert "directed   fail" in done.stdout and "the trace is of the run seed 0, not directed" in done.stdout
    assert "1 of 3 Icarus runs fail" in done.stderr


@pytest.mark.parametrize("body, said", [
    (writes(["error time limit of 2000 ns reached after 0 cycles"]),
     "the run stopped with: time limit of 2000 ns reached after 0 cycles"),
    ('    $display("error time limit of 2000 ns reached after 0 cycles");',
     "vvp: error time limit of 2000 ns reached after 0 cycles"),
    ("    seed = seed;", "vvp wrote no trace"),
    ('    $fatal(1, "stopped");', "vvp exits with 1"),
])
def test_simulate_run_failures(tmp_path, body, said):
    done = command("simulate", *fake_bench(tmp_path, body), "--seeds", "1", "--no-directed")
    assert done.returncode == 1
    assert said in done.stdout


def test_stale_trace_is_not_judged(tmp_path):
    options = fake_bench(tmp_path, writes(GOOD_LINES))
    assert command("simulate", *options, "--seeds", "1", "--no-directed").returncode == 0
    options = fake_bench(tmp_path, "    seed = seed;")
    done = command("simulate", *options, "--seeds", "1", "--no-directed")
    assert done.returncode == 1
    assert "vvp wrote no trace" in done.stdout


def test_simulate_fails_on_a_compile_error(tmp_path):
    options = fake_bench(tmp_path, "    undeclared_task;")
    done = command("simulate", *options, "--seeds", "1")
    assert done.returncode == 1
    assert "iverilog fails" in done.stderr


def test_simulate_fails_without_the_cell_models(tmp_path):
    """The stdRS netlist against an empty models folder: every cell is an unknown module."""
    assert command("netlists", f"{GRAPH}.sg", "--covers", f"{GRAPH}.covers", "--folded", f"{GRAPH}.folded.covers", "--out",
                   str(tmp_path / "synth")).returncode == 0
    (tmp_path / "models").mkdir()
    done = command("simulate", "--netlist", str(tmp_path / "synth" / "pipeline_stage_stdrs.v"), "--models",
                   str(tmp_path / "models"), "--out", str(tmp_path / "out"), "--seeds", "1")
    assert done.returncode == 1
    assert "iverilog fails" in done.stderr


@pytest.mark.parametrize("option, said", [
    ("--netlist", "no such file (netlist; make synth writes it)"),
    ("--testbench", "no such file (testbench)"),
    ("--models", "no such folder (cell models)"),
])
def test_simulate_fails_on_a_missing_input(tmp_path, option, said):
    options = fake_bench(tmp_path, writes(GOOD_LINES))
    options[options.index(option) + 1] = str(tmp_path / "none")
    done = command("simulate", *options, "--seeds", "1")
    assert done.returncode == 1
    assert said in done.stderr


def test_simulate_fails_without_iverilog(tmp_path):
    (tmp_path / "bin").mkdir()
    done = command("simulate", *fake_bench(tmp_path, writes(GOOD_LINES)), "--seeds", "1",
                   env={"PATH": str(tmp_path / "bin"), "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert "iverilog is not installed" in done.stderr


def test_simulate_needs_a_run(tmp_path):
    done = command("simulate", *fake_bench(tmp_path, writes(GOOD_LINES)), "--seeds", "--no-directed")
    assert done.returncode == 1
    assert "no run asked for" in done.stderr


# ---------------------------------------------------------------- library models
def test_simulate_with_the_library_models(tmp_path):
    """One seed and the directed run of the stdRS netlist with the committed models of verilog/."""
    assert command("netlists", f"{GRAPH}.sg", "--covers", f"{GRAPH}.covers", "--folded", f"{GRAPH}.folded.covers", "--out",
                   str(tmp_path / "synth")).returncode == 0
    done = command("simulate", "--netlist", str(tmp_path / "synth" / "pipeline_stage_stdrs.v"), "--models",
                   str(ROOT / "verilog"), "--out", str(tmp_path / "icarus"), "--seeds", "1")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "seed 1     pass  20 cycles" in done.stdout
    assert "directed   pass  20 cycles" in done.stdout
    assert f"order {' '.join(trace.PAPER_ORDER)}" in done.stdout
