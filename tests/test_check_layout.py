import io
import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from runmatch.check import centroid, check_cell, extract, guard_ring, run, spec
from runmatch.check.groups import resolve

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "nsdm": (93, 44), "psdm": (94, 20),
}

# finger geometry in nm: contact column, gate length, gate pitch, finger width
END = 350
LENGTH = 150
PITCH = 500
WIDTH = 1000
CONTACT = 170
# poly past the diffusion: the endcap below every row, the gate pad above it
ENDCAP = 130
PAD = 420
IMPLANT = {"nmos": "nsdm", "pmos": "psdm"}


def evenly(start, stop, pitch=2 * CONTACT):
    """Points from start to stop, both included, at most `pitch` apart."""
    count = max(1, -(-(stop - start) // pitch))
    return [start + (stop - start) * index // count for index in range(count + 1)]


class Sketch:
    """Plain boxes on the sky130 layers, with li labels naming the nets."""

    def __init__(self, name="cell"):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.Box(left, bottom, right, top))

    def contact(self, net, x, y):
        half = CONTACT // 2
        self.box("licon", x - half, y - half, x + half, y + half)
        self.box("li", x - half - 40, y - half - 40, x + half + 40, y + half + 40)
        self.top.shapes(self.layout.layer(*LAYERS["li_label"])).insert(kdb.Text(net, kdb.Trans(x, y)))

    def row(self, x, y, gates, columns, kind="nmos", width=WIDTH, moved=None, longer=None, extra=(), pad=PAD):
        """One diffusion with a gate for every entry of `gates` but None; `moved` shifts single gates in x,
        `longer` lengthens them, `extra` gives columns a second contact, and `pad` is the poly's reach above
        the diffusion."""
        moved, longer = moved or {}, longer or {}
        length = 2 * END + len(gates) * LENGTH + (len(gates) - 1) * (PITCH - LENGTH)
        self.box("diff", x, y, x + length, y + width)
        self.box(IMPLANT[kind], x - 125, y - 125, x + length + 125, y + width + 125)
        for index, net in enumerate(columns):
            centre = x + END // 2 if index == 0 else x + END + (index - 1) * PITCH + LENGTH + END // 2
            self.contact(net, centre, y + width // 2)
            if index in extra:
                self.contact(net, centre, y + width // 2 - 2 * CONTACT)
        for index, net in enumerate(gates):
            if net is None:
                continue
            left = x + END + index * PITCH + moved.get(index, 0)
            right = left + LENGTH + longer.get(index, 0)
            self.box("poly", left, y - ENDCAP, right, y + width + 150)
            middle = left + LENGTH // 2
            self.box("poly", middle - 135, y + width + 150, middle + 135, y + width + pad)
            self.contact(net, middle, y + width + pad - 135)
        return length

    def transistor(self, x, y, gate, source, drain, kind="nmos", width=WIDTH, shift=0, longer=0, extra=()):
        return self.row(x, y, [gate], [source, drain], kind, width, {0: shift}, {0: longer}, extra)

    def ring(self, left, bottom, right, top, kind="p", width=340, net="b", gap=None, bare=None, spaced=None):
        """A tap ring whose inner edge is the given box; `gap` cuts that side's tap, `bare` leaves a side
        uncontacted, and `spaced` (side, centre to centre) opens one wider space between two side contacts."""
        outer = kdb.Box(left - width, bottom - width, right + width, top + width)
        middle_y = (bottom + top) // 2
        sides = {
            "top": [kdb.Box(outer.left, top, outer.right, outer.top)],
            "bottom": [kdb.Box(outer.left, outer.bottom, outer.right, bottom)],
            "left": [kdb.Box(outer.left, bottom, left, top)],
            "right": [kdb.Box(right, bottom, outer.right, top)],
        }
        if gap:
            side, size = gap
            box = sides[side][0]
            if side in ("left", "right"):
                sides[side] = [kdb.Box(box.left, box.bottom, box.right, middle_y - size // 2),
                               kdb.Box(box.left, middle_y + size // 2, box.right, box.top)]
            else:
                middle_x = (left + right) // 2
                sides[side] = [kdb.Box(box.left, box.bottom, middle_x - size // 2, box.top),
                               kdb.Box(middle_x + size // 2, box.bottom, box.right, box.top)]
        implant = "psdm" if kind == "p" else "nsdm"
        for pieces in sides.values():
            for piece in pieces:
                self.box("tap", piece.left, piece.bottom, piece.right, piece.top)
                grown = piece.enlarged(125, 125)
                self.box(implant, grown.left, grown.bottom, grown.right, grown.top)
        if kind == "n":
            well = outer.enlarged(180, 180)
            self.box("nwell", well.left, well.bottom, well.right, well.top)

        # contacts at most one contact pitch apart, the top and bottom lines through the corners
        half = width // 2
        centre = kdb.Box(left - half, bottom - half, right + half, top + half)
        xs = evenly(centre.left, centre.right)
        ys = evenly(centre.bottom, centre.top)[1:-1]
        lines = {
            "top": [(x, centre.top) for x in xs],
            "bottom": [(x, centre.bottom) for x in xs],
            "left": [(centre.left, y) for y in ys],
            "right": [(centre.right, y) for y in ys],
        }
        if spaced:
            # the contacts past the middle one move up, so that one space grows to the given pitch
            side, pitch = spaced
            axis = 1 if side in ("left", "right") else 0
            points = lines[side]
            middle = len(points) // 2
            step = pitch - (points[middle][axis] - points[middle - 1][axis])
            # a top or bottom line keeps its corner contact where it is
            last = len(points) if axis else len(points) - 1
            moved = [(x + step * (1 - axis), y + step * axis) for x, y in points[middle:last]]
            lines[side] = points[:middle] + moved + points[last:]
        for side, points in lines.items():
            if side == bare:
                continue
            for x, y in points:
                if any(piece.contains(kdb.Point(x, y)) for pieces in sides.values() for piece in pieces):
                    self.box("licon", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
        for side in (kdb.Box(outer.left, top, outer.right, outer.top),
                     kdb.Box(outer.left, outer.bottom, outer.right, bottom),
                     kdb.Box(outer.left, outer.bottom, left, outer.top),
                     kdb.Box(right, outer.bottom, outer.right, outer.top)):
            self.box("li", side.left + 50, side.bottom + 50, side.right - 50, side.top - 50)
        self.top.shapes(self.layout.layer(*LAYERS["li_label"])).insert(
            kdb.Text(net, kdb.Trans(centre.center().x, centre.top)))

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def group(kind="nmos", placement="centroid", dummy="", ring="", fingers=0, rows=0,
          devices=(("ga", "da"), ("gb", "db"))):
    text = (f'[[group]]\nkind = "{kind}"\nplacement = "{placement}"\ndummy = "{dummy}"\nring = "{ring}"\n'
            f"dummy_fingers = {fingers}\ndummy_rows = {rows}\n")
    for gate, drain in devices:
        text += f'\n[[group.device]]\ngate = "{gate}"\ndrain = "{drain}"\n'
    return text + "\n"


def check(tmp_path, sketch, *groups):
    gds = sketch.write(tmp_path / "gds")
    folder = tmp_path / "spec"
    folder.mkdir(exist_ok=True)
    (folder / f"{sketch.name}.toml").write_text("".join(groups))
    return check_cell(gds, folder)


def messages(findings):
    return [finding.message for finding in findings]


# centroid

def _members(extraction, spec_group):
    members, findings = resolve(extraction, spec_group)
    assert not findings
    return members


def quad(sketch, x=0, names=("a", "b"), move=(0, 0)):
    """A and B on crossed corners of a 4 um square; the last A transistor is moved by `move`."""
    first, second = names
    sketch.transistor(x, 0, f"g{first}", "s", f"d{first}")
    sketch.transistor(x + 4000, 0, f"g{second}", "s", f"d{second}")
    sketch.transistor(x, 4000, f"g{second}", "s", f"d{second}")
    sketch.transistor(x + 4000 + move[0], 4000 + move[1], f"g{first}", "s", f"d{first}")


@pytest.mark.parametrize("move, fails", [
    ((0, 0), False), ((1, 0), True), ((-1, 0), True), ((0, 1), True), ((0, -1), True),
])
def test_centroids_must_coincide_exactly(tmp_path, move, fails):
    # moving one of two equal A fingers by 1 nm shifts the A centroid by 0.5 nm
    sketch = Sketch()
    quad(sketch, move=move)
    findings = check(tmp_path, sketch, group())
    assert messages(findings) == (["CENTROID MISMATCH"] if fails else [])
    if fails:
        assert "centroids 0.5 nm apart" in findings[0].details


@pytest.mark.parametrize("move", [(8, 12), (12, 8)])
def test_centroid_reports_the_larger_offset(tmp_path, move):
    sketch = Sketch()
    quad(sketch, move=move)
    findings = check(tmp_path, sketch, group())
    assert messages(findings) == ["CENTROID MISMATCH"]
    assert "centroids 6 nm apart" in findings[0].details
    extraction = extract.read(tmp_path / "gds" / "cell.gds")
    members = _members(extraction, spec.read(tmp_path / "spec" / "cell.toml")[0])
    assert centroid.offsets(extraction, members) == tuple(Fraction(value, 2) for value in move)


@pytest.mark.parametrize("moves, failing", [
    (((2, 0), (0, 0)), ["group 1"]),
    (((0, 0), (2, 0)), ["group 2"]),
    (((2, 0), (4, 0)), ["group 1", "group 2"]),
    (((4, 0), (2, 0)), ["group 1", "group 2"]),
])
def test_each_group_reports_its_own_centroid(tmp_path, moves, failing):
    sketch = Sketch()
    quad(sketch, move=moves[0])
    quad(sketch, x=10000, names=("c", "d"), move=moves[1])
    findings = check(tmp_path, sketch, group(), group(devices=(("gc", "dc"), ("gd", "dd"))))
    assert messages(findings) == ["CENTROID MISMATCH"] * len(failing)
    for finding, name, move in zip(findings, failing, [move for move in moves if move[0]]):
        assert finding.details.startswith(name)
        assert f"centroids {move[0] // 2} nm apart" in finding.details


def test_centroid_against_hand_calculation(tmp_path):
    # gates are 150 nm long and sit 350 nm into each transistor, so a gate's centre is (x + 425, y + w / 2)
    #   A1 at (0, 0), w 1000: centre (425, 500), area 150 000
    #   A2 at (3000, 2000), w 2000: centre (3425, 3000), area 300 000
    #   A = ((425 + 2 * 3425) / 3, (500 + 2 * 3000) / 3) = (2425, 2166.67)
    #   B1 at (2000, 0), w 1000 and B2 at (2000, 3000), w 1000: B = (2425, (500 + 3500) / 2) = (2425, 2000)
    # so the offset is 0 in x and 166.67 nm in y
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da", width=1000)
    sketch.transistor(3000, 2000, "ga", "s", "da", width=2000)
    sketch.transistor(2000, 0, "gb", "s", "db", width=1000)
    sketch.transistor(2000, 3000, "gb", "s", "db", width=1000)
    findings = check(tmp_path, sketch, group())

    extraction = extract.read(tmp_path / "gds" / "cell.gds")
    members = _members(extraction, spec.read(tmp_path / "spec" / "cell.toml")[0])
    a, b = (centroid.centroid(transistors) for transistors in members.devices)
    assert a == (2425, Fraction(6500, 3))
    assert b == (2425, 2000)
    assert centroid.offsets(extraction, members) == (0, Fraction(500, 3))
    # A's two widths are a size mismatch of their own
    assert messages(findings) == ["CENTROID MISMATCH", "SIZE MISMATCH"]
    assert "166.7 nm" in findings[0].details


def test_centroid_of_an_l_shaped_gate():
    # 300 x 100 at (150, 50) and 100 x 200 at (50, 200): x = (30000 * 150 + 20000 * 50) / 50000 = 110, y likewise
    polygon = kdb.Polygon([kdb.Point(0, 0), kdb.Point(300, 0), kdb.Point(300, 100), kdb.Point(100, 100),
                           kdb.Point(100, 300), kdb.Point(0, 300)])
    assert extract.centroid(polygon) == (110, 110)


@pytest.mark.parametrize("shift, lift, fails", [(0, 0, False), (1, 0, True), (-1, 0, True), (0, 1, True), (0, -1, True)])
def test_mirror_placement(tmp_path, shift, lift, fails):
    # each transistor is symmetric about its gate, so B at 4 um is A's image about the centre line of the
    # two diffusions; moving B's gate inside its diffusion leaves that line where it is
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da")
    sketch.transistor(4000, lift, "gb", "s", "db", shift=shift)
    findings = check(tmp_path, sketch, group(placement="mirror"))
    assert messages(findings) == (["CENTROID MISMATCH"] if fails else [])


def test_mirror_axis_ignores_wiring_past_the_rows(tmp_path):
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da")
    sketch.transistor(4000, 0, "gb", "s", "db")
    sketch.box("li", -3000, 3000, 5000, 3200)
    assert check(tmp_path, sketch, group(placement="mirror")) == []


# finger sizes and contacts

@pytest.mark.parametrize("longer, width, fails", [
    ((0, 0), (WIDTH, WIDTH), False),
    ((5, 0), (WIDTH, WIDTH), True),
    ((0, 5), (WIDTH, WIDTH), True),
    ((0, 0), (WIDTH + 5, WIDTH), True),
    ((0, 0), (WIDTH, WIDTH + 5), True),
])
def test_finger_sizes_must_match(tmp_path, longer, width, fails):
    # the last A finger and the last B finger of a quad, one grid step longer or wider
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da")
    sketch.transistor(4000, 0, "gb", "s", "db")
    sketch.transistor(0, 4000, "gb", "s", "db", width=width[1], longer=longer[1])
    sketch.transistor(4000, 4000, "ga", "s", "da", width=width[0], longer=longer[0])
    findings = [finding for finding in check(tmp_path, sketch, group()) if finding.message != "CENTROID MISMATCH"]
    assert messages(findings) == (["SIZE MISMATCH"] if fails else [])
    if fails:
        device = "ga/da" if longer[0] or width[0] != WIDTH else "gb/db"
        assert f"{device} has 1 finger with W/L" in findings[0].details
        assert "0.155 um" in findings[0].details or "1.005/" in findings[0].details


@pytest.mark.parametrize("ratio, fails", [(None, True), ((2, 1), False), ((1, 2), True), ((3, 1), True)])
def test_gate_areas_stand_in_the_group_ratio(tmp_path, ratio, fails):
    # A holds two fingers either side of B's one, so the centroids coincide and only the areas differ
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da")
    sketch.transistor(2000, 0, "gb", "s", "db")
    sketch.transistor(4000, 0, "ga", "s", "da")
    text = group()
    if ratio:
        text = text.replace("dummy_rows = 0\n", f"dummy_rows = 0\nratio = [{ratio[0]}, {ratio[1]}]\n")
    findings = check(tmp_path, sketch, text)
    assert messages(findings) == (["SIZE MISMATCH"] if fails else [])
    if fails:
        assert "gate areas ga/da 0.3 um2 in 2 fingers, gb/db 0.15 um2 in 1 finger" in findings[0].details


def test_finger_size_against_the_drawing(tmp_path):
    # a 150 nm gate lengthened by 20 nm over a 1000 nm diffusion reads W/L 1.000/0.170 um
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da", longer=20)
    sketch.transistor(4000, 0, "gb", "s", "db")
    transistors = extract.read(sketch.write(tmp_path / "gds")).transistors
    assert sorted((transistor.width, transistor.length) for transistor in transistors) == [(1000, 150), (1000, 170)]


@pytest.mark.parametrize("extra, fails", [
    (((), ()), False),
    (((1,), (1,)), False),
    (((1,), ()), True),
    (((), (1,)), True),
    (((0,), ()), True),
    (((), (0,)), True),
])
def test_contact_counts_must_match(tmp_path, extra, fails):
    # column 0 is the source, column 1 the drain; a second contact goes on the named columns
    sketch = Sketch()
    sketch.transistor(0, 0, "ga", "s", "da", extra=extra[0])
    sketch.transistor(4000, 0, "gb", "s", "db", extra=extra[1])
    findings = check(tmp_path, sketch, group(placement="mirror"))
    assert messages(findings) == (["CONTACT MISMATCH"] if fails else [])
    if fails:
        side = "drain" if 1 in extra[0] + extra[1] else "source"
        held = (2, 1) if extra[0] else (1, 2)
        assert findings[0].details == (f"group 1 (ga/da, gb/db): contacts on the {side} differ: "
                                       f"ga/da has {held[0]} on 1 finger, gb/db has {held[1]} on 1 finger")


# guard ring

PAIR_GATES = ["ga", "gb", "gb", "ga"]
PAIR_COLUMNS = ["da", "s", "db", "s", "da"]


def ringed_pair(sketch, kind="nmos", **ring):
    sketch.row(0, 0, PAIR_GATES, PAIR_COLUMNS, kind=kind)
    sketch.ring(-1000, -1000, 3350, 2500, kind="p" if kind == "nmos" else "n", **ring)


def test_closed_contacted_ring_passes(tmp_path):
    sketch = Sketch()
    ringed_pair(sketch)
    assert check(tmp_path, sketch, group(ring="p")) == []


def test_n_ring_around_pmos_passes(tmp_path):
    sketch = Sketch()
    ringed_pair(sketch, kind="pmos")
    assert check(tmp_path, sketch, group(kind="pmos", ring="n")) == []


@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_with_a_gap_of_one_contact_pitch_fails(tmp_path, side):
    sketch = Sketch()
    ringed_pair(sketch, gap=(side, 340))
    assert messages(check(tmp_path, sketch, group(ring="p"))) == ["GUARD RING MISSING"]


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_ring_without_contacts_on_one_side_fails(tmp_path, side):
    sketch = Sketch()
    ringed_pair(sketch, bare=side)
    findings = check(tmp_path, sketch, group(ring="p"))
    assert messages(findings) == ["GUARD RING MISSING"]
    assert f"no contact on its {side} side" in findings[0].details


@pytest.mark.parametrize("side", ["left", "top"])
@pytest.mark.parametrize("pitch, fails", [(510, False), (515, True)])
def test_ring_contact_spacing_limit(tmp_path, side, pitch, fails):
    # contacts 510 nm apart, centre to centre, leave 340 nm open between them, the limit
    sketch = Sketch()
    ringed_pair(sketch, spaced=(side, pitch))
    findings = check(tmp_path, sketch, group(ring="p"))
    assert messages(findings) == (["GUARD RING MISSING"] if fails else [])
    if fails:
        assert f"345 nm without a contact (limit 340 nm) on its {side} side" in findings[0].details


@pytest.mark.parametrize("side", ["left", "bottom"])
def test_contacts_without_li_do_not_count(tmp_path, side):
    # the side keeps its contacts, but no li covers them
    sketch = Sketch()
    ringed_pair(sketch)
    sketch.write(tmp_path / "gds")
    layer = sketch.layout.layer(*LAYERS["li"])
    li = kdb.Region(sketch.top.shapes(layer))
    band = {"left": kdb.Box(-1340, -1000, -1000, 2500), "bottom": kdb.Box(-1000, -1340, 3350, -1000)}[side]
    sketch.top.shapes(layer).clear()
    sketch.top.shapes(layer).insert(li - kdb.Region(band))
    findings = check(tmp_path, sketch, group(ring="p"))
    assert messages(findings) == ["GUARD RING MISSING"]
    assert f"no contact on its {side} side" in findings[0].details


@pytest.mark.parametrize("width", [0.34, 0.5, 0.75, 1.0])
def test_wider_drawn_rings_are_closed(tmp_path, width):
    from runmatch import Pair
    cell = Pair(fingers=4, pattern="AB/BA", name="pair_ab", ring_width_um=width)
    cell.write_gds(str(tmp_path / "pair_ab.gds"))
    assert check_cell(tmp_path / "pair_ab.gds", ROOT / "spec") == []


def test_ring_of_the_wrong_type_fails(tmp_path):
    sketch = Sketch()
    ringed_pair(sketch)
    assert messages(check(tmp_path, sketch, group(ring="n"))) == ["GUARD RING MISSING"]


def test_no_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.row(0, 0, PAIR_GATES, PAIR_COLUMNS)
    assert messages(check(tmp_path, sketch, group(ring="p"))) == ["GUARD RING MISSING"]


@pytest.mark.parametrize("own_ring, fails", [(True, False), (False, True)])
def test_outer_ring_with_another_device_does_not_count(tmp_path, own_ring, fails):
    sketch = Sketch()
    if own_ring:
        ringed_pair(sketch)
    else:
        sketch.row(0, 0, PAIR_GATES, PAIR_COLUMNS)
    sketch.transistor(6000, 0, "gx", "s", "dx")
    sketch.ring(-3000, -3000, 9000, 4500, net="vss")
    findings = check(tmp_path, sketch, group(ring="p"))
    assert messages(findings) == (["GUARD RING MISSING"] if fails else [])
    if fails:
        assert "1 other transistor (gates gx)" in findings[0].details


# dummy fingers and rows

ARRAY_GATES = ["b", "ga", "gb", "gb", "ga", "b"]
ARRAY_COLUMNS = ["s", "da", "s", "db", "s", "da", "s"]


# dummy rows sit at the check's gaps: 950 nm beside the array's gate pads (its nmos track gap, above the
# 760 nm that poly.2 asks between a pad and an endcap) and 760 nm between a pad and an endcap elsewhere
TRACK_GAP = 950
PAD_GAP = PAD + 210 + ENDCAP


def dummied_array(sketch, gates=ARRAY_GATES, columns=ARRAY_COLUMNS, above=1, below=1, top_row=None,
                  top_moved=None, ring=True, moved=None, pad=PAD):
    """An ABBA row with dummy rows stacked above and below it at their gaps; `moved` gives a row ("above" or
    "below", counted from the array) a further move away from the array in nm."""
    moved = moved or {}
    sketch.row(0, 0, gates, columns, pad=pad)
    count = len(ARRAY_GATES)
    y = WIDTH + max(TRACK_GAP, pad + 210 + ENDCAP)
    for index in range(above):
        row = top_row if index == 0 and top_row is not None else ["b"] * count
        y += moved.get(("above", index), 0)
        sketch.row(0, y, row, ["b"] * (len(row) + 1), moved=top_moved if index == 0 else None)
        y += WIDTH + PAD_GAP
    top = y
    y = 0
    for index in range(below):
        y -= PAD_GAP + WIDTH + moved.get(("below", index), 0)
        sketch.row(0, y, ["b"] * count, ["b"] * (count + 1))
    if ring:
        sketch.ring(-1000, y - 1000, 4050, top)


def test_complete_dummies_pass(tmp_path):
    sketch = Sketch()
    dummied_array(sketch)
    assert check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1)) == []


def test_dummy_row_one_finger_short_fails(tmp_path):
    sketch = Sketch()
    dummied_array(sketch, top_row=["b"] * (len(ARRAY_GATES) - 1))
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1))
    assert messages(findings) == ["DUMMY ROW MISSING"]
    assert "the row above the array" in findings[0].details


def test_dummy_row_missing_a_middle_finger_fails(tmp_path):
    sketch = Sketch()
    dummied_array(sketch, top_row=["b", "b", None, "b", "b", "b"])
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1))
    assert messages(findings) == ["DUMMY ROW MISSING"]
    assert "has 5 gates, the widest row of the array 6" in findings[0].details


@pytest.mark.parametrize("short, fails", [(4, False), (5, False), (6, True)])
def test_dummy_row_span_tolerance(tmp_path, short, fails):
    sketch = Sketch()
    dummied_array(sketch, top_moved={len(ARRAY_GATES) - 1: -short})
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1))
    assert messages(findings) == (["DUMMY ROW MISSING"] if fails else [])


@pytest.mark.parametrize("gates, columns", [
    (ARRAY_GATES[1:], ARRAY_COLUMNS[1:]),
    (ARRAY_GATES[:-1], ARRAY_COLUMNS[:-1]),
])
def test_missing_dummy_finger_fails(tmp_path, gates, columns):
    sketch = Sketch()
    dummied_array(sketch, gates=gates, columns=columns)
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1))
    assert messages(findings) == ["DUMMY ROW MISSING"]
    assert "1 needed at each end" in findings[0].details


@pytest.mark.parametrize("fingers, fails", [(2, False), (3, True)])
def test_dummy_finger_count_limit(tmp_path, fingers, fails):
    sketch = Sketch()
    gates = ["b", "b", "ga", "gb", "gb", "ga", "b", "b"]
    columns = ["s", "s", "da", "s", "db", "s", "da", "s", "s"]
    sketch.row(0, 0, gates, columns)
    findings = check(tmp_path, sketch, group(dummy="b", fingers=fingers))
    assert messages(findings) == (["DUMMY ROW MISSING"] if fails else [])


@pytest.mark.parametrize("above, below, fails", [(2, 2, False), (1, 2, True), (2, 1, True)])
def test_dummy_row_count_limit(tmp_path, above, below, fails):
    sketch = Sketch()
    dummied_array(sketch, above=above, below=below)
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=2))
    assert messages(findings) == (["DUMMY ROW MISSING"] if fails else [])


def test_deleted_dummy_row_fails(tmp_path):
    sketch = Sketch()
    dummied_array(sketch, above=0)
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1))
    assert messages(findings) == ["DUMMY ROW MISSING"]
    assert "0 diffusion rows above" in findings[0].details


def test_dummy_row_holding_a_device_fails(tmp_path):
    sketch = Sketch()
    dummied_array(sketch, top_row=["b", "b", "gx", "b", "b", "b"])
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=1))
    assert "DUMMY ROW MISSING" in messages(findings)


def test_other_row_between_array_and_dummy_row_fails(tmp_path):
    sketch = Sketch()
    dummied_array(sketch, above=0, ring=False)
    sketch.row(0, WIDTH + TRACK_GAP, ["gx"] * len(ARRAY_GATES), ["s"] * (len(ARRAY_GATES) + 1))
    sketch.row(0, 2 * WIDTH + TRACK_GAP + PAD_GAP, ["b"] * len(ARRAY_GATES), ["b"] * (len(ARRAY_GATES) + 1))
    findings = check(tmp_path, sketch, group(dummy="b", fingers=1, rows=1))
    assert messages(findings) == ["DUMMY ROW MISSING"]
    assert "not dummies" in findings[0].details


@pytest.mark.parametrize("row, move, fails", [
    (("above", 0), 0, False), (("above", 0), 5, True), (("above", 0), -5, True), (("above", 0), 150, True),
    (("above", 1), 5, True), (("above", 1), -5, True),
    (("below", 0), 5, True), (("below", 0), -5, True), (("below", 1), 150, True),
])
def test_dummy_row_sits_exactly_at_its_gap(tmp_path, row, move, fails):
    sketch = Sketch()
    dummied_array(sketch, above=2, below=2, moved={row: move})
    findings = check(tmp_path, sketch, group(dummy="b", ring="p", fingers=1, rows=2))
    assert messages(findings) == (["DUMMY ROW MISSING"] if fails else [])
    if fails:
        assert f"the row {row[0]} the array" in findings[0].details


@pytest.mark.parametrize("pad, gap, fails", [
    (PAD, TRACK_GAP, False), (PAD, PAD_GAP, True),
    (1000, 1000 + 210 + ENDCAP, False), (1000, 1200, True), (1000, 1000 + 210 + ENDCAP + 5, True),
])
def test_gate_side_gap_is_the_larger_of_tracks_and_pads(tmp_path, pad, gap, fails):
    # with a 420 nm pad the gate tracks set the gap (950 nm), with a 1000 nm pad the poly does (1340 nm)
    sketch = Sketch()
    dummied_array(sketch, above=0, below=0, ring=False, pad=pad)
    sketch.row(0, WIDTH + gap, ["b"] * len(ARRAY_GATES), ["b"] * (len(ARRAY_GATES) + 1))
    findings = check(tmp_path, sketch, group(dummy="b", fingers=1, rows=1))
    assert messages(findings) == ["DUMMY ROW MISSING"] * (1 if fails else 0) + ["DUMMY ROW MISSING"]
    assert "0 diffusion rows below" in findings[-1].details
    if fails:
        assert f"sits {gap} nm from its neighbour's diffusion" in findings[0].details


@pytest.mark.parametrize("gate", [1, 4])
def test_gate_side_gap_follows_the_highest_pad(tmp_path, gate):
    # one pad of the row rises to 1000 nm, first or last, and sets a 1340 nm gap
    sketch = Sketch()
    dummied_array(sketch, above=0, below=0, ring=False)
    middle = END + gate * PITCH + LENGTH // 2
    sketch.box("poly", middle - 135, WIDTH + PAD, middle + 135, WIDTH + 1000)
    sketch.row(0, WIDTH + 1000 + 210 + ENDCAP, ["b"] * len(ARRAY_GATES), ["b"] * (len(ARRAY_GATES) + 1))
    findings = check(tmp_path, sketch, group(dummy="b", fingers=1, rows=1))
    assert [finding.details for finding in findings if "above" in finding.details] == []


@pytest.mark.parametrize("spans, longest", [
    ([(0, 10), (30, 40), (45, 50)], 20), ([(0, 5), (10, 20), (40, 50)], 20),
    ([(15, 20), (25, 50)], 15), ([(0, 20), (25, 30)], 20), ([], 50), ([(10, 20), (0, 5)], 30),
    ([(10, 20), (60, 70)], 30), ([(-20, -10), (5, 45)], 5),
])
def test_longest_open_stretch(spans, longest):
    assert guard_ring._longest_open(spans, 0, 50) == longest


def test_poly_across_the_gap_fails(tmp_path):
    sketch = Sketch()
    dummied_array(sketch, above=1, below=0, ring=False)
    sketch.box("poly", 500, WIDTH, 650, WIDTH + TRACK_GAP)
    findings = check(tmp_path, sketch, group(dummy="b", fingers=1, rows=1))
    assert "joined to its neighbour by poly" in " ".join(finding.details for finding in findings)


# inputs that cannot be checked

def good_pair(tmp_path):
    sketch = Sketch()
    sketch.row(0, 0, PAIR_GATES, PAIR_COLUMNS)
    sketch.write(tmp_path / "gds")
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "cell.toml").write_text(group())
    return tmp_path / "gds" / "cell.gds"


def test_good_pair_passes(tmp_path):
    assert check_cell(good_pair(tmp_path), tmp_path / "spec") == []


def test_missing_gds_fails(tmp_path):
    good_pair(tmp_path)
    (tmp_path / "spec" / "gone.toml").write_text(group())
    assert messages(check_cell(tmp_path / "gds" / "gone.gds", tmp_path / "spec")) == ["LAYOUT UNREADABLE"]


@pytest.mark.parametrize("content", [b"", bytes(range(256)) * 4, "truncated"])
def test_empty_and_garbled_gds_fail(tmp_path, content):
    path = good_pair(tmp_path)
    if content == "truncated":
        data = path.read_bytes()
        content = data[:len(data) // 2]
    path.write_bytes(content)
    assert messages(check_cell(path, tmp_path / "spec")) == ["LAYOUT UNREADABLE"]


def test_gds_without_shapes_fails(tmp_path):
    good_pair(tmp_path)
    Sketch().write(tmp_path / "gds")
    findings = check_cell(tmp_path / "gds" / "cell.gds", tmp_path / "spec")
    assert messages(findings) == ["LAYOUT UNREADABLE"]


@pytest.mark.parametrize("make", ["missing", "empty"])
def test_folder_without_gds_fails(tmp_path, make):
    folder = tmp_path / "gds"
    if make == "empty":
        folder.mkdir()
        (folder / "notes.txt").write_text("no layout here\n")
    out = io.StringIO()
    assert run(folder, tmp_path / "spec", out=out) > 0
    assert "NO LAYOUTS" in out.getvalue()


def test_gate_over_a_diffusion_end_fails(tmp_path):
    path = good_pair(tmp_path)
    sketch = Sketch()
    sketch.row(0, 0, PAIR_GATES, PAIR_COLUMNS)
    sketch.box("diff", 6000, 0, 7000, 1000)
    sketch.box("nsdm", 5875, -125, 7125, 1125)
    sketch.box("poly", 5900, -130, 6200, 1130)
    sketch.write(tmp_path / "gds")
    assert messages(check_cell(path, tmp_path / "spec")) == ["EXTRACTION ERROR"]


def test_crash_in_a_check_fails(tmp_path, monkeypatch):
    good_pair(tmp_path)

    def crash(extraction, members):
        raise RuntimeError("planted")

    monkeypatch.setattr(centroid, "check", crash)
    out = io.StringIO()
    assert run(tmp_path / "gds", tmp_path / "spec", out=out) == 1
    assert out.getvalue().startswith("cell: CHECK CRASHED RuntimeError: planted")


def test_missing_spec_fails(tmp_path):
    path = good_pair(tmp_path)
    (tmp_path / "spec" / "cell.toml").unlink()
    assert messages(check_cell(path, tmp_path / "spec")) == ["SPEC MISSING"]


@pytest.mark.parametrize("text", [
    "",
    "[[group]\nkind = nmos\n",
    "\x00\xff garbage",
    group().replace("dummy_rows", "dummy_row"),
    group() + '[[group.device]]\ngate = "gc"\nsource = "dc"\n',
    group().replace('kind = "nmos"', 'kind = "nfet"'),
    group().replace('placement = "centroid"', 'placement = "common"'),
    group().replace('ring = ""', 'ring = "pp"'),
    group().replace("dummy_rows = 0", 'dummy_rows = "1"'),
    group().replace("dummy_fingers = 0", "dummy_fingers = true"),
    group().replace("dummy_fingers = 0", "dummy_fingers = -1"),
    group().replace("dummy_fingers = 0", "dummy_fingers = 1"),
    group().replace('ring = ""\n', ""),
    group(devices=(("ga", "da"),)),
    group(placement="mirror", devices=(("ga", "da"), ("gb", "db"), ("gc", "dc"))),
    group(devices=(("ga", "da"), ("ga", "da"))),
    group(dummy="ga"),
    group().replace('gate = "ga"', "gate = 3"),
    group().replace('drain = "da"', 'drain = ""'),
    group().replace("dummy_rows = 0\n", "dummy_rows = 0\nratio = [1]\n"),
    group().replace("dummy_rows = 0\n", "dummy_rows = 0\nratio = [0, 1]\n"),
    group().replace("dummy_rows = 0\n", "dummy_rows = 0\nratio = [1, true]\n"),
    group().replace("dummy_rows = 0\n", 'dummy_rows = 0\nratio = "1:4"\n'),
    "[group]\nkind = 'nmos'\n",
])
def test_bad_spec_fails(tmp_path, text):
    path = good_pair(tmp_path)
    (tmp_path / "spec" / "cell.toml").write_text(text, encoding="latin-1")
    assert messages(check_cell(path, tmp_path / "spec")) == ["SPEC UNREADABLE"]


def test_spec_naming_an_absent_net_fails(tmp_path):
    path = good_pair(tmp_path)
    (tmp_path / "spec" / "cell.toml").write_text(group(devices=(("ga", "da"), ("gz", "db"))))
    findings = check_cell(path, tmp_path / "spec")
    assert messages(findings) == ["NET MISSING"]
    assert "gz" in findings[0].details


def test_absent_dummy_net_fails(tmp_path):
    path = good_pair(tmp_path)
    (tmp_path / "spec" / "cell.toml").write_text(group(dummy="vss", fingers=1))
    assert messages(check_cell(path, tmp_path / "spec")) == ["NET MISSING"]


@pytest.mark.parametrize("text", [
    group(kind="pmos"),
    group(devices=(("ga", "da"), ("gb", "da"))),
])
def test_group_without_devices_fails(tmp_path, text):
    path = good_pair(tmp_path)
    (tmp_path / "spec" / "cell.toml").write_text(text)
    assert "NO DEVICES" in messages(check_cell(path, tmp_path / "spec"))


def test_committed_specs_read():
    from runmatch.catalog import CELLS
    paths = sorted((ROOT / "spec").glob("*.toml"))
    assert {path.stem for path in paths} >= set(CELLS)
    # strongarm.toml holds the comparator's design inputs until the block is drawn
    for path in paths:
        if path.stem in CELLS:
            assert spec.read(path)


# the command

def command(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "runmatch.check", "--gds", str(tmp_path / "gds"),
                           "--spec", str(tmp_path / "spec")], capture_output=True, text=True,
                          env=environment, timeout=120)


def test_command_passes_a_good_layout(tmp_path):
    good_pair(tmp_path)
    result = command(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["check-layout: 1 layouts, 0 findings"]


def test_command_fails_with_one_line_a_finding(tmp_path):
    sketch = Sketch("moved")
    quad(sketch, move=(12, 0))
    sketch.write(tmp_path / "gds")
    good_pair(tmp_path)
    (tmp_path / "spec" / "moved.toml").write_text(group())
    (tmp_path / "gds" / "garbled.gds").write_bytes(b"not a layout")
    result = command(tmp_path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("garbled: LAYOUT UNREADABLE")
    assert lines[1] == "garbled: SPEC MISSING no " + str(tmp_path / "spec" / "garbled.toml")
    assert lines[2].startswith("moved: CENTROID MISMATCH group 1 (ga/da, gb/db): centroids 6 nm apart")
    assert lines[3] == "check-layout: 3 layouts, 3 findings"


def test_command_fails_on_an_empty_folder(tmp_path):
    (tmp_path / "gds").mkdir()
    result = command(tmp_path)
    assert result.returncode == 1
    assert "NO LAYOUTS" in result.stdout
