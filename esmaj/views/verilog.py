"""Verilog model writer"""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from esmaj.views import liberty
from esmaj.views.readers import ViewError
from esmaj.views.schematic import SUPPLIES, read_ports


@dataclass(frozen=True)
class CellFunction:
    output: str
    function: str
    description: str


# Functions in Liberty syntax (! & | and parentheses). A function that names its
# own output is a next-state function, and the cell holds that state.
FUNCTIONS = {
    "esmaj_atmr_1": CellFunction("X", "(A&B) | (A&C) | (B&C)", "Majority of three inputs (ATMR voter)"),
    "esmaj_atmrst_1": CellFunction("X", "(A&B) | (A&C) | (B&C)",
                                   "Majority of three inputs with a Schmitt trigger output (ATMR voter)"),
    "esmaj_atmrl_1": CellFunction("Q", "(GATE&D) | (!GATE&Q)",
                                  "ATMR latch, Q follows D while GATE is high and holds while GATE is low"),
    "esmaj_cel2_1": CellFunction("Q", "(A&B) | (Q&(A|B))", "Two-input C-element, holds Q while A and B differ"),
}

# The index values whose Liberty entry the specify delays take: input transition (ns) and output
# load (pF), the second index values of the kit's own tables
SPECIFY_AT = (0.0966, 0.0234)

# The entry that a latch's setup, hold and pulse width take: index_1 (the data's or the enable's
# transition) and index_2 (the enable's transition), counted from 1. It holds the least transitions,
# the nearest to the delays' entry.
CONSTRAINT_ENTRY = (1, 1)


@dataclass(frozen=True)
class Arc:
    """A delay path; an edge arc (an enable's) has the one edge that moves the output, and the data pin
    as the source of the output's value"""
    input: str
    output: str
    rise: float = 0.0
    fall: float = 0.0
    edge: str | None = None
    source: str | None = None


@dataclass(frozen=True)
class Check:
    """A latch's timing checks in ns: setup and hold of the data's rising and falling edges against the
    enable's closing edge, and the enable's least open pulse"""
    enable: str
    data: str
    setup_rise: float
    hold_rise: float
    setup_fall: float
    hold_fall: float
    width: float


def parse(function):
    """Parse a Liberty function into nested tuples: ("var", name), ("not", x), ("and", [...]), ("or", [...])."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise ViewError(f"function '{function}': expected {expected or 'more'} at token {position + 1}")
        position += 1
        return token

    def expression(operator, lower):
        terms = [lower()]
        while peek() == operator:
            take(operator)
            terms.append(lower())
        return terms[0] if len(terms) == 1 else ("and" if operator == "&" else "or", terms)

    def disjunction():
        return expression("|", conjunction)

    def conjunction():
        return expression("&", negation)

    def negation():
        if peek() == "!":
            take("!")
            return ("not", negation())
        if peek() == "(":
            take("(")
            inner = disjunction()
            take(")")
            return inner
        token = take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise ViewError(f"function '{function}': unexpected '{token}'")
        return ("var", token)

    tree = disjunction()
    if peek() is not None:
        raise ViewError(f"function '{function}': unexpected '{peek()}'")
    return tree


def variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "not":
        return variables(tree[1])
    return set().union(*(variables(term) for term in tree[1]))


def evaluate(tree, values):
    """Evaluate a parsed function for values {name: 0 or 1}."""
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    results = [evaluate(term, values) for term in tree[1]]
    return int(all(results)) if kind == "and" else int(any(results))


def cell_function(cell):
    if cell not in FUNCTIONS:
        raise ViewError(f"{cell}: no function in esmaj.views.verilog.FUNCTIONS")
    return FUNCTIONS[cell]


def next_state(cell, values):
    """Return the output of a cell for input values, with the stored output under its own name."""
    return evaluate(parse(cell_function(cell).function), values)


def holds_state(cell):
    """Return whether the cell's function names its own output, so that the cell stores a value."""
    function = cell_function(cell)
    return function.output in variables(parse(function.function))


def holding_vectors(cell, inputs):
    """Return the input vectors, as dicts of 0 and 1 by input, at which the cell keeps either stored value."""
    output = cell_function(cell).output
    every = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return [vector for vector in every
            if all(next_state(cell, dict(vector, **{output: state})) == state for state in (0, 1))]


def model_ports(cell, cdl_path):
    """Return the output, the inputs in schematic order and the module port order, checked against the function."""
    function = cell_function(cell)
    ports = [(port, direction) for port, direction in read_ports(cdl_path, cell) if port not in SUPPLIES]
    outputs = [port for port, direction in ports if direction == "O"]
    inputs = [port for port, direction in ports if direction == "I"]
    other = [port for port, direction in ports if direction not in "IO"]

    # Check the function against the schematic
    used = variables(parse(function.function)) - {function.output}
    if other:
        raise ViewError(f"{cell}: the model has no bidirectional signal ports ({', '.join(other)})")
    if outputs != [function.output]:
        raise ViewError(f"{cell}: the function drives {function.output}, the schematic's outputs are {', '.join(outputs)}")
    if used != set(inputs):
        raise ViewError(f"{cell}: the function reads {', '.join(sorted(used))}, the schematic's inputs are {', '.join(inputs)}")
    return function.output, inputs, [port for port, _ in ports]


def gate_lines(tree, output):
    """Return wire names and primitive gate lines that drive output with the function."""
    wires = []
    lines = []

    def drive(node, target):
        kind = node[0]
        if kind == "var":
            lines.append(f"buf ({target}, {node[1]});")
            return
        terms = [node[1]] if kind == "not" else node[1]
        names = []
        for term in terms:
            if term[0] == "var":
                names.append(term[1])
            else:
                wire = f"int_fwire_{len(wires)}"
                wires.append(wire)
                names.append(wire)
                drive(term, wire)
        lines.append(f"{kind} ({target}, {', '.join(names)});")

    drive(tree, output)
    return wires, lines


def udp_lines(name, tree, output, inputs):
    """Return a sequential UDP that holds output and follows the next-state function. Its output starts
    unknown, as the kit's sequential primitives do, since the transistors come up with either value
    (tests/test_power_up.py)."""
    lines = [
        f"primitive {name} ({output}, {', '.join(inputs)});",
        f"\toutput {output};",
        f"\treg {output};",
        f"\tinput {', '.join(inputs)};",
        "",
        "\ttable",
        f"\t//\t{' '.join(inputs)} : {output} : {output}+",
    ]

    # Enumerate inputs over 0, 1 and x, and keep rows whose every 0/1 completion agrees
    for vector in itertools.product("01x", repeat=len(inputs)):
        outcomes = {}
        for state in (0, 1):
            results = set()
            choices = [(0, 1) if value == "x" else (int(value),) for value in vector]
            for completion in itertools.product(*choices):
                results.add(evaluate(tree, dict(zip(inputs, completion), **{output: state})))
            outcomes[state] = results.pop() if len(results) == 1 else None
        row = "\t\t" + " ".join(vector)
        if outcomes[0] == 0 and outcomes[1] == 1:
            lines.append(f"{row} : ? : -;")
        elif outcomes[0] is not None and outcomes[0] == outcomes[1]:
            lines.append(f"{row} : ? : {outcomes[0]};")
        else:
            for state in (0, 1):
                if outcomes[state] is not None:
                    value = "-" if outcomes[state] == state else outcomes[state]
                    lines.append(f"{row} : {state} : {value};")
    lines += ["\tendtable", "endprimitive"]
    return lines


def delay_text(value):
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def specify_lines(arcs, note=None, check=None, check_note=None):
    """Return a specify block with one rise and fall delay pair (ns) for each arc, and a latch's checks."""
    lines = ["\tspecify"]
    if note:
        lines += [f"\t\t// {line}" for line in note]
    for arc in arcs:
        delays = f"({delay_text(arc.rise)},{delay_text(arc.fall)})"
        edges = (arc.edge,) if arc.edge else ("posedge", "negedge")
        for edge in edges:
            lines.append(f"\t\t({edge} {arc.input} => ({arc.output} : {arc.source or arc.input})) = {delays};")
    if check is not None:
        if check_note:
            lines += [f"\t\t// {line}" for line in check_note]
        for edge, setup, hold in (("posedge", check.setup_rise, check.hold_rise),
                                  ("negedge", check.setup_fall, check.hold_fall)):
            lines.append(f"\t\t$setuphold (negedge {check.enable}, {edge} {check.data},"
                         f" {delay_text(setup)}, {delay_text(hold)});")
        lines.append(f"\t\t$width (posedge {check.enable}, {delay_text(check.width)});")
    lines.append("\tendspecify")
    return lines


def liberty_arcs(path, cell, output, inputs, at=SPECIFY_AT):
    """Return the arcs with the cell_rise and cell_fall of each input's timing group at the index values at,
    and a note saying so."""
    library = liberty.read(path)
    group = liberty.check_library(library, [cell])[cell]
    pin = group.one("pin", output)
    sources = {latch.get("enable"): latch.get("data_in") for latch in group.all("latch")}
    arcs = []
    for name in inputs:
        timing = [group for group in pin.all("timing") if group.attributes.get("related_pin") == name][0]
        rise, fall = (liberty.table(timing.one(kind)) for kind in ("cell_rise", "cell_fall"))
        kind = timing.get("timing_type")
        if kind not in ("combinational", "rising_edge"):
            raise ViewError(f"{timing.place}: no specify path is written for timing_type {kind}")
        edge = "posedge" if kind == "rising_edge" else None
        if edge and name not in sources:
            raise ViewError(f"{timing.place}: a rising_edge arc from {name}, which enables no latch")
        i, j = rise.entry(*at)
        if fall.entry(*at) != (i, j):
            raise ViewError(f"{timing.place}: cell_rise and cell_fall differ in index")
        arcs.append(Arc(name, output, rise.at(i, j), fall.at(i, j), edge, sources[name] if edge else None))
    note = [f"Delays (rise, fall) in ns are cell_rise and cell_fall of {library.names[0]} ({Path(path).name}),",
            f"at index_1 entry {i + 1} (input transition {rise.index_1[i]:g} ns)"
            f" and index_2 entry {j + 1} (output load {rise.index_2[j]:g} pF)."]
    return arcs, note


def liberty_checks(path, cell, entry=CONSTRAINT_ENTRY):
    """Return a latch's setup, hold and pulse width at entry and a note saying so, or two Nones for another cell."""
    library = liberty.read(path)
    group = liberty.check_library(library, [cell])[cell]
    if not group.all("latch"):
        return None, None
    latch = group.one("latch")
    enable, data = latch.get("enable"), latch.get("data_in")
    if enable.startswith("!"):
        raise ViewError(f"{latch.place}: checks of a latch open while {enable} are not written")
    values = {}
    for kind in ("setup", "hold"):
        timing = [timing for timing in group.one("pin", data).all("timing")
                  if timing.attributes.get("timing_type") == f"{kind}_falling"][0]
        for edge in ("rise", "fall"):
            table = liberty.table(timing.one(f"{edge}_constraint"))
            values[f"{kind}_{edge}"] = table.at(entry[0] - 1, entry[1] - 1)
    timing = [timing for timing in group.one("pin", enable).all("timing")
              if timing.attributes.get("timing_type") == "min_pulse_width"][0]
    index, widths = liberty.width_table(timing.one("rise_constraint"))
    if not 0 < entry[0] <= len(widths):
        raise ViewError(f"entry {entry[0]} lies outside a pulse width table of {len(widths)}")
    note = [f"Setup and hold of {data} against {enable} falling are entry ({entry[0]}, {entry[1]}) of their tables"
            f" ({data} and {enable} transition {table.index_1[entry[0] - 1]:g} and {table.index_2[entry[1] - 1]:g} ns),",
            f"and the width of a high pulse of {enable} is entry {entry[0]} ({index[entry[0] - 1]:g} ns)."]
    return Check(enable, data, values["setup_rise"], values["hold_rise"], values["setup_fall"], values["hold_fall"],
                 widths[entry[0] - 1]), note


def format_model(cell, cdl_path, command, liberty_path):
    output, inputs, port_order = model_ports(cell, cdl_path)
    arcs, note = liberty_arcs(liberty_path, cell, output, inputs)
    check, check_note = liberty_checks(liberty_path, cell)
    function = cell_function(cell)
    tree = parse(function.function)
    stateful = holds_state(cell)

    # Write the header in the kit's form
    lines = [
        f"// Written by {command}",
        "// Do not edit, rebuild it with the same command.",
        "",
        "`timescale 1ns/10ps",
    ]

    # Write the state table ahead of the cell
    primitive = f"{cell}_state"
    if stateful:
        lines += [""] + udp_lines(primitive, tree, output, inputs) + [""]

    # Write the module and its function
    lines += [
        "`celldefine",
        "//*****************************************************************",
        "//   technology       : SG13G2",
        f"//   module name      : {cell}",
        f"//   cell_description : {function.description}",
        f"//   function         : {output}{'+' if stateful else ''} = {function.function}",
        "//*****************************************************************",
        "",
        f"module {cell} ({', '.join(port_order)});",
        "",
        f"\toutput {output};",
        f"\tinput {', '.join(inputs)};",
        "",
        "\t// Function",
        "",
    ]
    if stateful:
        lines.append(f"\t{primitive} ({output}, {', '.join(inputs)});")
    else:
        wires, gates = gate_lines(tree, output)
        if wires:
            lines.append(f"\twire {', '.join(wires)};")
        lines += [f"\t{gate}" for gate in gates]

    # Write the timing
    lines += ["", "\t// Timing"] + specify_lines(arcs, note, check, check_note)
    lines += ["", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def command_line(cells_dir, liberty_path, out, cell):
    return f"python -m esmaj.views.verilog --cells-dir {cells_dir} --liberty {liberty_path} --out {out} {cell}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esmaj.views.verilog", description="Write a Verilog model for each cell.")
    parser.add_argument("--cells-dir", default="cells", help="folder of NAME/NAME.cdl schematics (default cells)")
    parser.add_argument("--liberty", required=True, help="Liberty file whose delays the specify blocks take")
    parser.add_argument("--out", required=True, help="folder to write NAME.v into")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    # Build every model before writing any
    models = {}
    errors = []
    for cell in sorted(set(arguments.cells)):
        command = command_line(arguments.cells_dir, arguments.liberty, arguments.out, cell)
        try:
            models[cell] = format_model(cell, Path(arguments.cells_dir) / cell / f"{cell}.cdl", command,
                                        arguments.liberty)
        except ViewError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the models
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in models.items():
        (out / f"{cell}.v").write_text(text)
        print(f"wrote {out / f'{cell}.v'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
