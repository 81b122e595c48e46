"""Cell layout by lclayout"""

import importlib.metadata
import re
import time

import klayout.db as db
import pytest

from esmaj import layout
from layout_files import CASES, ROOT, copy_cell, differs, geometry, labels

ROUTED = "and2_case"
VOTER = "esmaj_atmr_1"
METAL2, VIA1 = "10/0", "19/0"


def swap_inputs(first, second, devices):
    # Swap two input nets on the gates of the named devices
    def edit(text):
        for names, old, new in ((devices[0], first, "TEMPORARY"), (devices[1], second, first), (devices[0], "TEMPORARY", second)):
            for name in names:
                pattern = r"^(%s \S+) %s " % (name, old)
                assert re.search(pattern, text, flags=re.M), "%s has no gate %s" % (name, old)
                text = re.sub(pattern, r"\1 %s " % new, text, flags=re.M)
        return text
    return edit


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


def test_swapped_nets_rebuild(clean, tmp_path):
    print("a copy with inputs A and B swapped routes from the same positions")
    swap = swap_inputs("A", "B", (("MP1", "MN1"), ("MP2", "MN2")))
    swapped = layout.route(ROUTED, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, ROUTED, swap))
    before, after = labels(clean), labels(swapped)
    assert after["A"] == before["B"] and after["B"] == before["A"]


def test_source_and_drain_written_the_other_way(clean, tmp_path):
    rewrites = {"MP1 Y A VDD VDD": "MP1 VDD A Y VDD", "MN3 X Y VSS VSS": "MN3 VSS Y X VSS"}
    print("%s give the same layout" % ", ".join("%s written as %s" % item for item in rewrites.items()))

    def reverse(text):
        for line, rewritten in rewrites.items():
            assert re.search("^" + line, text, flags=re.M), "the schematic has no line " + line
            text = re.sub("^" + line, rewritten, text, flags=re.M)
        return text

    reversed_ = layout.route(ROUTED, build=str(tmp_path / "build"), cells_dir=copy_cell(tmp_path, ROUTED, reverse))
    assert not differs(geometry(clean), geometry(reversed_))


def test_unsettled_route_stops_and_says_so(tmp_path):
    print("the voter from its lclayout positions, with the gate of MN1 tied to VSS, does not route;"
          " it must stop at %d iterations and say so" % layout.ROUTE_ITERATIONS)

    def tie(text):
        assert re.search("^MN1 QB A VSS VSS ", text, flags=re.M), "the schematic has no line MN1 QB A VSS VSS"
        return re.sub("^MN1 QB A VSS VSS ", "MN1 QB VSS VSS VSS ", text, flags=re.M)

    cells = copy_cell(tmp_path, VOTER, tie, positions=CASES / VOTER / "placement.json")
    started = time.monotonic()
    with pytest.raises(layout.LayoutError, match="did not settle the routing of %s within %d iterations"
                       % (VOTER, layout.ROUTE_ITERATIONS)):
        layout.route(VOTER, build=str(tmp_path / "build"), cells_dir=cells)
    print("stopped after %.0f s" % (time.monotonic() - started))


@pytest.mark.xfail(strict=True, raises=layout.LayoutError,
                   reason="listed miss in signoff/pending: lclayout does not settle the voter on GatPoly and Metal1"
                          " once its inputs A and B are swapped, though the same positions settle unswapped")
def test_voter_with_inputs_swapped_routes(tmp_path):
    print("the voter from its lclayout positions, with inputs A and B swapped, should route as the unswapped one does")
    swap = swap_inputs("A", "B", (("MP1", "MN1"), ("MP2", "MN2")))
    cells = copy_cell(tmp_path, VOTER, swap, positions=CASES / VOTER / "placement.json")
    layout.route(VOTER, build=str(tmp_path / "build"), cells_dir=cells)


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
