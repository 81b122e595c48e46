"""Layout step unit tests"""

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from esmaj import layout
from esmaj.layout import LayoutError
from esmaj.tech import sg13g2_lclayout
from esmaj.tech import template as cell_template
from esmaj.tech.rules import RuleTable

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_units"
CELL = "esmaj_atmr_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
PLACEMENT = ROOT / "tests" / "cases" / "lclayout" / CELL / "placement.json"


def lclayout_transistors(text, cell, folder):
    netlist = folder / f"{cell}.sp"
    netlist.write_text(layout.lclayout_netlist(text))
    return layout.read_transistors(netlist, cell)


def swap_model(line):
    # Replace the sixth field and keep every separator
    parts = re.split(r"(\s+)", line)
    parts[10] = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[parts[10]]
    return "".join(parts)


@pytest.fixture
def transistors(tmp_path):
    return lclayout_transistors(SCHEMATIC.read_text(), CELL, tmp_path)


@pytest.fixture(scope="module")
def rules():
    return RuleTable()


@pytest.fixture(scope="module")
def template():
    return cell_template.measure()


# Netlist for lclayout

@pytest.mark.parametrize("path", [SCHEMATIC, CASES / "spacing.cdl"], ids=["atmr", "spacing"])
def test_netlist_renames_models_only(path, tmp_path):
    text = path.read_text()
    derived = layout.lclayout_netlist(text)
    assert derived.endswith("\n") and not derived.endswith("\n\n")
    before, after = text.splitlines(), derived.splitlines()
    assert len(before) == len(after)

    # Compare line by line
    devices = 0
    for old, new in zip(before, after):
        if old[:1] in ("M", "m"):
            devices += 1
            assert new == swap_model(old)
        else:
            assert new == old
    print(f"{path.name}: {devices} device lines renamed, {len(before) - devices} lines unchanged", flush=True)
    assert devices

    # Read the derived netlist as lclayout does
    cell = re.search(r"^\.SUBCKT\s+(\S+)", text, re.M).group(1)
    netlist = tmp_path / f"{cell}.sp"
    netlist.write_text(derived)
    for name, t in layout.read_transistors(netlist, cell).items():
        assert t.channel_type.name == {"n": "NMOS", "p": "PMOS"}[name[1].lower()], name


def test_netlist_refuses_unknown_model():
    text = SCHEMATIC.read_text().replace("MN4 X QB VSS VSS sg13_lv_nmos", "MN4 X QB VSS VSS sg13_hv_nmos")
    print("MN4 on sg13_hv_nmos", flush=True)
    with pytest.raises(LayoutError, match="uses model sg13_hv_nmos"):
        layout.lclayout_netlist(text)


def test_netlist_refuses_truncated_device():
    text = re.sub(r"^(MN4 X QB VSS VSS) .*$", r"\1", SCHEMATIC.read_text(), flags=re.M)
    print("MN4 cut after its terminals", flush=True)
    with pytest.raises(LayoutError, match="is not a MOS device: MN4 X QB VSS VSS"):
        layout.lclayout_netlist(text)


# Committed placement

def test_committed_placement_reads(transistors):
    positions = layout.read_placement(PLACEMENT, CELL)
    print(f"{PLACEMENT.relative_to(ROOT)}: {len(positions)} devices", flush=True)
    assert set(positions) == set(transistors)


BROKEN_PLACEMENTS = [
    ("row 2", lambda data: data["transistors"]["MN1"].update(row=2)),
    ("string column", lambda data: data["transistors"]["MN1"].update(column="2")),
    ("missing flip", lambda data: data["transistors"]["MN1"].pop("flip")),
    ("string flip", lambda data: data["transistors"]["MN1"].update(flip="true")),
    ("missing left", lambda data: data["transistors"]["MN1"].pop("left")),
    ("left as number", lambda data: data["transistors"]["MN1"].update(left=1)),
    ("extra key", lambda data: data["transistors"]["MN1"].update(width=1)),
    ("entry as list", lambda data: data["transistors"].update(MN1=[2, 0, True])),
    ("column true", lambda data: data["transistors"]["MN1"].update(column=True)),
    ("negative column", lambda data: data["transistors"]["MN1"].update(column=-1)),
    ("no transistors", lambda data: data.update(transistors={})),
    ("transistors as list", lambda data: data.update(transistors=[])),
    ("version 2", lambda data: data.update(version=2)),
    ("wrong cell", lambda data: data.update(cell="esmaj_cel2_1")),
]


@pytest.mark.parametrize("case, edit", BROKEN_PLACEMENTS, ids=[case for case, _ in BROKEN_PLACEMENTS])
def test_broken_placement_fails(case, edit, tmp_path):
    data = json.loads(PLACEMENT.read_text())
    edit(data)
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    print(f"placement with {case}", flush=True)
    with pytest.raises(LayoutError, match=re.escape(str(path))):
        layout.read_placement(path, CELL)


@pytest.mark.parametrize("case, text", [
    ("missing file", None),
    ("invalid JSON", '{"cell": "esmaj_atmr_1", '),
    ("top level list", "[]"),
    ("top level number", "1"),
])
def test_unreadable_placement_fails(case, text, tmp_path):
    path = tmp_path / "placement.json"
    if text is not None:
        path.write_text(text)
    print(f"placement file: {case}", flush=True)
    with pytest.raises(LayoutError, match=re.escape(str(path))):
        layout.read_placement(path, CELL)


def test_placement_of_other_cell_fails():
    print(f"{CELL}'s placement read as esmaj_cel2_1", flush=True)
    with pytest.raises(LayoutError, match="not a version 1 placement of esmaj_cel2_1"):
        layout.read_placement(PLACEMENT, "esmaj_cel2_1")


# Working placement

def test_working_placement_takes_schematic_nets(transistors):
    positions = layout.read_placement(PLACEMENT, CELL)
    working = layout.working_placement(positions, transistors, CELL)
    assert working["cell_name"] == CELL
    assert set(working["transistor_locations"]) == set(working["transistor_nets"]) == {name[1:] for name in positions}
    flips = 0
    for name, position in positions.items():
        t = transistors[name]
        nets = [t.source_net, t.gate_net, t.drain_net]
        if position["flip"]:
            nets.reverse()
            flips += 1
        assert working["transistor_nets"][name[1:]] == nets, name
        assert working["transistor_locations"][name[1:]] == [position["column"], position["row"]]
    print(f"{len(positions)} devices, {flips} flipped, nets follow the schematic", flush=True)
    assert 0 < flips < len(positions)


def test_flip_swaps_source_and_drain(transistors):
    positions = layout.read_placement(PLACEMENT, CELL)
    print("MN4 placed both ways by its flag, with a left net it no longer has", flush=True)
    t = transistors["MN4"]
    positions["MN4"]["left"] = "RENAMED"
    for flip, expected in ((False, [t.source_net, t.gate_net, t.drain_net]), (True, [t.drain_net, t.gate_net, t.source_net])):
        positions["MN4"]["flip"] = flip
        assert layout.working_placement(positions, transistors, CELL)["transistor_nets"]["N4"] == expected


def test_left_net_decides_over_flip(transistors):
    positions = layout.read_placement(PLACEMENT, CELL)
    print("MN4 keeps its left net on the left whatever its flag says", flush=True)
    t = transistors["MN4"]
    for left, other in ((t.source_net, t.drain_net), (t.drain_net, t.source_net)):
        for flip in (False, True):
            positions["MN4"].update(left=left, flip=flip)
            assert layout.working_placement(positions, transistors, CELL)["transistor_nets"]["N4"] == [left, t.gate_net, other]


@pytest.mark.parametrize("change", ["one more", "one less"])
def test_device_count_change_asks_for_placement(change, tmp_path):
    text = SCHEMATIC.read_text()
    if change == "one more":
        text = text.replace(".ENDS", "MN5 X QB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1\n.ENDS")
    else:
        text = re.sub(r"^MP4 .*\n", "", text, flags=re.M)
    transistors = lclayout_transistors(text, CELL, tmp_path)
    print(f"schematic with {change} device: {len(transistors)} devices", flush=True)
    with pytest.raises(LayoutError, match=r"place the cell again with make place CELL=esmaj_atmr_1"):
        layout.working_placement(layout.read_placement(PLACEMENT, CELL), transistors, CELL)


def test_positions_round_trip(transistors):
    positions = layout.read_placement(PLACEMENT, CELL)
    working = json.loads(json.dumps(layout.working_placement(positions, transistors, CELL)))
    print("positions through lclayout's placement file and back", flush=True)
    assert layout.positions_from_lclayout(working, transistors) == positions


def test_other_gate_net_fails(transistors):
    working = layout.working_placement(layout.read_placement(PLACEMENT, CELL), transistors, CELL)
    working["transistor_nets"]["N1"][1] = "B"
    print("lclayout placement with N1's gate on B", flush=True)
    with pytest.raises(LayoutError, match="MN1 with nets that are not the schematic's"):
        layout.positions_from_lclayout(working, transistors)


def test_other_source_net_fails(transistors):
    working = layout.working_placement(layout.read_placement(PLACEMENT, CELL), transistors, CELL)
    working["transistor_nets"]["P4"] = ["X", "QB", "X"]
    print("lclayout placement with P4's source on X", flush=True)
    with pytest.raises(LayoutError, match="MP4 with nets that are not the schematic's"):
        layout.positions_from_lclayout(working, transistors)


# Metal1 area

def area_rules(rules):
    minimum_area, spacing = rules.um("M1_d") * 1e6, rules.nm("M1_b")
    assert (minimum_area, spacing) == (90000, 180)
    return minimum_area, spacing


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result


def grown_piece(grown, box):
    return grown.interacting(region(box))


def test_small_pad_grows(rules):
    minimum_area, spacing = area_rules(rules)
    pad, neighbour = (0, 0, 260, 260), (440, -500, 700, 800)
    grown = layout.grow_small_metal(region(pad, neighbour), minimum_area, spacing, db.Region())
    piece = grown_piece(grown, pad)
    print(f"0.26 x 0.26 um pad grows to {piece.bbox()}, {piece.area() / 1e6:.4f} um2", flush=True)
    assert piece.area() >= minimum_area
    assert (region(pad) - piece).is_empty()
    assert piece.separation_check(region(neighbour), spacing).is_empty()
    assert (grown_piece(grown, neighbour) ^ region(neighbour)).is_empty()


def test_pad_at_least_area_is_kept(rules):
    minimum_area, spacing = area_rules(rules)
    pad = (0, 0, 300, 300)
    print("0.30 x 0.30 um pad, exactly 0.09 um2", flush=True)
    grown = layout.grow_small_metal(region(pad), minimum_area, spacing, db.Region())
    assert (grown ^ region(pad)).is_empty()


def test_boxed_pad_fails(rules):
    minimum_area, spacing = area_rules(rules)
    pad = (0, 0, 260, 260)
    neighbours = region((-1000, 440, 1260, 800), (-1000, -540, 1260, -180), (-540, -180, -180, 440), (440, -180, 800, 440))
    print("pad boxed in at 0.18 um on all four sides", flush=True)
    with pytest.raises(LayoutError, match="cannot be grown"):
        layout.grow_small_metal(region(pad) + neighbours, minimum_area, spacing, db.Region())
    print("same pad boxed in by the keep-out", flush=True)
    with pytest.raises(LayoutError, match="cannot be grown"):
        layout.grow_small_metal(region(pad), minimum_area, spacing, neighbours)


@pytest.mark.parametrize("case, blocks", [
    ("neighbour above", [(-500, 440, 760, 800)]),
    ("rail above", [(-500, 440, 760, 800), "keep"]),
    ("neighbours above and below", [(-500, 440, 760, 800), (-500, -500, 760, -180)]),
    ("neighbours above, below and right", [(-500, 440, 760, 800), (-500, -500, 760, -180), (440, -180, 800, 440)]),
])
def test_blocked_first_choice_keeps_space(case, blocks, rules):
    minimum_area, spacing = area_rules(rules)
    pad = (0, 0, 260, 260)
    boxes = [block for block in blocks if block != "keep"]
    metal, keep_out = (region(pad), region(*boxes)) if "keep" in blocks else (region(pad, *boxes), db.Region())
    grown = layout.grow_small_metal(metal, minimum_area, spacing, keep_out)
    piece = grown_piece(grown, pad)
    print(f"{case}: pad grows to {piece.bbox()}", flush=True)
    assert piece.area() >= minimum_area
    assert (region(pad) - piece).is_empty()
    assert piece.separation_check(region(*boxes), spacing).is_empty()


def test_two_small_pads_keep_space(rules):
    minimum_area, spacing = area_rules(rules)
    lower, upper = (0, 0, 260, 260), (0, 500, 260, 760)
    print("two 0.26 x 0.26 um pads 0.24 um apart", flush=True)
    grown = layout.grow_small_metal(region(lower, upper), minimum_area, spacing, db.Region())
    first, second = grown_piece(grown, lower), grown_piece(grown, upper)
    print(f"pads grow to {first.bbox()} and {second.bbox()}", flush=True)
    assert first.count() == second.count() == 1 and (first ^ second).area() > 0
    assert first.area() >= minimum_area and second.area() >= minimum_area
    assert first.separation_check(second, spacing).is_empty(), "the grown pads are closer than 0.18 um"


# Row bands

def band_limits(rules, template):
    # Widest device each row holds, from the technology's diffusion offset
    offset = sg13g2_lclayout.build(template=template)["transistor_offset_y"]
    nmos = min(template.psd_body[0] - rules.nm("pSD_j"), template.nwell[0] - rules.nm("NW_d")) - offset
    pmos = template.height - offset - (template.nwell[0] + rules.nm("NW_c"))
    return nmos, pmos


def band_case(name, tmp_path):
    return lclayout_transistors((CASES / "band_widths.cdl").read_text(), name, tmp_path)


def test_band_cases_sit_on_the_edges(rules, template, tmp_path):
    nmos, pmos = band_limits(rules, template)
    print(f"nmos row holds {nmos} nm, pmos row {pmos} nm", flush=True)
    widths = {name: {device: round(t.channel_width * 1e9) for device, t in band_case(name, tmp_path).items()}
              for name in ("band_inside", "nmos_past", "pmos_past")}
    assert widths == {
        "band_inside": {"MN1": nmos, "MP1": pmos},
        "nmos_past": {"MN1": nmos + 5, "MP1": pmos},
        "pmos_past": {"MN1": nmos, "MP1": pmos + 5},
    }


def test_devices_inside_band_pass(rules, template, tmp_path):
    print("nmos and pmos that fill their bands", flush=True)
    layout.check_widths(band_case("band_inside", tmp_path), rules, template)
    layout.check_widths(lclayout_transistors(SCHEMATIC.read_text(), CELL, tmp_path), rules, template)


@pytest.mark.parametrize("case, device", [("nmos_past", "MN1"), ("pmos_past", "MP1")])
def test_device_past_band_fails(case, device, rules, template, tmp_path):
    print(f"{case}: {device} 5 nm wider than its band", flush=True)
    with pytest.raises(LayoutError, match=rf"{device} is \d+ nm wide, more than the \w+ row holds"):
        layout.check_widths(band_case(case, tmp_path), rules, template)
