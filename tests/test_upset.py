# ---------------------------------------------------------------------------
# tests/test_upset.py  --  strike engine, search and strike tables
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hedgedrail.characterise import spice
from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError, MeasurementError
from hedgedrail.upset import report, strike
from hedgedrail.upset.cases import CASES, State
from hedgedrail.upset.search import ChargeSearch

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIMITS    = ROOT / "signoff" / "hdr_hv.limits.toml"
REPORTS   = ROOT / "reports"
FINE_S    = 1e-12
STEP_GAP  = 0.02

# one node per cell for the step check, each the least of its case at typ
STEP_NODES = (
    ("dr_hold", "q1", "t", "discharge"),
    ("sr_keeper", "q1", "x", "charge"),
    ("rep_spacer", "q1", "t", "discharge"),
)


def typical():
    return read_corners(LIMITS)[0]


def deck_of(cell, step=strike.STEP_S):
    corner = typical()
    netlist = EXTRACTED / f"{cell}.spice"
    prelude = spice.header("", corner, netlist, supplies=False)[1:] + [f".param vdd={corner.vdd:.9g}"]
    return strike.Deck(cell, tuple(prelude), corner.vdd, step)


def state_of(case, name):
    return next(state for state in CASES[case].states if state.name == name)


def strike_once(case, state, node, sense, charge, folder, step=strike.STEP_S):
    deck = deck_of(CASES[case].cell, step)
    return strike.strike(deck, CASES[case], state_of(case, state), node, sense, charge, folder)


def critical(job):
    case, state, node, sense, step, folder = job
    with strike.Striker(deck_of(CASES[case].cell, step), CASES[case], state_of(case, state), node, sense,
                        folder) as striker:
        return ChargeSearch(striker.strike).least(lambda outcome: outcome.upset)


# ---------------------------------------------------------------- strike sense
@pytest.mark.parametrize("polarity, level, sense", [
    ("n", 1, "discharge"), ("n", 0, "discharge"), ("p", 1, "charge"), ("p", 0, "charge"),
    ("np", 1, "discharge"), ("np", 0, "charge"),
])
def test_sense_follows_diffusion(polarity, level, sense):
    assert strike.direction(polarity, level) == sense


def test_unknown_polarity_fails():
    with pytest.raises(CharacteriseError):
        strike.direction("pn", 1)


def test_series_node_is_never_charged():
    """n_reset of hdr_cdr_1 sits low in dr_hold q0 and is still discharged."""
    deck = deck_of("hdr_cdr_1")
    text = strike.deck_text(deck, CASES["dr_hold"], state_of("dr_hold", "q0"), ["t"],
                            ("n_reset", strike.direction("n", 0), 10.0))
    assert "iinj xdut.n_reset 0 exp(" in text


# ---------------------------------------------------------------- verdicts on made-up waves
def waves(q_t, q_f, t=None, f=None):
    time = np.linspace(0, 4e-9, 5)
    t = q_t if t is None else t
    f = q_f if f is None else f
    return np.array([time, t, f, q_t, q_f], dtype=float)


WATCHED = ["t", "f", "Q_T", "Q_F"]
HELD = State("q1", ({},), {"t": 1, "f": 0, "Q_T": 1, "Q_F": 0})


@pytest.mark.parametrize("q_t, q_f, verdict, both", [
    ([3.3, 3.3, 3.3, 3.3, 3.3], [0, 0, 0, 0, 0], "clean", False),
    ([3.3, 3.3, 1.0, 3.3, 3.3], [0, 0, 0, 0, 0], "glitch", False),
    ([3.3, 3.3, 3.3, 3.3, 3.3], [0, 0, 2.0, 0, 0], "glitch", True),
    ([3.3, 3.3, 3.3, 0, 0], [0, 0, 3.3, 3.3, 3.3], "upset", True),
    ([3.3, 3.3, 0, 0, 0], [0, 0, 0, 3.3, 3.3], "upset", False),
])
def test_verdict(q_t, q_f, verdict, both):
    outcome = strike.judge(waves(q_t, q_f), WATCHED, HELD, ("Q_T", "Q_F"), 2e-9, 3.3, 10, 10)
    assert outcome.verdict == verdict
    assert outcome.both_high == both


def test_verdict_ignores_what_came_before_the_strike():
    outcome = strike.judge(waves([0, 0, 3.3, 3.3, 3.3], [0, 0, 0, 0, 0]), WATCHED, HELD, ("Q_T", "Q_F"),
                           2e-9, 3.3, 10, 10)
    assert outcome.verdict == "clean"


def test_storage_node_alone_is_an_upset():
    data = waves([3.3] * 5, [0] * 5, t=[3.3, 3.3, 3.3, 3.3, 0.2])
    assert strike.judge(data, WATCHED, HELD, ("Q_T", "Q_F"), 2e-9, 3.3, 10, 10).upset


# ---------------------------------------------------------------- search
def step_function(threshold, calls):
    def run(charge):
        calls.append(charge)
        return strike.Outcome(charge, charge, charge >= threshold, charge >= threshold / 2, False)
    return run


@pytest.mark.parametrize("threshold", [0.01, 123.4, 499.99])
def test_search_brackets_threshold(threshold):
    calls = []
    search = ChargeSearch(step_function(threshold, calls))
    found = search.least(lambda outcome: outcome.upset)
    assert threshold <= found < threshold + search.resolution + 1e-9
    assert len(calls) == 15


def test_search_above_top():
    search = ChargeSearch(step_function(600, []))
    assert search.least(lambda outcome: outcome.upset) is None


def test_search_shares_runs():
    calls = []
    search = ChargeSearch(step_function(300, calls))
    search.least(lambda outcome: outcome.upset)
    glitch = search.least(lambda outcome: outcome.crossed)
    assert 150 <= glitch < 150 + search.resolution
    assert len(calls) == len(set(calls)) < 30


# ---------------------------------------------------------------- ngspice runs
def test_state_not_reached_fails(tmp_path):
    wrong = State("q1", state_of("dr_hold", "q0").steps, state_of("dr_hold", "q1").levels)
    with pytest.raises(MeasurementError, match="before the strike"):
        strike.settle(deck_of("hdr_cdr_1"), CASES["dr_hold"], wrong, ["t", "f", "Q_T", "Q_F"], tmp_path)


def test_pulse_scale_is_checked(tmp_path, monkeypatch):
    shape = strike.pulse

    def doubled(charge, at):
        return shape(2 * charge, at)

    monkeypatch.setattr(strike, "pulse", doubled)
    with pytest.raises(MeasurementError, match="integrates"):
        strike_once("sr_keeper", "q1", "x", "charge", 20.0, tmp_path)


def transient(lines):
    return any(line.startswith("tran ") for line in lines)


def stopping(monkeypatch, failing):
    """ngspice runs that stop with a time step too small under the given solver settings."""
    command = spice.Session.command

    def stopped(session, lines):
        if transient(lines) and any(strike.SOLVERS[index].lstrip(".") in lines for index in failing):
            raise CharacteriseError("ngspice failed ('doAnalyses: TRAN:  Timestep too small; time = 1e-9')")
        return command(session, lines)

    monkeypatch.setattr(spice.Session, "command", stopped)


def test_stopped_run_falls_back(tmp_path, monkeypatch):
    stopping(monkeypatch, [0])
    outcome = strike_once("sr_keeper", "q1", "x", "charge", 20.0, tmp_path)
    assert outcome.solver == 1 and outcome.verdict == "clean"


def test_stopped_on_every_setting_fails(tmp_path, monkeypatch):
    stopping(monkeypatch, range(len(strike.SOLVERS)))
    with pytest.raises(CharacteriseError, match="Timestep too small"):
        strike_once("sr_keeper", "q1", "x", "charge", 20.0, tmp_path)


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    calls = []
    command = spice.Session.command

    def broken(session, lines):
        if not transient(lines):
            return command(session, lines)
        calls.append(lines)
        raise CharacteriseError("ngspice failed ('Error on line 9')")

    monkeypatch.setattr(spice.Session, "command", broken)
    with pytest.raises(CharacteriseError, match="line 9"):
        strike_once("sr_keeper", "q1", "x", "charge", 20.0, tmp_path)
    assert len(calls) == 1


def test_verdict_flips_at_critical_charge(tmp_path):
    found = critical(("sr_keeper", "q1", "x", "charge", strike.STEP_S, tmp_path / "search"))
    below = strike_once("sr_keeper", "q1", "x", "charge", 0.99 * found, tmp_path / "below")
    above = strike_once("sr_keeper", "q1", "x", "charge", 1.01 * found, tmp_path / "above")
    assert not below.upset and above.upset


def test_step_against_one_picosecond(tmp_path):
    jobs = [(case, state, node, sense, step, tmp_path / f"{case}_{step:g}")
            for case, state, node, sense in STEP_NODES for step in (strike.STEP_S, FINE_S)]
    workers = min(len(jobs), len(os.sched_getaffinity(0)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(critical, jobs))
    for index, (case, _, node, _) in enumerate(STEP_NODES):
        coarse, fine = found[2 * index], found[2 * index + 1]
        assert abs(coarse - fine) <= STEP_GAP * fine, f"{case} {node}: {coarse:.3f} against {fine:.3f} fC"


# ---------------------------------------------------------------- tables
def table(tmp_path, rows, name="table.csv"):
    path = tmp_path / name
    path.write_text(report.table_text(rows, "tests/test_upset.py"))
    return path


def row(node="t", qcrit="50.0000", case="dr_hold", cell="hdr_cdr_1"):
    return {"cell": cell, "case": case, "state": "q1", "node": node, "polarity": "np", "sense": "discharge",
            "qcrit_fc": qcrit, "qglitch_fc": "40.0000", "qboth_fc": "above 500", "step_ps": "10",
            "fallback_runs": "0"}


@pytest.mark.parametrize("after, apart", [("50.4900", False), ("49.5100", False),
                                          ("50.5100", True), ("49.4900", True),
                                          ("above 500", True)])
def test_differences_at_one_percent(tmp_path, after, apart):
    committed = report.read_table(table(tmp_path, [row()], "old.csv"))
    fresh = report.read_table(table(tmp_path, [row(qcrit=after)], "new.csv"))
    assert bool(report.differences(committed, fresh)) == apart


def test_missing_row_either_way(tmp_path):
    both = report.read_table(table(tmp_path, [row("t"), row("f")], "both.csv"))
    one = report.read_table(table(tmp_path, [row("t")], "one.csv"))
    assert report.differences(both, one) == ["hdr_cdr_1 dr_hold q1 f: in the committed table only"]
    assert report.differences(one, both) == ["hdr_cdr_1 dr_hold q1 f: in the new table only"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_in_both_orders(order):
    rows = [row("t", "61.0000"), row("f", "52.0000")]
    assert report.least([rows[index] for index in order], "dr_hold") == 52.0


def test_least_above_when_no_upset():
    assert report.least([row(qcrit="above 500")], "dr_hold") is None


@pytest.mark.parametrize("text", ["x,y\n1,2\n", "", "cell,case\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        report.read_table(path)


@pytest.mark.parametrize("qcrit", ["fifty", "0", "500.1", "-3"])
def test_bad_charge_fails(tmp_path, qcrit):
    with pytest.raises(CharacteriseError):
        report.read_table(table(tmp_path, [row(qcrit=qcrit)]))


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        report.read_table(tmp_path / "none.csv")


def test_figure_lines():
    lines = report.figure_lines([row("t", "61.0000"), row("f", "above 500")], ["dr_hold"], [])
    assert "dr_hold_q1_t_qcrit_fc = 61.0000" in lines
    assert "dr_hold_q1_f_qcrit_above_fc = 500" in lines
    assert "dr_hold_upsets = 1" in lines
    assert "dr_hold_least_qcrit_fc = 61.0000" in lines
    assert lines[-1] == "nodes_without_figure = 0"


# ---------------------------------------------------------------- command line
def command(*words, env=None):
    return subprocess.run([sys.executable, "-m", "hedgedrail.upset", *words], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env=env)


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = command("bench", "hdr_cdr_1", env=env)
    assert done.returncode == 1 and "not set" in done.stderr


def test_compare_finds_missing_run(tmp_path):
    done = command("compare", "--run", str(tmp_path), "--reports", str(REPORTS))
    assert done.returncode == 1 and "no seu_*" in done.stderr


def test_compare_against_committed(tmp_path):
    for corner in ("typ_3p30V_25C", "slow_3p00V_125C"):
        folder = tmp_path / "seu_all" / corner
        folder.mkdir(parents=True)
        shutil.copy(REPORTS / f"seu_{corner}.csv", folder / "seu.csv")
    assert command("compare", "--run", str(tmp_path), "--reports", str(REPORTS)).returncode == 0

    folder = tmp_path / "seu_all" / "slow_3p00V_125C"
    lines = (folder / "seu.csv").read_text().splitlines()
    (folder / "seu.csv").write_text("\n".join(lines[:-1]) + "\n")
    done = command("compare", "--run", str(tmp_path), "--reports", str(REPORTS))
    assert done.returncode == 1 and "committed table only" in done.stdout
