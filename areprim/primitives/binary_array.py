# ======================================================================
# binary_array.py        Binary-weighted NMOS mirror array with switches
# ======================================================================

import math
from collections import Counter
from dataclasses import dataclass, field

import hdl21 as h

from areprim import tech
from areprim.view import plain_view
from areprim.draw import pcells, shapes
from areprim.primitives import mos_row, ptap_ring


class ArrayError(ValueError):
    """An array record that can't be drawn."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

BITS = 4


@dataclass(frozen=True)
class ArrayRecord:
    w:              float
    l:              float
    fingers:        int
    reference:      int
    dummies:        int
    switch_w:       float
    switch_l:       float
    switch_fingers: int

    def __post_init__(self):
        mos_row.check_finger(ArrayError, "", self.w, self.l, self.fingers)
        mos_row.check_count(ArrayError, "reference", self.reference, 1)
        mos_row.check_count(ArrayError, "dummies", self.dummies, 1)
        mos_row.check_finger(ArrayError, "switch_", self.switch_w,
                             self.switch_l, self.switch_fingers)


@dataclass(frozen=True)
class ArrayTestRecord:
    array: ArrayRecord
    ring:  ptap_ring.RingRecord = field(default_factory=ptap_ring.RingRecord)

    def __post_init__(self):
        if not isinstance(self.array, ArrayRecord):
            raise ArrayError(f"array must be an ArrayRecord, not {self.array!r}")
        if not isinstance(self.ring, ptap_ring.RingRecord):
            raise ArrayError(f"ring must be a RingRecord, not {self.ring!r}")


# ----------------------------------------------------------------------
# Pattern and devices
# ----------------------------------------------------------------------

PORTS = ("IIN", "IOUT", "B0", "B1", "B2", "B3", "VSS")

# Left half of the row, mirrored about the centre. The reference units
# sit next to the centre, and bit 0 on it.
HALF = (3, 2, 3, 1, 3, 2, 3)


def pattern(record):
    """Slots left to right: a bit number, or "R" for a reference unit.

    With an odd reference count the centre holds bit 0 and one reference
    unit side by side, so both lie half a unit off the centre.
    """
    left = list(HALF) + ["R"] * (record.reference // 2)
    middle = [0] if record.reference % 2 == 0 else [0, "R"]
    return left + middle + left[::-1]


def devices(record):
    """Mirror row as (role, total w, l, ng): dummy, units, dummy."""
    unit  = (record.w * record.fingers, record.l, record.fingers)
    dummy = ("dummy", record.w * record.dummies, record.l, record.dummies)
    roles = ["input" if slot == "R" else f"bit{slot}" for slot in pattern(record)]
    return [dummy] + [(role, *unit) for role in roles] + [dummy]


def switch_device(record):
    return (record.switch_w * record.switch_fingers, record.switch_l,
            record.switch_fingers)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(record, name):
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Port())
    bits = []
    for bit in range(BITS):
        bits.append(h.Signal(name=f"bit{bit}"))
        setattr(module, f"bit{bit}", bits[-1])

    counts = Counter()
    for role, w, l, ng in devices(record):
        device = mos_row.kit_nmos(w, l, ng)
        if role == "dummy":
            instance = device(d=module.VSS, g=module.VSS, s=module.VSS, b=module.VSS)
            key = "dummy"
        elif role == "input":
            instance = device(d=module.IIN, g=module.IIN, s=module.VSS, b=module.VSS)
            key = "ref"
        else:
            bit = int(role[3:])
            instance = device(d=bits[bit], g=module.IIN, s=module.VSS, b=module.VSS)
            key = f"unit{bit}"
        setattr(module, f"{key}_{counts[key]}", instance)
        counts[key] += 1

    # one switch per bit unit
    switch = mos_row.kit_nmos(*switch_device(record))
    for slot in pattern(record):
        if slot == "R":
            continue
        key = f"switch{slot}"
        instance = switch(d=module.IOUT, g=getattr(module, f"B{slot}"),
                          s=bits[slot], b=module.VSS)
        setattr(module, f"{key}_{counts[key]}", instance)
        counts[key] += 1
    return module


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

BUS   = 0.30
RISER = 0.30


def _switch_half_width(record, item):
    """Half width of a switch strip, whose neighbours all carry Via1 too."""
    step  = tech.grid()
    via   = (tech.rule("V1_a") + 2 * tech.rule("V1_c")) / 2
    area  = tech.rule("M1_d") / record.switch_w / 2
    half  = tech.on_grid(math.ceil(max(via, area) / step - 1e-9) * step)
    pitch = item.strips[1].center().x - item.strips[0].center().x
    space = max(tech.rule("M1_b"), tech.rule("Mn_b"))
    if pitch - 2 * half < space - 1e-9:
        raise ArrayError(f"switch strips {pitch:.3f} um apart leave no "
                         f"{space} um between their {2 * half:.3f} um risers")
    return half


def _check_risers(risers):
    """Vertical Metal2 of different nets, or apart on one net, keep Mn_b."""
    space = tech.rule("Mn_b")
    for index, (net, x1, y1, x2, y2) in enumerate(risers):
        for other, ox1, oy1, ox2, oy2 in risers[index + 1:]:
            if y2 <= oy1 or oy2 <= y1:
                continue
            apart = max(ox1 - x2, x1 - ox2)
            if net == other and apart <= 0:
                continue
            if apart < space - 1e-9:
                raise ArrayError(f"Metal2 of {net} at {x1:.3f} um and of {other} "
                                 f"at {ox1:.3f} um are {apart:.3f} um apart")


def draw(layout, record, name):
    """Draw the array into a new cell; return the cell and its rails."""
    cell   = layout.create_cell(name)
    placed = mos_row.place_row(layout, cell, devices(record))
    units  = [item for item in placed if item.role != "dummy"]
    w      = record.w
    half   = mos_row.drain_half_width(w, units, ArrayError)
    row    = mos_row.draw_mirror_row(cell, placed, w, half)
    gap    = mos_row.GAP

    via1   = (tech.rule("V1_a"), tech.rule("V1_b"))
    via2   = (tech.rule("Vn_a"), tech.rule("Vn_b"))
    cont   = (tech.rule("Cnt_a"), tech.rule("Cnt_b"))
    endcap = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))

    # bit and output buses
    left_x, vss_y1, right_x, vss_y2 = row.vss
    buses = {}
    top = vss_y1 - gap
    for bit in range(BITS):
        buses[f"bit{bit}"] = (top - BUS, top)
        top -= BUS + gap
    iout_y1, iout_y2 = top - BUS, top

    # switch row and select buses
    switch_w, switch_l, switch_ng = switch_device(record)
    switch_y   = tech.on_grid(iout_y1 - gap - record.switch_w)
    strap_y2   = switch_y - tech.rule("Gat_c")
    strap_y1   = strap_y2 - mos_row.STRAP
    bar_y1     = tech.on_grid((strap_y1 + strap_y2 - mos_row.BAR) / 2)
    bar_y2     = bar_y1 + mos_row.BAR
    selects = {}
    top = bar_y1 - gap
    for bit in range(BITS):
        selects[f"B{bit}"] = (top - BUS, top)
        top -= BUS + gap

    # one switch under each unit
    probe = pcells.device(layout, "nmos", w=mos_row.um(switch_w),
                          l=mos_row.um(switch_l), ng=str(switch_ng))
    strips, gates = mos_row.finger_geometry(probe)
    offset = (strips[0].center().x + strips[-1].center().x) / 2
    width  = probe.dbbox().width()
    pitch  = units[1].strips[0].left - units[0].strips[0].left
    if width + tech.rule("Act_b") > pitch + 1e-9:
        raise ArrayError(f"a switch {width:.3f} um wide does not fit under a "
                         f"mirror unit of {pitch:.3f} um pitch")
    switches = []
    for item in units:
        if item.role == "input":
            continue
        x = tech.on_grid(item.centre - offset)
        switches.append(mos_row.place(layout, cell, item.role, switch_w, switch_l,
                                      switch_ng, x, switch_y))
    switch_half = _switch_half_width(record, switches[0])

    # mirror drains to bit buses
    risers = []
    for role, x1, x2 in row.outputs:
        bus_y1, bus_y2 = buses[role]
        shapes.box(cell, "Metal2.drawing", x1, bus_y1, x2, w)
        mos_row.cuts(cell, "Via2.drawing", x1, bus_y1, x2, bus_y2, *via2,
                     tech.rule("Vn_c"), tech.rule("Vn_c1"))
        risers.append((role, x1, bus_y1, x2, w))

    # switch strips to their buses
    top_y = switch_y + record.switch_w
    for item in switches:
        for index, strip in enumerate(item.strips):
            centre = strip.center().x
            x1, x2 = centre - switch_half, centre + switch_half
            net = "IOUT" if index % 2 == 0 else item.role
            bus_y1, bus_y2 = (iout_y1, iout_y2) if net == "IOUT" else buses[net]
            shapes.box(cell, "Metal1.drawing", x1, switch_y, x2, top_y)
            mos_row.cuts(cell, "Via1.drawing", x1, switch_y, x2, top_y, *via1,
                         tech.rule("V1_c"), endcap)
            shapes.box(cell, "Metal2.drawing", x1, switch_y, x2, bus_y2)
            mos_row.cuts(cell, "Via2.drawing", x1, bus_y1, x2, bus_y2, *via2,
                         tech.rule("Vn_c"), tech.rule("Vn_c1"))
            risers.append((net, x1, switch_y, x2, bus_y2))
    _check_risers(risers)

    # switch gates to select buses
    for item in switches:
        x1, x2 = item.gates[0].left, item.gates[-1].right
        shapes.box(cell, "GatPoly.drawing", x1, strap_y1, x2, strap_y2)
        mos_row.cuts(cell, "Cont.drawing", x1, strap_y1, x2, strap_y2, *cont,
                     tech.rule("Cnt_d"), tech.rule("Cnt_d"))
        shapes.box(cell, "Metal1.drawing", x1, bar_y1, x2, bar_y2)
        mos_row.cuts(cell, "Via1.drawing", x1, bar_y1, x2, bar_y2, *via1,
                     endcap, tech.rule("V1_c"))
        shapes.box(cell, "Metal2.drawing", x1, bar_y1, x2, bar_y2)

        bus_y1, bus_y2 = selects[f"B{item.role[3:]}"]
        centre = tech.on_grid((x1 + x2) / 2)
        stub_x1, stub_x2 = centre - RISER / 2, centre + RISER / 2
        shapes.box(cell, "Metal2.drawing", stub_x1, bus_y1, stub_x2, bar_y2)
        mos_row.cuts(cell, "Via2.drawing", stub_x1, bus_y1, stub_x2, bus_y2,
                     *via2, tech.rule("Vn_c1"), tech.rule("Vn_c1"))

    # buses over the whole row
    for y1, y2 in [*buses.values(), (iout_y1, iout_y2), *selects.values()]:
        shapes.box(cell, "Metal3.drawing", left_x, y1, right_x, y2)

    rails = {
        "IIN":  ("Metal2", row.gate),
        "IOUT": ("Metal3", (left_x, iout_y1, right_x, iout_y2)),
    }
    for port, (y1, y2) in selects.items():
        rails[port] = ("Metal3", (left_x, y1, right_x, y2))
    rails["VSS"] = ("Metal1", row.vss)
    return cell, rails


def make(name, record):
    """The binary array alone, its ports labelled."""
    return plain_view(name, record, draw, schematic)


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def make_test(name, record):
    """The binary array inside a p-tap ring, its ports labelled in the top cell."""
    return ptap_ring.ringed_view(name, record.array, record.ring, draw, schematic,
                                 "array")


TEST_RECORD = ArrayTestRecord(
    array=ArrayRecord(w=1.0, l=1.0, fingers=2, reference=2, dummies=1,
                      switch_w=1.0, switch_l=0.13, switch_fingers=2),
)
