import klayout.db as kdb
import pytest

from runmatch.layout import Cell
from runmatch.netlist import Subckt
from runmatch.route import (EDGE, RUN_PITCH, SPAN_GAP, TRACK_PITCH, Array, Floorplan, RouteError, Span, Terminal,
                            assign, channel_height, route)


def span(name, low, high, above=(), below=()):
    return Span(name, [(low, high)], list(above), list(below))


# ---- left-edge assignment

@pytest.mark.parametrize("start, tracks", [(1000 + SPAN_GAP, [["a", "c", "d"], ["b"]]),
                                           (1000 + SPAN_GAP - 5, [["a", "d"], ["b"], ["c"]])])
def test_left_edge_tracks(start, tracks):
    # a and b overlap, so they need two tracks; c shares a's track only when it starts a via pad's
    # length and the met1 spacing (SPAN_GAP, 460 nm) after a ends, else it overlaps b and takes a third
    spans = [span("a", 0, 1000), span("b", 600, 2000), span("c", start, 3000), span("d", 3500, 4000)]
    assert assign(spans) == tracks


def test_left_edge_order_does_not_depend_on_the_list():
    spans = [span("d", 3500, 4000), span("c", 1460, 3000), span("b", 600, 2000), span("a", 0, 1000)]
    assert assign(spans) == [["a", "c", "d"], ["b"]]


@pytest.mark.parametrize("first, second", [("u", "v"), ("v", "u")])
def test_run_from_above_puts_its_net_above(first, second):
    # u comes down at 1000, within a run pitch of v's run up at 1100, so u lies above v although v starts further left
    spans = {"v": span("v", 0, 1100, below=[1100]), "u": span("u", 1000, 3000, above=[1000])}
    assert assign([spans[first], spans[second]]) == [["u"], ["v"]]


def test_runs_a_pitch_apart_constrain_nothing():
    spans = [span("v", 0, 1100, below=[1100]), span("u", 700, 3000, above=[1100 - RUN_PITCH])]
    assert assign(spans) == [["v"], ["u"]]


def test_runs_that_block_each_other_are_refused():
    spans = [span("u", 1000, 3000, above=[1000], below=[3000]), span("v", 1100, 2950, above=[2950], below=[1100])]
    with pytest.raises(RouteError, match="block each other"):
        assign(spans)


def test_channel_height():
    assert channel_height(1) == 2 * EDGE
    assert channel_height(3) == 2 * EDGE + 2 * TRACK_PITCH


# ---- the twin inside an array

@pytest.mark.parametrize("rows, turned", [(("ABBA", "BAAB"), True), (("AB", "AB"), True), (("AB", "BA"), False)])
def test_array_twin_maps_a_units_onto_b_units(rows, turned):
    array = Array(kdb.Box(0, 0, 4000, 2000), rows)
    expected = kdb.Trans(kdb.Trans.R180, 4000, 2000) if turned else kdb.Trans(kdb.Trans.M90, 4000, 0)
    assert array.twin() == expected


def test_array_without_such_an_image_is_refused():
    with pytest.raises(RouteError, match="maps A units onto B units"):
        Array(kdb.Box(0, 0, 4000, 1000), ("ABBA",)).twin()


# ---- a small floorplan: two pads under a channel, one over it, and their mirror images

def pads(cell, points):
    for x, y in points:
        cell.box("met2", x - 130, y - 160, x + 130, y + 160)


def floorplan(channel=(1000, 2000)):
    return Floorplan(0, [channel])


def small(points=((-3000, 0), (-1000, 3000))):
    cell = Cell("small", Subckt("small", []))
    pads(cell, points)
    pads(cell, [(-x, y) for x, y in points])
    nets = {"a": [Terminal(x, y, "met2", 0) for x, y in points],
            "b": [Terminal(-x, y, "met2", 0) for x, y in points]}
    return cell, nets


def test_pair_is_routed_and_mirrored():
    cell, nets = small()
    routing = route(cell, nets, [("a", "b")], floorplan())
    assert routing.tracks == {0: [["a/b"]]}
    assert routing.lengths["a"] == routing.lengths["b"]
    # the track lies at the channel's centre, 1500; each run adds 1340 nm from its pad's end to the track
    # and the via pad's 160 nm past it, and the track runs from -3000 to -1000 with a via pad at each end
    assert routing.lengths["a"]["met2"] == pytest.approx(2 * (1340 + 160) / 1000)
    assert routing.lengths["a"]["met1"] == pytest.approx((2000 + 320) / 1000)
    assert routing.lengths["a"]["met3"] == 0
    mirrored = cell.region("met1").transformed(kdb.Trans(kdb.Trans.M90, 0, 0))
    assert (mirrored ^ cell.region("met1")).is_empty()


def test_blocked_net_is_refused_with_its_name():
    cell, nets = small()
    cell.box("met2", -3300, 600, -2700, 700)
    with pytest.raises(RouteError, match=r"net a cannot be routed: its met2 at \(-3000, \d+\) comes within 140 nm"):
        route(cell, nets, [("a", "b")], floorplan())


def test_twin_that_is_not_the_image_is_refused():
    cell, nets = small()
    nets["b"][0] = Terminal(3005, 0, "met2", 0)
    with pytest.raises(RouteError, match="the terminals of b are not the images of those of a"):
        route(cell, nets, [("a", "b")], floorplan())


def test_pair_that_reaches_the_axis_is_refused():
    cell, nets = small(((-3000, 0), (-200, 3000)))
    with pytest.raises(RouteError, match="reaches the axis"):
        route(cell, nets, [("a", "b")], floorplan())


def test_channel_too_low_is_refused():
    cell, nets = small()
    with pytest.raises(RouteError, match=f"channel 0 needs 1 tracks, {2 * EDGE} nm, and is {2 * EDGE - 5} nm high"):
        route(cell, nets, [("a", "b")], floorplan((1000, 1000 + 2 * EDGE - 5)))


def test_net_in_two_channels_is_refused():
    cell, nets = small()
    nets["a"][1] = Terminal(-1000, 3000, "met2", 1)
    with pytest.raises(RouteError, match="net a joins channels 0, 1"):
        route(cell, {"a": nets["a"]}, [], Floorplan(0, [(1000, 2000), (4000, 5000)]))


def test_net_of_one_terminal_is_refused():
    cell, nets = small()
    with pytest.raises(RouteError, match="net a has 1 terminal"):
        route(cell, {"a": nets["a"][:1]}, [], floorplan())


def test_terminal_inside_the_channel_is_refused():
    cell, nets = small()
    nets["a"][0] = Terminal(-3000, 1500, "met2", 0)
    with pytest.raises(RouteError, match="inside channel 0"):
        route(cell, {"a": nets["a"]}, [], floorplan())


def test_terminal_off_the_metal_is_refused():
    cell, nets = small()
    nets["a"][0] = Terminal(-3500, 0, "met2", 0)
    with pytest.raises(RouteError, match=r"net a has a terminal at \(-3500, 0\) on no drawn met2"):
        route(cell, {"a": nets["a"]}, [], floorplan())
