from pathlib import Path

import gdstk
import pytest

from lilcent import circuit, devices, environment, layout, spec, tech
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
    for segment in [segment for band in built.bands if band.name in ("input", "balance") for segment in band.segments
                    if segment.name.startswith("input")]:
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


def test_metal_is_mirror_symmetric(placed):
    _, result, gds = placed
    top = gdstk.read_gds(str(gds)).top_level()[0].copy("flat").flatten()
    for layer in (8, 10, 30):
        shapes = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, 0)]
        images = [polygon.copy().mirror((result.axis, 0), (result.axis, 1)) for polygon in shapes]
        assert not gdstk.boolean(shapes, images, "xor", precision=1e-4), layer
