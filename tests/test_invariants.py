import copy
import hashlib
import json
import re
from fractions import Fraction
from pathlib import Path

import pytest

from lilcent import invariants
from lilcent.invariants import InvariantError, centroid_offset, dummies_least, ring_missing, unequal_pairs

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SMALL = json.loads((CASES / "facts_small.json").read_text())
LISTS = ["--centroid", "input,latch_n", "--dummies", "input,latch_n", "--ring", "input,latch_n"]
# a GDS HEADER record is enough, because only the digest of the file is read
GDS = bytes([0, 6, 0, 2, 2, 88])

REAL_FACTS = ROOT / "build" / "sa_cache_bank" / "facts.json"
REAL_GDS = ROOT / "build" / "gds" / "sa_cache_bank.gds"
REAL_NETLIST = ROOT / "build" / "signoff" / "sa_cache_bank" / "netlists" / "sa_cache_bank.spice"
REAL_REPORT = ROOT / "build" / "signoff" / "sa_cache_bank" / "report.json"


def small():
    return copy.deepcopy(SMALL)


def device(facts, name):
    return [finger for finger in facts["fingers"] if finger["device"] == name]


def row(facts, y):
    return sorted((finger for finger in facts["fingers"] if finger["y_nm"] == y), key=lambda finger: finger["x_nm"])


def netlist_of(facts):
    """One Magic-style device line per finger, so the netlist agrees with the facts."""
    lines = ["* extracted", ".subckt sa_cache_bank VDD VSS EN BL BLB Q QB"]
    for index, finger in enumerate(facts["fingers"]):
        bulk = "VSS" if finger["type"] == "nmos" else "VDD"
        lines.append(f"X{index} {finger['drain']} {finger['gate']} {finger['source']} {bulk} "
                     f"sg13_lv_{finger['type']} ad=95f pd=0.88u w={finger['w_nm'] / 1000:g}u "
                     f"l={finger['l_nm'] / 1000:g}u pre_layout=0")
    lines += ["C0 x VSS 0.5f", ".ends"]
    return "\n".join(lines) + "\n"


def written(tmp_path, facts, netlist=None, digest=None):
    """facts.json, its GDS and a netlist in tmp_path, and the arguments that name them."""
    gds = tmp_path / "cell.gds"
    gds.write_bytes(GDS)
    facts = dict(facts, gds_sha256=digest or hashlib.sha256(GDS).hexdigest())
    path = tmp_path / "facts.json"
    path.write_text(json.dumps(facts))
    spice = tmp_path / "cell.spice"
    spice.write_text(netlist_of(facts) if netlist is None else netlist)
    return ["--facts", str(path), "--gds", str(gds), "--netlist", str(spice)]


def run(capsys, argv):
    code = invariants.main(argv)
    captured = capsys.readouterr()
    figures = {name: Fraction(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", captured.out)}
    return code, figures, captured


def refused(capsys, argv, message):
    code, figures, captured = run(capsys, argv)
    assert code == 1
    assert figures == {}
    assert len(captured.err.strip().splitlines()) == 1
    assert re.search(message, captured.err)


# the small case

def test_small_case_meets_every_row(tmp_path, capsys):
    code, figures, captured = run(capsys, written(tmp_path, small()) + LISTS)
    assert code == 0, captured.err
    assert figures == {"unequal_pairs": 0, "centroid_offset_nm": 0, "dummies_least": 1, "ring_missing": 0}
    assert "# centroids: largest offset 0 nm" in captured.out
    assert "# dummies: fewest, 1" in captured.out
    assert "=" not in "".join(line for line in captured.out.splitlines() if line.startswith("#"))


def test_no_figure_without_its_pairs(tmp_path, capsys):
    code, figures, _ = run(capsys, written(tmp_path, small()))
    assert code == 0
    assert figures == {"unequal_pairs": 0}


def test_netlist_from_the_environment(tmp_path, capsys, monkeypatch):
    argv = written(tmp_path, small())
    monkeypatch.setenv("SIGNOFF_NETLIST", argv[5])
    code, figures, _ = run(capsys, argv[:4] + LISTS)
    assert code == 0
    assert figures["dummies_least"] == 1


# unequal pairs

@pytest.mark.parametrize("name", ["M1", "M2"])
def test_width_one_grid_step_apart(name):
    facts = small()
    device(facts, name)[0]["w_nm"] = 495
    count, line = unequal_pairs(facts)
    assert count == 1
    assert "input" in line and "495/250" in line


@pytest.mark.parametrize("name", ["M3", "M4"])
def test_length_one_grid_step_apart(name):
    facts = small()
    device(facts, name)[1]["l_nm"] = 135
    assert unequal_pairs(facts)[0] == 1


@pytest.mark.parametrize("name", ["M1", "M2"])
def test_one_finger_fewer(tmp_path, capsys, name):
    facts = small()
    facts["fingers"].remove(device(facts, name)[0])
    code, figures, captured = run(capsys, written(tmp_path, facts) + LISTS)
    assert code == 0, captured.err
    assert figures["unequal_pairs"] == 1
    assert "# unequal pairs: input" in captured.out


def test_unequal_pairs_counted_in_any_order():
    facts = small()
    device(facts, "M2")[0]["w_nm"] = 505
    device(facts, "M3")[0]["l_nm"] = 125
    forward = unequal_pairs(facts)
    facts["pairs"].reverse()
    facts["fingers"].reverse()
    assert unequal_pairs(facts)[0] == forward[0] == 2


def test_device_without_fingers_counts_as_unequal(tmp_path, capsys):
    """A pair outside every list still fails the row when one device's nets are not found in the layout,
    as when a broken supply leaves its diffusions unnamed."""
    facts = small()
    facts["fingers"] = [finger for finger in facts["fingers"] if finger["device"] != "M9"]
    count, line = unequal_pairs(facts)
    assert count == 1
    assert "no finger of M9" in line
    code, figures, captured = run(capsys, written(tmp_path, facts) + LISTS)
    assert code == 0, captured.err
    assert figures["unequal_pairs"] == 1


# centroids

@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_one_grid_step_apart(axis):
    facts = small()
    for finger in device(facts, "M3"):
        finger[f"{axis}_nm"] += 5
    distance, line = centroid_offset(facts, ["input", "latch_n"])
    assert distance == 5
    assert f"in {axis} of latch_n" in line


@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_kept_as_a_fraction(tmp_path, capsys, axis):
    facts = small()
    device(facts, "M1")[0][f"{axis}_nm"] += 5
    assert centroid_offset(facts, ["input"])[0] == Fraction(5, 4)
    code, figures, _ = run(capsys, written(tmp_path, facts) + LISTS)
    assert figures["centroid_offset_nm"] == Fraction(5, 4)


@pytest.mark.parametrize("names", [["input", "latch_n"], ["latch_n", "input"]])
@pytest.mark.parametrize("larger", ["input", "latch_n"])
def test_largest_centroid_offset_in_either_order(names, larger):
    facts = small()
    smaller = {"input": "latch_n", "latch_n": "input"}[larger]
    shifted = {"input": "M1", "latch_n": "M3"}
    for finger in device(facts, shifted[larger]):
        finger["y_nm"] += 10
    device(facts, shifted[smaller])[0]["x_nm"] += 5
    distance, line = centroid_offset(facts, names)
    assert distance == 10
    assert f"in y of {larger}" in line


def test_centroid_of_a_lone_pair_ignores_the_others():
    facts = small()
    for finger in device(facts, "M8"):
        finger["x_nm"] += 5
    assert centroid_offset(facts, ["input", "latch_n"])[0] == 0
    assert centroid_offset(facts, ["precharge_out"])[0] == 4260 - 1745


# dummies

def test_axis_break_is_not_a_row_end():
    facts = small()
    # each half strip ends on an active finger at the axis, so a row cut there would give 0
    assert [finger["device"] for finger in row(facts, 1000)] == [None, "M2", "M2", "M1", "M1", None]
    assert dummies_least(facts, ["input"])[0] == 1


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("end", ["left", "right"])
def test_one_dummy_against_none(reverse, end):
    facts = small()
    outer = row(facts, 1000)[0 if end == "left" else -1]
    facts["fingers"].remove(outer)
    if reverse:
        facts["fingers"].reverse()
    count, line = dummies_least(facts, ["input", "latch_n"])
    assert count == 0
    assert f"at the {end} end of the input row at y 1000 nm" in line


@pytest.mark.parametrize("names", [["input", "latch_n"], ["latch_n", "input"]])
@pytest.mark.parametrize("fewer", ["input", "latch_n"])
def test_least_dummies_in_either_order(names, fewer):
    facts = small()
    # two dummies at one end of the other pair's first row, none at one end of this pair's
    other = {"input": 3000, "latch_n": 1000}[{"input": "latch_n", "latch_n": "input"}[fewer]]
    outer = row(facts, other)[0]
    facts["fingers"].append(dict(outer, x_nm=outer["x_nm"] - 5))
    facts["fingers"].remove(row(facts, {"input": 2000, "latch_n": 4000}[fewer])[-1])
    count, line = dummies_least(facts, names)
    assert count == 0
    assert f"the {fewer} row" in line


def test_two_dummies_at_every_end():
    facts = small()
    for y in (1000, 2000):
        fingers = row(facts, y)
        facts["fingers"] += [dict(fingers[0], x_nm=fingers[0]["x_nm"] - 5),
                             dict(fingers[-1], x_nm=fingers[-1]["x_nm"] + 5)]
    assert dummies_least(facts, ["input"])[0] == 2
    assert dummies_least(facts, ["input", "latch_n"])[0] == 1


def test_another_device_at_a_row_end():
    facts = small()
    outer = row(facts, 2000)[-1]
    outer.update(device="M7", dummy=False, gate="pt", source="tail", drain="VSS")
    count, line = dummies_least(facts, ["input"])
    assert count == 0
    assert "right end of the input row at y 2000 nm (outer finger at x 4890 nm, M7)" in line


@pytest.mark.parametrize("net", ["x", "VDD"])
def test_dummy_gate_not_tied_off(net):
    facts = small()
    row(facts, 3000)[0]["gate"] = net
    assert dummies_least(facts, ["latch_n"])[0] == 0


def test_pmos_dummies_tied_to_vdd():
    facts = small()
    for finger in device(facts, "M8"):
        facts["fingers"].append(dict(finger, device=None, dummy=True, gate="VDD", x_nm=finger["x_nm"] - 5))
    for finger in device(facts, "M9"):
        facts["fingers"].append(dict(finger, device=None, dummy=True, gate="VDD", x_nm=finger["x_nm"] + 5))
    assert dummies_least(facts, ["precharge_out"])[0] == 1
    for finger in facts["fingers"]:
        if finger["dummy"] and finger["type"] == "pmos":
            finger["gate"] = "VSS"
    assert dummies_least(facts, ["precharge_out"])[0] == 0


# guard ring

def test_ring_with_a_gap():
    facts = small()
    # a one-grid slit through the left side turns the ring into one polygon with no hole
    facts["rings"][0].update(holes=[], hull=[[400, 200], [400, 2500], [700, 2500], [700, 500], [5300, 500],
                                              [5300, 4500], [700, 4500], [700, 2505], [400, 2505], [400, 4800],
                                              [5600, 4800], [5600, 200]])
    count, line = ring_missing(facts, ["input", "latch_n"])
    assert count == 2
    assert "of which the layout has 0" in line


@pytest.mark.parametrize("change", [{"net": "VDD"}, {"net": None}, {"type": "ntap"}])
def test_ring_of_another_kind(change):
    facts = small()
    facts["rings"][0].update(change)
    assert ring_missing(facts, ["input", "latch_n"])[0] == 2


@pytest.mark.parametrize("shift, missing", [(245, 0), (250, 1), (255, 1)])
def test_strip_at_the_hole_edge(shift, missing):
    facts = small()
    # the top latch_n row moves up until its strips reach the hole's top edge at y 4500 nm
    for finger in row(facts, 4000):
        finger["y_nm"] += shift
    for index in (6, 7):
        facts["strips"][index][1] += shift
        facts["strips"][index][3] += shift
    count, line = ring_missing(facts, ["latch_n", "input"])
    assert count == missing
    assert (line is None) == (missing == 0)


def test_finger_outside_the_hole():
    facts = small()
    finger = device(facts, "M3")[-1]
    finger["x_nm"] = 5305
    facts["strips"][finger["strip"]][2] = 5400
    assert ring_missing(facts, ["input"])[0] == 0
    assert ring_missing(facts, ["input", "latch_n"])[0] == 1


def test_notch_across_a_strip():
    facts = small()
    # every corner of strip 7 lies in the hole, but a notch from the top edge cuts through it
    facts["rings"][0]["holes"] = [[[700, 500], [5300, 500], [5300, 4500], [4000, 4500], [4000, 3500],
                                   [3800, 3500], [3800, 4500], [700, 4500]]]
    assert ring_missing(facts, ["input"])[0] == 0
    assert ring_missing(facts, ["latch_n"])[0] == 1


def test_pairs_split_over_two_rings():
    facts = small()
    facts["rings"][0]["holes"] = [[[700, 500], [5300, 500], [5300, 2500], [700, 2500]]]
    facts["rings"].append({"type": "ptap", "net": "VSS", "hull": [[400, 2600], [400, 4800], [5600, 4800],
                                                                    [5600, 2600]],
                           "holes": [[[700, 2700], [5300, 2700], [5300, 4500], [700, 4500]]]})
    assert ring_missing(facts, ["input", "latch_n"])[0] == 0
    assert ring_missing(facts, ["precharge_out", "input"])[0] == 1
    assert ring_missing(facts, ["input", "precharge_out"])[0] == 1


# refusals

def test_missing_facts(tmp_path, capsys):
    argv = written(tmp_path, small())
    argv[1] = str(tmp_path / "absent.json")
    refused(capsys, argv + LISTS, "no such file")


def test_garbled_facts(tmp_path, capsys):
    argv = written(tmp_path, small())
    Path(argv[1]).write_text((CASES / "facts_garbled.json").read_text())
    refused(capsys, argv + LISTS, "not JSON")


def test_facts_of_invalid_text(tmp_path, capsys):
    argv = written(tmp_path, small())
    Path(argv[1]).write_bytes(b"\xff\xfe{}")
    refused(capsys, argv + LISTS, "not JSON")


def test_facts_without_devices(tmp_path, capsys):
    facts = small()
    for finger in facts["fingers"]:
        del finger["device"]
    refused(capsys, written(tmp_path, facts) + LISTS, "finger 0 has no device")


def test_stale_facts(tmp_path, capsys):
    argv = written(tmp_path, small(), digest=hashlib.sha256(GDS + b"\0").hexdigest())
    refused(capsys, argv + LISTS, "another layout")


def test_missing_netlist(tmp_path, capsys):
    argv = written(tmp_path, small())
    argv[5] = str(tmp_path / "absent.spice")
    refused(capsys, argv + LISTS, "no such netlist")


def test_unset_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    refused(capsys, written(tmp_path, small())[:4] + LISTS, "SIGNOFF_NETLIST")


@pytest.mark.parametrize("option", ["--centroid", "--dummies", "--ring"])
def test_unknown_pair(tmp_path, capsys, option):
    refused(capsys, written(tmp_path, small()) + [option, "input,latch"], "no pair latch in facts.json")


def test_empty_pair_list(tmp_path, capsys):
    refused(capsys, written(tmp_path, small()) + ["--ring", "input,"], "not a comma-separated list")


def test_renamed_gate_net(tmp_path, capsys):
    facts = small()
    # the facts step names no device for a finger whose nets match none, so M4 loses its fingers
    netlist = netlist_of(facts)
    for finger in device(facts, "M4"):
        finger.update(gate="ox_1", device=None)
    refused(capsys, written(tmp_path, facts, netlist) + LISTS, "M4 of the latch_n pair has no finger")


def test_one_finger_renamed(tmp_path, capsys):
    facts = small()
    netlist = netlist_of(facts)
    device(facts, "M4")[0].update(gate="ox_1", device=None)
    refused(capsys, written(tmp_path, facts, netlist) + LISTS,
            "M4 has 1 fingers in facts.json but the netlist holds 2 nmos devices with gate ox")


def test_fingers_of_one_device_on_other_nets(tmp_path, capsys):
    facts = small()
    netlist = netlist_of(facts)
    device(facts, "M1")[0]["gate"] = "hblb"
    refused(capsys, written(tmp_path, facts, netlist) + LISTS, "fingers of M1 in facts.json are not all on the same")


def test_netlist_one_device_short(tmp_path, capsys):
    facts = small()
    lines = netlist_of(facts).splitlines()
    dropped = next(index for index, line in enumerate(lines) if " hbl " in line)
    netlist = "\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n"
    refused(capsys, written(tmp_path, facts, netlist) + LISTS,
            "M1 has 4 fingers in facts.json but the netlist holds 3 nmos devices with gate hbl between tail and x")


def test_netlist_device_of_the_other_type(tmp_path, capsys):
    facts = small()
    netlist = netlist_of(facts).replace("ox pt VDD VDD sg13_lv_pmos", "ox pt VDD VDD sg13_lv_nmos", 1)
    assert netlist != netlist_of(facts)
    refused(capsys, written(tmp_path, facts, netlist) + LISTS, "M8 has 1 fingers")


def test_netlist_with_a_multiplier(tmp_path, capsys):
    facts = small()
    lines = [line for line in netlist_of(facts).splitlines() if not (" hbl " in line and "X" in line[:1])]
    lines.insert(2, "X90 x hbl tail VSS sg13_lv_nmos w=0.5u l=0.25u m=4")
    code, figures, captured = run(capsys, written(tmp_path, facts, "\n".join(lines) + "\n") + LISTS)
    assert code == 0, captured.err


def test_netlist_without_the_cell(tmp_path, capsys):
    netlist = netlist_of(small()).replace("sa_cache_bank", "other")
    refused(capsys, written(tmp_path, small(), netlist) + LISTS, "no subcircuit sa_cache_bank")


# the build

def real_reason():
    if not (REAL_FACTS.is_file() and REAL_GDS.is_file() and REAL_NETLIST.is_file() and REAL_REPORT.is_file()):
        return "the build has no facts.json, layout, signoff netlist and signoff report to compare"
    facts = json.loads(REAL_FACTS.read_text()).get("gds_sha256")
    checked = json.loads(REAL_REPORT.read_text()).get("inputs", {}).get("build/gds/sa_cache_bank.gds")
    layout = hashlib.sha256(REAL_GDS.read_bytes()).hexdigest()
    if not facts == checked == layout:
        return (f"facts.json ({str(facts)[:12]}), the signoff netlist ({str(checked)[:12]}) and the layout "
                f"({layout[:12]}) are not of one GDS")
    return None


@pytest.mark.skipif(real_reason() is not None, reason=str(real_reason()))
def test_the_built_layout(capsys):
    """Hand check of the input pair from the x_nm and y_nm values in facts.json:

    M1 has fingers at x 3995, 4625 (y 5380) and 2105, 2735 (y 7010), so its centroid is
    x = 13460 / 4 = 3365 nm and y = (2 * 5380 + 2 * 7010) / 4 = 6195 nm. M2 has fingers at
    x 2105, 2735 (y 5380) and 3995, 4625 (y 7010), which gives the same 3365 nm and 6195 nm.
    The block's bounding box is 0 to 6730 nm wide, so both centroids sit on its axis.
    """
    argv = ["--facts", str(REAL_FACTS), "--gds", str(REAL_GDS), "--netlist", str(REAL_NETLIST),
            "--centroid", "input,latch_n,latch_p,inverter_p", "--dummies", "input,latch_n,latch_p",
            "--ring", "input,latch_n"]
    code, figures, captured = run(capsys, argv)
    assert code == 0, captured.err
    assert figures == {"unequal_pairs": 0, "centroid_offset_nm": 0, "dummies_least": 1, "ring_missing": 0}
