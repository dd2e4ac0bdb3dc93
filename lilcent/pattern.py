from dataclasses import dataclass
from fractions import Fraction
from typing import NamedTuple

LETTERS = "AB"
DUMMY = "D"


class PatternError(Exception):
    pass


def checked_rows(text):
    """The rows of a pattern text, with known letters, rows of one length and as many A fingers as B."""
    if not isinstance(text, str) or not text:
        raise PatternError(f"pattern must be a string such as ABBAABBA, not {text!r}")
    rows = tuple(text.split("/"))
    for row in rows:
        if not row:
            raise PatternError(f"empty row in {text!r}")
        for letter in row:
            if letter not in LETTERS:
                raise PatternError(f"unknown letter {letter!r} in {text!r}; only A and B are known")
    if len({len(row) for row in rows}) != 1:
        raise PatternError(f"rows of {text!r} differ in length")
    counts = {letter: text.count(letter) for letter in LETTERS}
    if counts["A"] != counts["B"]:
        raise PatternError(f"{text!r} gives A {counts['A']} fingers and B {counts['B']}")
    return rows


@dataclass(frozen=True)
class Pattern:
    rows: tuple
    dummies: int

    @classmethod
    def parse(cls, text, dummies):
        if not isinstance(text, str) or not text:
            raise PatternError(f"pattern must be a string such as ABBAABBA, not {text!r}")
        if isinstance(dummies, bool) or not isinstance(dummies, int):
            raise PatternError(f"dummy count must be a whole number, not {dummies!r}")
        if dummies < 1:
            raise PatternError(f"needs at least one dummy per end, got {dummies}")
        return cls(checked_rows(text), dummies)

    @property
    def fingers(self):
        """Fingers per device."""
        return sum(row.count("A") for row in self.rows)

    @property
    def text(self):
        return "/".join(self.rows)


def centroid(positions):
    """Mean of a device's finger positions, exact."""
    positions = [Fraction(p) for p in positions]
    if not positions:
        raise PatternError("device has no fingers")
    return sum(positions) / len(positions)


def second_moment(positions):
    """Mean of the squares of a device's finger positions, exact."""
    positions = [Fraction(p) for p in positions]
    if not positions:
        raise PatternError("device has no fingers")
    return sum(p * p for p in positions) / len(positions)


class Axes(NamedTuple):
    x: Fraction
    y: Fraction


def positions(text, dummies=0, mirrored=False):
    """Each device's finger positions as Axes in pitches, listed in pattern order.

    Every row is drawn with its dummies at both ends, reversed when mirrored. x counts pitches from the row's
    first active finger in pattern order, which is the rightmost active finger of a mirrored row, so neither
    the dummies nor the mirroring change a position. y is the row index.
    """
    rows = checked_rows(text)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PatternError(f"dummy count must be a whole number of at least 0, not {dummies!r}")
    found = {letter: [] for letter in LETTERS}
    for y, row in enumerate(rows):
        drawn = DUMMY * dummies + row + DUMMY * dummies
        direction = 1
        if mirrored:
            drawn, direction = drawn[::-1], -1

        # drawn columns from the left, walked in pattern order
        columns = [column for column, letter in enumerate(drawn) if letter != DUMMY]
        if mirrored:
            columns.reverse()
        origin = columns[0]
        for column in columns:
            found[drawn[column]].append(Axes(Fraction(direction * (column - origin)), Fraction(y)))
    return found


@dataclass(frozen=True)
class Moments:
    """Centroids and second moments of A and B, and the offsets B - A that gradients give them.

    linear is the centroid distance in pitches, the offset per unit of a linear gradient g per pitch.
    quadratic is the difference of second moments, the offset per unit of c under a gradient c·p²
    whose vertex lies at p = 0, the first active finger of the row in pattern order (y = 0 for the
    gradient along y, the first row).
    """
    centroid: dict
    moment: dict

    @property
    def linear(self):
        return Axes(*(b - a for a, b in zip(self.centroid["A"], self.centroid["B"])))

    @property
    def quadratic(self):
        return Axes(*(b - a for a, b in zip(self.moment["A"], self.moment["B"])))


def moments(text, dummies=0, mirrored=False):
    """Exact centroids and second moments of a strip (ABBAABBA) or a two-row pattern (AB/BA)."""
    found = positions(text, dummies, mirrored)
    return Moments(
        {letter: Axes(centroid(p.x for p in places), centroid(p.y for p in places))
         for letter, places in found.items()},
        {letter: Axes(second_moment(p.x for p in places), second_moment(p.y for p in places))
         for letter, places in found.items()})


def worst(offsets):
    """(name, offset) of the pair whose offset has the greatest magnitude.

    Of pairs with equal magnitude the first in the given order is taken, whatever their signs.
    """
    offsets = dict(offsets)
    if not offsets:
        raise PatternError("no pair offsets to compare")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, offsets[name]
