# ---------------------------------------------------------------------------
# tests/test_solver.py  --  characteriser solver settings against tighter ones
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from hedgedrail.characterise import arcs, spice
from hedgedrail.characterise.arcs import ArcJob, characterise_arc
from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.grid import Grid

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "hdr_cdr_1.spice"
TYPICAL,  = (corner for corner in read_corners(ROOT / "signoff" / "hdr_hv.limits.toml")
             if corner.name == "typ_3p30V_25C")

# corners of the index, A_T rising to Q_T
GRID      = Grid((0.02, 2.0), (1.0, 80.0))
ARC       = 0
AGREEMENT = 0.01

STEP_LIMIT_NS = arcs.STEP_LIMIT_NS


def tables(folder):
    found = characterise_arc(ArcJob(TYPICAL, "hdr_cdr_1", ARC, EXTRACTED, folder, GRID))
    return {"delay": found.delay, "slew": found.slew, "energy": found.energy}


def largest_difference(ours, reference):
    """{table: greatest relative difference over the grid}."""
    return {name: float(np.abs(ours[name] / reference[name] - 1).max()) for name in ours}


def tight_tables(folder, monkeypatch):
    monkeypatch.setattr(spice, "OPTIONS", spice.solver_options(spice.RELTOL / 10))
    monkeypatch.setattr(arcs, "STEP_LIMIT_NS", STEP_LIMIT_NS / 10)
    return tables(folder)


# ---------------------------------------------------------------- convergence
def test_tighter_solver_agrees(tmp_path, monkeypatch):
    ours = tables(tmp_path / "project")
    reference = tight_tables(tmp_path / "tight", monkeypatch)

    differences = largest_difference(ours, reference)
    assert max(differences.values()) < AGREEMENT, differences


def test_looser_tolerance_is_seen(tmp_path, monkeypatch):
    reference = tight_tables(tmp_path / "tight", monkeypatch)
    monkeypatch.setattr(spice, "OPTIONS", spice.solver_options(spice.RELTOL * 10))
    monkeypatch.setattr(arcs, "STEP_LIMIT_NS", STEP_LIMIT_NS)
    loose = tables(tmp_path / "loose")

    # At reltol 1e-3 the 20 ps slew at 1 fF read about 4 % high in a trial run.
    differences = largest_difference(loose, reference)
    assert differences["slew"] > AGREEMENT, differences
