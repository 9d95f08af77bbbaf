# ======================================================================
# shapes.py              Boxes, paths, contacts, via stacks and labels
# ======================================================================

import math

import klayout.db as db

from areprim import tech


# ----------------------------------------------------------------------
# Units and layers
# ----------------------------------------------------------------------

def dbu(value):
    """A length in um as integer database units, on the 5 nm grid."""
    return int(round(tech.on_grid(value) / tech.DBU))


def layer_index(layout, label):
    number, datatype = tech.layer(label)
    return layout.layer(number, datatype)


def box(cell, label, x1, y1, x2, y2):
    """A rectangle in um, corners snapped to the grid."""
    layout = cell.layout()
    shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                   dbu(max(x1, x2)), dbu(max(y1, y2)))
    cell.shapes(layer_index(layout, label)).insert(shape)
    return shape


def polygon(cell, label, points):
    """A polygon from (x, y) points in um, each snapped to the grid."""
    layout = cell.layout()
    shape = db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in points])
    cell.shapes(layer_index(layout, label)).insert(shape)
    return shape


def text(cell, label, string, x, y):
    layout = cell.layout()
    shape = db.Text(string, db.Trans(db.Point(dbu(x), dbu(y))))
    cell.shapes(layer_index(layout, label)).insert(shape)
    return shape


def pin(cell, metal, name, x1, y1, x2, y2):
    """A port: pin shape and its text on a metal's pin and text layers."""
    box(cell, f"{metal}.pin", x1, y1, x2, y2)
    text(cell, f"{metal}.text", name, (x1 + x2) / 2, (y1 + y2) / 2)


def pins(cell, rails):
    """Every rail of a map {port: (metal, (x1, y1, x2, y2))} made a port."""
    for name, (metal, (x1, y1, x2, y2)) in rails.items():
        pin(cell, metal, name, x1, y1, x2, y2)


# ----------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------

def cut_array(cell, label, x1, y1, x2, y2, size, space, margin):
    """As many square cuts as fit in a box, centred, keeping a margin."""
    columns, rows = cut_count(x1, y1, x2, y2, size, space, margin)
    if columns == 0 or rows == 0:
        raise ValueError(f"no {label} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    start_x = tech.on_grid(x1 + ((x2 - x1) - used_x) / 2)
    start_y = tech.on_grid(y1 + ((y2 - y1) - used_y) / 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cell, label, x, y, x + size, y + size)
    return columns * rows


# ----------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "TopMetal1", "TopMetal2"]

# Cut layer between METALS[i] and METALS[i + 1]: its size and space, its
# enclosure by the metal below and the metal above, and the wider space of
# a large array with the row count beyond which it applies, as rule keys.
VIAS = [
    ("Via1",    "V1_a",  "V1_b",  "V1_c1",  "Vn_c1", "V1_b1", "V1_b1_nr"),
    ("Via2",    "Vn_a",  "Vn_b",  "Vn_c1",  "Vn_c1", "Vn_b1", "Vn_b1_nr"),
    ("Via3",    "Vn_a",  "Vn_b",  "Vn_c1",  "Vn_c1", "Vn_b1", "Vn_b1_nr"),
    ("Via4",    "Vn_a",  "Vn_b",  "Vn_c1",  "Vn_c1", "Vn_b1", "Vn_b1_nr"),
    ("TopVia1", "TV1_a", "TV1_b", "TV1_c",  "TV1_d", None,    None),
    ("TopVia2", "TV2_a", "TV2_b", "TV2_c",  "TV2_d", None,    None),
]


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over a box, with cuts."""
    low  = METALS.index(bottom)
    high = METALS.index(top)
    if high <= low:
        raise ValueError(f"via stack from {bottom} to {top}")
    for level in range(low, high + 1):
        box(cell, f"{METALS[level]}.drawing", x1, y1, x2, y2)
    for level in range(low, high):
        via_cuts(cell, METALS[level], x1, y1, x2, y2)


def cut_count(x1, y1, x2, y2, size, space, margin):
    """Columns and rows of square cuts that fit in a box, keeping a margin."""
    width  = (x2 - x1) - 2 * margin
    height = (y2 - y1) - 2 * margin
    columns = max(0, int(math.floor((width + space) / (size + space) + 1e-9)))
    rows    = max(0, int(math.floor((height + space) / (size + space) + 1e-9)))
    return columns, rows


def via_cuts(cell, bottom, x1, y1, x2, y2):
    """The cuts from a metal to the one above over a box, enclosed by both.

    An array of more than a few rows in both directions needs the wider
    array space, so the count is taken first at the plain space.
    """
    cut, size, space, below, above, wide, rows = VIAS[METALS.index(bottom)]
    margin = max(tech.rule(below), tech.rule(above))
    size, space = tech.rule(size), tech.rule(space)
    if wide is not None:
        limit = tech.rule(rows)
        if min(cut_count(x1, y1, x2, y2, size, space, margin)) > limit:
            space = tech.rule(wide)
    return cut_array(cell, f"{cut}.drawing", x1, y1, x2, y2, size, space, margin)
