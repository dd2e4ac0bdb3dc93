import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "sa_cache_bank.toml").read_text()).get("fault", [])


def test_faults_are_listed():
    assert {fault["name"] for fault in FAULTS} >= {"half_width_finger", "no_dummies", "no_ring", "q_short"}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_build_runs_the_copy_of_the_package(fault):
    # the editable install's console script would import the original tree, not the patched copy
    assert "-m lilcent.cli build" in fault["build"]
    assert not re.search(r"(^|[\s/])lilcent build", fault["build"])


def test_no_planted_bug_in_the_product():
    for path in (ROOT / "lilcent").rglob("*.py"):
        assert "deliberate test bug" not in path.read_text().lower(), path
