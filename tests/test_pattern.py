import pytest

from lilcent.pattern import Pattern, PatternError


def test_letters():
    assert Pattern.parse("ABBAABBA", 1).fingers == 4


def test_unknown_letter():
    with pytest.raises(PatternError, match="unknown letter 'C'"):
        Pattern.parse("ABCAABBA", 1)


def test_rows():
    quad = Pattern.parse("AB/BA", 1)
    assert quad.rows == ("AB", "BA")
    assert quad.fingers == 2
    assert quad.text == "AB/BA"


def test_empty_row():
    with pytest.raises(PatternError, match="empty row"):
        Pattern.parse("AB//BA", 1)


def test_uneven_rows():
    with pytest.raises(PatternError, match="differ in length"):
        Pattern.parse("AB/BAAB", 1)


@pytest.mark.parametrize("dummies", [0, -1])
def test_too_few_dummies(dummies):
    with pytest.raises(PatternError, match="at least one dummy"):
        Pattern.parse("ABBA", dummies)


@pytest.mark.parametrize("dummies", [1.5, "1", None, True])
def test_dummies_not_whole(dummies):
    with pytest.raises(PatternError, match="whole number"):
        Pattern.parse("ABBA", dummies)


@pytest.mark.parametrize("text", ["", None])
def test_empty_pattern(text):
    with pytest.raises(PatternError, match="must be a string"):
        Pattern.parse(text, 1)


@pytest.mark.parametrize("text, counts", [("ABBAABA", "A 4 fingers and B 3"), ("ABBABBA", "A 3 fingers and B 4")])
def test_unequal_counts_either_way(text, counts):
    with pytest.raises(PatternError, match=counts):
        Pattern.parse(text, 1)
