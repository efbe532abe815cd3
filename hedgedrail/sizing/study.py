# ---------------------------------------------------------------------------
# hedgedrail/sizing/study.py  --  keeper and rail figures of hdr_cdr_1
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterise import spice
from ..characterise.corners import make_corner
from ..characterise.errors import CharacteriseError, MeasurementError
from ..characterise.pool import clean

# ---------------------------------------------------------------- limits
TRIP_LIMIT    = 0.70      # of VDD, greatest write trip point
FLIP_LEAST    = 1         # every 2 ns ramp writes within 10 ns
DC_GAP_LIMIT  = 0.01      # of VDD, transient against DC trip point
DC_STEP_V     = 1e-3      # V, step of the DC sweep

# ---------------------------------------------------------------- points
KEEPER_WIDTHS = (0.50, 0.76, 1.33)     # um
DRAWN_WIDTH   = 0.76                   # um
SECTIONS      = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES      = (3.0, 3.6)             # V
TEMPERATURES  = (-40.0, 125.0)         # C
RAIL_CORNERS  = (("tt", 3.3, 25.0), ("ss", 3.0, 125.0))

# ---------------------------------------------------------------- cell
CELL          = "hdr_cdr_1"
KEEPERS       = ("MP_KEEPT", "MP_KEEPF")
PORTS         = ("a_t", "a_f", "b_t", "b_f", "q_t", "q_f", "vdd", "vss")
STACKS        = {"set": ("a_t", "b_t"), "reset": ("a_f", "b_f")}
INPUTS        = STACKS["set"] + STACKS["reset"]

# ---------------------------------------------------------------- benches
MARGIN_BENCH  = "cdr_write_margin.sp"

# bench, {load line: fF}, [(figure, printed name, true-rail load, false-rail load)]
ISOLATION     = ("cdr_rail_isolation.sp", {"CT1": 10, "CF1": 1, "CT2": 10, "CF2": 80},
                 (("A_T to Q_T delay", "delay_light", "CT1", "CF1"),
                  ("A_T to Q_T delay", "delay_heavy", "CT2", "CF2")))
OVERLAP       = ("cdr_rail_overlap.sp", {"CT1": 1, "CF1": 80, "CT2": 80, "CF2": 1},
                 (("overlap on set", "set_overlap", "CT1", "CF1"),
                  ("overlap on reset", "reset_overlap", "CT2", "CF2")))


def point(process, vdd, temp):
    sign = "m" if temp < 0 else ""
    return make_corner({"name": f"{process}_{vdd:.2f}V_{sign}{abs(temp):g}C".replace(".", "p"),
                        "process": process, "vdd": vdd, "temp": temp})


def margin_points():
    return [point(process, vdd, temp) for process in SECTIONS for vdd in SUPPLIES for temp in TEMPERATURES]


def rail_corners():
    return [point(*entry) for entry in RAIL_CORNERS]


def stack_of(name):
    stack, = (stack for stack, inputs in STACKS.items() if name in inputs)
    return stack


# ---------------------------------------------------------------- picks and the rule
def worst(figures):
    """(key, value) of the greatest value; the first key on a tie."""
    if not figures:
        raise CharacteriseError("no figure to choose the worst from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def least(figures):
    """(key, value) of the least value; the first key on a tie."""
    if not figures:
        raise CharacteriseError("no figure to choose the least from")
    key = min(figures, key=lambda name: figures[name])
    return key, figures[key]


def keeper_passes(trips, flips):
    """A keeper width passes when its worst trip point and least flip figure meet the limits."""
    return worst(trips)[1] <= TRIP_LIMIT and least(flips)[1] >= FLIP_LEAST


# ---------------------------------------------------------------- netlists and decks
def keeper_netlist(source, width_um, folder):
    """A copy of the schematic with both keeper PMOS at width_um and its M lines as X lines."""
    source = Path(source)
    if not source.is_file():
        raise CharacteriseError(f"no netlist {source}")
    text = source.read_text()
    if not re.search(rf"^\.subckt\s+{CELL}\s", text, flags=re.M | re.I):
        raise CharacteriseError(f"{source} holds no .subckt {CELL}")

    keeper = re.compile(rf"^((?:{'|'.join(KEEPERS)})\s[^\n]*?\bw=)\S+", flags=re.M | re.I)
    text, count = keeper.subn(lambda found: f"{found[1]}{width_um:g}u", text)
    if count != len(KEEPERS):
        raise CharacteriseError(f"{source} holds {count} keeper PMOS lines with a w=, not {len(KEEPERS)}")

    # The kit's MOSFETs are subcircuits, so they are called by X lines.
    text = re.sub(r"^M", "X", text, flags=re.M | re.I)
    out = Path(folder) / f"{CELL}_keeper_{width_um:.2f}um.spice".replace(".", "p", 1)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def connections(ramped):
    """Nets of the cell ports, ramped input on ramp, the other input of its stack on hold."""
    stack = stack_of(ramped)
    held, = (name for name in STACKS[stack] if name != ramped)
    rising, falling = ("q_t", "q_f") if stack == "set" else ("q_f", "q_t")
    nets = {name: "opp" for name in INPUTS}
    nets.update({ramped: "ramp", held: "hold", rising: f"up_{ramped}", falling: f"dn_{ramped}",
                 "vdd": "vdd", "vss": "vss"})
    return [nets[port] for port in PORTS]


def dc_deck(corner, netlist, ramped):
    """One stack input swept alone in DC from the opposite state."""
    vdd = corner.vdd

    # opposite state
    # The DC sweep holds the state it is started in, so the cell is started in
    # the state that its stack writes over.
    low, high = ("t", "f") if stack_of(ramped) == "set" else ("f", "t")
    lines = [*spice.header(f"cdr write trip point of {ramped} by DC sweep", corner, netlist),
             "vramp ramp 0 0",
             f"vhold hold 0 {vdd:.9g}",
             "vopp opp 0 0",
             f"xcell {' '.join(connections(ramped))} {CELL}",
             f".nodeset v(xcell.{low})=0 v(xcell.{high})={vdd:.9g}",
             spice.OPTIONS,
             f".dc vramp 0 {vdd:.9g} {DC_STEP_V:g}"]

    lines += trip_control(f"v(up_{ramped})", vdd, True, 1, f"dc_trip_{ramped}")
    return "\n".join(lines)


def trip_control(output, vdd, rising, never, figure):
    """Control lines that print figure, the ramp level where output crosses VDD / 2 as a fraction of VDD.

    A sweep whose output does not start on the far side of VDD / 2 and cross
    it prints never instead.
    """
    half = vdd / 2
    if rising:
        starts_opposite, crosses, edge = f"{output}[0] < {half:.9g}", f"vecmax({output}) > {half:.9g}", "rise"
    else:
        starts_opposite, crosses, edge = f"{output}[0] > {half:.9g}", f"vecmin({output}) < {half:.9g}", "fall"
    return [".control",
            "run",
            f"let trip = {never:g}",
            f"if {starts_opposite} & {crosses}",
            f"  meas dc input_at_trip find v(ramp) when {output}={half:.9g} {edge}=1",
            f"  let trip = input_at_trip / {vdd:.9g}",
            "end",
            f"echo \"{figure} = $&trip\"",
            ".endc",
            ".end"]


# ---------------------------------------------------------------- write margin
@dataclass(frozen=True)
class MarginJob:
    width_um: float
    corner: object
    netlist: Path
    bench: Path
    folder: Path


@dataclass
class MarginFigures:
    width_um: float
    corner: object
    trip: dict        # of VDD, slow transient ramp, per input
    flip: dict        # 1 or 0, per input
    dc_trip: dict     # of VDD, DC sweep, per input

    def stack_trip(self, stack, dc=False):
        """(input, trip point) of the worst input of a stack."""
        trips = self.dc_trip if dc else self.trip
        return worst({name: trips[name] for name in STACKS[stack]})

    def dc_gap(self):
        """(input, |transient - DC|) of the input where the two trip points lie furthest apart."""
        return worst({name: abs(self.trip[name] - self.dc_trip[name]) for name in INPUTS})


def margin_figures(job):
    """Transient trip points and flip figures of the four stack inputs at one point, and their DC trip points."""
    where = f"keeper {job.width_um:g} um at {job.corner.name}"
    folder = clean(job.folder)

    log = spice.run(folder / "tran", "margin", spice.bench_deck(job.bench, job.corner, job.netlist))
    tran = spice.printed(log, [f"{kind}_{name}" for kind in ("trip", "flip") for name in INPUTS], f"{where}, transient")

    # One DC run per input, since a cell that flips in a shared sweep can send
    # the others through the solver's gmin stepping and over to the written state.
    dc = {}
    for name in INPUTS:
        log = spice.run(folder / f"dc_{name}", "margin_dc", dc_deck(job.corner, job.netlist, name))
        dc.update(spice.printed(log, [f"dc_trip_{name}"], f"{where}, DC sweep of {name}"))

    trip = {name: tran[f"trip_{name}"] for name in INPUTS}
    flip = {name: tran[f"flip_{name}"] for name in INPUTS}
    dc_trip = {name: dc[f"dc_trip_{name}"] for name in INPUTS}
    for name in INPUTS:
        if flip[name] not in (0, 1):
            raise MeasurementError(f"{where}: flip figure of {name} is {flip[name]:g}, not 0 or 1")
        for kind, value in (("transient", trip[name]), ("DC", dc_trip[name])):
            if not 0 < value <= 1:
                raise MeasurementError(f"{where}: {kind} trip point of {name} is {value:g} x VDD, outside 0 to 1")
    return MarginFigures(job.width_um, job.corner, trip, flip, dc_trip)


def check_dc(margins):
    """(width, corner, input, gap) of the widest transient against DC gap, which must be within DC_GAP_LIMIT."""
    gaps = {(found.width_um, found.corner, name): abs(found.trip[name] - found.dc_trip[name])
            for found in margins for name in INPUTS}
    (width, corner, name), gap = worst(gaps)
    if gap > DC_GAP_LIMIT:
        raise MeasurementError(f"keeper {width:g} um at {corner.name}, input {name}: the transient and DC trip "
                               f"points lie {gap:.4f} x VDD apart, over {DC_GAP_LIMIT:g}")
    return width, corner, name, gap


# ---------------------------------------------------------------- rails
@dataclass(frozen=True)
class RailJob:
    setup: tuple      # ISOLATION or OVERLAP
    label: str
    corner: object
    netlist: Path
    bench: Path
    folder: Path


@dataclass(frozen=True)
class RailFigure:
    figure: str
    label: str
    corner: object
    true_load_ff: float
    false_load_ff: float
    time_ps: float


def rail_figures(job):
    """Delays or overlap times of one rail bench at one corner, in ps."""
    _, loads, wanted = job.setup
    where = f"{job.bench.name} on {job.label} at {job.corner.name}"
    log = spice.run(clean(job.folder), "rails", spice.bench_deck(job.bench, job.corner, job.netlist, loads))
    found = spice.printed(log, [name for _, name, _, _ in wanted], where)

    rows = []
    for figure, name, true_load, false_load in wanted:
        time_ps = found[name] * 1e12
        if time_ps < 0 or (name.startswith("delay") and time_ps == 0):
            raise MeasurementError(f"{where}: {name} is {time_ps:g} ps")
        rows.append(RailFigure(figure, job.label, job.corner, loads[true_load], loads[false_load], time_ps))
    return rows
