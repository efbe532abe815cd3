# ---------------------------------------------------------------------------
# tests/test_upset_estimate.py  --  saddle estimate against the strike engine
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from hedgedrail.characterise import spice
from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError, MeasurementError
from hedgedrail.upset import estimate, strike
from hedgedrail.upset.cases import CASES
from hedgedrail.upset.search import ChargeSearch

ROOT       = Path(__file__).resolve().parents[1]
EXTRACTED  = ROOT / "build" / "extracted"
LIMITS     = ROOT / "signoff" / "hdr_hv.limits.toml"
VDD        = 3.3
BAND       = (0.75, 1.33)     # estimate over critical charge, tight enough for a factor of 2


def deck_of(cell):
    corner = read_corners(LIMITS)[0]
    netlist = EXTRACTED / f"{cell}.spice"
    prelude = spice.header("", corner, netlist, supplies=False)[1:] + [f".param vdd={corner.vdd:.9g}"]
    return strike.Deck(cell, tuple(prelude), corner.vdd)


def held_one():
    case = CASES["sr_keeper"]
    return case, next(state for state in case.states if state.name == "q1")


# ---------------------------------------------------------------- separatrix of made-up curves
def restoring(volts, saddle, held):
    """Opposes the forced node between held and saddle, helps it beyond, zero at both rails."""
    return (volts - held) * (saddle - volts) * (VDD - held - volts) * (1 if held == 0 else -1)


def test_separatrix_of_rising_sweep():
    volts = np.linspace(0, VDD, 331)
    assert estimate.separatrix(volts, restoring(volts, 1.3, 0)) == pytest.approx(1.3, abs=1e-3)


def test_separatrix_of_falling_sweep():
    volts = np.linspace(VDD, 0, 331)
    assert estimate.separatrix(volts, restoring(volts, 2.1, VDD)) == pytest.approx(2.1, abs=1e-3)


def test_stable_point_is_not_a_separatrix():
    volts = np.linspace(0, VDD, 331)
    with pytest.raises(MeasurementError, match="no separatrix"):
        estimate.separatrix(volts, volts - 1.0)


def test_no_crossing_fails():
    volts = np.linspace(0, -VDD, 331)
    with pytest.raises(MeasurementError, match="no separatrix"):
        estimate.separatrix(volts, 1e-6 - volts * 1e-4)


@pytest.mark.parametrize("volts, currents", [([0.0], [1.0]), ([0.0, 1.0], [1.0, np.nan]), ([0.0, 1.0], [1.0])])
def test_short_or_broken_curve_fails(volts, currents):
    with pytest.raises(CharacteriseError):
        estimate.separatrix(volts, currents)


@pytest.mark.parametrize("sense, sign", [(strike.CHARGE, -1), (strike.DISCHARGE, 1)])
def test_opposing_current_sign(sense, sign):
    assert estimate.opposing_current([2e-6], sense)[0] == sign * 2e-6


def test_unknown_sense_fails():
    with pytest.raises(CharacteriseError):
        estimate.opposing_current([2e-6], "both")


# ---------------------------------------------------------------- ngspice runs
def test_estimate_against_engine(tmp_path):
    deck = deck_of("hdr_csr_1")
    case, state = held_one()
    found = estimate.estimate(deck, case, state, "x", "Q", strike.CHARGE, tmp_path / "estimate")

    search = ChargeSearch(lambda charge: strike.strike(deck, case, state, "x", strike.CHARGE, charge,
                                                       tmp_path / "search"))
    critical = search.least(lambda outcome: outcome.upset)
    assert critical is not None, "no upset of x up to the top of the search"

    ratio = found.charge_fc / critical
    assert BAND[0] <= ratio <= BAND[1], (f"estimate {found.charge_fc:.3f} fC (saddle {found.separatrix_v:.4f} V) "
                                         f"against critical charge {critical:.3f} fC, ratio {ratio:.3f}")


def test_discharge_from_zero_has_no_separatrix(tmp_path):
    case, state = held_one()
    with pytest.raises(MeasurementError, match="no separatrix"):
        estimate.estimate(deck_of("hdr_csr_1"), case, state, "x", "Q", strike.DISCHARGE, tmp_path)
