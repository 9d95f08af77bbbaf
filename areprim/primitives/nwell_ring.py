# ======================================================================
# nwell_ring.py          Closed n+ ring in NWell tied to VDD
# ======================================================================

import math
from dataclasses import dataclass, field
from decimal import Decimal
from numbers import Real

import hdl21 as h
import ihp_hdl21
import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit

from areprim import tech
from areprim.view import CellView
from areprim.draw import pcells, shapes
from areprim.primitives import ptap_ring
from areprim.primitives.ptap_ring import RingError, contacts, frame, grow


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class RingRecord:
    width:  float = 0.6
    filled: bool  = False

    def __post_init__(self):
        if isinstance(self.width, bool) or not isinstance(self.width, Real):
            raise RingError(f"ring width must be a number, not {self.width!r}")
        least = ptap_ring.minimum_width()
        if not self.width >= least:
            raise RingError(f"ring width {self.width} um is under {least} um")
        if abs(tech.on_grid(self.width) - self.width) > 1e-9:
            raise RingError(f"ring width {self.width} um is off the grid")
        if not isinstance(self.filled, bool):
            raise RingError(f"filled must be True or False, not {self.filled!r}")


def clearance(record):
    """Space from the enclosed box to the ring's Activ and Metal1.

    A band keeps its NWell NW.d from N+ Activ and NW.f from p+ ties in the
    box, and encloses the ring's Activ by NW.e. A filled well holds the
    box's own devices, so only Activ and wide Metal1 spacing remain.
    """
    inside = max(tech.rule("Act_b"), tech.rule("M1_e"), tech.rule("pSD_d1"))
    if record.filled:
        return tech.on_grid(inside)
    band = max(tech.rule("NW_d"), tech.rule("NW_f")) + tech.rule("NW_e")
    return tech.on_grid(max(inside, band))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def edges(inner, record):
    """Inner and outer edges of the ring's Activ around an enclosed box."""
    inner = tuple(tech.on_grid(value) for value in inner)
    hole  = grow(inner, clearance(record))
    outer = grow(hole, record.width)
    return hole, outer


def draw(cell, inner, record):
    """Draw the ring around inner (x1, y1, x2, y2 in um); return its edges.

    No nBuLay is drawn. The kit's deck derives it under every NWell wider
    than 3 um (nBuLayGen), and a drawn band would hold unrelated p+ ties,
    such as a p-tap ring inside the band, 0.5 um away by NBL.f.
    """
    hole, outer = edges(inner, record)
    enclosure = tech.rule("NW_e")

    # diffusion and metal
    frame(cell, "Activ.drawing",  outer, hole)
    frame(cell, "Metal1.drawing", outer, hole)

    # well, a band under the ring or the whole area
    if record.filled:
        shapes.box(cell, "NWell.drawing", *grow(outer, enclosure))
    else:
        frame(cell, "NWell.drawing", grow(outer, enclosure), grow(hole, -enclosure))

    contacts(cell, outer, hole)
    return hole, outer


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

RING_LAYERS = ("Activ.drawing", "Metal1.drawing")


def _region(cell, label):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(label))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_closed(cell, inner):
    """Raise RingError unless the ring closes around inner as an n+ tie.

    Activ and Metal1 must each hold a hole that covers the enclosed box,
    every side must carry contacts, NWell must enclose the whole Activ
    ring by NW.e, and no pSD may lie on it.
    """
    ptap_ring.check_closed(cell, inner, layers=RING_LAYERS)

    activ = _region(cell, "Activ.drawing")
    well  = _region(cell, "NWell.drawing")
    if well.is_empty():
        raise RingError("ring has no NWell.drawing")
    step = shapes.dbu(tech.rule("NW_e"))
    if not (activ.sized(step) - well).is_empty():
        raise RingError("NWell of the ring is open or encloses its Activ by "
                        f"less than {tech.rule('NW_e')} um")
    if not (activ & _region(cell, "pSD.drawing")).is_empty():
        raise RingError("pSD lies on the ring's Activ")


# ----------------------------------------------------------------------
# Test cell: one PMOS in a filled ring
# ----------------------------------------------------------------------

# The kit's PCell draws no contacts on a finger under 0.3 um that is not
# a whole number of 10 nm.
CONTACT_FREE_WIDTH = 0.30
FINE_STEP          = 0.01


@dataclass(frozen=True)
class RingTestRecord:
    w:    float
    l:    float
    ring: RingRecord = field(default_factory=lambda: RingRecord(filled=True))

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real):
                raise RingError(f"{name} must be a length in um, not {value!r}")
            if not math.isfinite(value):
                raise RingError(f"{name} = {value} is not a length")
            if abs(tech.on_grid(value) - value) > 1e-9:
                raise RingError(f"{name} = {value} um is off the grid")
        if self.w < tech.rule("Act_a") - 1e-9:
            raise RingError(f"width {self.w} um is under {tech.rule('Act_a')} um")
        steps = self.w / FINE_STEP
        if self.w < CONTACT_FREE_WIDTH - 1e-9 and abs(steps - round(steps)) > 1e-6:
            raise RingError(f"width {self.w} um under {CONTACT_FREE_WIDTH} um "
                            f"must be a multiple of {FINE_STEP} um")
        if self.l < tech.rule("Gat_a") - 1e-9:
            raise RingError(f"length {self.l} um is under {tech.rule('Gat_a')} um")
        if not isinstance(self.ring, RingRecord):
            raise RingError(f"ring must be a RingRecord, not {self.ring!r}")
        if not self.ring.filled:
            raise RingError("the PMOS needs a filled ring, whose well it shares")


def _um(value):
    return f"{round(value, 4):g}u"


def _micro(value):
    return Decimal(f"{round(value, 4):g}") * µ


def schematic(record, name):
    """The PMOS, its bulk on VDD, because the ring is a wire in LVS."""
    module = h.Module(name=name)
    module.VDD = h.Port()
    module.G   = h.Port()
    module.D   = h.Port()
    params = ihp_hdl21.IhpMosParams(w=_micro(record.w), l=_micro(record.l), ng=1, m=1)
    module.pmos_0 = kit.LV_PMOS(params)(d=module.D, g=module.G, s=module.VDD,
                                        b=module.VDD)
    return module


def _boxes(cell, label):
    """Merged boxes of one layer of a cell, left to right."""
    region = _region(cell, label)
    found = [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]
    return sorted(found, key=lambda item: item.left)


def draw_device(layout, record, name):
    """The PMOS with its gate pad; return the cell and its rails."""
    cell   = layout.create_cell(name)
    device = pcells.device(layout, "pmos", w=_um(record.w), l=_um(record.l), ng="1")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    strips = _boxes(device, "Metal1.drawing")
    gates  = _boxes(device, "GatPoly.drawing")
    if len(strips) != 2 or len(gates) != 1:
        raise RingError(f"unexpected pmos geometry: {len(strips)} strips, "
                        f"{len(gates)} gates")
    source, drain = strips
    gate = gates[0]

    # gate pad above the strips, far enough for wide Metal1 spacing
    side   = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_d")
    width  = max(gate.width(), side)
    centre = gate.center().x
    pad_x1 = tech.on_grid(centre - width / 2)
    pad_x2 = tech.on_grid(pad_x1 + width)
    pad_y1 = tech.on_grid(max(gate.top, source.top + tech.rule("M1_e")))
    pad_y2 = tech.on_grid(pad_y1 + side)
    shapes.box(cell, "GatPoly.drawing", gate.left, gate.top, gate.right, pad_y2)
    shapes.box(cell, "GatPoly.drawing", pad_x1, pad_y1, pad_x2, pad_y2)
    shapes.cut_array(cell, "Cont.drawing", pad_x1, pad_y1, pad_x2, pad_y2,
                     tech.rule("Cnt_a"), tech.rule("Cnt_b"), tech.rule("Cnt_d"))
    shapes.box(cell, "Metal1.drawing", pad_x1, pad_y1, pad_x2, pad_y2)

    rails = {
        "S": ("Metal1", (source.left, source.bottom, source.right, source.top)),
        "D": ("Metal1", (drain.left, drain.bottom, drain.right, drain.top)),
        "G": ("Metal1", (pad_x1, pad_y1, pad_x2, pad_y2)),
    }
    return cell, rails


def make(name, record):
    """The PMOS inside a filled n-well ring, its ports labelled."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)

    core, rails = draw_device(layout, record, f"{name}_pmos")
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    inner = core.dbbox()
    inner = (inner.left, inner.bottom, inner.right, inner.top)

    ring = layout.create_cell(f"{name}_ring")
    hole, outer = draw(ring, inner, record.ring)
    check_closed(ring, inner)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))

    # source down to the ring's Metal1, so that it is not fed through the well
    metal, (x1, y1, x2, y2) = rails.pop("S")
    shapes.box(top, "Metal1.drawing", x1, (outer[1] + hole[1]) / 2, x2, y1)

    rails["VDD"] = ("Metal1", (outer[0], outer[1], outer[2], hole[1]))
    shapes.pins(top, rails)
    return CellView(name, layout, top, schematic(record, name))


def make_test(name, record):
    """The test cell is the PMOS in its ring, as make draws it."""
    return make(name, record)


TEST_RECORD = RingTestRecord(w=2.0, l=0.5)
