import ast
import os
import subprocess
import sys

import pytest

from runmatch.study import readers
from runmatch.study.readers import ReadError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _imports(path):
    tree = ast.parse(open(path).read(), path)
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            yield ("." * node.level) + (node.module or "")


def test_sizing_reads_no_study():
    folder = os.path.join(ROOT, "runmatch", "sizing")
    for name in sorted(os.listdir(folder)):
        if name.endswith(".py"):
            for module in _imports(os.path.join(folder, name)):
                assert "study" not in module, f"runmatch/sizing/{name} imports {module}"
    code = "import sys, runmatch.sizing.strongarm, runmatch.sizing.devtable, runmatch.cli; " \
           "print(sorted(name for name in sys.modules if name.startswith('runmatch.study')))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "[]"


def test_log_figure_and_its_failures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trial 1 at vid -0.02 V\noffset_mv = 1.25\nbracket_uv = 39.0625\n")
    assert readers.read_log(str(log), "offset_mv") == 1.25
    assert readers.read_log(str(log), "memory_mv") is None
    with pytest.raises(ReadError, match="no such file"):
        readers.read_log(str(tmp_path / "none.log"), "offset_mv")
    log.write_text("offset_mv = 1.2.5\n")
    with pytest.raises(ReadError, match="no number"):
        readers.read_log(str(log), "offset_mv")
    log.write_text("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(ReadError, match="printed 2 times"):
        readers.read_log(str(log), "offset_mv")


def test_point_is_a_corner_and_a_temperature():
    assert readers.read_point("ss temp=-40", "values.csv", 2) == ("ss", -40.0)
    for garbled in ("ss", "ss vdd=1.8", "ss temp=hot"):
        with pytest.raises(ReadError):
            readers.read_point(garbled, "values.csv", 2)


def test_error_class_is_the_callers():
    class Mine(Exception):
        pass
    with pytest.raises(Mine):
        readers.read_rows("no/such/values.csv", ("delay",), Mine)


def test_config_joins_its_includes_and_refuses_garbled_tables(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\ntemp = 27\n[[spec]]\nname = "delay"\n')
    (tmp_path / "more.toml").write_text('[[corner]]\nname = "ss"\ntemp = 27\n')
    (tmp_path / "one.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "energy"\n')
    (tmp_path / "two.toml").write_text('include = ["limits.toml", "more.toml"]\n')
    one = readers.read_config("one.toml")
    assert [entry["name"] for entry in one["corner"]] == ["tt"]
    assert [entry["name"] for entry in one["spec"]] == ["energy", "delay"]
    assert [entry["name"] for entry in readers.read_config("two.toml")["corner"]] == ["tt", "ss"]
    for text, words in (('include = "none.toml"\n', "none.toml: no such file"),
                        ("include = 3\n", "include is 3"),
                        ('corner = "tt"\n', "corner is not a list"),
                        ("corner = [1]\n", "corner is not a list"),
                        ("[[corner]\n", "not TOML")):
        (tmp_path / "bad.toml").write_text(text)
        with pytest.raises(ReadError, match=words):
            readers.read_config("bad.toml")


def test_corner_temperatures_and_their_failures():
    corners = [{"name": "tt", "temp": 27}, {"name": "ss", "temp": -40.5}]
    assert readers.corner_temps("a.toml", corners) == {"tt": 27.0, "ss": -40.5}
    for garbled, words in (([], "names no corner"), ([{"name": "tt"}], "'tt' has no name or no temperature"),
                           ([{"name": "tt", "temp": "hot"}], "no temperature"),
                           ([{"name": "tt", "temp": True}], "no temperature"), ([{"temp": 27}], "None has no name")):
        with pytest.raises(ReadError, match=words):
            readers.corner_temps("a.toml", garbled)
