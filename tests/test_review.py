import pytest

from lilcent import environment, review

KIT = environment.kit_root("ihp-sg13g2")


def test_includes_name_each_corner():
    files = review.files(KIT)
    assert set(files) == {".spiceinit", "kit_tt.inc", "kit_ss.inc", "kit_ff.inc"}
    assert files["kit_ss.inc"].splitlines()[-1].endswith("cornerMOSlv.lib mos_ss")
    assert files[".spiceinit"].count("osdi '") == len(review.OSDI)


def test_kit_without_models_fails(tmp_path):
    with pytest.raises(review.ReviewError, match="cornerMOSlv.lib: not found"):
        review.files(tmp_path)


def test_probe_reads_the_current(tmp_path):
    current = review.write(tmp_path / "review", KIT, environment.program("ngspice", "review"))
    assert 2e-4 < current < 8e-4


def test_probe_without_spiceinit_fails(tmp_path):
    folder = tmp_path / "review"
    folder.mkdir()
    (folder / "kit_tt.inc").write_text(review.files(KIT)["kit_tt.inc"])
    with pytest.raises(review.ReviewError, match="printed no drain current"):
        review.probe(folder, environment.program("ngspice", "review"))


@pytest.mark.parametrize("output, message", [
    ("", "printed no drain current"),
    ("Error: unknown subckt\n", "printed no drain current"),
    ("id = 4.0e-04\nid = 4.1e-04\n", "printed no drain current"),
    ("id = 4.0e-0x4\n", "printed no drain current"),
    ("id = 1.2.3\n", "garbled drain current"),
    ("id = 0.000000e+00\n", "drew 0 A"),
    ("id = -1.0e-12\n", "drew -1e-12 A"),
])
def test_bad_probe_output_fails(output, message):
    with pytest.raises(review.ReviewError, match=message):
        review.drain_current(output)


def test_smallest_current_passes():
    assert review.drain_current("id = 1.0e-30\n") == 1e-30
