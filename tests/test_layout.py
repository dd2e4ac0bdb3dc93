import ast
from pathlib import Path

import gdstk
import yaml
import pytest

from lilcent import circuit, devices, draw, environment, layout, place, spec, tech
from lilcent.circuit import LABELLED, PORTS
from lilcent.geometry import Rules, model_variant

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


@pytest.fixture(scope="module")
def rules():
    return Rules.from_tech(tech.load(environment.kit_root(spec.load(SPEC).kit)))


def _centre(points):
    return sum(points) / len(points)


def test_critical_pairs_share_centroids(placed):
    """The input pair and the latch quads centre both devices on one point; the inverters' PMOS pair, which
    is ABB and its image AAB, too."""
    built, result, gds = placed
    rows = {band.name: index for index, band in enumerate(built.bands)}
    for pair in built.pairs:
        if pair.name not in place.CRITICAL + ("inverter_p",):
            continue
        where = {pair.a.name: [], pair.b.name: []}
        for band, _, finger, x in result.fingers:
            if finger.device in where:
                where[finger.device].append((x, rows[band]))
        for axis in (0, 1):
            assert abs(_centre([p[axis] for p in where[pair.a.name]]) -
                       _centre([p[axis] for p in where[pair.b.name]])) < 1e-6, (pair.name, axis)


def test_input_fingers_on_whole_pitches(placed):
    built, result, _ = placed
    for name in ("input_1", "input_1_r", "input_2", "input_2_r"):
        strip = [(finger, x) for band, segment, finger, x in result.fingers if segment == name]
        pitch = model_variant("", strip[0][0].w, strip[0][0].l).pitch
        for finger, x in strip:
            assert abs((x - strip[0][1]) / pitch - (finger.position - strip[0][0].position)) < 1e-6, name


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


def test_plan_matches_the_drawn_block(placed, rules):
    built, result, _ = placed
    routing = layout.plan(built, rules)
    assert abs(2 * routing.half_width - result.bbox[2]) < 1e-6
    assert abs(routing.height - result.bbox[3]) < 1e-6


def test_estimate_names_every_routed_net(placed, rules):
    built, result, _ = placed
    area, lengths = layout.estimate(built, rules)
    assert abs(area - result.bbox[2] * result.bbox[3]) < 1e-3
    assert {"x", "y", "ox", "oy", "hbl", "hblb", "tail"} <= set(lengths)
    assert all(length > 0 for layers in lengths.values() for length in layers.values())


def test_routed_length_is_area_over_width(rules):
    """Two overlapping wires of one net count their overlap once: 1 um and 1 um overlapping by 0.5 um
    on Metal2 is 1.5 um, and a Metal1 landing 0.16 wide and 0.29 long is 0.29 um."""
    from types import SimpleNamespace
    from lilcent import ports
    from lilcent.canvas import Canvas
    canvas = Canvas(rules)
    canvas.add("Metal2", 0.0, 0.0, 1.0, 0.2, "x")
    canvas.add("Metal2", 0.5, 0.0, 1.5, 0.2, "x")
    canvas.add("Metal1", 0.0, 1.0, 0.16, 1.29, "y")
    assert ports.lengths(SimpleNamespace(canvas=canvas)) == {"x": {"Metal2": 1.5}, "y": {"Metal1": 0.29}}


def test_model_variants_match_the_device_cells(placed):
    built, _, gds = placed
    kit = environment.kit_root(spec.load(SPEC).kit)
    _, variants = draw.library(gds.parent / "devices.gds", tech.load(kit))
    for name, drawn in variants.items():
        finger = next(f for f in built.fingers() if devices.variant_name(f.kind, f.w, f.l) == name)
        model = model_variant(name, finger.w, finger.l)
        assert (model.activ, model.gate, model.columns, model.metal) == (drawn.activ, drawn.gate, drawn.columns,
                                                                          drawn.metal), name


def test_hold_columns_keep_their_neighbours_empty(placed, rules):
    """No other net's Metal3 runs within one column slot of a hold node's column where both pass."""
    built, _, _ = placed
    shapes = layout.plan(built, rules).canvas.shapes_on("Metal3.drawing")
    for hold in (shape for shape in shapes if shape.net in ("hbl", "hblb")):
        for other in shapes:
            if other.net == hold.net or other.box[3] < hold.box[1] or hold.box[3] < other.box[1]:
                continue
            centre = lambda box: (box[0] + box[2]) / 2
            assert abs(centre(hold.box) - centre(other.box)) > 0.43, (hold.net, other.net, other.box)


def test_no_function_is_longer_than_80_lines():
    for path in sorted((Path(__file__).parents[1] / "lilcent").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                assert node.end_lineno - node.lineno + 1 <= 80, f"{path.name}: {node.name}"


def _sensitivities():
    text = (Path(__file__).parents[1] / "specs" / "cache_bank.sensitivities.yaml").read_text()
    return {name: entry["sensitivity"] for name, entry in yaml.safe_load(text).items()}


def test_non_critical_pairs_stay_under_their_bound(placed, rules):
    built, _, _ = placed
    bounds = layout.check_gradient_bounds(layout.gradient_bounds(built, layout.plan(built, rules), _sensitivities(),
                                                                 0.63))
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
    variant = model_variant("pmos_w0p25_l0p13", 0.25, 0.13)
    placed, levels = [], []
    for row, (name, x, top) in enumerate((("M12", a_x, a_top), ("M13", b_x, b_top))):
        finger = Finger(f"{name}_1", name, "pmos", 0.25, 0.13, "ps", "a", "b", 0)
        placed.append(place.Placed(row, Segment(name, [finger]), variant, x))
        levels.append(place.Level(top - variant.height, top, "up"))
    pair = Pair("switch", Device("M12", "switch", "BL", "ps", "hbl"), Device("M13", "switch", "BLB", "ps", "hblb"), None)
    return SimpleNamespace(pairs=[pair]), SimpleNamespace(placed=placed, levels=levels)


@pytest.mark.parametrize("a_x, b_x", [(0.0, 0.63), (0.63, 0.0)])
def test_pair_one_pitch_apart_adds_its_sensitivity(a_x, b_x):
    built, routing = _one_pair(a_x, b_x)
    bounds = layout.gradient_bounds(built, routing, {"switch": 0.0493}, 0.63)
    assert bounds["switch"][0] == pytest.approx(0.0493)
    assert bounds["switch"][1] == pytest.approx(0.0)


def test_pair_two_pitches_apart_in_y_doubles_the_bound():
    built, routing = _one_pair(0.0, 0.0, 1.0, 2.26)
    assert layout.gradient_bounds(built, routing, {"switch": 0.01}, 0.63)["switch"][1] == pytest.approx(0.02)


def test_missing_sensitivity_fails(placed, rules):
    built, _, _ = placed
    with pytest.raises(layout.LayoutError, match="no sensitivity for the"):
        layout.gradient_bounds(built, layout.plan(built, rules), {"switch": 0.01}, 0.63)
