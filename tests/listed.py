import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def listed_miss(name):
    """A case that fails stays in, as an xfail while signoff/pending lists its miss row."""
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        listed = any(line.split()[:1] == [f"runmatch:miss:{name}"] for line in handle)
    return pytest.mark.xfail(listed, reason=f"listed miss runmatch:miss:{name}", strict=True)
