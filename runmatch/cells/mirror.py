from ..errors import OptionError
from ..layout import Cell, Outline
from ..netlist import Subckt
from .. import place
from .pair import _draw, _options

PORTS = ["g", "dref", "dout", "s", "b"]
NETS = {"ga": "g", "gb": "g", "da": "dref", "db": "dout"}


def Mirror(type="nfet_01v8", w=1.0, l=0.5, fingers=2, ratio=4, pattern="BBABB", dummies=1, ring="p",
           name=None, ring_width_um=0.34, outline=False):
    """A 1:ratio current mirror of equal units: reference A (dref) and output B (dout) on one gate g.

    `fingers` counts the fingers of the reference, so the output holds ratio times as many.  With
    `outline`, only its netlist and layer bounding boxes are kept."""
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise OptionError("ratio", f"{ratio!r} is not a ratio", "a whole number N of at least 1, for 1:N")
    width, length, ring_nm = _options(type, w, l, fingers, dummies, ring, ring_width_um, 1, ratio)
    rows, per_unit, parities = place.check(pattern, fingers, ratio=ratio)
    name = "mirror" if name is None else name
    cell = (Outline if outline else Cell)(name, Subckt(name, PORTS))
    _draw(cell, type, width, length, rows, per_unit, parities, dummies, ring_nm, NETS)
    return cell
