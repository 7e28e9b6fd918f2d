"""Planted faults still apply to the tree they are planted in"""
import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_fault_says_what_it_is_and_applies(patch):
    with open(patch) as handle:
        first = handle.readline()
    assert first.startswith("Deliberate test bug")
    print(f"faults: dry run of {os.path.basename(patch)}")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", patch], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
