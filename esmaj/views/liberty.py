"""Liberty reader and writer"""

import bisect
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from esmaj.views.readers import ViewError

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Group:
    kind: str
    names: list[str]
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = [group for group in self.all(kind) if name is None or group.names[:1] == [name]]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise ViewError(f"{self.place}: {'no' if not found else len(found)} {what} group{'s' * bool(found)}")
        return found[0]

    def get(self, key: str) -> str:
        if key not in self.attributes:
            raise ViewError(f"{self.place}: no attribute {key}")
        return self.attributes[key]

    def number(self, key: str) -> float:
        text = self.get(key)
        try:
            return float(text)
        except ValueError:
            raise ViewError(f"{self.place}: {key} is not a number: {text}") from None

    def floats(self, key: str) -> list[float]:
        """The numbers of a one-argument complex attribute such as index_1 ("0.1, 0.2")."""
        if key not in self.complex or len(self.complex[key]) != 1:
            raise ViewError(f"{self.place}: no single {key}")
        return numbers(self.complex[key][0], f"{self.place} {key}")

    @property
    def place(self) -> str:
        name = f" ({', '.join(self.names)})" if self.names else ""
        return f"{self.kind}{name} at line {self.line}"


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, i: int, j: int) -> float:
        if not (0 <= i < len(self.index_1) and 0 <= j < len(self.index_2)):
            raise ViewError(f"entry ({i + 1}, {j + 1}) lies outside a {len(self.index_1)} by {len(self.index_2)} table")
        return self.values[i][j]

    def entry(self, x: float, y: float) -> tuple[int, int]:
        """The entry, counted from 0, whose index values are x and y, each within a millionth"""
        found = []
        for index, value, name in ((self.index_1, x, "index_1"), (self.index_2, y, "index_2")):
            places = [k for k, point in enumerate(index) if abs(point - value) <= 1e-6 * abs(value)]
            if len(places) != 1:
                raise ViewError(f"{value:g} is not one of the {name} values {', '.join(f'{point:g}' for point in index)}")
            found.append(places[0])
        return found[0], found[1]


def numbers(words: list[str], place: str) -> list[float]:
    found = []
    for word in words:
        for piece in word.split(","):
            piece = piece.strip()
            if not piece:
                continue
            try:
                found.append(float(piece))
            except ValueError:
                raise ViewError(f"{place}: '{piece}' is not a number") from None
    if not found:
        raise ViewError(f"{place}: no numbers")
    return found


def tokens(text: str):
    # Drop comments and line continuations, keeping the line count, then split
    text = COMMENT.sub(lambda match: "\n" * match.group(0).count("\n"), text)
    text = text.replace("\\\n", " \n")
    starts = [0] + [match.end() for match in re.finditer("\n", text)]
    for match in TOKEN.finditer(text):
        yield match.group(0), bisect.bisect_right(starts, match.start())


def unquote(word: str) -> str:
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def parse(text: str, source: str = "Liberty") -> Group:
    """Parse Liberty text into its top group."""
    stream = list(tokens(text))
    position = 0

    def peek():
        return stream[position][0] if position < len(stream) else None

    def line():
        return stream[min(position, len(stream) - 1)][1] if stream else 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise ViewError(f"{source}: ends early{f', expected {expected!r}' if expected else ''}")
        word, number = stream[position]
        if expected is not None and word != expected:
            raise ViewError(f"{source} line {number}: expected {expected!r}, found {word!r}")
        position += 1
        return word

    def arguments():
        take("(")
        found = []
        while peek() != ")":
            word = take()
            if word != ",":
                found.append(unquote(word))
        take(")")
        return found

    def statement(into: Group):
        start = line()
        name = take()
        if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
            raise ViewError(f"{source} line {start}: unexpected {name!r}")
        if peek() == ":":
            take(":")
            words = []
            while peek() not in (";", "}", None) and (not words or line() == start):
                words.append(unquote(take()))
            if peek() == ";":
                take(";")
            if not words:
                raise ViewError(f"{source} line {start}: {name} has no value")
            into.attributes[name] = " ".join(words)
            return
        args = arguments()
        if peek() == "{":
            take("{")
            group = Group(name, args, start)
            while peek() != "}":
                if peek() is None:
                    raise ViewError(f"{source}: group {name} from line {start} is not closed")
                statement(group)
            take("}")
            into.groups.append(group)
            return
        if peek() == ";":
            take(";")
        into.complex.setdefault(name, []).append(args)

    top = Group("file", [], 0)
    while peek() is not None:
        statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise ViewError(f"{source}: holds no single library group")
    return top.groups[0]


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"Liberty file {path} not found")
    return parse(path.read_text(), str(path))


def read_header(path: Path) -> Group:
    """The library group without its cells, which is all that the kit's thresholds and grids need."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"Liberty file {path} not found")
    text = path.read_text()
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if match is None:
        raise ViewError(f"{path} holds no cell")
    return parse(text[:match.start()] + "}\n", f"{path} (header)")


def table(group: Group) -> Table:
    index_1, index_2 = group.floats("index_1"), group.floats("index_2")
    if "values" not in group.complex or len(group.complex["values"]) != 1:
        raise ViewError(f"{group.place}: no single values")
    rows = [numbers([word], f"{group.place} values") for word in group.complex["values"][0]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ViewError(f"{group.place}: values are not {len(index_1)} by {len(index_2)}")
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in rows))


def width_table(group: Group) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """index_1 and the one row of values of a table over one index, such as a pulse width's"""
    if "index_2" in group.complex:
        raise ViewError(f"{group.place}: a table over one index has index_2")
    index_1 = group.floats("index_1")
    if "values" not in group.complex or len(group.complex["values"]) != 1:
        raise ViewError(f"{group.place}: no single values")
    rows = [numbers([word], f"{group.place} values") for word in group.complex["values"][0]]
    if len(rows) != 1 or len(rows[0]) != len(index_1):
        raise ViewError(f"{group.place}: values are not one row of {len(index_1)}")
    return tuple(index_1), tuple(rows[0])


def check_latch(cell: Group, inputs: list[Group], outputs: list[Group]):
    """Refuse a latch whose enable, data, setup, hold or pulse width is missing or does not fit"""
    latch = cell.one("latch")
    pins = {pin.names[0]: pin for pin in inputs}
    data, enable = latch.get("data_in"), latch.get("enable")
    enable_pin = enable.lstrip("!")
    for name in (data, enable_pin):
        if name not in pins:
            raise ViewError(f"{latch.place}: {name} is no input pin")
    if pins[enable_pin].attributes.get("clock") != "true":
        raise ViewError(f"{pins[enable_pin].place}: the latch's enable is not marked clock : true")
    closing, opening = ("rising", "falling") if enable.startswith("!") else ("falling", "rising")

    # The output's arc from the enable is its opening edge
    for pin in outputs:
        for timing in pin.all("timing"):
            if timing.attributes.get("related_pin") == enable_pin and timing.get("timing_type") != f"{opening}_edge":
                raise ViewError(f"{timing.place}: the arc from {enable_pin} is not {opening}_edge")

    # Setup and hold of the data against the closing edge, for data rising and falling
    for kind in ("setup", "hold"):
        found = [timing for timing in pins[data].all("timing") if timing.attributes.get("related_pin") == enable_pin
                 and timing.attributes.get("timing_type") == f"{kind}_{closing}"]
        if len(found) != 1:
            raise ViewError(f"{pins[data].place}: {len(found)} {kind}_{closing} groups against {enable_pin}")
        for table_kind in ("rise_constraint", "fall_constraint"):
            table(found[0].one(table_kind))

    # The enable's pulse width while it is open
    found = [timing for timing in pins[enable_pin].all("timing") if timing.attributes.get("related_pin") == enable_pin
             and timing.attributes.get("timing_type") == "min_pulse_width"]
    if len(found) != 1:
        raise ViewError(f"{pins[enable_pin].place}: {len(found)} min_pulse_width groups")
    width_table(found[0].one("fall_constraint" if enable.startswith("!") else "rise_constraint"))


def check_library(library: Group, cells: list[str]) -> dict[str, Group]:
    """Refuse a library that lacks a group or attribute of the project's views; return the cells by name."""
    for key in ("nom_voltage", "nom_temperature", "time_unit", "capacitive_load_unit"):
        if key not in library.attributes and key not in library.complex:
            raise ViewError(f"{library.place}: no {key}")
    library.one("operating_conditions")
    found = {}
    for name in cells:
        cell = library.one("cell", name)
        cell.number("area")
        inputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "input"]
        outputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]
        if not inputs or not outputs:
            raise ViewError(f"{cell.place}: needs input and output pins")
        for pin in inputs:
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                pin.number(key)
        if not cell.all("leakage_power") or "cell_leakage_power" not in cell.attributes:
            raise ViewError(f"{cell.place}: no leakage")
        # Every input vector has a state, and the cell's figure is their mean
        values, covered = [], set()
        names = [pin.names[0] for pin in inputs]
        for group in cell.all("leakage_power"):
            values.append(group.number("value"))
            literals = dict((term.lstrip("!"), int(not term.startswith("!"))) for term in group.get("when").split("&"))
            covered.add(tuple(literals.get(name) for name in names))
        missing = [vector for vector in itertools.product((0, 1), repeat=len(names)) if vector not in covered]
        if missing:
            raise ViewError(f"{cell.place}: no leakage state for {' '.join(names)} = {' '.join(map(str, missing[0]))}")
        mean = sum(values) / len(values)
        if abs(cell.number("cell_leakage_power") - mean) > 1e-4 * abs(mean):
            raise ViewError(f"{cell.place}: cell_leakage_power is not the mean of its {len(values)} states")
        if cell.all("latch"):
            check_latch(cell, inputs, outputs)
        for pin in outputs:
            if "function" not in pin.attributes and "state_function" not in pin.attributes:
                raise ViewError(f"{pin.place}: no function")
            if "state_function" in pin.attributes:
                cell.one("statetable")

            # A function that reads no input pin reads a state, which a latch group must hold
            words = set(re.findall(r"[A-Za-z_]\w*", pin.attributes.get("function", "")))
            states = {name for group in cell.all("latch") for name in group.names}
            if words - set(names) - states:
                raise ViewError(f"{pin.place}: function reads {', '.join(sorted(words - set(names) - states))},"
                                f" which is neither an input pin nor a latch state")
            related = {group.attributes.get("related_pin") for group in pin.all("timing") + pin.all("internal_power")}
            if related - set(names):
                raise ViewError(f"{pin.place}: arcs from {', '.join(sorted(related - set(names)))}, which is no input pin")
            for related in inputs:
                timing = [g for g in pin.all("timing") if g.attributes.get("related_pin") == related.names[0]]
                if len(timing) != 1:
                    raise ViewError(f"{pin.place}: {len(timing)} timing groups from {related.names[0]}")
                timing[0].get("timing_sense")
                for kind in TABLES:
                    table(timing[0].one(kind))
                power = [g for g in pin.all("internal_power") if g.attributes.get("related_pin") == related.names[0]]
                if len(power) != 1:
                    raise ViewError(f"{pin.place}: {len(power)} internal_power groups from {related.names[0]}")
                for kind in POWER_TABLES:
                    table(power[0].one(kind))
        found[name] = cell
    return found


def format_numbers(values, digits=6) -> str:
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table_lines(kind: str, template: str, index_1, index_2, values, indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{",
             f'{indent}  index_1 ("{format_numbers(index_1)}");',
             f'{indent}  index_2 ("{format_numbers(index_2)}");',
             f"{indent}  values ( \\"]
    rows = [f'{indent}    "{format_numbers(row)}"' for row in values]
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines
