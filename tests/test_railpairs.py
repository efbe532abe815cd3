# ---------------------------------------------------------------------------
# tests/test_railpairs.py  --  load balance check of the dual-rail pairs
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from hedgedrail.block import railpairs

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NETLIST   = CASES / "railpairs_pair.v"
LIBERTY   = CASES / "railpairs_typ.lib"
EXTRACTED = CASES / "railpairs_t20.spice"
TYPICAL   = ROOT / "lib" / "hdr_hv_typ_3p30V_25C.lib"


# ---------------------------------------------------------------- helpers
def check(capsys, netlist=NETLIST, extracted=EXTRACTED, liberty=LIBERTY):
    code = railpairs.main(["--netlist", str(netlist), "--extracted", str(extracted), "--liberty", str(liberty)])
    out, err = capsys.readouterr()
    return code, out, err


def row(out, pair):
    """Figures and result of one pair's row."""
    match = re.search(rf"^{pair}\s+((?:[\d.]+\s+){{7}})(pass|FAIL)$", out, re.M)
    assert match, out
    return [Decimal(word) for word in match.group(1).split()], match.group(2)


def refused(code, out, err):
    assert code == 1
    assert "FAIL" in out
    return err


# ---------------------------------------------------------------- limit
# Pin loads are 9 fF on A_T and 3 fF on A_F, so the wiring makes up the rest
# of each difference.
@pytest.mark.parametrize("case, figures, result", [
    ("t20", [9, 17, 26, 3, 3, 6, 20],  "pass"),
    ("t21", [9, 18, 27, 3, 3, 6, 21],  "FAIL"),
    ("f20", [9, 1, 10, 3, 27, 30, 20], "pass"),
    ("f21", [9, 1, 10, 3, 28, 31, 21], "FAIL"),
])
def test_limit_in_both_orders(capsys, case, figures, result):
    code, out, err = check(capsys, extracted=CASES / f"railpairs_{case}.spice")
    assert row(out, "A") == (figures, result)
    assert code == (0 if result == "pass" else 1), err
    assert "pairs found: A" in out
    assert out.splitlines()[-1].startswith("railpairs: PASS" if result == "pass" else "railpairs: FAIL")


def test_limit_is_the_library_rule():
    assert railpairs.RAIL_LOAD_LIMIT_FF == 20


def test_unit_read_from_liberty(capsys):
    code, out, err = check(capsys, extracted=CASES / "railpairs_t21.spice", liberty=CASES / "railpairs_typ_ff.lib")
    assert row(out, "A") == ([9, 18, 27, 3, 3, 6, 21], "FAIL")


def test_continuations_and_scale_factors(capsys):
    code, out, err = check(capsys, extracted=CASES / "railpairs_continued.spice")
    assert code == 0, err
    assert row(out, "A") == ([9, 17, 26, 3, 3, 6, 20], "pass")


def test_inner_nets_in_lower_case(capsys, tmp_path):
    # signoff extract writes inner nets in lower case (csc0_t for csc0_T)
    lines = [line.replace("A_T", "a_t").replace("A_F", "a_f") if line.startswith("Cw") else line
             for line in EXTRACTED.read_text().splitlines()]
    extracted = tmp_path / "lower.spice"
    extracted.write_text("\n".join(lines) + "\n")
    code, out, err = check(capsys, extracted=extracted)
    assert row(out, "A") == ([9, 17, 26, 3, 3, 6, 20], "pass")


def test_nets_apart_only_in_case(capsys, tmp_path):
    netlist = tmp_path / "case.v"
    netlist.write_text(NETLIST.read_text().replace("inout  VDD, VSS;", "inout  VDD, VSS;\n  wire   a_t;"))
    code, out, err = check(capsys, netlist=netlist)
    assert "A_T and a_t" in refused(code, out, err)


def test_command_line():
    command = [sys.executable, "-m", "hedgedrail.block.railpairs", "--netlist", str(NETLIST),
               "--extracted", str(CASES / "railpairs_f21.spice"), "--liberty", str(LIBERTY),
               "--module", "rail_block"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "railpairs: FAIL, 1 of 1 pairs differ by more than 20 fF: A" in done.stdout


# ---------------------------------------------------------------- missing inputs
@pytest.mark.parametrize("which, what", [
    ("netlist",   "gate-level netlist"),
    ("extracted", "extracted netlist"),
    ("liberty",   "Liberty"),
])
def test_missing_input(capsys, tmp_path, which, what):
    absent = tmp_path / "absent"
    code, out, err = check(capsys, **{which: absent})
    assert f"{what} {absent} is missing" in refused(code, out, err)


def test_missing_module(capsys):
    code = railpairs.main(["--netlist", str(NETLIST), "--extracted", str(EXTRACTED), "--liberty", str(LIBERTY),
                           "--module", "hdr_slice"])
    out, err = capsys.readouterr()
    assert "holds no module hdr_slice" in refused(code, out, err)


# ---------------------------------------------------------------- garbled inputs
def test_garbled_extracted_line(capsys):
    code, out, err = check(capsys, extracted=CASES / "railpairs_garbled.spice")
    assert "railpairs_garbled.spice:16: 'Cw3 A_F VSS' is not" in refused(code, out, err)


@pytest.mark.parametrize("old, new, message", [
    ("Cw3 A_F VSS 2e-15", "Rw3 A_F VSS 12.5",           "cannot read 'Rw3"),
    ("Cw3 A_F VSS 2e-15", "Cw3 A_F VSS 2e-15x",         "is not 'Cname net net value'"),
    ("Cw3 A_F VSS 2e-15", "Cw3 A_F VSS -2e-15",         "is not 'Cname net net value'"),
    ("sg13_hv_nmos", "sg13_lv_nmos",                    "is not a four-terminal"),
    (".ends rail_block", ".ends",                       None),
    (".ends rail_block", "",                            "has no .ends"),
    (".ends rail_block", ".ends rail_block\nCw9 A_T VSS 1e-15", "lies outside the .subckt"),
    (".subckt rail_block", ".subckt other_block",       "is not rail_block"),
    ("Cw3 A_F VSS 2e-15", "Cw3 A_F A_F 2e-15",          "both terminals on A_F"),
])
def test_unread_extracted_lines(capsys, tmp_path, old, new, message):
    text = EXTRACTED.read_text()
    assert old in text
    extracted = tmp_path / "variant.spice"
    extracted.write_text(text.replace(old, new, 1))
    code, out, err = check(capsys, extracted=extracted)
    if message is None:
        assert code == 0, err
    else:
        assert message in refused(code, out, err)


def test_rail_without_capacitor(capsys, tmp_path):
    text = EXTRACTED.read_text()
    extracted = tmp_path / "variant.spice"
    kept = [line for line in text.splitlines() if line.startswith(".subckt") or " A_F " not in f"{line} "]
    extracted.write_text("\n".join(kept))
    code, out, err = check(capsys, extracted=extracted)
    assert "net A_F has no capacitor in the extracted netlist" in refused(code, out, err)


def test_garbled_liberty(capsys):
    code, out, err = check(capsys, liberty=CASES / "railpairs_garbled.lib")
    assert "capacitance of hdr_inv_1 pin A '0.00x3' is not a number" in refused(code, out, err)


def test_liberty_without_unit(capsys, tmp_path):
    liberty = tmp_path / "nounit.lib"
    liberty.write_text(LIBERTY.read_text().replace("capacitive_load_unit (1, pf) ;", ""))
    code, out, err = check(capsys, liberty=liberty)
    assert "needs one capacitive_load_unit" in refused(code, out, err)


def test_pin_without_capacitance(capsys):
    code, out, err = check(capsys, liberty=CASES / "railpairs_nocap.lib")
    assert "load_f: hdr_inv_1 pin A has no capacitance in the Liberty" in refused(code, out, err)


def test_no_pair(capsys):
    code, out, err = check(capsys, netlist=CASES / "railpairs_nopair.v")
    assert "has no dual-rail pair" in refused(code, out, err)


def test_garbled_netlist(capsys, tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(NETLIST.read_text().replace(".B(A_T),", ".B(A_T)"))
    code, out, err = check(capsys, netlist=netlist)
    assert "garbled.v:10: expected ','" in refused(code, out, err)


# ---------------------------------------------------------------- typical Liberty
def test_typical_and2_input_capacitance():
    # Hand estimate: each device of the A input is 1.33 x 0.45 um of thick
    # oxide, 7.43 nm (NMOS) and 6.95 nm (PMOS) in the kit's models, so
    # 4.65 and 4.97 fF/um2 and 2.78 + 2.98 = 5.8 fF of gate area alone.
    # The file held 0.00645701 pF (6.46 fF) when this test was written, the
    # rest being overlap, fringe and the cell's own wiring.
    cells = railpairs.read_liberty(TYPICAL)
    direction, capacitance = cells["hdr_and2_1"]["A"]
    assert direction == "input"

    text = TYPICAL.read_text()
    assert re.search(r"capacitive_load_unit \(1, pf\)", text)
    cell = text[text.index("cell (hdr_and2_1)"):]
    listed = re.search(r"pin \(A\) \{[^}]*?capacitance : ([\d.e-]+) ;", cell).group(1)
    assert capacitance == Decimal(listed) * 1000
    assert 4 < capacitance < 9
