import pytest

from lilcent.circuit import Device
from lilcent.spec import Size
from lilcent.strips import Finger, Segment, StripError, check_dummies, check_shared, strip

SIZES = {"n": Size("n", "nmos", 0.5, 0.13, 2), "p": Size("p", "pmos", 0.5, 0.13, 2),
         "wide": Size("wide", "nmos", 1.0, 0.13, 1)}
LATCH_A = Device("M3", "n", "ox", "oy", "x")
LATCH_B = Device("M4", "n", "oy", "ox", "y")


def _finger(left, right, position, kind="nmos", gate="g", dummy=False, w=0.5):
    return Finger("f", "", kind, w, 0.13, gate, left, right, position, dummy)


def test_devices_with_no_common_net_get_a_break():
    segment = strip("latch", [LATCH_A, LATCH_B], SIZES, 1)
    active = [finger for finger in segment.fingers if not finger.dummy]
    assert active[1].position - active[0].position == 2


def test_shared_diffusion_between_two_nets_is_refused():
    segment = Segment("bad", [_finger("ox", "x", 0), _finger("y", "oy", 1)])
    with pytest.raises(StripError, match="join x and y"):
        check_shared(segment)


def test_shared_diffusion_between_two_nets_is_refused_in_either_order():
    segment = Segment("bad", [_finger("oy", "y", 0), _finger("x", "ox", 1)])
    with pytest.raises(StripError, match="join y and x"):
        check_shared(segment)


def test_shared_diffusion_on_one_net_passes():
    check_shared(Segment("good", [_finger("ox", "VDD", 0), _finger("VDD", "oy", 1)]))


def test_neighbours_of_two_sizes_cannot_share():
    segment = Segment("bad", [_finger("a", "b", 0), _finger("b", "c", 1, w=1.0)])
    with pytest.raises(StripError, match="differ in size"):
        check_shared(segment)


def test_sizes_that_differ_are_laid_with_a_break():
    segment = strip("mixed", [Device("M1", "n", "a", "g", "b"), Device("M2", "wide", "b", "g", "c")], SIZES)
    assert [finger.position for finger in segment.fingers] == [0, 2]


def test_pmos_dummies_are_off_on_vdd():
    segment = strip("latch_p", [Device("M5", "p", "ox", "oy", "VDD"), Device("M6", "p", "oy", "ox", "VDD")], SIZES, 1)
    dummies = [finger for finger in segment.fingers if finger.dummy]
    assert dummies and all(finger.g == "VDD" for finger in dummies)
    check_dummies(segment)


def test_pmos_dummy_tied_to_vss_is_refused():
    segment = Segment("bad", [_finger("VSS", "ox", -1, "pmos", "VSS", True), _finger("ox", "VDD", 0, "pmos")])
    with pytest.raises(StripError, match="must be off on VDD"):
        check_dummies(segment)


def test_nmos_dummy_tied_to_vdd_is_refused():
    segment = Segment("bad", [_finger("VDD", "ox", -1, "nmos", "VDD", True), _finger("ox", "x", 0)])
    with pytest.raises(StripError, match="must be off on VSS"):
        check_dummies(segment)


def test_dummy_with_no_rail_side_is_refused():
    segment = Segment("bad", [_finger("x", "ox", -1, "nmos", "VSS", True), _finger("ox", "x", 0)])
    with pytest.raises(StripError, match="must be off"):
        check_dummies(segment)


# breaks padded to whole pitches (finding P4 of the design review's second floorplan form)

from lilcent.geometry import model_variant
from lilcent.strips import break_positions


@pytest.mark.parametrize("w, l", [(0.5, 0.13), (0.25, 0.13), (0.5, 0.25), (0.25, 0.25)])
def test_break_is_whole_and_clears_the_activ_space(w, l):
    """The two fingers across a break stand a whole number of pitches apart, and their activs keep the
    0.21 um spacing; at 0.25 um fingers a break is 1.89 pitches and at L = 0.25 um 1.81, so both pad to 2."""
    sizes = {"n": Size("n", "nmos", w, l, 2)}
    segment = strip("latch", [Device("M3", "n", "ox", "oy", "x"), Device("M4", "n", "oy", "ox", "y")], sizes)
    first, second = segment.fingers
    variant = model_variant("", w, l)
    steps = second.position - first.position
    assert steps == break_positions(sizes["n"]) and isinstance(steps, int)
    assert steps * variant.pitch - variant.width >= 0.21 - 1e-9
    assert (steps - 1) * variant.pitch - variant.width < 0.21


def test_break_counts_at_the_pitches_of_the_review():
    assert [break_positions(Size("n", "nmos", w, l, 1)) for w, l in ((0.5, 0.13), (0.25, 0.13), (0.5, 0.25))] == [2, 2, 2]


def test_break_of_a_long_finger_keeps_two_positions():
    """At L = 1 um a finger is 1.68 um wide on a 1.38 um pitch: a break needs 1.37 pitches, and a break
    is never shorter than two positions, as one position is a shared diffusion."""
    assert break_positions(Size("n", "nmos", 1.0, 1.0, 1)) == 2
