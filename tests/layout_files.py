"""Cell copies and layout shapes for the layout tests"""

import shutil
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lclayout"


def copy_cell(tmp_path, cell, edit=None, positions=None):
    # Copy a cell's sources, with an optional edit of the schematic and other positions
    cells = tmp_path / "cells"
    source = ROOT / "cells" / cell if (ROOT / "cells" / cell).is_dir() else CASES / cell
    shutil.copytree(source, cells / cell)
    if positions is not None:
        shutil.copy(positions, cells / cell / "placement.json")
        (cells / cell / "layout.py").unlink(missing_ok=True)

        # Route the schematic that the positions were placed for
        placed = Path(positions).parent / (cell + ".cdl")
        if placed.is_file():
            shutil.copy(placed, cells / cell / (cell + ".cdl"))
    if edit is not None:
        schematic = cells / cell / (cell + ".cdl")
        schematic.write_text(edit(schematic.read_text()))
    return cells


def geometry(path):
    # Merged shapes per layer of a finished cell
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {layout.get_info(index).to_s(): db.Region(top.shapes(index)).merged()
            for index in layout.layer_indexes()}


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {text.string: (text.x, text.y) for text in db.Texts(top.begin_shapes_rec(layout.layer(8, 25)))}


def differs(first, second):
    return any(not (first.get(key, db.Region()) ^ second.get(key, db.Region())).is_empty()
               for key in set(first) | set(second))
