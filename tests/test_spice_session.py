# ---------------------------------------------------------------------------
# tests/test_spice_session.py  --  interactive ngspice session and its strikes
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from hedgedrail.characterise import spice
from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.upset import strike
from hedgedrail.upset.cases import CASES

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
LIMITS    = ROOT / "signoff" / "hdr_hv.limits.toml"
DIVIDER   = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end"


def keeper_striker(folder):
    corner = read_corners(LIMITS)[0]
    netlist = EXTRACTED / "hdr_csr_1.spice"
    prelude = spice.header("", corner, netlist, supplies=False)[1:] + [f".param vdd={corner.vdd:.9g}"]
    deck = strike.Deck("hdr_csr_1", tuple(prelude), corner.vdd)
    case = CASES["sr_keeper"]
    return strike.Striker(deck, case, case.states[0], "x", "charge", folder)


# ---------------------------------------------------------------- session
def test_session_answers_each_batch(tmp_path):
    with spice.Session(tmp_path, "divider", DIVIDER) as session:
        first = session.command(["op", "print v(b)"])
        second = session.command(["alter r2 3k", "op", "print v(b)"])
    assert spice.printed(first, ["v(b)"], "first")["v(b)"] == pytest.approx(0.5)
    assert spice.printed(second, ["v(b)"], "second")["v(b)"] == pytest.approx(0.75)


def test_garbled_circuit_fails_at_load(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        spice.Session(tmp_path, "garbled", "* garbled\nx1 a b no_such_cell\n.end")


def test_failed_command_fails(tmp_path):
    with spice.Session(tmp_path, "divider", DIVIDER) as session:
        with pytest.raises(CharacteriseError, match="ngspice failed"):
            session.command(["alter r9 3k"])


def test_ended_session_fails(tmp_path):
    with spice.Session(tmp_path, "divider", DIVIDER) as session:
        session.process.kill()
        session.process.wait()
        with pytest.raises(CharacteriseError, match="ended"):
            session.command(["op"])


def test_session_that_runs_too_long_fails(tmp_path, monkeypatch):
    with spice.Session(tmp_path, "divider", DIVIDER) as session:
        monkeypatch.setattr(spice, "TIMEOUT_S", 0.001)
        with pytest.raises(CharacteriseError, match="ran past"):
            session.command(["tran 1p 1u 0 1p"])


def test_missing_ngspice_fails_for_a_session(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        spice.Session(tmp_path, "divider", DIVIDER)


# ---------------------------------------------------------------- strikes in one session
def test_later_strike_equals_a_fresh_one(tmp_path):
    """A strike after others in one session gives the waves of a session started for it alone."""
    with keeper_striker(tmp_path / "shared") as striker:
        striker.strike(45.0)
        striker.strike(12.0)
        shared = striker.strike(30.0)
        shared_waves = spice.read_table(tmp_path / "shared" / "strike.txt", 2 + len(striker.watched))
    with keeper_striker(tmp_path / "fresh") as striker:
        fresh = striker.strike(30.0)
        fresh_waves = spice.read_table(tmp_path / "fresh" / "strike.txt", 2 + len(striker.watched))
    assert shared == fresh
    assert np.array_equal(shared_waves, fresh_waves)


def test_strike_after_a_fallback_is_back_on_the_first_setting(tmp_path, monkeypatch):
    command = spice.Session.command
    stops = [True]

    def stopped_once(session, lines):
        if stops and any(line.startswith("tran ") for line in lines):
            stops.pop()
            raise CharacteriseError("ngspice failed ('doAnalyses: TRAN:  Timestep too small; time = 1e-9')")
        return command(session, lines)

    monkeypatch.setattr(spice.Session, "command", stopped_once)
    with keeper_striker(tmp_path) as striker:
        assert striker.strike(20.0).solver == 1
        assert striker.strike(20.0).solver == 0
