"""Figures that the offset and decide benches derive from what ngspice printed.

signoff runs `python -m lilcent.figures BENCH` after each run of a bench, in the project's root, with the
run's folder in SIGNOFF_DIR. The figures are printed as 'name = value' for signoff to judge.
"""
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

OFFSET = ("offset_after_q_mv", "offset_after_qb_mv")
KICKBACK = ("bl_ref", "bl_max", "bl_min", "blb_ref", "blb_max", "blb_min", "split_ref", "split_max", "split_min")


class FigureError(Exception):
    pass


def printed(text, names):
    """The value that the log gives each name, which it must print exactly once and as a finite number."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    values = {}
    for name, words in found.items():
        if len(words) != 1:
            raise FigureError(f"{name} printed {len(words)} times, not once")
        if not NUMBER.fullmatch(words[0]) or not math.isfinite(float(words[0])):
            raise FigureError(f"{name} = {words[0]}: not a number")
        values[name] = float(words[0])
    return values


def offset(values):
    """offset_mv is the search result of larger magnitude; history_mv is after q less after qb."""
    after_q, after_qb = values["offset_after_q_mv"], values["offset_after_qb_mv"]
    return {"offset_mv": after_qb if abs(after_qb) > abs(after_q) else after_q, "history_mv": after_q - after_qb}


def kickback(values):
    """The largest excursion of either bitline from its reference, and of their difference, in mV."""
    def excursion(name):
        reference, top, bottom = values[f"{name}_ref"], values[f"{name}_max"], values[f"{name}_min"]
        if bottom > top:
            raise FigureError(f"{name}: the window's minimum {bottom} lies above its maximum {top}")
        return 1000 * max(abs(top - reference), abs(reference - bottom))

    return {"kickback_mv": max(excursion("bl"), excursion("blb")), "kickback_diff_mv": excursion("split")}


BENCHES = {"offset": (OFFSET, offset), "decide": (KICKBACK, kickback)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m lilcent.figures {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    names, derive = BENCHES[argv[0]]
    try:
        # an empty SIGNOFF_DIR would read a stray run.log from the working folder
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FigureError("SIGNOFF_DIR is not set")
        text = (Path(folder) / "run.log").read_text()
        for name, value in derive(printed(text, names)).items():
            print(f"{name} = {value:.6g}")
    except (OSError, FigureError) as error:
        print(f"figures {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
