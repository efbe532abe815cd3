# ---------------------------------------------------------------------------
# tests/test_synth_covers.py  --  covers, reset fold and the synthesis command
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from hedgedrail.synth import covers, stg
from hedgedrail.synth.checks import analyse
from hedgedrail.synth.graph import read_state_graph
from hedgedrail.synth.model import SynthError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
GRAPH   = CASES / "pipeline_stage"
FAULTS  = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def analysis():
    return analyse(read_state_graph(f"{GRAPH}.sg"))


def command(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "hedgedrail.synth", *words], cwd=cwd, capture_output=True,
                          text=True, timeout=300)


# ---------------------------------------------------------------- committed files
def test_state_graph_is_the_expanded_stg():
    expected = stg.state_graph_text(stg.read_stg(f"{GRAPH}.g"),
                                    f"python -m hedgedrail.synth expand {GRAPH.relative_to(ROOT)}.g")
    assert Path(f"{GRAPH}.sg").read_text() == expected


def test_committed_covers_are_derived(analysis):
    committed = covers.read_covers(f"{GRAPH}.covers", analysis.graph)
    assert committed == covers.derive(analysis)


def test_paper_sequence_is_a_path(analysis):
    """The event order of the paper's Section IV, inverters left out, runs from s0 back to s0."""
    state = analysis.graph.marking
    for event in "Ri+ Ro+ Ao+ csc0- Ai+ csc1- Ro- Ri- Ao- Ai- csc1+ csc0+".split():
        state = next(target for taken, target in analysis.successors[state] if str(taken) == event)
    assert state == analysis.graph.marking


def test_check_command_passes():
    done = command("check", f"{GRAPH.relative_to(ROOT)}.sg", "--covers", f"{GRAPH.relative_to(ROOT)}.covers")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "37 states" in done.stdout and "Set(csc1) = Ai_F" in done.stdout and "check: pass" in done.stdout


# ---------------------------------------------------------------- rejected covers
def test_cover_one_state_too_many(analysis):
    """Set(Ao) with the code of one state where Ao must stay low added as a cube."""
    on, off = covers.set_reset(analysis, "Ao")[0]
    extra = sorted(off)[0]
    cube = tuple(zip(analysis.signals, analysis.codes[extra]))
    problems = covers.cover_problems(analysis, ((("Ro", 1), ("csc0", 1)), cube), on, off, True)
    assert any(problem.startswith(f"covers states {extra},") for problem in problems)


def test_cover_missing_one_state(analysis):
    on, off = covers.set_reset(analysis, "Ao")[1]
    problems = covers.cover_problems(analysis, ((("Ri", 0), ("csc0", 0)),), on, off, True)
    assert problems == ["misses excitation states s35"]


def test_mcc_broken_patch_is_rejected(tmp_path):
    """The fault's cover is still a cover of its region; only the MCC rejects it."""
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for suffix in (".sg", ".covers"):
        (tmp_path / "tests" / "cases" / f"pipeline_stage{suffix}").write_text(Path(f"{GRAPH}{suffix}").read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "mcc_broken.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    done = subprocess.run([sys.executable, "-m", "hedgedrail.synth", "check", "tests/cases/pipeline_stage.sg",
                           "--covers", "tests/cases/pipeline_stage.covers"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "Set(csc1) = Ai_F csc0_F\n  breaks the Monotonic Cover Condition" in done.stdout
    assert "misses" not in done.stdout and "covers states" not in done.stdout


# ---------------------------------------------------------------- reset input
def initial_values(analysis):
    marking = analysis.codes[analysis.graph.marking]
    return {signal: marking[analysis.signals.index(signal)] for signal in analysis.graph.non_inputs}


def test_reset_low_keeps_the_graph_covers(analysis):
    derived = covers.derive(analysis)
    assert covers.reset_low_changes(analysis.signals, derived, covers.fold_reset(derived)) == []


def test_reset_high_forces_every_latch_at_all_codes(analysis):
    folded = covers.fold_reset(covers.derive(analysis))
    assert covers.reset_problems(analysis.signals, folded, initial_values(analysis)) == []


def test_committed_folded_covers_are_the_fold(analysis):
    """The committed folded covers are what fold_reset makes of the committed covers."""
    committed = covers.read_covers(f"{GRAPH}.folded.covers", analysis.graph, (covers.RESET,))
    assert committed == covers.fold_reset(covers.read_covers(f"{GRAPH}.covers", analysis.graph))


def test_every_latch_takes_four_reset_pins(analysis):
    """Each rail of RST is a literal of four products, one per latch (review finding S2)."""
    folded = covers.fold_reset(covers.derive(analysis))
    for value in (0, 1):
        users = [signal for signal, pair in folded.items() for cover in pair for cube in cover
                 if (covers.RESET, value) in cube]
        assert sorted(users) == sorted(folded), value


def test_reset_without_false_rail_conflicts(analysis):
    """Folding RST in alone, as the plan first had it, sets and resets every latch at some code."""
    derived = covers.derive(analysis)
    plain = {signal: tuple(cover + (((covers.RESET, 1),),) if (signal, direction) in covers.FOLDS else cover
                           for direction, cover in zip(("set", "reset"), pair))
             for signal, pair in derived.items()}
    found = {(signal, what) for signal, _, what in covers.reset_problems(analysis.signals, plain,
                                                                        initial_values(analysis))}
    assert found == {(signal, "set and reset together") for signal in derived}


def test_reset_check_finds_an_unforced_latch(analysis):
    """A latch whose folded cover lacks RST_T is left to its inputs at the codes where no cube holds."""
    folded = dict(covers.fold_reset(covers.derive(analysis)))
    set_cover, reset_cover = folded["csc1"]
    folded["csc1"] = (tuple(cube for cube in set_cover if cube != ((covers.RESET, 1),)), reset_cover)
    found = covers.reset_problems(analysis.signals, folded, initial_values(analysis))
    assert found and {(signal, what) for signal, _, what in found} == {("csc1", "not forced to 1")}
    assert found[0][1] == "010000"


def test_rst_f_left_out_is_rejected_with_its_code():
    """The case with RST_F left out of Set(Ro) fails at 100010, the first code with Ri, Ao_F and csc0 high."""
    done = command("check", f"{GRAPH.relative_to(ROOT)}.sg", "--covers", f"{GRAPH.relative_to(ROOT)}.covers",
                   "--folded", "tests/cases/pipeline_stage_no_rstf.folded.covers")
    assert done.returncode == 1
    assert "reset high           fail" in done.stdout
    assert done.stdout.split("reset high")[1].splitlines()[1] == "  Ro set and reset together at 100010"
    assert "8 reset faults" in done.stderr


def test_folded_covers_changing_the_graph_are_rejected(tmp_path):
    """A folded cover that drops a cube of the graph's cover differs with the reset low."""
    text = Path(f"{GRAPH}.folded.covers").read_text().replace("Ri_F Ro_F + Ri_F csc0_F", "Ri_F Ro_F")
    path = tmp_path / "dropped.covers"
    path.write_text(text)
    done = command("check", f"{GRAPH.relative_to(ROOT)}.sg", "--covers", f"{GRAPH.relative_to(ROOT)}.covers",
                   "--folded", str(path))
    assert done.returncode == 1
    assert "reset low            fail" in done.stdout and "reset low            fail (folded covers equal the graph's at all 64 codes)\n  Ao differs at 001000\n" in done.stdout


@pytest.mark.parametrize("text, said", [
    ("Set(Ro) = Ri_T RST_X\n", "is not a rail"),
    ("Set(Ro) = Ri_T\nReset(Ro) = RST_T\n", "no folded covers of Ao csc0 csc1"),
])
def test_garbled_folded_covers_fail(tmp_path, text, said):
    path = tmp_path / "bad.covers"
    path.write_text(text)
    done = command("check", f"{GRAPH.relative_to(ROOT)}.sg", "--covers", f"{GRAPH.relative_to(ROOT)}.covers",
                   "--folded", str(path))
    assert done.returncode == 1 and said in done.stderr


# ---------------------------------------------------------------- covers file
@pytest.mark.parametrize("text, where", [
    ("Set(Ro) = Ri_T\nSet(Ro) = Ri_T\nReset(Ro) = csc0_F\n", ":2:"),
    ("Set(Ro) = Ri_X\n", ":1:"),
    ("Set(Ri) = Ai_T\n", ":1:"),
    ("Set(Ro) = Ri_T Ri_F\n", ":1:"),
    ("Set(Ro) Ri_T\n", ":1:"),
])
def test_garbled_covers_fail(tmp_path, analysis, text, where):
    path = tmp_path / "bad.covers"
    path.write_text(text)
    with pytest.raises(SynthError, match=where):
        covers.read_covers(path, analysis.graph)


def test_missing_half_fails(tmp_path, analysis):
    path = tmp_path / "half.covers"
    path.write_text("Set(Ro) = Ri_T Ao_F csc0_T\n")
    with pytest.raises(SynthError, match=r"Reset\(Ro\) missing"):
        covers.read_covers(path, analysis.graph)


def test_missing_covers_file_fails(tmp_path, analysis):
    with pytest.raises(SynthError, match="no such file"):
        covers.read_covers(tmp_path / "none.covers", analysis.graph)


# ---------------------------------------------------------------- command failures
@pytest.mark.parametrize("case, said", [
    ("synth_csc.sg", "CSC"),
    ("synth_inconsistent.sg", "consistency"),
    ("synth_garbled.sg", ":9:"),
    ("synth_deadlock.sg", "deadlock"),
    ("no_such_graph.sg", "no such file"),
])
def test_check_command_fails(case, said):
    done = command("check", f"tests/cases/{case}")
    assert done.returncode == 1
    assert said in done.stdout + done.stderr


def test_celement_covers():
    """A Muller C-element: Set(c) = a_T b_T and Reset(c) = a_F b_F."""
    done = command("check", "tests/cases/synth_celement.sg")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "no fold" in done.stdout
    assert "Set(c) = a_T b_T" in done.stdout and "Reset(c) = a_F b_F" in done.stdout


def test_without_state_coding_signals(tmp_path):
    """The same handshakes with the arcs through csc0 and csc1 joined up lack CSC at two codes."""
    path = tmp_path / "nocsc.sg"
    path.write_text(stg.state_graph_text(stg.read_stg(CASES / "synth_pipeline_nocsc.g"), "tests/test_synth_covers.py"))
    found = analyse(read_state_graph(path))
    assert len(found.reachable) == 18
    assert [problem.split(" (")[0] for problem in found.problems["CSC"]] == ["code 1010", "code 1110"]
    assert all(not problems for name, problems in found.problems.items() if name != "CSC")
