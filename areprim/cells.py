# ======================================================================
# cells.py               Registry of the cells areprim builds
# ======================================================================

from dataclasses import dataclass
from typing import Any, Callable


@dataclass(frozen=True)
class CellView:
    """Both views of one cell, drawn from one parameter record."""

    name:      str
    layout:    Any
    cell:      Any
    schematic: Any


@dataclass(frozen=True)
class CellEntry:
    name:   str
    record: Any
    make:   Callable[[str, Any], CellView]


# ----------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------

def registry():
    """Every cell that `make all` builds, by name."""
    from areprim.primitives import mirror, spiral

    entries = [
        CellEntry("mirror_test", mirror.TEST_RECORD, mirror.make_test),
        CellEntry("spiral_test", spiral.SPIRAL_TEST, spiral.make_test_cell),
    ]
    return {entry.name: entry for entry in entries}
