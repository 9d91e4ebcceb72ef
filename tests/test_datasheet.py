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

    def run(case):
        out = tmp_path / "doc" / "strongarm.md"
        report = case if os.path.isabs(case) else os.path.join(CASES, case)
        status = datasheet.main(["--report", report, "--out", str(out), "--run", RUN])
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
    assert table["delay"] == ["at most 1 ns", "1.001 ns", "ss, 175 C", "-0.001 ns", "fail"]
    assert table["delay_tt_cold"] == ["at most 1 ns", "0.999 ns", "tt, -40 C", "0.001 ns", "pass"]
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
    assert table["delay"] == ["at most 1 ns", "0.59764 ns", "ss, 175 C", "0.40236 ns", "pass on the schematic"]
    assert table["area"][-1] == "not measured: strongarm has no layout yet"
    assert table["noise"][-1] == "not measured: there is no [[bench]] named noise yet"
    assert table["energy_corners"][-1] == "fail on the schematic"
    assert table["metastability_z"][-1] == "not computed: this run measured no figure spec.delay_mc_mean"
    ports = text.split("## Ports")[1].split("##")[0]
    assert list(rows(ports))[1:] == ["clk", "inp", "inn", "qp", "qn", "vdd", "vss"]
