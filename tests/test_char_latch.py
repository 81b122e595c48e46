"""Latch characterisation tests"""

import contextlib
import dataclasses
import math
import re
from pathlib import Path

import pytest

from esmaj import char, spice
from esmaj.views import liberty, verilog
from esmaj.views.readers import ViewError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = char.CORNERS["typ_1p20V_25C"]
LATCH = "esmaj_atmrl_1"
PS = 1e-12


def boundary(value):
    """A bench that works from value on, and counts its runs"""
    runs = []

    def works(x):
        runs.append(x)
        return x >= value

    return works, runs


# Bisection

def test_bisection_finds_the_least_working_value():
    works, runs = boundary(123.4 * PS)
    value, tried = char.bisect(works, 100 * PS, 164 * PS, char.allowed_steps(100 * PS, 164 * PS))
    print(f"found {value / PS:.2f} ps in {len(runs)} runs: {char.trail(tried)}", flush=True)
    assert 123.4 * PS <= value <= 123.4 * PS + char.step_of(value)
    assert tried[0] == (164 * PS, True) and tried[1] == (100 * PS, False)
    assert len(runs) <= 8


@pytest.mark.parametrize("place, value", [("below the low end", 99.9), ("above the high end", 164.1)])
def test_bisection_boundary_just_past_each_end(place, value):
    works, runs = boundary(value * PS)
    found, tried = char.bisect(works, 100 * PS, 164 * PS, char.allowed_steps(100 * PS, 164 * PS))
    print(f"boundary {value} ps {place}: found {found / PS:.2f} ps, {char.trail(tried)}", flush=True)
    assert value * PS <= found <= value * PS + char.step_of(found)

    # The moved bracket is twice as wide and lies past the end that was wrong
    moved = tried[2] if value < 100 else tried[1]
    assert moved[0] == pytest.approx((100 - 128) * PS if value < 100 else (164 + 128) * PS, abs=1e-3 * PS)


# The boundary at 40000 ps moves the bracket nine times, and only the second to the sixth raise the budget
@pytest.mark.parametrize("steps, value, budget", [(5, 123.4, 5), (5, 40000.0, 5 + 5 * char.MOVE_STEPS)],
                         ids=["too few steps", "boundary far outside"])
def test_bisection_that_does_not_converge_fails(steps, value, budget):
    works, runs = boundary(value * PS)
    print(f"boundary {value} ps from [100, 164] ps in {steps} steps", flush=True)
    with pytest.raises(char.CharError, match=f"did not converge within {budget} steps"):
        char.bisect(works, 100 * PS, 164 * PS, steps)
    assert len(runs) == budget


@pytest.mark.parametrize("value, converges", [(-45.5, True), (78.0, True), (5000.0, False)],
                         ids=["two moves", "five moves", "eleven moves"])
def test_bisection_pays_for_up_to_six_moves(value, converges):
    # A hold bracket of three resolutions above -setup, with the boundary past a split region
    low, high = -67.8 * PS, -65.63 * PS
    works, runs = boundary(value * PS)
    steps = char.allowed_steps(low, high)
    print(f"boundary {value} ps from [{low / PS}, {high / PS}] ps with {steps} steps", flush=True)
    if converges:
        found, tried = char.bisect(works, low, high, steps)
        print(f"found {found / PS:.2f} ps: {char.trail(tried)}", flush=True)
        assert value * PS <= found <= value * PS + char.step_of(found)
        assert len(tried) > steps
    else:
        with pytest.raises(char.CharError, match="did not converge"):
            char.bisect(works, low, high, steps)


@pytest.mark.parametrize("low, high, steps, works", [
    (164 * PS, 100 * PS, 8, lambda x: True),
    (math.nan, 100 * PS, 8, lambda x: True),
    (100 * PS, 164 * PS, 0, lambda x: True),
    (100 * PS, 164 * PS, 8, lambda x: None),
    (100 * PS, 164 * PS, 8, lambda x: 1.0),
], ids=["reversed", "not a number", "no steps", "no answer", "a number for an answer"])
def test_bisection_refuses_garbled_input(low, high, steps, works):
    with pytest.raises(char.CharError):
        char.bisect(works, low, high, steps)


def test_allowed_steps_cover_the_bracket():
    # 64 ps down to 2% of 100 ps is five halvings, a bracket across zero goes down to 1 ps
    assert char.allowed_steps(100 * PS, 164 * PS) == 2 + 5 + char.SPARE_STEPS
    assert char.allowed_steps(-16 * PS, 16 * PS) == 2 + 5 + char.SPARE_STEPS
    with pytest.raises(char.CharError):
        char.allowed_steps(1 * PS, 1 * PS)


def test_converged_is_relative_only_on_one_side_of_zero():
    assert char.converged(100 * PS, 101.9 * PS)
    assert not char.converged(100 * PS, 102.1 * PS)
    assert char.converged(-0.49 * PS, 0.49 * PS)
    assert not char.converged(-0.51 * PS, 0.51 * PS)


def test_neighbour_bracket_from_plane_line_and_one_neighbour():
    index = (0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9)
    first = char.FIRST_BRACKETS["setup"]
    found = {(0, 0): 20 * PS, (0, 1): 40 * PS, (1, 0): 140 * PS}
    assert char.neighbour_bracket(found, 0, 0, first, index, index) == first

    # Plane through three neighbours: 140 + 40 - 20 = 160 ps, spanned by half of the 120 ps step
    low, high = char.neighbour_bracket(found, 1, 1, first, index, index)
    print(f"(1, 1): [{low / PS:.1f}, {high / PS:.1f}] ps", flush=True)
    assert (low, high) == pytest.approx((100 * PS, 220 * PS), abs=1e-3 * PS)

    # Line along the first row, at half its slope
    low, high = char.neighbour_bracket(found, 0, 2, first, index, index)
    guess = 40 * PS + 20 * PS / (index[1] - index[0]) * (index[2] - index[1]) / 2
    assert (low + high) / 2 == pytest.approx(guess, abs=1e-3 * PS)
    assert high - low == pytest.approx(max(guess - 40 * PS, 16 * char.step_of(guess)), abs=1e-3 * PS)

    # One neighbour: a quarter of the first bracket on each side
    low, high = char.neighbour_bracket({(0, 0): 20 * PS}, 1, 0, first, index, index)
    assert (low, high) == pytest.approx((20 * PS - 250 * PS, 20 * PS + 250 * PS), abs=1e-3 * PS)


@pytest.mark.parametrize("found", [{(0, 0): 20 * PS, (0, 1): 40 * PS}, {(0, 0): 20 * PS, (0, 1): 40 * PS,
                                                                     (1, 0): math.nan}],
                         ids=["missing neighbour", "neighbour not a number"])
def test_neighbour_bracket_refuses_missing_neighbours(found):
    index = (0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9)
    with pytest.raises(char.CharError, match="no value at its neighbour"):
        char.neighbour_bracket(found, 1, 1, char.FIRST_BRACKETS["setup"], index, index)


def test_width_search_counts_a_bracket_below_zero_as_no_pulse(monkeypatch):
    # The second point's bracket spans a quarter of the first bracket on each side of the first point's width,
    # which reaches below zero where the first width is short; such a width loads nothing and is not run
    cell = char.model(LATCH)
    grid = dataclasses.replace(char.table_grid(TYPICAL), widths=(18.6e-12, 42.7e-12))
    least = {18.6e-12: 79e-12, 42.7e-12: 90e-12}
    tried = []

    def probe(latch, vdd, level, quick, ramp, width):
        assert width > 0
        return (ramp, width)

    def run_probe(cell, corner, session, found):
        ramp, width = found
        tried.append(width)
        slew = min(least, key=lambda value: abs(grid.ramp(value) - ramp))
        return "captured" if width >= least[slew] else "missed"
    monkeypatch.setitem(char.PROBES, "width", probe)
    monkeypatch.setattr(char, "run_probe", run_probe)
    monkeypatch.setattr(char, "latch_session", lambda *arguments: contextlib.nullcontext(None))
    result = char.search_table(cell, TYPICAL, "", grid, char.Search("width", 1), Path("unused"))
    found = result.values["width"]
    assert found[0, 0] == pytest.approx(79e-12, abs=char.step_of(79e-12))
    assert found[1, 0] == pytest.approx(90e-12, abs=char.step_of(90e-12))
    assert found[0, 0] >= 79e-12 and found[1, 0] >= 90e-12
    # The bracket of the second point reached below zero
    assert any(value <= 0 for value, _ in result.tried["width"][1, 0])


def test_hold_bracket_from_the_setup_runs():
    # The setup that captured is a hold that fails, the greatest setup that missed is a hold that works
    outcomes = {160 * PS: "captured", 159 * PS: "split", 158 * PS: "missed", 150 * PS: "missed", 170 * PS: "captured"}
    low, high, known = char.hold_bracket(160 * PS, outcomes)
    print(f"hold bracket after a 160 ps setup: [{low / PS:.1f}, {high / PS:.1f}] ps, known {known}", flush=True)
    assert (low, high) == (-160 * PS, -158 * PS)
    assert known == {-160 * PS: False, -158 * PS: True}

    # Both ends known and the bracket converged: no run at all
    value, tried = char.bisect(lambda x: pytest.fail("ran"), low, high, char.allowed_steps(low, high), known)
    assert (value, tried) == (-158 * PS, [])

    # Only split runs below the setup: the high end is run
    low, high, known = char.hold_bracket(160 * PS, {160 * PS: "captured", 159 * PS: "split"})
    assert low == -160 * PS and high == pytest.approx(-160 * PS + 3 * char.step_of(160 * PS), abs=1e-6 * PS)
    assert known == {-160 * PS: False}


# Storage nodes

def nodes(*volts, key="judged"):
    return {f"{key}_n{k + 1}": value for k, value in enumerate(volts)}


STORAGE = ("N1", "N2", "N3")


@pytest.mark.parametrize("volts, level, expected", [
    ((1.2, 1.19, 1.1), 1, "captured"),
    ((0.0, 0.01, 0.1), 1, "missed"),
    ((0.0, 0.01, 0.1), 0, "captured"),
    ((1.2, 1.2, 0.0), 1, "split"),
    ((0.0, 1.2, 1.2), 1, "split"),
    ((1.2, 0.0, 0.0), 1, "split"),
    ((0.0, 0.0, 1.2), 1, "split"),
    ((1.2, 1.2, 1.07), 1, "split"),
    ((0.0, 0.0, 0.13), 1, "split"),
], ids=["all high", "all low", "all low for 0", "two of three", "two of three, other order",
        "one of three", "one of three, other order", "one node short of the rail", "one node off the other rail"])
def test_storage_outcome(volts, level, expected):
    found = char.outcome(nodes(*volts), STORAGE, "judged", level, 1.2)
    print(f"{volts} for level {level}: {found}", flush=True)
    assert found == expected


@pytest.mark.parametrize("figures", [nodes(1.2, 1.2), nodes(1.2, 1.2, math.nan), {}],
                         ids=["missing node", "not a number", "nothing"])
def test_storage_outcome_refuses_missing_or_garbled_figures(figures):
    with pytest.raises(char.CharError):
        char.outcome(figures, STORAGE, "judged", 1, 1.2)


class FakeSession:
    """Gives fixed figures for every command, as a session whose runs all end alike"""
    folder = Path("fake")

    def __init__(self, figures):
        self.figures = figures

    def command(self, lines, names):
        return spice.parse("\n".join(f"{name} = {value}" for name, value in self.figures.items()) + "\n", names)


def test_works_judges_the_storage_nodes_after_the_edges():
    cell = char.model(LATCH)
    probe = char.setup_probe(cell.latch, 1.2, 1, 31 * PS, 31 * PS, 50 * PS)
    start = {**nodes(0.0, 0.0, 0.0, key="before"), "excursion": 1.2}
    assert char.works(cell, TYPICAL, FakeSession({**start, **nodes(1.2, 1.2, 1.2)}), probe)
    assert not char.works(cell, TYPICAL, FakeSession({**start, **nodes(1.2, 1.2, 0.0)}), probe)
    assert not char.works(cell, TYPICAL, FakeSession({**start, **nodes(0.0, 0.0, 0.0)}), probe)


def test_works_refuses_a_bench_that_did_not_start_from_the_other_level():
    cell = char.model(LATCH)
    probe = char.setup_probe(cell.latch, 1.2, 1, 31 * PS, 31 * PS, 50 * PS)
    figures = {**nodes(0.0, 1.2, 0.0, key="before"), **nodes(1.2, 1.2, 1.2), "excursion": 1.2}
    with pytest.raises(char.CharError, match="did not hold 0 before the edges"):
        char.works(cell, TYPICAL, FakeSession(figures), probe)


@pytest.mark.parametrize("excursion, expected", [(0.59, "captured"), (0.61, "disturbed")],
                         ids=["output moved just short of half", "output moved just past half"])
def test_hold_run_whose_output_moved_is_disturbed(excursion, expected):
    # A hold run keeps 0 on every storage node, while the output rose on the way
    cell = char.model(LATCH)
    probe = char.hold_probe(cell.latch, 1.2, 1, 31 * PS, 31 * PS, -50 * PS)
    figures = {**nodes(0.0, 0.0, 0.0, key="before"), **nodes(0.0, 0.0, 0.0), "excursion": excursion}
    print(f"hold run with the output at {excursion} V at most: {expected}", flush=True)
    assert char.run_probe(cell, TYPICAL, FakeSession(figures), probe) == expected


def test_setup_run_that_missed_with_a_moved_output_is_disturbed():
    # A setup run whose storage nodes kept 1 while the output fell all the way is no hold that works
    cell = char.model(LATCH)
    probe = char.setup_probe(cell.latch, 1.2, 0, 31 * PS, 31 * PS, 50 * PS)
    figures = {**nodes(1.2, 1.2, 1.2, key="before"), **nodes(1.2, 1.2, 1.2), "excursion": 0.0}
    assert char.run_probe(cell, TYPICAL, FakeSession(figures), probe) == "disturbed"
    figures["excursion"] = 1.1
    assert char.run_probe(cell, TYPICAL, FakeSession(figures), probe) == "missed"


def test_works_refuses_garbled_ngspice_output():
    cell = char.model(LATCH)
    probe = char.setup_probe(cell.latch, 1.2, 1, 31 * PS, 31 * PS, 50 * PS)

    class Garbled(FakeSession):
        def command(self, lines, names):
            return spice.parse("before_n1 = 0\nbefore_n2 = abc\n", names)

    with pytest.raises(char.CharError, match="not a number"):
        char.works(cell, TYPICAL, Garbled({}), probe)


def test_session_fails_on_an_unknown_model(tmp_path):
    netlist = char.netlist_text(ROOT / "cells" / LATCH / f"{LATCH}.cdl", LATCH).replace("sg13_lv_nmos", "sg13_lv_nmoz")
    circuit = char.latch_circuit(char.model(LATCH), TYPICAL, netlist, 1e-15)
    print("a latch bench whose nmos model does not exist", flush=True)
    with pytest.raises(spice.SimulationError):
        with char.Session(circuit, tmp_path) as session:
            session.command(["option temp=25", "tran 1p 1n 0 10p", "meas tran x find v(out) at=0.5n"], ["x"])


# Probes

def crossing(points, level, vdd):
    """When a piecewise linear source passes level"""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"{points} never pass {level}")


@pytest.mark.parametrize("kind, offset", [("setup", 40), ("setup", -30), ("hold", 25), ("hold", -700)])
def test_setup_and_hold_probes_place_the_data_edge(kind, offset):
    latch = char.model(LATCH).latch
    probe = char.PROBES[kind](latch, 1.2, 1, 860 * PS, 31 * PS, offset * PS)
    data, enable = (crossing(probe.sources[pin], 0.6, 1.2) for pin in ("D", "GATE"))
    print(f"{kind} {offset} ps: D at {data / PS:.1f} ps, GATE at {enable / PS:.1f} ps", flush=True)
    assert (enable - data if kind == "setup" else data - enable) == pytest.approx(offset * PS, abs=1e-3 * PS)
    assert min(t for t, _ in probe.sources["D"][1:] + probe.sources["GATE"][1:]) >= char.LEAD - 1e-15
    assert probe.judged > max(t for t, _ in probe.sources["D"] + probe.sources["GATE"])
    assert (probe.start, probe.level) == ((0, 1) if kind == "setup" else (0, 0))


@pytest.mark.parametrize("level", [1, 0])
def test_hold_probe_is_the_setup_probe_at_minus_setup(level):
    latch = char.model(LATCH).latch
    setup = char.setup_probe(latch, 1.2, level, 860 * PS, 2090 * PS, 160 * PS)
    hold = char.hold_probe(latch, 1.2, level, 860 * PS, 2090 * PS, -160 * PS)
    assert hold.sources == setup.sources
    assert (hold.before, hold.judged, hold.start) == (setup.before, setup.judged, setup.start)
    assert (setup.level, hold.level) == (level, 1 - level)


@pytest.mark.parametrize("width, peak", [(100, 1.2), (20, 1.2 * (0.5 + 20 / 62))])
def test_width_probe_pulse(width, peak):
    latch = char.model(LATCH).latch
    probe = char.width_probe(latch, 1.2, 1, 31 * PS, 31 * PS, width * PS)
    points = probe.sources["GATE"]
    top = max(v for _, v in points[3:])
    rise = crossing(points[3:], 0.6, 1.2)
    fall = crossing([p for p in points[3:] if p[0] >= rise], 0.6, 1.2) if width > 31 else None
    print(f"width {width} ps: {points}", flush=True)
    assert top == pytest.approx(peak, rel=1e-9)
    if fall is not None:
        assert fall - rise == pytest.approx(width * PS, abs=1e-3 * PS)
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    with pytest.raises(char.CharError):
        char.width_probe(latch, 1.2, 1, 31 * PS, 31 * PS, 0.0)


# Picks

def test_widest_pulse_in_both_orders():
    rise, fall = [[40.0], [200.0], [280.0]], [[45.0], [190.0], [290.0]]
    for order in ([rise, fall], [fall, rise]):
        assert char.widest(order) == [[45.0], [200.0], [290.0]]


@pytest.mark.parametrize("tables", [[], [[[1.0], [2.0]], [[1.0]]]], ids=["none", "unequal shapes"])
def test_widest_refuses_bad_input(tables):
    with pytest.raises(char.CharError):
        char.widest(tables)


# Model, arcs and plans

def test_latch_model_and_arcs():
    cell = char.model(LATCH)
    assert (cell.latch.enable, cell.latch.data, cell.latch.storage) == ("GATE", "D", ("N1", "N2", "N3"))
    found = char.arcs(cell)
    print([(arc.pin, arc.sense, arc.timing_type, arc.rise_sides, arc.fall_sides) for arc in found], flush=True)
    assert [(arc.pin, arc.sense, arc.timing_type) for arc in found] == [
        ("D", "positive_unate", "combinational"), ("GATE", "non_unate", "rising_edge")]
    assert found[0].rise_sides == found[0].fall_sides == ((("GATE", 1),),)
    assert (found[1].rise_sides, found[1].fall_sides) == (((("D", 1),),), ((("D", 0),),))
    assert len(char.states(cell)) == 6


@pytest.mark.parametrize("cell", ["esmaj_atmr_1", "esmaj_cel2_1"])
def test_other_cells_are_no_latches(cell):
    assert char.model(cell).latch is None
    assert char.searches(char.model(cell)) == []


def test_latch_without_storage_nodes_fails(monkeypatch):
    monkeypatch.setattr(char, "STORAGE", {})
    with pytest.raises(char.CharError, match="names none of its storage nodes"):
        char.model(LATCH)


def test_enable_plan_moves_data_only_while_closed():
    cell = char.model(LATCH)
    arc = char.arcs(cell)[1]
    grid = char.kit_grid(TYPICAL)
    transient = char.edge_plan(cell, arc, arc.rise_sides[0], arc.fall_sides[0], grid, 1.2, *grid.point(1, 1),
                               (1e-9, 1e-9))
    gate, data = transient.sources["GATE"], transient.sources["D"]
    print(f"GATE: {gate}\nD: {data}", flush=True)

    # GATE starts high with D low, closes, and opens in both windows; D moves only while GATE is low
    assert gate[0] == (0.0, 1.2) and data[0] == (0.0, 0.0)
    assert crossing(gate, 0.6, 1.2) < crossing(data, 0.6, 1.2) < transient.rise.start
    assert [window.pin_edge for window in (transient.rise, transient.fall)] == [1, 1]
    assert [window.pin_edge for window in transient.returns] == [0, 0]
    closed = [(window.start, window.start + window.length) for window in transient.returns]
    for t, _ in data[1:]:
        assert any(start < t < end + 1e-9 for start, end in closed) or t > closed[-1][0]


@pytest.mark.parametrize("rise, fall", [((("D", 0),), (("D", 0),)), ((("D", 1),), (("D", 1),))],
                         ids=["D low cannot raise Q", "D high cannot lower Q"])
def test_unreachable_enable_side_state_fails_the_characterisation(tmp_path, rise, fall):
    cell = char.model(LATCH)
    arc = char.Arc("GATE", True, (rise,), (fall,), 1)
    print(f"GATE arc with rise side {rise} and fall side {fall}", flush=True)
    with pytest.raises(char.CharError):
        char.characterise_arc(cell, TYPICAL, "", arc, char.kit_grid(TYPICAL), tmp_path)
    assert not any(tmp_path.iterdir())


# Liberty and Verilog

def latch_result(corner=TYPICAL):
    """A CellResult of made-up figures, for the writers"""
    cell = char.model(LATCH)
    grid = char.table_grid(corner)
    size = (len(grid.slews), len(grid.loads))
    arc_results = []
    for k, arc in enumerate(char.arcs(cell)):
        tables = {name: [[(k + 1) * 0.1 + 0.01 * i + 0.001 * j for j in range(size[1])] for i in range(size[0])]
                  for name in liberty.TABLES + liberty.POWER_TABLES}
        arc_results.append(char.ArcResult(arc, arc.rise_sides[0], arc.fall_sides[0], tables,
                                          {"rise": 3e-15, "fall": 2e-15},
                                          {"rise": (3e-15, 3e-15), "fall": (1.5e-15, 2e-15)}))
    leakage = [(state, 1e-10 * (k + 1)) for k, state in enumerate(char.states(cell))]
    found = []
    for search in char.searches(cell):
        shape = (len(grid.widths), 1) if search.kind == "width" else (len(grid.constrained), len(grid.related))
        values = {table: {(i, j): (50 + 10 * i + j + 5 * search.level) * PS * (-1 if table == "hold" else 1)
                          for i in range(shape[0]) for j in range(shape[1])} for table in search.tables}
        found.append(char.SearchResult(search, values, {table: {} for table in search.tables}))
    return char.CellResult(cell, corner, grid, 48.99, arc_results, leakage, 0.0, found)


def latch_text():
    return char.library_text([latch_result()], TYPICAL, char.table_grid(TYPICAL), "python -m esmaj.char (test)")


def test_latch_liberty_reads_back():
    library = liberty.parse(latch_text(), "latch")
    cell = liberty.check_library(library, [LATCH])[LATCH]
    output = cell.one("pin", "Q")
    assert output.get("function") == "IQ" and not cell.all("statetable")
    assert cell.one("latch").names == ["IQ", "IQN"]
    assert cell.one("pin", "GATE").get("clock") == "true"
    timing = {group.get("timing_type"): group for group in cell.one("pin", "D").all("timing")}
    assert sorted(timing) == ["hold_falling", "setup_falling"]
    setup = liberty.table(timing["setup_falling"].one("rise_constraint"))
    print(f"setup of D rising: {setup.values}", flush=True)
    assert setup.at(2, 1) == pytest.approx((50 + 20 + 1 + 5) * 1e-3)
    assert liberty.table(timing["hold_falling"].one("fall_constraint")).at(0, 0) == pytest.approx(-50e-3)
    width = [group for group in cell.one("pin", "GATE").all("timing")][0]
    index, values = liberty.width_table(width.one("rise_constraint"))
    assert values == pytest.approx(tuple((55 + 10 * i) * 1e-3 for i in range(9)))
    assert len(index) == 9
    for name in ("constraint_8x9", "width_9"):
        library.one("lu_table_template", name)


LATCH_BREAKS = [
    ("setup group", r"      timing \(\) \{\n        related_pin : \"GATE\";\n        timing_type : setup_falling;.*?\n      \}\n", ""),
    ("hold group", r"      timing \(\) \{\n        related_pin : \"GATE\";\n        timing_type : hold_falling;.*?\n      \}\n", ""),
    ("pulse width group", r"      timing \(\) \{\n        related_pin : \"GATE\";\n        timing_type : min_pulse_width;.*?\n      \}\n", ""),
    ("setup fall table", r"(timing_type : setup_falling;.*?)        fall_constraint \(constraint_8x9\) \{.*?\n        \}\n", r"\1"),
    ("latch group", r"    latch \(IQ,IQN\) \{.*?\n    \}\n", ""),
    ("clock", r"      clock : true;\n", ""),
    ("enable arc type", r"timing_type : rising_edge;", "timing_type : combinational;"),
    ("latch data pin", r'data_in : "D";', 'data_in : "E";'),
    ("pulse width values", r'(min_pulse_width;.*?)values \("[^"]*"\);', r'\1values ("0.1, 0.2");'),
]


@pytest.mark.parametrize("name, pattern, replacement", LATCH_BREAKS, ids=[case[0] for case in LATCH_BREAKS])
def test_latch_liberty_with_a_group_removed_fails(name, pattern, replacement):
    text = latch_text()
    cut = re.sub(pattern, replacement, text, count=1, flags=re.DOTALL)
    assert cut != text
    print(f"latch Liberty without its {name}", flush=True)
    with pytest.raises(ViewError):
        liberty.check_library(liberty.parse(cut, "cut"), [LATCH])


def test_latch_verilog_takes_the_liberty_entries(tmp_path):
    path = tmp_path / "latch.lib"
    path.write_text(latch_text())
    arcs, _ = verilog.liberty_arcs(path, LATCH, "Q", ["D", "GATE"])
    check, note = verilog.liberty_checks(path, LATCH)
    lines = verilog.specify_lines(arcs, None, check, note)
    print("\n".join(lines), flush=True)
    # Entry (3, 5), at 0.0966 ns and 0.0234 pF, of made-up tables of 0.1 for D and 0.2 for GATE, plus 0.01
    # a row and 0.001 a column
    assert verilog.SPECIFY_AT == (0.0966, 0.0234)
    assert "\t\t(posedge D => (Q : D)) = (0.124,0.124);" in lines
    assert "\t\t(negedge D => (Q : D)) = (0.124,0.124);" in lines
    assert "\t\t(posedge GATE => (Q : D)) = (0.224,0.224);" in lines
    assert not any("negedge GATE =>" in line for line in lines)
    assert "\t\t$setuphold (negedge GATE, posedge D, 0.055, -0.055);" in lines
    assert "\t\t$setuphold (negedge GATE, negedge D, 0.05, -0.05);" in lines
    assert "\t\t$width (posedge GATE, 0.055);" in lines


def test_latch_verilog_entry_past_the_table_fails(tmp_path):
    path = tmp_path / "latch.lib"
    path.write_text(latch_text())
    # The tables are 8 by 9 and the width's 9 long: entry (8, 9) lies inside, and past either end fails
    verilog.liberty_checks(path, LATCH, entry=(8, 9))
    for entry in ((9, 1), (1, 10)):
        with pytest.raises(ViewError, match="outside"):
            verilog.liberty_checks(path, LATCH, entry=entry)


# The output of a run that must stand

@pytest.mark.parametrize("excursion, start, expected", [
    (0.599, 0, False), (0.600, 0, True), (0.599, 1, True), (0.600, 1, True), (0.601, 1, False),
    (1.2, 1, False), (0.0, 0, False), (1.2, 0, True), (0.0, 1, True),
], ids=["rising just short of half", "rising half", "falling just past half", "falling half",
        "falling just short of half", "high stood", "low stood", "low went to the rail", "high went to the rail"])
def test_output_disturbed_at_half_its_swing(excursion, start, expected):
    print(f"output at {excursion} V from {start} at 1.2 V: {'disturbed' if expected else 'stood'}", flush=True)
    assert char.disturbed(excursion, start, 1.2) is expected


@pytest.mark.parametrize("excursion", [math.nan, math.inf], ids=["not measured", "garbled"])
def test_output_excursion_must_be_measured(excursion):
    with pytest.raises(char.CharError, match="excursion was not measured"):
        char.disturbed(excursion, 0, 1.2)
