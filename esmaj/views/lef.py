"""Library LEF writer"""

import argparse
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from esmaj import kit
from esmaj.tech import template as cell_template
from esmaj.views import readers
from esmaj.views.readers import ViewError
from esmaj.views.schematic import DIRECTIONS, SUPPLIES, read_ports

SITE = "CoreSite"
METAL = "Metal1"
INNER_LAYERS = ("Via1", "Metal2")
SUPPLY_EDGES = {"VDD": "top", "VSS": "bottom"}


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


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    rects: list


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
    return Template(site_width, site_height, database_units, metal, pin, label, boundary, other_layers)


def micron(value, dbu):
    return format((Decimal(value) * dbu).normalize(), "f")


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

    if problems:
        raise ViewError("\n".join(f"{name}: {problem}" for problem in problems))

    # Build the pins in the schematic's port order, which signoff matches against
    pins = []
    for port in [port for port, _ in ports if port in islands]:
        direction = DIRECTIONS[directions[port]]
        use = SUPPLIES.get(port, "SIGNAL") if directions[port] == "B" else "SIGNAL"
        pins.append(Pin(port, direction, use, rectangles(islands[port])))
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

    Numbers are Decimal um and each rect is (left, bottom, right, top).
    """
    macros = {}
    macro = pin = None
    block = None
    layer = None
    for line in readers.lef_lines(path):
        words = line.rstrip(";").split()
        keyword = words[0]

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
            pin = {"direction": None, "use": None, "shape": None, "ports": {}}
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
        elif keyword in ("DIRECTION", "USE", "SHAPE") and pin is not None and block is None:
            pin[keyword.lower()] = words[1]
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
