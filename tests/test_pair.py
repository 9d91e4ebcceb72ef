import re

import klayout.db as kdb
import pytest

from runmatch import GuardRing, Pair
from runmatch.errors import OptionError

from layout_probe import centroid, gates_by_net

# ABBA/BAAB, w 2, l 0.5, one dummy a row end: the gate pitch is l + 0.28 and the first gate's left edge
# sits 0.285 past the diffusion's end.  The top row's diffusion spans y 0.47 to 2.47 and the bottom
# row's -2.0 to 0.  Units hold two fingers, so A has gates 1, 2, 7, 8 on top and 3 to 6 below.
GATE_X = [0.535 + 0.78 * index for index in range(10)]
TOP_Y, BOTTOM_Y = 1.47, -1.0
EXPECTED_A = [(GATE_X[i], TOP_Y) for i in (1, 2, 7, 8)] + [(GATE_X[i], BOTTOM_Y) for i in (3, 4, 5, 6)]
EXPECTED_B = [(GATE_X[i], TOP_Y) for i in (3, 4, 5, 6)] + [(GATE_X[i], BOTTOM_Y) for i in (1, 2, 7, 8)]


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("pair") / "pair.gds")
    Pair(name="pair").write_gds(path)
    return path


def _mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def test_drawn_gates_sit_where_written(pair_gds):
    groups = gates_by_net(pair_gds)
    for net, expected in (("ga", EXPECTED_A), ("gb", EXPECTED_B)):
        drawn = sorted((round(box.center().x, 3), round(box.center().y, 3)) for box in groups[net])
        assert drawn == sorted((round(x, 3), round(y, 3)) for x, y in expected)
        assert all(abs(box.width() - 0.5) < 1e-9 and abs(box.height() - 2.0) < 1e-9 for box in groups[net])


def test_gate_centroids_match_the_written_coordinates(pair_gds):
    groups = gates_by_net(pair_gds)
    ax, ay = centroid(groups["ga"])
    bx, by = centroid(groups["gb"])
    ex, ey = _mean(EXPECTED_A)
    assert (round(ex, 3), round(ey, 3)) == (4.045, 0.235)
    assert abs(ax - ex) < 1e-6 and abs(ay - ey) < 1e-6
    assert abs(bx - ex) < 1e-6 and abs(by - ey) < 1e-6


def test_dummy_gates_are_on_the_body(pair_gds):
    groups = gates_by_net(pair_gds)
    # four end dummies on the array rows and ten on each dummy row
    assert len(groups["b"]) == 4 + 20
    assert None not in groups


def test_every_finger_is_its_own_instance():
    text = Pair(name="pair").subckt.text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 2 * 10 + 2 * 10
    assert not re.search(r"\bnf=|\bm=|\bmult=", text, re.IGNORECASE)
    a = [line for line in devices if line.split()[1:4] == ["da", "ga", "s"]]
    b = [line for line in devices if line.split()[1:4] == ["db", "gb", "s"]]
    assert len(a) == len(b) == 8
    assert all("W=2 " in line and "L=0.5 " in line for line in a + b)


def test_dummies_in_the_netlist_carry_their_drawn_nets():
    devices = [line.split() for line in Pair(name="pair").subckt.text().splitlines() if line.startswith("X")]
    ends = [d for d in devices if d[1:5] == ["s", "b", "s", "b"]]
    rows = [d for d in devices if d[1:5] == ["b", "b", "b", "b"]]
    assert len(ends) == 4 and len(rows) == 20


def test_no_dummies_draws_no_dummy_rows(tmp_path):
    cell = Pair(name="bare", dummies=0)
    devices = [line for line in cell.subckt.text().splitlines() if line.startswith("X")]
    assert len(devices) == 16


def test_ab_ba_keeps_drains_apart(tmp_path):
    path = str(tmp_path / "ab.gds")
    Pair(name="ab", fingers=4, pattern="AB/BA").write_gds(path)
    groups = gates_by_net(path)
    assert len(groups["ga"]) == len(groups["gb"]) == 4
    assert centroid(groups["ga"]) == pytest.approx(centroid(groups["gb"]), abs=1e-6)


@pytest.mark.parametrize("kwargs, option", [
    (dict(type="nokit_nfet"), "type"), (dict(w=-2), "w"), (dict(w=2.0001), "w"), (dict(l=0.1), "l"),
    (dict(fingers=6), "fingers"), (dict(fingers=4), "fingers"), (dict(fingers=2.5), "fingers"), (dict(dummies=-1), "dummies"),
    (dict(ring="n"), "ring"), (dict(pattern="ABBB/ABBB"), "pattern")])
def test_bad_options_name_themselves(kwargs, option):
    with pytest.raises(OptionError) as error:
        Pair(**kwargs)
    assert error.value.option == option


def test_guard_ring_is_closed_and_contacted():
    ring = GuardRing((0, 0, 4, 3), type="p", width=0.34)
    layout = ring.layout
    tap = kdb.Region(ring.top.begin_shapes_rec(layout.layer(65, 44))).merged()
    assert tap.count() == 1 and tap[0].holes() == 1
    licons = kdb.Region(ring.top.begin_shapes_rec(layout.layer(66, 44)))
    assert licons.count() > 20 and (licons - tap).is_empty()
    assert "ring" in ring.pins


def test_guard_ring_refuses_a_width_without_room_for_contacts():
    with pytest.raises(ValueError, match="holds no contact"):
        GuardRing((0, 0, 4, 3), width=0.2)


def _pin_centre(cell, net):
    layer, box = cell.pins[net][0]
    return layer, box.center().x / 1000, box.center().y / 1000


def test_drain_pins_are_half_turn_images_on_the_centre_line():
    cell = Pair(name="pair")
    ex, ey = _mean(EXPECTED_A)
    layer_a, xa, ya = _pin_centre(cell, "da")
    layer_b, xb, yb = _pin_centre(cell, "db")
    assert layer_a == layer_b == "met1"
    assert ya == pytest.approx(ey) and yb == pytest.approx(ey)
    assert (xa + xb) / 2 == pytest.approx(ex)
    assert xa < ex < xb


@pytest.mark.parametrize("box, width", [((0, 0, 4, 3), 0.34), ((0, 0, 7.3, 2.15), 0.34), ((0, 0, 5, 5), 0.6),
                                        ((0, 0, 3.005, 9.2), 0.45)])
def test_ring_contacts_sit_inside_its_li_and_metal(box, width):
    ring = GuardRing(box, type="p", width=width)
    region = lambda layer: kdb.Region(ring.top.begin_shapes_rec(ring.layout.layer(*layer)))
    licon, li, mcon, met1 = region((66, 44)), region((67, 20)), region((67, 44)), region((68, 20))
    assert (licon - li).is_empty() and (mcon - li).is_empty() and (mcon - met1).is_empty()
    # li.5: li runs at least 80 nm past every contact along the ring
    for contact in licon.each():
        grown_x = kdb.Region(contact.bbox().enlarged(80, 0))
        grown_y = kdb.Region(contact.bbox().enlarged(0, 80))
        assert (grown_x - li).is_empty() or (grown_y - li).is_empty()


def test_junction_areas_add_up_to_the_drawn_diffusion(tmp_path):
    cell = Pair(name="pair")
    params = []
    for line in cell.subckt.text().splitlines():
        if line.startswith("X"):
            params.append(dict(item.split("=") for item in line.split()[6:]))
    # worked out for w = 2: an end column is 0.285 um long, an inner one 0.28 um shared by two fingers
    ends = [p for p in params if p["AD"] == "0.57" or p["AS"] == "0.57"]
    assert len(ends) == 8 and all("2.57" in (p["PD"], p["PS"]) for p in ends)
    assert all(p["AD"] in ("0.57", "0.28") and p["AS"] in ("0.57", "0.28") for p in params)

    path = str(tmp_path / "pair.gds")
    cell.write_gds(path)
    layout = kdb.Layout()
    layout.read(path)
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20)))
    poly = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(66, 20)))
    junction_um2 = (diff - poly).area() * 1e-6
    assert sum(float(p["AD"]) + float(p["AS"]) for p in params) == pytest.approx(junction_um2, rel=1e-9)
