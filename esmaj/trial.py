"""lclayout trial on every cell, outside CI"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from esmaj.layout import (PLACE_CANDIDATES, PLACE_ROUTE_ITERATIONS, ROOT, ROUTE_ITERATIONS, LayoutError, Unsettled,
                          place, placement_path, route, routing_record, schematic_path)

# The trial's own section of doc/layout.md
TRIAL_HEADING = "## lclayout trial"
TRIAL_COMMAND = "make lclayout-trial"
TRIAL_CHECKS = "drc,lvs"

@dataclass
class TrialCase:
    """A cell, or a changed copy of one, that the lclayout trial lays out"""
    name: str
    cell: str
    source: Path
    folder: str
    swap: tuple = ()


def trial_cases(cells):
    # Try every library cell, and the voter's committed positions with inputs A and B swapped
    cases = [TrialCase(cell, cell, ROOT / "cells" / cell, cell) for cell in cells]
    cases.append(TrialCase("esmaj_atmr_1 with inputs A and B swapped", "esmaj_atmr_1",
                           ROOT / "tests" / "cases" / "lclayout" / "esmaj_atmr_1", "esmaj_atmr_1_swapped", ("A", "B")))
    return cases


def swap_gates(text, first, second):
    """Exchange two nets on every gate that they drive"""
    lines, found = [], {first: 0, second: 0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0][0] in "Mm" and fields[2] in found:
            found[fields[2]] += 1
            fields[2] = second if fields[2] == first else first
            line = " ".join(fields)
        lines.append(line)
    missing = [net for net, count in found.items() if not count]
    if missing:
        raise LayoutError("no gate is on %s, so %s and %s cannot be swapped" % (" or ".join(missing), first, second))
    return "\n".join(lines) + "\n"


def copy_case(case, folder):
    # Copy the cell's folder without its generator, which place() refuses
    cells = folder / "cells"
    shutil.copytree(case.source, cells / case.cell, ignore=shutil.ignore_patterns("layout.py", "__pycache__"))
    if case.swap:
        schematic = schematic_path(case.cell, cells)
        schematic.write_text(swap_gates(schematic.read_text(), *case.swap))
    return cells


def try_case(case, build):
    """Place where no positions are committed, route, and judge a layout that settles"""
    folder = (Path(build) / case.folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = copy_case(case, folder)
    work = folder / "layout" / case.cell
    committed = placement_path(case.cell, cells).is_file()
    outcome = {"case": case.name, "positions": placement_path(case.cell, case.source.parent) if committed else None,
               "place": None, "route": None, "findings": None}

    # Place with lclayout's placer
    if not committed:
        started = time.monotonic()
        try:
            place(case.cell, build=str(folder), cells_dir=cells, label=case.name)
        except Unsettled as error:
            outcome["place"] = {"settled": False, "candidates": error.candidates, "exhausted": error.exhausted,
                                "seconds": time.monotonic() - started}
            return outcome
        candidates, iterations = routing_record(work / "lclayout.log")
        outcome["place"] = {"settled": True, "candidates": candidates, "iterations": iterations,
                            "seconds": time.monotonic() - started}
        (work / "lclayout.log").rename(work / "placement.log")

    # Route the positions
    started = time.monotonic()
    try:
        route(case.cell, build=str(folder), cells_dir=cells, label=case.name)
    except Unsettled as error:
        outcome["route"] = {"settled": False, "seconds": time.monotonic() - started}
        return outcome
    outcome["route"] = {"settled": True, "iterations": routing_record(work / "lclayout.log")[1],
                        "seconds": time.monotonic() - started}

    outcome["findings"] = judge(case, folder, cells)
    return outcome


def judge(case, folder, cells):
    """signoff's failed items on a trial layout, from a configuration of its own"""
    # Write the LEF that signoff needs for a row cell
    lef = folder / "lef" / (case.cell + ".lef")
    lef.parent.mkdir(parents=True, exist_ok=True)
    print("%s: writing the LEF and judging with signoff run --only %s" % (case.name, TRIAL_CHECKS), flush=True)
    result = subprocess.run([sys.executable, "-m", "esmaj.views.lef", "--gds-dir", str(folder / "gds"),
                             "--cells-dir", str(cells), "--out", str(lef), case.cell],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LayoutError("the LEF of the trial layout of %s was not written, so it cannot be judged:\n%s"
                          % (case.name, (result.stdout + result.stderr).strip()))

    # Judge only this layout, with the kit's deck and LVS
    config = folder / "signoff.toml"
    config.write_text("\n".join([
        "# Written by python -m esmaj.trial, to judge the lclayout trial layout of %s" % case.name,
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        "cells = [%s]" % json.dumps(case.cell),
        "layout = %s" % json.dumps(str(folder / "gds" / "{cell}.gds")),
        "schematic = %s" % json.dumps(str(cells / "{cell}" / "{cell}.cdl")),
        "lef = [%s]" % json.dumps(str(lef)),
        "",
    ]))
    out = folder / "signoff"
    try:
        result = subprocess.run(["signoff", "run", str(config), "--only", TRIAL_CHECKS, "-j", "1", "--out", str(out)],
                                cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LayoutError("signoff could not be started, so the trial layout of %s cannot be judged: %s"
                          % (case.name, error)) from error
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    report = out / "report.json"
    if result.returncode not in (0, 1) or not report.is_file():
        raise LayoutError("signoff did not judge the trial layout of %s (exit %d); see %s"
                          % (case.name, result.returncode, folder / "signoff.log"))

    # Fail on a check that could not run, and keep every failed item
    checks = json.loads(report.read_text())["checks"]
    findings = []
    for name in TRIAL_CHECKS.split(","):
        check = checks.get(name) or {}
        items = check.get("items", [])
        if check.get("status") not in ("pass", "fail") or not items or any(
                item["status"] not in ("pass", "fail") for item in items):
            raise LayoutError("signoff could not run %s on the trial layout of %s; see %s"
                              % (name, case.name, folder / "signoff.log"))
        findings += ["%s %s: %s" % (name, item["name"], item["text"]) for item in items if item["status"] == "fail"]
    return findings


def describe_step(step, limit):
    # Say how a placement or a route ended
    if step is None:
        return "not run"
    seconds = "%.0f s" % step["seconds"]
    tried = step.get("candidates")
    if not step["settled"] and tried and step["exhausted"]:
        which = "the only candidate" if tried == 1 else "the %d candidates" % tried
        return ("did not settle: reached maximum iterations with %s that the placer gave (%d iterations%s, %s)"
                % (which, limit, " each" if tried > 1 else "", seconds))
    if not step["settled"] and tried and tried > 1:
        return "did not settle: reached maximum iterations with all %d candidates (%d iterations each, %s)" % (
            tried, limit, seconds)
    if not step["settled"]:
        return "did not settle: reached maximum iterations (%d iterations, %s)" % (limit, seconds)
    if tried:
        return "settled with candidate %d in %d iterations (%s)" % (tried, step["iterations"], seconds)
    return "settled in %d of %d iterations (%s)" % (step["iterations"], limit, seconds)


def describe_layout(outcome):
    # Say whether a settled layout is clean
    findings = outcome["findings"]
    if findings is None:
        return "not judged, because lclayout did not settle it"
    if not findings:
        return "clean in the kit's DRC deck, and LVS matches"
    return "not clean: " + "; ".join(findings).replace("|", "/")


def trial_section(outcomes, started, jobs, build):
    """The trial's section of doc/layout.md"""
    rows = []
    for outcome in outcomes:
        positions = outcome["positions"]
        rows.append("| %s | %s | %s | %s | %s |" % (
            outcome["case"],
            "committed (%s)" % positions.relative_to(ROOT) if positions else "placed by lclayout",
            describe_step(outcome["place"], PLACE_ROUTE_ITERATIONS),
            describe_step(outcome["route"], ROUTE_ITERATIONS),
            describe_layout(outcome)))
    folder = Path(build).resolve()
    folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    return "\n".join([
        TRIAL_HEADING,
        "",
        "`%s` (python -m esmaj.trial) wrote this section on %s. The target writes the section again on"
        " each run, and it is not part of CI." % (TRIAL_COMMAND, time.strftime("%Y-%m-%d at %H:%M %Z", started)),
        "",
        "The trial lays out each library cell with lclayout 0.0.18 in a copy of the cell folder under %s, without"
        " the generator. A cell with no committed positions is first placed by the lclayout placer, which routes up"
        " to %d placement candidates with at most %d iterations each. It keeps the first candidate that settles, and"
        " it stops early when the placer has no further candidate. The positions are then routed with at most %d"
        " iterations. The voter positions committed in tests/cases/lclayout/esmaj_atmr_1 are tried as one more"
        " case, with the schematic that they were placed for and inputs A and B swapped on the gates."
        % (folder, PLACE_CANDIDATES, PLACE_ROUTE_ITERATIONS, ROUTE_ITERATIONS),
        "",
        "Only the lclayout warning \"reached maximum iterations\" counts as lclayout not serving a case. Any other"
        " exception or exit fails the target and leaves this section unchanged. A layout that settles is judged by"
        " `signoff run --only %s` (the kit's DRC deck, and LVS against the schematic) on a separate configuration"
        " beside the layout, with a LEF written by esmaj.views.lef." % TRIAL_CHECKS,
        "",
        "| Case | Positions | Placement | Routing | Layout |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "The times are wall-clock times of this run, with %d %s at a time. Each case has a folder under %s with the"
        " lclayout logs, and with the layout and the signoff report where the case settles."
        % (jobs, "case" if jobs == 1 else "cases", folder),
        "",
    ])


def write_section(doc, section):
    """Replace the trial's section of doc, or add it at the end, and keep every other line"""
    lines = doc.read_text().splitlines(keepends=True)
    heading = [number for number, line in enumerate(lines) if line.rstrip("\n") == TRIAL_HEADING]
    if heading:
        start = heading[0]
        end = next((number for number in range(start + 1, len(lines)) if re.match(r"#{1,2} ", lines[number])),
                   len(lines))
        lines[start:end] = [section] + (["\n"] if end < len(lines) else [])
    else:
        if lines and not lines[-1].endswith("\n"):
            lines[-1] += "\n"
        lines += ["\n", section]
    doc.write_text("".join(lines))


def trial(cells, build, doc, jobs=1):
    """Try lclayout on every cell and on the swapped voter, and write the outcome to doc"""
    started = time.localtime()
    cases = trial_cases(cells)
    jobs = max(1, min(jobs, len(cases)))
    print("lclayout trial of %d cases, %d at a time, in %s" % (len(cases), jobs, build), flush=True)
    outcomes, failures = {}, []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(try_case, case, build): case for case in cases}
        for future in as_completed(futures):
            case = futures[future]
            try:
                outcomes[case.name] = future.result()
            except Exception as error:
                failures.append(case.name)
                print("error: %s: %s" % (case.name, error), file=sys.stderr, flush=True)
                continue
            print("%s: done" % case.name, flush=True)
    if failures:
        print("error: the trial failed on %s; %s is left as it was" % (", ".join(failures), doc),
              file=sys.stderr, flush=True)
        return 1
    write_section(Path(doc), trial_section([outcomes[case.name] for case in cases], started, jobs, build))
    print("wrote the section %r of %s" % (TRIAL_HEADING[3:], doc), flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Try lclayout on Esmaj cells and write the outcome to a document")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build/lclayout_trial")
    parser.add_argument("--doc", required=True, help="document whose lclayout trial section the trial writes")
    parser.add_argument("--jobs", type=int, default=1, help="trial cases at a time")
    args = parser.parse_args(argv)
    return trial(args.cells, args.build, args.doc, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
