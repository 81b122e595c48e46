"""Latch timing with kit drivers bench"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from esmaj import bench, char, spice  # noqa: E402
from esmaj.bench import BenchError, Comparison, worst  # noqa: E402
from esmaj.views import liberty  # noqa: E402
from esmaj.views.readers import ViewError  # noqa: E402

DATA_DRIVER = "sg13g2_buf_1"
ENABLE_DRIVER = "sg13g2_buf_4"
OUTPUT_LOAD = "sg13g2_inv_1"
SETTLE = 1e-9           # after each move of a side pin, and before each measured window
SETTLED = 0.02          # share of VDD within which the output must sit at its rail
HOLD_RESOLUTION = 0.5e-12
HOLD_BRACKET = 100e-12  # on each side of the offset that OpenSTA accepts
LEAD = 1e-9             # before the first source edge of a hold run
JUDGE_AFTER = 1e-9      # from the later source edge to the judgement of the storage nodes
SLACK = re.compile(r"^hold (rise|fall) slack (\S+)$", re.MULTILINE)


@dataclass(frozen=True)
class Setting(bench.Setting):
    kit_netlists: Path = ROOT / "build" / "extracted"


# Files

def kit_subcircuit(setting: Setting, name: str) -> spice.Subcircuit:
    path = setting.kit_netlists / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"no extracted {name} at {path}; run signoff extract signoff/esmaj.toml {name}")
    return spice.read_subcircuit(path, name)


def arc_tables(setting: Setting) -> dict[str, liberty.Table]:
    """The enable-to-output delay and transition tables of the cell in the Liberty file under test, by name"""
    try:
        library = liberty.read(setting.liberty)
        pin = bench.output_pin(setting, library)
        enable = setting.cell.latch.enable
        timings = [group for group in pin.all("timing") if liberty.unquote(group.get("related_pin")) == enable]
        if len(timings) != 1:
            raise BenchError(f"{setting.liberty}: {len(timings)} timing groups of {setting.cell.output} from {enable}")
        return {name: liberty.table(timings[0].one(name)) for name in liberty.TABLES}
    except ViewError as error:
        raise BenchError(str(error)) from None


def instance(name: str, subcircuit: spice.Subcircuit, nets: dict[str, str]) -> str:
    missing = [port for port in subcircuit.ports if port not in nets]
    if missing:
        raise BenchError(f"{subcircuit.name} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} {' '.join(nets[port] for port in subcircuit.ports)} {subcircuit.name}"


def circuit(setting: Setting, title: str, load: str, data: int, enable: int) -> str:
    """The latch with its data pin held by the kit's buffer and the given load on its output, and the sources'
    levels at the operating point"""
    cell = setting.cell
    subcircuit = spice.read_subcircuit(setting.netlist, cell.name)
    lines = [title, spice.model_lines(setting.corner.process).rstrip(), spice.to_ngspice(subcircuit.text()).rstrip()]
    names = {DATA_DRIVER} | ({ENABLE_DRIVER, OUTPUT_LOAD} if load == "kit" else set())
    for name in sorted(names):
        lines.append(spice.to_ngspice(kit_subcircuit(setting, name).text()).rstrip())
    vdd = setting.corner.vdd
    lines += [f"vdd_dut vdd 0 {vdd}", "vss vss 0 0", f"vdata data_in 0 dc {data * vdd} pwl(0 {data * vdd} 1 {data * vdd})",
              f"venable enable_in 0 dc {enable * vdd} pwl(0 {enable * vdd} 1 {enable * vdd})"]
    supply = {"VDD": "vdd", "VSS": "vss"}
    driver = kit_subcircuit(setting, DATA_DRIVER)
    lines.append(instance("xdata", driver, {**supply, "A": "data_in", "X": "data"}))
    pins = {**supply, cell.latch.data: "data", cell.output: "out"}
    if load == "kit":
        lines.append(instance("xenable", kit_subcircuit(setting, ENABLE_DRIVER), {**supply, "A": "enable_in", "X": "enable"}))
        lines.append(instance("xload", kit_subcircuit(setting, OUTPUT_LOAD), {**supply, "A": "out", "Y": "load_out"}))
        pins[cell.latch.enable] = "enable"
    else:
        pins[cell.latch.enable] = "enable_in"
        lines.append(f"cl out 0 {load}")
    lines.append(instance("xdut", subcircuit, pins))
    return "\n".join(lines + [".end"]) + "\n"


# Enable to output with the data pin held by the kit's buffer

def entry(tables: dict[str, liberty.Table], slew: float, load: float) -> tuple[int, int]:
    """The entry of the tables, counted from 0, whose index values are this input transition and load"""
    try:
        found = {table.entry(slew * 1e9, load * 1e12) for table in tables.values()}
    except ViewError as error:
        raise BenchError(f"the enable's tables do not hold the kit's index point {slew * 1e9:g} ns,"
                         f" {load * 1e12:g} pF: {error}") from None
    if len(found) != 1:
        raise BenchError("the enable's tables differ in index")
    return found.pop()


def enable_run(setting: Setting, grid: char.Grid, tables: dict[str, liberty.Table], k: int,
               folder: Path) -> list[Comparison]:
    """One transient at the kit's index point (k, k), which the table holds at its entry (i, j): the enable raises
    the output, then lowers it, each time on a data level that the buffer has held since the enable closed"""
    cell, vdd = setting.cell, setting.corner.vdd
    slew, load = grid.point(k, k)
    i, j = entry(tables, slew, load)
    where = f"entry ({i + 1}, {j + 1})"
    ramp, quick = grid.ramp(slew), grid.ramp(grid.constrained[0])
    window = ramp + 3 * max(tables[f"cell_{edge}"].at(i, j) for edge in ("rise", "fall")) * 1e-9 + SETTLE
    step = char.time_step(min(tables[f"{edge}_transition"].at(i, j) for edge in ("rise", "fall")) * 1e-9)
    enable, data = [(0.0, vdd)], [(0.0, 0.0)]
    now, starts = SETTLE, []
    for level in (1, 0):
        enable += [(now, vdd), (now + ramp, 0.0)]
        now += ramp + SETTLE
        data += [(now, (1 - level) * vdd), (now + quick, level * vdd)]
        now += quick + SETTLE
        enable += [(now, 0.0), (now + ramp, vdd)]
        starts.append(now)
        now += window
    text = circuit(setting, f"{cell.name} enable to output with {DATA_DRIVER} on {cell.latch.data} at"
                   f" {setting.corner.name}, {where}", f"{load:.6g}", 0, 1)
    half = grid.delay * vdd
    lines = [".control", "save v(out) v(enable_in) v(data)", f"option temp={setting.corner.temp}",
             f"alter @venable[pwl] = [ {char.pwl(enable)} ]", f"alter @vdata[pwl] = [ {char.pwl(data)} ]",
             f"tran 1p {char.stop_time(now):.6g} 0 {step:.6g}"]
    names = []
    for edge, start in zip(("rise", "fall"), starts):
        td = f"td={start:.6g}"
        lines += [f"meas tran delay_{edge} trig v(enable_in) val={half:.6g} rise=1 {td}"
                  f" targ v(out) val={half:.6g} {edge}=1 {td}",
                  f"meas tran before_{edge} find v(out) at={start:.6g}",
                  f"meas tran after_{edge} find v(out) at={start + window:.6g}"]
        names += [f"delay_{edge}", f"before_{edge}", f"after_{edge}"]
    text = text.replace(".end\n", "\n".join(lines + [".endc", ".end"]) + "\n")
    try:
        figures = spice.run(text, folder, names)
    except spice.SimulationError as error:
        raise BenchError(f"{cell.name} at {setting.corner.name}, {where}: {error}") from None

    # Check that the output started and ended at its rails
    found = []
    for edge, level in (("rise", 1), ("fall", 0)):
        before, after = figures[f"before_{edge}"], figures[f"after_{edge}"]
        if abs(before - (1 - level) * vdd) > SETTLED * vdd or abs(after - level * vdd) > SETTLED * vdd:
            raise BenchError(f"{cell.name} at {setting.corner.name}, {where}: the output went from"
                             f" {before:.3f} V to {after:.3f} V on its {edge} window (in {folder})")
        expected = tables[f"cell_{edge}"].at(i, j) * 1e-9
        found.append(Comparison(f"{cell.latch.enable} to {cell.output} {edge}, {where}",
                                figures[f"delay_{edge}"], expected, expected))
    return found


# Hold that the latch needs with kit drivers on both pins

def hold_bisect(works, guess: float, resolution: float = HOLD_RESOLUTION,
                bracket: float = HOLD_BRACKET) -> tuple[float, list[tuple[float, bool]]]:
    """The least offset that works, to the resolution, from a bracket around the guess, by the
    characteriser's bisection with its runs for moves past a wrong end"""
    if not (math.isfinite(guess) and resolution > 0 and bracket > resolution):
        raise BenchError(f"a hold search from {guess!r} with bracket {bracket!r} cannot start")
    low, high = guess - bracket, guess + bracket
    steps = 2 + math.ceil(math.log2((high - low) / resolution)) + char.SPARE_STEPS
    try:
        return char.bisect(works, low, high, steps, settled=lambda low, high: high - low <= resolution)
    except char.CharError as error:
        raise BenchError(f"the hold search failed: {error}") from None


def hold_need(setting: Setting, grid: char.Grid, level: int, guess: float, folder: Path) -> float:
    """The least offset of the data source's edge to level after the enable source's falling edge, both at
    the grid's quickest transition, at which every storage node keeps the old level and the output stays"""
    cell, vdd = setting.cell, setting.corner.vdd
    quick = grid.ramp(grid.constrained[0])
    text = circuit(setting, f"{cell.name} hold with {DATA_DRIVER} on {cell.latch.data} and {ENABLE_DRIVER} on"
                   f" {cell.latch.enable} at {setting.corner.name}", "kit", 1 - level, 1)
    with char.Session(text, folder) as session:
        try:
            session.command([f"option temp={setting.corner.temp}", "option noinit",
                             "save v(out) " + " ".join(f"v(xdut.{node.lower()})" for node in cell.latch.storage)], [])
        except spice.SimulationError as error:
            raise BenchError(f"{cell.name} at {setting.corner.name}: {error}") from None

        def works(offset):
            # Move the data source's edge offset after the enable source's falling edge, from 50% to 50%
            enable_at = LEAD + max(quick / 2, quick / 2 - offset)
            data_at = enable_at + offset
            sources = {"enable": [(0.0, vdd)] + char.ramp_points(0, enable_at, quick, vdd),
                       "data": [(0.0, (1 - level) * vdd)] + char.ramp_points(level, data_at, quick, vdd)}
            probe = char.Probe(sources, 1 - level, min(enable_at, data_at) - quick / 2,
                               max(enable_at, data_at) + quick / 2 + JUDGE_AFTER, 1 - level)
            lines, names = char.probe_lines(cell, probe)
            try:
                figures = session.command(lines, names)
            except spice.SimulationError as error:
                raise BenchError(f"{cell.name} at {setting.corner.name}: {error}") from None
            start = char.outcome(figures, cell.latch.storage, "before", probe.start, vdd)
            if start != "captured":
                raise BenchError(f"{cell.name} at {setting.corner.name}: the storage nodes did not hold {probe.start}"
                                 f" before the edges ({start}, in {folder})")
            kept = char.outcome(figures, cell.latch.storage, "judged", probe.level, vdd) == "captured"
            return kept and not char.disturbed(figures.get("excursion", math.nan), probe.start, vdd)

        try:
            need, tried = hold_bisect(works, guess)
        except BenchError as error:
            raise BenchError(f"{cell.name} at {setting.corner.name}: {error} (in {folder})") from None
    print(f"  hold of {cell.latch.data} {'rising' if level else 'falling'}: {char.trail(tried)}", flush=True)
    return need


# Hold that OpenSTA accepts

def sta_script(setting: Setting, grid: char.Grid) -> tuple[str, str]:
    """A netlist of the bench's drivers and load around the latch, and the script that reports its hold slacks"""
    cell = setting.cell
    verilog = "\n".join([
        "module driven (data_in, enable_in, out);",
        "  input data_in, enable_in;",
        "  output out;",
        "  wire data, enable, q;",
        f"  {DATA_DRIVER} xdata (.A(data_in), .X(data));",
        f"  {ENABLE_DRIVER} xenable (.A(enable_in), .X(enable));",
        f"  {cell.name} xdut (.{cell.latch.data}(data), .{cell.latch.enable}(enable), .{cell.output}(q));",
        f"  {OUTPUT_LOAD} xload (.A(q), .Y(out));",
        "endmodule",
        ""])
    pin = f"xdut/{cell.latch.data}"
    script = "\n".join([
        f"read_liberty {char.kit_liberty(setting.corner)}",
        f"read_liberty {setting.liberty.resolve()}",
        "read_verilog driven.v",
        "link_design driven",
        "create_clock -name enable -period 100 [get_ports enable_in]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {grid.constrained[0] * 1e9:.6g} [get_ports {{data_in enable_in}}]",
        "set_input_delay -clock enable -clock_fall 0 [get_ports data_in]",
        "foreach edge {rise fall} {",
        f"  set paths [find_timing_paths -path_delay min -${{edge}}_to [get_pins {pin}]]",
        "  if {[llength $paths] != 1} { error \"[llength $paths] hold paths of $edge\" }",
        "  puts \"hold $edge slack [get_property [lindex $paths 0] slack]\"",
        "}",
        ""])
    return verilog, script


def sta_accepts(setting: Setting, grid: char.Grid, folder: Path) -> dict[int, float]:
    """The least offset of the data edge after the enable's falling edge that OpenSTA accepts, by data level"""
    if shutil.which("sta") is None:
        raise BenchError("OpenSTA (sta) is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    verilog, script = sta_script(setting, grid)
    (folder / "driven.v").write_text(verilog)
    (folder / "hold.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "hold.tcl"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / "sta.out").write_text(result.stdout + result.stderr)
    return parse_slacks(result.returncode, result.stdout + result.stderr, folder)


def parse_slacks(status: int, text: str, folder: Path) -> dict[int, float]:
    """Offsets from OpenSTA's hold slacks, which it reports for an input delay of zero"""
    if status != 0 or re.search(r"^(Error|Warning):", text, re.MULTILINE):
        lines = [line for line in text.splitlines() if line.strip()]
        raise BenchError(f"OpenSTA failed in {folder}: {' | '.join(lines[-3:])}")
    found = {}
    for edge, value in SLACK.findall(text):
        try:
            slack = float(value) * 1e-9
        except ValueError:
            raise BenchError(f"OpenSTA gave the hold slack {value!r} of {edge}, not a number (in {folder})") from None
        level = 1 if edge == "rise" else 0
        if level in found or not math.isfinite(slack):
            raise BenchError(f"OpenSTA gave the hold slack of {edge} twice or as {value} (in {folder})")
        found[level] = -slack
    if set(found) != {0, 1}:
        raise BenchError(f"OpenSTA gave no hold slack of {' and '.join(e for e, l in (('rise', 1), ('fall', 0)) if l not in found)}"
                         f" (in {folder})")
    return found


# The bench

def measure(setting: Setting) -> tuple[list[Comparison], list[Comparison]]:
    grid = char.kit_grid(setting.corner)
    if not grid.constrained:
        raise BenchError("the kit's grid has no constraint index")
    tables = arc_tables(setting)
    entries = min(len(grid.slews), len(grid.loads))
    for k in range(entries):
        try:
            entry(tables, *grid.point(k, k))
        except BenchError as error:
            raise BenchError(f"{setting.liberty}: {error}") from None

    # Run the enable's entries and the sta in parallel, then each hold search
    print(f"{setting.cell.name} at {setting.corner.name}: {entries} kit index points of {setting.cell.latch.enable} to"
          f" {setting.cell.output} with {DATA_DRIVER} on {setting.cell.latch.data}", flush=True)
    delays = []
    for found in spice.parallel(setting.jobs, lambda k: enable_run(setting, grid, tables, k,
                                                                   setting.work / f"enable_{k + 1}"), range(entries)):
        delays += found
    accepted = sta_accepts(setting, grid, setting.work / "sta")
    print(f"{setting.cell.name} at {setting.corner.name}: hold with {DATA_DRIVER} on {setting.cell.latch.data} and"
          f" {ENABLE_DRIVER} on {setting.cell.latch.enable}", flush=True)
    holds = []
    for level, need in zip((1, 0), spice.parallel(setting.jobs, lambda level: hold_need(
            setting, grid, level, accepted[level], setting.work / f"hold_{'rise' if level else 'fall'}"), (1, 0))):
        edge = "rising" if level else "falling"
        holds.append(Comparison(f"hold of {setting.cell.latch.data} {edge}", need, accepted[level], need))
    return delays, holds


def report(delays: list[Comparison], holds: list[Comparison]) -> str:
    lines = ["| Figure | Latch (ps) | Timing views (ps) | Error (ps) | Share of allowance |", "|---|---|---|---|---|"]
    for comparison in delays + holds:
        lines.append(f"| {comparison.label} | {comparison.measured * 1e12:.1f} | {comparison.expected * 1e12:.1f} |"
                     f" {comparison.error * 1e12:+.1f} | {comparison.share:.3f} |")
    delay, hold = worst(delays), worst(holds)

    # Count only holds that OpenSTA accepts earlier than the latch needs, which can fail on silicon
    optimism = max(max(comparison.measured - comparison.expected, 0.0) for comparison in holds)
    optimism_share = max(max(-comparison.error, 0.0) / comparison.allowed for comparison in holds)
    lines += [f"gate_q_share = {delay.share:.4f}",
              f"gate_q_error_pct = {100 * abs(delay.error) / abs(delay.reference):.2f}",
              f"hold_share = {hold.share:.4f}",
              f"hold_optimism_share = {optimism_share:.4f}",
              f"hold_optimism_ps = {optimism * 1e12:.2f}"]
    return "\n".join(lines)


def settings(arguments) -> Setting:
    common = bench.setting(arguments, "driven")
    if common.cell.latch is None:
        raise BenchError(f"{arguments.cell} is no latch")
    return Setting(common.cell, common.corner, common.netlist, common.liberty, common.work, common.jobs,
                   Path(arguments.kit_netlists))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="Times a latch's enable-to-output arc with the kit's sg13g2_buf_1 on its data pin, and the hold"
                    " that it needs with sg13g2_buf_1 on data and sg13g2_buf_4 on the enable, against its Liberty"
                    " and OpenSTA. signoff runs it with its SIGNOFF_ variables; the options stand in for them.")
    parser.add_argument("cell", help="latch, such as esmaj_atmrl_1")
    bench.add_arguments(parser, "driven")
    parser.add_argument("--kit-netlists", default=ROOT / "build" / "extracted",
                        help="folder of the extracted kit cells sg13g2_buf_1, sg13g2_buf_4 and sg13g2_inv_1"
                             " (default: build/extracted)")
    arguments = parser.parse_args(argv)
    return bench.run(lambda: report(*measure(settings(arguments))))


if __name__ == "__main__":
    sys.exit(main())
