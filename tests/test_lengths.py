import io

import klayout.db as kdb
import pytest

from listed import listed_miss
from runmatch.catalog import CELLS
from runmatch.check import check_cell, extract, lengths, spec
from runmatch.check.main import print_lengths

MET1, MET1_LABEL = (68, 20), (68, 5)


def wires(path, nets):
    """Straight met1 wires 260 nm wide, one a net, each labelled at its left end."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")
    for index, (net, length) in enumerate(nets.items()):
        y = index * 1000
        top.shapes(layout.layer(*MET1)).insert(kdb.Box(0, y, length, y + 260))
        top.shapes(layout.layer(*MET1_LABEL)).insert(kdb.Text(net, kdb.Trans(100, y + 130)))
    layout.write(str(path))
    return extract.read(path)


@pytest.mark.parametrize("dp, dn, fails", [
    (100000, 99010, False),   # 0.99% apart
    (100000, 98990, True),    # 1.01%
    (98990, 100000, True),    # the other net longer
    (99010, 100000, False),
    (100000, 100000, False),
])
def test_length_mismatch_limit(tmp_path, dp, dn, fails):
    found = lengths.check(wires(tmp_path / "cell.gds", {"dp": dp, "dn": dn}), [("dp", "dn")])
    assert bool(found) is fails
    if fails:
        assert found[0].message == "LENGTH MISMATCH"
        assert found[0].details == (f"dp/dn on met1: {dp / 1000:.3f} um against {dn / 1000:.3f} um, "
                                    f"{abs(dp - dn) / max(dp, dn):.2%} apart")


def test_length_is_area_over_the_track_width(tmp_path):
    extraction = wires(tmp_path / "cell.gds", {"dp": 12345})
    assert lengths.lengths(extraction, "dp") == {"li": 0, "met1": 12.345, "met2": 0, "met3": 0, "met4": 0}


def test_missing_net_fails(tmp_path):
    found = lengths.check(wires(tmp_path / "cell.gds", {"dp": 1000}), [("dp", "dn")])
    assert [(finding.message, finding.details) for finding in found] == [
        ("NET MISSING", "pair dp/dn: no net labelled dn")]


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "spec").mkdir()
    (tmp_path / "gds" / "cell.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    (tmp_path / "spec" / "cell.toml").write_text('differential = [["dp", "dn"]]\n')
    found = check_cell(tmp_path / "gds" / "cell.gds", tmp_path / "spec")
    assert [finding.message for finding in found][:1] == ["LAYOUT UNREADABLE"]


@pytest.mark.parametrize("text, error", [
    ('differential = "dp"\n', "differential is not a list of net pairs"),
    ('differential = [["dp"]]\n', "differential pair 1: ['dp'] is not two different net names"),
    ('differential = [["dp", "dp"]]\n', "differential pair 1: ['dp', 'dp'] is not two different net names"),
    ('differential = [["dp", 3]]\n', "differential pair 1: ['dp', 3] is not two different net names"),
    ('differential = [[\n', None),
])
def test_garbled_pairs_fail(tmp_path, text, error):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError) as raised:
        spec.differential(path)
    if error:
        assert str(raised.value) == error


def test_no_pairs_where_none_are_named(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('[[group]]\n')
    assert spec.differential(path) == []


@listed_miss("single_row_pair_lengths")
@pytest.mark.parametrize("name", ["pair_row", "pair_pfet", "pair_unit1", "pair_unit2"])
def test_single_row_pair_drains_match_in_length(tmp_path, name):
    # in one row the A units lie outside the B units, and the pair generator draws da's track over
    # the whole row; the two-row arrays are declared and checked in make check-layout
    cell = CELLS[name](name)
    cell.write_gds(str(tmp_path / f"{name}.gds"))
    assert lengths.check(extract.read(tmp_path / f"{name}.gds"), [("da", "db")]) == []


def test_lengths_table(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "spec").mkdir()
    wires(tmp_path / "gds" / "cell.gds", {"dp": 2000, "dn": 1990})
    (tmp_path / "spec" / "cell.toml").write_text('differential = [["dp", "dn"], ["outp", "outn"]]\n')
    out = io.StringIO()
    assert print_lengths(tmp_path / "gds" / "cell.gds", tmp_path / "spec", out) == 1
    assert out.getvalue().splitlines() == [
        "net          li    met1    met2    met3    met4",
        "dp        0.000   2.000   0.000   0.000   0.000",
        "dn        0.000   1.990   0.000   0.000   0.000",
        "outp    no net labelled outp",
        "outn    no net labelled outn",
    ]


@pytest.mark.parametrize("content, spec_text", [(b"garbled", 'differential = [["dp", "dn"]]\n'), (None, "")])
def test_lengths_table_fails_without_its_inputs(tmp_path, content, spec_text):
    (tmp_path / "spec").mkdir()
    gds = tmp_path / "cell.gds"
    if content is None:
        wires(gds, {"dp": 2000})
    else:
        gds.write_bytes(content)
    (tmp_path / "spec" / "cell.toml").write_text(spec_text)
    out = io.StringIO()
    assert print_lengths(gds, tmp_path / "spec", out) == 1
    assert out.getvalue().startswith("check-layout: ")
