"""Characterisation of the cells on their extracted netlists"""

import argparse
import dataclasses
import itertools
import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from esmaj import spice
from esmaj.views import liberty
from esmaj.views import verilog
from esmaj.views.lef import read_lef
from esmaj.views.readers import ViewError
from esmaj.views.schematic import read_ports

ROOT = Path(__file__).resolve().parents[1]
MAX_STEP = 10e-12       # largest time step of a transient
LEAST_STEP = 1e-12      # least time step that a fast output edge takes
STEP_SHARE = 0.1        # time step of a sweep point as a share of its quickest expected output transition
LEAD = 20e-12           # time before the first edge
SIDE_GAP = 100e-12      # between two side pins that move in turn
SIDE_SETTLE = 300e-12   # after the last side pin has moved
SETTLED = 0.02          # share of VDD within which the output must be at its rail
RETRIES = 3             # times a run is repeated with twice the windows where the output had not settled
GENEROUS_OHMS = 20e3    # window of the corner runs: ramp + 0.3 ns + 20 kOhm x (load + 5 fF)
WIDEST_STEP = 2.5       # largest ratio of neighbouring index values in every table
DATA_STEP = 2.0         # widest ratio of the parts of a split step of the constrained (data) pin's index
ENABLE_STEP = 1.9       # the enable's index, and the pulse width's, split every step wider than this ratio
SLEW_ROUNDING = 0.1e-12  # added input transitions are whole tenths of a picosecond
LOAD_ROUNDING = 0.1e-15  # added loads are whole tenths of a femtofarad
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
KIT_CONSTRAINT = "CONSTRAINT_4x4"
KIT_WIDTH = "mpw_CONSTRAINT_4x4"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


class CharError(RuntimeError):
    """A cell that cannot be characterised, or a run whose result cannot be trusted"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "tt", 1.20, 25),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125),
}


@dataclass(frozen=True)
class Grid:
    """Index values in seconds and farads, and the kit's thresholds as shares of VDD"""
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    delay: float = 0.5
    lower: float = 0.2
    upper: float = 0.8
    derate: float = 1.0
    constrained: tuple[float, ...] = ()
    related: tuple[float, ...] = ()
    widths: tuple[float, ...] = ()

    def ramp(self, slew: float) -> float:
        """How long a straight rail-to-rail ramp of this table slew lasts"""
        return slew * self.derate / (self.upper - self.lower)

    def point(self, i: int, j: int) -> tuple[float, float]:
        if not (0 <= i < len(self.slews) and 0 <= j < len(self.loads)):
            raise CharError(f"grid point ({i}, {j}) lies outside the {len(self.slews)} by {len(self.loads)} grid")
        return self.slews[i], self.loads[j]

    @property
    def corners(self) -> tuple[tuple[int, int], ...]:
        last_i, last_j = len(self.slews) - 1, len(self.loads) - 1
        return ((0, 0), (0, last_j), (last_i, 0), (last_i, last_j))

    @property
    def points(self) -> tuple[tuple[int, int], ...]:
        return tuple(itertools.product(range(len(self.slews)), range(len(self.loads))))


def kit_liberty(corner: Corner) -> Path:
    return spice.kit_root() / KIT_LIBERTY.format(corner=corner.name)


def conditions(header: liberty.Group) -> Grid:
    """A library's units, delay and slew thresholds and slew derate, on a grid with no index values"""
    try:
        if liberty.unquote(header.get("time_unit")) != "1ns" or \
                header.complex.get("capacitive_load_unit") != [["1", "pf"]]:
            raise CharError("units are not 1ns and 1pf")
        shares = {}
        for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                     "slew_upper_threshold_pct"):
            rise, fall = header.number(f"{name}_rise"), header.number(f"{name}_fall")
            if rise != fall:
                raise CharError(f"{name} differs between rise ({rise}) and fall ({fall})")
            shares[name] = rise / 100
        derate = header.number("slew_derate_from_library")
    except ViewError as error:
        raise CharError(str(error)) from None
    if shares["input_threshold_pct"] != shares["output_threshold_pct"]:
        raise CharError("input and output delay thresholds differ")
    if not 0 < shares["slew_lower_threshold_pct"] < shares["slew_upper_threshold_pct"] < 1 or derate <= 0:
        raise CharError(f"slew thresholds {shares['slew_lower_threshold_pct']} and"
                        f" {shares['slew_upper_threshold_pct']} or derate {derate} cannot be used")
    return Grid((), (), shares["input_threshold_pct"], shares["slew_lower_threshold_pct"],
                shares["slew_upper_threshold_pct"], derate)


def kit_grid(corner: Corner, path: Path | None = None) -> Grid:
    """The kit's thresholds, slew derate and 7 by 7 index values of this corner"""
    path = path or kit_liberty(corner)
    try:
        header = liberty.read_header(path)
        template = header.one("lu_table_template", KIT_TEMPLATE)
        if (template.get("variable_1"), template.get("variable_2")) != ("input_net_transition",
                                                                         "total_output_net_capacitance"):
            raise CharError(f"{path}: {KIT_TEMPLATE} is not indexed by input transition and output load")
        try:
            grid = conditions(header)
        except CharError as error:
            raise CharError(f"{path}: {error}") from None
        constraint = header.one("lu_table_template", KIT_CONSTRAINT)
        if (constraint.get("variable_1"), constraint.get("variable_2")) != ("constrained_pin_transition",
                                                                             "related_pin_transition"):
            raise CharError(f"{path}: {KIT_CONSTRAINT} is not indexed by constrained and related pin transition")
        width = header.one("lu_table_template", KIT_WIDTH)
        if width.get("variable_1") != "constrained_pin_transition" or "variable_2" in width.attributes:
            raise CharError(f"{path}: {KIT_WIDTH} is not indexed by constrained pin transition alone")
        return dataclasses.replace(grid, slews=tuple(value * 1e-9 for value in template.floats("index_1")),
                                   loads=tuple(value * 1e-12 for value in template.floats("index_2")),
                                   constrained=tuple(value * 1e-9 for value in constraint.floats("index_1")),
                                   related=tuple(value * 1e-9 for value in constraint.floats("index_2")),
                                   widths=tuple(value * 1e-9 for value in width.floats("index_1")))
    except ViewError as error:
        raise CharError(str(error)) from None


def split_steps(values: tuple[float, ...], rounding: float, wider_than: float = WIDEST_STEP,
                parts_within: float = WIDEST_STEP) -> tuple[float, ...]:
    """The index values with each step wider than a ratio of wider_than split into the fewest equal ratios no
    wider than parts_within, and in two at least, rounded"""
    if len(values) < 2 or any(value <= 0 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise CharError(f"index values {values} are not positive and rising")
    if not (1 < wider_than and 1 < parts_within):
        raise CharError(f"steps wider than {wider_than:g} cannot be split into ratios of {parts_within:g}")
    found = [values[0]]
    for low, high in zip(values, values[1:]):
        parts = 1
        if high / low > wider_than * (1 + 1e-9):
            parts = max(2, math.ceil(math.log(high / low) / math.log(parts_within) - 1e-9))
        added = [round(low * (high / low) ** (k / parts) / rounding) * rounding for k in range(1, parts)]
        if any(not low < value < high for value in added) or len(set(added)) != len(added):
            raise CharError(f"the step from {low:g} to {high:g} cannot be split at {rounding:g}")
        found += added + [high]
    return tuple(found)


def table_grid(corner: Corner, path: Path | None = None) -> Grid:
    """The kit's grid with its wide steps split: the index of every table

    The kit's first load step, 1 to 23.4 fF, is where a voter's delay bends most at slow input transitions,
    and its first input transition step, 0.0186 to 0.0966 ns, where its output transition bends at the least
    loads. A latch's hold bends most along the data's transition in the first step of the kit's constraint
    index, 0.0186 to 0.51636 ns, and along the enable's transition in that step and in its two slow steps
    (doc/characterisation.md, Index values)."""
    grid = kit_grid(corner, path)
    return dataclasses.replace(grid, slews=split_steps(grid.slews, SLEW_ROUNDING),
                               loads=split_steps(grid.loads, LOAD_ROUNDING),
                               constrained=split_steps(grid.constrained, SLEW_ROUNDING, parts_within=DATA_STEP),
                               related=split_steps(grid.related, SLEW_ROUNDING, wider_than=ENABLE_STEP),
                               widths=split_steps(grid.widths, SLEW_ROUNDING, wider_than=ENABLE_STEP))


# The cell's logic

# Storage nodes of each latch, by their names in the schematic and the extracted netlist. Each sits at
# the output's level while the latch holds.
STORAGE = {"esmaj_atmrl_1": ("N1", "N2", "N3")}


@dataclass(frozen=True)
class Latch:
    """A cell whose output follows the data pin while the enable pin is high, and holds while it is low"""
    enable: str
    data: str
    storage: tuple[str, ...]


@dataclass(frozen=True)
class Model:
    name: str
    output: str
    inputs: tuple[str, ...]
    ports: tuple[str, ...]
    function: str
    stateful: bool
    latch: Latch | None = None

    def next(self, levels: dict[str, int], state: int) -> int:
        """The output after the inputs have settled at levels, from a stored output state"""
        return verilog.next_state(self.name, {**levels, self.output: state})

    def stable(self, levels: dict[str, int]) -> list[int]:
        """The output levels that hold at these inputs"""
        if not self.stateful:
            return [self.next(levels, 0)]
        return [state for state in (0, 1) if self.next(levels, state) == state]


def model(cell: str, cells_dir: Path = ROOT / "cells") -> Model:
    path = Path(cells_dir) / cell / f"{cell}.cdl"
    try:
        output, inputs, _ = verilog.model_ports(cell, path)
        ports = tuple(port for port, _ in read_ports(path, cell))
        function = verilog.cell_function(cell).function
        stateful = output in verilog.variables(verilog.parse(function))
    except ViewError as error:
        raise CharError(str(error)) from None
    found = Model(cell, output, tuple(inputs), ports, function, stateful)
    pins = latch_pins(found)
    if pins is None:
        return found
    if cell not in STORAGE:
        raise CharError(f"{cell} is a latch, but esmaj.char.STORAGE names none of its storage nodes")
    return Model(cell, output, tuple(inputs), ports, function, stateful, Latch(*pins, STORAGE[cell]))


def latch_pins(cell: Model) -> tuple[str, str] | None:
    """The enable and data pins of a two-input cell that follows one pin while the other is high, else None"""
    if not cell.stateful or len(cell.inputs) != 2:
        return None
    for enable, data in itertools.permutations(cell.inputs):
        follows = all(cell.next({enable: 1, data: level}, state) == level for level in (0, 1) for state in (0, 1))
        holds = all(cell.next({enable: 0, data: level}, state) == state for level in (0, 1) for state in (0, 1))
        if follows and holds:
            return enable, data
    return None


Side = tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class Arc:
    """An input pin, the side states under which its edges move the output, and the sense

    positive tells that the pin rises where the output rises. An arc with an edge is a latch's enable,
    whose one edge (1 rising, 0 falling) moves the output either way, as the side state says."""
    pin: str
    positive: bool
    rise_sides: tuple[Side, ...]
    fall_sides: tuple[Side, ...]
    edge: int | None = None

    @property
    def sense(self) -> str:
        if self.edge is not None:
            return "non_unate"
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def timing_type(self) -> str:
        if self.edge is None:
            return "combinational"
        return "rising_edge" if self.edge else "falling_edge"

    @property
    def pairs(self) -> tuple[tuple[Side, Side], ...]:
        """Every rise side and every fall side, paired so that each is run at least once"""
        count = max(len(self.rise_sides), len(self.fall_sides))
        return tuple((self.rise_sides[k % len(self.rise_sides)], self.fall_sides[k % len(self.fall_sides)])
                     for k in range(count))


def arcs(cell: Model) -> tuple[Arc, ...]:
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        events = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            for edge in (1, 0):
                before = dict(side, **{pin: 1 - edge})
                after = dict(side, **{pin: edge})
                for state in cell.stable(before):
                    moved = cell.next(after, state)
                    if moved != state:
                        events.append((edge, side, moved))
        if not events:
            raise CharError(f"{cell.name}: input {pin} never moves {cell.output}")
        positive = {edge == moved for edge, _, moved in events}
        edges = {edge for edge, _, _ in events}
        rise = tuple(dict.fromkeys(side for _, side, moved in events if moved == 1))
        fall = tuple(dict.fromkeys(side for _, side, moved in events if moved == 0))
        if len(positive) == 1:
            found.append(Arc(pin, positive.pop(), rise, fall))
        elif cell.latch is not None and cell.latch.enable == pin and len(edges) == 1:
            edge = edges.pop()
            found.append(Arc(pin, edge == 1, rise, fall, edge))
        else:
            raise CharError(f"{cell.name}: {pin} moves {cell.output} both ways (non-unate), which is not characterised")
    return tuple(found)


def moves(cell: Model, pin_level: dict[str, int], start: Side, end: Side, output: int) -> list[tuple[str, int]]:
    """The side pins that change from start to end, in an order that keeps the output where it is"""
    changing = [(name, level) for (name, level), (_, old) in zip(end, start) if level != old]
    for order in itertools.permutations(changing):
        levels = dict(start, **pin_level)
        state, kept = output, True
        for name, level in order:
            levels[name] = level
            state = cell.next(levels, state)
            kept &= state == output
        if kept:
            return list(order)
    raise CharError(f"{cell.name}: no order of side moves from {start} to {end} keeps {cell.output} at {output}")


# One transient for one grid point

@dataclass
class Window:
    """One measured edge of the pin"""
    start: float
    length: float
    ramp: float
    pin_edge: int
    out_edge: int


@dataclass
class Transient:
    tstop: float
    sources: dict[str, list[tuple[float, float]]]
    rise: Window
    fall: Window
    load: float
    returns: tuple[Window, ...] = ()    # edges of the pin that leave the output where it is
    step: float = MAX_STEP


def plan(cell: Model, arc: Arc, rise_side: Side, fall_side: Side, grid: Grid, vdd: float, slew: float,
         load: float, windows: tuple[float, float]) -> Transient:
    """Sources and windows: the pin's edge that raises the output, side moves, then the edge that lowers it"""
    rise_edge = 1 if arc.positive else 0
    ramp, quick = grid.ramp(slew), grid.ramp(grid.slews[0])
    start = {arc.pin: 1 - rise_edge}
    if len(set(cell.next(dict(fall_side, **start), state) for state in (0, 1))) != 1 or \
            cell.next(dict(fall_side, **start), 0) != 0:
        raise CharError(f"{cell.name}: {arc.pin}={start[arc.pin]} with {fall_side} does not set {cell.output} low")
    levels = {**dict(fall_side), **start}
    points = {name: [(0.0, levels[name] * vdd)] for name in cell.inputs}

    def edge(name, level, at, length):
        points[name] += [(at, levels[name] * vdd), (at + length, level * vdd)]
        levels[name] = level

    def side_moves(now, target, pin_level, output):
        order = moves(cell, {arc.pin: pin_level}, tuple((n, levels[n]) for n, _ in target), target, output)
        for name, level in order:
            edge(name, level, now, quick)
            now += SIDE_GAP
        return now + SIDE_SETTLE if order else now

    now = side_moves(LEAD, rise_side, start[arc.pin], 0)
    rise = Window(now, windows[0], ramp, rise_edge, 1)
    edge(arc.pin, rise_edge, now, ramp)
    now = side_moves(now + windows[0], fall_side, rise_edge, 1)
    fall = Window(now, windows[1], ramp, 1 - rise_edge, 0)
    edge(arc.pin, 1 - rise_edge, now, ramp)
    return Transient(stop_time(now + windows[1]), points, rise, fall, load)


def edge_plan(cell: Model, arc: Arc, rise_side: Side, fall_side: Side, grid: Grid, vdd: float, slew: float,
              load: float, windows: tuple[float, float]) -> Transient:
    """Sources and windows of an enable: load a low output, then raise it and lower it with the same edge

    The pin returns to its idle level after each measured edge, and the side pins move only while it
    is idle, so the output holds. Each return edge is measured for its charge."""
    active, idle = arc.edge, 1 - arc.edge
    ramp, quick = grid.ramp(slew), grid.ramp(grid.slews[0])
    levels = {**dict(fall_side), arc.pin: active}
    if any(cell.next(levels, state) != 0 for state in (0, 1)):
        raise CharError(f"{cell.name}: {arc.pin}={active} with {side_label(fall_side)} does not set {cell.output} low")
    points = {name: [(0.0, levels[name] * vdd)] for name in cell.inputs}

    def edge(name, level, at, length):
        points[name] += [(at, levels[name] * vdd), (at + length, level * vdd)]
        levels[name] = level

    def reach(now, target, output):
        # Move the side pins while the pin is idle, then check that its edge moves the output
        order = moves(cell, {arc.pin: idle}, tuple((n, levels[n]) for n, _ in target), target, output)
        for name, level in order:
            edge(name, level, now, quick)
            now += SIDE_GAP
        if cell.next(dict(target, **{arc.pin: active}), output) == output:
            raise CharError(f"{cell.name}: {arc.pin}={active} with {side_label(target)} leaves {cell.output}"
                            f" at {output}, so that side state cannot be reached")
        return now + SIDE_SETTLE if order else now

    returns = [Window(LEAD, SIDE_SETTLE, quick, idle, 0)]
    edge(arc.pin, idle, LEAD, quick)
    now = reach(LEAD + SIDE_SETTLE, rise_side, 0)
    rise = Window(now, windows[0], ramp, active, 1)
    edge(arc.pin, active, now, ramp)
    now += windows[0]
    returns.append(Window(now, SIDE_SETTLE, quick, idle, 1))
    edge(arc.pin, idle, now, quick)
    now = reach(now + SIDE_SETTLE, fall_side, 1)
    fall = Window(now, windows[1], ramp, active, 0)
    edge(arc.pin, active, now, ramp)
    return Transient(stop_time(now + windows[1]), points, rise, fall, load, tuple(returns))


def stop_time(end: float) -> float:
    """A whole number of maximum steps, at least one step past the end of the last window

    One transient with a stop time of 64.3301 ns ended in "timestep too small" at its last step, and the
    same deck ran at 64.34 ns; other stop times, round or not, have all run, so this is one case seen."""
    return (math.ceil(end / MAX_STEP - 1e-6) + 1) * MAX_STEP


def time_step(transition: float) -> float:
    """The time step of a transient whose quickest output edge is expected to take this transition, which
    keeps a fast edge's transition within about 0.1 ps of a converged run (doc/characterisation.md, Method)"""
    if not math.isfinite(transition) or transition <= 0:
        raise CharError(f"no time step for an expected transition of {transition!r} s")
    return min(MAX_STEP, max(LEAST_STEP, STEP_SHARE * transition))


def sweep_step(quickest: dict[str, dict[tuple[int, int], float]], grid: Grid, i: int, j: int) -> float:
    """The time step at grid point (i, j) from the quicker edge's transition, interpolated from the grid corners"""
    return time_step(min(interpolate(quickest[edge], grid, i, j) for edge in quickest))


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def measures(tag: str, transient: Transient, pin: str, vdd: float, grid: Grid) -> list[str]:
    lines = []
    for name, window in (("r", transient.rise), ("f", transient.fall)):
        pin_word = "rise" if window.pin_edge else "fall"
        out_word = "rise" if window.out_edge else "fall"
        low, high = (grid.lower, grid.upper) if window.out_edge else (grid.upper, grid.lower)
        end = window.start + window.length
        td = f"td={window.start:.6g}"
        lines += [
            f"meas tran d{name}_{tag} trig v(in_{pin.lower()}) val={grid.delay * vdd:.6g} {pin_word}=1 {td}"
            f" targ v(out) val={grid.delay * vdd:.6g} {out_word}=1 {td}",
            f"meas tran s{name}_{tag} trig v(out) val={low * vdd:.6g} {out_word}=1 {td}"
            f" targ v(out) val={high * vdd:.6g} {out_word}=1 {td}",
            f"meas tran b{name}_{tag} find v(out) at={window.start:.6g}",
            f"meas tran e{name}_{tag} find v(out) at={end:.6g}",
            f"meas tran q{name}_{tag} integ i(vdd_dut) from={window.start:.6g} to={end:.6g}",
            f"meas tran a{name}_{tag} find i(vdd_dut) at={window.start:.6g}",
            f"meas tran i{name}_{tag} avg i(vdd_dut) from={end - 0.05 * window.length:.6g} to={end:.6g}",
            f"meas tran c{name}_{tag} integ i(v{pin.lower()}) from={window.start:.6g} to={end:.6g}",
        ]
    for k, window in enumerate(transient.returns):
        lines.append(f"meas tran u{k}_{tag} integ i(v{pin.lower()}) from={window.start:.6g}"
                     f" to={window.start + window.length:.6g}")
    return lines


FIGURES = ("d", "s", "b", "e", "q", "a", "i", "c")


@dataclass
class Edge:
    """What one measured edge gave, in seconds, joules and farads"""
    delay: float
    slew: float
    energy: float
    capacitance: float


def judge(figures: dict[str, float], tag: str, transient: Transient, vdd: float) -> dict[str, Edge] | None:
    """Both edges of one grid point, or None where the output had not settled"""
    found = {}
    for name, window in (("r", transient.rise), ("f", transient.fall)):
        value = {key: figures.get(f"{key}{name}_{tag}", math.nan) for key in FIGURES}
        if abs(value["b"] - (1 - window.out_edge) * vdd) > SETTLED * vdd:
            raise CharError(f"point {tag}: the output was {value['b']:.3f} V before the {'rising' if window.out_edge else 'falling'}"
                            f" output edge, not at its rail")
        if abs(value["e"] - window.out_edge * vdd) > SETTLED * vdd:
            return None
        if any(math.isnan(value[key]) for key in "ds"):
            raise CharError(f"point {tag}: the output settled, but its {'delay' if math.isnan(value['d']) else 'slew'}"
                            f" could not be measured")
        if value["d"] <= -window.length or value["s"] <= 0:
            raise CharError(f"point {tag}: delay {value['d']:.3g} s or slew {value['s']:.3g} s is out of range")
        # Supply energy less the standing current of the state before the output's crossing and of the
        # state after it, and for a rising output less its load's CV2
        crossing = window.ramp / 2 + value["d"]
        energy = -vdd * (value["q"] - value["a"] * crossing - value["i"] * (window.length - crossing))
        if window.out_edge:
            energy -= transient.load * vdd ** 2
        charge = -value["c"] if window.pin_edge else value["c"]
        found["rise" if window.out_edge else "fall"] = Edge(value["d"], value["s"], energy, charge / vdd)
    for k, window in enumerate(transient.returns):
        charge = figures.get(f"u{k}_{tag}", math.nan)
        if math.isnan(charge):
            raise CharError(f"point {tag}: the charge of the pin's return edge {k} was not measured")
        found[f"return{k}"] = Edge(math.nan, math.nan, math.nan, (-charge if window.pin_edge else charge) / vdd)
    return found


def deck(cell: Model, corner: Corner, netlist: str, arc: Arc, transients: list[Transient], grid: Grid) -> tuple[str, list[str]]:
    """One ngspice process: every transient of one arc at one corner, in a control loop"""
    first = transients[0]
    lines = [
        f"{cell.name} {arc.pin} at {corner.name}",
        spice.model_lines(corner.process).rstrip(),
        netlist.rstrip(),
        f"vdd_dut vdd 0 {corner.vdd}",
        "vss vss 0 0",
    ]
    nets = {"VDD": "vdd", "VSS": "vss", cell.output: "out"}
    for pin in cell.inputs:
        nets[pin] = f"in_{pin.lower()}"
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl({pwl(first.sources[pin])})")
    lines.append(f"xdut {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    lines.append(f"cl out 0 {first.load:.6g}")
    lines += [".control", "save v(out) i(vdd_dut) " + " ".join(f"v(in_{p.lower()}) i(v{p.lower()})" for p in cell.inputs),
              f"option temp={corner.temp}"]
    names = []
    for tag, transient in enumerate(transients):
        lines.append(f"alter cl {transient.load:.6g}")
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(transient.sources[pin])} ]")
        lines.append(f"tran 1p {transient.tstop:.6g} 0 {transient.step:.6g}")
        lines += measures(str(tag), transient, arc.pin, corner.vdd, grid)
        lines.append("destroy all")
        names += [f"{key}{name}_{tag}" for name in "rf" for key in FIGURES]
        names += [f"u{k}_{tag}" for k in range(len(transient.returns))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def netlist_text(path: Path, cell: str) -> str:
    """The cell's subcircuit from the extracted netlist, in ngspice form"""
    subcircuit = spice.read_subcircuit(path, cell)
    return spice.to_ngspice(subcircuit.text())


def run_transients(cell: Model, corner: Corner, netlist: str, arc: Arc, jobs: list[tuple], grid: Grid,
                   folder: Path) -> list[dict[str, Edge]]:
    """Run (rise side, fall side, i, j, windows) jobs in one process, doubling the windows of unsettled points

    A job may end with a time step, which is otherwise the largest."""
    windows = [job[4] for job in jobs]
    steps = [job[5] if len(job) > 5 else MAX_STEP for job in jobs]
    planner = plan if arc.edge is None else edge_plan
    for attempt in range(RETRIES + 1):
        transients = [dataclasses.replace(planner(cell, arc, rise, fall, grid, corner.vdd, *grid.point(i, j), windows[k]),
                                          step=steps[k])
                      for k, (rise, fall, i, j, *_) in enumerate(jobs)]
        text, names = deck(cell, corner, netlist, arc, transients, grid)

        # Let the delay and slew measures fail where the output may not have settled
        timed = {name for name in names if name[0] in "ds"}
        try:
            figures = spice.run(text, folder, names, may_fail=timed)
        except spice.SimulationError as error:
            raise CharError(f"{cell.name} {arc.pin} at {corner.name}: {error}") from None
        results = [judge(figures, str(k), transients[k], corner.vdd) for k in range(len(jobs))]
        unsettled = [k for k, result in enumerate(results) if result is None]
        if not unsettled:
            return results
        for k in unsettled:
            windows[k] = tuple(2 * length for length in windows[k])
    raise CharError(f"{cell.name} {arc.pin} at {corner.name}: the output had not settled at"
                    f" {len(unsettled)} points after {RETRIES} doublings of their windows (in {folder})")


def generous(grid: Grid, slew: float, load: float) -> float:
    return grid.ramp(slew) + 0.3e-9 + GENEROUS_OHMS * (load + 5e-15)


def interpolate(corners: dict[tuple[int, int], float], grid: Grid, i: int, j: int) -> float:
    """Bilinear in slew and load between the four corner values"""
    last_i, last_j = len(grid.slews) - 1, len(grid.loads) - 1
    x = (grid.slews[i] - grid.slews[0]) / (grid.slews[-1] - grid.slews[0])
    y = (grid.loads[j] - grid.loads[0]) / (grid.loads[-1] - grid.loads[0])
    return ((1 - x) * (1 - y) * corners[0, 0] + (1 - x) * y * corners[0, last_j]
            + x * (1 - y) * corners[last_i, 0] + x * y * corners[last_i, last_j])


def slowest(delays: dict[Side, list[float]]) -> Side:
    """The side state that is slowest at most grid corners; on a tie, the larger sum, then the first"""
    if not delays:
        raise CharError("no side states to compare")
    count = len(next(iter(delays.values())))
    if any(len(values) != count for values in delays.values()):
        raise CharError("side states were measured at different numbers of points")
    wins = {side: 0 for side in delays}
    for k in range(count):
        best = None
        for side, values in delays.items():
            if best is None or values[k] > delays[best][k]:
                best = side
        wins[best] += 1
    chosen = None
    for side in delays:
        key = (wins[side], sum(delays[side]))
        if chosen is None or key > (wins[chosen], sum(delays[chosen])):
            chosen = side
    return chosen


@dataclass
class ArcResult:
    arc: Arc
    rise_side: Side
    fall_side: Side
    tables: dict[str, list[list[float]]]
    capacitance: dict[str, float]
    capacitance_range: dict[str, tuple[float, float]]
    side_delays: dict[str, dict[str, list[float]]] = field(default_factory=dict)


def characterise_arc(cell: Model, corner: Corner, netlist: str, arc: Arc, grid: Grid, folder: Path) -> ArcResult:
    # The corner runs: every pairing of side states at the four grid corners
    corner_jobs = [(rise, fall, i, j, (generous(grid, *grid.point(i, j)),) * 2)
                   for rise, fall in arc.pairs for i, j in grid.corners]
    found = run_transients(cell, corner, netlist, arc, corner_jobs, grid, folder / f"{arc.pin.lower()}_corners")

    # Pick the slowest side state of each output edge, and take the window and time step estimates
    delays = {"rise": {}, "fall": {}}
    spans = {"rise": {}, "fall": {}}
    quickest = {"rise": {}, "fall": {}}
    capacitance = {"rise": [], "fall": []}
    for (rise, fall, i, j, _), result in zip(corner_jobs, found):
        for edge, side in (("rise", rise), ("fall", fall)):
            delays[edge].setdefault(side, []).append(result[edge].delay)
            total = max(result[edge].delay, 0.0) + 3 * result[edge].slew
            spans[edge][i, j] = max(spans[edge].get((i, j), 0.0), total)
            quickest[edge][i, j] = min(quickest[edge].get((i, j), math.inf), result[edge].slew)
            if (i, j) == (0, 0):
                # The pin rises in the window where the output rises for a positive arc, and has the
                # same edge in both windows for an enable
                if arc.edge is None:
                    key = "rise" if (edge == "rise") == arc.positive else "fall"
                else:
                    key = "rise" if arc.edge else "fall"
                capacitance[key].append(result[edge].capacitance)
        if (i, j) == (0, 0):
            for name, value in result.items():
                if name.startswith("return"):
                    capacitance["fall" if arc.edge else "rise"].append(value.capacitance)
    rise_side, fall_side = slowest(delays["rise"]), slowest(delays["fall"])

    # The sweep: the whole grid with the chosen side states
    jobs = []
    for i, j in grid.points:
        slew, _ = grid.point(i, j)
        windows = tuple(grid.ramp(slew) + 2 * interpolate(spans[edge], grid, i, j) + 50e-12 for edge in ("rise", "fall"))
        step = sweep_step(quickest, grid, i, j)
        jobs.append((rise_side, fall_side, i, j, windows, step))
    swept = run_transients(cell, corner, netlist, arc, jobs, grid, folder / f"{arc.pin.lower()}_sweep")

    # Tables in ns and pJ
    size = (len(grid.slews), len(grid.loads))
    tables = {name: [[0.0] * size[1] for _ in range(size[0])] for name in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    for (_, _, i, j, *_), result in zip(jobs, swept):
        for edge in ("rise", "fall"):
            tables[f"cell_{edge}"][i][j] = result[edge].delay * 1e9
            tables[f"{edge}_transition"][i][j] = result[edge].slew * 1e9
            tables[f"{edge}_power"][i][j] = result[edge].energy * 1e12
    return ArcResult(arc, rise_side, fall_side, tables,
                     {edge: max(values) for edge, values in capacitance.items()},
                     {edge: (min(values), max(values)) for edge, values in capacitance.items()},
                     {edge: {side_label(side): values for side, values in delays[edge].items()} for edge in delays})


def side_label(side: Side) -> str:
    return " ".join(f"{name}={level}" for name, level in side) or "none"


# Leakage in every state

@dataclass(frozen=True)
class State:
    levels: tuple[tuple[str, int], ...]
    output: int

    def when(self, cell: Model) -> str:
        terms = [f"{'' if level else '!'}{name}" for name, level in self.levels]
        if cell.stateful:
            terms.append(f"{'' if self.output else '!'}{cell.output}")
        return "&".join(terms)


def states(cell: Model) -> list[State]:
    found = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = tuple(zip(cell.inputs, values))
        for output in cell.stable(dict(levels)):
            found.append(State(levels, output))
    return found


def leakage(cell: Model, corner: Corner, netlist: str, folder: Path) -> list[tuple[State, float]]:
    """Power from every source at the operating point of each state, one copy of the cell a state"""
    found = states(cell)
    lines = [f"{cell.name} leakage at {corner.name}", spice.model_lines(corner.process).rstrip(), netlist.rstrip()]
    names, prints = [], []
    for k, state in enumerate(found):
        nets = {"VDD": f"vdd_{k}", "VSS": "0", cell.output: f"out_{k}"}
        lines.append(f"vdd_{k} vdd_{k} 0 {corner.vdd}")
        sources = [(f"vdd_{k}", corner.vdd)]
        for name, level in state.levels:
            nets[name] = f"in_{name.lower()}_{k}"
            lines.append(f"v{name.lower()}_{k} {nets[name]} 0 {level * corner.vdd:g}")
            sources.append((f"v{name.lower()}_{k}", level * corner.vdd))
        lines.append(f"x{k} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
        if cell.stateful:
            lines.append(f".nodeset v(out_{k})={state.output * corner.vdd:g}")
        if cell.latch is not None:
            # Set the storage nodes too, since a latch's output feeds none of its loops
            lines.append(".nodeset " + " ".join(f"v(x{k}.{node.lower()})={state.output * corner.vdd:g}"
                                                for node in cell.latch.storage))
        power = " ".join(f"- {volts:g} * i({source})" for source, volts in sources)
        prints += [f"let p_{k} = {power}", f"print p_{k}", f"print v(out_{k})"]
        names += [f"p_{k}", f"v(out_{k})"]
        for node in cell.latch.storage if cell.latch is not None else ():
            prints.append(f"print v(x{k}.{node.lower()})")
            names.append(f"v(x{k}.{node.lower()})")
    lines += [".control", f"option temp={corner.temp}", "op", *prints, ".endc", ".end"]
    try:
        figures = spice.run("\n".join(lines) + "\n", folder, names)
    except spice.SimulationError as error:
        raise CharError(f"{cell.name} leakage at {corner.name}: {error}") from None
    result = []
    for k, state in enumerate(found):
        level = figures[f"v(out_{k})"]
        if abs(level - state.output * corner.vdd) > SETTLED * corner.vdd:
            raise CharError(f"{cell.name} leakage at {corner.name}: {state.when(cell)} settled with"
                            f" {cell.output} at {level:.3f} V")
        for node in cell.latch.storage if cell.latch is not None else ():
            volts = figures[f"v(x{k}.{node.lower()})"]
            if abs(volts - state.output * corner.vdd) > SETTLED * corner.vdd:
                raise CharError(f"{cell.name} leakage at {corner.name}: {state.when(cell)} settled with"
                                f" storage node {node} at {volts:.3f} V")
        watts = figures[f"p_{k}"]
        if watts <= 0:
            raise CharError(f"{cell.name} leakage at {corner.name}: {state.when(cell)} draws {watts:.3g} W")
        result.append((state, watts))
    return result


# Setup, hold and pulse width of a latch

CAPTURED = 0.1          # share of VDD within which every storage node must sit at its rail when judged
OUTPUT_DISTURBED = 0.5  # share of VDD that the output may not move from its start level while it must stand
JUDGE_AFTER = 0.5e-9    # from the end of the last input edge to the judgement of the storage nodes
RESOLUTION = 1e-12      # width of a converged bracket, or RESOLUTION_SHARE of its end if that is wider
RESOLUTION_SHARE = 0.02
SPARE_STEPS = 3         # runs beyond those the bracket needs: one move past an end, its halving, one more
MOVE_STEPS = 2          # runs that each paid move past an end adds: its own and one more halving
PAID_MOVES = 6          # moves whose runs are added to the budget; any further move must fit in it
FIRST_BRACKETS = {"setup": (-0.5e-9, 0.5e-9), "width": (5e-12, 0.5e-9)}


class Session:
    """One ngspice process in pipe mode, which keeps the models loaded over many transients"""

    def __init__(self, circuit: str, folder: Path):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        title, _, rest = circuit.partition("\n")
        (folder / "deck.cir").write_text(f"{title}\n{spice.ITERATION_LIMITS}\n{rest}")
        (folder / ".spiceinit").write_text(spice.spiceinit())
        self.folder = folder
        self.log = open(folder / "deck.out", "w")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=spice.KIT)
        self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True)

    def command(self, lines: list[str], names: list[str]) -> dict[str, float]:
        """Run control lines and read the named figures, failing on any error that ngspice prints"""
        self.count += 1
        marker = f"esmaj_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimulationError(f"ngspice has exited in {self.folder}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                tail = " | ".join(text.strip() for text in output[-3:])
                raise spice.SimulationError(f"ngspice ended before {marker} in {self.folder}: {tail}")
            # Take the echoed marker, also behind a prompt, but not the echo command itself
            words = line.split()
            if words and words[-1] == marker and "echo" not in words:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        try:
            return spice.parse(text, names)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{error} (in {self.folder})") from None

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.close()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def bisect(works, low: float, high: float, steps: int, known: dict[float, bool] | None = None,
           settled=None) -> tuple[float, list[tuple[float, bool]]]:
    """The least value that works, from a bracket whose low end fails and whose high end works

    An end on the wrong side moves the bracket past it, and each such move doubles the bracket's width.
    The search ends when the bracket is no wider than converged() allows, and its value is the working
    end, or ends when settled(low, high) holds where that is given. Values in known are taken as they
    are, and every other run counts against steps, which the second and later moves, up to PAID_MOVES,
    raise by MOVE_STEPS each; a bracket still too wide when they are spent fails."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low or steps < 1:
        raise CharError(f"bisection from [{low:.4g}, {high:.4g}] in {steps} steps cannot start")
    known = dict(known or {})
    tried = []
    budget, moves = steps, 0

    def run(value):
        if value in known:
            return known[value]
        if len(tried) == budget:
            raise CharError(f"bisection did not converge within {budget} steps: {trail(tried)}")
        result = works(value)
        if not isinstance(result, bool):
            raise CharError(f"bisection: the run at {value:.4g} gave {result!r}, not a pass or a fail")
        tried.append((value, result))
        return result

    def moved():
        # Pay for the second and later moves, since each doubles the bracket that the halvings must narrow
        nonlocal budget, moves
        moves += 1
        if 1 < moves <= PAID_MOVES:
            budget += MOVE_STEPS

    # Check both ends, moving the bracket past an end that is on the wrong side
    width = high - low
    if run(high):
        while run(low):
            width *= 2
            low, high = low - width, low
            moved()
    else:
        while True:
            width *= 2
            low, high = high, high + width
            moved()
            if run(high):
                break

    # Halve the bracket
    settled = settled or converged
    while not settled(low, high):
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return high, tried


def converged(low: float, high: float) -> bool:
    """Whether a bracket is within RESOLUTION, or within RESOLUTION_SHARE of its ends where both have one sign"""
    limit = RESOLUTION
    if low * high > 0:
        limit = max(limit, RESOLUTION_SHARE * min(abs(low), abs(high)))
    return high - low <= limit


def step_of(value: float) -> float:
    """The resolution that converged() gives near a value"""
    return max(RESOLUTION, RESOLUTION_SHARE * abs(value))


def allowed_steps(low: float, high: float) -> int:
    """The runs that a bracket needs, both ends and the halvings down to its finest resolution, and
    SPARE_STEPS more"""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise CharError(f"[{low:.4g}, {high:.4g}] is no bracket")
    finest = RESOLUTION if low * high <= 0 else step_of(min(abs(low), abs(high)))
    halvings = max(0, math.ceil(math.log2((high - low) / finest) - 1e-9))
    return 2 + halvings + SPARE_STEPS


def trail(tried: list[tuple[float, bool]]) -> str:
    return ", ".join(f"{value * 1e12:.1f} ps {'works' if ok else 'fails'}" for value, ok in tried)


def neighbour_bracket(found: dict[tuple[int, int], float], i: int, j: int, first: tuple[float, float],
                      index_1: tuple[float, ...], index_2: tuple[float, ...]) -> tuple[float, float]:
    """The bracket of grid point (i, j), from the values already found at its neighbours

    Inside the grid the guess is the plane through three neighbours. Along the first row or column it
    is the nearest neighbour moved by half the slope of the last two, since the tables flatten as the
    slews grow, and the second point of a row or column takes its one neighbour with a quarter of the
    first bracket on each side. The bracket spans the guess by half the guess's distance from the
    nearest neighbour, and by at least eight resolutions."""
    if (i, j) == (0, 0):
        return first
    needed = [(i - 1, j - 1), (i - 1, j), (i, j - 1)] if i > 0 and j > 0 else \
        [(i, j - k) if i == 0 else (i - k, j) for k in (1, 2) if (j if i == 0 else i) >= k]
    missing = [point for point in needed if not math.isfinite(found.get(point, math.nan))]
    if missing:
        raise CharError(f"grid point ({i}, {j}) has no value at its neighbour {missing[0]}")
    if i > 0 and j > 0:
        corner, above, left = found[i - 1, j - 1], found[i - 1, j], found[i, j - 1]
        guess = above + left - corner
        half = max(abs(above - corner), abs(left - corner)) / 2
    else:
        index, k = (index_2, j) if i == 0 else (index_1, i)
        near = found[(i, j - 1) if i == 0 else (i - 1, j)]
        if k == 1:
            guess, half = near, (first[1] - first[0]) / 4
        else:
            far = found[(i, j - 2) if i == 0 else (i - 2, j)]
            guess = near + (near - far) / (index[k - 1] - index[k - 2]) * (index[k] - index[k - 1]) / 2
            half = abs(guess - near) / 2
    half = max(half, 8 * step_of(guess))
    return guess - half, guess + half


def hold_bracket(setup: float, outcomes: dict[float, str]) -> tuple[float, float, dict[float, bool]]:
    """The hold search's bracket at a grid point, and the ends that are known, from the setup runs there

    A hold probe with hold = -h is the very run of the setup probe with setup = h, judged against the
    old level instead of the new one. The setup that captured the new level is therefore a hold that
    fails, and the greatest setup whose storage nodes all kept the old level is a hold that works. A
    split run fails both. Without such a run the bracket reaches three resolutions above -setup."""
    known = {-setup: False}
    missed = [value for value, result in outcomes.items() if result == "missed" and value < setup]
    if missed:
        known[-max(missed)] = True
        return -setup, -max(missed), known
    return -setup, -setup + 3 * step_of(setup), known


def outcome(figures: dict[str, float], nodes: tuple[str, ...], key: str, level: int, vdd: float) -> str:
    """captured when every storage node sits at the level's rail, missed when every one sits at the other,
    else split (a node between the rails counts as neither)"""
    at = []
    for node in nodes:
        volts = figures.get(f"{key}_{node.lower()}", math.nan)
        if not math.isfinite(volts):
            raise CharError(f"storage node {node} was not measured ({key})")
        if abs(volts - level * vdd) <= CAPTURED * vdd:
            at.append(True)
        elif abs(volts - (1 - level) * vdd) <= CAPTURED * vdd:
            at.append(False)
        else:
            at.append(None)
    if all(value is True for value in at):
        return "captured"
    if all(value is False for value in at):
        return "missed"
    return "split"


def ramp_points(level: int, middle: float, ramp: float, vdd: float) -> list[tuple[float, float]]:
    """A straight rail-to-rail ramp to level whose 50% point is at middle"""
    return [(middle - ramp / 2, (1 - level) * vdd), (middle + ramp / 2, level * vdd)]


@dataclass(frozen=True)
class Probe:
    """One run of a latch bench: sources, when the storage nodes must still hold the start level, when they
    are judged, and the level they must then hold"""
    sources: dict[str, list[tuple[float, float]]]
    start: int
    before: float
    judged: float
    level: int


def setup_probe(latch: Latch, vdd: float, level: int, data_ramp: float, enable_ramp: float,
                setup: float) -> Probe:
    """Data moves to level setup before the enable falls (50% to 50%), and must be captured"""
    enable_at = LEAD + max(enable_ramp / 2, setup + data_ramp / 2)
    data_at = enable_at - setup
    data = [(0.0, (1 - level) * vdd)] + ramp_points(level, data_at, data_ramp, vdd)
    enable = [(0.0, vdd)] + ramp_points(0, enable_at, enable_ramp, vdd)
    judged = max(enable_at + enable_ramp / 2, data_at + data_ramp / 2) + JUDGE_AFTER
    return Probe({latch.data: data, latch.enable: enable}, 1 - level, min(data[1][0], enable[1][0]), judged,
                  level)


def hold_probe(latch: Latch, vdd: float, level: int, data_ramp: float, enable_ramp: float,
               hold: float) -> Probe:
    """Data moves to level hold after the enable falls (50% to 50%), and the earlier level must be kept"""
    enable_at = LEAD + max(enable_ramp / 2, data_ramp / 2 - hold)
    data_at = enable_at + hold
    data = [(0.0, (1 - level) * vdd)] + ramp_points(level, data_at, data_ramp, vdd)
    enable = [(0.0, vdd)] + ramp_points(0, enable_at, enable_ramp, vdd)
    judged = max(enable_at + enable_ramp / 2, data_at + data_ramp / 2) + JUDGE_AFTER
    return Probe({latch.data: data, latch.enable: enable}, 1 - level, min(data[1][0], enable[1][0]), judged,
                 1 - level)


def width_probe(latch: Latch, vdd: float, level: int, quick: float, enable_ramp: float, width: float) -> Probe:
    """The latch holds the other level, data sits at level, and one enable pulse of this width (50% to
    50%) must capture it. A pulse shorter than its ramp is a triangle that stops short of the rail."""
    if width <= 0:
        raise CharError(f"a pulse width of {width:.4g} s is no pulse")
    data = [(0.0, (1 - level) * vdd), (LEAD + SIDE_SETTLE, (1 - level) * vdd),
            (LEAD + SIDE_SETTLE + quick, level * vdd)]
    rise_at = LEAD + 2 * SIDE_SETTLE + enable_ramp / 2
    enable = [(0.0, vdd), (LEAD, vdd), (LEAD + quick, 0.0), (rise_at - enable_ramp / 2, 0.0)]
    if width >= enable_ramp:
        enable += [(rise_at + enable_ramp / 2, vdd), (rise_at + width - enable_ramp / 2, vdd)]
    else:
        enable.append((rise_at + width / 2, (0.5 + width / (2 * enable_ramp)) * vdd))
    enable.append((rise_at + width + enable_ramp / 2, 0.0))
    return Probe({latch.data: data, latch.enable: enable}, 1 - level, rise_at - enable_ramp / 2,
                 rise_at + width + enable_ramp / 2 + JUDGE_AFTER, level)


PROBES = {"setup": setup_probe, "hold": hold_probe, "width": width_probe}


@dataclass(frozen=True)
class Search:
    """The searches of one latch at one corner for one data level: setup and then hold at each point of the
    constraint grid, or the enable's pulse width at each point of the width grid"""
    kind: str
    level: int

    @property
    def tables(self) -> tuple[str, ...]:
        return ("setup", "hold") if self.kind == "constraint" else ("width",)

    @property
    def label(self) -> str:
        return f"{self.kind}_{'rise' if self.level else 'fall'}"


@dataclass
class SearchResult:
    search: Search
    values: dict[str, dict[tuple[int, int], float]]
    tried: dict[str, dict[tuple[int, int], list[tuple[float, bool]]]]


def latch_circuit(cell: Model, corner: Corner, netlist: str, load: float) -> str:
    nets = {"VDD": "vdd", "VSS": "vss", cell.output: "out"}
    lines = [f"{cell.name} latch bench at {corner.name}", spice.model_lines(corner.process).rstrip(),
             netlist.rstrip(), f"vdd_dut vdd 0 {corner.vdd}", "vss vss 0 0"]
    for pin in cell.inputs:
        nets[pin] = f"in_{pin.lower()}"
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl(0 0 1n 0)")
    lines += [f"xdut {' '.join(nets[port] for port in cell.ports)} {cell.name}", f"cl out 0 {load:.6g}", ".end"]
    return "\n".join(lines) + "\n"


def latch_session(cell: Model, corner: Corner, netlist: str, load: float, folder: Path) -> Session:
    """One ngspice process of the latch bench at the corner's temperature, which saves the output and the storage
    nodes"""
    session = Session(latch_circuit(cell, corner, netlist, load), folder)
    try:
        session.command([f"option temp={corner.temp}", "option noinit",
                         "save v(out) " + " ".join(f"v(xdut.{node.lower()})" for node in cell.latch.storage)], [])
    except spice.SimulationError as error:
        session.close()
        raise CharError(f"{cell.name} at {corner.name}: {error}") from None
    return session


def probe_lines(cell: Model, probe: Probe) -> tuple[list[str], list[str]]:
    """Control lines of one run: the sources, the transient, the storage nodes before and when judged, and
    the output's furthest excursion from the start level between the two"""
    lines = [f"alter @v{pin.lower()}[pwl] = [ {pwl(points)} ]" for pin, points in probe.sources.items()]
    lines.append(f"tran 1p {probe.judged + MAX_STEP:.6g} 0 {MAX_STEP:.6g}")
    names = []
    for key, at in (("before", probe.before), ("judged", probe.judged)):
        for node in cell.latch.storage:
            name = f"{key}_{node.lower()}"
            lines.append(f"meas tran {name} find v(xdut.{node.lower()}) at={at:.6g}")
            names.append(name)
    extreme = "min" if probe.start else "max"
    lines.append(f"meas tran excursion {extreme} v(out) from={probe.before:.6g} to={probe.judged:.6g}")
    names.append("excursion")
    lines.append("destroy all")
    return lines, names


def disturbed(excursion: float, start: int, vdd: float) -> bool:
    """Whether the output moved at least half its swing away from the start level"""
    if not math.isfinite(excursion):
        raise CharError(f"the output's excursion was not measured ({excursion!r})")
    return abs(excursion - start * vdd) >= OUTPUT_DISTURBED * vdd


def works(cell: Model, corner: Corner, session: Session, probe: Probe) -> bool:
    """Whether one run captured its level on every storage node"""
    return run_probe(cell, corner, session, probe) == "captured"


def run_probe(cell: Model, corner: Corner, session: Session, probe: Probe) -> str:
    """The outcome of one run for the probe's level; a bench that did not start from the other level fails
    the cell"""
    lines, names = probe_lines(cell, probe)
    try:
        figures = session.command(lines, names)
    except spice.SimulationError as error:
        raise CharError(f"{cell.name} at {corner.name}: {error}") from None
    start = outcome(figures, cell.latch.storage, "before", probe.start, corner.vdd)
    if start != "captured":
        raise CharError(f"{cell.name} at {corner.name}: the storage nodes did not hold {probe.start} before the"
                        f" edges ({start}; {', '.join(f'{n}={v:.3f} V' for n, v in figures.items())}, in"
                        f" {session.folder})")
    found = outcome(figures, cell.latch.storage, "judged", probe.level, corner.vdd)

    # Count a run whose storage nodes end at the start level but whose output moved half its swing on the way
    # as disturbed, which neither keeps the level nor captures the new one
    kept = "captured" if probe.level == probe.start else "missed"
    if found == kept and disturbed(figures.get("excursion", math.nan), probe.start, corner.vdd):
        return "disturbed"
    return found


def probe_runner(cell: Model, corner: Corner, session: Session, table: str, level: int, ramps: tuple[float, float],
                 outcomes: dict[float, str]):
    """Whether one run of a setup, hold or width probe at a value captured its level, for a bisection, with
    the outcome of each run kept in outcomes. ramps are the data's and the enable's, or for the width the
    data's quick ramp and the enable's. A pulse of no width loads nothing, and is not run."""
    def run(value):
        if table == "width" and value <= 0:
            return False
        probe = PROBES[table](cell.latch, corner.vdd, level, *ramps, value)
        outcomes[value] = run_probe(cell, corner, session, probe)
        return outcomes[value] == "captured"
    return run


def search_table(cell: Model, corner: Corner, netlist: str, grid: Grid, search: Search,
                 folder: Path) -> SearchResult:
    """Bisect every grid point of one search in one ngspice process: setup from its neighbours' bracket and
    hold from the setup just found, or the pulse width from its neighbours' bracket"""
    latch = cell.latch
    quick = grid.ramp(grid.slews[0])
    if search.kind == "width":
        index_1, index_2 = grid.widths, (0.0,)
    else:
        index_1, index_2 = grid.constrained, grid.related
    if not index_1 or not index_2:
        raise CharError(f"{cell.name}: the grid has no index for the {search.kind} tables")
    values = {table: {} for table in search.tables}
    tried = {table: {} for table in search.tables}
    with latch_session(cell, corner, netlist, grid.loads[0], Path(folder) / search.label) as session:
        for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
            if search.kind == "width":
                ramps = (quick, grid.ramp(index_1[i]))
            else:
                ramps = (grid.ramp(index_1[i]), grid.ramp(index_2[j]))
            outcomes = {}
            for table in search.tables:
                known = {}
                if table == "hold":
                    low, high, known = hold_bracket(values["setup"][i, j], outcomes)
                else:
                    low, high = neighbour_bracket(values[table], i, j, FIRST_BRACKETS[table], index_1, index_2)

                run = probe_runner(cell, corner, session, table, search.level, ramps, outcomes)
                try:
                    values[table][i, j], tried[table][i, j] = bisect(run, low, high, allowed_steps(low, high), known)
                except CharError as error:
                    raise CharError(f"{cell.name} {table} of {cell.latch.data} {'rising' if search.level else 'falling'}"
                                    f" at {corner.name}, grid point ({i}, {j}): {error} (in {session.folder})") from None
    return SearchResult(search, values, tried)


# One cell at one corner

@dataclass
class CellResult:
    cell: Model
    corner: Corner
    grid: Grid
    area: float
    arcs: list[ArcResult]
    leakage: list[tuple[State, float]]
    seconds: float
    searches: list[SearchResult] = field(default_factory=list)
    task_seconds: dict[str, float] = field(default_factory=dict)


def searches(cell: Model) -> list[Search]:
    """The setup, hold and width tables of a latch, for data rising and falling; none for other cells"""
    if cell.latch is None:
        return []
    return [Search(kind, level) for kind in ("constraint", "width") for level in (1, 0)]


def lef_area(lef: Path, cell: str) -> float:
    macros = read_lef(lef)
    if cell not in macros or macros[cell]["size"] is None:
        raise CharError(f"{lef} has no SIZE for {cell}")
    width, height = macros[cell]["size"]
    return float(width * height)


def characterise(cells: list[str], corners: list[Corner], netlists: Path, lef: Path, work: Path, jobs: int,
                 grids: dict[str, Grid] | None = None) -> list[CellResult]:
    """Every arc and the leakage of each cell at each corner, in one pool of jobs processes"""
    grids = grids or {corner.name: table_grid(corner) for corner in corners}
    models = {name: model(name) for name in cells}
    texts = {}
    for name in cells:
        path = Path(netlists) / f"{name}.spice"
        if not path.is_file():
            raise CharError(f"no extracted netlist {path}; run signoff extract first")
        texts[name] = netlist_text(path, name)
    areas = {name: lef_area(lef, name) for name in cells}

    # Each task is one ngspice chain in its own folder; the searches, which take longest, go first
    tasks = [(corner, name, search) for corner in corners for name in cells for search in searches(models[name])]
    tasks += [(corner, name, arc) for corner in corners for name in cells for arc in arcs(models[name])]
    tasks += [(corner, name, None) for corner in corners for name in cells]

    def task(item):
        corner, name, job = item
        folder = Path(work) / corner.name / name
        begin = time.monotonic()
        if job is None:
            result = leakage(models[name], corner, texts[name], folder / "leakage")
        elif isinstance(job, Search):
            result = search_table(models[name], corner, texts[name], grids[corner.name], job, folder)
        else:
            result = characterise_arc(models[name], corner, texts[name], job, grids[corner.name], folder)
        return result, time.monotonic() - begin

    outcomes = list(spice.parallel(jobs, task, tasks))
    results = []
    for corner in corners:
        for name in cells:
            mine = [(job, out) for (where, owner, job), out in zip(tasks, outcomes) if (where, owner) == (corner, name)]
            results.append(CellResult(models[name], corner, grids[corner.name], areas[name],
                                      [out[0] for job, out in mine if isinstance(job, Arc)],
                                      next(out[0] for job, out in mine if job is None),
                                      sum(out[1] for _, out in mine),
                                      [out[0] for job, out in mine if isinstance(job, Search)],
                                      {task_label(job): round(out[1], 1) for job, out in mine}))
    return results


def task_label(job) -> str:
    if job is None:
        return "leakage"
    return job.label if isinstance(job, Search) else f"arc {job.pin}"


# Liberty

def library_text(results: list[CellResult], corner: Corner, grid: Grid, command: str) -> str:
    name = f"esmaj_{corner.name}"
    slews = [value * 1e9 for value in grid.slews]
    loads = [value * 1e12 for value in grid.loads]
    lines = [
        f"/* Written by {command}",
        "   Do not edit; rebuild it with the same command. Delays, slews, energies, capacitances and",
        "   leakage come from ngspice runs of the netlists that signoff extract writes, with the kit's",
        f"   {corner.process} models at {corner.vdd:g} V and {corner.temp:g} C, and the kit's thresholds and index values,",
        f"   with each step of the kit's indexes wider than a ratio of {WIDEST_STEP:g} split into equal smaller ratios.",
        "   Energy is the supply energy of an edge less the standing current of the state before the",
        "   output's 50% crossing and of the state after it, and for a rising output less the load's",
        "   C V2. Leakage is the power from every source at the operating point of each state, which",
        "   for a voter with one input against the others is its static contention current.",
    ]
    latches = any(result.searches for result in results)
    if latches:
        lines += [
            "   A latch's setup, hold and pulse width are bisected on its storage nodes, and a run counts as",
            "   captured only when every storage node holds the intended level, so a split result fails.",
        ]
    lines[-1] += " */"
    lines += [
        f"library ({name}) {{",
        '  comment : "Esmaj radiation-hardened cells for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_max_transition : {slews[-1]:g};",
        f"  default_max_capacitance : {loads[-1]:g};",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
    ]
    for key, share in (("input_threshold_pct", grid.delay), ("output_threshold_pct", grid.delay),
                       ("slew_lower_threshold_pct", grid.lower), ("slew_upper_threshold_pct", grid.upper)):
        lines += [f"  {key}_fall : {share * 100:g};", f"  {key}_rise : {share * 100:g};"]
    lines += [
        f"  slew_derate_from_library : {grid.derate:g};",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({delay_template(grid)}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{liberty.format_numbers(slews)}");',
        f'    index_2 ("{liberty.format_numbers(loads)}");',
        "  }",
        f"  power_lut_template ({energy_template(grid)}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{liberty.format_numbers(slews)}");',
        f'    index_2 ("{liberty.format_numbers(loads)}");',
        "  }",
    ]
    if latches:
        lines += [
            f"  lu_table_template ({constraint_template(grid)}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{liberty.format_numbers(value * 1e9 for value in grid.constrained)}");',
            f'    index_2 ("{liberty.format_numbers(value * 1e9 for value in grid.related)}");',
            "  }",
            f"  lu_table_template ({width_template(grid)}) {{",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{liberty.format_numbers(value * 1e9 for value in grid.widths)}");',
            "  }",
        ]
    for result in results:
        lines += cell_lines(result, slews, loads, delay_template(grid), energy_template(grid))
    lines.append("}")
    return "\n".join(lines) + "\n"


def delay_template(grid: Grid) -> str:
    return f"delay_{len(grid.slews)}x{len(grid.loads)}"


def energy_template(grid: Grid) -> str:
    return f"energy_{len(grid.slews)}x{len(grid.loads)}"


def constraint_template(grid: Grid) -> str:
    return f"constraint_{len(grid.constrained)}x{len(grid.related)}"


def width_template(grid: Grid) -> str:
    return f"width_{len(grid.widths)}"


def cell_lines(result: CellResult, slews: list[float], loads: list[float], delay: str, energy: str) -> list[str]:
    cell = result.cell
    leaks = [(state.when(cell), watts * 1e12) for state, watts in result.leakage]
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {result.area:.6g};",
        f"    cell_leakage_power : {sum(value for _, value in leaks) / len(leaks):.6g};",
    ]
    for when, value in leaks:
        lines += ["    leakage_power () {", f"      value : {value:.6g};", f'      when : "{when}";', "    }"]
    if cell.stateful and cell.latch is None:
        state = f"I{cell.output}"
        rows = []
        for values in itertools.product((0, 1), repeat=len(cell.inputs)):
            levels = dict(zip(cell.inputs, values))
            held = cell.stable(levels)
            words = " ".join("H" if value else "L" for value in values)
            rows.append(f"{words} : - : {'N' if len(held) == 2 else 'H' if held[0] else 'L'}")
        lines += [f'    statetable ("{" ".join(cell.inputs)}", "{state}") {{',
                  '      table : "' + ", \\\n               ".join(rows) + '";', "    }"]
    lines += [f"    pin ({cell.output}) {{", '      direction : "output";']
    if cell.latch is not None:
        lines.append(f'      function : "I{cell.output}";')
    elif cell.stateful:
        lines.append(f'      state_function : "I{cell.output}";')
    else:
        lines.append(f'      function : "{cell.function}";')
    lines += [f"      max_capacitance : {loads[-1]:g};", f"      min_capacitance : {loads[0]:g};"]
    for arc_result in result.arcs:
        arc = arc_result.arc
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                  f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
        for kind in liberty.TABLES:
            lines += liberty.table_lines(kind, delay, slews, loads, arc_result.tables[kind], "        ")
        lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
        for kind in liberty.POWER_TABLES:
            lines += liberty.table_lines(kind, energy, slews, loads, arc_result.tables[kind], "        ")
        lines.append("      }")
    lines.append("    }")
    for arc_result in result.arcs:
        rise, fall = arc_result.capacitance["rise"] * 1e12, arc_result.capacitance["fall"] * 1e12
        rise_range = tuple(value * 1e12 for value in arc_result.capacitance_range["rise"])
        fall_range = tuple(value * 1e12 for value in arc_result.capacitance_range["fall"])
        pin = arc_result.arc.pin
        lines.append(f"    pin ({pin}) {{")
        if cell.latch is not None and pin == cell.latch.enable:
            lines.append("      clock : true;")
        lines += ['      direction : "input";',
                  f"      max_transition : {slews[-1]:g};",
                  f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};",
                  f"      rise_capacitance_range ({rise_range[0]:.6g}, {rise_range[1]:.6g});",
                  f"      fall_capacitance : {fall:.6g};",
                  f"      fall_capacitance_range ({fall_range[0]:.6g}, {fall_range[1]:.6g});"]
        if cell.latch is not None:
            lines += constraint_lines(result, pin)
        lines.append("    }")
    if cell.latch is not None:
        lines += [f"    latch (I{cell.output},I{cell.output}N) {{", f'      data_in : "{cell.latch.data}";',
                  f'      enable : "{cell.latch.enable}";', "    }"]
    lines.append("  }")
    return lines


def constraint_table(result: CellResult, table: str, level: int) -> list[list[float]]:
    """One setup, hold or width table in ns, rows by the constrained pin's slew"""
    found = [search for search in result.searches if table in search.search.tables and search.search.level == level]
    if len(found) != 1:
        raise CharError(f"{result.cell.name} at {result.corner.name}: {len(found)} {table} searches of level {level}")
    values = found[0].values[table]
    rows = 1 + max(i for i, _ in values)
    columns = 1 + max(j for _, j in values)
    if set(values) != set(itertools.product(range(rows), range(columns))):
        raise CharError(f"{result.cell.name} at {result.corner.name}: the {table} table has holes")
    return [[values[i, j] * 1e9 for j in range(columns)] for i in range(rows)]


def widest(tables: list[list[list[float]]]) -> list[list[float]]:
    """The larger of the pulse widths that capture each level, point by point"""
    if not tables or any(len(table) != len(tables[0]) or any(len(row) != len(tables[0][0]) for row in table)
                         for table in tables):
        raise CharError("pulse width tables of unequal shapes")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def constraint_lines(result: CellResult, pin: str) -> list[str]:
    """The data pin's setup and hold against the enable's closing edge, and the enable's pulse width"""
    latch = result.cell.latch
    grid = result.grid
    constrained = [value * 1e9 for value in grid.constrained]
    related = [value * 1e9 for value in grid.related]
    lines = []
    if pin == latch.data:
        for table in ("setup", "hold"):
            lines += ["      timing () {", f'        related_pin : "{latch.enable}";',
                      f"        timing_type : {table}_falling;"]
            for kind, level in (("rise_constraint", 1), ("fall_constraint", 0)):
                lines += liberty.table_lines(kind, constraint_template(grid), constrained, related,
                                             constraint_table(result, table, level), "        ")
            lines.append("      }")
    if pin == latch.enable:
        widths = widest([constraint_table(result, "width", level) for level in (1, 0)])
        lines += ["      timing () {", f'        related_pin : "{latch.enable}";',
                  "        timing_type : min_pulse_width;",
                  f"        rise_constraint ({width_template(grid)}) {{",
                  f'          index_1 ("{liberty.format_numbers(value * 1e9 for value in grid.widths)}");',
                  f'          values ("{liberty.format_numbers(row[0] for row in widths)}");',
                  "        }", "      }"]
    return lines


def summary(results: list[CellResult]) -> dict:
    """Side states, corner delays, search runs and run times, for the record beside the Liberty files"""
    found = {}
    for result in results:
        record = {
            "run_seconds": round(result.seconds, 1),
            "task_seconds": result.task_seconds,
            "arcs": {arc.arc.pin: {"rise_side": side_label(arc.rise_side), "fall_side": side_label(arc.fall_side),
                                   "corner_delays_ps": {edge: {side: [round(value * 1e12, 2) for value in values]
                                                               for side, values in sides.items()}
                                                        for edge, sides in arc.side_delays.items()}}
                     for arc in result.arcs}}
        for search in result.searches:
            for table, points in search.tried.items():
                label = f"{table}_{'rise' if search.search.level else 'fall'}"
                record.setdefault("searches", {})[label] = {
                    f"{i},{j}": [[round(value * 1e12, 2), ok] for value, ok in runs] for (i, j), runs in points.items()}
        found[f"{result.cell.name}/{result.corner.name}"] = record
    return found


def command_line(arguments) -> str:
    corners = " ".join(f"--corner {name}" for name in arguments.corners)
    return (f"python -m esmaj.char {corners} --netlists {arguments.netlists} --lef {arguments.lef}"
            f" --out-dir {arguments.out_dir} {' '.join(arguments.cells)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esmaj.char", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", dest="corners", action="append", choices=sorted(CORNERS), required=True,
                        help="corner to characterise; repeat for more")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"),
                        help="folder of NAME.spice from signoff extract (default build/extracted)")
    parser.add_argument("--lef", type=Path, default=Path("lef/esmaj.lef"), help="LEF that gives each cell's size")
    parser.add_argument("--out-dir", type=Path, required=True, help="folder to write esmaj_CORNER.lib into")
    parser.add_argument("--work", type=Path, default=Path("build/char"), help="run folders")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    corners = [CORNERS[name] for name in dict.fromkeys(arguments.corners)]
    begin = time.monotonic()
    try:
        grids = {corner.name: table_grid(corner) for corner in corners}
        results = characterise(arguments.cells, corners, arguments.netlists, arguments.lef, arguments.work,
                               arguments.jobs, grids)
        texts = {}
        for corner in corners:
            mine = [result for result in results if result.corner == corner]
            path = arguments.out_dir / f"esmaj_{corner.name}.lib"
            texts[path] = library_text(mine, corner, grids[corner.name], command_line(arguments))
            liberty.check_library(liberty.parse(texts[path], str(path)), arguments.cells)
    except (CharError, ViewError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the files and the record of side states and times
    arguments.out_dir.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
        print(f"wrote {path}", flush=True)
    record_path = Path(arguments.work) / "record.json"
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(summary(results), indent=1) + "\n")
    for result in results:
        print(f"{result.cell.name} at {result.corner.name}: {len(result.arcs)} arcs, {len(result.leakage)} leakage"
              f" states, {result.seconds:.1f} s of ngspice runs", flush=True)
    print(f"characterised {len(arguments.cells)} cells at {len(corners)} corners in {time.monotonic() - begin:.1f} s"
          f" on {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
