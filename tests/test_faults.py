"""The planted faults: each patch says it is a deliberate test bug, is listed
in the configuration, and still applies to the tree as it is."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def listed_patches():
    config = tomllib.loads((ROOT / "signoff" / "neuron.toml").read_text())
    return {f["patch"] for f in config.get("fault", []) if "patch" in f}


def test_every_patch_is_listed_and_every_listed_patch_exists():
    listed = listed_patches()
    assert {f"tests/faults/{p.name}" for p in PATCHES} == listed
    for name in listed:
        assert (ROOT / name).is_file(), name


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch):
    tool = shutil.which("patch")
    assert tool, "the patch tool is not installed"
    run = subprocess.run([tool, "-p1", "--dry-run", "-d", str(ROOT), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "offset" not in run.stdout and "fuzz" not in run.stdout.lower(), run.stdout
