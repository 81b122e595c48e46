"""Voter-gate overdrive bench tests"""

import re
from pathlib import Path

import pytest

from esmaj import sizing, spice
import bench_modules

ROOT = Path(__file__).resolve().parents[1]
overdrive = bench_modules.load("overdrive")

SCHEMATIC = ROOT / "cells" / "esmaj_atmrl_1" / "esmaj_atmrl_1.cdl"
TYPICAL = sizing.DELAY_CORNERS[0]
STORAGE = overdrive.FORMS["storage"]


def strike_figures(case, overrides):
    # Figures of a strike that left every latch and Q at the written value
    vdd, level = TYPICAL.vdd, case.level
    figures = {"peak": 2.1, "qext": level * vdd, "wrong_time": 0.0, "charge": overdrive.CHARGE,
               "qbefore": level * vdd, "qafter": level * vdd}
    figures.update({f"{name}{k}": level * vdd for name in ("before", "after") for k in overdrive.LATCHES})
    figures.update(overrides)
    return {f"{name}_{case.tag}": value for name, value in figures.items()}


def test_loop_variant_moves_the_voter_to_the_loop_outputs():
    print("making the loop form of the schematic")
    variant = overdrive.loop_variant(spice.read_subcircuit(SCHEMATIC, "esmaj_atmrl_1"))
    devices = {device.name.upper(): device for device in variant.devices}
    for k in (1, 2, 3):
        assert devices[f"MNO{k}"].gate.upper() == devices[f"MPO{k}"].gate.upper() == f"NB{k}"
    assert (devices["MNQ"].drain.upper(), devices["MNR"].gate.upper(), devices["MNR"].drain.upper()) == ("QN", "QN", "Q")
    assert devices["MPR"].parameters["w"] == devices["MPQ"].parameters["w"]
    assert len(devices) == 52

    # Refuse a netlist whose output inverter is missing
    print("making the loop form of a latch without MNQ, which must fail")
    bare = spice.read_subcircuit(SCHEMATIC, "esmaj_atmrl_1")
    bare = spice.Subcircuit(bare.name, bare.ports, tuple(line for line in bare.lines if not line.startswith("MNQ")))
    with pytest.raises(overdrive.BenchError, match="MNQ"):
        overdrive.loop_variant(bare)


@pytest.mark.parametrize("level", [0, 1])
def test_judge_reads_q_against_half_the_supply(level):
    case = overdrive.Case("N1", level)
    half = TYPICAL.vdd / 2
    for past, sign in ((0.001, -1), (-0.001, 1)):
        # Put Q's extreme 1 mV past VDD/2 on the wrong side, then 1 mV short of it
        extreme = half - past if level else half + past
        print(f"holding {level}, Q's extreme at {extreme:.3f} V")
        result = overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, {"qext": extreme}))
        assert result.distance == pytest.approx(sign * 0.001, abs=1e-12)
        assert result.voter_gate and result.retained


def test_judge_retention():
    case = overdrive.Case("N2", 0)
    vdd = TYPICAL.vdd
    print("the struck latch flipping keeps the value; another latch or Q flipping loses it")
    result = overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, {"after2": vdd}))
    assert result.struck_flipped and result.retained
    result = overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, {"after3": 0.121}))
    assert not result.struck_flipped and not result.retained
    result = overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, {"after3": 0.119}))
    assert result.retained
    result = overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, {"qafter": 0.121}))
    assert not result.retained


@pytest.mark.parametrize("overrides", [
    {"charge": overdrive.CHARGE * 1.0101},
    {"charge": -overdrive.CHARGE * 0.9899},
    {"before3": 0.121},
    {"qbefore": 0.121},
])
def test_judge_refuses_a_run_that_cannot_be_trusted(overrides):
    case = overdrive.Case("N3", 0)
    print(f"judging a strike with {overrides}, which must fail")
    with pytest.raises(spice.SimulationError):
        overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, overrides))
    print("and with the charge 0.99% off, which passes")
    overdrive.judge(STORAGE, TYPICAL, case, strike_figures(case, {"charge": -overdrive.CHARGE * 1.0099}))


def test_bench_refuses_missing_nodes_and_netlists(tmp_path):
    netlist = tmp_path / "esmaj_atmrl_1.spice"
    netlist.write_text(re.sub(r"\bNB2\b", "a_5_7#", SCHEMATIC.read_text()))
    print("striking a netlist without the node nb2, which must fail before ngspice runs")
    with pytest.raises(overdrive.BenchError, match="no node nb2"):
        overdrive.run(netlist, ["storage"], False, tmp_path / "run", 1)
    print("striking a missing netlist and the loop form of a netlist without M devices, which must fail")
    assert overdrive.main(["--netlist", str(tmp_path / "nokit.spice"), "--work", str(tmp_path)]) == 1
    assert overdrive.main(["--delay", "--netlist", str(tmp_path / "nokit.spice"), "--work", str(tmp_path)]) == 1
    netlist.write_text(re.sub(r"^M", "X", SCHEMATIC.read_text(), flags=re.MULTILINE))
    with pytest.raises(overdrive.BenchError, match="loop form"):
        overdrive.run(netlist, ["loop"], False, tmp_path / "run", 1)


def test_one_strike_on_the_schematic(tmp_path):
    case = overdrive.Case("N1", 0)
    subcircuit = spice.read_subcircuit(SCHEMATIC, "esmaj_atmrl_1")
    print(f"striking N1 holding 0 at {TYPICAL.label}")
    body, names = overdrive.deck(STORAGE, subcircuit, sizing.definitions(SCHEMATIC), TYPICAL, [case])
    result = overdrive.judge(STORAGE, TYPICAL, case, spice.run(body, tmp_path, names))
    print(f"  peak {result.peak:.3f} V, Q extreme {result.q_extreme:.3f} V, retained {result.retained}")
    assert result.peak > TYPICAL.vdd and result.retained


def test_voter_widths_only_on_a_schematic(tmp_path):
    print("giving the voter an input pmos of 0.86 um")
    base = spice.read_subcircuit(SCHEMATIC, "esmaj_atmrl_1")
    changed = overdrive.resized(base, {"input_pmos": 0.86}, SCHEMATIC)
    widths = {device.name: device.parameters["w"] for device in changed.devices if device.name.startswith("MPO")}
    assert widths == {"MPO1": "0.86u", "MPO2": "0.86u", "MPO3": "0.86u"}
    print("giving an output nmos past its band, and widths to a netlist without M devices, which must fail")
    with pytest.raises(ValueError):
        overdrive.resized(base, {"output_nmos": 0.75}, SCHEMATIC)
    netlist = tmp_path / "esmaj_atmrl_1.spice"
    netlist.write_text(re.sub(r"^M", "X", SCHEMATIC.read_text(), flags=re.MULTILINE))
    assert overdrive.main(["--netlist", str(netlist), "--input-pmos", "0.86", "--work", str(tmp_path)]) == 1
