import os
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from runmatch.check import check_cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")


def build(root, cell):
    out = os.path.join(root, "out")
    subprocess.run([sys.executable, "-m", "runmatch.build", "--out", out, cell], cwd=root, check=True,
                   env=dict(os.environ, PYTHONPATH=root), capture_output=True, timeout=120)
    return os.path.join(out, "gds", f"{cell}.gds")


def copy_with_patch(tmp_path, patch, folders=("runmatch",)):
    copy = tmp_path / "copy"
    for folder in folders:
        shutil.copytree(os.path.join(ROOT, folder), copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(os.path.join(FAULTS, patch)) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True, timeout=60)
    return str(copy)


_LAYOUTS = []


def region(path, layer):
    layout = kdb.Layout()
    layout.read(path)
    _LAYOUTS.append(layout)
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def test_patches_open_with_a_deliberate_bug_line():
    for name in os.listdir(FAULTS):
        with open(os.path.join(FAULTS, name)) as handle:
            assert handle.readline().lower().startswith("deliberate test bug"), name


def test_poly_spacing_patch_changes_the_drawn_poly(tmp_path):
    shutil.copytree(os.path.join(ROOT, "runmatch"), tmp_path / "clean" / "runmatch",
                    ignore=shutil.ignore_patterns("__pycache__"))
    clean = build(str(tmp_path / "clean"), "pair_abba")
    patched = build(copy_with_patch(tmp_path, "poly_diff_spacing_cut.patch"), "pair_abba")
    poly_clean, poly_patched = region(clean, (66, 20)), region(patched, (66, 20))
    diff = region(clean, (65, 20))
    assert not poly_clean.is_empty()
    assert not (poly_clean ^ poly_patched).is_empty()

    # only the patched poly comes within the 75 nm of poly.4 of diffusion; the contacts stay
    assert poly_patched.separation_check(diff, 75).count() > 0
    assert poly_clean.separation_check(diff, 75).count() == 0
    assert (region(clean, (66, 44)) ^ region(patched, (66, 44))).is_empty()


def _clean_build(tmp_path, cell):
    shutil.copytree(os.path.join(ROOT, "runmatch"), tmp_path / "clean" / "runmatch",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return build(str(tmp_path / "clean"), cell)


@pytest.mark.parametrize("patch, cell, message", [
    ("finger_out_of_pattern.patch", "pair_abba", "CENTROID MISMATCH"),
    ("finger_out_of_pattern.patch", "pair_unit1", "CENTROID MISMATCH"),
    ("guard_ring_deleted.patch", "pair_abba", "GUARD RING MISSING"),
    ("guard_ring_deleted.patch", "pair_pfet", "GUARD RING MISSING"),
    ("dummy_row_deleted.patch", "pair_abba", "DUMMY ROW MISSING"),
    ("dummy_row_deleted.patch", "pair_row", "DUMMY ROW MISSING")])
def test_layout_faults_are_caught_by_the_own_checks(tmp_path, patch, cell, message):
    spec = os.path.join(ROOT, "spec")
    assert check_cell(_clean_build(tmp_path, cell), spec) == []
    findings = check_cell(build(copy_with_patch(tmp_path, patch), cell), spec)
    assert message in [finding.message for finding in findings]


def _block(root):
    """The whole comparator that the block command draws in a copy of the project."""
    subprocess.run([sys.executable, "-m", "runmatch.cli", "block", "strongarm", "--spec", "spec/strongarm.toml",
                    "--out", "build"], cwd=root, check=True, env=dict(os.environ, PYTHONPATH=str(root)),
                   capture_output=True, timeout=600)
    return os.path.join(root, "build", "gds", "strongarm.gds")


@pytest.mark.parametrize("patch, message", [("finger_out_of_pattern.patch", "CENTROID MISMATCH"),
                                            ("guard_ring_deleted.patch", "GUARD RING MISSING"),
                                            ("dummy_row_deleted.patch", "DUMMY ROW MISSING")])
def test_layout_faults_are_caught_on_the_whole_comparator(tmp_path, patch, message):
    # the block's outer P+ ring still surrounds the pair whose own ring the patch deletes
    spec = os.path.join(ROOT, "spec")
    clean = tmp_path / "clean"
    for folder in ("runmatch", "spec", "cells"):
        shutil.copytree(os.path.join(ROOT, folder), clean / folder, ignore=shutil.ignore_patterns("__pycache__"))
    assert check_cell(_block(clean), spec) == []
    copy = copy_with_patch(tmp_path, patch, ("runmatch", "spec", "cells"))
    found = [finding for finding in check_cell(_block(copy), spec) if finding.message == message]
    assert found and any("inp" in finding.details for finding in found)


def test_ring_patch_removes_only_the_tap_and_its_contacts(tmp_path):
    clean = _clean_build(tmp_path, "pair_abba")
    patched = build(copy_with_patch(tmp_path, "guard_ring_deleted.patch"), "pair_abba")
    assert not region(clean, (65, 44)).is_empty() and region(patched, (65, 44)).is_empty()
    removed = region(clean, (66, 44)) - region(patched, (66, 44))
    assert removed.count() > 20 and (removed - region(clean, (65, 44))).is_empty()
    for layer in ((65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (68, 16)):
        assert (region(clean, layer) ^ region(patched, layer)).is_empty(), layer


def test_quarter_tail_patch_keeps_one_clocked_finger_in_four(tmp_path):
    copy = tmp_path / "copy"
    copy_with_patch(tmp_path, "tail_quarter_width.patch", ("runmatch", "cells", "spec"))
    subprocess.run([sys.executable, "-m", "runmatch.cli", "block", "strongarm", "--spec", "spec/strongarm.toml",
                    "--out", "build"], cwd=copy, check=True, env=dict(os.environ, PYTHONPATH=str(copy)),
                   capture_output=True, timeout=600)

    def clocked_tail(path):
        with open(path) as handle:
            return [line for line in handle if line.split()[1:3] == ["tail", "clk"]]

    # the committed schematic after the patch is the one the patched command writes
    built = (copy / "build" / "spice" / "strongarm.spice").read_text()
    assert built == (copy / "cells" / "strongarm.spice").read_text()
    clean = clocked_tail(os.path.join(ROOT, "cells", "strongarm.spice"))
    assert len(clean) >= 4 and len(clocked_tail(copy / "cells" / "strongarm.spice")) == len(clean) // 4


@pytest.mark.parametrize("patch", ["guard_ring_deleted.patch", "dummy_row_deleted.patch",
                                   "finger_out_of_pattern.patch", "poly_diff_spacing_cut.patch"])
def test_patched_copy_still_sizes_the_comparator(tmp_path, patch):
    # a fault's build is make gds, whose block command draws the pair and the tail as outlines, so a
    # patch must leave them drawable that way too
    copy = copy_with_patch(tmp_path, patch, ("runmatch", "spec"))
    result = subprocess.run([sys.executable, "-m", "runmatch.cli", "block", "strongarm", "--spec",
                             "spec/strongarm.toml", "--out", "build"], cwd=copy, env=dict(os.environ, PYTHONPATH=copy),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr


def test_quarter_tail_patch_is_the_one_its_script_writes(tmp_path):
    written = tmp_path / "tail_quarter_width.patch"
    result = subprocess.run(["sh", "tests/write_tail_quarter_width.sh", str(written)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(FAULTS, "tail_quarter_width.patch")) as handle:
        assert written.read_text() == handle.read(), "rewrite it: sh tests/write_tail_quarter_width.sh"
