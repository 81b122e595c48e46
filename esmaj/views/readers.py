"""Kit file readers for the views"""

from pathlib import Path

from esmaj import kit

LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"


class ViewError(Exception):
    """A view cannot be written from the given inputs."""


def kit_file(relative):
    try:
        return kit.kit_file(relative)
    except kit.KitError as error:
        raise ViewError(str(error)) from None


def lef_lines(path):
    # Strip comments and blank lines
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            yield line


def read_database_units(path):
    lines = list(lef_lines(path))
    for i, line in enumerate(lines):
        if line == "UNITS":
            for inner in lines[i + 1:]:
                words = inner.split()
                if words[:2] == ["DATABASE", "MICRONS"]:
                    return int(words[2])
                if inner.startswith("END"):
                    break
    raise ViewError(f"{path} has no UNITS DATABASE MICRONS statement")


def read_layer_map(path):
    """Return [(lef_name, purposes, (layer, datatype))] from the kit's LEF/DEF layer map."""
    entries = []
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 4 and words[2].isdigit() and words[3].isdigit():
            name, purposes, layer, datatype = words
            entries.append((name, frozenset(purposes.split(",")), (int(layer), int(datatype))))
    return entries


def map_layer(entries, name, purpose, without=None):
    """Return the GDS layer of name for purpose, skipping entries that also carry without."""
    for entry_name, purposes, layer in entries:
        if entry_name == name and purpose in purposes and without not in purposes:
            return layer
    raise ViewError(f"the kit's layer map has no {name} {purpose} layer")
