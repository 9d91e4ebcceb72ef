import json
import os

import pytest

from runmatch.study import frontier
from runmatch.study.frontier import FrontierError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "strongarm.limits.toml")
SPEC = os.path.join(ROOT, "spec", "strongarm.toml")
ROUTE_FJ = 9.72


def values(path, delays, energy=140.0, netlist="schematic"):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"delay,{where},{value},ns,{netlist}" for where, value in delays]
    if energy is not None:
        lines.append(f"energy,tt,{energy},fJ,{netlist}")
    lines.append('offset,"tt, sigma of 300 samples",3.5,mV,schematic')
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def sizing_report(offset=3.5, energy=150.0):
    return {"energy_fj": energy + ROUTE_FJ, "offset_mv": offset, "offset_pair_mv": 3.0, "offset_latch_mv": 1.8,
            "clock_route_fj": ROUTE_FJ, "worst": {"delay_ns": 0.6, "corner": "ss", "temp_c": 175.0},
            "points": [{"corner": "tt", "temp_c": 27.0, "schematic_energy_fj": energy}], "sizes": {}}


def summary(sigma=3.5, upper=3.8, voided=()):
    return {"offset": {"sigma": sigma, "sigma_lower": sigma * 0.926, "sigma_upper": upper, "count": 300,
                       "voided": list(voided), "first_40": {"sigma": sigma * 1.02}},
            "delay": {"voided": [], "unexplained": [], "z": 200.0}}


def point_folder(tmp_path, name, delays=(("ss temp=175", 0.7),), energy=140.0, offset=None):
    folder = tmp_path / name
    (folder / "sizing").mkdir(parents=True)
    (folder / "sizing" / "strongarm.json").write_text(json.dumps(sizing_report()))
    if offset is not None:
        (folder / "mc" / "spec").mkdir(parents=True)
        (folder / "mc" / "summary.json").write_text(json.dumps(offset))
        values(folder / "mc" / "spec" / "values.csv", delays, energy)
    return str(folder)


@pytest.fixture
def limits():
    return frontier.read_limits(LIMITS, SPEC)


# ---- the worst delay, in either order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_in_either_order(tmp_path, order):
    delays = [("tt temp=27", 0.55), ("ss temp=175", 0.72), ("ff temp=-40", 0.41)][::order]
    simulated = frontier.read_simulated(values(tmp_path / "values.csv", delays))
    assert simulated["delay_ns"] == 0.72 and simulated["where"] == "ss temp=175"
    assert simulated["energy_fj"] == 140.0


# ---- each row just inside and just past its limit

def _judged(limits, upper=3.9, delay=0.7, energy=130.0):
    point = {"summary": summary(upper=upper), "simulated": {"delay_ns": delay, "energy_fj": energy},
             "sizing": sizing_report()}
    return frontier.judge(point, limits)


@pytest.mark.parametrize("upper, held", [(4.0 * 0.999, True), (4.0 * 1.001, False)])
def test_offset_upper_bound_either_side_of_the_row(limits, upper, held):
    assert _judged(limits, upper=upper)["offset"] is held


@pytest.mark.parametrize("share, held", [(0.999, True), (1.001, False)])
def test_delay_after_the_ratio_either_side_of_the_row(limits, share, held):
    assert limits["ratio"] > 1
    assert _judged(limits, delay=1.0 / limits["ratio"] * share)["delay"] is held


@pytest.mark.parametrize("share, held", [(0.999, True), (1.001, False)])
def test_energy_with_the_route_either_side_of_the_row(limits, share, held):
    assert _judged(limits, energy=150.0 * share - ROUTE_FJ)["energy"] is held


# ---- a voided sample, missing and garbled input

def test_voided_sample_fails(tmp_path):
    with pytest.raises(FrontierError, match="voided"):
        frontier.load_point("3.5", point_folder(tmp_path, "p", offset=summary(voided=[7])))


def test_voided_delay_sample_fails_unless_its_offset_explains_it(tmp_path):
    explained = summary()
    explained["delay"].update(voided=[168], unexplained=[])
    assert "summary" in frontier.load_point("3.5", point_folder(tmp_path, "a", offset=explained))
    unexplained = summary()
    unexplained["delay"].update(voided=[168], unexplained=[168])
    with pytest.raises(FrontierError, match="voided"):
        frontier.load_point("3.5", point_folder(tmp_path, "b", offset=unexplained))


def test_limit_is_never_a_candidate(tmp_path):
    with pytest.raises(FrontierError, match="never a candidate"):
        frontier.load_point("4", point_folder(tmp_path, "p"))


def test_missing_summary_fails(tmp_path):
    folder = point_folder(tmp_path, "p", offset=summary())
    os.remove(os.path.join(folder, "mc", "summary.json"))
    with pytest.raises(FrontierError, match="no such file"):
        frontier.load_point("3.5", folder)


@pytest.mark.parametrize("delays, energy, message", [
    ((("ss temp=175", "fast"),), 140.0, "no number"),
    ((), 140.0, "no delay"),
    ((("ss temp=175", 0.7),), None, "no single energy"),
    ((("ss temp=175", -0.7),), 140.0, "not a positive figure"),
])
def test_garbled_values_fail(tmp_path, delays, energy, message):
    with pytest.raises(FrontierError, match=message):
        frontier.read_simulated(values(tmp_path / "values.csv", delays, energy))


def test_extracted_values_fail(tmp_path):
    with pytest.raises(FrontierError, match="extracted"):
        frontier.read_simulated(values(tmp_path / "values.csv", (("tt temp=27", 0.5),), netlist="extracted"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "strongarm.json"
    path.write_text('{"energy_fj": 1}')
    with pytest.raises(FrontierError, match="not the expected report"):
        frontier.read_sizing(str(path))


# ---- the written tables

def test_whole_command_writes_both_tables(tmp_path):
    chosen = point_folder(tmp_path, "3.5", offset=summary())
    other = point_folder(tmp_path, "2.5")
    runs = tmp_path / "split"
    for group, value in (("pair", [1.0, 3.0, 5.0]), ("latch", [0.5, 1.0, 1.5])):
        for seed, offset in enumerate(value, start=1):
            run = runs / group / "spec" / "offset" / f"tt_sample_{seed}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"offset_mv = {offset}\n")
    out = tmp_path / "study.rst"
    assert frontier.main(["--point", f"3.5={chosen}", "--point", f"2.5={other}", "--chosen", "3.5",
                          "--split", f"pair={runs / 'pair'}", "--split", f"latch={runs / 'latch'}",
                          "--limits", LIMITS, "--spec", SPEC, "--run", "a test", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. generated by python -m runmatch.study.frontier")
    assert "mismatch on the pair alone" in text and "predicted only" in text and "never a candidate" in text
    # the pair's s of 2.0 mV over three samples has an interval that holds the model's 3.0 mV
    assert "   * - mismatch on the pair alone\n     - 3.00\n     - 2.00" in text


def test_chosen_point_must_be_simulated(tmp_path, capsys):
    other = point_folder(tmp_path, "2.5")
    assert frontier.main(["--point", f"2.5={other}", "--chosen", "2.5", "--limits", LIMITS, "--spec", SPEC,
                          "--run", "a test", "--out", str(tmp_path / "x.rst")]) == 2
    assert "no simulated point" in capsys.readouterr().err
