import math
import os
import statistics

import pytest

from runmatch.study import mc
from runmatch.study.mc import McError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "strongarm.limits.toml")


def write_runs(folder, bench, values, figure, corner="tt"):
    """One run folder a sample, as signoff sim leaves them; None prints no figure (a voided run)."""
    for seed, value in enumerate(values, start=1):
        run = folder / bench / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        text = "trials = 12\n"
        text += f"{figure} = {value}\n" if value is not None else "no flip of the decision inside the window\n"
        (run / "run.log").write_text(text)
    return str(folder)


def samples_of(tmp_path, values, bench="offset", figure="offset_mv"):
    return mc.read_samples(write_runs(tmp_path, bench, values, figure), bench, figure)


def scaled(sigma, count=300):
    """count values of mean zero whose s is exactly sigma."""
    raw = [math.sin(1.7 * k) for k in range(count)]
    mean = statistics.fmean(raw)
    s = statistics.stdev(raw)
    return [(value - mean) * sigma / s for value in raw]


# ---- the chi-square interval against the review's worked factors and printed tables

@pytest.mark.parametrize("count, lower, upper", [(40, 0.819, 1.284), (300, 0.926, 1.087)])
def test_interval_factors_of_the_review(count, lower, upper):
    low, high = mc.sigma_interval(1.0, count)
    assert low == pytest.approx(lower, abs=0.0006) and high == pytest.approx(upper, abs=0.0006)


@pytest.mark.parametrize("p, dof, value", [(0.025, 39, 23.654), (0.975, 39, 58.120), (0.05, 1, 0.0039321),
                                           (0.95, 10, 18.307)])
def test_chi_square_quantiles_from_the_tables(p, dof, value):
    assert mc.chi2_quantile(p, dof) == pytest.approx(value, rel=2e-4)


def test_probability_at_z_of_six():
    # 0.5 * erfc(6 / sqrt(2)) = 9.866e-10, the review's worked figure
    assert mc.probability(6.0) == pytest.approx(9.866e-10, rel=1e-3)


# ---- the bound of the offset row, either side of it

@pytest.mark.parametrize("sigma, held", [(4.0 / 1.0873 * 0.999, True), (4.0 / 1.0873 * 1.001, False)])
def test_upper_bound_just_inside_and_just_past_the_row(tmp_path, sigma, held):
    offset = mc.summarize(samples_of(tmp_path / "offset", scaled(sigma)))
    delay = mc.summarize(samples_of(tmp_path / "tran", [0.5, 0.6, 0.55], "tran", "delay_ns"))
    figures = mc.report(offset, delay, mc.read_limits(LIMITS))
    assert figures["offset"]["holds_with_margin"] is held


@pytest.mark.parametrize("z, met", [(5.998 * 1.001, True), (5.998 * 0.999, False)])
def test_metastability_goal_just_inside_and_just_past(tmp_path, z, met):
    limits = mc.read_limits(LIMITS)
    sigma = 0.1
    mean = limits["t_avl_ns"] - z * sigma
    values = [mean + value for value in scaled(sigma, 40)]
    delay = mc.summarize(samples_of(tmp_path / "tran", values, "tran", "delay_ns"))
    offset = mc.summarize(samples_of(tmp_path / "offset", scaled(3.0, 40)))
    figures = mc.report(offset, delay, limits)
    assert figures["delay"]["z"] == pytest.approx(z, rel=1e-9)
    assert figures["delay"]["z_met"] is met


def test_sigma_is_over_count_less_one(tmp_path):
    # the three samples of the first probe run; signoff printed 3.852427 mV for them
    summary = mc.summarize(samples_of(tmp_path, [-2.79296, 4.90235, 1.38671]))
    assert summary["sigma"] == pytest.approx(3.852427, rel=1e-6)
    assert summary["mean"] == pytest.approx(1.165367, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_seeds_in_either_order_give_the_same_figures(tmp_path, order):
    values = [1.0, -3.0, 2.5, 0.5][::order]
    summary = mc.summarize(samples_of(tmp_path, values))
    assert summary["sigma"] == pytest.approx(statistics.stdev(values))
    assert summary["seeds"] == [1, 4]


# ---- voided, missing and garbled input

def test_voided_sample_is_listed_and_left_out(tmp_path):
    samples = samples_of(tmp_path, [1.0, None, 2.0, 4.0])
    summary = mc.summarize(samples)
    assert summary["voided"] == [2] and summary["count"] == 3
    assert summary["sigma"] == pytest.approx(statistics.stdev([1.0, 2.0, 4.0]))


def test_voided_sample_fails_the_command(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_runs(runs, "offset", [1.0, None, 2.0], "offset_mv")
    write_runs(runs, "tran", [0.5, 0.6, 0.7], "delay_ns")
    assert mc.main(["--runs", str(runs), "--samples", "3", "--limits", LIMITS]) == 1
    out = capsys.readouterr()
    assert "1 voided (seeds 2)" in out.out and "voided samples" in out.err


def test_whole_command_prints_the_figures(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_runs(runs, "offset", [1.0, -1.0, 2.0], "offset_mv")
    write_runs(runs, "tran", [0.5, 0.6, 0.7], "delay_ns")
    assert mc.main(["--runs", str(runs), "--samples", "3", "--limits", LIMITS]) == 0
    out = capsys.readouterr().out
    assert "sigma 1.528 mV" in out and "z = 44.00" in out


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_runs(runs, "offset", [1.0, -1.0, 2.0], "offset_mv")
    write_runs(runs, "tran", [0.5, 0.6, 0.7], "delay_ns")
    assert mc.main(["--runs", str(runs), "--samples", "4", "--limits", LIMITS]) == 2
    assert "seeds 1 to 4 were asked for" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path):
    with pytest.raises(McError, match="no such folder"):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


def test_missing_log_fails(tmp_path):
    (tmp_path / "offset" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(McError, match="no such file"):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


def test_no_sample_runs_fail(tmp_path):
    (tmp_path / "offset" / "tt").mkdir(parents=True)
    with pytest.raises(McError, match="no sample runs"):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


@pytest.mark.parametrize("text", ["offset_mv = 1.2.3\n", "offset_mv = nan\n", "offset_mv = \n"])
def test_garbled_figure_fails(tmp_path, text):
    run = tmp_path / "offset" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    with pytest.raises(McError):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


def test_figure_printed_twice_fails(tmp_path):
    run = tmp_path / "offset" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("offset_mv = 1.0\noffset_mv = 2.0\n")
    with pytest.raises(McError, match="2 times"):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


def test_samples_at_two_corners_fail(tmp_path):
    write_runs(tmp_path, "offset", [1.0, 2.0], "offset_mv")
    write_runs(tmp_path / "other", "offset", [1.0], "offset_mv", corner="ss")
    os.rename(tmp_path / "other" / "offset" / "ss_sample_1", tmp_path / "offset" / "ss_sample_1")
    with pytest.raises(McError, match="2 corners"):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


def test_one_figure_gives_no_sigma(tmp_path):
    with pytest.raises(McError, match="at least two"):
        mc.summarize(samples_of(tmp_path, [1.0, None]))


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(McError, match="no such file"):
        mc.read_limits(str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kind = 'analog'\n[[spec]]\nname = 'delay'\n")
    with pytest.raises(McError, match="no offset, delay or energy row"):
        mc.read_limits(str(garbled))


def test_signoff_sigma_that_differs_fails(tmp_path, capsys):
    runs = tmp_path / "spec"
    write_runs(runs, "offset", [1.0, -1.0, 2.0], "offset_mv")
    write_runs(runs, "tran", [0.5, 0.6, 0.7], "delay_ns")
    (runs / "values.csv").write_text('row,where,value,unit,netlist\noffset,"tt, sigma of 3 samples",3.0,mV,schematic\n')
    assert mc.main(["--runs", str(runs), "--samples", "3", "--limits", LIMITS]) == 2
    assert "differ" in capsys.readouterr().err


def test_first_forty_seeds_are_reported_beside(tmp_path):
    values = scaled(3.0, 300)
    samples = samples_of(tmp_path, values)
    first = mc.first_seeds(samples)
    assert sorted(first) == list(range(1, 41))
    assert mc.summarize(first)["sigma"] == pytest.approx(statistics.stdev(values[:40]))
    assert mc.first_seeds({seed: 1.0 for seed in range(2, 50)}) is None


@pytest.mark.parametrize("offset, status", [(10.3, 0), (-10.001, 0), (9.99, 1), (None, 1)])
def test_voided_delay_sample_explained_only_by_an_offset_beyond_the_input(tmp_path, capsys, offset, status):
    runs = tmp_path / "spec"
    write_runs(runs, "offset", [1.0, offset, 2.0, -1.5], "offset_mv")
    write_runs(runs, "tran", [0.5, None, 0.7, 0.6], "delay_ns")
    assert mc.main(["--runs", str(runs), "--samples", "4", "--limits", LIMITS]) == status
    out = capsys.readouterr().out
    assert "1 voided (seeds 2)" in out
    assert ("lies beyond the bench's 10 mV input" in out) is (status == 0)


@pytest.mark.parametrize("count, verdict", [(299, None), (300, True)])
def test_margin_is_judged_over_three_hundred_samples(tmp_path, count, verdict):
    point = {"corner": "tt", "temp_c": 27.0}
    offset = {**mc.summarize(samples_of(tmp_path / "offset", scaled(3.0, count))), **point}
    delay = {**mc.summarize(samples_of(tmp_path / "tran", [0.5, 0.6, 0.55], "tran", "delay_ns")), **point}
    figures = mc.report(offset, delay, mc.read_limits(LIMITS))
    assert figures["offset"]["holds_with_margin"] is verdict
    assert ("judged on the upper bound over 300" in "\n".join(mc.lines(figures))) is (verdict is None)


def test_signoff_sigma_read_from_values_of_either_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset,"tt, sigma of 40 samples",3.59,mV,extracted\n')
    assert mc.signoff_sigma(str(path)) == 3.59
    path.write_text('row,where,value,unit,netlist\noffset,"tt, sigma of 40 samples",wide,mV,schematic\n')
    with pytest.raises(McError, match="no number"):
        mc.signoff_sigma(str(path))


def test_samples_run_with_an_at_value_are_read(tmp_path):
    for seed, value in ((1, 1.5), (2, -0.5)):
        run = tmp_path / "offset" / f"tt_preceding_0.0_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {value}\n")
    assert mc.read_samples(str(tmp_path), "offset", "offset_mv") == {1: 1.5, 2: -0.5}


def test_two_runs_of_one_seed_fail(tmp_path):
    for name in ("tt_preceding_0.0_sample_1", "tt_preceding_1.0_sample_1"):
        run = tmp_path / "offset" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(McError, match="two runs of seed 1"):
        mc.read_samples(str(tmp_path), "offset", "offset_mv")


def test_offset_alone_is_read_without_a_transient_bench(tmp_path, capsys):
    runs = write_runs(tmp_path, "offset", [1.0, -1.0, 2.0], "offset_mv")
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--offset-only",
                    "--json", str(tmp_path / "summary.json")]) == 0
    out = capsys.readouterr().out
    assert "offset_mv: 3 samples" in out and "the transient bench did not run" in out
    import json
    assert json.loads((tmp_path / "summary.json").read_text())["delay"] is None


def test_offset_alone_refuses_a_transient_bench_that_ran(tmp_path, capsys):
    write_runs(tmp_path, "offset", [1.0, -1.0, 2.0], "offset_mv")
    runs = write_runs(tmp_path, "tran", [0.5, 0.5, 0.6], "delay_ns")
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--offset-only"]) == 2
    assert "would leave it unread" in capsys.readouterr().err


def test_without_offset_only_a_missing_transient_bench_fails(tmp_path, capsys):
    runs = write_runs(tmp_path, "offset", [1.0, -1.0, 2.0], "offset_mv")
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS]) == 2
    assert "tran: no such folder" in capsys.readouterr().err


def test_point_of_samples_run_hot_at_one_corner(tmp_path, capsys):
    runs = tmp_path / "spec"
    for seed, value in ((1, 1.5), (2, -0.5), (3, 0.25)):
        run = runs / "offset" / f"ff_temp_175.0_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = {value}\n")
    assert mc.sample_point(str(runs), "offset") == ("ff", 175.0)
    assert mc.main(["--runs", str(runs), "--samples", "3", "--limits", LIMITS, "--offset-only"]) == 0
    assert "offset_mv: 3 samples at ff 175 C, seeds 1 to 3" in capsys.readouterr().out


def test_point_without_a_temperature_is_the_corners_own(tmp_path):
    write_runs(tmp_path, "offset", [1.0, 2.0], "offset_mv", corner="ss")
    assert mc.sample_point(str(tmp_path), "offset") == ("ss", 27.0)


@pytest.mark.parametrize("names", [("ff_temp_175.0_sample_1", "ff_temp_-40.0_sample_2"),
                                   ("ff_temp_-40.0_sample_1", "ff_temp_175.0_sample_2"),
                                   ("tt_sample_1", "tt_temp_175.0_sample_2")])
def test_samples_at_two_temperatures_fail(tmp_path, names):
    for name in names:
        run = tmp_path / "offset" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(McError, match="samples at 2 points"):
        mc.sample_point(str(tmp_path), "offset")


def test_point_of_no_samples_fails(tmp_path):
    (tmp_path / "offset").mkdir()
    with pytest.raises(McError, match="samples at 0 points"):
        mc.sample_point(str(tmp_path), "offset")


def _signoff_folder(tmp_path, typical, hot, values=None):
    """A spec folder as signoff run leaves it with the offset and offset_hot rows and the delay samples."""
    runs = tmp_path / "spec"
    write_runs(runs, "tran", [0.5, 0.6, 0.55], "delay_ns")
    for seed, (low, high) in enumerate(zip(typical, hot), start=1):
        for name, value in ((f"tt_sample_{seed}", low), (f"ff_temp_175_sample_{seed}", high)):
            run = runs / "offset" / name
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"offset_mv = {value}\n")
    if values is not None:
        (runs / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(values))
    return str(runs)


TYPICAL_SAMPLES, HOT_SAMPLES = [1.0, -1.0, 2.0], [3.0, -3.0, 0.0]


@pytest.mark.parametrize("order", [1, -1])
def test_each_point_of_a_signoff_run_is_read_alone(tmp_path, capsys, order):
    rows = [f'offset,"tt, sigma of 3 samples",{statistics.stdev(TYPICAL_SAMPLES)},mV,layout\n',
            f'offset_hot,"ff temp=175, sigma of 3 samples",{statistics.stdev(HOT_SAMPLES)},mV,layout\n'][::order]
    runs = _signoff_folder(tmp_path, TYPICAL_SAMPLES, HOT_SAMPLES, rows)
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--point", "tt:27"]) == 0
    out = capsys.readouterr().out
    assert "offset_mv: 3 samples at tt 27 C" in out and "sigma 1.528 mV" in out and "delay_ns: 3 samples" in out
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--point", "ff:175", "--offset-only"]) == 0
    out = capsys.readouterr().out
    assert "offset_mv: 3 samples at ff 175 C" in out and "sigma 3.000 mV" in out


def test_signoff_sigma_that_differs_at_the_hot_point_fails(tmp_path, capsys):
    rows = [f'offset,"tt, sigma of 3 samples",{statistics.stdev(TYPICAL_SAMPLES)},mV,layout\n',
            'offset_hot,"ff temp=175, sigma of 3 samples",2.9,mV,layout\n']
    runs = _signoff_folder(tmp_path, TYPICAL_SAMPLES, HOT_SAMPLES, rows)
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--point", "ff:175", "--offset-only"]) == 2
    assert "signoff's offset sigma 2.9 mV" in capsys.readouterr().err


def test_two_points_without_a_point_fail(tmp_path, capsys):
    runs = _signoff_folder(tmp_path, TYPICAL_SAMPLES, HOT_SAMPLES)
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS]) == 2
    assert "samples at 2 corners" in capsys.readouterr().err


def test_a_point_without_samples_fails(tmp_path, capsys):
    runs = _signoff_folder(tmp_path, TYPICAL_SAMPLES, HOT_SAMPLES)
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--point", "ss:175", "--offset-only"]) == 2
    assert "no sample runs at ss 175 C" in capsys.readouterr().err


def test_offset_only_refuses_delay_samples_at_its_point(tmp_path, capsys):
    runs = _signoff_folder(tmp_path, TYPICAL_SAMPLES, HOT_SAMPLES)
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--point", "tt:27", "--offset-only"]) == 2
    assert "--offset-only would leave it unread" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["ff", "ff:", ":175", "ff:hot", "ff:nan"])
def test_garbled_point_fails(tmp_path, capsys, text):
    runs = _signoff_folder(tmp_path, TYPICAL_SAMPLES, HOT_SAMPLES)
    assert mc.main(["--runs", runs, "--samples", "3", "--limits", LIMITS, "--point", text]) == 2
    assert "is not CORNER:TEMP" in capsys.readouterr().err


def test_signoff_row_without_a_point_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset_hot,"ff warm=175, sigma of 3 samples",3.0,mV,layout\n')
    with pytest.raises(McError, match="no point in"):
        mc.signoff_sigma(str(path), ("ff", 175.0))
