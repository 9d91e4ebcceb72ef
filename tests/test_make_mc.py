import os
import shutil
import subprocess
import sys

import pytest

from test_mc import write_runs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# stands in for signoff on the PATH: notes its arguments, leaves the runs it is given and exits as told
STUB = """#!/bin/sh
echo "$@" >> "$STUB_CALLS"
if [ -n "$STUB_RUNS" ]; then mkdir -p "$STUB_OUT" && cp -r "$STUB_RUNS" "$STUB_OUT/spec"; fi
exit "$STUB_STATUS"
"""


@pytest.fixture
def stub(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(STUB)
    (folder / "signoff").chmod(0o755)
    return tmp_path


def make_mc(stub, count, status=0, runs=None):
    environment = dict(os.environ, PATH=f"{stub / 'bin'}{os.pathsep}{os.environ['PATH']}", PYTHON=sys.executable,
                       STUB_CALLS=str(stub / "calls"), STUB_STATUS=str(status), STUB_OUT=str(stub / "mc"),
                       STUB_RUNS=str(runs or ""))
    environment.pop("MAKEFLAGS", None)
    return subprocess.run(["make", "--no-print-directory", "mc", f"N={count}", f"MC_OUT={stub / 'mc'}"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def calls(stub):
    path = stub / "calls"
    return path.read_text().splitlines() if path.exists() else []


def good_runs(folder, count):
    write_runs(folder, "offset", [0.5 * (-1) ** seed * seed for seed in range(1, count + 1)], "offset_mv")
    write_runs(folder, "tran", [0.5 + 0.01 * seed for seed in range(1, count + 1)], "delay_ns")
    return folder


# make itself strips the blanks around a value, so " 2" reaches the check as 2
@pytest.mark.parametrize("count", ["0", "1", "-3", "abc", "", "1_0", "2.0"])
def test_bad_count_is_refused_before_signoff_sim(stub, count):
    result = make_mc(stub, count)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and f"make mc: N={count!r}" in lines[0] and "at least 2" in lines[0], result.stderr
    assert calls(stub) == []


def test_two_samples_start_signoff_sim(stub):
    result = make_mc(stub, "2", runs=good_runs(stub / "runs", 2))
    assert result.returncode == 0, result.stderr
    (call,) = calls(stub)
    assert call.startswith("sim signoff/strongarm.toml offset tran --samples 2 ")
    assert "offset_mv: 2 samples" in result.stdout


def test_failed_signoff_sim_fails_make_mc_after_the_statistics(stub):
    result = make_mc(stub, "2", status=1, runs=good_runs(stub / "runs", 2))
    assert result.returncode != 0
    assert "make mc: signoff sim exited with status 1; the statistics follow" in result.stderr
    assert "offset_mv: 2 samples" in result.stdout


def test_statistics_without_runs_fail_make_mc(stub):
    result = make_mc(stub, "2")
    assert result.returncode != 0
    assert len(calls(stub)) == 1
    assert "no such folder" in result.stderr


def test_make_is_on_the_path():
    assert shutil.which("make"), "make is needed by make mc and by these tests"
