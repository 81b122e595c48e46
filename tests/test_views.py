"""LEF and Verilog view tests"""

import itertools
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from esmaj import kit
from esmaj.views import lef, verilog

ROOT = Path(__file__).resolve().parents[1]
KIT_PORTS = ROOT / "tests" / "cases" / "kit_ports"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]
BUILT_GDS = ROOT / "build" / "gds"
TYPICAL_LIB = "lib/esmaj_typ_1p20V_25C.lib"

# Functions as the plan states them, apart from the table under test
PLAN_FUNCTIONS = {
    "esmaj_atmr_1": lambda values, state: int(values["A"] + values["B"] + values["C"] >= 2),
    "esmaj_atmrst_1": lambda values, state: int(values["A"] + values["B"] + values["C"] >= 2),
    "esmaj_atmrl_1": lambda values, state: values["D"] if values["GATE"] else state,
    "esmaj_cel2_1": lambda values, state: values["A"] if values["A"] == values["B"] else state,
}


def run(module, *arguments):
    print(f"run python -m {module} {' '.join(str(argument) for argument in arguments)}", flush=True)
    result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result


def to_dbu(value):
    scaled = value * 1000
    assert scaled == int(scaled), f"{value} is off the 0.001 um grid"
    return int(scaled)


def lef_region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*(to_dbu(value) for value in rect)))
    return region.merged()


def antenna_lines(path, macro, pin):
    """Return the lines between a pin's USE and PORT statements."""
    lines = Path(path).read_text().splitlines()
    start = lines.index(f"  PIN {pin}", lines.index(f"MACRO {macro}"))
    return lines[lines.index("    USE SIGNAL ;", start) + 1:lines.index("    PORT", start)]


def antenna(pin):
    return pin["antennamodel"], pin["antennagatearea"], pin["antennadiffarea"]


# LEF writer

@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory):
    """Take the kit's cells out of the kit GDS into one GDS each."""
    folder = tmp_path_factory.mktemp("kit_gds")
    layout = db.Layout()
    layout.read(str(kit.kit_file(kit.STDCELL_GDS)))
    for name in KIT_CELLS:
        options = db.SaveLayoutOptions()
        options.select_cell(layout.cell(name).cell_index())
        layout.write(str(folder / f"{name}.gds"), options)
        print(f"took {name} out of the kit GDS", flush=True)
    return folder


def test_lef_matches_kit(kit_gds, tmp_path):
    out = tmp_path / "kit.lef"
    result = run("esmaj.views.lef", "--gds-dir", kit_gds, "--cells-dir", KIT_PORTS, "--out", out, *KIT_CELLS)
    assert result.returncode == 0
    assert out.read_text().startswith("# Written by python -m esmaj.views.lef ")
    ours = lef.read_lef(out)
    theirs = lef.read_lef(kit.kit_file(kit.STDCELL_LEF))

    for name in KIT_CELLS:
        print(f"compare {name} with the kit LEF", flush=True)
        macro, reference = ours[name], theirs[name]
        assert macro["size"] == reference["size"]
        assert macro["site"] == reference["site"] == "CoreSite"
        assert set(macro["pins"]) == set(reference["pins"])

        # Compare each pin's Metal1 region, however the rectangles are cut
        for pin, ports in macro["pins"].items():
            expected = reference["pins"][pin]
            assert (ports["direction"], ports["use"]) == (expected["direction"], expected["use"]), pin
            assert set(ports["ports"]) == {"Metal1"}, pin
            difference = lef_region(ports["ports"]["Metal1"]) ^ lef_region(expected["ports"]["Metal1"])
            assert difference.is_empty(), f"{name} {pin} differs from the kit by {difference.area()} dbu^2"
            print(f"  {pin}: {len(ports['ports']['Metal1'])} rectangles, same region as the kit", flush=True)

            # Compare the antenna data, and its lines where the pin carries any
            assert antenna(ports) == antenna(expected), f"{name} {pin}"
            if ports["use"] == "SIGNAL":
                assert antenna_lines(out, name, pin) == antenna_lines(kit.kit_file(kit.STDCELL_LEF), name, pin)
            figures = [f"gate {area} um2" for area in ports["antennagatearea"].values()]
            figures += [f"diffusion {area} um2" for area in ports["antennadiffarea"].values()]
            print(f"  {pin}: antenna {', '.join(figures) or 'none'}, as the kit", flush=True)
        obstruction = lef_region(macro["obstructions"].get("Metal1", []))
        assert (obstruction ^ lef_region(reference["obstructions"].get("Metal1", []))).is_empty()

        # Check that every Metal1 shape is under a pin or the obstruction
        layout = db.Layout()
        layout.read(str(kit_gds / f"{name}.gds"))
        metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0)))
        covered = obstruction.dup()
        for ports in macro["pins"].values():
            covered += lef_region(ports["ports"]["Metal1"])
        assert (metal.merged() ^ covered.merged()).is_empty()


def test_lef_is_deterministic(kit_gds, tmp_path):
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    run("esmaj.views.lef", "--gds-dir", kit_gds, "--cells-dir", KIT_PORTS, "--out", first, *KIT_CELLS)
    run("esmaj.views.lef", "--gds-dir", kit_gds, "--cells-dir", KIT_PORTS, "--out", second, *reversed(KIT_CELLS))

    # Compare all but the command line, which names the output
    first_lines, second_lines = first.read_text().splitlines(), second.read_text().splitlines()
    assert first_lines[0].replace(str(first), str(second)) == second_lines[0]
    assert first_lines[1:] == second_lines[1:]


def remove_boundary(layout, cell):
    cell.shapes(layout.layer(189, 4)).clear()


def remove_label_a(layout, cell):
    labels = cell.shapes(layout.layer(8, 25))
    for shape in list(labels.each()):
        if shape.text_string == "A":
            labels.erase(shape)


def remove_pin_a(layout, cell):
    remove_label_a(layout, cell)
    pins = cell.shapes(layout.layer(8, 2))
    for shape in list(pins.each()):
        if shape.box == db.Box(310, 1520, 625, 1850):
            pins.erase(shape)


def add_stray_label(layout, cell):
    cell.shapes(layout.layer(8, 25)).insert(db.Text("Y", db.Trans(1300, 2500)))


def add_unknown_pin(layout, cell):
    box = db.Box(1200, 1500, 1380, 1800)
    cell.shapes(layout.layer(8, 0)).insert(box)
    cell.shapes(layout.layer(8, 2)).insert(box)
    cell.shapes(layout.layer(8, 25)).insert(db.Text("Z", db.Trans(1290, 1650)))


def add_unlabelled_pin(layout, cell):
    box = db.Box(1200, 1500, 1380, 1800)
    cell.shapes(layout.layer(8, 0)).insert(box)
    cell.shapes(layout.layer(8, 2)).insert(box)


def widen_boundary(layout, cell):
    boundary = cell.shapes(layout.layer(189, 4))
    boundary.clear()
    boundary.insert(db.Box(0, 0, 1440 + 240, 3780))


def add_metal3(layout, cell):
    cell.shapes(layout.layer(30, 0)).insert(db.Box(300, 1500, 700, 1900))


def rename_cell(layout, cell):
    cell.name = "sg13g2_inv_1_copy"


def remove_activ(layout, cell):
    cell.shapes(layout.layer(1, 0)).clear()


def remove_gatpoly(layout, cell):
    cell.shapes(layout.layer(5, 0)).clear()


def move_activ_to_datatype_1(layout, cell):
    cell.shapes(layout.layer(1, 1)).insert(cell.shapes(layout.layer(1, 0)))
    remove_activ(layout, cell)


BROKEN_LAYOUTS = [
    ("no boundary", remove_boundary, "sg13g2_inv_1: no cell boundary on 189/4"),
    ("label removed", remove_label_a, "sg13g2_inv_1: pin shape at (0.31, 1.52; 0.625, 1.85) has no label"),
    ("label removed", remove_label_a, "sg13g2_inv_1: port A of the schematic has no label"),
    ("pin removed", remove_pin_a, "sg13g2_inv_1: port A of the schematic has no label"),
    ("stray label", add_stray_label, "sg13g2_inv_1: label Y at (1.3, 2.5) has no pin shape under it"),
    ("unknown pin", add_unknown_pin, "sg13g2_inv_1: label Z is not a port of the schematic"),
    ("unlabelled pin", add_unlabelled_pin, "sg13g2_inv_1: pin shape at (1.2, 1.5; 1.38, 1.8) has no label"),
    ("too wide", widen_boundary, "sg13g2_inv_1: width 1.68 um is not a whole number of 0.48 um CoreSite sites"),
    ("Metal3", add_metal3, "sg13g2_inv_1: shapes on Metal3 (30/0), but the LEF covers Metal1 and Via1 and Metal2 only"),
    ("wrong top cell", rename_cell, "must hold the one top cell sg13g2_inv_1, found sg13g2_inv_1_copy"),
    ("no Activ", remove_activ, "sg13g2_inv_1: input A reaches no gate"),
    ("no Activ", remove_activ, "sg13g2_inv_1: output Y reaches no diffusion"),
    ("no GatPoly", remove_gatpoly, "sg13g2_inv_1: input A reaches no gate"),
    ("Activ on 1/1", move_activ_to_datatype_1, "sg13g2_inv_1: output Y reaches no diffusion"),
]


@pytest.mark.parametrize("case, edit, message", BROKEN_LAYOUTS, ids=[case[0] for case in BROKEN_LAYOUTS])
def test_lef_refuses_broken_layout(kit_gds, tmp_path, case, edit, message):
    layout = db.Layout()
    layout.read(str(kit_gds / "sg13g2_inv_1.gds"))
    edit(layout, layout.top_cell())
    layout.write(str(tmp_path / "sg13g2_inv_1.gds"))
    print(f"{case}: expect '{message}'", flush=True)

    out = tmp_path / "broken.lef"
    result = run("esmaj.views.lef", "--gds-dir", tmp_path, "--cells-dir", KIT_PORTS, "--out", out, "sg13g2_inv_1")
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_lef_covers_inner_metal2(kit_gds, tmp_path):
    print("inner Metal2 and Via1 wiring goes into OBS on their own layers", flush=True)
    layout = db.Layout()
    layout.read(str(kit_gds / "sg13g2_inv_1.gds"))
    cell = layout.top_cell()
    cell.shapes(layout.layer(10, 0)).insert(db.Box(300, 1500, 700, 1900))
    cell.shapes(layout.layer(19, 0)).insert(db.Box(400, 1600, 590, 1790))
    layout.write(str(tmp_path / "sg13g2_inv_1.gds"))
    out = tmp_path / "inner.lef"
    result = run("esmaj.views.lef", "--gds-dir", tmp_path, "--cells-dir", KIT_PORTS, "--out", out, "sg13g2_inv_1")
    assert result.returncode == 0, result.stderr
    obstructions = lef.read_lef(out)["sg13g2_inv_1"]["obstructions"]
    assert obstructions["Metal2"] == [(Decimal("0.3"), Decimal("1.5"), Decimal("0.7"), Decimal("1.9"))]
    assert obstructions["Via1"] == [(Decimal("0.4"), Decimal("1.6"), Decimal("0.59"), Decimal("1.79"))]


def test_lef_refuses_missing_layout(tmp_path):
    result = run("esmaj.views.lef", "--gds-dir", tmp_path, "--cells-dir", KIT_PORTS, "--out", tmp_path / "x.lef", "sg13g2_inv_1")
    assert result.returncode != 0
    assert f"sg13g2_inv_1: layout {tmp_path / 'sg13g2_inv_1.gds'} not found" in result.stderr


def test_site_comes_from_the_kit():
    width, height = lef.load_template().site_width, lef.load_template().site_height
    print(f"CoreSite {width} x {height} um", flush=True)
    assert (width, height) == (Decimal("0.48"), Decimal("3.78"))


# Antenna data

TINY = "tiny_inv_1"
GATE_LENGTH = Decimal("0.13")


def tiny_shapes(nmos_width, pmos_width, drain_length, gate_from):
    """Return the shape groups of a one-gate inverter whose gate contact reaches gate_from through Metal2."""
    boundary, metal, pin, activ, gatpoly, cont, via, metal2 = (189, 4), (8, 0), (8, 2), (1, 0), (5, 0), (6, 0), (19, 0), (10, 0)
    n, p, right = to_dbu(nmos_width), to_dbu(pmos_width), 530 + to_dbu(drain_length)
    output = (600, 520, 800, 3280)
    groups = {
        "boundary": [(boundary, (0, 0, 960, 3780))],
        "rails": [(layer, box) for layer in (metal, pin) for box in ((0, -220, 960, 220), (0, 3560, 960, 4000))],
        "Activ": [(activ, (100, 500, right, 500 + n)), (activ, (100, 3300 - p, right, 3300))],
        "GatPoly": [(gatpoly, (400, 400, 530, 3400)), (gatpoly, (380, 1750, 550, 1950))],
        "sources": [(cont, (150, 550, 310, 710)), (cont, (150, 3090, 310, 3250)),
                    (metal, (130, 0, 330, 740)), (metal, (130, 3060, 330, 3800))],
        "drains": [(cont, (620, 550, 780, 710)), (cont, (620, 3090, 780, 3250))],
        "gate contact": [(cont, (385, 1770, 545, 1930)), (metal, (380, 1750, 550, 1950)), (via, (410, 1780, 520, 1920))],
        "Y": [(metal, output), (pin, output)],
    }
    if gate_from == "A":
        groups["A"] = [(metal, (100, 1750, 260, 1950)), (pin, (100, 1750, 260, 1950))]
        groups["Metal2"] = [(metal2, (100, 1750, 550, 1950)), (via, (130, 1780, 240, 1920))]
    else:
        groups["Metal2"] = [(metal2, (380, 1750, 800, 1950)), (via, (650, 1780, 760, 1920))]
    return groups


def draw_tiny(folder, pininfo, nmos_width="0.74", pmos_width="1.12", drain_length="0.33", gate_from="A", leave_out=()):
    """Write tiny_inv_1.gds and its port list into folder."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TINY)
    for group, shapes in tiny_shapes(Decimal(nmos_width), Decimal(pmos_width), Decimal(drain_length), gate_from).items():
        if group not in leave_out:
            for layer, box in shapes:
                cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    labels = {"VSS": (480, 0), "VDD": (480, 3780), "Y": (700, 1200), "A": (180, 1850)}
    ports = {**pininfo, "VDD": "B", "VSS": "B"}
    for port in ports:
        cell.shapes(layout.layer(8, 25)).insert(db.Text(port, db.Trans(*labels[port])))
    layout.write(str(folder / f"{TINY}.gds"))

    # Write the port list
    (folder / TINY).mkdir()
    info = " ".join(f"{port}:{direction}" for port, direction in ports.items())
    (folder / TINY / f"{TINY}.cdl").write_text(f"* {TINY} test cell\n.SUBCKT {TINY} {' '.join(ports)}\n*.PININFO {info}\n.ENDS\n")
    print(f"drew {TINY}: n {nmos_width} um, p {pmos_width} um, drain {drain_length} um, gate from {gate_from},"
          f" ports {info}, without {', '.join(leave_out) or 'nothing'}", flush=True)


TINY_CASES = [
    ("input and output", {"A": "I", "Y": "O"}, "0.74", "1.12", "0.33", "A", {"A": "gate", "Y": "diffusion"}),
    ("wider nmos", {"A": "I", "Y": "O"}, "1.12", "0.3", "0.33", "A", {"A": "gate", "Y": "diffusion"}),
    ("inout input", {"A": "B", "Y": "O"}, "0.3", "0.42", "0.33", "A", {"A": "gate", "Y": "diffusion"}),
    ("inout output", {"A": "I", "Y": "B"}, "0.42", "0.3", "0.33", "A", {"A": "gate", "Y": "diffusion"}),
    ("output feeds back", {"Y": "O"}, "0.74", "1.12", "0.33", "Y", {"Y": "diffusion"}),
    ("inout feeds back", {"Y": "B"}, "0.74", "1.12", "0.33", "Y", {"Y": "both"}),
    ("inout feeds back, short drains", {"Y": "B"}, "1.12", "0.74", "0.1", "Y", {"Y": "both"}),
    ("input on diffusion only", {"A": "I", "Y": "I"}, "0.74", "1.12", "0.33", "A", {"A": "gate", "Y": "diffusion"}),
]


@pytest.mark.parametrize("case, pininfo, nmos_width, pmos_width, drain_length, gate_from, carried", TINY_CASES,
                         ids=[case[0] for case in TINY_CASES])
def test_antenna_of_drawn_cell(tmp_path, case, pininfo, nmos_width, pmos_width, drain_length, gate_from, carried):
    draw_tiny(tmp_path, pininfo, nmos_width, pmos_width, drain_length, gate_from)
    out = tmp_path / "tiny.lef"
    result = run("esmaj.views.lef", "--gds-dir", tmp_path, "--cells-dir", tmp_path, "--out", out, TINY)
    assert result.returncode == 0, result.stderr
    pins = lef.read_lef(out)[TINY]["pins"]

    # Work out both figures from the drawn widths and lengths
    widths = Decimal(nmos_width) + Decimal(pmos_width)
    gate, diffusion = GATE_LENGTH * widths, Decimal(drain_length) * widths
    print(f"{case}: gate {gate} um2, diffusion {diffusion} um2 from the drawn sizes", flush=True)
    for port, figures in carried.items():
        expected_gate = {"Metal1": gate} if figures in ("gate", "both") else {}
        expected_diffusion = {"Metal1": diffusion} if figures in ("diffusion", "both") else {}
        assert antenna(pins[port]) == ("OXIDE1" if expected_gate else None, expected_gate, expected_diffusion), port
    for supply in ("VDD", "VSS"):
        assert antenna(pins[supply]) == (None, {}, {}), supply

    # Check the kit's order where a pin carries both
    if "both" in carried.values():
        assert antenna_lines(out, TINY, "Y") == [f"    ANTENNADIFFAREA {diffusion.normalize():f} LAYER Metal1 ;",
                                                 "    ANTENNAMODEL OXIDE1 ;",
                                                 f"      ANTENNAGATEAREA {gate.normalize():f} LAYER Metal1 ;"]


TINY_FAULTS = [
    ("input reaches nothing", {"A": "I", "Y": "O"}, ("Metal2",), "tiny_inv_1: input A reaches no gate and no diffusion"),
    ("output reaches no diffusion", {"A": "I", "Y": "O"}, ("drains",), "tiny_inv_1: output Y reaches no diffusion"),
    ("inout reaches nothing", {"A": "B", "Y": "O"}, ("gate contact",), "tiny_inv_1: inout A reaches no gate and no diffusion"),
    ("no GatPoly", {"A": "I", "Y": "O"}, ("GatPoly",), "tiny_inv_1: input A reaches no gate and no diffusion"),
]


@pytest.mark.parametrize("case, pininfo, leave_out, message", TINY_FAULTS, ids=[case[0] for case in TINY_FAULTS])
def test_antenna_faults_fail(tmp_path, case, pininfo, leave_out, message):
    draw_tiny(tmp_path, pininfo, leave_out=leave_out)
    out = tmp_path / "tiny.lef"
    print(f"{case}: expect '{message}'", flush=True)
    result = run("esmaj.views.lef", "--gds-dir", tmp_path, "--cells-dir", tmp_path, "--out", out, TINY)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def schematic_gate_areas(path):
    """Sum w x l of the devices on each gate net of a CDL subcircuit, in um2."""
    areas = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            sizes = dict(word.split("=") for word in words[6:])
            area = Decimal(sizes["w"].rstrip("u")) * Decimal(sizes["l"].rstrip("u")) * int(sizes["m"])
            areas[words[2]] = areas.get(words[2], 0) + area
    return areas


def test_antenna_of_built_cells(tmp_path):
    cells = ["esmaj_atmr_1", "esmaj_cel2_1"]
    missing = [str(BUILT_GDS / f"{cell}.gds") for cell in cells if not (BUILT_GDS / f"{cell}.gds").is_file()]
    if missing:
        pytest.fail(f"built layouts missing: {', '.join(missing)}; build them with make layout")
    out = tmp_path / "esmaj.lef"
    result = run("esmaj.views.lef", "--gds-dir", BUILT_GDS, "--cells-dir", ROOT / "cells", "--out", out, *cells)
    assert result.returncode == 0, result.stderr
    macros = lef.read_lef(out)

    # Work out A of the voter from the device sizes: MP1 0.56 um and MN1 0.32 um, both 0.13 um long
    schematic = (ROOT / "cells" / "esmaj_atmr_1" / "esmaj_atmr_1.cdl").read_text()
    assert "MP1 QB A VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.13u" in schematic
    assert "MN1 QB A VSS VSS sg13_lv_nmos m=1 w=0.32u l=0.13u" in schematic
    assert macros["esmaj_atmr_1"]["pins"]["A"]["antennagatearea"] == {"Metal1": Decimal("0.1144")}
    print("esmaj_atmr_1 A: 0.1144 um2 as (0.56 + 0.32) x 0.13", flush=True)

    # Work out each output's drain from the drawn sizes: each inverter is two fingers, 0.56 and 0.37 um
    # wide, whose shared drain runs 0.38 um between the gates (0.51 um pitch less one 0.13 um gate)
    drain = (Decimal("0.56") + Decimal("0.37")) * (Decimal("0.51") - Decimal("0.13"))
    outputs = {("esmaj_atmr_1", "X"): drain, ("esmaj_cel2_1", "Q"): drain}
    for (cell, output), drains in outputs.items():
        assert antenna(macros[cell]["pins"][output]) == (None, {}, {"Metal1": drains}), f"{cell} {output}"
        print(f"{cell} {output}: {drains} um2 of drain and no gate area", flush=True)

    # Compare every input with the schematic's devices
    for cell in cells:
        expected = schematic_gate_areas(ROOT / "cells" / cell / f"{cell}.cdl")
        for port, pin in macros[cell]["pins"].items():
            if pin["direction"] == "INPUT":
                assert antenna(pin) == ("OXIDE1", {"Metal1": expected[port]}, {}), f"{cell} {port}"
                print(f"{cell} {port}: {expected[port]} um2 as the schematic", flush=True)
            elif pin["use"] != "SIGNAL":
                assert antenna(pin) == (None, {}, {}), f"{cell} {port}"


def garble_activ(text):
    return text.replace("<name>Activ.drawing</name>\n    <source>1/0</source>", "<name>Activ.drawing</name>\n    <source>1/zero</source>")


def drop_gatpoly(text):
    return text.replace("<name>GatPoly.drawing</name>", "<name>GatPoly.unused</name>")


LAYER_TABLE_FAULTS = [
    ("garbled Activ", garble_activ, "layer Activ.drawing is missing"),
    ("missing GatPoly", drop_gatpoly, "layer GatPoly.drawing is missing"),
    ("not XML", lambda text: text[:200], "cannot be read"),
]


@pytest.mark.parametrize("case, edit, message", LAYER_TABLE_FAULTS, ids=[case[0] for case in LAYER_TABLE_FAULTS])
def test_device_layers_refuse_broken_table(tmp_path, case, edit, message):
    text = kit.kit_file(kit.LAYER_PROPERTIES).read_text()
    broken = edit(text)
    assert broken != text
    path = tmp_path / "sg13g2.lyp"
    path.write_text(broken)
    print(f"{case}: expect '{message}'", flush=True)
    with pytest.raises(lef.ViewError, match=message):
        lef.read_device_layers(path)


def test_device_layers_refuse_missing_table(tmp_path):
    with pytest.raises(lef.ViewError, match="cannot be read"):
        lef.read_device_layers(tmp_path / "none.lyp")


def test_device_layers_come_from_the_kit():
    layers = lef.read_device_layers(kit.kit_file(kit.LAYER_PROPERTIES))
    print(f"device layers {layers}", flush=True)
    assert layers == {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0)}


ROUNDING = [
    (662000, "0.662"),
    (1234440, "1.2344"),
    (1234460, "1.2345"),
    (1234450, "1.2345"),
    (1234350, "1.2344"),
]


@pytest.mark.parametrize("area, text", ROUNDING)
def test_antenna_area_rounding(area, text):
    print(f"{area} nm2 -> {text} um2", flush=True)
    assert lef.square_micron(area, Decimal("0.001")) == text


# Verilog writer

def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def bench_source(cell, output, inputs, stateful):
    """Return a testbench that prints CHECK <inputs> <state> <output> for each case."""
    connections = ", ".join(f".{port}({port})" for port in [output] + inputs)
    lines = [
        "`timescale 1ns/10ps",
        "module tb;",
        f"\treg {', '.join(inputs)};",
        f"\twire {output};",
        f"\t{cell} dut ({connections});",
        "\tinitial begin",
    ]

    def apply(values):
        return [f"\t\t{port} = 1'b{values[port]};" for port in inputs] + ["\t\t#1;"]

    def check(values, state):
        bits = "".join(str(values[port]) for port in inputs)
        return f'\t\t$display("CHECK {bits} {state} %b", {output});'

    if not stateful:
        for values in vectors(inputs):
            lines += apply(values) + [check(values, "-")]
    else:
        # Check that the model starts unknown under a vector that holds the state
        hold = verilog.holding_vectors(cell, inputs)
        lines += apply(hold[0]) + [check(hold[0], "start")]

        # Load each state, then apply every vector one input at a time
        for state in (0, 1):
            load = [values for values in vectors(inputs) if {next_state(cell, values, before) for before in (0, 1)} == {state}]
            for values in vectors(inputs):
                lines += apply(load[0])
                for port in keeping_order(cell, load[0], values, state):
                    lines += [f"\t\t{port} = 1'b{values[port]};", "\t\t#1;"]
                lines.append(check(values, state))
    lines += ["\t\t$finish;", "\tend", "endmodule"]
    return "\n".join(lines) + "\n"


def keeping_order(cell, start, end, state):
    """The inputs that differ between two vectors, in an order whose every step before the last keeps the
    state where one exists, since inputs that move at once race (a latch's data against its closing enable)"""
    changing = [port for port in end if end[port] != start[port]]
    for order in itertools.permutations(changing):
        levels = dict(start)
        kept = True
        for port in order[:-1]:
            levels[port] = end[port]
            kept &= next_state(cell, levels, state) == state
        if kept:
            return list(order)
    return changing


def next_state(cell, values, state):
    return verilog.next_state(cell, dict(values, **{verilog.FUNCTIONS[cell].output: state}))


def simulate(cell, model, folder):
    """Run every vector through the model and return the mismatches against the function table."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    output, inputs, _ = verilog.model_ports(cell, ROOT / "cells" / cell / f"{cell}.cdl")
    stateful = verilog.holds_state(cell)
    bench = folder / f"tb_{cell}.v"
    bench.write_text(bench_source(cell, output, inputs, stateful))

    # Compile and run
    program = folder / f"{cell}.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)

    # Compare each case with the table
    mismatches = []
    checks = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("CHECK")]
    for bits, state, value in checks:
        values = dict(zip(inputs, map(int, bits)))
        expected = "x" if state == "start" else next_state(cell, values, 0 if state == "-" else int(state))
        if value != str(expected):
            mismatches.append(f"{cell} {' '.join(inputs)}={bits} state {state}: {output}={value}, expected {expected}")
    print(f"{cell}: {len(checks)} cases, {len(mismatches)} mismatches", flush=True)
    assert checks
    return mismatches


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    result = run("esmaj.views.verilog", "--liberty", TYPICAL_LIB, "--out", folder, *verilog.FUNCTIONS)
    assert result.returncode == 0
    return folder


@pytest.mark.parametrize("cell", sorted(verilog.FUNCTIONS))
def test_function_table_matches_plan(cell):
    assert cell in PLAN_FUNCTIONS, f"add the plan's function of {cell} to PLAN_FUNCTIONS"
    output, inputs, _ = verilog.model_ports(cell, ROOT / "cells" / cell / f"{cell}.cdl")
    for values in vectors(inputs):
        for state in (0, 1):
            assert next_state(cell, values, state) == PLAN_FUNCTIONS[cell](values, state), (values, state)
    print(f"{cell}: table agrees with the plan", flush=True)


@pytest.mark.parametrize("cell", sorted(verilog.FUNCTIONS))
def test_model_follows_table(models, tmp_path, cell):
    model = models / f"{cell}.v"
    assert model.read_text().startswith(
        f"// Written by python -m esmaj.views.verilog --cells-dir cells --liberty {TYPICAL_LIB} --out {models} {cell}\n")
    assert simulate(cell, model, tmp_path) == []


# The start check loads its holding vector one input at a time, so it catches a model that starts at 0;
# tests/test_power_up.py applies every order and catches either value
BROKEN_MODELS = [
    ("esmaj_atmr_1", "or (X, int_fwire_0, int_fwire_1, int_fwire_2);", "and (X, int_fwire_0, int_fwire_1, int_fwire_2);"),
    ("esmaj_cel2_1", "1 1 : ? : 1;", "1 1 : ? : 0;"),
    ("esmaj_cel2_1", "0 1 : ? : -;", "0 1 : ? : 0;"),
    ("esmaj_cel2_1", "\treg Q;\n\tinput A, B;\n", "\treg Q;\n\tinput A, B;\n\tinitial Q = 1'b0;\n"),
    ("esmaj_atmrl_1", "1 0 : ? : -;", "1 0 : ? : 1;"),
    ("esmaj_atmrl_1", "0 1 : ? : 0;", "0 1 : ? : 1;"),
    ("esmaj_atmrl_1", "\treg Q;\n\tinput D, GATE;\n", "\treg Q;\n\tinput D, GATE;\n\tinitial Q = 1'b0;\n"),
]


@pytest.mark.parametrize("cell, old, new", BROKEN_MODELS)
def test_broken_model_fails(models, tmp_path, cell, old, new):
    text = (models / f"{cell}.v").read_text()
    assert text.count(old) == 1
    model = tmp_path / f"{cell}.v"
    model.write_text(text.replace(old, new))
    print(f"{cell}: '{old}' broken into '{new}'", flush=True)
    assert simulate(cell, model, tmp_path)


def test_verilog_refuses_mismatched_schematic(tmp_path):
    cell = "esmaj_atmr_1"
    schematic = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    (tmp_path / cell).mkdir()
    (tmp_path / cell / f"{cell}.cdl").write_text(schematic.replace(" C VDD VSS", " D VDD VSS").replace("C:I", "D:I"))
    result = run("esmaj.views.verilog", "--cells-dir", tmp_path, "--liberty", TYPICAL_LIB, "--out", tmp_path / "out", cell)
    assert result.returncode != 0
    assert "esmaj_atmr_1: the function reads A, B, C, the schematic's inputs are A, B, D" in result.stderr


def test_verilog_refuses_unknown_cell(tmp_path):
    result = run("esmaj.views.verilog", "--liberty", TYPICAL_LIB, "--out", tmp_path, "esmaj_nothing_1")
    assert result.returncode != 0
    assert "esmaj_nothing_1: no function in esmaj.views.verilog.FUNCTIONS" in result.stderr


def test_specify_takes_delays():
    lines = verilog.specify_lines([verilog.Arc("A", "X", 0.0123, 0.045)])
    print("\n".join(lines), flush=True)
    assert "\t\t(posedge A => (X : A)) = (0.0123,0.045);" in lines


def test_lef_reader_skips_property_definitions(tmp_path):
    print("a MACRO line inside PROPERTYDEFINITIONS names no macro, as in the kit's cell LEF", flush=True)
    path = tmp_path / "properties.lef"
    path.write_text("VERSION 5.7 ;\nPROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\nEND PROPERTYDEFINITIONS\n\n"
                    "MACRO cell_1\n  SIZE 0.96 BY 3.78 ;\n  PIN A\n    USE SIGNAL ;\n  END A\nEND cell_1\n\nEND LIBRARY\n")
    macros = lef.read_lef(path)
    assert list(macros) == ["cell_1"]
    assert macros["cell_1"]["size"] == (Decimal("0.96"), Decimal("3.78"))
    assert list(macros["cell_1"]["pins"]) == ["A"]


def schmitt_voter(tmp_path, edit=None):
    # Copy the built esmaj_atmrst_1 layout, edited, and write its LEF
    layout = db.Layout()
    layout.read(str(BUILT_GDS / "esmaj_atmrst_1.gds"))
    if edit:
        edit(layout, layout.top_cell())
    layout.write(str(tmp_path / "esmaj_atmrst_1.gds"))
    out = tmp_path / "esmaj.lef"
    return run("esmaj.views.lef", "--gds-dir", tmp_path, "--cells-dir", ROOT / "cells", "--out", out, "esmaj_atmrst_1"), out


def probe_of(layout, cell):
    texts = [shape for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text() and shape.text.string == "QB"]
    assert len(texts) == 1, "the built cell has %d QB labels, not one" % len(texts)
    return texts[0]


def test_lef_leaves_out_an_inner_label(tmp_path):
    if not (BUILT_GDS / "esmaj_atmrst_1.gds").is_file():
        pytest.fail("built layout of esmaj_atmrst_1 missing; build it with make layout")
    print("esmaj_atmrst_1's QB label, on no pin shape, names an inner net and gives no pin", flush=True)
    result, out = schmitt_voter(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(lef.read_lef(out)["esmaj_atmrst_1"]["pins"]) == {"X", "A", "B", "C", "VDD", "VSS"}


def rename_probe(layout, cell):
    shape = probe_of(layout, cell)
    shape.text = db.Text("QC", shape.text.trans)


def move_probe_onto_pin(layout, cell):
    shape = probe_of(layout, cell)
    pin = [box for box in db.Region(cell.shapes(layout.layer(8, 2))).each() if box.bbox().height() < 1000][0].bbox()
    shape.text = db.Text("QB", db.Trans(pin.center().x, pin.center().y))


@pytest.mark.parametrize("case, edit, message", [
    ("no such net", rename_probe, "label QC at"),
    ("on a pin", move_probe_onto_pin, "carries the labels"),
], ids=["no such net", "on a pin"])
def test_lef_refuses_a_label_that_is_no_inner_net(case, edit, message, tmp_path):
    if not (BUILT_GDS / "esmaj_atmrst_1.gds").is_file():
        pytest.fail("built layout of esmaj_atmrst_1 missing; build it with make layout")
    print(f"{case}: expect '{message}'", flush=True)
    result, out = schmitt_voter(tmp_path, edit)
    assert result.returncode != 0
    assert message in result.stderr
