# ---------------------------------------------------------------------------
# tests/test_logic_cells.py  --  hdr_ao21_1 delays against a bench of their own
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from hedgedrail.characterise import spice
from hedgedrail.characterise.corners import read_corners
from hedgedrail.views import liberty

ROOT      = Path(__file__).resolve().parents[1]
LIBRARY   = ROOT / "lib" / "hdr_hv_typ_3p30V_25C.lib"
MODEL     = ROOT / "verilog" / "hdr_ao21_1.v"
EXTRACTED = ROOT / "build" / "extracted" / "hdr_ao21_1.spice"
TYPICAL,  = (corner for corner in read_corners(ROOT / "signoff" / "hdr_hv.limits.toml")
             if corner.name == "typ_3p30V_25C")

# table point: the middle entry, which the specify block also takes
ROW, COLUMN = 3, 3
SLEW_NS     = 0.2           # 20 to 80 %
LOAD_FF     = 10.0
AGREEMENT   = 0.05
START_NS    = 1.0
STOP_NS     = 6.0


def ao21_tables():
    """(cell_rise, cell_fall) tables of A1 to Y, and the library's time unit in ns."""
    library = liberty.read(LIBRARY)
    arcs = [arc for arc in library.arcs("hdr_ao21_1") if arc.related == "A1" and arc.output == "Y"]
    assert len(arcs) == 1, arcs
    return arcs[0].tables["cell_rise"], arcs[0].tables["cell_fall"], library.time_ns


def bench_delay(folder, rising):
    """A1 to Y delay in ns with A2 high and B low, measured by ngspice itself."""
    vdd = TYPICAL.vdd
    ramp = SLEW_NS / 0.6
    low, high = (0, vdd) if rising else (vdd, 0)
    edge = "rise" if rising else "fall"
    lines = [*spice.header("hdr_ao21_1 A1 to Y", TYPICAL, EXTRACTED),
             f"va1 a1 0 pwl(0 {low} {START_NS}n {low} {START_NS + ramp:.6g}n {high})",
             f"va2 a2 0 {vdd}",
             "vb b 0 0",
             "xdut a1 a2 b y vdd vss hdr_ao21_1",
             f"cy y 0 {LOAD_FF}f",
             ".control",
             f"tran 1p {STOP_NS}n",
             f"meas tran delay trig v(a1) val={vdd / 2} {edge}=1 targ v(y) val={vdd / 2} {edge}=1",
             'echo "bench_delay = $&delay"',
             ".endc",
             ".end"]
    log = spice.run(folder, "ao21", "\n".join(lines))
    return spice.printed(log, ["bench_delay"], folder)["bench_delay"] * 1e9


# ---------------------------------------------------------------- Liberty against the bench
def test_table_point_is_the_one_benched():
    rise, _, unit = ao21_tables()
    assert rise.indices[0][ROW] * unit == pytest.approx(SLEW_NS)
    assert rise.indices[1][COLUMN] * 1000 == pytest.approx(LOAD_FF)


def test_ao21_delay_against_its_own_bench(tmp_path):
    rise_table, fall_table, unit = ao21_tables()
    rise, fall = rise_table.values[ROW][COLUMN] * unit, fall_table.values[ROW][COLUMN] * unit
    bench_rise = bench_delay(tmp_path / "rise", True)
    bench_fall = bench_delay(tmp_path / "fall", False)

    # The two edges differ by more than twice the agreement, so a swapped
    # edge or a factor of 2 falls outside it.
    assert abs(bench_rise - bench_fall) > 2 * AGREEMENT * max(bench_rise, bench_fall), (bench_rise, bench_fall)
    assert rise == pytest.approx(bench_rise, rel=AGREEMENT), (rise, bench_rise)
    assert fall == pytest.approx(bench_fall, rel=AGREEMENT), (fall, bench_fall)


# ---------------------------------------------------------------- Verilog against Liberty
def test_ao21_specify_delay_is_the_liberty_entry():
    rise_table, fall_table, unit = ao21_tables()
    found = re.search(r"^\s*\(A1 => Y\)\s*=\s*\(([\d.]+),\s*([\d.]+)\);", MODEL.read_text(), re.M)
    assert found, f"{MODEL} has no (A1 => Y) path with a rise and a fall delay"
    rise, fall = map(float, found.groups())
    assert rise == pytest.approx(rise_table.values[ROW][COLUMN] * unit, abs=0.0005)
    assert fall == pytest.approx(fall_table.values[ROW][COLUMN] * unit, abs=0.0005)
