import klayout.db as kdb

from .findings import Finding, count

NAMES = {"p": "P+ tap ring (psdm, outside nwell)", "n": "N+ tap ring (nsdm, inside nwell)"}


def rings(extraction, kind):
    """(tap polygon, hole) for every hole of the merged tap of one type."""
    found = []
    for polygon in extraction.taps[kind].each():
        for index in range(polygon.holes()):
            found.append((polygon, kdb.Polygon(list(polygon.each_point_hole(index)))))
    return found


def open_sides(extraction, polygon, hole):
    """Sides of a ring around one hole that have no licon on the tap."""
    outer, inner = polygon.bbox(), hole.bbox()
    contacts = extraction.licon & kdb.Region(polygon)
    bands = {
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
    }
    return [side for side, band in bands.items() if band.empty() or (contacts & kdb.Region(band)).is_empty()]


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
    contacted = [space for (_, _, _, space), missing in zip(candidates, sides) if not missing]
    if not contacted:
        return [Finding("GUARD RING MISSING", f"{group}: the innermost closed {name} around the group has "
                                              f"no contact on its {', '.join(sides[0])} side")]
    innermost = contacted[0]

    own = set(map(id, matched)) | set(map(id, members.dummies))
    foreign = [transistor for transistor in extraction.transistors if id(transistor) not in own
               and not gates[id(transistor)].overlapping(innermost).is_empty()]
    if foreign:
        nets = sorted({net for transistor in foreign for net in transistor.gate} or {"unlabelled"})
        return [Finding("GUARD RING MISSING", f"{group}: the innermost {name} around the group also holds "
                                              f"{count(len(foreign), 'other transistor')} (gates {', '.join(nets)})")]
    return []
