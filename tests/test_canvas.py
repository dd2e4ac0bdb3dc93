from pathlib import Path
from types import SimpleNamespace

import pytest

from lilcent import environment, spec, supplies, tech
from lilcent.canvas import Canvas, CanvasError
from lilcent.geometry import Rules

SPEC = Path(__file__).parents[1] / "specs" / "cache_bank.yaml"


@pytest.fixture(scope="module")
def rules():
    return Rules.from_tech(tech.load(environment.kit_root(spec.load(SPEC).kit)))


def _added(canvas, before):
    return [shape.box for shape in canvas.shapes[before:]]


# gaps between shapes of one net

def _pads(rules, *shapes):
    """A canvas of Metal2 pads, each (x0, y0, x1, y1, net), with its gaps closed."""
    canvas = Canvas(rules)
    for *box, net in shapes:
        canvas.add("Metal2", *box, net)
    canvas.close_gaps()
    return canvas


def test_a_notch_under_the_spacing_is_bridged(rules):
    """Two Metal2 pads of x 0.15 um apart, under the 0.21 um spacing, get the bridge between them."""
    canvas = _pads(rules, (0.0, 0.0, 0.2, 0.3, "x"), (0.0, 0.45, 0.2, 0.75, "x"))
    assert _added(canvas, 2) == [(0.0, 0.3, 0.2, 0.45)]


def test_a_gap_at_the_spacing_is_left(rules):
    canvas = _pads(rules, (0.0, 0.0, 0.2, 0.3, "x"), (0.0, 0.51, 0.2, 0.81, "x"))
    assert len(canvas.shapes) == 2


def test_shapes_of_two_nets_are_not_bridged(rules):
    canvas = _pads(rules, (0.0, 0.0, 0.2, 0.3, "x"), (0.0, 0.45, 0.2, 0.75, "y"))
    assert len(canvas.shapes) == 2


def test_a_narrow_shared_side_is_bridged_as_wide_as_one_shape(rules):
    """Pads that share only 0.15 um of their sides get a bridge as wide as the narrower pad."""
    canvas = _pads(rules, (0.0, 0.0, 0.2, 0.3, "x"), (0.05, 0.45, 0.35, 0.75, "x"))
    assert _added(canvas, 2) == [(0.0, 0.3, 0.2, 0.45)]


def test_a_bridge_that_comes_near_another_net_fails(rules):
    with pytest.raises(CanvasError, match="every Metal2 bridge at .* comes within 0.21 um of another net"):
        _pads(rules, (0.0, 0.0, 0.2, 0.3, "x"), (0.0, 0.45, 0.2, 0.75, "x"), (0.3, 0.3, 0.5, 0.45, "y"))


# screens between Metal4 groups

def _screens(rules, heights):
    canvas = Canvas(rules)
    for y in heights:
        canvas.add("Metal4", -1.0, y - 0.1, 1.0, y + 0.1, "x")
    routing = SimpleNamespace(canvas=canvas, half_width=3.0)
    return supplies.screens(routing, 100.0)


def test_a_screen_goes_in_a_gap_of_at_least_0_8_um(rules):
    """Two Metal4 lines 1.0 um apart leave a 0.8 um gap, just enough for a screen 0.3 um from each."""
    assert _screens(rules, [0.0, 1.0]) == [0.5]


def test_no_screen_in_a_gap_just_under_0_8_um(rules):
    assert _screens(rules, [0.0, 0.99]) == []


def test_no_screen_in_a_gap_just_over_2_um(rules):
    assert _screens(rules, [0.0, 2.21]) == []
    assert _screens(rules, [0.0, 2.2]) == [1.1]
