"""The Verilog models' output before any write, against the extracted cells powered up in ngspice

A holding cell's model may state a value at power-up only where the transistors come up with it. Each
extracted cell is powered up at every input vector that holds either value, with each input tied low or
high with the supply, and the kit's mismatch models give each copy its own draw. The models are the
committed ones in verilog/. A latch whose storage nodes came up unlike must draw the voter's contention
current until one enable pulse writes them all.
"""

import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from esmaj import char, spice
from esmaj.views import verilog

ROOT = Path(__file__).resolve().parents[1]
STATEFUL = sorted(cell for cell in verilog.FUNCTIONS if verilog.holds_state(cell))

# typ_1p20V_25C with the kit's mismatch models, one draw for each device of each copy from a fixed seed
VDD = 1.2
TEMP = 25
MISMATCH_LIB = ".lib cornerMOSlv.lib mos_tt_mismatch"
SEED = 1
COPIES = 16         # copies of the cell at each holding input vector
RAMP = 1e-9         # supply ramp from 0 V (s)
SETTLE = 5e-9       # time after the ramp at which Q is read (s)
STEP = 20e-12       # largest time step (s)
RAIL_SHARE = 0.1    # Q counts as 0 or 1 within this share of VDD of a rail

# A latch's enable pulse after Q is read, and the window of each copy's mean supply current (s)
PULSE_EDGE = 50e-12
PULSE_HIGH = 0.5e-9
PULSE_SETTLE = 1.5e-9
CURRENT_WINDOW = 0.5e-9
UNLIKE_CURRENT = 10e-6   # least supply current of a latch whose storage nodes came up unlike (A)
QUIET_CURRENT = 0.1e-6   # most supply current of a latch whose storage nodes agree (A)


def level(value, vdd=VDD):
    """Read a power-up level of Q as 0 or 1; a level between the rails is no power-up value"""
    if value <= RAIL_SHARE * vdd:
        return 0
    if value >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise AssertionError(f"Q came up at {value:.4g} V, more than {RAIL_SHARE:.0%} of VDD from both rails")


def bits(vector):
    return "".join(str(bit) for bit in vector.values())


def tag(vector, copy):
    return f"{bits(vector)}_{copy}"


def enable_of(cell, inputs):
    """A latch's enable: the input that is low at every holding vector"""
    found = [port for port in inputs if all(vector[port] == 0 for vector in verilog.holding_vectors(cell, inputs))]
    assert len(found) == 1, f"{cell}: no single enable among {inputs}"
    return found[0]


def power_up_deck(cell, netlist, inputs):
    """One transient from 0 V with COPIES copies of the cell at every holding vector, each on its own
    supply. A latch's enable is then pulsed high once for all copies, and its storage nodes and each
    copy's supply current are read before and after the pulse."""
    subcircuit = spice.read_subcircuit(netlist, cell)
    output = verilog.FUNCTIONS[cell].output
    expected = {output, *inputs, "VDD", "VSS"}
    if set(subcircuit.ports) != expected:
        raise AssertionError(f"{netlist}: {cell} has ports {' '.join(subcircuit.ports)}, "
                             f"expected {' '.join(sorted(expected))}")
    storage = char.STORAGE.get(cell, ())
    enable = enable_of(cell, inputs) if storage else None
    lines = [
        f"{cell} powered up with mismatch at typ_1p20V_25C",
        MISMATCH_LIB,
        f".options seed={SEED}",
        spice.to_ngspice(subcircuit.text()).rstrip(),
        "vss vss 0 0",
    ]
    read = RAMP + SETTLE
    stop = read
    if enable:
        rise, fall = read, read + PULSE_EDGE + PULSE_HIGH
        stop = fall + PULSE_EDGE + PULSE_SETTLE
        lines.append(f"venable enable 0 pwl(0 0 {rise:g} 0 {rise + PULSE_EDGE:g} {VDD:g} {fall:g} {VDD:g} "
                     f"{fall + PULSE_EDGE:g} 0)")
    measures, names = [], []
    for vector in verilog.holding_vectors(cell, inputs):
        for copy in range(COPIES):
            name = tag(vector, copy)
            supply = f"vdd_{name}"
            lines.append(f"v{supply} {supply} 0 pwl(0 0 {RAMP:g} {VDD:g})")
            nets = {port: (supply if vector[port] else "vss") for port in inputs}
            nets.update({"VDD": supply, "VSS": "vss", output: f"q_{name}"})
            if enable:
                nets[enable] = "enable"
            lines.append(f"x{name} {' '.join(nets[port] for port in subcircuit.ports)} {cell}")
            measures.append(f"meas tran q{name} find v(q_{name}) at={read:g}")
            names.append(f"q{name}")
            if enable:
                for moment, when in (("before", read), ("after", stop)):
                    measures += [f"meas tran {moment}_{node.lower()}_{name} find v(x{name}.{node.lower()}) at={when:g}"
                                 for node in storage]
                    measures.append(f"meas tran {moment}_i_{name} avg i(v{supply}) "
                                    f"from={when - CURRENT_WINDOW:g} to={when:g}")
                    names += [f"{moment}_{node.lower()}_{name}" for node in storage] + [f"{moment}_i_{name}"]
    lines += [".control", f"option temp={TEMP}", f"tran 1p {stop:g} 0 {STEP:g}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def transistor_values(cell, netlist, folder):
    """The inputs, the set of values Q came up with at each holding vector keyed by the vector's bits, and
    every figure of the run"""
    _, inputs, _ = verilog.model_ports(cell, ROOT / "cells" / cell / f"{cell}.cdl")
    deck, names = power_up_deck(cell, netlist, inputs)
    figures = spice.run(deck, folder, names)
    found = {}
    for vector in verilog.holding_vectors(cell, inputs):
        values = {level(figures[f"q{tag(vector, copy)}"]) for copy in range(COPIES)}
        found[bits(vector)] = values
    return inputs, found, figures


def model_values(cell, model, inputs, folder):
    """The values of Q that the model gives 1 ns after each holding vector is applied at time 0, one input
    after another in every order, since a vector applied at once reaches a primitive one input at a time"""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    output = verilog.FUNCTIONS[cell].output
    lines = ["`timescale 1ns/10ps", "module tb;"]
    body, shows = [], []
    for vector in verilog.holding_vectors(cell, inputs):
        for k, order in enumerate(itertools.permutations(inputs)):
            name = tag(vector, k)
            lines += [f"\treg {', '.join(f'{port}_{name}' for port in inputs)};", f"\twire {output}_{name};"]
            connections = ", ".join(f".{port}({port}_{name})" for port in [output] + inputs)
            lines.append(f"\t{cell} dut_{name} ({connections});")
            body += [f"\t\t{port}_{name} = 1'b{vector[port]};" for port in order]
            shows.append(f'\t\t$display("START {bits(vector)} {"".join(order)} %b", {output}_{name});')
    lines += ["\tinitial begin", *body, "\t\t#1;", *shows, "\t\t$finish;", "\tend", "endmodule"]
    bench = folder / f"tb_{cell}.v"
    bench.write_text("\n".join(lines) + "\n")
    program = folder / f"{cell}.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench), str(model)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("START "):
            _, vector_bits, _, value = line.split()
            found.setdefault(vector_bits, set()).add(value)
    assert set(found) == {bits(vector) for vector in verilog.holding_vectors(cell, inputs)}, result.stdout
    return found


def misstatements(model_found, transistors_found):
    """Vectors at which the model states a value that some power-up of the transistors did not come up with"""
    wrong = []
    for vector_bits, given in model_found.items():
        stated = {int(value) for value in given if value in "01"}
        came_up = transistors_found[vector_bits]
        if stated and stated != came_up:
            wrong.append(f"{vector_bits}: the model starts at {sorted(stated)}, the transistors came up {sorted(came_up)}")
    return wrong


@pytest.fixture(scope="module")
def power_ups(extract, tmp_path_factory):
    """Each cell's inputs and the values Q came up with, simulated once a worker for the cells its tests ask"""
    found = {}

    def of(cell):
        if cell not in found:
            netlist, = extract(cell)
            folder = tmp_path_factory.mktemp(f"power_up_{cell}")
            print(f"{cell}: {COPIES} copies at each holding vector powered up from build/extracted/{cell}.spice",
                  flush=True)
            found[cell] = transistor_values(cell, netlist, folder)
            inputs, values, _ = found[cell]
            print(f"{cell}: {' '.join(inputs)} -> values Q came up with {values}", flush=True)
        return found[cell]

    return of


def model_with_start(text, cell, value):
    """A copy of a model whose holding primitive states value at power-up"""
    output = verilog.FUNCTIONS[cell].output
    kept = [line for line in text.splitlines() if not line.strip().startswith(f"initial {output} =")]
    index = kept.index("\ttable")
    return "\n".join(kept[:index] + [f"\tinitial {output} = 1'b{value};", ""] + kept[index:]) + "\n"


@pytest.mark.parametrize("cell", STATEFUL)
def test_transistors_come_up_either_way(power_ups, cell):
    # The copies must come up with both values, otherwise the tests below prove nothing
    inputs, values, _ = power_ups(cell)
    assert values
    assert set().union(*values.values()) == {0, 1}


@pytest.mark.parametrize("cell", STATEFUL)
def test_committed_model_states_no_value_the_transistors_do_not_hold(power_ups, tmp_path, cell):
    inputs, values, _ = power_ups(cell)
    stated = model_values(cell, ROOT / "verilog" / f"{cell}.v", inputs, tmp_path)
    print(f"{cell}: model starts at {stated}", flush=True)
    assert misstatements(stated, values) == []


@pytest.mark.parametrize("cell, value", [(cell, value) for cell in STATEFUL for value in (0, 1)])
def test_model_stating_a_power_up_value_fails(power_ups, tmp_path, cell, value):
    inputs, values, _ = power_ups(cell)
    model = tmp_path / f"{cell}.v"
    model.write_text(model_with_start((ROOT / "verilog" / f"{cell}.v").read_text(), cell, value))
    stated = model_values(cell, model, inputs, tmp_path)
    wrong = misstatements(stated, values)
    print(f"{cell} stating Q = {value}: {wrong}", flush=True)
    assert wrong


@pytest.mark.parametrize("cell", sorted(char.STORAGE))
def test_latch_comes_up_unlike_until_its_enable_is_pulsed(power_ups, cell):
    # Copies whose storage nodes came up unlike draw the voter's contention current until one enable
    # pulse writes the data into all of them
    inputs, _, figures = power_ups(cell)
    enable = enable_of(cell, inputs)
    data, = [port for port in inputs if port != enable]
    storage = [node.lower() for node in char.STORAGE[cell]]
    unlike, alike, after = [], [], []
    for vector in verilog.holding_vectors(cell, inputs):
        for copy in range(COPIES):
            name = tag(vector, copy)
            came_up = [level(figures[f"before_{node}_{name}"]) for node in storage]
            (unlike if len(set(came_up)) > 1 else alike).append(-figures[f"before_i_{name}"])
            written = [level(figures[f"after_{node}_{name}"]) for node in storage]
            assert written == [vector[data]] * len(storage), (name, written)
            after.append(-figures[f"after_i_{name}"])
    print(f"{cell}: {len(unlike)} of {len(unlike) + len(alike)} copies came up with their storage nodes unlike, "
          f"drawing {min(unlike, default=0) * 1e6:.1f} to {max(unlike, default=0) * 1e6:.1f} uA; the others drew "
          f"at most {max(alike) * 1e9:.2f} nA; after one {enable} pulse every copy drew at most "
          f"{max(after) * 1e9:.2f} nA", flush=True)
    assert unlike
    assert min(unlike) > UNLIKE_CURRENT
    assert max(alike) < QUIET_CURRENT
    assert max(after) < QUIET_CURRENT


# The reading of a level and the comparison

@pytest.mark.parametrize("value, expected", [
    (0.1 * VDD - 1e-6, 0),
    (0.9 * VDD + 1e-6, 1),
])
def test_level_just_inside_a_rail(value, expected):
    assert level(value) == expected


@pytest.mark.parametrize("value", [0.1 * VDD + 1e-6, 0.9 * VDD - 1e-6, VDD / 2])
def test_level_between_the_rails_fails(value):
    with pytest.raises(AssertionError, match="from both rails"):
        level(value)


def test_unknown_start_states_nothing():
    assert misstatements({"10": {"x"}, "00": {"0", "x"}}, {"10": {0, 1}, "00": {0}}) == []


@pytest.mark.parametrize("given, came_up", [
    ({"0"}, {0, 1}), ({"1"}, {0, 1}), ({"0"}, {1}), ({"1"}, {0}), ({"0", "x"}, {1}), ({"x", "1"}, {0}),
    ({"0", "1"}, {0}), ({"1", "0"}, {1}),
])
def test_stated_value_against_power_ups(given, came_up):
    assert misstatements({"10": given}, {"10": came_up})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        power_up_deck("esmaj_cel2_1", tmp_path / "none.spice", ["A", "B"])


@pytest.mark.parametrize("text, message", [
    (".subckt esmaj_cel2_1 Q A B VDD VSS\nX0 Q A VSS VSS sg13_lv_nmos w=0.34u l=0.13u\n", "no complete subcircuit"),
    (".subckt esmaj_cel2_1 Q A C VDD VSS\nX0 Q A VSS VSS sg13_lv_nmos w=0.34u l=0.13u\n.ends\n", "has ports Q A C"),
], ids=["unended", "wrong ports"])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "esmaj_cel2_1.spice"
    netlist.write_text(text)
    with pytest.raises((spice.SimulationError, AssertionError), match=message):
        power_up_deck("esmaj_cel2_1", netlist, ["A", "B"])
