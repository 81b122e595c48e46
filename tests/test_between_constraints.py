"""Tests of the bench of a latch's setup, hold and pulse width tables between their index points"""

import math
import re
from pathlib import Path

import pytest

from esmaj import bench, char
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


@pytest.mark.parametrize("expected_ps", [100.0, -200.0, 39.0, 41.0, 60.0, -30.0, 0.5, 0.0])
def test_first_bracket_is_the_widest_that_is_decided(expected_ps):
    expected = expected_ps * 1e-12
    low, high = between_constraints.bracket(expected)
    assert low < expected < high and expected - low == pytest.approx(high - expected)
    assert between_constraints.decided(expected, low, high)
    # One percent wider on either side is not
    half = high - expected
    assert not between_constraints.decided(expected, expected - 1.01 * half, high)
    assert not between_constraints.decided(expected, low, expected + 1.01 * half)


def test_first_bracket_by_hand():
    # 5% of 100 ps less the half-width h, halved: h = 0.025 (100 ps - h), so h = 2.5 ps / 1.025
    assert between_constraints.bracket(100e-12) == pytest.approx((100e-12 - 2.5e-12 / 1.025, 100e-12 + 2.5e-12 / 1.025),
                                                                 abs=1e-18)
    # Half of 2 ps where 5% is less
    assert between_constraints.bracket(30e-12) == pytest.approx((29e-12, 31e-12), abs=1e-18)


def test_decided_takes_the_allowance_of_the_value_nearest_zero():
    # Within 1 ps of a 30 ps figure, on the floor of 2 ps, is decided; 1.1 ps is not
    assert between_constraints.decided(30e-12, 29e-12, 31e-12)
    assert not between_constraints.decided(30e-12, 28.9e-12, 31e-12)
    # Around 200 ps, 5 ps on each side: 5% of 195 ps halved is 4.875 ps, so not decided, and 4.8 ps is
    assert not between_constraints.decided(200e-12, 195e-12, 205e-12)
    assert between_constraints.decided(200e-12, 195.2e-12, 204.8e-12)
    # A bracket across zero takes the floor
    assert between_constraints.decided(0.0, -1e-12, 1e-12)
    assert not between_constraints.decided(0.0, -1.1e-12, 1e-12)


def test_resolution_is_an_eighth_of_the_allowance_or_half_a_picosecond():
    assert between_constraints.resolution(200e-12) == pytest.approx(1.25e-12, abs=1e-18)
    assert between_constraints.resolution(-200e-12) == pytest.approx(1.25e-12, abs=1e-18)
    # 5% of 80 ps is 4 ps, an eighth of which is just 0.5 ps; at 79 ps 0.5 ps is wider
    assert between_constraints.resolution(80e-12) == pytest.approx(0.5e-12, abs=1e-18)
    assert between_constraints.resolution(81e-12) == pytest.approx(0.50625e-12, abs=1e-18)
    assert between_constraints.resolution(79e-12) == 0.5e-12
    assert between_constraints.resolution(10e-12) == 0.5e-12


@pytest.mark.parametrize("low, high, finest", [(1e-12, 1e-12, 0.5e-12), (2e-12, 1e-12, 0.5e-12), (math.nan, 1e-12, 0.5e-12),
                                               (0.0, math.inf, 0.5e-12), (0.0, 1e-12, 0.0)])
def test_steps_refuse_what_is_no_bracket(low, high, finest):
    with pytest.raises(between_constraints.BenchError):
        between_constraints.steps(low, high, finest)


def runs_to(boundary: float, expected: float, known=None) -> tuple[float, list[float]]:
    tried = []

    def works(value):
        tried.append(value)
        return value >= boundary
    return between_constraints.search(works, expected, known), tried


@pytest.mark.parametrize("boundary_ps", [200.5, 198.0])
def test_search_inside_the_first_bracket_ends_after_its_two_ends(boundary_ps):
    found, tried = runs_to(boundary_ps * 1e-12, 200e-12)
    low, high = between_constraints.bracket(200e-12)
    assert tried == [high, low] and found == high
    assert abs(found - boundary_ps * 1e-12) <= 2 * (high - 200e-12)


@pytest.mark.parametrize("boundary_ps", [206.0, 193.0, 224.0, 170.0])
def test_search_past_the_first_bracket_ends_within_its_resolution_on_the_working_side(boundary_ps):
    found, tried = runs_to(boundary_ps * 1e-12, 200e-12)
    boundary = boundary_ps * 1e-12
    assert boundary <= found <= boundary + between_constraints.resolution(200e-12)
    low, high = between_constraints.bracket(200e-12)
    assert len(tried) <= between_constraints.steps(low, high, between_constraints.resolution(200e-12)) \
        + char.MOVE_STEPS * (char.PAID_MOVES - 1)


def test_search_takes_known_runs_as_they_are():
    low, high = between_constraints.bracket(100e-12)
    found, tried = runs_to(100.2e-12, 100e-12, {low: False, high: True})
    assert found == high and tried == []
    found, tried = runs_to(103.0e-12, 100e-12, {low: False, high: False})
    assert 103e-12 <= found <= 103.5e-12 and low not in tried and high not in tried


def test_search_that_cannot_settle_fails():
    with pytest.raises(char.CharError):
        between_constraints.search(lambda value: False, 100e-12)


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
    # From the table's figures of 150.5 and -139.5 ps, within their first brackets, and past them
    setup, hold = between_constraints.constraint_point(cell, corner, None, level, (50e-12, 80e-12),
                                                       (150.5e-12, -139.5e-12))
    assert (setup, hold) == (between_constraints.bracket(150.5e-12)[1], between_constraints.bracket(-139.5e-12)[1])
    for expected in ((120e-12, -170e-12), (160e-12, -120e-12)):
        setup, hold = between_constraints.constraint_point(cell, corner, None, level, (50e-12, 80e-12), expected)
        assert CAPTURE <= setup <= CAPTURE + between_constraints.resolution(expected[0])
        # Data may move up to 140 ps before the enable falls, so the hold is -140 ps
        assert -KEEP <= hold <= -KEEP + between_constraints.resolution(expected[1])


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
    figures = dict(re.findall(r"^(points|share|error_ps) = (\S+)$", text, re.MULTILINE))
    assert figures == {"points": "9", "share": "3.0000", "error_ps": "-30.00"}
    assert len(re.findall(r"^\| (setup|hold) of D (rising|falling) \| D 1\.1 ns, GATE 0\.2 ns \|", text,
                          re.MULTILINE)) == 4


# The bench's figures against the latch's own decks (tests/cases/char), which draw every edge with a behavioural
# source, step at most 2 ps and read the storage nodes 1 ns after the last edge

def deck_outcome(figures: dict[str, float], prefix: str, level: int) -> str:
    end = latch_decks.held(figures, prefix, "end")
    return "captured" if latch_decks.at_rail(end, level) else "missed" if latch_decks.at_rail(end, 1 - level) else "split"


def test_latch_point_matches_its_own_decks(tmp_path, extract, monkeypatch):
    netlist, = extract(LATCH)
    # Every search bisected to 0.5 ps, never stopped early by a bracket within half the allowance
    monkeypatch.setattr(between_constraints, "decided", lambda expected, low, high: False)
    monkeypatch.setattr(between_constraints, "RESOLUTION_SHARE", 0.0)
    found_setting = setting(netlist=netlist, work=tmp_path / "bench")
    cell, corner = found_setting.cell, found_setting.corner
    grid, tables = between_constraints.constraint_tables(found_setting)
    text = char.netlist_text(netlist, LATCH)

    # The second point midway along both indexes, inside the kit's first step of 0.0186 to 0.51636 ns
    x, y = bench.midpoints(tables.setup[1].index_1)[1], bench.midpoints(tables.setup[1].index_2)[1]
    assert x < 0.51636 and y < 0.51636
    with char.latch_session(cell, corner, text, tables.load * 1e-12, tmp_path / "bench" / "constraint") as session:
        expected = (bench.bilinear(tables.setup[1], x, y) * 1e-9, bench.bilinear(tables.hold[1], x, y) * 1e-9)
        setup, hold = between_constraints.constraint_point(cell, corner, session, 1, (grid.ramp(x * 1e-9), grid.ramp(y * 1e-9)),
                                                           expected)
    w = bench.midpoints(tables.width_index)[1]
    with char.latch_session(cell, corner, text, tables.load * 1e-12, tmp_path / "bench" / "width") as session:
        widths = {level: between_constraints.width_point(cell, corner, session, level, grid.ramp(tables.quick * 1e-9),
                                                         grid.ramp(w * 1e-9),
                                                         bench.linear(tables.width_index, tables.widths, w) * 1e-9)
                  for level in (1, 0)}
    print(f"bench at D {x:.4g} ns and GATE {y:.4g} ns: setup of D rising {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps;"
          f" GATE pulse width at {w:.4g} ns loading 1 {widths[1] * 1e12:.1f} ps and 0 {widths[0] * 1e12:.1f} ps",
          flush=True)

    # D rising: captured on all three storage nodes 2 ps past the setup, and not 2 ps short of it
    names = [f"n{k}_{when}" for k in (1, 2, 3) for when in ("start", "end")] + ["q_end", "q_max"]
    deck = "atmrl_setup_tt_1p20V_25C.cir"
    outcomes = {}
    for key, lead in (("setup late", setup + 2e-12), ("setup early", setup - 2e-12),
                      ("hold kept", -hold - 2e-12), ("hold lost", -hold + 2e-12)):
        figures = latch_decks.run(deck, tmp_path / key.replace(" ", "_"), names, data_slew=x * 1e-9,
                                  gate_slew=y * 1e-9, setup=lead)
        assert latch_decks.at_rail(latch_decks.held(figures, "", "start"), 0)
        outcomes[key] = deck_outcome(figures, "", 1)
        if key.startswith("hold") and outcomes[key] == "missed" and figures["q_max"] >= 0.5 * latch_decks.VDD:
            outcomes[key] = "disturbed"
        print(f"  {key}, D {lead * 1e12:.1f} ps before GATE: {outcomes[key]} (Q at most {figures['q_max']:.3f} V)",
              flush=True)
    assert outcomes["setup late"] == "captured" and outcomes["setup early"] != "captured"
    # The old level is kept 2 ps past the hold, with Q never half its swing from it, and not 2 ps short of it
    assert outcomes["hold kept"] == "missed" and outcomes["hold lost"] != "missed"

    # The GATE pulse: both copies load 2 ps past the larger width, and the copy of the larger one does not 2 ps
    # short of it
    larger = max(widths, key=widths.get)
    names = [f"x{level}_n{k}_{when}" for level in (1, 0) for k in (1, 2, 3) for when in ("start", "end")]
    deck = "atmrl_width_tt_1p20V_25C.cir"
    for key, width in (("width long", widths[larger] + 2e-12), ("width short", widths[larger] - 2e-12)):
        figures = latch_decks.run(deck, tmp_path / key.replace(" ", "_"), names, gate_slew=w * 1e-9, width=width)
        loaded = {level: deck_outcome(figures, f"x{level}_", level) for level in (1, 0)}
        print(f"  {key}, {width * 1e12:.1f} ps: loading 1 {loaded[1]}, loading 0 {loaded[0]}", flush=True)
        if key == "width long":
            assert set(loaded.values()) == {"captured"}
        else:
            assert loaded[larger] != "captured"
