from .. import tech
from ..errors import OptionError
from ..devices import CONTACT, GATE_TRACK, STRIP, TRACK, TRACK_PITCH, VIA_PAD, VIA_PAD_LONG, Frame, Row, via1
from ..layout import Cell, Outline
from ..netlist import Subckt
from .. import place
from .guard_ring import CLEARANCE, draw_ring, ring_width

R = tech.RULES

PORTS = ["ga", "gb", "da", "db", "s", "b"]
BULK_RING = {"nfet_01v8": "p", "pfet_01v8": "n"}
# half the height of the via2 pad on met2 that a router puts on a pin of the centre line
PIN_VIAS = R["via2.1a"] // 2 + R["via2.4"]


# most fingers of one device, most dummy fingers at a row end
MAX_FINGERS = 64
MAX_DUMMIES = 8


def _size(name, value, least, most):
    allowed = f"a length in um on the {tech.GRID / 1000} um grid, from {least / 1000:g} to {most / 1000:g}"
    try:
        size = tech.nm(value)
    except ValueError as error:
        raise OptionError(name, str(error), allowed) from None
    except TypeError:
        raise OptionError(name, f"{value!r} is not a length", allowed) from None
    if size < least:
        raise OptionError(name, f"{value} um is under the least {least / 1000:g} um", allowed)
    if size > most:
        raise OptionError(name, f"{value} um is past the kit's models, which end at {most / 1000:g} um", allowed)
    return size


class _Array:
    """Rows of a matched array with their track plan, in row-local frames."""

    def __init__(self, device, w, l, rows, per_unit, parities, dummies, shared_gate=False):
        self.rows = []
        gate_of = {"A": "ga", "B": "ga" if shared_gate else "gb"}
        for index, (pattern, parity) in enumerate(zip(rows, parities)):
            gates = ["b"] * dummies
            bars, outward, units = [], {}, []
            if dummies:
                bars.append((0, dummies - 1))
                outward[(0, dummies - 1)] = -1
            for letter in pattern:
                first = len(gates)
                gates.extend([gate_of[letter]] * per_unit)
                bars.append((first, len(gates) - 1))
                units.append((letter, first, len(gates) - 1))
            if dummies:
                last = (len(gates), len(gates) + dummies - 1)
                bars.append(last)
                outward[last] = 1
            gates.extend(["b"] * dummies)
            # the end dummies' outer columns, which no active finger shares, are on the body and tied by
            # local interconnect to the end bars' tie to the ring: on s they would load it for nothing
            columns = ["b"] * dummies + place.columns(pattern, per_unit, parity) + ["b"] * dummies
            combed = list(range(dummies)) + list(range(len(columns) - dummies, len(columns)))
            row = Row(device, w, l, columns, gates, bars, sources=["s", "b"], outward=outward, combed=combed)
            row.units = units
            row.pad_of = dict(zip(bars, row.pads))
            order = ["da", "s", "db"] if index % 2 == 0 else ["db", "s", "da"]
            present = set(columns)
            row.tracks = [key for key in order if key in present]
            row.gate_near = gate_of["A"] if index % 2 == 0 else gate_of["B"]
            row.gate_far = gate_of["B"] if index % 2 == 0 else gate_of["A"]
            self.rows.append(row)

    @staticmethod
    def track_y(row, net):
        # the first track keeps its via pad clear of the near gate track
        first = row.w - TRACK_PITCH // 2
        return first - TRACK_PITCH * row.tracks.index(net)

    def strip_low(self, row):
        low = row.strip_y()[0]
        for net in row.tracks:
            low = min(low, self.track_y(row, net) - VIA_PAD_LONG // 2)
        return low

    def facing_gap(self, first, second):
        """Distance between two rows whose source-drain sides face each other."""
        li_first = R["li.5"] - first.contacts_y()[0]
        li_second = R["li.5"] - second.contacts_y()[0]
        metal = -self.strip_low(first) - self.strip_low(second) + R["met1.2"]
        # a router's via stack on the drain and source pins, which lie on the centre line, keeps its met2
        # pad clear of the rows' tracks
        vias = 2 * (PIN_VIAS + R["met2.2"]) - self.strip_low(first) - self.strip_low(second)
        return max(2 * R["poly.8"] + R["poly.2"], li_first + li_second + R["li.3"], metal, vias, R["difftap.3"])


def _options(type, w, l, fingers, dummies, ring, ring_width_um, least_fingers, ratio=1):
    if type not in tech.MOS:
        raise OptionError("type", f"'{type}' is not a device of this library", ", ".join(tech.MOS))
    spec = tech.MOS[type]
    width = _size("w", w, spec["wmin"], spec["wmax"])
    length = _size("l", l, spec["lmin"], spec["lmax"])

    if ratio > MAX_FINGERS:
        raise OptionError("ratio", f"1:{ratio} gives the output more than {MAX_FINGERS} fingers",
                          f"a whole number N from 1 to {MAX_FINGERS}, for 1:N")
    allowed = f"a whole number from {least_fingers} to {MAX_FINGERS // ratio}"
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < least_fingers:
        raise OptionError("fingers", f"{fingers!r} fingers", allowed)
    if fingers * ratio > MAX_FINGERS:
        held = f"{fingers} fingers"
        if ratio > 1:
            held += f" at 1:{ratio} ({fingers * ratio} in the output)"
        raise OptionError("fingers", f"{held} exceed the {MAX_FINGERS} of one device", allowed)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= MAX_DUMMIES:
        raise OptionError("dummies", f"{dummies!r} dummies", f"a whole number from 0 to {MAX_DUMMIES}")

    if ring != BULK_RING[type]:
        raise OptionError("ring", f"ring '{ring}' cannot hold the body of {type}", BULK_RING[type])
    return width, length, _ring_option(ring_width_um)


def _ring_option(width_um):
    try:
        return ring_width(width_um)
    except ValueError as error:
        raise OptionError("ring-width", str(error), "a width in um on the grid, from 0.25 to 10") from None


def Pair(type="nfet_01v8", w=2.0, l=0.5, fingers=8, pattern="ABBA/BAAB", dummies=1, ring="p",
         name=None, ring_width_um=0.34, outline=False):
    """A matched pair: devices A (ga, da) and B (gb, db) on a common source s, body b.  With `outline`,
    only its netlist and layer bounding boxes are kept."""
    width, length, ring_nm = _options(type, w, l, fingers, dummies, ring, ring_width_um, 2)
    rows, per_unit, parities = place.check(pattern, fingers)
    name = "pair" if name is None else name
    cell = (Outline if outline else Cell)(name, Subckt(name, PORTS))
    _draw(cell, type, width, length, rows, per_unit, parities, dummies, ring_nm, {})
    return cell


def _draw(cell, type, width, length, rows, per_unit, parities, dummies, ring_nm, rename):
    """Draw a common-centroid array of units A and B with its dummies and ring into `cell`.

    The nets are drawn as ga, gb, da, db, s and b; `rename` gives the cell's own names, and where
    it maps ga and gb onto one net every unit's bar goes to one gate track."""
    spec = tech.MOS[type]
    subckt = cell.subckt
    shared_gate = rename.get("ga", "ga") == rename.get("gb", "gb")
    array = _Array(type, width, length, rows, per_unit, parities, dummies, shared_gate)
    length_x = array.rows[0].length

    # row placement, top row first; odd rows turn their gates downwards
    frames = []
    if len(array.rows) == 1:
        frames.append(Frame(cell, 0, 0, flip=False))
    else:
        gap = array.facing_gap(array.rows[0], array.rows[1])
        frames.append(Frame(cell, 0, gap, flip=False))
        frames.append(Frame(cell, 0, 0, flip=True))

    for row, frame in zip(array.rows, frames):
        row.draw(frame)
        row.add_devices(subckt, "b")
    # the matched rows' diffusion, about whose centre the units of A and B lie
    cell.units = cell.bbox(["diff"])

    # source-drain tracks on met2 over each row, joined across the rows by met1 at both ends
    step = STRIP + R["met1.2"]
    near_x = array.rows[0].column_x(0) - step
    left_verticals = {"da": near_x, "s": near_x - step}
    right_verticals = {"db": length_x - near_x, "s": length_x - near_x + step}
    two_rows = len(array.rows) == 2
    for row, frame in zip(array.rows, frames):
        for index, net in enumerate(row.columns):
            if index in row.combed:
                continue
            x = row.column_x(index)
            y = array.track_y(row, net)
            low, high = row.strip_y()
            frame.box("met1", x - STRIP // 2, min(low, y - VIA_PAD_LONG // 2),
                      x + STRIP // 2, max(high, y + VIA_PAD_LONG // 2))
            via1(cell, x, frame.y(y))
        for net in row.tracks:
            xs = [row.column_x(i) for i, column in enumerate(row.columns) if column == net]
            left, right = min(xs), max(xs)
            if two_rows and net in left_verticals:
                left = left_verticals[net]
            if two_rows and net in right_verticals:
                right = right_verticals[net]
            y = array.track_y(row, net)
            frame.box("met2", left - VIA_PAD_LONG // 2, y - TRACK // 2, right + VIA_PAD_LONG // 2, y + TRACK // 2)

    if two_rows:
        for verticals in (left_verticals, right_verticals):
            for net, x in verticals.items():
                top = frames[0].y(array.track_y(array.rows[0], net))
                bottom = frames[1].y(array.track_y(array.rows[1], net))
                cell.box("met1", x - STRIP // 2, bottom - VIA_PAD_LONG // 2, x + STRIP // 2, top + VIA_PAD_LONG // 2)
                via1(cell, x, top)
                via1(cell, x, bottom)

    # gate tracks on met1 beside the bars, reached by mcon on the bar or by an li stub
    reach = step - near_x + VIA_PAD_LONG // 2 + R["met2.2"] + VIA_PAD // 2
    gate_left = -reach if two_rows else None
    gate_right = length_x + reach if two_rows else None
    gate_ends = {}
    for row, frame in zip(array.rows, frames):
        spans = {row.gate_near: [], row.gate_far: []}
        tracks = [(row.gate_near, row.near_track)]
        if row.gate_far != row.gate_near:
            tracks.append((row.gate_far, row.far_track))
        for letter, first, last in row.units:
            net = row.gates[first]
            pad = row.pad_of[(first, last)]
            centre = pad.centre
            half = CONTACT // 2
            y = row.w + (row.near_track if net == row.gate_near else row.far_track)
            if net != row.gate_near or pad.level:
                low, high = row.w + pad.contact_y, row.w + pad.contact_y + CONTACT
                frame.box("li", centre - half, min(low, y - half), centre + half, max(high, y + half))
            frame.box("mcon", centre - half, y - half, centre + half, y + half)
            spans[net].append(centre)
        for net, track in tracks:
            xs = spans[net]
            left, right = min(xs) - VIA_PAD_LONG // 2, max(xs) + VIA_PAD_LONG // 2
            end = None
            if two_rows:
                end = gate_left if net == "ga" else gate_right
                left, right = min(left, end - VIA_PAD_LONG // 2), max(right, end + VIA_PAD_LONG // 2)
            y = row.w + track
            frame.box("met1", left, y - GATE_TRACK // 2, right, y + GATE_TRACK // 2)
            if end is not None:
                gate_ends.setdefault(net, []).append((end, frame.y(y)))
    for net, ends in gate_ends.items():
        x = ends[0][0]
        ys = [y for _, y in ends]
        for y in ys:
            via1(cell, x, y, metal1="horizontal", metal2="vertical")
        cell.box("met2", x - VIA_PAD // 2, min(ys) - VIA_PAD_LONG // 2, x + VIA_PAD // 2, max(ys) + VIA_PAD_LONG // 2)

    # dummy rows, all nets on the body, outside the gate channels
    dummy_rows = []
    outer = [(array.rows[0], frames[0])]
    outer.append((array.rows[-1], frames[-1]) if two_rows else (array.rows[0], None))
    for row, frame in outer if dummies else []:
        count = len(row.gates)
        previous, previous_frame = row, frame
        for _ in range(dummies):
            dummy = Row(type, width, length, ["b"] * (count + 1), ["b"] * count, [(0, count - 1)])
            # li reaches at most li.5 - licon.5c past a diffusion, whatever the width; the bound rather than
            # the drawn reach keeps every dummy row of a device at one gap from its neighbour
            li_facing = R["li.5"] - R["licon.5c"]
            if previous_frame is not None:
                gap = max(previous.pad_top + R["poly.2"] + R["poly.8"], previous.li_top + R["li.3"] + li_facing)
                start = previous_frame.y(previous.w + gap)
                dummy_frame = Frame(cell, 0, start, flip=previous_frame.sign < 0)
            else:
                gap = max(2 * R["poly.8"] + R["poly.2"], R["difftap.3"],
                          R["li.5"] - row.contacts_y()[0] + li_facing + R["li.3"])
                dummy_frame = Frame(cell, 0, frames[0].y(-gap), flip=True)
            # a dummy row's li ends at its tie strip, so the next one may come closer than to an array row
            dummy.li_top = max(pad.contact_y + CONTACT for pad in dummy.pads)
            dummy.draw(dummy_frame, comb=True)
            dummy.add_devices(subckt, "b")
            dummy_rows.append((dummy, dummy_frame))
            previous, previous_frame = dummy, dummy_frame

    # implant and well over the devices, then the ring
    diffusion = cell.bbox(["diff"])
    grow = R["nsd.5a"]
    cell.box(spec["implant"], diffusion.left - grow, diffusion.bottom - grow,
             diffusion.right + grow, diffusion.top + grow)
    content = cell.bbox()
    inner = content.enlarged(CLEARANCE, CLEARANCE)
    outer = draw_ring(cell, inner, BULK_RING[type], ring_nm, rename.get("b", "b"))
    if spec["well"]:
        well = outer.enlarged(R["difftap.10"], R["difftap.10"])
        cell.box(spec["well"], well.left, well.bottom, well.right, well.top)
    cell.ring_line = inner.enlarged(ring_nm // 2, ring_nm // 2)
    ring_left = inner.left - ring_nm // 2
    ring_right = inner.right + ring_nm // 2

    # body ties: end-dummy bars and dummy-row combs join the ring's li
    for row, frame in zip(array.rows, frames):
        if not dummies:
            break
        low, high = row.w + row.pad_contact, row.w + row.pad_contact + CONTACT
        frame.box("li", ring_left, low, row.pads[0].right, high)
        frame.box("li", row.pads[-1].left, low, ring_right, high)
    for dummy, frame in dummy_rows:
        low, high = dummy.w + dummy.pad_contact, dummy.w + dummy.pad_contact + CONTACT
        frame.box("li", ring_left, low, ring_right, high)

    # drain and source pins on the array's horizontal centre line, da and db images under a half turn;
    # a single row keeps them on its tracks
    top_row, top_frame = array.rows[0], frames[0]
    if two_rows:
        centre = (frames[0].y0 + frames[1].y0) // 2
        for net, x in (("da", left_verticals["da"]), ("db", right_verticals["db"]),
                       ("s", left_verticals["s"])):
            ends = [frame.y(array.track_y(row, net)) for row, frame in zip(array.rows, frames)]
            assert min(ends) + STRIP // 2 <= centre <= max(ends) - STRIP // 2
            cell.pin(rename.get(net, net), "met1", x - STRIP // 2, centre - STRIP // 2, x + STRIP // 2,
                     centre + STRIP // 2)
    else:
        for net in ("da", "db", "s"):
            y = top_frame.y(array.track_y(top_row, net))
            x = top_row.column_x(top_row.columns.index(net))
            cell.pin(rename.get(net, net), "met2", x - VIA_PAD // 2, y - TRACK // 2, x + VIA_PAD // 2,
                     y + TRACK // 2)
    for net in sorted({top_row.gate_near, top_row.gate_far}):
        track = top_row.near_track if net == top_row.gate_near else top_row.far_track
        y = top_frame.y(top_row.w + track)
        first, last = next((first, last) for _, first, last in top_row.units if top_row.gates[first] == net)
        centre = top_row.pad_of[(first, last)].centre
        cell.pin(rename.get(net, net), "met1", centre - VIA_PAD // 2, y - GATE_TRACK // 2, centre + VIA_PAD // 2,
                 y + GATE_TRACK // 2)

    for device in subckt.devices:
        device.nets = [rename.get(net, net) for net in device.nets]
    cell.merge()
