"""The open and the met rows: signoff/pending holds every row not yet met, one key and its reason a line;
signoff/met holds every row that a signoff run of main has met, one key a line. A met row never returns
to the open list, so no pending row may cover a met key, wildcards included.

    python -m lilcent.rows signoff/pending signoff/met
"""
import fnmatch
import re
import sys
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_]+(:[A-Za-z0-9_*]+)+$")


class RowsError(Exception):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text and not text.startswith("#"):
            yield number, text


def read_met(path):
    """The met keys, one a line with no wildcard and nothing after it."""
    keys = []
    for number, text in _lines(path):
        if not KEY.match(text) or "*" in text:
            raise RowsError(f"{path}:{number}: '{text[:60]}' is not one row key such as sa_cache_bank:spec:area")
        keys.append(text)
    if not keys:
        raise RowsError(f"{path}: holds no met row")
    return keys


def read_pending(path):
    """The pending keys, each with its reason."""
    rows = []
    for number, text in _lines(path):
        key, _, reason = text.partition(" ")
        if not KEY.match(key) or not reason.strip():
            raise RowsError(f"{path}:{number}: '{text[:60]}' is not a key followed by its reason")
        rows.append((key, reason.strip()))
    return rows


def covered(pending, met):
    """Every (pending key, met key) where the pending key, a pattern with * wildcards, covers the met key."""
    return [(key, done) for key, _ in pending for done in met if fnmatch.fnmatchcase(done, key)]


def check(pending_path, met_path):
    found = covered(read_pending(pending_path), read_met(met_path))
    if found:
        listed = "; ".join(f"{key} covers {done}" for key, done in found)
        raise RowsError(f"pending rows cover met rows, which never return to the open list: {listed}")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m lilcent.rows PENDING MET", file=sys.stderr)
        return 2
    try:
        check(*args)
    except RowsError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
