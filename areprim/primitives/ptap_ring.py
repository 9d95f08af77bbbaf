# ======================================================================
# ptap_ring.py           Closed p+ substrate ring tied to VSS
# ======================================================================

from dataclasses import dataclass
from numbers import Real

import klayout.db as db

from areprim import tech
from areprim.draw import pcells, shapes
from areprim.view import CellView


class RingError(ValueError):
    """A ring record is unusable, or a drawn ring is open."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class RingRecord:
    width: float = 0.6

    def __post_init__(self):
        if isinstance(self.width, bool) or not isinstance(self.width, Real):
            raise RingError(f"ring width must be a number, not {self.width!r}")
        least = minimum_width()
        if not self.width >= least:
            raise RingError(f"ring width {self.width} um is under {least} um")
        if abs(tech.on_grid(self.width) - self.width) > 1e-9:
            raise RingError(f"ring width {self.width} um is off the grid")


def minimum_width():
    """One contact with its Activ enclosure on both sides."""
    return tech.on_grid(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))


def clearance():
    """Space from the enclosed box to the ring's Activ and Metal1."""
    implant = max(tech.rule("pSD_d"), tech.rule("pSD_j"))
    return tech.on_grid(max(implant + tech.rule("pSD_c1"),
                            tech.rule("Act_b"), tech.rule("M1_e")))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def frame(cell, label, outer, inner):
    region = db.Region(dbox(cell, outer)) - db.Region(dbox(cell, inner))
    cell.shapes(shapes.layer_index(cell.layout(), label)).insert(region)


def dbox(cell, box):
    x1, y1, x2, y2 = box
    return db.Box(shapes.dbu(x1), shapes.dbu(y1), shapes.dbu(x2), shapes.dbu(y2))


def edges(inner, record):
    """Inner and outer edges of the ring's Activ around an enclosed box."""
    inner = tuple(tech.on_grid(value) for value in inner)
    hole  = grow(inner, clearance())
    outer = grow(hole, record.width)
    return hole, outer


def draw(cell, inner, record):
    """Draw the ring around inner (x1, y1, x2, y2 in um); return its edges."""
    hole, outer = edges(inner, record)
    implant = tech.rule("pSD_c1")

    # diffusion, implant and metal
    frame(cell, "Activ.drawing",  outer, hole)
    frame(cell, "Metal1.drawing", outer, hole)
    frame(cell, "pSD.drawing", grow(outer, implant), grow(hole, -implant))

    contacts(cell, outer, hole)
    return hole, outer


def contacts(cell, outer, hole):
    """Contacts of a ring, rows across the corners and columns between them."""
    size   = tech.rule("Cnt_a")
    space  = tech.rule("Cnt_b1")
    margin = tech.rule("Cnt_c")
    x1, y1, x2, y2 = outer
    hole_x1, hole_y1, hole_x2, hole_y2 = hole
    for box in ((x1, y1, x2, hole_y1),
                (x1, hole_y2, x2, y2),
                (x1, hole_y1 + space, hole_x1, hole_y2 - space),
                (hole_x2, hole_y1 + space, x2, hole_y2 - space)):
        shapes.cut_array(cell, "Cont.drawing", *box, size, space, margin)


def enclose(top, core, record, name, inner=None):
    """Place a core cell in top inside a ring cell of its own; return the ring's edges.

    The enclosed box is the core's extent unless inner is given.
    """
    layout = top.layout()
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    if inner is None:
        extent = core.dbbox()
        inner = (extent.left, extent.bottom, extent.right, extent.top)
    ring = layout.create_cell(name)
    hole, outer = draw(ring, inner, record)
    check_closed(ring, inner)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    return hole, outer


def join_rail(top, hole, rail):
    """A Metal1 rail of the core carried out to the ring on both sides."""
    x1, y1, x2, y2 = rail
    shapes.box(top, "Metal1.drawing", hole[0], y1, x1, y2)
    shapes.box(top, "Metal1.drawing", x2, y1, hole[2], y2)


def ringed_view(name, core_record, ring_record, draw, schematic, part):
    """A MOS primitive inside a p-tap ring, its VSS rail joined to the ring."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)
    core, rails = draw(layout, core_record, f"{name}_{part}")
    hole, outer = enclose(top, core, ring_record, f"{name}_ring")
    join_rail(top, hole, rails["VSS"][1])
    shapes.pins(top, rails)
    return CellView(name, layout, top, schematic(core_record, name))


def tap(cell, x1, y1, x2, y2):
    """A solid p+ tap over a box: Activ, pSD, contacts and Metal1."""
    implant = tech.rule("pSD_c1")
    shapes.box(cell, "Activ.drawing", x1, y1, x2, y2)
    shapes.box(cell, "pSD.drawing", x1 - implant, y1 - implant,
               x2 + implant, y2 + implant)
    shapes.cut_array(cell, "Cont.drawing", x1, y1, x2, y2, tech.rule("Cnt_a"),
                     tech.rule("Cnt_b1"), tech.rule("Cnt_c"))
    shapes.box(cell, "Metal1.drawing", x1, y1, x2, y2)


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

RING_LAYERS = ("Activ.drawing", "pSD.drawing", "Metal1.drawing")


def check_closed(cell, inner, layers=RING_LAYERS):
    """Raise RingError unless every ring layer closes around inner.

    Each layer of the ring cell, merged, must hold a hole that covers the
    enclosed box, and every side must carry contacts.
    """
    layout = cell.layout()
    target = db.Region(dbox(cell, inner))
    for label in layers:
        number, datatype = tech.layer(label)
        index = layout.find_layer(number, datatype)
        if index is None:
            raise RingError(f"ring has no {label}")
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            raise RingError(f"ring has no {label}")
        if not (target - region.holes()).is_empty():
            raise RingError(f"{label} of the ring is open")

    number, datatype = tech.layer("Cont.drawing")
    index = layout.find_layer(number, datatype)
    if index is None:
        raise RingError("ring has no contacts")
    cuts = db.Region(cell.begin_shapes_rec(index))
    box = dbox(cell, inner)
    x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
    far = 10 ** 9
    sides = {
        "left":   db.Box(-far, y1, x1, y2),
        "right":  db.Box(x2, y1, far, y2),
        "bottom": db.Box(x1, -far, x2, y1),
        "top":    db.Box(x1, y2, x2, far),
    }
    for side, area in sides.items():
        if (cuts & db.Region(area)).is_empty():
            raise RingError(f"ring has no contacts on its {side} side")
