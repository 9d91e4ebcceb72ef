from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .devices import TRACK, VIA_PAD_LONG, via1_boxes
from .devices import TRACK_PITCH as RUN_PITCH

R = tech.RULES

# horizontal tracks on met1, vertical runs on met2, and met3 only to leave an array along its centre line
SPACING = {"met1": R["met1.2"], "met2": R["met2.2"], "met3": R["met3.2"]}
VIA2_PAD = R["via2.1a"] + 2 * R["met3.4"]
WIDTH = {"met1": TRACK, "met2": TRACK, "met3": VIA2_PAD}
LAYERS = ("met1", "met2", "met3")

# tracks of one channel; vertical runs of different nets side by side keep the met2 track pitch of the
# cells (RUN_PITCH)
TRACK_PITCH = TRACK + R["met1.2"]
# from a channel's edge to its nearest track's centre, and between two spans on one track
EDGE = R["met1.2"] + TRACK // 2
SPAN_GAP = VIA_PAD_LONG + R["met1.2"]


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Terminal:
    """A point on a net's drawn metal that the route must reach, the channel it joins, and, for a
    point inside an array, the x where its vertical run starts after a met3 exit along y. A point on
    met1 lies on a strip at least a via pad wide, which encloses the via there."""
    x: int
    y: int
    layer: str
    channel: int
    exit_x: int = None

    @property
    def run_x(self):
        return self.x if self.exit_x is None else self.exit_x


@dataclass(frozen=True)
class Array:
    """The box of a matched array's units and its pattern, top row first."""
    box: kdb.Box
    rows: tuple

    def twin(self):
        """The image that maps every unit onto a unit of the other device: the half turn about the
        array's centre where it swaps A and B, else the mirror about its vertical axis."""
        rows = [row.upper() for row in self.rows]
        count, width = len(rows), len(rows[0])
        centre = self.box.center()
        turned = all(rows[count - 1 - r][width - 1 - c] != rows[r][c] for r in range(count) for c in range(width))
        if turned:
            return kdb.Trans(kdb.Trans.R180, 2 * centre.x, 2 * centre.y)
        mirrored = all(rows[r][width - 1 - c] != rows[r][c] for r in range(count) for c in range(width))
        if mirrored:
            return kdb.Trans(kdb.Trans.M90, 2 * centre.x, 0)
        raise RouteError(f"no image of the array {'/'.join(self.rows)} maps A units onto B units")


@dataclass
class Floorplan:
    """The block's vertical axis, its channels as (bottom, top) in y, and its matched arrays."""
    axis: int
    channels: list
    arrays: list = field(default_factory=list)

    def mirror(self):
        return kdb.Trans(kdb.Trans.M90, 2 * self.axis, 0)


@dataclass
class Span:
    """What one net, or a pair routed as one, needs of a channel: its x intervals on one track and the
    x of its runs that come from above and from below."""
    name: str
    intervals: list
    above: list
    below: list
    straight: bool = False

    @property
    def left(self):
        return min(low for low, _ in self.intervals)


@dataclass
class Routing:
    """The routed length of every net on every layer in um (drawn area added, over the layer's width),
    the tracks of every channel top first, and the vias drawn for every net."""
    lengths: dict
    tracks: dict
    vias: dict


def channel_height(tracks):
    """The least channel that holds this many tracks."""
    return 2 * EDGE + max(tracks - 1, 0) * TRACK_PITCH


def assign(spans):
    """Tracks by the left-edge algorithm, top first. A span whose run comes down from above within a
    run pitch of another's run from below must lie above it; a cycle of such constraints is refused."""
    names = [span.name for span in spans]
    if len(set(names)) != len(names):
        raise RouteError(f"a channel lists a net twice: {', '.join(sorted(names))}")
    over = {span.name: set() for span in spans}
    for upper in spans:
        for lower in spans:
            if upper is lower:
                continue
            if any(abs(x - y) < RUN_PITCH for x in upper.above for y in lower.below):
                over[lower.name].add(upper.name)
    placed, tracks = set(), []
    remaining = sorted(spans, key=lambda span: (span.left, span.name))
    while remaining:
        track, taken = [], []
        for span in remaining:
            if over[span.name] - placed:
                continue
            if any(low - right < SPAN_GAP and left - high < SPAN_GAP
                   for low, high in span.intervals for left, right in taken):
                continue
            track.append(span)
            taken.extend(span.intervals)
        if not track:
            stuck = ", ".join(span.name for span in remaining)
            raise RouteError(f"the runs of {stuck} block each other from above and below; no track order exists")
        placed.update(span.name for span in track)
        remaining = [span for span in remaining if span.name not in placed]
        tracks.append([span.name for span in track])
    return tracks


def _box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _via1(x, y, along=False):
    """Via1 where a vertical met2 run meets a met1 track or pad; `along` turns the met2 pad along x."""
    boxes = via1_boxes(x, y, metal1="horizontal", metal2="horizontal" if along else "vertical")
    return {layer: [_box(*box)] for layer, box in boxes.items()}


def _via2(x, y):
    """Via2 with its met2 pad long in x, as the met3 exit runs."""
    half = R["via2.1a"] // 2
    along, across = half + R["via2.4a"], half + R["via2.4"]
    pad = VIA2_PAD // 2
    return {"via2": [_box(x - half, y - half, x + half, y + half)],
            "met2": [_box(x - along, y - across, x + along, y + across)],
            "met3": [_box(x - pad, y - pad, x + pad, y + pad)]}


def _add(shapes, more):
    for layer, boxes in more.items():
        shapes.setdefault(layer, []).extend(boxes)


def _spans(nets, pairs, floorplan):
    """Check the nets and return, for every channel, the spans of the nets routed there, a pair as
    one span with its twin's images."""
    twins = dict(pairs)
    routed = [name for name in nets if name not in twins.values()]
    channels = {}
    for name in routed:
        terminals = nets[name]
        if len(terminals) < 2:
            raise RouteError(f"net {name} has {len(terminals)} terminal; a route joins two or more")
        used = {terminal.channel for terminal in terminals}
        if len(used) > 1:
            raise RouteError(f"net {name} joins channels {', '.join(map(str, sorted(used)))}; a net is routed "
                             "in one channel")
        index = used.pop()
        if not 0 <= index < len(floorplan.channels):
            raise RouteError(f"net {name} joins channel {index}, and the floorplan has {len(floorplan.channels)}")
        bottom, top = floorplan.channels[index]
        above, below = [], []
        for terminal in terminals:
            if bottom <= terminal.y <= top:
                raise RouteError(f"net {name} has a terminal at ({terminal.x}, {terminal.y}) inside channel "
                                 f"{index}; terminals lie on the rows' metal")
            (above if terminal.y > top else below).append(terminal.run_x)
        xs = above + below
        heads = [cluster[0] for cluster in _clusters(xs)]
        intervals = [(min(heads), max(heads))]
        if name in twins:
            mirror = floorplan.mirror()
            if (max(heads) + VIA_PAD_LONG // 2 + R["met1.2"] // 2 > floorplan.axis
                    or max(xs) + TRACK // 2 + R["met2.2"] // 2 > floorplan.axis):
                raise RouteError(f"net {name} reaches the axis at x = {floorplan.axis}; a pair is routed on the "
                                 "left half and mirrored, and a crossing of the axis is not drawn")
            image = lambda x: mirror * kdb.Point(x, 0)
            intervals.append((image(max(heads)).x, image(min(heads)).x))
            above = above + [image(x).x for x in above]
            below = below + [image(x).x for x in below]
            name = f"{name}/{twins[name]}"
        channels.setdefault(index, []).append(Span(name, intervals, above, below, len(set(xs)) == 1))
    return channels


def _image(floorplan, point):
    """A point's twin: its array's image inside an array, else the mirror about the axis."""
    for array in floorplan.arrays:
        if array.box.contains(point):
            return array.twin() * point
    return floorplan.mirror() * point


def _check_twin(name, twin, nets, floorplan):
    expected = set()
    for terminal in nets[name]:
        point = _image(floorplan, kdb.Point(terminal.x, terminal.y))
        exit_x = None if terminal.exit_x is None else (floorplan.mirror() * kdb.Point(terminal.exit_x, 0)).x
        expected.add((point.x, point.y, terminal.layer, terminal.channel, exit_x))
    given = {(t.x, t.y, t.layer, t.channel, t.exit_x) for t in nets[twin]}
    if given != expected:
        missing = sorted(expected - given)
        raise RouteError(f"the terminals of {twin} are not the images of those of {name}"
                         + (f"; no terminal at {missing[0][:2]}" if missing else ""))


def _twin_shapes(floorplan, shapes, name):
    """The twin's shapes: inside an array its image there, elsewhere the mirror. A shape that leaves
    an array must lie on the array's horizontal centre line, where both images agree."""
    turned = {}
    for layer, boxes in shapes.items():
        for box in boxes:
            rest = kdb.Region(box)
            for array in floorplan.arrays:
                inside = rest & kdb.Region(array.box)
                if inside.is_empty():
                    continue
                if inside.bbox() != box and box.center().y != array.box.center().y:
                    raise RouteError(f"net {name} leaves the array at y = {box.center().y} on {layer}, off the "
                                     f"array's centre line y = {array.box.center().y}, where its twin would break")
                turned.setdefault(layer, []).extend(piece.bbox() for piece in inside.transformed(array.twin()).each())
                rest -= kdb.Region(array.box)
            turned.setdefault(layer, []).extend(piece.bbox() for piece in rest.transformed(floorplan.mirror()).each())
    return turned


def _draw_net(name, terminals, track_y):
    shapes = {}
    for terminal in terminals:
        x, y = terminal.x, terminal.y
        if terminal.layer not in ("met1", "met2"):
            raise RouteError(f"net {name} has a terminal on {terminal.layer}; terminals lie on met1 or met2")
        if terminal.layer == "met1":
            # the terminal's own metal encloses the via on met1; under an exit the met2 pad lies along it
            via = _via1(x, y, along=terminal.exit_x is not None)
            del via["met1"]
            _add(shapes, via)
        if terminal.exit_x is not None:
            _add(shapes, _via2(x, y))
            shapes.setdefault("met3", []).append(_box(x, y - VIA2_PAD // 2, terminal.exit_x, y + VIA2_PAD // 2))
            _add(shapes, _via2(terminal.exit_x, y))

    runs = sorted({terminal.run_x for terminal in terminals})
    half = TRACK // 2
    if track_y is None:
        # every run at one x: one straight run joins the terminals without a track
        ys = [terminal.y for terminal in terminals]
        shapes.setdefault("met2", []).append(_box(runs[0] - half, min(ys), runs[0] + half, max(ys)))
        return shapes
    for terminal in terminals:
        shapes.setdefault("met2", []).append(_box(terminal.run_x - half, terminal.y, terminal.run_x + half, track_y))
    # runs closer than a run pitch share one via, joined on met2 along the track
    clusters = _clusters(runs)
    for cluster in clusters:
        _add(shapes, _via1(cluster[0], track_y))
        if len(cluster) > 1:
            shapes["met2"].append(_box(cluster[0] - half, track_y - VIA_PAD_LONG // 2, cluster[-1] + half,
                                       track_y + VIA_PAD_LONG // 2))
    shapes.setdefault("met1", []).append(_box(clusters[0][0] - VIA_PAD_LONG // 2, track_y - half,
                                              clusters[-1][0] + VIA_PAD_LONG // 2, track_y + half))
    return shapes


def _clusters(xs):
    """Run positions, sorted, in groups whose neighbours lie closer than a run pitch."""
    xs = sorted(set(xs))
    clusters = [[xs[0]]]
    for x in xs[1:]:
        if x - clusters[-1][-1] < RUN_PITCH:
            clusters[-1].append(x)
        else:
            clusters.append([x])
    return clusters


def _own(existing, terminals, layer):
    """The polygons of the cell's merged metal `existing` that a net's terminals lie on, on one layer."""
    own = kdb.Region()
    for terminal in terminals:
        if terminal.layer == layer:
            own += existing.interacting(_spot(terminal))
    return own.merged()


def _spot(terminal):
    return kdb.Region(kdb.Box(terminal.x - 1, terminal.y - 1, terminal.x + 1, terminal.y + 1))


def _order(spans):
    return assign([span for span in spans if not span.straight])


def tracks_needed(nets, pairs, floorplan):
    """The tracks that every channel needs; the assignment reads only x, so the rows above a channel
    can be placed after it."""
    return {index: len(_order(spans)) for index, spans in _spans(nets, pairs, floorplan).items()}


def route(cell, nets, pairs, floorplan):
    """Route nets {name: [Terminal]} of a cell whose rows and channels the floorplan gives. A pair
    (name, twin) is routed once, on the left half, and its twin drawn as the image (see Array.twin and
    Floorplan.mirror). Returns the lengths of what was drawn; refuses a net that cannot be drawn."""
    for name, twin in pairs:
        for net in (name, twin):
            if net not in nets:
                raise RouteError(f"pair {name}/{twin}: no net {net}")
        _check_twin(name, twin, nets, floorplan)

    channels = _spans(nets, pairs, floorplan)
    track_of, tracks = {}, {}
    for index, spans in channels.items():
        order = _order(spans)
        bottom, top = floorplan.channels[index]
        if order and top - bottom < channel_height(len(order)):
            raise RouteError(f"channel {index} needs {len(order)} tracks, {channel_height(len(order))} nm, and is "
                             f"{top - bottom} nm high")
        first = (bottom + top) // 2 + (len(order) - 1) * TRACK_PITCH // 2
        first -= first % tech.GRID
        for position, names in enumerate(order):
            for joined in names:
                track_of[joined.split("/")[0]] = first - position * TRACK_PITCH
        tracks[index] = order

    twins = dict(pairs)
    drawn = {}
    for name, terminals in nets.items():
        if name in twins.values():
            continue
        drawn[name] = _draw_net(name, terminals, track_of.get(name))
        if name in twins:
            drawn[twins[name]] = _twin_shapes(floorplan, drawn[name], name)

    # every terminal on drawn metal, and every net's metal clear of the cell's other metal and of the
    # other routes
    existing = {layer: cell.region(layer).merged() for layer in LAYERS}
    for name, terminals in nets.items():
        for terminal in terminals:
            if terminal.layer in existing and not existing[terminal.layer].interacting(_spot(terminal)).count():
                raise RouteError(f"net {name} has a terminal at ({terminal.x}, {terminal.y}) on no drawn "
                                 f"{terminal.layer}")
    own = {name: {layer: _own(existing[layer], nets[name], layer) for layer in LAYERS} for name in drawn}
    regions = {name: {layer: kdb.Region(shapes.get(layer, [])).merged() for layer in LAYERS}
               for name, shapes in drawn.items()}
    for name in drawn:
        for layer in LAYERS:
            mine = regions[name][layer]
            if mine.is_empty():
                continue
            others = existing[layer].not_interacting(own[name][layer])
            for other in drawn:
                if other != name:
                    others += regions[other][layer]
            close = mine & others.sized(SPACING[layer])
            if not close.is_empty():
                where = close.bbox().center()
                raise RouteError(f"net {name} cannot be routed: its {layer} at ({where.x}, {where.y}) comes within "
                                 f"{SPACING[layer]} nm of other metal")

    for name, shapes in drawn.items():
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.box(layer, box.left, box.bottom, box.right, box.top)

    lengths = {name: {layer: (regions[name][layer] - own[name][layer]).area() / WIDTH[layer] / 1000
                      for layer in LAYERS} for name in drawn}
    vias = {name: {layer: len(shapes.get(layer, [])) for layer in ("via1", "via2")} for name, shapes in drawn.items()}
    return Routing(lengths, tracks, vias)
