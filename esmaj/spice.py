"""Shared ngspice helpers"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from esmaj import kit

KIT = "ihp-sg13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Bound every solve by iteration counts rather than by a wall-clock timeout,
# so that a loaded machine cannot turn a slow run into a failure.
ITERATION_LIMITS = ".options itl1=200 itl2=100 itl4=10"

FAILURE_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"\bnot available\b", re.IGNORECASE),
    re.compile(r"\bno such vector\b", re.IGNORECASE),
    re.compile(r"\btimestep too small\b", re.IGNORECASE),
    re.compile(r"\bsingular matrix\b", re.IGNORECASE),
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*(\S+)")
CDL_COMMENT = re.compile(r"\s\$.*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or whose output cannot be trusted"""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict[str, str]


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    lines: tuple[str, ...]

    @property
    def devices(self) -> tuple[Device, ...]:
        return tuple(parse_device(line) for line in self.lines if is_device_line(line))

    @property
    def nodes(self) -> set[str]:
        found = {port.lower() for port in self.ports}
        for line in self.lines:
            fields = line.split()
            if not fields or fields[0][0] in "*.+$":
                continue
            found.update(field.lower() for field in _node_fields(fields))
        return found

    def text(self) -> str:
        header = " ".join((".SUBCKT", self.name) + self.ports)
        return "\n".join((header,) + self.lines + (".ENDS",)) + "\n"


def kit_root() -> Path:
    try:
        return kit.kit_root(KIT)
    except kit.KitError as error:
        raise SimulationError(str(error)) from None


def spiceinit() -> str:
    # Resolve the kit's own .spiceinit for PDK=ihp-sg13g2
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    root = str(kit_root().parent)
    lines = []
    for line in source.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith(("setcs sourcepath", "osdi")):
            lines.append(stripped.replace("$PDK_ROOT", root).replace("$PDK", KIT))
    if not any(line.startswith("osdi") for line in lines):
        raise SimulationError(f"no osdi lines in {source}")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def model_lines(process: str) -> str:
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    return f".lib cornerMOSlv.lib mos_{process}\n"


def _logical_lines(text: str) -> list[str]:
    # Join continuation lines
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos_line(line: str) -> bool:
    fields = line.split()
    return (
        len(fields) >= 6
        and fields[0][0] in "mM"
        and fields[5].lower() in MOS_MODELS
    )


def is_device_line(line: str) -> bool:
    # Take the X lines of an extracted netlist as well as a schematic's M lines
    fields = line.split()
    return len(fields) >= 6 and fields[0][0] in "mMxX" and fields[5].lower() in MOS_MODELS


def parse_device(line: str) -> Device:
    fields = CDL_COMMENT.sub("", line).split()
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        parameters[key.lower()] = value
    return Device(fields[0], *fields[1:5], fields[5].lower(), parameters)


def _node_fields(fields: list[str]) -> list[str]:
    # Take the nodes of one element line
    kind = fields[0][0].lower()
    if kind in "mx":
        nodes = [field for field in fields[1:] if "=" not in field]
        return nodes[:-1]
    if kind in "rcvild":
        return fields[1:3]
    return []


def to_ngspice(text: str) -> str:
    # Turn M devices on the kit's subcircuit models into X instances
    lines = []
    for line in _logical_lines(text):
        if is_mos_line(line):
            line = "X" + CDL_COMMENT.sub("", line).rstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_subcircuit(path: Path, name: str) -> Subcircuit:
    lines = _logical_lines(Path(path).read_text())
    body: list[str] | None = None
    spelling = name
    ports: tuple[str, ...] = ()
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if body is None and keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            spelling = fields[1]
            ports = tuple(field for field in fields[2:] if "=" not in field)
            body = []
        elif body is not None and keyword == ".ends":
            return Subcircuit(spelling, ports, tuple(body))
        elif body is not None:
            body.append(line)
    raise SimulationError(f"no complete subcircuit {name} in {path}")


FAILED_MEASURE = re.compile(r"^\s*(?:meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed\b|error:\s*measure\s+(\w+)\b)",
                            re.IGNORECASE)


def failure(text: str, may_fail=frozenset()) -> str | None:
    # Find the first line that reports a failure, other than a failed measure that may fail
    for line in text.splitlines():
        measure = FAILED_MEASURE.match(line)
        if measure and (measure.group(1) or measure.group(2)).lower() in may_fail:
            continue
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            return line.strip()
    return None


def parse(text: str, names: list[str] | None = None, may_fail=frozenset()) -> dict[str, float]:
    """Figures printed as name = value, every one of names, except a measure in may_fail that failed"""
    # Reject any failure line
    may_fail = {name.lower() for name in may_fail}
    reason = failure(text, may_fail)
    if reason:
        raise SimulationError(f"ngspice reported: {reason}")
    failed = {(match.group(1) or match.group(2)).lower() for match in map(FAILED_MEASURE.match, text.splitlines())
              if match}

    # Read name = value figures
    figures: dict[str, float] = {}
    garbled: dict[str, str] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            garbled[name] = value
            continue
        if not math.isfinite(number):
            garbled[name] = value
            continue
        figures[name] = number

    # Check the expected figures
    if names is None:
        if not figures:
            raise SimulationError("ngspice printed no figures")
        return figures
    for name in names:
        key = name.lower()
        if key in garbled:
            raise SimulationError(f"figure {name} is not a number: {garbled[key]}")
        if key not in figures and key not in failed:
            raise SimulationError(f"figure {name} is missing from the ngspice output")
    return figures


def run(deck: str, folder: Path, names: list[str] | None = None, may_fail=frozenset()) -> dict[str, float]:
    # Write the deck with the count limits after its title line
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, rest = deck.partition("\n")
    (folder / "deck.cir").write_text(f"{title}\n{ITERATION_LIMITS}\n{rest}")
    (folder / ".spiceinit").write_text(spiceinit())

    # Run ngspice on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    result = subprocess.run(
        ["ngspice", "-b", "deck.cir"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)

    # Check the run
    if result.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        reason = failure(output) or " | ".join(lines[-3:])
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}: {reason}")
    try:
        return parse(output, names, may_fail)
    except SimulationError as error:
        raise SimulationError(f"{error} (in {folder})") from None


def parallel(jobs: int, function, items):
    # Run function over items, jobs at a time, yielding results in order
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        yield from pool.map(function, items)
