"""Sizing sweep tests"""

import re
from pathlib import Path

import pytest

from esmaj import sizing, spice

CASES = Path(__file__).parent / "cases"
TYPICAL = sizing.Condition("tt", 1.20, 25)

# Widths of the hand-written decks, by device name
HAND_WIDTHS = {
    "esmaj_atmr_1": {
        "MP1": 0.56, "MN1": 0.32, "MP2": 0.56, "MN2": 0.32, "MP3": 0.56, "MN3": 0.32,
        "MP4": 1.12, "MN4": 0.74,
    },
    "esmaj_cel2_1": {
        "MP1": 0.56, "MP2": 0.56, "MP3": 0.56, "MP4": 0.56, "MP5": 0.56,
        "MN1": 0.34, "MN2": 0.34, "MN3": 0.34, "MN4": 0.34, "MN5": 0.34,
        "MP6": 1.12, "MN6": 0.74,
    },
}
HAND_DECKS = {
    "esmaj_atmr_1": "atmr_tt_1p20V_25C.cir",
    "esmaj_cel2_1": "cel2_tt_1p20V_25C.cir",
}


def schematic(cell: str) -> Path:
    return sizing.ROOT / "cells" / cell / f"{cell}.cdl"


def test_least_margin_in_both_orders():
    rows = [(sizing.Condition("sf", 1.08, 125), 0.212), (sizing.Condition("fs", 1.08, 25), 0.161)]
    for order in (rows, rows[::-1]):
        print(f"least margin of {[(c.label, m) for c, m in order]}")
        condition, margin = sizing.least_margin(order)
        assert condition.label == "fs 1.08 V 25 C"
        assert margin == pytest.approx(0.161)


def test_worst_levels_in_both_orders():
    cell = sizing.CELLS["esmaj_atmr_1"]
    levels = {"low_a": 0.10, "low_b": 0.15, "low_c": 0.12, "high_a": 0.90, "high_b": 0.85, "high_c": 0.95}
    swapped = {"low_a": 0.15, "low_b": 0.10, "low_c": 0.12, "high_a": 0.85, "high_b": 0.90, "high_c": 0.95}
    for qb, low_state, high_state in ((levels, "low_b", "high_b"), (swapped, "low_a", "high_a")):
        print(f"worst levels of {qb}")
        result = sizing.combine(cell, qb, 0.60)
        assert (result.low, result.low_state) == (0.15, low_state)
        assert (result.high, result.high_state) == (0.85, high_state)
        assert result.margin == pytest.approx(0.25)


def test_cdl_to_ngspice():
    print("converting esmaj_atmr_1.cdl")
    text = spice.to_ngspice(schematic("esmaj_atmr_1").read_text())
    instances = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(instances) == 8
    assert not [line for line in text.splitlines() if re.match(r"M\w+ ", line)]
    assert ".SUBCKT esmaj_atmr_1 X A B C VDD VSS" in text
    assert spice.model_lines("sf") == ".lib cornerMOSlv.lib mos_sf\n"


@pytest.mark.parametrize("case", ["unknown_model.cir", "garbled_netlist.cir", "failed_measure.cir"])
def test_failed_simulation_raises(case, tmp_path):
    print(f"running {case}, which must fail")
    with pytest.raises(spice.SimulationError) as error:
        spice.run((CASES / case).read_text(), tmp_path, ["switch"])
    print(f"  raised: {error.value}")


@pytest.mark.parametrize("output", [
    "",
    "Note: Simulation executed from .control section\n",
    "switch              =   6.0x5897e-01\n",
    "switch = nan\n",
    "switch = 6.058e-01\nError: measure  qb_low  find(AT) : out of interval\n",
    " meas dc switch when v(x)=5 failed!\n",
    "Warning from checkvalid: vector xdut.qx is not available or has zero length.\nswitch = 0.6\n",
])
def test_missing_or_garbled_output_raises(output):
    print(f"parsing {output!r}, which must fail")
    with pytest.raises(spice.SimulationError):
        spice.parse(output, ["switch"])


def test_unknown_inner_node_raises(tmp_path):
    print("sweeping esmaj_atmr_1 on an inner node that it does not have")
    with pytest.raises(spice.SimulationError):
        sizing.evaluate(sizing.CELLS["esmaj_atmr_1"], schematic("esmaj_atmr_1"), "qx", [TYPICAL], tmp_path)


@pytest.mark.parametrize("cell", ["esmaj_atmr_1", "esmaj_cel2_1"])
def test_agreement_with_hand_deck(cell, tmp_path):
    # Check that the hand deck still has the schematic's widths
    print(f"{cell}: checking the schematic's widths against the hand deck")
    widths = {}
    for line in schematic(cell).read_text().splitlines():
        match = re.match(r"(M\w+) .* w=([0-9.]+)u ", line)
        if match:
            widths[match.group(1)] = float(match.group(2))
    assert widths == HAND_WIDTHS[cell], f"update tests/cases/{HAND_DECKS[cell]} to the new widths"

    # Run the hand deck and the sweep at one condition
    print(f"{cell}: running {HAND_DECKS[cell]}")
    hand = spice.run((CASES / HAND_DECKS[cell]).read_text(), tmp_path / "hand", ["qb_low", "qb_high", "switch"])
    print(f"{cell}: running the sweep at {TYPICAL.label}")
    swept, = sizing.evaluate(sizing.CELLS[cell], schematic(cell), "qb", [TYPICAL], tmp_path / "sweep")

    # Compare within 3 mV
    for name, value in (("qb_low", swept.low), ("qb_high", swept.high), ("switch", swept.switch)):
        print(f"  {name}: hand {hand[name] * 1e3:.1f} mV, sweep {value * 1e3:.1f} mV")
        assert value == pytest.approx(hand[name], abs=0.003)
