# ======================================================================
# spiral_deck.py         Spiral parameters measured the kit deck's way
# ======================================================================

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from areprim import tech

# ----------------------------------------------------------------------
# Layers the deck reads
# ----------------------------------------------------------------------

RECOGNITION = {
    "TopMetal2": "TopMetal2.drawing",
    "TopMetal1": "TopMetal1.drawing",
    "marker":    "IND.drawing",
    "pin":       "IND.pin",
    "pin_text":  "IND.text",
    "name_text": "TEXT.drawing",
}


class MeasureError(RuntimeError):
    """The drawing holds no spiral that the deck would recognise."""


def _region(layout, cell, label):
    number, datatype = tech.layer(label)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _exact_texts(layout, cell, label, name):
    number, datatype = tech.layer(label)
    index = layout.find_layer(number, datatype)
    found = db.Texts()
    if index is None:
        return found
    for text in db.Texts(cell.begin_shapes_rec(index)).each():
        if text.string.upper() == name.upper():
            found.insert(text)
    return found


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def measure_cell(layout, cell):
    """w, s, d (um) and nr_r of the one inductor2 in a cell.

    The steps follow the deck's recognition and its parameter
    calculation, written here with klayout.db.
    """
    metal2 = _region(layout, cell, RECOGNITION["TopMetal2"])
    metal1 = _region(layout, cell, RECOGNITION["TopMetal1"])
    marker = _region(layout, cell, RECOGNITION["marker"]).merged()
    pins   = _region(layout, cell, RECOGNITION["pin"])

    # core and ports
    core = ((metal2 + metal1).merged() & marker).merged()
    ports = (pins & core).interacting(marker.edges())
    port_a = ports.interacting(_exact_texts(layout, cell, RECOGNITION["pin_text"], "LA"))
    port_b = ports.interacting(_exact_texts(layout, cell, RECOGNITION["pin_text"], "LB"))
    core = core.interacting(port_a).interacting(port_b)
    named = marker.interacting(_exact_texts(layout, cell, RECOGNITION["name_text"],
                                            "inductor2"))
    named = named.interacting(core)
    if core.is_empty() or named.count() != 1:
        raise MeasureError(f"no inductor2 marker holding a core with LA and LB "
                           f"in {cell.name}")
    both_ports = (port_a + port_b).merged()
    if both_ports.count() != 2:
        raise MeasureError(f"inductor2 in {cell.name} has {both_ports.count()} "
                           f"ports, not 2")

    # width and space on TopMetal2
    measured = (metal2 & core).merged()
    longest = max(edge.length() for edge in named.edges().each())
    inside = measured & named
    widths = [pair.distance() for pair in
              inside.width_check(longest, False, db.Metrics.Projection,
                                 None, 10).each()]
    widths = [value for value in widths if value]
    spaces = [pair.distance() for pair in
              inside.space_check(longest, False, db.Metrics.Projection).each()]
    if not widths or not spaces:
        raise MeasureError(f"no track width or space found in {cell.name}")
    width = min(widths)
    space = min(spaces)

    # turns and diameter
    turns = measured.count()
    extent = core.extents().edges()
    port_edges = extent.interacting(both_ports)
    remaining = extent.not_interacting(port_edges)
    diameter = remaining.length() - 2 * (turns - 1) * space - 2 * turns * width
    diameter = max(diameter, 0)

    dbu = layout.dbu
    return {"w": round(width * dbu, 6), "s": round(space * dbu, 6),
            "d": round(diameter * dbu, 6), "nr_r": turns}


# ----------------------------------------------------------------------
# Grid and edge angles
# ----------------------------------------------------------------------

def drawing_faults(layout, cell, grid=None):
    """Every vertex off the grid and every edge not at 0, 45 or 90 degrees."""
    step = int(round((grid or tech.grid()) / layout.dbu))
    faults = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            where = f"{info.layer}/{info.datatype}"
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                if point.x % step or point.y % step:
                    faults.append(f"text {shape.text.string!r} on {where} "
                                  f"off grid at {point}")
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                for edge in polygon.each_edge():
                    if edge.p1.x % step or edge.p1.y % step:
                        faults.append(f"vertex off grid on {where} at {edge.p1}")
                    dx, dy = abs(edge.dx()), abs(edge.dy())
                    if dx and dy and dx != dy:
                        faults.append(f"edge {edge} on {where} is not at "
                                      f"0, 45 or 90 degrees")
            shapes.next()
    return faults


def measure_gds(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no layout {path}")
    layout = db.Layout()
    layout.read(str(path))
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise MeasureError(f"{path} has {len(tops)} top cells")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"no cell {cell_name} in {path}")
    return measure_cell(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.primitives.spiral_deck")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        values = measure_gds(args.gds, args.cell)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
