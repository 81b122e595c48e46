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
BASELINE = "nand_tmr_voter"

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

    lines += [
        ".control",
        "save " + " ".join(saved),
        f"option temp={condition.temp}",
        f"tran 1p {5.05 * slot:.6g} 0 {MAX_STEP:.6g}",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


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
    text = text.rstrip() + "\n" + kit_definitions([load])
    body, names = deck(cell, condition, text, candidates, load)
    figures = spice.run(body, folder, names)
    return {tag: judge(cell, condition, figures, tag) for tag in candidates}
