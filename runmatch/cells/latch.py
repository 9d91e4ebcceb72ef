from .. import tech
from ..errors import OptionError
from ..devices import CONTACT, GATE_TRACK, STRIP, TRACK, TRACK_PITCH, VIA_PAD, VIA_PAD_LONG, Frame, Row, via1
from ..layout import Cell, Outline
from ..netlist import Subckt
from ..numbers import NUMBER_FORM, WHOLE_FORM, read_number, read_whole
from .guard_ring import CLEARANCE, draw_ring
from .pair import BULK_RING, MAX_FINGERS, _ring_option, _size

R = tech.RULES

PORTS = ["p", "n", "sp", "sn", "vdd", "b"]
CROSS = TRACK + R["met1.2"]
# the innermost vias' met2 pads stand upright, so the tracks over a row sit that much further apart
ROW_PITCH = VIA_PAD_LONG // 2 + TRACK // 2 + R["met2.2"]


def _span(key):
    least = min(spec[f"{key}min"] for spec in tech.MOS.values())
    most = max(spec[f"{key}max"] for spec in tech.MOS.values())
    return f"{least / 1000:g} to {most / 1000:g} um"


ALLOWED = {
    "cross": f"two kit devices, an nfet then a pfet, as {','.join(tech.MOS)}",
    "w": f"one finger width, or two as nfet,pfet, each {_span('w')}, written as {NUMBER_FORM}",
    "l": f"one gate length, or two as nfet,pfet, each {_span('l')}, written as {NUMBER_FORM}",
    "fingers": f"one count of fingers, or two as nfet,pfet, each from 1 to {MAX_FINGERS}, written as {WHOLE_FORM}",
}


def _two(option, value, parse):
    """One value for both halves, or 'n,p' as a pair."""
    items = value.split(",") if isinstance(value, str) else value
    if not isinstance(items, (list, tuple)):
        items = [items]
    if isinstance(value, str) and "" in items:
        raise OptionError(option, f"{value!r} leaves a value empty", ALLOWED[option])
    if len(items) == 1:
        items = [items[0], items[0]]
    if len(items) != 2:
        raise OptionError(option, f"{value!r} gives {len(items)} values", ALLOWED[option])
    return [parse(item) for item in items]


def _fingers(value):
    if isinstance(value, str):
        try:
            value = read_whole(value)
        except ValueError as error:
            raise OptionError("fingers", str(error), ALLOWED["fingers"]) from None
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= MAX_FINGERS:
        raise OptionError("fingers", f"{value!r} fingers", f"a whole number from 1 to {MAX_FINGERS} for each device")
    return value


def _cross(value):
    """The nfet and the pfet of the latch, from two names; one name would serve both rows."""
    def device(kind):
        if kind not in tech.MOS:
            raise OptionError("cross", f"'{kind}' is not a device of this library", ALLOWED["cross"])
        return kind

    names = value.split(",") if isinstance(value, str) else value
    if not isinstance(names, (list, tuple)) or len(names) == 1 and names[0]:
        raise OptionError("cross", f"{value!r} names one device where the latch needs two", ALLOWED["cross"])
    ntype, ptype = _two("cross", value, device)
    if BULK_RING[ntype] != "p" or BULK_RING[ptype] != "n":
        raise OptionError("cross", f"'{ntype},{ptype}' is not an nfet and a pfet in that order", ALLOWED["cross"])
    return ntype, ptype


class _Half:
    """One row of the latch: device A left of the axis, its image B right, a dummy at the ends and one
    on the axis.  Columns count outwards from the axis: the source, then drain and source in turn.

    The row's two outer columns, which no active finger shares, are on the dummies' own net: an end
    dummy's outer diffusion on sp or sn would load that node with its junction for nothing.  Where
    that net is not the sources' (the nfets' b), the outer columns are tied by local interconnect to
    the end bars' tie to the ring."""

    def __init__(self, device, w, l, fingers, source_a, source_b, dummy):
        outer_a = [source_a if index % 2 == 0 else "p" for index in range(fingers + 1)]
        outer_b = [source_b if index % 2 == 0 else "n" for index in range(fingers + 1)]
        columns = [dummy] + outer_a[::-1] + outer_b + [dummy]
        gates = [dummy] + ["n"] * fingers + [dummy] + ["p"] * fingers + [dummy]
        centre = fingers + 1
        bars = [(0, 0), (1, fingers), (centre, centre), (centre + 1, 2 * fingers + 1),
                (2 * fingers + 2, 2 * fingers + 2)]
        outward = {(0, 0): -1, (2 * fingers + 2, 2 * fingers + 2): 1}
        combed = () if dummy in (source_a, source_b) else (0, len(columns) - 1)
        self.row = Row(device, w, l, columns, gates, bars, sources=[source_a, source_b, dummy], outward=outward,
                       combed=combed)
        self.device = device


def _draw_half(cell, half, x0, y0, flip):
    """Draw a row with its source-drain tracks on met2."""
    row = half.row
    frame = Frame(cell, x0, y0, flip=flip)
    row.draw(frame)

    # source-drain tracks over the row: drains nearest the gates, sources beyond
    drain_y = row.w - TRACK_PITCH // 2
    source_y = drain_y - ROW_PITCH
    axis = row.length // 2
    tracks = {}
    for index, net in enumerate(row.columns):
        if index in row.combed:
            continue
        x = row.column_x(index)
        y = drain_y if net in ("p", "n") else source_y
        low, high = row.strip_y()
        frame.box("met1", x - STRIP // 2, min(low, y - VIA_PAD_LONG // 2), x + STRIP // 2,
                  max(high, y + VIA_PAD_LONG // 2))
        tracks.setdefault((net, None if net == "vdd" else x < axis), []).append(x)
    for (net, left_side), xs in tracks.items():
        y = drain_y if net in ("p", "n") else source_y
        inner = None if left_side is None else max(xs) if left_side else min(xs)
        for x in xs:
            via1(cell, frame.x0 + x, frame.y(y), metal2="vertical" if x == inner else "horizontal")
        left = min(xs) - (VIA_PAD // 2 if left_side is False else VIA_PAD_LONG // 2)
        right = max(xs) + (VIA_PAD // 2 if left_side is True else VIA_PAD_LONG // 2)
        frame.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)
    half.drain_y, half.source_y = drain_y, source_y
    half.tracks = tracks
    half.frame = frame


def Latch(cross=("nfet_01v8", "pfet_01v8"), w=(1.0, 2.0), l=0.15, fingers=2, name=None, ring_width_um=0.34,
          outline=False):
    """The cross-coupled nfet and pfet pairs of a StrongArm latch, mirror-symmetric about the vertical
    axis: the left devices drive p with their gates on n, the right ones are their images.  The nfets'
    sources are sp and sn, the pfets' vdd; the nfets sit in a P+ ring on b, the pfets in an N+ ring on
    vdd.  With `outline`, only its netlist and layer bounding boxes are kept."""
    ntype, ptype = _cross(cross)
    w_n, w_p = [_size("w", value, tech.MOS[kind]["wmin"], tech.MOS[kind]["wmax"])
                for value, kind in zip(_two("w", w, lambda value: _float("w", value)), (ntype, ptype))]
    l_n, l_p = [_size("l", value, tech.MOS[kind]["lmin"], tech.MOS[kind]["lmax"])
                for value, kind in zip(_two("l", l, lambda value: _float("l", value)), (ntype, ptype))]
    f_n, f_p = _two("fingers", fingers, _fingers)
    ring = _ring_option(ring_width_um)

    name = "latch" if name is None else name
    cell = (Outline if outline else Cell)(name, Subckt(name, PORTS))
    nfet = _Half(ntype, w_n, l_n, f_n, "sp", "sn", "b")
    pfet = _Half(ptype, w_p, l_p, f_p, "vdd", "vdd", "vdd")
    width = max(nfet.row.length, pfet.row.length)
    if (width - nfet.row.length) % (2 * tech.GRID) or (width - pfet.row.length) % (2 * tech.GRID):
        raise OptionError("l", f"rows of {nfet.row.length / 1000} and {pfet.row.length / 1000} um cannot share "
                          "one axis on the grid", "lengths whose rows differ by a multiple of 0.01 um")

    # the outer gate runs beside the rows' first columns, the drain runs over A's innermost drain column
    offsets = [(width - half.row.length) // 2 for half in (nfet, pfet)]
    gate_x = min(x0 + half.row.column_x(0) for x0, half in zip(offsets, (nfet, pfet)))
    drain_x = offsets[0] + max(nfet.row.column_x(index) for index, net in enumerate(nfet.row.columns) if net == "p")
    return _assemble(cell, nfet, pfet, width, gate_x, drain_x, ring)


def _float(option, value):
    if isinstance(value, str):
        try:
            return read_number(value)
        except ValueError as error:
            raise OptionError(option, str(error), ALLOWED[option]) from None
    try:
        return float(value)
    except (TypeError, ValueError):
        raise OptionError(option, f"{value!r} is not a number", ALLOWED[option]) from None


def _block(cell, half, x0, y0, flip, gate_x, drain_x, width):
    """Draw one row with its tracks, gate bars wired to the split gate track, and the via pads where
    the vertical runs land."""
    row = half.row
    _draw_half(cell, half, x0, y0, flip)
    frame = half.frame
    y_local = row.w + row.near_track
    gate_y = frame.y(y_local)
    half_pad = CONTACT // 2

    # bars of A on n, of B on p; a raised pad reaches the track by an li stub
    spans = {"n": [], "p": []}
    for first, last in row.bars:
        net = row.gates[first]
        if net not in spans:
            continue
        pad = row.pads[row.bars.index((first, last))]
        if pad.level:
            frame.box("li", pad.centre - half_pad, row.w + pad.contact_y + CONTACT,
                      pad.centre + half_pad, y_local - half_pad)
        frame.box("mcon", pad.centre - half_pad, y_local - half_pad, pad.centre + half_pad, y_local + half_pad)
        spans[net].append(x0 + pad.centre)
    cell.box("met1", gate_x - VIA_PAD_LONG // 2, gate_y - GATE_TRACK // 2, max(spans["n"]) + VIA_PAD_LONG // 2,
             gate_y + GATE_TRACK // 2)
    cell.box("met1", min(spans["p"]) - VIA_PAD_LONG // 2, gate_y - GATE_TRACK // 2,
             width - gate_x + VIA_PAD_LONG // 2, gate_y + GATE_TRACK // 2)
    via1(cell, gate_x, gate_y, metal1="horizontal", metal2="vertical")
    via1(cell, width - gate_x, gate_y, metal1="horizontal", metal2="vertical")

    # drain tracks reach the x of the drain runs
    y = frame.y(half.drain_y)
    for net, x in (("p", drain_x), ("n", width - drain_x)):
        xs = [x0 + column for column in half.tracks[(net, net == "p")]]
        cell.box("met2", min(xs + [x]) - VIA_PAD // 2, y - TRACK // 2, max(xs + [x]) + VIA_PAD // 2, y + TRACK // 2)
    half.gate_y = gate_y


def _assemble(cell, nfet, pfet, width, gate_x, drain_x, ring):
    """Place both rows in their rings, run the cross-coupling between them and label the pins."""
    axis = width // 2
    # tap to tap between the rings: the two cross tracks on met1 clear of the rings' metal, and the
    # nwell's reach past the N+ tap with the P+ tap's distance to it
    inset = ring // 2 - min(VIA_PAD, ring) // 2
    gap = max(3 * R["met1.2"] + 2 * TRACK - 2 * inset, R["difftap.10"] + R["difftap.11"])
    # nfet block at the bottom, gates up
    x_n = (width - nfet.row.length) // 2
    _block(cell, nfet, x_n, 0, False, gate_x, drain_x, width)
    nfet_content = cell.bbox()
    nfet_inner = nfet_content.enlarged(CLEARANCE, CLEARANCE)

    # pfet block above, gates down: measured in a scratch cell, then drawn where its ring clears the gap
    x_p = (width - pfet.row.length) // 2
    scratch = type(cell)("scratch", Subckt("scratch", []))
    _block(scratch, pfet, x_p, 0, True, gate_x, drain_x, width)
    pfet_content = scratch.bbox()
    lowest = pfet_content.bottom
    pfet_bottom = nfet_inner.top + ring + gap + ring + CLEARANCE
    y_p = pfet_bottom - lowest
    y_p += (-y_p) % tech.GRID
    _block(cell, pfet, x_p, y_p, True, gate_x, drain_x, width)
    pfet_inner = pfet_content.moved(0, y_p).enlarged(CLEARANCE, CLEARANCE)

    # implants and rings
    for half, inner, kind, net in ((nfet, nfet_inner, "p", "b"), (pfet, pfet_inner, "n", "vdd")):
        spec = tech.MOS[half.device]
        frame, grow = half.frame, R["nsd.5a"]
        frame.box(spec["implant"], -grow, -grow, half.row.length + grow, half.row.w + grow)
        draw_ring(cell, inner, kind, ring, net)
        half.inner = inner

    # dummy gates to the ring's li: the end bars sideways, the axis bar up or down to the ring's near side
    for half in (nfet, pfet):
        row, frame, inner = half.row, half.frame, half.inner
        low, high = row.w + row.pad_contact, row.w + row.pad_contact + CONTACT
        ring_left = inner.left - ring // 2 - frame.x0
        ring_right = inner.right + ring // 2 - frame.x0
        frame.box("li", ring_left, low, row.pads[0].right, high)
        frame.box("li", row.pads[-1].left, low, ring_right, high)
        pad = row.pads[2]
        edge = inner.top + ring // 2 if not frame.sign < 0 else inner.bottom - ring // 2
        cell.box("li", frame.x0 + pad.centre - CONTACT // 2, frame.y(row.w + pad.contact_y),
                 frame.x0 + pad.centre + CONTACT // 2, edge)

    # vdd track onto the pfet ring at both sides
    y = pfet.frame.y(pfet.source_y)
    for x in (pfet_inner.left - ring // 2, pfet_inner.right + ring // 2):
        via1(cell, x, y, metal1="vertical", metal2="horizontal")
    cell.box("met2", pfet_inner.left - ring // 2 - VIA_PAD_LONG // 2, y - TRACK // 2,
             pfet_inner.right + ring // 2 + VIA_PAD_LONG // 2, y + TRACK // 2)

    # cross tracks between the rings; p's drains run on the left, its gates on the right
    cross_p = nfet_inner.top + ring - inset + R["met1.2"] + TRACK // 2
    cross_n = cross_p + CROSS
    reach = width - gate_x + VIA_PAD_LONG // 2
    for y in (cross_p, cross_n):
        cell.box("met1", gate_x - VIA_PAD_LONG // 2, y - TRACK // 2, reach, y + TRACK // 2)
    runs = [(drain_x, nfet.frame.y(nfet.drain_y), pfet.frame.y(pfet.drain_y), cross_p),
            (width - drain_x, nfet.frame.y(nfet.drain_y), pfet.frame.y(pfet.drain_y), cross_n),
            (gate_x, nfet.gate_y, pfet.gate_y, cross_n),
            (width - gate_x, nfet.gate_y, pfet.gate_y, cross_p)]
    for x, low, high, landing in runs:
        cell.box("met2", x - VIA_PAD // 2, low - TRACK // 2, x + VIA_PAD // 2, high + TRACK // 2)
        via1(cell, x, landing, metal1="horizontal", metal2="vertical")

    # where the block reaches the latch from below: the drain runs' lower ends, the vdd track's ends on
    # the pfet ring, and the rings' centre lines
    drain_y = nfet.frame.y(nfet.drain_y)
    cell.drains = {"p": (drain_x, drain_y), "n": (width - drain_x, drain_y)}
    rail_y = pfet.frame.y(pfet.source_y)
    cell.rail_pads = [(pfet_inner.left - ring // 2, rail_y), (pfet_inner.right + ring // 2, rail_y)]
    cell.ring_lines = {"b": nfet_inner.enlarged(ring // 2, ring // 2), "vdd": pfet_inner.enlarged(ring // 2, ring // 2)}

    # pins
    half_track = TRACK // 2
    cell.pin("p", "met1", axis - VIA_PAD // 2, cross_p - half_track, axis + VIA_PAD // 2, cross_p + half_track)
    cell.pin("n", "met1", axis - VIA_PAD // 2, cross_n - half_track, axis + VIA_PAD // 2, cross_n + half_track)
    y = nfet.frame.y(nfet.source_y)
    for net, left_side in (("sp", True), ("sn", False)):
        xs = nfet.tracks[(net, left_side)]
        x = nfet.frame.x0 + (max(xs) if left_side else min(xs))
        cell.pin(net, "met2", x - VIA_PAD // 2, y - half_track, x + VIA_PAD // 2, y + half_track)
    y = pfet.frame.y(pfet.source_y)
    cell.pin("vdd", "met2", axis - VIA_PAD // 2, y - half_track, axis + VIA_PAD // 2, y + half_track)

    nfet.row.add_devices(cell.subckt, "b")
    pfet.row.add_devices(cell.subckt, "vdd")
    cell.merge()
    return cell
