import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/rf16x16.toml", "signoff/column.toml"]


def planted():
    for config in CONFIGS:
        for fault in tomllib.loads((ROOT / config).read_text()).get("fault", []):
            if "patch" in fault:
                yield fault["patch"]


def test_faults_listed():
    assert list(planted())


@pytest.mark.parametrize("patch", list(planted()))
def test_patch_applies(patch):
    assert re.match("Deliberate test bug", (ROOT / patch).read_text())
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(ROOT / patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
