from pathlib import Path

import pytest

from lilcent import rows

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def test_no_pending_row_covers_a_met_row():
    rows.check(ROOT / "signoff" / "pending", ROOT / "signoff" / "met")


def test_a_pending_row_with_a_met_key_fails():
    with pytest.raises(rows.RowsError, match="sa_cache_bank:spec:kickback covers sa_cache_bank:spec:kickback"):
        rows.check(CASES / "pending_met_key.txt", CASES / "met_two.txt")


def test_a_wildcard_row_that_covers_a_met_key_fails():
    with pytest.raises(rows.RowsError) as error:
        rows.check(CASES / "pending_wildcard.txt", CASES / "met_two.txt")
    assert "sa_cache_bank:* covers sa_cache_bank:spec:kickback" in str(error.value)
    assert "sa_cache_bank:* covers sa_cache_bank:spec:area" in str(error.value)


def test_unrelated_rows_pass():
    rows.check(CASES / "pending_unrelated.txt", CASES / "met_two.txt")


def test_a_missing_met_file_fails():
    with pytest.raises(rows.RowsError, match="no such file"):
        rows.check(CASES / "pending_unrelated.txt", CASES / "no_such_met.txt")


@pytest.mark.parametrize("case", ["met_garbled", "met_wildcard"])
def test_a_garbled_met_file_fails(case):
    with pytest.raises(rows.RowsError, match=f"{case}.txt:2: .* is not one row key"):
        rows.check(CASES / "pending_unrelated.txt", CASES / f"{case}.txt")


def test_an_empty_met_file_fails(tmp_path):
    empty = tmp_path / "met"
    empty.write_text("# nothing met\n")
    with pytest.raises(rows.RowsError, match="holds no met row"):
        rows.check(CASES / "pending_unrelated.txt", empty)


def test_a_pending_row_without_a_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("sa_cache_bank:spec:energy\n")
    with pytest.raises(rows.RowsError, match="is not a key followed by its reason"):
        rows.check(pending, CASES / "met_two.txt")


def test_the_command_exits_one_on_a_covered_row(capsys):
    assert rows.main([str(CASES / "pending_met_key.txt"), str(CASES / "met_two.txt")]) == 1
    assert "covers" in capsys.readouterr().err
