"""The sign-off command as the bench tests call it, from the project's root."""
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def signoff(*args, timeout=600):
    command = shutil.which("signoff")
    assert command, "signoff is not on the PATH"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([command, *args], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=timeout)
