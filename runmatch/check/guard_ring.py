import klayout.db as kdb

from .findings import Finding, count, nm

NAMES = {"p": "P+ tap ring (psdm, outside nwell)", "n": "N+ tap ring (nsdm, inside nwell)"}

# one contact pitch (licon.1 + licon.2)
RING_GAP_NM = 340


def rings(extraction, kind):
    """(tap polygon, hole) for every hole of the merged tap of one type."""
    found = []
    for polygon in extraction.taps[kind].each():
        for index in range(polygon.holes()):
            found.append((polygon, kdb.Polygon(list(polygon.each_point_hole(index)))))
    return found


def _longest_open(spans, start, stop):
    """Longest stretch of [start, stop] that no span covers."""
    longest, reached = 0, start
    for low, high in sorted((max(low, start), min(high, stop)) for low, high in spans):
        if low < high:
            longest = max(longest, low - reached)
            reached = max(reached, high)
    return max(longest, stop - reached)


def open_sides(extraction, polygon, hole):
    """(side, problem) for every side of a ring whose contacts are missing or too far apart.

    A side is the tap between the ring's inner corners, and only a contact wholly on it counts as its own.
    Its stretch runs along the ring's centre line from corner to corner, covered by every contact that
    reaches into the side."""
    outer, inner = polygon.bbox(), hole.bbox()
    centre = kdb.Box((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2,
                     (outer.right + inner.right) // 2, (outer.top + inner.top) // 2)
    contacts = [shape.bbox() for shape in extraction.licon.inside(kdb.Region(polygon)).each()]
    sides = {
        "left": (kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
                 kdb.Box(outer.left, outer.bottom, inner.left, outer.top), False),
        "right": (kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
                  kdb.Box(inner.right, outer.bottom, outer.right, outer.top), False),
        "bottom": (kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
                   kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        "top": (kdb.Box(inner.left, inner.top, inner.right, outer.top),
                kdb.Box(outer.left, inner.top, outer.right, outer.top), True),
    }
    found = []
    for side, (band, strip, along_x) in sides.items():
        own = [box for box in contacts if box.inside(band)]
        if band.empty() or not own:
            found.append((side, "no contact"))
            continue
        reaching = [box for box in contacts if box.overlaps(strip)]
        if along_x:
            spans, start, stop = [(box.left, box.right) for box in reaching], centre.left, centre.right
        else:
            spans, start, stop = [(box.bottom, box.top) for box in reaching], centre.bottom, centre.top
        longest = extraction.to_nm(_longest_open(spans, start, stop))
        if longest > RING_GAP_NM:
            found.append((side, f"{nm(longest)} without a contact (limit {RING_GAP_NM} nm)"))
    return found


def check(extraction, members):
    group = members.group
    if not group.ring:
        return []
    gates = {id(transistor): kdb.Region(transistor.polygon) for transistor in extraction.transistors}
    matched = members.matched

    candidates = []
    for polygon, hole in rings(extraction, group.ring):
        space = kdb.Region(hole)
        if all(not gates[id(transistor)].inside(space).is_empty() for transistor in matched):
            candidates.append((hole.area(), polygon, hole, space))
    candidates.sort(key=lambda candidate: candidate[0])

    name = NAMES[group.ring]
    if not candidates:
        return [Finding("GUARD RING MISSING", f"{group}: no closed {name} holds the group")]
    sides = [open_sides(extraction, polygon, hole) for _, polygon, hole, _ in candidates]
    contacted = [space for (_, _, _, space), problems in zip(candidates, sides) if not problems]
    if not contacted:
        problems = ", ".join(f"{problem} on its {side} side" for side, problem in sides[0])
        return [Finding("GUARD RING MISSING", f"{group}: the innermost closed {name} around the group has "
                                              f"{problems}")]
    innermost = contacted[0]

    own = set(map(id, matched)) | set(map(id, members.dummies))
    foreign = [transistor for transistor in extraction.transistors if id(transistor) not in own
               and not gates[id(transistor)].overlapping(innermost).is_empty()]
    if foreign:
        nets = sorted({net for transistor in foreign for net in transistor.gate} or {"unlabelled"})
        return [Finding("GUARD RING MISSING", f"{group}: the innermost {name} around the group also holds "
                                              f"{count(len(foreign), 'other transistor')} (gates {', '.join(nets)})")]
    return []
