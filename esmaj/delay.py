"""Delay bench of the sizing sweep"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from esmaj import spice

LOAD_CELL = "sg13g2_inv_1"
LOAD_COUNT = 4
SLEW = 60e-12
RAMP = SLEW / 0.8
MAX_STEP = 10e-12
SLOTS = {"tt": 1.0e-9, "ss": 2.0e-9}
SETTLED = 0.1
HELD = 0.1
CLAMP = 0.1
RELEASE_STEPS = 8
BASELINE = "nand_tmr_voter"

# Levels of D and GATE in each slot of a latch's run. D rises and falls while GATE
# is high, then GATE opens the latch twice on a D that changed while it was low.
LATCH_SLOTS = ((0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1))

# Three sg13g2_nand2_1 into one sg13g2_nand3_1, the TMR voter of the kit's cells
BASELINE_NETLIST = """\
.SUBCKT nand_tmr_voter X A B C VDD VSS
xab nab A B VDD VSS sg13g2_nand2_1
xbc nbc B C VDD VSS sg13g2_nand2_1
xac nac A C VDD VSS sg13g2_nand2_1
xvote X nab nbc nac VDD VSS sg13g2_nand3_1
.ENDS
"""
BASELINE_PORTS = {
    "sg13g2_nand2_1": ("Y", "A", "B", "VDD", "VSS"),
    "sg13g2_nand3_1": ("Y", "A", "B", "C", "VDD", "VSS"),
}


@dataclass(frozen=True)
class Arc:
    pin: str
    rise_side: tuple[tuple[str, int], ...]
    fall_side: tuple[tuple[str, int], ...]

    @property
    def name(self) -> str:
        side = "".join(f"{pin.lower()}{level}" for pin, level in self.rise_side)
        return f"{self.pin.lower()}_{side}"


@dataclass(frozen=True)
class Delays:
    """Figures of one candidate at one corner, in seconds, farads and amperes"""
    worst: float
    worst_arc: str
    capacitance: float
    fault_current: float
    arcs: tuple[tuple[str, float], ...] = ()


def arcs(cell) -> tuple[Arc, ...]:
    # Every input with the other inputs at levels that make the output follow it
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        if cell.kind == "voter":
            for levels in itertools.product((0, 1), repeat=len(others)):
                if sum(levels) == len(cell.inputs) // 2:
                    side = tuple(zip(others, levels))
                    found.append(Arc(pin, side, side))
        else:
            found.append(Arc(pin, tuple((o, 1) for o in others), tuple((o, 0) for o in others)))
    return tuple(found)


def latch_levels() -> list[int]:
    # Follow D while GATE is high and hold it while GATE is low, from Q low
    levels, q = [], 0
    for data, gate in LATCH_SLOTS:
        q = data if gate else q
        levels.append(q)
    return levels


def latch_edges() -> list[tuple[int, int, str, str]]:
    # Take each slot where Q moves, with the one pin that moved at its start
    edges, levels = [], latch_levels()
    for k in range(1, len(LATCH_SLOTS)):
        if levels[k] == levels[k - 1]:
            continue
        moved = [j for j in range(2) if LATCH_SLOTS[k][j] != LATCH_SLOTS[k - 1][j]]
        if len(moved) != 1:
            raise ValueError(f"slot {k} of the latch's run moves {len(moved)} pins, not one")
        j = moved[0]
        edges.append((k, j, "rise" if LATCH_SLOTS[k][j] else "fall", "rise" if levels[k] else "fall"))
    return edges


def clamps(instance: str, levels: dict[str, int], ramp: str) -> list[str]:
    """Sources that hold each storage node at its level until the ramp reaches VDD

    Each source is a conductance of CLAMP siemens to the level, scaled down to
    nothing as v(ramp) rises from 0 to VDD, so that a DC sweep of the ramp reaches
    the stored state by continuation. A .nodeset is not enough, because ngspice
    drops it when it falls back to gmin stepping and the latches then settle anywhere.
    """
    lines = []
    for node, level in levels.items():
        net = f"{instance}.{node.lower()}"
        lines.append(f"bhold_{instance}_{node.lower()} {net} 0 i={CLAMP:g}*max(0,1-v({ramp})/v(vdd))"
                     f"*(v({net})-{level}*v(vdd))")
    return lines


def check_held(cell, label: str, levels: dict[str, int], stored: dict[str, float], condition):
    """Refuse a state whose storage node left its level, since the latch did not hold"""
    if set(stored) != set(levels):
        raise spice.SimulationError(f"{cell.name} {label}: storage nodes {sorted(stored)} are not {sorted(levels)}")
    for node, level in levels.items():
        if abs(stored[node] - level * condition.vdd) > HELD * condition.vdd:
            raise spice.SimulationError(
                f"{cell.name} {label}: {node} was at {stored[node]:.3f} V, not within {HELD:.0%} of"
                f" {level * condition.vdd:.2f} V, so the latch did not hold at {condition.label}")


def kit_netlist() -> Path:
    return spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def connect(subcircuit: spice.Subcircuit, name: str, nets: dict[str, str]) -> str:
    # Connect the ports by name
    order = []
    for port in subcircuit.ports:
        if port.upper() not in nets:
            raise spice.SimulationError(f"port {port} of {subcircuit.name} has no net in the bench")
        order.append(nets[port.upper()])
    return f"{name} {' '.join(order)} {subcircuit.name}"


def waveform(levels: list[int], slot: float, vdd: float) -> str:
    # Hold each level for a slot, with a ramp at each change
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * slot
            points += [(start, levels[k - 1] * vdd), (start + RAMP, levels[k] * vdd)]
    if len(points) == 1:
        return f"dc {levels[0] * vdd:g}"
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(cell, condition, definitions: str, candidates: dict[str, spice.Subcircuit],
         load: spice.Subcircuit) -> tuple[str, list[str]]:
    """One transient over every arc of every candidate at one corner"""
    vdd, slot = condition.vdd, SLOTS[condition.process]
    half = vdd / 2
    lines = [
        f"{cell.name} delays at {condition.label}",
        spice.model_lines(condition.process).rstrip(),
        definitions.rstrip(),
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]

    # Give each copy its own supply and sources, and four load inverters
    # The slots are: side to its rising level, the pin rises, side to its falling level,
    # the pin falls, and a last slot to settle.
    saved, names = [], []
    measures = []
    for tag, subcircuit in candidates.items():
        for k, arc in enumerate(arcs(cell)):
            copy = f"{tag}_{k}"
            rise, fall = dict(arc.rise_side), dict(arc.fall_side)
            nets = {"VDD": f"vdd_{copy}", "VSS": "vss", cell.output: f"out_{copy}"}
            lines.append(f"vdd_{copy} vdd_{copy} 0 {vdd}")
            for pin in cell.inputs:
                if pin == arc.pin:
                    levels = [0, 0, 1, 1, 0]
                else:
                    levels = [fall[pin], rise[pin], rise[pin], fall[pin], fall[pin]]
                nets[pin] = f"in_{pin.lower()}_{copy}"
                lines.append(f"v{pin.lower()}_{copy} {nets[pin]} 0 {waveform(levels, slot, vdd)}")
            lines.append(connect(subcircuit, f"x{copy}", nets))
            for j in range(LOAD_COUNT):
                load_nets = {"Y": f"y{j}_{copy}", "A": f"out_{copy}", "VDD": "vdd", "VSS": "vss"}
                lines.append(connect(load, f"xload{j}_{copy}", load_nets))

            # Measure both delays, the levels before each edge, the fault current and the input charge
            pin_net, out = nets[arc.pin], f"out_{copy}"
            saved += [f"v({pin_net})", f"v({out})", f"i(vdd_{copy})", f"i(v{arc.pin.lower()}_{copy})"]
            for edge, start in (("rise", 2 * slot), ("fall", 4 * slot)):
                measures.append(f"meas tran d{edge}_{copy} trig v({pin_net}) val={half:g} {edge}=1 td={start - slot / 2:.6g}"
                                f" targ v({out}) val={half:g} {edge}=1 td={start - slot / 2:.6g}")
            for label, time in (("start", slot), ("low", 2 * slot), ("high", 4 * slot), ("end", 5 * slot)):
                measures.append(f"meas tran v{label}_{copy} find v({out}) at={time:.6g}")
            for label, time in (("low", 2 * slot), ("high", 4 * slot)):
                measures.append(f"meas tran i{label}_{copy} avg i(vdd_{copy}) from={time - slot / 4:.6g} to={time:.6g}")
            measures.append(f"meas tran q_{copy} integ i(v{arc.pin.lower()}_{copy}) from={2 * slot:.6g} to={3 * slot:.6g}")
            names += [f"{figure}_{copy}" for figure in
                      ("drise", "dfall", "vstart", "vlow", "vhigh", "vend", "ilow", "ihigh", "q")]

    lines += transient_control(saved, condition.temp, 5.05 * slot, measures)
    return "\n".join(lines) + "\n", names


def transient_control(saved: list[str], temp: float, stop: float, measures: list[str],
                      step: float = MAX_STEP) -> list[str]:
    """The control block of a deck: the saved vectors, one transient to stop and its measures"""
    return [".control", "save " + " ".join(saved), f"option temp={temp}", f"tran 1p {stop:.6g} 0 {step:.6g}",
            *measures, ".endc", ".end"]


def latch_deck(cell, condition, definitions: str, candidates: dict[str, spice.Subcircuit],
               load: spice.Subcircuit) -> tuple[str, list[str]]:
    """One transient over both arcs of D and of GATE for every candidate latch at one corner"""
    vdd, slot = condition.vdd, SLOTS[condition.process]
    half = vdd / 2
    data, gate = cell.inputs
    lines = [
        f"{cell.name} delays at {condition.label}",
        spice.model_lines(condition.process).rstrip(),
        definitions.rstrip(),
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]

    # Give each candidate its own sources and four load inverters
    saved, names, measures = [], [], []
    for tag, subcircuit in candidates.items():
        pins = {pin: f"in_{pin.lower()}_{tag}" for pin in cell.inputs}
        out = f"out_{tag}"
        for j, pin in enumerate(cell.inputs):
            levels = [slot_levels[j] for slot_levels in LATCH_SLOTS]
            lines.append(f"v{pin.lower()}_{tag} {pins[pin]} 0 {waveform(levels, slot, vdd)}")
        lines.append(connect(subcircuit, f"x{tag}", {**pins, cell.output: out, "VDD": "vdd", "VSS": "vss"}))
        for j in range(LOAD_COUNT):
            lines.append(connect(load, f"xload{j}_{tag}", {"Y": f"y{j}_{tag}", "A": out, "VDD": "vdd", "VSS": "vss"}))
        saved += [f"v({pins[data]})", f"v({pins[gate]})", f"v({out})",
                  f"i(v{data.lower()}_{tag})", f"i(v{gate.lower()}_{tag})"]

        # Measure each delay and the charge that its pin's source delivers over its slot
        for k, j, pin_edge, out_edge in latch_edges():
            pin, start = cell.inputs[j], k * slot
            measures.append(f"meas tran d{k}_{tag} trig v({pins[pin]}) val={half:g} {pin_edge}=1 td={start - slot / 2:.6g}"
                            f" targ v({out}) val={half:g} {out_edge}=1 td={start - slot / 2:.6g}")
            names.append(f"d{k}_{tag}")
            if pin_edge == "rise":
                measures.append(f"meas tran q{k}_{tag} integ i(v{pin.lower()}_{tag}) from={start:.6g} to={start + slot:.6g}")
                names.append(f"q{k}_{tag}")

        # Read Q at the end of every slot
        for k in range(len(LATCH_SLOTS)):
            measures.append(f"meas tran v{k}_{tag} find v({out}) at={(k + 1) * slot:.6g}")
            names.append(f"v{k}_{tag}")

    lines += transient_control(saved, condition.temp, (len(LATCH_SLOTS) + 0.05) * slot, measures)
    return "\n".join(lines) + "\n", names


def fault_deck(cell, condition, definitions: str, candidates: dict[str, spice.Subcircuit]) -> tuple[str, list[str]]:
    """Static levels of every candidate latch holding with its first latch wrong, each way"""
    vdd = condition.vdd
    data, gate = cell.inputs
    lines = [
        f"{cell.name} static current with one latch wrong at {condition.label}",
        spice.model_lines(condition.process).rstrip(),
        definitions.rstrip(),
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]

    # Give each copy its own supply, with D at the wrong latch's level from the shared one
    reads = []
    for tag, subcircuit in candidates.items():
        for majority in (0, 1):
            copy = f"{tag}_{majority}"
            levels = {node: majority for node in cell.storage}
            levels[cell.storage[0]] = 1 - majority
            nets = {data: "vss" if majority else "vdd", gate: "vss", cell.output: f"out_{copy}",
                    "VDD": f"vdd_{copy}", "VSS": "vss"}
            lines += [f"vdd_{copy} vdd_{copy} 0 {vdd}", connect(subcircuit, f"x{copy}", nets),
                      *clamps(f"x{copy}", levels, "release")]
            reads += [(f"i_{copy}", f"i(vdd_{copy})"), (f"out_{copy}", f"v(out_{copy})")]
            reads += [(f"stored_{copy}_{node.lower()}", f"v(x{copy}.{node.lower()})") for node in cell.storage]
    # Release the clamps in steps and read the last point
    lines += ["vrelease release 0 0", ".control", f"option temp={condition.temp}",
              f"dc vrelease 0 {vdd} {vdd / RELEASE_STEPS:.6g}", "let last = length(v(release)) - 1"]
    for name, vector in reads:
        lines += [f"let {name} = {vector}[last]", f"print {name}"]
    lines += [".endc", ".end"]
    names = [name for name, _ in reads]
    return "\n".join(lines) + "\n", names


def judge_latch(cell, condition, figures: dict[str, float], currents: dict[str, float], tag: str) -> Delays:
    """Worst delay, largest input capacitance and largest fault current of one candidate latch"""
    vdd = condition.vdd

    # Refuse a run whose Q was not at its level at the end of a slot
    for k, level in enumerate(latch_levels()):
        value = figures[f"v{k}_{tag}"]
        if abs(value - level * vdd) > SETTLED * vdd:
            raise spice.SimulationError(
                f"{cell.name}: Q was {value:.3f} V at the end of slot {k}, not within {SETTLED:.0%} of"
                f" {level * vdd:.2f} V, at {condition.label}")

    # Take the delays and the charges
    delays, capacitances = [], []
    for k, j, pin_edge, out_edge in latch_edges():
        label = f"{cell.inputs[j].lower()} {out_edge}"
        value = figures[f"d{k}_{tag}"]
        if value <= 0:
            raise spice.SimulationError(f"{cell.name} {label}: delay {value:.3g} s is not positive")
        delays.append((value, label))
        if pin_edge == "rise":
            charge = -figures[f"q{k}_{tag}"]
            if charge <= 0:
                raise spice.SimulationError(f"{cell.name} {label}: {cell.inputs[j]} drew {charge:.3g} C on its rising edge")
            capacitances.append(charge / vdd)

    # Hold each fault copy to its stored levels and a right Q
    fault = []
    for majority in (0, 1):
        copy = f"{tag}_{majority}"
        levels = {node: majority for node in cell.storage}
        levels[cell.storage[0]] = 1 - majority
        stored = {node: currents[f"stored_{copy}_{node.lower()}"] for node in cell.storage}
        check_held(cell, f"with {cell.storage[0]} wrong", levels, stored, condition)
        if abs(currents[f"out_{copy}"] - majority * vdd) > SETTLED * vdd:
            raise spice.SimulationError(f"{cell.name}: Q was {currents[f'out_{copy}']:.3f} V with {cell.storage[0]}"
                                        f" wrong, not {majority * vdd:.2f} V, at {condition.label}")
        fault.append(-currents[f"i_{copy}"])

    worst, worst_arc = greatest(delays)
    return Delays(worst, worst_arc, max(capacitances), max(fault), tuple((label, value) for value, label in delays))


def judge(cell, condition, figures: dict[str, float], tag: str) -> Delays:
    """Worst delay, largest input capacitance and largest fault current of one candidate"""
    vdd = condition.vdd
    delays, capacitances, currents = [], [], []
    for k, arc in enumerate(arcs(cell)):
        copy = f"{tag}_{k}"
        value = {name: figures[f"{name}_{copy}"] for name in
                 ("drise", "dfall", "vstart", "vlow", "vhigh", "vend", "ilow", "ihigh", "q")}

        # Refuse a copy whose output was not at its rail before each edge
        for label, level, moment in (("vstart", 0, "before the side inputs move"), ("vlow", 0, "before the input rises"),
                                     ("vhigh", 1, "before the input falls"), ("vend", 0, "at the end of the run")):
            if abs(value[label] - level * vdd) > SETTLED * vdd:
                raise spice.SimulationError(
                    f"{cell.name} {arc.name}: the output was {value[label]:.3f} V {moment}, not within"
                    f" {SETTLED:.0%} of {level * vdd:.2f} V, at {condition.label}")

        # Refuse a delay that is not positive or a charge the source did not deliver
        for edge in ("drise", "dfall"):
            if value[edge] <= 0:
                raise spice.SimulationError(f"{cell.name} {arc.name}: {edge[1:]} delay {value[edge]:.3g} s is not positive")
            delays.append((value[edge], f"{arc.name} {edge[1:]}"))
        charge = -value["q"]
        if charge <= 0:
            raise spice.SimulationError(f"{cell.name} {arc.name}: the input drew {charge:.3g} C on its rising edge")
        capacitances.append(charge / vdd)
        currents += [-value["ilow"], -value["ihigh"]]

    worst, worst_arc = greatest(delays)
    return Delays(worst, worst_arc, max(capacitances), max(currents), tuple((label, value) for value, label in delays))


def greatest(rows):
    # Pick the greatest value, the first one on a tie
    best = None
    for value, label in rows:
        if best is None or value > best[0]:
            best = (value, label)
    if best is None:
        raise ValueError("no delays to compare")
    return best


def kit_subcircuit(netlists: list[Path], name: str) -> spice.Subcircuit:
    # Take the first netlist that holds the cell
    for netlist in netlists:
        try:
            return spice.read_subcircuit(netlist, name)
        except (OSError, spice.SimulationError):
            continue
    raise spice.SimulationError(f"no netlist of {' '.join(map(str, netlists))} holds {name}")


def kit_definitions(subcircuits) -> str:
    return spice.to_ngspice("".join(subcircuit.text() for subcircuit in subcircuits))


def baseline(netlists: list[Path]) -> tuple[spice.Subcircuit, str]:
    """The NAND TMR voter and the definitions of its kit cells"""
    cells = [kit_subcircuit(netlists, name) for name in BASELINE_PORTS]
    for subcircuit, ports in zip(cells, BASELINE_PORTS.values()):
        found = tuple(port.upper() for port in subcircuit.ports)
        if found != ports:
            raise spice.SimulationError(f"{subcircuit.name} has ports {' '.join(found)}, not {' '.join(ports)}")
    body = spice.Subcircuit(BASELINE, ("X", "A", "B", "C", "VDD", "VSS"),
                            tuple(BASELINE_NETLIST.splitlines()[1:-1]))
    return body, kit_definitions(cells)


def measure(cell, condition, candidates: dict[str, spice.Subcircuit], kit_cells: list[Path],
            folder: Path, support: str = "") -> dict[str, Delays]:
    """Run one deck and judge every candidate in it

    support holds the definitions of any subcircuit that the candidates instantiate.
    """
    load = kit_subcircuit(kit_cells, LOAD_CELL)
    text = spice.to_ngspice("".join(c.text() for c in candidates.values())) + support
    if cell.kind == "latch":
        # Stop before ngspice, which would make a floating node of a storage node that a netlist does not name
        for subcircuit in candidates.values():
            missing = [node.lower() for node in cell.storage if node.lower() not in subcircuit.nodes]
            if missing:
                raise spice.SimulationError(f"node {', '.join(missing)} is not in {subcircuit.name}")
        body, names = fault_deck(cell, condition, text, candidates)
        currents = spice.run(body, Path(folder) / "fault", names)
        body, names = latch_deck(cell, condition, text.rstrip() + "\n" + kit_definitions([load]), candidates, load)
        figures = spice.run(body, Path(folder) / "transient", names)
        return {tag: judge_latch(cell, condition, figures, currents, tag) for tag in candidates}
    text = text.rstrip() + "\n" + kit_definitions([load])
    body, names = deck(cell, condition, text, candidates, load)
    figures = spice.run(body, folder, names)
    return {tag: judge(cell, condition, figures, tag) for tag in candidates}
