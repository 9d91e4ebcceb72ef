import dataclasses
import os
import re

import pytest

from runmatch import tech
from runmatch.blocks import strongarm as block
from runmatch.catalog import LATCHES, MIRRORS, PAIRS
from runmatch.cells.latch import Latch
from runmatch.cells.mirror import Mirror
from runmatch.cells.pair import Pair
from runmatch.layout import Outline
from runmatch.sizing import devtable, spec as block_spec, strongarm as sizing
from runmatch.sizing.strongarm import SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "spec", "strongarm.toml")
TABLE = os.path.join(ROOT, "runmatch", "sizing", "devtable.csv")

# a few candidates of every list of the spec, around the committed design: 144 fronts and 32 backs
LISTS = {("tail", "w"): [0.42, 0.65], ("tail", "l"): [0.15, 0.3], ("tail", "fingers"): [4, 8],
         ("pair", "l"): [0.35, 0.5, 0.7], ("pair", "w"): [0.84, 1.5, 2.0], ("pair", "fingers"): [4, 8],
         ("latch", "l"): [0.25, 0.35], ("latch", "fingers"): [1, 2], ("latch", "w_n"): [0.65, 1.3],
         ("latch", "w_p"): [0.42, 0.5], ("inverter", "w_n"): [0.42], ("inverter", "w_p"): [0.42, 0.65]}


@pytest.fixture(scope="module")
def table():
    return devtable.load(TABLE)


# ---- outlines against drawn cells

def _same_cell(drawn, outline):
    assert isinstance(outline, Outline) and not isinstance(drawn, Outline)
    assert outline.subckt.text() == drawn.subckt.text()
    assert outline.bbox() == drawn.bbox()
    for layer in tech.LAYERS:
        assert outline.bbox([layer]) == drawn.bbox([layer]), layer
    assert outline.pins == drawn.pins


TAILS = [dict(w=0.42, l=0.15, fingers=2), dict(w=2.0, l=0.15, fingers=4), dict(w=0.65, l=0.5, fingers=6)]


@pytest.mark.parametrize("options", TAILS + list(MIRRORS.values()))
def test_mirror_outline_is_the_drawn_mirror(options):
    options = dict(dict(type="nfet_01v8", ratio=1, pattern="ABBA", dummies=1, ring="p"), **options)
    _same_cell(Mirror(**options), Mirror(outline=True, **options))


SPEC_PAIRS = [dict(w=0.42, l=0.25, fingers=4), dict(w=3.0, l=2.0, fingers=16), dict(w=1.15, l=0.5, fingers=8)]


@pytest.mark.parametrize("options", SPEC_PAIRS + list(PAIRS.values()))
def test_pair_outline_is_the_drawn_pair(options):
    options = dict(dict(type="nfet_01v8", pattern="ABBA/BAAB", dummies=1, ring="p"), **options)
    drawn = Pair(**options)
    _same_cell(drawn, Pair(outline=True, **options))
    assert drawn.bbox(["diff"]) == drawn.region("diff").bbox()


SPEC_LATCHES = [dict(w=(0.42, 1.3), l=0.15, fingers=1), dict(w=(1.3, 0.42), l=0.7, fingers=4),
                dict(w=(1.0, 0.42), l=0.25, fingers=3)]


@pytest.mark.parametrize("options", SPEC_LATCHES + list(LATCHES.values()))
def test_latch_outline_is_the_drawn_latch(options):
    _same_cell(Latch(**options), Latch(outline=True, **options))


@pytest.mark.parametrize("part", ["tail", "pair", "latch"])
def test_block_parts_measure_the_same_as_outlines(part):
    spec = block_spec.read(SPEC)
    options = {role: dict(spec.roles[role].options) for role in ("tail", "pair")}
    for front, back in zip(sizing.fronts(spec)[::997], sizing.backs(spec)[::601]):
        sizes = block.Sizes(*front, *back)
        helper = {"tail": lambda **flag: block.tail(sizes, options["tail"], **flag),
                  "pair": lambda **flag: block.pair(sizes, options["pair"], **flag),
                  "latch": lambda **flag: block.latch(sizes, **flag)}[part]
        (drawn, nets, area), (outline, outline_nets, outline_area) = helper(), helper(outline=True)
        assert outline.text() == drawn.text() and outline_nets == nets
        assert outline_area == area > 0


def test_outline_refuses_empty_boxes_and_writing():
    cell = Outline("scratch")
    for box in ((0, 0, 0, 10), (0, 10, 10, 10)):
        with pytest.raises(ValueError, match="empty box on met1"):
            cell.box("met1", *box)
    cell.box("met1", 10, 20, 0, 0)
    cell.box("met1", -5, 5, 5, 30)
    cell.merge()
    assert (cell.bbox().left, cell.bbox().bottom, cell.bbox().right, cell.bbox().top) == (-5, 0, 10, 30)
    assert cell.bbox(["diff"]).empty()
    with pytest.raises(TypeError, match="outline"):
        cell.write_gds("/nowhere/scratch.gds")
    with pytest.raises(TypeError, match="outline"):
        cell.region("met1")


# ---- the search against every candidate

def _reduced(lists, reverse=False):
    """The committed spec's text with the candidate lists above."""
    lines, section = [], None
    with open(SPEC) as handle:
        for line in handle.read().splitlines():
            found = re.match(r"\[(\w+)\]", line)
            section = found.group(1) if found else section
            found = re.match(r"(\w+) = ", line)
            if found and (section, found.group(1)) in lists:
                values = lists[(section, found.group(1))]
                line = f"{found.group(1)} = {list(reversed(values)) if reverse else values!r}"
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    specs = []
    for reverse in (False, True):
        path = folder / f"small_{'reversed' if reverse else 'spec'}.toml"
        path.write_text(_reduced(LISTS, reverse))
        specs.append(block_spec.read(str(path)))
    return specs


@pytest.fixture(scope="module")
def predictions(small, table):
    spec = small[0]
    model = sizing.Model(spec, table)
    return [model.predict(block.Sizes(*front, *back)) for front in sizing.fronts(spec) for back in sizing.backs(spec)]


def _least(predictions, targets):
    """Sizes of the least energy among the candidates that meet every target, each refused directly."""
    passing = [prediction for prediction in predictions if not sizing.refuse(prediction, targets)]
    if not passing:
        return None, []
    least = min(prediction.energy for prediction in passing)
    return least, [prediction.sizes for prediction in passing if prediction.energy == least]


def _with(spec, **targets):
    return dataclasses.replace(spec, targets=dict(spec.targets, **targets))


def test_reduced_spec_refuses_by_delay_offset_and_quarter_tail(small, predictions):
    assert len(predictions) == 144 * 32
    targets = small[0].targets
    reasons = {reason.split()[0] for prediction in predictions for reason in sizing.refuse(prediction, targets)}
    # "tail," opens the area's reason
    assert reasons == {"worst", "offset", "quarter-tail", "tail,"}
    # the least energy candidate of all misses a target
    assert sizing.refuse(min(predictions, key=lambda prediction: prediction.energy), small[0].targets)


@pytest.mark.parametrize("order", [0, 1])
def test_search_picks_the_least_energy_candidate_that_meets_the_targets(small, predictions, table, order):
    spec = small[order]
    chosen = sizing.size(spec, table)
    least, sizes = _least(predictions, spec.targets)
    assert chosen.energy == least and chosen.sizes in sizes


def _limits(prediction, targets):
    """Each target set to a prediction's own figure."""
    return {"delay_ns": prediction.worst.delay * targets["extraction_ratio"] * 1e9,
            "offset_mv": prediction.offset * 1e3, "primitives_area_um2": prediction.area,
            "quarter_tail_margin": prediction.quarter_worst.delay * targets["extraction_ratio"] * 1e9
            / targets["quarter_tail_ns"]}


@pytest.mark.parametrize("target", ["delay_ns", "offset_mv", "primitives_area_um2", "quarter_tail_margin"])
@pytest.mark.parametrize("share", [1 - 1e-6, 1 + 1e-6])
def test_search_just_past_and_inside_each_limit(small, predictions, table, target, share):
    spec = small[0]
    _, (first, *_) = _least(predictions, spec.targets)
    limits = _limits(next(prediction for prediction in predictions if prediction.sizes == first), spec.targets)
    # the quarter tail's delay is a least one, so its margin is passed from above
    changed = _with(spec, **{target: limits[target] * (1 / share if target == "quarter_tail_margin" else share)})
    least, sizes = _least(predictions, changed.targets)
    assert (first in sizes) == (share > 1)
    if least is None:
        # the committed design has the least area of all that meet the other targets
        assert target == "primitives_area_um2"
        with pytest.raises(SizingError, match="no candidate of 4608"):
            sizing.size(changed, table)
        return
    chosen = sizing.size(changed, table)
    assert chosen.energy == least and chosen.sizes in sizes


def test_search_with_no_candidate_inside_the_targets_fails(small, predictions, table):
    spec = _with(small[0], offset_mv=min(prediction.offset for prediction in predictions) * 1e3 * (1 - 1e-6))
    assert _least(predictions, spec.targets) == (None, [])
    with pytest.raises(SizingError, match="no candidate of 4608 meets the design targets"):
        sizing.size(spec, table)


# ---- progress lines

def test_progress_lines_give_the_counts(small, table):
    lines = []
    sizing.size(small[0], table, progress=lines.append)
    assert all(isinstance(line, str) and "\n" not in line for line in lines)
    assert lines[0] == "measured 8 tail, 18 pair and 16 latch cells"
    assert "ranked 144 fronts and 32 backs by their energy at tt 27 C" in lines
    searched = re.fullmatch(r"searched (\d+) of (\d+) candidates", lines[-1])
    assert searched and int(searched.group(2)) == 4608
    assert 0 < int(searched.group(1)) <= 4608


def test_progress_ends_before_a_failed_search_reports(small, table):
    lines = []
    with pytest.raises(SizingError):
        sizing.size(_with(small[0], offset_mv=0.01), table, progress=lines.append)
    assert lines[-1] == "searched 4608 of 4608 candidates"


def test_figures_at_a_point_outside_the_spec_fail(small, table):
    model = sizing.Model(small[0], table)
    sizes = block.Sizes(*sizing.fronts(small[0])[0], *sizing.backs(small[0])[0])
    assert model.front(sizes)[("ss", -40.0)].i_bias > 0
    for figures in (model.front(sizes), model.back(sizes)):
        with pytest.raises(KeyError):
            figures[("ss", 30.0)]


def test_search_without_the_dp_reset_picks_the_least_energy_that_meets_the_targets(tmp_path, table):
    # without the dp and dn reset the gain loses its first phase, and the search's bound on the latch's
    # offset must follow it: the search and every candidate refused directly agree
    path = tmp_path / "output_reset.toml"
    text = re.sub(r'(?m)^structure = .*$', 'structure = "output_reset"', _reduced(LISTS))
    path.write_text(re.sub(r'(?m)^latch_gain_factor = .*$', "latch_gain_factor = 3.8", text))
    spec = block_spec.read(str(path))
    assert spec.structure == "output_reset"
    model = sizing.Model(spec, table)
    predictions = [model.predict(block.Sizes(*front, *back)) for front in sizing.fronts(spec)
                   for back in sizing.backs(spec)]
    least, sizes = _least(predictions, spec.targets)
    assert least is not None
    chosen = sizing.size(spec, table)
    assert chosen.energy == least and chosen.sizes in sizes
