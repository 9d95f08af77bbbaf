# ======================================================================
# mirror.py              Unit NMOS current mirror 1:N with dummies
# ======================================================================

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from numbers import Integral, Real

import hdl21 as h
import ihp_hdl21
import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit

from areprim import tech
from areprim.cells import CellView
from areprim.draw import pcells, shapes
from areprim.primitives import ptap_ring


class MirrorError(ValueError):
    """A mirror record that can't be drawn."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

# Each drain strip carries a column of Via1, so a finger must be wider
# than one via with its Metal1 end caps.
LEAST_FINGER_WIDTH = 0.30


@dataclass(frozen=True)
class MirrorRecord:
    w:       float
    l:       float
    fingers: int
    ratio:   int
    dummies: int

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real):
                raise MirrorError(f"{name} must be a length in um, not {value!r}")
            if not math.isfinite(value):
                raise MirrorError(f"{name} = {value} is not a length")
            if abs(tech.on_grid(value) - value) > 1e-9:
                raise MirrorError(f"{name} = {value} um is off the grid")
        for name in ("fingers", "ratio", "dummies"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Integral):
                raise MirrorError(f"{name} must be a whole number, not {value!r}")

        if self.w < LEAST_FINGER_WIDTH - 1e-9:
            raise MirrorError(f"finger width {self.w} um is under "
                              f"{LEAST_FINGER_WIDTH} um")
        if self.l < tech.rule("Gat_a") - 1e-9:
            raise MirrorError(f"length {self.l} um is under {tech.rule('Gat_a')} um")
        if self.fingers < 2 or self.fingers % 2:
            raise MirrorError(f"fingers = {self.fingers}: units need an even "
                              "count so that both ends are sources")
        if self.ratio < 1:
            raise MirrorError(f"ratio = {self.ratio}: at least one output unit")
        if self.dummies < 0:
            raise MirrorError(f"dummies = {self.dummies} is negative")


@dataclass(frozen=True)
class MirrorTestRecord:
    mirror: MirrorRecord
    ring:   ptap_ring.RingRecord = field(default_factory=ptap_ring.RingRecord)

    def __post_init__(self):
        if not isinstance(self.mirror, MirrorRecord):
            raise MirrorError(f"mirror must be a MirrorRecord, not {self.mirror!r}")
        if not isinstance(self.ring, ptap_ring.RingRecord):
            raise MirrorError(f"ring must be a RingRecord, not {self.ring!r}")


# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------

def _um(value):
    return f"{round(value, 4):g}u"


def devices(record):
    """Every device as (role, total w, l, ng), left to right in the row."""
    unit  = (record.w * record.fingers, record.l, record.fingers)
    dummy = ("dummy", record.w * record.dummies, record.l, record.dummies)
    left  = record.ratio // 2
    row   = ([("output", *unit)] * left + [("input", *unit)]
             + [("output", *unit)] * (record.ratio - left))
    if record.dummies:
        row = [dummy] + row + [dummy]
    return row


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def _mos(w, l, ng):
    params = ihp_hdl21.IhpMosParams(w=Decimal(f"{round(w, 4):g}") * µ,
                                    l=Decimal(f"{round(l, 4):g}") * µ,
                                    ng=ng, m=1)
    return kit.LV_NMOS(params)


def schematic(record, name):
    module = h.Module(name=name)
    module.IIN  = h.Port()
    module.IOUT = h.Port()
    module.VSS  = h.Port()

    counts = {"input": 0, "output": 0, "dummy": 0}
    for role, w, l, ng in devices(record):
        device = _mos(w, l, ng)
        if role == "input":
            instance = device(d=module.IIN, g=module.IIN, s=module.VSS, b=module.VSS)
        elif role == "output":
            instance = device(d=module.IOUT, g=module.IIN, s=module.VSS, b=module.VSS)
        else:
            instance = device(d=module.VSS, g=module.VSS, s=module.VSS, b=module.VSS)
        setattr(module, f"{role}_{counts[role]}", instance)
        counts[role] += 1
    return module


# ----------------------------------------------------------------------
# Mismatch estimate
# ----------------------------------------------------------------------

MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")


def mismatch_parameters(path=None):
    """The kit's sg13_lv_nmos mismatch parameters, as the models read them."""
    if path is None:
        path = (tech.kit_root() / "libs.tech" / "ngspice" / "models"
                / "sg13g2_moslv_mismatch.lib")
    if not path.is_file():
        raise tech.KitError(f"mismatch parameters missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_nmos_(\w+)_mm\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise tech.KitError(f"unreadable mismatch line in {path}: {line}")
    missing = [key for key in MISMATCH_KEYS if key not in found]
    if missing:
        raise tech.KitError(f"no {', '.join(missing)} mismatch in {path}")
    return {key: found[key] for key in MISMATCH_KEYS}


def spread_terms(record, gm_over_id, parameters):
    """Relative current spread of one unit device, by cause."""
    if isinstance(gm_over_id, bool) or not isinstance(gm_over_id, Real):
        raise MirrorError(f"gm/Id must be a number, not {gm_over_id!r}")
    if not (gm_over_id > 0 and math.isfinite(gm_over_id)):
        raise MirrorError(f"gm/Id = {gm_over_id} is not a positive number")
    width = record.w * record.fingers
    root  = math.sqrt(width * record.l)
    return {
        "threshold": gm_over_id * parameters["delvto"] / root,
        "mobility":  parameters["factuo"] / root,
        "length":    parameters["dl"] / (record.l * 1e-6),
        "width":     parameters["dw"] / (width * 1e-6),
    }


def ratio_spread(record, gm_over_id, parameters):
    """Hand estimate of sigma/mean of the ratio, every unit a device of its own."""
    unit = math.sqrt(sum(term ** 2 for term in
                         spread_terms(record, gm_over_id, parameters).values()))
    return unit * math.sqrt(1 + 1 / record.ratio)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

STRAP = 0.40
BAR   = 0.28
RAIL  = 0.60
GAP   = 0.30

# A bar end stays this far from the centre of the shared source strip, so
# that the gate bar and the dummies' bar keep Metal1 space between them.
BAR_SETBACK = 0.11


def _cuts(cell, label, x1, y1, x2, y2, size, space, margin_x, margin_y):
    """Cuts centred in a box, with their own margin along each axis."""
    columns = int(math.floor((x2 - x1 - 2 * margin_x + space) / (size + space) + 1e-9))
    rows    = int(math.floor((y2 - y1 - 2 * margin_y + space) / (size + space) + 1e-9))
    if columns < 1 or rows < 1:
        raise MirrorError(f"no {label} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    start_x = tech.on_grid(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
    start_y = tech.on_grid(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            shapes.box(cell, label, x, y, x + size, y + size)


def _boxes(cell, label):
    layout = cell.layout()
    number, datatype = tech.layer(label)
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = [shape.box.to_dtype(layout.dbu) for shape in cell.shapes(index).each()
             if shape.is_box()]
    return sorted(found, key=lambda item: item.left)


def _finger_geometry(device):
    """Source/drain strips and gates of a kit nmos cell, left to right."""
    strips = _boxes(device, "Metal1.drawing")
    gates  = _boxes(device, "GatPoly.drawing")
    if len(strips) != len(gates) + 1 or not gates:
        raise MirrorError(f"unexpected nmos geometry: {len(strips)} strips, "
                          f"{len(gates)} gates")
    return strips, gates


def _drain_half_width(record, placed):
    """Half width of a drain strip that holds Via1 and the Metal1 area."""
    step = tech.grid()
    via  = (tech.rule("V1_a") + 2 * tech.rule("V1_c")) / 2
    area = tech.rule("M1_d") / record.w / 2
    half = math.ceil(max(via, area) / step - 1e-9) * step
    strips = placed[0][1]
    room = (strips[1].center().x - strips[0].right) - tech.rule("M1_b")
    if half > room + 1e-9:
        raise MirrorError(f"a {record.w} um finger needs a drain strip of "
                          f"{2 * half:.3f} um, more than the {2 * room:.3f} um "
                          "between its sources")
    return tech.on_grid(half)


def draw(layout, record, name):
    """Draw the mirror row into a new cell; return the cell and its rails."""
    cell = layout.create_cell(name)
    w    = record.w

    # device row, abutted so that neighbours share their end strip
    placed = []
    x = 0.0
    for role, width, length, ng in devices(record):
        device = pcells.device(layout, "nmos", w=_um(width), l=_um(length), ng=str(ng))
        strips, gates = _finger_geometry(device)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0.0)))
        shift = db.DVector(x, 0.0)
        placed.append((role, [item.moved(shift) for item in strips],
                       [item.moved(shift) for item in gates]))
        x = tech.on_grid(x + strips[-1].left - strips[0].left)

    # vertical levels
    strap_y1 = w + tech.rule("Gat_c")
    strap_y2 = strap_y1 + STRAP
    bar_y1   = tech.on_grid((strap_y1 + strap_y2 - BAR) / 2)
    bar_y2   = bar_y1 + BAR
    vss_y2   = -GAP
    vss_y1   = vss_y2 - RAIL
    out_y2   = vss_y1 - GAP
    out_y1   = out_y2 - RAIL
    half     = _drain_half_width(record, placed)

    via  = (tech.rule("V1_a"), tech.rule("V1_b"))
    cont = (tech.rule("Cnt_a"), tech.rule("Cnt_b"))
    endcap = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))

    units   = [item for item in placed if item[0] != "dummy"]
    left_x  = placed[0][1][0].left
    right_x = placed[-1][1][-1].right
    main_x1 = units[0][1][0].center().x
    main_x2 = units[-1][1][-1].center().x
    if record.dummies:
        main_x1 += BAR_SETBACK
        main_x2 -= BAR_SETBACK
    else:
        main_x1 = units[0][2][0].left
        main_x2 = units[-1][2][-1].right

    # sources down to the VSS rail
    for role, strips, gates in placed:
        for index, strip in enumerate(strips):
            if role == "dummy" or index % 2 == 0:
                shapes.box(cell, "Metal1.drawing", strip.left, vss_y1, strip.right, 0)
    shapes.box(cell, "Metal1.drawing", left_x, vss_y1, right_x, vss_y2)

    # drains to Metal2, the input's up to the gate bus
    outputs = []
    for role, strips, gates in units:
        for strip in strips[1::2]:
            centre = strip.center().x
            x1, x2 = centre - half, centre + half
            shapes.box(cell, "Metal1.drawing", x1, 0, x2, w)
            _cuts(cell, "Via1.drawing", x1, 0, x2, w, *via,
                  tech.rule("V1_c"), endcap)
            if role == "input":
                shapes.box(cell, "Metal2.drawing", x1, 0, x2, bar_y2)
            else:
                shapes.box(cell, "Metal2.drawing", x1, out_y1, x2, w)
                outputs.append((x1, x2))

    # gate strap, bar and bus over every unit
    gate_x1 = units[0][2][0].left
    gate_x2 = units[-1][2][-1].right
    shapes.box(cell, "GatPoly.drawing", gate_x1, strap_y1, gate_x2, strap_y2)
    _cuts(cell, "Cont.drawing", max(gate_x1, main_x1), strap_y1,
          min(gate_x2, main_x2), strap_y2, *cont,
          tech.rule("Cnt_d"), tech.rule("Cnt_d"))
    shapes.box(cell, "Metal1.drawing", main_x1, bar_y1, main_x2, bar_y2)
    _cuts(cell, "Via1.drawing", main_x1, bar_y1, main_x2, bar_y2, *via,
          endcap, tech.rule("V1_c"))
    shapes.box(cell, "Metal2.drawing", main_x1, bar_y1, main_x2, bar_y2)

    # dummy gates tied to their own strips, which run to the VSS rail
    for side, (role, strips, gates) in (("left", placed[0]), ("right", placed[-1])):
        if role != "dummy":
            continue
        own = strips[:-1] if side == "left" else strips[1:]
        shared = strips[-1] if side == "left" else strips[0]
        if side == "left":
            bar_x1, bar_x2 = own[0].left, shared.center().x - BAR_SETBACK
            poly_x1, poly_x2 = own[0].left, gates[-1].right
        else:
            bar_x1, bar_x2 = shared.center().x + BAR_SETBACK, own[-1].right
            poly_x1, poly_x2 = gates[0].left, own[-1].right
        shapes.box(cell, "GatPoly.drawing", poly_x1, strap_y1, poly_x2, strap_y2)
        _cuts(cell, "Cont.drawing", max(poly_x1, bar_x1), strap_y1,
              min(poly_x2, bar_x2), strap_y2, *cont,
              tech.rule("Cnt_d"), tech.rule("Cnt_d"))
        shapes.box(cell, "Metal1.drawing", bar_x1, bar_y1, bar_x2, bar_y2)
        for strip in own:
            shapes.box(cell, "Metal1.drawing", strip.left, w, strip.right, bar_y2)

    # output rail under the VSS rail
    out_x1 = min(x1 for x1, x2 in outputs)
    out_x2 = max(x2 for x1, x2 in outputs)
    shapes.box(cell, "Metal2.drawing", out_x1, out_y1, out_x2, out_y2)

    rails = {
        "IIN":  ("Metal2", (main_x1, bar_y1, main_x2, bar_y2)),
        "IOUT": ("Metal2", (out_x1, out_y1, out_x2, out_y2)),
        "VSS":  ("Metal1", (left_x, vss_y1, right_x, vss_y2)),
    }
    return cell, rails


def label(cell, rails):
    for name, (metal, (x1, y1, x2, y2)) in rails.items():
        shapes.pin(cell, metal, name, x1, y1, x2, y2)


def make(name, record):
    """The mirror alone, its ports labelled."""
    layout = pcells.new_layout()
    cell, rails = draw(layout, record, name)
    label(cell, rails)
    return CellView(name, layout, cell, schematic(record, name))


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def make_test(name, record):
    """The mirror inside a p-tap ring, its ports labelled in the top cell."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)

    core, rails = draw(layout, record.mirror, f"{name}_mirror")
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    inner = core.dbbox()
    inner = (inner.left, inner.bottom, inner.right, inner.top)

    ring = layout.create_cell(f"{name}_ring")
    hole, outer = ptap_ring.draw(ring, inner, record.ring)
    ptap_ring.check_closed(ring, inner)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))

    # VSS rail out to the ring on both sides
    metal, (x1, y1, x2, y2) = rails["VSS"]
    shapes.box(top, "Metal1.drawing", hole[0], y1, x1, y2)
    shapes.box(top, "Metal1.drawing", x2, y1, hole[2], y2)

    label(top, rails)
    return CellView(name, layout, top, schematic(record.mirror, name))


TEST_RECORD = MirrorTestRecord(
    mirror=MirrorRecord(w=10.0, l=3.0, fingers=4, ratio=1, dummies=1),
)
