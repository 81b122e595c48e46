"""Cells drawn by their generators, with nets from the schematic"""

import re
import shutil
import subprocess
import sys

import pytest

from esmaj import generator, layout
from esmaj.tech import sg13g2_lclayout
from esmaj.tech import template as cell_template
from esmaj.tech.rules import LayerTable, RuleTable
from layout_files import ROOT, copy_cell, differs, geometry, labels

VOTER = "esmaj_atmr_1"
DRAWN = ("esmaj_atmr_1", "esmaj_cel2_1")
METAL2, VIA1 = "10/0", "19/0"
PATCHES = ROOT / "tests" / "cases" / "generator"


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


# Rows from the schematic

@pytest.mark.parametrize("cell, nmos, gates", [
    ("esmaj_atmr_1", ("QB", "VSS", "QB", "VSS", "X", "VSS"), ("A", "B", "C", "QB", "QB")),
    ("esmaj_cel2_1", ("N2", "VSS", "N2", "QB", "N1", "VSS", "Q", "VSS"), ("B", "A", "Q", "B", "A", "QB", "QB")),
])
def test_rows_follow_the_schematic(cell, nmos, gates, tmp_path):
    print("%s: the nmos row reads %s with gates %s" % (cell, " ".join(nmos), " ".join(gates)))
    sketch = sketch_of(cell, copy_cell(tmp_path, cell))
    assert tuple(sketch.column_nets["nmos"]) == nmos
    assert tuple(sketch.gate_nets["nmos"]) == tuple(sketch.gate_nets["pmos"]) == gates
    assert not sketch.breaks["nmos"] and not sketch.breaks["pmos"]


def sketch_of(cell, cells):
    # Build a cell's rows and columns without drawing its wiring
    rules, layers, template = RuleTable(), LayerTable(), cell_template.measure()
    ports, devices = generator.read_devices(cells / cell / (cell + ".cdl"), cell)
    module = {}
    exec((cells / cell / "layout.py").read_text(), module)
    offset = sg13g2_lclayout.build(rules, layers, template)["transistor_offset_y"]
    order = {"nmos": module["NMOS"], "pmos": module["PMOS"]}
    return generator.Sketch(cell, ports, devices, order, rules, layers, template, offset)


def device(name, drain, source, gate="G", width=320):
    return generator.Device(name, "nmos", drain, gate, source, "VSS", width, 130)


def test_orientation_takes_the_fewest_breaks():
    print("MN1 written VSS-first must turn round to share QB with MN2")
    entries = [(device("MN1", "VSS", "QB"), 1), (device("MN2", "QB", "X"), 1)]
    slots = generator.orient(entries)
    assert [(slot.left, slot.right) for slot in slots] == [("VSS", "QB"), ("QB", "X")]


def test_orientation_keeps_the_written_side_on_a_tie():
    print("two devices that share both nets keep the first as written, drain on the left")
    for first in (("QB", "VSS"), ("VSS", "QB")):
        entries = [(device("MN1", *first), 1), (device("MN2", "QB", "VSS"), 1)]
        slots = generator.orient(entries)
        assert (slots[0].left, slots[0].right) == first
        assert slots[0].right == slots[1].left


def test_fingers_put_the_drain_between_them():
    print("a device named twice is folded with its drain in the middle, whatever its neighbour offers")
    inverter = device("MN4", "X", "VSS", width=740)
    entries = [(device("MN1", "QB", "X"), 1), (inverter, 2), (inverter, 2)]
    slots = generator.orient(entries)
    assert [(slot.left, slot.right) for slot in slots[1:]] == [("VSS", "X"), ("X", "VSS")]
    assert slots[1].width == slots[2].width == 370


def test_break_where_neighbours_share_no_net(tmp_path):
    print("MN3's source on a net of its own breaks the nmos diffusion before the inverter and widens the cell")
    cells = copy_cell(tmp_path, VOTER, replace_line("MN3 QB C VSS VSS ", "MN3 QB C N9 VSS "))
    sketch = sketch_of(VOTER, cells)
    clean = sketch_of(VOTER, copy_cell(tmp_path / "clean", VOTER))
    assert sketch.column_nets["nmos"] == ["QB", "VSS", "QB", "N9", "VSS", "X", "VSS"]
    assert sketch.column_nets["pmos"] == ["QB", "VDD", "QB", "VDD", "VDD", "X", "VDD"]
    assert sketch.breaks == {"nmos": {4}, "pmos": set()}
    # The break adds one pitch, and it leaves the inverter's jogged contacts room that
    # the clean cell gets by widening the pitch before the inverter
    widening = clean.gates[3] - clean.gates[2] - clean.pitch
    assert sketch.gates[3] - sketch.gates[2] == 2 * sketch.pitch
    assert sketch.width == clean.width + sketch.pitch - widening


# Refusals by name

REFUSALS = [
    ("type moved", VOTER, [("MN2 QB B VSS VSS sg13_lv_nmos", "MN2 QB B VDD VDD sg13_lv_pmos")],
     "MN2 is a pmos device in the schematic, but layout.py puts it in the nmos row"),
    ("type moved, body kept", VOTER, [("MP3 QB C VDD VDD sg13_lv_pmos", "MP3 QB C VDD VDD sg13_lv_nmos")],
     "MP3 is an nmos device in the schematic, but layout.py puts it in the pmos row"),
    ("device added", VOTER, [(".ENDS", "MN9 X A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1\n.ENDS")],
     "MN9 of the schematic is in no row of layout.py"),
    ("device dropped", VOTER, [("MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u ng=1\n", "")],
     "layout.py puts MN3 in the nmos row, but the schematic has no device MN3"),
    ("gate tied to a rail", VOTER, [("MN1 QB A VSS VSS ", "MN1 QB VSS VSS VSS ")],
     r"net VSS is drawn in 2 pieces \(the gate of MN1; "),
    ("open input", VOTER, [("MP2 QB B VDD VDD ", "MP2 QB NB VDD VDD "), ("MN2 QB B VSS VSS ", "MN2 QB NB VSS VSS ")],
     "the wiring puts the pin B on a gate, but no gate carries B"),
    ("feedback gate moved", "esmaj_cel2_1", [("MP5 QB Q P2 VDD ", "MP5 QB QB P2 VDD ")],
     r"net QB is drawn in 2 pieces \(the gate of MP5; "),
    ("gate tied to a rail, C-element", "esmaj_cel2_1", [("MN1 N1 A VSS VSS ", "MN1 N1 VSS VSS VSS ")],
     r"net VSS is drawn in 2 pieces \(the gate of MN1; "),
    ("type moved, C-element", "esmaj_cel2_1", [("MN5 QB Q N2 VSS sg13_lv_nmos", "MN5 QB Q N2 VSS sg13_lv_pmos")],
     "MN5 is a pmos device in the schematic, but layout.py puts it in the nmos row"),
    ("nets touch", "esmaj_cel2_1", [("MN4 N2 B VSS VSS ", "MN4 N2 B QB VSS ")],
     "Metal1 of N2 and QB would touch"),
    ("drain moved onto a track in use", "esmaj_cel2_1", [("MN3 N2 A VSS VSS ", "MN3 QB A VSS VSS ")],
     "Metal1 of N2 and QB would touch"),
    ("source moved off its join", "esmaj_cel2_1", [("MP4 P2 B VDD VDD ", "MP4 P2 B P1 VDD ")],
     r"net P1 is drawn in 2 pieces \(the diffusion of MP2 and MP1; the diffusion of MP4\)"),
    ("garbled width", VOTER, [("MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.32u", "MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.3x2u")],
     "MN1 has w=0.3x2u, which is not a length"),
    ("multiplier", VOTER, [("MN1 QB A VSS VSS sg13_lv_nmos m=1", "MN1 QB A VSS VSS sg13_lv_nmos m=2")],
     "MN1 has m=2"),
]


@pytest.mark.parametrize("case, cell, edits, message", REFUSALS, ids=[case for case, *_ in REFUSALS])
def test_generator_refuses_by_name(case, cell, edits, message, tmp_path):
    print("%s: %s must stop the build with: %s" % (cell, case, message.replace("\\", "")))

    def edit(text):
        for old, new in edits:
            assert old in text, "the schematic has no text " + old
            text = text.replace(old, new, 1)
        return text

    with pytest.raises(layout.LayoutError, match=message):
        draw(tmp_path, cell, edit)


def test_missing_device_order_is_refused(tmp_path):
    print("a layout.py without its PMOS order is refused")
    cells = copy_cell(tmp_path, VOTER)
    generator_file = cells / VOTER / "layout.py"
    generator_file.write_text(generator_file.read_text().replace("PMOS = (", "PMOS_ORDER = ("))
    with pytest.raises(layout.LayoutError, match="has no device order PMOS"):
        draw(tmp_path, VOTER, cells=cells)


def patch_copy(tmp_path, name):
    # Copy the cells and apply one of the generator's test patches
    cells = tmp_path / "project"
    shutil.copytree(ROOT / "cells", cells / "cells")
    patch = PATCHES / (name + ".patch")
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=cells, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return cells / "cells"


@pytest.mark.parametrize("shift, drawn", [(0, True), (-5, False)], ids=["at Gat.b", "5 nm short"])
def test_cut_keeps_gat_b_between_its_pieces(shift, drawn, tmp_path):
    print("MN1's gate tied to VSS, with A's contact %d nm from its place %s Gat.b above the tie's pad"
          % (shift, "at" if drawn else "short of"))
    cells = patch_copy(tmp_path, "atmr_mn1_gate_vss")
    generator_file = cells / VOTER / "layout.py"
    text = generator_file.read_text()
    placed = 'contact = tie + sketch.poly_pad + rules.nm("Gat_b")'
    assert placed in text
    generator_file.write_text(text.replace(placed, placed + " + (%d)" % shift))
    if drawn:
        draw(tmp_path, VOTER, cells=cells)
        return
    with pytest.raises(layout.LayoutError, match="the gate line of MN1 .VSS. and MP1 .A. must be cut between the rows,"
                       " but its pieces' contacts leave 175 nm, less than Gat.b"):
        draw(tmp_path, VOTER, cells=cells)


# Patched copies judged by signoff's LVS

LVS_CASES = [
    ("atmr_mn1_gate_vss", VOTER),
    ("atmr_open_input", VOTER),
    ("cel2_feedback_gate_qb", "esmaj_cel2_1"),
    (None, VOTER),
]


def project_copy(tmp_path):
    # Copy the project with the layouts that make built, as a fault build does
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        ".git", ".venv", ".venv-layout", "build", "__pycache__", ".pytest_cache", "*.egg-info"))
    built = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert built, "no layouts in build/gds; run make layout first"
    (copy / "build" / "gds").mkdir(parents=True)
    for gds in built:
        shutil.copy(gds, copy / "build" / "gds")
    return copy


@pytest.mark.parametrize("name, cell", LVS_CASES, ids=[name or "voter_with_a_break" for name, _ in LVS_CASES])
def test_patched_copy_passes_lvs(name, cell, tmp_path):
    copy = project_copy(tmp_path)
    if name is None:
        print("%s with MN3's source on a net of its own, drawn from the committed wiring with a diffusion break" % cell)
        schematic = copy / "cells" / cell / (cell + ".cdl")
        text = schematic.read_text()
        assert "MN3 QB C VSS VSS " in text
        schematic.write_text(text.replace("MN3 QB C VSS VSS ", "MN3 QB C N9 VSS "))
    else:
        print("%s patched by %s, rebuilt alone and judged by signoff run --only lvs" % (cell, name))
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCHES / (name + ".patch"))], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    before = geometry(copy / "build" / "gds" / (cell + ".gds"))

    # Rebuild the patched cell alone with the copy's own sources
    result = subprocess.run([sys.executable, "-m", "esmaj.layout", "draw", cell, "--build", "build"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    assert differs(before, geometry(copy / "build" / "gds" / (cell + ".gds"))), "the patch did not change the layout"

    # Judge both cells' layouts against their schematics
    result = subprocess.run(["signoff", "run", "signoff/esmaj.toml", "--only", "lvs"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    assert re.search(r"^PASS\s+lvs\b", result.stdout, flags=re.M), "signoff's lvs did not pass"


def wired_voter(tmp_path):
    # The voter's rows and committed wiring, not yet checked
    cells = copy_cell(tmp_path, VOTER)
    sketch = sketch_of(VOTER, cells)
    module = {}
    exec((cells / VOTER / "layout.py").read_text(), module)
    module["draw"](sketch)
    return sketch


@pytest.mark.parametrize("gap, refused", [(0, True), (1, False)], ids=["abutting", "1 nm apart"])
def test_touching_nets_are_refused(gap, refused, tmp_path):
    print("a Metal1 box of C %d nm from B's bar %s" % (gap, "is refused" if refused else "is left to DRC"))
    sketch = wired_voter(tmp_path)
    bar = sketch.shapes["Metal1"]["B"].merged().bbox()
    sketch.metal("C", bar.right + gap, bar.bottom, bar.right + gap + 200, bar.bottom + 200)
    sketch.metal("C", bar.right + gap + 100, bar.bottom, bar.right + gap + 200, bar.top)
    if refused:
        with pytest.raises(generator.GeneratorError, match="Metal1 of B and C would touch"):
            sketch.layout()
    else:
        sketch.layout()


@pytest.mark.parametrize("labels_, message", [
    ([("B", 0, 0)], "the wiring gives the port B 2 pins, not one"),
    ([("QB", 0, 0)], "the wiring labels QB, which is not a port of the schematic"),
])
def test_pins_are_the_ports(labels_, message, tmp_path):
    print("extra labels %s are refused" % labels_)
    sketch = wired_voter(tmp_path)
    sketch.labels.extend(labels_)
    with pytest.raises(generator.GeneratorError, match=message):
        sketch.layout()


def test_missing_pin_is_refused(tmp_path):
    print("a voter whose wiring drops the pin C is refused")
    sketch = wired_voter(tmp_path)
    sketch.labels = [label for label in sketch.labels if label[0] != "C"]
    with pytest.raises(generator.GeneratorError, match="the wiring gives the port C 0 pins, not one"):
        sketch.layout()


def test_pin_off_its_metal_is_refused(tmp_path):
    print("a pin label away from its net's Metal1 is refused")
    sketch = wired_voter(tmp_path)
    sketch.labels = [(net, 5, 5) if net == "C" else (net, x, y) for net, x, y in sketch.labels]
    with pytest.raises(generator.GeneratorError, match="the wiring does not reach the pin C, on net C"):
        sketch.layout()


def test_one_diffusion_across_the_other_rows_break(tmp_path):
    print("the pmos columns on either side of an nmos break are one diffusion, the nmos columns two")
    sketch = sketch_of(VOTER, copy_cell(tmp_path, VOTER, replace_line("MN3 QB C VSS VSS ", "MN3 QB C N9 VSS ")))
    assert sketch.node("pmos", 4) == sketch.node("pmos", 3) == 3
    assert sketch.node("nmos", 4) == 4 and sketch.node("nmos", 3) == 3
