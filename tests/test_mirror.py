from pathlib import Path

import pytest

from runmatch import Mirror
from runmatch.check import extract
from runmatch.check.groups import resolve
from runmatch.check.spec import read
from runmatch.errors import OptionError
from runmatch.place import PatternError, check

SPEC = Path(__file__).resolve().parent.parent / "spec"


def _devices(cell):
    return [tuple(line.split()[1:5]) for line in cell.subckt.text().splitlines() if line.startswith("X")]


def test_one_to_four_holds_four_times_the_reference_fingers():
    cell = Mirror(name="mirror", fingers=2, ratio=4, pattern="BBABB")
    devices = _devices(cell)
    assert devices.count(("dref", "g", "s", "b")) == 2
    assert devices.count(("dout", "g", "s", "b")) == 8
    # two end dummies from the source to their outer diffusion on the body, one dummy row of 12
    # fingers above and one below
    assert devices.count(("b", "b", "s", "b")) + devices.count(("s", "b", "b", "b")) == 2
    assert devices.count(("b", "b", "b", "b")) == 24
    assert cell.subckt.ports == ["g", "dref", "dout", "s", "b"]


def test_one_gate_net_has_one_pin():
    cell = Mirror(name="mirror")
    assert sorted(cell.pins) == ["b", "dout", "dref", "g", "s"]
    assert len(cell.pins["g"]) == 1


def test_two_rows_join_their_gate_tracks():
    cell = Mirror(name="mirror", type="pfet_01v8", fingers=4, ratio=2, pattern="BAB/BAB", ring="n")
    devices = _devices(cell)
    assert devices.count(("dref", "g", "s", "b")) == 4 and devices.count(("dout", "g", "s", "b")) == 8


@pytest.mark.parametrize("pattern, ratio", [("BBABB", 2), ("BBABB", 3), ("BAB", 4), ("ABBBB", 4)])
def test_pattern_out_of_ratio_or_centroid_is_refused(pattern, ratio):
    with pytest.raises(PatternError):
        Mirror(pattern=pattern, ratio=ratio)


def test_ratio_check_counts_units_in_both_directions():
    rows, per_unit, _ = check("BBABB", 2, ratio=4)
    assert per_unit == 2
    with pytest.raises(PatternError, match="4 times"):
        check("BAB", 2, ratio=4)
    with pytest.raises(PatternError, match="4 times"):
        check("BBBBBABBBBB", 2, ratio=4)


@pytest.mark.parametrize("kwargs, option", [
    (dict(ratio=0), "ratio"), (dict(ratio=2.5), "ratio"), (dict(ratio=True), "ratio"), (dict(fingers=0), "fingers"),
    (dict(type="nokit_nfet"), "type"), (dict(ring="n"), "ring"), (dict(w=0.3), "w"), (dict(name="a b"), "name"),
    (dict(w=1015), "w"), (dict(l=float("nan")), "l"), (dict(dummies=9), "dummies"), (dict(ratio=65), "ratio")])
def test_bad_options_name_themselves(kwargs, option):
    with pytest.raises(OptionError) as error:
        Mirror(**kwargs)
    assert error.value.option == option


def test_output_fingers_count_against_the_limit_of_one_device():
    # 2 A and 10 B units with coinciding centroids, so only the count refuses 16 fingers at 1:5
    check("BBABBB/BBBABB", 16, ratio=5)
    with pytest.raises(OptionError, match="80 in the output") as error:
        Mirror(fingers=16, ratio=5, pattern="BBABBB/BBBABB")
    assert error.value.option == "fingers" and "from 1 to 12" in error.value.allowed
    devices = Mirror(fingers=16, ratio=4, pattern="BBABB").subckt.devices
    assert sum("dout" in device.nets for device in devices) == 64


def test_one_finger_units_refused_where_a_drain_would_sit_between_reference_and_output():
    with pytest.raises(OptionError, match="no orientation") as error:
        Mirror(fingers=1, pattern="BBABB")
    assert error.value.option == "fingers"


def test_reference_and_output_centroids_sit_on_the_written_coordinates(tmp_path):
    # BBABB, two fingers a unit, one end dummy: 12 gates of l 0.5 at a pitch of 0.78 um from x 0.285, so
    # the reference holds gates 5 and 6 (centres 4.435 and 5.215) and the output gates 1 to 4 and 7 to 10;
    # both centroids fall on the row's centre, x 4.825, and on the diffusion's middle, y 0.5
    path = tmp_path / "mirror_x4.gds"
    Mirror(name="mirror_x4", fingers=2, ratio=4, pattern="BBABB").write_gds(str(path))
    extraction = extract.read(path)
    members, findings = resolve(extraction, read(SPEC / "mirror_x4.toml")[0])
    assert findings == []
    reference, output = members.devices
    assert len(reference) == 2 and len(output) == 8
    for transistors in (reference, output):
        area = sum(transistor.area for transistor in transistors)
        x = sum(transistor.area * transistor.centre[0] for transistor in transistors) / area
        y = sum(transistor.area * transistor.centre[1] for transistor in transistors) / area
        assert (float(x), float(y)) == (4825, 500)
    assert sorted(float(transistor.centre[0]) for transistor in reference) == [4435, 5215]
