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


def test_input_halves_have_their_dummies_at_the_outer_end(built):
    """Each input row is a half and its image: every half has its one dummy at the end away from the axis."""
    halves = {segment.name: segment.fingers for band in built.bands for segment in band.segments
              if segment.name.startswith("input")}
    assert set(halves) == {"input_1", "input_1_r", "input_2", "input_2_r"}
    for name, fingers in halves.items():
        ordered = sorted(fingers, key=lambda f: f.position)
        outer = ordered[-1] if name.endswith("_r") else ordered[0]
        assert outer.dummy, name
        assert sum(1 for f in fingers if f.dummy) == 1, name
