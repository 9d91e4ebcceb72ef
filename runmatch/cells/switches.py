import klayout.db as kdb

from .. import tech
from ..devices import CONTACT, GATE_TRACK, STRIP, VIA_PAD, VIA_PAD_LONG, Frame, Row, via1
from ..layout import Cell
from ..netlist import Subckt
from .guard_ring import CLEARANCE, WIDTH, draw_ring

R = tech.RULES

RING = {"nfet_01v8": "p", "pfet_01v8": "n"}


def Switches(type, w, l, left, twins, centre=(), gate="clk", rail="vdd", inner_x=None, ring_x=None, name="switches"):
    """One-finger switches on one gate net in a tap ring on `rail`, mirror-symmetric about x = 0.

    `left` lists the source-drain columns of the left half from the outside in; the right half is its
    image, with every net renamed by `twins`. `centre` lists the columns of a row on the axis. A
    column on `rail` is tied to the ring, and every other column gets a met2 pad, its pin, for a
    vertical run upwards. `inner_x` puts the left half's innermost column at that x, or as near to it as
    the halves' spacing allows, and `ring_x`
    widens the ring so that its right side's centre line lies at that x."""
    cell = Cell(name, Subckt(name, []))
    spec = tech.MOS[type]
    width, length = tech.nm(w), tech.nm(l)

    def make(columns):
        gates = [gate] * (len(columns) - 1)
        return Row(type, width, length, columns, gates, [(0, len(gates) - 1)], sources=[rail])

    rows = []
    half = make(list(left))
    inner = half.column_x(len(left) - 1)
    # the halves stay difftap.3 apart, so a column asked for nearer the axis moves out
    x0 = -(half.length + R["difftap.3"] // 2)
    if inner_x is not None:
        x0 = min(x0, inner_x - inner)
    right = make([twins.get(net, net) for net in reversed(left)])
    rows.append((half, x0))
    rows.append((right, -x0 - right.length))
    if centre:
        middle = make(list(centre))
        rows.append((middle, -middle.length // 2))
        if -middle.length // 2 - (x0 + half.length) < R["difftap.3"]:
            raise ValueError("the axis row is closer than difftap.3 to the halves")

    # gates down, source-drain columns up to the pins
    frames = []
    for row, x in rows:
        frame = Frame(cell, x, 0, flip=True)
        row.draw(frame)
        row.add_devices(cell.subckt, rail)
        frames.append(frame)

    # the gate bars joined on met1 below the rows
    gate_y = None
    xs = []
    for (row, x), frame in zip(rows, frames):
        pad = row.pads[0]
        y = frame.y(row.w + row.near_track)
        gate_y = y if gate_y is None else gate_y
        frame.box("mcon", pad.centre - CONTACT // 2, row.w + row.near_track - CONTACT // 2,
                  pad.centre + CONTACT // 2, row.w + row.near_track + CONTACT // 2)
        xs.append(x + pad.centre)
    cell.box("met1", min(xs) - VIA_PAD_LONG // 2, gate_y - GATE_TRACK // 2, max(xs) + VIA_PAD_LONG // 2,
             gate_y + GATE_TRACK // 2)
    cell.pin(gate, "met1", min(xs) - VIA_PAD // 2, gate_y - GATE_TRACK // 2, min(xs) + VIA_PAD // 2,
             gate_y + GATE_TRACK // 2)

    # implant and ring
    diffusion = cell.bbox(["diff"])
    grow = R["nsd.5a"]
    cell.box(spec["implant"], diffusion.left - grow, diffusion.bottom - grow, diffusion.right + grow,
             diffusion.top + grow)
    content = cell.bbox().enlarged(CLEARANCE, CLEARANCE)
    if ring_x is not None:
        reach = ring_x - WIDTH // 2
        if reach < max(content.right, -content.left):
            raise ValueError(f"a ring at x = {ring_x} nm cuts through the switches")
        content = kdb.Box(-reach, content.bottom, reach, content.top)
    draw_ring(cell, content, RING[type], WIDTH, rail)
    cell.ring_line = content.enlarged(WIDTH // 2, WIDTH // 2)

    # the rail's columns up to the ring, the others to a met2 pad
    top_metal = cell.ring_line.top
    cell.access = {}
    for (row, x), frame in zip(rows, frames):
        low, high = row.strip_y()
        for index, net in enumerate(row.columns):
            column = x + row.column_x(index)
            strip_top = frame.y(low)
            if net == rail:
                cell.box("met1", column - STRIP // 2, strip_top, column + STRIP // 2, top_metal)
                continue
            y = frame.y((low + high) // 2)
            via1(cell, column, y, metal1="vertical", metal2="vertical")
            cell.pin(net, "met2", column - VIA_PAD // 2, y - VIA_PAD // 2, column + VIA_PAD // 2, y + VIA_PAD // 2)
            cell.access.setdefault(net, []).append((column, y))
    cell.merge()
    return cell
