"""Library LEF writer"""

import argparse
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db

from esmaj import kit, spice
from esmaj.tech import template as cell_template
from esmaj.tech.rules import LayerTable, RuleError
from esmaj.views import readers
from esmaj.views.readers import ViewError
from esmaj.views.schematic import DIRECTIONS, SUPPLIES, read_ports

SITE = "CoreSite"
METAL = "Metal1"
INNER_LAYERS = ("Via1", "Metal2")
SUPPLY_EDGES = {"VDD": "top", "VSS": "bottom"}
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont")
ANTENNA_MODEL = "OXIDE1"
ANTENNA_STEP = Decimal("0.0001")


@dataclass
class Template:
    site_width: Decimal
    site_height: Decimal
    database_units: int
    metal: tuple
    pin: tuple
    label: tuple
    boundary: tuple
    other_layers: dict
    conductors: dict


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    rects: list
    gate_area: int = 0
    diffusion_area: int = 0


@dataclass
class Macro:
    name: str
    dbu: Decimal
    width: int
    height: int
    pins: list
    obstructions: list


def load_template():
    """Read the site, units and layers from the kit's files."""

    # Read the units from the tech LEF
    tech_lef = readers.kit_file(kit.TECH_LEF)
    database_units = readers.read_database_units(tech_lef)

    # Read the site from the kit's cell LEF, as the template does
    try:
        site_nm = cell_template.read_site(readers.kit_file(kit.STDCELL_LEF), SITE)
    except cell_template.TemplateError as error:
        raise readers.ViewError(str(error)) from None
    site_width, site_height = (Decimal(value) / 1000 for value in site_nm)

    # Read the GDS layers from the kit's layer map
    entries = readers.read_layer_map(readers.kit_file(readers.LAYER_MAP))
    metal = readers.map_layer(entries, METAL, "NET")
    pin = readers.map_layer(entries, METAL, "PIN", without="NET")
    label = readers.map_layer(entries, "NAME", f"{METAL}/PIN")
    boundary = readers.map_layer(entries, "DIEAREA", "ALL")

    # Collect the routing layers that the LEF does not cover
    other_layers = {}
    for name, purposes, layer in entries:
        if name != METAL and purposes & {"NET", "VIA"}:
            other_layers.setdefault(layer, name)

    # Read the layers that carry a pin's net down to its gates and diffusion
    conductors = read_device_layers(readers.kit_file(kit.LAYER_PROPERTIES))
    conductors["Via1"] = readers.map_layer(entries, "Via1", "VIA")
    conductors["Metal2"] = readers.map_layer(entries, "Metal2", "NET")
    return Template(site_width, site_height, database_units, metal, pin, label, boundary, other_layers, conductors)


def read_device_layers(path):
    """Return the GDS layers of Activ, GatPoly and Cont from the kit's layer properties."""
    try:
        table = LayerTable(path)
        return {name: table(name) for name in DEVICE_LAYERS}
    except RuleError as error:
        raise ViewError(str(error)) from None


def micron(value, dbu):
    return format((Decimal(value) * dbu).normalize(), "f")


def square_micron(area, dbu):
    # Round to 4 decimals, as the kit's LEF gives its antenna areas
    value = (Decimal(area) * dbu * dbu).quantize(ANTENNA_STEP, ROUND_HALF_UP)
    return format(value.normalize(), "f")


def where(box, dbu):
    return f"({micron(box.left, dbu)}, {micron(box.bottom, dbu)}; {micron(box.right, dbu)}, {micron(box.top, dbu)})"


def rectangles(region):
    """Decompose a rectilinear region into sorted rectangles (left, bottom, right, top)."""
    rects = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = piece.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects)


def measure_antenna(name, dbu, layers, islands):
    """Return {port: (gate area, diffusion area)} in dbu^2 for the net under each port's Metal1.

    layers maps Activ, GatPoly, Cont, Metal1, Via1 and Metal2 to flat regions.
    """
    activ, gates = layers["Activ"], layers["GatPoly"]
    diffusion = activ - gates

    # Connect diffusion and GatPoly through Cont up to Metal2
    extractor = db.LayoutToNetlist(name, float(dbu))
    conductors = {"diffusion": diffusion, **{layer: layers[layer] for layer in ("GatPoly", "Cont", METAL, *INNER_LAYERS)}}
    for layer, shapes in conductors.items():
        extractor.register(shapes, layer)
        extractor.connect(shapes)
    for lower, upper in (("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", METAL), (METAL, "Via1"), ("Via1", "Metal2")):
        extractor.connect(conductors[lower], conductors[upper])
    extractor.extract_netlist()
    nets = list(extractor.netlist().circuit_by_name(name).each_net())

    # Sum the channels and the source/drain diffusion of each port's nets
    areas = {}
    for port, island in sorted(islands.items()):
        reached = [net for net in nets if not extractor.shapes_of_net(net, layers[METAL], True).interacting(island).is_empty()]
        gate_area = sum((extractor.shapes_of_net(net, gates, True) & activ).area() for net in reached)
        diffusion_area = sum(extractor.shapes_of_net(net, diffusion, True).area() for net in reached)
        areas[port] = (gate_area, diffusion_area)
    return areas


def inner_nets(cdl_path, name, ports):
    """The schematic's nets that are no ports, in lower case"""
    try:
        nodes = spice.read_subcircuit(cdl_path, name).nodes
    except (OSError, spice.SimulationError) as error:
        raise ViewError(f"{name}: schematic {cdl_path} cannot be read: {error}") from None
    return nodes - {port.lower() for port in ports}


def read_macro(name, gds_path, cdl_path, template):
    """Read one cell's layout and schematic into a Macro, or raise ViewError with every problem found."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise ViewError(f"{name}: layout {gds_path} not found")
    ports = read_ports(cdl_path, name)

    # Open the top cell
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        found = ", ".join(tops) or "none"
        raise ViewError(f"{name}: {gds_path} must hold the one top cell {name}, found {found}")
    cell = layout.top_cell()
    dbu = Decimal(str(layout.dbu))
    if (dbu * template.database_units) % 1:
        raise ViewError(f"{name}: database unit {dbu} um is finer than the kit LEF's 1/{template.database_units} um")

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    # Measure the boundary
    boundary = list(region(template.boundary).merged().each())
    if not boundary:
        raise ViewError(f"{name}: no cell boundary on {template.boundary[0]}/{template.boundary[1]}")
    if len(boundary) != 1 or not boundary[0].is_box():
        raise ViewError(f"{name}: the cell boundary is not one rectangle")
    box = boundary[0].bbox()
    if (box.left, box.bottom) != (0, 0):
        raise ViewError(f"{name}: the cell boundary starts at ({micron(box.left, dbu)}, {micron(box.bottom, dbu)}), not at the origin")
    width, height = box.right, box.top
    problems = []

    # Check the size against the site
    site_width = template.site_width / dbu
    site_height = template.site_height / dbu
    if width % site_width:
        problems.append(f"width {micron(width, dbu)} um is not a whole number of {template.site_width} um {SITE} sites")
    if height != site_height:
        problems.append(f"height {micron(height, dbu)} um is not the {SITE} height of {template.site_height} um")

    # Cover inner Metal2 wiring with obstructions and refuse other routing layers
    inner = []
    for layer, layer_name in sorted(template.other_layers.items()):
        shapes = region(layer).merged()
        if shapes.is_empty():
            continue
        if layer_name in INNER_LAYERS:
            inner.append((layer_name, rectangles(shapes)))
        else:
            problems.append(f"shapes on {layer_name} ({layer[0]}/{layer[1]}), but the LEF covers"
                            f" {METAL} and {' and '.join(INNER_LAYERS)} only")

    # Read the metal, pin shapes and labels
    metal = region(template.metal)
    pin_shapes = list(region(template.pin).merged().each())
    labels = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(layout.layer(*template.label))))
    uncovered = region(template.pin) - metal
    for polygon in uncovered.each():
        problems.append(f"pin shape at {where(polygon.bbox(), dbu)} is not covered by {METAL}")

    # Leave out the labels of inner nets, which name a net of the schematic on no pin shape
    inner_names = inner_nets(cdl_path, name, {port for port, _ in ports})
    labels = [(text, x, y) for text, x, y in labels
              if not (text.lower() in inner_names and not any(shape.inside(db.Point(x, y)) for shape in pin_shapes))]

    # Match labels to pin shapes
    names_on_shape = [set() for _ in pin_shapes]
    for text, x, y in labels:
        under = [i for i, shape in enumerate(pin_shapes) if shape.inside(db.Point(x, y))]
        if not under:
            problems.append(f"label {text} at ({micron(x, dbu)}, {micron(y, dbu)}) has no pin shape under it")
        for i in under:
            names_on_shape[i].add(text)
    shapes_of = {}
    for shape, names in zip(pin_shapes, names_on_shape):
        if not names:
            problems.append(f"pin shape at {where(shape.bbox(), dbu)} has no label")
        elif len(names) > 1:
            problems.append(f"pin shape at {where(shape.bbox(), dbu)} carries the labels {', '.join(sorted(names))}")
        else:
            shapes_of.setdefault(names.pop(), db.Region()).insert(shape)

    # Match labels to schematic ports
    directions = dict(ports)
    label_names = {text for text, _, _ in labels}
    for text in sorted(label_names - set(directions)):
        problems.append(f"label {text} is not a port of the schematic {cdl_path}")
    for port, _ in ports:
        if port not in label_names:
            problems.append(f"port {port} of the schematic has no label")

    # Give each metal island to the pin whose shapes it holds
    islands = {port: db.Region() for port in shapes_of}
    obstructions = db.Region()
    for island in (metal + region(template.pin)).merged().each():
        if not island.is_rectilinear():
            problems.append(f"{METAL} polygon at {where(island.bbox(), dbu)} is not rectilinear")
            continue
        island_region = db.Region(island)
        owners = sorted(port for port, shapes in shapes_of.items() if not island_region.interacting(shapes).is_empty())
        if len(owners) > 1:
            problems.append(f"{METAL} at {where(island.bbox(), dbu)} connects the pins {', '.join(owners)}")
        elif owners:
            islands[owners[0]].insert(island)
        else:
            obstructions.insert(island)

    # Check that the supply rails run along their edges
    for port, edge in SUPPLY_EDGES.items():
        if port in islands:
            y = height if edge == "top" else 0
            rail = db.Region(db.Box(0, y - 1, width, y + 1))
            if not (rail - islands[port]).is_empty():
                problems.append(f"{port} does not run along the whole {edge} edge on {METAL}")

    # Measure the gates and diffusion on every signal pin's net
    uses = {port: SUPPLIES.get(port, "SIGNAL") if direction == "B" else "SIGNAL" for port, direction in ports if port in islands}
    signals = {port: islands[port] for port, use in uses.items() if use == "SIGNAL"}
    layers = {layer_name: region(layer) for layer_name, layer in template.conductors.items()}
    layers[METAL] = metal + region(template.pin)
    antenna = measure_antenna(name, dbu, layers, signals)

    # Give inputs gate area only and outputs diffusion area only, as the kit's cells do. The gates
    # that an output feeds back to are tied to its own drains, and leaving them out errs on the safe side.
    for port, (gate_area, diffusion_area) in antenna.items():
        direction = DIRECTIONS[directions[port]]
        if direction == "INPUT":
            # Give an input that drives only a transmission gate its diffusion area
            antenna[port] = (gate_area, 0 if gate_area else diffusion_area)
            if not (gate_area or diffusion_area):
                problems.append(f"input {port} reaches no gate and no diffusion")
        elif direction == "OUTPUT":
            antenna[port] = (0, diffusion_area)
            if not diffusion_area:
                problems.append(f"output {port} reaches no diffusion")
        elif not (gate_area or diffusion_area):
            problems.append(f"inout {port} reaches no gate and no diffusion")

    if problems:
        raise ViewError("\n".join(f"{name}: {problem}" for problem in problems))

    # Build the pins in the schematic's port order, which signoff matches against
    pins = []
    for port in [port for port, _ in ports if port in islands]:
        direction = DIRECTIONS[directions[port]]
        pins.append(Pin(port, direction, uses[port], rectangles(islands[port]), *antenna.get(port, (0, 0))))
    blocked = [(METAL, rectangles(obstructions))] if not obstructions.is_empty() else []
    return Macro(name, dbu, width, height, pins, blocked + sorted(inner, key=lambda item: INNER_LAYERS.index(item[0])))


def format_macro(macro):
    dbu = macro.dbu

    def rect_lines(rects, indent):
        return [f"{indent}RECT {' '.join(micron(value, dbu) for value in rect)} ;" for rect in rects]

    # Write the header of the macro
    lines = [
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {micron(macro.width, dbu)} BY {micron(macro.height, dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # Write the pins
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        if pin.diffusion_area:
            lines.append(f"    ANTENNADIFFAREA {square_micron(pin.diffusion_area, dbu)} LAYER {METAL} ;")
        if pin.gate_area:
            lines.append(f"    ANTENNAMODEL {ANTENNA_MODEL} ;")
            lines.append(f"      ANTENNAGATEAREA {square_micron(pin.gate_area, dbu)} LAYER {METAL} ;")
        lines += ["    PORT", f"      LAYER {METAL} ;"]
        lines += rect_lines(pin.rects, "        ")
        lines += ["    END", f"  END {pin.name}"]

    # Write the obstructions
    if macro.obstructions:
        lines.append("  OBS")
        for layer_name, rects in macro.obstructions:
            lines.append(f"    LAYER {layer_name} ;")
            lines += rect_lines(rects, "      ")
        lines.append("  END")
    lines.append(f"END {macro.name}")
    return "\n".join(lines) + "\n"


def format_library(macros, command):
    lines = [
        f"# Written by {command}",
        "# Do not edit, rebuild it with the same command.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    text = "\n".join(lines) + "\n"
    for macro in sorted(macros, key=lambda macro: macro.name):
        text += format_macro(macro) + "\n"
    return text + "END LIBRARY\n"


def read_lef(path):
    """Read the macros of a LEF file written one statement a line, as the kit's is.

    Numbers are Decimal um and each rect is (left, bottom, right, top). Antenna areas are
    Decimal um2 by layer.
    """
    macros = {}
    macro = pin = None
    block = None
    layer = None
    definitions = False
    for line in readers.lef_lines(path):
        words = line.rstrip(";").split()
        keyword = words[0]

        # Skip property definitions, whose MACRO lines name no macro
        if keyword == "PROPERTYDEFINITIONS" or definitions:
            definitions = words != ["END", "PROPERTYDEFINITIONS"]
            continue

        # Open and close blocks
        if macro is None:
            if keyword == "MACRO":
                macro = {"size": None, "site": None, "pins": {}, "obstructions": {}}
                macros[words[1]] = macro
            continue
        if keyword == "END":
            if block is not None:
                block = layer = None
            elif pin is not None:
                pin = None
            else:
                macro = None
            continue
        if keyword == "PIN":
            pin = {"direction": None, "use": None, "shape": None, "antennamodel": None,
                   "antennagatearea": {}, "antennadiffarea": {}, "ports": {}}
            macro["pins"][words[1]] = pin
        elif keyword == "PORT":
            block = pin["ports"]
        elif keyword == "OBS":
            block = macro["obstructions"]

        # Read the statements
        elif keyword == "SIZE":
            macro["size"] = (Decimal(words[1]), Decimal(words[3]))
        elif keyword == "SITE":
            macro["site"] = words[1]
        elif keyword in ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL") and pin is not None and block is None:
            pin[keyword.lower()] = words[1]
        elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None and block is None:
            pin[keyword.lower()][words[3]] = Decimal(words[1])
        elif keyword == "LAYER" and block is not None:
            layer = words[1]
            block.setdefault(layer, [])
        elif keyword == "RECT" and block is not None:
            block[layer].append(tuple(Decimal(word) for word in words[1:5]))
    return macros


def command_line(arguments):
    cells = " ".join(sorted(set(arguments.cells)))
    return (f"python -m esmaj.views.lef --gds-dir {arguments.gds_dir} --cells-dir {arguments.cells_dir}"
            f" --out {arguments.out} {cells}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esmaj.views.lef", description="Write the library LEF from the cell layouts.")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of NAME.gds layouts (default build/gds)")
    parser.add_argument("--cells-dir", default="cells", help="folder of NAME/NAME.cdl schematics (default cells)")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    # Read every cell before writing anything
    errors = []
    macros = []
    try:
        template = load_template()
    except ViewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in sorted(set(arguments.cells)):
        gds_path = Path(arguments.gds_dir) / f"{name}.gds"
        cdl_path = Path(arguments.cells_dir) / name / f"{name}.cdl"
        try:
            macro = read_macro(name, gds_path, cdl_path, template)
        except ViewError as error:
            errors.append(str(error))
            print(f"{name}: failed", flush=True)
            continue
        macros.append(macro)
        print(f"{name}: {micron(macro.width, macro.dbu)} x {micron(macro.height, macro.dbu)} um,"
              f" pins {' '.join(pin.name for pin in macro.pins)}", flush=True)
    if errors:
        for error in errors:
            for line in error.splitlines():
                print(f"error: {line}", file=sys.stderr)
        return 1

    # Write the library
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_library(macros, command_line(arguments)))
    print(f"wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
