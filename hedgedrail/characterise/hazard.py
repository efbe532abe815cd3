# ---------------------------------------------------------------------------
# hedgedrail/characterise/hazard.py  --  converter's crossing gap, Liberty against bench
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..block.eventsim import Delays, EventError

# ---------------------------------------------------------------- the point compared
# One point of the both-high bench of hdr_s2dr_1 (benches/s2dr_both_high.sp):
# 0.1 ns input slew, 1 fF on Y_T and 21 fF on Y_F, at the typical corner.
CELL      = "hdr_s2dr_1"
INPUT     = "A"
SLEW_NS   = 0.1
LOADS_FF  = {"Y_T": 1.0, "Y_F": 21.0}
TOLERANCE = 0.25        # of the bench's gap
UNIT      = "ps"
NETLIST   = "layout"    # sign-off's benches run on the extracted netlists
COLUMNS   = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class Edge:
    name: str           # edge of A
    rising: str         # output that rises on it
    falling: str        # output that falls on it
    row: str            # sign-off row of the bench's gap


# On each edge of A the falling output must cross VDD / 2 first.
EDGES = (
    Edge("A rise", rising="Y_T", falling="Y_F", row="s2dr_gap_a_rise"),
    Edge("A fall", rising="Y_F", falling="Y_T", row="s2dr_gap_a_fall"),
)


class HazardError(Exception):
    pass


# ---------------------------------------------------------------- estimate
def estimate_ps(delays, edge):
    """Rising output's delay less the falling output's, from the Liberty tables, in ps."""
    try:
        rise = delays.lookup(CELL, INPUT, edge.rising, True, SLEW_NS, LOADS_FF[edge.rising])[0]
        fall = delays.lookup(CELL, INPUT, edge.falling, False, SLEW_NS, LOADS_FF[edge.falling])[0]
    except EventError as error:
        raise HazardError(str(error)) from None
    return (rise - fall) * 1e3


def judge(estimate, bench):
    """'' when the estimate is positive and within TOLERANCE of a positive bench gap, else the reason."""
    if not (math.isfinite(estimate) and math.isfinite(bench)):
        return "a figure is not finite"
    if bench <= 0:
        return f"the bench's gap {bench:.3f} ps is not positive"
    if estimate <= 0:
        return f"the estimate {estimate:.3f} ps is not positive"
    if abs(estimate - bench) > TOLERANCE * bench:
        return f"the estimate is {100 * (estimate - bench) / bench:+.1f} % off the bench"
    return ""


# ---------------------------------------------------------------- bench figures
def read_values(path, corner, rows):
    """{row: value in ps} of sign-off's spec/values.csv at one corner."""
    path = Path(path)
    if not path.is_file():
        raise HazardError(f"sign-off figures {path} are missing; run signoff run signoff/hdr_hv.toml")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise HazardError(f"{path}: the first line is not {','.join(COLUMNS)}")

    found = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise HazardError(f"{path}:{number}: {len(words)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = words
        if row not in rows or where != corner:
            continue
        if unit != UNIT or netlist != NETLIST:
            raise HazardError(f"{path}:{number}: {row} is in {unit!r} on the {netlist!r} netlist, "
                              f"not {UNIT} on the {NETLIST} one")
        if row in found:
            raise HazardError(f"{path}:{number}: {row} at {corner} is given twice")
        try:
            found[row] = float(value)
        except ValueError:
            raise HazardError(f"{path}:{number}: {row} value {value!r} is no number") from None
    missing = [row for row in rows if row not in found]
    if missing:
        raise HazardError(f"{path}: no {', '.join(missing)} at {corner}")
    return found


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hedgedrail.characterise.hazard",
        description="Compare the crossing gap of hdr_s2dr_1 in its both-high bench with the Liberty")
    parser.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    parser.add_argument("--liberty", required=True, help="Liberty of the corner")
    parser.add_argument("--corner", required=True, help="corner name in the sign-off figures")
    args = parser.parse_args(argv)

    try:
        delays = Delays(args.liberty)
        bench = read_values(args.values, args.corner, [edge.row for edge in EDGES])
        estimates = {edge.row: estimate_ps(delays, edge) for edge in EDGES}
    except (HazardError, EventError) as error:
        print(f"hazard: FAIL: {error}", file=sys.stderr)
        print("hazard: FAIL")
        return 1

    loads = ", ".join(f"{pin} {load:g} fF" for pin, load in LOADS_FF.items())
    print(f"{CELL} at {args.corner}, {SLEW_NS:g} ns slew, {loads}")
    print(f"{'edge':<8} {'rising':<6} {'falling':<7} {'Liberty ps':>10} {'bench ps':>9}  result")
    failed = 0
    for edge in EDGES:
        reason = judge(estimates[edge.row], bench[edge.row])
        failed += bool(reason)
        print(f"{edge.name:<8} {edge.rising:<6} {edge.falling:<7} {estimates[edge.row]:>10.3f} "
              f"{bench[edge.row]:>9.3f}  {'FAIL: ' + reason if reason else 'pass'}")
    print(f"hazard: {'FAIL' if failed else 'PASS'} ({len(EDGES) - failed} of {len(EDGES)} edges "
          f"within {100 * TOLERANCE:g} %)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
