from pathlib import Path

import pytest

from lilcent import circuit, environment, layout, route, spec, tech
from lilcent.geometry import Rules

SPEC = Path(__file__).parents[1] / "specs" / "cache_bank.yaml"
QUADS = (("latch_n_1", "latch_n_2"), ("latch_p_1", "latch_p_2"))
IMAGE = {"ox": "oy", "oy": "ox"}


@pytest.fixture(scope="module")
def routing():
    use = spec.load(SPEC)
    rules = Rules.from_tech(tech.load(environment.kit_root(use.kit)))
    return layout.plan(circuit.build(use), rules)


def _span(routing, quad):
    """From the lower row's activ to the upper row's."""
    return routing.level(quad[0]).bottom, routing.level(quad[1]).top


def _inside(box, span):
    return span[0] - 1e-9 <= box[1] and box[3] <= span[1] + 1e-9


# the quads' Metal1 and their bars

def _centre(box):
    return round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)


@pytest.mark.parametrize("quad", QUADS)
def test_quad_metal1_is_its_own_image(routing, quad):
    """Every Metal1 shape of ox in a quad has an oy shape at its mirror image, and the other way round, but
    the landings of the bars' vias, which lie at one gate level for ox and at the other for oy."""
    span = _span(routing, quad)
    levels = {round(routing.level(row).pad(), 3) for row in quad}
    vias = {(shape.net, _centre(shape.box)) for shape in routing.canvas.shapes_on("Via1.drawing")
            if shape.net in IMAGE and _centre(shape.box)[1] in levels}
    assert len(vias) == 4
    shapes = {(shape.net, shape.box) for shape in routing.canvas.shapes_on("Metal1.drawing")
              if shape.net in IMAGE and _inside(shape.box, span) and (shape.net, _centre(shape.box)) not in vias}
    assert shapes
    for net, box in shapes:
        assert (IMAGE[net], (-box[2], box[1], -box[0], box[3])) in shapes, (net, box)


@pytest.mark.parametrize("quad", QUADS)
def test_each_output_has_one_bar_a_quad_with_oy_lower(routing, quad):
    """One Metal2 bar of each output crosses the axis in each quad, ox's at the upper gate level and oy's at
    the lower one."""
    span = _span(routing, quad)
    bars = [shape for shape in routing.canvas.shapes_on("Metal2.drawing")
            if shape.net in IMAGE and _inside(shape.box, span) and shape.box[0] < 0 < shape.box[2]]
    assert sorted(shape.net for shape in bars) == ["ox", "oy"]
    height = {shape.net: (shape.box[1] + shape.box[3]) / 2 for shape in bars}
    assert height["oy"] == pytest.approx(routing.level(quad[0]).pad())
    assert height["ox"] == pytest.approx(routing.level(quad[1]).pad())


@pytest.mark.parametrize("quad", QUADS)
def test_quad_dummies_are_contacted_over_their_rail(routing, quad):
    """A dummy's contact in a quad sits on its rail diffusion's strap, not on its own gate."""
    for row in quad:
        index = routing.row(row)
        rails = {round(pin.x, 3) for pin in routing.pins if pin.row == index and pin.kind == "diffusion"
                 and pin.net in ("VDD", "VSS")}
        level = routing.level(row)
        contacts = [shape for shape in routing.canvas.shapes_on("Cont.drawing") if shape.net in ("VDD", "VSS")
                    and abs((shape.box[1] + shape.box[3]) / 2 - level.pad()) < 1e-6]
        assert len(contacts) == 2
        for shape in contacts:
            assert round((shape.box[0] + shape.box[2]) / 2, 3) in rails, (row, shape.box)


@pytest.mark.parametrize("quad", QUADS)
def test_lower_row_drains_outer_and_upper_row_drains_inner(routing, quad):
    """The form that lets each half route in Metal1: in the lower row each output's drain lies farther from
    the axis than in the upper row."""
    first, second = quad
    for net in IMAGE:
        low = [pin.x for pin in routing.find(first, "diffusion", net) if pin.placed.segment.name.startswith(first)]
        high = [pin.x for pin in routing.find(second, "diffusion", net) if pin.placed.segment.name.startswith(second)]
        assert len(low) == len(high) == 1
        assert abs(low[0]) > abs(high[0])
        assert low[0] * high[0] < 0


# the planarity check

def test_planar_half_passes():
    route.check_planar("ox", -0.765, [-0.51, -0.51], -0.255)
    route.check_planar("oy", 0.765, [0.51, 0.51], 0.255)


@pytest.mark.parametrize("outer, inner", [(-0.765, -0.765), (-0.255, -0.765)])
def test_drains_in_the_wrong_order_fail(outer, inner):
    """The upper row's drain level with the lower row's, as in a strip with VDD on the axis in both rows,
    or the two drains exchanged."""
    with pytest.raises(route.RouteError, match="would cross"):
        route.check_planar("ox", outer, [-0.51, -0.51], inner)


@pytest.mark.parametrize("gates", [[-0.255, -0.51], [-0.51, -0.765], [-0.9, -0.51]])
def test_gate_outside_the_drains_fails(gates):
    with pytest.raises(route.RouteError, match="would cross"):
        route.check_planar("ox", -0.765, gates, -0.255)


def test_half_across_the_axis_fails():
    with pytest.raises(route.RouteError, match="would cross"):
        route.check_planar("ox", -0.765, [-0.51, -0.51], 0.255)
