"""Kit-driven latch timing bench tests"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from esmaj import char, spice
from esmaj.views import liberty
import bench_modules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "driven"
CELL = "esmaj_atmrl_1"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1")
TYPICAL = "typ_1p20V_25C"
ROW = re.compile(r"^\| (.+?) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|$", re.MULTILINE)
FIGURE = re.compile(r"^(gate_q_share|gate_q_error_pct|hold_share|hold_optimism_share|hold_optimism_ps) = (\S+)$",
                    re.MULTILINE)


driven = bench_modules.load("driven")


def bench(tmp_path, *arguments, corner=TYPICAL):
    return bench_modules.start("driven", tmp_path, CELL, *arguments, corner=corner)


# The allowance of a hold, and the optimism

def comparison(measured_ps: float, expected_ps: float, reference_ps: float | None = None):
    reference = expected_ps if reference_ps is None else reference_ps
    return driven.Comparison("case", measured_ps * 1e-12, expected_ps * 1e-12, reference * 1e-12)


def test_hold_allowance_follows_the_latch_need():
    # A hold of -100 ps allows 5 ps, taken from the latch's need and not from OpenSTA's figure
    assert comparison(-100.0, -105.01, -100.0).share > 1.0
    assert comparison(-100.0, -104.99, -100.0).share < 1.0


def test_hold_optimism_counts_only_the_unsafe_side_in_both_orders():
    # OpenSTA accepting a hold earlier than the latch needs is optimism, a later one is not
    safe = driven.Comparison("safe", -100e-12, -80e-12, -100e-12)
    unsafe = driven.Comparison("unsafe", -100e-12, -106e-12, -100e-12)
    for holds in ([safe, unsafe], [unsafe, safe]):
        figures = dict(line.split(" = ") for line in driven.report([comparison(100.0, 100.0)], holds).splitlines()
                       if " = " in line)
        assert float(figures["hold_optimism_share"]) == pytest.approx(6.0 / 5.0, abs=1e-4)
        assert float(figures["hold_optimism_ps"]) == pytest.approx(6.0, abs=0.01)
        assert float(figures["hold_share"]) == pytest.approx(20.0 / 5.0, abs=1e-4)
    figures = dict(line.split(" = ") for line in driven.report([comparison(100.0, 100.0)], [safe]).splitlines()
                   if " = " in line)
    assert float(figures["hold_optimism_share"]) == 0.0 and float(figures["hold_optimism_ps"]) == 0.0


# The hold search

def test_entry_finds_the_kit_index_point_in_a_denser_table():
    table = liberty.Table((0.0186, 0.0424, 0.0966), (0.001, 0.0022, 0.0234), ((0.0,) * 3,) * 3)
    assert driven.entry({"rise": table, "fall": table}, 0.0966e-9, 0.0234e-12) == (2, 2)
    assert driven.entry({"rise": table, "fall": table}, 0.0186e-9, 0.0022e-12) == (0, 1)
    with pytest.raises(driven.BenchError):
        driven.entry({"rise": table, "fall": table}, 0.0966e-9, 0.0235e-12)
    other = liberty.Table((0.0186, 0.0966, 0.174), (0.001, 0.0022, 0.0234), ((0.0,) * 3,) * 3)
    with pytest.raises(driven.BenchError):
        driven.entry({"rise": table, "fall": other}, 0.0966e-9, 0.0234e-12)


def test_hold_bisect_finds_a_boundary_inside_the_bracket():
    value, tried = driven.hold_bisect(lambda offset: offset >= -123.3e-12, -150e-12)
    assert -123.3e-12 <= value <= -123.3e-12 + driven.HOLD_RESOLUTION
    assert len(tried) <= 2 + math.ceil(math.log2(200 / 0.5))


@pytest.mark.parametrize("boundary", [-400e-12, 300e-12])
def test_hold_bisect_moves_past_a_wrong_end(boundary):
    value, _ = driven.hold_bisect(lambda offset: offset >= boundary, 0.0)
    assert boundary <= value <= boundary + driven.HOLD_RESOLUTION


def test_hold_bisect_fails_when_its_runs_are_spent():
    with pytest.raises(driven.BenchError, match="did not converge"):
        driven.hold_bisect(lambda offset: offset >= 1e-6, 0.0)
    with pytest.raises(driven.BenchError, match="did not converge"):
        driven.hold_bisect(lambda offset: True, 0.0)


def test_hold_bisect_refuses_a_garbled_run_and_a_bad_start():
    with pytest.raises(driven.BenchError, match="not a pass or a fail"):
        driven.hold_bisect(lambda offset: None, 0.0)
    with pytest.raises(driven.BenchError):
        driven.hold_bisect(lambda offset: True, math.nan)


# OpenSTA's report

def test_slacks_become_offsets():
    found = driven.parse_slacks(0, "hold rise slack 0.157297\nhold fall slack -0.0125\n", Path("."))
    assert found == {1: pytest.approx(-157.297e-12), 0: pytest.approx(12.5e-12)}


@pytest.mark.parametrize("text, status", [
    ("hold rise slack 0.1\n", 0),
    ("hold rise slack 0.1\nhold fall slack nan\n", 0),
    ("hold rise slack 0.1\nhold fall slack x0.2\n", 0),
    ("hold rise slack 0.1\nhold rise slack 0.2\nhold fall slack 0.2\n", 0),
    ("Error: esmaj_atmrl_1 not found\nhold rise slack 0.1\nhold fall slack 0.2\n", 0),
    ("hold rise slack 0.1\nhold fall slack 0.2\n", 1),
    ("", 0),
])
def test_slacks_refuse_a_missing_garbled_or_failed_report(text, status):
    with pytest.raises(driven.BenchError):
        driven.parse_slacks(status, text, Path("."))


# Settings and files

def test_bench_refuses_an_unknown_corner_and_no_netlist(tmp_path):
    status, _, stderr = bench(tmp_path, corner="nokit_corner")
    assert status == 1 and "corner" in stderr
    status, _, stderr = bench(tmp_path)
    assert status == 1 and "no netlist" in stderr
    status, _, stderr = bench(tmp_path, "--netlist", str(tmp_path / "missing.spice"))
    assert status == 1 and "no netlist" in stderr


def test_bench_refuses_a_cell_that_is_no_latch(tmp_path):
    result = subprocess.run([sys.executable, "benches/driven.py", "esmaj_atmr_1", "--corner", TYPICAL, "--netlist",
                             str(ROOT / "cells" / "esmaj_atmr_1" / "esmaj_atmr_1.cdl")], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1 and "no latch" in result.stderr


def test_bench_refuses_missing_kit_cells_and_a_missing_or_garbled_liberty(tmp_path, extract):
    netlist, = extract(CELL)
    status, _, stderr = bench(tmp_path, "--netlist", str(netlist), "--kit-netlists", str(tmp_path))
    assert status == 1 and "sg13g2_buf_1" in stderr
    status, _, stderr = bench(tmp_path, "--netlist", str(netlist), "--liberty", str(tmp_path / "missing.lib"))
    assert status == 1 and "not found" in stderr

    # Drop the GATE to Q timing group from a copy of the Liberty file
    text = (ROOT / "lib" / f"esmaj_{TYPICAL}.lib").read_text()
    cell = text.index(f"cell ({CELL})")
    arc = text.index('related_pin : "GATE"', cell)
    garbled = text[:arc] + 'related_pin : "NONE"' + text[arc + len('related_pin : "GATE"'):]
    (tmp_path / "garbled.lib").write_text(garbled)
    status, _, stderr = bench(tmp_path, "--netlist", str(netlist), "--liberty", str(tmp_path / "garbled.lib"))
    assert status == 1 and "timing groups" in stderr


# The bench on the extracted latch against its own decks and a hand sum

@pytest.fixture(scope="module")
def typical(tmp_path_factory, extract):
    netlists = extract(CELL, *KIT_CELLS)
    folder = tmp_path_factory.mktemp("typical")
    status, stdout, _ = bench(folder, "--netlist", str(netlists[0]))
    assert status == 0
    rows = {label: tuple(float(value) for value in values[:3]) for label, *values in ROW.findall(stdout)
            if label != "Figure"}
    figures = {name: float(value) for name, value in FIGURE.findall(stdout)}
    assert set(figures) == {"gate_q_share", "gate_q_error_pct", "hold_share", "hold_optimism_share", "hold_optimism_ps"}
    return rows, figures, netlists


def run_deck(name: str, folder: Path, netlists: list[Path], names: list[str], parameters: dict[str, str]):
    # Copy the extracted netlists beside the deck, set its parameters and run it
    folder.mkdir(parents=True, exist_ok=True)
    for path in netlists:
        shutil.copy(path, folder)
    text = (CASES / name).read_text()
    for key, value in parameters.items():
        text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", text, flags=re.MULTILINE)
        assert count == 1, f"{name} has no single .param {key}"
    print(f"running {name} with {parameters}", flush=True)
    return spice.run(text, folder, names)


def test_gate_to_q_matches_its_own_deck(typical, tmp_path):
    rows, _, netlists = typical
    found = run_deck("atmrl_gate_q_tt_1p20V_25C.cir", tmp_path, netlists[:2],
                     ["q_before_rise", "q_before_fall", "delay_rise", "delay_fall"], {})
    assert found["q_before_rise"] < 0.02 * 1.2 and found["q_before_fall"] > 0.98 * 1.2
    for edge in ("rise", "fall"):
        bench_ps = rows[f"GATE to Q {edge}, entry (3, 5)"][0]
        deck_ps = found[f"delay_{edge}"] * 1e12
        print(f"GATE to Q {edge} at entry (3, 5): bench {bench_ps:.1f} ps, own deck {deck_ps:.1f} ps")
        assert abs(bench_ps - deck_ps) <= max(1.0, 0.01 * deck_ps)


@pytest.mark.parametrize("edge, new", [("rising", 1), ("falling", 0)])
def test_hold_need_matches_its_own_deck(typical, tmp_path, edge, new):
    rows, _, netlists = typical
    need_ps = rows[f"hold of D {edge}"][0]
    names = ["n1_start", "n2_start", "n3_start", "n1_end", "n2_end", "n3_end", "q_low", "q_high"]
    outcomes = {}
    for shift in (2.0, -2.0):
        found = run_deck("atmrl_hold_tt_1p20V_25C.cir", tmp_path / f"{shift:+.0f}", netlists, names,
                         {"new": str(new), "offset": f"{(need_ps + shift) * 1e-12:.6g}"})
        assert all(abs(found[f"n{k}_start"] - (1 - new) * 1.2) < 0.12 for k in (1, 2, 3))
        kept = all(abs(found[f"n{k}_end"] - (1 - new) * 1.2) < 0.12 for k in (1, 2, 3))
        moved = (found["q_high"] > 0.6) if new else (found["q_low"] < 0.6)
        outcomes[shift] = kept and not moved
        print(f"hold of D {edge} at {need_ps + shift:.1f} ps: {'kept' if outcomes[shift] else 'lost'} the old level")
    assert outcomes == {2.0: True, -2.0: False}


def lookup(table: liberty.Table, x: float, y: float) -> float:
    """Bilinear interpolation, and linear extrapolation past the table, as OpenSTA reads a table"""
    def bracket(index, value):
        k = max(0, min(len(index) - 2, sum(1 for point in index if point <= value) - 1))
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(table.index_1, x)
    j, v = bracket(table.index_2, y)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def test_sta_hold_matches_a_hand_sum(typical):
    rows, _, _ = typical
    kit = liberty.read(char.kit_liberty(char.CORNERS[TYPICAL]))
    own = liberty.read(ROOT / "lib" / f"esmaj_{TYPICAL}.lib")

    def cell(library, name):
        return [group for group in library.all("cell") if group.names[:1] == [name]][0]

    def arc(library, name, output, related, kind=None):
        pin = cell(library, name).one("pin", output)
        return [group for group in pin.all("timing") if liberty.unquote(group.get("related_pin")) == related
                and (kind is None or group.attributes.get("timing_type") == kind)][0]

    latch = cell(own, CELL)
    gate_fall = latch.one("pin", "GATE").number("fall_capacitance")
    source = 0.0186
    enable = arc(kit, "sg13g2_buf_4", "X", "A")
    gate_delay = lookup(liberty.table(enable.one("cell_fall")), source, gate_fall)
    gate_slew = lookup(liberty.table(enable.one("fall_transition")), source, gate_fall)
    data = arc(kit, "sg13g2_buf_1", "X", "A")
    hold = arc(own, CELL, "D", "GATE", "hold_falling")
    for edge, word in (("rising", "rise"), ("falling", "fall")):
        data_cap = latch.one("pin", "D").number(f"{word}_capacitance")
        data_delay = lookup(liberty.table(data.one(f"cell_{word}")), source, data_cap)
        data_slew = lookup(liberty.table(data.one(f"{word}_transition")), source, data_cap)
        needed = lookup(liberty.table(hold.one(f"{word}_constraint")), data_slew, gate_slew)
        hand_ps = (needed + gate_delay - data_delay) * 1e3
        sta_ps = rows[f"hold of D {edge}"][1]
        print(f"hold of D {edge}: OpenSTA accepts from {sta_ps:.1f} ps, hand sum {hand_ps:.1f} ps")
        assert abs(sta_ps - hand_ps) <= 0.5
