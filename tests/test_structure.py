"""The comparator's structure as an option of its design inputs: the spec's reading of it, the devices
that each structure's netlist holds, and the model's figures without the dp and dn reset pfets."""
import os
import re

import pytest

from runmatch.blocks import strongarm as block
from runmatch.sizing import devtable, spec as block_spec, strongarm as sizing

from test_sizing import ROOT, SIZES, runmatch

SPEC = os.path.join(ROOT, "spec", "strongarm.toml")
TABLE = os.path.join(ROOT, "runmatch", "sizing", "devtable.csv")


def _text(structure):
    with open(SPEC) as handle:
        text = handle.read()
    changed, count = re.subn(r'(?m)^structure = .*$', f'structure = "{structure}"', text)
    assert count == 1
    return changed


@pytest.fixture(scope="module")
def table():
    return devtable.load(TABLE)


def _spec(tmp_path, structure):
    path = tmp_path / f"{structure}.toml"
    path.write_text(_text(structure))
    return block_spec.read(str(path))


def test_an_unknown_structure_exits_2_with_one_line_naming_the_allowed_ones(tmp_path):
    path = tmp_path / "strongarm.toml"
    path.write_text(_text("three_switch"))
    result = runmatch(["block", "strongarm", "--spec", str(path), "--out", str(tmp_path / "out")], ROOT)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "'three_switch'" in lines[0]
    assert "allowed: four_switch, output_reset, output_reset_equalized" in lines[0]
    assert not (tmp_path / "out" / "spice" / "strongarm.spice").exists()


@pytest.mark.parametrize("text, message", [
    ("", "structure is missing (allowed: four_switch, output_reset, output_reset_equalized)"),
    ("structure = 4\n", "structure = 4 is not a structure"),
    ('structure = "Four_Switch"\n', "structure = 'Four_Switch' is not a structure"),
])
def test_a_missing_or_garbled_structure_fails(text, message):
    import tomllib
    with open(SPEC) as handle:
        base = re.sub(r'(?m)^structure = .*\n', "", handle.read())
    with pytest.raises(block_spec.SpecError) as error:
        block_spec.parse(tomllib.loads(text + base))
    assert message in str(error.value)


def _reset_pfets(subckt):
    """{node: count} of the pfets gated by the clock that pull a node to vdd."""
    found = {}
    for device in subckt.devices:
        drain, gate, source, _ = device.nets
        if gate == "clk" and source == "vdd" and "pfet" in device.model:
            found[drain] = found.get(drain, 0) + 1
    return found


def _equalizers(subckt):
    return [device.nets for device in subckt.devices if device.nets[1] == "clk" and "pfet" in device.model
            and sorted(device.nets[::2]) == ["dn", "dp"]]


@pytest.mark.parametrize("structure, nodes, equalizers", [
    ("four_switch", {"outp": 1, "outn": 1, "dp": 1, "dn": 1}, 0),
    ("output_reset", {"outp": 1, "outn": 1}, 0),
    ("output_reset_equalized", {"outp": 1, "outn": 1}, 1),
])
def test_each_structure_writes_its_own_reset_pfets(tmp_path, structure, nodes, equalizers):
    spec = _spec(tmp_path, structure)
    options = {role: dict(spec.roles[role].options) for role in ("tail", "pair")}
    subckt = block.flat("strongarm", block.parts(SIZES, options["tail"], options["pair"], spec.structure))
    assert _reset_pfets(subckt) == nodes
    assert _equalizers(subckt) == [["dp", "clk", "dn", "vdd"]] * equalizers
    others = [device for device in subckt.devices if device.nets[1] != "clk" or "pfet" not in device.model]
    four = _spec(tmp_path, "four_switch")
    every = block.flat("strongarm", block.parts(SIZES, options["tail"], options["pair"], four.structure))
    # the structures differ in the clocked pfets on dp and dn alone
    assert len(every.devices) - len(subckt.devices) == 4 - len(nodes) - equalizers
    assert [(device.model, device.nets, device.params) for device in others] == \
        [(device.model, device.nets, device.params) for device in every.devices
         if device.nets[1] != "clk" or "pfet" not in device.model]


def test_the_block_command_writes_each_structure(tmp_path):
    for structure, count in (("four_switch", 4), ("output_reset", 2), ("output_reset_equalized", 2)):
        path = tmp_path / f"{structure}.toml"
        path.write_text(_text(structure))
        out = tmp_path / structure
        result = runmatch(["block", "strongarm", "--spec", str(path), "--out", str(out)], ROOT)
        assert result.returncode == 0, result.stderr
        text = (out / "spice" / "strongarm.spice").read_text()
        resets = re.findall(r"(?m)^XM\d+ (\w+) clk vdd vdd sky130_fd_pr__pfet_01v8 ", text)
        assert sorted(resets) == sorted(["outp", "outn", "dp", "dn"][:count])
        equalizer = re.findall(r"(?m)^XM\d+ dp clk dn vdd sky130_fd_pr__pfet_01v8 ", text)
        assert len(equalizer) == (structure == "output_reset_equalized")


def test_without_dp_reset_the_integration_loses_its_first_phase(tmp_path, table):
    # t_o i_bias = c_x v_thn + q_kick + (c_x + c_out) v_thp with dp reset to vdd, and q_kick + (c_x +
    # c_out) v_thp without, so the pair's kick left over is the same in both
    kicks = []
    for structure, first in (("four_switch", True), ("output_reset", False)):
        model = sizing.Model(_spec(tmp_path, structure), table)
        point = model.point(SIZES, ("ss", -40.0))
        kick = point.t_o * point.i_bias - (point.c_x + point.c_out) * point.v_thp - first * point.c_x * point.v_thn
        kicks.append(kick)
        # the output difference is built over the phases that the pair integrates alone or with outp
        assert point.dv_o == pytest.approx(point.gm * 0.01 * (first * point.v_thn + point.v_thp) / point.i_bias)
    assert kicks[0] == pytest.approx(kicks[1], rel=1e-9)
    assert kicks[0] > 0


def test_without_dp_reset_dp_and_dn_swing_to_vdd_less_a_threshold(tmp_path, table):
    four = sizing.Model(_spec(tmp_path, "four_switch"), table)
    output = sizing.Model(_spec(tmp_path, "output_reset"), table)
    assert four.x_swing(0.5) == 1.8 and four.first_phase(0.5) == 0.5
    assert output.x_swing(0.5) == pytest.approx(1.3) and output.first_phase(0.5) == 0.0
    assert output.x_swing(2.0) == 0.0
    # the energy falls by more than the two reset pfets' share: dp and dn swing less
    assert output.energy(SIZES) < four.energy(SIZES)
