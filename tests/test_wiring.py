import re
import tomllib
from pathlib import Path

import pytest

from lilcent import review, wiring
from lilcent.environment import kit_root
from lilcent.wiring import WiringError, difference_pct, read_netlist, wiring_figures

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
INSIDE = CASES / "wiring_inside.spice"
LENGTHS = CASES / "inside.lengths.yaml"
SMALL = CASES / "nodecap_small.spice"
SWAPPED = {"hbl": "hblb", "hblb": "hbl", "x": "y", "y": "x", "ox": "oy", "oy": "ox", "Q": "QB", "QB": "Q"}


def rows(bench):
    """{figure: max} of the configuration's rows on bench."""
    config = tomllib.loads((ROOT / "signoff" / "sa_cache_bank.toml").read_text())
    prefix = f"{bench}."
    return {row["figure"][len(prefix):]: row["max"] for row in config["spec"] if row["figure"].startswith(prefix)}


WIRING_ROWS = rows("wiring")
CAPACITANCE_ROWS = {name: limit for name, limit in WIRING_ROWS.items() if not name.startswith("length_")}
NODE_ROWS = rows("nodecap")


def failing(figures, limits):
    return sorted(name for name, limit in limits.items() if figures[name] > limit)


def written(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def with_line(text, line):
    return text.replace(".ends", f"{line}\n.ends")


def swapped(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            line = " ".join(words[:1] + [SWAPPED.get(word, word) for word in words[1:]])
        lines.append(line)
    return "\n".join(lines) + "\n"


# rows

def test_rows_cover_every_figure():
    assert set(WIRING_ROWS) == ({f"wiring_{net}_ff" for net in wiring.WIRED} | {"hold_coupling_diff_ff"}
                                | {f"length_{net}_over_um" for net in wiring.LENGTH_BUDGET_UM})
    assert set(NODE_ROWS) == {"node_x_y_diff_pct", "node_ox_oy_diff_pct"}
    assert WIRING_ROWS["wiring_ox_ff"] == 2.5 and WIRING_ROWS["wiring_x_ff"] == 2
    assert WIRING_ROWS["hold_coupling_diff_ff"] == 0.02
    assert NODE_ROWS["node_x_y_diff_pct"] == 1


# wiring figures

def test_inside_case_meets_every_row():
    figures = wiring_figures(read_netlist(INSIDE))
    assert failing(figures, CAPACITANCE_ROWS) == []
    assert figures["wiring_x_ff"] == pytest.approx(1.995)
    assert figures["wiring_ox_ff"] == pytest.approx(2.495)
    assert figures["hold_coupling_diff_ff"] == pytest.approx(0.019)


@pytest.mark.parametrize("net", wiring.WIRED)
def test_wiring_just_past_fails_its_row_alone(tmp_path, net):
    node = {"q": "Q", "qb": "QB", "en": "EN"}.get(net, net)
    path = written(tmp_path, with_line(INSIDE.read_text(), f"Cw90 {node} VSS 1e-17"))
    figures = wiring_figures(read_netlist(path))
    assert figures[f"wiring_{net}_ff"] == pytest.approx(WIRING_ROWS[f"wiring_{net}_ff"] + 0.005)
    assert failing(figures, CAPACITANCE_ROWS) == [f"wiring_{net}_ff"]


def test_hold_coupling_just_past_fails_its_row_alone(tmp_path):
    path = written(tmp_path, with_line(INSIDE.read_text(), "Cw90 hblb pt 2e-18"))
    figures = wiring_figures(read_netlist(path))
    assert figures["hold_coupling_diff_ff"] == pytest.approx(0.021)
    assert failing(figures, CAPACITANCE_ROWS) == ["hold_coupling_diff_ff"]


def test_swapped_sides_give_the_same_figures(tmp_path):
    path = written(tmp_path, swapped(INSIDE.read_text()))
    assert "Cw7 hbl pt 2.19e-16" in path.read_text()
    original, mirrored = wiring_figures(read_netlist(INSIDE)), wiring_figures(read_netlist(path))
    assert mirrored["hold_coupling_diff_ff"] == pytest.approx(original["hold_coupling_diff_ff"])
    for net in wiring.MOVING:
        name = f"hold_coupling_diff_{net}_ff"
        assert mirrored[name] == pytest.approx(original[name])
    assert mirrored["wiring_hbl_ff"] == pytest.approx(original["wiring_hblb_ff"])


@pytest.mark.parametrize("net, line", [("tail", "Cw90 hbl tail 4e-17"), ("en", "Cw90 EN hblb 3e-17")])
def test_worst_is_taken_from_any_net(tmp_path, net, line):
    figures = wiring_figures(read_netlist(written(tmp_path, with_line(INSIDE.read_text(), line))))
    assert figures["hold_coupling_diff_ff"] == figures[f"hold_coupling_diff_{net}_ff"]
    assert figures["hold_coupling_diff_ff"] == pytest.approx(0.025 if net == "tail" else 0.04)


def test_x_and_y_are_compared_mirrored(tmp_path):
    figures = wiring_figures(read_netlist(INSIDE))
    assert figures["hold_coupling_diff_x_ff"] == pytest.approx(0.81 - 0.8)
    assert figures["hold_coupling_diff_y_ff"] == pytest.approx(0.105 - 0.09)


def test_split_net_pieces_count_for_their_net(tmp_path):
    path = written(tmp_path, with_line(INSIDE.read_text(), "Cw90 x__2 VSS 1e-17"))
    assert wiring_figures(read_netlist(path))["wiring_x_ff"] == pytest.approx(2.005)


def test_continuation_and_suffix_are_read(tmp_path):
    path = written(tmp_path, with_line(INSIDE.read_text(), "Cw90 x\n+ VSS 0.01f"))
    assert wiring_figures(read_netlist(path))["wiring_x_ff"] == pytest.approx(2.005)


# refusals

def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main(["--netlist", str(tmp_path / "absent.spice")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such netlist" in captured.err


def test_unset_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main([]) != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_missing_net_fails(capsys):
    assert wiring.main(["--netlist", str(CASES / "wiring_missing_net.spice")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "net ps is not in the netlist" in captured.err


def test_garbled_capacitor_fails(capsys):
    assert wiring.main(["--netlist", str(CASES / "wiring_garbled.spice")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Cw17 QB oy 1,5e-16" in captured.err


@pytest.mark.parametrize("line", ["Cw90 x VSS", "Cw90 x VSS abc", "Cw90 x VSS -1e-17", "Cw90 x VSS 0",
                                  "Cw90 x VSS 1e-17 m=2", "Cw90 x VSS 1e-17x", "Cw90 x x 1e-17", "Cw90 x VSS nan"])
def test_unreadable_capacitor_lines_fail(tmp_path, line):
    with pytest.raises(WiringError):
        read_netlist(written(tmp_path, with_line(INSIDE.read_text(), line)))


def test_other_subcircuit_fails(tmp_path):
    with pytest.raises(WiringError, match="no subcircuit sa_cache_bank"):
        read_netlist(written(tmp_path, INSIDE.read_text().replace("sa_cache_bank", "sa_regfile")))


def test_netlist_without_wiring_fails(tmp_path):
    text = re.sub(r"(?m)^Cw.*\n", "", INSIDE.read_text())
    with pytest.raises(WiringError, match="no wiring capacitors"):
        wiring_figures(read_netlist(written(tmp_path, text)))


def test_main_prints_figures(capsys):
    assert wiring.main(["--netlist", str(INSIDE), "--lengths", str(LENGTHS)]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["wiring_oy_ff"]) == pytest.approx(2.495)
    assert float(printed["hold_coupling_diff_ff"]) == pytest.approx(0.019)


# node capacitance difference

@pytest.mark.parametrize("first, second", [(100, 100.99), (100.99, 100)])
def test_difference_just_inside(first, second):
    assert difference_pct(first, second) == pytest.approx(0.99 / 100.495 * 100)
    assert difference_pct(first, second) < NODE_ROWS["node_x_y_diff_pct"]


@pytest.mark.parametrize("first, second", [(100, 101.02), (101.02, 100)])
def test_difference_just_past(first, second):
    assert difference_pct(first, second) > NODE_ROWS["node_ox_oy_diff_pct"]


# node capacitance with ngspice

@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A header for tt at 1.2 V and the .spiceinit that loads the kit's OSDI models, as signoff gives them."""
    files = review.files(kit_root("ihp-sg13g2"))
    (tmp_path / ".spiceinit").write_text(files[".spiceinit"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(files["kit_tt.inc"] + ".temp 27\n.param vdd=1.2\n")
    return header


def test_node_capacitance_includes_devices(tmp_path, kit):
    figures = wiring.node_figures(read_netlist(SMALL), kit, tmp_path / "run")
    assert figures["node_x_ff"] == pytest.approx(figures["node_y_ff"], rel=1e-6)
    assert figures["node_x_y_diff_pct"] < 1e-4
    assert figures["node_ox_ff"] - figures["node_oy_ff"] == pytest.approx(1.0, rel=1e-3)
    assert figures["node_ox_oy_diff_pct"] == pytest.approx(100 / ((figures["node_ox_ff"] + figures["node_oy_ff"]) / 2))

    # x carries 13 fF of wiring while y and tail are held, ox carries 12 fF, and x has a gate more than ox
    junctions = figures["node_ox_ff"] - 12
    gate = figures["node_x_ff"] - 13 - junctions
    assert 0.2 < junctions < 1.0
    assert 0.4 < gate < 1.2


def test_node_not_in_reset_fails(tmp_path, kit):
    text = SMALL.read_text().replace("Xpx x EN VDD", "Xpx x VDD VDD").replace(".ends", "Rpull x VSS 10k\n.ends")
    with pytest.raises(WiringError, match="x sits .* from VDD"):
        wiring.node_figures(read_netlist(written(tmp_path, text)), kit, tmp_path / "run")


def test_ngspice_failure_fails(tmp_path, kit, capsys):
    path = written(tmp_path, SMALL.read_text().replace("sg13_lv_nmos", "sg13_lv_nmoz"))
    argv = ["nodes", "--netlist", str(path), "--header", str(kit), "--folder", str(tmp_path / "run")]
    assert wiring.main(argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice" in captured.err


def test_missing_header_fails(tmp_path, capsys):
    argv = ["nodes", "--netlist", str(SMALL), "--header", str(tmp_path / "absent.spice"), "--folder", str(tmp_path)]
    assert wiring.main(argv) != 0
    assert "no such header" in capsys.readouterr().err


# bitline couplings

def test_bitline_couplings_sum_both_orders(tmp_path):
    """BL to pt is 0.03 fF and 0.01 fF written the other way round, 0.04 fF by hand; BLB to EN 0.02 fF."""
    text = INSIDE.read_text()
    for line in ("Cw90 BL pt 3e-17", "Cw91 pt BL 1e-17", "Cw92 EN BLB 2e-17"):
        text = with_line(text, line)
    figures = wiring_figures(read_netlist(written(tmp_path, text)))
    assert figures["coupling_bl_pt_ff"] == pytest.approx(0.04)
    assert figures["coupling_blb_en_ff"] == pytest.approx(0.02)
    assert figures["coupling_bl_en_ff"] == 0 and figures["coupling_blb_pt_ff"] == 0


# routed lengths

LENGTH_ROWS = {name: limit for name, limit in WIRING_ROWS.items() if name.startswith("length_")}


def test_lengths_at_their_budget_meet_the_rows():
    figures = wiring.length_figures(wiring.read_lengths(LENGTHS))
    assert figures["length_x_um"] == pytest.approx(12) and figures["length_ox_um"] == pytest.approx(15)
    assert figures["length_x_metal2_um"] == 6.0
    assert failing(figures, LENGTH_ROWS) == []


@pytest.mark.parametrize("net, budget", [("x", 12), ("y", 12), ("ox", 15), ("oy", 15)])
def test_length_just_over_its_budget_fails_its_row_alone(tmp_path, net, budget):
    text = LENGTHS.read_text().replace(f"\n{net}: {{Metal1:", f"\n{net}: {{Metal4: 0.01, Metal1:")
    figures = wiring.length_figures(wiring.read_lengths(written(tmp_path, text, "lengths.yaml")))
    assert figures[f"length_{net}_um"] == pytest.approx(budget + 0.01)
    assert failing(figures, LENGTH_ROWS) == [f"length_{net}_over_um"]


def test_report_names_the_budget_and_the_largest_neighbours():
    lines = wiring.report(read_netlist(INSIDE), wiring.read_lengths(LENGTHS))
    x_line = next(line for line in lines if line.startswith("# x:"))
    assert "12.00 um routed" in x_line and "within its budget of 12 um" in x_line
    assert "largest neighbours in fF: hbl 0.800, vss 0.500" in x_line
    assert any(line.startswith("# bl: coupling in fF to pt") for line in lines)


@pytest.mark.parametrize("first, second", [(2e-16, 1e-16), (1e-16, 2e-16)])
def test_neighbours_are_largest_first_in_either_order(tmp_path, first, second):
    text = with_line(with_line(INSIDE.read_text(), f"Cw90 Q x {first}"), f"Cw91 QB x {second}")
    near = wiring.neighbours(read_netlist(written(tmp_path, text)), "x", 10)
    found, ordered = dict(near), [net for net, _ in near]
    larger, smaller = ("q", "qb") if first > second else ("qb", "q")
    assert ordered.index(larger) < ordered.index(smaller)
    assert found[larger] == pytest.approx(max(first, second))


@pytest.mark.parametrize("text, message", [
    ("x: {Metal1: 4.0}\ny: {Metal1: 4.0}\nox: {Metal1: 4.0}\n", "no routed length for oy"),
    ("x: {Metal1: -1}\ny: {Metal1: 4.0}\nox: {Metal1: 4.0}\noy: {Metal1: 4.0}\n", "is not a length"),
    ("x: {Metal1: true}\ny: {Metal1: 4.0}\nox: {Metal1: 4.0}\noy: {Metal1: 4.0}\n", "is not a length"),
    ("x: [4.0\n", "cannot read the routed lengths"),
    ("- x\n", "not a mapping of nets"),
])
def test_garbled_lengths_fail(tmp_path, text, message):
    with pytest.raises(WiringError, match=message):
        wiring.read_lengths(written(tmp_path, text, "lengths.yaml"))


def test_missing_lengths_fail(tmp_path, capsys):
    assert wiring.main(["--netlist", str(INSIDE), "--lengths", str(tmp_path / "absent.yaml")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "no routed lengths" in captured.err
