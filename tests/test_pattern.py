from fractions import Fraction

import pytest

from lilcent.pattern import Pattern, PatternError, moments, positions, worst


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


# gradient figures

LESSON = [("AAAABBBB", 4, 28), ("ABABABAB", 1, 7), ("ABBAABBA", 0, -2)]


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("dummies", [0, 1, 2])
@pytest.mark.parametrize("text, linear, quadratic", LESSON)
def test_lesson_strips(text, linear, quadratic, dummies, mirrored):
    figures = moments(text, dummies, mirrored)
    assert figures.linear == (linear, 0)
    assert figures.quadratic == (quadratic, 0)
    for value in (*figures.linear, *figures.quadratic):
        assert type(value) is Fraction


def test_side_by_side_centroids_and_moments():
    figures = moments("AAAABBBB")
    assert figures.centroid == {"A": (Fraction(3, 2), 0), "B": (Fraction(11, 2), 0)}
    assert figures.moment == {"A": (Fraction(7, 2), 0), "B": (Fraction(63, 2), 0)}


def test_positions_from_first_active_finger():
    assert [p.x for p in positions("ABBA", 2)["B"]] == [1, 2]
    assert [p.x for p in positions("AABB", 2, mirrored=True)["A"]] == [0, 1]
    assert [p.x for p in positions("AABB", 2, mirrored=True)["B"]] == [2, 3]


def test_quad_centred_both_ways():
    figures = moments("AB/BA", 1)
    assert figures.linear == (0, 0)
    assert figures.quadratic == (0, 0)
    assert figures.centroid["A"] == figures.centroid["B"] == (Fraction(1, 2), Fraction(1, 2))


def test_rows_stacked_unbalanced():
    figures = moments("AB/AB")
    assert figures.linear == (1, 0)
    assert figures.quadratic == (1, 0)


def test_parse_still_wants_a_dummy():
    with pytest.raises(PatternError, match="at least one dummy"):
        Pattern.parse("ABBAABBA", 0)


@pytest.mark.parametrize("text, message", [("ABBCABBA", "unknown letter 'C'"), ("ABBAABB", "A 3 fingers and B 4"),
                                           ("", "must be a string"), ("AB//BA", "empty row")])
def test_garbled_strip(text, message):
    with pytest.raises(PatternError, match=message):
        moments(text)


@pytest.mark.parametrize("dummies", [-1, 1.5, True])
def test_bad_dummy_count(dummies):
    with pytest.raises(PatternError, match="dummy count"):
        moments("ABBA", dummies)


# worst pair

def test_worst_either_order():
    offsets = {"input": Fraction(1, 2), "latch_n": Fraction(-3), "latch_p": Fraction(2)}
    assert worst(offsets) == ("latch_n", -3)
    assert worst(dict(reversed(offsets.items()))) == ("latch_n", -3)


def test_worst_tie_takes_first_given():
    assert worst({"input": Fraction(2), "latch_n": Fraction(-2)}) == ("input", 2)
    assert worst({"latch_n": Fraction(-2), "input": Fraction(2)}) == ("latch_n", -2)


def test_worst_needs_a_pair():
    with pytest.raises(PatternError, match="no pair"):
        worst({})
