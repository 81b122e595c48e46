"""Row cell generator with nets from the schematic"""

import importlib.util
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from esmaj import spice
from esmaj.tech.template import row_limits

ROWS = ("nmos", "pmos")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}
NET_LAYERS = ("GatPoly", "Cont", "Metal1")
SCALES = {"": 1e-6, "m": 1e-3, "u": 1.0, "n": 1e3, "p": 1e6}


class GeneratorError(ValueError):
    pass


def ceil5(value):
    return -(-int(value) // 5) * 5


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int


@dataclass(frozen=True)
class Slot:
    """One gate of a row: a device, or one finger of it, with its diffusion nets"""

    device: Device
    left: str
    right: str
    width: int


def nanometres(text, device, key):
    # Read a SPICE length such as 0.32u in whole nm
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munp]?)", text.lower())
    if not match or match.group(2) == "meg":
        raise GeneratorError("%s has %s=%s, which is not a length" % (device, key, text))
    value = float(match.group(1)) / SCALES[match.group(2)] * 1000
    if abs(value - round(value)) > 1e-6:
        raise GeneratorError("%s has %s=%s, off the 1 nm grid" % (device, key, text))
    return int(round(value))


def read_devices(path, cell):
    """Ports and devices of the schematic: nets, type, width and length"""
    try:
        subcircuit = spice.read_subcircuit(path, cell)
    except (OSError, spice.SimulationError) as error:
        raise GeneratorError("schematic %s cannot be read: %s" % (path, error)) from None
    devices = {}
    for line in subcircuit.lines:
        fields = line.split()
        if not fields or fields[0][0] in "*$":
            continue
        if fields[0][0] not in "mM" or len(fields) < 6:
            raise GeneratorError("%s holds a line the generator does not draw: %s" % (path, line.strip()))

        # Check what the drawing assumes of each device
        device = spice.parse_device(line)
        row = MODELS.get(device.model)
        if row is None:
            raise GeneratorError("%s uses model %s, which the generator does not draw" % (device.name, device.model))
        for key in ("m", "ng"):
            if device.parameters.get(key, "1") != "1":
                raise GeneratorError("%s has %s=%s; the generator draws single devices and folds them only"
                                     " where layout.py names a device twice" % (device.name, key, device.parameters[key]))
        for key in ("w", "l"):
            if key not in device.parameters:
                raise GeneratorError("%s has no %s" % (device.name, key))
        if device.name in devices:
            raise GeneratorError("%s is named twice in %s" % (device.name, path))
        devices[device.name] = Device(device.name, row, device.drain, device.gate, device.source, device.bulk,
                                      nanometres(device.parameters["w"], device.name, "w"),
                                      nanometres(device.parameters["l"], device.name, "l"))
    if not devices:
        raise GeneratorError("schematic %s has no devices for %s" % (path, cell))
    return subcircuit.ports, devices


def row_devices(order, devices, row):
    """The row's devices from left to right, one entry per finger, with the finger count"""
    names = list(order)
    counts = {}
    for name, group in itertools.groupby(names):
        if name in counts:
            raise GeneratorError("layout.py names %s in two places of the %s row; its fingers must stand together"
                                 % (name, row))
        counts[name] = len(list(group))
    for name in counts:
        if name not in devices:
            raise GeneratorError("layout.py puts %s in the %s row, but the schematic has no device %s; the"
                                 " committed order cannot hold this netlist" % (name, row, name))
        device = devices[name]
        if device.row != row:
            raise GeneratorError("%s is %s %s device in the schematic, but layout.py puts it in the %s row; the"
                                 " committed order cannot hold this netlist"
                                 % (name, "an" if device.row == "nmos" else "a", device.row, row))
        if device.bulk != SUPPLIES[row]:
            raise GeneratorError("%s has its body on %s; the template ties every %s body to %s"
                                 % (name, device.bulk, row, SUPPLIES[row]))
    return [(devices[name], counts[name]) for name in names]


def orient(entries, forced=frozenset(), flipped=frozenset()):
    """Choose source and drain sides for the fewest diffusion breaks, as written where free

    forced holds the slots before which the diffusion breaks whatever the nets, and
    flipped the devices that take their source on the left where free.
    """
    sides = []
    for j, (device, count) in enumerate(entries):
        written = (device.drain, device.source)
        if count == 1:
            if device.name in flipped:
                written = written[::-1]
            sides.append((written, written[::-1]))
            continue

        # Fold a device with its drain between its fingers and its source outside
        finger = sum(1 for other, _ in entries[:j] if other is device)
        folded = (device.source, device.drain) if finger % 2 == 0 else written
        sides.append((folded, folded))

    # Count the breaks from each slot's side to the row's right end
    cost = [[0, 0] for _ in sides]
    for j in range(len(sides) - 2, -1, -1):
        for k in (0, 1):
            right = sides[j][k][1]
            cost[j][k] = min(cost[j + 1][m] + (j + 1 not in forced and sides[j + 1][m][0] != right) for m in (0, 1))

    # Walk from the left and keep the written side on a tie
    chosen = []
    for j, options in enumerate(sides):
        def total(k):
            joint = 0 if j == 0 or j in forced else (options[k][0] != chosen[-1][1])
            return joint + cost[j][k]
        k = 0 if total(0) <= total(1) else 1
        chosen.append(options[k])
    return [Slot(device, left, right, device.width // count if device.width % count == 0 else device.width / count)
            for (device, count), (left, right) in zip(entries, chosen)]


class Sketch:
    """A row cell with one GatPoly line per gate

    The device order of each row comes from the cell's layout.py, and every net, type
    and width from its schematic. Neighbours that share a net share their diffusion,
    and the diffusion breaks where they do not, or where layout.py asks for a gap. Each
    device's diffusion has the device's own width. A gate whose nmos and pmos devices
    have different gate nets is cut between the rows. A device named twice is an output
    inverter drawn in two fingers at the right end. Every shape carries its net, and
    layout() refuses shapes of two nets that touch and a net drawn in pieces. Positions
    are in nm, in lclayout's frame.
    """

    def __init__(self, name, ports, devices, order, rules, layers, template, offset, gaps=None, flips=()):
        self.name, self.rules, self.layers, self.template = name, rules, layers, template
        self.ports = tuple(ports)
        self.nets = {net for device in devices.values() for net in (device.drain, device.gate, device.source)}
        nm = rules.nm

        # Lay out the rows from the committed order
        placed = set()
        self.slots, entries = {}, {}
        for row in ROWS:
            entries[row] = row_devices(order[row], devices, row)
            placed.update(device.name for device, _ in entries[row])
        missing = sorted(set(devices) - placed)
        if missing:
            raise GeneratorError("%s of the schematic %s in no row of layout.py; the committed order cannot hold"
                                 " this netlist" % (", ".join(missing), "is" if len(missing) == 1 else "are"))
        count = len(entries["nmos"])
        if len(entries["pmos"]) != count:
            raise GeneratorError("the nmos row has %d gates and the pmos row %d; the rows share their gate lines"
                                 % (count, len(entries["pmos"])))
        self.gaps = self.gap_slots(entries, gaps or {})
        unknown = sorted(set(flips) - placed)
        if unknown:
            raise GeneratorError("layout.py flips %s, which no row holds" % ", ".join(unknown))
        for row in ROWS:
            self.slots[row] = orient(entries[row], frozenset(self.gaps), frozenset(flips))
        self.first_finger = self.check_fingers()

        self.gate, self.contact = nm("Gat_a"), nm("Cnt_a")
        self.pitch = nm("Gat_a") + 2 * nm("Cnt_f") + self.contact
        self.wire, self.space = nm("M1_a"), nm("M1_b")
        self.poly_pad = self.contact + 2 * nm("Cnt_d")
        self.metal_pad = self.contact + 2 * nm("M1_c1")
        self.shapes = {layer: {} for layer in NET_LAYERS}
        self.activ = db.Region()
        self.labels, self.probes = [], []

        # Place the gates and the diffusion columns
        # The contacts on an output inverter's gate move left, clear of the output
        # wire in the inverter's middle column, and their GatPoly pads must keep
        # Gat.b from the gate on their left. A diffusion break keeps Act.b between
        # the two diffusion ends, each wide enough for its contact, or the gap that
        # layout.py asks for.
        self.jog = ceil5(self.space + self.metal_pad // 2 + self.wire // 2 - self.pitch // 2)
        wide = ceil5(self.jog + self.poly_pad // 2 + self.gate // 2 + nm("Gat_b"))
        margin = ceil5(nm("Act_b") // 2)
        self.extension = self.contact // 2 + nm("Cnt_c")
        step = ceil5(2 * self.extension + nm("Act_b"))
        self.columns = [margin + self.extension]
        self.column_nets = {row: [self.slots[row][0].left] for row in ROWS}
        self.breaks = {row: set() for row in ROWS}
        self.gates, self.left_column = [], []
        for j in range(count):
            if j > 0:
                split = [row for row in ROWS if j in self.gaps or self.slots[row][j - 1].right != self.slots[row][j].left]
                if split:
                    self.columns.append(self.columns[-1] + max(step, ceil5(self.gaps.get(j, 0))))
                    for row in ROWS:
                        self.column_nets[row].append(self.slots[row][j].left)
                        if row in split:
                            self.breaks[row].add(len(self.columns) - 1)
            self.left_column.append(len(self.columns) - 1)
            self.gates.append(self.columns[-1] + self.pitch // 2)
            if j == self.first_finger and self.gates[-1] - self.gates[-2] < wide:
                shift = wide - (self.gates[-1] - self.gates[-2])
                self.columns[-1] += shift
                self.gates[-1] += shift
            self.columns.append(self.gates[-1] + self.pitch // 2)
            for row in ROWS:
                self.column_nets[row].append(self.slots[row][j].right)
        self.width = self.columns[-1] + self.extension + margin
        self.gate_nets = {row: [slot.device.gate for slot in self.slots[row]] for row in ROWS}

        # Refuse widths that this drawing cannot hold
        self.narrowest = {row: min(slot.width for slot in self.slots[row]) for row in ROWS}
        self.widest = {row: max(slot.width for slot in self.slots[row]) for row in ROWS}
        self.nmos_low, self.pmos_high = offset, template.height - offset
        nmos_top, pmos_bottom = row_limits(rules, template)
        for row in ROWS:
            narrow = [slot for slot in self.slots[row] if slot.width < self.contact + 2 * nm("Cnt_c")]
            if narrow:
                raise GeneratorError("%s is %s nm wide, too narrow for a contact" % (
                    narrow[0].device.name, "%g" % narrow[0].width))
        if self.nmos_low + self.widest["nmos"] > nmos_top or self.pmos_high - self.widest["pmos"] < pmos_bottom:
            raise GeneratorError("devices of %d and %d nm do not fit the rows (at most %d and %d nm)"
                                 % (self.widest["nmos"], self.widest["pmos"], nmos_top - self.nmos_low,
                                    self.pmos_high - pmos_bottom))

        # Find the contact rows and the band between the rows
        # Every diffusion contact sits in the narrowest device's width. The lowest
        # Metal1 track keeps M1.b from the nmos contacts' Metal1, and a contact on a
        # gate keeps Cnt.e from the widest diffusion and its GatPoly pad Gat.d.
        self.contact_y = {"nmos": self.nmos_low + self.narrowest["nmos"] // 2,
                          "pmos": self.pmos_high - self.narrowest["pmos"] // 2}
        reach = self.contact // 2 + nm("M1_c1") + self.space + self.wire // 2
        self.metal_low = self.contact_y["nmos"] + reach
        self.metal_high = self.contact_y["pmos"] - reach
        clear = max(nm("Cnt_e") + self.contact // 2, nm("Gat_d") + self.poly_pad // 2)
        self.low = max(self.metal_low, self.nmos_low + self.widest["nmos"] + clear)
        self.high_limit = min(self.metal_high, self.pmos_high - self.widest["pmos"] - clear)

    def gap_slots(self, entries, gaps):
        # Turn layout.py's gaps, named by the device after each, into slot numbers
        found = {}
        for name, width in gaps.items():
            places = [j for row in ROWS for j, (device, _) in enumerate(entries[row]) if device.name == name]
            if not places:
                raise GeneratorError("layout.py asks for a gap before %s, which no row holds" % name)
            if places[0] == 0:
                raise GeneratorError("layout.py asks for a gap before %s, the first device of its row" % name)
            found[places[0]] = width
        return found

    def check_fingers(self):
        # Insist that a device named twice is the output inverter, in two fingers at the right end of both rows
        folded = []
        for row in ROWS:
            slots = self.slots[row]
            last = [slot.device for slot in slots[-2:]]
            if len(slots) >= 3 and last[0] is last[1] and not any(slot.device is last[0] for slot in slots[:-2]):
                folded.append(row)
            for slot in slots[:-2]:
                if any(other.device is slot.device for other in slots if other is not slot):
                    raise GeneratorError("layout.py names %s twice; only the output inverter is drawn in fingers"
                                         % slot.device.name)
        if not folded:
            return None
        if len(folded) == 1:
            raise GeneratorError("the %s row of layout.py must end with the output inverter's device named"
                                 " twice, once for each finger" % [row for row in ROWS if row not in folded][0])
        for row in ROWS:
            width = self.slots[row][-1].device.width
            if width % 2 or (width // 2) % 5:
                raise GeneratorError("the %s inverter fingers are %s nm wide, off the 5 nm grid; give the inverter"
                                     " a width in whole 10 nm" % (row, "%g" % (width / 2)))
        return len(self.slots["nmos"]) - 2

    def folded(self):
        # Give the output inverter's first finger, or refuse wiring that needs one
        if self.first_finger is None:
            raise GeneratorError("the wiring uses an output inverter, but layout.py names no device twice")
        return self.first_finger


    # Positions by net

    def net_columns(self, row, net):
        return [x for x, name in zip(self.columns, self.column_nets[row]) if name == net]

    def gate_columns(self, net):
        return [x for j, x in enumerate(self.gates) if net in (self.gate_nets["nmos"][j], self.gate_nets["pmos"][j])]

    # Shapes, each on its net

    def box(self, layer, net, x0, y0, x1, y1):
        shape = db.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
        self.shapes[layer].setdefault(net, db.Region()).insert(shape)

    def metal(self, net, x0, y0, x1, y1):
        self.box("Metal1", net, x0, y0, x1, y1)

    def vertical(self, net, x, y0, y1):
        self.metal(net, x - self.wire // 2, y0, x + self.wire // 2, y1)

    def horizontal(self, net, x0, x1, y):
        self.metal(net, x0, y - self.wire // 2, x1, y + self.wire // 2)

    def poly_contact(self, net, x, y):
        half = self.poly_pad // 2
        self.box("GatPoly", net, x - half, y - half, x + half, y + half)
        self.box("Cont", net, x - self.contact // 2, y - self.contact // 2, x + self.contact // 2, y + self.contact // 2)

    def label(self, net, x, y):
        self.labels.append((net, int(x), int(y)))

    def probe(self, net, x, y):
        # Name an inner net for the benches, with a label that is no pin
        self.probes.append((net, int(x), int(y)))

    # Devices and wiring

    def draw_rows(self):
        """Diffusion, diffusion contacts and supply straps

        A net that is no port, drives no gate and lies in one diffusion column is the
        inner node of a stack and gets no contact.
        """
        rules = self.rules
        low, high = self.nmos_low, self.pmos_high
        gate_nets = set(self.gate_nets["nmos"]) | set(self.gate_nets["pmos"])
        spread = {}
        for row in ROWS:
            for k, net in enumerate(self.column_nets[row]):
                spread.setdefault(net, set()).add((row, self.node(row, k)))
        inner = {net for net, nodes in spread.items()
                 if len(nodes) == 1 and net not in gate_nets and net not in self.ports}

        # Draw each device at its own width, and each diffusion piece between its breaks
        for row, edge, sign in (("nmos", low, 1), ("pmos", high, -1)):
            for left, right, width in self.diffusion(row):
                self.activ.insert(db.Box(left, min(edge, edge + sign * width), right, max(edge, edge + sign * width)))

        # Contact every diffusion column but the inner stack nodes
        half, endcap = self.contact // 2, rules.nm("M1_c1")
        for row in ROWS:
            y = self.contact_y[row]
            for x, net in zip(self.columns, self.column_nets[row]):
                if net in inner:
                    continue
                self.box("Cont", net, x - half, y - half, x + half, y + half)
                self.vertical(net, x, y - half - endcap, y + half + endcap)

                # Strap the supplies to the rails
                if net == "VSS" and row == "nmos":
                    self.vertical(net, x, self.template.vss_rail[0], y)
                elif net == "VDD" and row == "pmos":
                    self.vertical(net, x, y, self.template.vdd_rail[1])

    def diffusion(self, row):
        """Spans of the row's diffusion as (left, right, width)

        A device wider than its neighbour keeps its width up to Gat.d from the
        neighbour's gate, and a piece ends one contact enclosure past its last column.
        """
        gap = self.rules.nm("Gat_d")
        spans = []
        for first, last in self.pieces(row):
            inside = [j for j, column in enumerate(self.left_column) if first <= column < last]
            for n, j in enumerate(inside):
                width = self.slots[row][j].width
                left, right = self.columns[self.left_column[j]], self.columns[self.left_column[j] + 1]
                if n == 0:
                    left = self.columns[first] - self.extension
                elif width > self.slots[row][inside[n - 1]].width:
                    left = self.gates[inside[n - 1]] + self.gate // 2 + gap
                if n == len(inside) - 1:
                    right = self.columns[last] + self.extension
                elif width > self.slots[row][inside[n + 1]].width:
                    right = self.gates[inside[n + 1]] - self.gate // 2 - gap
                spans.append((left, right, width))

                # Bridge a column that the other row's break added
                if n < len(inside) - 1 and self.left_column[inside[n + 1]] != self.left_column[j] + 1:
                    spans.append((self.columns[self.left_column[j] + 1], self.columns[self.left_column[inside[n + 1]]],
                                  min(width, self.slots[row][inside[n + 1]].width)))
        return spans

    def pieces(self, row):
        # Column ranges of the row's diffusion between its breaks
        edges = [0] + sorted(self.breaks[row]) + [len(self.columns)]
        return [(edges[i], edges[i + 1] - 1) for i in range(len(edges) - 1)]

    def node(self, row, k):
        # The diffusion node of column k: its own column, or the pair at a break in the other row
        if k > 0 and k not in self.breaks[row] and k - 1 not in self.left_column:
            return self.node(row, k - 1)
        return k

    def join(self, row, net, y):
        """Stubs from each diffusion column of a net to one track"""
        xs = self.net_columns(row, net)
        if not xs:
            raise GeneratorError("the wiring joins %s in the %s row, where no diffusion carries it" % (net, row))
        for x in xs:
            self.vertical(net, x, self.contact_y[row], y)
        self.horizontal(net, xs[0] - self.wire // 2, xs[-1] + self.wire // 2, y)

    def inverter_input(self, net, row, y, columns=None):
        """Take the inverter's input from a row's diffusion columns on one track to a jogged contact

        columns gives the x of the columns to take, all of the net's in the row by default.
        """
        finger = self.folded()
        self.check_band()
        inverter = self.gates[finger]
        if net != self.gate_nets[row][finger]:
            raise GeneratorError("the wiring takes %s to the output inverter, whose %s gate is %s"
                                 % (net, row, self.gate_nets[row][finger]))
        xs = self.net_columns(row, net) if columns is None else list(columns)
        if not xs or any(x not in self.net_columns(row, net) for x in xs):
            raise GeneratorError("the wiring takes %s from the %s row to the output inverter, but the columns it"
                                 " names do not carry %s" % (net, row, net))
        contact_x = inverter - self.jog
        for x in xs:
            self.vertical(net, x, self.contact_y[row], y)
        self.horizontal(net, xs[0] - self.wire // 2, contact_x + self.metal_pad // 2, y)
        self.box("GatPoly", net, contact_x - self.poly_pad // 2, y - self.poly_pad // 2,
                 inverter + self.gate // 2, y + self.poly_pad // 2)
        self.poly_contact(net, contact_x, y)

    def inverter_output(self, net, bridge, bottom, top):
        """Join the fingers on GatPoly and widen the output wire where the band is free"""
        finger = self.folded()
        first, second = self.gates[finger], self.gates[finger + 1]
        self.box("GatPoly", self.gate_nets["nmos"][finger], first, bridge - self.poly_pad // 2,
                 second, bridge + self.poly_pad // 2)
        k = self.left_column[finger + 1]
        for row in ROWS:
            if self.column_nets[row][k] != net:
                raise GeneratorError("the wiring takes %s from the output inverter, whose %s fingers drive %s"
                                     % (net, row, self.column_nets[row][k]))
        x = self.columns[k]
        self.vertical(net, x, self.contact_y["nmos"], self.contact_y["pmos"])
        self.metal(net, x - self.wire // 2, bottom, x + self.wire // 2 + self.pitch // 2 - self.space, top)
        self.label(net, x, (bottom + top) // 2)
        return x

    def input_bar(self, net, y, bottom, top):
        """A contact on the net's first gate and a Metal1 bar across the band, as the net's pin"""
        xs = self.gate_columns(net)
        if not xs:
            raise GeneratorError("the wiring puts the pin %s on a gate, but no gate carries %s" % (net, net))
        pad = self.metal_pad
        self.poly_contact(net, xs[0], y)
        self.metal(net, xs[0] - pad // 2, bottom, xs[0] + pad // 2, top)
        self.label(net, xs[0], y)
        return xs[0]

    # The finished drawing

    def draw_gates(self):
        # Draw each gate, and cut it between the rows where its nmos and pmos nets differ
        rules = self.rules
        bottom, top = self.nmos_low - rules.nm("Gat_c"), self.pmos_high + rules.nm("Gat_c")
        for j, x in enumerate(self.gates):
            ends = {"nmos": self.nmos_low + self.slots["nmos"][j].width + rules.nm("Gat_c"),
                    "pmos": self.pmos_high - self.slots["pmos"][j].width - rules.nm("Gat_c")}
            nmos, pmos = self.gate_nets["nmos"][j], self.gate_nets["pmos"][j]
            left, right = x - self.gate // 2, x + self.gate // 2
            if nmos == pmos:
                self.box("GatPoly", nmos, left, bottom, right, top)
                continue

            # Run each piece to the furthest GatPoly of its own net over the gate line
            line = db.Region(db.Box(left, bottom, right, top))
            reach = {}
            for row, net in (("nmos", nmos), ("pmos", pmos)):
                over = self.shapes["GatPoly"].get(net, db.Region()) & line
                boxes = [polygon.bbox() for polygon in over.each()]
                ys = [box.top for box in boxes] if row == "nmos" else [box.bottom for box in boxes]
                reach[row] = max([ends[row]] + ys) if row == "nmos" else min([ends[row]] + ys)
            names = "%s (%s) and %s (%s)" % (self.slots["nmos"][j].device.name, nmos,
                                             self.slots["pmos"][j].device.name, pmos)
            if reach["pmos"] - reach["nmos"] < rules.nm("Gat_b"):
                raise GeneratorError("the gate line of %s must be cut between the rows, but its pieces' contacts"
                                     " leave %d nm, less than Gat.b" % (names, reach["pmos"] - reach["nmos"]))
            self.box("GatPoly", nmos, left, bottom, right, reach["nmos"])
            self.box("GatPoly", pmos, left, reach["pmos"], right, top)

    def check_band(self):
        # Refuse an output inverter's input whose contacts find no room between the rows
        if self.high_limit - self.low < 2 * (self.wire + self.space) + self.poly_pad:
            raise GeneratorError("the band between the rows (%d to %d nm) has no room for an input contact"
                                 % (self.low, self.high_limit))

    def check_clearance(self):
        # Refuse GatPoly wiring within Gat.d of the diffusion, and a contact on it within Cnt.e
        rules = self.rules
        activ = self.activ.merged()
        for layer, rule in (("GatPoly", "Gat_d"), ("Cont", "Cnt_e")):
            for net, region in sorted(self.shapes[layer].items()):
                wiring = region.merged()
                if layer == "Cont":
                    wiring = wiring.not_inside(activ)
                close = wiring.separation_check(activ, rules.nm(rule))
                over = wiring & activ
                if not close.is_empty() or not over.is_empty():
                    box = close.bbox() if not close.is_empty() else over.bbox()
                    raise GeneratorError("%s of %s comes within %s of the diffusion near (%.3f, %.3f) um"
                                         % ("a contact on GatPoly" if layer == "Cont" else "GatPoly", net,
                                            rule.replace("_", "."), box.center().x / 1000, box.center().y / 1000))

    def check_shorts(self):
        # Refuse shapes of two nets that touch on one layer
        for layer in NET_LAYERS:
            regions = {net: region.merged() for net, region in self.shapes[layer].items()}
            for first, second in itertools.combinations(sorted(regions), 2):
                touching = regions[first].interacting(regions[second])
                if not touching.is_empty():
                    box = touching.bbox()
                    raise GeneratorError("%s of %s and %s would touch near (%.3f, %.3f) um"
                                         % (layer, first, second, box.center().x / 1000, box.center().y / 1000))

    def terminals(self):
        """Every place that a net must reach, with a name for the refusal"""
        found = {}
        for row in ROWS:
            y = self.contact_y[row]
            for k, (x, net) in enumerate(zip(self.columns, self.column_nets[row])):
                contacts = self.shapes["Cont"].get(net, db.Region()).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
                if contacts.is_empty():
                    continue
                found.setdefault(net, []).append(("the diffusion of %s" % self.column_devices(row, k), "Metal1", x, y,
                                                  (row, self.node(row, k))))
        for j, x in enumerate(self.gates):
            for row in ROWS:
                net = self.gate_nets[row][j]
                y = self.nmos_low if row == "nmos" else self.pmos_high
                found.setdefault(net, []).append(("the gate of %s" % self.slots[row][j].device.name, "GatPoly", x, y,
                                                  None))
        for net, x, y in self.labels:
            found.setdefault(net, []).append(("the pin %s" % net, "Metal1", x, y, None))
        for net, x, y in self.probes:
            found.setdefault(net, []).append(("the probe %s" % net, "Metal1", x, y, None))
        return found

    def column_devices(self, row, k):
        # Name the devices beside a diffusion column
        names = []
        for j, left in enumerate(self.left_column):
            if k in (left, left + 1) and self.slots[row][j].device.name not in names:
                names.append(self.slots[row][j].device.name)
        return " and ".join(names)

    def check_opens(self):
        # Refuse a net whose shapes leave any of its terminals apart
        pieces = []
        for layer in ("GatPoly", "Metal1"):
            for net, region in self.shapes[layer].items():
                for polygon in region.merged().each():
                    pieces.append((layer, net, db.Region(polygon)))
        parent = list(range(len(pieces)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        def union(i, j):
            parent[find(i)] = find(j)

        # Join GatPoly and Metal1 through contacts, and each supply through its rail
        for net, contacts in self.shapes["Cont"].items():
            for contact in contacts.merged().each():
                touched = [i for i, (layer, owner_net, region) in enumerate(pieces)
                           if owner_net == net and not region.interacting(db.Region(contact)).is_empty()]
                for i in touched[1:]:
                    union(touched[0], i)
        rails = {"VSS": self.template.vss_rail[1], "VDD": self.template.vdd_rail[0]}
        for net, edge in rails.items():
            strapped = [i for i, (layer, owner_net, region) in enumerate(pieces)
                        if layer == "Metal1" and owner_net == net
                        and (region.bbox().bottom <= edge if net == "VSS" else region.bbox().top >= edge)]
            for i in strapped[1:]:
                union(strapped[0], i)

        # Find each terminal's piece, and join the contacts of one diffusion through its Activ
        for net, places in sorted(self.terminals().items()):
            found, nodes = [], {}
            for description, layer, x, y, node in places:
                point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
                hits = [i for i, (piece_layer, owner_net, region) in enumerate(pieces)
                        if piece_layer == layer and owner_net == net and not region.interacting(point).is_empty()]
                if not hits:
                    if len(places) > 1 or layer == "Metal1":
                        raise GeneratorError("the wiring does not reach %s, on net %s; the committed wiring cannot"
                                             " hold this netlist" % (description, net))
                    continue
                found.append((description, hits[0]))
                if node is not None:
                    union(nodes.setdefault(node, hits[0]), hits[0])
            groups = {}
            for description, hit in found:
                part = groups.setdefault(find(hit), [])
                if description not in part:
                    part.append(description)
            if len(groups) > 1:
                parts = sorted(groups.values(), key=lambda part: (len(part), part))
                raise GeneratorError("net %s is drawn in %d pieces (%s); the committed wiring cannot hold this netlist"
                                     % (net, len(parts), "; ".join(", ".join(part) for part in parts)))

    def check_pins(self):
        # Insist on one pin for every signal port, each on its own net's Metal1
        named = [net for net, _, _ in self.labels]
        for port in self.ports:
            if port in SUPPLIES.values():
                continue
            if named.count(port) != 1:
                raise GeneratorError("the wiring gives the port %s %d pins, not one" % (port, named.count(port)))
        for net in named:
            if net not in self.ports:
                raise GeneratorError("the wiring labels %s, which is not a port of the schematic" % net)

        # Insist on one probe for an inner net, and none for a port
        probed = [net for net, _, _ in self.probes]
        for net in probed:
            if net in self.ports:
                raise GeneratorError("the wiring probes %s, which is a port and has its pin" % net)
            if net not in self.nets:
                raise GeneratorError("the wiring probes %s, which is no net of the schematic" % net)
            if probed.count(net) != 1:
                raise GeneratorError("the wiring probes %s %d times, not once" % (net, probed.count(net)))

    def layout(self):
        """Check the nets and write the shapes, labels and outline into a new layout"""
        self.check_clearance()
        self.draw_gates()
        self.check_shorts()
        self.check_pins()
        self.check_opens()
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        cell.shapes(layout.layer(*self.layers("Activ"))).insert(self.activ.merged())
        for layer in NET_LAYERS:
            merged = db.Region()
            for region in self.shapes[layer].values():
                merged += region
            cell.shapes(layout.layer(*self.layers(layer))).insert(merged.merged())
        text = layout.layer(*self.layers("Metal1", "text"))
        for net, x, y in self.labels:
            cell.shapes(text).insert(db.Text(net, db.Trans(x, y)))
        cell.shapes(layout.layer(*self.layers("prBoundary", "boundary"))).insert(db.Box(0, 0, self.width, self.template.height))
        return layout


def draw(cell, schematic, generator, rules, layers, template, offset):
    """Lay out a cell from its schematic and its layout.py, in lclayout's frame

    Returns the layout and the inner nets that layout.py labels for the benches, as
    (net, x, y).
    """
    ports, devices = read_devices(schematic, cell)
    for name, device in sorted(devices.items()):
        if device.length != rules.nm("Gat_a"):
            raise GeneratorError("%s has a gate length of %d nm; the layout draws every gate at Gat.a, %d nm"
                                 % (name, device.length, rules.nm("Gat_a")))
    spec = importlib.util.spec_from_file_location("esmaj_generator_" + cell, generator)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for key in ("NMOS", "PMOS"):
        if not isinstance(getattr(module, key, None), tuple):
            raise GeneratorError("%s has no device order %s" % (generator, key))
    gaps = getattr(module, "GAPS", {})
    if not isinstance(gaps, dict):
        raise GeneratorError("%s gives GAPS that is no table of device names and widths" % generator)
    flips = getattr(module, "FLIPS", ())
    if not isinstance(flips, tuple):
        raise GeneratorError("%s gives FLIPS that is no tuple of device names" % generator)
    sketch = Sketch(cell, ports, devices, {"nmos": module.NMOS, "pmos": module.PMOS}, rules, layers, template, offset,
                    gaps, flips)
    module.draw(sketch)
    return sketch.layout(), list(sketch.probes)
