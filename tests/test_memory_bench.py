"""The memory bench's cases, each through signoff sim on tests/cases/memory.toml at tt."""
import os

import pytest
from signoff_command import signoff

from runmatch.study import memory, readers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "tests/cases/memory.toml"
CASES = ["memory_shift", "memory_shift_reversed", "memory_beyond"]
FLIP_MV = 1.0                     # the threshold of the shift cases before any decision
MOVE_MV = 0.15                    # and its move after a high decision (memory_shift) or a low one (reversed)
WINDOW_MV = 20.0
BRACKET_MV = 2 * WINDOW_MV / 2 ** 10
FIGURES = ("threshold_after_high_mv", "threshold_after_low_mv", "memory_mv", "memory_bracket_mv",
           "memory_judged_mv", "trials")


def run(out, case, *options):
    """The log of the bench's one run at tt on the case's netlist."""
    result = signoff("sim", CONFIG, "memory", "--corner", "tt", "-D", f"schematic=tests/cases/{case}.spice",
                     *options, "--out", str(out))
    assert result.returncode == 0, result.stdout + result.stderr
    runs = os.path.join(str(out), "spec", "memory")
    names = os.listdir(runs)
    assert len(names) == 1, names
    return os.path.join(runs, names[0], "run.log")


def figures(case, log):
    found = {name: readers.read_log(log, name) for name in FIGURES}
    print(case, ", ".join(f"{name} = {value:g}" if value is not None else f"{name} none"
                          for name, value in found.items()))
    return found


def test_case_configuration_is_valid():
    result = signoff("validate", CONFIG)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("case", CASES)
def test_every_case_has_its_netlist(case):
    assert os.path.isfile(os.path.join(ROOT, "tests", "cases", f"{case}.spice"))


# ---- a threshold that moves with the preceding decision, in either sense

@pytest.mark.parametrize("case, sense", [("memory_shift", 1), ("memory_shift_reversed", -1)])
def test_known_memory_is_read_within_one_bracket(tmp_path, case, sense):
    log = run(tmp_path, case)
    found = figures(case, log)
    bracket = found["memory_bracket_mv"]
    assert bracket == pytest.approx(BRACKET_MV, rel=1e-6)
    assert found["trials"] == 24
    # each threshold is the middle of its last bracket, so within half a bracket of the true one
    assert abs(found["threshold_after_high_mv"] - (FLIP_MV + sense * MOVE_MV)) <= bracket / 2
    assert abs(found["threshold_after_low_mv"] - (FLIP_MV - sense * MOVE_MV)) <= bracket / 2
    assert abs(found["memory_mv"] - 2 * MOVE_MV) <= bracket
    assert found["memory_judged_mv"] == pytest.approx(found["memory_mv"] + bracket, abs=1e-5)
    assert memory.read_run(os.path.dirname(log))["memory"] == pytest.approx(found["memory_mv"], abs=1e-5)


def test_smaller_bracket_takes_more_halvings(tmp_path):
    found = figures("memory_shift at 0.02 mV", run(tmp_path, "memory_shift", "--at", "memory_bracket_mv=0.02"))
    bracket = found["memory_bracket_mv"]
    assert bracket == pytest.approx(BRACKET_MV / 2, rel=1e-6)
    assert found["trials"] == 26
    assert abs(found["memory_mv"] - 2 * MOVE_MV) <= bracket


# ---- a run that cannot be judged

def test_preceding_period_that_does_not_decide_as_driven_voids_the_run(tmp_path):
    log = run(tmp_path, "memory_beyond")
    found = figures("memory_beyond", log)
    assert found["trials"] == 1
    assert all(found[name] is None for name in FIGURES if name != "trials"), found
    with open(log) as handle:
        assert "memory run void: the period before trial 1 decided -1 at vpre 0.02 V" in handle.read()
    with pytest.raises(memory.MemoryStudyError, match="voided"):
        memory.read_run(os.path.dirname(log))
