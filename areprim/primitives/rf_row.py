# ======================================================================
# rf_row.py              RF NMOS row, gates strapped at both ends
# ======================================================================

import math
from dataclasses import dataclass, field
from numbers import Integral, Real

import hdl21 as h
import klayout.db as db

from areprim import tech
from areprim.view import CellView, plain_view
from areprim.draw import pcells, shapes
from areprim.primitives import mos_row, ptap_ring


class RfRowError(ValueError):
    """An RF row that can't be drawn, or wiring short of its current."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class RfRowRecord:
    w:             float
    l:             float
    fingers:       int
    dummy_fingers: int = 1

    def __post_init__(self):
        mos_row.check_finger(RfRowError, "", self.w, self.l, self.fingers)
        mos_row.check_count(RfRowError, "dummy_fingers", self.dummy_fingers, 1)


@dataclass(frozen=True)
class RfRowTestRecord:
    row:  RfRowRecord
    ring: ptap_ring.RingRecord = field(default_factory=ptap_ring.RingRecord)

    def __post_init__(self):
        if not isinstance(self.row, RfRowRecord):
            raise RfRowError(f"row must be an RfRowRecord, not {self.row!r}")
        if not isinstance(self.ring, ptap_ring.RingRecord):
            raise RfRowError(f"ring must be a RingRecord, not {self.ring!r}")


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

PORTS = ("D", "G", "S", "VSS")


def devices(record):
    """Every device as (role, total w, l, ng), left to right in the row."""
    main  = ("main", record.w * record.fingers, record.l, record.fingers)
    dummy = ("dummy", record.w * record.dummy_fingers, record.l, record.dummy_fingers)
    return [dummy, main, dummy]


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(record, name):
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Port())

    counts = {"main": 0, "dummy": 0}
    for role, w, l, ng in devices(record):
        device = mos_row.kit_nmos(w, l, ng)
        if role == "main":
            instance = device(d=module.D, g=module.G, s=module.S, b=module.VSS)
        else:
            instance = device(d=module.S, g=module.S, s=module.S, b=module.VSS)
        setattr(module, f"{role}_{counts[role]}", instance)
        counts[role] += 1
    return module


# ----------------------------------------------------------------------
# Current density
# ----------------------------------------------------------------------

# The most drain current of the LNA's input device or cascode, in mA
CURRENT = 6.0


@dataclass(frozen=True)
class MetalLimit:
    """Electromigration limit of one metal, at 105 C over 11 years.

    A line up to the narrow width carries a fixed current, a wider line a
    current in proportion to its width.
    """

    least:   str       # rule key of the least width
    narrow:  float     # um
    fixed:   float     # mA
    density: float     # mA per um


METAL_LIMITS = {
    "Metal1":    MetalLimit("M1_a",  0.36, 0.36,  1.0),
    "Metal2":    MetalLimit("Mn_a",  0.30, 0.60,  2.0),
    "Metal3":    MetalLimit("Mn_a",  0.30, 0.60,  2.0),
    "Metal4":    MetalLimit("Mn_a",  0.30, 0.60,  2.0),
    "Metal5":    MetalLimit("Mn_a",  0.30, 0.60,  2.0),
    "TopMetal1": MetalLimit("TM1_a", 0.0,  0.0,  15.0),
    "TopMetal2": MetalLimit("TM2_a", 0.0,  0.0,  16.0),
}

# mA per cut
CUT_LIMITS = {
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}


def _current(value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise RfRowError(f"current must be a number in mA, not {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise RfRowError(f"current = {value} mA is not a positive current")
    return float(value)


def metal_current(metal, width):
    """Most current in mA along a line of a metal and width; 0 under its least width."""
    if metal not in METAL_LIMITS:
        raise RfRowError(f"no current limit for {metal!r}")
    if isinstance(width, bool) or not isinstance(width, Real):
        raise RfRowError(f"{metal} width must be a number in um, not {width!r}")
    if not (math.isfinite(width) and width > 0):
        raise RfRowError(f"{metal} width = {width} um is not a width")
    limit = METAL_LIMITS[metal]
    if width < tech.rule(limit.least) - 1e-9:
        return 0.0
    if width <= limit.narrow + 1e-9:
        return limit.fixed
    return limit.density * width


def cut_current(cut, count):
    """Most current in mA through a number of cuts of one via level."""
    if cut not in CUT_LIMITS:
        raise RfRowError(f"no current limit for {cut!r}")
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 0:
        raise RfRowError(f"{cut} count must be a whole number, not {count!r}")
    return CUT_LIMITS[cut] * count


def stack_levels(bottom, top):
    """Metals and via levels of a via stack from bottom to top."""
    for metal in (bottom, top):
        if metal not in shapes.METALS:
            raise RfRowError(f"unknown metal {metal!r}")
    low, high = shapes.METALS.index(bottom), shapes.METALS.index(top)
    if high <= low:
        raise RfRowError(f"no via stack from {bottom} to {top}")
    metals = shapes.METALS[low:high + 1]
    cuts   = [shapes.VIAS[level][0] for level in range(low, high)]
    return metals, cuts


def shortfalls(current, bottom, top, widths, cuts):
    """Every level of a via stack that can't carry a current, as sentences.

    widths gives each metal's width across the current in um, and cuts each
    via level's count. A level missing from either, or one not in the
    stack, is an error.
    """
    current = _current(current)
    metals, levels = stack_levels(bottom, top)
    for given, wanted, noun in ((widths, metals, "widths"), (cuts, levels, "cuts")):
        if not isinstance(given, dict):
            raise RfRowError(f"{noun} must map a level to a number, not {given!r}")
        missing = [level for level in wanted if level not in given]
        extra   = [level for level in given if level not in wanted]
        if missing:
            raise RfRowError(f"{noun} lack {', '.join(missing)}")
        if extra:
            raise RfRowError(f"{noun} of {', '.join(map(str, extra))} are not in "
                             f"the stack from {bottom} to {top}")

    found = []
    for metal in metals:
        carried = metal_current(metal, widths[metal])
        if carried < current - 1e-9:
            found.append(f"{metal} of {widths[metal]:g} um carries {carried:.3f} mA, "
                         f"under {current:g} mA")
    for cut in levels:
        carried = cut_current(cut, cuts[cut])
        if carried < current - 1e-9:
            found.append(f"{cuts[cut]} {cut} cuts carry {carried:.3f} mA, "
                         f"under {current:g} mA")
    return found


def check_stack(current, bottom, top, widths, cuts):
    found = shortfalls(current, bottom, top, widths, cuts)
    if found:
        raise RfRowError("; ".join(found))


def least_width(metal, current):
    """Least width on the grid of a metal line that carries a current."""
    current = _current(current)
    if metal not in METAL_LIMITS:
        raise RfRowError(f"no current limit for {metal!r}")
    limit = METAL_LIMITS[metal]
    least = tech.rule(limit.least)
    if current <= limit.fixed + 1e-9:
        return least
    step = tech.grid()
    need = max(math.ceil(current / limit.density / step - 1e-9) * step,
               limit.narrow + step)
    return tech.on_grid(max(least, need))


def bus_height(current, metals):
    """Height of a bus whose every metal carries a current along it."""
    if not metals:
        raise RfRowError("a bus needs at least one metal")
    return max(least_width(metal, current) for metal in metals)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

# The poly strap is taller than the mirror's so that it holds a wider
# Metal1 bar, whose resistance along the row adds to the gate's.
STRAP = 0.60
BAR   = 0.48
GAP   = 0.30
PAD   = 3.00

# Share of a finger's length over which a strip holds its vias
VIA_REACH = 0.4

BUS_BOTTOM = "Metal2"
BUS_TOP    = "TopMetal1"


def cut_counts(cell, bottom, top, box):
    """Cuts of each via level of a stack that lie inside a box in um."""
    layout = cell.layout()
    area = db.Region(db.DBox(*box).to_itype(layout.dbu))
    counts = {}
    for cut in stack_levels(bottom, top)[1]:
        index = layout.find_layer(*tech.layer(f"{cut}.drawing"))
        found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        counts[cut] = found.inside(area).count()
    return counts


def check_bus(cell, box):
    """Raise RfRowError unless a drawn bus carries CURRENT on every level."""
    height = box[3] - box[1]
    widths = {metal: height for metal in stack_levels(BUS_BOTTOM, BUS_TOP)[0]}
    check_stack(CURRENT, BUS_BOTTOM, BUS_TOP, widths,
                cut_counts(cell, BUS_BOTTOM, BUS_TOP, box))


def strip_current(record):
    """Current in mA of a strip between two fingers."""
    return 2 * CURRENT / record.fingers


def _strips(placed):
    """Net of every source and drain strip by its centre, left to right."""
    found = {}
    for item in placed:
        for index, strip in enumerate(item.strips):
            drain = item.role == "main" and index % 2 == 1
            found[tech.on_grid(strip.center().x)] = "D" if drain else "S"
    return dict(sorted(found.items()))


def draw(layout, record, name):
    """Draw the RF row into a new cell; return the cell and its rails."""
    cell   = layout.create_cell(name)
    placed = mos_row.place_row(layout, cell, devices(record))
    half   = mos_row.drain_half_width(record.w, placed, RfRowError)
    main   = placed[1]
    strips = _strips(placed)
    w      = record.w
    check_strips(record, half)

    via1   = (tech.rule("V1_a"), tech.rule("V1_b"))
    cont   = (tech.rule("Cnt_a"), tech.rule("Cnt_b"))
    endcap = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))
    margin = tech.rule("Cnt_d")
    tie    = tech.on_grid(tech.rule("Cnt_a") + 2 * margin)
    height = bus_height(CURRENT, stack_levels(BUS_BOTTOM, BUS_TOP)[0])

    # levels below the row
    lower_strap = (tech.on_grid(-tech.rule("Gat_c") - STRAP), -tech.rule("Gat_c"))
    lower_bar   = (tech.on_grid(sum(lower_strap) / 2 - BAR / 2),
                   tech.on_grid(sum(lower_strap) / 2 + BAR / 2))
    source_y2   = tech.on_grid(lower_bar[0] - GAP)
    source_y1   = tech.on_grid(source_y2 - height)
    tie_y1      = tech.on_grid(source_y2 - tie)

    # levels above the row
    upper_strap = (tech.on_grid(w + tech.rule("Gat_c")),
                   tech.on_grid(w + tech.rule("Gat_c") + STRAP))
    upper_bar   = (tech.on_grid(sum(upper_strap) / 2 - BAR / 2),
                   tech.on_grid(sum(upper_strap) / 2 + BAR / 2))
    drain_y1    = tech.on_grid(upper_bar[1] + GAP)
    drain_y2    = tech.on_grid(drain_y1 + height)

    row_x1 = tech.on_grid(min(strips) - half)
    row_x2 = tech.on_grid(max(strips) + half)
    bar_x2 = tech.on_grid(row_x1 - GAP)
    bar_x1 = tech.on_grid(bar_x2 - PAD)

    # Sources take their vias on the lower part of the finger and drains on
    # the upper part, so that their Metal2 strips never run side by side.
    # Over the whole finger they gave M1 about 110 fF from drain to source.
    reach = tech.on_grid(w * VIA_REACH)
    for centre, net in strips.items():
        x1, x2 = centre - half, centre + half
        y1, y2 = (0, reach) if net == "S" else (tech.on_grid(w - reach), w)
        shapes.box(cell, "Metal1.drawing", x1, y1, x2, y2)
        mos_row.cuts(cell, "Via1.drawing", x1, y1, x2, y2, *via1,
                     tech.rule("V1_c"), endcap)
        if net == "S":
            shapes.box(cell, "Metal2.drawing", x1, source_y1, x2, y2)
        else:
            shapes.box(cell, "Metal2.drawing", x1, y1, x2, drain_y2)

    # Every finger is strapped at both ends, which lowers its poly
    # resistance against a strap at one end only.
    gate_x1, gate_x2 = main.gates[0].left, main.gates[-1].right
    for (strap_y1, strap_y2), (y1, y2) in ((lower_strap, lower_bar),
                                           (upper_strap, upper_bar)):
        shapes.box(cell, "GatPoly.drawing", gate_x1, strap_y1, gate_x2, strap_y2)
        mos_row.cuts(cell, "Cont.drawing", gate_x1, strap_y1, gate_x2, strap_y2,
                     *cont, margin, margin)
        shapes.box(cell, "Metal1.drawing", bar_x1, y1, gate_x2, y2)

    # dummy gates tied to their strips under the source bus
    for side, item in (("left", placed[0]), ("right", placed[-1])):
        if side == "left":
            poly_x1, poly_x2 = item.strips[0].left, item.gates[-1].right
        else:
            poly_x1, poly_x2 = item.gates[0].left, item.strips[-1].right
        shapes.box(cell, "GatPoly.drawing", poly_x1, tie_y1, poly_x2, lower_strap[1])
        mos_row.cuts(cell, "Cont.drawing", poly_x1, tie_y1, poly_x2, source_y2,
                     *cont, margin, margin)
        metal_x1 = item.strips[0].center().x - half
        metal_x2 = item.strips[-1].center().x + half
        shapes.box(cell, "Metal1.drawing", metal_x1, tie_y1, metal_x2, source_y2)
        mos_row.cuts(cell, "Via1.drawing", metal_x1, tie_y1, metal_x2, source_y2,
                     *via1, endcap, tech.rule("V1_c"))

    # buses from Metal2 to TopMetal1
    source = (row_x1, source_y1, row_x2, source_y2)
    drain  = (row_x1, drain_y1, row_x2, drain_y2)
    for box in (source, drain):
        shapes.via_stack(cell, BUS_BOTTOM, BUS_TOP, *box)
        check_bus(cell, box)

    # left gate bar, a TopMetal1 pad where it keeps clear of the buses
    shapes.via_stack(cell, "Metal1", "Metal2", bar_x1, lower_bar[0], bar_x2, upper_bar[1])
    clear = tech.rule("TM1_b")
    pad = (bar_x1, tech.on_grid(max(lower_bar[0], source_y2 + clear)),
           bar_x2, tech.on_grid(min(upper_bar[1], drain_y1 - clear)))
    if pad[3] - pad[1] < PAD - 1e-9:
        raise RfRowError(f"a {w} um finger leaves a G pad of "
                         f"{pad[3] - pad[1]:.3f} um, under {PAD} um")
    shapes.via_stack(cell, "Metal2", BUS_TOP, *pad)

    rails = {
        "S": (BUS_TOP, source),
        "D": (BUS_TOP, drain),
        "G": (BUS_TOP, pad),
    }
    return cell, rails


def check_strips(record, half):
    """Raise RfRowError unless a Metal2 strip carries its two fingers' current."""
    current = strip_current(record)
    carried = metal_current("Metal2", 2 * half)
    if carried < current - 1e-9:
        raise RfRowError(f"a Metal2 strip of {2 * half:g} um carries {carried:.3f} mA, "
                         f"under {current:.3f} mA")


def make(name, record):
    """The RF row alone, its ports labelled."""
    return plain_view(name, record, draw, schematic)


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def make_test(name, record):
    """The RF row inside a p-tap ring on VSS, its ports labelled."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)
    core, rails = draw(layout, record.row, f"{name}_row")
    hole, outer = ptap_ring.enclose(top, core, record.ring, f"{name}_ring")
    rails["VSS"] = ("Metal1", (outer[0], outer[1], outer[2], hole[1]))
    shapes.pins(top, rails)
    return CellView(name, layout, top, schematic(record.row, name))


TEST_RECORD = RfRowTestRecord(
    row=RfRowRecord(w=10.0, l=0.13, fingers=40, dummy_fingers=1),
)
