# ---------------------------------------------------------------------------
# tests/test_characterise.py  --  tests of the ngspice characteriser
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from hedgedrail.catalogue import CELLS, Arc, Cell
from hedgedrail.characterise import liberty, measure, pins, spice
from hedgedrail.characterise.__main__ import main
from hedgedrail.characterise.arcs import ArcJob, ArcResult, characterise_arc, figures, worst
from hedgedrail.characterise.area import cell_area
from hedgedrail.characterise.corners import MODEL_LIB, kit_root, make_corner, read_corners
from hedgedrail.characterise.errors import CharacteriseError, MeasurementError
from hedgedrail.characterise.grid import QUICK_SLEW_NS, SETTLE_NS, Grid, ramp_ns
from hedgedrail.characterise.liberty import CellFigures, library_text
from hedgedrail.characterise.logic import Logic, Side
from hedgedrail.characterise.netlist import read_netlist
from hedgedrail.characterise.pins import PinJob, PinResult, capacitance_of, characterise_pins, greatest_state, tour

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
INVERTER = CASES / "characterise_hdr_inv_1.spice"
TYPICAL  = make_corner({"name": "typ_3p30V_25C", "process": "tt", "vdd": 3.3, "temp": 25})
LIMITS   = ROOT / "signoff" / "hdr_hv.limits.toml"
FF       = 1e-15


def command(*words):
    return subprocess.run([sys.executable, "-m", "hedgedrail.characterise", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def write_gds(folder, name, width_um, height_um=5.88):
    """A bare layout that holds only the cell's boundary."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(189, 0)).insert(kdb.Box(0, 0, round(width_um * 1000), round(height_um * 1000)))
    layout.write(str(folder / f"{name}.gds"))


# ---------------------------------------------------------------- netlists
def test_missing_netlist_stops_the_command(tmp_path):
    done = command("--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "lib"),
                   "--work", str(tmp_path / "work"), "hdr_inv_1")
    assert done.returncode != 0
    assert "no netlist" in done.stderr and "hdr_inv_1.spice" in done.stderr
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("case, said", [
    ("characterise_no_subckt.spice",      "outside the .subckt"),
    ("characterise_swapped_ports.spice",  "ports Y A VDD VSS differ"),
    ("characterise_unknown_device.spice", "not a four-terminal"),
])
def test_garbled_netlist_fails(case, said):
    with pytest.raises(CharacteriseError, match=re.escape(said)):
        read_netlist(CASES / case, CELLS["hdr_inv_1"])


def test_garbled_netlist_stops_the_command(tmp_path):
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "characterise_swapped_ports.spice", tmp_path / "netlists" / "hdr_inv_1.spice")
    done = command("--netlists", str(tmp_path / "netlists"), "--out", str(tmp_path / "lib"),
                   "--work", str(tmp_path / "work"), "hdr_inv_1")
    assert done.returncode == 1
    assert "differ from the catalogue's" in done.stderr


def test_extracted_netlist_reads():
    netlist = read_netlist(INVERTER, CELLS["hdr_inv_1"])
    assert netlist.ports == ("A", "Y", "VDD", "VSS")
    assert netlist.devices == 2 and netlist.nets == ()


# ---------------------------------------------------------------- limits
@pytest.mark.parametrize("slews, loads", [
    ((0.0199, 2.0), (1.0, 80.0)),
    ((0.02, 2.001), (1.0, 80.0)),
    ((0.02, 2.0), (0.999, 80.0)),
    ((0.02, 2.0), (1.0, 80.01)),
    ((0.1, 0.05), (1.0, 80.0)),
    ((), (1.0, 80.0)),
])
def test_index_outside_the_template_fails(slews, loads):
    with pytest.raises(CharacteriseError, match="index"):
        Grid(slews, loads)


def test_index_at_the_template_ends_is_taken():
    assert Grid((0.02, 2.0), (1.0, 80.0)).shape == (2, 2)
    assert Grid().shape == (7, 7)


@pytest.mark.parametrize("change, said", [
    ({"vdd": 3.61},      "vdd"),
    ({"vdd": 2.69},      "vdd"),
    ({"temp": 125.1},    "temp"),
    ({"temp": -40.1},    "temp"),
    ({"process": "xx"},  "process"),
])
def test_corner_outside_the_models_fails(change, said):
    entry = {"name": "edge", "process": "ss", "vdd": 3.6, "temp": 125} | change
    with pytest.raises(CharacteriseError, match=said):
        make_corner(entry)


def test_corner_at_the_limits_is_taken():
    assert make_corner({"name": "edge", "process": "ss", "vdd": 3.6, "temp": 125}).section == "mos_ss"
    assert make_corner({"name": "edge", "process": "ff", "vdd": 2.7, "temp": -40}).section == "mos_ff"


def test_unknown_kit_fails():
    with pytest.raises(CharacteriseError, match="nokit"):
        read_corners(CASES / "characterise_nokit.limits.toml")


def test_project_corners_read():
    corners = read_corners(LIMITS)
    assert [(corner.name, corner.section, corner.vdd, corner.temp) for corner in corners] == [
        ("typ_3p30V_25C", "mos_tt", 3.3, 25.0), ("slow_3p00V_125C", "mos_ss", 3.0, 125.0)]


# ---------------------------------------------------------------- measurements that cannot be made
def test_output_that_never_crosses_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="never crosses 50 %"):
        measure.output_edge(time, np.full(11, 3.3), 3.3, True, "stuck")


def test_output_that_does_not_settle_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="not settled"):
        measure.output_edge(time, np.linspace(0, 0.979 * 3.3, 11), 3.3, True, "slow")
    crossing, slew = measure.output_edge(time, np.linspace(0, 0.981 * 3.3, 11), 3.3, True, "settled")
    assert crossing == pytest.approx(0.5 / 0.981 * 1e-9, rel=1e-9, abs=0)
    assert slew == pytest.approx(0.6 / 0.981 * 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, fails", [(0.11, True), (0.09, False)])
def test_output_off_its_rail_before_the_edge_fails(tmp_path, start, fails):
    cell = CELLS["hdr_inv_1"]
    job = ArcJob(TYPICAL, cell.name, 1, INVERTER, tmp_path)
    time = np.linspace(0, 1e-9, 101)
    volts = np.clip(np.linspace(start * 3.3 - 1.0, 4.3, 101), start * 3.3, 3.3)
    data = np.array([time, volts, np.zeros(101)])
    if fails:
        with pytest.raises(MeasurementError, match="before the edge"):
            figures(job, cell, cell.arcs[1], "!A", {"Y": 0}, {"Y": 1}, data, 0.0, 1 * FF)
    else:
        delay, slew, _ = figures(job, cell, cell.arcs[1], "!A", {"Y": 0}, {"Y": 1}, data, 0.0, 1 * FF)
        assert 0 < slew < delay < 1e-9


def test_ngspice_that_runs_too_long_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "TIMEOUT_S", 0.001)
    with pytest.raises(CharacteriseError, match="ran past"):
        characterise_pins(PinJob(TYPICAL, "hdr_inv_1", INVERTER, tmp_path))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        spice.run(tmp_path, "empty", "* empty\n.end")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="no HV model library"):
        kit_root()


@pytest.mark.parametrize("value", [None, "", " "])
def test_unset_kit_root_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        kit_root()


def test_layout_off_the_row_fails(tmp_path):
    write_gds(tmp_path, "hdr_inv_1", 1.92, 5.0)
    with pytest.raises(CharacteriseError, match="not the row's 5.88"):
        cell_area(tmp_path / "hdr_inv_1.gds", "hdr_inv_1")
    write_gds(tmp_path, "hdr_inv_1", 1.92)
    assert cell_area(tmp_path / "hdr_inv_1.gds", "hdr_inv_1") == pytest.approx(1.92 * 5.88)
    with pytest.raises(CharacteriseError, match="no layout"):
        cell_area(tmp_path / "hdr_cdr_1.gds", "hdr_cdr_1")


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_no_process_fails(tmp_path, jobs, capsys):
    assert main(["--limits", str(LIMITS), "--jobs", jobs, "--netlists", str(tmp_path), "hdr_inv_1"]) == 1
    assert "--jobs" in capsys.readouterr().err


def test_unknown_corner_and_cell_fail(tmp_path, capsys):
    assert main(["--limits", str(LIMITS), "--corner", "fast", "--netlists", str(tmp_path), "hdr_inv_1"]) == 1
    assert main(["--limits", str(LIMITS), "--netlists", str(tmp_path), "hdr_nand_1"]) == 1
    said = capsys.readouterr().err
    assert "no corner fast" in said and "no cell hdr_nand_1" in said


def test_figure_that_is_not_a_number_is_never_written():
    with pytest.raises(CharacteriseError):
        liberty.number(float("nan"))


def test_stuck_output_fails_the_arc(tmp_path):
    job = ArcJob(TYPICAL, "hdr_inv_1", 0, CASES / "characterise_stuck_high.spice", tmp_path, Grid((0.1,), (10.0,)))
    with pytest.raises(MeasurementError, match="Y ends at"):
        characterise_arc(job)


def test_stuck_output_writes_no_library(tmp_path):
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "characterise_stuck_high.spice", tmp_path / "netlists" / "hdr_inv_1.spice")
    write_gds(tmp_path / "gds", "hdr_inv_1", 1.92)
    done = command("--netlists", str(tmp_path / "netlists"), "--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "lib"),
                   "--work", str(tmp_path / "work"), "--corner", "typ_3p30V_25C", "--jobs", "1", "hdr_inv_1")
    assert done.returncode == 1
    assert re.search(r"hdr_inv_1 at typ_3p30V_25C: Y is at \d+ % of the supply in A, not at 0", done.stderr), done.stderr
    assert not (tmp_path / "lib" / "hdr_hv_typ_3p30V_25C.lib").exists()


# ---------------------------------------------------------------- ngspice data files
def _table_text(stop, rows=7):
    """wrdata text of time, an output at the supply and an input current."""
    return "".join(f" {time:.10e}  3.3000000000e+00  0.0000000000e+00 \n" for time in np.linspace(0, stop, rows))


TABLE = _table_text(6e-9)


def _first_output_as(word):
    return TABLE.replace("3.3000000000e+00", word, 1)


@pytest.mark.parametrize("text, said", [
    pytest.param(None,                                 "ngspice wrote no",                    id="missing"),
    pytest.param("",                                   "holds 0 numbers, not rows of 3",      id="empty"),
    pytest.param(_table_text(5.9e-9),                  "ends at 5.9e-09 s, short of 6e-09 s", id="cut-a-step-short"),
    pytest.param(_table_text(6e-9 * (1 - 2e-6)),       "short of 6e-09 s",                    id="cut-past-rounding"),
    pytest.param(TABLE.rsplit(None, 1)[0],             "holds 20 numbers, not rows of 3",     id="ragged"),
    pytest.param(TABLE + " 6.0000000000e-09 \n",       "holds 22 numbers, not rows of 3",     id="extra-number"),
    pytest.param(_first_output_as("3.30000O0000e+00"), "holds text that is no number",        id="garbled"),
    pytest.param("time v(y) i(va)\n" + TABLE,          "holds text that is no number",        id="heading"),
    pytest.param(_first_output_as("nan"),              "holds a value that is not finite",    id="nan"),
    pytest.param(_first_output_as("-nan"),             "holds a value that is not finite",    id="minus-nan"),
    pytest.param(_first_output_as("inf"),              "holds a value that is not finite",    id="inf"),
    pytest.param(_first_output_as("-inf"),             "holds a value that is not finite",    id="minus-inf"),
    pytest.param(_first_output_as("1e999"),            "holds a value that is not finite",    id="overflow"),
])
def test_broken_data_file_fails(tmp_path, text, said):
    path = tmp_path / "tour.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(said)):
        spice.read_table(path, 3, until=6e-9)


@pytest.mark.parametrize("text", [
    pytest.param(TABLE,                                id="at-the-stop"),
    pytest.param(_table_text(6e-9 * (1 - 0.5e-6)),     id="within-rounding"),
    pytest.param(_table_text(6.1e-9),                  id="past-the-stop"),
    pytest.param(_first_output_as("1e308"),            id="huge-finite"),
])
def test_whole_data_file_reads(tmp_path, text):
    path = tmp_path / "tour.txt"
    path.write_text(text)
    data = spice.read_table(path, 3, until=6e-9)
    assert data.shape == (3, 7)
    assert data[0, 0] == 0.0 and data[0, -1] >= 6e-9 * (1 - 1e-6)


def test_data_file_at_the_tour_stop_reads(tmp_path):
    # The tour's stop of 3 * 2 ns comes out one ulp above the 6e-09 that ngspice prints.
    (tmp_path / "tour.txt").write_text(TABLE)
    assert spice.read_table(tmp_path / "tour.txt", 3, until=3 * SETTLE_NS * 1e-9).shape == (3, 7)


# ---------------------------------------------------------------- pin tour and leakage
def _tour_waves(sides, levels, vdd, farads):
    """Tour data of hdr_inv_1, with Y at levels[k] of the supply through step k."""
    step, ramp = SETTLE_NS * 1e-9, ramp_ns(QUICK_SLEW_NS) * 1e-9
    time = np.linspace(0, len(sides) * step, 6001)
    output = np.asarray(levels, dtype=float)[np.minimum((time // step).astype(int), len(sides) - 1)] * vdd
    current = np.zeros_like(time)
    for k in range(1, len(sides)):
        current[np.abs(time - k * step) < ramp / 2] = farads * vdd / ramp
    return np.array([time, output, current])


@pytest.mark.parametrize("step, off, said", [
    (0, 0.11, "Y is at 89 % of the supply in !A, not at 1"),
    (0, 0.09, None),
    (1, 0.11, "Y is at 11 % of the supply in A, not at 0"),
    (1, 0.09, None),
])
def test_state_lost_in_the_tour_fails(step, off, said):
    cell = CELLS["hdr_inv_1"]
    logic = Logic(cell)
    sides = tour(logic)
    job = PinJob(TYPICAL, cell.name, INVERTER, CASES)
    levels = [logic.shown(*side)["Y"] for side in sides]
    levels[step] = abs(levels[step] - off)
    data = _tour_waves(sides, levels, TYPICAL.vdd, 6 * FF)

    if said:
        with pytest.raises(MeasurementError, match=re.escape(f"hdr_inv_1 at typ_3p30V_25C: {said}")):
            pins._tour_figures(job, cell, logic, sides, data, ())
        return
    moves, settled = pins._tour_figures(job, cell, logic, sides, data, ())
    assert [farads / FF for farads in moves["A"]] == [pytest.approx(6, rel=0.02)] * (len(sides) - 1)
    assert settled == {side: {"y": pytest.approx(level * TYPICAL.vdd)} for side, level in zip(sides, levels)}


LEAKAGE_LOG = """\
No. of Data Rows : 1
i(vvdd_0) = -1.592408930e-13
v(y_0) = 3.2999999994e+00
i(vvdd_1) = -1.533571812e-13
v(y_1) = 1.6873621484e-10
ngspice-45 done
"""


def _leakage(text):
    cell = CELLS["hdr_inv_1"]
    logic = Logic(cell)
    return pins._leakage_figures(PinJob(TYPICAL, cell.name, INVERTER, CASES), cell, logic, logic.reachable(), text)


def test_printed_operating_point_reads():
    picowatts = [(when, watts * 1e12) for when, watts in _leakage(LEAKAGE_LOG)]
    assert picowatts == [("!A", pytest.approx(0.1592408930 * 3.3)), ("A", pytest.approx(0.1533571812 * 3.3))]


@pytest.mark.parametrize("text, label", [
    pytest.param(LEAKAGE_LOG.replace("i(vvdd_1) = -1.533571812e-13\n", ""), "A",  id="no-current"),
    pytest.param(LEAKAGE_LOG.replace("v(y_0) = 3.2999999994e+00\n", ""),    "!A", id="no-output"),
    pytest.param(LEAKAGE_LOG.replace("v(y_0) = ", "v(y_0) : "),             "!A", id="other-layout"),
    pytest.param("No. of Data Rows : 1\nngspice-45 done\n",                "!A", id="nothing-printed"),
])
def test_missing_operating_point_fails(text, label):
    said = f"hdr_inv_1 at typ_3p30V_25C: ngspice printed no operating point for {label}"
    with pytest.raises(MeasurementError, match=re.escape(said)):
        _leakage(text)


@pytest.mark.parametrize("name, value, label", [
    pytest.param("i(vvdd_1)", "nan",  "A",  id="current-nan"),
    pytest.param("i(vvdd_1)", "-inf", "A",  id="current-minus-inf"),
    pytest.param("v(y_0)",    "nan",  "!A", id="output-nan"),
])
def test_operating_point_that_is_not_finite_fails(name, value, label):
    text = re.sub(rf"^{re.escape(name)} = .*$", f"{name} = {value}", LEAKAGE_LOG, flags=re.M)
    with pytest.raises(MeasurementError, match=re.escape(f"ngspice printed no operating point for {label}")):
        _leakage(text)


@pytest.mark.parametrize("watts, fails", [(-1e-15, True), (0.0, False), (1e-15, False)])
def test_leakage_below_nothing_fails(watts, fails):
    # ngspice gives the current into the source's plus node, so the drawn power is -i times vdd.
    text = LEAKAGE_LOG.replace("i(vvdd_1) = -1.533571812e-13", f"i(vvdd_1) = {-watts / 3.3:.10e}")
    if fails:
        said = "hdr_inv_1 at typ_3p30V_25C: A draws -1e-15 W from VDD, less than nothing"
        with pytest.raises(MeasurementError, match=re.escape(said)):
            _leakage(text)
    else:
        when, drawn = _leakage(text)[1]
        assert when == "A" and drawn * 1e12 == pytest.approx(watts * 1e12, rel=1e-6, abs=0)


# ---------------------------------------------------------------- worst cases
def test_slowest_side_state_is_taken_in_either_order():
    fast, slow = np.full((1, 2, 2), 1e-10), np.full((1, 2, 2), 3e-10)
    assert (worst(np.concatenate([fast, slow])) == 3e-10).all()
    assert (worst(np.concatenate([slow, fast])) == 3e-10).all()


def test_slowest_side_state_is_taken_point_by_point():
    one = np.array([[[1.0, 4.0]]])
    other = np.array([[[2.0, 3.0]]])
    assert worst(np.concatenate([one, other])).tolist() == [[2.0, 4.0]]
    assert worst(np.concatenate([other, one])).tolist() == [[2.0, 4.0]]


def test_greatest_leakage_state_is_taken_in_either_order():
    states = [("!A", 2e-12), ("A", 5e-12)]
    assert greatest_state(states) == ("A", 5e-12)
    assert greatest_state(states[::-1]) == ("A", 5e-12)


def test_greatest_capacitance_is_taken_in_either_order():
    assert capacitance_of({"A": [1e-15, 3e-15]}) == {"A": 3e-15}
    assert capacitance_of({"A": [3e-15, 1e-15]}) == {"A": 3e-15}
    with pytest.raises(MeasurementError):
        capacitance_of({"A": []})


def test_greatest_capacitance_is_taken_pin_by_pin():
    assert capacitance_of({"A": [1e-15, 3e-15], "B": [4e-15, 2e-15]}) == {"A": 3e-15, "B": 4e-15}
    assert capacitance_of({"A": [3e-15, 1e-15], "B": [2e-15, 4e-15]}) == {"A": 3e-15, "B": 4e-15}


def _two_rising_edges(first_ns, second_ns):
    """An output that rises, falls back and rises again, each rise as long as given."""
    time = np.array([0, 1, 1 + first_ns, 2, 2.1, 3, 3 + second_ns, 4]) * 1e-9
    return time, np.array([0, 0, 1, 1, 0, 0, 1, 1]) * 3.3


def test_last_output_edge_is_taken_in_either_order():
    crossing, slew = measure.output_edge(*_two_rising_edges(0.1, 0.5), 3.3, True, "fast then slow")
    assert (crossing * 1e9, slew * 1e9) == (pytest.approx(3.25), pytest.approx(0.3))
    crossing, slew = measure.output_edge(*_two_rising_edges(0.5, 0.1), 3.3, True, "slow then fast")
    assert (crossing * 1e9, slew * 1e9) == (pytest.approx(3.05), pytest.approx(0.06))


# ---------------------------------------------------------------- states
NAND = Cell(name="nand", ports=("A", "B", "Y", "VDD", "VSS"), inputs=("A", "B"), outputs=("Y",),
            function={"Y": "!(A & B)"}, arcs=(Arc("A", "rise", "Y", "negative_unate", {}),
                                                Arc("A", "rise", "Y", "negative_unate", {"B": 0})))


def test_free_side_inputs_keep_only_states_that_switch():
    logic = Logic(NAND)
    assert logic.side_states(NAND.arcs[0]) == [Side((0, 1), None)]
    with pytest.raises(CharacteriseError, match="no legal side state"):
        logic.side_states(NAND.arcs[1])


def test_dual_rail_edge_starts_from_a_reset():
    cell = CELLS["hdr_cdr_1"]
    logic = Logic(cell)
    arc = next(arc for arc in cell.arcs if (arc.related, arc.output) == ("A_T", "Q_T"))
    side, = logic.side_states(arc)
    path = logic.path_to(side)
    levels = [dict(zip(logic.inputs, vector)) for vector in path]
    assert levels[0] == {"A_T": 0, "A_F": 1, "B_T": 0, "B_F": 1}
    assert levels[-1] == {"A_T": 0, "A_F": 0, "B_T": 1, "B_F": 0}
    assert all(logic.legal(vector) for vector in path)
    assert logic.arc_when(arc) == "!A_F & B_T & !B_F & !IQ"
    assert len(logic.reachable()) == 16


def test_tour_makes_every_move_of_every_state():
    logic = Logic(CELLS["hdr_cdr_1"])
    sides = tour(logic)
    made = {(old, new) for old, new in zip(sides, sides[1:])}
    assert {(side, after) for side, _, after in logic.transitions()} <= made
    assert set(sides) == set(logic.reachable())
    assert all(sum(a != b for a, b in zip(old.vector, new.vector)) == 1 for old, new in made)


# ---------------------------------------------------------------- Liberty text
def _fake_figures():
    table = np.linspace(1, 49, 49).reshape(7, 7)
    inverter, cdr = CELLS["hdr_inv_1"], CELLS["hdr_cdr_1"]
    logic = Logic(cdr)
    figures = [CellFigures(inverter, 11.2896, PinResult("hdr_inv_1", {"A": 5.85 * FF}, {}, [("!A", 2e-12), ("A", 1e-12)], 2e-12),
                           [ArcResult("hdr_inv_1", k, "", table * 1e-12, table * 1e-12, table * FF, ["A"]) for k in (0, 1)]),
               CellFigures(cdr, 30.0, PinResult("hdr_cdr_1", dict.fromkeys(cdr.inputs, 3 * FF), {}, [("x", 1e-12)], 1e-12),
                           [ArcResult("hdr_cdr_1", k, logic.arc_when(arc), table * 1e-12, table * 1e-12, table * FF, [])
                            for k, arc in enumerate(cdr.arcs)]),
               CellFigures(CELLS["hdr_tap_1"], 5.6448)]
    return figures


def test_library_has_its_header_and_cells():
    text = library_text(TYPICAL, _fake_figures())
    assert text.splitlines()[0] == liberty.GENERATED
    assert "library (hdr_hv_typ_3p30V_25C) {" in text
    for needed in ("capacitive_load_unit (1, pf) ;", "nom_voltage : 3.3 ;", "nom_temperature : 25 ;",
                   "slew_lower_threshold_pct_rise : 20 ;", "slew_upper_threshold_pct_fall : 80 ;",
                   "input_threshold_pct_rise : 50 ;", "default_max_transition : 2 ;",
                   'index_2 ("0.001, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08") ;',
                   "lu_table_template (delay_template)", "lu_table_template (slew_template)",
                   "power_lut_template (energy_template)",
                   "cell (hdr_tap_1)", 'when : "!A_F & B_T & !B_F & !IQ" ;',
                   "sdf_cond : \"A_F == 1'b0 && B_T == 1'b1 && B_F == 1'b0\" ;",
                   'statetable ("A_T B_T A_F B_F", "IQ")', 'state_function : "!IQ" ;', "max_capacitance : 0.08 ;"):
        assert needed in text, needed
    assert text.count("timing ()") == 1 + 8
    assert "capacitance : 0.00585 ;" in text


def test_tie_cell_leakage_has_no_empty_when():
    tie = CELLS["hdr_tiehi_1"]
    figures = [CellFigures(tie, 11.2896, PinResult("hdr_tiehi_1", {}, {}, [("", 1e-17)], 1e-17), [])]
    text = library_text(TYPICAL, figures)
    cell = text[text.index("cell (hdr_tiehi_1)"):]
    assert 'function : "1" ;' in cell and "leakage_power ()" in cell
    assert "when" not in cell and "timing ()" not in cell


def test_library_with_an_unmeasured_point_is_not_written():
    figures = _fake_figures()
    figures[0].arcs[0].delay[3, 3] = math.nan
    with pytest.raises(CharacteriseError):
        library_text(TYPICAL, figures)


# ---------------------------------------------------------------- against hand calculations
def _oxide(device):
    """(F per m2 of oxide, overlap length in m) of the kit's HV device, laid out."""
    text = (kit_root() / MODEL_LIB).with_name("sg13g2_moshv_parm.lib").read_text()
    block = text.split(f".model sg13g2_hv_{device}_psp ")[1].split(".model")[0]
    toxo = float(re.search(r"\btoxo\s*=\s*'?([-\d.eE+]+)", block)[1])
    drawn, shrink = map(float, re.search(r"\blov\s*=\s*'([-\d.eE+]+)\s*-\(\(1-pre_layout\)\*([-\d.eE+]+)", block).groups())
    return 3.9 * 8.854e-12 / toxo, drawn - shrink


def test_input_capacitance_against_the_oxide(tmp_path):
    found = characterise_pins(PinJob(TYPICAL, "hdr_inv_1", INVERTER, tmp_path)).capacitance["A"]

    # whole oxide of both gates, drain overlap twice for the opposite swing, and the wiring
    width, length = 1.33e-6, 0.45e-6
    oxide = 0.0
    for device in ("nmos", "pmos"):
        per_area, overlap = _oxide(device)
        oxide += per_area * width * (length + 3 * overlap)
    wiring = (2.8855e-16 + 4.2185e-16) + 2 * 2.1432e-16
    hand = oxide + wiring

    # The channel charge swings only above threshold, so the charge over swing
    # lies below the whole oxide, and well above half of it.
    assert 0.6 < found / hand < 1.0, (found, hand)


def _drive_current(device, vdd):
    """Mean drain current at full gate drive between drain at vdd and at vdd / 2."""
    lines = [f"* {device} drive", f".lib {kit_root() / MODEL_LIB} mos_tt", ".temp 25"]
    if device == "nmos":
        lines += ["xm d g 0 0 sg13_hv_nmos w=1.33u l=0.45u ad=0.4522p pd=3.34u as=0.4522p ps=3.34u pre_layout=0",
                  f"vg g 0 {vdd}", f"vd d 0 {vdd}"]
    else:
        lines += ["xm d 0 s s sg13_hv_pmos w=1.33u l=0.45u ad=0.4522p pd=3.34u as=0.4522p ps=3.34u pre_layout=0",
                  f"vs s 0 {vdd}", "vd d 0 0"]
    far = vdd / 2
    lines += [".control", "op", "print i(vd)", f"alter vd {far}", "op", "print i(vd)", "quit", ".endc", ".end"]
    return lines


def test_delay_load_slope_against_on_resistance(tmp_path):
    vdd = TYPICAL.vdd
    slopes = {}
    for index in (0, 1):
        job = ArcJob(TYPICAL, "hdr_inv_1", index, INVERTER, tmp_path / str(index), Grid((0.02,), (40.0, 80.0)))
        delay = characterise_arc(job).delay
        slopes[CELLS["hdr_inv_1"].arcs[index].edge] = (delay[0, 1] - delay[0, 0]) / (40 * FF)

    # a discharge by the mean current between full and half drain voltage
    for device, input_edge in (("nmos", "rise"), ("pmos", "fall")):
        text = spice.run(tmp_path / device, "drive", "\n".join(_drive_current(device, vdd)))
        currents = [abs(float(value)) for value in re.findall(r"i\(vd\)\s*=\s*(\S+)", text)]
        assert len(currents) == 2
        hand = (vdd / 2) / (sum(currents) / 2)
        assert 0.85 < slopes[input_edge] / hand < 1.15, (device, slopes[input_edge], hand)
