"""The offset bench's cases and proofs, each through signoff sim on tests/cases/offset.toml."""
import os

import pytest
from signoff_command import signoff

from runmatch.study import mc, variants

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "tests/cases/offset.toml"
PROBE = "tests/cases/offset_probe.toml"
COMMITTED = "cells/strongarm.spice"
# the four-switch schematic of commit d08874e, where every node is reset to vdd
FOUR_SWITCH = "tests/cases/strongarm_four_switch.spice"
LIFTED = "tests/cases/offset_lifted.spice"
LIFT_MV = 3.0
IDEAL_MV = 7.3                    # the flip point of tests/cases/offset_ideal.spice
WINDOW_MV = 20.0
BRACKET_UV = 2 * WINDOW_MV / 2 ** 10 * 1e3


def run(out, schematic, samples, config=CONFIG, preceding=None):
    """signoff sim of the offset bench at tt; the runs' spec folder."""
    options = ["--samples", str(samples), "-j", str(max(1, min(samples, os.cpu_count() or 1)))]
    if samples == 0:
        options += ["--corner", "tt"]
    if preceding is not None:
        options += ["--at", f"preceding={preceding}"]
    result = signoff("sim", config, "offset", "-D", f"schematic={schematic}", *options, "--out", str(out))
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(str(out), "spec")


def only_run(folder):
    """The log of the one run without mismatch."""
    runs = os.path.join(folder, "offset")
    names = os.listdir(runs)
    assert len(names) == 1, names
    return os.path.join(runs, names[0], "run.log")


def test_case_configurations_are_valid():
    for config in (CONFIG, PROBE):
        result = signoff("validate", config)
        assert result.returncode == 0, result.stdout + result.stderr


def test_lifted_case_is_written_from_the_committed_schematic():
    with open(os.path.join(ROOT, COMMITTED)) as handle:
        written = variants.lifted(handle.read(), "3m")
    with open(os.path.join(ROOT, LIFTED)) as handle:
        assert handle.read() == written, "rewrite it: python -m runmatch.study.variants lifted --lift 3m --out " + LIFTED


# ---- the bisection against the flip point that the ideal netlist sets

def test_ideal_comparator_reads_its_flip_point(tmp_path):
    log = only_run(run(tmp_path, "tests/cases/offset_ideal.spice", 0))
    offset, bracket = mc.read_log(log, "offset_mv"), mc.read_log(log, "bracket_uv")
    print(f"ideal comparator flipping at {IDEAL_MV} mV: offset_mv = {offset}, bracket_uv = {bracket}")
    assert bracket == pytest.approx(BRACKET_UV, rel=1e-3)
    # the middle of the last bracket lies within half a bracket of the flip point
    assert abs(offset - IDEAL_MV) <= BRACKET_UV / 2e3
    assert mc.read_log(log, "trials") == 12


def test_every_trial_is_preceded_by_one_period(tmp_path):
    """The case decides only from its second clock period on: the bench reads its flip point, and
    the same bench started from the operating point reads no decision."""
    log = only_run(run(tmp_path / "preceded", "tests/cases/offset_second_period.spice", 0))
    offset = mc.read_log(log, "offset_mv")
    print(f"second-period comparator flipping at {IDEAL_MV} mV: offset_mv = {offset}")
    assert abs(offset - IDEAL_MV) <= BRACKET_UV / 2e3
    cold = only_run(run(tmp_path / "cold", "tests/cases/offset_second_period.spice", 0, preceding=0))
    assert mc.read_log(cold, "offset_mv") is None
    assert mc.read_log(cold, "trials") == 1


@pytest.mark.parametrize("case, trials", [("offset_beyond", 2), ("offset_both_high", 1), ("tran_wrong_sense", 1)])
def test_no_flip_inside_the_window_voids_the_run(tmp_path, case, trials):
    log = only_run(run(tmp_path, f"tests/cases/{case}.spice", 0))
    print(f"{case}: trials = {mc.read_log(log, 'trials')}, offset_mv {mc.read_log(log, 'offset_mv')}")
    assert mc.read_log(log, "offset_mv") is None
    assert mc.read_log(log, "trials") == trials


# ---- the proofs on the committed schematic

def test_mismatch_is_active_and_held_in_every_trial(tmp_path):
    folder = run(tmp_path, COMMITTED, 3, PROBE)
    thresholds = {}
    for seed in (1, 2, 3):
        log = os.path.join(folder, "offset", f"tt_sample_{seed}", "run.log")
        thresholds[seed] = [mc.read_log(log, f"vth_trial_{trial}") for trial in range(1, 13)]
        print(f"sample {seed}: vth of xm20 {thresholds[seed][0]} V in trial 1, offset_mv = {mc.read_log(log, 'offset_mv')}")
        assert None not in thresholds[seed], thresholds[seed]
        assert len(set(thresholds[seed])) == 1, thresholds[seed]
    firsts = [values[0] for values in thresholds.values()]
    assert len(set(firsts)) == 3, firsts


def test_known_offset_is_recovered_with_mismatch_on(tmp_path):
    plain = mc.read_samples(run(tmp_path / "plain", COMMITTED, 5), "offset", "offset_mv")
    lifted = mc.read_samples(run(tmp_path / "lifted", LIFTED, 5), "offset", "offset_mv")
    assert sorted(plain) == sorted(lifted) == [1, 2, 3, 4, 5]
    for seed in plain:
        print(f"sample {seed}: {plain[seed]:+.4f} mV, lifted by {LIFT_MV} mV {lifted[seed]:+.4f} mV")
    # the source lifts inp, so the comparator flips with less outside input: the reading falls
    for seed in plain:
        assert plain[seed] - lifted[seed] == pytest.approx(LIFT_MV, abs=0.1), (seed, plain[seed], lifted[seed])


def test_preceded_and_cold_trials_agree_on_the_four_switch_schematic(tmp_path):
    """Every node of the four-switch structure is reset to vdd, so one preceding period at the
    trial's own input must not move the threshold by more than one bracket."""
    preceded = mc.read_samples(run(tmp_path / "preceded", FOUR_SWITCH, 5), "offset", "offset_mv")
    runs = os.path.join(run(tmp_path / "cold", FOUR_SWITCH, 5, preceding=0), "offset")
    cold = {seed: mc.read_log(os.path.join(runs, f"tt_preceding_0.0_sample_{seed}", "run.log"), "offset_mv")
            for seed in range(1, 6)}
    assert sorted(preceded) == sorted(cold) == [1, 2, 3, 4, 5]
    for seed in preceded:
        print(f"sample {seed}: preceded {preceded[seed]:+.5f} mV, from the operating point {cold[seed]:+.5f} mV")
        assert abs(preceded[seed] - cold[seed]) <= BRACKET_UV / 1e3, seed


def test_offset_without_mismatch_is_near_zero(tmp_path):
    offset = mc.read_log(only_run(run(tmp_path, COMMITTED, 0)), "offset_mv")
    print(f"committed schematic without mismatch: offset_mv = {offset}")
    assert abs(offset) <= 0.2


def test_variants_without_mismatch_read_as_the_schematic(tmp_path):
    """mult enters the kit's device only through its mismatch term."""
    with open(os.path.join(ROOT, COMMITTED)) as handle:
        text = handle.read()
    path = tmp_path / "rest.spice"
    path.write_text(variants.only(text, "rest"))
    quiet = mc.read_log(only_run(run(tmp_path / "quiet", str(path), 0)), "offset_mv")
    plain = mc.read_log(only_run(run(tmp_path / "plain", COMMITTED, 0)), "offset_mv")
    assert quiet == plain
