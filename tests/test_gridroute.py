from pathlib import Path

import pytest

from lilcent import circuit, environment, gridroute, layout, spec, tech
from lilcent.geometry import Rules

SPEC = Path(__file__).parents[1] / "specs" / "cache_bank.yaml"
GRID = gridroute.Grid(0.0, 0.255, 12, [0.0, 0.5, 1.0])


def _vias_out(state):
    negotiation = gridroute.Negotiation(gridroute.Routes(GRID))
    return [following for following, _ in gridroute._moves(negotiation, "n", state) if following[0] == 3]


def test_a_via_may_not_leave_one_point_from_the_via_that_came_in():
    """A Metal2 run entered by a via at point 4 may not leave by a via at 5 or 3, where the two vias would
    stand one point apart, but may at 6."""
    assert _vias_out((2, 5, 0, 2, 4)) == []
    assert _vias_out((2, 3, 0, 2, 4)) == []
    assert _vias_out((2, 6, 0, 2, 4)) == [(3, 6, 0, 0, -1)]


def test_a_via_may_leave_a_run_with_no_via_in_it():
    assert _vias_out((2, 5, 0, 2, -1)) == [(3, 5, 0, 0, -1)]


def test_a_via_waits_for_two_steps_on_metal2():
    assert _vias_out((2, 7, 0, 1, 4)) == []


@pytest.fixture(scope="module")
def routing():
    use = spec.load(SPEC)
    return layout.plan(circuit.build(use), Rules.from_tech(tech.load(environment.kit_root(use.kit))))


def test_no_two_vias_of_one_height_stand_closer_than_a_pitch(routing):
    """Two vias one grid point apart leave too little space between them (V2.b); the block has none."""
    for layer in ("Via2.drawing", "Via3.drawing"):
        vias = [shape for shape in routing.canvas.shapes_on(layer)]
        for index, first in enumerate(vias):
            for second in vias[index + 1:]:
                dx = abs(first.box[0] - second.box[0])
                dy = abs(first.box[1] - second.box[1])
                assert not (dy < 1e-6 and 1e-6 < dx < 0.41), (layer, first, second)
