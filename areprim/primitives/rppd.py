# ======================================================================
# rppd.py                P+ poly resistor in series segments
# ======================================================================

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from numbers import Integral, Real
from pathlib import Path

import hdl21 as h
import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21 import pdk_data

from areprim import netlist, tech
from areprim.view import CellView, plain_view
from areprim.draw import pcells, shapes
# MeasureError stays importable from here, where callers catch it
from areprim.ngspice import MeasureError, measure, models_dir, number
from areprim.primitives import ptap_ring


class RppdError(ValueError):
    """A resistor record that can't be drawn."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class RppdRecord:
    w:        float
    l:        float
    segments: int = 1

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real):
                raise RppdError(f"{name} must be a length in um, not {value!r}")
            if not math.isfinite(value):
                raise RppdError(f"{name} = {value} is not a length")
            if abs(tech.on_grid(value) - value) > 1e-9:
                raise RppdError(f"{name} = {value} um is off the grid")
        if self.w < tech.rule("Rppd_a") - 1e-9:
            raise RppdError(f"width {self.w} um is under {tech.rule('Rppd_a')} um")
        if self.l < tech.rule("Rppd_e") - 1e-9:
            raise RppdError(f"length {self.l} um is under {tech.rule('Rppd_e')} um")
        if isinstance(self.segments, bool) or not isinstance(self.segments, Integral):
            raise RppdError(f"segments must be a whole number, not {self.segments!r}")
        if self.segments < 1:
            raise RppdError(f"segments = {self.segments}: at least one")


@dataclass(frozen=True)
class RppdTestRecord:
    resistor: RppdRecord
    ring:     ptap_ring.RingRecord = field(default_factory=ptap_ring.RingRecord)

    def __post_init__(self):
        if not isinstance(self.resistor, RppdRecord):
            raise RppdError(f"resistor must be an RppdRecord, not {self.resistor!r}")
        if not isinstance(self.ring, ptap_ring.RingRecord):
            raise RppdError(f"ring must be a RingRecord, not {self.ring!r}")


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# The kit's own parameter class has no b, so the device is declared again
# with the parameters that the kit's rppd subcircuit reads.
@h.paramclass
class RppdParams:
    w = h.Param(dtype=h.Scalar, desc="Body width")
    l = h.Param(dtype=h.Scalar, desc="Body length of one stripe")
    b = h.Param(dtype=int, desc="Bends", default=0)
    m = h.Param(dtype=int, desc="Multiplier", default=1)


RPPD = pdk_data.res_module("rppd", numterminals=3, params=RppdParams)


def _micro(value):
    return Decimal(f"{round(value, 4):g}") * µ


def schematic(record, name):
    """One rppd per segment in series from A to B, bulk on VSS."""
    module = h.Module(name=name)
    module.A   = h.Port()
    module.B   = h.Port()
    module.VSS = h.Port()
    params = RppdParams(w=_micro(record.w), l=_micro(record.l), b=0, m=1)
    nodes = [module.A]
    for index in range(1, record.segments):
        node = h.Signal(name=f"joint_{index}")
        setattr(module, f"joint_{index}", node)
        nodes.append(node)
    nodes.append(module.B)
    for index in range(record.segments):
        segment = RPPD(params)(p=nodes[index], n=nodes[index + 1], b=module.VSS)
        setattr(module, f"segment_{index}", segment)
    return module


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def _um(value):
    return f"{round(value, 4):g}u"


def segment_space():
    """Space between the outlines of neighbouring segment cells.

    SalBlock, EXTBlock and pSD reach beyond the body of each cell, so the
    outlines keep the largest of their spaces.
    """
    return tech.on_grid(max(tech.rule("Sal_b"), tech.rule("EXTB_b"), tech.rule("pSD_b")))


def _heads(cell):
    """Metal1 of the two contact heads of a segment cell, bottom first."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer("Metal1.drawing"))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    heads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in
                    region.merged().each()), key=lambda item: item.bottom)
    if len(heads) != 2:
        raise RppdError(f"the rppd cell has {len(heads)} Metal1 heads, not 2")
    return heads


def draw(layout, record, name):
    """Draw the segments side by side; return the cell and its rails.

    The bulk terminal VSS is the substrate under the resistor, so it has
    no rail here and is tied by the caller's p+ tap.
    """
    cell = layout.create_cell(name)
    unit = pcells.device(layout, "rppd", w=_um(record.w), l=_um(record.l), b="0",
                         NumberOfSegments="1")
    outline = unit.dbbox()
    pitch = tech.on_grid(outline.width() + segment_space())
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(),
                                  db.DVector(pitch, 0), db.DVector(0, 0),
                                  record.segments, 1))
    bottom, top = _heads(unit)

    # joints at alternate ends, bottom first
    for index in range(record.segments - 1):
        head = bottom if index % 2 == 0 else top
        shapes.box(cell, "Metal1.drawing", index * pitch + head.left, head.bottom,
                   (index + 1) * pitch + head.right, head.top)

    last = (record.segments - 1) * pitch
    free = top if record.segments % 2 == 0 else bottom
    rails = {
        "A": ("Metal1", (top.left, top.bottom, top.right, top.top)),
        "B": ("Metal1", (last + free.left, free.bottom, last + free.right, free.top)),
    }
    return cell, rails


def make(name, record):
    """The rppd alone, its ports labelled."""
    return plain_view(name, record, draw, schematic)


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def make_test(name, record):
    """The resistor inside a p-tap ring on VSS, its ports labelled."""
    layout = pcells.new_layout()
    top = layout.create_cell(name)

    core, rails = draw(layout, record.resistor, f"{name}_rppd")

    # the ring's pSD keeps EXTB.c from the EXTBlock and pSD.b from the pSD
    # at the edge of the enclosed box
    box = core.dbbox()
    inset = ptap_ring.clearance() - tech.rule("pSD_c1")
    extra = max(tech.rule("EXTB_c"), tech.rule("pSD_b")) - inset
    inner = ptap_ring.grow((box.left, box.bottom, box.right, box.top), max(0.0, extra))

    hole, outer = ptap_ring.enclose(top, core, record.ring, f"{name}_ring", inner)
    rails["VSS"] = ("Metal1", (outer[0], outer[1], outer[2], hole[1]))
    shapes.pins(top, rails)
    return CellView(name, layout, top, schematic(record.resistor, name))


TEST_RECORD = RppdTestRecord(resistor=RppdRecord(w=1.0, l=5.0, segments=3))


# ----------------------------------------------------------------------
# Resistance from the kit's model
# ----------------------------------------------------------------------

def _parameter(text, key, path):
    match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)(?=\s|$)", text, re.I | re.M)
    if not match:
        raise tech.KitError(f"no {key} for rppd in {path}")
    return number(match.group(1), path)


def model_parameters(corners=None, models=None):
    """Sheet resistance at res_typ, end resistance and width offsets of rppd.

    Returns rsh in ohm/sq, rzspec in ohm m, and the two width offsets in
    um: dw, which the subcircuit adds to w, and xw, which r3_cmc adds again.
    """
    corners = Path(corners) if corners else models_dir() / "cornerRES.lib"
    models  = Path(models) if models else models_dir() / "resistors_mod.lib"
    for path in (corners, models):
        if not path.is_file():
            raise tech.KitError(f"resistor model file missing: {path}")

    section = re.search(r"^\.LIB\s+res_typ\s*$(.*?)^\.ENDL", corners.read_text(),
                        re.M | re.S | re.I)
    if not section:
        raise tech.KitError(f"no res_typ section in {corners}")
    rsh = _parameter(section.group(1), "rsh_rppd", corners)

    text = models.read_text()
    subcircuit = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not subcircuit:
        raise tech.KitError(f"no rppd subcircuit in {models}")
    body = subcircuit.group(1)
    offset = re.search(r"\bweff\s*=\s*w\s*\+\s*([-+0-9.eE]+)", body, re.I)
    if not offset:
        raise tech.KitError(f"no weff = w + offset for rppd in {models}")
    card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\b(.*?)(?=^[^+\s])", body + "\n.",
                     re.M | re.S | re.I)
    if not card:
        raise tech.KitError(f"no res_rppd model card in {models}")
    return {
        "rsh":    rsh,
        "rzspec": _parameter(body, "rzspec", models),
        "dw":     number(offset.group(1), models) * 1e6,
        "xw":     _parameter(card.group(1), "xw", models),
    }


def hand_resistance(record, parameters):
    """Body squares at the effective width and both end resistances, in ohm."""
    width = record.w + parameters["dw"] + parameters["xw"]
    body  = parameters["rsh"] * record.l / width
    ends  = 2 * parameters["rzspec"] / (record.w * 1e-6)
    return record.segments * (body + ends)


VOLTAGE = 0.01

RESISTANCE_DECK = """\
* {name} resistance, written by areprim.primitives.rppd
.lib {library} res_typ
.temp 27
{cells}
xdut a 0 0 {name}
va a 0 dc {voltage}
.control
set num_threads=1
op
let rvalue = {voltage} / (-i(va))
echo "resistance = $&rvalue"
.endc
.end
"""


def simulated_resistance(text, name, folder, library=None, timeout=120):
    """Resistance from A to B of a written netlist at res_typ and 27 C."""
    library = Path(library) if library else models_dir() / "cornerRES.lib"
    if not library.is_file():
        raise tech.KitError(f"resistor corner file missing: {library}")
    deck = RESISTANCE_DECK.format(name=name, library=library.resolve(), cells=text,
                                  voltage=VOLTAGE)
    return measure(deck, "resistance", name, folder, timeout)


def model_resistance(record, name, folder):
    """The resistance that ngspice gives for the resistor's written netlist."""
    text = netlist.spice_text(schematic(record, name), "areprim.primitives.rppd")
    return simulated_resistance(text, name, folder)
