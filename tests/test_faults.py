"""Planted faults against the tree"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_the_faults_are_there():
    assert len(PATCHES) >= 5


# A patch whose context has drifted fails only in the sign-off run's fault check, so try each one here.
@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_each_fault_applies_without_fuzz(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
