import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lilcent import stress
from lilcent.environment import kit_root
from lilcent.stress import StressError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FILES = ("stress_corner.lib", "stress_mod.lib", "stress_parm.lib")
LIBRARY = "stress_corner.lib"
REFERENCES = {"saref": 1e-6, "sbref": 1e-6, "scref": 1e-6, "lodetao": 1.0}

NMOS = ".model sg13g2_lv_nmos_psp "
NMOS_RF = ".model sg13g2_lv_nmos_psp_rf "
PMOS = ".model sg13g2_lv_pmos_psp "
CARDS = {NMOS: "sg13g2_lv_nmos_psp", NMOS_RF: "sg13g2_lv_nmos_psp_rf", PMOS: "sg13g2_lv_pmos_psp"}


def case(folder, *edits):
    """The small kit copied into folder, each edit replacing the first old text after its anchor in one file."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        shutil.copy(CASES / name, folder / name)
    for name, anchor, old, new in edits:
        path = folder / name
        text = path.read_text()
        at = text.index(old, text.index(anchor))
        path.write_text(text[:at] + new + text[at + len(old):])
    return folder


def read(folder):
    return stress.verdict(folder, LIBRARY)


def refused(folder, *parts):
    with pytest.raises(StressError) as error:
        read(folder)
    message = str(error.value)
    assert "\n" not in message
    for part in parts:
        assert part in message
    return message


# the kit

def test_the_kit_models_no_length_of_diffusion_effects():
    found = stress.verdict()
    assert not found.modelled
    assert not found.length_of_diffusion and not found.well_proximity
    assert found.sentence.startswith("Length-of-diffusion effects are not modelled: ")
    assert found.cards == {"sg13_lv_nmos": ("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp_rf"),
                           "sg13_lv_pmos": ("sg13g2_lv_pmos_psp", "sg13g2_lv_pmos_psp_rf")}
    assert {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "mos_tt_mismatch"} <= set(found.sections)
    assert all(distances == () for distances in found.passed.values())
    for row in found.rows:
        assert set(row.values.values()) == {REFERENCES.get(row.name, 0.0)}, row.name
        assert len(row.values) == 4 * len(found.sections)


def test_the_kit_cards_are_read_from_its_own_files():
    names = [name for name, _ in stress.verdict().files]
    assert names[0] == "libs.tech/ngspice/models/cornerMOSlv.lib"
    assert "libs.tech/ngspice/models/sg13g2_moslv_mod.lib" in names
    assert "libs.tech/ngspice/models/sg13g2_moslv_parm.lib" in names


def test_the_report_names_its_generator_and_no_path_of_the_machine(tmp_path, capsys):
    output = tmp_path / "stress.md"
    assert stress.main(["--output", str(output)]) == 0
    text = output.read_text()
    assert "Written by `python -m lilcent.stress`" in "\n".join(text.splitlines()[:3])
    assert "| libs.tech/ngspice/models/sg13g2_moslv_parm.lib | " in text
    assert str(kit_root("ihp-sg13g2")) not in text
    assert "Length-of-diffusion effects are not modelled: " in capsys.readouterr().out


def test_the_committed_report_agrees_with_the_kit():
    found = stress.verdict()
    text = (ROOT / "doc" / "offset" / "stress.md").read_text()
    assert found.sentence in text
    assert found.well_sentence in text


# the small kit

def test_zero_terms_and_no_distances_model_nothing(tmp_path):
    found = read(case(tmp_path))
    assert not found.modelled
    assert found.sections == ("mos_tt", "mos_ss")
    assert found.cards == {"sg13_lv_nmos": ("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp_rf"),
                           "sg13_lv_pmos": ("sg13g2_lv_pmos_psp",)}
    assert [name for name, _ in found.files] == list(FILES)
    assert [row.name for row in found.rows] == [name for name, _, _ in stress.PARAMETERS]


@pytest.mark.parametrize("anchor", [NMOS, NMOS_RF, PMOS])
def test_kvtho_just_above_zero_in_any_card_is_modelled(tmp_path, anchor):
    found = read(case(tmp_path, ("stress_parm.lib", anchor, "kvtho = 0.0", "kvtho = 1e-9")))
    assert found.modelled and found.length_of_diffusion and not found.well_proximity
    assert found.sentence == f"Length-of-diffusion effects are modelled: kvtho is 1e-09 in {CARDS[anchor]}."
    others = {card for card in CARDS.values() if card != CARDS[anchor]}
    kvtho = next(row for row in found.rows if row.name == "kvtho")
    assert {card for (_, card), value in kvtho.values.items() if value == 0} == others


@pytest.mark.parametrize("term", ["kuo", "stetao", "wlod", "lkuo", "llodvth"])
def test_any_other_stress_term_is_modelled(tmp_path, term):
    found = read(case(tmp_path, ("stress_parm.lib", PMOS, f" {term} = 0.0", f" {term} = -2e-9")))
    assert found.length_of_diffusion
    assert f"{term} is -2e-09 in sg13g2_lv_pmos_psp" in found.sentence


def test_a_well_proximity_term_is_modelled_as_well_proximity(tmp_path):
    found = read(case(tmp_path, ("stress_parm.lib", NMOS, "kvthoweo = 0.0", "kvthoweo = 1e-9")))
    assert found.modelled and found.well_proximity and not found.length_of_diffusion
    assert found.sentence.startswith("Length-of-diffusion effects are not modelled: ")
    assert found.well_sentence == "Well-proximity effects are modelled: kvthoweo is 1e-09 in sg13g2_lv_nmos_psp."


@pytest.mark.parametrize("name", ["saref", "sbref", "lodetao", "scref"])
def test_a_reference_alone_does_not_decide(tmp_path, name):
    found = read(case(tmp_path, ("stress_parm.lib", NMOS, f"{name} = 1", f"{name} = 3")))
    assert not found.modelled
    row = next(row for row in found.rows if row.name == name)
    assert row.values[("mos_tt", "sg13g2_lv_nmos_psp")] != REFERENCES[name]


@pytest.mark.parametrize("tt, ss, section", [("1e-9", "0", "mos_tt"), ("0", "1e-9", "mos_ss")])
def test_a_term_in_one_section_is_modelled_and_tabled_by_section(tmp_path, tt, ss, section):
    folder = case(tmp_path,
                  ("stress_corner.lib", ".LIB mos_tt", "lv_nmos_ctl = 1.0", f"lv_nmos_ctl = 1.0 lv_kvtho = {tt}"),
                  ("stress_corner.lib", ".LIB mos_ss", "lv_nmos_ctl = 0.5", f"lv_nmos_ctl = 0.5 lv_kvtho = {ss}"),
                  ("stress_parm.lib", NMOS, "kvtho = 0.0", "kvtho = 'lv_kvtho'"))
    found = read(folder)
    assert found.sentence == ("Length-of-diffusion effects are modelled: kvtho is 1e-09 in sg13g2_lv_nmos_psp "
                              f"in section {section}.")
    text = stress.render(found)
    assert "| Parameter | Decides | sg13g2_lv_nmos_psp (mos_tt) | sg13g2_lv_nmos_psp (mos_ss) |" in text
    assert f"| kvtho | yes | {1e-9 if tt != '0' else 0:g} | {1e-9 if ss != '0' else 0:g} |" in text


def test_an_expression_of_section_parameters_is_evaluated(tmp_path):
    folder = case(tmp_path, ("stress_parm.lib", PMOS, "kuo = 0.0", "kuo = '(lv_nmos_ctl > 0.7) ? 2n : 0'"))
    found = read(folder)
    assert found.sentence == ("Length-of-diffusion effects are modelled: kuo is 2e-09 in sg13g2_lv_pmos_psp "
                              "in section mos_tt.")


def test_an_expression_that_comes_to_zero_is_zero(tmp_path):
    folder = case(tmp_path, ("stress_parm.lib", NMOS, "kuo = 0.0", "kuo = '1e-9*(lv_nmos_ctl - lv_nmos_ctl)'"))
    assert not read(folder).modelled


@pytest.mark.parametrize("line", ["Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp\n",
                                  "Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf\n"])
def test_sa_passed_in_either_branch_is_modelled(tmp_path, line):
    found = read(case(tmp_path, ("stress_mod.lib", line, "+ w=w", "+ sa=1u w=w")))
    assert found.length_of_diffusion and not found.well_proximity
    assert found.sentence == "Length-of-diffusion effects are modelled: sg13_lv_nmos passes sa to its PSP instance."
    assert found.passed[("mos_tt", "sg13_lv_nmos")] == ("sa",)
    assert found.passed[("mos_tt", "sg13_lv_pmos")] == ()


@pytest.mark.parametrize("given, effect", [("sb=0.5u sd=0.2u", "length"), ("SC=2u", "well")])
def test_other_distances_are_modelled(tmp_path, given, effect):
    found = read(case(tmp_path, ("stress_mod.lib", ".subckt sg13_lv_pmos", "+ w=w", f"+ {given} w=w")))
    assert found.length_of_diffusion == (effect == "length")
    assert found.well_proximity == (effect == "well")
    names = " and ".join(part.split("=")[0].lower() for part in given.split())
    sentence = found.sentence if effect == "length" else found.well_sentence
    assert f"sg13_lv_pmos passes {names} to its PSP instance" in sentence


def test_a_term_and_a_distance_are_both_named(tmp_path):
    folder = case(tmp_path, ("stress_parm.lib", NMOS_RF, "kvtho = 0.0", "kvtho = 1e-9"),
                  ("stress_mod.lib", ".subckt sg13_lv_pmos", "+ w=w", "+ sa=1u sb=1u w=w"))
    assert read(folder).sentence == ("Length-of-diffusion effects are modelled: kvtho is 1e-09 in "
                                     "sg13g2_lv_nmos_psp_rf and sg13_lv_pmos passes sa and sb to its PSP instance.")


# refusals

def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StressError, match="^no_such.lib: no such file$"):
        stress.verdict(case(tmp_path), "no_such.lib")


def test_a_missing_included_file_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "stress_parm.lib").unlink()
    refused(folder, "stress_parm.lib: no such file (included from stress_mod.lib:3)")


def test_a_missing_subcircuit_fails(tmp_path):
    folder = case(tmp_path, ("stress_mod.lib", ".subckt", ".subckt sg13_lv_pmos", ".subckt sg13_lv_pmos_x"))
    refused(folder, "stress_corner.lib: section mos_tt defines no subcircuit sg13_lv_pmos")


def test_a_missing_card_fails(tmp_path):
    folder = case(tmp_path, ("stress_parm.lib", PMOS, PMOS, ".model sg13g2_lv_pmos_other "))
    refused(folder, "stress_mod.lib:16: sg13_lv_pmos uses the model sg13g2_lv_pmos_psp, "
                    "which section mos_tt does not define")


def test_a_subcircuit_defined_twice_fails(tmp_path):
    folder = case(tmp_path, ("stress_corner.lib", ".LIB mos_ss", ".include stress_mod.lib",
                             ".include stress_mod.lib\n.include stress_mod.lib"))
    refused(folder, "subcircuit sg13_lv_nmos is defined 2 times, at stress_mod.lib:1 and stress_mod.lib:1")


@pytest.mark.parametrize("old, new", [("kvtho = 0.0", "kvtho 0.0"), ("kvtho = 0.0", "kvtho = = 0.0"),
                                      ("kvtho = 0.0", "kvtho = '0.0"), ("type = -1", "type -1"),
                                      ("kvtho = 0.0", "kvtho = 0.0 =")])
def test_a_garbled_card_fails(tmp_path, old, new):
    message = refused(case(tmp_path, ("stress_parm.lib", PMOS, old, new)), "stress_parm.lib:19: cannot parse")
    assert "stress_parm.lib:19" in message


def test_a_garbled_parameter_line_fails(tmp_path):
    folder = case(tmp_path, ("stress_corner.lib", ".LIB mos_ss", "lv_nmos_ctl = 0.5", "lv_nmos_ctl 0.5"))
    refused(folder, "stress_corner.lib:8: cannot parse 'lv_nmos_ctl 0.5' as name = value")


@pytest.mark.parametrize("name", ["kvtho", "kuo", "kuowelw", "saref"])
def test_an_absent_stress_parameter_fails(tmp_path, name):
    folder = case(tmp_path, ("stress_parm.lib", PMOS, f" {name} = ", f" nothing_{name} = "))
    refused(folder, f"stress_parm.lib:19: card sg13g2_lv_pmos_psp has no {name}")


@pytest.mark.parametrize("value, part", [
    ("'gauss(0, 1e-9, 1)'", "calls gauss(), which has no fixed value"),
    ("'nosuch*1e-9'", "nosuch is not defined"),
    ("'1e-9*(1-l)'", "depends on the instance parameter l of sg13_lv_nmos"),
    ("'1e-9/0'", "divides by zero"),
    ("'1e-9*'", "ends too early"),
    ("1x", "unknown scale 'x'"),
])
def test_a_value_that_is_not_a_number_fails(tmp_path, value, part):
    folder = case(tmp_path, ("stress_parm.lib", NMOS, "kvtho = 0.0", f"kvtho = {value}"))
    refused(folder, "stress_parm.lib:1: sg13g2_lv_nmos_psp kvtho", part)


@pytest.mark.parametrize("first, second", [("0.0", "1e-9"), ("1e-9", "0.0")])
def test_a_term_given_twice_fails_in_either_order(tmp_path, first, second):
    folder = case(tmp_path, ("stress_parm.lib", NMOS, "kvtho = 0.0", f"kvtho = {first} kvtho = {second}"))
    refused(folder, f"card sg13g2_lv_nmos_psp gives kvtho 2 times ({first} and {second})")


@pytest.mark.parametrize("first, second", [("1e-9", "0"), ("0", "1e-9")])
def test_a_parameter_defined_twice_differently_fails_in_either_order(tmp_path, first, second):
    folder = case(tmp_path,
                  ("stress_corner.lib", ".LIB mos_tt", "lv_nmos_ctl = 1.0",
                   f"lv_nmos_ctl = 1.0\n.param lv_kvtho = {first}\n.param lv_kvtho = {second}"),
                  ("stress_parm.lib", NMOS, "kvtho = 0.0", "kvtho = 'lv_kvtho'"))
    refused(folder, "lv_kvtho is defined differently at stress_corner.lib:4 and stress_corner.lib:5")


def test_a_card_that_is_not_psp_fails(tmp_path):
    folder = case(tmp_path, ("stress_parm.lib", NMOS_RF, "pspnqs103va", "bsim4"))
    refused(folder, "stress_parm.lib:10: card sg13g2_lv_nmos_psp_rf is a bsim4 model, not PSP")


@pytest.mark.parametrize("old, new, part", [
    (".ENDL mos_ss", "", "stress_corner.lib: section mos_ss has no .endl"),
    (".LIB mos_ss", ".LIB mos_tt", "stress_corner.lib:7: section mos_tt is defined twice"),
])
def test_a_broken_section_fails(tmp_path, old, new, part):
    refused(case(tmp_path, ("stress_corner.lib", ".LIB mos_tt", old, new)), part)


def test_a_library_without_sections_fails(tmp_path):
    folder = case(tmp_path)
    (folder / LIBRARY).write_text("* nothing here\n")
    refused(folder, "stress_corner.lib: holds no .LIB section")


# command line

def kit_folder(tmp_path, monkeypatch, *edits):
    case(tmp_path / "ihp-sg13g2" / "libs.tech", *edits)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_the_command_writes_the_small_kit_report(tmp_path, monkeypatch):
    kit_folder(tmp_path, monkeypatch)
    output = tmp_path / "out" / "stress.md"
    assert stress.main(["--library", "libs.tech/stress_corner.lib", "--output", str(output)]) == 0
    text = output.read_text()
    assert "| libs.tech/stress_parm.lib | " in text
    assert str(tmp_path) not in text
    assert "| kvtho | yes | 0 | 0 | 0 |" in text


def test_the_command_fails_in_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys):
    kit_folder(tmp_path, monkeypatch, ("stress_parm.lib", NMOS, "kvtho = 0.0", "kvtho 0.0"))
    output = tmp_path / "stress.md"
    assert stress.main(["--library", "libs.tech/stress_corner.lib", "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("stress: libs.tech/stress_parm.lib:1: cannot parse")
    assert not output.exists()


def test_an_unknown_kit_fails(tmp_path):
    output = tmp_path / "stress.md"
    run = subprocess.run([sys.executable, "-m", "lilcent.stress", "--kit", "nokit", "--output", str(output)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert run.stderr == "stress: unknown kit 'nokit'; the model cards are read for ihp-sg13g2 only\n"
    assert not output.exists()


def test_a_pdk_root_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert stress.main(["--output", str(tmp_path / "stress.md")]) == 1
    assert "holds no ihp-sg13g2/libs.tech" in capsys.readouterr().err
