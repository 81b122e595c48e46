"""Setup, hold and pulse width tables between their index points bench"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import bench, char, spice  # noqa: E402
from esmaj.bench import BenchError, Comparison, against_ngspice, bilinear, linear, midpoints, worst  # noqa: E402
from esmaj.views import liberty  # noqa: E402
from esmaj.views.readers import ViewError  # noqa: E402

# A search ends once every value of its bracket lies within DECIDED_SHARE of its own allowance from the table's
# figure, or once the bracket is no wider than RESOLUTION_SHARE of the allowance of the table's figure, or than
# RESOLUTION where that is wider
DECIDED_SHARE = 0.5
RESOLUTION_SHARE = 0.125
RESOLUTION = 0.5e-12
CONSTRAINTS = {1: "rise_constraint", 0: "fall_constraint"}     # the data's level after its edge
Setting = bench.Setting


@dataclass(frozen=True)
class Tables:
    """A latch's constraint tables in ns, setup and hold by the data's level, and the enable's high pulse width"""
    setup: dict[int, liberty.Table]
    hold: dict[int, liberty.Table]
    width_index: tuple[float, ...]
    widths: tuple[float, ...]
    quick: float            # least transition of the library's index values (ns), which the width runs give data
    load: float             # least load of the output (pF), which every run puts on it


# Files

def constraint_tables(setting: Setting) -> tuple[char.Grid, Tables]:
    """The library's thresholds, and the setup, hold and pulse width tables of the latch under test"""
    latch = setting.cell.latch
    if latch is None:
        raise BenchError(f"{setting.cell.name} is no latch, and has no setup, hold or pulse width")
    try:
        library = liberty.read(setting.liberty)
        cell = bench.cell_group(setting, library)
        found = {}
        for kind in ("setup", "hold"):
            timings = [timing for timing in cell.one("pin", latch.data).all("timing")
                       if liberty.unquote(timing.get("related_pin")) == latch.enable
                       and timing.get("timing_type") == f"{kind}_falling"]
            if len(timings) != 1:
                raise BenchError(f"{setting.liberty}: {len(timings)} {kind}_falling groups of {latch.data}"
                                 f" against {latch.enable}")
            found[kind] = {level: liberty.table(timings[0].one(name)) for level, name in CONSTRAINTS.items()}
        timings = [timing for timing in cell.one("pin", latch.enable).all("timing")
                   if liberty.unquote(timing.get("related_pin")) == latch.enable
                   and timing.get("timing_type") == "min_pulse_width"]
        if len(timings) != 1:
            raise BenchError(f"{setting.liberty}: {len(timings)} min_pulse_width groups of {latch.enable}")
        width_index, widths = liberty.width_table(timings[0].one("rise_constraint"))
        load = bench.output_pin(setting, library).number("min_capacitance")
        grid = char.conditions(library)
    except (ViewError, char.CharError) as error:
        raise BenchError(f"{setting.liberty}: {error}") from None
    first = found["setup"][1]
    if any((table.index_1, table.index_2) != (first.index_1, first.index_2)
           for kind in ("setup", "hold") for table in found[kind].values()):
        raise BenchError(f"{setting.liberty}: the setup and hold tables of {latch.data} differ in index")
    if not load > 0:
        raise BenchError(f"{setting.liberty}: the least load of {setting.cell.output} is {load:g} pF")
    quick = min(first.index_1[0], first.index_2[0], width_index[0])
    return grid, Tables(found["setup"], found["hold"], tuple(width_index), tuple(widths), quick, load)


# The points and the searches

def between_points(index_1: tuple[float, ...], index_2: tuple[float, ...]) -> list[tuple[float, float]]:
    """The points midway (geometric mean) between neighbouring index values along index_1, along index_2, and
    along both"""
    middle_1, middle_2 = midpoints(index_1), midpoints(index_2)
    return ([(x, y) for x in middle_1 for y in index_2] + [(x, y) for x in index_1 for y in middle_2]
            + [(x, y) for x in middle_1 for y in middle_2])


def allowance(value: float) -> float:
    return max(bench.SHARE * abs(value), bench.FLOOR)


def decided(expected: float, low: float, high: float) -> bool:
    """Whether every value of the bracket lies within DECIDED_SHARE of its own allowance from the table's figure"""
    nearest = 0.0 if low <= 0 <= high else min(abs(low), abs(high))
    return max(abs(expected - low), abs(expected - high)) <= DECIDED_SHARE * allowance(nearest) * (1 + 1e-9)


def bracket(expected: float) -> tuple[float, float]:
    """A search's first bracket: the widest around the table's figure that is still decided, half of h on each
    side where h = DECIDED_SHARE x allowance(|expected| - h)"""
    half = max(DECIDED_SHARE * bench.SHARE * abs(expected) / (1 + DECIDED_SHARE * bench.SHARE),
               DECIDED_SHARE * bench.FLOOR)
    return expected - half, expected + half


def resolution(expected: float) -> float:
    """The width at which an undecided search ends: RESOLUTION_SHARE of the allowance of the table's figure, or
    RESOLUTION where that is wider"""
    return max(RESOLUTION, RESOLUTION_SHARE * allowance(expected))


def steps(low: float, high: float, finest: float) -> int:
    """The runs that a bracket needs: both ends, the halvings down to finest, and the characteriser's spare"""
    if not all(math.isfinite(value) for value in (low, high, finest)) or high <= low or finest <= 0:
        raise BenchError(f"[{low:.4g}, {high:.4g}] to {finest:.4g} is no bracket")
    return 2 + max(0, math.ceil(math.log2((high - low) / finest) - 1e-9)) + char.SPARE_STEPS


def search(works, expected: float, known: dict[float, bool] | None = None) -> float:
    """The least value that works, as the working end of a bracket that is decided, or no wider than the
    resolution. The first bracket lies around the table's figure, and an end on the wrong side moves it as the
    characteriser's bisection does."""
    low, high = bracket(expected)
    finest = resolution(expected)
    value, _ = char.bisect(works, low, high, steps(low, high, finest), known,
                           lambda low, high: high - low <= finest or decided(expected, low, high))
    return value


def constraint_point(cell: char.Model, corner: char.Corner, session: char.Session, level: int, ramps: tuple[float, float],
                     expected: tuple[float, float]) -> tuple[float, float]:
    """The setup and hold of one data level at one pair of ramps, each from a bracket around its table's figure
    (expected, setup and hold). A hold run of -v is the setup run of v judged against the old level, so each
    setup run that missed is a hold that works, and each other one a hold that fails."""
    outcomes = {}
    setup = search(char.probe_runner(cell, corner, session, "setup", level, ramps, outcomes), expected[0])
    known = {-value: found == "missed" for value, found in outcomes.items()}
    return setup, search(char.probe_runner(cell, corner, session, "hold", level, ramps, outcomes), expected[1], known)


def width_point(cell: char.Model, corner: char.Corner, session: char.Session, level: int, quick: float, ramp: float,
                expected: float) -> float:
    """The least high pulse of the enable that loads the level"""
    return search(char.probe_runner(cell, corner, session, "width", level, (quick, ramp), {}), expected)


def widest(found: dict[int, float]) -> float:
    """The larger of the widths that load a 1 and a 0, as the table states"""
    if set(found) != {0, 1} or not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"pulse widths {found} are not one for each level")
    return max(found.values())


@dataclass(frozen=True)
class Task:
    """The points of one ngspice process: setup and hold at each (data, enable) transition pair of one data
    level, or the enable's high pulse width that loads one level at each enable transition (x, 0)"""
    kind: str
    level: int
    points: tuple[tuple[float, float], ...]

    @property
    def label(self) -> str:
        return f"{self.kind}_{'rise' if self.level else 'fall'}_{self.points[0][0]:.4g}"


def tasks(tables: Tables) -> list[Task]:
    """One task for each data level and each data transition of the constraint points, the slowest transitions,
    whose runs are longest, first, and then one for each level of the width"""
    first = tables.setup[1]
    points = between_points(first.index_1, first.index_2)
    found = []
    for x in sorted({x for x, _ in points}, reverse=True):
        for level in (1, 0):
            found.append(Task("constraint", level, tuple(point for point in points if point[0] == x)))
    found += [Task("width", level, tuple((x, 0.0) for x in midpoints(tables.width_index))) for level in (1, 0)]
    return found


def run_task(setting: Setting, grid: char.Grid, tables: Tables, netlist: str, task: Task) -> list[tuple]:
    """Each point of one task in one ngspice process: (kind, data level, point, ngspice's figure), the figure in
    seconds"""
    cell, corner = setting.cell, setting.corner
    found = []
    with char.latch_session(cell, corner, netlist, tables.load * 1e-12, setting.work / task.label) as session:
        for x, y in task.points:
            if task.kind == "width":
                expected = linear(tables.width_index, tables.widths, x) * 1e-9
                found.append(("width", task.level, (x, y),
                              width_point(cell, corner, session, task.level, grid.ramp(tables.quick * 1e-9),
                                          grid.ramp(x * 1e-9), expected)))
                continue
            ramps = (grid.ramp(x * 1e-9), grid.ramp(y * 1e-9))
            expected = (bilinear(tables.setup[task.level], x, y) * 1e-9, bilinear(tables.hold[task.level], x, y) * 1e-9)
            setup, hold = constraint_point(cell, corner, session, task.level, ramps, expected)
            found += [("setup", task.level, (x, y), setup), ("hold", task.level, (x, y), hold)]
    return found


def compare(cell: char.Model, tables: Tables, found: list[tuple]) -> list[Comparison]:
    """Each setup and hold against its table, and the larger width of the two levels against the width table"""
    comparisons, widths = [], {}
    for kind, level, point, measured in found:
        x, y = point
        if kind == "width":
            widths.setdefault(x, {})[level] = measured
            continue
        table = (tables.setup if kind == "setup" else tables.hold)[level]
        comparisons.append(against_ngspice(label(cell, kind, level, point), measured, bilinear(table, x, y) * 1e-9))
    for x, levels in sorted(widths.items()):
        comparisons.append(against_ngspice(label(cell, "width", 1, (x, 0.0)), widest(levels),
                                           linear(tables.width_index, tables.widths, x) * 1e-9))
    return comparisons


def label(cell: char.Model, kind: str, level: int, point: tuple[float, float]) -> str:
    edge = "rising" if level else "falling"
    if kind == "width":
        return f"{cell.latch.enable} high pulse width at {point[0]:.4g} ns"
    return (f"{kind} of {cell.latch.data} {edge} at {cell.latch.data} {point[0]:.4g} ns, {cell.latch.enable}"
            f" {point[1]:.4g} ns")


def measure(setting: Setting) -> list[Comparison]:
    """Every point of every task, in one pool of the setting's jobs"""
    grid, tables = constraint_tables(setting)
    netlist = char.netlist_text(setting.netlist, setting.cell.name)
    work = tasks(tables)
    print(f"{setting.cell.name} at {setting.corner.name}: {sum(len(task.points) for task in work)} searches between"
          f" the index values of the setup, hold and pulse width tables", flush=True)

    def run(task):
        try:
            return run_task(setting, grid, tables, netlist, task)
        except char.CharError as error:
            raise BenchError(str(error)) from None

    comparisons = compare(setting.cell, tables, [item for results in spice.parallel(setting.jobs, run, work)
                                                 for item in results])
    write_points(setting.work / "points.csv", comparisons)
    return comparisons


def write_points(path: Path, comparisons: list[Comparison]):
    """Every comparison, for reading beside the report"""
    lines = ["figure,ngspice_ps,liberty_ps,share"]
    lines += [f'"{c.label}",{c.measured * 1e12:.2f},{c.expected * 1e12:.2f},{c.share:.4f}' for c in comparisons]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def report(setting: Setting, comparisons: list[Comparison]) -> str:
    lines = list(bench.REPORT_HEADER)
    for kind, level in (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("width", 1)):
        name = label(setting.cell, kind, level, (0.0, 0.0)).split(" at ")[0]
        lines.append(bench.worst_row([comparison for comparison in comparisons
                                      if comparison.label.startswith(f"{name} at ")]))
    chosen = worst(comparisons)
    lines += [f"points = {len(comparisons)}",
              f"share = {chosen.share:.4f}",
              f"error_ps = {chosen.error * 1e12:.2f}"]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Simulates every setup, hold and pulse width table of a latch at the points midway (geometric"
                    " mean) between neighbouring index values, along each index and along both, with the"
                    " characteriser's probes and judgement on the storage nodes, and compares each with the table"
                    " read there by bilinear interpolation, as OpenSTA reads it, allowing 5% of ngspice's figure or"
                    " 2 ps. A search stops once its whole bracket lies within half the allowance, so a share below"
                    " 0.5 is that of the bracket's working end. signoff runs it with its SIGNOFF_ variables; the"
                    " options stand in for them.")
    parser.add_argument("cell", help="latch, such as esmaj_atmrl_1")
    bench.add_arguments(parser, "between_constraints")
    arguments = parser.parse_args(argv)

    def action():
        setting = bench.setting(arguments, "between_constraints")
        return report(setting, measure(setting))
    return bench.run(action)


if __name__ == "__main__":
    sys.exit(main())
