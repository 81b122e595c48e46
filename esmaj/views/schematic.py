"""Schematic ports"""

from pathlib import Path

from esmaj.views.readers import ViewError

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def read_ports(path, cell):
    """Return [(port, direction)] in subcircuit order, with direction I, O or B."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{cell}: schematic {path} not found")

    # Join continuation lines
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the subcircuit and its PININFO
    ports = None
    pininfo = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif ports is not None and keyword == "*.PININFO":
            for item in words[1:]:
                name, _, direction = item.partition(":")
                if direction not in DIRECTIONS:
                    raise ViewError(f"{cell}: {path} gives port {name} the unknown direction '{direction}'")
                pininfo[name] = direction
        elif ports is not None and keyword == ".ENDS":
            break
    if ports is None:
        raise ViewError(f"{cell}: {path} has no .SUBCKT {cell}")

    # Check PININFO against the port list
    missing = [port for port in ports if port not in pininfo]
    extra = sorted(set(pininfo) - set(ports))
    if missing:
        raise ViewError(f"{cell}: {path} has no PININFO direction for {', '.join(missing)}")
    if extra:
        raise ViewError(f"{cell}: {path} has PININFO for {', '.join(extra)}, which are not ports")
    return [(port, pininfo[port]) for port in ports]
