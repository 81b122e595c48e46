"""Schematic sizing sweep"""

import argparse
import functools
import itertools
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from esmaj import delay, generator, spice
from esmaj.tech import sg13g2_lclayout
from esmaj.tech import template as cell_template
from esmaj.tech.rules import LayerTable, RuleTable

ROOT = Path(__file__).resolve().parents[1]
VOLTAGES = (1.08, 1.20, 1.32)
TEMPERATURES = (-40, 25, 125)
DC_STEP = 0.01
RAMP_STEPS = 8
CHUNK = 12
WIDTH_BANDS = {"nmos": (0.30, 0.74), "pmos": (0.30, 1.12)}
ROLES = ("input_nmos", "input_pmos", "output_nmos", "output_pmos")
FEEDBACK_ROLES = ("feedback_nmos", "feedback_pmos")
DELAY_CHUNK = 8
HYSTERESIS_FLOOR = 0.050

# Widths in um that the rows allow, the bands of a Schmitt voter's grid and of a
# latch's voter inputs; the cell's generator decides the rest
SCHMITT_BANDS = {"nmos": (0.30, 0.96), "pmos": (0.30, 1.24)}


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: int

    @property
    def label(self) -> str:
        return f"{self.process} {self.vdd:.2f} V {self.temp} C"


CONDITIONS = tuple(
    Condition(process, vdd, temp)
    for process in spice.PROCESSES
    for vdd in VOLTAGES
    for temp in TEMPERATURES
)
DELAY_CORNERS = (Condition("tt", 1.20, 25), Condition("ss", 1.08, 125))


@dataclass(frozen=True)
class State:
    name: str
    levels: dict[str, int]
    side: str
    start: int | None = None

    def nets(self) -> dict[str, str]:
        # Ramp the inputs that leave the start level, so that a held state is reached by continuation
        nets = {}
        for pin, level in self.levels.items():
            if self.start is None or level == self.start:
                nets[pin] = "vdd" if level else "vss"
            else:
                nets[pin] = "up" if level else "down"
        return nets


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    inputs: tuple[str, ...]
    output: str
    schmitt: bool = False
    storage: tuple[str, ...] = ()

    @property
    def roles(self) -> tuple[str, ...]:
        return ROLES + FEEDBACK_ROLES if self.schmitt else ROLES

    @property
    def states(self) -> tuple[State, ...]:
        if self.kind == "voter":
            return self._voter_states(self.inputs)
        if self.kind == "latch":
            return self._voter_states(self.storage)
        return self._celement_states()

    def pins(self, state: State) -> dict[str, str]:
        if self.kind != "latch":
            return state.nets()

        # Hold the latch with D at the wrong latch's level, so that the
        # transmission gates of the two others leak against their value
        data, gate = self.inputs
        values = list(state.levels.values())
        wrong = min(set(values), key=values.count)
        return {data: "vdd" if wrong else "vss", gate: "vss"}

    def _voter_states(self, nodes: tuple[str, ...]) -> tuple[State, ...]:
        # One wrong input or latch against the others, each way
        states = []
        for wrong in nodes:
            low = {pin: int(pin != wrong) for pin in nodes}
            high = {pin: int(pin == wrong) for pin in nodes}
            states.append(State(f"low_{wrong.lower()}", low, "low"))
            states.append(State(f"high_{wrong.lower()}", high, "high"))
        return tuple(states)

    def _celement_states(self) -> tuple[State, ...]:
        # Every input state, and both stored states where the inputs differ
        states = []
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, values))
            tag = "".join(f"{pin.lower()}{value}" for pin, value in levels.items())
            if all(values):
                states.append(State(f"low_{tag}", levels, "low"))
            elif not any(values):
                states.append(State(f"high_{tag}", levels, "high"))
            else:
                states.append(State(f"low_{tag}_hold", levels, "low", start=1))
                states.append(State(f"high_{tag}_hold", levels, "high", start=0))
        return tuple(states)


CELLS = {
    "esmaj_atmr_1": Cell("esmaj_atmr_1", "voter", ("A", "B", "C"), "X"),
    "esmaj_cel2_1": Cell("esmaj_cel2_1", "celement", ("A", "B"), "Q"),
    "esmaj_atmrst_1": Cell("esmaj_atmrst_1", "voter", ("A", "B", "C"), "X", schmitt=True),
    "esmaj_atmrl_1": Cell("esmaj_atmrl_1", "latch", ("D", "GATE"), "Q", storage=("N1", "N2", "N3")),
}


@dataclass(frozen=True)
class Levels:
    low: float
    low_state: str
    high: float
    high_state: str
    switch: float
    lower: float | None = None

    @property
    def margin(self) -> float:
        # Read a Schmitt output from the opposite state, where the low level
        # must pass the lower switching point and the high level the upper one
        lower = self.switch if self.lower is None else self.lower
        return min(lower - self.low, self.high - self.switch)

    @property
    def hysteresis(self) -> float:
        if self.lower is None:
            raise ValueError("an output without a lower switching point has no hysteresis")
        return self.switch - self.lower


@dataclass
class Candidate:
    widths: dict[str, float]
    margin: float
    condition: Condition
    delays: dict[str, delay.Delays] = field(default_factory=dict)
    hysteresis: float | None = None
    hysteresis_condition: Condition | None = None

    @property
    def input_width(self) -> float:
        return round(self.widths["input_nmos"] + self.widths["input_pmos"], 2)

    def worst(self, process: str) -> float:
        if process not in self.delays:
            raise ValueError(f"candidate {self.label} has no delay at {process}")
        return self.delays[process].worst

    @property
    def label(self) -> str:
        return " ".join(f"{key}={width:.2f}" for key, width in self.widths.items())


def least_margin(rows):
    # Pick the row with the least value, the first one on a tie
    worst = None
    for key, margin in rows:
        if worst is None or margin < worst[1]:
            worst = (key, margin)
    if worst is None:
        raise ValueError("no figures to compare")
    return worst


def combine(cell: Cell, qb: dict[str, float], switch: float, lower: float | None = None) -> Levels:
    if cell.schmitt != (lower is not None):
        raise ValueError(f"{cell.name} needs {'both switching points' if cell.schmitt else 'one switching point'}")

    # Take the worst level on each side
    lows = [(qb[state.name], state.name) for state in cell.states if state.side == "low"]
    highs = [(qb[state.name], state.name) for state in cell.states if state.side == "high"]
    low, low_state = max(lows)
    high, high_state = min(highs)
    return Levels(low, low_state, high, high_state, switch, lower)


def role(cell: Cell, device: spice.Device, node: str) -> str:
    # Count a device gated by the output as feedback only in a Schmitt voter,
    # so that the Q-gated stacks of the C-element stay input devices
    gate = device.gate.lower()
    if cell.schmitt and gate == cell.output.lower():
        stage = "feedback"
    elif gate == node:
        stage = "output"
    elif cell.kind == "latch" and node not in (device.drain.lower(), device.source.lower()):
        # Leave the latches' own devices, which do not drive the inner node, out of the sweep
        stage = "latch"
    else:
        stage = "input"
    kind = "nmos" if "nmos" in device.model else "pmos"
    return f"{stage}_{kind}"


def resize(cell: Cell, subcircuit: spice.Subcircuit, name: str, node: str,
           widths: dict[str, float]) -> spice.Subcircuit:
    # Rewrite the widths of the devices whose role is given
    lines = []
    for line in subcircuit.lines:
        if spice.is_mos_line(line):
            width = widths.get(role(cell, spice.parse_device(line), node))
            if width is not None:
                line = set_width(line, width)
        lines.append(line)
    return spice.Subcircuit(name, subcircuit.ports, tuple(lines))


def set_width(line: str, width: float) -> str:
    new, count = re.subn(r"(?i)\bw=\S+", f"w={width:.2f}u", line, count=1)
    if count != 1:
        raise ValueError(f"no width on {line!r}")
    return new


def instance(cell: Cell, subcircuit: spice.Subcircuit, name: str, inputs: dict[str, str], output: str) -> str:
    nets = {**inputs, cell.output: output, "VDD": "vdd", "VSS": "vss"}
    return delay.connect(subcircuit, name, nets)


def deck(cell: Cell, conditions: list[Condition], definitions: str, node: str,
         contention: dict[str, spice.Subcircuit], switching: dict[str, spice.Subcircuit]):
    # Write the netlist part for one process corner
    process = conditions[0].process
    if any(condition.process != process for condition in conditions):
        raise ValueError("one deck holds one process corner")
    lines = [
        f"{cell.name} sizing at {process}, " + ", ".join(c.label for c in conditions),
        spice.model_lines(process).rstrip(),
        definitions.rstrip(),
        f"vdd vdd 0 {conditions[0].vdd}",
        "vss vss 0 0",
        "vramp up 0 0",
        "edown down 0 vdd up 1",
    ]
    for tag, subcircuit in contention.items():
        for state in cell.states:
            name = f"x{state.name}_{tag}"
            lines.append(instance(cell, subcircuit, name, cell.pins(state), f"out_{state.name}_{tag}"))
            if cell.storage:
                lines += delay.clamps(name, state.levels, "up")
    for tag, subcircuit in switching.items():
        low = {pin: "vss" for pin in cell.inputs}
        lines.append(instance(cell, subcircuit, f"xswitch_{tag}", low, f"sw_{tag}"))
        lines.append(f"vtie_{tag} up xswitch_{tag}.{node} 0")

    # Keep only the measured vectors, because a large plot makes every let slow
    saved = ["v(up)"] + [f"v(x{state.name}_{tag}.{node})" for tag in contention for state in cell.states]
    saved += [f"v(x{state.name}_{tag}.{stored.lower()})" for tag in contention for state in cell.states
              for stored in cell.storage]
    saved += [f"v(sw_{tag})" for tag in switching]
    lines += [".control", "save " + " ".join(saved)]

    # Ramp once per condition, then read QB at the ramp's end and the switching points
    names = []
    steps = RAMP_STEPS if cell.storage or any(state.start is not None for state in cell.states) else 1
    for k, condition in enumerate(conditions):
        step = DC_STEP if switching else condition.vdd / steps
        lines += [
            f"alter vdd dc={condition.vdd}",
            f"option temp={condition.temp}",
            f"dc vramp 0 {condition.vdd} {step:.6g}",
            "let last = length(v(up)) - 1",
            f"let ramp_{k} = v(up)[last]",
            f"print ramp_{k}",
        ]
        names.append(f"ramp_{k}")
        for tag in contention:
            for state in cell.states:
                figure = f"qb_{state.name}_{tag}_{k}"
                lines += [f"let {figure} = v(x{state.name}_{tag}.{node})[last]", f"print {figure}"]
                names.append(figure)
                for stored in cell.storage:
                    figure = f"stored_{state.name}_{tag}_{stored.lower()}_{k}"
                    lines += [f"let {figure} = v(x{state.name}_{tag}.{stored.lower()})[last]", f"print {figure}"]
                    names.append(figure)
        for tag in switching:
            figure = f"vsw_{tag}_{k}"
            lines.append(f"meas dc {figure} when v(sw_{tag})={condition.vdd / 2:.6g} fall=1")
            names.append(figure)

        # Sweep down from VDD for the lower switching point of a Schmitt output
        if cell.schmitt and switching:
            lines += [
                f"dc vramp {condition.vdd} 0 {-step:.6g}",
                "let last = length(v(up)) - 1",
                f"let ramp_down_{k} = v(up)[last]",
                f"print ramp_down_{k}",
            ]
            names.append(f"ramp_down_{k}")
            for tag in switching:
                figure = f"vsw_down_{tag}_{k}"
                lines.append(f"meas dc {figure} when v(sw_{tag})={condition.vdd / 2:.6g} rise=1")
                names.append(figure)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(cell: Cell, conditions: list[Condition], definitions: str, node: str,
             contention: dict[str, spice.Subcircuit], switching: dict[str, spice.Subcircuit],
             folder: Path) -> dict[Condition, dict[str, float]]:
    # Run one deck and sort its figures by condition
    body, names = deck(cell, conditions, definitions, node, contention, switching)
    figures = spice.run(body, folder, names)
    results = {}
    for k, condition in enumerate(conditions):
        if abs(figures[f"ramp_{k}"] - condition.vdd) > 1e-6:
            raise spice.SimulationError(f"the ramp ended at {figures[f'ramp_{k}']} V, not {condition.vdd} V, in {folder}")
        if f"ramp_down_{k}" in names and abs(figures[f"ramp_down_{k}"]) > 1e-6:
            raise spice.SimulationError(f"the down ramp ended at {figures[f'ramp_down_{k}']} V, not 0 V, in {folder}")
        suffix = f"_{k}"
        results[condition] = {
            name[: -len(suffix)]: figures[name] for name in names if name.endswith(suffix)
        }

        # Refuse a latch that lost its value, whose QB is no contention level
        for tag in contention if cell.storage else ():
            for state in cell.states:
                stored = {node: results[condition][f"stored_{state.name}_{tag}_{node.lower()}"]
                          for node in cell.storage}
                delay.check_held(cell, f"{state.name} in {folder}", state.levels, stored, condition)
    return results


def definitions(path: Path) -> str:
    # Take the whole netlist in ngspice form, without an .end card
    text = spice.to_ngspice(Path(path).read_text())
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def checked_subcircuit(cell: Cell, netlist: Path, node: str) -> spice.Subcircuit:
    subcircuit = spice.read_subcircuit(netlist, cell.name)
    for name in (node, *(stored.lower() for stored in cell.storage)):
        if name not in subcircuit.nodes:
            raise spice.SimulationError(f"node {name} is not in {cell.name} of {netlist}")
    return subcircuit


def evaluate(cell: Cell, netlist: Path, node: str, conditions: list[Condition], folder: Path) -> list[Levels]:
    # Run conditions of one process corner on the netlist's own cell
    subcircuit = checked_subcircuit(cell, netlist, node)
    stage = {"0": subcircuit}
    results = simulate(cell, conditions, definitions(netlist), node, stage, stage, folder)
    levels = []
    for condition in conditions:
        figures = results[condition]
        qb = {state.name: figures[f"qb_{state.name}_0"] for state in cell.states}
        lower = figures["vsw_down_0"] if cell.schmitt else None
        levels.append(combine(cell, qb, figures["vsw_0"], lower))
    return levels


def sweep(cell: Cell, netlist: Path, node: str, work: Path, jobs: int):
    # Run one deck per process corner and supply, with its three temperatures
    checked_subcircuit(cell, netlist, node)
    groups = [[c for c in CONDITIONS if (c.process, c.vdd) == key]
              for key in dict.fromkeys((c.process, c.vdd) for c in CONDITIONS)]

    def run_group(group):
        return evaluate(cell, netlist, node, group, work / f"{group[0].process}_{group[0].vdd:.2f}V")

    for group, levels in zip(groups, spice.parallel(jobs, run_group, groups)):
        yield from zip(group, levels)


def report_sweep(cell: Cell, netlist: Path, node: str, work: Path, jobs: int):
    start = time.monotonic()
    print(f"{cell.name} from {netlist}, node {node}, {len(CONDITIONS)} conditions on {jobs} jobs", flush=True)
    points = f"{'upper_mv':>10} {'lower_mv':>10}" if cell.schmitt else f"{'switch_mv':>10}"
    last = f" {'hysteresis_mv':>13}" if cell.schmitt else ""
    print(f"{'process':8} {'vdd_v':>6} {'temp_c':>6} {'qb_low_mv':>10} {'state':>14} "
          f"{'qb_high_mv':>10} {'state':>14} {points} {'margin_mv':>10}{last}", flush=True)

    # Print each condition as it completes
    margins, hystereses = [], []
    for condition, levels in sweep(cell, netlist, node, work, jobs):
        points = f"{levels.switch * 1e3:10.1f}"
        last = ""
        if cell.schmitt:
            points += f" {levels.lower * 1e3:10.1f}"
            last = f" {levels.hysteresis * 1e3:13.1f}"
            hystereses.append((condition, levels.hysteresis))
        print(f"{condition.process:8} {condition.vdd:6.2f} {condition.temp:6d} "
              f"{levels.low * 1e3:10.1f} {levels.low_state:>14} {levels.high * 1e3:10.1f} "
              f"{levels.high_state:>14} {points} {levels.margin * 1e3:10.1f}{last}", flush=True)
        margins.append((condition, levels.margin))

    # Print the least margin and the least hysteresis
    condition, margin = least_margin(margins)
    print(f"least margin {margin * 1e3:.1f} mV at {condition.label}")
    if cell.schmitt:
        least, hysteresis = least_margin(hystereses)
        print(f"least hysteresis {hysteresis * 1e3:.1f} mV at {least.label}")
    figure = "margin_mv" if cell.kind == "celement" else "contention_mv"
    print(f"{figure} = {margin * 1e3:.1f}")
    print(f"wall time {time.monotonic() - start:.1f} s")


def widths_of(cell: Cell, subcircuit: spice.Subcircuit, node: str) -> dict[str, float]:
    # Read the one width of each role
    found: dict[str, set[float]] = {}
    for device in subcircuit.devices:
        found.setdefault(role(cell, device, node), set()).add(parse_width(device.parameters["w"]))
    widths = {}
    for key in cell.roles:
        values = found.get(key, set())
        if len(values) != 1:
            raise ValueError(f"{subcircuit.name} has {len(values)} {key} widths, not one, so give a grid for them")
        widths[key] = values.pop()
    return widths


def parse_width(text: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u|n)?", text.lower())
    if not match:
        raise ValueError(f"cannot read width {text!r}")
    value = float(match.group(1))
    if match.group(2) == "n":
        return value / 1000
    if match.group(2) == "u":
        return value
    return value * 1e6


def grid(text: str) -> list[float]:
    # Read "0.30,0.42" or "0.30:1.12:0.02"
    if ":" in text:
        first, last, step = (float(part) for part in text.split(":"))
        count = int(round((last - first) / step))
        return [round(first + i * step, 2) for i in range(count + 1)]
    return [round(float(part), 2) for part in text.split(",")]


def check_band(cell: Cell, key: str, width: float):
    low, high = WIDTH_BANDS[key.split("_")[1]]
    if cell.schmitt or (cell.kind == "latch" and key.startswith("input")):
        low, high = SCHMITT_BANDS[key.split("_")[1]]
    if not low - 1e-9 <= width <= high + 1e-9:
        raise ValueError(f"{key} width {width:.2f} um is outside {low:.2f} to {high:.2f} um")


def chunks(items: dict, size: int) -> list[dict]:
    keys = list(items)
    return [{key: items[key] for key in keys[i:i + size]} for i in range(0, len(keys), size)]


def explore(cell: Cell, netlist: Path, node: str, work: Path, jobs: int, grids: dict[str, list[float]]):
    # Build one variant per input stage and per output stage
    base = checked_subcircuit(cell, netlist, node)
    for key, values in grids.items():
        for width in values:
            check_band(cell, key, width)
    stages = [key for key in cell.roles if not key.startswith("input")]
    inputs = list(itertools.product(grids["input_nmos"], grids["input_pmos"]))
    outputs = [dict(zip(stages, values)) for values in itertools.product(*(grids[key] for key in stages))]
    contention = {
        str(k): resize(cell, base, f"{cell.name}_in{k}", node, {"input_nmos": n, "input_pmos": p})
        for k, (n, p) in enumerate(inputs)
    }
    switching = {
        str(k): resize(cell, base, f"{cell.name}_out{k}", node, widths)
        for k, widths in enumerate(outputs)
    }

    # Split the contention copies into small decks, one process corner each,
    # because the kit's device subcircuits take most of the run time to expand
    tasks = []
    for process in spice.PROCESSES:
        for k, part in enumerate(chunks(contention, CHUNK)):
            tasks.append((process, f"contention_{k}", part, {}))

        # Give each Schmitt stage a deck of its own. When one copy snaps, ngspice
        # solves the whole deck again from zero (gmin and source stepping), and
        # another copy inside its hysteresis window can land on the other branch.
        size = 1 if cell.schmitt else len(switching)
        for k, part in enumerate(chunks(switching, size)):
            tasks.append((process, f"switching_{k}", {}, part))

    def run_task(task):
        process, name, stage_in, stage_out = task
        conditions = [c for c in CONDITIONS if c.process == process]
        text = spice.to_ngspice("".join(v.text() for v in [*stage_in.values(), *stage_out.values()]))
        return simulate(cell, conditions, text, node, stage_in, stage_out, work / process / name)

    figures: dict[Condition, dict[str, float]] = {}
    for done, results in enumerate(spice.parallel(jobs, run_task, tasks), start=1):
        print(f"  deck {done} of {len(tasks)} done", flush=True)
        for condition, values in results.items():
            figures.setdefault(condition, {}).update(values)

    # Combine every input stage with every output stage
    candidates = []
    for (i, (in_n, in_p)), (j, stage) in itertools.product(enumerate(inputs), enumerate(outputs)):
        rows = []
        for condition in CONDITIONS:
            values = figures[condition]
            qb = {state.name: values[f"qb_{state.name}_{i}"] for state in cell.states}
            lower = values[f"vsw_down_{j}"] if cell.schmitt else None
            rows.append((condition, combine(cell, qb, values[f"vsw_{j}"], lower)))
        candidates.append(rate(cell, {"input_nmos": in_n, "input_pmos": in_p, **stage}, rows))
    return candidates


def rate(cell: Cell, widths: dict[str, float], rows: list[tuple[Condition, Levels]]) -> Candidate:
    # Take the least margin and, for a Schmitt output, the least hysteresis over the conditions
    condition, margin = least_margin((condition, levels.margin) for condition, levels in rows)
    candidate = Candidate(widths, margin, condition)
    if cell.schmitt:
        candidate.hysteresis_condition, candidate.hysteresis = least_margin(
            (condition, levels.hysteresis) for condition, levels in rows)
    return candidate


@functools.lru_cache(maxsize=1)
def layout_kit():
    # Read the kit's rules, layers and template once
    rules, layers, template = RuleTable(), LayerTable(), cell_template.measure()
    return rules, layers, template, sg13g2_lclayout.build(rules, layers, template)["transistor_offset_y"]


def layout_draws(cell: Cell, widths: dict[str, float], cells_dir: Path = ROOT / "cells") -> bool:
    """Whether the cell's own generator draws its schematic at these widths"""
    source = cells_dir / cell.name / f"{cell.name}.cdl"
    copy = resize(cell, spice.read_subcircuit(source, cell.name), cell.name, "qb", widths)
    with tempfile.TemporaryDirectory() as folder:
        schematic = Path(folder) / source.name
        schematic.write_text(copy.text())
        try:
            generator.draw(cell.name, schematic, cells_dir / cell.name / "layout.py", *layout_kit())
        except (generator.GeneratorError, ValueError):
            return False
    return True


def drawable(cell: Cell, widths: dict[str, float]) -> bool:
    # Draw a Schmitt voter or a latch with its generator, whose limits depend on several widths at once
    if cell.schmitt or cell.kind == "latch":
        return layout_draws(cell, widths)

    # The generators draw each input device no wider than one finger of the
    # two-finger output inverter, because both stand on one diffusion strip
    return all(widths[f"input_{row}"] <= widths[f"output_{row}"] / 2 + 1e-9 for row in ("nmos", "pmos"))


def undrawn(cell: Cell) -> str:
    if cell.schmitt or cell.kind == "latch":
        return f"with widths at which cells/{cell.name}/layout.py does not draw the cell"
    return "with an input device wider than an output finger, which the generators do not draw"


def measure_delays(cell: Cell, netlist: Path, node: str, candidates: list[Candidate], work: Path, jobs: int,
                   kit_cells: list[Path]):
    """Worst delay, input capacitance and fault current of each candidate at both delay corners"""
    base = checked_subcircuit(cell, netlist, node)
    copies = {str(k): resize(cell, base, f"{cell.name}_d{k}", node, c.widths) for k, c in enumerate(candidates)}
    tasks = [(corner, k, part) for corner in DELAY_CORNERS for k, part in enumerate(chunks(copies, DELAY_CHUNK))]

    def run_task(task):
        corner, k, part = task
        return corner, delay.measure(cell, corner, part, kit_cells, work / "delay" / corner.process / f"deck_{k}")

    for done, (corner, results) in enumerate(spice.parallel(jobs, run_task, tasks), start=1):
        print(f"  delay deck {done} of {len(tasks)} done", flush=True)
        for tag, figures in results.items():
            candidates[int(tag)].delays[corner.process] = figures


def meets(candidate: Candidate, target: float, hysteresis: float | None = None) -> bool:
    # Hold the margin to the target and, when a floor is given, the least hysteresis to it
    if hysteresis is None:
        return candidate.margin >= target
    if candidate.hysteresis is None:
        raise ValueError(f"candidate {candidate.label} has no hysteresis")
    return candidate.margin >= target and candidate.hysteresis >= hysteresis


def pick(candidates: list[Candidate], target: float, hysteresis: float | None = None):
    # Take the least worst delay at ss among those that meet the target,
    # then the least input width, then the largest margin
    passing = [c for c in candidates if meets(c, target, hysteresis)]
    if not passing:
        return None
    return min(passing, key=lambda c: (c.worst("ss"), c.input_width, -c.margin))


def write_widths(netlist: Path, cell: Cell, node: str, widths: dict[str, float]):
    # Rewrite only the w= values inside the cell
    lines = netlist.read_text().splitlines(keepends=True)
    inside = False
    for index, line in enumerate(lines):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.name.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and spice.is_mos_line(line):
            key = role(cell, spice.parse_device(line), node)
            if key in cell.roles:
                lines[index] = set_width(line, widths[key])
    netlist.write_text("".join(lines))


def report_explore(cell: Cell, netlist: Path, node: str, work: Path, jobs: int,
                   grids: dict[str, list[float]], target: float, write: bool, kit_cells: list[Path]):
    start = time.monotonic()
    count = 1
    for values in grids.values():
        count *= len(values)
    print(f"{cell.name} from {netlist}: {count} candidates over {len(CONDITIONS)} conditions on {jobs} jobs", flush=True)
    for key in cell.roles:
        print(f"  {key} grid: {' '.join(f'{width:.2f}' for width in grids[key])} um", flush=True)
    candidates = explore(cell, netlist, node, work, jobs, grids)

    # Keep the candidates that the layout draws
    drawn = [c for c in candidates if drawable(cell, c.widths)]
    print(f"{len(candidates) - len(drawn)} candidates left out, {undrawn(cell)}", flush=True)
    if not drawn:
        raise ValueError("no candidate of the grids can be drawn")

    # Measure the delays of those that reach the target
    floor = HYSTERESIS_FLOOR if cell.schmitt else None
    passing = [c for c in drawn if meets(c, target, floor)]
    goal = f"{target * 1e3:.0f} mV"
    if cell.schmitt:
        goal += f" with at least {floor * 1e3:.0f} mV of hysteresis at every condition"
    print(f"{len(passing)} candidates reach {goal}; measuring their delays at "
          + " and ".join(corner.label for corner in DELAY_CORNERS), flush=True)
    measure_delays(cell, netlist, node, passing, work, jobs, kit_cells)

    # Print every candidate, the smallest first
    hysteresis = f" {'hysteresis_mv':>13}" if cell.schmitt else ""
    print(f"{' '.join(cell.roles)} {'margin_mv':>10}{hysteresis} "
          f"{'tt_ps':>7} {'ss_ps':>7} {'cin_ff':>7} {'fault_ua':>8}  condition")
    for candidate in sorted(drawn, key=lambda c: tuple(c.widths[key] for key in cell.roles)):
        widths = " ".join(f"{candidate.widths[key]:{len(key)}.2f}" for key in cell.roles)
        line = f"{widths} {candidate.margin * 1e3:10.1f} "
        if cell.schmitt:
            line += f"{candidate.hysteresis * 1e3:13.1f} "
        if candidate.delays:
            typical, slow = candidate.delays["tt"], candidate.delays["ss"]
            line += (f"{typical.worst * 1e12:7.1f} {slow.worst * 1e12:7.1f} {typical.capacitance * 1e15:7.2f} "
                     f"{typical.fault_current * 1e6:8.1f}")
        else:
            line += f"{'-':>7} {'-':>7} {'-':>7} {'-':>8}"
        where = candidate.condition.label
        if cell.schmitt:
            where += f", hysteresis at {candidate.hysteresis_condition.label}"
        print(f"{line}  {where}")

    # Print the best margin, the best hysteresis and the pick
    best = max(drawn, key=lambda c: c.margin)
    print(f"best margin {best.label} {best.margin * 1e3:.1f} mV {describe(best)}")
    if cell.schmitt:
        best = max(drawn, key=lambda c: c.hysteresis)
        print(f"best hysteresis {best.label} {best.hysteresis * 1e3:.1f} mV at {best.hysteresis_condition.label},"
              f" margin {best.margin * 1e3:.1f} mV at {best.condition.label}")
        steady = [c for c in drawn if c.hysteresis >= floor]
        if steady:
            best = max(steady, key=lambda c: c.margin)
            print(f"best margin with {floor * 1e3:.0f} mV of hysteresis {best.label} {best.margin * 1e3:.1f} mV"
                  f" {describe(best)}")
        else:
            print(f"no candidate has {floor * 1e3:.0f} mV of hysteresis at every condition")
    chosen = pick(passing, target, floor)
    if chosen is None:
        print(f"no candidate reaches {goal}" + (", so nothing is written" if write else ""))
    else:
        print(f"pick {chosen.label} margin {chosen.margin * 1e3:.1f} mV {describe(chosen)}, worst delay "
              f"{chosen.worst('tt') * 1e12:.1f} ps at tt and {chosen.worst('ss') * 1e12:.1f} ps at ss")
        if write:
            write_widths(netlist, cell, node, chosen.widths)
            print(f"wrote the pick into {netlist}")
    print(f"wall time {time.monotonic() - start:.1f} s")


def describe(candidate: Candidate) -> str:
    # Name the conditions of the least margin and the least hysteresis
    if candidate.hysteresis is None:
        return f"at {candidate.condition.label}"
    return (f"at {candidate.condition.label}, least hysteresis {candidate.hysteresis * 1e3:.1f} mV"
            f" at {candidate.hysteresis_condition.label}")


def report_delay(cell: Cell, subcircuit: spice.Subcircuit, support: str, kit_cells: list[Path], work: Path, jobs: int):
    start = time.monotonic()
    print(f"{cell.name}: delays with {delay.LOAD_COUNT} {delay.LOAD_CELL} loads and {delay.SLEW * 1e12:.0f} ps"
          f" input ramps (10 to 90%) on {jobs} jobs", flush=True)

    def run_corner(corner):
        return delay.measure(cell, corner, {"0": subcircuit}, kit_cells, work / corner.process, support)["0"]

    # Print every arc, then the worst and the other figures
    for corner, figures in zip(DELAY_CORNERS, spice.parallel(jobs, run_corner, DELAY_CORNERS)):
        print(f"{corner.label}")
        for label, value in figures.arcs:
            print(f"  {label:14} {value * 1e12:7.1f} ps")
        print(f"  worst {figures.worst_arc}, input capacitance {figures.capacitance * 1e15:.2f} fF, "
              f"static current under a fault {figures.fault_current * 1e6:.2f} uA")
        print(f"worst_delay_{corner.process}_ps = {figures.worst * 1e12:.1f}")
    print(f"wall time {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esmaj.sizing",
                                     description="Contention margin sweep over 45 conditions, and delays at tt and ss")
    parser.add_argument("--cell", default="esmaj_atmr_1", choices=sorted(CELLS))
    parser.add_argument("--netlist", type=Path, help="CDL or SPICE netlist that holds the cell (default: its schematic)")
    parser.add_argument("--node", default="qb", help="inner node that the input stage drives (default: qb)")
    parser.add_argument("--work", type=Path, help="run folder (default: build/sizing/CELL)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--explore", action="store_true", help="sweep candidate widths instead of the netlist's own")
    parser.add_argument("--delay", action="store_true", help="measure the netlist's own delays instead of its margin")
    parser.add_argument("--baseline", action="store_true",
                        help="with --delay, measure the TMR voter of three sg13g2_nand2_1 and one sg13g2_nand3_1")
    parser.add_argument("--kit-netlist", type=Path, action="append", dest="kit_netlists",
                        help="netlist that holds kit cells for the loads and the baseline, first match first"
                             " (default: the kit's CDL)")
    for key in ROLES + FEEDBACK_ROLES:
        parser.add_argument("--" + key.replace("_", "-"), help="widths in um, as 0.30,0.42 or 0.30:1.12:0.02")
    parser.add_argument("--target", type=float, default=140.0, help="margin in mV that a pick must reach (default: 140)")
    parser.add_argument("--write", action="store_true", help="write the pick's widths into the netlist")
    arguments = parser.parse_args(argv)

    cell = CELLS[arguments.cell]
    netlist = arguments.netlist or ROOT / "cells" / cell.name / f"{cell.name}.cdl"
    node = arguments.node.lower()
    mode = "explore" if arguments.explore else "delay" if arguments.delay else "sweep"
    name = delay.BASELINE if arguments.baseline else cell.name
    work = arguments.work or ROOT / "build" / "sizing" / name / mode

    try:
        kit_cells = arguments.kit_netlists or [delay.kit_netlist()]
        if arguments.baseline:
            if not arguments.delay:
                raise ValueError("--baseline needs --delay")
            subcircuit, support = delay.baseline(kit_cells)
            report_delay(Cell(delay.BASELINE, "voter", ("A", "B", "C"), "X"), subcircuit, support, kit_cells, work,
                         arguments.jobs)
            return 0
        if arguments.delay:
            report_delay(cell, checked_subcircuit(cell, netlist, node), "", kit_cells, work, arguments.jobs)
            return 0
        if not arguments.explore:
            report_sweep(cell, netlist, node, work, arguments.jobs)
            return 0

        # Default each missing grid to the netlist's own width
        grids = {key: grid(getattr(arguments, key)) for key in ROLES + FEEDBACK_ROLES if getattr(arguments, key)}
        foreign = [key for key in grids if key not in cell.roles]
        if foreign:
            raise ValueError(f"{cell.name} has no {' or '.join(foreign)} devices")
        if len(grids) < len(cell.roles):
            own = widths_of(cell, spice.read_subcircuit(netlist, cell.name), node)
            grids = {key: grids.get(key, [own[key]]) for key in cell.roles}
        report_explore(cell, netlist, node, work, arguments.jobs, grids, arguments.target / 1e3, arguments.write,
                       kit_cells)
        return 0
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
