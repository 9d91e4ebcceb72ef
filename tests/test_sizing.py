import dataclasses
import json
import math
import os
import subprocess
import sys
import tomllib

import pytest

from runmatch.blocks import strongarm as block
from runmatch.sizing import devtable, spec as block_spec, strongarm as sizing
from runmatch.sizing.devtable import DevTableError
from runmatch.sizing.strongarm import Point, SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "spec", "strongarm.toml")
TABLE = os.path.join(ROOT, "runmatch", "sizing", "devtable.csv")
LIMITS = os.path.join(ROOT, "signoff", "strongarm.limits.toml")
# the measured ratio of extracted to schematic delay and the clock's drawn wiring that the spec holds
with open(SPEC, "rb") as _handle:
    _INPUTS = tomllib.load(_handle)
RATIO = _INPUTS["targets"]["extraction_ratio"]
CLOCK_ROUTE_FF = _INPUTS["conditions"]["clock_route_ff"]

# one candidate of every role, all present in the committed table
SIZES = block.Sizes(tail_w=0.42, tail_l=0.15, tail_fingers=4, pair_w=1.3, pair_l=1.0, pair_fingers=8,
                    latch_w_n=0.65, latch_w_p=0.42, latch_l=0.35, latch_fingers=2, reset_w=0.42, reset_l=0.15,
                    inverter_w_n=0.42, inverter_w_p=0.42, inverter_l=0.15)


@pytest.fixture(scope="module")
def spec():
    return block_spec.read(SPEC)


@pytest.fixture(scope="module")
def table():
    return devtable.load(TABLE)


@pytest.fixture(scope="module")
def model(spec, table):
    return sizing.Model(spec, table)


def runmatch(args, cwd):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "runmatch.cli", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)


# ---- the spec's conditions are the specification's

def test_spec_conditions_are_the_limit_files(spec):
    import tomllib
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    delay = next(row for row in limits["spec"] if row["name"] == "delay")
    assert sorted(spec.conditions["temps"]) == sorted(float(temp) for temp in delay["at"]["temp"])
    assert sorted(spec.conditions["corners"]) == sorted(corner["process"] for corner in limits["corner"])
    for corner in limits["corner"]:
        assert corner["vdd"] == spec.conditions["vdd"]
        assert corner["params"]["vcm"] == spec.conditions["vcm"]
        assert corner["params"]["dvin"] == spec.conditions["dvin"]
        assert corner["params"]["fclk"] == spec.conditions["fclk"]


# ---- the model against a hand calculation

def test_integration_time_counts_dp_in_both_phases():
    # dp alone falls by V_THN, then dp and outp together by |V_THP|: 5 fF x 0.8 V + 10 fF x 0.8 V at 40 uA
    assert sizing.integration_time(5e-15, 5e-15, 0.8, 0.8, 40e-6) == pytest.approx(300e-12)
    assert sizing.integration_time(6e-15, 4e-15, 0.7, 0.5, 20e-6) == pytest.approx((6 * 0.7 + 10 * 0.5) * 1e-15 / 20e-6)
    # the kick charge adds to the first phase
    assert sizing.integration_time(6e-15, 4e-15, 0.7, 0.5, 20e-6, 2e-15) == pytest.approx(
        (6 * 0.7 + 2 + 10 * 0.5) * 1e-15 / 20e-6)


def test_inverter_time_joins_the_input_transition():
    # a step input: 5 fF to 0.9 V at 45 uA is 100 ps; a 10-90% input of 150 ps adds in quadrature
    assert sizing.inverter_time(5e-15, 1.8, 45e-6) == pytest.approx(100e-12)
    assert sizing.inverter_time(5e-15, 1.8, 45e-6, 150e-12) == pytest.approx(125e-12)
    # 0.8 x 1.8 V over (6 + 4) fF at 36 uA
    assert sizing.output_fall_time(6e-15, 4e-15, 1.8, 36e-6) == pytest.approx(400e-12)


def test_regeneration_time_and_its_limit():
    # 5 fF over 100 uS, ln(0.9 V / 90 mV) = ln 10
    assert sizing.regeneration_time(5e-15, 100e-6, 1.8, 0.09) == pytest.approx(50e-12 * math.log(10))
    assert sizing.regeneration_time(5e-15, 100e-6, 1.8, 0.9) == 0.0


def test_series_current_meets_where_the_tail_carries_both_branches():
    # tail finger 100 uA a volt, pair finger a constant 10 uA: 4 tail fingers carry 2 x 2 x 10 uA at 0.1 V
    tail = [(vx, 100e-6 * vx) for vx in devtable.sweep()]
    pair = [(vx, 10e-6) for vx in devtable.sweep()]
    vx, current = sizing.series_current(tail, pair, 4, 2)
    assert vx == pytest.approx(0.1)
    assert current == pytest.approx(20e-6)
    # a quarter of the tail needs four times the voltage
    assert sizing.series_current(tail, pair, 1, 2)[0] == pytest.approx(0.4)


def test_series_current_with_no_crossing_fails():
    tail = [(vx, 1e-9 * vx) for vx in devtable.sweep()]
    pair = [(vx, 10e-6) for vx in devtable.sweep()]
    with pytest.raises(SizingError, match="no common current"):
        sizing.series_current(tail, pair, 4, 2)


def _node(table, subckt, net, point):
    """A node's capacitance summed here from the written netlist and the table's own figures."""
    total = 0.0
    for device in subckt.devices:
        kind = "nfet_01v8" if "nfet" in device.model else "pfet_01v8"
        w, l = device.params["W"], device.params["L"]
        cj = table.junction(kind, *point)
        drain, gate, source, _ = device.nets
        for terminal, area, perimeter in ((drain, "AD", "PD"), (source, "AS", "PS")):
            if terminal == net:
                total += (cj["cj_w"] * w + cj["cj_area"] * device.params[area]
                          + cj["cj_perim"] * max(device.params[perimeter] - w, 0)
                          + table.value(kind, w, l, *point, "cov"))
        if gate == net:
            total += table.value(kind, w, l, *point, "cgg_mid")
    return total


def _between(curve, x):
    points = sorted(curve.items())
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise AssertionError(f"{x} off the sweep")


def _pair_figures(table, point):
    """Branch current, gm, tail node voltage and the pair's channel charges for SIZES, worked out here."""
    def curve(w, l, name):
        return dict(table.curve("nfet_01v8", w, l, *point, name))
    tail, pair = curve(0.42, 0.15, "id_tail"), curve(1.3, 1.0, "id_pair")
    steps = sorted(tail)
    for low, high in zip(steps, steps[1:]):
        if 4 * tail[high] >= 2 * 8 * pair[high]:
            break
    gap_low, gap_high = 4 * tail[low] - 16 * pair[low], 4 * tail[high] - 16 * pair[high]
    vx = low + (high - low) * -gap_low / (gap_high - gap_low)
    reset = 0.9 - table.value("nfet_01v8", 1.3, 1.0, *point, "vth")
    drain, source = curve(1.3, 1.0, "qd_pair"), curve(1.3, 1.0, "qs_pair")
    return {"i_bias": 8 * _between(pair, vx), "gm": 8 * _between(curve(1.3, 1.0, "gm_pair"), vx), "vx": vx,
            "reset": reset, "tail": tail, "drain": drain, "source": source}


def test_model_at_one_point_against_a_hand_calculation(spec, table, model):
    point = ("ss", -40.0)
    options = {role: spec.roles[role].options for role in ("tail", "pair")}
    subckt = block.flat("strongarm", block.parts(SIZES, options["tail"], options["pair"], spec.structure))
    pair = _pair_figures(table, point)
    i_bias, vx, reset = pair["i_bias"], pair["vx"], pair["reset"]

    v_thn = table.value("nfet_01v8", 0.65, 0.35, *point, "vth")
    v_thp = table.value("pfet_01v8", 0.42, 0.35, *point, "vth")
    c_x = _node(table, subckt, "dp", point)
    c_out = _node(table, subckt, "outp", point)
    c_q = _node(table, subckt, "qp", point) + 5e-15
    c_tail = _node(table, subckt, "tail", point)
    q_kick = 8 * (_between(pair["drain"], vx) - _between(pair["drain"], reset))
    q_tail = 16 * (_between(pair["source"], vx) - _between(pair["source"], reset)) + c_tail * (reset - vx)
    t_tail = q_tail / (4 * _between(pair["tail"], (reset + vx) / 2))
    t_o = (c_x * v_thn + q_kick + (c_x + c_out) * v_thp) / i_bias
    dv_o = pair["gm"] * 0.01 * (v_thn + v_thp) / i_bias
    g_m = 2 * (table.value("nfet_01v8", 0.65, 0.35, *point, "gm_mid")
               + table.value("pfet_01v8", 0.42, 0.35, *point, "gm_mid"))
    t_latch = c_out / g_m * math.log(0.9 / dv_o)
    t_step = c_q * 0.9 / table.value("pfet_01v8", 0.42, 0.15, *point, "id_on")
    t_input = 0.8 * 1.8 * (c_x + c_out) / i_bias
    t_inverter = math.sqrt(t_step ** 2 + (t_input / 2) ** 2)

    figures = model.point(SIZES, point)
    assert figures.i_bias == pytest.approx(i_bias, rel=1e-6)
    assert figures.c_x == pytest.approx(c_x, rel=1e-6)
    assert figures.c_out == pytest.approx(c_out, rel=1e-6)
    assert figures.t_tail == pytest.approx(t_tail, rel=1e-6)
    assert figures.t_o == pytest.approx(t_o, rel=1e-6)
    assert figures.t_latch == pytest.approx(t_latch, rel=1e-6)
    assert figures.t_inverter == pytest.approx(t_inverter, rel=1e-6)
    assert figures.delay == pytest.approx(t_tail + t_o + t_latch + t_inverter, rel=1e-6)


@pytest.mark.parametrize("point", [("tt", 27.0), ("ss", 175.0)])
def test_energy_against_a_hand_calculation(spec, table, model, point):
    options = {role: spec.roles[role].options for role in ("tail", "pair")}
    subckt = block.flat("strongarm", block.parts(SIZES, options["tail"], options["pair"], spec.structure))
    vdd = 1.8
    nodes = {net: _node(table, subckt, net, point) for net in ("dp", "dn", "outp", "outn", "qp", "tail")}
    clock = 4 * table.value("nfet_01v8", 0.42, 0.15, *point, "q_swing") \
        + 4 * table.value("pfet_01v8", 0.42, 0.15, *point, "q_swing") + 3e-15 * vdd
    pair = _pair_figures(table, point)
    on = (table.value("nfet_01v8", 1.3, 1.0, *point, "qd_pair_on")
          + table.value("nfet_01v8", 1.3, 1.0, *point, "qs_pair_on"))
    channels = (16 * (on - _between(pair["drain"], pair["reset"]) - _between(pair["source"], pair["reset"]))
                + 2 * table.value("nfet_01v8", 0.65, 0.35, *point, "q_channel"))
    v_thp = table.value("pfet_01v8", 0.42, 0.35, *point, "vth")
    supply = (vdd * (nodes["dp"] + nodes["dn"]) + (vdd + v_thp) * nodes["outp"] + vdd * (nodes["qp"] + 5e-15)
              + (0.9 - table.value("nfet_01v8", 1.3, 1.0, *point, "vth")) * nodes["tail"] + channels)
    assert model.energy(SIZES, point) == pytest.approx(vdd * (supply + clock), rel=1e-6)


# ---- the worst point and the targets

def _point(corner, temp, delay):
    return Point(corner, temp, 1e-5, 1e-4, 0.5, 0.5, 1e-15, 1e-15, 1e-15, 0.0, delay, 0.1, 0.0, 0.0)


def test_worst_point_in_both_orders():
    slow_cold, fast_hot = _point("ss", -40, 0.5e-9), _point("ff", 175, 0.6e-9)
    assert sizing.worst([slow_cold, fast_hot]) is fast_hot
    assert sizing.worst([fast_hot, slow_cold]) is fast_hot
    assert sizing.worst([_point("tt", 27, 0.3e-9), slow_cold]) is slow_cold


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.worst([])


def _prediction(delay, offset=2e-3, energy=100e-15, area=200.0, quarter=1.5e-9):
    points = [_point("tt", 27, 0.2e-9), _point("ss", -40, delay)]
    quarters = [_point("tt", 27, 0.4e-9), _point("ss", 175, quarter)]
    energies = {(point.corner, point.temp): energy for point in points}
    return sizing.Prediction(SIZES, points, quarters, energy, {("tt", 27): (offset, 0.0)}, area, RATIO, energies, 0.0)


@pytest.mark.parametrize("changed, reason", [
    (dict(delay=0.8e-9 / RATIO * 1.001), "worst delay"),
    (dict(delay=0.3e-9, offset=1.001), "offset"),
    (dict(delay=0.3e-9, area=250.1), "um2"),
    # the spec's quarter-tail limit of 1.0 ns times its margin of 1.2, just missed after extraction
    (dict(delay=0.3e-9, quarter=1.2e-9 / RATIO * 0.999), f"quarter-tail worst delay {1.2 / RATIO * 0.999:.3f} ns at ss "
                                                          "175 C, 1.199 ns after extraction"),
])
def test_a_sizing_just_past_a_target_is_refused(spec, changed, reason):
    # offset as a share of the spec's target
    changed = dict(changed, offset=changed.get("offset", 0.5) * spec.targets["offset_mv"] * 1e-3)
    reasons = sizing.refuse(_prediction(**changed), spec.targets)
    assert len(reasons) == 1 and reason in reasons[0]


def test_a_sizing_just_inside_the_targets_passes(spec):
    prediction = _prediction(0.8e-9 / RATIO * 0.999, offset=spec.targets["offset_mv"] * 1e-3 * 0.999, area=249.9,
                             quarter=1.2e-9 / RATIO * 1.001)
    assert sizing.refuse(prediction, spec.targets) == []


def test_energy_over_its_target_is_reported_not_refused(spec):
    prediction = _prediction(0.3e-9, energy=200e-15)
    assert sizing.refuse(prediction, spec.targets) == []
    assert prediction.as_dict(spec.targets)["energy_target_met"] is False


# ---- the device table

def test_committed_table_holds_every_point_the_sizer_reads(spec, table):
    table.check(spec)


def _rewrite(tmp_path, edit=None, curves=None):
    """Copies of the committed figures and curves files, each passed through its edit."""
    for source, change in ((TABLE, edit), (devtable.curves_path(TABLE), curves)):
        with open(source) as handle:
            lines = handle.read().splitlines()
        target = tmp_path / os.path.basename(source)
        target.write_text("\n".join(change(lines) if change else lines) + "\n")
    return str(tmp_path / os.path.basename(TABLE))


def _blank(lines, start, column):
    """The line that starts so, with one figure left empty."""
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    fields = lines[index].split(",")
    fields[(devtable.KEY + devtable.FIGURES).index(column)] = ""
    lines[index] = ",".join(fields)
    return lines


def test_table_with_a_missing_curve_fails(tmp_path, spec):
    def drop(lines):
        return [line for line in lines if not line.startswith("nfet_01v8,0.42,0.15,ss,175,id_tail,")]
    table = devtable.load(_rewrite(tmp_path, curves=drop))
    with pytest.raises(DevTableError, match="no id_tail curve of nfet_01v8 w=0.42 l=0.15 at ss 175"):
        table.check(spec)


def test_table_with_a_missing_figure_fails(tmp_path, spec):
    table = devtable.load(_rewrite(tmp_path, lambda lines: _blank(lines, "pfet_01v8,0.42,0.15,ff,-40,", "q_swing")))
    with pytest.raises(DevTableError, match="no q_swing of pfet_01v8 w=0.42 l=0.15 at ff -40"):
        table.check(spec)


def test_table_with_a_missing_point_fails(tmp_path, spec):
    def drop(lines):
        return [line for line in lines if not line.startswith("nfet_01v8,1,0.85,tt,175,")]
    table = devtable.load(_rewrite(tmp_path, drop))
    with pytest.raises(DevTableError, match="of nfet_01v8 w=1 l=0.85 at tt 175"):
        table.check(spec)


def test_table_without_the_mismatch_at_a_hot_point_fails(tmp_path, spec):
    table = devtable.load(_rewrite(tmp_path, lambda lines: _blank(lines, "nfet_01v8,1.5,0.35,ff,175,", "sigma_vos_pair")))
    with pytest.raises(DevTableError, match="no sigma_vos_pair of nfet_01v8 w=1.5 l=0.35 at ff 175"):
        table.check(spec)


def _garble(lines, start):
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    lines[index] = lines[index].rsplit(",", 1)[0] + ",0.7x1"
    return lines


def test_table_with_a_garbled_number_fails(tmp_path):
    with pytest.raises(DevTableError, match="garbled number '0.7x1'"):
        devtable.load(_rewrite(tmp_path, lambda lines: _garble(lines, "nfet_01v8,")))
    with pytest.raises(DevTableError, match="garbled number '0.7x1'"):
        devtable.load(_rewrite(tmp_path, curves=lambda lines: _garble(lines, "nfet_01v8,")))


# a geometry of no candidate, so the row is new
ROW = "nfet_01v8,7,0.15,tt,27," + ",".join(["0.5"] * len(devtable.FIGURES))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "generated by"),
    (lambda lines: [line for line in lines if not line.startswith("# conditions")], "conditions"),
    (lambda lines: lines + [lines[-1]], "given twice"),
    (lambda lines: lines + [ROW.replace("nfet_01v8", "nokit_nfet")], "unknown device"),
    (lambda lines: lines + [ROW.rsplit(",", 1)[0]], "fields"),
    (lambda lines: lines + [ROW.rsplit(",", 1)[0] + ",nan"], "not finite"),
    (lambda lines: [lines[0]] + [line.replace("vth,", "vt,") for line in lines[1:]], "columns"),
])
def test_table_with_a_bad_line_fails(tmp_path, edit, message):
    with pytest.raises(DevTableError, match=message):
        devtable.load(_rewrite(tmp_path, edit))


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + [lines[-1]], "given twice"),
    (lambda lines: [line.replace(",id_tail,uA,", ",id_tail,A,") for line in lines], "unknown curve"),
    (lambda lines: lines[:4], "no rows"),
])
def test_curves_with_a_bad_line_fail(tmp_path, edit, message):
    with pytest.raises(DevTableError, match=message):
        devtable.load(_rewrite(tmp_path, curves=edit))


def test_table_without_its_curves_fails(tmp_path):
    path = _rewrite(tmp_path)
    os.remove(devtable.curves_path(path))
    with pytest.raises(DevTableError, match="cannot read"):
        devtable.load(path)


def test_table_measured_at_other_conditions_fails(tmp_path, spec):
    def shift(lines):
        return [line.replace("vcm=0.9", "vcm=0.8") for line in lines]
    with pytest.raises(DevTableError, match="vcm=0.8"):
        devtable.load(_rewrite(tmp_path, shift)).check(spec)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DevTableError, match="cannot read"):
        devtable.load(str(tmp_path / "none.csv"))


def _figures(**changed):
    figures = {"vth": 0.7, "gm_mid": 1e-4, "id_mid": 1e-5, "cgg_mid": 1e-15, "cov": 2e-16, "id_on": 1e-4,
               "q_on": 2e-15, "q_off": 1e-16, "qd_on": -6e-16, "qs_on": -6e-16, "qd_off": -1e-18, "qs_off": -1e-18}
    figures.update(changed)
    return [("nfet_01v8", 1.0, 0.15, figure, value) for figure, value in figures.items()]


def test_measure_of_a_conducting_finger():
    values = devtable._measure(_figures())[("nfet_01v8", 1.0, 0.15)]
    assert values["q_swing"] == pytest.approx(1.9e-15)
    # electrons in the channel, read as a positive charge
    assert values["q_channel"] == pytest.approx(1.198e-15)


@pytest.mark.parametrize("figure", ["id_mid", "id_on"])
def test_a_finger_that_does_not_conduct_stops_the_table(figure):
    with pytest.raises(DevTableError, match="does not conduct"):
        devtable._measure(_figures(**{figure: 1e-12}))


def test_junction_form_that_misses_the_drawn_columns_stops_the_table():
    # the inner column read 10% above what the three-figure form gives
    figures = [("nfet_01v8", 1.0, 0.15, name, value) for name, value in
               (("cj0", 1.4e-16), ("cja1", 1.09e-15), ("cjp3", 2.14e-16))]
    inner = 1.4e-16 + 0.95e-15 * 0.14
    end = 1.4e-16 + 0.95e-15 * 0.285 + 0.037e-15 * 0.57
    figures += [("nfet_01v8", 1.0, 0.15, "cj_inner", inner * 1.1), ("nfet_01v8", 1.0, 0.15, "cj_end", end)]
    with pytest.raises(DevTableError, match="junction form"):
        devtable._measure(figures)


# ---- the generator's runs

SMALL = """
structure = "four_switch"

[conditions]
vdd = 1.8
vcm = 0.9
dvin = 0.01
fclk = 100e6
load_ff = 5.0
clock_route_ff = 3.0
corners = ["tt"]
temps = [27]

[targets]
delay_ns = 0.8
extraction_ratio = 1.3
latch_gain_factor = 0.76
offset_mv = 2.5
energy_fj = 120.0
primitives_area_um2 = 250.0
quarter_tail_ns = 1.0
quarter_tail_margin = 1.25

[tail]
type = "nfet_01v8"
l = 0.15
w = [0.42]
fingers = [4]
pattern = "ABBA"
dummies = 1
ring = "p"

[pair]
type = "nfet_01v8"
l = [1.0]
w = [1.3]
fingers = [8]
pattern = "ABBA/BAAB"
dummies = 1
ring = "p"

[latch]
cross = ["nfet_01v8", "pfet_01v8"]
l = [0.35]
fingers = [2]
w_n = [0.65]
w_p = [0.42]

[reset]
type = "pfet_01v8"
l = 0.15
w = [0.42]

[inverter]
cross = ["nfet_01v8", "pfet_01v8"]
l = 0.15
w_n = [0.42]
w_p = [0.42]
"""


def _fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_generator_run_matches_the_committed_table(tmp_path, table):
    """One small table in ngspice, its figures equal to the committed table's at tt and 27 C."""
    spec_path = tmp_path / "small.toml"
    spec_path.write_text(SMALL)
    small = block_spec.read(str(spec_path))
    out, again = tmp_path / "table.csv", tmp_path / "again.csv"
    devtable.generate(small, str(out), str(tmp_path / "runs"), jobs=2)
    devtable.generate(small, str(again), str(tmp_path / "runs"), jobs=2)
    # fixed seeds: the mismatch samples repeat
    assert out.read_text() == again.read_text()
    assert open(devtable.curves_path(str(out))).read() == open(devtable.curves_path(str(again))).read()
    fresh = devtable.load(str(out))
    fresh.check(small)
    for quantity in ("vth", "id_on", "cgg_mid", "q_swing"):
        assert fresh.value("nfet_01v8", 0.42, 0.15, "tt", 27, quantity) == pytest.approx(
            table.value("nfet_01v8", 0.42, 0.15, "tt", 27, quantity), rel=1e-4)
    assert [value for _, value in fresh.curve("nfet_01v8", 0.42, 0.15, "tt", 27, "id_tail")] == pytest.approx(
        [value for _, value in table.curve("nfet_01v8", 0.42, 0.15, "tt", 27, "id_tail")], rel=1e-4)
    assert fresh.value("nfet_01v8", 1.3, 1.0, "tt", 27, "sigma_vos_pair") == \
        pytest.approx(table.value("nfet_01v8", 1.3, 1.0, "tt", 27, "sigma_vos_pair"), rel=0.25)


@pytest.mark.parametrize("body, message", [
    ("echo 'Fatal error: Pclm = -0.1 is not positive'; exit 0", "Pclm"),
    ("exit 0", "printed no"),
    ("echo '@m.xw1l1mid.msky130_fd_pr__nfet_01v8[vth] = 0.7x'; exit 0", "garbled number '0.7x'"),
    ("exit 3", "exit status 3"),
    (None, "not installed"),
])
def test_a_failed_run_stops_the_generator_and_writes_nothing(tmp_path, body, message):
    spec_path = tmp_path / "small.toml"
    spec_path.write_text(SMALL)
    out = tmp_path / "table.csv"
    ngspice = _fake_ngspice(tmp_path, body) if body else str(tmp_path / "no-ngspice")
    with pytest.raises(DevTableError, match=message):
        devtable.generate(block_spec.read(str(spec_path)), str(out), str(tmp_path / "runs"), 2, ngspice=ngspice)
    assert not out.exists() and not os.path.exists(devtable.curves_path(str(out)))


# ---- the spec file

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('type = "nfet_01v8"\nl = 0.15', 'type = "nokit_nfet"\nl = 0.15'), "nokit_nfet"),
    (lambda text: text + "\n[extra]\nkey = 1\n", "unknown key extra"),
    (lambda text: text.replace("load_ff = 5.0", "load_ff = 5.0\ncload = 1"), "unknown key cload"),
    (lambda text: text.replace("fingers = [4]", "fingers = [2]"), "tail.fingers"),
    (lambda text: text.replace("w = [0.42]\nfingers = [4]", "w = [0.3]\nfingers = [4]"), "under 0.42"),
    (lambda text: text.replace('corners = ["tt"]', 'corners = ["ss"]'), "tt corner"),
    (lambda text: text.replace("vdd = 1.8", 'vdd = "high"'), "not a number"),
    (lambda text: text.replace("[targets]", "[targets]\n").replace("delay_ns = 0.8\n", ""), "missing key"),
    (lambda text: text + "\nnot toml [", "not TOML"),
])
def test_bad_spec_stops_the_command_with_one_line_and_exit_2(tmp_path, edit, message):
    path = tmp_path / "bad.toml"
    path.write_text(edit(SMALL))
    result = runmatch(["block", "strongarm", "--spec", str(path), "--out", str(tmp_path / "build")], tmp_path)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert not (tmp_path / "build").exists()


def test_spec_may_hold_the_layout_checks_groups():
    groups = '\n[[group]]\nkind = "nmos"\n\n[[group.device]]\ngate = "inp"\ndrain = "dp"\n'
    assert block_spec.parse(tomllib.loads(SMALL + groups)) == block_spec.parse(tomllib.loads(SMALL))


def test_missing_spec_stops_the_command_with_exit_2(tmp_path):
    result = runmatch(["block", "strongarm", "--spec", str(tmp_path / "none.toml")], tmp_path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_unmet_targets_stop_the_command_with_their_reason(tmp_path):
    path = tmp_path / "tight.toml"
    path.write_text(SMALL.replace("offset_mv = 2.5", "offset_mv = 0.5"))
    result = runmatch(["block", "strongarm", "--spec", str(path), "--out", str(tmp_path / "build")], ROOT)
    assert result.returncode == 1
    assert "offset sigma" in result.stderr
    assert not (tmp_path / "build").exists()


# ---- the block and its sizer

def test_block_module_loads_without_the_sizer():
    code = "import sys, runmatch.blocks.strongarm; print('runmatch.sizing.strongarm' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ, PYTHONPATH=ROOT),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


@pytest.mark.parametrize("first, second", [("blocks", "sizing"), ("sizing", "blocks")])
def test_block_and_sizer_import_either_first(first, second):
    code = f"import runmatch.{first}.strongarm, runmatch.{second}.strongarm"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=dict(os.environ, PYTHONPATH=ROOT),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# ---- the command as typed, and the committed schematic

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    result = runmatch(["block", "strongarm", "--spec", "spec/strongarm.toml", "--out", str(out)], ROOT)
    assert result.returncode == 0, result.stderr
    with open(out / "sizing" / "strongarm.json") as handle:
        report = json.load(handle)
    return out, report


def test_command_writes_the_committed_schematic(built):
    out, _ = built
    with open(out / "spice" / "strongarm.spice") as handle, open(os.path.join(ROOT, "cells", "strongarm.spice")) as mine:
        assert handle.read() == mine.read()


def test_report_holds_every_point_and_the_quarter_tail(built, spec):
    _, report = built
    assert [(point["corner"], point["temp_c"]) for point in report["points"]] == spec.points
    assert len(report["quarter_tail"]["points"]) == len(spec.points)
    worst = max(report["points"], key=lambda point: point["delay_ns"])
    assert report["worst"]["delay_ns"] == worst["delay_ns"]
    assert report["worst"]["extracted_ns"] == pytest.approx(worst["delay_ns"] * RATIO)
    assert report["worst"]["extracted_ns"] <= 0.8
    quarter = report["quarter_tail"]
    assert quarter["delay_ns"] > report["worst"]["delay_ns"]
    assert quarter["over_limit"] == (quarter["delay_ns"] > 1.0)
    assert quarter["extracted_over_limit"] == (quarter["delay_ns"] * RATIO > 1.0)
    assert report["offset_mv"] <= spec.targets["offset_mv"] and report["primitives_area_um2"] <= 250
    route = 1.8 ** 2 * CLOCK_ROUTE_FF
    assert report["clock_route_fj"] == pytest.approx(route)
    typical = next(point for point in report["points"] if (point["corner"], point["temp_c"]) == ("tt", 27.0))
    assert typical["energy_fj"] == pytest.approx(report["energy_fj"])
    for point in report["points"]:
        assert point["schematic_energy_fj"] == pytest.approx(point["energy_fj"] - route)
    assert report["energy_target_met"] == (report["energy_fj"] <= 120)
    assert report["sizes"]["tail_fingers"] >= 4 and report["sizes"]["tail_w"] >= 0.42


def test_schematic_is_one_kit_device_a_finger(built):
    out, report = built
    with open(out / "spice" / "strongarm.spice") as handle:
        lines = [line for line in handle.read().splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt strongarm clk inp inn qp qn vdd vss"
    devices = [line.split() for line in lines[1:-1]]
    for fields in devices:
        assert fields[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
        assert not any(field.lower().startswith(("nf=", "m=")) for field in fields)
    sizes = report["sizes"]
    tail = [fields for fields in devices if fields[1:4] == ["tail", "clk", "vss"]]
    assert len(tail) == sizes["tail_fingers"]
    inp = [fields for fields in devices if fields[2] == "inp"]
    assert len(inp) == sizes["pair_fingers"] and all(fields[1] == "dp" for fields in inp)
    # qp is driven from outp, so +dvin on inp raises qp
    assert {fields[1] for fields in devices if fields[2] == "outp" and fields[1].startswith("q")} == {"qp"}
    resets = [fields for fields in devices if fields[2] == "clk" and fields[5].endswith("pfet_01v8")]
    assert sorted(fields[1] for fields in resets) == ["dn", "dp", "outn", "outp"]


def test_table_figures_against_a_second_simulation(tmp_path, table):
    """A plain deck, written here, reads the on current and the drain junction of one finger."""
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "check.sp").write_text(
        "second reading of the device table\n"
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n"
        ".temp 175\n"
        "vg g 0 1.8\nvd d 0 0.9\n"
        "xon d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "xoff d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=0.99\n"
        ".control\nop\nprint -i(vd)\nprint @m.xoff.msky130_fd_pr__nfet_01v8[capbd]\n"
        "print @m.xoff.msky130_fd_pr__nfet_01v8[qd]\nprint @m.xoff.msky130_fd_pr__nfet_01v8[cgdo]\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()
               if line.startswith(("-i(vd)", "@m.xoff"))}
    current = printed["-i(vd)"]
    # the off finger's drain current is a leak, far under the on finger's
    assert current == pytest.approx(table.value("nfet_01v8", 0.42, 0.15, "ss", 175, "id_on"), rel=0.01)
    cap = table.junction("nfet_01v8", "ss", 175)
    formula = devtable.junction(cap, 0.42, 0.1197, 0.99)
    assert printed["@m.xoff.msky130_fd_pr__nfet_01v8[capbd]"] == pytest.approx(formula, rel=0.02)
    # the drain's terminal charge leaves the overlap out, so the energy counts the overlap once
    overlap = printed["@m.xoff.msky130_fd_pr__nfet_01v8[cgdo]"] * 0.9
    assert abs(printed["@m.xoff.msky130_fd_pr__nfet_01v8[qd]"]) < 0.01 * overlap


# ---- the threshold's mismatch law

def _law_samples(law, geometries, change=None):
    return [(w, l, sizing.law_sigma(law, w, l) * (change if (w, l) == (1.0, 0.5) and change else 1.0))
            for w, l in geometries]


GEOMETRIES = [(w, l) for w in (0.42, 0.65, 1.0, 1.68, 3.0) for l in (0.15, 0.5, 1.0, 2.0)]


def test_law_recovers_its_own_coefficients():
    law = (3.3e-3, 0.1e-3, 0.7e-3, 0.4e-3)
    fitted = sizing.mismatch_law(_law_samples(law, GEOMETRIES))
    assert fitted == pytest.approx(law, rel=1e-6)


@pytest.mark.parametrize("change", [0.9, 1.1])
def test_one_low_or_high_draw_barely_moves_its_geometry(change):
    law = (3.3e-3, 0.1e-3, 0.7e-3, 0.4e-3)
    fitted = sizing.mismatch_law(_law_samples(law, GEOMETRIES, change))
    # one of twenty geometries 10% off moves the law's figure there by well under half of it
    assert abs(sizing.law_sigma(fitted, 1.0, 0.5) / sizing.law_sigma(law, 1.0, 0.5) - 1) < 0.04


def test_law_of_the_table_beside_the_kits_figure(model):
    # the kit's nfet_01v8 threshold mismatch at w = 1, l = 0.5 um: sw_mm_vth0 = 3.356 mV um over
    # sqrt(w l), times its size factors 0.992 + 0.064/l, 0.965 + 0.245/w and 0.999 + 0.056/(w l),
    # worked out from those figures: 4.746 mV * 1.120 * 1.210 * 1.111 = 7.146 mV
    fitted = sizing.law_sigma(model.law("nfet_01v8", "sigma_vos_pair"), 1.0, 0.5)
    assert fitted == pytest.approx(7.146e-3, rel=0.03)


@pytest.mark.parametrize("samples, message", [
    ([(1.0, 0.5, 7e-3)] * 3, "cannot fix"),
    ([(1.0, 0.5, 7e-3)] * 6, "do not fix"),
])
def test_law_from_too_few_geometries_fails(samples, message):
    with pytest.raises(SizingError, match=message):
        sizing.mismatch_law(samples)


def test_latch_share_falls_with_the_gain_factor(spec, table):
    changed = dict(spec.targets, latch_gain_factor=spec.targets["latch_gain_factor"] / 2)
    halved = sizing.Model(dataclasses.replace(spec, targets=changed), table)
    model = sizing.Model(spec, table)
    for point in spec.points:
        pair, latch = model.offsets(SIZES)[point]
        assert halved.offsets(SIZES)[point] == pytest.approx((pair, 2 * latch), rel=1e-9)


def test_prediction_offset_joins_its_two_parts():
    prediction = _prediction(0.3e-9, offset=3e-3)
    assert prediction.offset == pytest.approx(3e-3)
    joined = sizing.Prediction(SIZES, [], [], 0.0, {("tt", 27): (3e-3, 4e-3)}, 0.0, 1.3, {}, 0.0)
    assert joined.offset == pytest.approx(5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_prediction_offset_is_its_highest_point_in_either_order(order):
    parts = list({("tt", 27): (3e-3, 1e-3), ("ff", 175): (3e-3, 2e-3)}.items())[::order]
    prediction = sizing.Prediction(SIZES, [], [], 0.0, dict(parts), 0.0, 1.3, {}, 0.0)
    assert prediction.offset_point == ("ff", 175)
    assert prediction.offset == pytest.approx(math.hypot(3e-3, 2e-3))


def test_model_offset_is_the_highest_of_the_nine_points(spec, model):
    offsets = {point: math.hypot(*parts) for point, parts in model.offsets(SIZES).items()}
    assert set(offsets) == set(spec.points)
    assert model.offset(SIZES) == max(offsets.values())
    # the pair's gm/I and thresholds fall with temperature, so the committed sizing is highest hot
    assert max(offsets, key=offsets.get)[1] == 175


def test_latch_share_grows_as_the_gain_falls_when_hot(spec, model):
    # the latch's share is its own sigma over the pair's gain, so the ratio of its shares at two
    # points is the ratio of the gains, inverted, times that of the latch's own sigma
    front, back = model.front(SIZES), model.back(SIZES)
    hot, typical = ("ff", 175), ("tt", 27)
    share = {point: model.offsets(SIZES)[point][1] for point in (hot, typical)}
    gain = {point: model.gain(front[point], back[point]) for point in (hot, typical)}
    own = {point: model.latch_offset(SIZES, point) for point in (hot, typical)}
    assert share[hot] / share[typical] == pytest.approx(own[hot] / own[typical] * gain[typical] / gain[hot], rel=1e-9)
    assert gain[hot] < gain[typical]


def test_table_geometries_of_one_device_and_point(table):
    found = table.geometries("pfet_01v8", "tt", 27, "sigma_vos_mid")
    assert found and all(value > 0 for _, _, value in found)
    assert all(table.value("pfet_01v8", w, l, "tt", 27, "sigma_vos_mid") == value for w, l, value in found)
    assert table.geometries("pfet_01v8", "tt", 27, "sigma_vos_pair") == []
