import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "offset" not in run.stdout, run.stdout
