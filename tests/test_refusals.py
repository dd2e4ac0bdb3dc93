import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lilcent import cli

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "specs" / "cache_bank.yaml"

# case, a part of the message that names the key or the line
REFUSED = [
    ("garbled", "garbled.yaml:12: garbled YAML"),
    ("empty", "empty.yaml: the spec is empty"),
    ("list_spec", "list_spec.yaml:1: the spec must be a mapping"),
    ("duplicate_key", "duplicate_key.yaml:8: key 'bitline' repeats the one at line 6"),
    ("unknown_key", "unknown_key.yaml:6: unknown key 'vdd'"),
    ("missing_bitline", "missing_bitline.yaml: bitline is missing"),
    ("cell_name", "cell_name.yaml:1: cell must be a plain identifier"),
    ("nokit", "nokit.yaml:2: unknown kit 'nokit'"),
    ("unknown_topology", "unknown_topology.yaml:3: unknown topology 'doubletail'"),
    ("plain_inputs", "plain_inputs.yaml:4: inputs: only isolated inputs"),
    ("supply_no_unit", "supply_no_unit.yaml:5: supply: 1.2 has no unit"),
    ("load_no_unit", "load_no_unit.yaml:7: load: 10 has no unit"),
    ("load_negative", "load_negative.yaml:6: bitline: '-64 fF' must be positive"),
    ("load_wrong_unit", "load_wrong_unit.yaml:7: load: '10 V' is not in F"),
    ("load_garbled", "load_garbled.yaml:7: load: 'ten fF' is not a number with a unit"),
    ("missing_sizes", "missing_sizes.yaml:8: sizes file"),
    ("empty_sizes", "empty_sizes.sizes.yaml: the sizes file is empty"),
    ("unknown_letter", "unknown_letter.yaml:11: pattern 'input': unknown letter 'C'"),
    ("unequal_fingers", "unequal_fingers.yaml:11: pattern 'input': 'ABBAABA' gives A 4 fingers and B 3"),
    ("odd_letter", "odd_letter.yaml:11: pattern 'input': 'ABBAABBAA' gives A 5 fingers and B 4"),
    ("zero_dummies", "zero_dummies.yaml:11: pattern 'input': needs at least one dummy"),
    ("dummies_fraction", "dummies_fraction.yaml:11: pattern 'input': dummy count must be a whole number, not 1.5"),
    ("pattern_string", "pattern_string.yaml:11: pattern 'input' must be a mapping"),
    ("row_not_its_image", "row_not_its_image.yaml:11: pattern 'input' row ABBA is not its own mirror image with A "
                          "and B exchanged"),
    ("one_row", "one_row.yaml:11: pattern 'input' AAAABBBB: the input pair is drawn as two rows"),
    ("no_input_pattern", "no_input_pattern.yaml:10: patterns: the input pair needs a pattern"),
    ("unknown_pair", "unknown_pair.yaml:12: patterns: no matched pair is named latch"),
    ("quad_as_strip", "quad_as_strip.yaml:12: pair 'latch_n' is placed in the floorplan's own form, so its "
                      "pattern must be AB/BA"),
    ("inverter_fingers", "inverter_fingers.sizes.yaml:13: inverter_p needs 3 fingers per device, as its form "
                         "ABBAAB places"),
    ("finger_mismatch", "finger_mismatch.yaml:12: pattern 'input' ABBA places 2 fingers per device, but the sizes give 4"),
    ("finger_off_grid", "finger_off_grid.sizes.yaml:1: size 'input' finger width 0.255 um is not a multiple of 10 nm"),
    ("width_off_grid", "width_off_grid.sizes.yaml:3: size 'latch_n' finger width 0.505 um is not a multiple of 10 nm"),
    ("width_with_unit", "width_with_unit.sizes.yaml:3: size 'latch_n' w must be a positive number of um, not '0.5u'"),
    ("finger_narrow", "finger_narrow.sizes.yaml:1: size 'input' finger width 0.14 um is under 0.15 um"),
    ("length_short", "length_short.sizes.yaml:1: size 'input' length 0.125 um is under 0.13 um"),
    ("fingers_zero", "fingers_zero.sizes.yaml:3: size 'latch_n' needs a whole finger count of at least 1, not 0"),
    ("size_type", "size_type.sizes.yaml:2: size 'tail' has type 'nfet'"),
    ("size_unknown_key", "size_unknown_key.sizes.yaml:2: size 'tail' has unknown keys nf"),
    ("unknown_device", "unknown_device.sizes.yaml:7: latch_nn: no device"),
    ("tail_odd", "tail_odd.sizes.yaml:5: tail needs an even finger count, so that its row is its own image"),
    ("limits", "limits.sizes.yaml: no size for delay_n"),
]
ACCEPTED = []


def digest(folder):
    """Every path under folder with the bytes of every file."""
    hasher = hashlib.sha256()
    if not folder.exists():
        return "absent"
    for path in sorted(folder.rglob("*")):
        hasher.update(str(path.relative_to(folder)).encode() + b"\0")
        if path.is_file():
            hasher.update(path.read_bytes())
    return hasher.hexdigest()


@pytest.fixture
def previous(tmp_path):
    """A build folder with files at the paths that a build of the cache-bank spec writes."""
    folder = tmp_path / "build"
    for path in ("views/sa_cache_bank.spice", "sa_cache_bank/devices.gds", "gds/sa_cache_bank.gds",
                 "review/kit_tt.inc", "review/.spiceinit", "signoff/sa_cache_bank/report.json"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(f"previous {path}\n")
    return folder


def refuse(argv, capsys):
    assert cli.main(argv) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("lilcent: ") and "\n" not in message, message
    return message


def test_enough_refusals():
    assert len(REFUSED) >= 25
    listed = {case for case, _ in REFUSED} | set(ACCEPTED)
    inputs = {path.name.removesuffix(".yaml") for path in CASES.glob("*.yaml") if not path.name.endswith((".sizes.yaml", ".lengths.yaml"))}
    assert inputs == listed


@pytest.mark.parametrize("case, message", REFUSED, ids=[case for case, _ in REFUSED])
def test_bad_input_leaves_build_alone(case, message, previous, capsys):
    before = digest(previous)
    assert message in refuse(["build", str(CASES / f"{case}.yaml"), "--build-dir", str(previous)], capsys)
    assert digest(previous) == before


def test_no_such_spec(previous, capsys):
    before = digest(previous)
    assert "no_such_spec.yaml: no such spec" in refuse(["build", str(CASES / "no_such_spec.yaml"),
                                                         "--build-dir", str(previous)], capsys)
    assert digest(previous) == before


@pytest.mark.parametrize("case", ["load_no_unit", "duplicate_key"])
def test_refusal_writes_no_build_folder(case, tmp_path, capsys):
    folder = tmp_path / "build"
    refuse(["build", str(CASES / f"{case}.yaml"), "--build-dir", str(folder)], capsys)
    assert not folder.exists()


def test_pdk_root_unset(previous, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    before = digest(previous)
    message = refuse(["build", str(SPEC), "--build-dir", str(previous)], capsys)
    assert "PDK_ROOT is not set; it must point to the folder that holds the ihp-sg13g2 kit" in message
    assert digest(previous) == before


def test_pdk_root_without_kit(previous, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    before = digest(previous)
    assert "holds no ihp-sg13g2/libs.tech" in refuse(["build", str(SPEC), "--build-dir", str(previous)], capsys)
    assert digest(previous) == before


def path_without(tmp_path, program):
    """A PATH on which program is missing and the flow's other programs are found."""
    folder = tmp_path / f"without_{program}"
    folder.mkdir()
    for other in ("klayout", "ngspice"):
        if other != program:
            (folder / other).symlink_to(shutil.which(other))
    return str(folder)


@pytest.mark.parametrize("program, step", [("klayout", "devices"), ("ngspice", "review")])
def test_program_missing(program, step, previous, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", path_without(tmp_path, program))
    before = digest(previous)
    message = refuse(["build", str(SPEC), "--build-dir", str(previous)], capsys)
    assert f"{program} is not on PATH; the {step} step runs it" in message
    assert digest(previous) == before


def test_failing_step_leaves_build_alone(previous, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "failing"
    folder.mkdir()
    (folder / "klayout").write_text("#!/bin/sh\necho 'klayout: deliberate failure of a test stand-in' >&2\nexit 3\n")
    (folder / "klayout").chmod(0o755)
    (folder / "ngspice").symlink_to(shutil.which("ngspice"))
    monkeypatch.setenv("PATH", str(folder))
    before = digest(previous)
    assert "klayout failed (exit 3)" in refuse(["build", str(SPEC), "--build-dir", str(previous)], capsys)
    assert digest(previous) == before


@pytest.mark.parametrize("blocker", ["views", "."])
def test_file_where_a_folder_must_be(blocker, tmp_path, capsys):
    folder = tmp_path / "build"
    folder.mkdir()
    target = (folder / blocker).resolve()
    if target == folder:
        folder.rmdir()
    target.write_text("not a folder\n")
    before = target.read_bytes()
    message = refuse(["build", str(SPEC), "--build-dir", str(folder)], capsys)
    assert f"{target} is a file where a folder must be" in message
    assert target.read_bytes() == before


def test_read_only_build_folder(previous):
    """The folder is bound read-only in a mount namespace of its own, because root writes through file modes."""
    before = digest(previous)
    command = (f"mount --bind {previous} {previous} && mount -o remount,bind,ro {previous} && "
               f"exec {sys.executable} -m lilcent.cli build {SPEC} --build-dir {previous}")
    run = subprocess.run(["unshare", "-rm", "sh", "-c", command], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1, run.stderr
    assert run.stderr.strip() == f"lilcent: cannot write {previous}: Read-only file system"
    assert digest(previous) == before


def test_same_bytes_from_two_working_folders(tmp_path):
    """A relative and an absolute spec path, from two working folders, give the same files."""
    other = tmp_path / "elsewhere"
    other.mkdir()
    runs = [(ROOT, "specs/cache_bank.yaml", tmp_path / "one"), (other, str(SPEC), Path("two"))]
    for folder, spec_path, build_dir in runs:
        subprocess.run([sys.executable, "-m", "lilcent.cli", "build", spec_path, "--build-dir", str(build_dir)],
                       cwd=folder, check=True, capture_output=True)
    one, two = tmp_path / "one", other / "two"
    assert digest(one) == digest(two)
    files = [path for path in one.rglob("*") if path.is_file()]
    assert {path.relative_to(one).parts[0] for path in files} == {"views", "sa_cache_bank", "gds", "review"}
    for path in files:
        if path.parts[-2] != "review":
            for name in (str(ROOT), str(tmp_path), "specs/"):
                assert name.encode() not in path.read_bytes(), (path, name)
