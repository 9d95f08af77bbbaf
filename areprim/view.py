# ======================================================================
# view.py                Both views of a cell from one record
# ======================================================================

from dataclasses import dataclass
from typing import Any

from areprim.draw import pcells, shapes


@dataclass(frozen=True)
class CellView:
    """Both views of one cell, drawn from one parameter record."""

    name:      str
    layout:    Any
    cell:      Any
    schematic: Any


def plain_view(name, record, draw, schematic):
    """A primitive alone in a layout of its own, its rails made ports."""
    layout = pcells.new_layout()
    cell, rails = draw(layout, record, name)
    shapes.pins(cell, rails)
    return CellView(name, layout, cell, schematic(record, name))
