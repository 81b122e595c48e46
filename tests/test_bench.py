"""Tests of the parts that the project's benches share"""

import argparse
import math
from pathlib import Path

import pytest

from esmaj import bench, char
from esmaj.views import liberty


def comparison(measured_ps: float, expected_ps: float, reference_ps: float | None = None):
    reference = expected_ps if reference_ps is None else reference_ps
    return bench.Comparison("case", measured_ps * 1e-12, expected_ps * 1e-12, reference * 1e-12)


def ngspice_comparison(measured_ps: float, expected_ps: float, label: str = "case"):
    return bench.against_ngspice(label, measured_ps * 1e-12, expected_ps * 1e-12)


# The allowance and the worst comparison. A comparison's reference is the timing views' figure, as in
# benches/driven.py, or ngspice's, as in the benches between the index points; each case gives the reference first.
COMPARISONS = {"reference of the views": lambda reference, other: comparison(other, reference),
               "reference of ngspice": lambda reference, other: ngspice_comparison(reference, other)}


@pytest.mark.parametrize("kind", list(COMPARISONS))
def test_allowance_is_five_percent_just_past_and_just_inside(kind):
    make = COMPARISONS[kind]
    assert make(100.0, 105.0).share == pytest.approx(1.0)
    assert make(100.0, 104.99).share < 1.0
    assert make(100.0, 105.01).share > 1.0
    assert make(100.0, 94.99).share > 1.0


@pytest.mark.parametrize("kind", list(COMPARISONS))
def test_allowance_is_two_picoseconds_where_five_percent_is_less(kind):
    make = COMPARISONS[kind]
    assert make(20.0, 22.0).share == pytest.approx(1.0)
    assert make(20.0, 22.01).share > 1.0
    assert make(20.0, 21.99).share < 1.0
    assert make(-10.0, -12.01).share > 1.0


def test_allowance_of_ngspice_is_of_its_own_figure():
    # 5% of the table's 105 ps would pass a table figure 5.2 ps above ngspice's 100 ps
    assert ngspice_comparison(100.0, 105.2).share > 1.0


def test_worst_takes_the_largest_share_in_both_orders():
    small, large = comparison(101.0, 100.0), comparison(90.0, 100.0)
    assert bench.worst([small, large]) is large
    assert bench.worst([large, small]) is large


def test_worst_refuses_nothing_and_a_missing_figure():
    with pytest.raises(bench.BenchError):
        bench.worst([])
    with pytest.raises(bench.BenchError):
        bench.worst([comparison(100.0, 100.0), bench.Comparison("lost", math.nan, 1e-10, 1e-10)])


def test_worst_row_names_the_table_and_point_of_the_worst_comparison():
    found = [bench.against_ngspice("A to X cell_rise at 0.1 ns, 1 fF", 100e-12, 101e-12),
             bench.against_ngspice("A to X cell_rise at 0.2 ns, 2 fF", 200e-12, 190e-12)]
    for order in (found, found[::-1]):
        assert bench.worst_row(order) == "| A to X cell_rise | 0.2 ns, 2 fF | 200.0 | 190.0 | -10.0 | 1.000 |"


# The points between the index values and the table read there

def test_midpoints_are_geometric_means():
    assert bench.midpoints((0.001, 0.0234, 0.039)) == pytest.approx((math.sqrt(0.0234e-3), math.sqrt(0.0234 * 0.039)))
    assert bench.midpoints((1.0, 4.0)) == (2.0,)


@pytest.mark.parametrize("index", [(1.0,), (1.0, 1.0), (2.0, 1.0), (0.0, 1.0), (-1.0, 1.0), (1.0, math.inf)])
def test_midpoints_refuse_an_index_that_is_not_positive_and_rising(index):
    with pytest.raises(bench.BenchError):
        bench.midpoints(index)


def test_bilinear_matches_a_hand_sum():
    table = liberty.Table((1.0, 2.0, 4.0), (10.0, 20.0), ((1.0, 3.0), (2.0, 6.0), (4.0, 20.0)))
    # At the index points, the table's own values
    assert bench.bilinear(table, 2.0, 20.0) == 6.0
    assert bench.bilinear(table, 4.0, 10.0) == 4.0
    # Between 2 and 4 a quarter of the way, and between 10 and 20 half of the way:
    # 0.75 * 0.5 * 2 + 0.25 * 0.5 * 4 + 0.75 * 0.5 * 6 + 0.25 * 0.5 * 20 = 0.75 + 0.5 + 2.25 + 2.5
    assert bench.bilinear(table, 2.5, 15.0) == pytest.approx(6.0)
    # In the first cell, a third of the way in each direction
    assert bench.bilinear(table, 4 / 3, 40 / 3) == pytest.approx((4 * 1 + 2 * 2 + 2 * 3 + 1 * 6) / 9)


@pytest.mark.parametrize("x, y", [(0.99, 15.0), (4.01, 15.0), (2.0, 9.99), (2.0, 20.01)])
def test_bilinear_refuses_a_point_outside_the_table(x, y):
    table = liberty.Table((1.0, 2.0, 4.0), (10.0, 20.0), ((1.0, 3.0), (2.0, 6.0), (4.0, 20.0)))
    with pytest.raises(bench.BenchError):
        bench.bilinear(table, x, y)


def test_linear_matches_a_hand_sum():
    index, values = (0.1, 0.4, 1.6), (80.0, 160.0, 400.0)
    assert bench.linear(index, values, 0.4) == 160.0
    # A third of the way from 0.1 to 0.4, and a quarter of the way from 0.4 to 1.6
    assert bench.linear(index, values, 0.2) == pytest.approx(80.0 + 80.0 / 3)
    assert bench.linear(index, values, 0.7) == pytest.approx(160.0 + 60.0)


@pytest.mark.parametrize("index, values, x", [((0.1, 0.4), (1.0, 2.0), 0.099), ((0.1, 0.4), (1.0, 2.0), 0.41),
                                              ((0.1, 0.4), (1.0, 2.0, 3.0), 0.2), ((0.1,), (1.0,), 0.1)])
def test_linear_refuses_a_point_outside_and_unequal_lengths(index, values, x):
    with pytest.raises(bench.BenchError):
        bench.linear(index, values, x)


# The setting from the options or signoff's variables

def options(**given):
    values = dict(cell="esmaj_atmr_1", corner=None, netlist=None, liberty=None, work=None, jobs=None)
    values.update(given)
    return argparse.Namespace(**values)


def test_setting_takes_signoff_variables(monkeypatch, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    found = bench.setting(options(jobs=3), "some_bench")
    assert found.corner == char.CORNERS["slow_1p08V_125C"] and found.netlist == netlist and found.jobs == 3
    assert found.work == tmp_path / "run" / "some_bench"
    assert found.liberty == bench.ROOT / "lib" / "esmaj_slow_1p08V_125C.lib"
    assert found.cell.name == "esmaj_atmr_1"


@pytest.mark.parametrize("case", ["nokit corner", "no corner", "other supply", "no netlist", "missing netlist",
                                  "no such cell"])
def test_setting_refuses_what_it_cannot_use(monkeypatch, tmp_path, case):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    given = dict(corner="typ_1p20V_25C", netlist=str(netlist))
    if case == "nokit corner":
        given["corner"] = "nokit_corner"
    elif case == "no corner":
        given["corner"] = None
    elif case == "other supply":
        given["corner"] = None
        monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
        monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    elif case == "no netlist":
        given["netlist"] = None
    elif case == "missing netlist":
        given["netlist"] = str(tmp_path / "missing.spice")
    else:
        given["cell"] = "nokit_cell"
    with pytest.raises(bench.BenchError):
        bench.setting(options(**given), "some_bench")


def test_setting_defaults_to_a_build_folder_of_its_own(monkeypatch, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    found = bench.setting(options(corner="typ_1p20V_25C", netlist=str(netlist)), "some_bench")
    assert found.work == Path(bench.ROOT) / "build" / "some_bench" / "esmaj_atmr_1" / "typ_1p20V_25C"
    assert found.jobs >= 1
