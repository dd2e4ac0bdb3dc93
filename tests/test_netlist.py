from pathlib import Path

import pytest

from lilcent import circuit, netlist, spec

SPEC = Path(__file__).parents[1] / "specs" / "cache_bank.yaml"


@pytest.fixture(scope="module")
def built():
    return circuit.build(spec.load(SPEC))


@pytest.fixture(scope="module")
def instances(built):
    return [line.split() for line in netlist.text(built, [str(SPEC)]).splitlines() if line.startswith("X")]


def test_one_instance_per_dummy(built, instances):
    rails = {"nmos": "VSS", "pmos": "VDD"}
    for finger in built.fingers():
        if finger.dummy:
            matches = [words for words in instances if words[0] == f"X{finger.name}"]
            assert len(matches) == 1, finger.name
            assert matches[0][2] == rails[finger.kind]


def test_one_instance_per_finger(built, instances):
    assert len(instances) == len(list(built.fingers()))
    assert not any(word.startswith("m=") for words in instances for word in words)


def test_input_strip_has_end_dummies(built):
    fingers = next(segment for band in built.bands for segment in band.segments if segment.name == "input").fingers
    assert [f.position for f in fingers if f.dummy] == [-1, 8]
    assert fingers[0].dummy and fingers[-1].dummy
    assert not any(f.dummy for f in fingers[1:-1])


def test_side_by_side_strip_needs_no_balance():
    built = circuit.build(spec.load(Path(__file__).parent / "cases" / "side_by_side.yaml"))
    segments = [segment for band in built.bands for segment in band.segments]
    assert not any(segment.name == "input_balance" for segment in segments)
    fingers = next(segment for segment in segments if segment.name == "input").fingers
    assert [f.left for f in fingers if f.dummy] + [f.right for f in fingers if f.dummy] == ["VSS", "tail", "tail", "VSS"]
