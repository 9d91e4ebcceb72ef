import bisect
import itertools
import math
from dataclasses import asdict, dataclass

from .. import tech
from ..blocks import strongarm as block
from .devtable import TYPICAL, DevTableError, junction

# nets whose charge the model counts; the supplies and inputs hold still
NODES = ("dp", "dn", "outp", "outn", "qp", "qn", "tail")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """The model's figures at one corner and temperature, times in s."""
    corner: str
    temp: float
    i_bias: float
    gm: float
    v_thn: float
    v_thp: float
    c_x: float
    c_out: float
    c_q: float
    t_tail: float
    t_o: float
    dv_o: float
    t_latch: float
    t_inverter: float

    @property
    def delay(self):
        return total_delay(self.t_tail, self.t_o, self.t_latch, self.t_inverter)


def total_delay(t_tail, t_o, t_latch, t_inverter):
    return t_tail + t_o + t_latch + t_inverter


# ---- the reference study's delay model

def integration_time(c_x, c_out, v_thn, v_thp, i_bias, q_kick=0.0):
    """t_o = t_o1 + t_o2: dp falls by V_THN, then outp by |V_THP|, both at the branch current.

    Once the latch nfet conducts, dp falls with outp, so the branch current discharges C_X and C_out
    together in t_o2.  The study's form, 2 C_L V_TH / I_bias for equal nodes and thresholds, counts
    outp alone there.  q_kick is the charge that the pair's channel draws from dp as it turns on,
    which lifts dp above vdd before it falls, and the study's model leaves it out too."""
    return (c_x * v_thn + q_kick + (c_x + c_out) * v_thp) / i_bias


def tail_time(charge, i_tail):
    """The tail pulling its node down from the reset level to the operating point."""
    return max(charge, 0.0) / i_tail


def output_difference(gm, dvin, v_thn, v_thp, i_bias):
    """Output difference built by the pair during t_o: gm dvin over each node's capacitance, for the
    times above."""
    return gm * dvin * (v_thn + v_thp) / i_bias


def regeneration_time(c_out, g_m, vdd, dv_o):
    if dv_o >= vdd / 2:
        return 0.0
    return c_out / g_m * math.log((vdd / 2) / dv_o)


def inverter_time(c_q, vdd, i_on, t_input=0.0):
    """The output inverter's pfet charging its load to vdd/2 at its saturation current, joined in
    quadrature with half the input's 10-90% transition time t_input, the usual approximation for a
    slow input: sqrt(t_step^2 + (t_input / 2)^2)."""
    return math.hypot(c_q * (vdd / 2) / i_on, t_input / 2)


def output_fall_time(c_x, c_out, vdd, i_bias):
    """10-90% fall of the losing output: the branch current discharges outp and dp together."""
    return 0.8 * vdd * (c_x + c_out) / i_bias


def series_current(tail_curve, pair_curve, tail_fingers, pair_fingers):
    """Tail node voltage and branch current where the tail carries what both pair devices draw.

    Curves are (tail node voltage, current of one finger) on one grid."""
    previous = None
    for (vx, tail_id), (_, pair_id) in zip(tail_curve, pair_curve):
        excess = tail_fingers * tail_id - 2 * pair_fingers * pair_id
        if excess >= 0:
            if previous is None:
                return vx, pair_fingers * pair_id
            vx0, excess0, pair0 = previous
            share = -excess0 / (excess - excess0)
            return vx0 + share * (vx - vx0), pair_fingers * (pair0 + share * (pair_id - pair0))
        previous = vx, excess, pair_id
    raise SizingError(f"the tail and the pair find no common current up to {tail_curve[-1][0]:g} V on the tail node")


def interpolate(curve, x):
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise SizingError(f"{x:g} V lies outside the table's sweep")


def joined_offset(pair, latch, gain):
    return math.sqrt(pair ** 2 + (latch / gain) ** 2)


# ---- the threshold's mismatch: one law a device, fitted over every sampled geometry

LAW_TERMS = ("1", "1/L", "1/W", "1/(W L)")


def _terms(w, l):
    return (1.0, 1.0 / l, 1.0 / w, 1.0 / (w * l))


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small square system."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise SizingError("the mismatch law's geometries do not fix its four terms")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            share = rows[index][column] / rows[column][column]
            rows[index] = [a - share * b for a, b in zip(rows[index], rows[column])]
    result = [0.0] * size
    for index in reversed(range(size)):
        result[index] = (rows[index][size] - sum(rows[index][k] * result[k] for k in range(index + 1, size))) \
            / rows[index][index]
    return result


def mismatch_law(samples):
    """Coefficients of sigma sqrt(W L) = a0 + a1/L + a2/W + a3/(W L), by least squares over
    (w, l, sigma) with each point weighted by the inverse of its own size, since every sampled sigma
    carries the same relative error: Pelgrom's area law with terms for the narrow and short edges.

    The table's figure of one geometry is the spread of 256 samples, about 4.4% (one sigma) off; a
    sizer that takes each geometry's own figure picks the geometries whose draw came out low.  The
    law pools every geometry of the device."""
    if len(samples) < len(LAW_TERMS):
        raise SizingError(f"{len(samples)} sampled geometries cannot fix a law of {len(LAW_TERMS)} terms")
    normal = [[0.0] * len(LAW_TERMS) for _ in LAW_TERMS]
    right = [0.0] * len(LAW_TERMS)
    for w, l, sigma in samples:
        target = sigma * math.sqrt(w * l)
        terms = [term / target for term in _terms(w, l)]
        for i, a in enumerate(terms):
            right[i] += a
            for j, b in enumerate(terms):
                normal[i][j] += a * b
    return tuple(_solve(normal, right))


def law_sigma(law, w, l):
    return sum(a * term for a, term in zip(law, _terms(w, l))) / math.sqrt(w * l)


def worst(points):
    """The point of largest delay; the first of equal ones."""
    if not points:
        raise SizingError("no point to pick the worst of")
    found = points[0]
    for point in points[1:]:
        if point.delay > found.delay:
            found = point
    return found


# ---- parts measured on the drawn netlists

def _terminals(subckt, nets):
    """What the drawn fingers put on the counted nodes, by finger geometry: junction width, area and
    perimeter beyond the width, drain and source terminals, gates, and gates on the clock."""
    models = {entry["model"]: name for name, entry in tech.MOS.items()}
    found = {}
    for device in subckt.devices:
        w, l = device.params["W"], device.params["L"]
        entry = found.setdefault((models[device.model], w, l), {"junction": {}, "gates": {}, "clock": 0})
        drain, gate, source, _ = (nets.get(net, net) for net in device.nets)
        for net, area, perimeter in ((drain, device.params["AD"], device.params["PD"]),
                                     (source, device.params["AS"], device.params["PS"])):
            if net in NODES:
                sums = entry["junction"].setdefault(net, [0, 0.0, 0.0, 0.0])
                sums[0] += 1
                sums[1] += w
                sums[2] += area
                sums[3] += max(perimeter - w, 0.0)
        if gate in NODES:
            entry["gates"][gate] = entry["gates"].get(gate, 0) + 1
        if gate == "clk":
            entry["clock"] += 1
    return found


def _charges(terminals, table, corner, temp):
    """Capacitance on every counted node and the charge of one clock rise, at one point."""
    nodes = dict.fromkeys(NODES, 0.0)
    clock = 0.0
    for (kind, w, l), entry in terminals.items():
        cj = table.junction(kind, corner, temp)
        cov = table.value(kind, w, l, corner, temp, "cov")
        for net, (count, width, area, perimeter) in entry["junction"].items():
            nodes[net] += cj["cj_w"] * width + cj["cj_area"] * area + cj["cj_perim"] * perimeter + cov * count
        for net, count in entry["gates"].items():
            nodes[net] += count * table.value(kind, w, l, corner, temp, "cgg_mid")
        if entry["clock"]:
            clock += entry["clock"] * table.value(kind, w, l, corner, temp, "q_swing")
    return nodes, clock


@dataclass(frozen=True)
class Front:
    """Tail and pair at one point: branch current and pair gm, full and with a quarter of the tail,
    and what they put on the counted nodes and the clock."""
    i_bias: float
    gm: float
    q_kick: float
    t_tail: float
    quarter_i_bias: float
    quarter_gm: float
    quarter_q_kick: float
    quarter_t_tail: float
    q_channel: float
    v_th: float
    nodes: dict
    clock: float


@dataclass(frozen=True)
class Back:
    """Latch, reset pfets and inverters at one point."""
    v_thn: float
    v_thp: float
    g_m: float
    i_on: float
    q_channel: float
    nodes: dict
    clock: float


class _Points(dict):
    """A candidate's figures by point, each worked out when it is first read."""

    def __init__(self, points, work):
        super().__init__()
        self.points = points
        self.work = work

    def __missing__(self, point):
        if point not in self.points:
            raise KeyError(point)
        self[point] = figures = self.work(point)
        return figures


@dataclass(frozen=True)
class FrontCharge:
    """What the tail and pair put on the counted nodes and the clock at one point, and the pair's
    threshold, the tail node's reset level and the pair's channel charge."""
    v_th: float
    reset: float
    q_channel: float
    nodes: dict
    clock: float


class Model:
    """The delay, energy and offset model over the spec's candidates, on one device table.

    Figures of the tail and pair (the front) and of the latch, reset pfets and inverters (the back)
    are worked out once for each of their candidates and joined for every candidate pair.  Each
    candidate's figures at a point are worked out when first read, since the energy ranks every
    candidate at tt and 27 C alone and few are ever read at the other points."""

    def __init__(self, spec, table):
        self.spec = spec
        self.table = table
        self.vdd = spec.conditions["vdd"]
        self.points = spec.points
        self.options = {role: dict(spec.roles[role].options) for role in ("tail", "pair")}
        self.parts = {}
        self.areas = {}
        self.charges = {}
        self.fronts = {}
        self.backs = {}
        self.laws = {}
        self.figures = {}
        self.curves = {}

    def _value(self, role, geometry, point, quantity):
        w, l, _ = geometry
        key = (role, w, l, point, quantity)
        if key not in self.figures:
            self.figures[key] = self.table.value(self.spec.roles[role].device, w, l, *point, quantity)
        return self.figures[key]

    def _curve(self, role, geometry, point, name):
        w, l, _ = geometry
        key = (role, w, l, point, name)
        if key not in self.curves:
            self.curves[key] = self.table.curve(self.spec.roles[role].device, w, l, *point, name)
        return self.curves[key]

    def _part(self, name, sizes, key):
        """One part's charges by point; the tail, pair and latch cells are measured as outlines."""
        if (name, key) not in self.parts:
            built = {"tail": lambda: block.tail(sizes, self.options["tail"], outline=True),
                     "pair": lambda: block.pair(sizes, self.options["pair"], outline=True),
                     "latch": lambda: block.latch(sizes, outline=True),
                     "reset": lambda: block.reset(sizes, self.spec.structure),
                     "inverters": lambda: block.inverters(sizes)}[name]
            subckt, nets, area = built()
            terminals = _terminals(subckt, nets)
            self.parts[(name, key)] = _Points(self.points, lambda point: _charges(terminals, self.table, *point))
            self.areas[(name, key)] = area or 0.0
        return self.parts[(name, key)]

    def measured(self, name):
        """How many cells of one part were measured."""
        return sum(1 for part, _ in self.parts if part == name)

    def front_area(self, sizes):
        self._front_parts(sizes)
        return self.areas[("tail", sizes.front[:3])] + self.areas[("pair", sizes.front[3:])]

    def area(self, sizes):
        """Bounding boxes of the drawn tail, pair and latch cells, um2."""
        self._back_parts(sizes)
        return self.front_area(sizes) + self.areas[("latch", sizes.back[:4])]

    @staticmethod
    def _drawn(parts, point):
        nodes = dict.fromkeys(NODES, 0.0)
        clock = 0.0
        for part in parts:
            part_nodes, part_clock = part[point]
            for net, value in part_nodes.items():
                nodes[net] += value
            clock += part_clock
        return nodes, clock

    def _front_parts(self, sizes):
        key = sizes.front
        return [self._part("tail", sizes, key[:3]), self._part("pair", sizes, key[3:])]

    def _back_parts(self, sizes):
        key = sizes.back
        return [self._part("latch", sizes, key[:4]), self._part("reset", sizes, key[4:6]),
                self._part("inverters", sizes, key[6:])]

    def front_charge(self, sizes, point):
        key = (sizes.front, point)
        if key not in self.charges:
            nodes, clock = self._drawn(self._front_parts(sizes), point)
            pair = sizes.geometry("pair")
            tail = self._curve("tail", sizes.geometry("tail"), point, "id_tail")
            drain = self._curve("pair", pair, point, "qd_pair")
            source = self._curve("pair", pair, point, "qs_pair")
            v_th = self._value("pair", pair, point, "vth")

            # the pair leaves the tail node near vcm - V_TH in reset
            reset = min(max(self.spec.conditions["vcm"] - v_th, tail[0][0]), tail[-1][0])
            on = self._value("pair", pair, point, "qd_pair_on") + self._value("pair", pair, point, "qs_pair_on")
            q_channel = 2 * sizes.pair_fingers * (on - interpolate(drain, reset) - interpolate(source, reset))
            self.charges[key] = FrontCharge(v_th, reset, q_channel, nodes, clock)
        return self.charges[key]

    def _front_at(self, sizes, point):
        charge = self.front_charge(sizes, point)
        tail_fingers, pair_fingers = sizes.tail_fingers, sizes.pair_fingers
        pair = sizes.geometry("pair")
        tail = self._curve("tail", sizes.geometry("tail"), point, "id_tail")
        pair_id = self._curve("pair", pair, point, "id_pair")
        pair_gm = self._curve("pair", pair, point, "gm_pair")
        drain = self._curve("pair", pair, point, "qd_pair")
        source = self._curve("pair", pair, point, "qs_pair")
        reset = charge.reset

        def settle(fingers):
            vx, i_bias = series_current(tail, pair_id, fingers, pair_fingers)
            q_kick = pair_fingers * (interpolate(drain, vx) - interpolate(drain, reset))
            q_tail = (2 * pair_fingers * (interpolate(source, vx) - interpolate(source, reset))
                      + charge.nodes["tail"] * (reset - vx))
            i_tail = fingers * interpolate(tail, (reset + vx) / 2)
            return i_bias, pair_fingers * interpolate(pair_gm, vx), q_kick, tail_time(q_tail, i_tail)

        return Front(*settle(tail_fingers), *settle(tail_fingers / 4), charge.q_channel, charge.v_th, charge.nodes,
                     charge.clock)

    def front(self, sizes):
        key = sizes.front
        if key not in self.fronts:
            self._front_parts(sizes)
            self.fronts[key] = _Points(self.points, lambda point: self._front_at(sizes, point))
        return self.fronts[key]

    def _back_at(self, sizes, point):
        nodes, clock = self._drawn(self._back_parts(sizes), point)
        latch_n, latch_p = sizes.geometry("latch_n"), sizes.geometry("latch_p")
        g_m = sizes.latch_fingers * (self._value("latch_n", latch_n, point, "gm_mid")
                                     + self._value("latch_p", latch_p, point, "gm_mid"))
        return Back(self._value("latch_n", latch_n, point, "vth"), self._value("latch_p", latch_p, point, "vth"), g_m,
                    self._value("inverter_p", sizes.geometry("inverter_p"), point, "id_on"),
                    sizes.latch_fingers * self._value("latch_n", latch_n, point, "q_channel"), nodes, clock)

    def back(self, sizes):
        key = sizes.back
        if key not in self.backs:
            self._back_parts(sizes)
            self.backs[key] = _Points(self.points, lambda point: self._back_at(sizes, point))
        return self.backs[key]

    @property
    def resets_x(self):
        """Whether dp and dn have their own reset pfets (the four-switch structure)."""
        return block.resets_x(self.spec.structure)

    def first_phase(self, v_thn):
        """How far dp falls alone before the latch nfet conducts: V_THN when dp starts at vdd, nothing
        when it starts at vdd - V_THN, where the latch nfet left it without a reset pfet of its own."""
        return v_thn if self.resets_x else 0.0

    def x_swing(self, v_thn):
        """How far dp and dn are recharged every cycle: from near 0 V to vdd with their own reset
        pfets, or to vdd - V_THN through the latch nfets without them."""
        return self.vdd if self.resets_x else max(self.vdd - v_thn, 0.0)

    def _times(self, front, back, quarter=False):
        conditions = self.spec.conditions
        i_bias, gm, q_kick, t_tail = ((front.quarter_i_bias, front.quarter_gm, front.quarter_q_kick,
                                       front.quarter_t_tail) if quarter else
                                      (front.i_bias, front.gm, front.q_kick, front.t_tail))
        c_x = max(front.nodes["dp"] + back.nodes["dp"], front.nodes["dn"] + back.nodes["dn"])
        c_out = max(back.nodes["outp"], back.nodes["outn"])
        c_q = max(back.nodes["qp"], back.nodes["qn"]) + conditions["load_ff"] * 1e-15
        first = self.first_phase(back.v_thn)
        t_o = integration_time(c_x, c_out, first, back.v_thp, i_bias, q_kick)
        dv_o = output_difference(gm, conditions["dvin"], first, back.v_thp, i_bias)
        return (i_bias, gm, c_x, c_out, c_q, t_tail, t_o, dv_o, regeneration_time(c_out, back.g_m, self.vdd, dv_o),
                inverter_time(c_q, self.vdd, back.i_on, output_fall_time(c_x, c_out, self.vdd, i_bias)))

    def join(self, front, back, point, quarter=False):
        i_bias, gm, c_x, c_out, c_q, t_tail, t_o, dv_o, t_latch, t_inverter = self._times(front, back, quarter)
        return Point(point[0], point[1], i_bias, gm, back.v_thn, back.v_thp, c_x, c_out, c_q, t_tail, t_o, dv_o,
                     t_latch, t_inverter)

    def delay(self, front, back, quarter=False):
        """The delay of join(front, back, point, quarter), without the rest of its figures."""
        _, _, _, _, _, t_tail, t_o, _, t_latch, t_inverter = self._times(front, back, quarter)
        return total_delay(t_tail, t_o, t_latch, t_inverter)

    def point(self, sizes, point, quarter=False):
        return self.join(self.front(sizes)[point], self.back(sizes)[point], point, quarter)

    def energy(self, sizes, point=TYPICAL):
        """Energy of one comparison, J; the specification states it at tt and 27 C."""
        return self.front_energy(sizes, point) + self.back_energy(sizes, point)

    def front_energy(self, sizes, point=TYPICAL):
        """The tail and pair's share: their part of dp and dn recharged from vdd, the tail node from
        vcm - V_TH, the pair's channel emptied into dp, dn and the tail node, and the tail's gate
        charge drawn by the clock from its driver's supply.  Without reset pfets on dp and dn, the
        pair's own threshold stands in for the latch nfet's in their swing, so that this share does
        not depend on the latch that the search joins it with."""
        front = self.front_charge(sizes, point)
        vdd = self.vdd
        tail_swing = max(self.spec.conditions["vcm"] - front.v_th, 0.0)
        supply = (self.x_swing(front.v_th) * (front.nodes["dp"] + front.nodes["dn"])
                  + tail_swing * front.nodes["tail"] + front.q_channel)
        return vdd * (supply + front.clock)

    def back_energy(self, sizes, point=TYPICAL):
        """The rest: its part of dp and dn, the falling output and the rising q recharged from vdd,
        the other output recharged from one |V_THP| below, the channel of the latch nfet left on,
        and the reset gates and the clock route."""
        conditions = self.spec.conditions
        back = self.back(sizes)[point]
        vdd = self.vdd
        nodes = back.nodes
        supply = (self.x_swing(back.v_thn) * (nodes["dp"] + nodes["dn"]) + vdd * max(nodes["outp"], nodes["outn"])
                  + back.v_thp * min(nodes["outp"], nodes["outn"])
                  + vdd * (max(nodes["qp"], nodes["qn"]) + conditions["load_ff"] * 1e-15)
                  + back.q_channel)
        clock = back.clock + conditions["clock_route_ff"] * 1e-15 * vdd
        return vdd * (supply + clock)

    def law(self, device, quantity, point=TYPICAL):
        """The mismatch law of a device at one point, fitted over every geometry that the table sampled."""
        key = (device, quantity, point)
        if key not in self.laws:
            self.laws[key] = mismatch_law(self.table.geometries(device, *point, quantity))
        return self.laws[key]

    def finger_offset(self, role, geometry, quantity, point=TYPICAL):
        """One finger's threshold mismatch sigma, V, from its device's law."""
        w, l, _ = geometry
        return law_sigma(self.law(self.spec.roles[role].device, quantity, point), w, l)

    def pair_offset(self, sizes, point=TYPICAL):
        """The pair's offset sigma, V: two devices of pair_fingers fingers each."""
        return math.sqrt(2 / sizes.pair_fingers) * self.finger_offset("pair", sizes.geometry("pair"),
                                                                      "sigma_vos_pair", point)

    def latch_offset(self, sizes, point=TYPICAL):
        """The latch's offset sigma at its own input, V: its cross-coupled nfets.  The pfets' mismatch
        alone moved the offset bench by 0.02 mV over 200 samples at two sizings, under its 39 uV
        bracket, most likely because they turn on only once the nfets have pulled one output down."""
        latch_n = self.finger_offset("latch_n", sizes.geometry("latch_n"), "sigma_vos_mid", point)
        return math.sqrt(2 / sizes.latch_fingers) * latch_n

    def gain(self, front, back):
        """The pair's gain before the latch, output difference over input difference, from the front's
        and the back's figures at one point, times the factor that the latch's share measured on the
        comparator gives; the study's form of the output difference alone refers the latch's mismatch
        through too much gain."""
        dvin = self.spec.conditions["dvin"]
        return (output_difference(front.gm, dvin, self.first_phase(back.v_thn), back.v_thp, front.i_bias) / dvin
                * self.spec.targets["latch_gain_factor"])

    def offsets(self, sizes):
        """{point: (the pair's sigma, the latch's referred to the input)}, V.  The offset row binds at
        every point, and when hot the pair's gm/I and thresholds fall, so the latch's share grows."""
        front, back = self.front(sizes), self.back(sizes)
        return {point: (self.pair_offset(sizes, point),
                        self.latch_offset(sizes, point) / self.gain(front[point], back[point]))
                for point in self.points}

    def offset(self, sizes):
        """Input-referred offset sigma, V, at its highest point."""
        return max(math.hypot(*parts) for parts in self.offsets(sizes).values())

    def predict(self, sizes):
        points = [self.point(sizes, point) for point in self.spec.points]
        quarter = [self.point(sizes, point, quarter=True) for point in self.spec.points]
        route = self.vdd ** 2 * self.spec.conditions["clock_route_ff"] * 1e-15
        energies = {point: self.energy(sizes, point) for point in self.spec.points}
        return Prediction(sizes, points, quarter, self.energy(sizes), self.offsets(sizes), self.area(sizes),
                          self.spec.targets["extraction_ratio"], energies, route)


@dataclass
class Prediction:
    sizes: block.Sizes
    points: list
    quarter: list
    energy: float
    offsets: dict                # {point: (the pair's sigma, the latch's referred to the input)}, V
    area: float
    ratio: float
    energies: dict
    route: float

    @property
    def offset_point(self):
        """The point of highest offset; the first of equal ones."""
        found = None
        for point, parts in self.offsets.items():
            if found is None or math.hypot(*parts) > math.hypot(*self.offsets[found]):
                found = point
        return found

    @property
    def offset_parts(self):
        return self.offsets[self.offset_point]

    @property
    def offset(self):
        """Input-referred offset sigma, V, of the two parts at the highest point."""
        return math.hypot(*self.offset_parts)

    @property
    def worst(self):
        return worst(self.points)

    @property
    def quarter_worst(self):
        return worst(self.quarter)

    def as_dict(self, targets):
        def times(point):
            return {"corner": point.corner, "temp_c": point.temp, "t_tail_ns": point.t_tail * 1e9,
                    "t_o_ns": point.t_o * 1e9,
                    "t_latch_ns": point.t_latch * 1e9, "t_inverter_ns": point.t_inverter * 1e9,
                    "delay_ns": point.delay * 1e9, "i_bias_ua": point.i_bias * 1e6, "gm_us": point.gm * 1e6,
                    "c_x_ff": point.c_x * 1e15, "c_out_ff": point.c_out * 1e15, "dv_o_mv": point.dv_o * 1e3}

        def energies(point):
            energy = self.energies[(point.corner, point.temp)]
            return {"energy_fj": energy * 1e15, "schematic_energy_fj": (energy - self.route) * 1e15}

        worst_point, quarter_point = self.worst, self.quarter_worst
        return {
            "sizes": asdict(self.sizes),
            "targets": dict(targets),
            "points": [{**times(point), **energies(point)} for point in self.points],
            "clock_route_fj": self.route * 1e15,
            "worst": {"corner": worst_point.corner, "temp_c": worst_point.temp,
                      "delay_ns": worst_point.delay * 1e9, "extracted_ns": worst_point.delay * self.ratio * 1e9},
            "energy_fj": self.energy * 1e15,
            "energy_target_met": self.energy * 1e15 <= targets["energy_fj"],
            "offset_mv": self.offset * 1e3,
            "offset_pair_mv": self.offset_parts[0] * 1e3,
            "offset_latch_mv": self.offset_parts[1] * 1e3,
            "offset_corner": self.offset_point[0],
            "offset_temp_c": self.offset_point[1],
            "offsets": [{"corner": corner, "temp_c": temp, "offset_mv": math.hypot(pair, latch) * 1e3,
                         "pair_mv": pair * 1e3, "latch_mv": latch * 1e3}
                        for (corner, temp), (pair, latch) in self.offsets.items()],
            "primitives_area_um2": self.area,
            "quarter_tail": {"points": [times(point) for point in self.quarter],
                             "corner": quarter_point.corner, "temp_c": quarter_point.temp,
                             "delay_ns": quarter_point.delay * 1e9,
                             "extracted_ns": quarter_point.delay * self.ratio * 1e9,
                             "over_limit": quarter_point.delay * 1e9 > targets["quarter_tail_ns"],
                             "extracted_over_limit": quarter_point.delay * self.ratio * 1e9 > targets["quarter_tail_ns"]},
        }


def refuse(prediction, targets):
    """Reasons why a prediction misses a design target; empty when it meets them all.  Energy is
    what the sizer minimizes, so its target is reported beside the prediction and refuses nothing.
    The quarter-tail fault must break the delay row where signoff judges it, on the extracted comparator
    now that it is drawn, so a candidate whose predicted quarter-tail worst delay times the extraction
    ratio is under the row's limit times the margin is refused: the model read that delay longer than
    the schematic did (Energy study, Candidates)."""
    reasons = []
    worst_point = prediction.worst
    extracted = worst_point.delay * targets["extraction_ratio"] * 1e9
    if extracted > targets["delay_ns"]:
        reasons.append(f"worst delay {worst_point.delay * 1e9:.3f} ns at {worst_point.corner} {worst_point.temp:g} C, "
                       f"{extracted:.3f} ns after extraction, is over {targets['delay_ns']:g} ns")
    if prediction.offset * 1e3 > targets["offset_mv"]:
        reasons.append(f"offset sigma {prediction.offset * 1e3:.2f} mV is over {targets['offset_mv']:g} mV")
    quarter_point = prediction.quarter_worst
    quarter_extracted = quarter_point.delay * targets["extraction_ratio"] * 1e9
    if quarter_extracted < targets["quarter_tail_ns"] * targets["quarter_tail_margin"]:
        reasons.append(f"quarter-tail worst delay {quarter_point.delay * 1e9:.3f} ns at {quarter_point.corner} "
                       f"{quarter_point.temp:g} C, {quarter_extracted:.3f} ns after extraction, is under "
                       f"{targets['quarter_tail_margin']:g} times the {targets['quarter_tail_ns']:g} ns that the "
                       "quarter-tail fault must break")
    if prediction.area > targets["primitives_area_um2"]:
        reasons.append(f"tail, pair and latch cells of {prediction.area:.0f} um2 are over "
                       f"{targets['primitives_area_um2']:g} um2")
    return reasons


def fronts(spec):
    """Tail and pair candidates, as the first fields of Sizes."""
    tail, pair = spec.roles["tail"], spec.roles["pair"]
    return list(itertools.product(tail.widths, tail.lengths, tail.fingers, pair.widths, pair.lengths, pair.fingers))


def backs(spec):
    """Latch, reset and inverter candidates, as the last fields of Sizes."""
    roles = spec.roles
    return [(w_n, w_p, l, fingers, reset_w, reset_l, inverter_w_n, inverter_w_p, inverter_l)
            for w_n, w_p, l, fingers, reset_w, reset_l, inverter_w_n, inverter_w_p, inverter_l in itertools.product(
                roles["latch_n"].widths, roles["latch_p"].widths, roles["latch_n"].lengths, roles["latch_n"].fingers,
                roles["reset"].widths, roles["reset"].lengths, roles["inverter_n"].widths,
                roles["inverter_p"].widths, roles["inverter_n"].lengths)]


def size(spec, table, progress=None):
    """The candidate of least predicted energy that meets every design target.

    Energy is the sum of a front and a back share, so fronts are taken in order of their share and
    each is joined with the backs in order of theirs; the first that meets the targets is the best
    for that front, and the search stops once no front can beat the best found.  `progress`, when
    given, is called with one line at each stage."""
    try:
        table.check(spec)
    except DevTableError as error:
        raise SizingError(str(error)) from None
    report = progress or (lambda line: None)
    model = Model(spec, table)
    targets = spec.targets
    limit = targets["delay_ns"] * 1e-9 / targets["extraction_ratio"]
    quarter_limit = targets["quarter_tail_ns"] * targets["quarter_tail_margin"] * 1e-9 / targets["extraction_ratio"]
    area_limit, offset_limit = targets["primitives_area_um2"], targets["offset_mv"] * 1e-3
    front_list, back_list = fronts(spec), backs(spec)
    candidates = len(front_list) * len(back_list)

    # each share once, with any candidate of the other side
    backs_sized = {back: block.Sizes(*front_list[0], *back) for back in back_list}
    back_energy = {back: model.back_energy(sizes) for back, sizes in backs_sized.items()}
    back_area = {back: model.area(sizes) - model.front_area(sizes) for back, sizes in backs_sized.items()}
    points = list(spec.points)
    latch_offset = {back: {point: model.latch_offset(sizes, point) for point in points}
                    for back, sizes in backs_sized.items()}
    back_list.sort(key=back_energy.get)
    fronts_sized = {front: block.Sizes(*front, *back_list[0]) for front in front_list}
    front_energy = {front: model.front_energy(sizes) for front, sizes in fronts_sized.items()}
    front_list.sort(key=front_energy.get)
    report(f"measured {model.measured('tail')} tail, {model.measured('pair')} pair and "
           f"{model.measured('latch')} latch cells")
    report(f"ranked {len(front_list)} fronts and {len(back_list)} backs by their energy at "
           f"{TYPICAL[0]} {TYPICAL[1]:g} C")

    # backs in energy order, with the latch's offset over its thresholds at every point
    rows = []
    for back in back_list:
        figures = model.back(backs_sized[back])
        ratios = {}
        for point in points:
            thresholds = model.first_phase(figures[point].v_thn) + figures[point].v_thp
            ratio = latch_offset[back][point] / thresholds if thresholds > 0 else -math.inf
            ratios[point] = ratio if ratio == ratio else -math.inf
        rows.append((back, back_area[back], latch_offset[back], figures, ratios))
    shares = [back_energy[back] for back in back_list]

    # the offset ratio's bound is loosened by 1e-9 of the limit squared, far past any rounding, so it
    # passes every back that the full expression below passes; the offset is judged at every point
    best, chosen, searched = math.inf, None, 0
    for front in front_list:
        sizes = fronts_sized[front]
        energy = front_energy[front]
        if energy + shares[0] >= best:
            break
        stop = bisect.bisect_left(shares, True, key=lambda share: energy + share >= best)
        pair_offset = {point: model.pair_offset(sizes, point) for point in points}
        front_area = model.front_area(sizes)
        if max(pair_offset.values()) > offset_limit or front_area > area_limit:
            searched += stop
            continue
        front_figures = model.front(sizes)
        bound = {}
        for point in points:
            scale = front_figures[point].gm / front_figures[point].i_bias * targets["latch_gain_factor"]
            bound[point] = (scale * math.sqrt(offset_limit ** 2 - pair_offset[point] ** 2 + 1e-9 * offset_limit ** 2)
                            if scale > 0 else math.inf)
        for index in range(stop):
            back, area, latch, back_figures, ratios = rows[index]
            if front_area + area > area_limit or any(ratios[point] > bound[point] for point in points):
                continue
            if any(joined_offset(pair_offset[point], latch[point],
                                 model.gain(front_figures[point], back_figures[point])) > offset_limit
                   for point in points):
                continue

            # most candidates miss the delay at one point, so that point is tried first
            missed = next((point for point in points
                           if model.delay(front_figures[point], back_figures[point]) > limit), None)
            if missed is not None:
                points.remove(missed)
                points.insert(0, missed)
                continue
            # the quarter tail must be slow enough at one point at least
            if not any(model.delay(front_figures[point], back_figures[point], quarter=True) >= quarter_limit
                       for point in points):
                continue
            prediction = model.predict(block.Sizes(*front, *back))
            if refuse(prediction, targets):
                raise SizingError(f"the search and the prediction disagree on {prediction.sizes}")
            best, chosen = energy + shares[index], prediction
            stop = index + 1
            break
        searched += stop
    report(f"searched {searched} of {candidates} candidates")
    if chosen is None:
        least = model.predict(block.Sizes(*front_list[0], *back_list[0]))
        raise SizingError(f"no candidate of {candidates} meets the design targets; "
                          f"the least energy one: {'; '.join(refuse(least, targets))}")
    return chosen
