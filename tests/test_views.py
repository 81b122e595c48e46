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

# Functions as the plan states them, apart from the table under test
PLAN_FUNCTIONS = {
    "esmaj_atmr_1": lambda values, state: int(values["A"] + values["B"] + values["C"] >= 2),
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
        # Check the start value under a vector that holds the state
        hold = [values for values in vectors(inputs) if all(next_state(cell, values, state) == state for state in (0, 1))]
        lines += apply(hold[0]) + [check(hold[0], "start")]

        # Load each state, then apply every vector
        for state in (0, 1):
            load = [values for values in vectors(inputs) if {next_state(cell, values, before) for before in (0, 1)} == {state}]
            for values in vectors(inputs):
                lines += apply(load[0]) + apply(values) + [check(values, state)]
    lines += ["\t\t$finish;", "\tend", "endmodule"]
    return "\n".join(lines) + "\n"


def next_state(cell, values, state):
    return verilog.next_state(cell, dict(values, **{verilog.FUNCTIONS[cell].output: state}))


def simulate(cell, model, folder):
    """Run every vector through the model and return the mismatches against the function table."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    output, inputs, _ = verilog.model_ports(cell, ROOT / "cells" / cell / f"{cell}.cdl")
    stateful = output in verilog.variables(verilog.parse(verilog.FUNCTIONS[cell].function))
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
        expected = verilog.START_VALUE if state == "start" else next_state(cell, values, 0 if state == "-" else int(state))
        if value != str(expected):
            mismatches.append(f"{cell} {' '.join(inputs)}={bits} state {state}: {output}={value}, expected {expected}")
    print(f"{cell}: {len(checks)} cases, {len(mismatches)} mismatches", flush=True)
    assert checks
    return mismatches


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    result = run("esmaj.views.verilog", "--out", folder, *verilog.FUNCTIONS)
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
    assert model.read_text().startswith(f"// Written by python -m esmaj.views.verilog --cells-dir cells --out {models} {cell}\n")
    assert simulate(cell, model, tmp_path) == []


BROKEN_MODELS = [
    ("esmaj_atmr_1", "or (X, int_fwire_0, int_fwire_1, int_fwire_2);", "and (X, int_fwire_0, int_fwire_1, int_fwire_2);"),
    ("esmaj_cel2_1", "1 1 : ? : 1;", "1 1 : ? : 0;"),
    ("esmaj_cel2_1", "0 1 : ? : -;", "0 1 : ? : 0;"),
    ("esmaj_cel2_1", "initial Q = 1'b0;", "initial Q = 1'b1;"),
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
    result = run("esmaj.views.verilog", "--cells-dir", tmp_path, "--out", tmp_path / "out", cell)
    assert result.returncode != 0
    assert "esmaj_atmr_1: the function reads A, B, C, the schematic's inputs are A, B, D" in result.stderr


def test_verilog_refuses_unknown_cell(tmp_path):
    result = run("esmaj.views.verilog", "--out", tmp_path, "esmaj_nothing_1")
    assert result.returncode != 0
    assert "esmaj_nothing_1: no function in esmaj.views.verilog.FUNCTIONS" in result.stderr


def test_specify_takes_delays():
    lines = verilog.specify_lines([verilog.Arc("A", "X", 0.0123, 0.045)])
    print("\n".join(lines), flush=True)
    assert "\t\t(posedge A => (X : A)) = (0.0123,0.045);" in lines


def test_committed_models_are_current():
    committed = sorted((ROOT / "verilog").glob("esmaj_*.v"))
    print(f"committed models: {' '.join(path.stem for path in committed) or 'none'}", flush=True)
    for path in committed:
        cell = path.stem
        fresh = verilog.format_model(cell, ROOT / "cells" / cell / f"{cell}.cdl", verilog.command_line("cells", "verilog", cell))
        assert path.read_text() == fresh, f"{path} differs from a fresh run of its command"
