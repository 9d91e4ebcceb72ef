import klayout.db as kdb

from .. import tech
from ..cells.guard_ring import CLEARANCE, WIDTH, draw_ring
from ..cells.latch import Latch
from ..cells.mirror import Mirror
from ..cells.pair import Pair
from ..devices import CONTACT, CONTACT_PITCH, GATE_TRACK, MCON_PITCH, STRIP, VIA_PAD, VIA_PAD_LONG, Frame, Row, \
    spread, via1
from ..layout import Cell
from ..route import RUN_PITCH, Array, Floorplan, Terminal, channel_height, route, tracks_needed
from .core import LATCH_NETS, PAIR_NETS, _copy, _metal
from .strongarm import PORTS, STRUCTURES, flat, parts

R = tech.RULES

MIRROR_NETS = {"g": "clk", "dref": "tail", "dout": "tail", "s": "vss", "b": "vss"}
PAIRS = [("dp", "dn"), ("outp", "outn")]
# channel 0 lies between the tail and the pair, channel 1 between the pair and the latch
TAIL_CHANNEL, CORE_CHANNEL = 0, 1
# straight vss runs joining the rings across each channel, at these |x|
TAIL_TIE_X, CORE_TIE_X = 1600, 1790


def _grid(value):
    return value + (-value) % tech.GRID


def _mirrored(x, side):
    return x if side < 0 else -x


def _finger(cell, kind, w, l, columns, column, x, y, flip):
    """One finger whose column `column` lies at x, its diffusion running up from y, or down where
    flipped, with the gate pad beyond it. Returns the row and its frame."""
    row = Row(kind, tech.nm(w), tech.nm(l), columns, ["g"], [(0, 0)], sources=["vdd", "vss"])
    frame = Frame(cell, x - row.column_x(column), y, flip=flip)
    row.draw(frame)
    grow = R["nsd.5a"]
    implant = tech.MOS[kind]["implant"]
    cell.box(implant, frame.x0 - grow, frame.y(-grow), frame.x0 + row.length + grow, frame.y(row.w + grow))
    return row, frame


def _strip(row, frame, index):
    """A column's x and the y span of its met1 strip."""
    low, high = row.strip_y()
    bottom, top = sorted((frame.y(low), frame.y(high)))
    return frame.x0 + row.column_x(index), bottom, top


def _diffusion(row, frame):
    bottom, top = sorted((frame.y(0), frame.y(row.w)))
    return kdb.Box(frame.x0, bottom, frame.x0 + row.length, top)


def _gate_contact(cell, row, frame):
    """An mcon on a finger's gate pad at its near track; returns the track's y."""
    pad = row.pads[0]
    x, y = frame.x0 + pad.centre, frame.y(row.w + row.near_track)
    cell.box("mcon", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    return y


class _Upper:
    """The reset pfets over the latch's pfet ring and an output inverter on either side of the latch,
    drawn into a cell around a latch placed at (dx, dy). The pfets share the latch's n-well, widened
    over them, and the top side of the latch's N+ ring runs on as a tap strip under the reset pfets."""

    def __init__(self, cell, sizes, latch, dx, dy, nodes, equalized, xs):
        self.terminals = {}
        ring_n = latch.ring_lines["b"].moved(dx, dy)
        ring_p = latch.ring_lines["vdd"].moved(dx, dy)
        rows = sorted((box.bbox().moved(dx, dy) for box in latch.region("diff").merged().each()),
                      key=lambda box: box.bottom)
        nfet_bottom, pfet_top = rows[0].bottom, rows[-1].top
        half = WIDTH // 2
        strip_low, strip_high = ring_p.top - half, ring_p.top + half
        metal = VIA_PAD // 2
        wells = [latch.region("nwell").bbox().moved(dx, dy)]

        # reset pfets above the strip, gates up; the clock track runs out to both spines
        reset_y = strip_high + R["difftap.3"]
        resets = []
        self.gate_y = None
        for side in (-1, 1):
            for node in [node for node in nodes if node in ("outp", "dp")]:
                outer = node == "dp"
                net = node if side < 0 else {"outp": "outn", "dp": "dn"}[node]
                column_x = _mirrored(xs["dp"] if outer else xs["outp"], side)
                columns = [net, "vdd"] if outer == (side < 0) else ["vdd", net]
                row, frame = _finger(cell, "pfet_01v8", sizes.reset_w, sizes.reset_l, columns, columns.index(net),
                                     column_x, reset_y, False)
                wells.append(_diffusion(row, frame))
                resets.append(_diffusion(row, frame))
                self.gate_y = _gate_contact(cell, row, frame)
                for index, column in enumerate(columns):
                    x, low, high = _strip(row, frame, index)
                    if column == "vdd":
                        cell.box("met1", x - STRIP // 2, ring_p.top - metal, x + STRIP // 2, high)
                    else:
                        y = (low + high) // 2
                        via1(cell, x, y, metal1="vertical", metal2="vertical")
                        self.terminals.setdefault(net, []).append(Terminal(x, y, "met2", CORE_CHANNEL))
        # the equalizing pfet on the axis, its columns joined over the clock track to the runs of dp
        # and dn where their reset pfets would stand
        if equalized:
            probe = Row("pfet_01v8", tech.nm(sizes.reset_w), tech.nm(sizes.reset_l), ["dp", "dn"], ["g"], [(0, 0)])
            left_x = -((probe.column_x(1) - probe.column_x(0)) // 2)
            row, frame = _finger(cell, "pfet_01v8", sizes.reset_w, sizes.reset_l, ["dp", "dn"], 0, left_x, reset_y,
                                 False)
            wells.append(_diffusion(row, frame))
            resets.append(_diffusion(row, frame))
            self.gate_y = _gate_contact(cell, row, frame)
            bridge_y = self.gate_y + GATE_TRACK // 2 + R["met2.2"] + VIA_PAD_LONG // 2
            for index, net in enumerate(("dp", "dn")):
                x, low, high = _strip(row, frame, index)
                middle = (low + high) // 2
                via1(cell, x, middle, metal1="vertical", metal2="vertical")
                run_x = xs["dp"] if net == "dp" else -xs["dp"]
                cell.box("met2", x - VIA_PAD // 2, middle, x + VIA_PAD // 2, bridge_y + VIA_PAD // 2)
                cell.box("met2", min(x, run_x) - VIA_PAD // 2, bridge_y - VIA_PAD // 2, max(x, run_x) + VIA_PAD // 2,
                         bridge_y + VIA_PAD // 2)
                self.terminals.setdefault(net, []).append(Terminal(run_x, bridge_y, "met2", CORE_CHANNEL))

        # one implant over the row, since neighbours stand closer than psdm.1
        row_box = kdb.Box()
        for box in resets:
            row_box += box
        grow = R["nsd.5a"]
        cell.box("psdm", row_box.left - grow, row_box.bottom - grow, row_box.right + grow, row_box.top + grow)
        spine = xs["clock"]
        cell.box("met1", spine - VIA_PAD_LONG // 2, self.gate_y - GATE_TRACK // 2, -spine + VIA_PAD_LONG // 2,
                 self.gate_y + GATE_TRACK // 2)
        self.clock = [Terminal(x, self.gate_y, "met1", TAIL_CHANNEL) for x in (spine, -spine)]

        # inverters: nfet at the latch's nfet row, pfet at its pfet row, one poly gate between them;
        # the source column lies under the gate's via, the output column outside it
        self.outputs = {}
        for side, gate, out in ((-1, "outp", "qp"), (1, "outn", "qn")):
            via_x = _mirrored(xs["gate"], side)
            columns = [out, "vss"] if side < 0 else ["vss", out]
            source = columns.index("vss")
            nrow, nframe = _finger(cell, "nfet_01v8", sizes.inverter_w_n, sizes.inverter_l, columns, source, via_x,
                                   nfet_bottom, False)
            pcolumns = [out, "vdd"] if side < 0 else ["vdd", out]
            prow, pframe = _finger(cell, "pfet_01v8", sizes.inverter_w_p, sizes.inverter_l, pcolumns, source, via_x,
                                   pfet_top, True)
            wells.append(_diffusion(prow, pframe))

            # the gate: poly from pad to pad, li from the nfet's pad to the via
            npad, ppad = nrow.pads[0], prow.pads[0]
            cell.box("poly", nframe.x0 + npad.left, nframe.y(nrow.w + npad.top), nframe.x0 + npad.right,
                     pframe.y(prow.w + ppad.top))
            contact_low, contact_high = nframe.y(nrow.w + npad.contact_y), nframe.y(nrow.w + npad.contact_y + CONTACT)
            li_left = min(nframe.x0 + npad.li[0], via_x - CONTACT // 2)
            li_right = max(nframe.x0 + npad.li[1], via_x + CONTACT // 2)
            cell.box("li", li_left, contact_low, li_right, contact_high)
            cell.box("mcon", via_x - CONTACT // 2, contact_low, via_x + CONTACT // 2, contact_high)
            via_y = (contact_low + contact_high) // 2
            via1(cell, via_x, via_y, metal1="vertical", metal2="vertical")
            self.terminals.setdefault(gate, []).append(Terminal(via_x, via_y, "met2", CORE_CHANNEL))

            # output strap; sources to the latch's rings
            out_x, low, _ = _strip(nrow, nframe, 1 - source)
            _, _, high = _strip(prow, pframe, 1 - source)
            self.outputs[out] = kdb.Box(out_x - STRIP // 2, low, out_x + STRIP // 2, high)
            cell.box("met1", out_x - STRIP // 2, low, out_x + STRIP // 2, high)
            x, low, high = _strip(nrow, nframe, source)
            cell.box("met1", x, low, ring_n.left if side < 0 else ring_n.right, high)
            x, low, high = _strip(prow, pframe, source)
            cell.box("met1", x - STRIP // 2, low, x + STRIP // 2, ring_p.top)

        # the tap strip: on from the ring's top side, a tap spacing apart so that the ring stays a plain
        # frame, to the outermost pfet on either side; its li and met1 run on from the ring's
        reach = max(-min(box.left for box in wells[1:]), max(box.right for box in wells[1:]))
        ring_outer = ring_p.right + half
        start = ring_outer + R["difftap.3"]
        grow = R["nsd.5a"]
        for side in (-1, 1):
            def span(low, high):
                return sorted((side * low, side * high))

            left, right = span(start, reach)
            cell.box("tap", left, strip_low, right, strip_high)
            left, right = span(ring_outer, reach + grow)
            cell.box("nsdm", left, strip_low - grow, right, strip_high + grow)
            left, right = span(ring_p.right, reach)
            cell.box("li", left, ring_p.top - CONTACT // 2, right, ring_p.top + CONTACT // 2)
            cell.box("met1", left, ring_p.top - metal, right, ring_p.top + metal)
            for x in spread(start + R["licon.7"], reach - R["licon.7"], CONTACT, CONTACT_PITCH):
                left, right = span(x, x + CONTACT)
                cell.box("licon", left, ring_p.top - CONTACT // 2, right, ring_p.top + CONTACT // 2)
            for x in spread(start, reach - R["met1.5"], R["ct.1"], MCON_PITCH):
                left, right = span(x, x + R["ct.1"])
                cell.box("mcon", left, ring_p.top - R["ct.1"] // 2, right, ring_p.top + R["ct.1"] // 2)
        wells.append(kdb.Box(-reach, strip_low, reach, strip_high))

        # one n-well over every pfet and the strip
        well = kdb.Box()
        for box in wells[1:]:
            well += box
        grow = R["difftap.8"]
        well = well.enlarged(grow, grow) + wells[0]
        cell.box("nwell", well.left, wells[0].bottom, well.right, well.top)


class _Tail:
    """The tail mirror on the axis, its lowest shape at y = 0: the line where its metal ends, its
    ring's centre line and its P+ implant, and, once drawn, its terminals in channel 0."""

    def __init__(self, sizes, options, name):
        self.mirror = Mirror(type="nfet_01v8", w=sizes.tail_w, l=sizes.tail_l, fingers=sizes.tail_fingers // 2,
                             ratio=1, name=f"{name}_tail", **options)
        self.dx = -self.mirror.ring_line.center().x
        self.dy = -self.mirror.bbox().bottom
        self.top = _metal(self.mirror, self.dx, self.dy).top
        self.ring = self.mirror.ring_line.moved(self.dx, self.dy)
        self.implant = self.mirror.region("psdm").bbox().moved(self.dx, self.dy)

    def draw(self, cell):
        """Copy the mirror and join its nets to the block's; return its terminals by net."""
        mirror, dx, dy = self.mirror, self.dx, self.dy
        _copy(cell, mirror, dx, dy, MIRROR_NETS)

        # dout's column nearest the axis reaches up to the gate track's spacing; where it passes under dref's
        # track one via joins both nets, else each has its own run. A via's pad keeps met2.2 from the source
        # track below
        dref = mirror.pins["dref"][0][1].moved(dx, dy)
        gate = mirror.pins["g"][0][1].moved(dx, dy)
        source = mirror.pins["s"][0][1].moved(dx, dy)
        metal1, metal2 = mirror.region("met1").merged(), mirror.region("met2").merged()
        dout = metal2.interacting(kdb.Region(mirror.pins["dout"][0][1]))
        track = metal2.interacting(kdb.Region(mirror.pins["dref"][0][1])).bbox().moved(dx, dy)
        column = min((polygon.bbox().moved(dx, dy) for polygon in
                      metal1.interacting(mirror.region("via1").interacting(dout)).each()),
                     key=lambda box: abs(box.center().x))
        x = column.center().x
        cell.box("met1", x - STRIP // 2, column.top - STRIP, x + STRIP // 2, gate.bottom - R["met1.2"])
        y = max(dref.bottom, source.top + R["met2.2"]) + VIA_PAD_LONG // 2
        dref_x = x if track.left <= x <= track.right else track.center().x
        terminals = {"tail": [Terminal(x, y, "met1", TAIL_CHANNEL), Terminal(dref_x, y, "met2", TAIL_CHANNEL)],
                     "clk": [Terminal(gate.center().x, gate.center().y, "met1", TAIL_CHANNEL)]}

        # the source track down to the ring
        vias = [box.bbox().center().moved(dx, dy) for box in mirror.region("via1").each()]
        column = min(point.x for point in vias if source.contains(point))
        cell.box("met2", column - VIA_PAD // 2, self.ring.bottom, column + VIA_PAD // 2, source.center().y)
        via1(cell, column, self.ring.bottom, metal1="horizontal", metal2="vertical")
        return terminals


def comparator(sizes, tail_options, pair_options, structure, name="strongarm"):
    """The whole StrongArm about the axis x = 0, from the bottom up: the tail mirror, channel 0, the
    input pair, channel 1, then the latch with an output inverter on either side and the reset pfets
    over it, all pfets in one n-well; a P+ ring on vss around it all. Returns the cell and what was
    routed."""
    if structure not in STRUCTURES:
        raise ValueError(f"structure '{structure}' (allowed: {', '.join(STRUCTURES)})")
    nodes, equalized = STRUCTURES[structure]
    tail = _Tail(sizes, tail_options, name)
    pair = Pair(type="nfet_01v8", w=sizes.pair_w, l=sizes.pair_l, fingers=sizes.pair_fingers,
                name=f"{name}_pair", **pair_options)
    latch = Latch(w=(sizes.latch_w_n, sizes.latch_w_p), l=sizes.latch_l, fingers=sizes.latch_fingers,
                  name=f"{name}_latch")

    pair_dx = -pair.ring_line.center().x
    latch_dx = -latch.ring_lines["b"].center().x

    # the left half's runs, from the axis out: the reset outp column and the inverter's gate beside
    # the latch, dp over the pair's ring side where its exit ends, and the clock outside the exit's via
    latch_metal = latch.bbox(["met2"]).width() // 2
    xs = {"outp": -_grid(latch_metal + R["met2.2"] + VIA_PAD // 2)}
    xs["gate"] = xs["outp"] - RUN_PITCH
    xs["dp"] = -(pair.ring_line.width() // 2)
    exit_pad = R["via2.1a"] // 2 + R["via2.4a"]
    xs["clock"] = xs["dp"] - _grid(exit_pad + R["met2.2"] + VIA_PAD // 2)

    tail_top = tail.top

    def pair_at(tracks):
        return _grid(tail_top + channel_height(tracks) - _metal(pair).bottom)

    def latch_at(pair_dy, tracks):
        return _grid(_metal(pair, pair_dx, pair_dy).top + channel_height(tracks) - _metal(latch).bottom)

    def plan(cell, pair_dy, latch_dy):
        """Copy the parts, draw what lies around the latch, and return the floorplan and the nets."""
        tail_terminals = tail.draw(cell)
        _copy(cell, pair, pair_dx, pair_dy, PAIR_NETS)
        _copy(cell, latch, latch_dx, latch_dy, LATCH_NETS)
        upper = _Upper(cell, sizes, latch, latch_dx, latch_dy, nodes, equalized, xs)
        channels = [(tail_top, _metal(pair, pair_dx, pair_dy).bottom),
                    (_metal(pair, pair_dx, pair_dy).top, _metal(latch, latch_dx, latch_dy).bottom)]
        floorplan = Floorplan(0, channels, [Array(pair.units.moved(pair_dx, pair_dy),
                                                  tuple(pair_options["pattern"].split("/")))])
        nets = {net: list(terminals) for net, terminals in upper.terminals.items()}

        # channel 0: the tail from the pair's left source vertical at its lower via (under the right
        # one's the bottom row's db track ends) and from the tail; the clock from the tail and the two spines
        source_x = pair.pins["s"][0][1].center().x
        source_y = min(box.bbox().center().y for box in pair.region("via1").each()
                       if box.bbox().center().x == source_x)
        nets["tail"] = [Terminal(source_x + pair_dx, source_y + pair_dy, "met2", TAIL_CHANNEL)]
        nets["tail"] += tail_terminals["tail"]
        nets["clk"] = list(tail_terminals["clk"])
        nets["clk"] += upper.clock
        tail_ring = tail.ring
        pair_ring = pair.ring_line.moved(pair_dx, pair_dy)
        latch_ring = latch.ring_lines["b"].moved(latch_dx, latch_dy)
        for side in (-1, 1):
            nets[f"vss_tail_{side}"] = [Terminal(side * TAIL_TIE_X, tail_ring.top, "met1", TAIL_CHANNEL),
                                        Terminal(side * TAIL_TIE_X, pair_ring.bottom, "met1", TAIL_CHANNEL)]

        # channel 1: dp leaves the pair on met3 along its centre line, as in the core
        for net, pin, side in (("dp", "da", -1), ("dn", "db", 1)):
            box = pair.pins[pin][0][1].moved(pair_dx, pair_dy)
            exit_x = pair_ring.left if side < 0 else pair_ring.right
            nets.setdefault(net, []).append(Terminal(box.center().x, box.center().y, "met1", CORE_CHANNEL, exit_x))
        for net, pin in (("dp", "sp"), ("dn", "sn")):
            box = latch.pins[pin][0][1].moved(latch_dx, latch_dy)
            nets[net].append(Terminal(box.center().x, box.center().y, "met2", CORE_CHANNEL))
        for net, pin in (("outp", "p"), ("outn", "n")):
            x, y = latch.drains[pin]
            nets[net].append(Terminal(x + latch_dx, y + latch_dy, "met2", CORE_CHANNEL))
        for side in (-1, 1):
            nets[f"vss_core_{side}"] = [Terminal(side * CORE_TIE_X, pair_ring.top, "met1", CORE_CHANNEL),
                                        Terminal(side * CORE_TIE_X, latch_ring.bottom, "met1", CORE_CHANNEL)]
        return floorplan, nets, upper

    # the tracks read x alone, so a first plan gives the channels' heights
    scratch = Cell(f"{name}_plan")
    floorplan, nets, _ = plan(scratch, pair_at(1), latch_at(pair_at(1), 1))
    needed = tracks_needed(nets, PAIRS, floorplan)
    pair_dy = pair_at(needed.get(TAIL_CHANNEL, 0))
    latch_dy = latch_at(pair_dy, needed.get(CORE_CHANNEL, 0))

    cell = Cell(name, flat(name, parts(sizes, tail_options, pair_options, structure), PORTS))
    floorplan, nets, upper = plan(cell, pair_dy, latch_dy)
    routing = route(cell, nets, PAIRS, floorplan)

    tail_ring = tail.ring

    # the outer ring, joined to the tail's ring below it
    content = cell.bbox().enlarged(CLEARANCE, CLEARANCE)
    draw_ring(cell, content, "p", WIDTH, "vss")
    # the ring's implant and the tail ring's would stand closer than psdm.1 below the tail
    implant = tail.implant
    cell.box("psdm", implant.left, content.bottom + R["nsd.5a"], implant.right, implant.bottom)
    outer_bottom = content.bottom - WIDTH // 2
    for side in (-1, 1):
        x = side * TAIL_TIE_X
        cell.box("met2", x - VIA_PAD // 2, outer_bottom, x + VIA_PAD // 2, tail_ring.bottom)
        via1(cell, x, outer_bottom, metal1="horizontal", metal2="vertical")
        via1(cell, x, tail_ring.bottom, metal1="horizontal", metal2="vertical")

    # ports on metal
    cell.pin("clk", "met1", -VIA_PAD // 2, upper.gate_y - GATE_TRACK // 2, VIA_PAD // 2, upper.gate_y + GATE_TRACK // 2)
    for net, box in upper.outputs.items():
        middle = box.center().y
        cell.pin(net, "met1", box.left, middle - VIA_PAD // 2, box.right, middle + VIA_PAD // 2)
    cell.merge()
    return cell, routing
