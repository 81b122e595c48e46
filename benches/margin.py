"""Contention margin bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import sizing, spice  # noqa: E402


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in sizing.CELLS:
        print(f"usage: benches/margin.py CELL, with CELL one of {', '.join(sorted(sizing.CELLS))}", file=sys.stderr)
        return 2
    cell = sizing.CELLS[arguments[0]]
    if cell.kind not in ("voter", "latch"):
        print(f"error: {cell.name} has no voter, and the contention margin is a voter's figure", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"error: {' and '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    netlist, work = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]) / "margin"
    if not netlist.is_file():
        print(f"error: no netlist {netlist}", file=sys.stderr)
        return 1
    try:
        sizing.report_sweep(cell, netlist, "qb", work, len(os.sched_getaffinity(0)))
    except (spice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
