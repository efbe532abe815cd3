# ---------------------------------------------------------------------------
# hedgedrail/block/railpairs.py  --  load balance of the dual-rail pairs
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from ..characterise.errors import CharacteriseError
from ..characterise.netlist import logical_lines
from ..synth.model import SynthError
from ..synth.netlist import read_modules
from ..views import liberty

# Usage rule of architecture Section 4.1: the rail buffers keep both rails
# above VDD / 2 for a while when the two loads differ widely.
RAIL_LOAD_LIMIT_FF = Decimal(20)     # largest load difference of a pair

TRUE, FALSE = "_T", "_F"
DEVICES     = ("sg13_hv_nmos", "sg13_hv_pmos")
LOADS       = ("input", "inout")     # Liberty directions whose capacitance loads a net

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

# SPICE scale factors, as fF per unit
SCALES = {"": Decimal("1e15"), "t": Decimal("1e27"), "g": Decimal("1e24"), "meg": Decimal("1e21"),
          "k": Decimal("1e18"), "m": Decimal("1e12"), "u": Decimal("1e9"), "n": Decimal("1e6"),
          "p": Decimal("1e3"), "f": Decimal(1), "a": Decimal("1e-3")}
SPICE_VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpfa])?f?\Z", re.I)

LIBERTY_UNITS = {"ff": Decimal(1), "pf": Decimal(1000)}


class RailPairsError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise RailPairsError(f"{what} {path} is missing")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise RailPairsError(f"{what} {path} is not a text file") from None


# ---------------------------------------------------------------- gate-level netlist
@dataclass
class Module:
    name: str
    ports: list
    directions: dict
    nets: list            # ports, then wires, in order of declaration
    instances: list       # (cell, instance, {pin: net})


def read_verilog(path, module_name=None):
    if not Path(path).is_file():
        raise RailPairsError(f"gate-level netlist {path} is missing")
    try:
        modules = read_modules(path)
    except SynthError as error:
        raise RailPairsError(str(error)) from None
    if module_name is not None:
        if module_name not in modules:
            raise RailPairsError(f"{path} holds no module {module_name}")
        found = modules[module_name]
    elif len(modules) != 1:
        listed = " ".join(modules) or "none"
        raise RailPairsError(f"{path} must hold one module, or name it with --module; it holds {listed}")
    else:
        found = next(iter(modules.values()))
    return Module(found.name, list(found.ports), dict(found.directions), list(found.ports) + list(found.wires),
                  found.instances)


# ---------------------------------------------------------------- Liberty
def liberty_number(text, source, line, what):
    if not re.fullmatch(NUMBER, text):
        raise RailPairsError(f"{source}:{line}: {what} {text!r} is not a number")
    return Decimal(text)


def read_liberty(path):
    """{cell: {pin: (direction, capacitance in fF or None)}} of a Liberty file."""
    source = str(path)
    try:
        library = liberty.Parser(read_text(path, "Liberty"), source).library()
    except liberty.LibertyError as error:
        raise RailPairsError(str(error)) from None

    # capacitance unit
    units = library.complex.get("capacitive_load_unit", [])
    if len(units) != 1:
        raise RailPairsError(f"{source}: library {' '.join(library.args)} needs one capacitive_load_unit, "
                             f"has {len(units)}")
    arguments, line = units[0]
    if len(arguments) != 2 or arguments[1].strip().lower() not in LIBERTY_UNITS:
        raise RailPairsError(f"{source}:{line}: capacitive_load_unit ({', '.join(arguments)}) is not (N, ff|pf)")
    unit = (liberty_number(arguments[0].strip(), source, line, "capacitive_load_unit")
            * LIBERTY_UNITS[arguments[1].strip().lower()])

    # pins of every cell
    cells = {}
    for cell in library.all("cell"):
        if len(cell.args) != 1:
            raise RailPairsError(f"{source}:{cell.line}: cell ({', '.join(cell.args)}) names no one cell")
        name = cell.args[0]
        if name in cells:
            raise RailPairsError(f"{source}:{cell.line}: cell {name} is defined twice")
        pins = cells[name] = {}
        for pin in cell.all("pin"):
            if "direction" not in pin.simple:
                raise RailPairsError(f"{source}:{pin.line}: pin {' '.join(pin.args)} of {name} has no direction")
            capacitance = None
            if "capacitance" in pin.simple:
                value, line = pin.simple["capacitance"]
                what = f"capacitance of {name} pin {' '.join(pin.args)}"
                capacitance = liberty_number(value, source, line, what) * unit
                if capacitance < 0:
                    raise RailPairsError(f"{source}:{line}: {what} is negative")
            for pin_name in pin.args:
                if pin_name in pins:
                    raise RailPairsError(f"{source}:{pin.line}: pin {pin_name} of {name} is defined twice")
                pins[pin_name] = (pin.simple["direction"][0], capacitance)
    if not cells:
        raise RailPairsError(f"{source}: no cell")
    return cells


# ---------------------------------------------------------------- extracted netlist
def spice_value(text):
    """Capacitance in fF of a SPICE value, or None for anything else."""
    match = SPICE_VALUE.match(text)
    if not match:
        return None
    return Decimal(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def spice_lines(text, source):
    """(line number, words) of each element or control line, continuations joined."""
    try:
        return logical_lines(text)
    except CharacteriseError as error:
        raise RailPairsError(f"{source}: {error}") from None


def read_extracted(path, module):
    """({net: wire capacitance in fF}, nets named, ports) of the flat .subckt of module.

    SPICE names are case-insensitive, and the extraction writes inner nets in
    lower case (csc0_t for csc0_T), so every name is returned in lower case.
    """
    source = str(path)
    ports, ended = None, False
    wiring, named = {}, set()
    for number, words in spice_lines(read_text(path, "extracted netlist"), source):
        keyword = words[0].lower()
        where = f"{source}:{number}"

        if keyword == ".subckt":
            if ports is not None:
                raise RailPairsError(f"{where}: a second .subckt; the netlist must be flat")
            if len(words) < 2 or words[1].lower() != module.lower():
                raise RailPairsError(f"{where}: .subckt {' '.join(words[1:2])} is not {module}")
            ports = [port.lower() for port in words[2:]]
            if any("=" in port for port in ports):
                raise RailPairsError(f"{where}: .subckt parameters are not read")
            named.update(ports)
            continue
        if keyword == ".ends":
            closed = [word.lower() for word in words[1:]]
            if ports is None or ended or closed not in ([], [module.lower()]):
                raise RailPairsError(f"{where}: {' '.join(words)} closes no .subckt {module}")
            ended = True
            continue
        if keyword == ".end" and len(words) == 1 and ended:
            break
        if ports is None or ended:
            raise RailPairsError(f"{where}: {' '.join(words)[:60]!r} lies outside the .subckt")

        # devices and capacitors
        letter = keyword[0]
        if letter == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 5 or words[1:6] != plain or plain[4] not in DEVICES:
                raise RailPairsError(f"{where}: {words[0]} is not a four-terminal {' or '.join(DEVICES)}")
            named.update(net.lower() for net in plain[:4])
        elif letter == "c":
            value = spice_value(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise RailPairsError(f"{where}: {' '.join(words)[:60]!r} is not 'Cname net net value'")
            first, second = words[1].lower(), words[2].lower()
            if first == second:
                raise RailPairsError(f"{where}: {words[0]} has both terminals on {words[1]}")
            for net in (first, second):
                wiring[net] = wiring.get(net, Decimal(0)) + value
            named.update((first, second))
        else:
            raise RailPairsError(f"{where}: cannot read {' '.join(words)[:60]!r}")

    if ports is None:
        raise RailPairsError(f"{source}: no .subckt {module}")
    if not ended:
        raise RailPairsError(f"{source}: .subckt {module} has no .ends")
    return wiring, named, ports


# ---------------------------------------------------------------- pairs
@dataclass(frozen=True)
class Rail:
    net: str
    pins: Decimal
    wire: Decimal

    @property
    def total(self):
        return self.pins + self.wire


def find_pairs(module):
    """(pair names in netlist order, rails with no partner)."""
    nets = module.nets
    pairs = [net[:-2] for net in nets if net.endswith(TRUE) and net[:-2] + FALSE in nets]
    single = [net for net in nets if net.endswith((TRUE, FALSE)) and net[:-2] not in pairs]
    return pairs, single


def pin_loads(module, cells, source):
    """{net: input pin capacitance in fF} over every instance of the module."""
    loads, faults = {}, []
    for cell, instance, pins in module.instances:
        if cell not in cells:
            faults.append(f"{instance}: cell {cell} is not in the Liberty")
            continue
        for pin, net in pins.items():
            if pin not in cells[cell]:
                faults.append(f"{instance}: {cell} has no pin {pin} in the Liberty")
                continue
            direction, capacitance = cells[cell][pin]
            if direction in LOADS:
                if capacitance is None:
                    faults.append(f"{instance}: {cell} pin {pin} has no capacitance in the Liberty")
                elif net is not None:
                    loads[net] = loads.get(net, Decimal(0)) + capacitance
            elif direction != "output":
                faults.append(f"{instance}: {cell} pin {pin} is an {direction} pin")
    if faults:
        raise RailPairsError(f"{source}: " + "; ".join(faults))
    return loads


def rail_pairs(netlist, extracted, liberty, module_name=None):
    """(module, [(pair, true Rail, false Rail)], unpaired rails)."""
    module = read_verilog(netlist, module_name)
    pairs, single = find_pairs(module)
    if not pairs:
        raise RailPairsError(f"{netlist}: module {module.name} has no dual-rail pair (NAME{TRUE} and NAME{FALSE})")
    cells = read_liberty(liberty)
    wiring, named, ports = read_extracted(extracted, module.name)

    folded = {}
    for net in module.nets:
        folded.setdefault(net.lower(), []).append(net)
    clashes = [" and ".join(nets) for nets in folded.values() if len(nets) > 1]
    if clashes:
        raise RailPairsError(f"{netlist}: nets differ only in case, which SPICE does not tell apart: "
                             + "; ".join(clashes))
    missing = [port for port in module.ports if port.lower() not in ports]
    if missing:
        raise RailPairsError(f"{extracted}: .subckt {module.name} lacks the ports {' '.join(missing)}")
    loads = pin_loads(module, cells, liberty)

    rails, faults = {}, []
    for net in (pair + rail for pair in pairs for rail in (TRUE, FALSE)):
        if net.lower() not in named:
            faults.append(f"net {net} is not in the extracted netlist")
        elif net.lower() not in wiring:
            faults.append(f"net {net} has no capacitor in the extracted netlist")
        else:
            rails[net] = Rail(net, loads.get(net, Decimal(0)), wiring[net.lower()])
    if faults:
        raise RailPairsError(f"{extracted}: " + "; ".join(faults))
    return module, [(pair, rails[pair + TRUE], rails[pair + FALSE]) for pair in pairs], single


# ---------------------------------------------------------------- report
def report(module, pairs, single):
    lines = [f"railpairs: module {module.name}, pairs found: {' '.join(pair for pair, _, _ in pairs)}",
             f"railpairs: rails with no partner: {' '.join(single) or 'none'}"]
    outputs = [port for port in module.ports if module.directions[port] == "output"]
    paired_outputs = [pair for pair, _, _ in pairs if pair + TRUE in outputs or pair + FALSE in outputs]
    if paired_outputs:
        lines.append(f"note: loads outside {module.name} on the outputs {' '.join(paired_outputs)} are not included")

    lines.append(f"railpairs: loads in fF, largest difference {RAIL_LOAD_LIMIT_FF} fF")
    width = max(len("pair"), *(len(pair) for pair, _, _ in pairs))
    titles = ["T pin", "T wire", "T total", "F pin", "F wire", "F total", "diff"]
    lines.append(f"{'pair':<{width}}  " + "  ".join(f"{title:>8}" for title in titles) + "  result")
    failed = []
    for pair, true, false in pairs:
        difference = abs(true.total - false.total)
        passed = difference <= RAIL_LOAD_LIMIT_FF
        if not passed:
            failed.append(pair)
        figures = [true.pins, true.wire, true.total, false.pins, false.wire, false.total, difference]
        lines.append(f"{pair:<{width}}  " + "  ".join(f"{float(figure):8.3f}" for figure in figures)
                     + f"  {'pass' if passed else 'FAIL'}")

    if failed:
        lines.append(f"railpairs: FAIL, {len(failed)} of {len(pairs)} pairs differ by more than "
                     f"{RAIL_LOAD_LIMIT_FF} fF: {' '.join(failed)}")
    else:
        lines.append(f"railpairs: PASS, {len(pairs)} of {len(pairs)} pairs within {RAIL_LOAD_LIMIT_FF} fF")
    return "\n".join(lines), not failed


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the loads of the two rails of every dual-rail pair")
    parser.add_argument("--netlist", default="build/slice/hdr_slice.v", help="gate-level Verilog")
    parser.add_argument("--extracted", default="build/extracted/hdr_slice.spice",
                        help="flat netlist from signoff extract")
    parser.add_argument("--liberty", default="lib/hdr_hv_typ_3p30V_25C.lib", help="typical Liberty")
    parser.add_argument("--module", help="module of the netlist (default: its only module)")
    args = parser.parse_args(argv)

    try:
        module, pairs, single = rail_pairs(args.netlist, args.extracted, args.liberty, args.module)
    except RailPairsError as error:
        print(f"railpairs: {error}", file=sys.stderr)
        print("railpairs: FAIL, the check could not run")
        return 1

    text, passed = report(module, pairs, single)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
