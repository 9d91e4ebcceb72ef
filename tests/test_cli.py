import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from runmatch.catalog import CELLS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMAND = ["pair", "--type", "nfet_01v8", "--w", "2", "--l", "0.5", "--fingers", "8",
           "--pattern", "ABBA/BAAB", "--dummies", "1", "--ring", "p"]
NAME = "pair_nfet_01v8_w2_l0p5_f8_abba_baab_d1_rp"


def runmatch(args, cwd):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "runmatch.cli", *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def tree(folder):
    found = {}
    for base, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(base, name)
            with open(path, "rb") as handle:
                found[os.path.relpath(path, folder)] = handle.read()
    return found


def same_geometry(first, second):
    layouts = []
    for path in (first, second):
        layout = kdb.Layout()
        layout.read(path)
        layouts.append(layout)
    one, two = layouts
    for index in one.layer_indexes():
        info = one.get_info(index)
        other = two.layer(info.layer, info.datatype)
        a = kdb.Region(one.top_cell().begin_shapes_rec(index))
        b = kdb.Region(two.top_cell().begin_shapes_rec(other))
        if not (a ^ b).is_empty():
            return False
    return len(one.layer_indexes()) == len(two.layer_indexes())


def test_readme_command_writes_gds_and_spice(tmp_path):
    result = runmatch(COMMAND, tmp_path)
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "build" / "pair" / f"{NAME}.gds"
    spice = tmp_path / "build" / "pair" / f"{NAME}.spice"
    assert gds.is_file() and spice.is_file()
    assert f".subckt {NAME} ga gb da db s b" in spice.read_text()


def test_installed_command_runs_as_typed(tmp_path):
    command = os.path.join(os.path.dirname(sys.executable), "runmatch")
    assert os.path.isfile(command), "runmatch is not installed beside this python; run make venv"
    result = subprocess.run([command, *COMMAND], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "pair" / f"{NAME}.gds").is_file()


def test_readme_command_draws_the_signed_off_pair(tmp_path):
    assert runmatch(COMMAND, tmp_path).returncode == 0
    signed = CELLS["pair_abba"]("pair_abba")
    reference = tmp_path / "pair_abba.gds"
    signed.write_gds(str(reference))
    assert same_geometry(str(tmp_path / "build" / "pair" / f"{NAME}.gds"), str(reference))
    drawn = (tmp_path / "build" / "pair" / f"{NAME}.spice").read_text().replace(NAME, "pair_abba")
    assert drawn.splitlines()[1:] == signed.subckt.text().splitlines()


NOT_FINITE = [(option, value) for option in ("--w", "--l") for value in ("inf", "-inf", "nan")]
GARBLED = [
    ("--type", "nokit_nfet"), ("--w", "-2"), ("--w", "2.0001"), ("--w", "two"), ("--l", "0.1"),
    ("--l", "1e"), ("--fingers", "6"), ("--fingers", "8.5"), ("--pattern", "ABBB/ABBB"),
    ("--pattern", "ABCA/BAAB"), ("--dummies", "-1"), ("--dummies", "x"), ("--ring", "q"), ("--ring", "n"),
    ("--w", "1e9"), ("--l", "1e7"), ("--fingers", "100000"), ("--dummies", "100000"), *NOT_FINITE,
]


LATCH = ["latch", "--cross", "nfet_01v8,pfet_01v8", "--w", "1,2", "--l", "0.15"]
LATCH_NAME = "latch_nfet_01v8_pfet_01v8_w1_2_l0p15_f2"
LATCH_GARBLED = [
    ("--cross", "pfet_01v8,nfet_01v8"), ("--cross", "nokit_nfet,pfet_01v8"), ("--cross", "nfet_01v8,"),
    ("--w", "1,2,3"), ("--w", "one,2"), ("--w", "1,0.3"), ("--l", "0.1"), ("--l", "0.15,x"),
    ("--fingers", "0"), ("--fingers", "2,2.5"), ("--name", "../x"), ("--w", "1e9,2"), ("--w", "1,nan"),
    ("--l", "0.15,inf"), ("--fingers", "2,100000"), *NOT_FINITE,
]

# the kit's model ranges for W and L, and the count limits; the pair's next count of fingers past 64 that
# ABBA/BAAB divides is 68
JUST_PAST = [
    (COMMAND, "--w", "0.415", "from 0.42 to 1010"), (COMMAND, "--w", "1015", "from 0.42 to 1010"),
    (COMMAND, "--l", "0.145", "from 0.15 to 20.2"), (COMMAND, "--l", "20.25", "from 0.15 to 20.2"),
    (COMMAND, "--fingers", "68", "from 2 to 64"), (COMMAND, "--dummies", "9", "from 0 to 8"),
    (LATCH, "--w", "1,0.415", "from 0.42 to 1010"), (LATCH, "--w", "1015,2", "from 0.42 to 1010"),
    (LATCH, "--l", "0.145", "from 0.15 to 20.2"), (LATCH, "--l", "0.15,20.25", "from 0.15 to 20.2"),
    (LATCH, "--fingers", "65", "from 1 to 64"), (LATCH, "--fingers", "2,65", "from 1 to 64"),
]
# a width of 1010 um takes about 2 s a draw with few fingers and no dummy rows
JUST_INSIDE = [
    (COMMAND, {"--w": "0.42"}), (COMMAND, {"--w": "1010", "--fingers": "4", "--dummies": "0"}),
    (COMMAND, {"--l": "0.15"}), (COMMAND, {"--l": "20.2"}), (COMMAND, {"--fingers": "64"}),
    (COMMAND, {"--dummies": "8"}), (LATCH, {"--w": "0.42,1010", "--fingers": "1"}), (LATCH, {"--l": "20.2"}),
    (LATCH, {"--fingers": "64,1"}),
]


def given(command, values):
    args = list(command)
    for option, value in values.items():
        if option in args:
            args[args.index(option) + 1] = value
        else:
            args += [option, value]
    return args


def refusal(tmp_path, args):
    """Run a command that must be refused and return its one line of error."""
    folder = tmp_path / "build" / args[0]
    folder.mkdir(parents=True)
    (folder / "kept.gds").write_bytes(b"kept")
    before = tree(tmp_path / "build")
    result = runmatch(args, tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert result.stdout == ""
    assert tree(tmp_path / "build") == before
    return lines[0]


@pytest.mark.parametrize("command, option, value", [(COMMAND, *case) for case in GARBLED]
                         + [(LATCH, *case) for case in LATCH_GARBLED])
def test_garbled_value_fails_with_one_line(tmp_path, command, option, value):
    assert option in refusal(tmp_path, given(command, {option: value}))


@pytest.mark.parametrize("command, option, value, allowed", JUST_PAST)
def test_value_just_past_a_limit_is_refused_with_the_range(tmp_path, command, option, value, allowed):
    line = refusal(tmp_path, given(command, {option: value}))
    assert line.startswith(f"runmatch {command[0]}: {option}: ") and f"allowed: " in line and allowed in line


@pytest.mark.parametrize("command, values", JUST_INSIDE)
def test_value_just_inside_a_limit_is_drawn(tmp_path, command, values):
    result = runmatch(given(command, values), tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(os.listdir(tmp_path / "build" / command[0])) == 2


@pytest.mark.parametrize("command, option, limit", [
    (COMMAND, "--w", "0.42 to 1010 um"), (COMMAND, "--l", "0.15 to 20.2 um"), (COMMAND, "--fingers", "2 to 64"),
    (COMMAND, "--dummies", "0 to 8"), (LATCH, "--w", "0.42 to 1010 um"), (LATCH, "--l", "0.15 to 20.2 um"),
    (LATCH, "--fingers", "1 to 64")])
def test_help_gives_the_limits(tmp_path, command, option, limit):
    result = runmatch([command[0], "--help"], tmp_path)
    assert result.returncode == 0
    entry = re.search(rf"^  {option} .*?(?=^  -|\Z)", result.stdout, re.MULTILINE | re.DOTALL)
    assert limit in " ".join(entry.group().split())


@pytest.mark.parametrize("option", ["--type", "--w", "--l", "--fingers", "--pattern", "--ring"])
def test_missing_value_fails_with_one_line(tmp_path, option):
    args = list(COMMAND)
    index = args.index(option)
    del args[index + 1]
    result = runmatch(args, tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and option in lines[0], result.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("command, option", [(COMMAND, option) for option in
                                             ("--type", "--w", "--l", "--fingers", "--pattern", "--ring")]
                         + [(LATCH, option) for option in ("--cross", "--w", "--l")])
def test_left_out_option_fails_with_one_line(tmp_path, command, option):
    args = list(command)
    index = args.index(option)
    del args[index:index + 2]
    result = runmatch(args, tmp_path)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and option in result.stderr
    assert not (tmp_path / "build").exists()


def test_help_names_every_option(tmp_path):
    result = runmatch(["pair", "--help"], tmp_path)
    assert result.returncode == 0
    for option in ("--type", "--w", "--l", "--fingers", "--pattern", "--dummies", "--ring", "--name", "--out"):
        assert option in result.stdout
    assert "NAME is pair_TYPE" in " ".join(result.stdout.split())


@pytest.mark.parametrize("name", ["a b", "../x", "../../x", "", "1abc", "a.b"])
def test_bad_name_fails_with_one_line_and_writes_nothing(tmp_path, name):
    (tmp_path / "build" / "pair").mkdir(parents=True)
    (tmp_path / "build" / "pair" / "kept.gds").write_bytes(b"kept")
    before = tree(tmp_path)
    result = runmatch([*COMMAND, "--name", name], tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "--name" in lines[0] and "a letter, then letters" in lines[0], result.stderr
    assert result.stdout == ""
    assert tree(tmp_path) == before


@pytest.mark.parametrize("name", ["a", "A_1"])
def test_name_just_inside_the_rule_is_written(tmp_path, name):
    result = runmatch([*COMMAND, "--name", name], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "build" / "pair")) == [f"{name}.gds", f"{name}.spice"]
    assert f".subckt {name} ga gb da db s b" in (tmp_path / "build" / "pair" / f"{name}.spice").read_text()


def test_one_finger_a_unit_is_drawn_by_the_command(tmp_path):
    args = ["pair", "--type", "nfet_01v8", "--w", "1", "--l", "0.15", "--fingers", "2", "--pattern", "ABBA",
            "--dummies", "1", "--ring", "p", "--name", "pair_unit1"]
    assert runmatch(args, tmp_path).returncode == 0
    drawn = (tmp_path / "build" / "pair" / "pair_unit1.spice").read_text()
    assert drawn.splitlines()[1:] == CELLS["pair_unit1"]("pair_unit1").subckt.text().splitlines()


def test_drain_between_a_and_b_is_refused_with_its_reason(tmp_path):
    args = list(COMMAND)
    args[args.index("--fingers") + 1] = "4"
    args[args.index("--pattern") + 1] = "ABAB/BABA"
    result = runmatch(args, tmp_path)
    assert result.returncode == 2
    assert "--fingers" in result.stderr and "no orientation" in result.stderr
    assert not (tmp_path / "build").exists()


def test_readme_latch_command_draws_the_signed_off_latch(tmp_path):
    result = runmatch(LATCH, tmp_path)
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "build" / "latch"
    assert sorted(os.listdir(folder)) == [f"{LATCH_NAME}.gds", f"{LATCH_NAME}.spice"]
    signed = CELLS["latch"]("latch")
    reference = tmp_path / "latch.gds"
    signed.write_gds(str(reference))
    assert same_geometry(str(folder / f"{LATCH_NAME}.gds"), str(reference))
    drawn = (folder / f"{LATCH_NAME}.spice").read_text().replace(LATCH_NAME, "latch")
    assert drawn.splitlines()[1:] == signed.subckt.text().splitlines()



# ---- numbers are read in one form by every numeric option

NUMERIC = [(COMMAND, "--w"), (COMMAND, "--l"), (COMMAND, "--fingers"), (COMMAND, "--dummies"), (LATCH, "--w"),
           (LATCH, "--l"), (LATCH, "--fingers")]
REFUSED = ["1_0", "0x10", "nan", "inf", "-0", "", " 1"]


@pytest.mark.parametrize("command, option", NUMERIC)
@pytest.mark.parametrize("value", REFUSED)
def test_number_in_another_form_is_refused(tmp_path, command, option, value):
    line = refusal(tmp_path, given(command, {option: value}))
    reason = "leaves a value empty" if command is LATCH and not value else "is not a "
    assert line.startswith(f"runmatch {command[0]}: {option}: {value!r} {reason}"), line
    assert "written as decimal digits" in line


@pytest.mark.parametrize("command, values", [
    (COMMAND, {"--w": "1e3", "--fingers": "4", "--dummies": "0"}), (COMMAND, {"--l": ".5"}), (COMMAND, {"--l": "5."}),
    (LATCH, {"--w": "5.,.5", "--l": "1e0"})])
def test_number_forms_of_the_help_are_drawn(tmp_path, command, values):
    result = runmatch(given(command, values), tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(os.listdir(tmp_path / "build" / command[0])) == 2


@pytest.mark.parametrize("command", ["pair", "latch"])
def test_help_gives_the_number_form(tmp_path, command):
    result = runmatch([command, "--help"], tmp_path)
    text = " ".join(result.stdout.split())
    assert "A number is written as decimal digits with at most one point and an optional exponent" in text
    assert "a sign, underscores, spaces, hexadecimal, inf and nan are refused" in text


# ---- options that name what they take

@pytest.mark.parametrize("command, args, expected", [
    (LATCH, ["--cross", "nfet_01v8"], "--cross: 'nfet_01v8' names one device where the latch needs two (allowed: "
     "two kit devices, an nfet then a pfet, as nfet_01v8,pfet_01v8)"),
    (LATCH, ["--w", ","], "--w: ',' leaves a value empty (allowed: one finger width, or two as nfet,pfet, each 0.42 "
     "to 1010 um"),
    (LATCH, ["--fingers", "2,"], "--fingers: '2,' leaves a value empty (allowed: one count of fingers, or two as "
     "nfet,pfet, each from 1 to 64"),
    (COMMAND, ["--width", "3"], "--width: no such option (allowed: --type, --w, --l, --fingers, --pattern, --dummies, "
     "--ring, --name, --out)"),
    (LATCH, ["--width", "3"], "--width: no such option (allowed: --cross, --w, --l, --fingers, --name, --out)"),
    (COMMAND, ["--fing", "8"], "--fing: no such option"),
    (COMMAND, ["eight"], "eight: not a value of any option"),
])
def test_option_errors_name_what_the_option_takes(tmp_path, command, args, expected):
    values = dict(zip(args[::2], args[1::2])) if len(args) % 2 == 0 and args[0].startswith("--") else {}
    line = refusal(tmp_path, given(command, values) if values else [*command, *args])
    assert line.startswith(f"runmatch {command[0]}: {expected}"), line


def test_option_without_its_value_names_what_it_takes(tmp_path):
    line = refusal(tmp_path, [*COMMAND, "--l"])
    assert line == "runmatch pair: --l: expects one value (allowed: gate length, 0.15 to 20.2 um, the range of the " \
        "kit's models)"


# ---- the build folder

BLOCK = ["block", "strongarm", "--spec", os.path.join(ROOT, "spec", "strongarm.toml")]


def refused_out(tmp_path, args, out):
    """Run a command with a build folder it cannot write; nothing under tmp_path may change."""
    (tmp_path / "a_file").write_bytes(b"kept")
    before = tree(tmp_path)
    result = runmatch([*args, "--out", out], tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"runmatch {args[0]}: --out: "), result.stderr
    assert "(allowed: a folder that exists or can be made)" in lines[0]
    assert result.stdout == ""
    assert tree(tmp_path) == before
    return lines[0]


@pytest.mark.parametrize("args", [COMMAND, LATCH, BLOCK], ids=["pair", "latch", "block"])
@pytest.mark.parametrize("out, reason", [("", "an empty folder name"), ("a_file", "'a_file' is a file, not a folder"),
                                         ("a_file/build", "'a_file' is a file, not a folder")])
def test_build_folder_that_cannot_be_written_is_refused(tmp_path, args, out, reason):
    # the block command is refused before it reads its spec, so no progress line comes before the error
    assert reason in refused_out(tmp_path, args, out)


@pytest.mark.parametrize("args, folder", [(COMMAND, "pair"), (LATCH, "latch"), (BLOCK, "spice"), (BLOCK, "sizing"),
                                          (BLOCK, "gds")])
def test_file_where_the_command_writes_a_folder_is_refused(tmp_path, args, folder):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / folder).write_bytes(b"kept")
    assert f"'build/{folder}' is a file, not a folder" in refused_out(tmp_path, args, "build")


def test_folder_where_the_command_writes_a_file_is_refused(tmp_path):
    (tmp_path / "build" / "pair" / f"{NAME}.spice").mkdir(parents=True)
    line = refused_out(tmp_path, COMMAND, "build")
    assert f"'build/pair/{NAME}.spice' is a folder, where the command writes a file" in line


# ---- the block command tells where it is

def test_block_command_prints_its_stages(tmp_path):
    result = runmatch([*BLOCK, "--out", str(tmp_path / "build")], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stderr.strip().splitlines()
    assert all(line.startswith("runmatch block: ") for line in lines), lines
    stages = [line.removeprefix("runmatch block: ") for line in lines]
    table = os.path.join(ROOT, "runmatch", "sizing", "devtable.csv")
    assert re.fullmatch(rf"read {re.escape(BLOCK[-1])} and the device table {re.escape(table)} \([0-9]+ figures\)",
                        stages[0]), stages
    assert re.fullmatch(r"measured [0-9]+ tail, [0-9]+ pair and [0-9]+ latch cells", stages[1]), stages
    assert re.fullmatch(r"searched [0-9]+ of [0-9]+ candidates", stages[-5]), stages
    devices = sum(line.startswith("XM") for line in (tmp_path / "build" / "spice" / "strongarm.spice").open())
    assert stages[-4] == f"drew the chosen tail, pair and latch and joined the schematic of {devices} devices"
    assert re.fullmatch(r"drew sa_core, [0-9.]+ x [0-9.]+ um, [0-9]+ track spans in its channel", stages[-3]), stages
    assert re.fullmatch(r"drew strongarm, [0-9.]+ x [0-9.]+ um = [0-9.]+ um2", stages[-2]), stages
    written = [f"{tmp_path}/build/spice/strongarm.spice", f"{tmp_path}/build/sizing/strongarm.json",
               f"{tmp_path}/build/gds/sa_core.gds", f"{tmp_path}/build/spice/sa_core.spice",
               f"{tmp_path}/build/gds/strongarm.gds"]
    assert stages[-1] == f"wrote {', '.join(written[:4])} and {written[4]}"
    assert result.stdout.split() == written
