# ======================================================================
# pending.py             Reads the pending list, one item a row
# ======================================================================

import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./-]+){1,2}$")


class PendingError(ValueError):
    """The pending list can't be read or names an item twice."""


@dataclass(frozen=True)
class Row:
    line:   int
    key:    str
    reason: str


def parse(text):
    rows = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"line {number}: not a key and a reason: {raw!r}")
        rows.append(Row(number, parts[0], parts[1].strip()))
    return rows


def overlaps(rows):
    """Pairs of rows where one row's pattern also names the other's item."""
    found = []
    for first in rows:
        for second in rows:
            if first is second:
                continue
            if first.key == second.key or fnmatch.fnmatchcase(second.key, first.key):
                found.append((first, second))
    return found


def check(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = parse(path.read_text())
    pairs = overlaps(rows)
    if pairs:
        lines = [f"line {a.line} {a.key} also covers line {b.line} {b.key}"
                 for a, b in pairs]
        raise PendingError("; ".join(lines))
    return rows


if __name__ == "__main__":
    rows = check(sys.argv[1] if len(sys.argv) > 1 else "signoff/pending")
    print(f"{len(rows)} rows, each naming one item")
