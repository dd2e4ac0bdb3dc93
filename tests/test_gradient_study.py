import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
LOADER = importlib.util.spec_from_file_location("gradient_study", ROOT / "scripts" / "gradient_study.py")
study = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(study)

NETLIST = (ROOT / "cells" / "sa_cache_bank.spice").read_text()


def device_shifts(shifts, device):
    return [shifts[study.parameter(device, index)] for index in range(1, 5)]


# finger positions

def test_side_by_side_linear():
    shifts = study.finger_shifts("AAAABBBB", "linear", "1")
    assert device_shifts(shifts, "M1") == pytest.approx([0, -1e-3, -2e-3, -3e-3])
    assert device_shifts(shifts, "M2") == pytest.approx([-4e-3, -5e-3, -6e-3, -7e-3])


def test_common_centroid_quadratic():
    shifts = study.finger_shifts("ABBAABBA", "quadratic", "1")
    assert device_shifts(shifts, "M1") == pytest.approx([0, -0.9e-3, -1.6e-3, -4.9e-3])
    assert device_shifts(shifts, "M2") == pytest.approx([-0.1e-3, -0.4e-3, -2.5e-3, -3.6e-3])


@pytest.mark.parametrize("kind", study.KINDS)
@pytest.mark.parametrize("placement", study.PLACEMENTS)
def test_mean_shifts_give_the_hand_figure(placement, kind):
    shifts = study.finger_shifts(placement, kind, "0.6")
    a, b = (sum(device_shifts(shifts, device)) / 4 for device in ("M1", "M2"))
    assert 1000 * (a - b) == pytest.approx(study.hand_mv(placement, kind, "0.6"), abs=1e-12)


@pytest.mark.parametrize("placement, kind, hand", [
    ("AAAABBBB", "linear", 4.0), ("ABABABAB", "linear", 1.0), ("ABBAABBA", "linear", 0.0),
    ("AAAABBBB", "quadratic", 2.8), ("ABABABAB", "quadratic", 0.7), ("ABBAABBA", "quadratic", -0.2)])
def test_hand_figures_at_one_millivolt(placement, kind, hand):
    assert study.hand_mv(placement, kind, "1") == pytest.approx(hand, abs=1e-12)


def test_unknown_gradient():
    with pytest.raises(study.StudyError, match="unknown gradient"):
        study.finger_shifts("ABBAABBA", "cubic", "1")


def test_plan_has_one_baseline_and_every_point():
    runs = study.plan()
    assert len(runs) == 1 + len(study.KINDS) * len(study.PLACEMENTS) * len(study.POINTS_MV)
    assert set(runs["baseline"].values()) == {0.0}
    assert "abbaabba_quadratic_200uv" in runs


# decks

def test_gradient_netlist_has_a_source_a_finger():
    text = study.gradient_netlist(NETLIST, 4)
    for device, gate in (("M1", "hbl"), ("M2", "hblb")):
        for index in range(1, 5):
            assert f"Vshift_{device}_{index} gate_{device}_{index} {gate} {{shift_{device.lower()}_{index}}}" in text
    assert "Vstep" not in text


def test_gradient_netlist_wants_the_placement_finger_count():
    with pytest.raises(study.StudyError, match="fingers"):
        study.gradient_netlist(NETLIST, 2)


def test_run_deck_sets_every_finger():
    deck = (ROOT / study.DECK).read_text()
    shifts = study.finger_shifts("AAAABBBB", "linear", "1")
    assert ".param shift_m1_1=0 shift_m1_2=-0.001 " in study.run_deck(deck, shifts)
    with pytest.raises(study.StudyError, match="differ from the fingers"):
        study.run_deck(deck, {"shift_m1_1": 0.0})


def test_relocated_includes():
    deck = ".include ../../build/review/kit_tt.inc\n.include /kit/models.lib\n.param x=1\n"
    moved = study.relocated(deck, ROOT / "doc" / "review", ROOT / "build" / "gradient_study" / "worker_1")
    assert moved == ".include ../../review/kit_tt.inc\n.include /kit/models.lib\n.param x=1\n"


# figures

def test_added_offset_reads_as_b_less_a():
    results = {"baseline": (0.1, -0.1), "run": (-3.9, -4.05)}
    figure, disagreement = study.added(results, "run")
    assert figure == pytest.approx(3.975)
    assert disagreement == pytest.approx(0.05)
