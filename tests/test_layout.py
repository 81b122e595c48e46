"""Cell layout by lclayout"""

import importlib.metadata
import re
import time

import klayout.db as db
import pytest

from esmaj import layout, trial
from layout_files import CASES, ROOT, copy_cell, geometry, labels

ROUTED = "and2_case"
METAL2, VIA1 = "10/0", "19/0"
STOP_ITERATIONS = 5

# Log lines of lclayout runs that ended without a layout
CANDIDATE = "standalone     INFO: Find next transistor placement"
STOPPED = "pathfinder  WARNING: Failed to route: reached maximum iterations (120)"
SETTLED = "pathfinder     INFO: Global routing done in 40 iterations"
GAVE_UP = "standalone    ERROR: failed to create layout: Failed to create layout"
EXHAUSTED = "standalone    ERROR: failed to create layout: Out of placement candidates."
CRASHED = ("standalone    ERROR: failed to create layout: There are multiple conversion constructors available"
           " to convert object of type PolygonWithProperties to type Region")
ENDINGS = [
    ("route stopped at the limit", [CANDIDATE, STOPPED, GAVE_UP], 1, True),
    ("both candidates stopped", [CANDIDATE, STOPPED, CANDIDATE, STOPPED, GAVE_UP], 1, True),
    ("placer out of candidates after each stopped", [CANDIDATE, STOPPED, CANDIDATE, EXHAUSTED], 1, True),
    ("notch filling crash after a candidate stopped", [CANDIDATE, STOPPED, CANDIDATE, SETTLED, CRASHED], 1, False),
    ("killed after a candidate stopped", [CANDIDATE, STOPPED, CANDIDATE], -9, False),
    ("placer out of candidates before any route", [CANDIDATE, EXHAUSTED], 1, False),
]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("route %s from its committed positions" % ROUTED)
    base = tmp_path_factory.mktemp("clean")
    return layout.route(ROUTED, build=str(base / "build"), cells_dir=copy_cell(base, ROUTED))


def test_pinned_environment():
    print("lclayout 0.0.18 on klayout 0.29.12")
    assert importlib.metadata.version("lclayout") == "0.0.18"
    assert importlib.metadata.version("klayout") == "0.29.12"


def test_lays_out_from_source(clean):
    print("lclayout's cell is a whole number of sites with its pins labelled, on GatPoly and Metal1 alone")
    shapes = geometry(clean)
    boundary = shapes["189/4"].bbox()
    assert boundary.height() == 3780 and boundary.width() % 480 == 0
    assert set(labels(clean)) == {"A", "B", "X", "VDD", "VSS"}
    assert shapes.get(METAL2, db.Region()).is_empty() and shapes.get(VIA1, db.Region()).is_empty()


def test_unsettled_route_stops_and_says_so(tmp_path):
    print("%s from its committed positions needs more than %d routing iterations; with that limit its route"
          " must stop and say so" % (ROUTED, STOP_ITERATIONS))
    started = time.monotonic()
    with pytest.raises(layout.Unsettled, match=r"did not settle the routing of %s within %d iterations with its"
                       r" placement and stopped \(reached maximum iterations\)" % (ROUTED, STOP_ITERATIONS)):
        layout.route(ROUTED, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, ROUTED),
                     iterations=STOP_ITERATIONS)
    print("stopped after %.0f s" % (time.monotonic() - started))


@pytest.mark.parametrize("case, lines, status, unsettled", ENDINGS, ids=[case for case, *_ in ENDINGS])
def test_only_the_iteration_limit_counts_as_unsettled(case, lines, status, unsettled, monkeypatch, tmp_path):
    print("%s: %s" % (case, "lclayout did not serve the cell" if unsettled else "the build fails"))
    fake = tmp_path / "lclayout"
    fake.write_text("#!/bin/sh\ncat <<'END'\n%s\nEND\n%s\n" % (
        "\n".join("2026-01-01 00:00:00 " + line for line in lines),
        "kill -9 $$" if status == -9 else "exit %d" % status))
    fake.chmod(0o755)
    monkeypatch.setattr(layout, "LCLAYOUT", fake)
    monkeypatch.setattr(layout, "lclayout_python", lambda: None)
    with pytest.raises(layout.LayoutError) as caught:
        layout.run_lclayout(ROUTED, tmp_path / "none.sp", tmp_path, tmp_path / "placement.json", candidates=2)
    assert isinstance(caught.value, layout.Unsettled) == unsettled, str(caught.value)


def test_refuses_lclayout_before_python_312(monkeypatch, tmp_path):
    print("lclayout on the project's Python 3.11 is refused, because its routes change from run to run")
    monkeypatch.setattr(layout, "LCLAYOUT", ROOT / ".venv" / "bin" / "lclayout")
    with pytest.raises(layout.LayoutError, match="repeatable only on 3.12"):
        layout.lclayout_python()


def test_missing_lclayout_fails(monkeypatch, tmp_path):
    print("a missing lclayout environment fails with a clear message")
    monkeypatch.setattr(layout, "LCLAYOUT", tmp_path / "none" / "lclayout")
    with pytest.raises(layout.LayoutError, match="run make venv"):
        layout.lclayout_python()


@pytest.mark.parametrize("cell, device", [(ROUTED, "MN3")])
def test_long_gate_is_refused(cell, device, tmp_path):
    print("%s of %s with a 0.40 um gate is refused before it is drawn at 0.13 um" % (device, cell))

    def lengthen(text):
        assert re.search(r"^%s .* l=0\.13u" % device, text, flags=re.M), "the schematic has no " + device
        return re.sub(r"^(%s .*) l=0\.13u" % device, r"\1 l=0.40u", text, flags=re.M)

    with pytest.raises(layout.LayoutError, match="%s has a gate length of 400 nm" % device):
        layout.route(cell, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, cell, lengthen))


def test_added_device_needs_placement(tmp_path):
    print("a schematic with one more device than the placement fails with a clear message")

    def add(text):
        return text.replace(".ENDS", "MN9 X Y VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1\n.ENDS")

    with pytest.raises(layout.LayoutError, match="make place"):
        layout.route(ROUTED, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, ROUTED, add))


# lclayout trial

def test_trial_swaps_the_voter_inputs():
    print("the trial's voter case has A and B exchanged on the gates of MP1, MN1, MP2 and MN2 alone")
    text = (CASES / "esmaj_atmr_1" / "esmaj_atmr_1.cdl").read_text()
    gates = {fields[0]: fields[2] for fields in map(str.split, trial.swap_gates(text, "A", "B").splitlines())
             if fields and fields[0][0] == "M"}
    assert gates == {"MP1": "B", "MN1": "B", "MP2": "A", "MN2": "A", "MP3": "C", "MN3": "C", "MP4": "QB", "MN4": "QB"}
    with pytest.raises(layout.LayoutError, match="no gate is on D"):
        trial.swap_gates(text, "A", "D")


def test_trial_section_replaces_only_its_own(tmp_path):
    print("a second trial replaces its own section and keeps the text before and after it")
    doc = tmp_path / "layout.md"
    before, after = "# Cell layout\n\n## Overview\n\nText.\n\n", "## Pin access\n\nMore text.\n"
    doc.write_text(before + trial.TRIAL_HEADING + "\n\nOld outcome.\n\n" + after)
    trial.write_section(doc, trial.TRIAL_HEADING + "\n\nNew outcome.\n")
    assert doc.read_text() == before + trial.TRIAL_HEADING + "\n\nNew outcome.\n\n" + after


def test_trial_section_is_added_at_the_end(tmp_path):
    print("the first trial adds its section at the end of the document")
    doc = tmp_path / "layout.md"
    doc.write_text("# Cell layout\n\nText.")
    trial.write_section(doc, trial.TRIAL_HEADING + "\n\nOutcome.\n")
    assert doc.read_text() == "# Cell layout\n\nText.\n\n" + trial.TRIAL_HEADING + "\n\nOutcome.\n"
