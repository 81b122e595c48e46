"""Delay bench and delay pick tests"""

import re
from pathlib import Path

import pytest

from esmaj import delay, sizing, spice

CASES = Path(__file__).parent / "cases"
TYPICAL = sizing.DELAY_CORNERS[0]
VOTER = sizing.CELLS["esmaj_atmr_1"]
SCHMITT = sizing.CELLS["esmaj_atmrst_1"]
FLOOR = sizing.HYSTERESIS_FLOOR


def schematic(cell: str) -> Path:
    return sizing.ROOT / "cells" / cell / f"{cell}.cdl"


def candidate(delay_ss: float, margin: float, input_nmos: float = 0.30, input_pmos: float = 0.56):
    widths = {"input_nmos": input_nmos, "input_pmos": input_pmos, "output_nmos": 0.74, "output_pmos": 1.12}
    figures = {process: delay.Delays(value, "a_b0c1 fall", 1.5e-15, 1e-4)
               for process, value in (("tt", delay_ss * 0.7), ("ss", delay_ss))}
    return sizing.Candidate(widths, margin, sizing.Condition("fs", 1.08, 25), figures)


def test_voter_and_celement_arcs():
    print("listing the arcs of both cells")
    voter = [arc.name for arc in delay.arcs(VOTER)]
    assert voter == ["a_b0c1", "a_b1c0", "b_a0c1", "b_a1c0", "c_a0b1", "c_a1b0"]
    celement = delay.arcs(sizing.CELLS["esmaj_cel2_1"])
    assert [(arc.pin, arc.rise_side, arc.fall_side) for arc in celement] == [
        ("A", (("B", 1),), (("B", 0),)), ("B", (("A", 1),), (("A", 0),))]


def test_pick_least_delay_in_both_orders():
    fast, slow = candidate(170e-12, 0.30, input_pmos=0.52), candidate(181e-12, 0.31, input_pmos=0.56)
    for order in ([fast, slow], [slow, fast]):
        print(f"picking from delays {[c.worst('ss') for c in order]}")
        assert sizing.pick(order, 0.140) is fast


def test_pick_refuses_a_candidate_just_under_the_margin_floor():
    under = candidate(150e-12, 0.1399)
    over = candidate(190e-12, 0.1401)
    for order in ([under, over], [over, under]):
        print("picking with a faster candidate 0.1 mV under the floor")
        assert sizing.pick(order, 0.140) is over
    assert sizing.pick([under], 0.140) is None


def test_pick_breaks_a_tie_on_input_width():
    narrow, wide = candidate(170e-12, 0.20, input_pmos=0.50), candidate(170e-12, 0.30, input_pmos=0.56)
    for order in ([narrow, wide], [wide, narrow]):
        print("picking between equal delays")
        assert sizing.pick(order, 0.140) is narrow


def schmitt_candidate(delay_ss: float, margin: float, hysteresis: float | None, input_pmos: float = 0.56):
    found = candidate(delay_ss, margin, input_pmos=input_pmos)
    found.widths.update(feedback_nmos=0.30, feedback_pmos=0.30)
    found.hysteresis, found.hysteresis_condition = hysteresis, sizing.Condition("ff", 1.08, 125)
    return found


def test_pick_with_unequal_hysteresis_in_both_orders():
    fast = schmitt_candidate(400e-12, 0.150, 0.060, input_pmos=0.52)
    slow = schmitt_candidate(450e-12, 0.150, 0.200, input_pmos=0.60)
    for order in ([fast, slow], [slow, fast]):
        print(f"picking from hysteresis {[c.hysteresis for c in order]} and delays {[c.worst('ss') for c in order]}")
        assert sizing.pick(order, 0.140, FLOOR) is fast


def test_pick_refuses_a_candidate_just_under_the_hysteresis_floor():
    under = schmitt_candidate(1e-12, 0.300, 0.0499)
    over = schmitt_candidate(600e-12, 0.141, 0.0501)
    for order in ([under, over], [over, under]):
        print("picking with a much faster candidate 0.1 mV under the hysteresis floor")
        assert sizing.pick(order, 0.140, FLOOR) is over
    assert sizing.pick([under], 0.140, FLOOR) is None
    print("picking a candidate with exactly the floor")
    assert sizing.pick([schmitt_candidate(600e-12, 0.141, 0.050)], 0.140, FLOOR) is not None


def test_pick_without_a_hysteresis_fails():
    bare = schmitt_candidate(400e-12, 0.150, None)
    print("picking a Schmitt candidate whose hysteresis was never measured, which must fail")
    with pytest.raises(ValueError):
        sizing.pick([bare], 0.140, FLOOR)


def test_pick_without_a_delay_fails():
    bare = sizing.Candidate(candidate(170e-12, 0.3).widths, 0.3, sizing.Condition("tt", 1.2, 25))
    print("picking a candidate whose delay was never measured, which must fail")
    with pytest.raises(ValueError):
        sizing.pick([bare], 0.140)


def test_greatest_delay_in_both_orders():
    rows = [(165.5e-12, "a_b0c1 fall"), (167.5e-12, "c_a0b1 fall")]
    for order in (rows, rows[::-1]):
        print(f"worst of {order}")
        assert delay.greatest(order) == (167.5e-12, "c_a0b1 fall")
    with pytest.raises(ValueError):
        delay.greatest([])


def test_drawable_just_past_the_finger():
    widths = {"input_nmos": 0.37, "input_pmos": 0.56, "output_nmos": 0.74, "output_pmos": 1.12}
    print("checking inputs as wide as the output fingers and 10 nm wider")
    assert sizing.drawable(VOTER, widths)
    assert not sizing.drawable(VOTER, dict(widths, input_nmos=0.38))
    assert not sizing.drawable(VOTER, dict(widths, input_pmos=0.57))


# The widest width of each role that cells/esmaj_atmrst_1/layout.py draws with every other device at
# 0.30 um: the input nmos is bound by Gat.d under its pin contact, the rest by their rows
SCHMITT_WIDEST = {"input_nmos": 0.66, "input_pmos": 1.24, "output_nmos": 0.96, "output_pmos": 1.24,
                  "feedback_nmos": 0.96, "feedback_pmos": 1.24}


@pytest.mark.parametrize("key", sizing.ROLES + sizing.FEEDBACK_ROLES)
def test_schmitt_drawable_just_past_each_limit(key):
    widths = {role: 0.30 for role in sizing.ROLES + sizing.FEEDBACK_ROLES}
    widest = SCHMITT_WIDEST[key]
    print(f"drawing {key} at 0.30 and {widest:.2f} um and 10 nm past each with the cell's generator")
    assert sizing.drawable(SCHMITT, widths)
    assert sizing.drawable(SCHMITT, dict(widths, **{key: widest}))
    assert not sizing.drawable(SCHMITT, dict(widths, **{key: 0.29}))
    assert not sizing.drawable(SCHMITT, dict(widths, **{key: round(widest + 0.01, 2)}))


@pytest.mark.parametrize("feedback, drawn", [((0.58, 0.58), True), ((0.59, 0.58), False), ((0.58, 0.59), False)])
def test_schmitt_drawable_holds_the_tracks_between_the_rows(feedback, drawn):
    # The contact rows sit in the narrowest devices, here the feedback devices, and the
    # band between them must hold the cell's tracks: 1.16 um of narrowest widths at most
    widths = dict(input_nmos=0.60, input_pmos=1.00, output_nmos=0.90, output_pmos=1.10,
                  feedback_nmos=feedback[0], feedback_pmos=feedback[1])
    print(f"feedback devices of {feedback[0]:.2f} and {feedback[1]:.2f} um are {'drawn' if drawn else 'refused'}")
    assert sizing.drawable(SCHMITT, widths) is drawn


def figures_of(cell, overrides):
    # Figures of one settled copy of each arc, with some replaced
    values = {}
    for k, _ in enumerate(delay.arcs(cell)):
        copy = f"0_{k}"
        values.update({f"drise_{copy}": 80e-12, f"dfall_{copy}": 160e-12, f"vstart_{copy}": 0.0,
                       f"vlow_{copy}": 0.0, f"vhigh_{copy}": 1.2, f"vend_{copy}": 0.0,
                       f"ilow_{copy}": -1e-4, f"ihigh_{copy}": -1.1e-4, f"q_{copy}": -1.6e-15})
    values.update(overrides)
    return values


def test_judge_takes_the_worst_of_every_arc():
    print("judging figures with one slow arc")
    result = delay.judge(VOTER, TYPICAL, figures_of(VOTER, {"drise_0_4": 170e-12}), "0")
    assert (result.worst, result.worst_arc) == (170e-12, "c_a0b1 rise")
    assert result.capacitance == pytest.approx(1.6e-15 / 1.2, rel=1e-9, abs=0)
    assert result.fault_current == pytest.approx(1.1e-4, rel=1e-9, abs=0)


@pytest.mark.parametrize("overrides", [
    {"vhigh_0_2": 0.9},
    {"vstart_0_0": 0.2},
    {"dfall_0_1": -1e-12},
    {"q_0_3": 1e-16},
])
def test_judge_refuses_an_unsettled_or_impossible_copy(overrides):
    print(f"judging figures with {overrides}, which must fail")
    with pytest.raises(spice.SimulationError):
        delay.judge(VOTER, TYPICAL, figures_of(VOTER, overrides), "0")


def test_judge_refuses_a_missing_figure():
    figures = figures_of(VOTER, {})
    del figures["dfall_0_5"]
    print("judging figures with one delay missing, which must fail")
    with pytest.raises(KeyError):
        delay.judge(VOTER, TYPICAL, figures, "0")


def test_stuck_output_fails_the_sweep(tmp_path):
    netlist = CASES / "delay" / "stuck_voter.cdl"
    print(f"measuring the delays of {netlist.name}, whose output never rises, which must fail")
    stuck = sizing.Candidate({"input_nmos": 0.30, "input_pmos": 0.56, "output_nmos": 0.74, "output_pmos": 1.12},
                             0.3, TYPICAL)
    with pytest.raises(spice.SimulationError) as error:
        sizing.measure_delays(VOTER, netlist, "qb", [stuck], tmp_path, 1, [delay.kit_netlist()])
    print(f"  raised: {error.value}")


def test_missing_kit_cell_fails(tmp_path):
    print("measuring with a kit netlist that has no sg13g2_inv_1, which must fail")
    with pytest.raises(spice.SimulationError):
        delay.measure(VOTER, TYPICAL, {"0": spice.read_subcircuit(schematic(VOTER.name), VOTER.name)},
                      [CASES / "kit_ports" / "sg13g2_nand2_1" / "sg13g2_nand2_1.cdl"], tmp_path)


def test_baseline_with_wrong_ports_fails():
    print("building the NAND voter from a netlist whose sg13g2_nand2_1 has other ports, which must fail")
    with pytest.raises(spice.SimulationError):
        delay.baseline([CASES / "delay" / "swapped_nand2.cdl", delay.kit_netlist()])


def hand_widths(deck: Path) -> dict[str, float]:
    found = dict(re.findall(r"^\.param (\w+)=([0-9.]+)u", deck.read_text(), re.MULTILINE))
    return {key: float(value) for key, value in found.items()}


def test_delay_against_hand_deck(tmp_path):
    deck = CASES / "delay" / "atmr_fall_tt_1p20V_25C.cir"

    # Check that the hand deck still has the schematic's widths
    own = sizing.widths_of(VOTER, spice.read_subcircuit(schematic(VOTER.name), VOTER.name), "qb")
    for name in ("atmr_fall_tt_1p20V_25C.cir", "atmr_charge_tt_1p20V_25C.cir", "atmr_losing_tt_1p20V_25C.cir"):
        print(f"checking the widths of {name} against the schematic")
        assert hand_widths(CASES / "delay" / name) == {f"w_{key}": value for key, value in own.items()}, f"update {name}"

    # Run both and compare the worst delay within 2 ps
    print(f"running {deck.name}")
    hand = spice.run(deck.read_text(), tmp_path / "hand", ["tpd_fall"])["tpd_fall"]
    print("running the delay bench on the schematic")
    bench = delay.measure(VOTER, TYPICAL, {"0": spice.read_subcircuit(schematic(VOTER.name), VOTER.name)},
                          [delay.kit_netlist()], tmp_path / "bench")["0"]
    swept = dict(bench.arcs)["a_b0c1 fall"]
    print(f"  X falling after A: hand deck {hand * 1e12:.1f} ps, bench {swept * 1e12:.1f} ps")
    assert swept == pytest.approx(hand, abs=2e-12)

    # Compare the input capacitance with a second deck's charge on A
    print("running atmr_charge_tt_1p20V_25C.cir")
    second = spice.run((CASES / "delay" / "atmr_charge_tt_1p20V_25C.cir").read_text(), tmp_path / "charge", ["cin"])
    print(f"  input capacitance: second deck {second['cin'] * 1e15:.3f} fF, bench {bench.capacitance * 1e15:.3f} fF")
    assert bench.capacitance == pytest.approx(second["cin"], rel=0.03, abs=0)

    # Compare the fault current with the saturation current of the losing device
    print(f"running {deck.name}'s companion operating point of one input device")
    losing = spice.run((CASES / "delay" / "atmr_losing_tt_1p20V_25C.cir").read_text(), tmp_path / "op",
                       ["id_pmos", "id_nmos"])
    saturation = max(abs(losing["id_pmos"]), abs(losing["id_nmos"]))
    print(f"  fault current {bench.fault_current * 1e6:.1f} uA, saturation current {saturation * 1e6:.1f} uA")
    assert bench.fault_current == pytest.approx(saturation, rel=0.10, abs=0)


def test_extracted_voter_is_faster_than_the_nand_voter(tmp_path, extract):
    # Extract the built voter and the kit cells with signoff
    names = [VOTER.name, delay.LOAD_CELL, *delay.BASELINE_PORTS]
    gds = sizing.ROOT / "build" / "gds" / f"{VOTER.name}.gds"
    assert gds.is_file(), f"{gds} is missing, run make layout"
    netlists = extract(*names)
    extracted = netlists[0].parent
    kit_cells = netlists[1:]

    # Compare the worst delays at tt on the same bench
    print("measuring esmaj_atmr_1 and the NAND TMR voter, both extracted, at tt")
    voter = delay.measure(VOTER, TYPICAL, {"0": spice.read_subcircuit(extracted / f"{VOTER.name}.spice", VOTER.name)},
                          kit_cells, tmp_path / "voter")["0"]
    body, support = delay.baseline(kit_cells)
    nand = sizing.Cell(delay.BASELINE, "voter", ("A", "B", "C"), "X")
    baseline = delay.measure(nand, TYPICAL, {"0": body}, kit_cells, tmp_path / "baseline", support)["0"]
    print(f"  esmaj_atmr_1 {voter.worst * 1e12:.1f} ps ({voter.worst_arc}), "
          f"NAND TMR voter {baseline.worst * 1e12:.1f} ps ({baseline.worst_arc})")
    assert voter.worst < baseline.worst


def test_port_without_a_net_fails():
    print("connecting a cell whose port has no net in the bench, which must fail")
    subcircuit = spice.Subcircuit("odd_cell", ("X", "A", "EN", "VDD", "VSS"), ())
    with pytest.raises(spice.SimulationError, match="port EN of odd_cell has no net"):
        delay.connect(subcircuit, "xodd", {"X": "out", "A": "in", "VDD": "vdd", "VSS": "vss"})


# ATMR latch

LATCH = sizing.CELLS["esmaj_atmrl_1"]


def test_latch_edges():
    print("listing the latch's slots where Q moves")
    assert delay.latch_levels() == [0, 1, 0, 0, 0, 1, 1, 1, 0]
    assert delay.latch_edges() == [(1, 0, "rise", "rise"), (2, 0, "fall", "fall"), (5, 1, "rise", "rise"),
                                   (8, 1, "rise", "fall")]


def latch_figures(overrides):
    # Figures of one settled latch and its two fault copies, with some replaced
    figures = {f"v{k}_0": level * 1.2 for k, level in enumerate(delay.latch_levels())}
    figures.update({"d1_0": 110e-12, "d2_0": 95e-12, "d5_0": 135e-12, "d8_0": 100e-12,
                    "q1_0": -2.1e-14, "q5_0": -6.4e-15, "q8_0": -1.0e-14})
    currents = {"i_0_0": -1.0e-4, "i_0_1": -1.2e-4, "out_0_0": 0.0, "out_0_1": 1.2}
    for majority in (0, 1):
        currents.update({f"stored_0_{majority}_n1": (1 - majority) * 1.2, f"stored_0_{majority}_n2": majority * 1.2,
                         f"stored_0_{majority}_n3": majority * 1.2})
    for key, value in overrides.items():
        (currents if key in currents else figures)[key] = value
    return figures, currents


def test_latch_judge_takes_the_worst_in_both_orders():
    for slow, arc in (("d1_0", "d rise"), ("d8_0", "gate fall")):
        print(f"judging latch figures with {slow} the slowest")
        figures, currents = latch_figures({slow: 150e-12})
        result = delay.judge_latch(LATCH, TYPICAL, figures, currents, "0")
        assert (result.worst, result.worst_arc) == (150e-12, arc)
        assert result.capacitance == pytest.approx(2.1e-14 / 1.2, rel=1e-9, abs=0)
        assert result.fault_current == pytest.approx(1.2e-4, rel=1e-9, abs=0)
    figures, currents = latch_figures({"i_0_0": -1.3e-4})
    assert delay.judge_latch(LATCH, TYPICAL, figures, currents, "0").fault_current == pytest.approx(1.3e-4, abs=0)


@pytest.mark.parametrize("overrides, passes", [
    ({"v3_0": 0.119}, True),
    ({"v3_0": 0.121}, False),
    ({"v6_0": 1.079}, False),
    ({"d5_0": -1e-12}, False),
    ({"q8_0": 1e-16}, False),
    ({"stored_0_1_n2": 1.081}, True),
    ({"stored_0_1_n2": 1.079}, False),
    ({"out_0_0": 0.121}, False),
])
def test_latch_judge_just_past_each_limit(overrides, passes):
    print(f"judging latch figures with {overrides}, which must {'pass' if passes else 'fail'}")
    figures, currents = latch_figures(overrides)
    if passes:
        delay.judge_latch(LATCH, TYPICAL, figures, currents, "0")
    else:
        with pytest.raises(spice.SimulationError):
            delay.judge_latch(LATCH, TYPICAL, figures, currents, "0")


def test_latch_judge_refuses_a_missing_figure():
    figures, currents = latch_figures({})
    del currents["stored_0_0_n3"]
    print("judging latch figures with one storage level missing, then one delay, which must fail")
    with pytest.raises(KeyError):
        delay.judge_latch(LATCH, TYPICAL, figures, currents, "0")
    figures, currents = latch_figures({})
    del figures["d2_0"]
    with pytest.raises(KeyError):
        delay.judge_latch(LATCH, TYPICAL, figures, currents, "0")


def test_latch_fault_current_against_the_voter(tmp_path):
    # Give esmaj_atmr_1 the latch's voter widths, so that both draw the same current with one input wrong
    latch = spice.read_subcircuit(schematic(LATCH.name), LATCH.name)
    own = sizing.widths_of(LATCH, latch, "qb")
    voter = sizing.resize(VOTER, spice.read_subcircuit(schematic(VOTER.name), VOTER.name), VOTER.name, "qb", own)

    print(f"measuring {LATCH.name} and {VOTER.name} at {TYPICAL.label} with {own}")
    kit = [delay.kit_netlist()]
    found = delay.measure(LATCH, TYPICAL, {"0": latch}, kit, tmp_path / "latch")["0"]
    gates = delay.measure(VOTER, TYPICAL, {"0": voter}, kit, tmp_path / "voter")["0"]
    print(f"  arcs {found.arcs}, static current with one latch wrong {found.fault_current * 1e6:.1f} uA,"
          f" with one voter input wrong {gates.fault_current * 1e6:.1f} uA")
    assert [label for label, _ in found.arcs] == ["d rise", "d fall", "gate rise", "gate fall"]
    assert found.fault_current == pytest.approx(gates.fault_current, rel=0.02, abs=0)


def test_latch_without_a_storage_node_fails(tmp_path):
    text = re.sub(r"\bN2\b", "a_3_9#", schematic(LATCH.name).read_text())
    netlist = tmp_path / f"{LATCH.name}.spice"
    netlist.write_text(text)
    print("measuring a latch netlist without the node n2, which must fail before ngspice runs")
    with pytest.raises(spice.SimulationError, match="node n2 is not in"):
        delay.measure(LATCH, TYPICAL, {"0": spice.read_subcircuit(netlist, LATCH.name)}, [delay.kit_netlist()],
                      tmp_path / "run")
    assert not (tmp_path / "run").exists()
