from pathlib import Path

import pytest

from lilcent import cli

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled YAML at line"),
    ("unknown_letter", "unknown letter 'C'"),
    ("unequal_fingers", "gives A 4 fingers and B 3"),
    ("zero_dummies", "at least one dummy"),
    ("nokit", "unknown kit 'nokit'"),
    ("finger_mismatch", "places 2 fingers per device, but the sizes give 4"),
    ("plain_inputs", "only isolated inputs are laid out so far"),
    ("missing_sizes", "missing.sizes.yaml not found"),
    ("no_such_spec", "no_such_spec.yaml: no such file"),
])
def test_bad_spec_is_refused(case, message, tmp_path, capsys):
    build_dir = tmp_path / "build"
    assert cli.main(["build", str(CASES / f"{case}.yaml"), "--build-dir", str(build_dir)]) == 1
    assert message in capsys.readouterr().err
    assert not build_dir.exists()
