import pytest

from lilcent import spec


@pytest.mark.parametrize("text", ["64 fF", "64fF", " 64 fF ", "0.064 pF", "6.4e1 fF", "64e-15 F"])
def test_capacitance_forms(text):
    assert spec.quantity(text, "F", 1e-15, "load") == pytest.approx(64)


@pytest.mark.parametrize("text, unit, message", [
    ("0 fF", "F", "must be positive"),
    ("-0.001 fF", "F", "must be positive"),
    ("64 ff", "F", "is not in F"),
    ("64 F F", "F", "not a number with a unit"),
    ("1.2 mV", "F", "is not in F"),
    ("64", "F", "not a number with a unit"),
    (64, "F", "64 has no unit"),
    (True, "V", "True has no unit"),
    (None, "V", "not a number with a unit"),
    ("1e999 V", "V", "out of range"),
])
def test_bad_quantity(text, unit, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.quantity(text, unit, 1.0, "key")


def test_smallest_load_passes():
    assert spec.quantity("0.001 fF", "F", 1e-15, "load") == pytest.approx(0.001)


def test_defaults(tmp_path):
    (tmp_path / "sizes.yaml").write_text("input: {type: nmos, w: 0.5, l: 0.25, fingers: 4}\n")
    (tmp_path / "use.yaml").write_text("cell: sa_use\nbitline: 64 fF\nload: 10 fF\nsizes: sizes.yaml\n"
                                       "patterns:\n  input: {pattern: ABBAABBA}\n")
    use = spec.load(tmp_path / "use.yaml")
    assert (use.kit, use.topology, use.inputs, use.supply_v) == ("ihp-sg13g2", "strongarm", "isolated", 1.2)
    assert (use.bitline_ff, use.load_ff) == (64, 10)
    assert use.patterns["input"].dummies == 1


def test_first_of_two_repeats_is_named(tmp_path):
    (tmp_path / "use.yaml").write_text("cell: a\nload: 1 fF\nload: 2 fF\nload: 3 fF\n")
    with pytest.raises(spec.SpecError, match=r"use.yaml:3: key 'load' repeats the one at line 2"):
        spec.load(tmp_path / "use.yaml")
