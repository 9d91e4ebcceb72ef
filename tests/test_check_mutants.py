import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from runmatch.catalog import CELLS
from runmatch.check import check_cell, extract
from runmatch.check.guard_ring import rings

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec"

DIFF, POLY, LICON, LI, MCON, MET1, NPC = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (95, 20)
ENDCAP = 130


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    paths = {}

    def draw(name):
        if name not in paths:
            paths[name] = folder / f"{name}.gds"
            CELLS[name](name).write_gds(str(paths[name]))
        return paths[name]
    return draw


class Copy:
    """A drawn cell's GDS read back, to be changed layer by layer and written under the same name."""

    def __init__(self, path):
        self.extraction = extract.read(path)
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def replace(self, layer, region):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.clear()
        shapes.insert(region.merged())

    def fingers(self, kind, gate, drain):
        found = [transistor for transistor in self.extraction.transistors
                 if transistor.kind == kind and gate in transistor.gate and transistor.on(drain)]
        return sorted(found, key=lambda transistor: (transistor.box.bottom, transistor.box.left))

    def ring(self, kind):
        (polygon, hole), = rings(self.extraction, kind)
        return polygon.bbox(), hole.bbox()

    def write(self, folder):
        path = Path(folder) / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


def findings(copy, folder):
    return check_cell(copy.write(folder), SPEC)


def lengthen(copy, finger, by):
    # half on either side, so the gate's centre stays where it was
    box = finger.box
    grown = kdb.Box(box.left - by // 2, box.bottom, box.right + by // 2, box.top)
    copy.replace(POLY, copy.region(POLY) + kdb.Region(grown))


def shift(copy, finger, by):
    # the gate and both endcaps move; the stub that joins the pad stays and still overlaps the moved gate
    box = finger.box
    cut = kdb.Region(kdb.Box(box.left, box.bottom - ENDCAP, box.right, box.top + ENDCAP))
    poly = copy.region(POLY)
    copy.replace(POLY, poly - cut + (poly & cut).moved(by, 0))


def remove_contacts(copy, keep):
    licon = copy.region(LICON)
    copy.replace(LICON, kdb.Region([polygon for polygon in licon.merged().each() if keep(polygon.bbox())]))


def move_rows(copy, band, by):
    """Move every shape of the drawing layers inside `band` by `by` in y; a shape that crosses the band's
    edge is cut there."""
    area = kdb.Region(band)
    for layer in (DIFF, POLY, LICON, LI, NPC):
        region = copy.region(layer)
        copy.replace(layer, region - area + (region & area).moved(0, by))


# the survivors of the mutant draw, each drawn into a copy of the cell

def test_latch_without_its_pfet_axis_dummy(tmp_path, drawn):
    # the axis dummy's gate goes, so the two vdd source columns beside it become one diffusion that holds
    # the contacts of both (4 + 4 on a 1.5 um finger) while the outer sources keep 4
    copy = Copy(drawn("latch_odd"))
    axis = copy.top.bbox().center().x
    dummy = min((transistor for transistor in copy.extraction.transistors
                 if transistor.kind == "pmos" and "vdd" in transistor.gate),
                key=lambda transistor: abs(transistor.box.center().x - axis))
    poly = copy.region(POLY).merged()
    copy.replace(POLY, poly - poly.interacting(kdb.Region(dummy.box)))
    found = findings(copy, tmp_path)
    details = ("group 2 (n/p, p/n): contacts on the source differ: "
               "n/p has 4 on 1 finger and 8 on 1 finger, p/n has 4 on 1 finger and 8 on 1 finger")
    assert [(finding.message, finding.details) for finding in found] == [("CONTACT MISMATCH", details)], found

    # make check-layout's command on the same folder
    result = subprocess.run([sys.executable, "-m", "runmatch.check", "--gds", str(tmp_path), "--spec", str(SPEC)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert f"latch_odd: CONTACT MISMATCH {details}" in result.stdout.splitlines()


@pytest.mark.parametrize("cell, kind, gate, drain, by", [
    ("latch_odd", "nmos", "n", "p", 10),
    ("latch_odd", "pmos", "p", "n", 20),
    ("latch_unit", "nmos", "n", "p", 20),
    ("latch_unit", "pmos", "p", "n", 10),
])
def test_longer_finger_is_a_size_mismatch(tmp_path, drawn, cell, kind, gate, drain, by):
    copy = Copy(drawn(cell))
    lengthen(copy, copy.fingers(kind, gate, drain)[0], by)
    found = findings(copy, tmp_path)
    # with more than one finger a device, the longer gate also weighs its centroid off the axis
    assert "SIZE MISMATCH" in [finding.message for finding in found], found
    assert {finding.message for finding in found} <= {"SIZE MISMATCH", "CENTROID MISMATCH"}, found


@pytest.mark.parametrize("cell, kind", [("pair_pfet_ab", "n"), ("pair_row", "p")])
def test_ring_with_only_its_corner_contacts_on_top_and_bottom(tmp_path, drawn, cell, kind):
    copy = Copy(drawn(cell))
    outer, inner = copy.ring(kind)
    bands = [kdb.Box(inner.left, inner.top, inner.right, outer.top),
             kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom)]
    remove_contacts(copy, lambda box: not any(box.inside(band) for band in bands))
    found = findings(copy, tmp_path)
    assert [finding.message for finding in found] == ["GUARD RING MISSING"], found
    assert "no contact on its bottom side" in found[0].details
    assert "no contact on its top side" in found[0].details


@pytest.mark.parametrize("cell, kind, side", [
    ("pair_rows_unit1", "p", "left"), ("latch", "p", "top"), ("latch", "n", "right"), ("pair_abba", "p", "bottom"),
])
def test_ring_side_thinned_to_one_contact(tmp_path, drawn, cell, kind, side):
    copy = Copy(drawn(cell))
    outer, inner = copy.ring(kind)
    band = {"left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
            "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom)}[side]
    on_side = sorted((box for box in (polygon.bbox() for polygon in copy.region(LICON).merged().each())
                      if box.inside(band)), key=lambda box: (box.left, box.bottom))
    assert len(on_side) > 5
    kept = on_side[len(on_side) // 2]
    remove_contacts(copy, lambda box: box == kept or not box.inside(band))
    found = findings(copy, tmp_path)
    assert [finding.message for finding in found] == ["GUARD RING MISSING"], found
    assert f"without a contact (limit 340 nm) on its {side} side" in found[0].details


def test_ring_sides_stripped_of_their_li_and_metal(tmp_path, drawn):
    # the tap and every contact stay; li, mcon and met1 go from three sides between the corners
    copy = Copy(drawn("pair_abba"))
    outer, inner = copy.ring("p")
    sides = kdb.Region(kdb.Box(outer.left, inner.bottom, inner.left, inner.top))
    sides += kdb.Region(kdb.Box(inner.right, inner.bottom, outer.right, inner.top))
    sides += kdb.Region(kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom))
    for layer in (LI, MCON, MET1):
        copy.replace(layer, copy.region(layer) - sides)
    found = findings(copy, tmp_path)
    # the dummies' ties to the ring go with its li, so their gates float as well
    assert [finding.message for finding in found][0] == "GUARD RING MISSING", found
    assert {finding.message for finding in found} == {"GUARD RING MISSING", "DUMMY ROW MISSING"}, found
    for side in ("left", "right", "bottom"):
        assert f"no contact on its {side} side" in found[0].details


def test_drain_columns_half_without_li(tmp_path, drawn):
    # the lower half of the li over the drain columns of two A fingers goes, so half their contacts tie nothing
    copy = Copy(drawn("pair_abba"))
    fingers = copy.fingers("nmos", "ga", "da")
    cut = kdb.Region()
    for finger in (fingers[0], fingers[-1]):
        column = finger.columns[0 if "da" in finger.diffusions[0] else 1]
        cut += kdb.Region(kdb.Box(column.left, column.bottom - 100, column.right, column.center().y))
    copy.replace(LI, copy.region(LI) - cut)
    found = findings(copy, tmp_path)
    # da's li is shorter than db's now, which the length check reports too
    assert [finding.message for finding in found] == ["CONTACT MISMATCH", "LENGTH MISMATCH"], found
    assert found[1].details.startswith("da/db on li: "), found


@pytest.mark.parametrize("cell, kind, gate, drain", [
    ("latch", "nmos", "n", "p"), ("latch", "pmos", "p", "n"), ("pair_pfet", "pmos", "ga", "da"),
])
def test_drain_column_short_of_one_contact(tmp_path, drawn, cell, kind, gate, drain):
    copy = Copy(drawn(cell))
    finger = copy.fingers(kind, gate, drain)[0]
    column = finger.columns[0 if drain in finger.diffusions[0] else 1]
    contacts = [polygon.bbox() for polygon in copy.region(LICON).merged().each() if polygon.bbox().inside(column)]
    assert len(contacts) >= 3
    remove_contacts(copy, lambda box: box != contacts[0])
    found = findings(copy, tmp_path)
    assert [finding.message for finding in found] == ["CONTACT MISMATCH"], found


@pytest.mark.parametrize("cell, kind, gate, drain, by", [
    ("pair_min", "nmos", "ga", "da", 20),
    ("mirror_pfet_x2", "pmos", "g", "dref", 40),
    ("mirror_x4", "nmos", "g", "dout", 20),
    ("pair_abba", "nmos", "gb", "db", -20),
])
def test_finger_moved_sideways(tmp_path, drawn, cell, kind, gate, drain, by):
    copy = Copy(drawn(cell))
    shift(copy, copy.fingers(kind, gate, drain)[0], by)
    found = findings(copy, tmp_path)
    assert [finding.message for finding in found] == ["CENTROID MISMATCH"], found


@pytest.mark.parametrize("cell, side, by, fails", [
    ("pair_abba", "above", 0, False), ("pair_abba", "above", 5, True), ("pair_abba", "above", 150, True),
    ("pair_row", "below", 0, False), ("pair_row", "below", 5, True), ("pair_row", "below", 150, True),
    ("pair_pfet_unit1", "below", 150, True), ("mirror_x4", "above", 150, True),
])
def test_dummy_row_moved_away(tmp_path, drawn, cell, side, by, fails):
    # every dummy row on that side moves, so only the nearest one leaves its gap to the array
    copy = Copy(drawn(cell))
    _, hole = copy.ring("n" if "pfet" in cell else "p")
    matched = {transistor.diffusion for transistor in copy.extraction.transistors if "b" not in transistor.gate}
    rows = [copy.extraction.diffusions[index].bbox() for index in matched]
    if side == "above":
        edge = max(row.top for row in rows)
        nearest = min(box.bottom for box in (polygon.bbox() for polygon in copy.extraction.diffusions)
                      if box.bottom >= edge)
        band = kdb.Box(hole.left, nearest - ENDCAP, hole.right, hole.top)
    else:
        edge = min(row.bottom for row in rows)
        nearest = max(box.top for box in (polygon.bbox() for polygon in copy.extraction.diffusions)
                      if box.top <= edge)
        band = kdb.Box(hole.left, hole.bottom, hole.right, nearest + ENDCAP)
        by = -by
    move_rows(copy, band, by)
    found = findings(copy, tmp_path)
    assert [finding.message for finding in found] == (["DUMMY ROW MISSING"] if fails else []), found
    if fails:
        assert f"the row {side} the array" in found[0].details


def test_unchanged_copies_pass(tmp_path, drawn):
    for name in CELLS:
        assert findings(Copy(drawn(name)), tmp_path) == [], name
