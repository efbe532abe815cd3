# ---------------------------------------------------------------------------
# tests/test_benches.py  --  the sign-off benches of hdr_cdr_1 on known circuits
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.characterise.spice import header, run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL, = (corner for corner in read_corners(ROOT / "signoff" / "hdr_hv.limits.toml")
            if corner.name == "typ_3p30V_25C")


def schematic_as_devices(path, folder):
    """The schematic with its M lines as X lines, since the kit's MOSFETs are subcircuits."""
    text = re.sub(r"^M", "X", Path(path).read_text(), flags=re.M)
    out = Path(folder) / Path(path).name
    out.write_text(text)
    return out


def bench_figure(bench, netlist, folder, name, replace=()):
    """Run a bench deck on one netlist at the typical corner; the figure it prints."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    for old, new in replace:
        assert old in body, f"{old!r} not in {bench}"
        body = body.replace(old, new)
    deck = "\n".join([
        *header(lines[0].lstrip("* "), TYPICAL, netlist, supplies=False),
        f".param vdd={TYPICAL.vdd}",
        body,
    ])
    log = run(folder, "bench", deck)
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
    if len(found) != 1:
        raise CharacteriseError(f"{bench} printed {name} {len(found)} times")
    return float(found[0])


# ---------------------------------------------------------------- rail isolation
def test_rail_isolation_passes_buffered_cell(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    assert abs(bench_figure("cdr_rail_isolation.sp", netlist, tmp_path, "qt_shift_pct")) < 2


def test_rail_isolation_fails_unbuffered_cell(tmp_path):
    shift = bench_figure("cdr_rail_isolation.sp", CASES / "cdr_unbuffered.spice", tmp_path, "qt_shift_pct")

    # second simulation: about 313 ps against 908 ps on the schematic
    assert 100 < shift < 300


def test_rail_isolation_fails_without_cell(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell\n")
    with pytest.raises(CharacteriseError):
        bench_figure("cdr_rail_isolation.sp", empty, tmp_path, "qt_shift_pct")


# ---------------------------------------------------------------- rail overlap
def test_rail_overlap_zero_at_rule_loads(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    assert bench_figure("cdr_rail_overlap.sp", netlist, tmp_path, "overlap_ps") == 0


def test_rail_overlap_seen_past_rule(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    heavy = (("CF1 q_f1 0 21f", "CF1 q_f1 0 80f"), ("CT2 q_t2 0 21f", "CT2 q_t2 0 80f"))
    assert bench_figure("cdr_rail_overlap.sp", netlist, tmp_path, "overlap_ps", heavy) > 0


def test_rail_overlap_reads_both_directions(tmp_path):
    netlist = schematic_as_devices(ROOT / "cells" / "hdr_cdr_1.spice", tmp_path)
    set_only = (("CF1 q_f1 0 21f", "CF1 q_f1 0 80f"),)
    reset_only = (("CT2 q_t2 0 21f", "CT2 q_t2 0 80f"),)
    assert bench_figure("cdr_rail_overlap.sp", netlist, tmp_path / "set", "overlap_ps", set_only) > 0
    assert bench_figure("cdr_rail_overlap.sp", netlist, tmp_path / "reset", "overlap_ps", reset_only) > 0
