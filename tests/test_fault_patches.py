# Fault patches apply to the project as it is

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_a_copy(tmp_path, patch):
    assert shutil.which("patch"), "patch is not on PATH"
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug"), f"{patch.name} does not say it is a deliberate test bug"

    # copy the files that the patch touches
    targets = re.findall(r"(?m)^\+\+\+ b/(\S+)", text)
    assert targets, f"{patch.name} names no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
