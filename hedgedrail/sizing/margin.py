# ---------------------------------------------------------------------------
# hedgedrail/sizing/margin.py  --  write margin of the three ratioed cells
# ---------------------------------------------------------------------------
import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..characterise import spice
from ..characterise.errors import CharacteriseError, MeasurementError
from ..characterise import pool
from ..command import command_main
from ..files import write_whole
from . import study

# ---------------------------------------------------------------- limits
RISE_TRIP_LIMIT = study.TRIP_LIMIT     # of VDD, greatest rising trip point
FALL_TRIP_LEAST = 0.30                 # of VDD, least falling trip point
FLIP_LEAST      = study.FLIP_LEAST
DC_GAP_LIMIT    = study.DC_GAP_LIMIT   # of VDD, transient against DC trip point
DC_STEP_V       = study.DC_STEP_V

# ---------------------------------------------------------------- keeper options of hdr_csr_1
# Each option starts from the minimum keeper and lengthens MN_KEEP alone,
# which the falling write works against.
KEEPER_DEVICE   = "MN_KEEP"
KEEPER_PMOS     = "MP_KEEP"
LEAST_LENGTH    = 0.45                                    # um
KEEPER_LENGTHS  = (0.45, 0.6, 0.9, 1.2, 2.0, 2.5, 3.0)   # um

POINTS_REPORT   = "margin_points.csv"
WORST_REPORT    = "margin_worst.csv"


# ---------------------------------------------------------------- cells
@dataclass(frozen=True)
class Write:
    name: str       # printed as trip_NAME and flip_NAME
    ramped: str
    rising: bool
    levels: tuple   # (port, 0 or 1) of the other inputs
    output: str     # crosses VDD / 2 the way the ramp goes
    start: tuple    # (storage node, 0 or 1) of the state written over


@dataclass(frozen=True)
class Ratioed:
    cell: str
    bench: str
    ports: tuple
    writes: tuple

    def write(self, name):
        found = [write for write in self.writes if write.name == name]
        if len(found) != 1:
            raise CharacteriseError(f"{self.cell} has no write {name}")
        return found[0]


def _gate_write(name, ramped, held, low, output):
    rail = ramped.split("_")[1]
    start = (("T", 0), ("F", 1)) if rail == "T" else (("T", 1), ("F", 0))
    levels = tuple((port, 1) for port in held) + tuple((port, 0) for port in low)
    return Write(name, ramped, True, levels, output, start)


def _csr_write(name, ramped, rising):
    other = "B" if ramped == "A" else "A"
    level = 1 if rising else 0
    return Write(name, ramped, rising, ((other, level),), "Q", (("X", level),))


CELLS = {
    "hdr_cdr_1": Ratioed("hdr_cdr_1", "cdr_write_margin.sp",
                         ("A_T", "A_F", "B_T", "B_F", "Q_T", "Q_F", "VDD", "VSS"), (
                             _gate_write("a_t", "A_T", ("B_T",), ("A_F", "B_F"), "Q_T"),
                             _gate_write("b_t", "B_T", ("A_T",), ("A_F", "B_F"), "Q_T"),
                             _gate_write("a_f", "A_F", ("B_F",), ("A_T", "B_T"), "Q_F"),
                             _gate_write("b_f", "B_F", ("A_F",), ("A_T", "B_T"), "Q_F"))),
    "hdr_rep_1": Ratioed("hdr_rep_1", "rep_write_margin.sp",
                         ("A_T", "A_F", "Q_T", "Q_F", "VDD", "VSS"), (
                             _gate_write("a_t", "A_T", (), ("A_F",), "Q_T"),
                             _gate_write("a_f", "A_F", (), ("A_T",), "Q_F"))),
    "hdr_csr_1": Ratioed("hdr_csr_1", "csr_write_margin.sp",
                         ("A", "B", "Q", "VDD", "VSS"), (
                             _csr_write("rise_a", "A", True),
                             _csr_write("rise_b", "B", True),
                             _csr_write("fall_a", "A", False),
                             _csr_write("fall_b", "B", False))),
}


# ---------------------------------------------------------------- rule
def never_written(write):
    """The trip point a bench prints when the cell does not write."""
    return 1.0 if write.rising else 0.0


def wrote(write, trip):
    return trip != never_written(write)


def write_passes(write, trip, flip):
    if flip < FLIP_LEAST:
        return False
    return trip <= RISE_TRIP_LIMIT if write.rising else trip >= FALL_TRIP_LEAST


def worst_trip(write, trips):
    """(key, value) of the worst trip point: the greatest of a rising write, the least of a falling one."""
    return study.worst(trips) if write.rising else study.least(trips)


# ---------------------------------------------------------------- netlists and decks
def device_netlist(source, cell, folder, label="schematic", lengths=None):
    """A copy of a cell netlist with its M lines as X lines and the named devices at new lengths (um)."""
    source = Path(source)
    if not source.is_file():
        raise CharacteriseError(f"no netlist {source}")
    text = source.read_text()
    if not re.search(rf"^\.subckt\s+{cell}\s", text, flags=re.M | re.I):
        raise CharacteriseError(f"{source} holds no .subckt {cell}")

    for device, length_um in (lengths or {}).items():
        line = re.compile(rf"^({device}\s[^\n]*?\bl=)\S+", flags=re.M | re.I)
        text, count = line.subn(lambda found: f"{found[1]}{length_um:g}u", text)
        if count != 1:
            raise CharacteriseError(f"{source} holds {count} lines of {device} with an l=, not 1")

    # The kit's MOSFETs are subcircuits, so they are called by X lines.
    text = re.sub(r"^M", "X", text, flags=re.M | re.I)
    out = Path(folder) / f"{cell}_{label}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def option_label(length_um):
    return f"{KEEPER_DEVICE.lower()}_l_{length_um:.2f}um"


def option_lengths(length_um):
    return {KEEPER_PMOS: LEAST_LENGTH, KEEPER_DEVICE: length_um}


def dc_deck(ratioed, write, corner, netlist):
    """The ramped input of one write swept alone in DC, from the state it writes over."""
    vdd = corner.vdd
    nets = {port: spice.node(port) for port in ratioed.ports}
    nets[write.ramped] = "ramp"
    first, last, step = (0, vdd, DC_STEP_V) if write.rising else (vdd, 0, -DC_STEP_V)

    # A DC sweep holds the state it starts in, so the storage nodes are set to
    # the state that the write goes over.
    start = " ".join(f"v(xcell.{node.lower()})={level * vdd:.9g}" for node, level in write.start)
    lines = [*spice.header(f"{ratioed.cell} trip point of {write.name} by DC sweep", corner, netlist),
             f"vramp ramp 0 {first:.9g}",
             *(f"v{nets[port]} {nets[port]} 0 {level * vdd:.9g}" for port, level in write.levels),
             f"xcell {' '.join(nets[port] for port in ratioed.ports)} {ratioed.cell}",
             f".nodeset {start}",
             spice.OPTIONS,
             f".dc vramp {first:.9g} {last:.9g} {step:g}"]

    lines += study.trip_control(f"v({nets[write.output]})", vdd, write.rising, never_written(write),
                                f"dc_trip_{write.name}")
    return "\n".join(lines)


# ---------------------------------------------------------------- runs
@dataclass(frozen=True)
class PointJob:
    cell: str
    label: str
    corner: object
    netlist: Path
    bench: Path
    folder: Path


@dataclass
class PointFigures:
    cell: str
    label: str
    corner: object
    trip: dict        # of VDD, slow transient ramp, per write
    flip: dict        # 1 or 0, per write
    dc_trip: dict     # of VDD, DC sweep, per write


def transient_figures(ratioed, bench, corner, netlist, folder, where):
    """{trip_NAME, flip_NAME: value} that the bench deck prints at one point."""
    log = spice.run(folder, "margin", spice.bench_deck(bench, corner, netlist))
    names = [f"{kind}_{write.name}" for write in ratioed.writes for kind in ("trip", "flip")]
    return spice.printed(log, names, f"{where}, transient")


def dc_trip(ratioed, write, corner, netlist, folder, where):
    log = spice.run(folder, "margin_dc", dc_deck(ratioed, write, corner, netlist))
    return spice.printed(log, [f"dc_trip_{write.name}"], f"{where}, DC sweep of {write.ramped}")[f"dc_trip_{write.name}"]


def point_figures(job):
    """Transient and DC figures of every write of one cell at one point."""
    ratioed = CELLS[job.cell]
    where = f"{job.cell} {job.label} at {job.corner.name}"
    folder = pool.clean(job.folder)
    tran = transient_figures(ratioed, job.bench, job.corner, job.netlist, folder / "tran", where)

    # One DC run per write, since a cell that flips in a shared sweep can carry
    # the others over through gmin stepping.
    trip, flip, dc = {}, {}, {}
    for write in ratioed.writes:
        trip[write.name] = tran[f"trip_{write.name}"]
        flip[write.name] = tran[f"flip_{write.name}"]
        dc[write.name] = dc_trip(ratioed, write, job.corner, job.netlist, folder / f"dc_{write.name}", where)
        if flip[write.name] not in (0, 1):
            raise MeasurementError(f"{where}: flip figure of {write.name} is {flip[write.name]:g}, not 0 or 1")
        for kind, value in (("transient", trip[write.name]), ("DC", dc[write.name])):
            if not 0 <= value <= 1:
                raise MeasurementError(f"{where}: {kind} trip point of {write.name} is {value:g} x VDD, "
                                       "outside 0 to 1")
    return PointFigures(job.cell, job.label, job.corner, trip, flip, dc)


def check_dc(figures):
    """(cell, label, corner, write, gap) of the widest transient against DC gap where both wrote, or None."""
    gaps = {}
    for found in figures:
        ratioed = CELLS[found.cell]
        for write in ratioed.writes:
            if wrote(write, found.trip[write.name]) and wrote(write, found.dc_trip[write.name]):
                gaps[(found.cell, found.label, found.corner, write.name)] = \
                    abs(found.trip[write.name] - found.dc_trip[write.name])
    if not gaps:
        return None
    (cell, label, corner, name), gap = study.worst(gaps)
    if gap > DC_GAP_LIMIT:
        raise MeasurementError(f"{cell} {label} at {corner.name}, write {name}: the transient and DC trip "
                               f"points lie {gap:.4f} x VDD apart, over {DC_GAP_LIMIT:g}")
    return cell, label, corner, name, gap


# ---------------------------------------------------------------- summary
@dataclass(frozen=True)
class Worst:
    cell: str
    label: str
    write: Write
    trip: float
    trip_corner: object
    flip: float
    flip_corner: object
    passes: bool


def worst_of(figures):
    """[Worst] of each cell, netlist and write over all points, in the order first met."""
    groups = {}
    for found in figures:
        groups.setdefault((found.cell, found.label), []).append(found)
    rows = []
    for (cell, label), found in groups.items():
        for write in CELLS[cell].writes:
            trips = {entry.corner: entry.trip[write.name] for entry in found}
            flips = {entry.corner: entry.flip[write.name] for entry in found}
            trip_corner, trip = worst_trip(write, trips)
            flip_corner, flip = study.least(flips)
            passes = all(write_passes(write, trips[corner], flips[corner]) for corner in trips)
            rows.append(Worst(cell, label, write, trip, trip_corner, flip, flip_corner, passes))
    return rows


def _place(corner):
    return f"{corner.section} {corner.vdd:.1f} V {corner.temp:g} C"


def _points_table(figures, command):
    lines = [f"# generated by {command}, do not edit",
             "cell,netlist,section,vdd_V,temp_C,write,input,edge,trip,flip,dc_trip"]
    for found in figures:
        corner = found.corner
        for write in CELLS[found.cell].writes:
            lines.append(",".join([found.cell, found.label, corner.section, f"{corner.vdd:.1f}", f"{corner.temp:g}",
                                   write.name, write.ramped, "rise" if write.rising else "fall",
                                   f"{found.trip[write.name]:.3f}", f"{found.flip[write.name]:g}",
                                   f"{found.dc_trip[write.name]:.3f}"]))
    return "\n".join(lines) + "\n"


def _worst_table(rows, command):
    lines = [f"# generated by {command}, do not edit",
             "cell,netlist,write,input,edge,limit,worst_trip,section,vdd_V,temp_C,least_flip,verdict"]
    for row in rows:
        corner, write = row.trip_corner, row.write
        limit = f"max {RISE_TRIP_LIMIT:g}" if write.rising else f"min {FALL_TRIP_LEAST:g}"
        lines.append(",".join([row.cell, row.label, write.name, write.ramped, "rise" if write.rising else "fall",
                               limit, f"{row.trip:.3f}", corner.section, f"{corner.vdd:.1f}", f"{corner.temp:g}",
                               f"{row.flip:g}", "pass" if row.passes else "fail"]))
    return "\n".join(lines) + "\n"


def _summary(rows, dc):
    for row in rows:
        print(f"margin: {row.cell} {row.label} {row.write.name} {'passes' if row.passes else 'fails'}, "
              f"worst trip {row.trip:.3f} x VDD at {_place(row.trip_corner)}, "
              f"least flip {row.flip:g} at {_place(row.flip_corner)}")
    if dc is None:
        print("margin: no point where both the transient and the DC sweep wrote")
    else:
        cell, label, corner, name, gap = dc
        print(f"margin: transient and DC trip points at most {gap:.4f} x VDD apart "
              f"({cell} {label} {name} at {_place(corner)})")


# ---------------------------------------------------------------- command
def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m hedgedrail.sizing.margin",
                                     description="Write margin of hdr_cdr_1, hdr_rep_1 and hdr_csr_1 in ngspice, "
                                                 "with the keeper length options of hdr_csr_1")
    parser.add_argument("--out", default="reports", help="folder of the CSV reports")
    parser.add_argument("--cells", default="cells", help="folder of the cell schematics")
    parser.add_argument("--benches", default="benches", help="folder of the bench decks")
    parser.add_argument("--work", default="build/sizing/margin", help="folder of the ngspice runs")
    parser.add_argument("--lengths", default=",".join(f"{length:g}" for length in KEEPER_LENGTHS),
                        help=f"lengths of {KEEPER_DEVICE} in hdr_csr_1 to try, um, comma-separated")
    parser.add_argument("--jobs", type=int, default=pool.processes(), help="ngspice runs side by side")
    return parser.parse_args(argv)


def _lengths(text):
    try:
        lengths = tuple(float(word) for word in text.split(",") if word.strip())
    except ValueError:
        raise CharacteriseError(f"--lengths {text!r} is not a list of numbers") from None
    if any(length <= 0 for length in lengths):
        raise CharacteriseError(f"--lengths {text!r} holds a length that is not positive")
    return lengths


def _jobs(arguments):
    work, benches, cells = Path(arguments.work), Path(arguments.benches), Path(arguments.cells)
    for ratioed in CELLS.values():
        if not (benches / ratioed.bench).is_file():
            raise CharacteriseError(f"no bench {benches / ratioed.bench}")

    netlists = []
    for name in CELLS:
        netlists.append((name, "schematic", device_netlist(cells / f"{name}.spice", name, work / "netlists")))
    for length in _lengths(arguments.lengths):
        label = option_label(length)
        netlists.append(("hdr_csr_1", label, device_netlist(cells / "hdr_csr_1.spice", "hdr_csr_1", work / "netlists",
                                                            label, option_lengths(length))))

    jobs = []
    for name, label, netlist in netlists:
        for corner in study.margin_points():
            jobs.append(PointJob(name, label, corner, netlist, benches / CELLS[name].bench,
                                 work / name / label / corner.name))
    return jobs


def _measure(jobs, processes):
    return pool.run_pool(point_figures, jobs, processes)


def margin(arguments, command):
    if arguments.jobs is None or arguments.jobs < 1:
        raise CharacteriseError(f"--jobs must be 1 or more, not {arguments.jobs}")
    started = time.monotonic()
    jobs = _jobs(arguments)
    figures = _measure(jobs, arguments.jobs)
    dc = check_dc(figures)
    rows = worst_of(figures)

    out = Path(arguments.out)
    write_whole(out / POINTS_REPORT, _points_table(figures, command))
    write_whole(out / WORST_REPORT, _worst_table(rows, command))
    _summary(rows, dc)
    print(f"margin: wrote {out / POINTS_REPORT} and {out / WORST_REPORT} from {len(jobs)} jobs in "
          f"{time.monotonic() - started:.1f} s with {arguments.jobs} processes", flush=True)


def main(argv=None):
    return command_main("margin", "hedgedrail.sizing.margin", _arguments, margin, argv)


if __name__ == "__main__":
    sys.exit(main())
