from dataclasses import dataclass

from .. import tech
from ..cells.latch import Latch
from ..cells.mirror import Mirror
from ..cells.pair import Pair
from ..devices import Row
from ..netlist import Device, Subckt

PORTS = ["clk", "inp", "inn", "qp", "qn", "vdd", "vss"]
# the comparator's structures: the nodes that each one resets to vdd with its own pfet while the clock
# is low, and whether a pfet gated by the clock joins dp and dn then. The reference study's four
# switches; the outputs alone, which leaves dp and dn to be recharged through the latch nfets to about
# vdd - V_TH; and the outputs with dp and dn equalized, so that the decision before leaves no
# difference between them
STRUCTURES = {"four_switch": (("outp", "outn", "dp", "dn"), False), "output_reset": (("outp", "outn"), False),
              "output_reset_equalized": (("outp", "outn"), True)}


def resets_x(structure):
    """Whether the structure resets dp and dn with pfets of their own."""
    return "dp" in STRUCTURES[structure][0]


@dataclass(frozen=True)
class Sizes:
    """One finger width and length and the finger count of every device of the comparator."""
    tail_w: float
    tail_l: float
    tail_fingers: int
    pair_w: float
    pair_l: float
    pair_fingers: int
    latch_w_n: float
    latch_w_p: float
    latch_l: float
    latch_fingers: int
    reset_w: float
    reset_l: float
    inverter_w_n: float
    inverter_w_p: float
    inverter_l: float

    @property
    def front(self):
        """The tail's and the pair's fields, in order."""
        return (self.tail_w, self.tail_l, self.tail_fingers, self.pair_w, self.pair_l, self.pair_fingers)

    @property
    def back(self):
        """The latch's, reset pfets' and inverters' fields, in order."""
        return (self.latch_w_n, self.latch_w_p, self.latch_l, self.latch_fingers, self.reset_w, self.reset_l,
                self.inverter_w_n, self.inverter_w_p, self.inverter_l)

    def geometry(self, role):
        """(w, l, fingers) of one role's device, as the sizer names it."""
        return {
            "tail": (self.tail_w, self.tail_l, self.tail_fingers),
            "pair": (self.pair_w, self.pair_l, self.pair_fingers),
            "latch_n": (self.latch_w_n, self.latch_l, self.latch_fingers),
            "latch_p": (self.latch_w_p, self.latch_l, self.latch_fingers),
            "reset": (self.reset_w, self.reset_l, 1),
            "inverter_n": (self.inverter_w_n, self.inverter_l, 1),
            "inverter_p": (self.inverter_w_p, self.inverter_l, 1),
        }[role]


def _single(device, w, l, gate, drain, source, bulk):
    subckt = Subckt(f"{device}_{drain}", [])
    row = Row(device, tech.nm(w), tech.nm(l), [source, drain], [gate], [(0, 0)], sources=[source])
    row.add_devices(subckt, bulk)
    return subckt


def _area(cell):
    box = cell.bbox()
    return box.width() * box.height() * 1e-6


def tail(sizes, options, outline=False):
    cell = Mirror(type="nfet_01v8", w=sizes.tail_w, l=sizes.tail_l, fingers=sizes.tail_fingers // 2, ratio=1,
                  outline=outline, **options)
    return cell.subckt, {"g": "clk", "dref": "tail", "dout": "tail", "s": "vss", "b": "vss"}, _area(cell)


def pair(sizes, options, outline=False):
    cell = Pair(type="nfet_01v8", w=sizes.pair_w, l=sizes.pair_l, fingers=sizes.pair_fingers, outline=outline,
                **options)
    return cell.subckt, {"ga": "inp", "gb": "inn", "da": "dp", "db": "dn", "s": "tail", "b": "vss"}, _area(cell)


def latch(sizes, outline=False):
    cell = Latch(w=(sizes.latch_w_n, sizes.latch_w_p), l=sizes.latch_l, fingers=sizes.latch_fingers,
                 outline=outline)
    return cell.subckt, {"p": "outp", "n": "outn", "sp": "dp", "sn": "dn", "vdd": "vdd", "b": "vss"}, _area(cell)


def reset(sizes, structure):
    """The reset pfets, one on each of the nodes that the structure resets (STRUCTURES), and where the
    structure equalizes dp and dn, one more of the same size from dp to dn; they are not drawn yet, so
    they have no area."""
    nodes, equalized = STRUCTURES[structure]
    subckt = Subckt("reset", [])
    for node in nodes:
        for device in _single("pfet_01v8", sizes.reset_w, sizes.reset_l, "clk", node, "vdd", "vdd").devices:
            subckt.devices.append(device)
    if equalized:
        subckt.devices.extend(_single("pfet_01v8", sizes.reset_w, sizes.reset_l, "clk", "dp", "dn", "vdd").devices)
    return subckt, {}, None


def inverters(sizes):
    """qp is driven from outp, the dp side, so qp rises when inp is above inn.  Not drawn yet."""
    subckt = Subckt("inverters", [])
    for out, q in (("outp", "qp"), ("outn", "qn")):
        for device, w, rail in (("nfet_01v8", sizes.inverter_w_n, "vss"), ("pfet_01v8", sizes.inverter_w_p, "vdd")):
            subckt.devices.extend(_single(device, w, sizes.inverter_l, out, q, rail, rail).devices)
    return subckt, {}, None


def parts(sizes, tail_options, pair_options, structure):
    """Every part of the comparator of the named structure (STRUCTURES) as (name, subcircuit, its
    ports' nets in the block, drawn area in um2)."""
    return [("tail", *tail(sizes, tail_options)), ("pair", *pair(sizes, pair_options)), ("latch", *latch(sizes)),
            ("reset", *reset(sizes, structure)), ("inverters", *inverters(sizes))]


def flat(name, pieces, ports=PORTS):
    """One subcircuit holding every finger of the pieces, their nets renamed to the block's; a piece's
    net that its map leaves out keeps its name where the piece has no ports, else takes the piece's name
    before it."""
    block = Subckt(name, ports)
    for part, subckt, nets, _ in pieces:
        if subckt.instances:
            raise ValueError(f"{part}: a part must hold devices only")
        for device in subckt.devices:
            renamed = [nets.get(net, net if not subckt.ports else f"{part}_{net}") for net in device.nets]
            block.devices.append(Device(f"M{len(block.devices) + 1}", device.model, renamed, device.params))
    return block

