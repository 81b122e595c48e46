"""Tests of the parts that the project's benches share"""

import argparse
import math
from pathlib import Path

import pytest

from esmaj import bench, char


def comparison(measured_ps: float, expected_ps: float, reference_ps: float | None = None):
    reference = expected_ps if reference_ps is None else reference_ps
    return bench.Comparison("case", measured_ps * 1e-12, expected_ps * 1e-12, reference * 1e-12)


# The allowance and the worst comparison

def test_allowance_is_five_percent_just_past_and_just_inside():
    assert comparison(105.0, 100.0).share == pytest.approx(1.0)
    assert comparison(104.99, 100.0).share < 1.0
    assert comparison(105.01, 100.0).share > 1.0
    assert comparison(94.99, 100.0).share > 1.0


def test_allowance_is_two_picoseconds_where_five_percent_is_less():
    assert comparison(22.0, 20.0).share == pytest.approx(1.0)
    assert comparison(22.01, 20.0).share > 1.0
    assert comparison(21.99, 20.0).share < 1.0


def test_worst_takes_the_largest_share_in_both_orders():
    small, large = comparison(101.0, 100.0), comparison(90.0, 100.0)
    assert bench.worst([small, large]) is large
    assert bench.worst([large, small]) is large


def test_worst_refuses_nothing_and_a_missing_figure():
    with pytest.raises(bench.BenchError):
        bench.worst([])
    with pytest.raises(bench.BenchError):
        bench.worst([comparison(100.0, 100.0), bench.Comparison("lost", math.nan, 1e-10, 1e-10)])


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
