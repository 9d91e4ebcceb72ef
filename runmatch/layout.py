import os
import re

import klayout.db as kdb

from . import tech
from .errors import OptionError

NAME_RULE = "a letter, then letters, digits and underscores"


def check_name(name):
    """Refuse a cell name that is not a plain SPICE and GDS identifier."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise OptionError("name", f"{name!r} is not a cell name", NAME_RULE)
    return name


class Cell:
    """A klayout.db cell, its labelled pins and its subcircuit."""

    def __init__(self, name, subckt=None):
        self.name = check_name(name)
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.subckt = subckt
        self.pins = {}
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            if name in tech.LAYERS:
                layer, datatype = tech.LAYERS[name]
            else:
                layer, datatype = name
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        shape = kdb.Box(left, bottom, right, top)
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def pin(self, name, layer, x0, y0, x1, y1):
        """Label a net on a metal shape of the top cell; the shape is drawn too."""
        shape = self.box(layer, x0, y0, x1, y1)
        self.top.shapes(self.layer(tech.PINS[layer])).insert(shape)
        text = kdb.Text(name, kdb.Trans(shape.center()))
        self.top.shapes(self.layer(tech.LABELS[layer])).insert(text)
        self.pins.setdefault(name, []).append((layer, shape))
        return shape

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.layer(layer)))

    def bbox(self, layers=None):
        box = kdb.Box()
        for name in layers or tech.LAYERS:
            if name in self._layers:
                box += self.region(name).bbox()
        return box

    def merge(self):
        """Merge the drawn shapes layer by layer, so each net is a few polygons."""
        for name, index in self._layers.items():
            if name in tech.LAYERS:
                region = kdb.Region(self.top.shapes(index))
                region.merge()
                self.top.shapes(index).clear()
                self.top.shapes(index).insert(region)

    def write_gds(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        temporary = f"{path}.tmp{os.getpid()}.gds"
        options = kdb.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(temporary, options)
        os.replace(temporary, path)


class Outline(Cell):
    """A cell that keeps the bounding box of every layer, its pins and its subcircuit, not its shapes.

    The sizer needs the netlist and the area of hundreds of candidate cells, and inserting their
    shapes took most of its run time.  box() returns nothing here, and the boxes are kept as
    integer edges, since a klayout box for each of a million shapes costs seconds too."""

    def __init__(self, name, subckt=None):
        self.name = check_name(name)
        self.subckt = subckt
        self.pins = {}
        self._edges = {}

    def box(self, layer, x0, y0, x1, y1):
        left, right = (x0, x1) if x0 <= x1 else (x1, x0)
        bottom, top = (y0, y1) if y0 <= y1 else (y1, y0)
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        edges = self._edges.get(layer)
        if edges is None:
            self._edges[layer] = [left, bottom, right, top]
            return
        if left < edges[0]:
            edges[0] = left
        if bottom < edges[1]:
            edges[1] = bottom
        if right > edges[2]:
            edges[2] = right
        if top > edges[3]:
            edges[3] = top

    def pin(self, name, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(tech.PINS[layer], x0, y0, x1, y1)
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        shape = kdb.Box(left, bottom, right, top)
        self.pins.setdefault(name, []).append((layer, shape))
        return shape

    def region(self, layer):
        raise TypeError(f"{self.name} is an outline and holds no shapes on {layer}")

    def bbox(self, layers=None):
        box = kdb.Box()
        for name in layers or tech.LAYERS:
            if name in self._edges:
                box += kdb.Box(*self._edges[name])
        return box

    def merge(self):
        pass

    def write_gds(self, path):
        raise TypeError(f"{self.name} is an outline and cannot be written to {path}")
