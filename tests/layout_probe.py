import klayout.db as kdb

CONNECTIONS = [
    ("poly", (66, 20)), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
    ("met1", (68, 20)), ("via1", (68, 44)), ("met2", (69, 20)),
]
LABELS = {"met1": (68, 5), "met2": (69, 5)}


def gates_by_net(path):
    """Gate rectangles (poly over diffusion) of a GDS, grouped by the label of the net that reaches them."""
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in CONNECTIONS}
    for name, spec in LABELS.items():
        text = l2n.make_text_layer(layout.layer(*spec), name + "_label")
        l2n.connect(layers[name], text)
    order = [name for name, _ in CONNECTIONS]
    for name in order:
        l2n.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    diff = kdb.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    groups = {}
    for gate in (poly & diff).each():
        box = gate.bbox()
        net = l2n.probe_net(layers["poly"], box.center().to_dtype(layout.dbu))
        groups.setdefault(net.name if net else None, []).append(box.to_dtype(layout.dbu))
    return groups


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y
