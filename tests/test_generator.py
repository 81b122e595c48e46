"""Cells drawn by their generators, with nets from the schematic"""

import re

import pytest

from esmaj import layout
from layout_files import ROOT, copy_cell, geometry, labels

VOTER = "esmaj_atmr_1"
DRAWN = ("esmaj_atmr_1", "esmaj_cel2_1")
METAL2, VIA1 = "10/0", "19/0"


def draw(tmp_path, cell, edit=None, cells=None):
    return layout.draw(cell, build=str(tmp_path / "build"), cells_dir=cells or copy_cell(tmp_path, cell, edit))


def replace_line(old, new):
    # Edit one schematic line, which must be there
    def edit(text):
        assert re.search("^" + re.escape(old), text, flags=re.M), "the schematic has no line " + old
        return re.sub("^" + re.escape(old), new, text, flags=re.M)
    return edit


@pytest.mark.parametrize("cell", DRAWN)
def test_generator_draws_its_cell(cell, tmp_path):
    print("%s is drawn by its own generator, whole sites, pins labelled, no Metal2" % cell)
    final = draw(tmp_path, cell)
    shapes = geometry(final)
    boundary = shapes["189/4"].bbox()
    assert boundary.height() == 3780 and boundary.width() % 480 == 0
    ports = set(re.search(r"^\.SUBCKT \S+ (.*)$", (ROOT / "cells" / cell / (cell + ".cdl")).read_text(), flags=re.M).group(1).split())
    assert set(labels(final)) == ports
    assert METAL2 not in shapes and VIA1 not in shapes


def test_generator_cell_is_not_placed(tmp_path):
    print("make place refuses a cell that has its own generator")
    with pytest.raises(layout.LayoutError, match="not placed by lclayout"):
        layout.place(VOTER, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, VOTER))


def test_cell_without_generator_is_refused(tmp_path):
    print("a cell with no layout.py is refused by the library's build")
    cells = copy_cell(tmp_path, VOTER)
    (cells / VOTER / "layout.py").unlink()
    with pytest.raises(layout.LayoutError, match="has no generator"):
        draw(tmp_path, VOTER, cells=cells)


def test_failing_generator_fails_the_build(tmp_path):
    print("a generator that raises fails the build with its message")
    cells = copy_cell(tmp_path, VOTER)
    generator = cells / VOTER / "layout.py"
    generator.write_text(generator.read_text().replace('for net in ("A", "B", "C"):', 'for net in ("A", "B", "D"):'))
    with pytest.raises(layout.LayoutError, match="generator .* failed on %s: the wiring puts the pin D on a gate" % VOTER):
        draw(tmp_path, VOTER, cells=cells)


def test_generator_refuses_unequal_inputs(tmp_path):
    print("a generator draws equal input devices and refuses a schematic whose input widths differ")
    narrow = replace_line("MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.32u", "MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.30u")
    with pytest.raises(layout.LayoutError, match="nmos input devices differ in width"):
        draw(tmp_path, VOTER, narrow)


@pytest.mark.parametrize("device, width, message", [
    ("MN4", "0.50u", "nmos inverter fingers .250 nm. are narrower than the inputs"),
    ("MN4", "0.745u", "off the 5 nm grid"),
    ("MP1 MP2 MP3", "0.74u", "pmos inverter fingers .560 nm. are narrower than the inputs"),
    ("MN1 MN2 MN3", "0.38u", "nmos inverter fingers .370 nm. are narrower than the inputs"),
    ("MN4=1.48u MP4", "2.24u", "no room for an input contact"),
])
def test_generator_refuses_widths_it_cannot_draw(device, width, message, tmp_path):
    print("%s at %s is refused with the limit it breaks" % (device, width))

    def resize(text):
        for name in device.split():
            name, _, value = name.partition("=")
            assert re.search(r"^%s .* w=\S+" % name, text, flags=re.M), "the schematic has no " + name
            text = re.sub(r"^(%s .*) w=\S+" % name, r"\1 w=%s" % (value or width), text, flags=re.M)
        return text

    with pytest.raises(layout.LayoutError, match=message):
        draw(tmp_path, VOTER, resize)


def test_long_gate_is_refused(tmp_path):
    print("MP4 of %s with a 0.40 um gate is refused before it is drawn at 0.13 um" % VOTER)
    lengthen = replace_line("MP4 X QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u",
                            "MP4 X QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.40u")
    with pytest.raises(layout.LayoutError, match="MP4 has a gate length of 400 nm"):
        draw(tmp_path, VOTER, lengthen)


def test_metal2_is_refused(tmp_path):
    print("a layout with a Metal2 shape is refused, because Metal2 belongs to the block's router")
    cells = copy_cell(tmp_path, VOTER)
    generator = cells / VOTER / "layout.py"
    generator.write_text(generator.read_text() + (
        "\n\n_draw = draw\n\n\ndef draw(sketch):\n"
        "    _draw(sketch)\n"
        "    plain = sketch.layout\n"
        "    def with_metal2():\n"
        "        result = plain()\n"
        "        result.top_cell().shapes(result.layer(*sketch.layers(\"Metal2\"))).insert(result.top_cell().bbox())\n"
        "        return result\n"
        "    sketch.layout = with_metal2\n"))
    with pytest.raises(layout.LayoutError, match="Metal2"):
        draw(tmp_path, VOTER, cells=cells)
