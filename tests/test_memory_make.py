import os
import subprocess
import sys

import pytest

from test_make_mc import calls, stub  # noqa: F401 (stub is a fixture)
from test_memory import log_text, write_runs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make_memory(stub, *settings, status=0, runs=None):
    environment = dict(os.environ, PATH=f"{stub / 'bin'}{os.pathsep}{os.environ['PATH']}", PYTHON=sys.executable,
                       STUB_CALLS=str(stub / "calls"), STUB_STATUS=str(status), STUB_OUT=str(stub / "memory"),
                       STUB_RUNS=str(runs or ""))
    environment.pop("MAKEFLAGS", None)
    environment.pop("BRACKET", None)
    return subprocess.run(["make", "--no-print-directory", "memory", *settings, f"MEMORY_OUT={stub / 'memory'}",
                           "JOBS=2"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("text", ["0", "-0.02", "abc", "", "1_0", "50", "0.02 0.03"])
def test_bad_bracket_is_refused_before_signoff_sim(stub, text):
    result = make_memory(stub, f"BRACKET={text}")
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and f"make memory: BRACKET={text.strip()!r} is not a bracket" in lines[0], result.stderr
    assert calls(stub) == []


def test_default_bracket_runs_the_nine_points(stub):
    result = make_memory(stub, runs=write_runs(stub / "runs"))
    assert result.returncode == 0, result.stderr
    (call,) = calls(stub)
    assert call.startswith("sim signoff/strongarm.toml memory --schematic -j 2 ") and "--at" not in call
    assert len([line for line in result.stdout.splitlines() if line.endswith("holds")]) == 9


def test_bracket_is_asked_of_the_bench_and_held_by_the_table(stub):
    result = make_memory(stub, "BRACKET=0.02", runs=write_runs(stub / "runs"))
    (call,) = calls(stub)
    assert call.endswith("--at memory_bracket_mv=0.02")
    # the written runs carry the default bracket, which is larger than the one asked for
    assert result.returncode != 0
    assert "where at most 0.02 mV was asked for" in result.stderr


def test_failed_signoff_sim_fails_make_memory_after_the_table(stub):
    runs = write_runs(stub / "runs", {("ff", 175): log_text(0.4, 0.1)})
    result = make_memory(stub, status=1, runs=runs)
    assert result.returncode != 0
    assert "make memory: signoff sim exited with status 1; the table follows" in result.stderr
    assert "OVER" in result.stdout
