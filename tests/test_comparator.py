import klayout.db as kdb
import pytest

from runmatch import tech
from runmatch.blocks.comparator import comparator
from runmatch.blocks.strongarm import PORTS, STRUCTURES, Sizes, flat, parts
from runmatch.check import extract, lengths

# the committed comparator's sizes (StrongArm sizing, chosen sizes)
SIZES = Sizes(tail_w=0.65, tail_l=0.15, tail_fingers=4, pair_w=1.5, pair_l=0.35, pair_fingers=8,
              latch_w_n=0.84, latch_w_p=0.42, latch_l=0.35, latch_fingers=1, reset_w=0.42, reset_l=0.15,
              inverter_w_n=0.42, inverter_w_p=0.65, inverter_l=0.15)
TAIL = {"pattern": "ABBA", "dummies": 1, "ring": "p"}
PAIR = {"pattern": "ABBA/BAAB", "dummies": 1, "ring": "p"}


@pytest.fixture(scope="module", params=sorted(STRUCTURES))
def drawn(request, tmp_path_factory):
    cell, routing = comparator(SIZES, TAIL, PAIR, request.param)
    path = tmp_path_factory.mktemp(request.param) / "strongarm.gds"
    cell.write_gds(str(path))
    return request.param, cell, routing, extract.read(path)


def _region(cell, layer):
    return cell.region(layer).merged()


def test_every_device_of_the_schematic_is_drawn(drawn):
    structure, cell, _, extraction = drawn
    schematic = flat("strongarm", parts(SIZES, TAIL, PAIR, structure), PORTS)
    assert len(extraction.transistors) == len(schematic.devices)
    for kind, model in (("nmos", "nfet"), ("pmos", "pfet")):
        assert len([t for t in extraction.transistors if t.kind == kind]) == \
            len([device for device in schematic.devices if model in device.model])


def test_the_pfets_share_one_n_well(drawn):
    _, cell, _, extraction = drawn
    wells = list(_region(cell, "nwell").each())
    assert len(wells) == 1
    well = kdb.Region(wells[0])
    for transistor in extraction.transistors:
        inside = not (kdb.Region(transistor.polygon) & well).is_empty()
        assert inside == (transistor.kind == "pmos")


def test_the_outer_ring_holds_everything(drawn):
    _, cell, _, extraction = drawn
    taps = _region(cell, "tap")
    outer = max(taps.each(), key=lambda polygon: polygon.bbox().area())
    assert outer.holes() == 1
    hole = kdb.Polygon(list(outer.each_point_hole(0)))
    assert outer.bbox() == cell.bbox(["tap"])
    for transistor in extraction.transistors:
        assert hole.bbox().contains(transistor.box.p1) and hole.bbox().contains(transistor.box.p2)
    implant = _region(cell, "psdm")
    assert (kdb.Region(outer) - implant).is_empty()


def test_every_port_is_labelled_on_metal(drawn):
    _, cell, _, _ = drawn
    labels = {}
    for layer in ("met1", "met2"):
        index = cell.layout.find_layer(*tech.LABELS[layer])
        metal = _region(cell, layer)
        for shape in cell.top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                touching = not metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1,
                                                                    point.y + 1))).is_empty()
                labels.setdefault(shape.text.string, []).append(touching)
    for port in PORTS:
        assert labels.get(port) and all(labels[port]), port


def test_the_twins_are_equal_in_length(drawn):
    _, _, routing, extraction = drawn
    assert lengths.check(extraction, [("dp", "dn"), ("outp", "outn"), ("qp", "qn")]) == []
    assert routing.lengths["dp"] == routing.lengths["dn"]
    assert routing.lengths["outp"] == routing.lengths["outn"]


def test_it_is_symmetric_about_the_axis_outside_the_pair(drawn):
    # the pair's array is its own half-turn image, so the mirror is compared above the pair's ring, the
    # tap ring of the second largest hole
    _, cell, _, _ = drawn
    box = cell.bbox()
    rings = sorted((polygon.bbox() for polygon in _region(cell, "tap").each() if polygon.holes()),
                   key=lambda ring: ring.area())
    latch_level = kdb.Region(kdb.Box(box.left, rings[-2].top, box.right, box.top))
    for layer in ("diff", "poly", "li", "met1", "nwell"):
        drawn_layer = _region(cell, layer) & latch_level
        image = drawn_layer.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))
        assert (drawn_layer ^ image).is_empty(), layer
