# ---------------------------------------------------------------------------
# hedgedrail/synth/__main__.py  --  command line of controller synthesis
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from hedgedrail.command import command_main
from hedgedrail.files import write_whole

from . import covers as cover_module
from . import icarus, netlist, stg
from . import trace as trace_module
from .checks import analyse
from .graph import read_state_graph
from .model import SynthError, StateGraph, cover_text

PROGRAM = "python -m hedgedrail.synth"


# ---------------------------------------------------------------- check
def _graph_checked(path):
    """(graph, analysis, failed) with one line printed per property."""
    graph = read_state_graph(path)
    analysis = analyse(graph)
    print(f"{graph.model}: {len(analysis.reachable)} states, {len(graph.arcs)} arcs, "
          f"signals {' '.join(analysis.signals)}")
    failed = False
    for name, problems in analysis.problems.items():
        print(f"{name:20s} {'fail' if problems else 'pass'}")
        for problem in problems:
            print(f"  {problem}")
        failed = failed or bool(problems)
    return graph, analysis, failed


def check(arguments):
    graph, analysis, failed = _graph_checked(arguments.graph)
    if failed:
        raise SynthError(f"{arguments.graph}: the state graph fails the checks above")

    if arguments.covers:
        covers = cover_module.read_covers(arguments.covers, graph)
        print(f"{'covers':20s} from {arguments.covers}")
    else:
        covers = cover_module.derive(analysis)
        print(f"{'covers':20s} derived")

    problems = cover_module.check(analysis, covers)
    for signal in graph.non_inputs:
        for index, name in enumerate(("Set", "Reset")):
            found = problems.get((signal, name))
            cover = covers[signal][index] if signal in covers else ()
            print(f"{name}({signal}) = {cover_text(cover)}{'' if found else '   (MCC and regions pass)'}")
            for problem in found or ():
                print(f"  {problem}")

    folded = _folded(arguments.folded, analysis, covers) if arguments.folded else None
    forcing, changes = _reset_checks(analysis, covers, folded)
    if problems or forcing or changes:
        raise SynthError(f"{arguments.graph}: {len(problems)} covers fail, {len(forcing)} reset faults, "
                         f"{len(changes)} changes with the reset low")
    print("check: pass")


def _folded(path, analysis, covers):
    """Folded covers of a file, which names the reset rails as well as the graph's."""
    folded = cover_module.read_covers(path, analysis.graph, (cover_module.RESET,))
    missing = [signal for signal in covers if signal not in folded]
    if missing:
        raise SynthError(f"{path}: no folded covers of {' '.join(missing)}")
    print(f"{'folded covers':20s} from {path}")
    for signal, pair in folded.items():
        for name, cover in zip(("Set", "Reset"), pair):
            print(f"  {name}({signal}) = {cover_text(cover)}")
    return folded


def _reset_checks(analysis, covers, folded=None):
    """Reset fold of the pipeline-stage controller at every code; (forcing faults, changes), or none for
    another graph."""
    needed = {signal for signal, _ in cover_module.FOLDS}
    if not needed <= set(analysis.signals):
        print(f"{'reset':20s} no fold: the reset input is defined for {' '.join(sorted(needed))}")
        return [], []
    if folded is None:
        folded = cover_module.fold_reset(covers)
    marking = analysis.codes[analysis.graph.marking]
    initial = {signal: marking[analysis.signals.index(signal)] for signal in folded}
    codes = 2 ** len(analysis.signals)
    order = " ".join(analysis.signals)
    forcing = cover_module.reset_problems(analysis.signals, folded, initial)
    changes = cover_module.reset_low_changes(analysis.signals, covers, folded)
    print(f"{'reset high':20s} {'fail' if forcing else 'pass'} (every latch forced to its value in "
          f"{analysis.graph.marking}, never set and reset together, at all {codes} codes of {order})")
    for signal, code, what in forcing:
        print(f"  {signal} {what} at {code}")
    print(f"{'reset low':20s} {'fail' if changes else 'pass'} (folded covers equal the graph's at all {codes} codes)")
    for signal, code in changes:
        print(f"  {signal} differs at {code}")
    return forcing, changes


# ---------------------------------------------------------------- generated files
def expand(arguments):
    graph = stg.read_stg(arguments.stg)
    write_whole(arguments.out, stg.state_graph_text(graph, f"{PROGRAM} expand {arguments.stg}"))
    print(f"{arguments.out}: written")


def derive(arguments):
    graph, analysis, failed = _graph_checked(arguments.graph)
    if failed:
        raise SynthError(f"{arguments.graph}: the state graph fails the checks above")
    text = cover_module.covers_text(cover_module.derive(analysis), f"{PROGRAM} covers {arguments.graph}")
    write_whole(arguments.out, text)
    print(f"{arguments.out}: written")


def fold(arguments):
    graph, analysis, failed = _graph_checked(arguments.graph)
    if failed:
        raise SynthError(f"{arguments.graph}: the state graph fails the checks above")
    covers = cover_module.read_covers(arguments.covers, graph)
    text = cover_module.covers_text(cover_module.fold_reset(covers),
                                    f"{PROGRAM} fold {arguments.graph} --covers {arguments.covers}")
    write_whole(arguments.out, text)
    print(f"{arguments.out}: written")


def netlists(arguments):
    """Both gate-level netlists, and the fork measure of each."""
    graph, analysis, failed = _graph_checked(arguments.graph)
    if failed:
        raise SynthError(f"{arguments.graph}: the state graph fails the checks above")
    covers = cover_module.read_covers(arguments.covers, graph)
    problems = cover_module.check(analysis, covers)
    if problems:
        raise SynthError(f"{arguments.covers}: covers fail their check; run the check command")

    folded = _folded(arguments.folded, analysis, covers)
    forcing, changes = _reset_checks(analysis, covers, folded)
    if forcing or changes:
        raise SynthError(f"{arguments.folded}: {len(forcing)} reset faults, {len(changes)} changes with the reset low")
    reset_graph = StateGraph(graph.path, graph.model, graph.inputs + (cover_module.RESET,), graph.outputs,
                             graph.internal, graph.states, graph.arcs, graph.marking)
    generator = f"{PROGRAM} netlists {arguments.graph} --covers {arguments.covers} --folded {arguments.folded}"
    texts = {
        "stdrs": netlist.stdrs_verilog(reset_graph, {signal: pair[0] for signal, pair in folded.items()},
                                       {signal: pair[1] for signal, pair in folded.items()},
                                       f"{graph.model}_stdrs", generator=generator),
        "cg": netlist.complex_gate_verilog(graph, cover_module.next_state(analysis), f"{graph.model}_cg",
                                           generator=generator),
    }
    rails = {f"{cover_module.RESET}_T", f"{cover_module.RESET}_F"}
    for name, text in texts.items():
        path = Path(arguments.out) / f"{graph.model}_{name}.v"
        write_whole(path, text)
        degrees = netlist.fork_degrees(text)
        plain = {net: k for net, k in degrees.items() if net not in rails}
        print(f"{path}: forks {' '.join(map(str, netlist.forks(degrees))) or 'none'}, "
              f"f(C) = {netlist.fork_measure(degrees)}; without the reset rails "
              f"forks {' '.join(map(str, netlist.forks(plain))) or 'none'}, f(C) = {netlist.fork_measure(plain)}")


# ---------------------------------------------------------------- Icarus runs
def _analysis_of(path):
    graph = read_state_graph(path)
    analysis = analyse(graph)
    if not analysis.ok:
        raise SynthError(f"{path}: the state graph fails its checks; run the check command")
    return analysis


def simulate(arguments):
    """Compile the testbench once, run it per seed and for the directed run, and judge every trace."""
    analysis = _analysis_of(arguments.graph)
    planned = icarus.runs(arguments.seeds, not arguments.no_directed)
    if not planned:
        raise SynthError("no run asked for: give seeds or leave the directed run in")
    program = icarus.compile_bench(arguments.testbench, arguments.netlist, arguments.models, arguments.out)
    print(f"{program}: compiled with the models of {arguments.models}")

    failed = 0
    for run in planned:
        outcome = icarus.simulate_one(program, run, arguments.out, analysis)
        verdict = outcome.verdict
        if verdict is None:
            failed += 1
            print(f"{run.label:10s} fail  {outcome.failure}")
            continue
        print(f"{run.label:10s} pass  {verdict.cycles} cycles, {verdict.events} events, "
              f"{verdict.homes} returns to {analysis.graph.marking}, last event at {verdict.last_time} ps")
        if run.order:
            print(f"{'':10s}       order {' '.join(verdict.sequences[0])}")
        print(f"{'':10s}       {trace_module.overlap_text(verdict.overlaps)}")
    if failed:
        raise SynthError(f"{failed} of {len(planned)} Icarus runs fail")
    print(f"simulate: pass, {len(planned)} runs")


def judge(arguments):
    analysis = _analysis_of(arguments.graph)
    found = trace_module.read_trace(arguments.trace, trace_module.pairs_of(analysis),
                                     trace_module.latches_of(analysis))
    verdict = trace_module.judge(found, analysis, trace_module.PAPER_ORDER if arguments.directed else None)
    print(f"{arguments.trace}: pass, {verdict.cycles} cycles, {verdict.events} events, "
          f"{verdict.homes} returns to {analysis.graph.marking}")
    print(f"  {trace_module.overlap_text(verdict.overlaps)}")
    for number, sequence in enumerate(verdict.sequences, 1):
        print(f"  cycle {number:3d}  {' '.join(sequence)}")


# ---------------------------------------------------------------- command line
def parse(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("check", help="check a state graph and its covers")
    command.add_argument("graph")
    command.add_argument("--covers")
    command.add_argument("--folded", help="covers with the reset folded in (default: folded here)")

    command = commands.add_parser("fold", help="write the covers with the reset input folded in")
    command.add_argument("graph")
    command.add_argument("--covers", required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("expand", help="expand a signal transition graph into a state graph")
    command.add_argument("stg")
    command.add_argument("--out", required=True)

    command = commands.add_parser("covers", help="write the derived set and reset covers")
    command.add_argument("graph")
    command.add_argument("--out", required=True)

    command = commands.add_parser("netlists", help="write the stdRS and complex-gate netlists")
    command.add_argument("graph")
    command.add_argument("--covers", required=True)
    command.add_argument("--folded", required=True, help="covers with the reset folded in")
    command.add_argument("--out", required=True)

    command = commands.add_parser("simulate", help="run the stdRS netlist in Icarus and judge each trace")
    command.add_argument("--graph", default="tests/cases/pipeline_stage.sg")
    command.add_argument("--netlist", default="build/synth/pipeline_stage_stdrs.v")
    command.add_argument("--models", default="verilog", help="folder of the cell models, one CELL.v each")
    command.add_argument("--testbench", default="sim/pipeline_stage_tb.v")
    command.add_argument("--seeds", type=int, nargs="*", default=list(icarus.SEEDS))
    command.add_argument("--no-directed", action="store_true", help="leave out the directed run")
    command.add_argument("--out", default="build/icarus")

    command = commands.add_parser("judge", help="judge one Icarus trace against the state graph")
    command.add_argument("trace")
    command.add_argument("--graph", default="tests/cases/pipeline_stage.sg")
    command.add_argument("--directed", action="store_true", help="also require the paper's order in every cycle")
    return parser.parse_args(argv)


COMMANDS = {"check": check, "expand": expand, "covers": derive, "fold": fold, "netlists": netlists, "simulate": simulate,
            "judge": judge}


def main(argv=None):
    return command_main("synth", "hedgedrail.synth", parse,
                        lambda arguments, _: COMMANDS[arguments.command](arguments), argv, errors=(SynthError,))


if __name__ == "__main__":
    sys.exit(main())
