# ---------------------------------------------------------------------------
# hedgedrail/synth/icarus.py  --  Icarus runs of the stdRS controller netlist
# ---------------------------------------------------------------------------
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import trace as trace_module
from .model import SynthError

SEEDS    = tuple(range(1, 13))
TRACE    = "icarus.trace"
PROGRAM  = "pipeline_stage_tb.vvp"
WARNINGS = ("-Wimplicit", "-Wportbind", "-Wtimescale")


@dataclass(frozen=True)
class Run:
    label: str            # "seed N" or "directed", as the trace's first line gives it
    plusargs: tuple
    order: tuple          # event order each cycle must follow, or None

    @property
    def folder(self):
        return self.label.replace(" ", "_")


@dataclass(frozen=True)
class Outcome:
    run: Run
    verdict: object       # trace.Verdict, or None on a failure
    failure: str


def runs(seeds, directed):
    found = [Run(f"seed {seed}", (f"+seed={seed}",), None) for seed in seeds]
    if directed:
        found.append(Run("directed", ("+directed",), trace_module.PAPER_ORDER))
    return found


def tool(name):
    found = shutil.which(name)
    if not found:
        raise SynthError(f"{name} is not installed; the Icarus run needs iverilog and vvp")
    return found


def _file(path, what):
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{path}: no such file ({what})")
    return path.resolve()


# ---------------------------------------------------------------- compile
def compile_bench(testbench, netlist, models, out):
    """The vvp program of the testbench and netlist, cells taken from the models folder by name."""
    compiler = tool("iverilog")
    testbench = _file(testbench, "testbench")
    netlist = _file(netlist, "netlist; make synth writes it")
    models = Path(models)
    if not models.is_dir():
        raise SynthError(f"{models}: no such folder (cell models)")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    program = out / PROGRAM
    program.unlink(missing_ok=True)

    # Specify paths are ignored unless -gspecify is given, and every gate
    # would then switch in zero time.
    command = [compiler, "-gspecify", *WARNINGS, "-y", str(models.resolve()), "-Y", ".v",
               "-o", str(program), str(testbench), str(netlist)]
    done = subprocess.run(command, capture_output=True, text=True)
    (out / "compile.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip() or not program.is_file():
        said = (done.stderr.strip() or done.stdout.strip() or "no message").splitlines()
        more = f" and {len(said) - 1} more lines" if len(said) > 1 else ""
        raise SynthError(f"iverilog fails (exit {done.returncode}): {said[0]}{more}; see {out / 'compile.log'}")
    return program


# ---------------------------------------------------------------- runs
def simulate_one(program, run, out, analysis):
    """Outcome of one vvp run in its own folder, judged against the graph."""
    folder = Path(out) / run.folder
    folder.mkdir(parents=True, exist_ok=True)
    trace_path = folder / TRACE
    trace_path.unlink(missing_ok=True)

    command = [tool("vvp"), "-n", str(Path(program).resolve()), f"+trace={TRACE}", *run.plusargs]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)

    errors = [line for line in done.stdout.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0:
        return Outcome(run, None, f"vvp exits with {done.returncode}; see {folder / 'vvp.log'}")
    if errors:
        return Outcome(run, None, f"vvp: {errors[0]}")
    if not trace_path.is_file():
        return Outcome(run, None, f"vvp wrote no trace {trace_path}")
    try:
        found = trace_module.read_trace(trace_path, trace_module.pairs_of(analysis),
                                        trace_module.latches_of(analysis))
        if found.run != run.label:
            return Outcome(run, None, f"{trace_path}:1: the trace is of the run {found.run}, not {run.label}")
        return Outcome(run, trace_module.judge(found, analysis, run.order), "")
    except SynthError as error:
        return Outcome(run, None, str(error))
