"""Liberty figures against hand sums and hand decks"""

import re
import shutil
from pathlib import Path

import pytest

from esmaj import spice
from esmaj.views import liberty
import latch_decks

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "esmaj_typ_1p20V_25C.lib"
CELLS = ("esmaj_atmr_1", "esmaj_cel2_1")
VDD = 1.2
EPSILON_0 = 8.8541878176e-12
MICRON = 1e-6
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PSP_KEYS = ("toxo", "toxovo", "epsroxo", "lap", "lov", "dlq", "dwq", "wot", "lvaro", "lvarl", "lvarw",
            "wvaro", "wvarl", "wvarw", "cfrw")


def si(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.strip().lower())
    assert match and match.group(2) in SUFFIXES, f"not a number: {text}"
    return float(match.group(1)) * SUFFIXES[match.group(2)]


@pytest.fixture(scope="module")
def library(extract):
    # Extract the cells if their netlists are missing
    extract(*CELLS)

    # Read the typical library and check its conditions
    print(f"reading {TYPICAL.relative_to(ROOT)}", flush=True)
    found = liberty.read(TYPICAL)
    assert (found.number("nom_voltage"), found.number("nom_temperature")) == (VDD, 25)
    return found


def run_deck(name: str, cell: str, folder: Path, names: list[str]) -> dict[str, float]:
    # Copy the extracted netlist beside the deck and run it
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(EXTRACTED / f"{cell}.spice", folder)
    print(f"running {name} on build/extracted/{cell}.spice", flush=True)
    return spice.run((CASES / name).read_text(), folder, names)


def deck_parameter(name: str, key: str) -> float:
    found = re.findall(rf"^\.param {key}=(\S+)$", (CASES / name).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{name} has no single .param {key}"
    return si(found[0])


def grid_point(library: liberty.Group, deck: str, table: liberty.Table) -> tuple[int, int, float, float]:
    # Find the deck's slew and load among the table's index values, at an interior point of the table
    slew, load = deck_parameter(deck, "slew"), deck_parameter(deck, "load")

    # Set rel with abs=0 in every comparison, since approx's default abs of 1e-12 would pass any femtofarad
    rows = [i for i, value in enumerate(table.index_1) if value * 1e-9 == pytest.approx(slew, rel=1e-9, abs=0)]
    columns = [j for j, value in enumerate(table.index_2) if value * 1e-12 == pytest.approx(load, rel=1e-9, abs=0)]
    assert len(rows) == 1 and len(columns) == 1, f"update {deck}: {slew:g} s, {load:g} F is no index point"
    i, j = rows[0], columns[0]
    assert 0 < i < len(table.index_1) - 1 and 0 < j < len(table.index_2) - 1
    print(f"  {deck} at index_1 entry {i + 1} ({slew * 1e9:g} ns), index_2 entry {j + 1} ({load * 1e12:g} pF)")

    # Check that a ramp of slew/0.6 fits the library's thresholds
    for edge in ("rise", "fall"):
        assert library.number(f"slew_lower_threshold_pct_{edge}") == 20
        assert library.number(f"slew_upper_threshold_pct_{edge}") == 80
        assert library.number(f"input_threshold_pct_{edge}") == library.number(f"output_threshold_pct_{edge}") == 50
    assert library.number("slew_derate_from_library") == 1
    return i, j, slew, load


def voter_arc(library: liberty.Group, kind: str) -> liberty.Group:
    output = library.one("cell", "esmaj_atmr_1").one("pin", "X")
    found = [group for group in output.all(kind) if group.attributes.get("related_pin") == "A"]
    assert len(found) == 1, f"{len(found)} {kind} groups from A"
    return found[0]


# Pin capacitance

def kit_models(process: str) -> dict[str, tuple[dict[str, str], dict[str, float]]]:
    """PSP parameters of sg13_lv_nmos and sg13_lv_pmos from the kit's ngspice/models/sg13g2_moslv_parm.lib
    (TOXO, TOXOVO, LAP, LOV, DLQ and the rest), and the corner's factors from cornerMOSlv.lib"""
    folder = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    corner = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL mos_{process}\b",
                       (folder / "cornerMOSlv.lib").read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert corner, f"no mos_{process} in cornerMOSlv.lib"
    factors = {name.lower(): float(value)
               for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", corner.group(1), re.MULTILINE)}
    text = (folder / "sg13g2_moslv_parm.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        # Take the plain model, not the _rf one that rfmode=1 selects
        block = re.search(rf"^\.model sg13g2_lv_{kind}_psp\s.*?(?=^[^+])", text, re.MULTILINE | re.DOTALL)
        assert block, f"no sg13g2_lv_{kind}_psp in sg13g2_moslv_parm.lib"
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", block.group(0))}
        found[f"sg13_lv_{kind}"] = (parameters, factors)
    return found


def evaluate(expression: str, names: dict[str, float]) -> float:
    # Evaluate one of the kit's quoted parameter expressions
    return float(eval(expression.strip("'"), {"__builtins__": {}}, names))


def gate_terms(device: spice.Device, models) -> dict[str, float]:
    """Full-swing gate capacitances of one device, in farads, after COX, CGOV and CFR of PSP 103.6

    The relations are those of the kit's libs.tech/verilog-a/psp103/PSP103_module.include. The CV length
    L + LVARO terms - 2 LAP + DLQ is 37 nm (nmos) and 25 nm (pmos) at l=0.13u and pre_layout=0, far
    below the drawn 130 nm, so Cox times the drawn W*L ("drawn") would make the sum nearly twice the
    Liberty figure.
    """
    parameters, factors = models[device.model]
    names = dict(factors, pre_layout=si(device.parameters.get("pre_layout", "1")),
                 ng=si(device.parameters.get("ng", "1")))
    value = {key: evaluate(parameters[key], names) for key in PSP_KEYS}
    width, length = si(device.parameters["w"]), si(device.parameters["l"])

    # Shift the drawn sizes as the model does
    length_shift = value["lvaro"] * (1 + value["lvarl"] * MICRON / length) * (1 + value["lvarw"] * MICRON / width)
    width_shift = value["wvaro"] * (1 + value["wvarl"] * MICRON / length) * (1 + value["wvarw"] * MICRON / width)
    cv_length = length + length_shift - 2 * value["lap"] + value["dlq"]
    cv_width = width + width_shift - 2 * value["wot"] + value["dwq"]
    permittivity = EPSILON_0 * value["epsroxo"]

    # Add both overlaps and both outer fringes, since LOVD=0 and swjunasym=0 give the drain the source's values
    return {
        "channel": permittivity / value["toxo"] * cv_width * cv_length,
        "overlap": 2 * permittivity / value["toxovo"] * cv_width * value["lov"],
        "fringe": 2 * value["cfrw"] * (width + width_shift + value["dwq"]) / MICRON,
        "drawn": permittivity / value["toxo"] * width * length,
    }


def test_voter_pin_capacitance_against_hand_sum(library):
    print("summing the capacitance of esmaj_atmr_1 pin A from the extracted netlist and the kit's tt models")
    subcircuit = spice.read_subcircuit(EXTRACTED / "esmaj_atmr_1.spice", "esmaj_atmr_1")
    models = kit_models("tt")

    # Sum the gates on A
    gates = 0.0
    kinds = set()
    assert len(subcircuit.devices) == 10
    for device in subcircuit.devices:
        if device.gate != "A":
            continue
        terms = gate_terms(device, models)
        kinds.add(device.model)
        gates += terms["channel"] + terms["overlap"] + terms["fringe"]
        print(f"  {device.name} {device.model} w={device.parameters['w']} l={device.parameters['l']}:"
              f" channel {terms['channel'] * 1e15:.3f} fF (drawn W*L {terms['drawn'] * 1e15:.3f} fF),"
              f" overlap {terms['overlap'] * 1e15:.3f} fF, fringe {terms['fringe'] * 1e15:.3f} fF")
    assert kinds == {"sg13_lv_nmos", "sg13_lv_pmos"}

    # Add the wiring on A
    wiring = 0.0
    for line in subcircuit.lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("cw") and "A" in fields[1:3]:
            wiring += si(fields[3])
            print(f"  {' '.join(fields)}")
    assert wiring > 0

    # Compare within 25%
    # The hand sum takes every term at its full value. The swing loses the channel charge below the
    # threshold, and gains the Miller charge of the overlap and Cw to QB, which moves against A.
    hand = gates + wiring
    listed = library.one("cell", "esmaj_atmr_1").one("pin", "A").number("capacitance") * 1e-12
    print(f"  pin A capacitance: hand sum {hand * 1e15:.3f} fF (gates {gates * 1e15:.3f} fF,"
          f" wiring {wiring * 1e15:.3f} fF), Liberty {listed * 1e15:.3f} fF")
    assert listed == pytest.approx(hand, rel=0.25, abs=0)


# Leakage

@pytest.mark.parametrize("deck, cell, when, level", [
    ("atmr_leakage_tt_1p20V_25C.cir", "esmaj_atmr_1", "A&!B&!C", 0.0),
    ("cel2_leakage_tt_1p20V_25C.cir", "esmaj_cel2_1", "A&!B&Q", VDD),
])
def test_leakage_against_own_operating_point(library, tmp_path, deck, cell, when, level):
    figures = run_deck(deck, cell, tmp_path, ["power", "level"])
    print(f"  output at {figures['level']:.4f} V")
    assert figures["level"] == pytest.approx(level, abs=0.02 * VDD)

    # Compare within 1%, which still tells apart the voter's two contention currents (2.8%)
    found = [group for group in library.one("cell", cell).all("leakage_power") if group.get("when") == when]
    assert len(found) == 1, f"{len(found)} leakage_power groups of {cell} when {when}"
    listed = found[0].number("value") * 1e-12
    print(f"  {cell} leakage when {when}: own deck {figures['power'] * 1e12:.6g} pW, Liberty {listed * 1e12:.6g} pW")
    assert listed == pytest.approx(figures["power"], rel=0.01, abs=0)


# Energy

def test_voter_energy_against_own_transient(library, tmp_path):
    deck = "atmr_energy_tt_1p20V_25C.cir"
    power = voter_arc(library, "internal_power")
    rise, fall = liberty.table(power.one("rise_power")), liberty.table(power.one("fall_power"))
    i, j, _, load = grid_point(library, deck, rise)
    assert (fall.index_1, fall.index_2) == (rise.index_1, rise.index_2)
    figures = run_deck(deck, "esmaj_atmr_1", tmp_path, ["energy_rise", "energy_fall", "x_before", "x_high", "x_low"])

    # Check that X sat on its rail at the start and end of each window
    print(f"  X at {figures['x_before']:.4f} V, {figures['x_high']:.4f} V, {figures['x_low']:.4f} V")
    for name, rail in (("x_before", 0.0), ("x_high", VDD), ("x_low", 0.0)):
        assert figures[name] == pytest.approx(rail, abs=0.001 * VDD)

    # Compare the sum of both edges within 1%
    load_energy = load * VDD ** 2
    listed_rise, listed_fall = rise.at(i, j) * 1e-12, fall.at(i, j) * 1e-12
    total = figures["energy_rise"] + figures["energy_fall"]
    listed = load_energy + listed_rise + listed_fall
    tolerance = 0.01 * listed
    print(f"  supply energy of both edges less the standing current: own deck {total * 1e15:.3f} fJ,"
          f" Liberty C*VDD^2 + rise_power + fall_power {listed * 1e15:.3f} fJ"
          f" ({load_energy * 1e15:.3f} + {listed_rise * 1e15:.4f} + {listed_fall * 1e15:.4f})")
    assert total == pytest.approx(listed, abs=tolerance)

    # Check that the load's share is counted exactly once
    for wrong, label in ((listed - load_energy, "without C*VDD^2"), (listed + load_energy, "with C*VDD^2 twice")):
        print(f"  Liberty sum {label}: {wrong * 1e15:.3f} fJ")
        assert abs(total - wrong) > 10 * tolerance

    # Compare each edge within 0.1 fJ, against 0.7 to 0.9 pJ drawn from VDD in each window
    own_rise, own_fall = figures["energy_rise"] - load_energy, figures["energy_fall"]
    print(f"  rise_power: own deck {own_rise * 1e15:.4f} fJ, Liberty {listed_rise * 1e15:.4f} fJ")
    print(f"  fall_power: own deck {own_fall * 1e15:.4f} fJ, Liberty {listed_fall * 1e15:.4f} fJ")
    assert abs(listed_rise - listed_fall) > 10 * 1e-16, "rise_power and fall_power are too close to tell apart here"
    assert own_rise == pytest.approx(listed_rise, abs=1e-16)
    assert own_fall == pytest.approx(listed_fall, abs=1e-16)


# Delay

def test_voter_delay_against_own_transient(library, tmp_path):
    deck = "atmr_delay_tt_1p20V_25C.cir"
    timing = voter_arc(library, "timing")
    rise, fall = liberty.table(timing.one("cell_rise")), liberty.table(timing.one("cell_fall"))
    i, j, _, _ = grid_point(library, deck, rise)
    assert (fall.index_1, fall.index_2) == (rise.index_1, rise.index_2)
    figures = run_deck(deck, "esmaj_atmr_1", tmp_path, ["delay_rise", "delay_fall", "x_high"])
    assert figures["x_high"] == pytest.approx(VDD, abs=0.001 * VDD)

    # Check that the point tells rise from fall, and that X follows A
    listed_rise, listed_fall = rise.at(i, j) * 1e-9, fall.at(i, j) * 1e-9
    tolerance = max(0.01 * max(listed_rise, listed_fall), 1e-12)
    print(f"  Liberty cell_rise {listed_rise * 1e12:.2f} ps, cell_fall {listed_fall * 1e12:.2f} ps,"
          f" tolerance {tolerance * 1e12:.2f} ps")
    assert abs(listed_rise - listed_fall) > 10 * tolerance
    assert timing.get("timing_sense") == "positive_unate"

    # Compare within 1% or 1 ps
    for edge, own, listed in (("rise", figures["delay_rise"], listed_rise), ("fall", figures["delay_fall"], listed_fall)):
        print(f"  cell_{edge}: own deck {own * 1e12:.2f} ps, Liberty {listed * 1e12:.2f} ps")
        assert own == pytest.approx(listed, rel=0.01, abs=1e-12)


# Latch setup and pulse width

LATCH = latch_decks.LATCH


@pytest.fixture(scope="module")
def latch(extract):
    # Extract the latch if its netlist is missing, and read its Liberty cell
    extract(LATCH)
    print(f"reading {TYPICAL.relative_to(ROOT)}", flush=True)
    return liberty.read(TYPICAL).one("cell", LATCH)


def test_latch_setup_against_own_deck(latch, tmp_path):
    deck = "atmrl_setup_tt_1p20V_25C.cir"
    timing = [group for group in latch.one("pin", "D").all("timing") if group.get("timing_type") == "setup_falling"]
    assert len(timing) == 1 and timing[0].get("related_pin") == "GATE"
    table = liberty.table(timing[0].one("rise_constraint"))

    # Take the grid point of the deck's slews, an index value of the kit inside the grid
    i, j = table.entry(deck_parameter(deck, "data_slew") * 1e9, deck_parameter(deck, "gate_slew") * 1e9)
    assert 0 < i < len(table.index_1) - 1 and 0 < j < len(table.index_2) - 1
    setup = table.at(i, j) * 1e-9
    print(f"  setup of D rising at D and GATE transition {table.index_1[i]:g} ns: {setup * 1e12:.2f} ps")
    assert setup > 0

    # Capture at 110% of the setup on all three storage nodes, and miss on all three at 70%
    names = [f"n{k}_{when}" for k in (1, 2, 3) for when in ("start", "end")] + ["q_end"]
    for share, level in ((1.1, 1), (0.7, 0)):
        figures = latch_decks.run(deck, tmp_path / f"setup_{share:g}", names, setup=share * setup)
        start, end = latch_decks.held(figures, "", "start"), latch_decks.held(figures, "", "end")
        print(f"  setup {share:g} x: storage nodes {', '.join(f'{v:.3f}' for v in start)} V before,"
              f" {', '.join(f'{v:.3f}' for v in end)} V after, Q {figures['q_end']:.3f} V")
        assert latch_decks.at_rail(start, 0)
        assert latch_decks.at_rail(end, level)


def test_latch_pulse_width_against_own_deck(latch, tmp_path):
    deck = "atmrl_width_tt_1p20V_25C.cir"
    timing = [group for group in latch.one("pin", "GATE").all("timing") if group.get("timing_type") == "min_pulse_width"]
    assert len(timing) == 1
    index, values = liberty.width_table(timing[0].one("rise_constraint"))

    # Take the entry of the deck's slew, where the pulse at 70% is a triangle short of the rail
    slew = deck_parameter(deck, "gate_slew") * 1e9
    places = [k for k, value in enumerate(index) if abs(value - slew) <= 1e-6 * slew]
    assert len(places) == 1
    i = places[0]
    width = values[i] * 1e-9
    print(f"  pulse width at GATE transition {index[i]:g} ns: {width * 1e12:.2f} ps")

    # At 110% both copies load their new level on all three storage nodes; at 70% the copy whose level
    # sets the width keeps its old level on all three
    names = [f"x{level}_n{k}_{when}" for level in (1, 0) for k in (1, 2, 3) for when in ("start", "end")]
    for share in (1.1, 0.7):
        figures = latch_decks.run(deck, tmp_path / f"width_{share:g}", names + ["gate_peak"], width=share * width)
        loaded = {}
        for level in (1, 0):
            start, end = latch_decks.held(figures, f"x{level}_", "start"), latch_decks.held(figures, f"x{level}_", "end")
            print(f"  width {share:g} x, copy loading {level}: {', '.join(f'{v:.3f}' for v in start)} V before,"
                  f" {', '.join(f'{v:.3f}' for v in end)} V after (GATE peak {figures['gate_peak']:.3f} V)")
            assert latch_decks.at_rail(start, 1 - level)
            loaded[level] = "captured" if latch_decks.at_rail(end, level) else "missed" if latch_decks.at_rail(end, 1 - level) else "split"
        if share > 1:
            assert set(loaded.values()) == {"captured"}
        else:
            assert "missed" in loaded.values()
