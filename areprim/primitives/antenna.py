# ======================================================================
# antenna.py             Gate protection junction for the antenna rule
# ======================================================================

import hdl21 as h
import klayout.db as db

from areprim import tech
from areprim.draw import pcells, shapes
from areprim.primitives import mos_row

# The protecting junctions are the source and drain of an sg13_lv_nmos whose
# every terminal but the bulk lies on the net it protects, so that it is
# held off. The kit's antenna deck takes any contacted diffusion of over
# 0.16 um2 on a gate's net as a protection diode, and each side holds
# 0.34 um2. Its own gate stays on that net too: on VSS, the net's whole
# metal would count against 0.13 um2 of gate. The kit's dantenna diode
# protects as well, but its model's transit time of 0.7 us slowed the
# core's start-up bench from 2.5 s to over 100 s per run.
WIDTH   = 1.0         # um
LENGTH  = 0.13        # um
LANDING = 3.0         # um square of Metal1 beside the drain, for a via stack
GAP     = 0.5         # um from the drain's Metal1 to the landing's


def schematic():
    """The protecting device, ready for the net on d, g and s and VSS on b."""
    return mos_row.kit_nmos(WIDTH, LENGTH, 1)


def draw(layout, name):
    """The device with its terminals joined; return the cell and its rail.

    The rail C is a Metal1 landing right of the drain, large enough for a
    via stack.
    """
    cell = layout.create_cell(name)
    device = pcells.device(layout, "nmos", w=mos_row.um(WIDTH), l=mos_row.um(LENGTH),
                           ng="1")
    strips, gates = mos_row.finger_geometry(device)
    if len(strips) != 2:
        raise tech.KitError(f"the kit's nmos of one finger has {len(strips)} strips")
    source, drain = strips
    gate = gates[0]
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    # gate pad above the strips, tied to the source strip on Metal1
    side  = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d")
    pad_y1 = tech.on_grid(max(gate.top, source.top + tech.rule("M1_b")))
    pad = (tech.on_grid(source.left), pad_y1, tech.on_grid(gate.right), tech.on_grid(pad_y1 + side))
    shapes.box(cell, "GatPoly.drawing", gate.left, gate.top, gate.right, pad[3])
    shapes.box(cell, "GatPoly.drawing", tech.on_grid(gate.right - side), pad[1], gate.right,
               pad[3])
    shapes.cut_array(cell, "Cont.drawing", tech.on_grid(gate.right - side), pad[1],
                     gate.right, pad[3], tech.rule("Cnt_a"), tech.rule("Cnt_b"),
                     tech.rule("Cnt_d"))
    shapes.box(cell, "Metal1.drawing", source.left, source.bottom, source.right, pad[3])
    shapes.box(cell, "Metal1.drawing", drain.left, drain.bottom, drain.right, pad[3])
    shapes.box(cell, "Metal1.drawing", source.left, pad[1], drain.right, pad[3])

    # landing beside the drain
    x1 = tech.on_grid(drain.right + GAP)
    y1 = tech.on_grid(drain.center().y - LANDING / 2)
    landing = (x1, y1, tech.on_grid(x1 + LANDING), tech.on_grid(y1 + LANDING))
    bar = tech.on_grid(max(drain.width(), tech.rule("M1_a")))
    shapes.box(cell, "Metal1.drawing", drain.left, drain.center().y - bar / 2, x1,
               drain.center().y + bar / 2)
    shapes.box(cell, "Metal1.drawing", *landing)
    return cell, {"C": ("Metal1", landing)}
