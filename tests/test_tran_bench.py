import os
import shutil
import subprocess

import pytest
from listed import listed_miss
from signoff_command import signoff

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "tests/cases/tran.toml"
CASES = ["tran_delay", "tran_delay_falling", "tran_energy_cap", "tran_energy_supply", "tran_wrong_sense",
         "tran_held_high"]
LINE_DELAY_NS = 0.5
CLOCK_PERIOD_NS = 10.0
ENERGY_FJ = 10.0 * 1.8 * 1.8


def printed(config, out, *options):
    """The figures of signoff's one run at tt, from its 'tran tt:' line."""
    result = signoff("sim", config, "tran", "--schematic", "--corner", "tt", *options, "--out", str(out))
    assert result.returncode == 0, result.stdout + result.stderr

    lines = [line for line in result.stdout.splitlines() if line.startswith("tran tt:")]
    assert len(lines) == 1, result.stdout
    found = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, value = item.strip().split("=")
        found[name] = float(value)
    return found


def figures(case, tmp_path):
    found = printed(CONFIG, tmp_path / case, "-D", f"case={case}", "-j", "1")
    print(case, ", ".join(f"{name} = {found[name]:g}" for name in ("decision_pos", "decision_neg", "delay_ns",
                                                                    "energy_fj") if name in found))
    return found


def within(value, target, share=0.01):
    return abs(value - target) <= share * abs(target)


def test_case_configuration_is_valid():
    result = signoff("validate", CONFIG)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("case", CASES)
def test_every_case_has_its_netlist(case):
    assert os.path.isfile(os.path.join(ROOT, "tests", "cases", f"{case}.spice"))


def test_delay_line_reads_its_delay(tmp_path):
    found = figures("tran_delay", tmp_path)
    assert found["decision_pos"] == 1 and found["decision_neg"] == -1
    assert within(found["delay_ns"], LINE_DELAY_NS), found
    assert within(found["delay_pos_ns"], LINE_DELAY_NS) and within(found["delay_neg_ns"], LINE_DELAY_NS)


def test_delay_line_from_the_falling_edge_reads_half_a_period_later(tmp_path):
    found = figures("tran_delay_falling", tmp_path)
    assert found["decision_pos"] == 1 and found["decision_neg"] == -1
    assert not within(found["delay_ns"], LINE_DELAY_NS), found

    # a bench timing from the falling clock edge would read the line's own delay
    assert within(found["delay_ns"], CLOCK_PERIOD_NS / 2 + LINE_DELAY_NS), found


def test_clock_capacitor_reads_cv_squared(tmp_path):
    found = figures("tran_energy_cap", tmp_path)
    assert found["decision_pos"] == 1 and found["decision_neg"] == -1
    assert within(found["energy_fj"], ENERGY_FJ), found
    assert abs(found["qdd_pos"]) < 1e-18 and abs(found["qdd_neg"]) < 1e-18, found


def test_capacitor_switched_from_vdd_reads_cv_squared(tmp_path):
    found = figures("tran_energy_supply", tmp_path)
    assert within(found["energy_fj"], ENERGY_FJ), found
    assert abs(found["qclk_pos"]) < 1e-18 and abs(found["qclk_neg"]) < 1e-18, found


def test_wrong_decision_voids_the_figures(tmp_path):
    found = figures("tran_wrong_sense", tmp_path)
    assert found["decision_pos"] == -1 and found["decision_neg"] == 1
    assert "delay_ns" not in found and "energy_fj" not in found, found


def test_output_high_before_the_clock_voids_the_figures(tmp_path):
    found = figures("tran_held_high", tmp_path)
    assert found["reset_low"] == 0
    assert "delay_ns" not in found and "energy_fj" not in found, found


@listed_miss("schematic_energy_120")
def test_committed_schematic_meets_the_energy_target_before_layout(tmp_path):
    found = printed("signoff/strongarm.toml", tmp_path / "strongarm", "--samples", "0")
    assert found["energy_fj"] <= 120.0, found


# the plan asks the quarter tail to fail the row on the schematic as well as after extraction, where
# signoff judges the fault; the wider tail that meets the delay after extraction fails it only there
@listed_miss("quarter_tail_schematic")
def test_quarter_tail_fails_the_delay_row_on_the_schematic(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("runmatch", "cells"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(os.path.join(ROOT, "tests", "faults", "tail_quarter_width.patch")) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True, timeout=60)
    result = signoff("sim", "signoff/strongarm.toml", "tran", "--schematic", "--samples", "0", "-D",
                     f"strongarm_schematic={copy / 'cells' / 'strongarm.spice'}", "--out", str(tmp_path / "runs"))
    delays = [float(line.split("delay_ns=")[-1].split(",")[0]) for line in result.stdout.splitlines()
              if line.startswith("tran ") and "temp=" in line and "delay_ns=" in line]
    assert len(delays) == 9, result.stdout + result.stderr
    print(f"quarter tail on the schematic: worst delay {max(delays)} ns")
    assert max(delays) > 1.0
