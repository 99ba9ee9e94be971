import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "op12.toml").read_text()).get("fault", [])
# Patches planted under tests/faults that no [[fault]] names yet are checked as well.
PATCHES = sorted({fault["patch"] for fault in FAULTS}
                 | {path.relative_to(ROOT).as_posix() for path in (ROOT / "tests" / "faults").glob("*.patch")})


@pytest.mark.parametrize("name", PATCHES, ids=lambda name: Path(name).stem)
def test_fault_patch_applies_to_this_tree(name):
    patch = ROOT / name
    head = "".join(patch.read_text().splitlines(keepends=True)[:3])
    assert re.search("deliberate test bug", head, re.I)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
