"""Liberty tables between their index points bench"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import bench, char, spice  # noqa: E402
from esmaj.bench import BenchError, Comparison, against_ngspice, bilinear, midpoints, worst  # noqa: E402
from esmaj.views import liberty  # noqa: E402
from esmaj.views.readers import ViewError  # noqa: E402

MARGIN = 50e-12         # added to each window after the table's delay and three transitions, twice over
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
Setting = bench.Setting


# Files

def arc_tables(setting: Setting) -> tuple[char.Grid, dict[str, dict[str, liberty.Table]]]:
    """The thresholds and, by input pin, the delay and transition tables of each arc to the output"""
    try:
        library = liberty.read(setting.liberty)
        pin = bench.output_pin(setting, library)
        arcs = {arc.pin: arc for arc in char.arcs(setting.cell)}
        found = {}
        for timing in pin.all("timing"):
            related = liberty.unquote(timing.get("related_pin"))
            if related in found:
                raise BenchError(f"{timing.place}: a second timing group of {setting.cell.output} from {related}")
            found[related] = {name: liberty.table(timing.one(name)) for name in TABLES}
            kind = timing.get("timing_type")
            if related not in arcs or kind != arcs[related].timing_type:
                raise BenchError(f"{timing.place}: timing_type {kind} from {related}, which the cell's function"
                                 f" does not give")
        grid = char.conditions(library)
    except (ViewError, char.CharError) as error:
        raise BenchError(f"{setting.liberty}: {error}") from None
    missing = [pin for pin in arcs if pin not in found]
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
    """Every side state pairing at each point of one row, each with windows and a time step from the tables"""
    jobs = []
    for j in range(len(grid.loads)):
        slew, load = grid.point(i, j)
        windows, transitions = [], []
        for edge in ("rise", "fall"):
            delay = bilinear(tables[f"cell_{edge}"], slew * 1e9, load * 1e12) * 1e-9
            transitions.append(bilinear(tables[f"{edge}_transition"], slew * 1e9, load * 1e12) * 1e-9)
            windows.append(grid.ramp(slew) + 2 * (max(delay, 0.0) + 3 * transitions[-1]) + MARGIN)
        step = char.time_step(min(transitions))
        jobs += [(rise, fall, i, j, tuple(windows), step) for rise, fall in arc.pairs]
    return jobs


def compare(setting: Setting, arc: char.Arc, grid: char.Grid, tables: dict[str, liberty.Table], jobs: list[tuple],
            found: list[dict[str, char.Edge]]) -> list[Comparison]:
    """The slowest side state's delay and transition of each edge at each point against the tables"""
    slowest = {}
    for (_, _, i, j, *_), result in zip(jobs, found, strict=True):
        for edge in ("rise", "fall"):
            if (i, j, edge) not in slowest or result[edge].delay > slowest[i, j, edge].delay:
                slowest[i, j, edge] = result[edge]
    comparisons = []
    for (i, j, edge), measured in slowest.items():
        slew, load = grid.point(i, j)
        for name, value in ((f"cell_{edge}", measured.delay), (f"{edge}_transition", measured.slew)):
            expected = bilinear(tables[name], slew * 1e9, load * 1e12) * 1e-9
            comparisons.append(against_ngspice(f"{arc.pin} to {setting.cell.output} {name} at {slew * 1e9:.4g} ns,"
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
    lines = list(bench.REPORT_HEADER)
    every = []
    for pin, comparisons in found.items():
        for name in TABLES:
            mine = [comparison for comparison in comparisons if f" {name} at " in comparison.label]
            lines.append(bench.worst_row(mine))
            every += mine
    chosen = worst(every)
    lines += [f"points = {len(every)}",
              f"share = {chosen.share:.4f}",
              f"error_pct = {100 * abs(chosen.error) / abs(chosen.measured):.2f}"]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Simulates every delay and transition table of a cell's arcs at the points midway (geometric"
                    " mean) between neighbouring index values, under the Liberty's thresholds with straight input"
                    " ramps and an ideal capacitor as the load, in the slowest side state at each point, against"
                    " the table read there by bilinear interpolation. signoff runs it with its SIGNOFF_ variables;"
                    " the options stand in for them.")
    parser.add_argument("cell", help="cell, such as esmaj_atmr_1")
    bench.add_arguments(parser, "between")
    arguments = parser.parse_args(argv)
    return bench.run(lambda: report(measure(bench.setting(arguments, "between"))))


if __name__ == "__main__":
    sys.exit(main())
