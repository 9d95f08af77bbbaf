# ======================================================================
# cc_pair.py             Common-centroid NMOS pair ABBA with dummies
# ======================================================================

from collections import Counter
from dataclasses import dataclass, field

import hdl21 as h

from areprim import tech
from areprim.view import plain_view
from areprim.draw import shapes
from areprim.primitives import mos_row, ptap_ring


class PairError(ValueError):
    """A pair record that can't be drawn."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PairRecord:
    w:       float
    l:       float
    fingers: int
    dummies: int

    def __post_init__(self):
        mos_row.check_finger(PairError, "", self.w, self.l, self.fingers)
        mos_row.check_count(PairError, "dummies", self.dummies, 1)


@dataclass(frozen=True)
class PairTestRecord:
    pair: PairRecord
    ring: ptap_ring.RingRecord = field(default_factory=ptap_ring.RingRecord)

    def __post_init__(self):
        if not isinstance(self.pair, PairRecord):
            raise PairError(f"pair must be a PairRecord, not {self.pair!r}")
        if not isinstance(self.ring, ptap_ring.RingRecord):
            raise PairError(f"ring must be a RingRecord, not {self.ring!r}")


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

PORTS   = ("DA", "DB", "GA", "GB", "S", "VSS")
PATTERN = ("A", "B", "B", "A")


def devices(record):
    """Every device as (role, total w, l, ng), left to right in the row."""
    unit  = (record.w * record.fingers, record.l, record.fingers)
    dummy = ("dummy", record.w * record.dummies, record.l, record.dummies)
    return [dummy] + [(role, *unit) for role in PATTERN] + [dummy]


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(record, name):
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Port())

    counts = Counter()
    for role, w, l, ng in devices(record):
        device = mos_row.kit_nmos(w, l, ng)
        if role == "dummy":
            instance = device(d=module.S, g=module.VSS, s=module.S, b=module.VSS)
        else:
            instance = device(d=getattr(module, f"D{role}"),
                              g=getattr(module, f"G{role}"),
                              s=module.S, b=module.VSS)
        setattr(module, f"{role.lower()}_{counts[role]}", instance)
        counts[role] += 1
    return module


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

BUS   = 0.30
RISER = 0.30


def _strap_span(item, side):
    """Poly strap of one device: over its gates, and a dummy's outer strips."""
    x1, x2 = item.gates[0].left, item.gates[-1].right
    if side == "left":
        x1 = item.strips[0].left
    elif side == "right":
        x2 = item.strips[-1].right
    return x1, x2


def draw(layout, record, name):
    """Draw the pair row into a new cell; return the cell and its rails."""
    cell   = layout.create_cell(name)
    placed = mos_row.place_row(layout, cell, devices(record))
    units  = [item for item in placed if item.role != "dummy"]
    w      = record.w
    half   = mos_row.drain_half_width(w, units, PairError)
    gap, rail = mos_row.GAP, mos_row.RAIL

    # levels above the row
    strap_y1 = w + tech.rule("Gat_c")
    strap_y2 = strap_y1 + mos_row.STRAP
    bar_y1   = tech.on_grid((strap_y1 + strap_y2 - mos_row.BAR) / 2)
    bar_y2   = bar_y1 + mos_row.BAR
    gb_y1    = bar_y2 + gap
    gb_y2    = gb_y1 + BUS
    ga_y1    = gb_y2 + gap
    ga_y2    = ga_y1 + BUS
    vss_y1   = ga_y2 + gap
    vss_y2   = vss_y1 + rail

    # levels below the row
    s_y2  = -gap
    s_y1  = s_y2 - rail
    db_y2 = s_y1 - gap
    db_y1 = db_y2 - BUS
    da_y2 = db_y1 - gap
    da_y1 = da_y2 - BUS

    buses = {"DA": (da_y1, da_y2), "DB": (db_y1, db_y2),
             "GA": (ga_y1, ga_y2), "GB": (gb_y1, gb_y2)}
    left_x  = placed[0].left
    right_x = placed[-1].right

    via1   = (tech.rule("V1_a"), tech.rule("V1_b"))
    via2   = (tech.rule("Vn_a"), tech.rule("Vn_b"))
    cont   = (tech.rule("Cnt_a"), tech.rule("Cnt_b"))
    endcap = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))

    # sources and dummies to S
    sources = set()
    for item in placed:
        for index, strip in enumerate(item.strips):
            if item.role == "dummy" or index % 2 == 0:
                sources.add((strip.left, strip.right))
    for x1, x2 in sorted(sources):
        shapes.box(cell, "Metal1.drawing", x1, s_y1, x2, 0)
    shapes.box(cell, "Metal1.drawing", left_x, s_y1, right_x, s_y2)

    # drains to their bus
    for item in units:
        bus_y1, bus_y2 = buses[f"D{item.role}"]
        for strip in item.strips[1::2]:
            centre = strip.center().x
            x1, x2 = centre - half, centre + half
            shapes.box(cell, "Metal1.drawing", x1, 0, x2, w)
            mos_row.cuts(cell, "Via1.drawing", x1, 0, x2, w, *via1,
                         tech.rule("V1_c"), endcap)
            shapes.box(cell, "Metal2.drawing", x1, da_y1, x2, w)
            mos_row.cuts(cell, "Via2.drawing", x1, bus_y1, x2, bus_y2, *via2,
                         tech.rule("Vn_c"), tech.rule("Vn_c1"))

    # gates to their bus
    for index, item in enumerate(placed):
        side = {0: "left", len(placed) - 1: "right"}.get(index)
        x1, x2 = _strap_span(item, side)
        shapes.box(cell, "GatPoly.drawing", x1, strap_y1, x2, strap_y2)
        mos_row.cuts(cell, "Cont.drawing", x1, strap_y1, x2, strap_y2, *cont,
                     tech.rule("Cnt_d"), tech.rule("Cnt_d"))
        shapes.box(cell, "Metal1.drawing", x1, bar_y1, x2, bar_y2)
        mos_row.cuts(cell, "Via1.drawing", x1, bar_y1, x2, bar_y2, *via1,
                     endcap, tech.rule("V1_c"))
        shapes.box(cell, "Metal2.drawing", x1, bar_y1, x2, bar_y2)

        centre = tech.on_grid((x1 + x2) / 2)
        riser_x1, riser_x2 = centre - RISER / 2, centre + RISER / 2
        if item.role == "dummy":
            shapes.box(cell, "Metal2.drawing", riser_x1, bar_y1, riser_x2, vss_y2)
            mos_row.cuts(cell, "Via1.drawing", riser_x1, vss_y1, riser_x2, vss_y2,
                         *via1, endcap, endcap)
        else:
            bus_y1, bus_y2 = buses[f"G{item.role}"]
            shapes.box(cell, "Metal2.drawing", riser_x1, bar_y1, riser_x2, ga_y2)
            mos_row.cuts(cell, "Via2.drawing", riser_x1, bus_y1, riser_x2, bus_y2,
                         *via2, tech.rule("Vn_c1"), tech.rule("Vn_c1"))

    # buses and VSS rail
    for port, (y1, y2) in buses.items():
        shapes.box(cell, "Metal3.drawing", left_x, y1, right_x, y2)
    shapes.box(cell, "Metal1.drawing", left_x, vss_y1, right_x, vss_y2)

    rails = {port: ("Metal3", (left_x, y1, right_x, y2))
             for port, (y1, y2) in buses.items()}
    rails["S"]   = ("Metal1", (left_x, s_y1, right_x, s_y2))
    rails["VSS"] = ("Metal1", (left_x, vss_y1, right_x, vss_y2))
    return cell, rails


def make(name, record):
    """The cc pair alone, its ports labelled."""
    return plain_view(name, record, draw, schematic)


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def make_test(name, record):
    """The cc pair inside a p-tap ring, its ports labelled in the top cell."""
    return ptap_ring.ringed_view(name, record.pair, record.ring, draw, schematic,
                                 "pair")


TEST_RECORD = PairTestRecord(
    pair=PairRecord(w=2.0, l=0.5, fingers=2, dummies=1),
)
