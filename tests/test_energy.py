# ---------------------------------------------------------------------------
# tests/test_energy.py  --  C-element switching energy against a second run
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.characterise.spice import header, run
from hedgedrail.views import liberty

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_LIB = ROOT / "lib" / "hdr_hv_typ_3p30V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "hdr_cdr_1.spice"

TYPICAL, = (corner for corner in read_corners(ROOT / "signoff" / "hdr_hv.limits.toml")
            if corner.name == "typ_3p30V_25C")

# grid point of the comparison: 0.1 ns input slew, 10 fF on each rail
SLEW_ROW = 2
LOAD_COLUMN = 3


def internal_energy(library, output, related, kind):
    """pJ of one internal_power table entry of hdr_cdr_1."""
    cell = library.cell("hdr_cdr_1")
    pins = [pin for pin in cell.all("pin") if pin.args == [output]]
    assert len(pins) == 1, f"pin {output} found {len(pins)} times"
    found = [group for group in pins[0].all("internal_power")
             if group.simple.get("related_pin", ("",))[0].strip('"') == related]
    assert len(found) == 1, f"{output} has {len(found)} internal_power groups for {related}"
    tables = found[0].all(kind)
    assert len(tables) == 1, f"{output} from {related} has no {kind}"
    table = library.table(tables[0], f"{output} from {related}")
    return table.indices, table.values[SLEW_ROW][LOAD_COLUMN]


def supply_energy(folder, netlist, slew_ns, load_pf):
    """pJ drawn from VDD by one set from the spacer, less the Q_T load's CV^2 and leakage."""
    ramp, vdd = slew_ns / 0.6, TYPICAL.vdd
    deck = "\n".join([
        *header("hdr_cdr_1 set energy", TYPICAL, netlist),
        f"vaf a_f 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        f"vbf b_f 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
        f"vbt b_t 0 pwl(0 0 4n 0 4.05n {vdd})",
        f"vat a_t 0 pwl(0 0 8n 0 {8 + ramp}n {vdd})",
        "x1 a_t a_f b_t b_f q_t q_f vdd vss hdr_cdr_1",
        f"cqt q_t 0 {load_pf}p",
        f"cqf q_f 0 {load_pf}p",
        ".tran 1p 14n",
        ".meas tran leak avg i(vvdd) from=6n to=7.9n",
        ".meas tran charge integ i(vvdd) from=7.9n to=13.9n",
        f".meas tran set_pj param='-1e12*(charge - leak*6n)*{vdd} - 1e12*{load_pf}e-12*{vdd}*{vdd}'",
        ".end",
    ])
    log = run(folder, "energy", deck)
    found = re.findall(r"^set_pj\s*=\s*(\S+)", log, flags=re.M)
    if len(found) != 1:
        raise CharacteriseError("the energy deck printed no set_pj")
    return float(found[0])


def test_set_energy_matches_second_simulation(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    library = liberty.read(TYPICAL_LIB)
    indices, rise = internal_energy(library, "Q_T", "A_T", "rise_power")
    _, fall = internal_energy(library, "Q_F", "A_T", "fall_power")
    slew_ns, load_pf = indices[0][SLEW_ROW], indices[1][LOAD_COLUMN]
    assert (slew_ns, load_pf) == (0.1, 0.01)

    measured = supply_energy(tmp_path, EXTRACTED, slew_ns, load_pf)

    # within 10 %, so a halved, doubled or one-sided share fails
    assert measured == pytest.approx(rise + fall, rel=0.10)


def test_energy_reader_refuses_missing_table():
    library = liberty.read(TYPICAL_LIB)
    with pytest.raises(AssertionError):
        internal_energy(library, "Q_T", "A_T", "fall_power")
