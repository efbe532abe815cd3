# ---------------------------------------------------------------------------
# hedgedrail/characterise/arcs.py  --  delay, slew and energy tables of one arc
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..catalogue import CELLS
from . import measure, spice
from .errors import CharacteriseError, MeasurementError
from .grid import QUICK_SLEW_NS, SETTLE_NS, Grid, ramp_ns
from .logic import Logic, condition

NS, FF = 1e-9, 1e-15

# ---------------------------------------------------------------- run lengths
SAVE_BEFORE_NS  = 0.1     # saved ahead of the measured ramp
TAIL_NS         = 2.0     # after the ramp, plus the load's share below
TAIL_NS_PER_FF  = 0.1
STEP_LIMIT_NS   = 0.05
LEVEL_SHARE     = 0.1     # outputs before the edge lie this near their rail


@dataclass(frozen=True)
class ArcJob:
    corner: object
    cell: str
    index: int
    netlist: Path
    folder: Path
    grid: Grid = field(default_factory=Grid)


@dataclass
class ArcResult:
    cell: str
    index: int
    when: str
    delay: np.ndarray        # s, [slew, load]
    slew: np.ndarray         # s
    energy: np.ndarray       # J, internal, this output's share
    sides: list              # Liberty text of each side state run


def arc_folder_name(arc):
    return f"{arc.related}_{arc.edge}_{arc.output}"


def worst(values):
    """Greatest value of each point over the side states; [side, slew, load] in."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 3 or values.shape[0] == 0:
        raise CharacteriseError("no side state to choose from")
    return values.max(axis=0)


# ---------------------------------------------------------------- deck
def _timeline(logic, path, grid):
    """(set-up edges {pin: [(centre, ramp)]}, centre of the measured edge) in s."""
    edges = {pin: [] for pin in logic.inputs}
    for step, (old, new) in enumerate(zip(path, path[1:]), 1):
        for pin, before, after in zip(logic.inputs, old, new):
            if before != after:
                edges[pin].append((step * SETTLE_NS * NS, ramp_ns(QUICK_SLEW_NS) * NS))
    centre = len(path) * SETTLE_NS * NS + ramp_ns(max(grid.slews_ns)) * NS / 2
    return edges, centre


def build_deck(job, cell, arc, logic, sides):
    """(deck text, probes, [(side, row, column, file, centre, load, tstop)])."""
    vdd, grid = job.corner.vdd, job.grid
    lines = spice.header(f"{cell.name} {arc_folder_name(arc)}", job.corner, job.netlist)
    lines.append(f"xdut {' '.join(spice.node(port) for port in cell.ports)} {cell.name}")
    for pin in logic.inputs:
        lines.append(f"v{spice.node(pin)} {spice.node(pin)} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cload_{spice.node(output)} {spice.node(output)} 0 {grid.loads_ff[0] * FF:.9g}")
    lines += [spice.OPTIONS, ".control", "set wr_singlescale"]

    probes = [*(f"v({spice.node(output)})" for output in cell.outputs), "i(vvdd)"]
    lines.append(f"save {' '.join(probes)}")

    runs = []
    for number, side in enumerate(sides):
        path = logic.path_to(side)
        setup, centre = _timeline(logic, path, grid)
        for row, column in grid.points:
            ramp, load = ramp_ns(grid.slews_ns[row]) * NS, grid.loads_ff[column] * FF
            tstart = centre - ramp / 2 - SAVE_BEFORE_NS * NS
            tstop = centre + ramp / 2 + (TAIL_NS + TAIL_NS_PER_FF * grid.loads_ff[column]) * NS
            limit = STEP_LIMIT_NS * NS
            for pin, level in zip(logic.inputs, path[0]):
                edges = setup[pin] + ([(centre, ramp)] if pin == arc.related else [])
                lines.append(f"alter @v{spice.node(pin)}[pwl] = {spice.pwl(*spice.input_wave(level, edges, vdd))}")
            for output in cell.outputs:
                lines.append(f"alter cload_{spice.node(output)} = {load:.9g}")
            name = f"s{number}_{row}_{column}.txt"
            lines += [f"tran {limit / 10:.6g} {tstop:.12g} {tstart:.12g} {limit:.6g}",
                      f"wrdata {name} {' '.join(probes)}", "destroy all"]
            runs.append((number, row, column, name, centre, load, tstop))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines), probes, runs


# ---------------------------------------------------------------- one arc
def expected_outputs(logic, side, arc):
    """Output levels before and after the measured edge."""
    after = tuple(1 - level if pin == arc.related else level for pin, level in zip(logic.inputs, side.vector))
    return logic.shown(*side), logic.shown(after, logic.next_state(after, side.state))


def figures(job, cell, arc, label, before, after, data, centre, load):
    """(delay, slew, internal energy share) of one point, in s and J."""
    vdd = job.corner.vdd
    time, outputs = data[0], dict(zip(cell.outputs, data[1:1 + len(cell.outputs)]))
    what = f"{cell.name} {arc_folder_name(arc)} at {job.corner.name} from {label}"

    for output, volts in outputs.items():
        start = volts[0] / vdd
        if abs(start - before[output]) > LEVEL_SHARE:
            raise MeasurementError(f"{what}: {output} stands at {100 * start:.0f} % of the supply before the edge, "
                                   f"not at {before[output]}")
        if abs(volts[-1] / vdd - after[output]) > measure.SETTLED_SHARE:
            raise MeasurementError(f"{what}: {output} ends at {100 * volts[-1] / vdd:.1f} % of the supply, not at {after[output]}")

    rising = after[arc.output] == 1
    crossing, slew = measure.output_edge(time, outputs[arc.output], vdd, rising, what)
    delay = crossing - centre

    switching = [output for output in cell.outputs if before[output] != after[output]]
    rising_loads = sum(1 for output in switching if after[output] == 1) * load
    supplied = -measure.charge(time, data[-1]) * vdd
    internal = (supplied - rising_loads * vdd ** 2) / len(switching)
    return delay, slew, internal


def characterise_arc(job):
    cell = CELLS[job.cell]
    arc = cell.arcs[job.index]
    logic = Logic(cell)
    sides = logic.side_states(arc)
    deck, probes, runs = build_deck(job, cell, arc, logic, sides)
    spice.run(job.folder, "arc", deck)

    shape = (len(sides), *job.grid.shape)
    delay, slew, energy = np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)
    labels = [condition(logic.levels(*side)) for side in sides]
    lines = ["# side slew_ns load_ff delay_ps slew_ps energy_fJ"]
    for number, row, column, name, centre, load, tstop in runs:
        data = spice.read_table(job.folder / name, 1 + len(probes), until=tstop)
        before, after = expected_outputs(logic, sides[number], arc)
        found = figures(job, cell, arc, labels[number], before, after, data, centre, load)
        delay[number, row, column], slew[number, row, column], energy[number, row, column] = found
        lines.append(f"{number} {job.grid.slews_ns[row]:g} {job.grid.loads_ff[column]:g} "
                    f"{found[0] * 1e12:.4f} {found[1] * 1e12:.4f} {found[2] * 1e15:.4f}")
        (job.folder / name).unlink()
    (job.folder / "figures.txt").write_text("\n".join(lines) + "\n")

    if np.isnan(delay).any() or np.isnan(slew).any() or np.isnan(energy).any():
        raise CharacteriseError(f"{cell.name} {arc_folder_name(arc)}: a table point was not measured")
    return ArcResult(cell.name, job.index, logic.arc_when(arc), worst(delay), worst(slew), worst(energy), labels)
