# ======================================================================
# spiral.py              Octagonal spiral inductor on TopMetal2
# ======================================================================

import math
import numbers
from dataclasses import dataclass
from decimal import Decimal

import hdl21 as h
import klayout.db as db
from hdl21.prefix import Prefix

from areprim import tech
from areprim.view import CellView
from areprim.draw import pcells, shapes
from areprim.primitives import ptap_ring

# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------

KEEPOUT_MARGIN = 20.0     # um of clear area beyond one track width
PIN_DEPTH      = 1.0      # um of IND pin on each side of the marker edge
ROOT2          = math.sqrt(2.0)

MARKER_LAYERS = [
    "IND.drawing",
    "PWell.block",
    "Activ.nofill",
    "GatPoly.nofill",
    "Metal1.nofill",
    "Metal2.nofill",
    "Metal3.nofill",
    "Metal4.nofill",
    "Metal5.nofill",
    "TopMetal1.nofill",
    "TopMetal2.nofill",
]


# ----------------------------------------------------------------------
# Parameter record
# ----------------------------------------------------------------------

def _grid_steps(value):
    return value / tech.grid()


def _is_on_grid(value):
    steps = _grid_steps(value)
    return abs(steps - round(steps)) < 1e-6


def check_shape(owner, unit, record, lengths, count):
    """Positive finite lengths and a whole count of at least 1, or raise."""
    for key in lengths:
        value = getattr(record, key)
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"{owner} {key} must be a positive length in {unit}, "
                             f"not {value!r}")
    value = getattr(record, count)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{owner} {count} must be a whole number of at least 1, "
                         f"not {value!r}")


@dataclass(frozen=True)
class SpiralRecord:
    """Track width w, space s and inner diameter d in um, and the turns."""

    w:     float
    s:     float
    d:     float
    turns: int

    def __post_init__(self):
        check_shape("spiral", "um", self, ("w", "s", "d"), "turns")
        for key, value in (("w", self.w), ("s", self.s), ("d / 2", self.d / 2)):
            if not _is_on_grid(value):
                raise ValueError(f"spiral {key} = {value} um is off the "
                                 f"{tech.grid()} um grid")
        least_width = max(tech.rule("TM2_a"), tech.rule("TM1_a"),
                          tech.rule("TV2_a") + 2 * max(tech.rule("TV2_c"),
                                                       tech.rule("TV2_d")))
        if self.w < least_width:
            raise ValueError(f"spiral w = {self.w} um is under {least_width} um")
        least_space = max(tech.rule("TM2_b"), tech.rule("TM1_b"))
        if self.s < least_space:
            raise ValueError(f"spiral s = {self.s} um is under {least_space} um")
        plan(self)

    @property
    def pitch(self):
        return self.w + self.s

    @property
    def outer_diameter(self):
        """Flat-to-flat size of the outer octagon in um."""
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def keepout(self):
        """Clear margin in um around the outer octagon."""
        return self.w + KEEPOUT_MARGIN

    @property
    def cell_name(self):
        def word(value):
            return f"{value:g}".replace(".", "p")
        return (f"spiral_w{word(self.w)}_s{word(self.s)}"
                f"_d{word(self.d)}_n{self.turns}")


# ----------------------------------------------------------------------
# Geometry plan
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ring:
    inner:          float     # apothem of the inner edge
    outer:          float     # apothem of the outer edge
    inner_diagonal: float     # |x| + |y| of the inner 45 degree edges
    outer_diagonal: float
    gap:            float     # left end of the gap in the bottom side


@dataclass(frozen=True)
class Plan:
    rings:         list
    marker:        float      # apothem of the IND marker
    marker_corner: float
    underpass:     tuple      # x range of the TopMetal1 lead
    outer_lead:    tuple      # x range of the TopMetal2 lead


def _round_up(value):
    step = tech.grid()
    return round(math.ceil(value / step - 1e-9) * step, 6)


def plan(record):
    """Coordinates of every ring, lead and marker, before mirroring.

    The 45 degree edges are placed by |x| + |y| = c. A track of width w
    needs c to grow by w * sqrt(2), which is never on the grid, so each
    step is rounded up. Diagonal widths and spaces then stay at or above
    w and s, and the orthogonal sides set the least of each exactly.
    """
    w, s, n = record.w, record.s, record.turns
    pitch = w + s
    width_step = _round_up(w * ROOT2)
    space_step = _round_up(s * ROOT2)
    first_gap = tech.on_grid(-((n - 1) * pitch + s) / 2)

    rings = []
    inner_diagonal = tech.on_grid(record.d / 2 * ROOT2)
    for k in range(n):
        inner = tech.on_grid(record.d / 2 + k * pitch)
        outer = tech.on_grid(inner + w)
        outer_diagonal = tech.on_grid(inner_diagonal + width_step)
        gap = tech.on_grid(first_gap + k * pitch)
        rings.append(Ring(inner, outer, inner_diagonal, outer_diagonal, gap))
        inner_diagonal = tech.on_grid(outer_diagonal + space_step)

    for k, ring in enumerate(rings):
        half_side = ring.inner_diagonal - ring.inner
        if first_gap - w < -half_side or ring.gap + pitch > half_side:
            raise ValueError(f"spiral d = {record.d} um is too small for "
                             f"{n} turns of w = {w} um: the lead and jumper "
                             f"pads leave the straight side of turn {k + 1}")

    # The diagonal steps are rounded up, so the outer turn's 45 degree sides
    # lie a little beyond the octagon of its straight sides, and the
    # marker's corner is taken from whichever keeps the whole keep-out.
    marker = tech.on_grid(rings[-1].outer + record.keepout)
    marker_corner = max(tech.on_grid(marker * ROOT2),
                        _round_up(rings[-1].outer_diagonal + record.keepout * ROOT2))
    underpass = (first_gap - w, first_gap)
    last_gap = rings[-1].gap
    outer_lead = (tech.on_grid(last_gap + s), tech.on_grid(last_gap + pitch))
    return Plan(rings, marker, marker_corner, underpass, outer_lead)


def octagon(apothem, corner):
    """Vertices of an octagon, counter-clockwise from the bottom side."""
    a, e = apothem, corner - apothem
    return [(e, -a), (a, -e), (a, e), (e, a), (-e, a), (-a, e), (-a, -e), (-e, -a)]


def ring_outline(ring, gap_width):
    """One open turn: the octagonal band less a gap in its bottom side."""
    outer = octagon(ring.outer, ring.outer_diagonal)
    inner = octagon(ring.inner, ring.inner_diagonal)
    right = ring.gap + gap_width
    left  = ring.gap
    points  = [(right, -ring.outer)] + outer + [(left, -ring.outer)]
    points += [(left, -ring.inner)] + inner[::-1] + [(right, -ring.inner)]
    return points


def _mirror(points):
    return [(-x, y) for x, y in points]


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _via_pad(cell, x1, y1, x2, y2):
    """TopVia2 cuts joining TopMetal1 and TopMetal2 over a box."""
    x1, x2 = sorted((-x1, -x2))
    shapes.via_cuts(cell, "TopMetal1", x1, y1, x2, y2)


def _box(cell, label, x1, y1, x2, y2):
    shapes.box(cell, label, -x1, y1, -x2, y2)


def _pad_length(record):
    """Length of the lead pads outside the marker, at least one via long."""
    return max(record.w, tech.rule("TV2_a") + 2 * tech.rule("TV2_d"))


def layout_cell(layout, record):
    """Draw the spiral as its own cell and return that cell.

    Each turn is a separate TopMetal2 polygon, and the step from one turn
    to the next is a short TopMetal1 jumper. The kit's LVS deck counts the
    turns as TopMetal2 polygons inside the marker, so a continuous spiral
    would be read as one turn.
    """
    existing = layout.cell(record.cell_name)
    if existing is not None:
        return existing
    cell = layout.create_cell(record.cell_name)
    geometry = plan(record)
    w, s = record.w, record.s
    rings = geometry.rings
    bottom = -geometry.marker

    # turns
    for ring in rings:
        shapes.polygon(cell, "TopMetal2.drawing", _mirror(ring_outline(ring, s)))

    # jumpers between turns
    for k in range(1, len(rings)):
        x1, x2 = rings[k].gap - w, rings[k].gap
        _box(cell, "TopMetal1.drawing", x1, -rings[k].outer, x2, -rings[k - 1].inner)
        _via_pad(cell, x1, -rings[k].outer, x2, -rings[k].inner)
        _via_pad(cell, x1, -rings[k - 1].outer, x2, -rings[k - 1].inner)

    # underpass from the inner end
    x1, x2 = geometry.underpass
    _box(cell, "TopMetal1.drawing", x1, bottom, x2, -rings[0].inner)
    _via_pad(cell, x1, -rings[0].outer, x2, -rings[0].inner)

    # outer lead
    x1, x2 = geometry.outer_lead
    _box(cell, "TopMetal2.drawing", x1, bottom, x2, -rings[-1].outer)

    # pads outside the marker
    stub = _pad_length(record)
    for x1, x2 in (geometry.outer_lead, geometry.underpass):
        _box(cell, "TopMetal1.drawing", x1, bottom - stub, x2, bottom)
        _box(cell, "TopMetal2.drawing", x1, bottom - stub, x2, bottom)
        _via_pad(cell, x1, bottom - stub, x2, bottom)

    # marker, fill blocks and recognition texts
    marker = _mirror(octagon(geometry.marker, geometry.marker_corner))
    for label in MARKER_LAYERS:
        if label == "GatPoly.nofill":
            _poly_exclusion(cell, marker)
        else:
            shapes.polygon(cell, label, marker)
    for name, (x1, x2) in (("LA", geometry.outer_lead), ("LB", geometry.underpass)):
        _box(cell, "IND.pin", x1, bottom - PIN_DEPTH, x2, bottom + PIN_DEPTH)
        shapes.text(cell, "IND.text", name, -(x1 + x2) / 2, bottom + PIN_DEPTH / 2)
    shapes.text(cell, "TEXT.drawing", "inductor2", 0, 0)
    return cell


def _poly_exclusion(cell, marker):
    """GatPoly fill exclusion over the marker, in tiles within GFil.i.

    The kit limits a GatPoly exclusion to 400 um square, so a larger
    marker is cut by slots in which the poly fill may be placed.
    """
    layout = cell.layout()
    outline = db.Region(db.Polygon([db.Point(shapes.dbu(x), shapes.dbu(y))
                                    for x, y in marker]))
    box = outline.bbox().to_dtype(layout.dbu)
    index = shapes.layer_index(layout, "GatPoly.nofill")
    for x1, y1, x2, y2 in tech.poly_fill_tiles(box.left, box.bottom, box.right, box.top):
        tile = db.Region(db.Box(shapes.dbu(x1), shapes.dbu(y1), shapes.dbu(x2), shapes.dbu(y2)))
        cell.shapes(index).insert(outline & tile)


def port_pads(record):
    """Boxes (x1, y1, x2, y2) of the LA and LB pads outside the marker."""
    geometry = plan(record)
    bottom = -geometry.marker
    stub = _pad_length(record)
    pads = {}
    for name, (x1, x2) in (("LA", geometry.outer_lead), ("LB", geometry.underpass)):
        pads[name] = (min(-x1, -x2), bottom - stub, max(-x1, -x2), bottom)
    return pads


# ----------------------------------------------------------------------
# Values the kit's LVS deck reads from the drawing
# ----------------------------------------------------------------------

def _diagonal_distance(step):
    """Deck distance in um between 45 degree edges c apart, in whole dbu."""
    return round(step / ROOT2 / tech.DBU) * tech.DBU


def deck_values(record):
    """w, s, d and nr_r as the deck measures them from this drawing.

    The deck takes the least track width and space, counts TopMetal2
    polygons as turns, and takes d as the top edge of the core's extent
    less 2 (turns - 1) s and 2 turns w.
    """
    geometry = plan(record)
    rings = geometry.rings
    widths = [ring.outer - ring.inner for ring in rings]
    widths += [_diagonal_distance(ring.outer_diagonal - ring.inner_diagonal)
               for ring in rings]
    spaces = [record.s]
    for inner, outer in zip(rings, rings[1:]):
        spaces.append(outer.inner - inner.outer)
        spaces.append(_diagonal_distance(outer.inner_diagonal - inner.outer_diagonal))
    width = round(float(min(widths)), 6)
    space = round(float(min(spaces)), 6)
    turns = len(rings)
    extent = 2 * rings[-1].outer
    diameter = extent - 2 * (turns - 1) * space - 2 * turns * width
    return {"w": width, "s": space, "d": round(diameter, 6), "nr_r": turns}


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

@h.paramclass
class Inductor2Params:
    w    = h.Param(dtype=h.Prefixed, desc="Track width in m",
                   default=h.Prefixed(number=Decimal(8), prefix=Prefix.MICRO))
    s    = h.Param(dtype=h.Prefixed, desc="Track space in m",
                   default=h.Prefixed(number=Decimal(2), prefix=Prefix.MICRO))
    d    = h.Param(dtype=h.Prefixed, desc="Inner diameter in m",
                   default=h.Prefixed(number=Decimal(100), prefix=Prefix.MICRO))
    nr_r = h.Param(dtype=int, desc="Number of turns", default=1)


Inductor2 = h.ExternalModule(
    name="inductor2",
    desc="Octagonal spiral inductor, lumped model in inductor2.lib",
    port_list=[h.Inout(name="p"), h.Inout(name="m"), h.Inout(name="sub")],
    paramtype=Inductor2Params,
)


def _micro(value):
    return h.Prefixed(number=Decimal(f"{value:.6f}").normalize(), prefix=Prefix.MICRO)


def schematic_params(record):
    """The inductor2 parameters, as the deck will measure them."""
    values = deck_values(record)
    return Inductor2Params(w=_micro(values["w"]), s=_micro(values["s"]),
                           d=_micro(values["d"]), nr_r=values["nr_r"])


def schematic(record):
    """An inductor2 call with the record's parameters, ready for ports."""
    return Inductor2(schematic_params(record))


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

SPIRAL_TEST = SpiralRecord(w=9.0, s=2.5, d=200.0, turns=5)

TAP_SIZE = 3.0            # um square p+ tap
TAP_GAP  = 2.0            # um from the marker to the tap


def make_test_cell(name, record):
    """One spiral between LA and LB, its substrate tied to VSS."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)
    spiral = layout_cell(layout, record)
    top.insert(db.CellInstArray(spiral.cell_index(), db.Trans()))

    for port, (x1, y1, x2, y2) in port_pads(record).items():
        shapes.pin(top, "TopMetal2", port, x1, y1, x2, y2)
        shapes.pin(top, "TopMetal1", port, x1, y1, x2, y2)

    marker = plan(record).marker
    x1, y1 = marker + TAP_GAP, -TAP_SIZE / 2
    ptap_ring.tap(top, x1, y1, x1 + TAP_SIZE, y1 + TAP_SIZE)
    shapes.pin(top, "Metal1", "VSS", x1, y1, x1 + TAP_SIZE, y1 + TAP_SIZE)

    module = h.Module(name=name)
    module.LA  = h.Inout()
    module.LB  = h.Inout()
    module.VSS = h.Inout()
    module.l1  = schematic(record)(p=module.LA, m=module.LB, sub=module.VSS)
    return CellView(name, layout, top, module)
