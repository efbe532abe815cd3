# ---------------------------------------------------------------------------
# tests/test_margin.py  --  write margin decks against DC sweeps
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.characterise.spice import bench_deck, printed, run
from hedgedrail.sizing import margin, study

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).resolve().parent / "cases"
TYPICAL  = study.point("tt", 3.3, 25.0)
AGREE    = 0.02      # of VDD, deck against DC sweep
APART    = 0.04      # of VDD, least gap between two writes that must be told apart


def netlist_of(cell, folder):
    return margin.device_netlist(ROOT / "cells" / f"{cell}.spice", cell, folder)


def deck_figures(cell, netlist, folder):
    ratioed = margin.CELLS[cell]
    deck = bench_deck(ROOT / "benches" / ratioed.bench, TYPICAL, netlist)
    names = [f"{kind}_{write.name}" for write in ratioed.writes for kind in ("trip", "flip")]
    return printed(run(folder, "bench", deck), names, ratioed.bench)


# ---------------------------------------------------------------- deck against DC sweep
@pytest.mark.parametrize("cell", margin.CELLS)
def test_deck_trip_points_agree_with_dc_sweeps(cell, tmp_path):
    ratioed = margin.CELLS[cell]
    netlist = netlist_of(cell, tmp_path)
    found = deck_figures(cell, netlist, tmp_path / "tran")
    dc = {write.name: margin.dc_trip(ratioed, write, TYPICAL, netlist, tmp_path / f"dc_{write.name}", cell)
          for write in ratioed.writes}

    for write in ratioed.writes:
        trip = found[f"trip_{write.name}"]
        assert margin.wrote(write, trip), write.name
        assert found[f"flip_{write.name}"] == 1, write.name
        assert abs(trip - dc[write.name]) <= AGREE, write.name

    # writes of one edge told apart
    for write in ratioed.writes:
        for other in ratioed.writes:
            if other.rising == write.rising and abs(dc[write.name] - dc[other.name]) > APART:
                assert abs(found[f"trip_{write.name}"] - dc[write.name]) < \
                    abs(found[f"trip_{other.name}"] - dc[write.name]), (write.name, other.name)


# ---------------------------------------------------------------- known circuits
def test_strong_keeper_fails_every_write(tmp_path):
    ratioed = margin.CELLS["hdr_csr_1"]
    found = deck_figures("hdr_csr_1", CASES / "csr_strong_keeper.spice", tmp_path)
    for write in ratioed.writes:
        trip, flip = found[f"trip_{write.name}"], found[f"flip_{write.name}"]
        assert trip == margin.never_written(write), write.name
        assert flip == 0, write.name
        assert not margin.write_passes(write, trip, flip), write.name


@pytest.mark.parametrize("cell", margin.CELLS)
def test_deck_without_cell_fails(cell, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        deck_figures(cell, empty, tmp_path / "run")
