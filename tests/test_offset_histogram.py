import importlib.util
import math
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SPEC = importlib.util.spec_from_file_location("offset_histogram", ROOT / "scripts" / "offset_histogram.py")
histogram = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(histogram)

WINDOW = "error: both ends of the +-100 mV window decide the same way, after vprev = 0.05\n"


def sample(folder, number, offset=None, error=""):
    place = folder / f"tt_sample_{number}"
    place.mkdir(parents=True)
    (place / "run.log").write_text("sep = 1.2\n" + error)
    if offset is not None:
        (place / "post.log").write_text(f"offset_mv = {offset}\nhistory_mv = -6.4\n")


def test_reads_offsets_and_window_errors(tmp_path):
    sample(tmp_path, 1, "3.5")
    sample(tmp_path, 2, error=WINDOW)
    sample(tmp_path, 10, "-1.25")
    (tmp_path / "tt").mkdir()
    assert histogram.read(tmp_path) == {1: 3.5, 2: None, 10: -1.25}


@pytest.mark.parametrize("offset, error, message", [
    (None, "", "neither one offset_mv nor the window error"),
    ("2.0", WINDOW, "neither one offset_mv nor the window error"),
    ("2.0\noffset_mv = 3.0", "", "neither one offset_mv nor the window error"),
    ("two", "", "is not a number"),
    ("nan", "", "is not finite"),
    (None, "error: 5 mV above the offset, q leads qb by only 0.2 V\n", "neither one offset_mv nor the window error"),
])
def test_bad_sample_fails(tmp_path, offset, error, message):
    sample(tmp_path, 1, "1.0")
    sample(tmp_path, 2, offset, error)
    with pytest.raises(histogram.SampleError, match=message):
        histogram.read(tmp_path)


def test_no_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(histogram.SampleError, match="no sample folders"):
        histogram.read(tmp_path)


def test_chi2_quantile_near_tables():
    # 95 % points of the chi-square distribution with 39 and 499 degrees of freedom
    assert histogram.chi2_quantile(0.975, 39) == pytest.approx(58.120, rel=1e-3)
    assert histogram.chi2_quantile(0.025, 39) == pytest.approx(23.654, rel=1e-3)
    assert histogram.chi2_quantile(0.975, 499) == pytest.approx(562.79, rel=1e-3)


def test_sigma_and_interval():
    values = [-3.0, -1.0, 0.0, 1.0, 3.0] * 8
    result = histogram.summary(dict(enumerate(values)))
    sigma = statistics.stdev(values)
    assert result["sigma_mv"] == pytest.approx(sigma)
    assert result["sigma_low_mv"] < sigma < result["sigma_high_mv"]
    assert result["sigma_low_mv"] == pytest.approx(sigma * math.sqrt(39 / 58.120), rel=1e-3)
    assert "sigma_from_share_mv" not in result


def test_share_outside_gives_a_second_sigma():
    found = {number: float(number % 7 - 3) for number in range(90)} | {number: None for number in range(90, 100)}
    result = histogram.summary(found)
    assert (result["resolved"], result["outside"]) == (90, 10)
    # 10 % outside +-100 mV is 1.645 sigma of a zero-mean normal
    assert result["sigma_from_share_mv"] == pytest.approx(100 / 1.6449, rel=1e-3)


def test_too_few_resolved_fails():
    with pytest.raises(histogram.SampleError, match="only 1 of 3 samples resolved"):
        histogram.summary({1: 2.0, 2: None, 3: None})


def test_table_names_the_command_and_the_layout():
    result = {"samples": 2, "resolved": 2, "outside": 0, "mean_mv": 1.0, "sigma_mv": 2.0, "sigma_low_mv": 1.5,
              "sigma_high_mv": 3.0}
    first = histogram.table(result, "signoff sim x", "build/gds/a.gds (sha256 0123456789ab)").splitlines()[0]
    assert first == ("Written by scripts/offset_histogram.py from `signoff sim x` on the layout build/gds/a.gds "
                     "(sha256 0123456789ab).")
    assert histogram.table(result, "signoff sim x").splitlines()[0].endswith("from `signoff sim x`.")
