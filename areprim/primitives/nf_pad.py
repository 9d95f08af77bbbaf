# ======================================================================
# nf_pad.py              Matched rppd pi attenuator for noise checks
# ======================================================================

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import hdl21 as h
import klayout.db as db

from areprim import tech
from areprim.view import CellView
from areprim.draw import pcells, shapes
from areprim.primitives import ptap_ring, rppd


class PadError(ValueError):
    """A pad record that can't be drawn or sized."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PadRecord:
    shunt:  rppd.RppdRecord
    series: rppd.RppdRecord
    ring:   ptap_ring.RingRecord = field(default_factory=ptap_ring.RingRecord)

    def __post_init__(self):
        for name in ("shunt", "series"):
            value = getattr(self, name)
            if not isinstance(value, rppd.RppdRecord):
                raise PadError(f"{name} must be an RppdRecord, not {value!r}")
            # Each resistor keeps its two heads at opposite ends, where the
            # straps of the pad reach them.
            if value.segments != 1:
                raise PadError(f"{name} has {value.segments} segments: one only")
        if not isinstance(self.ring, ptap_ring.RingRecord):
            raise PadError(f"ring must be a RingRecord, not {self.ring!r}")


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(record, name):
    """A shunt resistor at each port and the series resistor between them."""
    module = h.Module(name=name)
    module.IN  = h.Port()
    module.OUT = h.Port()
    module.VSS = h.Port()

    # each resistor is a subcircuit of its own, placed once
    shunt_in  = rppd.schematic(record.shunt, f"{name}_shunt_in")
    series    = rppd.schematic(record.series, f"{name}_series")
    shunt_out = rppd.schematic(record.shunt, f"{name}_shunt_out")
    module.shunt_in  = shunt_in(A=module.IN, B=module.VSS, VSS=module.VSS)
    module.series    = series(A=module.IN, B=module.OUT, VSS=module.VSS)
    module.shunt_out = shunt_out(A=module.OUT, B=module.VSS, VSS=module.VSS)
    return module


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

STRAP = 0.5      # um of Metal1 added outwards to the heads of IN and OUT


def _box(rail, dx=0.0, dy=0.0, mirrored=False):
    """A rail's box after a shift, with y negated first when mirrored."""
    x1, y1, x2, y2 = rail[1]
    if mirrored:
        y1, y2 = -y2, -y1
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def draw(layout, record, name):
    """Shunt, series and mirrored shunt in a row; return the cell and its rails.

    The series resistor is raised until its top head lines up with the top
    head of the input shunt, and the output shunt is mirrored and raised
    until its A head lines up with the series resistor's B head. The IN
    strap joins the top heads and the OUT strap the bottom ones, each
    grown outwards, away from the bodies. The rails VSS_IN and VSS_OUT are
    the free heads of the shunts, which the caller ties to its ring.
    """
    cell = layout.create_cell(name)
    shunt_core, shunt_rails = rppd.draw(layout, record.shunt, f"{name}_shunt")
    series_core, series_rails = rppd.draw(layout, record.series, f"{name}_series")
    shunt_box  = shunt_core.dbbox()
    series_box = series_core.dbbox()
    space = rppd.segment_space()

    # input shunt at the origin
    cell.insert(db.DCellInstArray(shunt_core.cell_index(), db.DTrans()))
    in_head  = _box(shunt_rails["A"])
    vss_in   = _box(shunt_rails["B"])

    # series resistor, top heads in line
    series_x = tech.on_grid(shunt_box.right + space - series_box.left)
    series_y = tech.on_grid(in_head[1] - series_rails["A"][1][1])
    cell.insert(db.DCellInstArray(series_core.cell_index(),
                                  db.DTrans(series_x, series_y)))
    series_in  = _box(series_rails["A"], series_x, series_y)
    series_out = _box(series_rails["B"], series_x, series_y)

    # output shunt, mirrored, its A head in line with the series B head
    out_x = tech.on_grid(series_x + series_box.right + space - shunt_box.left)
    out_y = tech.on_grid(series_out[1] + shunt_rails["A"][1][3])
    cell.insert(db.DCellInstArray(shunt_core.cell_index(),
                                  db.DTrans(db.DTrans.M0, out_x, out_y)))
    out_head = _box(shunt_rails["A"], out_x, out_y, mirrored=True)
    vss_out  = _box(shunt_rails["B"], out_x, out_y, mirrored=True)

    # straps of IN and OUT
    strap_in  = (in_head[0], in_head[1], series_in[2], in_head[3] + STRAP)
    strap_out = (series_out[0], series_out[1] - STRAP, out_head[2], series_out[3])
    shapes.box(cell, "Metal1.drawing", *strap_in)
    shapes.box(cell, "Metal1.drawing", *strap_out)

    rails = {
        "IN":      ("Metal1", strap_in),
        "OUT":     ("Metal1", strap_out),
        "VSS_IN":  ("Metal1", vss_in),
        "VSS_OUT": ("Metal1", vss_out),
    }
    return cell, rails


def make(name, record):
    """The pad inside a p-tap ring on VSS, both shunts strapped to the ring."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)

    core, rails = draw(layout, record, f"{name}_core")

    # the ring's pSD keeps EXTB.c from the EXTBlock and pSD.b from the pSD
    # at the edge of the enclosed box
    box = core.dbbox()
    inset = ptap_ring.clearance() - tech.rule("pSD_c1")
    extra = max(tech.rule("EXTB_c"), tech.rule("pSD_b")) - inset
    inner = ptap_ring.grow((box.left, box.bottom, box.right, box.top), max(0.0, extra))
    hole, outer = ptap_ring.enclose(top, core, record.ring, f"{name}_ring", inner)

    # shunt heads down and up onto the ring
    x1, y1, x2, y2 = rails.pop("VSS_IN")[1]
    shapes.box(top, "Metal1.drawing", x1, outer[1], x2, y2)
    x1, y1, x2, y2 = rails.pop("VSS_OUT")[1]
    shapes.box(top, "Metal1.drawing", x1, y1, x2, outer[3])

    rails["VSS"] = ("Metal1", (outer[0], outer[1], outer[2], hole[1]))
    shapes.pins(top, rails)
    return CellView(name, layout, top, schematic(record, name))


# ----------------------------------------------------------------------
# Sizing on the kit's model
# ----------------------------------------------------------------------

def pi_values(loss_db, z0):
    """Shunt and series resistance of a matched pi attenuator, in ohm."""
    for name, value in (("loss", loss_db), ("impedance", z0)):
        if (isinstance(value, bool) or not isinstance(value, Real)
                or not math.isfinite(value) or value <= 0):
            raise PadError(f"{name} {value!r} must be a positive number")
    k = 10 ** (loss_db / 20)
    return z0 * (k + 1) / (k - 1), z0 * (k * k - 1) / (2 * k)


def body_slope(w, parameters):
    """Ohm per um of body length at width w."""
    return parameters["rsh"] / (w + parameters["dw"] + parameters["xw"])


def size_resistor(target, w, folder, parameters=None):
    """A single rppd of width w whose ngspice resistance lies near target.

    The length starts from the hand value and is corrected once by the
    difference that ngspice gives, then set on the grid. Returns the record
    and its resistance at res_typ and 27 C.
    """
    parameters = parameters or rppd.model_parameters()
    ends = 2 * parameters["rzspec"] / (w * 1e-6)
    slope = body_slope(w, parameters)
    if target <= ends + slope * tech.rule("Rppd_e"):
        raise PadError(f"{target:.2f} ohm is under the least rppd of w {w} um")

    first = rppd.RppdRecord(w=w, l=tech.on_grid((target - ends) / slope))
    simulated = rppd.model_resistance(first, "trial", Path(folder) / f"w{w:g}_first")
    length = tech.on_grid(first.l + (target - simulated) / slope)
    record = rppd.RppdRecord(w=w, l=length)
    final = rppd.model_resistance(record, "sized", Path(folder) / f"w{w:g}_final")
    return record, final


def size(loss_db, z0, shunt_w, series_w, folder):
    """A pad record sized on the kit's model, and the figures of the run."""
    shunt_target, series_target = pi_values(loss_db, z0)
    shunt, shunt_ohm = size_resistor(shunt_target, shunt_w, Path(folder) / "shunt")
    series, series_ohm = size_resistor(series_target, series_w, Path(folder) / "series")
    figures = {
        "shunt_target_ohm":  shunt_target,
        "shunt_ohm":         shunt_ohm,
        "series_target_ohm": series_target,
        "series_ohm":        series_ohm,
    }
    return PadRecord(shunt=shunt, series=series), figures


# ----------------------------------------------------------------------
# Pad of the sign-off
# ----------------------------------------------------------------------

LOSS_DB  = 8.0
Z0       = 50.0
SHUNT_W  = 4.0
SERIES_W = 8.0

TEST_RECORD = PadRecord(shunt=rppd.RppdRecord(w=SHUNT_W, l=1.52),
                        series=rppd.RppdRecord(w=SERIES_W, l=1.36))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.primitives.nf_pad")
    parser.add_argument("--loss", type=float, default=LOSS_DB, help="loss in dB")
    parser.add_argument("--z0", type=float, default=Z0, help="port impedance in ohm")
    parser.add_argument("--shunt-w", type=float, default=SHUNT_W)
    parser.add_argument("--series-w", type=float, default=SERIES_W)
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="nf_pad_") as folder:
        record, figures = size(args.loss, args.z0, args.shunt_w, args.series_w, folder)
    print(f"shunt  = RppdRecord(w={record.shunt.w:g}, l={record.shunt.l:g})")
    print(f"series = RppdRecord(w={record.series.w:g}, l={record.series.l:g})")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
