import klayout.db as kdb
import pytest

from runmatch.blocks.core import core
from runmatch.blocks.strongarm import Sizes
from runmatch.cells.pair import Pair
from runmatch.check import extract, lengths
from runmatch.route import WIDTH, Array

# the committed comparator's sizes (StrongArm sizing, chosen sizes)
SIZES = Sizes(tail_w=0.42, tail_l=0.15, tail_fingers=4, pair_w=2.0, pair_l=0.5, pair_fingers=4,
              latch_w_n=0.65, latch_w_p=0.42, latch_l=0.35, latch_fingers=1, reset_w=0.42, reset_l=0.15,
              inverter_w_n=0.42, inverter_w_p=0.42, inverter_l=0.15)
PAIR = {"pattern": "ABBA/BAAB", "dummies": 1, "ring": "p"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    placed, _ = core(SIZES, PAIR, "four_switch", routed=False)
    placed.write_gds(str(folder / "placed.gds"))
    cell, routing = core(SIZES, PAIR, "four_switch")
    cell.write_gds(str(folder / "sa_core.gds"))
    return folder, routing


def nets_of(extraction):
    """The label sets of every diffusion net that a transistor reaches."""
    return {names for transistor in extraction.transistors for names in transistor.diffusions}


def test_dp_and_dn_are_different_nets(drawn):
    folder, _ = drawn
    extraction = extract.read(folder / "sa_core.gds")
    assert not [names for names in nets_of(extraction) if {"dp", "dn"} <= names]
    for gate, drain in (("inp", "dp"), ("inn", "dn")):
        pair = [transistor for transistor in extraction.transistors if gate in transistor.gate]
        assert len(pair) == 4 and all(transistor.on(drain) for transistor in pair)


@pytest.mark.parametrize("net", ["dp", "dn", "outp", "outn"])
def test_router_report_against_the_drawn_metal(drawn, net):
    # the check measures the GDS; what routing added to a net is its metal after less its metal before
    folder, routing = drawn
    before = extract.read(folder / "placed.gds").wires[net]
    after = extract.read(folder / "sa_core.gds").wires[net]
    for layer in WIDTH:
        added = (after[layer] - before[layer]) / 1e6
        assert added == pytest.approx(routing.lengths[net][layer] * WIDTH[layer] / 1000, rel=1e-9, abs=1e-9), layer
    assert routing.lengths[net]["met2"] > 1


def test_routed_pairs_are_equal_in_length(drawn):
    folder, _ = drawn
    extraction = extract.read(folder / "sa_core.gds")
    assert lengths.check(extraction, [("dp", "dn"), ("outp", "outn")]) == []
    assert lengths.lengths(extraction, "dp")["met3"] > 1


def test_vertical_mirror_inside_the_array_shorts_the_twins(tmp_path):
    # a tap on da's track in the top row: its image under the vertical mirror lands on da's track again
    # (ABBA maps A units onto A units), and under the half turn that the router takes on db's
    pair = Pair(type="nfet_01v8", w=SIZES.pair_w, l=SIZES.pair_l, fingers=SIZES.pair_fingers, name="pair", **PAIR)
    pair.write_gds(str(tmp_path / "pair.gds"))
    layout = kdb.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    top = layout.top_cell()
    vias = kdb.Region(top.begin_shapes_rec(layout.layer(68, 44)))
    probe = extract.read(tmp_path / "pair.gds")
    centre = pair.units.center()

    # da's vias on its drain columns in the top row, right of the row's first gate
    first_gate = min(transistor.box.left for transistor in probe.transistors)
    top_row = [via.bbox().center() for via in vias.each()
               if via.bbox().center().y > centre.y and via.bbox().center().x > first_gate]
    taps = [point for point in top_row if _net_at(tmp_path / "pair.gds", point) == "da"]
    assert taps
    tap = min(taps, key=lambda point: point.x)
    array = Array(pair.units, ("ABBA", "BAAB"))
    turned = array.twin() * tap
    mirrored = kdb.Trans(kdb.Trans.M90, 2 * centre.x, 0) * tap
    assert turned == kdb.Point(2 * centre.x - tap.x, 2 * centre.y - tap.y)
    assert _net_at(tmp_path / "pair.gds", mirrored) == "da"
    assert _net_at(tmp_path / "pair.gds", turned) == "db"

    # the twin drawn as a met2 label at either image: the mirror's joins dp's net
    for image, shorted in ((mirrored, True), (turned, False)):
        copy = kdb.Layout()
        copy.read(str(tmp_path / "pair.gds"))
        copy.top_cell().shapes(copy.layer(69, 5)).insert(kdb.Text("twin", kdb.Trans(image)))
        path = tmp_path / f"twin_{shorted}.gds"
        copy.write(str(path))
        names = nets_of(extract.read(path))
        assert any({"da", "twin"} <= found for found in names) is shorted
        assert any({"db", "twin"} <= found for found in names) is not shorted


def _net_at(path, point):
    """The label of the met2 net under a point, or None."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    metal = l2n.make_polygon_layer(layout.layer(69, 20), "met2")
    text = l2n.make_text_layer(layout.layer(69, 5), "met2_label")
    l2n.connect(metal)
    l2n.connect(metal, text)
    via = l2n.make_polygon_layer(layout.layer(68, 44), "via1")
    met1 = l2n.make_polygon_layer(layout.layer(68, 20), "met1")
    met1_text = l2n.make_text_layer(layout.layer(68, 5), "met1_label")
    for layer in (via, met1):
        l2n.connect(layer)
    l2n.connect(met1, met1_text)
    l2n.connect(metal, via)
    l2n.connect(via, met1)
    l2n.extract_netlist()
    net = l2n.probe_net(metal, point.to_dtype(layout.dbu))
    return net.name if net else None
