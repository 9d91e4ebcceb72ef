import os

import pytest

from runmatch import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RUN = "make signoff CELL=strongarm at commit 1234abc"


@pytest.fixture
def write(tmp_path, monkeypatch, capsys):
    # the ports are read from cells/, relative to the project's root
    monkeypatch.chdir(ROOT)

    def run(case, config=None):
        out = tmp_path / "doc" / "strongarm.md"
        report = case if os.path.isabs(case) else os.path.join(CASES, case)
        status = datasheet.main(["--report", report, "--out", str(out), "--run", RUN]
                                + ["--config", str(config)] * bool(config))
        errors = capsys.readouterr().err.strip().splitlines()
        return status, errors, out

    return run


def rows(text):
    """{row name: its cells} of every table row in the datasheet."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in found:
            found[cells[0]] = cells[1:]
    return found


def refused(status, errors, out, words):
    assert status == 1
    assert len(errors) == 1 and words in errors[0], errors
    assert not out.parent.exists() or os.listdir(out.parent) == []


# reports that are refused

def test_missing_report_fails_with_one_line(write, tmp_path):
    refused(*write(str(tmp_path / "report.json")), "report.json: no such file")


def test_missing_spec_check_fails(write):
    refused(*write("datasheet_no_spec.json"), "holds no spec check")


def test_garbled_figure_fails(write):
    refused(*write("datasheet_garbled.json"), "spec.delay is '0.59764 ns', not a number")


# a drawn block, every row with figures

def test_row_just_past_its_limit_fails_and_one_just_inside_passes(write):
    status, errors, out = write("datasheet_drawn.json")
    assert status == 0, errors
    table = rows(out.read_text())
    assert table["delay"] == ["at most 1 ns", "1.001 ns", "ss, 175 C, 5 fF on qp and on qn", "-0.001 ns", "fail"]
    assert table["delay_tt_cold"] == ["at most 1 ns", "0.999 ns", "tt, -40 C, 5 fF on qp and on qn", "0.001 ns", "pass"]
    assert table["delay_tt_hot"][3:] == ["0 ns", "pass"]
    assert table["area"] == ["at most 400 um2", "312.5 um2", "the bounding box of strongarm", "87.5 um2", "pass"]


def test_drawn_goals_and_verdict(write):
    text = write("datasheet_drawn.json")[2].read_text()
    table = rows(text)
    assert table["metastability_z"] == ["at least 5.998", "6.2", "pass"]
    assert table["delay_tempco_ps_per_k"] == ["none", "0.00465", "computed"]
    assert "SIGNOFF FAIL" in text and "`make signoff CELL=strongarm` at commit 1234abc" in text


# a block with no layout yet

def test_rows_without_figures_are_not_measured(write):
    status, errors, out = write("datasheet_open.json")
    assert status == 0, errors
    text = out.read_text()
    table = rows(text)
    assert table["delay"] == ["at most 1 ns", "0.59764 ns", "ss, 175 C, 5 fF on qp and on qn", "0.40236 ns",
                              "pass on the schematic"]
    assert table["area"][-1] == "not measured: strongarm has no layout yet"
    assert table["noise"][-1] == "not measured: there is no [[bench]] named noise yet"
    assert table["energy_corners"][-1] == "fail on the schematic"
    assert table["metastability_z"][-1] == "not computed: this run measured no figure spec.delay_mc_mean"
    ports = text.split("## Ports")[1].split("##")[0]
    assert list(rows(ports))[1:] == ["clk", "inp", "inn", "qp", "qn", "vdd", "vss"]


# the point and the load of each row

def test_every_point_names_its_temperature(write):
    table = rows(write("datasheet_drawn.json")[2].read_text())
    assert table["offset"][2] == "tt, 27 C, sigma of 40 samples"
    assert table["delay_tt_cold"][2] == "tt, -40 C, 5 fF on qp and on qn"


def test_corner_temperature_is_read_from_the_configuration(write, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss"\ntemp = 27\n[[corner]]\nname = "tt"\ntemp = 30\n')
    config = tmp_path / "strongarm.toml"
    config.write_text(f'include = "{limits}"\n')
    table = rows(write("datasheet_drawn.json", config)[2].read_text())
    assert table["offset"][2] == "tt, 30 C, sigma of 40 samples"
    limits.write_text('[[corner]]\nname = "ss"\ntemp = 30\n[[corner]]\nname = "tt"\ntemp = 27\n')
    table = rows(write("datasheet_drawn.json", config)[2].read_text())
    assert table["offset"][2] == "tt, 27 C, sigma of 40 samples"


def test_configuration_without_the_point_is_refused(write, tmp_path):
    config = tmp_path / "strongarm.toml"
    refused(*write("datasheet_drawn.json", config), "strongarm.toml: no such file")
    config.write_text('[[corner]]\nname = "tt"\n')
    refused(*write("datasheet_drawn.json", config), "the corner 'tt' has no name or no temperature")
    config.write_text('[[corner]]\nname = "tt"\ntemp = "hot"\n')
    refused(*write("datasheet_drawn.json", config), "the corner 'tt' has no name or no temperature")
    config.write_text('[[corner]]\nname = "ss"\ntemp = 27\n')
    refused(*write("datasheet_drawn.json", config), "'tt, sigma of 40 samples' is at corner tt")
    config.write_text("kind = 'analog'\n")
    refused(*write("datasheet_drawn.json", config), "names no corner")


def test_place_reads_signoff_s_points():
    temps = {"tt": 27, "ss": -5.5}
    assert datasheet.place("ss temp=175", temps) == "ss, 175 C"
    assert datasheet.place("ss", temps) == "ss, -5.5 C"
    assert datasheet.place("tt sample 3 vdd=1.7", temps) == "tt, 27 C, sample 3, vdd = 1.7"
    assert datasheet.place("the bounding box of strongarm", temps) == "the bounding box of strongarm"


def test_load_follows_the_rows_of_the_transient_bench():
    block = datasheet.BLOCKS["strongarm"]
    for name in ("delay", "delay_tt_cold", "delay_mc_sigma", "energy", "energy_corners"):
        assert datasheet.row_load(name, block) == "5 fF on qp and on qn", name
    for name in ("offset", "offset_hot", "memory", "area", "delayed"):
        assert datasheet.row_load(name, block) is None, name
    assert datasheet.row_load("delay", {"summary": "", "ports": {}}) is None


def test_outputs_name_the_load_and_the_buffer(write):
    text = write("datasheet_drawn.json")[2].read_text()
    ports = rows(text.split("## Ports")[1].split("##")[0])
    for port in ("qp", "qn"):
        assert "minimum-size inverter" in ports[port][1]
        assert "5 fF on it, and a larger load needs a buffer." in ports[port][1]
    specification = text.split("## Specification")[1].split("##")[0]
    assert "load, 5 fF on each of qp and qn, with the clock from an ideal source with 50 ps edges" in specification
    assert "a larger load on either" in specification and "needs a buffer after it" in specification


def test_stated_load_and_clock_edge_are_the_transient_bench_s():
    """The datasheet's fixed words against the deck that the delay and energy rows run."""
    with open(os.path.join(ROOT, "benches", "strongarm_tran.sp")) as handle:
        deck = handle.read().lower()
    outputs = {"qpp", "qnp", "qpn", "qnn"}
    loads = [line.split() for line in deck.splitlines() if line.startswith("c") and line.split()[1] in outputs]
    assert sorted(words[1] for words in loads) == sorted(outputs)
    assert {words[2] for words in loads} == {"0"} and {words[3] for words in loads} == {"5f"}
    assert ".param tedge = 50p" in deck
    clocks = [line for line in deck.splitlines() if line.split()[:1] in (["vclkp"], ["vclkn"])]
    assert len(clocks) == 2 and all("pulse(0 {vdd} 0 {tedge} {tedge} " in line for line in clocks)
