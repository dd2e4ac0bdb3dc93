import csv
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CONFIG = "signoff/sa_cache_bank.toml"
LEFT_OUT = {"build", ".venv", ".git", ".pytest_cache"}


@dataclass
class Simulation:
    returncode: int
    stdout: str
    rows: list

    def measured(self, row):
        return [float(entry["value"]) for entry in self.rows if entry["row"] == row]

    def figure(self, bench, name):
        """Every value that the run lines of bench give name."""
        return re.findall(rf"^{bench} .*?[:,] {name}=([^,\s]+)", self.stdout, re.M)


@pytest.fixture
def project(tmp_path):
    """The working tree without its build folder, sharing the project's virtual environment."""
    assert (ROOT / ".venv" / "bin" / "python").exists(), "run make build first: the post steps need .venv"
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=lambda folder, names: LEFT_OUT & set(names) if Path(folder) == ROOT else ())
    (copy / ".venv").symlink_to(ROOT / ".venv")
    return copy


def plant(project, case):
    # no fuzz, so that a patch which no longer fits the bench fails the test instead of landing elsewhere
    subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "-i", str(CASES / case)], cwd=project, check=True,
                   capture_output=True, text=True)


def simulate(project, bench):
    out = Path("build") / "signoff" / f"test_{bench}"
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt", "--samples", "0",
                          "--out", str(out)], cwd=project, capture_output=True, text=True)
    with open(project / out / "spec" / "values.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    return Simulation(run.returncode, run.stdout + run.stderr, rows)


def test_balanced_offset_resolves(project):
    run = simulate(project, "offset")
    assert run.returncode == 0, run.stdout
    assert "error" not in run.stdout.lower(), run.stdout

    [offset_mv] = run.figure("offset", "offset_mv")
    assert abs(float(offset_mv)) < 0.1
    [systematic] = run.measured("systematic_offset")
    assert systematic == pytest.approx(float(offset_mv), rel=1e-4)
    assert len(run.measured("history")) == 1


@pytest.mark.parametrize("planted", [30, 99])
def test_planted_offset_inside_window_is_found(project, planted):
    plant(project, f"offset_planted_{planted}mv.patch")
    run = simulate(project, "offset")
    assert "error" not in run.stdout.lower(), run.stdout
    [offset_mv] = run.figure("offset", "offset_mv")
    assert float(offset_mv) == pytest.approx(planted, abs=0.05)


@pytest.mark.parametrize("planted", [101, 120])
def test_planted_offset_outside_window_fails(project, planted):
    plant(project, f"offset_planted_{planted}mv.patch")
    run = simulate(project, "offset")
    assert run.returncode != 0
    assert "error: both ends of the +-100 mV window decide the same way" in run.stdout, run.stdout
    assert run.figure("offset", "offset_mv") == []
    assert run.measured("systematic_offset") == run.measured("history") == []


def test_window_too_short_for_the_5mv_probes_fails(project):
    plant(project, "offset_short_window.patch")
    run = simulate(project, "offset")
    assert run.returncode != 0
    assert re.search(r"error: 5 mV (above|below) the offset", run.stdout), run.stdout
    assert run.figure("offset", "offset_mv") == []


@pytest.mark.parametrize("case", ["offset_sep_meas_deleted.patch", "offset_sep_meas_wrong_node.patch"])
def test_broken_sep_meas_fails(project, case):
    plant(project, case)
    run = simulate(project, "offset")
    assert run.returncode != 0
    assert re.search(r"^offset tt: ngspice: ", run.stdout, re.M), run.stdout
    assert run.figure("offset", "offset_mv") == []
    assert run.measured("systematic_offset") == run.measured("history") == []


def test_missing_kickback_value_fails(project):
    plant(project, "decide_blb_max_meas_deleted.patch")
    run = simulate(project, "decide")
    assert run.returncode != 0
    assert re.search(r"^decide tt .*the post of bench decide exited with \d+: .*blb_max printed 0 times",
                     run.stdout, re.M), run.stdout
    assert run.figure("decide", "kickback_mv") == []
    assert run.measured("kickback") == run.measured("kickback_slow_en") == []
