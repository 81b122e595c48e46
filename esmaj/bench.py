"""Shared parts of the project's benches that signoff runs as commands, once for each Liberty corner"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from esmaj import char, spice
from esmaj.views import liberty

ROOT = Path(__file__).resolve().parents[1]
SHARE = 0.05            # allowed error as a share of the reference figure
FLOOR = 2e-12           # allowed error where that share is smaller


class BenchError(RuntimeError):
    """A setting, file or run that a bench cannot use"""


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
    """One figure of a cell against the figure that its timing views give, allowed 5% of the reference or 2 ps"""
    label: str
    measured: float
    expected: float
    reference: float

    @property
    def error(self) -> float:
        return self.expected - self.measured

    @property
    def allowed(self) -> float:
        return max(SHARE * abs(self.reference), FLOOR)

    @property
    def share(self) -> float:
        return abs(self.error) / self.allowed


def against_ngspice(label: str, measured: float, expected: float) -> Comparison:
    """A table's figure against ngspice's, allowed 5% of ngspice's figure or 2 ps"""
    return Comparison(label, measured, expected, measured)


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison that uses the most of its allowance"""
    if not comparisons:
        raise BenchError("nothing was compared")
    for comparison in comparisons:
        if not all(math.isfinite(value) for value in (comparison.measured, comparison.expected)):
            raise BenchError(f"{comparison.label}: {comparison.measured!r} against {comparison.expected!r}")
    return max(comparisons, key=lambda comparison: comparison.share)


REPORT_HEADER = ["| Table | Worst point | ngspice (ps) | Liberty (ps) | Error (ps) | Share of allowance |",
                 "|---|---|---|---|---|---|"]


def worst_row(comparisons: list[Comparison]) -> str:
    """The report row of the worst of one table's comparisons against ngspice, each labelled TABLE at POINT"""
    chosen = worst(comparisons)
    table, _, point = chosen.label.partition(" at ")
    return (f"| {table} | {point} | {chosen.measured * 1e12:.1f} | {chosen.expected * 1e12:.1f} |"
            f" {chosen.error * 1e12:+.1f} | {chosen.share:.3f} |")


def add_arguments(parser, name: str):
    """The options that stand in for signoff's variables, and the run folder and jobs"""
    parser.add_argument("--corner", help="Liberty corner, typ_1p20V_25C or slow_1p08V_125C (SIGNOFF_CORNER)")
    parser.add_argument("--netlist", help="extracted netlist that holds the cell (SIGNOFF_NETLIST)")
    parser.add_argument("--liberty", type=Path, help="Liberty file (default: lib/esmaj_CORNER.lib)")
    parser.add_argument("--work", type=Path, help=f"run folder (default: SIGNOFF_DIR/{name})")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: the cores that nproc reports)")


def setting(arguments, name: str) -> Setting:
    """Each option, or else its signoff variable"""
    environment = os.environ
    corner_name = arguments.corner or environment.get("SIGNOFF_CORNER")
    if corner_name not in char.CORNERS:
        raise BenchError(f"corner {corner_name!r} is none of {', '.join(char.CORNERS)}; give --corner or set"
                         f" SIGNOFF_CORNER")
    corner = char.CORNERS[corner_name]
    if environment.get("SIGNOFF_VDD") and not arguments.corner and \
            abs(float(environment["SIGNOFF_VDD"]) - corner.vdd) > 1e-9:
        raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']} is not the {corner.vdd} V of {corner_name}")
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
    library = arguments.liberty or ROOT / "lib" / f"esmaj_{corner_name}.lib"
    if arguments.work:
        work = arguments.work
    elif environment.get("SIGNOFF_DIR"):
        work = Path(environment["SIGNOFF_DIR"]) / name
    else:
        work = ROOT / "build" / name / arguments.cell / corner_name
    return Setting(cell, corner, netlist, Path(library), Path(work),
                   max(1, arguments.jobs or len(os.sched_getaffinity(0))))


def run(action) -> int:
    """A bench's exit status: 0 with action's report printed, or 1 with the error that stopped it"""
    try:
        print(action(), flush=True)
    except (BenchError, char.CharError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def cell_group(setting: Setting, library: liberty.Group) -> liberty.Group:
    """The cell under test in its Liberty file, read as library"""
    cells = [group for group in library.all("cell") if group.names[:1] == [setting.cell.name]]
    if len(cells) != 1:
        raise BenchError(f"{setting.liberty} holds {len(cells)} cells {setting.cell.name}")
    return cells[0]


def output_pin(setting: Setting, library: liberty.Group) -> liberty.Group:
    """The output pin of the cell under test in its Liberty file, read as library"""
    return cell_group(setting, library).one("pin", setting.cell.output)


# The points between a table's index values, and the table read there as OpenSTA reads it

def midpoints(index: tuple[float, ...]) -> tuple[float, ...]:
    """The geometric mean of each two neighbouring index values"""
    if len(index) < 2:
        raise BenchError(f"an index of {len(index)} values has no point between two of them")
    if any(value <= 0 or not math.isfinite(value) for value in index) or \
            any(b <= a for a, b in zip(index, index[1:])):
        raise BenchError(f"index {index} is not positive and rising")
    return tuple(math.sqrt(a * b) for a, b in zip(index, index[1:]))


def place(index: tuple[float, ...], value: float) -> tuple[int, float]:
    """The step of index that holds value, counted from 0, and how far along it value lies"""
    if not index[0] <= value <= index[-1]:
        raise BenchError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    k = min(next(k for k in range(len(index) - 1) if value <= index[k + 1]), len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(table: liberty.Table, x: float, y: float) -> float:
    """The table at (x, y) by straight lines between its neighbouring index values in each direction, as
    OpenSTA reads a table inside its index"""
    i, u = place(table.index_1, x)
    j, v = place(table.index_2, y)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index: tuple[float, ...], values: tuple[float, ...], x: float) -> float:
    """A table over one index at x, by a straight line between its neighbouring index values"""
    if len(index) != len(values) or len(index) < 2:
        raise BenchError(f"{len(values)} values over an index of {len(index)}")
    k, u = place(index, x)
    return (1 - u) * values[k] + u * values[k + 1]
