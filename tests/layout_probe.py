import klayout.db as kdb

CONNECTIONS = [
    ("poly", (66, 20)), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
    ("met1", (68, 20)), ("via1", (68, 44)), ("met2", (69, 20)),
]
LABELS = {"met1": (68, 5), "met2": (69, 5)}


class Extracted:
    """Nets of a GDS from poly and diffusion up to met2, named by the labels on met1 and met2."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(path)
        top = self.layout.top_cell()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, top, []))
        self.layers = {name: self.l2n.make_polygon_layer(self.layout.layer(*spec), name)
                       for name, spec in CONNECTIONS}
        for name, spec in LABELS.items():
            text = self.l2n.make_text_layer(self.layout.layer(*spec), name + "_label")
            self.l2n.connect(self.layers[name], text)
        order = [name for name, _ in CONNECTIONS]
        for name in order:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(order, order[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        diff = kdb.Region(top.begin_shapes_rec(self.layout.layer(65, 20)))
        poly = kdb.Region(top.begin_shapes_rec(self.layout.layer(66, 20)))
        self.gates = [gate.bbox() for gate in (poly & diff).each()]
        self.source_drain = self.l2n.make_polygon_layer(self.layout.layer(65, 20), "diff") - poly
        self.l2n.register(self.source_drain, "sd")
        self.l2n.connect(self.source_drain)
        self.l2n.connect(self.source_drain, self.layers["licon"])
        self.l2n.extract_netlist()

    def net(self, layer, box):
        net = self.l2n.probe_net(layer, box.center().to_dtype(self.layout.dbu))
        return net.name if net else None


def gates_by_net(path):
    """Gate rectangles (poly over diffusion) of a GDS, grouped by the label of the net that reaches them."""
    extracted = Extracted(path)
    groups = {}
    for box in extracted.gates:
        groups.setdefault(extracted.net(extracted.layers["poly"], box), []).append(
            box.to_dtype(extracted.layout.dbu))
    return groups


def columns_between_gates(path):
    """(left gate net, column net, right gate net) for every diffusion column that lies between two gates."""
    extracted = Extracted(path)
    found = []
    for column in extracted.source_drain.each():
        box = column.bbox()
        left = [gate for gate in extracted.gates if gate.right == box.left and gate.bottom == box.bottom]
        right = [gate for gate in extracted.gates if gate.left == box.right and gate.bottom == box.bottom]
        if left and right:
            poly = extracted.layers["poly"]
            found.append((extracted.net(poly, left[0]), extracted.net(extracted.source_drain, box),
                          extracted.net(poly, right[0])))
    return found


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y
