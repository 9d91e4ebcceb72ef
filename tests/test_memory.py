"""The memory study's reader on written logs, against the row of signoff/strongarm.toml."""
import pytest

from runmatch.study import memory

POINTS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 175)]
BRACKET_MV = 0.0390625
LIMIT_MV = 0.25


def log_text(after_high=0.5, after_low=0.5, bracket=BRACKET_MV):
    lines = ["after high, trial 12 at vid 0.5 mV: preceding decision 1 at 0.02 V, decision 1", "trials = 24"]
    for name, value in (("threshold_after_high_mv", after_high), ("threshold_after_low_mv", after_low),
                        ("memory_bracket_mv", bracket)):
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def write_runs(folder, special=None):
    """Runs at the nine points as signoff sim leaves them, every log the default but those in special."""
    for corner, temp in POINTS:
        run = folder / "memory" / f"{corner}_temp_{temp}"
        run.mkdir(parents=True)
        text = (special or {}).get((corner, temp), log_text())
        if text is not None:
            (run / "run.log").write_text(text)
    return folder


def study(capsys, folder, *options):
    status = memory.main(["--runs", str(folder), *options])
    out, err = capsys.readouterr()
    return status, out, err.strip().splitlines()


def test_row_is_read_from_the_configuration():
    limit, points = memory.read_row("signoff/strongarm.toml")
    assert limit == LIMIT_MV
    assert sorted(points) == sorted((corner, float(temp)) for corner, temp in POINTS)


def test_nine_points_are_tabled(tmp_path, capsys):
    status, out, err = study(capsys, write_runs(tmp_path))
    assert status == 0 and err == []
    rows = out.splitlines()
    assert len(rows) == 10 and "memory + bracket" in rows[0]
    assert rows[1].startswith("tt -40 C") and rows[-1].startswith("ff 175 C")
    assert all(row.endswith("holds") for row in rows[1:])


@pytest.mark.parametrize("high, low", [(0.6, 0.5), (0.5, 0.6), (-0.05, 0.05), (0.05, -0.05)])
def test_difference_is_absolute_in_either_order(tmp_path, high, low):
    path = tmp_path / "run"
    path.mkdir()
    (path / "run.log").write_text(log_text(high, low))
    figures = memory.read_run(str(path))
    assert figures["memory"] == pytest.approx(0.1)
    assert figures["judged"] == pytest.approx(0.1 + BRACKET_MV)


@pytest.mark.parametrize("difference, status", [(LIMIT_MV - BRACKET_MV + 1e-5, 1), (LIMIT_MV - BRACKET_MV - 1e-5, 0)])
def test_memory_and_bracket_are_judged_together(tmp_path, capsys, difference, status):
    special = {("ss", 175): log_text(0.3 + difference, 0.3)}
    found, out, err = study(capsys, write_runs(tmp_path, special))
    assert found == status, (out, err)
    (row,) = [row for row in out.splitlines() if row.startswith("ss 175 C")]
    assert row.endswith("OVER" if status else "holds")
    if status:
        assert err == ["make memory: memory + bracket over 0.25 mV at 1 of 9 points"]


@pytest.mark.parametrize("text, says", [
    ("after high, trial 1 at vid -19.98 mV: preceding decision -1 at 0.02 V, decision -1\n"
     "memory run void: the period before trial 1 decided -1 at vpre 0.02 V\ntrials = 1\n", "voided"),
    (log_text(after_low=None), "no threshold_after_low_mv, the threshold after a low decision"),
    (log_text(after_high=None), "no threshold_after_high_mv, the threshold after a high decision"),
    (log_text(bracket=None), "no memory_bracket_mv"),
    (log_text(bracket=0.0), "is not a bracket"),
    (log_text().replace("threshold_after_high_mv = 0.5", "threshold_after_high_mv = 0.5e"), "no number"),
    (log_text() + "threshold_after_high_mv = 0.6\n", "printed 2 times"),
    ("", "no threshold_after_high_mv"),
    (None, "no such file"),
])
def test_a_run_that_cannot_be_read_fails_in_one_line(tmp_path, capsys, text, says):
    status, out, err = study(capsys, write_runs(tmp_path, {("tt", 27): text}))
    assert status == 2 and out == ""
    assert len(err) == 1 and err[0].startswith("make memory: ") and says in err[0], err
    if text is not None:
        assert "tt_temp_27" in err[0]


def test_a_missing_point_fails(tmp_path, capsys):
    folder = write_runs(tmp_path)
    (folder / "memory" / "ff_temp_-40" / "run.log").unlink()
    (folder / "memory" / "ff_temp_-40").rmdir()
    status, _, err = study(capsys, folder)
    assert status == 2 and err == [f"make memory: {folder}/memory: no run at ff -40 C"]


def test_no_runs_fail(tmp_path, capsys):
    status, _, err = study(capsys, tmp_path)
    assert status == 2 and len(err) == 1 and "no such folder" in err[0]


@pytest.mark.parametrize("name", ["tt_memory_bracket_mv_0.02_temp_27", "tt_temp_27.0_memory_bracket_mv_0.02"])
def test_a_point_can_be_chosen(tmp_path, capsys, name):
    run = tmp_path / "memory" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_text(bracket=0.01953125))
    status, out, err = study(capsys, tmp_path, "--corner", "tt", "--temp", "27", "--bracket", "0.02")
    assert status == 0 and err == [] and len(out.splitlines()) == 2
    status, _, err = study(capsys, tmp_path, "--corner", "tt", "--temp", "27", "--bracket", "0.01")
    assert status == 2 and "where at most 0.01 mV was asked for" in err[0]


def test_a_chosen_point_leaves_the_others_unread(tmp_path, capsys):
    folder = write_runs(tmp_path, {("ss", 175): log_text(bracket=None)})
    status, out, err = study(capsys, folder, "--corner", "tt", "--temp", "27")
    assert status == 0 and err == [] and len(out.splitlines()) == 2


def test_a_run_at_no_point_of_the_row_fails(tmp_path, capsys):
    folder = write_runs(tmp_path)
    (folder / "memory" / "tt_temp_85").mkdir()
    (folder / "memory" / "tt_temp_85" / "run.log").write_text(log_text())
    status, _, err = study(capsys, folder)
    assert status == 2 and err == [f"make memory: {folder}/memory: runs at tt 85 C, which are not points of the memory row"]


@pytest.mark.parametrize("text", ["0", "-0.02", "abc", "", "1_0", "0x1", "nan", "41", "0.0005"])
def test_bad_bracket_is_refused(capsys, text):
    assert memory.main(["--check", "--bracket", text]) == 2
    (line,) = capsys.readouterr().err.strip().splitlines()
    assert line.startswith(f"make memory: BRACKET={text!r} is not a bracket")


@pytest.mark.parametrize("text", ["0.02", ".02", "2e-2", "0.0390625", "40"])
def test_bracket_in_range_is_taken(text):
    assert memory.main(["--check", "--bracket", text]) == 0
