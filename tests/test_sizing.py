"""Sizing sweep tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from esmaj import delay, sizing, spice

CASES = Path(__file__).parent / "cases"
TYPICAL = sizing.Condition("tt", 1.20, 25)
SCHMITT = sizing.CELLS["esmaj_atmrst_1"]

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


def test_schmitt_margin_by_hand():
    levels = {"low_a": 0.110, "low_b": 0.140, "low_c": 0.125, "high_a": 0.830, "high_b": 0.870, "high_c": 0.850}
    swapped = {"low_a": 0.140, "low_b": 0.110, "low_c": 0.125, "high_a": 0.870, "high_b": 0.830, "high_c": 0.850}

    # Expect the worst low 0.140 V and high 0.830 V in both orders, and with points of 0.700 and 0.450 V
    # a margin of min(0.450 - 0.140, 0.830 - 0.700) = 0.130 V
    for qb in (levels, swapped):
        print(f"Schmitt margin of {qb} with points 0.700 and 0.450 V")
        result = sizing.combine(SCHMITT, qb, 0.700, 0.450)
        assert (result.low, result.high) == (0.140, 0.830)
        assert result.margin == pytest.approx(0.130, abs=1e-12)
        assert result.hysteresis == pytest.approx(0.250, abs=1e-12)

    # Let the low side limit, min(0.300 - 0.140, 0.830 - 0.620) = 0.160 V
    print("Schmitt margin with points 0.620 and 0.300 V")
    result = sizing.combine(SCHMITT, levels, 0.620, 0.300)
    assert result.margin == pytest.approx(0.160, abs=1e-12)
    assert result.hysteresis == pytest.approx(0.320, abs=1e-12)

    # Go negative just past each point
    print("Schmitt margin with the low level 1 mV over the lower point and the high level 1 mV under the upper one")
    assert sizing.combine(SCHMITT, levels, 0.700, 0.139).margin == pytest.approx(-0.001, abs=1e-12)
    assert sizing.combine(SCHMITT, levels, 0.831, 0.450).margin == pytest.approx(-0.001, abs=1e-12)


def test_switching_points_must_match_the_cell():
    qb = {"low_a": 0.1, "low_b": 0.1, "low_c": 0.1, "high_a": 0.9, "high_b": 0.9, "high_c": 0.9}
    print("combining a Schmitt voter without its lower point, which must fail")
    with pytest.raises(ValueError):
        sizing.combine(SCHMITT, qb, 0.70)
    print("combining an inverter voter with a lower point, which must fail")
    with pytest.raises(ValueError):
        sizing.combine(sizing.CELLS["esmaj_atmr_1"], qb, 0.60, 0.50)
    print("asking an inverter voter for its hysteresis, which must fail")
    with pytest.raises(ValueError):
        _ = sizing.combine(sizing.CELLS["esmaj_atmr_1"], qb, 0.60).hysteresis


def schmitt_rows(hysteresis: dict[sizing.Condition, float]):
    # Give every condition 200 mV of hysteresis unless told otherwise
    qb = {"low_a": 0.15, "low_b": 0.15, "low_c": 0.15, "high_a": 0.95, "high_b": 0.95, "high_c": 0.95}
    lower = 0.45
    return [(condition, sizing.combine(SCHMITT, qb, lower + hysteresis.get(condition, 0.200), lower))
            for condition in sizing.CONDITIONS]


def test_least_hysteresis_in_both_orders():
    first, last = sizing.CONDITIONS[0], sizing.CONDITIONS[-1]
    widths = {"input_nmos": 0.30}
    for low, high in ((first, last), (last, first)):
        print(f"least hysteresis with 49.9 mV at {low.label} and 50.1 mV at {high.label}")
        candidate = sizing.rate(SCHMITT, widths, schmitt_rows({low: 0.0499, high: 0.0501}))
        assert candidate.hysteresis == pytest.approx(0.0499, abs=1e-12)
        assert candidate.hysteresis_condition == low
        assert sizing.meets(candidate, 0.140, sizing.HYSTERESIS_FLOOR) is False
    print("rating no conditions, which must fail")
    with pytest.raises(ValueError):
        sizing.rate(SCHMITT, widths, [])


def test_roles_of_the_schmitt_voter():
    print("reading the roles of esmaj_atmrst_1 and esmaj_cel2_1")
    own = sizing.widths_of(SCHMITT, spice.read_subcircuit(schematic(SCHMITT.name), SCHMITT.name), "qb")
    assert set(own) == set(sizing.ROLES + sizing.FEEDBACK_ROLES)
    celement = sizing.CELLS["esmaj_cel2_1"]
    stacks = sizing.widths_of(celement, spice.read_subcircuit(schematic(celement.name), celement.name), "qb")
    assert set(stacks) == set(sizing.ROLES)

    # Refuse a Schmitt voter without feedback devices
    netlist = CASES / "sizing" / "atmrst_no_feedback.cdl"
    print(f"reading the widths of {netlist.name}, which must fail")
    with pytest.raises(ValueError, match="feedback"):
        sizing.widths_of(SCHMITT, spice.read_subcircuit(netlist, SCHMITT.name), "qb")


def test_feedback_grid_needs_feedback_devices(capsys):
    print("exploring esmaj_atmr_1 with a feedback grid, which must fail")
    assert sizing.main(["--cell", "esmaj_atmr_1", "--explore", "--feedback-nmos", "0.30"]) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "has no feedback_nmos devices" in error


def test_down_sweep_only_for_a_schmitt_output():
    for cell, expected in ((SCHMITT, True), (sizing.CELLS["esmaj_atmr_1"], False)):
        print(f"writing the switching deck of {cell.name}")
        subcircuit = spice.read_subcircuit(schematic(cell.name), cell.name)
        text, names = sizing.deck(cell, [TYPICAL], "", "qb", {}, {"0": subcircuit})
        assert ("dc vramp 1.2 0 -0.01" in text) is expected
        assert ("meas dc vsw_down_0_0 when v(sw_0)=0.6 rise=1" in text) is expected
        assert ({"ramp_down_0", "vsw_down_0_0"} <= set(names)) is expected


def test_stuck_schmitt_output_fails_the_sweep(tmp_path):
    netlist = CASES / "sizing" / "atmrst_stuck.cdl"
    print(f"sweeping {netlist.name}, whose output never rises, which must fail")
    with pytest.raises(spice.SimulationError) as error:
        sizing.evaluate(SCHMITT, netlist, "qb", [TYPICAL], tmp_path)
    print(f"  raised: {error.value}")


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


def test_measure_that_may_fail(tmp_path):
    print("a failed measure named in may_fail leaves its figure out; any other failure still raises")
    output = " meas tran dr_1 trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1 failed!\ner_1 = 0.59\n"
    assert spice.parse(output, ["dr_1", "er_1"], may_fail={"dr_1"}) == {"er_1": 0.59}
    with pytest.raises(spice.SimulationError):
        spice.parse(output, ["dr_1", "er_1"], may_fail={"sr_1"})
    with pytest.raises(spice.SimulationError):
        spice.parse(output + "Error: no such vector out\n", ["dr_1", "er_1"], may_fail={"dr_1"})
    with pytest.raises(spice.SimulationError):
        spice.parse("dr_1 = 1e-10\n", ["dr_1", "er_1"], may_fail={"er_1"})
    with pytest.raises(spice.SimulationError):
        spice.run((CASES / "failed_measure.cir").read_text(), tmp_path, ["switch", "other"], may_fail={"switch"})

    # ngspice words a measure that leaves its interval as an error
    output = "Error: measure  sr_1  trig(TARG) : out of interval\ner_1 = 0.59\n"
    assert spice.parse(output, ["sr_1", "er_1"], may_fail={"sr_1"}) == {"er_1": 0.59}
    with pytest.raises(spice.SimulationError):
        spice.parse(output, ["sr_1", "er_1"], may_fail={"dr_1"})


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


def test_schmitt_points_against_hand_deck(tmp_path):
    deck = CASES / "sizing" / "atmrst_switch_tt_1p20V_25C.cir"

    # Check that the hand deck still has the schematic's widths
    print(f"{SCHMITT.name}: checking the schematic's widths against {deck.name}")
    own = sizing.widths_of(SCHMITT, spice.read_subcircuit(schematic(SCHMITT.name), SCHMITT.name), "qb")
    found = dict(re.findall(r"^\.param w_(\w+)=([0-9.]+)u", deck.read_text(), re.MULTILINE))
    stage = {key: own[key] for key in ("output_nmos", "output_pmos", "feedback_nmos", "feedback_pmos")}
    assert {key: float(value) for key, value in found.items()} == stage, f"update {deck.name} to the new widths"

    # Run the hand deck and the sweep at one condition
    print(f"{SCHMITT.name}: running {deck.name}")
    hand = spice.run(deck.read_text(), tmp_path / "hand", ["upper", "lower", "upper_fine", "lower_fine"])
    print(f"{SCHMITT.name}: running the sweep at {TYPICAL.label}")
    swept, = sizing.evaluate(SCHMITT, schematic(SCHMITT.name), "qb", [TYPICAL], tmp_path / "sweep")

    # Compare within 3 mV in the sweep's steps, and within one step of the 1 mV sweeps
    for name, value in (("upper", swept.switch), ("lower", swept.lower)):
        print(f"  {name}: hand {hand[name] * 1e3:.1f} mV, sweep {value * 1e3:.1f} mV,"
              f" hand in 1 mV steps {hand[name + '_fine'] * 1e3:.1f} mV")
        assert value == pytest.approx(hand[name], abs=0.003)
        assert value == pytest.approx(hand[name + "_fine"], abs=sizing.DC_STEP + 0.001)


# ATMR latch

LATCH = sizing.CELLS["esmaj_atmrl_1"]


def test_latch_states_hold_one_latch_against_two():
    print("listing the states of esmaj_atmrl_1 and the levels of D and GATE in each")
    assert [state.name for state in LATCH.states] == ["low_n1", "high_n1", "low_n2", "high_n2", "low_n3", "high_n3"]
    for state in LATCH.states:
        wrong = [node for node, level in state.levels.items() if level == (state.side == "high")]
        assert len(wrong) == 1 and state.name.endswith(wrong[0].lower())
        assert LATCH.pins(state) == {"D": "vdd" if state.side == "high" else "vss", "GATE": "vss"}


def test_latch_worst_levels_in_both_orders():
    levels = {"low_n1": 0.10, "low_n2": 0.16, "low_n3": 0.12, "high_n1": 0.90, "high_n2": 0.95, "high_n3": 0.84}
    swapped = {"low_n1": 0.16, "low_n2": 0.10, "low_n3": 0.12, "high_n1": 0.84, "high_n2": 0.95, "high_n3": 0.90}
    for qb, low_state, high_state in ((levels, "low_n2", "high_n3"), (swapped, "low_n1", "high_n1")):
        print(f"worst latch levels of {qb}")
        result = sizing.combine(LATCH, qb, 0.60)
        assert (result.low, result.low_state, result.high, result.high_state) == (0.16, low_state, 0.84, high_state)
        assert result.margin == pytest.approx(0.24, abs=1e-12)


def test_latch_roles_leave_the_latches_alone(tmp_path):
    print("reading the swept widths of esmaj_atmrl_1")
    subcircuit = spice.read_subcircuit(schematic(LATCH.name), LATCH.name)
    own = sizing.widths_of(LATCH, subcircuit, "qb")
    swept = {"MNO": "input_nmos", "MPO": "input_pmos", "MNQ": "output_nmos", "MPQ": "output_pmos"}
    expected = {}
    for device in subcircuit.devices:
        key = swept.get(device.name[:3], f"latch_{device.model[-4:]}")
        assert sizing.role(LATCH, device, "qb") == key
        if key in swept.values():
            expected[key] = sizing.parse_width(device.parameters["w"])
    assert own == expected

    # Write new widths into a copy and find only the voter's devices changed
    copy = tmp_path / f"{LATCH.name}.cdl"
    copy.write_text(schematic(LATCH.name).read_text())
    sizing.write_widths(copy, LATCH, "qb", {"input_nmos": 0.41, "input_pmos": 0.77, "output_nmos": 0.63,
                                            "output_pmos": 1.01})
    changed = [(old, new) for old, new in zip(schematic(LATCH.name).read_text().splitlines(),
                                               copy.read_text().splitlines()) if old != new]
    print(f"  {len(changed)} lines changed")
    assert sorted(new.split()[0] for _, new in changed) == sorted(
        ["MNO1", "MNO2", "MNO3", "MPO1", "MPO2", "MPO3", "MNQ", "MPQ"])


def test_held_just_past_the_limit():
    condition = sizing.Condition("tt", 1.20, 25)
    levels = {"N1": 0, "N2": 1, "N3": 1}
    print("storage nodes 1 mV inside 10% of their rails hold, 1 mV outside do not")
    delay.check_held(LATCH, "low_n1", levels, {"N1": 0.119, "N2": 1.081, "N3": 1.2}, condition)
    for stored in ({"N1": 0.121, "N2": 1.2, "N3": 1.2}, {"N1": 0.0, "N2": 1.2, "N3": 1.079}):
        with pytest.raises(spice.SimulationError, match="did not hold"):
            delay.check_held(LATCH, "low_n1", levels, stored, condition)
    print("a storage node missing from the figures, which must fail")
    with pytest.raises(spice.SimulationError):
        delay.check_held(LATCH, "low_n1", levels, {"N1": 0.0, "N2": 1.2}, condition)


def test_latch_that_does_not_hold_fails_the_sweep(tmp_path):
    netlist = CASES / "sizing" / "atmrl_no_hold.cdl"
    print(f"sweeping {netlist.name}, whose latches cannot hold, which must fail")
    with pytest.raises(spice.SimulationError, match="did not hold") as error:
        sizing.evaluate(LATCH, netlist, "qb", [TYPICAL], tmp_path)
    print(f"  raised: {error.value}")


def test_latch_without_a_storage_node_fails(tmp_path):
    netlist = tmp_path / f"{LATCH.name}.spice"
    netlist.write_text(re.sub(r"\bN3\b", "a_12_34#", schematic(LATCH.name).read_text()))
    print("sweeping a latch netlist without the node n3, which must fail before ngspice runs")
    with pytest.raises(spice.SimulationError, match="node n3 is not in"):
        sizing.evaluate(LATCH, netlist, "qb", [TYPICAL], tmp_path / "run")


def test_latch_sweep_agrees_with_the_voter(tmp_path):
    # Give esmaj_atmr_1 the latch's voter widths, whose inputs then sit where the storage nodes do
    own = sizing.widths_of(LATCH, spice.read_subcircuit(schematic(LATCH.name), LATCH.name), "qb")
    voter = sizing.CELLS["esmaj_atmr_1"]
    netlist = tmp_path / f"{voter.name}.cdl"
    netlist.write_text(schematic(voter.name).read_text())
    sizing.write_widths(netlist, voter, "qb", own)

    # Compare both sweeps at one condition within 3 mV
    print(f"sweeping {LATCH.name} and {voter.name} at {TYPICAL.label} with {own}")
    latch, = sizing.evaluate(LATCH, schematic(LATCH.name), "qb", [TYPICAL], tmp_path / "latch")
    gates, = sizing.evaluate(voter, netlist, "qb", [TYPICAL], tmp_path / "voter")
    for name in ("low", "high", "switch"):
        print(f"  {name}: latch {getattr(latch, name) * 1e3:.1f} mV, voter {getattr(gates, name) * 1e3:.1f} mV")
        assert getattr(latch, name) == pytest.approx(getattr(gates, name), abs=0.003)


def test_margin_bench_takes_the_latch(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "benches/margin.py", LATCH.name]
    print("running benches/margin.py esmaj_atmrl_1 without SIGNOFF_NETLIST and with a missing one")
    result = subprocess.run(command, cwd=sizing.ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_NETLIST" in result.stderr
    environment.update(SIGNOFF_NETLIST=str(tmp_path / "nokit.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(command, cwd=sizing.ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and "no netlist" in result.stderr
