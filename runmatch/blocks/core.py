import klayout.db as kdb

from .. import tech
from ..cells.latch import Latch
from ..cells.pair import Pair
from ..cells.switches import Switches
from ..layout import Cell
from ..route import RUN_PITCH, Array, Floorplan, Terminal, channel_height, route, tracks_needed
from .strongarm import STRUCTURES, flat

R = tech.RULES

PORTS = ["clk", "inp", "inn", "tail", "dp", "dn", "outp", "outn", "vdd", "vss"]
PAIRS = [("dp", "dn"), ("outp", "outn"), ("vss_left", "vss_right"), ("vdd_left", "vdd_right")]

PAIR_NETS = {"ga": "inp", "gb": "inn", "da": "dp", "db": "dn", "s": "tail", "b": "vss"}
LATCH_NETS = {"p": "outp", "n": "outn", "sp": "dp", "sn": "dn", "vdd": "vdd", "b": "vss"}
TWINS = {"outp": "outn", "dp": "dn"}
NAMES = {spec: name for name, spec in tech.LAYERS.items()}


def _copy(core, part, dx, dy, nets):
    """Every shape of a part, moved, into the core's top cell; labels take the core's net names."""
    move = kdb.Trans(dx, dy)
    for index in part.layout.layer_indexes():
        info = part.layout.get_info(index)
        key = (info.layer, info.datatype)
        target = core.layer(NAMES.get(key, key))
        for shape in part.top.shapes(index).each():
            if shape.is_text():
                text = shape.text.transformed(move)
                text.string = nets.get(text.string, text.string)
                core.top.shapes(target).insert(text)
            else:
                core.top.shapes(target).insert(shape.polygon.transformed(move))
    for net, pins in part.pins.items():
        for layer, box in pins:
            core.pins.setdefault(nets.get(net, net), []).append((layer, box.moved(dx, dy)))


def _metal(cell, dx=0, dy=0):
    return cell.bbox(["met1", "met2"]).moved(dx, dy)


def core(sizes, pair_options, structure, name="sa_core", routed=True):
    """The comparator's input pair, latch and reset pfets in rows about the axis x = 0, joined by the
    channel router: the pair at the bottom, the reset pfets above it and the latch on top, with the
    channel between the reset pfets and the latch holding every track. Returns the cell and what was
    routed (None where `routed` is false, which leaves the rows placed and labelled)."""
    if structure not in STRUCTURES:
        raise ValueError(f"structure '{structure}' (allowed: {', '.join(STRUCTURES)})")
    nodes, equalized = STRUCTURES[structure]
    pair = Pair(type="nfet_01v8", w=sizes.pair_w, l=sizes.pair_l, fingers=sizes.pair_fingers,
                name=f"{name}_pair", **pair_options)
    latch = Latch(w=(sizes.latch_w_n, sizes.latch_w_p), l=sizes.latch_l, fingers=sizes.latch_fingers,
                  name=f"{name}_latch")

    # rows centred on the axis
    pair_dx = -pair.bbox().center().x
    latch_dx = -latch.bbox().center().x
    sp_x = latch.pins["sp"][0][1].center().x + latch_dx
    ring_x = latch.ring_lines["b"].right + latch_dx
    # the innermost reset column lies under the latch's terminal of its net, so that net runs straight
    if "dp" in nodes:
        left, inner_x = ["outp", "vdd", "dp"], sp_x
    else:
        left, inner_x = ["vdd", "outp"], latch.drains["p"][0] + latch_dx
    switches = Switches("pfet_01v8", sizes.reset_w, sizes.reset_l, left, TWINS,
                        centre=("dp", "dn") if equalized else (), inner_x=inner_x, ring_x=ring_x,
                        name=f"{name}_reset")

    # pair at y = 0; the reset row above it by the p tap's distance to the n-well
    pair_dy = -pair.bbox().bottom
    switches_dy = pair.bbox().top + pair_dy + R["difftap.11"] - switches.bbox().bottom
    switches_dy += (-switches_dy) % tech.GRID

    channel_bottom = _metal(switches, 0, switches_dy).top

    def latch_at(tracks):
        latch_dy = channel_bottom + channel_height(tracks) - _metal(latch).bottom
        return latch_dy + (-latch_dy) % tech.GRID

    def plan(latch_dy):
        channel = [(channel_bottom, _metal(latch, latch_dx, latch_dy).bottom)]
        units = pair.units.moved(pair_dx, pair_dy)
        floorplan = Floorplan(0, channel, [Array(units, tuple(pair_options["pattern"].split("/")))])
        nets = {}

        # dp leaves the array on met3 along its centre line to a run over the pair's ring
        ring = pair.ring_line.moved(pair_dx, pair_dy)
        for net, side in (("dp", -1), ("dn", 1)):
            box = pair.pins[{"dp": "da", "dn": "db"}[net]][0][1].moved(pair_dx, pair_dy)
            exit_x = ring.left if side < 0 else ring.right
            nets[net] = [Terminal(box.center().x, box.center().y, "met1", 0, exit_x)]
        for net in ("dp", "dn", "outp", "outn"):
            for x, y in switches.access.get(net, []):
                nets.setdefault(net, []).append(Terminal(x, y + switches_dy, "met2", 0))
        for net, pin in (("dp", "sp"), ("dn", "sn")):
            box = latch.pins[pin][0][1].moved(latch_dx, latch_dy)
            nets[net].append(Terminal(box.center().x, box.center().y, "met2", 0))
        for net, pin in (("outp", "p"), ("outn", "n")):
            x, y = latch.drains[pin]
            nets[net].append(Terminal(x + latch_dx, y + latch_dy, "met2", 0))

        # the rings: the pair's to the latch's nfet ring beside the vdd runs, the reset row's to the
        # latch's pfet ring straight up over the latch's sides
        latch_ring = latch.ring_lines["b"].moved(latch_dx, latch_dy)
        for net, side in (("vss_left", -1), ("vss_right", 1)):
            nets[net] = [Terminal(side * (ring_x + RUN_PITCH), ring.top, "met1", 0),
                         Terminal(side * (ring_x - RUN_PITCH), latch_ring.bottom, "met1", 0)]
        (left_x, rail_y), (right_x, _) = latch.rail_pads
        for net, x in (("vdd_left", left_x + latch_dx), ("vdd_right", right_x + latch_dx)):
            # on the ring's side below its corner, where the side's metal encloses the via along y
            nets[net] = [Terminal(x, switches.ring_line.top + switches_dy - RUN_PITCH // 2, "met1", 0),
                         Terminal(x, rail_y + latch_dy, "met2", 0)]
        return floorplan, nets

    # the tracks depend on x alone, so the latch goes where the channel holds them
    floorplan, nets = plan(latch_at(1))
    latch_dy = latch_at(tracks_needed(nets, PAIRS, floorplan).get(0, 0))
    floorplan, nets = plan(latch_dy)

    cell = Cell(name, flat(name, [("pair", pair.subckt, PAIR_NETS, None), ("latch", latch.subckt, LATCH_NETS, None),
                                  ("reset", switches.subckt, {}, None)], PORTS))

    _copy(cell, pair, pair_dx, pair_dy, PAIR_NETS)
    _copy(cell, switches, 0, switches_dy, {})
    _copy(cell, latch, latch_dx, latch_dy, LATCH_NETS)
    cell.floorplan, cell.nets = floorplan, nets
    routing = route(cell, nets, PAIRS, floorplan) if routed else None
    cell.merge()
    return cell, routing

