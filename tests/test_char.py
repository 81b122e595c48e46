"""Characteriser, Liberty reader and margin bench tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from esmaj import char, spice
from esmaj.views import liberty, verilog
from esmaj.views.readers import ViewError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = char.CORNERS["typ_1p20V_25C"]
LIBS = {name: ROOT / "lib" / f"esmaj_{name}.lib" for name in char.CORNERS}
CELLS = ["esmaj_atmr_1", "esmaj_atmrst_1", "esmaj_atmrl_1", "esmaj_cel2_1"]
SMALL = char.Grid((20e-12, 200e-12), (1e-15, 50e-15))


# Picks

def test_slowest_side_state_in_both_orders():
    fast, slow = (("B", 1), ("C", 0)), (("B", 0), ("C", 1))
    values = {fast: [50e-12, 1.2e-9, 48e-12, 1.9e-9], slow: [51e-12, 1.3e-9, 49e-12, 2.0e-9]}
    for order in ([fast, slow], [slow, fast]):
        print(f"picking from {[char.side_label(side) for side in order]}", flush=True)
        assert char.slowest({side: values[side] for side in order}) == slow


def test_slowest_side_state_counts_grid_corners_before_sums():
    wins, sums = (("B", 1),), (("B", 0),)
    values = {wins: [2.0, 2.0, 2.0, 1.0], sums: [1.0, 1.0, 1.0, 9.0]}
    for order in ([wins, sums], [sums, wins]):
        print("one side state is slower at three grid corners, the other has the larger sum", flush=True)
        assert char.slowest({side: values[side] for side in order}) == wins


def test_slowest_side_state_tie_goes_to_the_larger_sum():
    small, large = (("B", 1),), (("B", 0),)
    values = {small: [2.0, 1.0, 2.0, 1.0], large: [1.0, 2.0, 1.0, 2.5]}
    for order in ([small, large], [large, small]):
        print("two wins each; the larger sum is picked", flush=True)
        assert char.slowest({side: values[side] for side in order}) == large


@pytest.mark.parametrize("delays", [{}, {(("B", 1),): [1.0, 2.0], (("B", 0),): [1.0]}])
def test_slowest_side_state_refuses_bad_input(delays):
    print(f"picking from {delays}", flush=True)
    with pytest.raises(char.CharError):
        char.slowest(delays)


# Grid

def test_kit_grid_reads_the_kit_liberty():
    grid = char.kit_grid(TYPICAL)
    print(f"slews {grid.slews}, loads {grid.loads}", flush=True)
    assert len(grid.slews) == len(grid.loads) == 7
    assert grid.slews[0] == pytest.approx(18.6e-12, rel=1e-9, abs=0)
    assert grid.slews[-1] == pytest.approx(2.5074e-9, rel=1e-9, abs=0)
    assert grid.loads[0] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert grid.loads[-1] == pytest.approx(0.3e-12, rel=1e-9, abs=0)
    assert (grid.delay, grid.lower, grid.upper, grid.derate) == (0.5, 0.2, 0.8, 1.0)
    assert grid.ramp(60e-12) == pytest.approx(100e-12, rel=1e-9, abs=0)


def test_table_grid_splits_the_kit_wide_steps():
    kit, grid = char.kit_grid(TYPICAL), char.table_grid(TYPICAL)
    print(f"slews {grid.slews}, loads {grid.loads}", flush=True)
    # The kit's values all stay, and its two steps wider than 2.5 are split
    assert set(kit.slews) <= set(grid.slews) and set(kit.loads) <= set(grid.loads)
    assert [value for value in grid.slews if value not in kit.slews] == pytest.approx([42.4e-12], rel=1e-9, abs=0)
    assert [value for value in grid.loads if value not in kit.loads] == pytest.approx([2.2e-15, 4.8e-15, 10.6e-15],
                                                                                       rel=1e-9, abs=0)
    for values in (grid.slews, grid.loads):
        assert max(b / a for a, b in zip(values, values[1:])) <= char.WIDEST_STEP
    # The constraint and width indexes keep the kit's values. The data's splits the kit's first step, a ratio of
    # 27.8, into five; the enable's and the pulse width's split it into four, and each of the two slow steps in two
    for kit_values, values in ((kit.constrained, grid.constrained), (kit.related, grid.related), (kit.widths, grid.widths)):
        assert set(kit_values) <= set(values)
    assert [value for value in grid.constrained if value not in kit.constrained] == pytest.approx(
        [36.2e-12, 70.3e-12, 136.6e-12, 265.6e-12], rel=1e-9, abs=0)
    for values in (grid.related, grid.widths):
        assert [value for value in values if value not in kit.related] == pytest.approx(
            [42.7e-12, 98.0e-12, 225.0e-12, 807.6e-12, 1779.6e-12], rel=1e-9, abs=0)
        assert max(b / a for a, b in zip(values, values[1:])) <= char.WIDEST_STEP
    assert max(b / a for a, b in zip(grid.constrained[:6], grid.constrained[1:6])) <= char.DATA_STEP
    assert (grid.delay, grid.lower, grid.upper, grid.derate) == (kit.delay, kit.lower, kit.upper, kit.derate)


def test_split_steps_into_parts_no_wider_than_asked():
    # A step just past the threshold is split in two at least, however wide its parts may be
    assert char.split_steps((1.0, 1.91), 0.001, wider_than=1.9) == pytest.approx((1.0, 1.382, 1.91))
    assert char.split_steps((1.0, 1.9), 0.001, wider_than=1.9) == (1.0, 1.9)
    # A step of 2.5 cubed is split into three parts of 2.5, or into five of at most 2.0 (2.5 cubed is 15.6)
    assert len(char.split_steps((1.0, 15.625), 0.001, wider_than=2.5, parts_within=2.5)) == 4
    assert len(char.split_steps((1.0, 15.625), 0.001, wider_than=2.5, parts_within=2.0)) == 5
    # A step no wider than the threshold stays, whatever the parts' ratio
    assert char.split_steps((1.0, 2.4), 0.001, wider_than=2.5, parts_within=1.5) == (1.0, 2.4)


@pytest.mark.parametrize("wider_than, parts_within", [(1.0, 2.0), (2.0, 1.0), (0.5, 2.0)])
def test_split_steps_refuses_ratios_that_split_nothing(wider_than, parts_within):
    with pytest.raises(char.CharError):
        char.split_steps((1.0, 4.0), 0.001, wider_than=wider_than, parts_within=parts_within)


def test_split_steps_just_at_and_just_past_the_widest_step():
    assert char.split_steps((1.0, 2.5), 0.01) == (1.0, 2.5)
    assert char.split_steps((1.0, 2.51), 0.01) == pytest.approx((1.0, 1.58, 2.51))
    # A ratio of 2.5 cubed takes two added values, 2.5 cubed and a little more takes three
    assert len(char.split_steps((1.0, 15.625), 0.001)) == 4
    assert len(char.split_steps((1.0, 15.7), 0.001)) == 5


@pytest.mark.parametrize("values", [(1.0,), (1.0, 1.0), (2.0, 1.0), (0.0, 1.0), (-1.0, 4.0)])
def test_split_steps_refuses_values_that_are_not_positive_and_rising(values):
    with pytest.raises(char.CharError):
        char.split_steps(values, 0.01)


def test_split_steps_refuses_a_rounding_too_coarse_for_its_step():
    with pytest.raises(char.CharError):
        char.split_steps((1.0, 7.0), 4.0)


def test_grid_point_just_past_the_grid_fails():
    grid = char.kit_grid(TYPICAL)
    assert grid.point(6, 6) == (grid.slews[6], grid.loads[6])
    for i, j in ((7, 0), (0, 7), (-1, 0), (0, -1)):
        print(f"asking for grid point ({i}, {j})", flush=True)
        with pytest.raises(char.CharError):
            grid.point(i, j)


def test_table_entry_just_past_the_table_fails():
    table = liberty.Table((0.1, 0.2), (0.001, 0.01), ((1.0, 2.0), (3.0, 4.0)))
    assert table.at(1, 1) == 4.0
    for i, j in ((2, 0), (0, 2), (-1, 0)):
        print(f"asking for table entry ({i}, {j})", flush=True)
        with pytest.raises(ViewError):
            table.at(i, j)


def test_table_entry_is_found_by_value_within_a_millionth():
    table = liberty.Table((0.0186, 0.0966), (0.001, 0.0234), ((1.0, 2.0), (3.0, 4.0)))
    assert table.entry(0.0966, 0.0234) == (1, 1)
    assert table.entry(0.0186 * (1 + 0.9e-6), 0.001) == (0, 0)
    for x, y in ((0.0186 * (1 + 1.1e-6), 0.001), (0.0966, 0.0234 * (1 - 1.1e-6)), (0.05, 0.001)):
        print(f"asking for the entry at {x!r}, {y!r}", flush=True)
        with pytest.raises(ViewError, match="is not one of"):
            table.entry(x, y)


KIT_HEADER_BREAKS = [
    ("missing slew threshold", "  slew_lower_threshold_pct_rise : 20;\n", ""),
    ("garbled slew threshold", "  slew_lower_threshold_pct_rise : 20;\n", "  slew_lower_threshold_pct_rise : 2O;\n"),
    ("unequal rise and fall", "  slew_upper_threshold_pct_fall : 80;\n", "  slew_upper_threshold_pct_fall : 70;\n"),
    ("missing template", "lu_table_template (TIMING_DELAY_7x7ds1)", "lu_table_template (TIMING_DELAY_7x7)"),
    ("other time unit", 'time_unit : "1ns";', 'time_unit : "1ps";'),
]


@pytest.mark.parametrize("name, old, new", KIT_HEADER_BREAKS, ids=[case[0] for case in KIT_HEADER_BREAKS])
def test_kit_grid_refuses_a_broken_kit_liberty(tmp_path, name, old, new):
    text = char.kit_liberty(TYPICAL).read_text()
    assert text.count(old) == 1
    broken = tmp_path / "kit.lib"
    broken.write_text(text.replace(old, new))
    print(f"kit Liberty with {name}", flush=True)
    with pytest.raises(char.CharError):
        char.kit_grid(TYPICAL, broken)


def test_kit_grid_refuses_a_missing_kit_liberty(tmp_path):
    with pytest.raises(char.CharError, match="not found"):
        char.kit_grid(TYPICAL, tmp_path / "nokit.lib")


def test_stop_time_is_a_whole_step_at_least_one_step_past_the_end():
    for end, stop in ((64.3201e-9, 64.34e-9), (1e-9, 1.01e-9), (1.00001e-9, 1.02e-9), (0.999999e-9, 1.01e-9)):
        print(f"end {end:.7g} s: stop {char.stop_time(end):.7g} s", flush=True)
        assert char.stop_time(end) == pytest.approx(stop, rel=1e-9, abs=0)
        assert char.stop_time(end) - end >= char.MAX_STEP * (1 - 1e-6)
        assert f"{char.stop_time(end):.6g}" == f"{stop:.6g}"


def test_time_step_is_a_tenth_of_the_transition_between_its_limits():
    assert char.time_step(50e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert char.time_step(100e-12) == pytest.approx(char.MAX_STEP, rel=1e-12, abs=0)
    assert char.time_step(101e-12) == char.MAX_STEP
    assert char.time_step(10e-12) == pytest.approx(char.LEAST_STEP, rel=1e-12, abs=0)
    assert char.time_step(9.9e-12) == char.LEAST_STEP
    for transition in (0.0, -1e-12, math.nan, math.inf):
        with pytest.raises(char.CharError):
            char.time_step(transition)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_sweep_step_follows_the_quicker_edge_in_both_orders(order):
    grid = char.kit_grid(TYPICAL)
    corners = [(0, 0), (0, 6), (6, 0), (6, 6)]
    quick = {corner: 30e-12 for corner in corners}
    slow = {corner: 300e-12 for corner in corners}
    quickest = {order[0]: quick, order[1]: slow}
    assert char.sweep_step(quickest, grid, 0, 0) == pytest.approx(3e-12, rel=1e-9, abs=0)
    quickest = {order[0]: slow, order[1]: quick}
    assert char.sweep_step(quickest, grid, 0, 0) == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_interpolation_meets_the_corner_values():
    grid = char.kit_grid(TYPICAL)
    corners = {(0, 0): 1.0, (0, 6): 3.0, (6, 0): 5.0, (6, 6): 11.0}
    for (i, j), value in corners.items():
        assert char.interpolate(corners, grid, i, j) == pytest.approx(value)
    middle = char.interpolate(corners, grid, 3, 3)
    print(f"interpolated value at (3, 3): {middle:.3f}", flush=True)
    assert 1.0 < middle < 11.0


# Arcs and plans

def test_arcs_of_the_voter_and_the_celement():
    voter = char.arcs(char.model("esmaj_atmr_1"))
    print([(arc.pin, arc.sense, arc.rise_sides, arc.fall_sides) for arc in voter], flush=True)
    assert [arc.pin for arc in voter] == ["A", "B", "C"]
    assert all(arc.positive for arc in voter)
    assert set(voter[0].rise_sides) == set(voter[0].fall_sides) == {(("B", 0), ("C", 1)), (("B", 1), ("C", 0))}
    celement = char.arcs(char.model("esmaj_cel2_1"))
    assert [(arc.pin, arc.rise_sides, arc.fall_sides) for arc in celement] == [
        ("A", ((("B", 1),),), ((("B", 0),),)), ("B", ((("A", 1),),), ((("A", 0),),))]


def test_side_moves_keep_the_output():
    voter = char.model("esmaj_atmr_1")
    order = char.moves(voter, {"A": 1}, (("B", 1), ("C", 0)), (("B", 0), ("C", 1)), 1)
    print(f"side moves with A high: {order}", flush=True)
    assert order == [("C", 1), ("B", 0)]
    order = char.moves(voter, {"A": 0}, (("B", 1), ("C", 0)), (("B", 0), ("C", 1)), 0)
    assert order == [("B", 0), ("C", 1)]


def test_celement_plan_sets_the_output_low_first():
    celement = char.model("esmaj_cel2_1")
    arc = char.arcs(celement)[0]
    transient = char.plan(celement, arc, arc.rise_sides[0], arc.fall_sides[0], SMALL, 1.2, 20e-12, 1e-15, (1e-9, 1e-9))
    print(f"A: {transient.sources['A']}\nB: {transient.sources['B']}", flush=True)
    assert transient.sources["B"][0] == (0.0, 0.0)
    assert transient.sources["B"][1][0] < transient.rise.start
    assert transient.sources["A"][1] == (transient.rise.start, 0.0)
    assert transient.fall.start > transient.rise.start + 1e-9
    assert transient.tstop > transient.fall.start + 1e-9


def test_voter_plan_without_a_setting_start_fails():
    voter = char.model("esmaj_atmr_1")
    arc = char.Arc("A", True, ((("B", 1), ("C", 1)),), ((("B", 1), ("C", 1)),))
    with pytest.raises(char.CharError, match="does not set"):
        char.plan(voter, arc, arc.rise_sides[0], arc.fall_sides[0], SMALL, 1.2, 20e-12, 1e-15, (1e-9, 1e-9))


# Judging one point

def figures_for(transient, vdd, **changes):
    """Figures of a settled point: 100 ps delays, 80 ps slews, 10 fC from the supply, 2 fF input"""
    values = {}
    for name, window in (("r", transient.rise), ("f", transient.fall)):
        values.update({f"d{name}_0": 100e-12, f"s{name}_0": 80e-12, f"b{name}_0": (1 - window.out_edge) * vdd,
                       f"e{name}_0": window.out_edge * vdd, f"q{name}_0": -10e-15, f"a{name}_0": 0.0, f"i{name}_0": 0.0,
                       f"c{name}_0": (-2e-15 if window.pin_edge else 2e-15) * vdd})
    values.update(changes)
    return values


def voter_transient():
    voter = char.model("esmaj_atmr_1")
    arc = char.arcs(voter)[0]
    return voter, arc, char.plan(voter, arc, arc.rise_sides[0], arc.fall_sides[0], SMALL, 1.2, 20e-12, 50e-15,
                                 (1e-9, 1e-9))


def test_judge_energy_and_capacitance_by_hand():
    _, _, transient = voter_transient()
    ramp = transient.rise.ramp
    assert ramp == pytest.approx(20e-12 / 0.6, rel=1e-9, abs=0)
    found = char.judge(figures_for(transient, 1.2, ar_0=-3e-6, ir_0=-1e-6), "0", transient, 1.2)

    # Rising output: 1.2 V x (10 fC - 3 uA before the crossing - 1 uA after it) less 50 fF x 1.44 V2
    crossing = ramp / 2 + 100e-12
    standing = 3e-6 * crossing + 1e-6 * (1e-9 - crossing)
    assert found["rise"].energy == pytest.approx(1.2 * (10e-15 - standing) - 50e-15 * 1.44, rel=1e-9, abs=0)
    assert found["fall"].energy == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert found["rise"].capacitance == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert found["fall"].capacitance == pytest.approx(2e-15, rel=1e-9, abs=0)
    print(f"energies {found['rise'].energy:.4g} J and {found['fall'].energy:.4g} J", flush=True)

    # Before and after exchanged: the standing charge differs
    swapped = char.judge(figures_for(transient, 1.2, ar_0=-1e-6, ir_0=-3e-6), "0", transient, 1.2)
    print(f"with the standing currents exchanged: {swapped['rise'].energy:.4g} J", flush=True)
    assert abs(swapped["rise"].energy - found["rise"].energy) > 1e-15


def test_judge_refuses_an_output_away_from_its_rail_before_an_edge():
    _, _, transient = voter_transient()
    with pytest.raises(char.CharError, match="not at its rail"):
        char.judge(figures_for(transient, 1.2, bf_0=1.0), "0", transient, 1.2)


def test_judge_gives_none_for_an_unsettled_output():
    _, _, transient = voter_transient()
    assert char.judge(figures_for(transient, 1.2, er_0=1.1), "0", transient, 1.2) is None
    assert char.judge(figures_for(transient, 1.2, er_0=1.18), "0", transient, 1.2) is not None


GARBLED_OUTPUTS = [
    ("no figures", ""),
    ("a missing figure", "dr_0 = 1e-10\n"),
    ("a figure that is no number", "dr_0 = abc\n"),
    ("a failed measure that may not fail", "meas tran er_0 failed!\n"),
    ("an ngspice error", "Error: no such vector v(out)\n"),
]


@pytest.mark.parametrize("name, text", GARBLED_OUTPUTS, ids=[case[0] for case in GARBLED_OUTPUTS])
def test_missing_or_garbled_ngspice_output_fails(monkeypatch, tmp_path, name, text):
    voter, arc, _ = voter_transient()
    monkeypatch.setattr(spice, "run", lambda deck, folder, names, may_fail: spice.parse(text, names, may_fail))
    print(f"ngspice output with {name}", flush=True)
    with pytest.raises(char.CharError):
        char.run_transients(voter, TYPICAL, "", arc, [(arc.rise_sides[0], arc.fall_sides[0], 0, 0, (1e-9, 1e-9))],
                            SMALL, tmp_path)


def attempt(voter, arc, stops, deck):
    # Note one attempt's transient length and plan the transient that it ran
    stops.append(float(re.search(r"^tran 1p (\S+)", deck, re.MULTILINE).group(1)))
    return char.plan(voter, arc, arc.rise_sides[0], arc.fall_sides[0], SMALL, 1.2, 20e-12, 1e-15,
                     (1e-9 * 2 ** (len(stops) - 1),) * 2)


def test_unsettled_output_doubles_the_window_then_fails(monkeypatch, tmp_path):
    voter, arc, _ = voter_transient()
    stops = []

    def stuck(deck, folder, names, may_fail):
        return figures_for(attempt(voter, arc, stops, deck), 1.2, er_0=0.6)

    monkeypatch.setattr(spice, "run", stuck)
    with pytest.raises(char.CharError, match="had not settled"):
        char.run_transients(voter, TYPICAL, "", arc, [(arc.rise_sides[0], arc.fall_sides[0], 0, 0, (1e-9, 1e-9))],
                            SMALL, tmp_path)
    print(f"transient lengths: {stops}", flush=True)
    assert len(stops) == char.RETRIES + 1
    assert all(later > 1.9 * earlier for earlier, later in zip(stops, stops[1:]))


@pytest.mark.parametrize("step", [None, 3e-12])
def test_a_job_time_step_reaches_its_transient(monkeypatch, tmp_path, step):
    voter, arc, _ = voter_transient()
    decks = []

    def record(deck, folder, names, may_fail):
        decks.append(deck)
        return figures_for(char.plan(voter, arc, arc.rise_sides[0], arc.fall_sides[0], SMALL, 1.2, 20e-12, 1e-15,
                                     (1e-9, 1e-9)), 1.2)

    monkeypatch.setattr(spice, "run", record)
    job = (arc.rise_sides[0], arc.fall_sides[0], 0, 0, (1e-9, 1e-9)) + ((step,) if step else ())
    char.run_transients(voter, TYPICAL, "", arc, [job], SMALL, tmp_path)
    steps = re.findall(r"^tran 1p \S+ 0 (\S+)$", decks[0], re.MULTILINE)
    print(f"job step {step}: tran steps {steps}", flush=True)
    assert steps == [f"{step or char.MAX_STEP:.6g}"]

def failed_delay_output(transient, settled):
    # ngspice's text for a point whose rising delay measure failed
    figures = figures_for(transient, 1.2, **({} if settled else {"er_0": 0.6}))
    lines = [f"{name} = {value:.6e}" for name, value in figures.items() if name != "dr_0"]
    return "meas tran dr_0 trig v(in_a) val=0.6 rise=1 targ v(out) val=0.6 rise=1 failed!\n" + "\n".join(lines) + "\n"


def test_failed_delay_of_a_settled_output_fails(monkeypatch, tmp_path):
    voter, arc, transient = voter_transient()
    text = failed_delay_output(transient, True)
    monkeypatch.setattr(spice, "run", lambda deck, folder, names, may_fail: spice.parse(text, names, may_fail))
    print("a delay measure that failed although the output settled must fail the cell", flush=True)
    with pytest.raises(char.CharError, match="settled, but its delay could not be measured"):
        char.run_transients(voter, TYPICAL, "", arc, [(arc.rise_sides[0], arc.fall_sides[0], 0, 0, (1e-9, 1e-9))],
                            SMALL, tmp_path)


def test_failed_delay_of_an_unsettled_output_doubles_the_window(monkeypatch, tmp_path):
    voter, arc, _ = voter_transient()
    stops = []

    def slow(deck, folder, names, may_fail):
        transient = attempt(voter, arc, stops, deck)
        if len(stops) > 2:
            return figures_for(transient, 1.2)
        return spice.parse(failed_delay_output(transient, False), names, may_fail)

    monkeypatch.setattr(spice, "run", slow)
    found = char.run_transients(voter, TYPICAL, "", arc, [(arc.rise_sides[0], arc.fall_sides[0], 0, 0, (1e-9, 1e-9))],
                                SMALL, tmp_path)
    print(f"transient lengths: {stops}", flush=True)
    assert len(stops) == 3 and found[0] is not None
    assert all(later > 1.9 * earlier for earlier, later in zip(stops, stops[1:]))


def test_failed_simulation_fails_the_cell(tmp_path, extract):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    text = extract("esmaj_atmr_1")[0].read_text()
    assert "sg13_lv_nmos" in text
    (netlists / "esmaj_atmr_1.spice").write_text(text.replace("sg13_lv_nmos", "sg13_lv_nmoz", 1))
    out = tmp_path / "lib"
    result = subprocess.run([sys.executable, "-m", "esmaj.char", "--corner", "typ_1p20V_25C", "--netlists", netlists,
                             "--out-dir", out, "--work", tmp_path / "work", "--jobs", "1", "esmaj_atmr_1"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode != 0
    assert "error: esmaj_atmr_1" in result.stderr
    assert not out.exists()


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.characterise(["esmaj_atmr_1"], [TYPICAL], tmp_path, ROOT / "lef" / "esmaj.lef", tmp_path, 1)


# Liberty

@pytest.mark.parametrize("corner", sorted(LIBS))
def test_committed_liberty_reads_back(corner):
    library = liberty.read(LIBS[corner])
    cells = liberty.check_library(library, CELLS)
    print(f"{LIBS[corner].name}: {sorted(cells)}", flush=True)
    assert LIBS[corner].read_text().startswith("/* Written by python -m esmaj.char ")
    assert library.number("nom_voltage") == char.CORNERS[corner].vdd
    for cell in cells.values():
        states = [group.number("value") for group in cell.all("leakage_power")]
        assert cell.number("cell_leakage_power") == pytest.approx(sum(states) / len(states), rel=1e-5)
    assert cells["esmaj_cel2_1"].one("pin", "Q").get("state_function") == "IQ"
    assert cells["esmaj_atmrl_1"].one("pin", "Q").get("function") == "IQ"
    assert cells["esmaj_atmrl_1"].one("latch").get("enable") == "GATE"


GROUP_REMOVALS = [
    ("cell_fall", r"        cell_fall \(delay_\d+x\d+\) \{.*?\n        \}\n"),
    ("internal_power", r"      internal_power \(\) \{.*?\n      \}\n"),
    ("leakage_power", r"    leakage_power \(\) \{.*?\n    \}\n"),
    ("statetable", r"    statetable \(.*?\n    \}\n"),
    ("pin", r"    pin \(B\) \{.*?\n    \}\n"),
    ("operating_conditions", r"  operating_conditions \(.*?\n  \}\n"),
]


@pytest.mark.parametrize("name, pattern", GROUP_REMOVALS, ids=[case[0] for case in GROUP_REMOVALS])
def test_liberty_with_a_group_removed_fails(name, pattern):
    text = LIBS["typ_1p20V_25C"].read_text()
    cut = re.sub(pattern, "", text, count=1, flags=re.DOTALL)
    assert cut != text
    print(f"Liberty without one {name} group", flush=True)
    with pytest.raises(ViewError):
        liberty.check_library(liberty.parse(cut, "cut"), CELLS)


@pytest.mark.parametrize("text", ["library (x) {\n  cell (y) {\n", "library (x) {\n  area : ;\n}\n", "cell (y) { }\n"])
def test_liberty_reader_refuses_garbled_text(text):
    print(f"reading {text!r}", flush=True)
    with pytest.raises(ViewError):
        liberty.parse(text, "garbled")


@pytest.mark.parametrize("values", ['"1, a", "3, 4"', '"1, 2"', '"1, 2, 3", "4, 5, 6"'])
def test_liberty_table_refuses_garbled_or_misshapen_values(values):
    text = f'library (x) {{ cell (y) {{ cell_rise (t) {{ index_1 ("0.1, 0.2"); index_2 ("1, 2"); values ({values}); }} }} }}'
    group = liberty.parse(text, "table").one("cell", "y").one("cell_rise")
    print(f"values ({values})", flush=True)
    with pytest.raises(ViewError):
        liberty.table(group)


def test_liberty_reader_reads_a_statetable_over_continued_lines():
    library = liberty.read(char.kit_liberty(TYPICAL))
    table = library.one("cell", "sg13g2_lgcp_1").one("statetable").get("table")
    print(f"kit statetable: {table!r}", flush=True)
    assert [row.split(":")[-1].strip() for row in table.split(",")] == ["L", "H", "N"]


# Verilog

@pytest.mark.parametrize("cell", CELLS)
def test_specify_delays_are_the_stated_liberty_entry(cell):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    library = liberty.read(LIBS["typ_1p20V_25C"])
    output = verilog.FUNCTIONS[cell].output
    pin = library.one("cell", cell).one("pin", output)
    # The entry whose index values are 0.0966 ns and 0.0234 pF, counted from 1
    index = liberty.table(pin.all("timing")[0].one("cell_rise"))
    i = [k + 1 for k, value in enumerate(index.index_1) if value == 0.0966]
    j = [k + 1 for k, value in enumerate(index.index_2) if value == 0.0234]
    assert verilog.SPECIFY_AT == (0.0966, 0.0234) and len(i) == len(j) == 1
    i, j = i[0], j[0]
    assert f"index_1 entry {i} (input transition 0.0966 ns)" in text
    assert f"index_2 entry {j} (output load 0.0234 pF)" in text
    sources = {latch.get("enable"): latch.get("data_in") for latch in library.one("cell", cell).all("latch")}
    for timing in pin.all("timing"):
        related = timing.get("related_pin")
        rise = liberty.table(timing.one("cell_rise")).at(i - 1, j - 1)
        fall = liberty.table(timing.one("cell_fall")).at(i - 1, j - 1)
        delays = f"({verilog.delay_text(rise)},{verilog.delay_text(fall)})"

        # An enable's arc has its opening edge alone, with the data pin as the source
        source = sources[related] if timing.get("timing_type") == "rising_edge" else related
        lines = [f"({edge} {related} => ({output} : {source})) = {delays};" for edge in ("posedge", "negedge")]
        print(lines[0], flush=True)
        assert lines[0] in text
        assert (lines[1] in text) == (source == related)


@pytest.mark.parametrize("at", [(0.0967, 0.0234), (0.0966, 0.0235), (3.0, 0.0234)])
def test_specify_point_off_the_index_fails(at):
    arcs, _ = verilog.liberty_arcs(LIBS["typ_1p20V_25C"], "esmaj_atmr_1", "X", ["A", "B", "C"], at=(0.0966, 0.0234))
    assert len(arcs) == 3
    with pytest.raises(ViewError, match="is not one of"):
        verilog.liberty_arcs(LIBS["typ_1p20V_25C"], "esmaj_atmr_1", "X", ["A", "B", "C"], at=at)


# Margin bench

def bench(tmp_path, *arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if netlist is not None:
        environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/margin.py", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout[-600:] + result.stderr, flush=True)
    return result


def test_margin_bench_refuses_missing_variables_and_files(tmp_path):
    assert bench(tmp_path, "esmaj_atmr_1").returncode == 2
    assert bench(tmp_path, "esmaj_cel2_1", netlist=tmp_path / "x.spice").returncode == 2
    assert bench(tmp_path, "esmaj_atmr_1", netlist=tmp_path / "nokit.spice").returncode == 1


def test_margin_bench_catches_a_voter_with_one_input_device_dropped(tmp_path, extract):
    text = extract("esmaj_atmr_1")[0].read_text()
    lines = text.splitlines()

    # Drop the nmos of input C (gate C, drain or source on qb)
    dropped = [line for line in lines if line.startswith("X") and " C " in f" {line} " and "sg13_lv_nmos" in line]
    assert len(dropped) == 1
    netlist = tmp_path / "esmaj_atmr_1.spice"
    netlist.write_text("\n".join(line for line in lines if line not in dropped) + "\n")
    result = bench(tmp_path, "esmaj_atmr_1", netlist=netlist)
    assert result.returncode == 0
    figure = float(re.search(r"^contention_mv = (\S+)$", result.stdout, re.MULTILINE).group(1))
    print(f"contention margin with {dropped[0].split()[0]} dropped: {figure} mV", flush=True)
    assert figure < 50
