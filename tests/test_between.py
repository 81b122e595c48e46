"""Tests of the bench of Liberty tables between their index points"""

import math
import re
import shutil
from pathlib import Path

import pytest

from esmaj import char, spice
from esmaj.views import liberty
import bench_modules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "between"
TYPICAL = "typ_1p20V_25C"
LIBRARY = ROOT / "lib" / f"esmaj_{TYPICAL}.lib"
VOTER = "esmaj_atmr_1"
FIGURE = re.compile(r"^(points|share|error_pct) = (\S+)$", re.MULTILINE)


between = bench_modules.load("between")


def bench(tmp_path, cell, *arguments, corner=TYPICAL):
    return bench_modules.start("between", tmp_path, cell, *arguments, corner=corner)


# The table read between its index points

def test_bilinear_of_the_voter_table_matches_a_hand_sum():
    # esmaj_atmr_1 A to X cell_rise at typ, read at the first point between its index values
    library = liberty.read(LIBRARY)
    timing = [group for group in library.one("cell", VOTER).one("pin", "X").all("timing")
              if liberty.unquote(group.get("related_pin")) == "A"][0]
    table = liberty.table(timing.one("cell_rise"))
    x = math.sqrt(table.index_1[0] * table.index_1[1])
    y = math.sqrt(table.index_2[0] * table.index_2[1])
    u = (x - table.index_1[0]) / (table.index_1[1] - table.index_1[0])
    v = (y - table.index_2[0]) / (table.index_2[1] - table.index_2[0])
    corners = [table.values[0][0], table.values[1][0], table.values[0][1], table.values[1][1]]
    hand = (1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1] + (1 - u) * v * corners[2] + u * v * corners[3]
    print(f"cell_rise at {x:.5g} ns, {y:.5g} pF: hand sum {hand * 1e3:.3f} ps from {corners}", flush=True)
    assert between.bilinear(table, x, y) == pytest.approx(hand, rel=1e-12)
    # A swapped index would read another figure
    assert abs(between.bilinear(table, x, y) - (u * (1 - v) * corners[0] + (1 - u) * v * corners[3]
                                               + (1 - u) * (1 - v) * corners[1] + u * v * corners[2])) > 1e-3


# The slowest side state at each point

def edge(delay_ps: float, slew_ps: float) -> char.Edge:
    return char.Edge(delay_ps * 1e-12, slew_ps * 1e-12, 0.0, 0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_compare_takes_the_slowest_side_state_in_both_orders(order):
    cell = char.model(VOTER)
    arc = char.arcs(cell)[0]
    table = liberty.Table((0.01, 0.04), (0.001, 0.004), ((0.1, 0.1), (0.1, 0.1)))
    tables = {name: table for name in between.TABLES}
    grid = char.Grid((0.02e-9,), (0.002e-12,))
    results = [{"rise": edge(100.0, 50.0), "fall": edge(120.0, 60.0)},
               {"rise": edge(130.0, 70.0), "fall": edge(110.0, 40.0)}]
    jobs = [(rise, fall, 0, 0, (1e-9, 1e-9)) for rise, fall in arc.pairs]
    assert len(jobs) == 2
    setting = between.Setting(cell, char.CORNERS[TYPICAL], Path("x.spice"), LIBRARY, Path("work"), 1)
    found = {c.label.split(" at ")[0].split()[-1]: c.measured * 1e12
             for c in between.compare(setting, arc, grid, tables, [jobs[k] for k in order], [results[k] for k in order])}
    # The slower side's delay and its own transition, not the slower transition
    assert found == pytest.approx({"cell_rise": 130.0, "rise_transition": 70.0, "cell_fall": 120.0,
                                   "fall_transition": 60.0})


# Files and settings that the bench cannot use

def test_bench_refuses_an_unknown_corner_and_no_netlist(tmp_path):
    status, _, stderr = bench(tmp_path, VOTER, corner="nokit_corner")
    assert status == 1 and "nokit_corner" in stderr
    status, _, stderr = bench(tmp_path, VOTER)
    assert status == 1 and "no netlist" in stderr
    status, _, stderr = bench(tmp_path, VOTER, "--netlist", str(tmp_path / "missing.spice"))
    assert status == 1 and "no netlist" in stderr


def voter_timing_text() -> tuple[str, int]:
    text = LIBRARY.read_text()
    return text, text.index(f"cell ({VOTER})")


def garbled_cases():
    text, cell = voter_timing_text()
    arc = text.index('related_pin : "A"', cell)
    rise = text.index("cell_rise (", arc)
    values = text.index("values (", rise)
    transition = text.index("rise_transition (", arc)
    index = text.index("index_2 (", transition)
    timing_end = text.index("        fall_transition (", arc)
    return {
        "no timing group from A": (text[:arc] + 'related_pin : "NONE"' + text[arc + len('related_pin : "A"'):],
                                   "timing_type"),
        "a second timing group from A": (text[:text.index('related_pin : "B"', cell)] + 'related_pin : "A"'
                                         + text[text.index('related_pin : "B"', cell) + len('related_pin : "B"'):],
                                         "second timing group"),
        "a garbled value": (text[:text.index('"', values) + 1] + "x" + text[text.index('"', values) + 1:], "not a number"),
        "an index that differs": (text[:index] + 'index_2 ("0.002, ' + text[index + len('index_2 ("0.001, '):],
                                  "differ in index"),
        "a missing transition table": (text[:transition] + "rise_transitio (" + text[transition + len("rise_transition ("):],
                                       "rise_transition"),
        "a missing threshold": (text.replace("  slew_upper_threshold_pct_rise : 80;\n", "", 1), "slew_upper_threshold_pct_rise"),
        "unequal thresholds": (text.replace("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;", 1),
                               "differs between rise"),
        "a missing fall delay": (text[:timing_end].replace("cell_fall (", "cell_fal (", 1) + text[timing_end:],
                                 "cell_fall"),
    }


@pytest.mark.parametrize("name", list(garbled_cases()))
def test_bench_refuses_a_garbled_liberty(tmp_path, extract, name):
    netlist, = extract(VOTER)
    garbled, words = garbled_cases()[name]
    assert garbled != LIBRARY.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    status, _, stderr = bench(tmp_path, VOTER, "--netlist", str(netlist), "--liberty", str(path))
    assert status == 1 and words in stderr


def test_bench_refuses_a_missing_liberty_and_cell(tmp_path, extract):
    netlist, = extract(VOTER)
    status, _, stderr = bench(tmp_path, VOTER, "--netlist", str(netlist), "--liberty", str(tmp_path / "missing.lib"))
    assert status == 1 and "not found" in stderr
    text, _ = voter_timing_text()
    path = tmp_path / "renamed.lib"
    path.write_text(text.replace(f"cell ({VOTER})", "cell (nokit_voter)"))
    status, _, stderr = bench(tmp_path, VOTER, "--netlist", str(netlist), "--liberty", str(path))
    assert status == 1 and f"0 cells {VOTER}" in stderr


# The bench's figures against a second simulation

@pytest.mark.parametrize("where", ["slowest input", "quickest input and least load"])
def test_voter_point_matches_its_own_deck(tmp_path, extract, where):
    netlist, = extract(VOTER)
    cell = char.model(VOTER)
    arc = char.arcs(cell)[0]
    setting = between.Setting(cell, char.CORNERS[TYPICAL], netlist, LIBRARY, tmp_path / "bench", 1)
    thresholds, tables = between.arc_tables(setting)
    grid = between.arc_grid(thresholds, tables[arc.pin])

    # The row of the slowest input transition's midpoint with the load midway in the widest step below 23.4 fF,
    # where the delay bends most, or the first point, where the output's transitions are quickest
    if where == "slowest input":
        i = len(grid.slews) - 1
        j = max((k for k, value in enumerate(grid.loads) if value < 23.4e-15),
                key=lambda k: tables[arc.pin]["cell_rise"].index_2[k + 1] / tables[arc.pin]["cell_rise"].index_2[k])
    else:
        i, j = 0, 0
    slew, load = grid.point(i, j)
    jobs = [job for job in between.row_jobs(arc, grid, tables[arc.pin], i) if job[3] == j]
    found = char.run_transients(cell, setting.corner, char.netlist_text(netlist, VOTER), arc, jobs, grid,
                                tmp_path / "bench")
    bench_figures = {c.label.split(" at ")[0].split()[-1]: c.measured
                     for c in between.compare(setting, arc, grid, tables[arc.pin], jobs, found)}

    # The deck in each side state, and the slowest delay of each edge with its own transition
    deck = {}
    for side in (rise for rise, _ in arc.pairs):
        levels = dict(side)
        text = (CASES / "atmr_between_tt_1p20V_25C.cir").read_text()
        for key, value in (("slew", f"{slew:.6g}"), ("load", f"{load:.6g}"), ("b", str(levels["B"])),
                           ("c", str(levels["C"]))):
            text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", text, flags=re.MULTILINE)
            assert count == 1
        folder = tmp_path / f"b{levels['B']}c{levels['C']}"
        folder.mkdir()
        shutil.copy(netlist, folder)
        figures = spice.run(text, folder,
                            ["delay_rise", "delay_fall", "transition_rise", "transition_fall", "x_low", "x_high"])
        assert figures["x_low"] < 0.02 * 1.2 and figures["x_high"] > 0.98 * 1.2
        for name in ("rise", "fall"):
            if f"cell_{name}" not in deck or figures[f"delay_{name}"] > deck[f"cell_{name}"]:
                deck[f"cell_{name}"] = figures[f"delay_{name}"]
                deck[f"{name}_transition"] = figures[f"transition_{name}"]
    for name, value in bench_figures.items():
        print(f"{name} at {slew * 1e9:.4g} ns, {load * 1e15:.3g} fF: bench {value * 1e12:.1f} ps,"
              f" own deck {deck[name] * 1e12:.1f} ps", flush=True)
        assert abs(value - deck[name]) <= max(0.5e-12, 0.01 * deck[name])


def test_bench_prints_its_figures(tmp_path, extract):
    # The C-element, the quickest cell, through the whole bench: every table gets a row and the figures
    netlist, = extract("esmaj_cel2_1")
    status, stdout, _ = bench(tmp_path, "esmaj_cel2_1", "--netlist", str(netlist))
    assert status == 0
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    assert set(figures) == {"points", "share", "error_pct"}
    library = liberty.read(LIBRARY)
    timing = library.one("cell", "esmaj_cel2_1").one("pin", "Q").all("timing")
    table = liberty.table(timing[0].one("cell_rise"))
    assert figures["points"] == len(timing) * 4 * (len(table.index_1) - 1) * (len(table.index_2) - 1)
    assert len(re.findall(r"^\| [AB] to Q (cell|rise|fall)", stdout, re.MULTILINE)) == len(timing) * 4
