"""Liberty tables between their index points bench"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import char, spice  # noqa: E402
from esmaj.views import liberty  # noqa: E402
from esmaj.views.readers import ViewError  # noqa: E402

SHARE = 0.05            # allowed error as a share of the ngspice figure
FLOOR = 2e-12           # allowed error where that share is smaller
MARGIN = 50e-12         # added to each window after the table's delay and three transitions, twice over
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class BenchError(RuntimeError):
    """A setting, file or run that the bench cannot use"""


@dataclass(frozen=True)
class Setting:
    cell: char.Model
    corner: char.Corner
    netlist: Path
    liberty: Path
    work: Path
    jobs: int


@dataclass(frozen=True)
class Comparison:
    """One table of one arc at one point between its index values, against ngspice"""
    label: str
    measured: float
    expected: float

    @property
    def error(self) -> float:
        return self.expected - self.measured

    @property
    def allowed(self) -> float:
        return max(SHARE * abs(self.measured), FLOOR)

    @property
    def share(self) -> float:
        return abs(self.error) / self.allowed


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison that uses the most of its allowance"""
    if not comparisons:
        raise BenchError("nothing was compared")
    for comparison in comparisons:
        if not all(math.isfinite(value) for value in (comparison.measured, comparison.expected)):
            raise BenchError(f"{comparison.label}: {comparison.measured!r} against {comparison.expected!r}")
    return max(comparisons, key=lambda comparison: comparison.share)


# The points between the index values, and the table read there as OpenSTA reads it

def midpoints(index: tuple[float, ...]) -> tuple[float, ...]:
    """The geometric mean of each two neighbouring index values"""
    if len(index) < 2:
        raise BenchError(f"an index of {len(index)} values has no point between two of them")
    if any(value <= 0 or not math.isfinite(value) for value in index) or \
            any(b <= a for a, b in zip(index, index[1:])):
        raise BenchError(f"index {index} is not positive and rising")
    return tuple(math.sqrt(a * b) for a, b in zip(index, index[1:]))


def bilinear(table: liberty.Table, x: float, y: float) -> float:
    """The table at (x, y) by straight lines between its neighbouring index values in each direction, as
    OpenSTA reads a table inside its index"""
    def place(index, value):
        if not index[0] <= value <= index[-1]:
            raise BenchError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
        k = min(next(k for k in range(len(index) - 1) if value <= index[k + 1]), len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = place(table.index_1, x)
    j, v = place(table.index_2, y)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# Files

def conditions(library: liberty.Group) -> char.Grid:
    """The library's delay and slew thresholds and slew derate, on an empty grid"""
    shares = {}
    try:
        for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                     "slew_upper_threshold_pct"):
            rise, fall = library.number(f"{name}_rise"), library.number(f"{name}_fall")
            if rise != fall:
                raise BenchError(f"{name} differs between rise ({rise}) and fall ({fall})")
            shares[name] = rise / 100
        derate = library.number("slew_derate_from_library")
        if liberty.unquote(library.get("time_unit")) != "1ns" or \
                library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
            raise BenchError("units are not 1ns and 1pf")
    except ViewError as error:
        raise BenchError(str(error)) from None
    if shares["input_threshold_pct"] != shares["output_threshold_pct"]:
        raise BenchError("input and output delay thresholds differ")
    if not 0 < shares["slew_lower_threshold_pct"] < shares["slew_upper_threshold_pct"] < 1 or derate <= 0:
        raise BenchError(f"slew thresholds {shares['slew_lower_threshold_pct']} and"
                         f" {shares['slew_upper_threshold_pct']} or derate {derate} cannot be used")
    return char.Grid((), (), shares["input_threshold_pct"], shares["slew_lower_threshold_pct"],
                     shares["slew_upper_threshold_pct"], derate)


def arc_tables(setting: Setting) -> tuple[char.Grid, dict[str, dict[str, liberty.Table]]]:
    """The thresholds and, by input pin, the delay and transition tables of each arc to the output"""
    try:
        library = liberty.read(setting.liberty)
        cells = [group for group in library.all("cell") if group.names[:1] == [setting.cell.name]]
        if len(cells) != 1:
            raise BenchError(f"{setting.liberty} holds {len(cells)} cells {setting.cell.name}")
        pin = cells[0].one("pin", setting.cell.output)
        found = {}
        for timing in pin.all("timing"):
            related = liberty.unquote(timing.get("related_pin"))
            if related in found:
                raise BenchError(f"{timing.place}: a second timing group of {setting.cell.output} from {related}")
            found[related] = {name: liberty.table(timing.one(name)) for name in TABLES}
            kind = timing.get("timing_type")
            arc = next((arc for arc in char.arcs(setting.cell) if arc.pin == related), None)
            if arc is None or kind != arc.timing_type:
                raise BenchError(f"{timing.place}: timing_type {kind} from {related}, which the cell's function"
                                 f" does not give")
        grid = conditions(library)
    except ViewError as error:
        raise BenchError(f"{setting.liberty}: {error}") from None
    missing = [arc.pin for arc in char.arcs(setting.cell) if arc.pin not in found]
    if missing:
        raise BenchError(f"{setting.liberty}: no timing group of {setting.cell.output} from {', '.join(missing)}")
    for pin, tables in found.items():
        first = tables[TABLES[0]]
        if any((table.index_1, table.index_2) != (first.index_1, first.index_2) for table in tables.values()):
            raise BenchError(f"{setting.liberty}: the tables of {setting.cell.output} from {pin} differ in index")
    return grid, found


# The runs

def arc_grid(thresholds: char.Grid, tables: dict[str, liberty.Table]) -> char.Grid:
    """The points between the tables' index values, in seconds and farads, under the library's thresholds"""
    first = tables[TABLES[0]]
    return char.Grid(tuple(value * 1e-9 for value in midpoints(first.index_1)),
                     tuple(value * 1e-12 for value in midpoints(first.index_2)),
                     thresholds.delay, thresholds.lower, thresholds.upper, thresholds.derate)


def row_jobs(arc: char.Arc, grid: char.Grid, tables: dict[str, liberty.Table], i: int) -> list[tuple]:
    """Every side state pairing at each point of one row, each with windows from the tables"""
    jobs = []
    for j in range(len(grid.loads)):
        slew, load = grid.point(i, j)
        windows = []
        for edge in ("rise", "fall"):
            delay = bilinear(tables[f"cell_{edge}"], slew * 1e9, load * 1e12) * 1e-9
            transition = bilinear(tables[f"{edge}_transition"], slew * 1e9, load * 1e12) * 1e-9
            windows.append(grid.ramp(slew) + 2 * (max(delay, 0.0) + 3 * transition) + MARGIN)
        jobs += [(rise, fall, i, j, tuple(windows)) for rise, fall in arc.pairs]
    return jobs


def compare(setting: Setting, arc: char.Arc, grid: char.Grid, tables: dict[str, liberty.Table], jobs: list[tuple],
            found: list[dict[str, char.Edge]]) -> list[Comparison]:
    """The slowest side state's delay and transition of each edge at each point against the tables"""
    slowest = {}
    for (_, _, i, j, _), result in zip(jobs, found, strict=True):
        for edge in ("rise", "fall"):
            if (i, j, edge) not in slowest or result[edge].delay > slowest[i, j, edge].delay:
                slowest[i, j, edge] = result[edge]
    comparisons = []
    for (i, j, edge), measured in slowest.items():
        slew, load = grid.point(i, j)
        for name, value in ((f"cell_{edge}", measured.delay), (f"{edge}_transition", measured.slew)):
            expected = bilinear(tables[name], slew * 1e9, load * 1e12) * 1e-9
            comparisons.append(Comparison(f"{arc.pin} to {setting.cell.output} {name} at {slew * 1e9:.4g} ns,"
                                          f" {load * 1e15:.3g} fF", value, expected))
    return comparisons


def measure(setting: Setting) -> dict[str, list[Comparison]]:
    """Each arc's comparisons, from one ngspice process for each row of points of each arc"""
    thresholds, tables = arc_tables(setting)
    netlist = char.netlist_text(setting.netlist, setting.cell.name)
    arcs = char.arcs(setting.cell)
    grids = {arc.pin: arc_grid(thresholds, tables[arc.pin]) for arc in arcs}
    tasks = [(arc, i, row_jobs(arc, grids[arc.pin], tables[arc.pin], i))
             for arc in arcs for i in range(len(grids[arc.pin].slews))]
    print(f"{setting.cell.name} at {setting.corner.name}: {len(arcs)} arcs between their index points,"
          f" {sum(len(jobs) for _, _, jobs in tasks)} transients", flush=True)

    def run(task):
        arc, i, jobs = task
        try:
            return char.run_transients(setting.cell, setting.corner, netlist, arc, jobs, grids[arc.pin],
                                       setting.work / f"{arc.pin.lower()}_{i + 1}")
        except char.CharError as error:
            raise BenchError(str(error)) from None

    found = {arc.pin: [] for arc in arcs}
    for (arc, _, jobs), results in zip(tasks, spice.parallel(setting.jobs, run, tasks)):
        found[arc.pin] += compare(setting, arc, grids[arc.pin], tables[arc.pin], jobs, results)
    return found


def report(found: dict[str, list[Comparison]]) -> str:
    lines = ["| Table | Worst point | ngspice (ps) | Liberty (ps) | Error (ps) | Share of allowance |",
             "|---|---|---|---|---|---|"]
    every = []
    for pin, comparisons in found.items():
        for name in TABLES:
            mine = [comparison for comparison in comparisons if f" {name} at " in comparison.label]
            chosen = worst(mine)
            lines.append(f"| {chosen.label.split(' at ')[0]} | {chosen.label.split(' at ')[1]} |"
                         f" {chosen.measured * 1e12:.1f} | {chosen.expected * 1e12:.1f} | {chosen.error * 1e12:+.1f} |"
                         f" {chosen.share:.3f} |")
            every += mine
    chosen = worst(every)
    lines += [f"points = {len(every)}",
              f"share = {chosen.share:.4f}",
              f"error_pct = {100 * abs(chosen.error) / abs(chosen.measured):.2f}"]
    return "\n".join(lines)


def settings(arguments) -> Setting:
    # Take each option, or else its signoff variable
    environment = os.environ
    name = arguments.corner or environment.get("SIGNOFF_CORNER")
    if name not in char.CORNERS:
        raise BenchError(f"corner {name!r} is none of {', '.join(char.CORNERS)}; give --corner or set SIGNOFF_CORNER")
    corner = char.CORNERS[name]
    if environment.get("SIGNOFF_VDD") and not arguments.corner and \
            abs(float(environment["SIGNOFF_VDD"]) - corner.vdd) > 1e-9:
        raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']} is not the {corner.vdd} V of {name}")
    netlist = arguments.netlist or environment.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("no netlist; give --netlist or set SIGNOFF_NETLIST")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    try:
        cell = char.model(arguments.cell)
    except char.CharError as error:
        raise BenchError(str(error)) from None
    library = arguments.liberty or ROOT / "lib" / f"esmaj_{name}.lib"
    if arguments.work:
        work = arguments.work
    elif environment.get("SIGNOFF_DIR"):
        work = Path(environment["SIGNOFF_DIR"]) / "between"
    else:
        work = ROOT / "build" / "between" / arguments.cell / name
    return Setting(cell, corner, netlist, Path(library), Path(work),
                   max(1, arguments.jobs or len(os.sched_getaffinity(0))))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Simulates every delay and transition table of a cell's arcs at the points midway (geometric"
                    " mean) between neighbouring index values, under the Liberty's thresholds with straight input"
                    " ramps and an ideal capacitor as the load, in the slowest side state at each point, against"
                    " the table read there by bilinear interpolation. signoff runs it with its SIGNOFF_ variables;"
                    " the options stand in for them.")
    parser.add_argument("cell", help="cell, such as esmaj_atmr_1")
    parser.add_argument("--corner", help="Liberty corner, typ_1p20V_25C or slow_1p08V_125C (SIGNOFF_CORNER)")
    parser.add_argument("--netlist", help="extracted netlist that holds the cell (SIGNOFF_NETLIST)")
    parser.add_argument("--liberty", type=Path, help="Liberty file (default: lib/esmaj_CORNER.lib)")
    parser.add_argument("--work", type=Path, help="run folder (default: SIGNOFF_DIR/between)")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the cores that nproc reports)")
    arguments = parser.parse_args(argv)
    try:
        setting = settings(arguments)
        print(report(measure(setting)), flush=True)
    except (BenchError, char.CharError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
