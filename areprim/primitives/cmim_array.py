# ======================================================================
# cmim_array.py          Array of MIM capacitor units, plates strapped
# ======================================================================

import math
import re
from dataclasses import dataclass
from decimal import Decimal
from numbers import Integral, Real
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit

from areprim import netlist, tech
from areprim.view import plain_view
from areprim.draw import pcells, shapes
# MeasureError stays importable from here, where callers catch it
from areprim.ngspice import MeasureError, measure, models_dir, number


class CmimError(ValueError):
    """An array record that can't be drawn."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

# The kit's cmim PCell spaces its Vmim cuts 0.84 um apart. Two cuts are
# needed for a top plate as wide as TM1.a, so a side holds both with
# their MIM.d enclosure.
PCELL_VIA_SPACE = 0.84


def least_side():
    return tech.on_grid(2 * (tech.rule("Mim_d") + tech.rule("TV1_a")) + PCELL_VIA_SPACE)


@dataclass(frozen=True)
class ArrayRecord:
    w:       float
    l:       float
    columns: int
    rows:    int

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real):
                raise CmimError(f"{name} must be a length in um, not {value!r}")
            if not math.isfinite(value):
                raise CmimError(f"{name} = {value} is not a length")
            if abs(tech.on_grid(value) - value) > 1e-9:
                raise CmimError(f"{name} = {value} um is off the grid")
            if value < least_side() - 1e-9:
                raise CmimError(f"{name} = {value} um is under {least_side()} um")
        for name in ("columns", "rows"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Integral):
                raise CmimError(f"{name} must be a whole number, not {value!r}")
            if value < 1:
                raise CmimError(f"{name} = {value}: at least one unit")

        unit = self.w * self.l
        if unit > tech.rule("Mim_g") + 1e-9:
            raise CmimError(f"unit area {unit:g} um2 is over {tech.rule('Mim_g'):g} um2")
        total = unit * self.columns * self.rows
        if total > tech.rule("Mim_gR") + 1e-9:
            raise CmimError(f"array area {total:g} um2 is over the "
                            f"{tech.rule('Mim_gR'):g} um2 a chip may hold")


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def _micro(value):
    return Decimal(f"{round(value, 4):g}") * µ


def schematic(record, name):
    """One cap_cmim per unit, top plate on PLUS."""
    module = h.Module(name=name)
    module.PLUS  = h.Port()
    module.MINUS = h.Port()
    params = ihp_hdl21.IhpCapParams(w=_micro(record.w), l=_micro(record.l), m=1)
    for row in range(record.rows):
        for column in range(record.columns):
            unit = kit.CAP_CMIM(params)(p=module.PLUS, n=module.MINUS)
            setattr(module, f"unit_{row}_{column}", unit)
    return module


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

STRAP = 2.0
RAIL  = 2.0


def _um(value):
    return f"{round(value, 4):g}u"


def _box(cell, label):
    """Bounding box of one layer of a cell, which must hold it."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(label))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise CmimError(f"the cmim cell has no {label}")
    return region.bbox().to_dtype(layout.dbu)


def _up(value):
    step = tech.grid()
    return tech.on_grid(math.ceil(value / step - 1e-9) * step)


def draw(layout, record, name):
    """Draw the array into a new cell; return the cell and its rails."""
    cell = layout.create_cell(name)
    unit = pcells.device(layout, "cmim", w=_um(record.w), l=_um(record.l))
    mim   = _box(unit, "MIM.drawing")
    plate = _box(unit, "TopMetal1.drawing")

    # pitch keeps the MIM space and the TopMetal1 space between plates
    gap_x = _up(max(tech.rule("Mim_b"), plate.width() - mim.width() + tech.rule("TM1_b")))
    gap_y = _up(max(tech.rule("Mim_b"), plate.height() - mim.height() + tech.rule("TM1_b")))
    pitch_x = tech.on_grid(record.w + gap_x)
    pitch_y = tech.on_grid(record.l + gap_y)
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(),
                                  db.DVector(pitch_x, 0), db.DVector(0, pitch_y),
                                  record.columns, record.rows))

    # bottom plates on one Metal5 sheet, widened on the left as the MINUS rail
    margin = tech.rule("Mim_c")
    right  = (record.columns - 1) * pitch_x + record.w
    top    = (record.rows - 1) * pitch_y + record.l
    minus  = (-margin - RAIL, -margin, -margin, top + margin)
    shapes.box(cell, "Metal5.drawing", minus[0], minus[1], right + margin, minus[3])

    # top plates strapped along each row to the PLUS rail on the right
    plate_right = (record.columns - 1) * pitch_x + plate.right
    rail_x1 = _up(plate_right + tech.rule("TM1_b"))
    plus = (rail_x1, plate.bottom, rail_x1 + RAIL,
            (record.rows - 1) * pitch_y + plate.top)
    shapes.box(cell, "TopMetal1.drawing", *plus)
    for row in range(record.rows):
        centre = row * pitch_y + record.l / 2
        y1 = tech.on_grid(centre - STRAP / 2)
        shapes.box(cell, "TopMetal1.drawing", plate.left, y1, rail_x1, y1 + STRAP)

    rails = {
        "PLUS":  ("TopMetal1", plus),
        "MINUS": ("Metal5", minus),
    }
    return cell, rails


def make(name, record):
    """The cmim array alone, its ports labelled."""
    return plain_view(name, record, draw, schematic)


def make_test(name, record):
    """The test cell is the array alone, as make draws it."""
    return make(name, record)


TEST_RECORD = ArrayRecord(w=10.0, l=10.0, columns=2, rows=2)


# ----------------------------------------------------------------------
# Capacitance from the kit's model
# ----------------------------------------------------------------------

def model_parameters(corners=None, models=None):
    """Area and perimeter capacitance of cap_cmim at cap_typ, in F/um2 and F/um."""
    corners = Path(corners) if corners else models_dir() / "cornerCAP.lib"
    models  = Path(models) if models else models_dir() / "capacitors_mod.lib"
    for path in (corners, models):
        if not path.is_file():
            raise tech.KitError(f"capacitor model file missing: {path}")

    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL", corners.read_text(),
                        re.M | re.S | re.I)
    if not section:
        raise tech.KitError(f"no cap_typ section in {corners}")
    area = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1),
                     re.M | re.I)
    if not area:
        raise tech.KitError(f"no cap_carea in the cap_typ section of {corners}")

    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", models.read_text(),
                     re.M | re.I)
    if not card:
        raise tech.KitError(f"no cmim_core model in {models}")
    side = re.search(r"\bCJSW\s*=\s*(\S+)", card.group(1), re.I)
    if not side:
        raise tech.KitError(f"no CJSW on the cmim_core model in {models}")
    return {"area": number(area.group(1), corners),
            "perimeter": number(side.group(1), models)}


def hand_capacitance(record, parameters):
    """Area and perimeter terms of every unit, in F."""
    unit = (parameters["area"] * record.w * record.l
            + parameters["perimeter"] * 2 * (record.w + record.l))
    return unit * record.columns * record.rows


FREQUENCY = 1e6

CAPACITANCE_DECK = """\
* {name} capacitance, written by areprim.primitives.cmim_array
.lib {library} cap_typ
.temp 27
{cells}
xdut plus 0 {name}
vplus plus 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let cvalue = imag(-i(vplus)) / (2 * pi * {frequency})
echo "capacitance = $&cvalue"
.endc
.end
"""


def simulated_capacitance(text, name, folder, library=None, timeout=120):
    """Capacitance from PLUS to MINUS of a written netlist, at cap_typ and 1 MHz."""
    library = Path(library) if library else models_dir() / "cornerCAP.lib"
    if not library.is_file():
        raise tech.KitError(f"capacitor corner file missing: {library}")
    deck = CAPACITANCE_DECK.format(name=name, library=library.resolve(), cells=text,
                                   frequency=f"{FREQUENCY:g}")
    return measure(deck, "capacitance", name, folder, timeout)


def model_capacitance(record, name, folder):
    """The capacitance that ngspice gives for the array's written netlist."""
    text = netlist.spice_text(schematic(record, name), "areprim.primitives.cmim_array")
    return simulated_capacitance(text, name, folder)
