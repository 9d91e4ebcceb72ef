from . import tech

R = tech.RULES

CONTACT = R["licon.1"]
CONTACT_PITCH = R["licon.1"] + R["licon.2"]
MCON_PITCH = R["ct.1"] + R["ct.2"]

# diffusion between two gates and past the last gate
SD_INNER = 2 * R["licon.11"] + CONTACT
SD_END = R["licon.11"] + CONTACT + R["licon.5c"]
assert SD_END >= R["poly.7"]

# the gate bar joins the gates of one unit above the diffusion, its lower edge clear of poly.4
PAD_GAP = 140
PAD_WIDTH = CONTACT + 2 * R["licon.8a"]
# a one-gate pad at the least enclosure, and the rise of a staggered pad over its neighbour
NARROW_PAD = CONTACT + 2 * R["licon.8"]
LEVEL_STEP = CONTACT + 2 * R["licon.8a"] + R["poly.2"]

VIA_PAD = R["via.1a"] + 2 * R["via.4a"]
VIA_PAD_LONG = R["via.1a"] + 2 * R["via.5a"]
# met1 strip over a diffusion column, wide enough for a via anywhere on it
STRIP = VIA_PAD
TRACK = VIA_PAD
TRACK_PITCH = TRACK + R["met2.2"]

# gate tracks on met1 in the channel beside the bars
GATE_TRACK = VIA_PAD


def snap(value):
    return int(round(value / tech.GRID)) * tech.GRID


def spread(start, stop, size, pitch):
    """Positions of the lower edges of squares of `size` at `pitch`, centred in [start, stop]."""
    if stop - start < size:
        return []
    count = (stop - start - size) // pitch + 1
    used = size + (count - 1) * pitch
    first = snap(start + (stop - start - used) / 2)
    return [first + index * pitch for index in range(count)]


class Frame:
    """Local drawing frame: x to the right, y away from the row's source-drain side."""

    def __init__(self, cell, x0, y0, flip=False):
        self.cell = cell
        self.x0 = x0
        self.y0 = y0
        self.sign = -1 if flip else 1

    def y(self, value):
        return self.y0 + self.sign * value

    def box(self, layer, x0, y0, x1, y1):
        return self.cell.box(layer, self.x0 + x0, self.y(y0), self.x0 + x1, self.y(y1))


def via1_boxes(x, y, metal1="vertical", metal2="horizontal"):
    """The boxes (x0, y0, x1, y1) of a via1 centred at (x, y) by layer; each metal pad is long along its
    wire."""
    half = R["via.1a"] // 2
    boxes = {"via1": (x - half, y - half, x + half, y + half)}
    for layer, direction in (("met1", metal1), ("met2", metal2)):
        wide, narrow = VIA_PAD_LONG // 2, VIA_PAD // 2
        along_x = wide if direction == "horizontal" else narrow
        along_y = narrow if direction == "horizontal" else wide
        boxes[layer] = (x - along_x, y - along_y, x + along_x, y + along_y)
    return boxes


def via1(cell, x, y, metal1="vertical", metal2="horizontal"):
    """Via1 centred at (x, y); each metal pad is long along its wire."""
    for layer, box in via1_boxes(x, y, metal1, metal2).items():
        cell.box(layer, *box)


def mcon(cell, x, y):
    half = R["ct.1"] // 2
    cell.box("mcon", x - half, y - half, x + half, y + half)


class Pad:
    """Poly pad of one gate bar with its contacts and local interconnect, in the row's frame."""

    def __init__(self, left, right, contact_y, contacts, li, level, bottom, centre=None):
        self.left = left
        self.right = right
        self.contact_y = contact_y
        self.contacts = contacts
        self.li = li
        self.level = level
        self.bottom = bottom
        self.top = contact_y + CONTACT + R["licon.8a"]
        self.centre = (left + right) // 2 if centre is None else centre


class Row:
    """A row of MOS fingers on one diffusion, gates joined into bars above it.

    `columns` holds the net of every source-drain column and `gates` the net of
    every gate between them.  `bars` lists (first, last) gate indices joined by
    one bar; `outward` gives the side a too narrow bar grows towards.  A
    one-gate bar that may not grow gets a narrow pad, and neighbouring narrow
    pads too close for poly.2 or li.3 are staggered onto a second level.
    """

    def __init__(self, device, w, l, columns, gates, bars, sources=(), outward=None, combed=()):
        if len(columns) != len(gates) + 1:
            raise ValueError("a row needs one more column than gates")
        self.device = tech.MOS[device]
        self.w = w
        self.l = l
        self.columns = list(columns)
        self.gates = list(gates)
        self.bars = list(bars)
        self.sources = set(sources)
        # columns whose local interconnect runs up to the bars' contact height, where the row's end
        # bars are tied to the ring, instead of reaching met1
        self.combed = set(combed)
        self.pitch = l + SD_INNER
        self.length = 2 * SD_END + len(gates) * l + (len(gates) - 1) * SD_INNER
        # bar contact and the two gate tracks, above the diffusion edge
        self.pad_contact = R[self.device["pad_rule"]]
        self.near_track = self.pad_contact + CONTACT // 2
        self.far_track = self.near_track + GATE_TRACK + R["met1.2"]
        outward = outward or {}
        self.pads = []
        for bar in self.bars:
            self.pads.append(self._pad(*bar, outward.get(bar, 0)))
        self._check_raised_gates()
        self.pad_top = max((pad.top for pad in self.pads), default=self.pad_contact + CONTACT + R["licon.8a"])
        self.li_top = max([self.far_track + CONTACT // 2] + [pad.contact_y + CONTACT for pad in self.pads])

    def gate_x(self, index):
        left = SD_END + index * self.pitch
        return left, left + self.l

    def column_x(self, index):
        if index == 0:
            return SD_END - R["licon.11"] - CONTACT // 2
        return self.gate_x(index - 1)[1] + R["licon.11"] + CONTACT // 2

    def bar_x(self, first, last, outward=0):
        left, right = self.gate_x(first)[0], self.gate_x(last)[1]
        if right - left < PAD_WIDTH:
            if outward < 0:
                left = right - PAD_WIDTH
            elif outward > 0:
                right = left + PAD_WIDTH
        return left, right

    def _pad(self, first, last, outward):
        left, right = self.bar_x(first, last, outward)
        if right - left >= PAD_WIDTH:
            contacts = spread(left + R["licon.8a"], right - R["licon.8a"], CONTACT, CONTACT_PITCH)
            pad = Pad(left, right, self.pad_contact, contacts, (left, right), 0, PAD_GAP)
            if any(self._crowded(other, pad) for other in self.pads):
                raise ValueError(f"no room for the gate bar of gates {first} to {last}")
            return pad

        # a one-gate bar: poly.8a met above and below the contact, li.5 beside it
        width = max(NARROW_PAD, right - left)
        left = snap(left - (width - (right - left)) / 2)
        right = left + width
        contact = snap(left + (width - CONTACT) / 2)
        li = (contact - R["li.5"], contact + CONTACT + R["li.5"])
        for level in range(2):
            contact_y = self.pad_contact + level * LEVEL_STEP
            pad = Pad(left, right, contact_y, [contact], li, level, contact_y - R["licon.8a"], contact + CONTACT // 2)
            if not any(self._crowded(other, pad) for other in self.pads):
                return pad
        raise ValueError(f"no room for the gate pad of gate {first}")

    def _check_raised_gates(self):
        """A gate whose pad is raised runs up past the lower pads beside it."""
        for (first, last), pad in zip(self.bars, self.pads):
            if not pad.level:
                continue
            for index in range(first, last + 1):
                left, right = self.gate_x(index)
                for lower in self.pads:
                    if lower.level < pad.level and max(lower.left - right, left - lower.right) < R["poly.2"]:
                        raise ValueError(f"gate {index} passes a lower pad closer than poly.2")

    def _crowded(self, other, pad):
        if other.level != pad.level:
            return False
        poly_gap = max(other.left - pad.right, pad.left - other.right)
        li_gap = max(other.li[0] - pad.li[1], pad.li[0] - other.li[1])
        return poly_gap < R["poly.2"] or li_gap < R["li.3"]

    def contacts_y(self):
        return spread(R["licon.5c"], self.w - R["licon.5c"], CONTACT, CONTACT_PITCH)

    def mcons_y(self):
        licons = self.contacts_y()
        return spread(licons[0], licons[-1] + CONTACT, R["ct.1"], MCON_PITCH)

    def strip_y(self):
        mcons = self.mcons_y()
        return mcons[0] - R["met1.5"], mcons[-1] + R["ct.1"] + R["met1.5"]

    def draw(self, frame, comb=False):
        """Draw diffusion, gates, bars and column contacts up to met1.

        With `comb`, every column's local interconnect joins the bars' one
        (a dummy row with all nets on the ring)."""
        half = CONTACT // 2
        frame.box("diff", 0, 0, self.length, self.w)
        licons = self.contacts_y()
        if not licons:
            raise ValueError(f"finger width {self.w} nm holds no contact")
        mcons = self.mcons_y()
        strip_low, strip_high = self.strip_y()

        for index, net in enumerate(self.columns):
            x = self.column_x(index)
            for y in licons:
                frame.box("licon", x - half, y, x + half, y + CONTACT)
            top = licons[-1] + CONTACT + R["li.5"]
            if comb or index in self.combed:
                top = self.w + self.pad_contact + CONTACT
            frame.box("li", x - half, licons[0] - R["li.5"], x + half, top)
            if not comb and index not in self.combed:
                for y in mcons:
                    frame.box("mcon", x - half, y, x + half, y + R["ct.1"])
                frame.box("met1", x - STRIP // 2, strip_low, x + STRIP // 2, strip_high)

        # each gate runs up into its bar's pad
        reach = [PAD_GAP] * len(self.gates)
        for (first, last), pad in zip(self.bars, self.pads):
            for index in range(first, last + 1):
                reach[index] = max(PAD_GAP, pad.bottom)
        for index in range(len(self.gates)):
            left, right = self.gate_x(index)
            frame.box("poly", left, -R["poly.8"], right, self.w + reach[index])

        for pad in self.pads:
            frame.box("poly", pad.left, self.w + pad.bottom, pad.right, self.w + pad.top)
            for x in pad.contacts:
                frame.box("licon", x, self.w + pad.contact_y, x + CONTACT, self.w + pad.contact_y + CONTACT)
            frame.box("li", pad.li[0], self.w + pad.contact_y, pad.li[1], self.w + pad.contact_y + CONTACT)
        if self.pads:
            low = min(x for pad in self.pads for x in pad.contacts) - R["licon.15"]
            high = max(x for pad in self.pads for x in pad.contacts) + CONTACT + R["licon.15"]
            bottom = min(pad.contact_y for pad in self.pads) - R["licon.15"]
            top = max(pad.contact_y for pad in self.pads) + CONTACT + R["licon.15"]
            frame.box("npc", low, self.w + bottom, high, self.w + top)

    def add_devices(self, subckt, bulk):
        w_um, l_um = self.w / 1000, self.l / 1000
        inner = SD_INNER / 1000 * w_um / 2, SD_INNER / 1000
        end = SD_END / 1000 * w_um, 2 * SD_END / 1000 + w_um
        last = len(self.gates) - 1
        for index, gate in enumerate(self.gates):
            left, right = self.columns[index], self.columns[index + 1]
            left_area = end if index == 0 else inner
            right_area = end if index == last else inner
            if left in self.sources and right not in self.sources:
                drain, source = right, left
                drain_area, source_area = right_area, left_area
            else:
                drain, source = left, right
                drain_area, source_area = left_area, right_area
            subckt.add_mos(self.device["model"], drain, gate, source, bulk, w_um, l_um,
                           round(drain_area[0], 6), round(source_area[0], 6),
                           round(drain_area[1], 6), round(source_area[1], 6))
