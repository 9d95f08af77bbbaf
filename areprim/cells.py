# ======================================================================
# cells.py               Registry of the cells areprim builds
# ======================================================================

from dataclasses import dataclass
from typing import Any, Callable

from areprim.blocks import bias, bias_layout, lna, lna_layout
from areprim.primitives import (binary_array, cc_pair, cmim_array, composed, mirror,
                                nf_pad, nwell_ring, rf_row, rppd, spiral)
from areprim.view import CellView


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
    entries = [
        CellEntry("mirror_test", mirror.TEST_RECORD, mirror.make_test),
        CellEntry("spiral_test", spiral.SPIRAL_TEST, spiral.make_test_cell),
        CellEntry("nwell_ring_test", nwell_ring.TEST_RECORD, nwell_ring.make_test),
        CellEntry("cmim_array_test", cmim_array.TEST_RECORD, cmim_array.make_test),
        CellEntry("rppd_test", rppd.TEST_RECORD, rppd.make_test),
        CellEntry("cc_pair_test", cc_pair.TEST_RECORD, cc_pair.make_test),
        CellEntry("binary_array_test", binary_array.TEST_RECORD, binary_array.make_test),
        CellEntry("prim_composed", composed.TEST_RECORD, composed.make),
        CellEntry("nf_pad", nf_pad.TEST_RECORD, nf_pad.make),
        CellEntry("rf_row_test", rf_row.TEST_RECORD, rf_row.make_test),
        CellEntry("bias_test", bias.TEST_RECORD, bias_layout.make_test),
        CellEntry("lna_core", lna.TEST_RECORD, lna_layout.make),
    ]
    return {entry.name: entry for entry in entries}


# ----------------------------------------------------------------------
# Schematic-only cells
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SchematicEntry:
    name:      str
    record:    Any
    schematic: Callable[[Any, str], Any]


def schematics():
    """Every cell that `make all` writes as a netlist alone, by name."""
    entries = []
    return {entry.name: entry for entry in entries}
