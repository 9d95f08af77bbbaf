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
    from areprim.primitives import binary_array, cc_pair, mirror, spiral

    entries = [
        CellEntry("mirror_test", mirror.TEST_RECORD, mirror.make_test),
        CellEntry("spiral_test", spiral.SPIRAL_TEST, spiral.make_test_cell),
        CellEntry("cc_pair_test", cc_pair.TEST_RECORD, cc_pair.make_test),
        CellEntry("binary_array_test", binary_array.TEST_RECORD, binary_array.make_test),
    ]
    return {entry.name: entry for entry in entries}
