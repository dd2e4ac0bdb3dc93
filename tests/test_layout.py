import ast
from pathlib import Path

import gdstk
import yaml
import pytest

from lilcent import circuit, devices, draw, environment, layout, route, spec, tech
from lilcent.circuit import LABELLED, PORTS

SPEC = Path(__file__).parents[1] / "specs" / "cache_bank.yaml"


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    use = spec.load(SPEC)
    built = circuit.build(use)
    kit = environment.kit_root(use.kit)
    cells = devices.generate(devices.variants(built), folder / "devices.gds", kit,
                             environment.program("klayout", "devices"))
    gds = folder / "top.gds"
    result = layout.place(built, cells, tech.load(kit), gds)
    return built, result, gds


def _centre(points):
    return sum(points) / len(points)


def test_pairs_share_centroids(placed):
    built, result, _ = placed
    for pair in built.pairs:
        where = {pair.a.name: [], pair.b.name: []}
        for _, _, finger, x in result.fingers:
            if finger.device in where:
                where[finger.device].append(x)
        assert abs(_centre(where[pair.a.name]) - _centre(where[pair.b.name])) < 1e-6, pair.name
        rows = {}
        for band, segment, finger, _ in result.fingers:
            if finger.device in where:
                rows.setdefault(finger.device, []).append(band)
        assert sorted(rows[pair.a.name]) == sorted(rows[pair.b.name]), pair.name


def test_input_fingers_on_whole_pitches(placed):
    built, result, _ = placed
    strip = [(finger, x) for band, segment, finger, x in result.fingers if segment == "input"]
    active = [(finger, x) for finger, x in strip if not finger.dummy]
    pitch = 0.38 + active[0][0].l
    for finger, x in active:
        assert abs((x - active[0][1]) / pitch - finger.position) < 1e-6


def test_input_drains_balanced(placed):
    built, _, _ = placed
    columns, overlaps = [], []
    for segment in [segment for band in built.bands for segment in band.segments if segment.name.startswith("input")]:
        columns += [segment.fingers[0].left] + [finger.right for finger in segment.fingers]
        overlaps += [finger.d for finger in segment.fingers if finger.dummy]
    assert columns.count("x") == columns.count("y")
    assert overlaps.count("x") == overlaps.count("y")


def test_ports_and_inner_nets_labelled(placed):
    built, _, gds = placed
    top = [cell for cell in gdstk.read_gds(str(gds)).top_level()][0]
    texts = {label.text for label in top.labels}
    assert set(PORTS) <= texts
    assert set(LABELLED) <= texts


def test_plan_matches_the_drawn_block(placed):
    built, result, _ = placed
    routing = layout.plan(built)
    assert abs(2 * routing.half_width - result.bbox[2]) < 1e-6
    assert abs(routing.height - result.bbox[3]) < 1e-6


def test_estimate_names_every_routed_net(placed):
    built, result, _ = placed
    area, lengths = layout.estimate(built)
    assert abs(area - result.bbox[2] * result.bbox[3]) < 1e-3
    assert {"x", "y", "ox", "oy", "hbl", "hblb", "tail"} <= set(lengths)
    assert all(length > 0 for length in lengths.values())


def test_model_variants_match_the_device_cells(placed):
    built, _, gds = placed
    kit = environment.kit_root(spec.load(SPEC).kit)
    _, variants = draw.library(gds.parent / "devices.gds", tech.load(kit))
    for name, drawn in variants.items():
        finger = next(f for f in built.fingers() if devices.variant_name(f.kind, f.w, f.l) == name)
        model = route.model_variant(name, finger.w, finger.l)
        assert (model.activ, model.gate, model.columns, model.metal) == (drawn.activ, drawn.gate, drawn.columns,
                                                                          drawn.metal), name


def test_hold_columns_keep_their_neighbours_empty(placed):
    built, _, _ = placed
    routing = layout.plan(built)
    for net in ("hbl", "hblb"):
        low, high = routing.spans[net]
        for x in routing.columns[net]:
            for other, places in routing.columns.items():
                other_low, other_high = routing.spans[other]
                if other != net and not (other_high < low or high < other_low):
                    assert all(abs(x - p) > 0.43 for p in places), (net, other)


def test_no_function_is_longer_than_80_lines():
    for path in sorted((Path(__file__).parents[1] / "lilcent").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                assert node.end_lineno - node.lineno + 1 <= 80, f"{path.name}: {node.name}"


def _sensitivities():
    text = (Path(__file__).parents[1] / "specs" / "cache_bank.sensitivities.yaml").read_text()
    return {name: entry["sensitivity"] for name, entry in yaml.safe_load(text).items()}


def test_non_critical_pairs_stay_under_their_bound(placed):
    built, _, _ = placed
    bounds = layout.check_gradient_bounds(layout.gradient_bounds(built, layout.plan(built), _sensitivities(), 0.63))
    assert set(bounds) == set(layout.NON_CRITICAL)
    assert sum(x for x, _ in bounds.values()) < 0.05 and sum(y for _, y in bounds.values()) < 0.05


@pytest.mark.parametrize("bounds, axis", [
    ({"switch": (0.03, 0.0), "hold": (0.0201, 0.0)}, "x"),
    ({"switch": (0.0, 0.0201), "hold": (0.0, 0.03)}, "y"),
])
def test_bound_just_past_the_limit_fails(bounds, axis):
    with pytest.raises(layout.LayoutError, match=f"along {axis}") as error:
        layout.check_gradient_bounds(bounds)
    assert "the switch pair" in str(error.value) if axis == "x" else "the hold pair" in str(error.value)


def test_bound_just_inside_the_limit_passes():
    layout.check_gradient_bounds({"switch": (0.03, 0.0299), "hold": (0.0199, 0.02)})


def _one_pair(a_x, b_x, a_top=1.0, b_top=1.0):
    """A switch pair of one finger each, at a_x and b_x, with every other non-critical pair absent."""
    from types import SimpleNamespace
    from lilcent.circuit import Device, Pair
    from lilcent.strips import Finger, Segment
    variant = route.model_variant("pmos_w0p25_l0p13", 0.25, 0.13)
    placed = []
    for row, (name, x) in enumerate((("M12", a_x), ("M13", b_x))):
        finger = Finger(f"{name}_1", name, "pmos", 0.25, 0.13, "ps", "a", "b", 0)
        placed.append(route.Placed(row, Segment(name, [finger]), variant, x))
    pair = Pair("switch", Device("M12", "switch", "BL", "ps", "hbl"), Device("M13", "switch", "BLB", "ps", "hblb"), None)
    return SimpleNamespace(pairs=[pair]), SimpleNamespace(placed=placed, tops=[a_top, b_top])


@pytest.mark.parametrize("a_x, b_x", [(0.0, 0.63), (0.63, 0.0)])
def test_pair_one_pitch_apart_adds_its_sensitivity(a_x, b_x):
    built, routing = _one_pair(a_x, b_x)
    bounds = layout.gradient_bounds(built, routing, {"switch": 0.0493}, 0.63)
    assert bounds["switch"][0] == pytest.approx(0.0493)
    assert bounds["switch"][1] == pytest.approx(0.0)


def test_pair_two_pitches_apart_in_y_doubles_the_bound():
    built, routing = _one_pair(0.0, 0.0, 1.0, 2.26)
    assert layout.gradient_bounds(built, routing, {"switch": 0.01}, 0.63)["switch"][1] == pytest.approx(0.02)


def test_missing_sensitivity_fails(placed):
    built, _, _ = placed
    with pytest.raises(layout.LayoutError, match="no sensitivity for the"):
        layout.gradient_bounds(built, layout.plan(built), {"switch": 0.01}, 0.63)
