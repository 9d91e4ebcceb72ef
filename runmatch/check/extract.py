from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

# sky130A gds layer and datatype, kept apart from the generator's table so that a wrong number there is caught
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
WIRES = ("li", "met1", "met2", "met3", "met4")
STACK = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

MOS = kdb.DeviceClassMOS4Transistor


class LayoutError(Exception):
    pass


@dataclass(eq=False)
class Transistor:
    kind: str
    gate: frozenset
    diffusions: tuple
    polygon: kdb.Polygon
    area: int
    centre: tuple
    width: Fraction
    length: Fraction
    contacts: tuple
    columns: tuple
    diffusion: int = -1

    @property
    def box(self):
        return self.polygon.bbox()

    def on(self, net):
        return any(net in names for names in self.diffusions)


@dataclass(eq=False)
class Extraction:
    cell: str
    nm: Fraction
    bbox: kdb.Box
    transistors: list
    nets: set
    diffusions: list
    taps: dict
    licon: kdb.Region
    poly: kdb.Region
    errors: list = field(default_factory=list)
    # drawn area in nm2 of every labelled net on every wiring layer, summed over the pieces that carry
    # its name
    wires: dict = field(default_factory=dict)

    def to_nm(self, value):
        return value * self.nm


def centroid(polygon):
    """Area centroid of a polygon in database units, exact."""
    area = 0
    moment_x = moment_y = 0
    for piece in polygon.decompose_trapezoids():
        points = [(point.x, point.y) for point in piece.each_point()]
        twice = 0
        sum_x = sum_y = 0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            twice += cross
            sum_x += (x0 + x1) * cross
            sum_y += (y0 + y1) * cross
        if twice < 0:
            twice, sum_x, sum_y = -twice, -sum_x, -sum_y
        area += Fraction(twice, 2)
        moment_x += Fraction(sum_x, 6)
        moment_y += Fraction(sum_y, 6)
    if not area:
        raise LayoutError(f"gate {polygon} has no area")
    return moment_x / area, moment_y / area


def _read(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(str(error).splitlines()[0] if str(error) else type(error).__name__) from None
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError("no cell")
    if len(tops) > 1:
        raise LayoutError(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} holds no shapes")
    top.flatten(-1, True)
    return layout, top


def _connect(layout, top, bbox):
    """Devices and nets of a flat top cell, with the label layers that name the nets."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*spec), name + "_label") for name, spec in LABELS.items()}

    # the substrate box is inserted after the bbox is taken, so that it never moves the cell's centre line
    substrate_index = layout.insert_layer(kdb.LayerInfo("substrate"))
    top.shapes(substrate_index).insert(bbox.enlarged(1000, 1000))
    substrate = l2n.make_polygon_layer(substrate_index, "substrate_box") - layers["nwell"]
    l2n.register(substrate, "substrate")

    # device layers
    poly, diff, nwell, tap = layers["poly"], layers["diff"], layers["nwell"], layers["tap"]
    source_drain = diff - poly
    nmos_gate = poly & diff & layers["nsdm"] - nwell
    pmos_gate = poly & diff & layers["psdm"] & nwell
    p_tap = tap & layers["psdm"] - nwell
    n_tap = tap & layers["nsdm"] & nwell
    for region, name in ((source_drain, "sd"), (nmos_gate, "nmos_gate"), (pmos_gate, "pmos_gate"),
                         (p_tap, "p_tap"), (n_tap, "n_tap")):
        l2n.register(region, name)
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("nmos"),
                        {"SD": source_drain, "G": nmos_gate, "P": poly, "W": substrate})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("pmos"),
                        {"SD": source_drain, "G": pmos_gate, "P": poly, "W": nwell})

    # conductors
    for conductor in [source_drain, tap, poly, substrate, nwell] + [layers[name] for name in STACK]:
        l2n.connect(conductor)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for below in (source_drain, tap, poly):
        l2n.connect(below, layers["licon"])
    l2n.connect(substrate, p_tap)
    l2n.connect(nwell, n_tap)
    for implanted in (p_tap, n_tap):
        l2n.connect(implanted, tap)
    for name, text in labels.items():
        l2n.connect(layers[name], text)

    l2n.extract_netlist()
    return l2n, labels


def _wires(l2n, circuit, labels):
    wires = {}
    for net in circuit.each_net():
        found = set()
        for text in labels.values():
            found |= {label.string for label in l2n.texts_of_net(net, l2n.layer_of(text)).each()}
        for name in found:
            areas = wires.setdefault(name, dict.fromkeys(WIRES, 0))
            for layer in WIRES:
                areas[layer] += l2n.shapes_of_net(net, l2n.layer_by_name(layer), True).area()
    return wires


def _transistors(l2n, circuit, labels, licon, scale, errors):
    # a net that carries two labels answers to both names
    names = {}
    for net in circuit.each_net():
        found = set()
        for text in labels.values():
            found |= {label.string for label in l2n.texts_of_net(net, l2n.layer_of(text)).each()}
        names[net.cluster_id] = frozenset(found)

    def named(device, terminal):
        net = device.net_for_terminal(terminal)
        return names.get(net.cluster_id, frozenset()) if net else frozenset()

    terminals = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            terminals.setdefault(reference.device().id(), {})[reference.terminal_id()] = reference

    def shapes(device, terminal):
        region = kdb.Region()
        for found in l2n.shapes_of_terminal(terminals[device.id()][terminal]).values():
            region += found
        return region

    transistors = []
    for device in circuit.each_device():
        polygons = list(shapes(device, MOS.TERMINAL_G).merged().each())
        if len(polygons) != 1:
            errors.append(f"device {device.expanded_name()} has {len(polygons)} gate polygons")
            continue
        polygon = polygons[0]
        # the extractor's W in um is a sum of edge lengths, so two decimals of a nm hold it exactly
        width = Fraction(round(device.parameter("W") * 100000), 100)
        length = polygon.area() * scale * scale / width
        columns = tuple(shapes(device, terminal) for terminal in (MOS.TERMINAL_S, MOS.TERMINAL_D))
        transistors.append(Transistor(
            kind=device.device_class().name,
            gate=named(device, MOS.TERMINAL_G),
            diffusions=(named(device, MOS.TERMINAL_S), named(device, MOS.TERMINAL_D)),
            polygon=polygon,
            area=polygon.area(),
            centre=centroid(polygon),
            width=width,
            length=length,
            contacts=tuple(licon.interacting(column).count() for column in columns),
            columns=tuple(column.bbox() for column in columns),
        ))
    return transistors, set().union(*names.values())


def read(path):
    """Devices, nets, diffusions and taps of one GDS, from the layout alone."""
    layout, top = _read(path)
    bbox = top.bbox()
    flat = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
    # a contact ties nothing unless li covers it, so only covered contacts are counted
    licon = flat["licon"].merged().inside(flat["li"].merged())
    scale = Fraction(repr(layout.dbu)) * 1000

    l2n, labels = _connect(layout, top, bbox)
    errors = [str(error) for error in l2n.each_error()]
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutError(f"no circuit for top cell {top.name}")
    transistors, nets = _transistors(l2n, circuit, labels, licon, scale, errors)
    wires = _wires(l2n, circuit, labels)

    diffusions = list(flat["diff"].merged().each())
    for transistor in transistors:
        point = transistor.box.center()
        inside = [index for index, polygon in enumerate(diffusions) if polygon.inside(point)]
        if not inside:
            gate = kdb.Region(transistor.polygon)
            inside = [index for index, polygon in enumerate(diffusions)
                      if not (kdb.Region(polygon) & gate).is_empty()]
        transistor.diffusion = inside[0]

    taps = {
        "p": (flat["tap"] & flat["psdm"] - flat["nwell"]).merged(),
        "n": (flat["tap"] & flat["nsdm"] & flat["nwell"]).merged(),
    }
    return Extraction(
        cell=top.name,
        nm=scale,
        bbox=bbox,
        transistors=transistors,
        nets=nets,
        diffusions=diffusions,
        taps=taps,
        licon=licon,
        poly=flat["poly"].merged(),
        errors=errors,
        wires=wires,
    )
