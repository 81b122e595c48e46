"""Schmitt trigger hysteresis bench"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import delay, sizing, spice  # noqa: E402

# The cells with a Schmitt trigger output, whose inputs and output the sizing sweep names
CELLS = {name: cell for name, cell in sizing.CELLS.items() if cell.schmitt}
COARSE_STEP = 1e-3
WINDOW_MARGIN = 10e-3
FINE_STEP = 20e-6
RESOLUTION = 1e-3
DIRECTIONS = {"rising": "rises", "falling": "falls"}
FAILED_MEASURE = re.compile(r"\bmeas\w*\s+dc\s+(rising|falling)_\w+")


class BenchError(RuntimeError):
    """A setting or netlist that the bench cannot run on"""


def settings(arguments) -> dict:
    # Take each option, or else its signoff variable
    environment = os.environ
    netlist = arguments.netlist or environment.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("no netlist; give --netlist or set SIGNOFF_NETLIST")
    vdd = arguments.vdd if arguments.vdd is not None else environment.get("SIGNOFF_VDD")
    if vdd is None:
        raise BenchError("no supply; give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(vdd)
    except ValueError:
        raise BenchError(f"supply {vdd!r} is not a number") from None
    if vdd <= 0:
        raise BenchError(f"supply {vdd} V is not positive")

    # Take the models and temperature from SIGNOFF_HEADER, or write them from --process and --temp
    if (arguments.process is None) != (arguments.temp is None):
        raise BenchError("give --process and --temp together")
    if arguments.process is None and not environment.get("SIGNOFF_HEADER"):
        raise BenchError("no models; give --process and --temp or set SIGNOFF_HEADER")
    process = arguments.process or environment.get("SIGNOFF_PROCESS", "")
    temp = f"{arguments.temp:g}" if arguments.temp is not None else environment.get("SIGNOFF_TEMP", "")

    # Give each corner its own run folder
    if arguments.work:
        work = arguments.work
    elif environment.get("SIGNOFF_DIR"):
        work = Path(environment["SIGNOFF_DIR"]) / "hysteresis"
    else:
        work = ROOT / "build" / "hysteresis" / arguments.cell / f"{process}_{vdd:.2f}V_{temp}C"
    return {
        "netlist": Path(netlist),
        "vdd": vdd,
        "header": None if arguments.process else Path(environment["SIGNOFF_HEADER"]),
        "process": process,
        "temp": temp,
        "work": Path(work),
        "node": arguments.node.lower(),
    }


def header_text(process: str, temp: float) -> str:
    return f"* {process} {temp:g} C, written by benches/hysteresis.py\n{spice.model_lines(process)}.temp {temp:g}\n"


def checked_subcircuit(cell: str, netlist: Path, node: str) -> spice.Subcircuit:
    # Find the cell, its pins and the inner node before ngspice runs
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    subcircuit = spice.read_subcircuit(netlist, cell)
    inputs, output = CELLS[cell].inputs, CELLS[cell].output
    ports = {port.upper() for port in subcircuit.ports}
    missing = [pin for pin in (*inputs, output, "VDD", "VSS") if pin not in ports]
    if missing:
        raise BenchError(f"{cell} of {netlist} has no port {', '.join(missing)}")
    if node not in subcircuit.nodes:
        raise BenchError(f"node {node} is not in {cell} of {netlist}")
    return subcircuit


def deck(cell: str, subcircuit: spice.Subcircuit, definitions: str, header: Path, vdd: float, node: str) -> str:
    inputs, output = CELLS[cell].inputs, CELLS[cell].output
    nets = {**{pin: "in" for pin in inputs}, output: "x", "VDD": "vdd", "VSS": "vss"}
    half = f"{vdd / 2:.6g}"
    probe = f"v(xdut.{node})"
    lines = [
        f"{cell} hysteresis at {node}, inputs tied and swept each way",
        f".include {header}",
        definitions.rstrip(),
        f"vdd vdd 0 {vdd:.6g}",
        "vss vss 0 0",
        "vin in 0 0",
        delay.connect(subcircuit, "xdut", nets),
        ".control",
        f"save v(in) v(x) {probe}",

        # Find the input level of each crossing on a coarse sweep each way
        f"dc vin 0 {vdd:.6g} {COARSE_STEP:.6g}",
        f"meas dc rising_coarse find v(in) when v(x)={half} rise=1",
        "set rising = $&rising_coarse",
        f"dc vin {vdd:.6g} 0 {-COARSE_STEP:.6g}",
        f"meas dc falling_coarse find v(in) when v(x)={half} fall=1",
        "set falling = $&falling_coarse",

        # Sweep a window that starts and ends beyond both crossings, where X has one state,
        # so that the fine sweep follows the same branch as a whole sweep from the rail
        "let middle = ($rising + $falling) / 2",
        f"let reach = abs($rising - $falling) / 2 + {WINDOW_MARGIN:.6g}",
        "let low_end = middle - reach",
        "let high_end = middle + reach",
        "set start = $&low_end",
        "set stop = $&high_end",
    ]
    for direction, sweep, step, edge in (("rising", "$start $stop", FINE_STEP, "rise"),
                                         ("falling", "$stop $start", -FINE_STEP, "fall")):
        lines += [
            f"dc vin {sweep} {step:.6g}",
            f"meas dc {direction}_input find v(in) when v(x)={half} {edge}=1",
            f"meas dc {direction}_qb find {probe} when v(x)={half} {edge}=1",
            f"let gain = deriv({probe})",
            f"meas dc {direction}_gain find gain when v(x)={half} {edge}=1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(cell: str, values: dict) -> dict[str, float]:
    subcircuit = checked_subcircuit(cell, values["netlist"], values["node"])

    # Write the header from the options outside signoff
    work, header = values["work"], values["header"]
    if header is None:
        work.mkdir(parents=True, exist_ok=True)
        header = work / "header.spice"
        header.write_text(header_text(values["process"], float(values["temp"])))
    elif not header.is_file():
        raise BenchError(f"no header {header}")

    # Run the sweeps and name the direction of a missing crossing
    text = deck(cell, subcircuit, sizing.definitions(values["netlist"]), header, values["vdd"], values["node"])
    names = [f"{direction}_{figure}" for direction in DIRECTIONS for figure in ("coarse", "input", "qb", "gain")]
    try:
        return spice.run(text, work, names)
    except spice.SimulationError as error:
        match = FAILED_MEASURE.search(str(error))
        if match:
            direction = match.group(1)
            raise BenchError(f"X never {DIRECTIONS[direction]} through {values['vdd'] / 2:.3f} V with the inputs "
                             f"{direction}, so there is no switching point ({error})") from None
        raise


def report(cell: str, values: dict):
    start = time.monotonic()
    parts = [values["process"], f"{values['vdd']:.2f} V", f"{values['temp']} C" if values["temp"] else ""]
    corner = " ".join(part for part in parts if part)
    print(f"{cell} from {values['netlist']}, node {values['node']}, {corner}", flush=True)
    print(f"inputs swept in {COARSE_STEP * 1e3:g} mV steps, then in {FINE_STEP * 1e3:g} mV steps over a window"
          f" {WINDOW_MARGIN * 1e3:g} mV beyond both crossings", flush=True)
    figures = measure(cell, values)

    # Print each switching point and how far QB moves per step there
    levels = {}
    for direction, verb in DIRECTIONS.items():
        moved = abs(figures[f"{direction}_gain"]) * FINE_STEP
        levels[direction] = round(figures[f"{direction}_qb"] * 1e3, 1)
        print(f"inputs {direction}: X {verb} through {values['vdd'] / 2:.3f} V at an input of "
              f"{figures[f'{direction}_input'] * 1e3:.1f} mV, with QB at {levels[direction]:.1f} mV;"
              f" QB moves {moved * 1e3:.2f} mV per step there", flush=True)
        if moved > RESOLUTION:
            raise BenchError(f"QB moves {moved * 1e3:.2f} mV per step with the inputs {direction}, more than "
                             f"{RESOLUTION * 1e3:g} mV, so the step of {FINE_STEP * 1e3:g} mV is too coarse")

    # Take the width from the printed points, so that the three figures add up
    upper, lower = levels["falling"], levels["rising"]
    print(f"upper_mv = {upper:.1f}")
    print(f"lower_mv = {lower:.1f}")
    print(f"width_mv = {upper - lower:.1f}")
    print(f"wall time {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="benches/hysteresis.py",
        description="Switching points of a Schmitt output stage read at an inner node, with the inputs tied and "
                    "swept up and down. signoff runs it with its SIGNOFF_ variables; the options stand in for them.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--netlist", type=Path, help="CDL or SPICE netlist that holds the cell (SIGNOFF_NETLIST)")
    parser.add_argument("--process", choices=spice.PROCESSES, help="process corner, with --temp (SIGNOFF_HEADER)")
    parser.add_argument("--temp", type=float, help="temperature in C, with --process (SIGNOFF_HEADER)")
    parser.add_argument("--vdd", type=float, help="supply in V (SIGNOFF_VDD)")
    parser.add_argument("--node", default="qb", help="inner node that the output stage reads (default: qb)")
    parser.add_argument("--work", type=Path, help="run folder (default: SIGNOFF_DIR/hysteresis, "
                                                  "or else build/hysteresis/CELL/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        values = settings(arguments)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        report(arguments.cell, values)
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
