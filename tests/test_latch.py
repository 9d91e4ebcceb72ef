import re

import klayout.db as kdb
import pytest

from runmatch.catalog import CELLS
from runmatch.cells.latch import Latch, _Half
from runmatch.errors import OptionError

from layout_probe import centroid, gates_by_net


@pytest.fixture(scope="module")
def latch_gds(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("latch") / "latch.gds")
    Latch(name="latch").write_gds(path)
    return path


def _devices(cell):
    return [line.split() for line in cell.subckt.text().splitlines() if line.startswith("X")]


def test_cross_coupled_devices_and_their_dummies_are_in_the_netlist():
    devices = _devices(Latch(name="latch", fingers=2))
    nets = [tuple(device[1:5]) for device in devices]
    assert nets.count(("p", "n", "sp", "b")) == 2 and nets.count(("n", "p", "sn", "b")) == 2
    assert nets.count(("p", "n", "vdd", "vdd")) == 2 and nets.count(("n", "p", "vdd", "vdd")) == 2
    # the nfets' end dummies from their half's source to the body, on which their outer diffusion
    # lies; the nfet's axis dummy between sp and sn
    assert nets.count(("b", "b", "sp", "b")) == 1 and nets.count(("sn", "b", "b", "b")) == 1
    assert nets.count(("sp", "b", "sn", "b")) == 1
    assert nets.count(("vdd", "vdd", "vdd", "vdd")) == 3
    assert len(devices) == 14
    text = Latch(name="latch").subckt.text()
    assert not re.search(r"\bnf=|\bm=|\bmult=", text, re.IGNORECASE)
    assert ".subckt latch p n sp sn vdd b" in text


def test_odd_fingers_keep_the_source_on_the_axis_side():
    half = _Half("nfet_01v8", 1000, 150, 3, "sp", "sn", "b")
    # the outer columns, which no active finger shares, are on the dummies' body
    assert half.row.columns == ["b", "p", "sp", "p", "sp", "sn", "n", "sn", "n", "b"]
    assert half.row.gates == ["b", "n", "n", "n", "b", "p", "p", "p", "b"]


def _mirrored(region, axis2):
    return region.transformed(kdb.Trans(kdb.Trans.M90, axis2, 0)).merged()


def test_drawing_is_its_own_mirror_image_but_for_the_cross_track_landings(latch_gds):
    layout = kdb.Layout()
    layout.read(latch_gds)
    top = layout.top_cell()
    box = top.bbox()
    axis2 = box.left + box.right
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        difference = region ^ _mirrored(region, axis2)
        if (info.layer, info.datatype) == (68, 44):
            # p lands on the lower cross track at both its runs, n on the upper one
            assert difference.count() == 8 and all(via.bbox().width() == 150 for via in difference.each())
        else:
            assert difference.is_empty(), info


def test_gate_centroids_are_images_about_the_axis(latch_gds):
    groups = gates_by_net(latch_gds)
    layout = kdb.Layout()
    layout.read(latch_gds)
    box = layout.top_cell().dbbox()
    axis = (box.left + box.right) / 2
    split = (box.bottom + box.top) / 2
    for lower in (True, False):
        gates_n = [gate for gate in groups["n"] if (gate.center().y < split) == lower]
        gates_p = [gate for gate in groups["p"] if (gate.center().y < split) == lower]
        assert len(gates_n) == len(gates_p) == 2
        (xn, yn), (xp, yp) = centroid(gates_n), centroid(gates_p)
        assert xn < axis < xp
        assert xn + xp == pytest.approx(2 * axis, abs=1e-6) and yn == pytest.approx(yp, abs=1e-6)


def test_catalog_latch_is_what_the_readme_command_draws():
    signed = CELLS["latch"]("latch")
    drawn = Latch(cross="nfet_01v8,pfet_01v8", w="1,2", l="0.15", name="latch")
    assert signed.subckt.text() == drawn.subckt.text()


@pytest.mark.parametrize("kwargs, option", [
    (dict(cross=("pfet_01v8", "nfet_01v8")), "cross"), (dict(cross="nokit_nfet,pfet_01v8"), "cross"),
    (dict(cross="nfet_01v8,pfet_01v8,nfet_01v8"), "cross"), (dict(w="1,2,3"), "w"), (dict(w="0.41,2"), "w"),
    (dict(w="1,0.41"), "w"), (dict(w="1,"), "w"), (dict(l=0.1), "l"), (dict(l="0.15,0.155"), "l"),
    (dict(l="0.152"), "l"), (dict(fingers=0), "fingers"), (dict(fingers="2,x"), "fingers"),
    (dict(fingers=1.5), "fingers"), (dict(name="1latch"), "name"), (dict(w="1e9,2"), "w"), (dict(w="1015"), "w"),
    (dict(w=(1.0, float("inf"))), "w"), (dict(l="nan"), "l"), (dict(l="0.15,20.25"), "l"), (dict(l=float("-inf")), "l"),
    (dict(fingers=65), "fingers"), (dict(fingers="2,65"), "fingers")])
def test_bad_options_name_themselves(kwargs, option):
    with pytest.raises(OptionError) as error:
        Latch(**kwargs)
    assert error.value.option == option


@pytest.mark.parametrize("w, fingers", [("0.42,0.42", 1), ("1,2", 3), ("0.42,0.84", "1,4")])
def test_every_size_keeps_the_mirror_symmetry(tmp_path, w, fingers):
    path = str(tmp_path / "latch.gds")
    Latch(w=w, fingers=fingers, name="latch").write_gds(path)
    test_drawing_is_its_own_mirror_image_but_for_the_cross_track_landings(path)
