"""Cell layout by lclayout or a cell's own generator, on the kit's template"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
from lccommon.net_util import load_transistor_netlist

from esmaj import generator as cell_generator
from esmaj.tech import sg13g2_lclayout as technology
from esmaj.tech import template as cell_template
from esmaj.tech.rules import LayerTable, RuleTable
from esmaj.tech.template import row_limits

ROOT = Path(__file__).resolve().parent.parent
TECH_FILE = Path(__file__).resolve().parent / "tech" / "sg13g2_lclayout.py"

# lclayout reads a device whose model name does not begin with n as a p device
MODEL_NAMES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

PLACEMENT_VERSION = 1
ROUTE_ITERATIONS = 120

# Route each placement candidate within the route's own limit
# At about 2 s an iteration on esmaj_cel2_1, five candidates end within about
# 20 minutes.
PLACE_CANDIDATES = 5
PLACE_ROUTE_ITERATIONS = ROUTE_ITERATIONS

# lclayout runs in its own environment on Python 3.12 or later
# Its router orders sets of nodes that hold None. Before Python 3.12 the hash of
# None is its address, so the routes changed from run to run and between builds
# of the interpreter.
LCLAYOUT = ROOT / ".venv-layout" / "bin" / "lclayout"
LCLAYOUT_PYTHON = (3, 12)

# Lines of lclayout's log
CANDIDATE_LINE = "Find next transistor placement"
GAVE_UP_LINE = "failed to create layout: Failed to create layout"
EXHAUSTED_LINE = "failed to create layout: Out of placement candidates."
SETTLED = re.compile(r"Global routing done in (\d+) iterations")
ITERATION = re.compile(r"Routing iteration (\d+)$")
PROGRESS_STEP = 20


class LayoutError(RuntimeError):
    pass


class Unsettled(LayoutError):
    """lclayout stopped every route at its iteration limit, the one way it may decline a cell"""

    def __init__(self, message, candidates=None, iterations=None, exhausted=False):
        super().__init__(message)
        self.candidates = candidates
        self.iterations = iterations
        self.exhausted = exhausted


def schematic_path(cell, cells_dir=None):
    return Path(cells_dir or ROOT / "cells") / cell / (cell + ".cdl")


def placement_path(cell, cells_dir=None):
    return Path(cells_dir or ROOT / "cells") / cell / "placement.json"


def generator_path(cell, cells_dir=None):
    return Path(cells_dir or ROOT / "cells") / cell / "layout.py"


def lclayout_netlist(text):
    """Rename the kit's models to lclayout's names and change nothing else"""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            # Find the model after the four terminals
            if len(fields) < 6:
                raise LayoutError("line %d is not a MOS device: %s" % (number, line))
            model = fields[5]
            if model not in MODEL_NAMES:
                raise LayoutError("line %d uses model %s, which has no lclayout name" % (number, model))
            line = re.sub(r"(?<=\s)%s(?=\s|$)" % re.escape(model), MODEL_NAMES[model], line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_transistors(netlist_path, cell):
    # Read the devices as lclayout reads them
    transistors, _ = load_transistor_netlist(str(netlist_path), cell)
    return {"M" + t.name: t for t in transistors}


def check_lengths(transistors, rules):
    # Refuse a gate length that the layout does not draw
    # Both lclayout and the generators draw every gate at Gat.a, so a longer
    # device would be drawn short and only LVS would say so.
    for name, t in sorted(transistors.items()):
        length = int(round(t.channel_length * 1e9))
        if length != rules.nm("Gat_a"):
            raise LayoutError("%s has a gate length of %d nm; the layout draws every gate at Gat.a, %d nm"
                              % (name, length, rules.nm("Gat_a")))


def check_widths(transistors, rules, template):
    # Refuse a device wider than its row's band
    offset = technology.build(rules, LayerTable(), template)["transistor_offset_y"]
    nmos_top, pmos_bottom = row_limits(rules, template)
    for name, t in transistors.items():
        width = int(round(t.channel_width * 1e9))
        if t.channel_type.name == "NMOS" and offset + width > nmos_top:
            raise LayoutError("%s is %d nm wide, more than the nmos row holds (%d nm)"
                              % (name, width, nmos_top - offset))
        if t.channel_type.name == "PMOS" and template.height - offset - width < pmos_bottom:
            raise LayoutError("%s is %d nm wide, more than the pmos row holds (%d nm)"
                              % (name, width, template.height - offset - pmos_bottom))


def read_placement(path, cell):
    """Committed positions: column, row, the net on the left and whether source and drain are swapped"""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LayoutError("placement %s cannot be read: %s" % (path, error)) from error
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("version") != PLACEMENT_VERSION:
        raise LayoutError("placement %s is not a version %d placement of %s" % (path, PLACEMENT_VERSION, cell))
    positions = data.get("transistors")
    if not isinstance(positions, dict) or not positions:
        raise LayoutError("placement %s has no transistors" % path)
    for name, position in positions.items():
        if (not isinstance(position, dict) or set(position) != {"column", "row", "flip", "left"}
                or not isinstance(position["left"], str)
                or any(isinstance(position[key], bool) for key in ("column", "row"))
                or not isinstance(position["column"], int) or position["column"] < 0
                or position["row"] not in (0, 1) or not isinstance(position["flip"], bool)):
            raise LayoutError("placement %s has a garbled entry for %s" % (path, name))
    return positions


def working_placement(positions, transistors, cell):
    """lclayout's placement file with the current schematic's nets"""
    missing = sorted(set(transistors) - set(positions))
    extra = sorted(set(positions) - set(transistors))
    if missing or extra:
        raise LayoutError("placement and schematic differ in devices (missing %s, extra %s); "
                          "place the cell again with make place CELL=%s" % (missing, extra, cell))
    locations, nets = {}, {}
    for name, position in sorted(positions.items()):
        t = transistors[name]

        # Keep the committed left net on the left, else follow the flip flag
        # The net decides when a schematic writes source and drain the other way
        # round; the flag decides when a changed schematic renamed that net.
        left = position["left"]
        if t.source_net != t.drain_net and left in (t.source_net, t.drain_net):
            source, drain = (left, t.drain_net if left == t.source_net else t.source_net)
        elif position["flip"]:
            source, drain = t.drain_net, t.source_net
        else:
            source, drain = t.source_net, t.drain_net
        locations[name[1:]] = [position["column"], position["row"]]
        nets[name[1:]] = [source, t.gate_net, drain]
    return {
        "placement_file_version": "0.0",
        "description": "working copy written by esmaj.layout",
        "cell_name": cell,
        "transistor_locations": locations,
        "transistor_nets": nets,
    }


def positions_from_lclayout(data, transistors):
    """Keep only positions and orientation of an lclayout placement"""
    positions = {}
    for short, (column, row) in data["transistor_locations"].items():
        name = "M" + short
        source, gate, drain = data["transistor_nets"][short]
        t = transistors[name]
        if gate != t.gate_net or {source, drain} != {t.source_net, t.drain_net}:
            raise LayoutError("lclayout placed %s with nets that are not the schematic's" % name)
        positions[name] = {"column": column, "row": row, "flip": source != t.source_net, "left": source}
    return positions


def lclayout_python():
    # Insist that lclayout's interpreter hashes None to a constant
    python = LCLAYOUT.parent / "python"
    if not LCLAYOUT.is_file() or not python.is_file():
        raise LayoutError("lclayout is not installed at %s; run make venv" % LCLAYOUT)
    result = subprocess.run([str(python), "-c", "import sys; print(*sys.version_info[:2])"],
                            capture_output=True, text=True)
    version = tuple(int(part) for part in result.stdout.split()) if result.returncode == 0 else ()
    if len(version) != 2 or version < LCLAYOUT_PYTHON:
        raise LayoutError("lclayout at %s runs on Python %s; its routes are repeatable only on %d.%d or later"
                          % (LCLAYOUT, ".".join(map(str, version)) or "unknown", *LCLAYOUT_PYTHON))


def progress(label, placing):
    """Print each placement candidate, every twentieth routing iteration and the end of each route"""
    candidates = 0

    def report(line):
        nonlocal candidates
        iteration = ITERATION.search(line)
        settled = SETTLED.search(line)
        if CANDIDATE_LINE in line and placing:
            candidates += 1
            print("%s: placement candidate %d" % (label, candidates), flush=True)
        elif iteration and int(iteration.group(1)) % PROGRESS_STEP == 0:
            print("%s: routing iteration %s" % (label, iteration.group(1)), flush=True)
        elif settled:
            print("%s: settled in %s iterations" % (label, settled.group(1)), flush=True)
        elif "reached maximum iterations" in line:
            print("%s: reached maximum iterations" % label, flush=True)
    return report


def routing_record(log):
    """Placement candidates tried and the iterations of the route that settled, from lclayout's log"""
    text = Path(log).read_text()
    settled = SETTLED.findall(text)
    return text.count(CANDIDATE_LINE), int(settled[-1]) if settled else None


def run_lclayout(cell, netlist, work, placement_file, candidates=1, iterations=None, label=None):
    # Run lclayout; an exception or an error line fails the build
    iterations = ROUTE_ITERATIONS if iterations is None else iterations
    lclayout_python()
    log = work / "lclayout.log"
    gds = work / (cell + ".gds")
    for stale in (log, gds):
        if stale.exists():
            stale.unlink()
    command = [
        str(LCLAYOUT),
        "--cell", cell,
        "--netlist", str(netlist),
        "--tech", str(TECH_FILE),
        "--output-dir", str(work),
        "--placement-file", str(placement_file),
        "--place-max-candidates", str(candidates),
        "--route-max-iter", str(iterations),
    ]
    # Fix the string hash seed and import this tree's esmaj in the technology module
    environment = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(ROOT))

    # Keep the log and report progress as lclayout writes it
    # Without --log, lclayout logs to its standard error.
    report = progress(label or cell, candidates > 1)
    with open(log, "w") as record:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=environment)
        for line in process.stdout:
            record.write(line)
            report(line)
        returncode = process.wait()
    text = log.read_text()
    errors = [line for line in text.splitlines() if " ERROR: " in line]

    # Count a route as unsettled only by lclayout's own warning
    # lclayout raises the same exception for routes stopped at the limit as for a
    # crash. The limit counts only where every candidate that it routed stopped
    # there, and it then gave up or its placer had no further candidate.
    tried = text.count(CANDIDATE_LINE)
    stopped = text.count("reached maximum iterations (%d)" % iterations)
    gave_up = GAVE_UP_LINE in text and stopped == tried
    exhausted = EXHAUSTED_LINE in text and stopped == tried - 1
    if returncode != 0 and stopped and (gave_up or exhausted):
        if exhausted:
            routed = "the %d placement candidate%s that its placer gave" % (stopped, "s" if stopped > 1 else "")
        elif stopped > 1:
            routed = "any of %d placement candidates" % stopped
        else:
            routed = "its placement"
        raise Unsettled("lclayout did not settle the routing of %s within %d iterations with %s and stopped"
                        " (reached maximum iterations); change the schematic back or place the cell again"
                        " with make place CELL=%s" % (cell, iterations, routed, cell), stopped, iterations, exhausted)
    if returncode != 0 or errors:
        tail = "\n".join(errors[-3:] + [line for line in text.splitlines()[-3:] if line not in errors])
        raise LayoutError("lclayout failed on %s (exit %d):\n%s" % (cell, returncode, tail))
    if not gds.is_file():
        raise LayoutError("lclayout wrote no layout for %s" % cell)
    return gds


def prepare(cell, build, cells_dir=None):
    # Derive lclayout's netlist in the cell's working folder
    work = (Path(build) / "layout" / cell).resolve()
    work.mkdir(parents=True, exist_ok=True)
    source = schematic_path(cell, cells_dir)
    if not source.is_file():
        raise LayoutError("schematic %s is missing" % source)
    netlist = work / (cell + ".sp")
    netlist.write_text(lclayout_netlist(source.read_text()))
    transistors = read_transistors(netlist, cell)
    if not transistors:
        raise LayoutError("schematic %s has no devices for %s" % (source, cell))
    return work, netlist, transistors


def place(cell, build="build", cells_dir=None, candidates=PLACE_CANDIDATES, iterations=PLACE_ROUTE_ITERATIONS,
          label=None):
    """Place once with lclayout and commit positions only"""
    if generator_path(cell, cells_dir).is_file():
        raise LayoutError("%s is drawn by %s, not placed by lclayout" % (cell, generator_path(cell, cells_dir)))
    rules, template = RuleTable(), cell_template.measure()
    work, netlist, transistors = prepare(cell, build, cells_dir)
    check_lengths(transistors, rules)
    check_widths(transistors, rules, template)
    stored = work / "lclayout_placement.json"
    if stored.exists():
        stored.unlink()
    started = time.monotonic()
    print("%s: placing with at most %d candidates of %d routing iterations each"
          % (label or cell, candidates, iterations), flush=True)
    gds = run_lclayout(cell, netlist, work, stored, candidates=candidates, iterations=iterations, label=label)
    positions = positions_from_lclayout(json.loads(stored.read_text()), transistors)
    data = {"cell": cell, "version": PLACEMENT_VERSION, "transistors": positions}
    path = placement_path(cell, cells_dir)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    print("placed %s in %.1f s, positions in %s" % (cell, time.monotonic() - started, path), flush=True)
    return gds


def draw(cell, build="build", cells_dir=None):
    """Draw a cell with its own generator from its schematic, and finish it on the template"""
    rules, layers, template = RuleTable(), LayerTable(), cell_template.measure()
    generator = generator_path(cell, cells_dir)
    schematic = schematic_path(cell, cells_dir)
    if not generator.is_file():
        raise LayoutError("%s has no generator %s; the library draws every cell with its own generator"
                          % (cell, generator))
    if not schematic.is_file():
        raise LayoutError("schematic %s is missing" % schematic)
    work = (Path(build) / "layout" / cell).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Draw in lclayout's frame, so that finishing treats both alike
    started = time.monotonic()
    offset = technology.build(rules, layers, template)["transistor_offset_y"]
    try:
        layout, probes = cell_generator.draw(cell, schematic, generator, rules, layers, template, offset)
    except Exception as error:
        raise LayoutError("generator %s failed on %s: %s" % (generator, cell, error)) from error
    raw = work / (cell + ".gds")
    layout.write(str(raw))

    # Finish the cell on the template
    out = Path(build) / "gds"
    out.mkdir(parents=True, exist_ok=True)
    final = out / (cell + ".gds")
    finish(raw, final, cell, rules, layers, template, probes)
    print("drew %s in %.1f s, layout in %s" % (cell, time.monotonic() - started, final))
    return final


def route(cell, build="build", cells_dir=None, iterations=None, label=None):
    """Route the committed lclayout positions with the current schematic's nets"""
    rules, layers, template = RuleTable(), LayerTable(), cell_template.measure()
    work, netlist, transistors = prepare(cell, build, cells_dir)
    check_lengths(transistors, rules)
    check_widths(transistors, rules, template)
    started = time.monotonic()
    positions = read_placement(placement_path(cell, cells_dir), cell)
    working = work / "placement.json"
    working.write_text(json.dumps(working_placement(positions, transistors, cell)))
    print("%s: routing with at most %d iterations"
          % (label or cell, ROUTE_ITERATIONS if iterations is None else iterations), flush=True)
    raw = run_lclayout(cell, netlist, work, working, iterations=iterations, label=label)
    routed = time.monotonic() - started

    # Finish the cell on the template
    out = Path(build) / "gds"
    out.mkdir(parents=True, exist_ok=True)
    final = out / (cell + ".gds")
    finish(raw, final, cell, rules, layers, template)
    print("routed %s in %.1f s, layout in %s" % (cell, routed, final), flush=True)
    return final


def _grid(value, step=5):
    return int(math.ceil(value / step)) * step


def grow_small_metal(metal, minimum_area, spacing, keep_out):
    """Lengthen each metal shape below the least area, along y first and then along x"""
    current = metal.dup()
    for polygon in metal.each():
        if polygon.area() >= minimum_area:
            continue
        box = polygon.bbox()
        others = (current - db.Region(polygon)) + keep_out
        tall = _grid(max(0, minimum_area / box.width() - box.height()))
        wide = _grid(max(0, minimum_area / box.height() - box.width()))
        candidates = []
        # Try centred, then one way, then the other, upwards and downwards first
        for low in (_grid(tall / 2), 0, tall):
            candidates.append(db.Box(box.left, box.bottom - low, box.right, box.top + tall - low))
        for low in (_grid(wide / 2), 0, wide):
            candidates.append(db.Box(box.left - low, box.bottom, box.right + wide - low, box.top))
        placed = None
        for extension in candidates:
            candidate = (db.Region(polygon) + db.Region(extension)).merged()
            if (candidate.area() >= minimum_area and (others & candidate).is_empty()
                    and candidate.separation_check(others, spacing).is_empty()):
                placed = candidate
                break
        if placed is None:
            raise LayoutError("metal shape at %s cannot be grown to %.3f um2 without a spacing violation"
                              % (box, minimum_area / 1e6))
        # Judge the next shapes against this one as grown
        current = (current - db.Region(polygon)) + placed
    current.merge()
    return current


def outside(width, height, space):
    """Stand-ins for the neighbours' metal, half a space beyond each side"""
    half = _grid(space / 2)
    reach = height + 2 * space
    sides = db.Region()
    sides.insert(db.Box(-half - reach, -reach, -half, height + reach))
    sides.insert(db.Box(width + half, -reach, width + half + reach, height + reach))
    return sides


def finish(raw_gds, final_gds, cell, rules, layers, template, probes=()):
    """Widen to whole sites and draw the rails, wells, implant and ties"""
    layout = db.Layout()
    layout.read(str(raw_gds))
    top = layout.cell(cell)
    if top is None:
        raise LayoutError("%s holds no cell %s" % (raw_gds, cell))

    def region(name, purpose="drawing"):
        index = layout.find_layer(*layers(name, purpose))
        return db.Region(top.shapes(index)) if index is not None else db.Region()

    # Refuse Metal2 and Via1, which belong to the block's router
    for name in ("Metal2", "Via1"):
        if not region(name).is_empty():
            raise LayoutError("the layout of %s has %s at %s; the cells keep %s free for the block's routing"
                              % (cell, name, region(name).bbox(), name))

    # Measure lclayout's outline and centre it in whole sites
    outline = region("prBoundary", "boundary").bbox()
    if outline.empty() or outline.left != 0 or outline.bottom != 0 or outline.height() != template.height:
        raise LayoutError("lclayout outline of %s is %s, not a row cell" % (cell, outline))
    width = int(math.ceil(outline.width() / template.site_width)) * template.site_width

    # Keep half of each space rule between the wiring and the cell's sides
    # lclayout's outline is narrower than whole sites, so centring can leave too
    # little at the sides; a site is added until every layer clears them.
    halves = {"Activ": "Act_b", "GatPoly": "Gat_b", "Metal1": "M1_b"}
    while True:
        shift = db.Trans((width - outline.width()) // 2 // 5 * 5, 0)
        crowded = []
        for name, rule in halves.items():
            shapes = region(name).transformed(shift)
            half = _grid(rules.nm(rule) / 2)
            if not shapes.is_empty() and (shapes.bbox().left < half or width - shapes.bbox().right < half):
                crowded.append(name)
        if not crowded:
            break
        width += template.site_width

    # Keep the pin labels and drop lclayout's net names on other layers
    labels = []
    text_index = layout.find_layer(*layers("Metal1", "text"))
    for shape in top.shapes(text_index).each():
        if shape.is_text():
            labels.append(shape.text.transformed(shift))

    out = db.Layout()
    out.dbu = layout.dbu
    result = out.create_cell(cell)

    def put(name, purpose, shapes):
        result.shapes(out.layer(*layers(name, purpose))).insert(shapes)

    # Move the devices and wiring
    activ = region("Activ").transformed(shift).merged()
    poly = region("GatPoly").transformed(shift).merged()
    cont = region("Cont").transformed(shift).merged()

    # Cut back a diffusion step that comes too close to the next gate
    # lclayout draws each device's diffusion to the middle of the shared contact,
    # so where a wider device meets a narrower one its extra width ends beside the
    # narrower device's gate, closer than GatPoly may come to Activ.
    reach = db.Region()
    for piece in (poly - activ).decompose_convex().each():
        reach.insert(piece.bbox().enlarged(rules.nm("Gat_d"), 0))
    step = activ & reach
    if not step.is_empty():
        activ -= step
        activ.merge()
        enclosure = rules.nm("Cnt_c")
        loose = cont.interacting(activ) - activ.sized(-enclosure)
        if not loose.is_empty():
            raise LayoutError("cutting the diffusion step of %s left a contact at %s without its enclosure"
                              % (cell, loose.bbox()))
    for name, shapes in (("Activ", activ), ("GatPoly", poly), ("Cont", cont)):
        put(name, "drawing", shapes)
    metal = region("Metal1").transformed(shift)

    # Draw the rails and the tie strips under them
    rails = db.Region()
    for low, high in (template.vss_rail, template.vdd_rail):
        rails.insert(db.Box(0, low, width, high))
    ties = db.Region()
    for low, high in (template.vss_tie, template.vdd_tie):
        ties.insert(db.Box(0, low, width, high))
    contacts = db.Region()
    half = rules.nm("Cnt_a") // 2
    for low, high in (template.vss_tie, template.vdd_tie):
        middle = (low + high) // 2
        if high - low < 2 * half + 2 * rules.nm("Cnt_c"):
            raise LayoutError("tie strip of %d nm cannot enclose a contact" % (high - low))
        for site in range(width // template.site_width):
            centre = site * template.site_width + template.site_width // 2
            contacts.insert(db.Box(centre - half, middle - half, centre + half, middle + half))
    put("Activ", "drawing", ties)
    put("Cont", "drawing", contacts)

    # Meet the least Metal1 area, then merge with the rails
    metal = grow_small_metal(metal.merged(), rules.um("M1_d") * 1e6, rules.nm("M1_b"),
                             rails + outside(width, template.height, rules.nm("M1_b")))
    metal += rails
    metal.merge()
    put("Metal1", "drawing", metal)

    # Draw NWell and pSD as the kit's cells do
    overhang = template.nwell_overhang
    put("NWell", "drawing", db.Region(db.Box(-overhang, template.nwell[0], width + overhang, template.nwell[1])))
    overhang = template.psd_overhang
    psd = db.Region()
    for low, high in (template.psd_tie, template.psd_body):
        psd.insert(db.Box(-overhang, low, width + overhang, high))
    put("pSD", "drawing", psd)

    # Draw pins and labels: the rails for the supplies, the whole wire for a signal
    pins = db.Region()
    for label in labels:
        if label.string in ("VDD", "VSS"):
            continue
        point = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        wire = metal.interacting(point)
        if wire.is_empty():
            raise LayoutError("label %s of %s is not on Metal1" % (label.string, cell))
        pins += wire
        result.shapes(out.layer(*layers("Metal1", "text"))).insert(label)
    pins += rails

    # Label each probed inner net on its Metal1, with no pin shape under it
    for net, x, y in probes:
        probe = db.Text(net, db.Trans(x, y)).transformed(shift)
        point = db.Region(db.Box(probe.x - 1, probe.y - 1, probe.x + 1, probe.y + 1))
        if metal.interacting(point).is_empty():
            raise LayoutError("probe %s of %s is not on Metal1" % (net, cell))
        if not pins.interacting(point).is_empty():
            raise LayoutError("probe %s of %s lies on a pin's wire" % (net, cell))
        result.shapes(out.layer(*layers("Metal1", "text"))).insert(probe)
    put("Metal1", "pin", pins.merged())
    text_layer = out.layer(*layers("Metal1", "text"))
    result.shapes(text_layer).insert(db.Text("VSS", db.Trans(width // 2, 0)))
    result.shapes(text_layer).insert(db.Text("VDD", db.Trans(width // 2, template.height)))

    put("prBoundary", "boundary", db.Region(db.Box(0, 0, width, template.height)))
    out.write(str(final_gds))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw Esmaj cells with their own generators, or lay them out with lclayout")
    parser.add_argument("action", choices=("draw", "place", "route"))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        try:
            if args.action == "draw":
                draw(cell, args.build)
                continue
            if args.action == "place":
                place(cell, args.build)
            route(cell, args.build)
        except LayoutError as error:
            print("error: %s" % error, file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
