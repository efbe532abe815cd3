# ---------------------------------------------------------------------------
# hedgedrail/characterise/__main__.py  --  command line of the characteriser
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

from ..catalogue import CELLS
from .arcs import ArcJob, arc_folder_name, characterise_arc
from .area import cell_area
from .corners import read_corners
from ..files import write_whole
from .errors import CharacteriseError
from .pool import clean, processes
from .liberty import CellFigures, library_text
from .netlist import read_netlist
from .pins import PinJob, characterise_pins


def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m hedgedrail.characterise",
                                     description="Characterise the cells in ngspice and write one Liberty file per corner")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice")
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--corner", help="only this corner")
    parser.add_argument("--jobs", type=int, default=processes(), help="ngspice runs side by side")
    parser.add_argument("--limits", default="signoff/hdr_hv.limits.toml", help="file of the [[corner]] entries")
    parser.add_argument("--gds", default="build/gds", help="folder of the CELL.gds layouts")
    parser.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    parser.add_argument("cells", nargs="*", help="cells of the library (default: the whole catalogue)")
    return parser.parse_args(argv)


def _run(job):
    """One job in a worker: a clean folder, then its ngspice run."""
    clean(job.folder)
    started = time.monotonic()
    result = characterise_arc(job) if isinstance(job, ArcJob) else characterise_pins(job)
    return result, time.monotonic() - started


def _label(job):
    if isinstance(job, ArcJob):
        return f"{job.cell} {arc_folder_name(CELLS[job.cell].arcs[job.index])}"
    return f"{job.cell} pins"


def _characterise_corner(corner, cells, netlists, areas, work, pool):
    jobs = []
    for cell in cells:
        if cell.kind == "physical":
            continue
        folder = work / corner.name / cell.name
        jobs.append(PinJob(corner, cell.name, netlists[cell.name], folder / "pins"))
        jobs += [ArcJob(corner, cell.name, index, netlists[cell.name], folder / arc_folder_name(arc))
                 for index, arc in enumerate(cell.arcs)]

    results = {}
    futures = {pool.submit(_run, job): job for job in jobs}
    try:
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            result, seconds = future.result()
            results[job] = result
            print(f"characterise: {corner.name} {_label(job)} {seconds:.1f} s", flush=True)
    except BaseException:
        for future in futures:
            future.cancel()
        raise

    figures = []
    for cell in cells:
        found = CellFigures(cell, areas[cell.name])
        for job, result in results.items():
            if job.cell != cell.name:
                continue
            if isinstance(job, PinJob):
                found.pins = result
            else:
                found.arcs.append(result)
        found.arcs.sort(key=lambda result: result.index)
        figures.append(found)
    return figures


def characterise(arguments):
    corners = read_corners(arguments.limits)
    if arguments.corner:
        corners = [corner for corner in corners if corner.name == arguments.corner]
        if not corners:
            raise CharacteriseError(f"no corner {arguments.corner} in {arguments.limits}")
    if arguments.jobs is None or arguments.jobs < 1:
        raise CharacteriseError(f"--jobs must be 1 or more, not {arguments.jobs}")

    names = arguments.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise CharacteriseError(f"no cell {', '.join(unknown)} in the catalogue")
    cells = [CELLS[name] for name in dict.fromkeys(names)]

    # inputs first, before any run
    netlists = {cell.name: read_netlist(Path(arguments.netlists) / f"{cell.name}.spice", cell).path
                for cell in cells if cell.kind != "physical"}
    areas = {cell.name: cell_area(Path(arguments.gds) / f"{cell.name}.gds", cell.name) for cell in cells}

    work, out = Path(arguments.work), Path(arguments.out)
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for corner in corners:
            started = time.monotonic()
            figures = _characterise_corner(corner, cells, netlists, areas, work, pool)
            path = out / f"hdr_hv_{corner.name}.lib"
            write_whole(path, library_text(corner, figures))
            print(f"characterise: wrote {path} in {time.monotonic() - started:.1f} s "
                  f"with {arguments.jobs} processes", flush=True)


def main(argv=None):
    arguments = _arguments(argv)
    try:
        characterise(arguments)
    except CharacteriseError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
