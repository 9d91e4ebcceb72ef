import re

import klayout.db as kdb
import pytest

from runmatch import GuardRing, Pair, place, tech
from runmatch.cells.pair import _Array
from runmatch.errors import OptionError

from runmatch.catalog import CELLS
from layout_probe import centroid, columns_between_gates, gates_by_net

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
    # an end dummy runs from the source it shares with the array to its outer diffusion on the body
    ends = [d for d in devices if sorted((d[1], d[3])) == ["b", "s"] and d[2] == d[4] == "b"]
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
    (dict(fingers=6), "fingers"), (dict(pattern="ABAB/BABA", fingers=4), "fingers"), (dict(fingers=2.5), "fingers"),
    (dict(dummies=-1), "dummies"), (dict(ring="n"), "ring"), (dict(pattern="ABBB/ABBB"), "pattern"),
    (dict(w=1015), "w"), (dict(w=0.415), "w"), (dict(l=20.25), "l"), (dict(l=0.145), "l"), (dict(w=float("inf")), "w"),
    (dict(w=float("-inf")), "w"), (dict(l=float("nan")), "l"), (dict(fingers=68), "fingers"),
    (dict(dummies=9), "dummies"), (dict(ring_width_um=float("inf")), "ring-width"),
    (dict(ring_width_um=10.01), "ring-width"), (dict(ring_width_um=1e6), "ring-width")])
def test_bad_options_name_themselves(kwargs, option):
    with pytest.raises(OptionError) as error:
        Pair(**kwargs)
    assert error.value.option == option


def test_widest_ring_draws():
    assert Pair(fingers=4, pattern="AB/BA", ring_width_um=10).bbox().width() > 20000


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


def _device_params(cell):
    """(drain net, parameters) of every device line of a cell's subcircuit."""
    found = []
    for line in cell.subckt.text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            found.append((fields[1], dict(item.split("=") for item in fields[6:])))
    return found


def _junction_um2(path):
    layout = kdb.Layout()
    layout.read(path)
    diff = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 20)))
    poly = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(66, 20)))
    return (diff - poly).area() * 1e-6


def test_junction_areas_add_up_to_the_drawn_diffusion(tmp_path):
    cell = Pair(name="pair")
    params = [p for _, p in _device_params(cell)]
    # worked out for w = 2: an end column is 0.285 um long, an inner one 0.28 um shared by two fingers
    ends = [p for p in params if p["AD"] == "0.57" or p["AS"] == "0.57"]
    assert len(ends) == 8 and all("2.57" in (p["PD"], p["PS"]) for p in ends)
    assert all(p["AD"] in ("0.57", "0.28") and p["AS"] in ("0.57", "0.28") for p in params)

    path = str(tmp_path / "pair.gds")
    cell.write_gds(path)
    assert sum(float(p["AD"]) + float(p["AS"]) for p in params) == pytest.approx(_junction_um2(path), rel=1e-9)


# one finger a unit at l 0.15: gate pitch 0.43, the first gate's left edge 0.285 past the diffusion's end.
# pair_unit1 is one ABBA row (w 1, diffusion y 0 to 1) with a dummy at each end, so A holds gates 1 and 4
# and B gates 2 and 3.  pair_pfet_unit1 is AB/BA (w 0.42) with two dummies an end: its lowest track's via
# pads reach 0.74 below each row's diffusion, and the centre line keeps 0.28 on either side for a router's
# via2 pad and its spacing, so its top row's diffusion starts 2.04 above the bottom row's top edge at 0
# and gate centres sit at y 2.25 and -0.21.
UNIT_X = [0.36 + 0.43 * index for index in range(6)]
ONE_FINGER_CELLS = {
    "pair_unit1": ([(UNIT_X[1], 0.5), (UNIT_X[4], 0.5)], [(UNIT_X[2], 0.5), (UNIT_X[3], 0.5)]),
    "pair_pfet_unit1": ([(UNIT_X[2], 2.25), (UNIT_X[3], -0.21)], [(UNIT_X[3], 2.25), (UNIT_X[2], -0.21)]),
}


@pytest.fixture(scope="module")
def one_finger_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_finger")
    paths = {}
    for name in ONE_FINGER_CELLS:
        paths[name] = str(folder / f"{name}.gds")
        CELLS[name](name).write_gds(paths[name])
    return paths


@pytest.mark.parametrize("name", list(ONE_FINGER_CELLS))
def test_one_finger_gates_and_centroids_match_the_written_coordinates(one_finger_gds, name):
    groups = gates_by_net(one_finger_gds[name])
    expected_a, expected_b = ONE_FINGER_CELLS[name]
    for net, expected in (("ga", expected_a), ("gb", expected_b)):
        drawn = sorted((round(box.center().x, 3), round(box.center().y, 3)) for box in groups[net])
        assert drawn == sorted((round(x, 3), round(y, 3)) for x, y in expected)
        assert centroid(groups[net]) == pytest.approx(_mean(expected), abs=1e-6)
    assert _mean(expected_a) == pytest.approx((1.435, 0.5 if name == "pair_unit1" else 1.02))


@pytest.mark.parametrize("name", list(ONE_FINGER_CELLS))
def test_one_finger_source_sits_on_every_boundary_between_a_and_b(one_finger_gds, name):
    found = columns_between_gates(one_finger_gds[name])
    boundaries = [net for left, net, right in found if {left, right} == {"ga", "gb"}]
    assert len(boundaries) == 2
    assert boundaries == ["s", "s"]
    # a column between two gates of one device is that device's drain
    for left, net, right in found:
        if left == right and left in ("ga", "gb"):
            assert net == "d" + left[1]


def test_one_finger_abba_is_drawn_d_a_s_b_d_b_s_a_d():
    devices = [line.split() for line in CELLS["pair_unit1"]("pair_unit1").subckt.text().splitlines()
               if line.startswith("X")]
    matched = [device[1:4] for device in devices if device[2] in ("ga", "gb")]
    assert matched == [["da", "ga", "s"], ["db", "gb", "s"], ["db", "gb", "s"], ["da", "ga", "s"]]
    # the end dummies sit beside the A drains, with their outer diffusion on the body
    assert [device[1:4] for device in devices[:6] if device[2] == "b"] == [["da", "b", "b"], ["da", "b", "b"]]


@pytest.mark.parametrize("name", list(ONE_FINGER_CELLS))
def test_one_finger_pads_keep_poly_and_li_spacing(one_finger_gds, name):
    layout = kdb.Layout()
    layout.read(one_finger_gds[name])
    region = lambda layer: kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()
    assert region((66, 20)).space_check(210).is_empty()
    assert region((67, 20)).space_check(170).is_empty()


@pytest.mark.parametrize("pattern, l, levels", [
    ("ABBA", 0.15, [[0, 0, 1, 0, 1, 0]]), ("AB/BA", 0.15, [[0, 0, 1, 0], [0, 0, 1, 0]]),
    ("ABBA", 0.2, [[0, 0, 1, 0, 1, 0]]), ("ABBA", 0.22, [[0] * 6])])
def test_neighbouring_single_gate_pads_are_staggered_only_where_too_close(pattern, l, levels):
    # at l 0.2 the poly clears poly.2 but the li of two pads at one height is 20 nm under li.3
    rows, per_unit, parities = place.check(pattern, 2)
    array = _Array("nfet_01v8", 1000, tech.nm(l), rows, per_unit, parities, 1)
    assert [[pad.level for pad in row.pads] for row in array.rows] == levels


def test_abba_with_three_fingers_a_unit_is_drawn(tmp_path):
    cell = Pair(name="three", type="nfet_01v8", w=1, l=0.15, fingers=6, pattern="ABBA", dummies=1, ring="p")
    path = str(tmp_path / "three.gds")
    cell.write_gds(path)
    groups = gates_by_net(path)
    assert len(groups["ga"]) == len(groups["gb"]) == 6
    assert centroid(groups["ga"]) == pytest.approx(centroid(groups["gb"]), abs=1e-6)
    found = columns_between_gates(path)
    assert [net for left, net, right in found if {left, right} == {"ga", "gb"}] == ["s", "s"]


@pytest.mark.parametrize("name", list(ONE_FINGER_CELLS))
def test_one_finger_junction_areas_add_up_to_the_drawn_diffusion(one_finger_gds, name):
    params = [p for _, p in _device_params(CELLS[name](name))]
    total = sum(float(p["AD"]) + float(p["AS"]) for p in params)
    assert total == pytest.approx(_junction_um2(one_finger_gds[name]), rel=1e-9)


@pytest.mark.parametrize("name", ["a b", "../x", "", "1abc", "a.b", "a\n", "_a", 3])
def test_bad_cell_names_refused(name):
    for make in (lambda: Pair(name=name), lambda: GuardRing((0, 0, 4, 3), name=name)):
        with pytest.raises(OptionError) as error:
            make()
        assert error.value.option == "name"


@pytest.mark.parametrize("name", ["a", "A_1", "pair_nfet_01v8_w2_l0p5_f8_abba_baab_d1_rp"])
def test_good_cell_names_accepted(name):
    assert Pair(name=name).name == name
    assert f".subckt {name} ga gb da db s b" in Pair(name=name).subckt.text()


@pytest.mark.parametrize("name, ratio", [("pair_unit1", 2.0), ("pair_rows_unit1", 1.0)])
def test_one_finger_drain_junctions(name, ratio):
    # a single ABBA row ends on da at both ends; the two-row ABBA/BAAB mirrors that in its second row
    areas = {}
    for drain, params in _device_params(CELLS[name](name)):
        areas[drain] = areas.get(drain, 0) + float(params["AD"])
    assert areas["da"] / areas["db"] == pytest.approx(ratio)


def test_two_dummies_draw_two_dummy_rows_on_each_side():
    cell = Pair(name="pair", type="nfet_01v8", w=1.5, l=0.5, fingers=4, pattern="ABBA", dummies=2, ring="p")
    devices = [line.split()[1:5] for line in cell.subckt.text().splitlines() if line.startswith("X")]
    # 8 fingers and 2 end dummies at each end make a row of 12 gates, repeated by 4 dummy rows; of
    # the end dummies, the outer one is on the body alone and the inner one shares the source
    assert sum(device == ["b", "b", "b", "b"] for device in devices) == 4 * 12 + 2
    assert sum(sorted((device[0], device[2])) == ["b", "s"] and device[1] == device[3] == "b"
               for device in devices) == 2
    diffusion = kdb.Region(cell.top.begin_shapes_rec(cell.layer("diff"))).merged()
    assert diffusion.count() == 5
