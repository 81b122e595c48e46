"""Cells drawn by their generators, with nets from the schematic"""

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from esmaj import generator, layout
from esmaj.tech import sg13g2_lclayout
from esmaj.tech import template as cell_template
from esmaj.tech.rules import LayerTable, RuleTable
from layout_files import ROOT, copy_cell, differs, geometry, labels

VOTER = "esmaj_atmr_1"
LATCH = "esmaj_atmrl_1"
DRAWN = ("esmaj_atmr_1", "esmaj_atmrst_1", "esmaj_atmrl_1", "esmaj_cel2_1")
PROBES = {"esmaj_atmrst_1": {"QB"},
          LATCH: {"QB", "N1", "N2", "N3", "NB1", "NB2", "NB3", "GATEB1", "GATEB2", "GATEB3",
                  "DB1", "DB2", "DB3", "DD1", "DD2", "DD3"}}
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
    print("%s is drawn by its own generator, whole sites, pins and probes labelled, no Metal2" % cell)
    final = draw(tmp_path, cell)
    shapes = geometry(final)
    boundary = shapes["189/4"].bbox()
    assert boundary.height() == 3780 and boundary.width() % 480 == 0
    ports = set(re.search(r"^\.SUBCKT \S+ (.*)$", (ROOT / "cells" / cell / (cell + ".cdl")).read_text(), flags=re.M).group(1).split())
    assert set(labels(final)) == ports | PROBES.get(cell, set())
    assert METAL2 not in shapes and VIA1 not in shapes

    # Insist that no probe lies on a pin shape
    for net in PROBES.get(cell, ()):
        x, y = labels(final)[net]
        assert shapes["8/2"].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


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


def test_generator_draws_unequal_widths(tmp_path):
    print("MN3 narrower than the other inputs is drawn at its own width, its neighbours' diffusion kept at theirs")
    narrow = replace_line("MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.32u", "MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.30u")
    shapes = geometry(draw(tmp_path, VOTER, narrow))
    sketch = sketch_of(VOTER, copy_cell(tmp_path / "sketch", VOTER, narrow))
    shift = (shapes["189/4"].bbox().width() - sketch.width) // 2
    for j, width in enumerate((320, 320, 300)):
        # Measure the diffusion under each input gate in the finished cell's frame
        x = sketch.gates[j] + shift
        under = shapes["1/0"] & db.Region(db.Box(x - 1, 300, x + 1, 1760))
        assert under.bbox().height() == width, "input %d is %d nm wide, not %d" % (j, under.bbox().height(), width)


@pytest.mark.parametrize("device, width, message", [
    ("MN1", "0.295u", "MN1 is 295 nm wide, too narrow for a contact"),
    ("MN4", "0.745u", "off the 5 nm grid"),
    ("MN4", "1.93u", "devices of 965 and 560 nm do not fit the rows .at most 960 and 1240 nm."),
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


@pytest.mark.parametrize("device, width", [("MN1", "0.30u"), ("MN4", "1.92u")])
def test_generator_draws_widths_at_its_limits(device, width, tmp_path):
    print("%s at %s, just inside the limit that the next case breaks, is drawn or stopped only by the band" % (device, width))

    def resize(text):
        return re.sub(r"^(%s .*) w=\S+" % device, r"\1 w=%s" % width, text, flags=re.M)

    if device == "MN1":
        draw(tmp_path, VOTER, resize)
        return
    with pytest.raises(layout.LayoutError, match="no room for an input contact"):
        draw(tmp_path, VOTER, resize)


# Widths of the latch's input buffers at each limit that doc/layout.md gives, and 10 nm past it
@pytest.mark.parametrize("devices, width, message", [
    (("MPI1", "MPI2", "MPI3"), "0.66u", None),
    (("MPI1", "MPI2", "MPI3"), "0.67u", "GatPoly of D comes within Gat.d of the diffusion"),
    (("MNI1", "MNI2", "MNI3"), "0.96u", None),
    (("MNI1", "MNI2", "MNI3"), "0.97u", "do not fit the rows"),
    (("MNJ1", "MNJ2", "MNJ3"), "0.97u", "do not fit the rows"),
    (("MPJ1", "MPJ2", "MPJ3"), "1.25u", "do not fit the rows"),
])
def test_latch_buffer_widths_at_and_past_their_limits(devices, width, message, tmp_path):
    print("%s at %s must be %s" % (", ".join(devices), width, "drawn" if message is None else "refused: " + message))

    def resize(text):
        for name in devices:
            assert re.search(r"^%s .* w=\S+" % name, text, flags=re.M), "the schematic has no " + name
            text = re.sub(r"^(%s .*) w=\S+" % name, r"\1 w=%s" % width, text, flags=re.M)
        return text

    if message is None:
        draw(tmp_path, LATCH, resize)
        return
    with pytest.raises(layout.LayoutError, match=message):
        draw(tmp_path, LATCH, resize)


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
    return generator.Sketch(cell, ports, devices, order, rules, layers, template, offset, module.get("GAPS"),
                            module.get("FLIPS", ()))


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
    (PATCHES / "atmr_mn1_gate_vss.patch", VOTER),
    (PATCHES / "atmr_open_input.patch", VOTER),
    (PATCHES / "cel2_feedback_gate_qb.patch", "esmaj_cel2_1"),
    (ROOT / "tests" / "faults" / "atmrst_feedback_cut.patch", "esmaj_atmrst_1"),
    (ROOT / "tests" / "faults" / "atmrl_d_gate_swap.patch", LATCH),
    (None, VOTER),
]


# Patches that exchange the names of two nets on the committed wiring
LABEL_SWAPS = {"atmrl_d_gate_swap.patch"}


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


@pytest.mark.parametrize("patch, cell", LVS_CASES,
                         ids=[patch.stem if patch else "voter_with_a_break" for patch, _ in LVS_CASES])
def test_patched_copy_passes_lvs(patch, cell, tmp_path):
    copy = project_copy(tmp_path)
    if patch is None:
        print("%s with MN3's source on a net of its own, drawn from the committed wiring with a diffusion break" % cell)
        schematic = copy / "cells" / cell / (cell + ".cdl")
        text = schematic.read_text()
        assert "MN3 QB C VSS VSS " in text
        schematic.write_text(text.replace("MN3 QB C VSS VSS ", "MN3 QB C N9 VSS "))
    else:
        print("%s patched by %s, rebuilt alone and judged by signoff run --only lvs" % (cell, patch.name))
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    before = geometry(copy / "build" / "gds" / (cell + ".gds"))
    before_labels = labels(copy / "build" / "gds" / (cell + ".gds"))

    # Rebuild the patched cell alone with the copy's own sources
    result = subprocess.run([sys.executable, "-m", "esmaj.layout", "draw", cell, "--build", "build"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    # A swap of two nets on the committed wiring moves only the pin labels, every other patch the shapes
    after = copy / "build" / "gds" / (cell + ".gds")
    if patch is not None and patch.name in LABEL_SWAPS:
        assert not differs(before, geometry(after)), "the swap of two names changed the shapes"
        assert labels(after) != before_labels, "the patch did not move the pin labels"
    else:
        assert differs(before, geometry(after)), "the patch did not change the layout"

    # Judge both cells' layouts against their schematics
    result = subprocess.run(["signoff", "run", "signoff/esmaj.toml", "--only", "lvs"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    assert re.search(r"^PASS\s+lvs\b", result.stdout, flags=re.M), "signoff's lvs did not pass"


# Terminal swaps of the latch: each device's drain and source nets exchanged
# The generator turns a device that shares a diffusion by its nets, so each swapped device shares N with
# MNF or MPF as before and keeps DD at its gap.
NET_SWAPS = [
    pytest.param([("MNK%d" % k, "FN%d" % k, "NB%d" % k, "VSS") for k in (1, 2, 3)]
                 + [("MPK%d" % k, "FP%d" % k, "NB%d" % k, "VDD") for k in (1, 2, 3)], id="feedback_supply_devices"),
    pytest.param([("MNT%d" % k, "N%d" % k, "GATE", "DD%d" % k) for k in (1, 2, 3)]
                 + [("MPT%d" % k, "N%d" % k, "GATEB%d" % k, "DD%d" % k) for k in (1, 2, 3)], id="transmission_gates"),
]


@pytest.mark.parametrize("swaps", NET_SWAPS)
def test_net_swapped_latch_passes_lvs(swaps, tmp_path):
    # Design review R2 on the latch: the nets come from the schematic at each build, the positions from layout.py
    copy = project_copy(tmp_path)
    print("%s with the drain and source nets of %s exchanged, rebuilt from the committed layout.py and judged by"
          " signoff run --only lvs" % (LATCH, ", ".join(name for name, _, _, _ in swaps)))
    schematic = copy / "cells" / LATCH / (LATCH + ".cdl")
    text = schematic.read_text()
    for name, drain, gate, source in swaps:
        old = "%s %s %s %s " % (name, drain, gate, source)
        assert old in text, "the schematic has no " + old
        text = text.replace(old, "%s %s %s %s " % (name, source, gate, drain))
    schematic.write_text(text)

    # Rebuild the latch alone from the committed order and wiring
    result = subprocess.run([sys.executable, "-m", "esmaj.layout", "draw", LATCH, "--build", "build"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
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


def test_unequal_widths_pass_drc_and_lvs(tmp_path):
    print("esmaj_atmr_1 with MN3 at 0.30 um and MP1 at 0.60 um, among inputs of 0.32 and 0.56 um, judged by signoff's drc and lvs")
    copy = project_copy(tmp_path)
    schematic = copy / "cells" / VOTER / (VOTER + ".cdl")
    text = schematic.read_text()
    for old, new in (("MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.32u", "MN3 QB C VSS VSS sg13_lv_nmos m=1 w=0.30u"),
                     ("MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.56u", "MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.60u")):
        assert old in text, "the schematic has no text " + old
        text = text.replace(old, new)
    schematic.write_text(text)
    result = subprocess.run([sys.executable, "-m", "esmaj.layout", "draw", VOTER, "--build", "build"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    result = subprocess.run(["signoff", "run", "signoff/esmaj.toml", "--only", "drc,lvs"], cwd=copy,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    assert re.search(r"^PASS\s+lvs\b", result.stdout, flags=re.M), "signoff's lvs did not pass"
    assert re.search(r"^PASS\s+drc\b", result.stdout, flags=re.M), "signoff's drc did not pass"


# Gaps and probes

SCHMITT = "esmaj_atmrst_1"


def test_forced_break_turns_no_device():
    print("a gap before MN2 breaks the row there, and MN2 keeps its written side although it could share QB")
    entries = [(device("MN1", "VSS", "QB"), 1), (device("MN2", "X", "QB"), 1)]
    slots = generator.orient(entries, frozenset({1}))
    assert [(slot.left, slot.right) for slot in slots] == [("VSS", "QB"), ("X", "QB")]
    slots = generator.orient(entries)
    assert [(slot.left, slot.right) for slot in slots] == [("VSS", "QB"), ("QB", "X")]


def test_flip_turns_a_device_only_on_a_tie():
    print("a flipped MN2 after a gap takes its source on the left, but still turns round to share QB")
    entries = [(device("MN1", "VSS", "QB"), 1), (device("MN2", "X", "QB"), 1)]
    slots = generator.orient(entries, frozenset({1}), frozenset({"MN2"}))
    assert [(slot.left, slot.right) for slot in slots] == [("VSS", "QB"), ("QB", "X")]
    entries = [(device("MN1", "VSS", "QB"), 1), (device("MN2", "QB", "X"), 1)]
    slots = generator.orient(entries, frozenset(), frozenset({"MN2"}))
    assert [(slot.left, slot.right) for slot in slots] == [("VSS", "QB"), ("QB", "X")]


def test_flip_of_a_missing_device_is_refused(tmp_path):
    print("a flip of MN9, which the voter does not have, is refused by name")
    cells = copy_cell(tmp_path, VOTER)
    path = cells / VOTER / "layout.py"
    path.write_text(path.read_text() + '\nFLIPS = ("MN9",)\n')
    with pytest.raises(generator.GeneratorError, match="layout.py flips MN9, which no row holds"):
        sketch_of(VOTER, cells)


@pytest.mark.parametrize("gap, columns", [(510, 510), (530, 530), (760, 760)])
def test_gap_sets_the_column_distance(gap, columns, tmp_path):
    print("a gap of %d nm before MN6 puts %d nm between the columns on either side" % (gap, columns))

    def widen(text):
        return text.replace('GAPS = {"MN4": 530, "MN6": 760}', 'GAPS = {"MN4": 530, "MN6": %d}' % gap)

    cells = copy_cell(tmp_path, SCHMITT)
    generator_file = cells / SCHMITT / "layout.py"
    generator_file.write_text(widen(generator_file.read_text()))
    sketch = sketch_of(SCHMITT, cells)
    left = sketch.left_column[5]
    assert sketch.columns[left] - sketch.columns[left - 1] == columns
    assert left in sketch.breaks["nmos"] and left in sketch.breaks["pmos"]


@pytest.mark.parametrize("gaps, message", [
    ('{"MN9": 530}', "asks for a gap before MN9, which no row holds"),
    ('{"MN1": 530}', "asks for a gap before MN1, the first device of its row"),
    ('[530]', "GAPS that is no table"),
])
def test_bad_gap_is_refused(gaps, message, tmp_path):
    print("GAPS = %s is refused: %s" % (gaps, message))
    placed = 'GAPS = {"MN4": 530, "MN6": 760}'
    refused_with_edit(tmp_path, placed, "GAPS = " + gaps, message)


def refused_with_edit(tmp_path, old, new, message):
    # Edit a copy of the Schmitt voter's layout.py and require the build to stop with message
    cells = copy_cell(tmp_path, SCHMITT)
    generator_file = cells / SCHMITT / "layout.py"
    text = generator_file.read_text()
    assert old in text, "layout.py has no text " + old
    generator_file.write_text(text.replace(old, new))
    with pytest.raises(layout.LayoutError, match=message):
        draw(tmp_path, SCHMITT, cells=cells)


@pytest.mark.parametrize("line, message", [
    ('sketch.probe("X", strap, middle)', "probes X, which is a port"),
    ('sketch.probe("QC", strap, middle)', "probes QC, which is no net of the schematic"),
    ('sketch.probe("QB", strap, low)', "probes QB 2 times, not once"),
    ('sketch.probe("N1", strap, middle)', "the wiring does not reach the probe N1, on net N1"),
])
def test_bad_probe_is_refused(line, message, tmp_path):
    print("%s is refused: %s" % (line, message))
    placed = '    sketch.probe("QB", strap, middle)\n'
    refused_with_edit(tmp_path, placed, placed + "    " + line + "\n", message)


def test_one_folded_row_is_refused(tmp_path):
    print("an output inverter named twice in the nmos row only, with a second pmos in the other row, is refused")
    edit = replace_line(".ENDS", "MP9 X QB VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u ng=1\n.ENDS")
    cells = copy_cell(tmp_path, VOTER, edit)
    generator_file = cells / VOTER / "layout.py"
    text = generator_file.read_text()
    old = 'PMOS = ("MP1", "MP2", "MP3", "MP4", "MP4")'
    assert old in text
    generator_file.write_text(text.replace(old, 'PMOS = ("MP1", "MP2", "MP3", "MP4", "MP9")'))
    with pytest.raises(layout.LayoutError, match="the pmos row of layout.py must end with the output inverter's device"):
        draw(tmp_path, VOTER, cells=cells)


@pytest.mark.parametrize("where, message", [("off", "probe QB of esmaj_atmrst_1 is not on Metal1"),
                                            ("pin", "probe QB of esmaj_atmrst_1 lies on a pin's wire")])
def test_finish_refuses_a_stray_probe(where, message, tmp_path):
    print("finishing esmaj_atmrst_1 with its probe moved %s" % ("off Metal1" if where == "off" else "onto the X pin"))
    draw(tmp_path, SCHMITT)
    raw = tmp_path / "build" / "layout" / SCHMITT / (SCHMITT + ".gds")
    rules, layers, template = RuleTable(), LayerTable(), cell_template.measure()
    layout_raw = db.Layout()
    layout_raw.read(str(raw))
    pins = {text.string: (text.x, text.y) for text in db.Texts(layout_raw.top_cell().shapes(layout_raw.layer(8, 25)))}
    metal = db.Region(layout_raw.top_cell().shapes(layout_raw.layer(8, 0)))
    bare = [(x, y) for x in range(100, 5000, 50) for y in range(1000, 2800, 50)
            if metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()]
    x, y = pins["X"] if where == "pin" else bare[0]
    with pytest.raises(layout.LayoutError, match=message):
        layout.finish(raw, tmp_path / "final.gds", SCHMITT, rules, layers, template, [("QB", x, y)])
