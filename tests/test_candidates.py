"""The candidate structures' study: the candidates file, the spec copies, the netlists, the reader of
each candidate's runs and the choice among them."""
import dataclasses
import json
import os
import tomllib

import pytest

from runmatch.blocks import strongarm as block
from runmatch.sizing import spec as block_spec
from runmatch.study import candidates
from runmatch.study.candidates import CandidateError

from test_sizing import ROOT, SIZES

POINTS = [(corner, float(temp)) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 175)]
LIMITS = {"energy_fj": 150.0, "offset_mv": 4.0, "memory_mv": 0.25}
TARGETS = {"extraction_ratio": 1.3, "delay_ns": 0.8, "quarter_tail_ns": 1.0, "energy_fj": 120.0}
MEMORY_ROW = (0.25, POINTS)


# ---- the candidates file and the spec copies

def _candidates(tmp_path, text):
    path = tmp_path / "candidates.toml"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("text, message", [
    ("", "no [[candidate]] table"),
    ('[[candidate]]\nname = "a"\nstructure = "four_switch"\ncolour = 1\n', "unknown key colour"),
    ('[[candidate]]\nname = "A b"\nstructure = "four_switch"\n', "is not lower-case"),
    ('[[candidate]]\nname = "a"\nstructure = "four_switch"\n[[candidate]]\nname = "a"\nstructure = "four_switch"\n',
     "candidate a is named twice"),
    ('[[candidate]]\nname = "a"\n', "candidate a names no structure"),
    ('[[candidate]]\nname = "a"\nstructure = "four_switch"\npair = 3\n', "pair is not a table"),
    ("[[candidate]\n", "not TOML"),
])
def test_a_garbled_candidates_file_fails(tmp_path, text, message):
    with pytest.raises(CandidateError, match=message.replace("[", r"\[")):
        candidates.read_candidates(_candidates(tmp_path, text))


def test_a_missing_candidates_file_fails(tmp_path):
    with pytest.raises(CandidateError, match="no such file"):
        candidates.read_candidates(str(tmp_path / "none.toml"))


def _base():
    with open(os.path.join(ROOT, "spec", "strongarm.toml"), "rb") as handle:
        return tomllib.load(handle)


def test_a_copy_with_nothing_changed_reads_as_the_spec():
    base = _base()
    copy = candidates.merged(base, {"name": "same", "structure": base["structure"]})
    assert block_spec.parse(tomllib.loads(candidates.dump(copy)), "copy") == \
        block_spec.parse(base, "copy")


def test_a_copy_takes_the_candidates_structure_and_lists():
    base = _base()
    copy = candidates.merged(base, {"name": "x", "structure": "output_reset", "pair": {"l": [0.7]},
                                    "targets": {"offset_mv": 3.4}})
    spec = block_spec.parse(tomllib.loads(candidates.dump(copy)), "copy")
    assert spec.structure == "output_reset" and block.STRUCTURES[spec.structure][0] == ("outp", "outn")
    assert spec.roles["pair"].lengths == (0.7,) and spec.targets["offset_mv"] == 3.4
    # the base is left as it was
    assert base["pair"]["l"] != [0.7] and base["targets"]["offset_mv"] != 3.4


def test_a_copy_refuses_a_key_the_spec_does_not_have():
    with pytest.raises(CandidateError, match="pair.length is not a key of the spec"):
        candidates.merged(_base(), {"name": "x", "structure": "four_switch", "pair": {"length": [0.7]}})


# ---- the netlists

def test_the_variants_quarter_the_clocked_tail_and_shorten_it():
    spec = block_spec.read(os.path.join(ROOT, "spec", "strongarm.toml"))
    sizes = SIZES.__class__(**{**SIZES.__dict__, "tail_l": 0.4})
    written = candidates.netlists(spec, sizes)

    def clocked(subckt):
        return [device for device in subckt.devices if device.nets[:2] == ["tail", "clk"]]

    assert len(clocked(written[""])) == 4 and len(clocked(written["_quarter"])) == 1
    assert len(clocked(written["_short_tail_quarter"])) == 1
    assert {device.params["L"] for device in clocked(written[""])} == {0.4}
    assert {device.params["L"] for device in clocked(written["_short_tail"])} == {min(spec.roles["tail"].lengths)}
    # only the three clocked fingers go
    assert len(written[""].devices) - len(written["_quarter"].devices) == 3
    kept = clocked(written["_quarter"])[0]
    assert kept.params == clocked(written[""])[0].params
    # every device but the tail's, which come first, is the same in the short-tail netlist
    from runmatch.blocks import strongarm as block
    options = {role: dict(spec.roles[role].options) for role in ("tail", "pair")}
    tail = len(block.tail(sizes, options["tail"])[0].devices)
    assert [(device.nets, device.params) for device in written[""].devices[tail:]] == \
        [(device.nets, device.params) for device in written["_short_tail"].devices[tail:]]
    assert {device.params["L"] for device in written["_short_tail"].devices[:tail]} == {0.15}


# ---- one candidate's runs

def _values(path, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, figures in rows.items():
            for (corner, temp), value in figures.items():
                handle.write(f"{row},{corner} temp={temp:g},{value},x,schematic\n")


def _folder(root, name="a", energy=110.0, delay=0.5, quarter=1.1, upper=3.9, memory=0.05, count=300):
    folder = root / name
    (folder / "sizing").mkdir(parents=True)
    (folder / "run.txt").write_text("make candidates at commit 0000000\n")
    (folder / "sizing" / "strongarm.json").write_text(json.dumps({
        "structure": "output_reset", "sizes": dict(dataclasses.asdict(SIZES), tail_l=0.4), "energy_fj": 112.0,
        "clock_route_fj": 9.72,
        "worst": {"corner": "ss", "temp_c": -40.0, "delay_ns": 0.6},
        "quarter_tail": {"corner": "ss", "temp_c": 175.0, "delay_ns": 1.3}}))
    for variant, figures in (("", {"energy_corners": energy, "delay": delay}), ("_quarter", {"delay": quarter}),
                             ("_short_tail", {"energy_corners": energy - 8, "delay": delay * 0.9}),
                             ("_short_tail_quarter", {"delay": 0.9})):
        _values(str(folder / f"tran{variant}" / "spec" / "values.csv"),
                {row: {point: value + 0.001 * index for index, point in enumerate(POINTS)}
                 for row, value in figures.items()})
    for corner, temp in POINTS:
        run = folder / "memory" / "spec" / "memory" / f"{corner}_temp_{temp:g}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"threshold_after_high_mv = {memory}\nthreshold_after_low_mv = 0\n"
                                           f"memory_bracket_mv = 0.0390625\n")
    (folder / "mc").mkdir()
    (folder / "mc" / "summary.json").write_text(json.dumps(
        {"offset": {"count": count, "sigma": upper / 1.087, "sigma_upper": upper, "voided": []}}))
    return folder


def test_a_candidates_runs_are_read_at_every_point(tmp_path):
    row = candidates.read_candidate(str(_folder(tmp_path)), POINTS, MEMORY_ROW)
    assert row["energy"] == pytest.approx(110.001)          # tt 27 C, the second point
    assert candidates._worst(row["delays"]) == (pytest.approx(0.508), ("ff", 175.0))
    assert row["short_energy"] == pytest.approx(102.001)
    assert max(row["memory"].values()) == pytest.approx(0.05 + 0.0390625)
    assert row["offset"]["count"] == 300 and row["offset"]["upper"] == 3.9
    assert row["run"] == "make candidates at commit 0000000"


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "tran_quarter" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ndelay,tt temp=27,1.1,ns,schematic\n"), "no delay figure at tt -40 C"),
    (lambda folder: (folder / "tran" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nenergy_corners,tt temp=27,lots,fJ,schematic\n"), "no number in 'lots'"),
    (lambda folder: os.remove(folder / "mc" / "summary.json"), "summary.json: no such file"),
    (lambda folder: (folder / "mc" / "summary.json").write_text('{"offset": {"count": 300}}'), "no offset figure"),
    (lambda folder: os.remove(folder / "memory" / "spec" / "memory" / "ff_temp_175" / "run.log"),
     "run.log: no such file"),
    (lambda folder: (folder / "sizing" / "strongarm.json").write_text("{"), "not JSON"),
    (lambda folder: os.remove(folder / "run.txt"), "run.txt: no such file"),
    (lambda folder: (folder / "sizing" / "strongarm.json").write_text(
        (folder / "sizing" / "strongarm.json").read_text().replace('"pair_w"', '"pair_width"')), "sizes"),
    (lambda folder: (folder / "run.txt").write_text("\n"), "not one line naming the run"),
])
def test_a_candidate_whose_row_lacks_a_figure_is_refused(tmp_path, damage, message):
    folder = _folder(tmp_path)
    damage(folder)
    with pytest.raises(CandidateError, match=message):
        candidates.read_candidate(str(folder), POINTS, MEMORY_ROW)


# ---- the verdicts and the choice

def _row(energy=110.0, delay=0.5, quarter=1.1, upper=3.9, memory=0.05, count=300):
    return {"energy": energy, "route_fj": 9.72, "delays": {point: delay for point in POINTS},
            "quarters": {point: quarter for point in POINTS}, "memory": {point: memory for point in POINTS},
            "offset": {"count": count, "sigma": upper / 1.087, "upper": upper, "voided": []}}


@pytest.mark.parametrize("changed, missed", [
    (dict(energy=150.01), "energy"),
    (dict(delay=0.8 / 1.3 * 1.0001), "delay"),
    (dict(quarter=1.0), "quarter tail"),
    (dict(upper=4.001), "offset"),
    (dict(count=299), "offset"),
    (dict(memory=0.2501), "memory"),
])
def test_a_row_just_past_its_limit_is_missed(changed, missed):
    held = candidates.verdicts(_row(**changed), LIMITS, TARGETS)
    assert [key for key, holds in held.items() if not holds] == [missed]


def test_rows_just_inside_their_limits_hold():
    row = _row(energy=150.0, delay=0.8 / 1.3 * 0.9999, quarter=1.0001, upper=4.0, memory=0.25)
    assert all(candidates.verdicts(row, LIMITS, TARGETS).values())


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_energy_that_holds_every_row_is_chosen_in_either_order(order):
    rows = [("lean", _row(energy=100.0)), ("heavy", _row(energy=105.0)), ("leaner", _row(energy=95.0, upper=4.1))]
    if order:
        rows.reverse()
    chosen, why = candidates.choose(dict(rows), LIMITS, TARGETS)
    assert chosen == "lean" and "reaches 120 fJ" in why


def test_the_target_is_met_with_the_route_estimate():
    # 110.29 + 9.72 is 120.01 fJ, just past the target, and 1.3 times it is 156 fJ, so nothing is taken
    chosen, why = candidates.choose({"a": _row(energy=110.29)}, LIMITS, TARGETS)
    assert chosen is None and "156.0 fJ after extraction" in why
    chosen, why = candidates.choose({"a": _row(energy=110.27)}, LIMITS, TARGETS)
    assert chosen == "a" and "reaches" in why


def test_the_fallback_holds_only_under_150_fj_after_extraction():
    # 120 fJ is reached only with the route; with an extraction ratio of 1.0 the fallback decides alone
    targets = dict(TARGETS, extraction_ratio=1.0)
    chosen, why = candidates.choose({"a": _row(energy=140.2)}, LIMITS, targets)
    assert chosen == "a" and "is taken because its predicted energy after extraction, 149.9 fJ" in why
    chosen, why = candidates.choose({"a": _row(energy=140.29)}, LIMITS, targets)
    assert chosen is None and "150.0 fJ after extraction, over 150 fJ" in why


def test_no_candidate_that_holds_every_row_takes_none():
    chosen, why = candidates.choose({"a": _row(upper=4.2), "b": _row(quarter=0.9)}, LIMITS, TARGETS)
    assert chosen is None and why == "no candidate holds every row"


# ---- the document

def test_the_document_names_each_rows_run_and_the_choice(tmp_path):
    rows = {}
    for name, energy in (("lean", 100.0), ("heavy", 130.0)):
        rows[name] = candidates.read_candidate(str(_folder(tmp_path, name, energy=energy)), POINTS, MEMORY_ROW)
        rows[name]["short_tail_l"] = 0.15
    text = "\n".join(candidates.document(rows, {"lean": "a", "heavy": "b"}, LIMITS, TARGETS, "the table's run"))
    assert text.count("make candidates at commit 0000000") == 2
    assert "Chosen: ``lean``, which reaches 120 fJ with the route estimate." in text
    # the energy at tt 27 C with the route and times the ratio, (100.001 + 9.72) x 1.3
    assert "| 142.6" in text.replace("     - ", "| ")


@pytest.mark.parametrize("document", ["no markers\n", f"{candidates.END}\n{candidates.BEGIN}\n",
                                      f"{candidates.BEGIN}\n{candidates.BEGIN}\n{candidates.END}\n"])
def test_a_document_without_one_pair_of_markers_is_refused(document):
    with pytest.raises(CandidateError, match="no single pair of markers"):
        candidates.place(document, ["table"])


def test_the_table_replaces_only_the_part_between_the_markers():
    document = f"head\n{candidates.BEGIN}\nold\n{candidates.END}\ntail\n"
    assert candidates.place(document, ["new"]) == f"head\n{candidates.BEGIN}\n\nnew\n{candidates.END}\ntail\n"
