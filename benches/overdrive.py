"""Voter-gate overdrive bench of the ATMR latch"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import delay, sizing, spice  # noqa: E402

CELL = sizing.CELLS["esmaj_atmrl_1"]
CORNERS = sizing.DELAY_CORNERS
LATCHES = (1, 2, 3)
STORAGE_NODES = ("N1", "N2", "N3")
LOOP_OUTPUTS = ("NB1", "NB2", "NB3")

# Single-node pulse, pushing the struck node towards the other rail
CURRENT = 400e-6
RISE = 7e-12
PLATEAU = 200e-12
FALL = 200e-12
CHARGE = CURRENT * (RISE / 2 + PLATEAU + FALL / 2)
CHARGE_TOLERANCE = 0.01

# Times of the run in seconds: write the value with GATE high, close the latch, turn
# D to the other level, strike, and leave the latch the rest of the run to settle
RAMP = 75e-12
CLOSE = 0.4e-9
TURN = 0.9e-9
STRIKE = 1.5e-9
END = 4.5e-9
MAX_STEP = 2e-12
SETTLED = 0.1


class BenchError(RuntimeError):
    """A netlist or option that the bench cannot run on"""


@dataclass(frozen=True)
class Form:
    name: str
    about: str
    gates: tuple[str, ...]


FORMS = {
    "storage": Form("storage", "voter input from the storage node Nk", STORAGE_NODES),
    "loop": Form("loop", "voter input from the loop-inverter output NBk, with one more inverter to Q", LOOP_OUTPUTS),
}


@dataclass(frozen=True)
class Case:
    node: str
    level: int

    @property
    def tag(self) -> str:
        return f"{self.node.lower()}_{self.level}"

    @property
    def node_level(self) -> int:
        # A loop output holds the other value than its storage node
        return 1 - self.level if self.node in LOOP_OUTPUTS else self.level


@dataclass(frozen=True)
class Result:
    form: str
    corner: sizing.Condition
    case: Case
    voter_gate: bool
    peak: float
    q_extreme: float
    distance: float
    wrong_time: float
    struck_flipped: bool
    retained: bool


def loop_variant(subcircuit: spice.Subcircuit) -> spice.Subcircuit:
    """The cell with its voter inputs on NB1 to NB3 and an inverter QN to Q after its output inverter"""
    lines, found = [], set()
    for line in subcircuit.lines:
        fields = line.split()
        name = fields[0].upper() if fields else ""
        match = re.fullmatch(r"M([NP])O([123])", name)
        if match:
            # Read the loop output in place of the storage node
            if fields[2].upper() != f"N{match.group(2)}":
                raise BenchError(f"{name} reads {fields[2]}, not N{match.group(2)}")
            fields[2] = f"NB{match.group(2)}"
            found.add(name)
        elif name in ("MNQ", "MPQ"):
            # Drive QN, and add an inverter of the same widths from QN to Q
            if fields[1].upper() != "Q":
                raise BenchError(f"{name} drives {fields[1]}, not Q")
            fields[1] = "QN"
            found.add(name)
            lines.append(" ".join([f"M{name[1]}R", "Q", "QN"] + fields[3:]))
        lines.append(" ".join(fields) if fields else line)
    missing = {"MNO1", "MNO2", "MNO3", "MPO1", "MPO2", "MPO3", "MNQ", "MPQ"} - found
    if missing:
        raise BenchError(f"{subcircuit.name} has no {', '.join(sorted(missing))}")
    return spice.Subcircuit(f"{subcircuit.name}_loop", subcircuit.ports, tuple(lines))


def resized(subcircuit: spice.Subcircuit, widths: dict[str, float], netlist: Path) -> spice.Subcircuit:
    # Give the voter other widths, which only a schematic's M devices take
    if not widths:
        return subcircuit
    if not any(spice.is_mos_line(line) for line in subcircuit.lines):
        raise BenchError(f"voter widths are set on a schematic's M devices, which {netlist} lacks")
    for key, width in widths.items():
        sizing.check_band(CELL, key, width)
    return sizing.resize(CELL, subcircuit, subcircuit.name, "qb", widths)


def pulse(start: float) -> str:
    points = [(0.0, 0.0), (start, 0.0), (start + RISE, CURRENT), (start + RISE + PLATEAU, CURRENT),
              (start + RISE + PLATEAU + FALL, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {i:.6g}" for t, i in points) + ")"


def level_source(name: str, net: str, levels: list[tuple[float, int]], vdd: float) -> str:
    # Step between levels with a ramp of RAMP at each given time
    points = [(0.0, levels[0][1] * vdd)]
    for moment, level in levels[1:]:
        points += [(moment, points[-1][1]), (moment + RAMP, level * vdd)]
    return f"{name} {net} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(form: Form, subcircuit: spice.Subcircuit, definitions: str, corner: sizing.Condition,
         cases: list[Case]) -> tuple[str, list[str]]:
    """One transient with a copy of the latch for every struck node and stored value"""
    vdd, half = corner.vdd, corner.vdd / 2
    lines = [
        f"{CELL.name} {form.name} form struck at {corner.label}",
        spice.model_lines(corner.process).rstrip(),
        definitions.rstrip(),
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        level_source("vgate", "gate", [(0.0, 1), (CLOSE, 0)], vdd),
        level_source("vd_0", "d_0", [(0.0, 0), (TURN, 1)], vdd),
        level_source("vd_1", "d_1", [(0.0, 1), (TURN, 0)], vdd),
    ]
    saved, measures, names = [], [], []
    for case in cases:
        copy, node = case.tag, f"x{case.tag}.{case.node.lower()}"
        lines.append(f"x{copy} q_{copy} d_{case.level} gate vdd vss {subcircuit.name}")

        # Push current into a node that holds 0 and out of one that holds 1
        if case.node_level:
            lines.append(f"istrike_{copy} {node} 0 {pulse(STRIKE)}")
        else:
            lines.append(f"istrike_{copy} 0 {node} {pulse(STRIKE)}")
        storage = [f"x{copy}.n{k}" for k in LATCHES]
        saved += [f"v({node})", f"v(q_{copy})", f"@istrike_{copy}[current]"] + [f"v({net})" for net in storage]

        # Measure the peak, Q's extreme, the time Q spends past VDD/2 and the levels before and after
        extreme = "min" if case.node_level else "max"
        q_extreme = "min" if case.level else "max"
        wrong = f"v(q_{copy}) lt {half:g}" if case.level else f"v(q_{copy}) gt {half:g}"
        measures += [
            f"meas tran peak_{copy} {extreme} v({node}) from={STRIKE:.6g} to={END:.6g}",
            f"meas tran qext_{copy} {q_extreme} v(q_{copy}) from={STRIKE:.6g} to={END:.6g}",
            f"let wrong_{copy} = {wrong}",
            f"meas tran wrong_time_{copy} integ wrong_{copy} from={STRIKE:.6g} to={END:.6g}",
            f"meas tran charge_{copy} integ @istrike_{copy}[current] from={STRIKE:.6g} to={END:.6g}",
            f"meas tran qbefore_{copy} find v(q_{copy}) at={STRIKE:.6g}",
            f"meas tran qafter_{copy} find v(q_{copy}) at={END:.6g}",
        ]
        names += [f"{figure}_{copy}" for figure in ("peak", "qext", "wrong_time", "charge", "qbefore", "qafter")]
        for k, net in zip(LATCHES, storage):
            measures += [f"meas tran before{k}_{copy} find v({net}) at={STRIKE:.6g}",
                         f"meas tran after{k}_{copy} find v({net}) at={END:.6g}"]
            names += [f"before{k}_{copy}", f"after{k}_{copy}"]
    lines += delay.transient_control(saved, corner.temp, END + 50e-12, measures, MAX_STEP)
    return "\n".join(lines) + "\n", names


def judge(form: Form, corner: sizing.Condition, case: Case, figures: dict[str, float]) -> Result:
    """Figures of one strike, refusing a run that did not write the value or lost the charge"""
    vdd, copy = corner.vdd, case.tag
    value = {key: figures[f"{key}_{copy}".lower()] for key in
             ("peak", "qext", "wrong_time", "charge", "qbefore", "qafter")}
    before = {k: figures[f"before{k}_{copy}"] for k in LATCHES}
    after = {k: figures[f"after{k}_{copy}"] for k in LATCHES}

    # Refuse a run whose latches or Q were not at the written value before the strike
    target = case.level * vdd
    for label, level in [(f"N{k}", before[k]) for k in LATCHES] + [("Q", value["qbefore"])]:
        if abs(level - target) > SETTLED * vdd:
            raise spice.SimulationError(f"{form.name} form, {case.node} struck holding {case.level} at {corner.label}:"
                                        f" {label} was {level:.3f} V before the strike, not {target:.2f} V")

    # Refuse a run whose source did not deliver the pulse's charge
    if abs(abs(value["charge"]) - CHARGE) > CHARGE_TOLERANCE * CHARGE:
        raise spice.SimulationError(f"{form.name} form, {case.node} at {corner.label}: the source delivered"
                                    f" {abs(value['charge']) * 1e15:.2f} fC, not {CHARGE * 1e15:.2f} fC")

    # Judge Q against VDD/2 and the latches after the strike
    distance = value["qext"] - vdd / 2 if case.level else vdd / 2 - value["qext"]
    struck = int(re.sub(r"\D", "", case.node))
    held = [abs(after[k] - target) <= SETTLED * vdd for k in LATCHES]
    others = all(ok for k, ok in zip(LATCHES, held) if k != struck)
    retained = others and abs(value["qafter"] - target) <= SETTLED * vdd
    return Result(form.name, corner, case, case.node in form.gates, value["peak"], value["qext"], distance,
                  value["wrong_time"], not held[struck - 1], retained)


def cases_of(form: Form, voter_gates_only: bool) -> list[Case]:
    nodes = form.gates if voter_gates_only else STORAGE_NODES + LOOP_OUTPUTS
    return [Case(node, level) for node in nodes for level in (0, 1)]


def checked(subcircuit: spice.Subcircuit, cases: list[Case], netlist: Path) -> None:
    # Stop before ngspice, which would make a floating node of a name that the netlist does not hold
    ports = tuple(port.upper() for port in subcircuit.ports)
    if ports != ("Q", "D", "GATE", "VDD", "VSS"):
        raise BenchError(f"{subcircuit.name} of {netlist} has ports {' '.join(ports)}, not Q D GATE VDD VSS")
    needed = {case.node.lower() for case in cases} | {f"n{k}" for k in LATCHES}
    missing = sorted(needed - subcircuit.nodes)
    if missing:
        raise BenchError(f"{subcircuit.name} of {netlist} has no node {', '.join(missing)}")


def forms_of(netlist: Path, forms: list[str], widths: dict[str, float] | None) -> list[tuple[Form, spice.Subcircuit, str]]:
    # Read the cell, and make the loop form from a schematic
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    base = spice.read_subcircuit(netlist, CELL.name)
    text = sizing.definitions(netlist)
    if widths:
        base = resized(base, widths, netlist)
        text = spice.to_ngspice(base.text())
    found = []
    for name in forms:
        if name == "loop":
            if not any(spice.is_mos_line(line) for line in base.lines):
                raise BenchError(f"the loop form is made from a schematic's device names, which {netlist} lacks")
            variant = loop_variant(base)
            found.append((FORMS[name], variant, spice.to_ngspice(variant.text())))
        else:
            found.append((FORMS[name], base, text))
    return found


def run(netlist: Path, forms: list[str], voter_gates_only: bool, work: Path, jobs: int,
        widths: dict[str, float] | None = None) -> list[Result]:
    tasks = []
    for form, subcircuit, definitions in forms_of(netlist, forms, widths):
        cases = cases_of(form, voter_gates_only)
        checked(subcircuit, cases, netlist)
        tasks += [(form, subcircuit, definitions, corner, cases) for corner in CORNERS]

    def run_task(task):
        form, subcircuit, definitions, corner, cases = task
        body, names = deck(form, subcircuit, definitions, corner, cases)
        figures = spice.run(body, work / form.name / corner.process, names)
        return [judge(form, corner, case, figures) for case in cases]

    results = []
    for found in spice.parallel(jobs, run_task, tasks):
        results += found
    return results


def report_delay(netlist: Path, forms: list[str], work: Path, jobs: int, widths: dict[str, float]) -> int:
    start = time.monotonic()
    print(f"{CELL.name} from {netlist}: delays of each form with {delay.LOAD_COUNT} {delay.LOAD_CELL} loads",
          flush=True)
    tasks = [(form, subcircuit, corner) for form, subcircuit, _ in forms_of(netlist, forms, widths)
             for corner in CORNERS]

    def run_task(task):
        form, subcircuit, corner = task
        return delay.measure(CELL, corner, {"0": subcircuit}, [delay.kit_netlist()],
                             work / "delay" / form.name / corner.process)["0"]

    for (form, _, corner), figures in zip(tasks, spice.parallel(jobs, run_task, tasks)):
        arcs = ", ".join(f"{label} {value * 1e12:.1f} ps" for label, value in figures.arcs)
        print(f"{form.name} form at {corner.label}: worst {figures.worst * 1e12:.1f} ps ({figures.worst_arc}); {arcs}")
    print(f"wall time {time.monotonic() - start:.1f} s")
    return 0


def report(netlist: Path, forms: list[str], voter_gates_only: bool, work: Path, jobs: int,
           widths: dict[str, float]) -> int:
    start = time.monotonic()
    print(f"{CELL.name} from {netlist}: {CURRENT * 1e6:.0f} uA for {PLATEAU * 1e12:.0f} ps with {RISE * 1e12:.0f} ps"
          f" rise and {FALL * 1e12:.0f} ps fall ({CHARGE * 1e15:.1f} fC) at {STRIKE * 1e9:g} ns, GATE low,"
          f" on {jobs} jobs", flush=True)
    for name in forms:
        print(f"  {name} form: {FORMS[name].about}", flush=True)
    if widths:
        print("  voter widths " + " ".join(f"{key}={width:.2f}" for key, width in widths.items()) + " um", flush=True)
    results = run(netlist, forms, voter_gates_only, work, jobs, widths)

    # Print one row per strike
    print(f"{'form':8} {'corner':16} {'holds':>5} {'node':>5} {'gate':>5} {'peak_v':>7} {'q_ext_v':>8}"
          f" {'q_margin_mv':>11} {'q_wrong_ps':>10} {'flipped':>7} {'retained':>8}")
    for r in results:
        print(f"{r.form:8} {r.corner.label:16} {r.case.level:5d} {r.case.node:>5} {'yes' if r.voter_gate else 'no':>5}"
              f" {r.peak:7.3f} {r.q_extreme:8.3f} {r.distance * 1e3:11.1f} {r.wrong_time * 1e12:10.1f}"
              f" {'yes' if r.struck_flipped else 'no':>7} {'yes' if r.retained else 'no':>8}")

    # Sum up each form over its voter gates
    for name in forms:
        own = [r for r in results if r.form == name and r.voter_gate]
        crossed = [r for r in own if r.distance < 0]
        lost = [r for r in own if not r.retained]
        least = min(own, key=lambda r: r.distance)
        print(f"{name} form: Q crossed VDD/2 in {len(crossed)} of {len(own)} voter-gate strikes, for at most"
              f" {max((r.wrong_time for r in own), default=0) * 1e12:.1f} ps; {len(lost)} lost the value; least Q"
              f" margin {least.distance * 1e3:.1f} mV ({least.case.node} holding {least.case.level} at"
              f" {least.corner.label}, struck node at {least.peak:.3f} V)")
        print(f"overdrive_{name}_crossings = {len(crossed)}")
        print(f"overdrive_{name}_lost = {len(lost)}")
    print(f"wall time {time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="benches/overdrive.py",
        description=f"Strike each voter-gate node of {CELL.name} with the single-node pulse while the latch holds,"
                    " in the form with the voter on the storage nodes and in the form with it on the loop outputs")
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / CELL.name / f"{CELL.name}.cdl",
                        help="CDL or SPICE netlist that holds the cell (default: its schematic)")
    parser.add_argument("--form", choices=("storage", "loop", "both"), default="both",
                        help="voter input form; the loop form is made from the schematic (default: both)")
    parser.add_argument("--voter-gates-only", action="store_true",
                        help="strike only the voter-gate nodes, not also the other of each latch's two nodes")
    for key in sizing.ROLES:
        parser.add_argument("--" + key.replace("_", "-"), type=float,
                            help="width in um of the voter's devices of this role, on a schematic only")
    parser.add_argument("--delay", action="store_true", help="measure each form's delays instead of striking it")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "overdrive", help="run folder")
    parser.add_argument("--jobs", type=int, default=min(3, len(os.sched_getaffinity(0))))
    arguments = parser.parse_args(argv)
    forms = ["storage", "loop"] if arguments.form == "both" else [arguments.form]
    widths = {key: getattr(arguments, key) for key in sizing.ROLES if getattr(arguments, key) is not None}
    try:
        if arguments.delay:
            return report_delay(arguments.netlist, forms, arguments.work, arguments.jobs, widths)
        return report(arguments.netlist, forms, arguments.voter_gates_only, arguments.work, arguments.jobs, widths)
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
