import json
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from lilcent import circuit, devices, environment, facts, layout, spec, tech
from lilcent.circuit import Device

SPEC = Path(__file__).parents[1] / "specs" / "cache_bank.yaml"


@pytest.fixture(scope="module")
def kit():
    return tech.load(environment.kit_root(spec.load(SPEC).kit))


@pytest.fixture(scope="module")
def klayout():
    return environment.program("klayout", "facts")


def _box(cell, kit, name, x0, y0, x1, y1):
    layer, datatype = kit.layer(name)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def _contacted(cell, kit, net, x, y):
    _box(cell, kit, "Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    _box(cell, kit, "Metal1.drawing", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    layer, datatype = kit.layer("Metal1.text")
    cell.add(gdstk.Label(net, (x, y), layer=layer, texttype=datatype))


def _two_fingers(kit, path, gap=0.0):
    """Two nmos fingers, 0.5/0.13, on one strip with a drain between them, inside a p+ ring on VSS whose
    right side is cut by gap."""
    cell = gdstk.Cell("two")
    _box(cell, kit, "Activ.drawing", 0, 0, 1.5, 0.5)
    for x, gate in ((0.4, "g1"), (0.97, "g2")):
        _box(cell, kit, "GatPoly.drawing", x, -0.2, x + 0.13, 1.0)
        _box(cell, kit, "GatPoly.drawing", x - 0.07, 0.7, x + 0.2, 1.0)
        _contacted(cell, kit, gate, x + 0.065, 0.85)
    for x, net in ((0.17, "s1"), (0.75, "d"), (1.3, "s2")):
        _contacted(cell, kit, net, x, 0.25)
    # ring of 0.3 um activ and psd
    for x0, y0, x1, y1 in ((-1.5, -1.5, 3.0, -1.2), (-1.5, 2.2, 3.0, 2.5), (-1.5, -1.5, -1.2, 2.5),
                           (2.7, -1.5, 3.0, 1.0 - gap), (2.7, 1.0, 3.0, 2.5)):
        _box(cell, kit, "Activ.drawing", x0, y0, x1, y1)
        _box(cell, kit, "pSD.drawing", x0, y0, x1, y1)
    _contacted(cell, kit, "VSS", -1.35, 0.5)
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_fingers_nets_and_positions(kit, klayout, tmp_path):
    raw = facts.extract(_two_fingers(kit, tmp_path / "two.gds"), kit, klayout)
    fingers = sorted(raw["fingers"], key=lambda finger: finger["x_nm"])
    assert [finger["x_nm"] for finger in fingers] == [465, 1035]
    assert [finger["y_nm"] for finger in fingers] == [250, 250]
    assert [(finger["gate"], sorted((finger["source"], finger["drain"]))) for finger in fingers] == [
        ("g1", ["d", "s1"]), ("g2", ["d", "s2"])]
    assert {(finger["type"], finger["w_nm"], finger["l_nm"]) for finger in fingers} == {("nmos", 500, 130)}
    assert fingers[0]["strip"] == fingers[1]["strip"]
    ring, = [ring for ring in raw["rings"] if ring["type"] == "ptap"]
    assert ring["net"] == "VSS"
    assert len(ring["holes"]) == 1


@pytest.mark.parametrize("gap", [0.005, 0.5])
def test_cut_ring_has_no_hole(kit, klayout, tmp_path, gap):
    raw = facts.extract(_two_fingers(kit, tmp_path / "cut.gds", gap), kit, klayout)
    assert [len(ring["holes"]) for ring in raw["rings"] if ring["type"] == "ptap"] == [0]


def test_unreadable_layout_fails(kit, klayout, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(facts.FactsError, match="klayout failed"):
        facts.extract(garbled, kit, klayout)


def test_missing_layout_fails(kit, klayout, tmp_path):
    with pytest.raises(facts.FactsError, match="no such layout"):
        facts.write(tmp_path / "none.gds", None, kit, klayout, tmp_path / "facts.json")


# assembly, on a stand-in circuit

def _finger(gate, source, drain, x, y=0, kind="nmos"):
    return {"type": kind, "gate": gate, "source": source, "drain": drain, "w_nm": 500, "l_nm": 250,
            "x_nm": x, "y_nm": y, "strip": 0}


def _circuit(*extra):
    first, second = Device("M1", "input", "x", "hbl", "tail"), Device("M2", "input", "y", "hblb", "tail")
    named = {device.name: device for device in (first, second, *extra)}
    return SimpleNamespace(devices=named, sizes={"input": SimpleNamespace(type="nmos")},
                           pairs=[SimpleNamespace(name="input", a=first, b=second)])


def _raw(*fingers):
    return {"cell": "two", "bbox_nm": [0, 0, 2520, 1000], "fingers": list(fingers), "strips": [[0, 0, 2520, 1000]],
            "rings": []}


def test_devices_named_by_nets():
    raw = _raw(_finger("VSS", "VSS", "x", 0), _finger("hbl", "tail", "x", 630), _finger("hblb", "y", "tail", 1260),
               _finger("hbl", "x", "tail", 1890), _finger("hblb", "tail", "y", 2520))
    found = facts.assemble(raw, _circuit(), "two.gds", "0" * 64)
    assert [finger["device"] for finger in found["fingers"]] == [None, "M1", "M2", "M1", "M2"]
    assert [finger["dummy"] for finger in found["fingers"]] == [True, False, False, False, False]
    assert found["pitch_nm"] == 630
    assert [finger["x"] for finger in found["fingers"]] == [-2.0, -1.0, 0.0, 1.0, 2.0]


def test_pitch_is_the_least_step_either_order():
    for order in ((0, 1890, 2520), (2520, 1890, 0)):
        raw = _raw(*(_finger("hbl", "tail", "x", x) for x in order), _finger("hblb", "tail", "y", 630, y=500))
        assert facts.assemble(raw, _circuit(), "two.gds", "0" * 64)["pitch_nm"] == 630


def test_pmos_dummy_is_on_vdd():
    raw = _raw(_finger("hbl", "tail", "x", 0), _finger("hbl", "tail", "x", 630), _finger("hblb", "tail", "y", 1260),
               _finger("VDD", "VDD", "x", 1890, kind="pmos"), _finger("VSS", "VSS", "x", 2520, kind="pmos"))
    found = facts.assemble(raw, _circuit(), "two.gds", "0" * 64)
    assert [finger["dummy"] for finger in found["fingers"]][3:] == [True, False]


def test_finger_on_two_devices_fails():
    twin = Device("M9", "input", "x", "hbl", "tail")
    raw = _raw(_finger("hbl", "tail", "x", 0), _finger("hbl", "tail", "x", 630))
    with pytest.raises(facts.FactsError, match="matches M1, M9"):
        facts.assemble(raw, _circuit(twin), "two.gds", "0" * 64)


def test_no_pitch_without_a_row():
    raw = _raw(_finger("hbl", "tail", "x", 0), _finger("hblb", "tail", "y", 630, y=700))
    with pytest.raises(facts.FactsError, match="no two fingers"):
        facts.assemble(raw, _circuit(), "two.gds", "0" * 64)


# loading

def _written(tmp_path, content):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"layout")
    path = tmp_path / "facts.json"
    if content is not None:
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path, gds


def _valid(gds_digest):
    raw = _raw(_finger("hbl", "tail", "x", 0), _finger("hblb", "tail", "y", 630))
    return facts.assemble(raw, _circuit(), "block.gds", gds_digest)


def test_load_reads_its_own_layout(tmp_path):
    path, gds = _written(tmp_path, None)
    path.write_text(json.dumps(_valid(facts.digest(gds))))
    assert len(facts.load(path, gds)["fingers"]) == 2


@pytest.mark.parametrize("content, message", [(None, "no such file"), ("{not json", "not JSON"),
                                              ({"fingers": []}, "no str 'gds_sha256'"),
                                              (b"\xff\xfe", "not JSON")])
def test_load_refuses_missing_or_garbled(tmp_path, content, message):
    path, gds = _written(tmp_path, content)
    with pytest.raises(facts.FactsError, match=message):
        facts.load(path, gds)


def test_load_refuses_another_layout(tmp_path):
    path, gds = _written(tmp_path, None)
    path.write_text(json.dumps(_valid("f" * 64)))
    with pytest.raises(facts.FactsError, match="another layout"):
        facts.load(path, gds)


@pytest.mark.parametrize("key, value, message", [("fingers", 3, "no list 'fingers'"),
                                                  ("pitch_nm", True, "no int 'pitch_nm'"),
                                                  ("pairs", [{"name": "input", "a": "M1"}], "pair 0")])
def test_load_refuses_wrong_types(tmp_path, key, value, message):
    path, gds = _written(tmp_path, None)
    content = _valid(facts.digest(gds))
    content[key] = value
    path.write_text(json.dumps(content))
    with pytest.raises(facts.FactsError, match=message):
        facts.load(path, gds)


def test_load_refuses_a_finger_without_position(tmp_path):
    path, gds = _written(tmp_path, None)
    content = _valid(facts.digest(gds))
    del content["fingers"][1]["x_nm"]
    path.write_text(json.dumps(content))
    with pytest.raises(facts.FactsError, match="finger 1 has no int 'x_nm'"):
        facts.load(path, gds)


# the block

@pytest.fixture(scope="module")
def block(tmp_path_factory, kit, klayout):
    folder = tmp_path_factory.mktemp("facts")
    use = spec.load(SPEC)
    built = circuit.build(use)
    cells = devices.generate(devices.variants(built), folder / "devices.gds", environment.kit_root(use.kit), klayout)
    gds = folder / "top.gds"
    layout.place(built, cells, kit, gds)
    return built, facts.write(gds, built, kit, klayout, folder / "facts.json")


def test_block_covers_every_matched_device(block):
    built, found = block
    for pair in built.pairs:
        for device in (pair.a, pair.b):
            own = [finger for finger in found["fingers"] if finger["device"] == device.name]
            size = built.sizes[device.size]
            assert len(own) == size.fingers, device.name
            assert {(finger["w_nm"], finger["l_nm"]) for finger in own} == {(round(size.w * 1000), round(size.l * 1000))}


def test_block_pitch_and_centre(block):
    built, found = block
    assert found["pitch_nm"] == 630
    inputs = [finger["x"] for finger in found["fingers"] if finger["device"] in ("M1", "M2")]
    assert sorted(inputs) == [-2, -2, -1, -1, 1, 1, 2, 2]
