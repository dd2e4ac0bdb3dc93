"""The strip builder's balance check: the two devices of a critical pair must see equal wire and equal
neighbours (finding P1 of the design review's second floorplan form)."""
import pytest

from lilcent import place
from lilcent.circuit import Device, Pair
from lilcent.floorplan import Row, _split
from lilcent.geometry import model_variant
from lilcent.strips import strip

A = Device("MA", "latch_n", "ox", "oy", "x")
B = Device("MB", "latch_n", "oy", "ox", "x")
SWAP = {"ox": "oy", "oy": "ox"}
SIZES = {"latch_n": type("Size", (), {"type": "nmos", "w": 0.5, "l": 0.13, "fingers": 2})()}


def _pins(rows):
    placed = place.arrange(rows, lambda segment: model_variant("", 0.5, 0.13), 0.21)
    return place.pins(placed)


MIRROR = dict(net=lambda n: SWAP.get(n, n), device=lambda d: {"MA": "MB", "MB": "MA"}.get(d, d))


def test_one_row_abba_fails():
    """ABBA on one strip: A's drains are the two ends, three positions apart, beside the ends of the row;
    B's drain is the shared middle column."""
    row = Row("latch", "nmos", "ring", "up", "centre", [strip("latch", [A, B, B, A], SIZES)])
    with pytest.raises(place.PlaceError, match="the latch_n pair is not balanced"):
        place.check_balanced(_pins([row]), [Pair("latch_n", A, B, None)], SWAP)


def test_one_row_abba_fails_with_the_devices_exchanged():
    row = Row("latch", "nmos", "ring", "up", "centre", [strip("latch", [B, A, A, B], SIZES)])
    with pytest.raises(place.PlaceError, match="is not balanced"):
        place.check_balanced(_pins([row]), [Pair("latch_n", A, B, None)], SWAP)


def test_half_and_its_image_passes():
    """One finger of A on the left and its image, B, on the right: the same span and mirrored neighbours."""
    half = strip("latch", [A], SIZES)
    row = _split("latch", "nmos", "ring", "up", half, MIRROR)
    place.check_balanced(_pins([row]), [Pair("latch_n", A, B, None)], SWAP)


def test_non_critical_pairs_are_not_checked():
    row = Row("latch", "nmos", "ring", "up", "centre", [strip("latch", [A, B, B, A], SIZES)])
    place.check_balanced(_pins([row]), [Pair("hold", A, B, None)], SWAP)


def test_a_drain_that_is_not_placed_fails():
    row = Row("latch", "nmos", "ring", "up", "centre", [strip("latch", [A], SIZES)])
    with pytest.raises(place.PlaceError, match="no diffusion of oy is placed"):
        place.check_balanced(_pins([row]), [Pair("latch_n", A, B, None)], SWAP)
