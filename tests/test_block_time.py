import hashlib
import json
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_block_strongarm_run_time(tmp_path):
    # the time is printed for the log and never asserted, since it follows the machine's load
    command = [sys.executable, "-m", "runmatch.cli", "block", "strongarm", "--spec", "spec/strongarm.toml",
               "--out", str(tmp_path)]
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=ROOT), capture_output=True,
                            text=True, timeout=900)
    elapsed = time.perf_counter() - start
    assert result.returncode == 0, result.stderr

    with open(tmp_path / "sizing" / "strongarm.json") as handle:
        sizes = json.load(handle)["sizes"]
    digest = hashlib.sha256(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:12]
    print(f"block strongarm: {elapsed:.1f} s, sizes sha256 {digest}")
    with open(tmp_path / "spice" / "strongarm.spice") as written, \
            open(os.path.join(ROOT, "cells", "strongarm.spice")) as committed:
        assert written.read() == committed.read()
