import csv
import json

import pytest

from runmatch.study import model as study
from runmatch.study.model import StudyError

POINTS = [("tt", 27.0), ("ss", 175.0)]


def write_values(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)
    return str(path)


def write_report(path, points):
    report = {"points": [{"corner": corner, "temp_c": temp, "delay_ns": delay, "schematic_energy_fj": energy}
                         for (corner, temp), (delay, energy) in points.items()]}
    path.write_text(json.dumps(report))
    return str(path)


def values_rows(delays, energies):
    rows = [["delay", f"{corner} temp={temp:g}", value, "ns", "schematic"] for (corner, temp), value in delays.items()]
    rows += [["energy_corners", f"{corner} temp={temp:g}", value, "fJ", "schematic"]
             for (corner, temp), value in energies.items()]
    rows.append(["energy", "tt", 99.0, "fJ", "schematic"])
    return rows


def lines_for(tmp_path, predicted, delays, energies):
    prediction = study.read_prediction(write_report(tmp_path / "report.json", predicted))
    values = study.read_values(write_values(tmp_path / "values.csv", values_rows(delays, energies)))
    return study.compare(prediction, values)


# ---- the comparison against a hand calculation

def test_error_is_prediction_over_simulation(tmp_path):
    lines = lines_for(tmp_path, {("tt", 27.0): (0.5, 120.0)}, {("tt", 27.0): 0.625}, {("tt", 27.0): 100.0})
    assert lines[0]["delay_error"] == pytest.approx(-0.2)
    assert lines[0]["energy_error"] == pytest.approx(0.2)


@pytest.mark.parametrize("simulated, flagged", [(1.0 / 1.301, True), (1.0 / 1.299, False),
                                                 (1.0 / 0.699, True), (1.0 / 0.701, False)])
def test_thirty_percent_either_side(tmp_path, simulated, flagged):
    lines = lines_for(tmp_path, {("tt", 27.0): (1.0, 100.0)}, {("tt", 27.0): simulated}, {("tt", 27.0): 100.0})
    assert (study.off(lines[0]) == ["delay"]) is flagged


@pytest.mark.parametrize("order", [POINTS, POINTS[::-1]])
def test_worst_delay_and_energy_in_either_order(tmp_path, order):
    delays = {("tt", 27.0): 0.6, ("ss", 175.0): 0.9}
    energies = {("tt", 27.0): 140.0, ("ss", 175.0): 120.0}
    predicted = {point: (0.5, 130.0) for point in order}
    lines = lines_for(tmp_path, predicted, delays, energies)
    assert (study.worst(lines, "sim_delay")["corner"], study.worst(lines, "sim_energy")["corner"]) == ("ss", "tt")
    text = study.table(lines, "run X")
    assert "worst simulated delay is 0.900 ns at ss and 175 C" in text
    assert "greatest simulated energy 140.0 fJ at tt and 27 C" in text


# ---- the extracted block beside the schematic

def extracted_values(path, delays, energies):
    rows = [[row, where, value, unit, "layout"] for row, where, value, unit, _ in values_rows(delays, energies)]
    return study.read_values(write_values(path, rows), "layout")


@pytest.mark.parametrize("order", [POINTS, POINTS[::-1]])
def test_extracted_ratio_and_its_worst_point_in_either_order(tmp_path, order):
    # 0.8 ns extracted over 0.4 ns on the schematic is a ratio of 2.00; 210 fJ over 140 fJ is 1.50
    delays = {("tt", 27.0): 0.3, ("ss", 175.0): 0.4}
    energies = {("tt", 27.0): 140.0, ("ss", 175.0): 120.0}
    predicted = {point: (0.5, 130.0) for point in order}
    prediction = study.read_prediction(write_report(tmp_path / "report.json", predicted))
    values = study.read_values(write_values(tmp_path / "values.csv", values_rows(delays, energies)))
    extracted = extracted_values(tmp_path / "extracted.csv", {("tt", 27.0): 0.5, ("ss", 175.0): 0.8},
                                 {("tt", 27.0): 210.0, ("ss", 175.0): 200.0})
    lines = study.compare(prediction, values, extracted)
    slow = study.worst(lines, "x_delay")
    assert (slow["corner"], slow["delay_ratio"]) == ("ss", pytest.approx(2.0))
    assert study.worst(lines, "x_energy")["energy_ratio"] == pytest.approx(1.5)
    text = study.table(lines, "run X")
    assert "After extraction the worst delay is 0.800 ns at ss and 175 C, 2.00 times the schematic's there" in text
    assert "greatest energy 210.0 fJ at tt and 27 C" in text


def test_an_extracted_point_missing_fails(tmp_path):
    prediction = study.read_prediction(write_report(tmp_path / "report.json", {point: (0.5, 130.0) for point in POINTS}))
    values = study.read_values(write_values(tmp_path / "values.csv", values_rows(
        {point: 0.4 for point in POINTS}, {point: 140.0 for point in POINTS})))
    extracted = extracted_values(tmp_path / "extracted.csv", {("tt", 27.0): 0.5}, {point: 200.0 for point in POINTS})
    with pytest.raises(StudyError, match="ss 175 C: no extracted delay"):
        study.compare(prediction, values, extracted)


def test_schematic_figures_given_as_extracted_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", values_rows({("tt", 27.0): 0.4}, {("tt", 27.0): 140.0}))
    with pytest.raises(StudyError, match="'schematic' netlist, the study is of the layout"):
        study.read_values(path, "layout")


# ---- inputs that must stop the study

def test_missing_point_fails(tmp_path):
    with pytest.raises(StudyError, match="no simulated energy_corners"):
        lines_for(tmp_path, {point: (0.5, 100.0) for point in POINTS}, {point: 0.6 for point in POINTS},
                  {("tt", 27.0): 100.0})


@pytest.mark.parametrize("record, message", [
    (["delay", "tt temp=27", "fast", "ns", "schematic"], "no number"),
    (["delay", "tt", "0.5", "ns", "schematic"], "no corner and temperature"),
    (["delay", "tt temp=hot", "0.5", "ns", "schematic"], "no temperature"),
    (["delay", "tt temp=27", "0.5", "ns", "rc"], "the study is of the schematic"),
    (["delay", "tt temp=27", "-0.5", "ns", "schematic"], "is not a positive figure"),
    (["delay", "tt temp=27", "nan", "ns", "schematic"], "is not a positive figure"),
])
def test_garbled_values_fail(tmp_path, record, message):
    with pytest.raises(StudyError, match=message):
        study.read_values(write_values(tmp_path / "values.csv", [record]))


def test_repeated_point_fails(tmp_path):
    record = ["delay", "tt temp=27", "0.5", "ns", "schematic"]
    with pytest.raises(StudyError, match="twice"):
        study.read_values(write_values(tmp_path / "values.csv", [record, record]))


def test_missing_or_foreign_files_fail(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        study.read_values(str(tmp_path / "absent.csv"))
    with pytest.raises(StudyError, match="no such file"):
        study.read_prediction(str(tmp_path / "absent.json"))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(StudyError, match="not a signoff values file"):
        study.read_values(str(tmp_path / "other.csv"))
    (tmp_path / "other.json").write_text('{"points": [{"corner": "tt"}]}')
    with pytest.raises(StudyError, match="not a sizing report"):
        study.read_prediction(str(tmp_path / "other.json"))


def test_command_exits_non_zero_and_writes_nothing_on_a_bad_input(tmp_path, capsys):
    out = tmp_path / "table.rst"
    status = study.main(["--prediction", str(tmp_path / "absent.json"), "--values", str(tmp_path / "absent.csv"),
                         "--run", "run X", "--out", str(out)])
    assert status == 1 and not out.exists()
    assert "no such file" in capsys.readouterr().err
