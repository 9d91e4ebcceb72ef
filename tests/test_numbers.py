import os
import subprocess
import sys

import pytest

from runmatch.numbers import read_number, read_whole

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_number_reader_on_each_form():
    assert [read_number(text) for text in ("1e3", ".5", "5.", "2", "0.5", "1E-1")] == [1000.0, 0.5, 5.0, 2.0, 0.5, 0.1]
    assert [read_whole(text) for text in ("8", "08", "64")] == [8, 8, 64]
    for text in ("1_0", "0x10", "nan", "inf", "-0", "", " 1", "1 ", "+1", "1e", "1.2.3", "\u0663", None):
        with pytest.raises(ValueError):
            read_number(text)
    for text in ("1_0", "0x10", "1e3", ".5", "5.", "-0", "", " 1", "8.0", None):
        with pytest.raises(ValueError):
            read_whole(text)


@pytest.mark.parametrize("jobs", ["0", "1_0", " 2", "two", "-1"])
def test_table_generator_refuses_a_count_of_jobs_in_another_form(jobs):
    result = subprocess.run([sys.executable, "-m", "runmatch.sizing.devtable", "--jobs", jobs], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    line = result.stderr.strip().splitlines()[-1]
    assert result.returncode == 2 and "--jobs" in line and "(allowed: a whole number of at least 1" in line


@pytest.mark.parametrize("samples, allowed", [("2", True), ("300", True), ("1", False), ("0", False), ("-3", False),
                                              ("abc", False), ("", False), ("1_0", False), ("2.0", False)])
def test_statistics_take_a_count_of_at_least_two(samples, allowed):
    result = subprocess.run([sys.executable, "-m", "runmatch.study.mc", "--check", f"--samples={samples}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == (0 if allowed else 2)
    assert result.stderr == ("" if allowed else f"make mc: N={samples!r} is not a count of samples (allowed: a whole "
                             "number of at least 2, written as decimal digits alone, such as 8, because sigma needs "
                             "two samples)\n")
