# ---------------------------------------------------------------------------
# hedgedrail/views/verilog.py  --  Verilog cell models with Liberty delays
# ---------------------------------------------------------------------------
import argparse
import sys

from ..catalogue import CELLS
from . import liberty
from .liberty import LibertyError
from . import write_each

# ---------------------------------------------------------------- conventions
TIMESCALE = "`timescale 1ns/1ps"
DECIMALS  = 3                      # ns, so 1 ps

VARIABLE_NAMES = {
    "input_net_transition":          ("slew", "time"),
    "total_output_net_capacitance":  ("load", "load"),
}
STATE_BITS = {"H": "1", "L": "0", "-": "?"}
NEXT_STATES = {"H": "1'b1", "L": "1'b0", "X": "1'bx", "-": "1'bx"}


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- function
def ports_line(cell):
    signals = [port for port in cell.ports if port in cell.signal_pins]
    return f"module {cell.name} ({', '.join(signals)});"


def declarations(cell):
    signals = [port for port in cell.ports if port in cell.signal_pins]
    inputs = [port for port in signals if port in cell.inputs]
    outputs = [port for port in signals if port in cell.outputs]
    lines = []
    if inputs:
        lines.append(f"  input  {', '.join(inputs)};")
    if outputs:
        lines.append(f"  output {', '.join(outputs)};")
    return lines


def combinational_body(cell):
    missing = [output for output in cell.outputs if output not in cell.function]
    if missing:
        raise ModelError(f"the catalogue gives no function of {' '.join(missing)}")
    width = max(len(output) for output in cell.outputs)
    return [f"  assign {output:<{width}} = {liberty.verilog_expression(cell.function[output])};"
            for output in cell.outputs]


def statetable_body(cell):
    order, rows = cell.statetable
    order = order.split()
    states = set().union(*(liberty.names_of(liberty.parse_expression(text)) for text in cell.state_outputs.values()))
    if len(states) != 1:
        raise ModelError(f"the outputs follow {len(states)} internal nodes; one is written")
    state = states.pop()

    unknown = [name for name in order if name not in cell.inputs]
    if unknown:
        raise ModelError(f"the statetable reads {' '.join(unknown)}, which are no inputs")
    uses_state = any(current != "-" for _, current, _ in rows)
    selected = order + [state] if uses_state else order

    items = []
    for values, current, following in rows:
        bits = values.split() + ([current] if uses_state else [])
        if len(bits) != len(selected) or any(bit not in STATE_BITS for bit in bits):
            raise ModelError(f"the statetable row {values} : {current} : {following} is not written "
                             "(levels H, L and - only)")
        if following == "N":
            action = ";  // hold"
        elif following in NEXT_STATES:
            action = f"{state} = {NEXT_STATES[following]};"
        else:
            raise ModelError(f"the statetable row {values} : {current} : {following} has a next state "
                             "that is not written")
        pattern = f"{len(bits)}'b{''.join(STATE_BITS[bit] for bit in bits)}"
        if items and items[-1][1] == action:
            items[-1][0].append(pattern)
        else:
            items.append(([pattern], action))
    items = [(", ".join(patterns) + ":", action) for patterns, action in items]

    lines = [f"  reg {state};", ""]
    if cell.legal:
        lines += ["  // Inputs outside the legal set drive the state to X, so that misuse shows in simulation.",
                  f"  wire legal = {liberty.verilog_expression(cell.legal)};", ""]
    lines.append("  always @* begin")
    indent = "    "
    if cell.legal:
        lines += ["    if (legal !== 1'b1)", f"      {state} = 1'bx;", "    else"]
        indent = "      "
    lines.append(f"{indent}casez ({{{', '.join(selected)}}})")
    width = max(len(pattern) for pattern, _ in items + [("default:", "")])
    lines += [f"{indent}  {pattern:<{width}} {action}" for pattern, action in items]
    lines += [f"{indent}  {'default:':<{width}} {state} = 1'bx;", f"{indent}endcase", "  end", ""]

    width = max(len(output) for output in cell.outputs)
    for output in cell.outputs:
        if output not in cell.state_outputs:
            raise ModelError(f"the catalogue does not say which state drives {output}")
        lines.append(f"  assign {output:<{width}} = {liberty.verilog_expression(cell.state_outputs[output])};")
    return lines


# ---------------------------------------------------------------- delays
def point_text(library, table, row, column):
    """Where a table entry lies, by its template's variables, in ns and fF."""
    parts = []
    for variable, index, position in zip(table.variables, table.indices, (row, column)):
        name, kind = VARIABLE_NAMES.get(variable, (variable, ""))
        if kind == "time":
            parts.append(f"{name} {index[position] * library.time_ns:g} ns")
        elif kind == "load":
            parts.append(f"{name} {index[position] * library.load_pf * 1000:g} fF")
        else:
            parts.append(f"{name} {index[position]:g}")
    return ", ".join(parts) or "scalar"


def picked(library, arc_name, table):
    row, column, value = table.middle()
    delay = round(value * library.time_ns, DECIMALS)
    if delay <= 0:
        raise ModelError(f"{arc_name}: the {table.kind} entry [{row}][{column}] at line {table.line} "
                         f"is {value:g}, which gives no positive delay")
    return f"{delay:.{DECIMALS}f}", f"[{row}][{column}] at {point_text(library, table, row, column)}"


def path_lines(cell, library):
    arcs = library.arcs(cell.name)
    pins = set(library.pin_names(cell.name))
    absent = [pin for pin in cell.signal_pins if pin not in pins]
    if absent:
        raise ModelError(f"{library.path} has no pin {' '.join(absent)} in cell {cell.name}")

    by_pair = {}
    for arc in arcs:
        if arc.related not in cell.inputs or arc.output not in cell.outputs:
            raise ModelError(f"{library.path}:{arc.line}: the arc {arc.related} => {arc.output} "
                             f"is not from an input to an output of {cell.name}")
        tables = by_pair.setdefault((arc.related, arc.output), {}).setdefault(arc.when, {})
        for kind in liberty.DELAY_TABLES:
            if kind in arc.tables:
                if kind in tables:
                    raise ModelError(f"{library.path}:{arc.line}: {arc.related} => {arc.output} has a second "
                                     f"{kind} for the same when {arc.when!r}")
                tables[kind] = arc.tables[kind]

    wanted = {(arc.related, arc.output) for arc in cell.arcs}
    missing = sorted(wanted - set(by_pair))
    if missing:
        raise ModelError(f"{library.path} has no arc {', '.join(f'{a} => {b}' for a, b in missing)} "
                         f"in cell {cell.name}")

    rows = []
    order = {pin: index for index, pin in enumerate(cell.ports)}
    for (related, output), whens in sorted(by_pair.items(), key=lambda item: (order[item[0][1]], order[item[0][0]])):
        conditional = len(whens) > 1
        for when in sorted(whens):
            tables = whens[when]
            name = f"({related} => {output})" + (f" when {when}" if when else "")
            kinds = [kind for kind in liberty.DELAY_TABLES if kind in tables]
            values, places = zip(*(picked(library, name, tables[kind]) for kind in kinds))
            delay = f"({', '.join(values)})" if len(values) > 1 else values[0]
            if len(set(places)) == 1:
                place = f"{', '.join(kinds)} {places[0]}"
            else:
                place = "; ".join(f"{kind} {where}" for kind, where in zip(kinds, places))
            if not conditional:
                prefix = ""
            elif when:
                prefix = f"if ({liberty.verilog_expression(when)}) "
            else:
                prefix = "ifnone "
            rows.append((f"{prefix}({related} => {output})", f"= {delay};", place))
    return rows


def specify_lines(cell, library):
    rows = path_lines(cell, library)
    path_width = max(len(path) for path, _, _ in rows)
    delay_width = max(len(delay) for _, delay, _ in rows)
    lines = [
        "  specify",
        f"    // (rise, fall) in ns, or the one edge an arc has, from {library.path.name}:",
        "    // the delay table entry at the middle input slew and output load",
    ]
    lines += [f"    {path:<{path_width}} {delay:<{delay_width}}  // {place}" for path, delay, place in rows]
    lines.append("  endspecify")
    return lines


# ---------------------------------------------------------------- module
def model_text(cell, library):
    source = f" from {library.path.name}" if cell.kind != "physical" else ""
    lines = [f"// Generated by hedgedrail.views.verilog{source}; do not edit", TIMESCALE, "", "`celldefine"]

    if cell.kind == "physical":
        lines += [f"module {cell.name} ();", "endmodule"]
    else:
        lines += [ports_line(cell)] + declarations(cell) + [""]
        if cell.kind == "logic":
            lines += combinational_body(cell)
        elif cell.kind == "sequential":
            lines += statetable_body(cell)
        else:
            raise ModelError(f"the catalogue kind {cell.kind} is not written")
        # A tie cell has no arc, so no specify block.
        if cell.arcs:
            lines += [""] + specify_lines(cell, library)
        lines.append("endmodule")

    lines += ["`endcelldefine", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog cell models with delays from Liberty")
    parser.add_argument("--lib", default="build/lib/hdr_hv_typ_3p30V_25C.lib", help="typical Liberty file")
    parser.add_argument("--out", default="build/verilog", help="folder for CELL.v")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    try:
        library = liberty.read(args.lib)
    except LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    def make(name):
        if name not in CELLS:
            raise ModelError(f"no cell {name} in the catalogue")
        return model_text(CELLS[name], library)

    return write_each("verilog", args.cells, args.out, ".v", make, (ModelError, LibertyError))


if __name__ == "__main__":
    sys.exit(main())
