# ======================================================================
# mirror.py              Unit NMOS current mirror 1:N with dummies
# ======================================================================

import math
import re
from dataclasses import dataclass, field
from numbers import Integral, Real

import hdl21 as h

from areprim import tech
from areprim.view import plain_view
from areprim.draw import shapes
from areprim.primitives import mos_row, ptap_ring


class MirrorError(ValueError):
    """A mirror record that can't be drawn."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

LEAST_FINGER_WIDTH = mos_row.LEAST_FINGER_WIDTH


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

def schematic(record, name):
    module = h.Module(name=name)
    module.IIN  = h.Port()
    module.IOUT = h.Port()
    module.VSS  = h.Port()

    counts = {"input": 0, "output": 0, "dummy": 0}
    for role, w, l, ng in devices(record):
        device = mos_row.kit_nmos(w, l, ng)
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

def draw(layout, record, name):
    """Draw the mirror row into a new cell; return the cell and its rails."""
    cell   = layout.create_cell(name)
    placed = mos_row.place_row(layout, cell, devices(record))
    half   = mos_row.drain_half_width(record.w, placed, MirrorError)
    row    = mos_row.draw_mirror_row(cell, placed, record.w, half)

    # output drains down to the IOUT rail under the VSS rail
    x1, vss_y1, x2, vss_y2 = row.vss
    out_y2 = vss_y1 - mos_row.GAP
    out_y1 = out_y2 - mos_row.RAIL
    for role, drain_x1, drain_x2 in row.outputs:
        shapes.box(cell, "Metal2.drawing", drain_x1, out_y1, drain_x2, record.w)
    out_x1 = min(item[1] for item in row.outputs)
    out_x2 = max(item[2] for item in row.outputs)
    shapes.box(cell, "Metal2.drawing", out_x1, out_y1, out_x2, out_y2)

    rails = {
        "IIN":  ("Metal2", row.gate),
        "IOUT": ("Metal2", (out_x1, out_y1, out_x2, out_y2)),
        "VSS":  ("Metal1", row.vss),
    }
    return cell, rails


def make(name, record):
    """The mirror alone, its ports labelled."""
    return plain_view(name, record, draw, schematic)


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def make_test(name, record):
    """The mirror inside a p-tap ring, its ports labelled in the top cell."""
    return ptap_ring.ringed_view(name, record.mirror, record.ring, draw, schematic,
                                 "mirror")


TEST_RECORD = MirrorTestRecord(
    mirror=MirrorRecord(w=10.0, l=3.0, fingers=4, ratio=1, dummies=1),
)
