import pytest

from lilcent import figures
from lilcent.figures import FigureError, kickback, offset, printed

OFFSET_LOG = """\
No. of Data Rows : 438
sep                 =  -1.200000e+00
supply              =  1.200000e+00
offset_after_q_mv = 1.2500000000e-01
offset_after_qb_mv = -3.7500000000e-01
Note: Simulation executed from .control section
"""

DECIDE_LOG = """\
bl_ref              =  1.200200e+00
blb_ref             =  1.150300e+00
split_ref           =  4.993400e-02
bl_max              =  1.206700e+00 at=  2.301000e-09
bl_min              =  1.196800e+00 at=  3.250000e-09
blb_max             =  1.156600e+00 at=  2.298000e-09
blb_min             =  1.147900e+00 at=  3.100000e-09
split_max           =  5.009100e-02 at=  2.400000e-09
split_min           =  4.892400e-02 at=  3.300000e-09
"""


def window(bl, blb, split=(0.05, 0.051, 0.049)):
    """Kickback values from (reference, maximum, minimum) of each trace, in V."""
    values = {}
    for name, triple in (("bl", bl), ("blb", blb), ("split", split)):
        for suffix, value in zip(("ref", "max", "min"), triple):
            values[f"{name}_{suffix}"] = value
    return values


# printed

def test_printed_reads_each_name():
    assert printed(OFFSET_LOG, figures.OFFSET) == {"offset_after_q_mv": 0.125, "offset_after_qb_mv": -0.375}


def test_printed_takes_the_value_before_at():
    assert printed(DECIDE_LOG, ("bl_max",)) == {"bl_max": pytest.approx(1.2067)}


def test_printed_missing_name():
    text = OFFSET_LOG.replace("offset_after_qb_mv = -3.7500000000e-01\n", "")
    with pytest.raises(FigureError, match="offset_after_qb_mv printed 0 times"):
        printed(text, figures.OFFSET)


def test_printed_twice():
    text = OFFSET_LOG + "offset_after_q_mv = 2.5e-01\n"
    with pytest.raises(FigureError, match="offset_after_q_mv printed 2 times"):
        printed(text, figures.OFFSET)


@pytest.mark.parametrize("word", ["1.2.5e-01", "0.125mV", "e-3", "--1", "inf", "1e999"])
def test_printed_garbled_number(word):
    text = OFFSET_LOG.replace("1.2500000000e-01", word)
    with pytest.raises(FigureError, match="offset_after_q_mv = .*not a number"):
        printed(text, figures.OFFSET)


@pytest.mark.parametrize("word", ["nan", "-nan", "NaN"])
def test_printed_nan(word):
    text = OFFSET_LOG.replace("-3.7500000000e-01", word)
    with pytest.raises(FigureError, match=f"offset_after_qb_mv = {word}: not a number"):
        printed(text, figures.OFFSET)


# offset

@pytest.mark.parametrize("after_q, after_qb, offset_mv", [
    (1.5, 0.5, 1.5),
    (0.2, 0.9, 0.9),
    (-1.5, 0.5, -1.5),
    (0.2, -0.9, -0.9),
    (1.5, -0.5, 1.5),
    (-0.2, 0.9, 0.9),
])
def test_offset_larger_magnitude(after_q, after_qb, offset_mv):
    result = offset({"offset_after_q_mv": after_q, "offset_after_qb_mv": after_qb})
    assert result["offset_mv"] == offset_mv
    assert result["history_mv"] == pytest.approx(after_q - after_qb)


def test_offset_history_sign():
    result = offset({"offset_after_q_mv": 0.1, "offset_after_qb_mv": 0.4})
    assert result["history_mv"] == pytest.approx(-0.3)


# kickback

@pytest.mark.parametrize("bl, blb, kickback_mv", [
    ((1.2, 1.212, 1.197), (1.15, 1.153, 1.148), 12),
    ((1.2, 1.203, 1.186), (1.15, 1.152, 1.149), 14),
    ((1.2, 1.202, 1.199), (1.15, 1.167, 1.146), 17),
    ((1.2, 1.201, 1.195), (1.15, 1.151, 1.131), 19),
], ids=["bl_up", "bl_down", "blb_up", "blb_down"])
def test_kickback_worst_bitline(bl, blb, kickback_mv):
    result = kickback(window(bl, blb))
    assert result["kickback_mv"] == pytest.approx(kickback_mv)
    assert result["kickback_diff_mv"] == pytest.approx(1)


def test_kickback_difference():
    result = kickback(window((1.2, 1.2, 1.2), (1.15, 1.15, 1.15), split=(0.05, 0.0503, 0.0462)))
    assert result == {"kickback_mv": 0, "kickback_diff_mv": pytest.approx(3.8)}


@pytest.mark.parametrize("trace", ["bl", "blb", "split"])
def test_kickback_minimum_above_maximum(trace):
    values = window((1.2, 1.21, 1.19), (1.15, 1.16, 1.14))
    values[f"{trace}_min"], values[f"{trace}_max"] = values[f"{trace}_max"], values[f"{trace}_min"]
    with pytest.raises(FigureError, match=f"{trace}: the window's minimum .* lies above its maximum"):
        kickback(values)


# main

def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["offset"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


def test_main_empty_signoff_dir_ignores_working_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(OFFSET_LOG)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert figures.main(["offset"]) != 0
    assert capsys.readouterr().out == ""


def test_main_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["decide"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run.log" in captured.err


@pytest.mark.parametrize("argv", [["gradient"], [], ["offset", "decide"]])
def test_main_unknown_bench(argv, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(OFFSET_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "usage" in captured.err


def test_main_value_missing_from_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(DECIDE_LOG.replace("blb_min", "blb_low"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["decide"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "blb_min printed 0 times" in captured.err


def test_main_offset(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(OFFSET_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["offset"]) == 0
    assert capsys.readouterr().out == "offset_mv = -0.375\nhistory_mv = 0.5\n"


def test_main_decide(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(DECIDE_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["decide"]) == 0
    assert capsys.readouterr().out == "kickback_mv = 6.5\nkickback_diff_mv = 1.01\n"
