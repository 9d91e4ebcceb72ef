import json
import os

import pytest

from runmatch.study import corners
from runmatch.study.corners import CornersError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "strongarm.limits.toml")


def write_run(folder, corner, temp, sigma, count=300, upper_factor=1.087, netlist="layout", voided=()):
    folder.mkdir(parents=True)
    offset = {"corner": corner, "temp_c": temp, "count": count, "sigma": sigma, "sigma_lower": sigma * 0.926,
              "sigma_upper": sigma * upper_factor, "voided": list(voided), "first_40": {"sigma": sigma * 0.95}}
    (folder / "summary.json").write_text(json.dumps({"offset": offset, "delay": None}))
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'offset,"{corner}, sigma of {count} samples",{sigma},mV,{netlist}\n'
        f'offset_hot,"ff temp=175, sigma of {count} samples",{sigma},mV,{netlist}\n')
    return str(folder)


def write_model(path, offsets):
    path.write_text(json.dumps({"offsets": [{"corner": corner, "temp_c": temp, "offset_mv": value}
                                            for (corner, temp), value in offsets.items()]}))
    return str(path)


MODEL = {("tt", 27.0): 3.3, ("ff", 175.0): 3.6}


def run_main(tmp_path, runs, model=MODEL):
    out = tmp_path / "corners.rst"
    args = ["--sizing", write_model(tmp_path / "sizing.json", model), "--limits", LIMITS, "--run", "a test",
            "--out", str(out)]
    for run in runs:
        args += ["--point", run]
    return corners.main(args), out


def test_table_of_two_points(tmp_path):
    runs = [write_run(tmp_path / "hot", "ff", 175.0, 3.5), write_run(tmp_path / "typical", "tt", 27.0, 3.2)]
    status, out = run_main(tmp_path, runs)
    assert status == 0
    text = out.read_text()
    assert "   * - ff, 175 °C\n     - extracted\n     - 3.60\n     - 300\n     - 3.50\n     - 3.24 to 3.80" in text
    assert "The highest of these is ff and 175 °C, at 3.50 mV." in text


@pytest.mark.parametrize("order", [1, -1])
def test_highest_in_either_order(tmp_path, order):
    runs = [corners.read_run(write_run(tmp_path / "a", "ff", 175.0, 3.5)),
            corners.read_run(write_run(tmp_path / "b", "tt", 27.0, 3.2))][::order]
    assert corners.highest(runs)["corner"] == "ff"


@pytest.mark.parametrize("factor, expected", [(4.0 / 3.6 * 0.999, "holds with margin"),
                                              (4.0 / 3.6 * 1.001, "within the row, without margin")])
def test_margin_just_inside_and_just_past(tmp_path, factor, expected):
    run = corners.read_run(write_run(tmp_path / "a", "ff", 175.0, 3.6, upper_factor=factor))
    assert corners.verdict(run, 4.0) == expected


def test_sigma_just_past_the_row(tmp_path):
    run = corners.read_run(write_run(tmp_path / "a", "ff", 175.0, 4.001))
    assert corners.verdict(run, 4.0) == "over the row"


def test_fewer_samples_give_no_margin(tmp_path):
    run = corners.read_run(write_run(tmp_path / "a", "ff", 175.0, 3.0, count=299))
    assert corners.verdict(run, 4.0) == "within the row"


def test_missing_summary_fails(tmp_path):
    status, _ = run_main(tmp_path, [str(tmp_path / "nothing")])
    assert status == 1


def test_garbled_summary_fails(tmp_path):
    folder = tmp_path / "a"
    write_run(folder, "ff", 175.0, 3.5)
    (folder / "summary.json").write_text('{"offset": {"corner": "ff"')
    with pytest.raises(CornersError, match="not JSON"):
        corners.read_run(str(folder))


def test_summary_without_a_figure_fails(tmp_path):
    folder = tmp_path / "a"
    write_run(folder, "ff", 175.0, 3.5)
    (folder / "summary.json").write_text(json.dumps({"offset": {"corner": "ff", "temp_c": 175.0}}))
    with pytest.raises(CornersError, match="no offset figures"):
        corners.read_run(str(folder))


def test_unknown_netlist_fails(tmp_path):
    with pytest.raises(CornersError, match="unknown netlist 'drawn'"):
        corners.read_run(write_run(tmp_path / "a", "ff", 175.0, 3.5, netlist="drawn"))


def test_missing_values_fail(tmp_path):
    folder = tmp_path / "a"
    write_run(folder, "ff", 175.0, 3.5)
    os.remove(folder / "spec" / "values.csv")
    with pytest.raises(CornersError, match="no such file"):
        corners.read_run(str(folder))


def test_point_missing_from_the_model_fails(tmp_path, capsys):
    runs = [write_run(tmp_path / "a", "ss", 175.0, 3.5)]
    status, _ = run_main(tmp_path, runs)
    assert status == 1 and "no offset at ss 175 C" in capsys.readouterr().err


def test_two_runs_at_one_point_fail(tmp_path, capsys):
    runs = [write_run(tmp_path / "a", "ff", 175.0, 3.5), write_run(tmp_path / "b", "ff", 175.0, 3.4)]
    status, _ = run_main(tmp_path, runs)
    assert status == 1 and "two runs at one point" in capsys.readouterr().err


def test_voided_samples_fail(tmp_path, capsys):
    runs = [write_run(tmp_path / "a", "ff", 175.0, 3.5, voided=[7])]
    status, _ = run_main(tmp_path, runs)
    assert status == 1 and "voided samples [7]" in capsys.readouterr().err


# ---- the committed table

def committed_rows():
    """{point: fields} of the committed doc/offset_corners.rst."""
    with open(os.path.join(ROOT, "doc", "offset_corners.rst")) as handle:
        lines = handle.read().splitlines()
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = line[len("   * - "):]
            rows[current] = []
        elif line.startswith("     - ") and current is not None:
            rows[current].append(line[len("     - "):])
    rows.pop("point", None)
    return rows


def test_committed_table_holds_the_highest_point_over_300_samples():
    rows = committed_rows()
    assert "ff, 175 °C" in rows
    netlist, _, samples, sigma, _, _, _ = rows["ff, 175 °C"]
    assert netlist == "extracted" and int(samples) >= 300
    assert float(sigma) == max(float(fields[3]) for fields in rows.values())
    assert float(sigma) <= 4.0


def test_committed_table_holds_the_margin_at_the_highest_point():
    assert committed_rows()["ff, 175 °C"][-1] == "holds with margin"
