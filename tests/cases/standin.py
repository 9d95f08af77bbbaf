# ======================================================================
# standin.py             Stand-in spiral cells for the extraction tests
# ======================================================================

import argparse
import math
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import klayout.db as db
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit

from areprim import netlist
from areprim.draw import pcells, shapes

ORIGIN = "tests/cases/standin.py"

# ----------------------------------------------------------------------
# Spiral geometry
# ----------------------------------------------------------------------

WIDTH      = 10.0
SPACE      = 3.0
OUTER      = 50.0        # apothem of the outer turn's outer edge
GAP        = 6.5         # half width of the opening at the bottom
LEAD_END   = -75.0
MARKER     = 75.0

TURNS      = 2
INNER      = OUTER - TURNS * WIDTH - (TURNS - 1) * SPACE
DIAMETER   = 2 * INNER


def octagon(apothem, x=0.0, y=0.0):
    """Regular octagon on the grid, its slanted edges at exactly 45 degrees."""
    half = shapes.dbu(apothem * math.tan(math.pi / 8))
    side = shapes.dbu(apothem)
    cx, cy = shapes.dbu(x), shapes.dbu(y)
    corners = [(half, side), (side, half), (side, -half), (half, -side),
               (-half, -side), (-side, -half), (-side, half), (-half, side)]
    return db.Polygon([db.Point(cx + px, cy + py) for px, py in corners])


def um_box(x1, y1, x2, y2):
    return db.Box(shapes.dbu(x1), shapes.dbu(y1), shapes.dbu(x2), shapes.dbu(y2))


def insert(cell, label, item):
    cell.shapes(shapes.layer_index(cell.layout(), label)).insert(item)


def draw_spiral(layout, name="spiral_x"):
    """Two octagonal turns on TopMetal2 with a TopMetal1 underpass."""
    cell = layout.create_cell(name)
    opening = db.Region(um_box(-GAP, -OUTER - 1, GAP, 0))

    outer = (db.Region(octagon(OUTER)) - db.Region(octagon(OUTER - WIDTH))) - opening
    inner_out = OUTER - WIDTH - SPACE
    inner = (db.Region(octagon(inner_out)) - db.Region(octagon(INNER))) - opening
    metal = outer + inner

    # turn-to-turn step across the opening
    metal.insert(db.Polygon([
        db.Point(shapes.dbu(GAP), shapes.dbu(-OUTER)),
        db.Point(shapes.dbu(GAP), shapes.dbu(-OUTER + WIDTH)),
        db.Point(shapes.dbu(-GAP), shapes.dbu(-inner_out + WIDTH)),
        db.Point(shapes.dbu(-GAP), shapes.dbu(-inner_out)),
    ]))

    # outer lead to LA
    metal.insert(um_box(-GAP - WIDTH, -70, -GAP, -OUTER + WIDTH))
    insert(cell, "TopMetal2.drawing", metal.merged())
    insert(cell, "TopMetal1.drawing", um_box(-GAP - WIDTH, LEAD_END, -GAP, -62))
    shapes.via_stack(cell, "TopMetal1", "TopMetal2", -GAP - WIDTH, -70, -GAP, -62)

    # underpass from the inner end to LB
    insert(cell, "TopMetal1.drawing", um_box(GAP, LEAD_END, GAP + WIDTH, -INNER))
    shapes.via_stack(cell, "TopMetal1", "TopMetal2", GAP, -inner_out, GAP + WIDTH, -INNER)

    for pin, x1 in (("LA", -GAP - WIDTH), ("LB", GAP)):
        for label in ("IND.pin", "TopMetal1.pin"):
            shapes.box(cell, label, x1, LEAD_END, x1 + WIDTH, LEAD_END + 2)
        shapes.text(cell, "IND.text", pin, x1 + WIDTH / 2, LEAD_END + 1)

    insert(cell, "IND.drawing", octagon(MARKER))
    for metal in ("Metal1", "Metal2", "TopMetal1", "TopMetal2"):
        insert(cell, f"{metal}.nofill", octagon(MARKER))
    shapes.text(cell, "TEXT.drawing", "inductor2", 0, 0)
    return cell


# ----------------------------------------------------------------------
# Wiring in the top cell
# ----------------------------------------------------------------------

def pin_box(trans, name):
    """A spiral pin's box in the top cell, for a placement trans."""
    x1 = -GAP - WIDTH if name == "LA" else GAP
    return um_box(x1, LEAD_END, x1 + WIDTH, LEAD_END + 2).transformed(trans)


def lead_down(top, box, down, metal):
    """TopMetal1 down from a pin box, then a via stack to a lower metal."""
    x1, x2 = box.left * 0.001, box.right * 0.001
    y = box.bottom * 0.001
    shapes.box(top, "TopMetal1.drawing", x1, y - down, x2, box.top * 0.001)
    shapes.via_stack(top, metal, "TopMetal1", x1, y - down - 10, x2, y - down)
    return x1, y - down - 10, x2, y - down


def ground_tap(layout, top, x, y):
    tap = pcells.device(layout, "ptap1", w="2u", l="2u")
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(shapes.dbu(x), shapes.dbu(y))))
    shapes.pin(top, "Metal1", "VSS", x + 0.2, y + 0.2, x + 1.8, y + 1.8)


def spiral_one(layout, name, wire_lb=True, spiral=True, nested=False):
    """One spiral between ports LA and LB, substrate tied to VSS."""
    top = layout.create_cell(name)
    trans = db.Trans()
    if spiral and nested:
        cell = draw_spiral(layout)
        block = layout.create_cell("block")
        inward = db.Trans(shapes.dbu(-200), shapes.dbu(-100))
        block.insert(db.CellInstArray(cell.cell_index(), inward))
        top.insert(db.CellInstArray(block.cell_index(), inward.inverted()))
    elif spiral:
        cell = draw_spiral(layout)
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    x1, y1, x2, y2 = lead_down(top, pin_box(trans, "LA"), 25, "Metal2")
    shapes.box(top, "Metal2.drawing", -60, y1, x2, y2)
    shapes.pin(top, "Metal2", "LA", -60, y1, -55, y2)
    if wire_lb:
        x1, y1, x2, y2 = lead_down(top, pin_box(trans, "LB"), 25, "Metal1")
        shapes.box(top, "Metal1.drawing", x1, y1, 60, y2)
        shapes.pin(top, "Metal1", "LB", 55, y1, 60, y2)
    ground_tap(layout, top, -1, -140)
    return top


def spiral_two(layout, name):
    """Two spirals in series through MID, the second one mirrored."""
    top = layout.create_cell(name)
    cell = draw_spiral(layout)
    first = db.Trans()
    second = db.Trans(db.Trans.M90, shapes.dbu(300), 0)
    for trans in (first, second):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    x1, y1, x2, y2 = lead_down(top, pin_box(first, "LA"), 25, "Metal2")
    shapes.box(top, "Metal2.drawing", -60, y1, x2, y2)
    shapes.pin(top, "Metal2", "LA", -60, y1, -55, y2)

    x1, y1, _, y2 = lead_down(top, pin_box(first, "LB"), 25, "Metal2")
    _, _, x2, _ = lead_down(top, pin_box(second, "LB"), 25, "Metal2")
    shapes.box(top, "Metal2.drawing", x1, y1, x2, y2)
    shapes.text(top, "Metal2.text", "MID", 150, (y1 + y2) / 2)

    x1, y1, x2, y2 = lead_down(top, pin_box(second, "LA"), 25, "Metal1")
    shapes.box(top, "Metal1.drawing", x1, y1, 360, y2)
    shapes.pin(top, "Metal1", "LB", 355, y1, 360, y2)
    ground_tap(layout, top, 149, -140)
    return top


def plain(layout, name):
    """One nmos with Metal1 wiring and no spiral."""
    top = layout.create_cell(name)
    device = pcells.device(layout, "nmos", w="2u", l="0.13u", ng="1")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    shapes.box(top, "Metal1.drawing", 0.58, 2.0, 0.74, 6.0)
    shapes.box(top, "Metal1.drawing", 0.58, 5.0, 20.0, 6.0)
    shapes.pin(top, "Metal1", "D", 19.0, 5.0, 20.0, 6.0)
    shapes.pin(top, "Metal1", "S", 0.07, 0.5, 0.23, 1.5)
    shapes.text(top, "GatPoly.drawing", "G", 0.405, 2.1)
    ground_tap(layout, top, -6, 0)
    return top


def kit_spiral(layout, name):
    """The kit's own inductor2 PCell between LA and LB."""
    pcells.library()
    cell = layout.create_cell("inductor2", pcells.LIBRARY,
                              {"w": "8u", "s": "2.1u", "d": "40u", "nr_r": 2})
    if cell is None or cell.bbox().empty():
        raise RuntimeError("the kit's inductor2 PCell drew nothing")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    pins = {}
    for shape in cell.shapes(shapes.layer_index(layout, "IND.text")).each():
        if shape.is_text():
            pins[shape.text.string] = shape.text.trans.disp.x * layout.dbu
    for pin, metal in (("LA", "Metal2"), ("LB", "Metal1")):
        x = pins[pin]
        shapes.box(top, "TopMetal1.drawing", x - 4, -20, x + 4, 0)
        shapes.via_stack(top, metal, "TopMetal1", x - 4, -30, x + 4, -20)
        shapes.pin(top, metal, pin, x - 4, -30, x + 4, -25)
    ground_tap(layout, top, -1, -60)
    return top


# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

@h.paramclass
class SpiralParams:
    w    = h.Param(dtype=h.Scalar, desc="track width in m",     default=WIDTH / 1e6)
    s    = h.Param(dtype=h.Scalar, desc="track spacing in m",   default=SPACE / 1e6)
    d    = h.Param(dtype=h.Scalar, desc="inner diameter in m",  default=DIAMETER / 1e6)
    nr_r = h.Param(dtype=int,      desc="turns",                default=TURNS)


Inductor2 = h.ExternalModule(
    name="inductor2",
    port_list=[h.Inout(name="p"), h.Inout(name="m"), h.Inout(name="sub")],
    paramtype=SpiralParams,
)


def one_schematic(name, params=SpiralParams()):
    module = h.Module(name=name)
    module.LA, module.LB, module.VSS = h.Inout(), h.Inout(), h.Inout()
    module.xl = Inductor2(params)(p=module.LA, m=module.LB, sub=module.VSS)
    return module


def two_schematic(name):
    module = h.Module(name=name)
    module.LA, module.LB, module.VSS = h.Inout(), h.Inout(), h.Inout()
    module.MID = h.Signal()
    module.xl1 = Inductor2(SpiralParams())(p=module.LA, m=module.MID, sub=module.VSS)
    module.xl2 = Inductor2(SpiralParams())(p=module.LB, m=module.MID, sub=module.VSS)
    return module


def plain_schematic(name):
    module = h.Module(name=name)
    module.D, module.G, module.S, module.VSS = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    params = ihp_hdl21.IhpMosParams(w=2 * µ, l=0.13 * µ, ng=1, m=1)
    module.xm = kit.LV_NMOS(params)(d=module.D, g=module.G, s=module.S, b=module.VSS)
    return module


def kit_schematic(name):
    params = SpiralParams(w=8e-6, s=2.1e-6, d=40e-6, nr_r=2)
    return one_schematic(name, params)


# ----------------------------------------------------------------------
# Model stand-in
# ----------------------------------------------------------------------

MODEL = """\
* Generated by {origin}; stand-in for the project's spiral model
.subckt inductor2 p m sub w=10u s=3u d=54u nr_r=2 cox=1
L1 p mid 1n
R1 mid m 2
C1 p sub {{cox * 10f}}
C2 m sub {{cox * 10f}}
.ends inductor2
"""


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

CELLS = {
    "standin_one":      (lambda layout, name: spiral_one(layout, name), one_schematic),
    "standin_two":      (spiral_two, two_schematic),
    "standin_plain":    (plain, plain_schematic),
    "standin_open":     (lambda layout, name: spiral_one(layout, name, wire_lb=False),
                         one_schematic),
    "standin_missing":  (lambda layout, name: spiral_one(layout, name, spiral=False),
                         one_schematic),
    "standin_kit":      (kit_spiral, kit_schematic),
    "standin_nested":   (lambda layout, name: spiral_one(layout, name, nested=True),
                         one_schematic),
}


def write_cell(name, root, draw=None, schematic=None):
    draw = draw or CELLS[name][0]
    schematic = schematic or CELLS[name][1]
    layout = pcells.new_layout()
    draw(layout, name)
    gds = root / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    spice = root / "netlist" / f"{name}.spice"
    netlist.write_spice(schematic(name), spice, origin=ORIGIN)
    return gds, spice


def write_garbled(root, name="standin_garbled", source="standin_one"):
    """A stand-in whose schematic holds one line that is no SPICE."""
    gds, spice = write_cell(source, root)
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(source).name = name
    target_gds = gds.with_name(f"{name}.gds")
    layout.write(str(target_gds))
    text = spice.read_text().replace(f".SUBCKT {source}", f".SUBCKT {name}")
    text = text.replace(".ENDS", "this line is no element ((\n.ENDS")
    target = spice.with_name(f"{name}.spice")
    target.write_text(text)
    return target_gds, target


def write_model(root):
    path = root / "models" / "inductor2.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(MODEL.format(origin=ORIGIN))
    return path


def write_all(root):
    for name in CELLS:
        write_cell(name, root)
    write_garbled(root)
    write_model(root)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tests/cases/standin.py")
    parser.add_argument("--out", default=Path(__file__).parent / "generated", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for name in args.cells or CELLS:
        print(" ".join(str(path) for path in write_cell(name, args.out)))
    print(" ".join(str(path) for path in write_garbled(args.out)))
    print(write_model(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
