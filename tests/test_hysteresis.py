"""Hysteresis bench tests"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from esmaj import sizing, spice
import bench_modules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "hysteresis"
CELL = "esmaj_atmrst_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
HAND_DECK = CASES / "atmrst_tt_1p20V_25C.cir"
CONFIG = ROOT / "signoff" / "esmaj.toml"
STATED = "hysteresis_atmrst_1_stated"
CORNERS = {
    "tt 1.20 V 25 C": ("--process", "tt", "--vdd", "1.2", "--temp", "25"),
    "ss 1.08 V 125 C": ("--process", "ss", "--vdd", "1.08", "--temp", "125"),
}
TYPICAL = CORNERS["tt 1.20 V 25 C"]
FIGURE = re.compile(r"^(upper_mv|lower_mv|width_mv) = (\S+)$", re.MULTILINE)


def command(tmp_path, *arguments, netlist=SCHEMATIC, corner=TYPICAL):
    # Start the bench outside signoff, with no SIGNOFF_ variable set
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    options = ["--netlist", str(netlist)] if netlist is not None else []
    return subprocess.Popen([sys.executable, "benches/hysteresis.py", CELL, *options, *corner, "--work",
                             str(tmp_path / "bench"), *arguments], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process):
    stdout, stderr = process.communicate()
    print(stdout + stderr, flush=True)
    return process.returncode, stdout, stderr


def bench(tmp_path, *arguments, **options):
    return finish(command(tmp_path, *arguments, **options))


def figures(stdout: str) -> dict[str, float]:
    found = {name: float(value) for name, value in FIGURE.findall(stdout)}
    assert set(found) == {"upper_mv", "lower_mv", "width_mv"}
    return found


def copy_with(tmp_path, name: str, change) -> Path:
    # Write a copy of the schematic with one line changed
    lines = SCHEMATIC.read_text().splitlines()
    changed = [change(line) for line in lines]
    assert sum(old != new for old, new in zip(lines, changed)) == 1
    path = tmp_path / f"{name}.cdl"
    path.write_text("\n".join(changed) + "\n")
    return path


def device_sizes(devices, strip: str = "") -> dict[str, tuple[str, float, float]]:
    return {device.name.upper().removeprefix(strip): (device.model, sizing.parse_width(device.parameters["w"]),
                                                      sizing.parse_width(device.parameters["l"]))
            for device in devices}


def stated_row():
    # Look for the stated row in the configuration and the files that it includes
    data = tomllib.loads(CONFIG.read_text())
    includes = data.get("include", [])
    files = [CONFIG, *(ROOT / name for name in ([includes] if isinstance(includes, str) else includes))]
    for path in files:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("name") == STATED:
                return path, row
    return None, None


# Agreement with a plain deck

def test_switching_points_agree_with_the_hand_deck(tmp_path):
    # Check that the hand deck still has the schematic's devices
    print(f"checking the devices of {HAND_DECK.name} against {SCHEMATIC.name}", flush=True)
    schematic = device_sizes(spice.read_subcircuit(SCHEMATIC, CELL).devices)
    lines = HAND_DECK.read_text().splitlines()
    hand = device_sizes([spice.parse_device(line) for line in lines if spice.is_device_line(line)], strip="X")
    assert hand == schematic, f"update the widths in tests/cases/hysteresis/{HAND_DECK.name} to the schematic's"

    # Run the bench beside the hand deck
    print("running the bench and the hand deck at tt 1.20 V 25 C", flush=True)
    running = command(tmp_path)
    deck = spice.run(HAND_DECK.read_text(), tmp_path / "hand", ["lower", "upper"])
    returncode, stdout, _ = finish(running)
    assert returncode == 0
    found = figures(stdout)

    # Compare within 5 mV
    for name in ("lower", "upper"):
        print(f"{name}: bench {found[f'{name}_mv']:.1f} mV, hand deck {deck[name] * 1e3:.1f} mV", flush=True)
        assert found[f"{name}_mv"] == pytest.approx(deck[name] * 1e3, abs=5.0)
    assert found["width_mv"] == pytest.approx(found["upper_mv"] - found["lower_mv"], abs=0.05)


# Faults

def cut_feedback(line: str) -> str:
    # Move MN6's terminal on N1 onto a net of its own, whichever of drain and source the schematic names it
    fields = line.split()
    if fields and fields[0] == "MN6":
        assert fields[2] == "X" and sorted(fields[1:4:2]) == ["N1", "VDD"]
        return " ".join("N1_CUT" if field == "N1" else field for field in fields)
    return line


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_cut_feedback_narrows_the_hysteresis(tmp_path, corner):
    cut = copy_with(tmp_path, "feedback_cut", cut_feedback)
    print(f"feedback cut at {corner}", flush=True)
    running = command(tmp_path / "cut", netlist=cut, corner=CORNERS[corner])

    # Take the stated least hysteresis, or else the intact cell's width
    path, row = stated_row()
    if row is None:
        print(f"the [[spec]] row {STATED} is not in signoff/esmaj.toml yet, so the cut is held against the intact "
              f"cell's width at {corner}", flush=True)
        returncode, stdout, _ = bench(tmp_path / "intact", corner=CORNERS[corner])
        assert returncode == 0
        limit = figures(stdout)["width_mv"]
    else:
        assert "min" in row, f"the row {STATED} in {path.relative_to(ROOT)} states no min"
        limit = float(row["min"])
        print(f"stated least hysteresis {limit} mV, from {path.relative_to(ROOT)}", flush=True)

    # Hold the cut cell's width below it
    returncode, stdout, _ = finish(running)
    assert returncode == 0
    width = figures(stdout)["width_mv"]
    print(f"width with the feedback cut {width:.1f} mV, limit {limit:.1f} mV", flush=True)
    assert width < limit


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_stuck_output_fails(tmp_path, rail):
    # Tie X to a rail inside the cell, so that it never crosses VDD/2
    stuck = copy_with(tmp_path, f"stuck_{rail.lower()}",
                      lambda line: f"VSTUCK X {rail} 0\n.ENDS" if line.strip() == ".ENDS" else line)
    print(f"X tied to {rail}", flush=True)
    returncode, stdout, stderr = bench(tmp_path, netlist=stuck)
    assert returncode == 1
    assert "X never rises through 0.600 V with the inputs rising" in stderr
    assert not FIGURE.search(stdout)


def test_failed_run_fails(tmp_path):
    # Misspell MN1's model, which ngspice does not know
    broken = copy_with(tmp_path, "unknown_model",
                       lambda line: line.replace("sg13_lv_nmos", "sg13_lv_nmoz") if line.startswith("MN1 ") else line)
    print("MN1 on an unknown model", flush=True)
    returncode, stdout, stderr = bench(tmp_path, netlist=broken)
    assert returncode == 1
    assert "ngspice" in stderr
    assert not FIGURE.search(stdout)


def test_unknown_node_fails_before_ngspice(tmp_path):
    print("reading node qx, which the cell does not hold", flush=True)
    returncode, stdout, stderr = bench(tmp_path, "--node", "qx")
    assert returncode == 1
    assert "node qx is not in esmaj_atmrst_1" in stderr
    assert not (tmp_path / "bench" / "deck.cir").exists()
    assert not FIGURE.search(stdout)


def test_missing_netlist_fails(tmp_path):
    print("naming a netlist that does not exist", flush=True)
    returncode, stdout, stderr = bench(tmp_path, netlist=tmp_path / "none.cdl")
    assert returncode == 1
    assert "no netlist" in stderr
    assert not FIGURE.search(stdout)


MISSING_SETTINGS = [
    ("nothing", ()),
    ("no temperature", ("--process", "tt", "--vdd", "1.2")),
    ("no process", ("--temp", "25", "--vdd", "1.2")),
    ("no supply", ("--process", "tt", "--temp", "25")),
]


@pytest.mark.parametrize("name, arguments", MISSING_SETTINGS, ids=[case[0] for case in MISSING_SETTINGS])
def test_missing_settings_fail(tmp_path, name, arguments):
    print(f"running with {name} given", flush=True)
    netlist = SCHEMATIC if arguments else None
    returncode, stdout, _ = bench(tmp_path, *arguments, netlist=netlist, corner=())
    assert returncode == 2
    assert not FIGURE.search(stdout)


# ngspice output

SETTLED = {
    "rising_coarse": "6.184980e-01", "falling_coarse": "6.045043e-01",
    "rising_input": "6.189e-01", "rising_qb": "4.98539e-01", "rising_gain": "-1.709e+01",
    "falling_input": "6.046e-01", "falling_qb": "7.51285e-01", "falling_gain": "-1.778e+01",
}


def output(**changes) -> str:
    values = {**SETTLED, **changes}
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def run_with_output(monkeypatch, tmp_path, text):
    module = bench_modules.load("hysteresis")
    monkeypatch.setattr(module.spice, "run", lambda deck, folder, names: spice.parse(text, names))
    return module.main([CELL, "--netlist", str(SCHEMATIC), *TYPICAL, "--work", str(tmp_path)])


def test_settled_output_gives_the_figures(monkeypatch, tmp_path, capsys):
    assert run_with_output(monkeypatch, tmp_path, output()) == 0
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert figures(printed) == {"upper_mv": 751.3, "lower_mv": 498.5, "width_mv": 252.8}


GARBLED_OUTPUTS = [
    ("no output", "", None),
    ("a missing figure", output(falling_qb=None), None),
    ("a figure that is no number", output(falling_qb="7.5x1e-01"), None),
    ("a figure that is nan", output(rising_qb="nan"), None),
    ("an ngspice error", output() + "Error: no such vector xdut.qb\n", None),
    ("a failed rising measure", " meas dc rising_coarse find v(in) when v(x)=0.6 rise=1 failed!\n",
     "X never rises through 0.600 V with the inputs rising"),
    ("a failed falling measure", output(falling_qb=None) + " meas dc falling_qb find v(xdut.qb) when v(x)=0.6 "
     "fall=1 failed!\n", "X never falls through 0.600 V with the inputs falling"),
    ("a step too coarse for the gain", output(rising_gain="-8.0e+01"), "too coarse"),
]


@pytest.mark.parametrize("name, text, message", GARBLED_OUTPUTS, ids=[case[0] for case in GARBLED_OUTPUTS])
def test_garbled_ngspice_output_fails(monkeypatch, tmp_path, capsys, name, text, message):
    print(f"ngspice output with {name}", flush=True)
    returncode = run_with_output(monkeypatch, tmp_path, text)
    printed = capsys.readouterr()
    print(printed.out + printed.err, flush=True)
    assert returncode == 1
    assert "width_mv" not in printed.out
    if message:
        assert message in printed.err
