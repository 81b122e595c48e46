"""Tests of the bench of a latch's setup, hold and pulse width tables between their index points"""

import math
import re
from pathlib import Path

import pytest

from esmaj import char
from esmaj.views import liberty
import bench_modules
import latch_decks

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "typ_1p20V_25C"
LIBRARY = ROOT / "lib" / f"esmaj_{TYPICAL}.lib"
LATCH = latch_decks.LATCH

between_constraints = bench_modules.load("between_constraints")


def setting(liberty_path: Path = LIBRARY, cell: str = LATCH, netlist: Path = Path("x.spice"),
            work: Path = Path("work")):
    return between_constraints.Setting(char.model(cell), char.CORNERS[TYPICAL], netlist, liberty_path, work, 1)


# The points, brackets and searches

def test_points_lie_midway_along_each_index_and_both():
    points = between_constraints.between_points((1.0, 4.0, 16.0), (1.0, 9.0))
    assert points == pytest.approx([(2.0, 1.0), (2.0, 9.0), (8.0, 1.0), (8.0, 9.0),
                                    (1.0, 3.0), (4.0, 3.0), (16.0, 3.0),
                                    (2.0, 3.0), (8.0, 3.0)])


def test_points_of_the_committed_tables():
    _, tables = between_constraints.constraint_tables(setting())
    n1, n2 = len(tables.setup[1].index_1), len(tables.setup[1].index_2)
    points = between_constraints.between_points(tables.setup[1].index_1, tables.setup[1].index_2)
    assert len(points) == (n1 - 1) * n2 + n1 * (n2 - 1) + (n1 - 1) * (n2 - 1)
    # No point is an index point in both directions, and each lies inside the table
    assert not any(x in tables.setup[1].index_1 and y in tables.setup[1].index_2 for x, y in points)
    work = between_constraints.tasks(tables)
    assert sum(len(task.points) for task in work if task.kind == "constraint") == 2 * len(points)
    assert sum(len(task.points) for task in work if task.kind == "width") == 2 * (len(tables.width_index) - 1)


def test_bracket_is_the_allowance_on_each_side():
    assert between_constraints.bracket(100e-12) == pytest.approx((95e-12, 105e-12), abs=1e-18)
    assert between_constraints.bracket(-200e-12) == pytest.approx((-210e-12, -190e-12), abs=1e-18)
    # 2 ps where 5% is less, just inside and just past 40 ps
    assert between_constraints.bracket(39e-12) == pytest.approx((37e-12, 41e-12), abs=1e-18)
    assert between_constraints.bracket(41e-12) == pytest.approx((38.95e-12, 43.05e-12), abs=1e-18)


@pytest.mark.parametrize("low, high", [(1e-12, 1e-12), (2e-12, 1e-12), (math.nan, 1e-12), (0.0, math.inf)])
def test_steps_refuse_what_is_no_bracket(low, high):
    with pytest.raises(between_constraints.BenchError):
        between_constraints.steps(low, high)


@pytest.mark.parametrize("boundary_ps", [103.2, 96.1, 112.0, 80.0])
def test_search_ends_within_half_a_picosecond_on_the_working_side(boundary_ps):
    # Inside the bracket of a 100 ps table figure, and past either end
    tried = []

    def works(value):
        tried.append(value)
        return value >= boundary_ps * 1e-12
    found = between_constraints.search(works, *between_constraints.bracket(100e-12))
    assert boundary_ps * 1e-12 <= found <= (boundary_ps + 0.5) * 1e-12
    assert len(tried) <= between_constraints.steps(*between_constraints.bracket(100e-12)) + 2 * char.MOVE_STEPS


def test_search_that_cannot_settle_fails():
    with pytest.raises(char.CharError):
        between_constraints.search(lambda value: False, *between_constraints.bracket(100e-12))


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_widest_takes_the_larger_level_in_both_orders(order):
    values = {1: 80e-12, 0: 95e-12}
    assert between_constraints.widest({level: values[level] for level in order}) == 95e-12


@pytest.mark.parametrize("found", [{1: 80e-12}, {0: 80e-12}, {1: 80e-12, 0: math.nan}, {}])
def test_widest_refuses_a_missing_level(found):
    with pytest.raises(between_constraints.BenchError):
        between_constraints.widest(found)


# The searches of one point, on a stand-in for ngspice whose latch captures the new level where the data
# leads the enable by 150 ps or more and keeps the old one where it leads by 140 ps or less

CAPTURE, KEEP = 150e-12, 140e-12


def stand_in(level):
    latch = char.model(LATCH).latch

    def middle(points):
        return (points[1][0] + points[2][0]) / 2

    def run_probe(cell, corner, session, probe):
        lead = middle(probe.sources[latch.enable]) - middle(probe.sources[latch.data])
        state = level if lead >= CAPTURE else 1 - level if lead <= KEEP else None
        if state is None:
            return "split"
        return "captured" if state == probe.level else "missed"
    return run_probe


@pytest.mark.parametrize("level", [1, 0])
def test_point_gives_setup_and_hold_with_their_signs(monkeypatch, level):
    monkeypatch.setattr(char, "run_probe", stand_in(level))
    cell, corner = char.model(LATCH), char.CORNERS[TYPICAL]
    setup, hold = between_constraints.constraint_point(cell, corner, None, level, (50e-12, 80e-12), 145e-12)
    assert CAPTURE <= setup <= CAPTURE + 0.5e-12
    # Data may move up to 140 ps before the enable falls, so the hold is -140 ps
    assert -KEEP <= hold <= -KEEP + 0.5e-12


def test_compare_reads_the_tables_and_the_larger_width():
    index = (0.1, 0.4)
    setup = liberty.Table(index, index, ((0.100, 0.200), (0.300, 0.400)))
    hold = liberty.Table(index, index, ((-0.100, -0.200), (-0.300, -0.400)))
    tables = between_constraints.Tables({1: setup, 0: setup}, {1: hold, 0: hold}, index, (0.080, 0.160), 0.1, 0.001)
    cell = char.model(LATCH)
    found = [("setup", 1, (0.25, 0.1), 201e-12), ("hold", 0, (0.1, 0.25), -150e-12),
             ("width", 0, (0.2, 0.0), 115e-12), ("width", 1, (0.2, 0.0), 110e-12)]
    comparisons = {c.label: c for c in between_constraints.compare(cell, tables, found)}
    # Halfway along index_1 at the first GATE transition, and halfway along index_2 at the first D transition
    assert comparisons["setup of D rising at D 0.25 ns, GATE 0.1 ns"].expected == pytest.approx(200e-12)
    assert comparisons["hold of D falling at D 0.1 ns, GATE 0.25 ns"].expected == pytest.approx(-150e-12)
    width = comparisons["GATE high pulse width at 0.2 ns"]
    # A third of the way from 0.1 to 0.4 ns; ngspice's figure is the larger level's
    assert (width.expected, width.measured) == pytest.approx((106.667e-12, 115e-12), rel=1e-4)
    assert comparisons["setup of D rising at D 0.25 ns, GATE 0.1 ns"].share == pytest.approx(1e-12 / (0.05 * 201e-12))


# Files that the bench cannot use

def latch_text() -> str:
    return LIBRARY.read_text()


def garbled_cases():
    text = latch_text()
    cell = text.index(f"cell ({LATCH})")
    hold = text.index("timing_type : hold_falling;", cell)
    width = text.index("timing_type : min_pulse_width;", cell)
    setup = text.index("timing_type : setup_falling;", cell)
    values = text.index("values (", setup)
    index = text.index("index_1 (", text.index("fall_constraint (", hold))
    return {
        "no hold group": (text[:hold] + "timing_type : hold_rising;" + text[hold + len("timing_type : hold_falling;"):],
                          "0 hold_falling groups"),
        "no width group": (text[:width] + "timing_type : minimum_period;"
                           + text[width + len("timing_type : min_pulse_width;"):], "0 min_pulse_width groups"),
        "a garbled value": (text[:text.index('"', values) + 1] + "x" + text[text.index('"', values) + 1:],
                            "not a number"),
        "an index that differs": (text[:index] + 'index_1 ("0.0187, ' + text[index + len('index_1 ("0.0186, '):],
                                  "differ in index"),
        "no fall constraint": (text[:setup] + text[setup:].replace("fall_constraint (", "fall_constrain (", 1),
                               "fall_constraint"),
    }


@pytest.mark.parametrize("name", list(garbled_cases()))
def test_tables_refuse_a_garbled_liberty(tmp_path, name):
    garbled, words = garbled_cases()[name]
    assert garbled != latch_text()
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(between_constraints.BenchError, match=words):
        between_constraints.constraint_tables(setting(path))


def test_tables_refuse_a_missing_liberty_a_missing_cell_and_no_latch(tmp_path):
    with pytest.raises(between_constraints.BenchError, match="not found"):
        between_constraints.constraint_tables(setting(tmp_path / "missing.lib"))
    path = tmp_path / "renamed.lib"
    path.write_text(latch_text().replace(f"cell ({LATCH})", "cell (nokit_latch)"))
    with pytest.raises(between_constraints.BenchError, match=f"0 cells {LATCH}"):
        between_constraints.constraint_tables(setting(path))
    with pytest.raises(between_constraints.BenchError, match="no latch"):
        between_constraints.constraint_tables(setting(cell="esmaj_atmr_1"))


def test_bench_refuses_an_unknown_corner_and_no_netlist(tmp_path):
    status, _, stderr = bench_modules.start("between_constraints", tmp_path, LATCH, corner="nokit_corner")
    assert status == 1 and "nokit_corner" in stderr
    status, _, stderr = bench_modules.start("between_constraints", tmp_path, LATCH, "--netlist",
                                            str(tmp_path / "missing.spice"), corner=TYPICAL)
    assert status == 1 and "no netlist" in stderr


def test_report_names_the_worst_point_of_each_table():
    cell = char.model(LATCH)
    comparisons = []
    for kind, level in (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)):
        for k, error in enumerate((1e-12, 4e-12)):
            point = (0.1 + k, 0.2)
            comparisons.append(between_constraints.against_ngspice(
                between_constraints.label(cell, kind, level, point), 100e-12, 100e-12 + error))
    comparisons.append(between_constraints.against_ngspice(between_constraints.label(cell, "width", 1, (0.3, 0.0)),
                                                           -200e-12, -230e-12))
    text = between_constraints.report(setting(), comparisons)
    figures = dict(re.findall(r"^(points|share|error_pct) = (\S+)$", text, re.MULTILINE))
    assert figures == {"points": "9", "share": "3.0000", "error_pct": "15.00"}
    assert len(re.findall(r"^\| (setup|hold) of D (rising|falling) \| D 1\.1 ns, GATE 0\.2 ns \|", text,
                          re.MULTILINE)) == 4
