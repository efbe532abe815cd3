# ---------------------------------------------------------------------------
# tests/test_hazard.py  --  converter's crossing gap, Liberty against bench
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from hedgedrail.characterise import hazard

ROOT     = Path(__file__).resolve().parents[1]
TYPICAL  = ROOT / "lib" / "hdr_hv_typ_3p30V_25C.lib"
CORNER   = "typ_3p30V_25C"

# spec/values.csv rows of a sign-off run of signoff/hdr_hv.toml, copied as
# written by signoff
VALUES   = ROOT / "tests" / "fixtures" / "hazard_values.csv"


# ---------------------------------------------------------------- helpers
def run(capsys, values=VALUES, liberty=TYPICAL, corner=CORNER):
    code = hazard.main(["--values", str(values), "--liberty", str(liberty), "--corner", corner])
    out, err = capsys.readouterr()
    return code, out, err


def rows(out):
    """{edge: (Liberty ps, bench ps, result)} of the printed table."""
    found = {}
    for match in re.finditer(r"^(A rise|A fall)\s+\S+\s+\S+\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(pass|FAIL.*)$", out, re.M):
        found[match.group(1)] = (float(match.group(2)), float(match.group(3)), match.group(4))
    return found


def swapped_tables(tmp_path, pin):
    """A copy of the typical Liberty with cell_rise and cell_fall of one hdr_s2dr_1 output exchanged.

    This is a deliberate test bug: the copy's tables are wrong on purpose.
    """
    text = TYPICAL.read_text()
    pin_at = text.index(f"pin ({pin})", text.index("cell (hdr_s2dr_1)"))
    ends = [text.find(word, pin_at + 1) for word in ("pin (", "cell (")]
    end = min([at for at in ends if at > 0] or [len(text)])
    block = text[pin_at:end]
    assert "cell_rise" in block and "cell_fall" in block
    block = block.replace("cell_rise", "@@").replace("cell_fall", "cell_rise").replace("@@", "cell_fall")
    path = tmp_path / "swapped.lib"
    path.write_text(text[:pin_at] + block + text[end:])
    return path


# ---------------------------------------------------------------- the library's own figures
def test_committed_liberty_agrees_with_the_bench(capsys):
    code, out, err = run(capsys)
    assert code == 0, out + err
    found = rows(out)
    assert set(found) == {"A rise", "A fall"}
    for estimate, bench, result in found.values():
        assert result == "pass"
        assert estimate > 0 and bench > 0
    assert out.splitlines()[-1].startswith("hazard: PASS")


def test_point_is_the_issue_point():
    assert hazard.SLEW_NS == 0.1
    assert hazard.LOADS_FF == {"Y_T": 1.0, "Y_F": 21.0}
    assert hazard.TOLERANCE == 0.25
    assert [(edge.rising, edge.falling) for edge in hazard.EDGES] == [("Y_T", "Y_F"), ("Y_F", "Y_T")]


# ---------------------------------------------------------------- band, both sides and both orders
@pytest.mark.parametrize("estimate, bench, passes", [
    (125.0, 100.0, True),       # 25 % high
    (125.1, 100.0, False),      # just past it
    (75.0, 100.0, True),        # 25 % low
    (74.9, 100.0, False),       # just past it
    (100.0, 125.1, True),       # the same two values in the other order: 20.1 % low
    (100.0, 74.9, False),       # 33.5 % high
])
def test_band_on_both_sides(estimate, bench, passes):
    assert (hazard.judge(estimate, bench) == "") is passes


@pytest.mark.parametrize("estimate, bench, reason", [
    (-1.0, 100.0, "estimate"),
    (0.0, 100.0, "estimate"),
    (100.0, -1.0, "bench"),
    (100.0, 0.0, "bench"),
    (float("nan"), 100.0, "finite"),
])
def test_gap_must_be_positive(estimate, bench, reason):
    assert reason in hazard.judge(estimate, bench)


# ---------------------------------------------------------------- swapped edges
def test_swapped_rising_output_fails(capsys, tmp_path):
    # Y_T's rise and fall tables exchanged: the A rise estimate takes Y_T's
    # fall delay, which is far from the bench's gap.
    code, out, err = run(capsys, liberty=swapped_tables(tmp_path, "Y_T"))
    assert code == 1
    assert rows(out)["A rise"][2].startswith("FAIL")
    assert out.splitlines()[-1].startswith("hazard: FAIL")


def test_swapped_falling_output_fails(capsys, tmp_path):
    # Y_F's tables exchanged: the A rise estimate subtracts Y_F's slower rise
    # delay and comes out negative.
    code, out, err = run(capsys, liberty=swapped_tables(tmp_path, "Y_F"))
    assert code == 1
    estimate, bench, result = rows(out)["A rise"]
    assert estimate < 0 and "not positive" in result


# ---------------------------------------------------------------- missing or garbled input
def refused(capsys, **kwargs):
    code, out, err = run(capsys, **kwargs)
    assert code == 1
    assert out.strip().splitlines()[-1] == "hazard: FAIL"
    return err


def test_missing_values(capsys, tmp_path):
    assert "missing" in refused(capsys, values=tmp_path / "none.csv")


def test_missing_liberty(capsys, tmp_path):
    assert "missing" in refused(capsys, liberty=tmp_path / "none.lib")


def test_corner_not_in_the_run(capsys):
    assert "no s2dr_gap_a_rise, s2dr_gap_a_fall at nokit" in refused(capsys, corner="nokit")


@pytest.mark.parametrize("change, said", [
    (lambda text: text.replace("row,where", "row;where", 1), "first line"),
    (lambda text: text.replace("139.235", "139.2x5"), "no number"),
    (lambda text: text.replace("139.235,ps", "139.235,ns"), "not ps"),
    (lambda text: text.replace("139.235,ps,layout", "139.235,ps,schematic"), "not ps on the layout"),
    (lambda text: text.replace("139.235,ps,layout", "139.235,ps"), "fields"),
    (lambda text: text + "s2dr_gap_a_rise,typ_3p30V_25C,139.235,ps,layout\n", "twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if "gap_a_fall,typ" not in line) + "\n",
     "no s2dr_gap_a_fall"),
    (lambda text: "", "first line"),
])
def test_garbled_values(capsys, tmp_path, change, said):
    path = tmp_path / "values.csv"
    path.write_text(change(VALUES.read_text()))
    assert said in refused(capsys, values=path)
