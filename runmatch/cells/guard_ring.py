import klayout.db as kdb

from .. import tech
from ..devices import CONTACT, CONTACT_PITCH, MCON_PITCH, VIA_PAD, spread
from ..layout import Cell
from ..netlist import Subckt

R = tech.RULES

WIDTH = 340
# from the drawn content to the ring's inner tap edge: diffusion to tap (difftap.3) with room for both implants
CLEARANCE = 300


# a wider ring adds nothing to the tie but contacts along its centre line, a few for every um of width
MAX_WIDTH = 10000


def ring_width(width_um):
    width = tech.nm(width_um)
    if width < CONTACT + 2 * 40:
        raise ValueError(f"a ring of {width_um} um holds no contact; the least is {(CONTACT + 80) / 1000} um")
    if width > MAX_WIDTH:
        raise ValueError(f"a ring of {width_um} um is wider than the {MAX_WIDTH / 1000:g} um drawn at most")
    return width


def _frame(cell, layer, outer, inner):
    cell.box(layer, outer.left, inner.top, outer.right, outer.top)
    cell.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    cell.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    cell.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def draw_ring(cell, inner, kind, width, net):
    """Draw a closed tap ring whose tap starts at box `inner`; label it `net` on met1."""
    if kind not in tech.RINGS:
        raise ValueError(f"ring type '{kind}'; the types are {', '.join(tech.RINGS)}")
    spec = tech.RINGS[kind]
    outer = inner.enlarged(width, width)
    _frame(cell, "tap", outer, inner)
    implant = R["nsd.5a"]
    _frame(cell, spec["implant"], outer.enlarged(implant, implant), inner.enlarged(-implant, -implant))
    if spec["well"]:
        grow = R["difftap.10"]
        cell.box(spec["well"], outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)

    centre = inner.enlarged(width // 2, width // 2)
    half = CONTACT // 2
    # corner contacts stay inside the li frame by li.5; the tap runs on past them by more than licon.7
    reach = half - R["li.5"]
    assert width // 2 - reach >= R["licon.7"]
    for y in (centre.bottom, centre.top):
        for x in spread(centre.left - reach, centre.right + reach, CONTACT, CONTACT_PITCH):
            cell.box("licon", x, y - half, x + CONTACT, y + half)
    for x in (centre.left, centre.right):
        for y in spread(centre.bottom + half + R["licon.2"], centre.top - half - R["licon.2"],
                        CONTACT, CONTACT_PITCH):
            cell.box("licon", x - half, y, x + half, y + CONTACT)

    _frame(cell, "li", centre.enlarged(half, half), centre.enlarged(-half, -half))
    mhalf = R["ct.1"] // 2
    metal = min(VIA_PAD, width) // 2
    for y in (centre.bottom, centre.top):
        for x in spread(centre.left - metal + R["met1.5"], centre.right + metal - R["met1.5"],
                        R["ct.1"], MCON_PITCH):
            cell.box("mcon", x, y - mhalf, x + R["ct.1"], y + mhalf)
    for x in (centre.left, centre.right):
        for y in spread(centre.bottom + mhalf + R["ct.2"], centre.top - mhalf - R["ct.2"],
                        R["ct.1"], MCON_PITCH):
            cell.box("mcon", x - mhalf, y, x + mhalf, y + R["ct.1"])
    _frame(cell, "met1", centre.enlarged(metal, metal), centre.enlarged(-metal, -metal))
    cell.pin(net, "met1", centre.left + metal, centre.top - metal, centre.right - metal, centre.top + metal)
    return outer


def GuardRing(around, type="p", width=0.34, net="ring", name=None):
    """A closed, contacted tap ring around the drawn content of cell `around` (or a box in um)."""
    ring = ring_width(width)
    if isinstance(around, Cell):
        content = around.bbox()
        base = around.name
    else:
        x0, y0, x1, y1 = around
        content = kdb.Box(tech.nm(x0), tech.nm(y0), tech.nm(x1), tech.nm(y1))
        base = "box"
    if content.empty():
        raise ValueError("a ring needs something to go around")
    name = f"{base}_ring" if name is None else name
    cell = Cell(name, Subckt(name, [net]))
    draw_ring(cell, content.enlarged(CLEARANCE, CLEARANCE), type, ring, net)
    cell.merge()
    return cell
