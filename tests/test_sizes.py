from pathlib import Path

import pytest

from lilcent import spec

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, message", [
    ("finger_off_grid", "0.255 um is not a multiple of 10 nm"),
    ("finger_narrow", "0.14 um is under 0.15 um"),
    ("length_short", "0.125 um is under 0.13 um"),
])
def test_size_is_refused(case, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.load(CASES / f"{case}.yaml")


def test_sizes_at_the_limits_pass():
    size = spec.load(CASES / "limits.yaml").sizes["input"]
    assert (size.w, size.l) == (0.15, 0.13)
