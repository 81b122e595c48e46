"""Cell layout from source"""

import importlib.metadata
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from esmaj import layout

ROOT = Path(__file__).resolve().parent.parent
CELL = "esmaj_atmr_1"


def copy_cell(tmp_path, edit=None):
    # Copy the cell's sources, with an optional edit of the schematic
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / CELL, cells / CELL)
    if edit is not None:
        schematic = cells / CELL / (CELL + ".cdl")
        schematic.write_text(edit(schematic.read_text()))
    return cells


def geometry(path):
    # Merged shapes per layer of a finished cell
    layout_ = db.Layout()
    layout_.read(str(path))
    top = layout_.top_cell()
    return {layout_.get_info(index).to_s(): db.Region(top.shapes(index)).merged()
            for index in layout_.layer_indexes()}


def labels(path):
    layout_ = db.Layout()
    layout_.read(str(path))
    top = layout_.top_cell()
    return {text.string: (text.x, text.y) for text in db.Texts(top.begin_shapes_rec(layout_.layer(8, 25)))}


def differs(first, second):
    return any(not (first.get(key, db.Region()) ^ second.get(key, db.Region())).is_empty()
               for key in set(first) | set(second))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("route %s from its committed positions" % CELL)
    base = tmp_path_factory.mktemp("clean")
    return layout.route(CELL, build=str(base / "build"), cells_dir=copy_cell(base))


def test_pinned_environment():
    print("lclayout 0.0.18 on klayout 0.29.12")
    assert importlib.metadata.version("lclayout") == "0.0.18"
    assert importlib.metadata.version("klayout") == "0.29.12"


def test_lays_out_from_source(clean):
    print("the voter is a whole number of sites with its pins labelled")
    shapes = geometry(clean)
    boundary = shapes["189/4"].bbox()
    assert boundary.height() == 3780 and boundary.width() % 480 == 0
    assert set(labels(clean)) == {"A", "B", "C", "X", "VDD", "VSS"}


def test_swapped_nets_rebuild(clean, tmp_path):
    print("a copy with inputs A and B swapped routes from the same positions")

    def swap(text):
        text = re.sub(r"^(MP1|MN1) QB A ", r"\1 QB TEMPORARY ", text, flags=re.M)
        text = re.sub(r"^(MP2|MN2) QB B ", r"\1 QB A ", text, flags=re.M)
        return text.replace(" QB TEMPORARY ", " QB B ")

    swapped = layout.route(CELL, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, swap))
    before, after = labels(clean), labels(swapped)
    assert after["A"] == before["B"] and after["B"] == before["A"]


@pytest.mark.parametrize("line, rewritten", [
    ("MP1 QB A VDD VDD", "MP1 VDD A QB VDD"),
    ("MN4 X QB VSS VSS", "MN4 VSS QB X VSS"),
])
def test_source_and_drain_written_the_other_way(clean, tmp_path, line, rewritten):
    print("%s written as %s gives the same layout" % (line, rewritten))

    def reverse(text):
        assert re.search("^" + line, text, flags=re.M), "the schematic has no line " + line
        return re.sub("^" + line, rewritten, text, flags=re.M)

    reversed_ = layout.route(CELL, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, reverse))
    assert not differs(geometry(clean), geometry(reversed_))


def test_refuses_lclayout_before_python_312(monkeypatch, tmp_path):
    print("lclayout on the project's Python 3.11 is refused, because its routes change from run to run")
    monkeypatch.setattr(layout, "LCLAYOUT", ROOT / ".venv" / "bin" / "lclayout")
    with pytest.raises(layout.LayoutError, match="repeatable only on 3.12"):
        layout.lclayout_python()


def test_missing_lclayout_fails(monkeypatch, tmp_path):
    print("a missing lclayout environment fails with a clear message")
    monkeypatch.setattr(layout, "LCLAYOUT", tmp_path / "none" / "lclayout")
    with pytest.raises(layout.LayoutError, match="run make venv"):
        layout.lclayout_python()


def test_added_device_needs_placement(tmp_path):
    print("a schematic with one more device than the placement fails with a clear message")

    def add(text):
        return text.replace(".ENDS", "MN9 X QB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1\n.ENDS")

    with pytest.raises(layout.LayoutError, match="make place"):
        layout.route(CELL, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, add))
