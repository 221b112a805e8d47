# ----------------------------------------------------------------------
# test_fault_patches.py    Planted faults apply to the present sources
# ----------------------------------------------------------------------
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_of_the_configuration_has_its_patch():
    configuration = tomllib.loads((ROOT / "signoff" / "eskstepclock.toml").read_text())
    named = [fault["patch"] for fault in configuration.get("fault", [])]
    assert named
    for path in named:
        assert (ROOT / path).is_file(), path


# A source edited after its patch was written leaves the patch's context
# stale, and the sign-off's fault then stops before it simulates anything.
@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies_to_a_copy(patch, tmp_path):
    tool = shutil.which("patch")
    assert tool, "the patch tool is missing"
    targets = [line[6:].split("\t")[0].strip() for line in patch.read_text().splitlines()
               if line.startswith("+++ b/")]
    assert targets
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run([tool, "-p1", "--batch", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for target in targets:
        assert (tmp_path / target).read_text() != (ROOT / target).read_text()


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    opening = "\n".join(patch.read_text().splitlines()[:6]).lower()
    assert "deliberate test bug" in opening
