import json
from pathlib import Path

import pytest

from lilcent import circuit, environment, facts, gradient, netlist, review, spec

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cache_bank.yaml"
BENCH = ROOT / "benches" / "offset.sp"

BODY = ["X0 x hbl tail VSS sg13_lv_nmos w=0.5u l=0.25u", "X1 tail hbl x VSS sg13_lv_nmos w=0.5u l=0.25u",
        "X2 y hblb tail VSS sg13_lv_nmos w=0.5u l=0.25u", "X3 tail hblb y VSS sg13_lv_nmos w=0.5u l=0.25u",
        "X4 x VSS VSS VSS sg13_lv_nmos w=0.5u l=0.25u", "C0 x y 1f"]


def _finger(device, gate, source, drain, x, y=0.0):
    return {"type": "nmos", "device": device, "gate": gate, "source": source, "drain": drain, "x": x, "y": y}


def _facts(*fingers):
    fingers = fingers or (_finger("M1", "hbl", "tail", "x", -2.0), _finger("M1", "hbl", "x", "tail", 1.0),
                          _finger("M2", "hblb", "y", "tail", -1.0, 3.0), _finger("M2", "hblb", "tail", "y", 2.0))
    return {"pairs": [{"name": "input", "a": "M1", "b": "M2"}], "fingers": list(fingers)}


def test_one_source_per_finger():
    lines, count = gradient.insert_sources(BODY, _facts(), "x")
    assert count == 4
    assert lines[:5] == ["X0 x gradient_m1_0 tail VSS sg13_lv_nmos w=0.5u l=0.25u",
                         "X1 tail gradient_m1_1 x VSS sg13_lv_nmos w=0.5u l=0.25u",
                         "X2 y gradient_m2_2 tail VSS sg13_lv_nmos w=0.5u l=0.25u",
                         "X3 tail gradient_m2_3 y VSS sg13_lv_nmos w=0.5u l=0.25u", BODY[4]]
    assert lines[6:] == ["Vgradient_0 gradient_m1_0 hbl {-1*gradient_scale*(-2)}",
                         "Vgradient_1 gradient_m1_1 hbl {-1*gradient_scale*(1)}",
                         "Vgradient_2 gradient_m2_2 hblb {-1*gradient_scale*(-1)}",
                         "Vgradient_3 gradient_m2_3 hblb {-1*gradient_scale*(2)}"]


def test_positions_along_y():
    lines, _ = gradient.insert_sources(BODY, _facts(), "y")
    assert lines[8] == "Vgradient_2 gradient_m2_2 hblb {-1*gradient_scale*(3)}"


def test_pmos_takes_the_other_sense():
    body = ["X0 ox oy VDD VDD sg13_lv_pmos w=0.5u l=0.13u", "X1 oy ox VDD VDD sg13_lv_pmos w=0.5u l=0.13u"]
    found = {"pairs": [{"name": "latch_p", "a": "M5", "b": "M6"}],
             "fingers": [dict(_finger("M5", "oy", "VDD", "ox", 1.5), type="pmos"),
                         dict(_finger("M6", "ox", "VDD", "oy", -1.5), type="pmos")]}
    lines, _ = gradient.insert_sources(body, found, "x")
    assert lines[2:] == ["Vgradient_0 gradient_m5_0 oy {1*gradient_scale*(1.5)}",
                         "Vgradient_1 gradient_m6_1 ox {1*gradient_scale*(-1.5)}"]


def test_renamed_net_leaves_a_device_uncovered():
    renamed = _facts(_finger("M1", "hbl", "tail", "x", -2.0), _finger("M1", "hbl", "x", "tail", 1.0),
                     _finger("M2", "hold_b", "y", "tail", -1.0), _finger("M2", "hold_b", "tail", "y", 2.0))
    with pytest.raises(gradient.GradientError, match="M2 has 2 fingers in facts.json and 0 devices"):
        gradient.insert_sources(BODY, renamed, "x")


def test_finger_counts_must_agree():
    short = _facts(_finger("M1", "hbl", "tail", "x", -2.0), _finger("M2", "hblb", "y", "tail", -1.0),
                   _finger("M2", "hblb", "tail", "y", 2.0))
    with pytest.raises(gradient.GradientError, match="M1 has 1 fingers in facts.json and 2 devices"):
        gradient.insert_sources(BODY, short, "x")


def test_device_without_fingers_fails():
    with pytest.raises(gradient.GradientError, match="no finger of M2"):
        gradient.insert_sources(BODY, _facts(_finger("M1", "hbl", "tail", "x", 0.0)), "x")


def test_device_on_two_sets_of_nets_fails():
    split = _facts(_finger("M1", "hbl", "tail", "x", -2.0), _finger("M1", "hbl", "tail", "y", 1.0),
                   _finger("M2", "hblb", "y", "tail", -1.0))
    with pytest.raises(gradient.GradientError, match="different nets"):
        gradient.insert_sources(BODY, split, "x")


PRINTED = "offset_after_q_mv = 1.5\noffset_after_qb_mv = -0.25\n"


def test_offsets_read():
    assert gradient.offsets(PRINTED, "run") == {"offset_after_q_mv": 1.5, "offset_after_qb_mv": -0.25}


@pytest.mark.parametrize("output, message", [
    ("offset_after_q_mv = 1.5\n", "offset_after_qb_mv 0 times"),
    (PRINTED + "offset_after_q_mv = 1.5\n", "offset_after_q_mv 2 times"),
    ("offset_after_q_mv = nan(x)\noffset_after_qb_mv = 1\n", "printed offset_after_q_mv = nan"),
    ("error: the search ended at the lower end of the window, after vprev = 0.05\n" + PRINTED, "lower end"),
    ("Error: no such vector split\n" + PRINTED, "no such vector"),
    ("", "0 times")])
def test_garbled_output_fails(output, message):
    with pytest.raises(gradient.GradientError, match=message):
        gradient.offsets(output, "run")


def test_larger_shift_either_order():
    plain = {"offset_after_q_mv": 0.1, "offset_after_qb_mv": 0.5}
    first = {"offset_after_q_mv": 0.3, "offset_after_qb_mv": 0.45}
    second = {"offset_after_q_mv": 0.15, "offset_after_qb_mv": 0.2}
    assert gradient.shift(plain, first)[1] == pytest.approx(0.2)
    assert gradient.shift(plain, second)[1] == pytest.approx(-0.3)


def test_tie_takes_the_first_history():
    plain = {"offset_after_q_mv": 0.0, "offset_after_qb_mv": 0.0}
    assert gradient.shift(plain, {"offset_after_q_mv": 0.1, "offset_after_qb_mv": -0.1})[1] == pytest.approx(0.1)


def test_finer_grid():
    text = gradient.finer(BENCH.read_text())
    assert "let bits = 16" in text and "let step = 0.2/65536" in text
    with pytest.raises(gradient.GradientError, match="0 lines"):
        gradient.finer(text)


def test_deck_needs_a_title():
    with pytest.raises(gradient.GradientError, match="title"):
        gradient.deck("header.spice", BODY, "let bits = 13\nlet step = 0.2/8192\n", 0.001)


@pytest.mark.parametrize("state", ["missing", "stale", "garbled"])
def test_bench_refuses_facts(tmp_path, state, capsys):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"layout")
    path = tmp_path / "facts.json"
    if state == "stale":
        path.write_text(json.dumps({"gds_sha256": "0" * 64, "fingers": [], "pairs": [], "pitch_nm": 630,
                                    "rings": [], "strips": [], "centre_nm": [0, 0]}))
    elif state == "garbled":
        path.write_text("{")
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text(".subckt sa_cache_bank VDD VSS EN BL BLB Q QB\n" + "\n".join(BODY) + "\n.ends\n")
    code = gradient.main(["--facts", str(path), "--gds", str(gds), "--netlist", str(netlist_path),
                          "--header", "header.spice", "--folder", str(tmp_path), "--gradient", "0.001"])
    assert code == 1
    assert capsys.readouterr().err.startswith("gradient: ")


def test_bench_needs_the_gradient(tmp_path, capsys):
    assert gradient.main(["--netlist", "cells.spice", "--header", "h", "--folder", str(tmp_path)]) == 1
    assert "no gradient" in capsys.readouterr().err


def test_side_by_side_input_pair_against_hand(tmp_path):
    """The input pair placed AAAABBBB (M1 at 0 to 3, M2 at 4 to 7, every other finger at 0) under 1 mV a
    pitch, on the schematic at tt. By hand, M2's thresholds sit 4 mV above M1's on average, which the
    offset must answer with BLB 4 mV above BL, so the shift is -4 mV times the input pair's gate-step
    sensitivity of 0.996 (specs/cache_bank.sensitivities.yaml), -3.98 mV."""
    use = spec.load(SPEC)
    built = circuit.build(use)
    fingers = []
    for pair in built.pairs:
        for device in (pair.a, pair.b):
            for index in range(built.sizes[device.size].fingers):
                place = {"M1": index, "M2": 4 + index}.get(device.name, 0)
                fingers.append({"type": built.sizes[device.size].type, "device": device.name, "gate": device.g,
                                "source": device.s, "drain": device.d, "x": float(place), "y": 0.0})
    found = {"pairs": [{"name": pair.name, "a": pair.a.name, "b": pair.b.name} for pair in built.pairs],
             "fingers": fingers}
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.text(built, ["test"]))
    review.write(tmp_path, environment.kit_root(use.kit), environment.program("ngspice", "review"))
    header = tmp_path / "header.spice"
    header.write_text(".include kit_tt.inc\n.temp 27\n.param vdd=1.2 cbl=64f cload=10f\n")
    count, _, shifts, worst = gradient.measure(cells, found, header, BENCH, tmp_path, 0.001, "x")
    assert count == sum(built.sizes[pair.a.size].fingers * 2 for pair in built.pairs)
    print(f"shift {worst:.4f} mV against -3.98 mV by hand")
    assert worst == pytest.approx(-3.98, rel=0.1)
    assert shifts["offset_after_q_mv"] == pytest.approx(shifts["offset_after_qb_mv"], abs=0.05)
