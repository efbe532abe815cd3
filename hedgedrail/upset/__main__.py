# ---------------------------------------------------------------------------
# hedgedrail/upset/__main__.py  --  command line of the strike study
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

from hedgedrail.characterise import spice
from hedgedrail.characterise.corners import read_corners
from hedgedrail.characterise.errors import CharacteriseError
from hedgedrail.characterise.pool import processes
from hedgedrail.files import write_whole
from hedgedrail.command import command_main

from . import report, strike
from .cases import CASES, CELL_CASES
from .layout import polarities
from .study import run_cell

LIMITS    = "signoff/hdr_hv.limits.toml"
TABLE     = "seu.csv"
BENCHES   = "seu_*"
CORNERS   = ("typ_3p30V_25C", "slow_3p00V_125C")


# ---------------------------------------------------------------- one cell
def _study(cell, deck, netlist, arguments, out, generator):
    cases = arguments.cases or CELL_CASES.get(cell)
    if not cases:
        raise CharacteriseError(f"{cell} has no strike case")
    gds = Path(arguments.gds or f"build/gds/{cell}.gds")
    schematic = Path(arguments.schematic or f"cells/{cell}.spice")

    started = time.monotonic()
    results, without = run_cell(deck, netlist, polarities(gds, cell, schematic), cases, Path(out) / "runs",
                                arguments.jobs)
    rows = report.rows_of(results)
    report.write_table(Path(out) / TABLE, rows, generator)

    for case, state, node in without:
        print(f"{case} {state} {node}: no figure, the layout gives the node no diffusion", file=sys.stderr)
    for line in report.figure_lines(rows, cases, without):
        print(line)
    runs = sum(result.runs for result in results)
    print(f"* {cell}: {len(results)} searches, {runs} strike runs, {time.monotonic() - started:.1f} s "
          f"with {arguments.jobs or processes()} processes", file=sys.stderr)
    return rows


def bench(arguments):
    """The sign-off bench: one cell at the corner that sign-off gives."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set; the bench runs inside signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise CharacteriseError(f"no {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise CharacteriseError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is no number") from None

    deck = strike.Deck(arguments.cell, (f".include \"{header}\"", f".include \"{netlist}\""), vdd,
                       arguments.step)
    _study(arguments.cell, deck, netlist, arguments, os.environ["SIGNOFF_DIR"],
           f"python -m hedgedrail.upset bench {arguments.cell} in sign-off at {os.environ.get('SIGNOFF_CORNER', '?')}")


def run(arguments):
    """One cell at a corner of the limits file, on a netlist of the project."""
    corners = {corner.name: corner for corner in read_corners(arguments.limits)}
    if arguments.corner not in corners:
        raise CharacteriseError(f"{arguments.limits} has no corner {arguments.corner}")
    corner = corners[arguments.corner]
    netlist = Path(arguments.netlist or f"build/extracted/{arguments.cell}.spice")
    prelude = spice.header("", corner, netlist, supplies=False)[1:] + [f".param vdd={corner.vdd:.9g}"]
    deck = strike.Deck(arguments.cell, tuple(prelude), corner.vdd, arguments.step)
    rows = _study(arguments.cell, deck, netlist, arguments, arguments.out,
                  f"python -m hedgedrail.upset run {arguments.cell} at {corner.name}")

    if arguments.against:
        committed = list(report.read_table(arguments.against).values())
        lower = []
        for case in arguments.cases or CELL_CASES[arguments.cell]:
            before = report.least([row for row in committed if row["cell"] == arguments.cell], case)
            after = report.least(rows, case)
            print(f"{case}: least critical charge {report.charge_text(after)} fC, "
                  f"committed {report.charge_text(before)} fC")
            if after is not None and (before is None or after < before * (1 - report.TOLERANCE)):
                lower.append(case)
        if lower:
            raise CharacteriseError(f"least critical charge lower than {arguments.against} in {', '.join(lower)}")


# ---------------------------------------------------------------- sign-off run folder
def _run_tables(folder, corner):
    tables = sorted(Path(folder).glob(f"{BENCHES}/{corner}/{TABLE}"))
    if not tables:
        raise CharacteriseError(f"no {BENCHES}/{corner}/{TABLE} under {folder}")
    rows = {}
    for table in tables:
        rows.update(report.read_table(table))
    return rows


def _report_path(reports, corner):
    return Path(reports) / f"seu_{corner}.csv"


def collect(arguments):
    """Copy the sign-off run's strike tables into one report per corner."""
    for corner in arguments.corners:
        rows = _run_tables(arguments.run, corner)
        path = _report_path(arguments.reports, corner)
        write_whole(path, report.table_text(rows.values(), f"make seu-reports from the seu benches of "
                                                          f"signoff/hdr_hv.toml at {corner}"))
        print(f"{path}: {len(rows)} rows")


def compare(arguments):
    """The committed reports against the sign-off run, per corner."""
    found = []
    for corner in arguments.corners:
        fresh = _run_tables(arguments.run, corner)
        committed = report.read_table(_report_path(arguments.reports, corner))
        lines = report.differences(committed, fresh)
        print(f"{corner}: {len(committed)} committed rows, {len(fresh)} new rows, {len(lines)} differences")
        found += [f"{corner} {line}" for line in lines]
    for line in found:
        print(line)
    if found:
        raise CharacteriseError(f"{len(found)} differences from the committed strike reports; "
                                f"run 'make seu-reports' after a change that moves them")


# ---------------------------------------------------------------- command line
def _step(text):
    value = float(text)
    if not 0 < value <= 100e-12:
        raise argparse.ArgumentTypeError(f"step {text} s is not above 0 and at most 100 ps")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m hedgedrail.upset")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, about in (("bench", "the sign-off bench of one cell"), ("run", "one cell at a corner")):
        command = commands.add_parser(name, help=about)
        command.add_argument("cell", choices=sorted(CELL_CASES))
        command.add_argument("--cases", nargs="+", choices=sorted(CASES))
        command.add_argument("--gds")
        command.add_argument("--schematic")
        command.add_argument("--step", type=_step, default=strike.STEP_S)
        command.add_argument("--jobs", type=int)
        if name == "run":
            command.add_argument("--corner", required=True)
            command.add_argument("--limits", default=LIMITS)
            command.add_argument("--netlist")
            command.add_argument("--out", required=True)
            command.add_argument("--against")

    for name, about in (("collect", "copy the run's tables into reports"), ("compare", "reports against the run")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--run", required=True)
        command.add_argument("--reports", default="reports")
        command.add_argument("--corners", nargs="+", default=list(CORNERS))
    return parser.parse_args(argv)


COMMANDS = {"bench": bench, "run": run, "collect": collect, "compare": compare}


def main(argv=None):
    return command_main("upset", "hedgedrail.upset", parse,
                        lambda arguments, _: COMMANDS[arguments.command](arguments), argv)


if __name__ == "__main__":
    sys.exit(main())
