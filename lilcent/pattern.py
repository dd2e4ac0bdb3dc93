from dataclasses import dataclass
from fractions import Fraction

LETTERS = "AB"


class PatternError(Exception):
    pass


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
        return cls(rows, dummies)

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
