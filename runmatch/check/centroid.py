from fractions import Fraction

import klayout.db as kdb

from .findings import Finding, nm


def centroid(transistors):
    """Gate-area centroid of some transistors, in database units."""
    area = sum(transistor.area for transistor in transistors)
    x = sum(transistor.area * transistor.centre[0] for transistor in transistors)
    y = sum(transistor.area * transistor.centre[1] for transistor in transistors)
    return Fraction(x) / area, Fraction(y) / area


def offsets(extraction, members):
    """Worst x and y offsets of a group in nm: between any two centroids, or from the mirror image."""
    centres = [centroid(transistors) for transistors in members.devices]
    if members.group.placement == "mirror":
        # the axis is the centre line of the diffusions that hold the group, so wiring that reaches out
        # on one side of a block does not move it
        first, second = centres
        rows = kdb.Box()
        for transistor in members.matched:
            rows += extraction.diffusions[transistor.diffusion].bbox()
        axis = Fraction(rows.left + rows.right, 2)
        x = abs(2 * axis - first[0] - second[0])
        y = abs(first[1] - second[1])
    else:
        xs = [centre[0] for centre in centres]
        ys = [centre[1] for centre in centres]
        x = max(xs) - min(xs)
        y = max(ys) - min(ys)
    return extraction.to_nm(x), extraction.to_nm(y)


def check(extraction, members):
    # drawn on the grid, matched centroids coincide exactly, so any offset at all is a finding
    x, y = offsets(extraction, members)
    if not x and not y:
        return []
    what = "from the mirror image" if members.group.placement == "mirror" else "apart"
    return [Finding("CENTROID MISMATCH", f"{members.group}: centroids {nm(max(x, y))} {what} "
                                         f"(x {nm(x)}, y {nm(y)}; they must coincide exactly)")]
