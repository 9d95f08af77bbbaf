# ======================================================================
# layout.py              Spirals found, cut out and labelled in a layout
# ======================================================================

from dataclasses import dataclass, field

import klayout.db as db

from areprim import tech
from areprim.extract.spice import SPIRAL_MODEL, ExtractError

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

SPIRAL_MARKER = "IND.drawing"
SPIRAL_TEXT   = "TEXT.drawing"
SPIRAL_PINS   = ("LA", "LB")

METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "TopMetal1", "TopMetal2", "MIM"]

# Cut layer and the two conductors it joins. Cont is taken only where it
# lands on GatPoly: diffusion is split by gates, so joining through Activ
# without device recognition would short sources to drains.
CUTS = [
    ("Cont",    "GatPoly",   "Metal1"),
    ("Via1",    "Metal1",    "Metal2"),
    ("Via2",    "Metal2",    "Metal3"),
    ("Via3",    "Metal3",    "Metal4"),
    ("Via4",    "Metal4",    "Metal5"),
    ("TopVia1", "Metal5",    "TopMetal1"),
    ("TopVia2", "TopMetal1", "TopMetal2"),
    ("Vmim",    "MIM",       "TopMetal1"),
]

# Fill exclusions, drawn by the spiral over its whole area. Magic reads
# them as obstructions on the metal planes, which hide the fringe of every
# edge beside them, so they are dropped before the spiral is extracted.
FILL_EXCLUSIONS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3",
                   "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def cut_layers():
    return [tech.layer(f"{cut}.drawing") for cut, _, _ in CUTS]


def conductor_layers(metal):
    """Drawing and pin layers that Magic reads as one conductor."""
    keys = [tech.layer(f"{metal}.drawing")]
    try:
        keys.append(tech.layer(f"{metal}.pin"))
    except KeyError:
        pass
    return keys


def text_layers(metal):
    """Layers whose texts Magic takes as labels of a conductor."""
    keys = []
    for purpose in ("drawing", "pin", "text"):
        try:
            keys.append(tech.layer(f"{metal}.{purpose}"))
        except KeyError:
            pass
    return keys


def find_layer(layout, key):
    """Index of a layer in a layout, or -1 where the layout has none."""
    index = layout.find_layer(*key)
    return -1 if index is None else index


# ----------------------------------------------------------------------
# Spirals in the layout
# ----------------------------------------------------------------------

@dataclass
class SpiralPin:
    name:   str
    metal:  str
    region: db.Region   # in the top cell's coordinates


@dataclass
class SpiralPlace:
    cell:  str
    trans: db.ICplxTrans
    pins:  dict = field(default_factory=dict)
    nets:  dict = field(default_factory=dict)


def texts_of(cell, index):
    if index < 0:
        return []
    return [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]


def is_spiral(layout, cell):
    """A cell with the IND marker and the text inductor2 among its shapes."""
    marker = find_layer(layout, tech.layer(SPIRAL_MARKER))
    label = find_layer(layout, tech.layer(SPIRAL_TEXT))
    if marker < 0 or label < 0 or cell.shapes(marker).is_empty():
        return False
    return any(text.string == SPIRAL_MODEL for text in texts_of(cell, label))


def spiral_cells(layout):
    return {cell.cell_index() for cell in layout.each_cell() if is_spiral(layout, cell)}


def spiral_places(layout, top, spirals):
    """Each placed spiral with its transformation into the top cell."""
    places = []

    def walk(cell, trans):
        for inst in cell.each_inst():
            child = layout.cell(inst.cell_index)
            for each in inst.cell_inst.each_cplx_trans():
                total = trans * each
                if child.cell_index() in spirals:
                    if abs(total.mag - 1) > 1e-9:
                        raise ExtractError(f"spiral {child.name} is placed magnified "
                                           f"by {total.mag:g}")
                    places.append(SpiralPlace(child.name, total))
                else:
                    walk(child, total)

    walk(top, db.ICplxTrans())
    return places


def region_of(layout, cell, keys):
    region = db.Region()
    for key in keys:
        index = find_layer(layout, key)
        if index >= 0:
            region.insert(db.Region(cell.begin_shapes_rec(index)))
    return region.merged()


def pin_regions(layout, cell):
    """LA and LB of a spiral: metal under each pin text, cut to its pin box."""
    pin_boxes = db.Region()
    for label in ["IND.pin"] + [f"{metal}.pin" for metal in METALS]:
        try:
            index = find_layer(layout, tech.layer(label))
        except KeyError:
            continue
        if index >= 0:
            pin_boxes.insert(db.Region(cell.begin_shapes_rec(index)))
    pin_boxes.merge()

    # pin texts on IND.text first, as the kit's deck reads them
    preferred = find_layer(layout, tech.layer("IND.text"))
    points = {}
    for index in [preferred] + [i for i in layout.layer_indexes() if i != preferred]:
        for text in texts_of(cell, index):
            if text.string in SPIRAL_PINS:
                points.setdefault(text.string, []).append(text.trans.disp)
        if len(points) == len(SPIRAL_PINS):
            break

    pins = {}
    for name in SPIRAL_PINS:
        if name not in points:
            raise ExtractError(f"spiral {cell.name} has no pin text {name}")
        if len(set(points[name])) > 1:
            raise ExtractError(f"spiral {cell.name} has pin text {name} "
                               f"at {len(set(points[name]))} places")
        point = points[name][0]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        box = pin_boxes.interacting(probe)
        if box.is_empty():
            half = int(round(0.5 / layout.dbu))
            box = db.Region(db.Box(point.x - half, point.y - half,
                                   point.x + half, point.y + half))
        for metal in ("TopMetal1", "TopMetal2", "Metal5", "Metal4", "Metal3",
                      "Metal2", "Metal1"):
            metal_region = region_of(layout, cell, conductor_layers(metal))
            under = metal_region.interacting(probe) & box
            if not under.is_empty():
                pins[name] = (metal, under.merged())
                break
        else:
            raise ExtractError(f"pin {name} of spiral {cell.name} is on no metal")
    return pins


# ----------------------------------------------------------------------
# Net names at the spiral pins
# ----------------------------------------------------------------------

def label_nets(layout, top):
    """Connectivity of the flattened cell, labelled by the top cell's texts."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    conductors = {}
    for metal in METALS:
        region = region_of(layout, top, conductor_layers(metal))
        key = tech.layer(f"{metal}.drawing")
        index = flat.layer(*key)
        flat_top.shapes(index).insert(region)
        conductors[metal] = index
    cuts = {}
    for cut, _, _ in CUTS:
        key = tech.layer(f"{cut}.drawing")
        region = region_of(layout, top, [key])
        index = flat.layer(*key)
        flat_top.shapes(index).insert(region)
        cuts[cut] = index

    labels = []
    for metal in METALS:
        for key in text_layers(metal):
            index = find_layer(layout, key)
            for text in texts_of(top, index):
                labels.append((metal, text.string, text.trans.disp))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    regions = {metal: l2n.make_layer(index, metal) for metal, index in conductors.items()}
    for metal, region in regions.items():
        l2n.connect(region)
    for cut, below, above in CUTS:
        region = l2n.make_layer(cuts[cut], cut)
        l2n.connect(region)
        l2n.connect(region, regions[below])
        l2n.connect(region, regions[above])
    l2n.extract_netlist()

    names = {}
    for metal, string, point in labels:
        net = l2n.probe_net(regions[metal], point)
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(string)
    return l2n, regions, names


def inside(region):
    """A point inside a region's first polygon."""
    for polygon in region.each_merged():
        return polygon.decompose_convex()[0].bbox().center()
    raise ExtractError("empty pin region")


def name_pin_nets(layout, top, places):
    l2n, regions, names = label_nets(layout, top)
    for place in places:
        for pin in place.pins.values():
            point = inside(pin.region)
            net = l2n.probe_net(regions[pin.metal], point)
            found = set(names.get(net.cluster_id, ())) if net is not None else set()
            where = (f"{place.cell} pin {pin.name} at "
                     f"{point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f} um")
            if not found:
                raise ExtractError(f"net of spiral {where} not found: "
                                   f"it carries no label in the top cell")
            if len(found) > 1:
                raise ExtractError(f"net of spiral {where} carries several labels: "
                                   f"{', '.join(sorted(found))}")
            place.nets[pin.name] = found.pop()


# ----------------------------------------------------------------------
# Layout copies
# ----------------------------------------------------------------------

def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def top_cell(layout, name, source):
    cell = layout.cell(name)
    if cell is None:
        raise ExtractError(f"{source} has no cell {name}")
    return cell


def marker_region(layout, cell):
    return region_of(layout, cell, [tech.layer(SPIRAL_MARKER)])


def wired_layers():
    """Conductor and cut layers, each a list of the keys Magic reads as one."""
    return [conductor_layers(metal) for metal in METALS] + [[key] for key in cut_layers()]


def clip_to_marker(layout, cell):
    """Keep a spiral's conductors and cuts inside its IND marker, flat in cell.

    The extraction splits the metal at the marker edge: the spiral-alone
    run takes what lies inside, the wiring run takes everything outside,
    the spiral's own lead pads among it, so no shape is counted twice.
    """
    marker = marker_region(layout, cell)
    if marker.is_empty():
        raise ExtractError(f"spiral {cell.name} has no {SPIRAL_MARKER} shape")
    for keys in wired_layers():
        for key in keys:
            index = find_layer(layout, key)
            if index < 0:
                continue
            inside_marker = db.Region(cell.begin_shapes_rec(index)) & marker
            for each in [cell] + [layout.cell(i) for i in cell.called_cells()]:
                shapes_here = each.shapes(index)
                doomed = [shape for shape in shapes_here.each() if not shape.is_text()]
                for shape in doomed:
                    shapes_here.erase(shape)
            cell.shapes(index).insert(inside_marker)


def outside_marker(layout, cell):
    """A spiral's conductors and cuts beyond its marker, by layer key."""
    marker = marker_region(layout, cell)
    found = {}
    for keys in wired_layers():
        for key in keys:
            index = find_layer(layout, key)
            if index >= 0:
                region = db.Region(cell.begin_shapes_rec(index)) - marker
                if not region.is_empty():
                    found[key] = region
    return found


def without_spirals(path, name):
    """The layout with spirals cut out at their markers, a labelled stub at each pin."""
    layout = read_layout(path)
    top = top_cell(layout, name, path)
    spirals = spiral_cells(layout)
    if top.cell_index() in spirals:
        raise ExtractError(f"{name} is itself a spiral; extract a cell that places it")
    places = spiral_places(layout, top, spirals)

    pins_of, beyond_of = {}, {}
    for place in places:
        if place.cell not in pins_of:
            cell = layout.cell(place.cell)
            marker = marker_region(layout, cell)
            pins = {}
            for pin, (metal, region) in pin_regions(layout, cell).items():
                stub = region - marker
                pins[pin] = (metal, stub if not stub.is_empty() else region)
            pins_of[place.cell] = pins
            beyond_of[place.cell] = outside_marker(layout, cell)
        for pin, (metal, region) in pins_of[place.cell].items():
            place.pins[pin] = SpiralPin(pin, metal, region.transformed(place.trans))

    for index in spirals:
        for parent in list(layout.each_cell()):
            doomed = [inst for inst in parent.each_inst() if inst.cell_index == index]
            for inst in doomed:
                inst.delete()
    for index in spirals:
        if layout.is_valid_cell_index(index):
            layout.prune_cell(index, -1)

    for place in places:
        for key, region in beyond_of[place.cell].items():
            top.shapes(layout.layer(*key)).insert(region.transformed(place.trans))
        for pin in place.pins.values():
            key = tech.layer(f"{pin.metal}.drawing")
            top.shapes(layout.layer(*key)).insert(pin.region)
    name_pin_nets(layout, top, places)
    for place in places:
        for pin in place.pins.values():
            key = tech.layer(f"{pin.metal}.text")
            text = db.Text(place.nets[pin.name], db.Trans(inside(pin.region)))
            top.shapes(layout.layer(*key)).insert(text)
    return layout, places


def spiral_alone(path, name, drop_fill=True):
    """One spiral cell as a top cell, cut at its marker, its pins labelled."""
    source = read_layout(path)
    cell = top_cell(source, name, path)
    layout = db.Layout()
    layout.dbu = source.dbu
    copy = layout.create_cell(name)
    copy.copy_tree(cell)
    clip_to_marker(layout, copy)
    for metal in FILL_EXCLUSIONS if drop_fill else []:
        index = find_layer(layout, tech.layer(f"{metal}.nofill"))
        if index >= 0:
            layout.clear_layer(index)
    for pin, (metal, region) in pin_regions(layout, copy).items():
        key = tech.layer(f"{metal}.text")
        copy.shapes(layout.layer(*key)).insert(db.Text(pin, db.Trans(inside(region))))
    return layout
