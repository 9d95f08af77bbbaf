# ======================================================================
# mos_row.py             Abutted rows of kit NMOS cells
# ======================================================================

import math
from dataclasses import dataclass
from decimal import Decimal
from numbers import Integral, Real

import ihp_hdl21
import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit

from areprim import tech
from areprim.draw import pcells, shapes


class RowError(ValueError):
    """A row of devices that can't be drawn."""


# ----------------------------------------------------------------------
# Record fields
# ----------------------------------------------------------------------

# Each drain strip carries a column of Via1, so a finger must be wider
# than one via with its Metal1 end caps.
LEAST_FINGER_WIDTH = 0.30


def check_length(error, name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise error(f"{name} must be a length in um, not {value!r}")
    if not math.isfinite(value):
        raise error(f"{name} = {value} is not a length")
    if abs(tech.on_grid(value) - value) > 1e-9:
        raise error(f"{name} = {value} um is off the grid")


def check_count(error, name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise error(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise error(f"{name} = {value} is under {least}")


def check_finger(error, prefix, w, l, fingers):
    """Width, length and an even finger count of one unit device."""
    check_length(error, f"{prefix}w", w)
    check_length(error, f"{prefix}l", l)
    check_count(error, f"{prefix}fingers", fingers, 2)
    if w < LEAST_FINGER_WIDTH - 1e-9:
        raise error(f"{prefix}w = {w} um is under {LEAST_FINGER_WIDTH} um")
    if l < tech.rule("Gat_a") - 1e-9:
        raise error(f"{prefix}l = {l} um is under {tech.rule('Gat_a')} um")
    if fingers % 2:
        raise error(f"{prefix}fingers = {fingers}: units need an even "
                    "count so that both ends are sources")


# ----------------------------------------------------------------------
# Schematic devices
# ----------------------------------------------------------------------

def um(value):
    return f"{round(value, 4):g}u"


def kit_nmos(w, l, ng):
    """An sg13_lv_nmos of total width w and length l in um, m = 1."""
    params = ihp_hdl21.IhpMosParams(w=Decimal(f"{round(w, 4):g}") * µ,
                                    l=Decimal(f"{round(l, 4):g}") * µ,
                                    ng=ng, m=1)
    return kit.LV_NMOS(params)


# ----------------------------------------------------------------------
# Geometry of the kit cell
# ----------------------------------------------------------------------

def cuts(cell, label, x1, y1, x2, y2, size, space, margin_x, margin_y):
    """Cuts centred in a box, with their own margin along each axis."""
    columns = int(math.floor((x2 - x1 - 2 * margin_x + space) / (size + space) + 1e-9))
    rows    = int(math.floor((y2 - y1 - 2 * margin_y + space) / (size + space) + 1e-9))
    if columns < 1 or rows < 1:
        raise RowError(f"no {label} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    start_x = tech.on_grid(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
    start_y = tech.on_grid(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            shapes.box(cell, label, x, y, x + size, y + size)


def boxes(cell, label):
    layout = cell.layout()
    number, datatype = tech.layer(label)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = [shape.box.to_dtype(layout.dbu) for shape in cell.shapes(index).each()
             if shape.is_box()]
    return sorted(found, key=lambda item: item.left)


def finger_geometry(device):
    """Source/drain strips and gates of a kit nmos cell, left to right."""
    strips = boxes(device, "Metal1.drawing")
    gates  = boxes(device, "GatPoly.drawing")
    if len(strips) != len(gates) + 1 or not gates:
        raise RowError(f"unexpected nmos geometry: {len(strips)} strips, "
                       f"{len(gates)} gates")
    return strips, gates


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Placed:
    """One kit cell in a row: its role, and its strips and gates in um."""

    role:   str
    strips: list
    gates:  list

    @property
    def left(self):
        return self.strips[0].left

    @property
    def right(self):
        return self.strips[-1].right

    @property
    def centre(self):
        return (self.strips[0].center().x + self.strips[-1].center().x) / 2


def place(layout, cell, role, width, length, ng, x, y=0.0):
    """One kit nmos of total width `width` with its origin at (x, y)."""
    device = pcells.device(layout, "nmos", w=um(width), l=um(length), ng=str(ng))
    strips, gates = finger_geometry(device)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
    shift = db.DVector(x, y)
    return Placed(role, [item.moved(shift) for item in strips],
                  [item.moved(shift) for item in gates])


def place_row(layout, cell, devices, x=0.0, y=0.0):
    """Devices (role, total w, l, ng) abutted so that neighbours share a strip."""
    placed = []
    for role, width, length, ng in devices:
        item = place(layout, cell, role, width, length, ng, x, y)
        placed.append(item)
        x = tech.on_grid(x + item.strips[-1].left - item.strips[0].left)
    return placed


def drain_half_width(w, placed, error=RowError):
    """Half width of a drain strip that holds Via1 and the Metal1 area."""
    step = tech.grid()
    via  = (tech.rule("V1_a") + 2 * tech.rule("V1_c")) / 2
    area = tech.rule("M1_d") / w / 2
    half = math.ceil(max(via, area) / step - 1e-9) * step
    strips = placed[0].strips
    room = (strips[1].center().x - strips[0].right) - tech.rule("M1_b")
    if half > room + 1e-9:
        raise error(f"a {w} um finger needs a drain strip of "
                    f"{2 * half:.3f} um, more than the {2 * room:.3f} um "
                    "between its sources")
    return tech.on_grid(half)


# ----------------------------------------------------------------------
# Mirror row
# ----------------------------------------------------------------------

STRAP = 0.40
BAR   = 0.28
RAIL  = 0.60
GAP   = 0.30

# A bar end stays this far from the centre of the shared source strip, so
# that the gate bar and the dummies' bar keep Metal1 space between them.
BAR_SETBACK = 0.11


@dataclass(frozen=True)
class MirrorRow:
    """Levels of a drawn mirror row, and the drains left for the caller."""

    strap:   tuple
    bar:     tuple
    gate:    tuple
    vss:     tuple
    outputs: list


def draw_mirror_row(cell, placed, w, half):
    """Sources to a VSS rail, gates to a Metal2 bus, dummies tied off.

    Units of role "input" are diode connected, and every other unit that is
    not a dummy gets its drains on Metal1 with a Via1 column, returned as
    (role, x1, x2) for the caller to take down on Metal2.
    """
    strap_y1 = w + tech.rule("Gat_c")
    strap_y2 = strap_y1 + STRAP
    bar_y1   = tech.on_grid((strap_y1 + strap_y2 - BAR) / 2)
    bar_y2   = bar_y1 + BAR
    vss_y2   = -GAP
    vss_y1   = vss_y2 - RAIL

    via  = (tech.rule("V1_a"), tech.rule("V1_b"))
    cont = (tech.rule("Cnt_a"), tech.rule("Cnt_b"))
    endcap = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))

    dummies = placed[0].role == "dummy"
    units   = [item for item in placed if item.role != "dummy"]
    left_x  = placed[0].left
    right_x = placed[-1].right
    main_x1 = units[0].strips[0].center().x
    main_x2 = units[-1].strips[-1].center().x
    if dummies:
        main_x1 += BAR_SETBACK
        main_x2 -= BAR_SETBACK
    else:
        main_x1 = units[0].gates[0].left
        main_x2 = units[-1].gates[-1].right

    # sources down to the VSS rail
    for item in placed:
        for index, strip in enumerate(item.strips):
            if item.role == "dummy" or index % 2 == 0:
                shapes.box(cell, "Metal1.drawing", strip.left, vss_y1, strip.right, 0)
    shapes.box(cell, "Metal1.drawing", left_x, vss_y1, right_x, vss_y2)

    # drains to Metal2, the input's up to the gate bus
    outputs = []
    for item in units:
        for strip in item.strips[1::2]:
            centre = strip.center().x
            x1, x2 = centre - half, centre + half
            shapes.box(cell, "Metal1.drawing", x1, 0, x2, w)
            cuts(cell, "Via1.drawing", x1, 0, x2, w, *via,
                 tech.rule("V1_c"), endcap)
            if item.role == "input":
                shapes.box(cell, "Metal2.drawing", x1, 0, x2, bar_y2)
            else:
                outputs.append((item.role, x1, x2))

    # gate strap, bar and bus over every unit
    gate_x1 = units[0].gates[0].left
    gate_x2 = units[-1].gates[-1].right
    shapes.box(cell, "GatPoly.drawing", gate_x1, strap_y1, gate_x2, strap_y2)
    cuts(cell, "Cont.drawing", max(gate_x1, main_x1), strap_y1,
         min(gate_x2, main_x2), strap_y2, *cont,
         tech.rule("Cnt_d"), tech.rule("Cnt_d"))
    shapes.box(cell, "Metal1.drawing", main_x1, bar_y1, main_x2, bar_y2)
    cuts(cell, "Via1.drawing", main_x1, bar_y1, main_x2, bar_y2, *via,
         endcap, tech.rule("V1_c"))
    shapes.box(cell, "Metal2.drawing", main_x1, bar_y1, main_x2, bar_y2)

    # dummy gates tied to their own strips, which run to the VSS rail
    for side, item in (("left", placed[0]), ("right", placed[-1])):
        if item.role != "dummy":
            continue
        strips, gates = item.strips, item.gates
        own = strips[:-1] if side == "left" else strips[1:]
        shared = strips[-1] if side == "left" else strips[0]
        if side == "left":
            bar_x1, bar_x2 = own[0].left, shared.center().x - BAR_SETBACK
            poly_x1, poly_x2 = own[0].left, gates[-1].right
        else:
            bar_x1, bar_x2 = shared.center().x + BAR_SETBACK, own[-1].right
            poly_x1, poly_x2 = gates[0].left, own[-1].right
        shapes.box(cell, "GatPoly.drawing", poly_x1, strap_y1, poly_x2, strap_y2)
        cuts(cell, "Cont.drawing", max(poly_x1, bar_x1), strap_y1,
             min(poly_x2, bar_x2), strap_y2, *cont,
             tech.rule("Cnt_d"), tech.rule("Cnt_d"))
        shapes.box(cell, "Metal1.drawing", bar_x1, bar_y1, bar_x2, bar_y2)
        for strip in own:
            shapes.box(cell, "Metal1.drawing", strip.left, w, strip.right, bar_y2)

    return MirrorRow(strap=(strap_y1, strap_y2),
                     bar=(bar_y1, bar_y2),
                     gate=(main_x1, bar_y1, main_x2, bar_y2),
                     vss=(left_x, vss_y1, right_x, vss_y2),
                     outputs=outputs)
