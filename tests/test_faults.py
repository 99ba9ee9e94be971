import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "op12.toml").read_text()).get("fault", [])


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: Path(fault["patch"]).stem)
def test_fault_patch_applies_to_this_tree(fault):
    patch = ROOT / fault["patch"]
    head = "".join(patch.read_text().splitlines(keepends=True)[:3])
    assert re.search("deliberate test bug", head, re.I)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
