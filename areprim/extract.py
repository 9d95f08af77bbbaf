# ======================================================================
# extract.py             Parasitic netlists of cells that hold spirals
# ======================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from areprim import tech

ORIGIN = "areprim.extract"


class ExtractError(RuntimeError):
    """A step of the extraction can't run or can't be trusted."""


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

SPIRAL_MARKER = "IND.drawing"
SPIRAL_TEXT   = "TEXT.drawing"
SPIRAL_MODEL  = "inductor2"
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
# SPICE reading
# ----------------------------------------------------------------------

@dataclass
class Element:
    name:   str
    nodes:  list
    model:  str
    params: list = field(default_factory=list)
    value:  str = ""


@dataclass
class Subckt:
    name:     str
    ports:    list
    elements: list = field(default_factory=list)


def logical_lines(text, source):
    """Join continuation lines, dropping comments and blank lines."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


PARAM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def split_params(tokens, source, number):
    """Positional tokens and key=value pairs of one element line."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, params = [], []
    for token in joined.split():
        if "=" in token:
            match = PARAM.match(token)
            if not match:
                raise ExtractError(f"{source}:{number}: unreadable parameter {token!r}")
            params.append((match.group(1), match.group(2)))
        elif params:
            raise ExtractError(f"{source}:{number}: {token!r} after the parameters")
        else:
            positional.append(token)
    return positional, params


def parse_element(number, line, source):
    tokens = line.split()
    kind = tokens[0][0].upper()
    positional, params = split_params(tokens[1:], source, number)
    if kind == "X":
        if len(positional) < 2:
            raise ExtractError(f"{source}:{number}: instance with no nodes or subcircuit")
        return Element(tokens[0], positional[:-1], positional[-1], params)
    if kind in ("C", "R"):
        if len(positional) != 3:
            raise ExtractError(f"{source}:{number}: {kind} element needs two nodes and a value")
        return Element(tokens[0], positional[:2], kind, params, positional[2])
    raise ExtractError(f"{source}:{number}: unparsed line {line!r}")


def read_spice(text, source):
    """Every subcircuit of a SPICE file, by name."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, source):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"{source}:{number}: .subckt inside {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise ExtractError(f"{source}:{number}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ExtractError(f"{source}:{number}: .ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif current is not None and keyword[0] in "xcr":
            current.elements.append(parse_element(number, line, source))
        else:
            raise ExtractError(f"{source}:{number}: unparsed line {line!r}")
    if current is not None:
        raise ExtractError(f"{source}: subcircuit {current.name} has no .ends")
    return subckts


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 5.84f or '0.00001' as a float."""
    value = text.strip("'\"")
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                     value, re.I)
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ----------------------------------------------------------------------
# Schematic inductors
# ----------------------------------------------------------------------

@dataclass
class Inductor:
    name:   str
    p:      str
    m:      str
    sub:    str
    params: list


def flat_name(path, name):
    return "_".join(path + [name])


def schematic_inductors(subckts, top):
    """Every inductor2 instance under the top cell, on flat net names."""
    found = []

    def walk(subckt, mapping, path, depth):
        if depth > 64:
            raise ExtractError(f"schematic hierarchy under {top} does not end")
        for element in subckt.elements:
            if element.name[0] not in "xX":
                continue
            nodes = [mapping.get(node, flat_name(path, node)) for node in element.nodes]
            if element.model == SPIRAL_MODEL:
                if len(nodes) != 3:
                    raise ExtractError(f"{element.name}: {SPIRAL_MODEL} needs ports p m sub")
                found.append(Inductor(flat_name(path, element.name), *nodes,
                                      element.params))
            elif element.model in subckts:
                child = subckts[element.model]
                if len(child.ports) != len(nodes):
                    raise ExtractError(f"{element.name}: {len(nodes)} nodes for "
                                       f"{len(child.ports)} ports of {child.name}")
                walk(child, dict(zip(child.ports, nodes)), path + [element.name], depth + 1)

    walk(subckts[top], {port: port for port in subckts[top].ports}, [], 0)
    return found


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


# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------

MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
    drc off
    gds readonly true
    gds read {gds}
    if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
    load {cell}
    select top cell
    extract path {work}
    extract style ngspice()
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p {work} -o {netlist}
}} problem]}} {{ puts "EXTRACT FAILED: $problem" }} else {{ puts "EXTRACT FINISHED" }}
quit -noprompt
"""

MAGIC_TIMEOUT = 900


def magic_program():
    program = os.environ.get("AREPRIM_MAGIC", "magic")
    found = shutil.which(program)
    if found is None:
        raise ExtractError(f"Magic not found ({program})")
    return found


def magic_rcfile():
    path = tech.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise ExtractError(f"Magic start-up file of the kit missing: {path}")
    return path


def run_magic(layout, cell, work):
    """Magic's flat netlist of one cell, with its wiring capacitance."""
    program = magic_program()
    rcfile = magic_rcfile()
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    gds = work / f"{cell}.gds"

    # Read hierarchically, Magic gave the whole diffusion of abutted kit
    # cells to one device and none to the rest, which the kit's model then
    # fills with its own estimate, so a 40-finger row carried about twice
    # its junction area. It is read flat, as the sign-off reads a cell.
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"no cell {cell} in the layout given to Magic")
    top.flatten(-1, True)
    layout.write(str(gds))
    netlist = work / f"{cell}.magic.spice"
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, work=work, netlist=netlist))
    log = work / "magic.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(
                [program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                cwd=work, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic timed out after {MAGIC_TIMEOUT} s on {cell} (log {log})")
    if result.returncode != 0:
        raise ExtractError(f"Magic exited {result.returncode} on {cell} (log {log})")
    finished = log.read_text(errors="replace")
    if "EXTRACT FINISHED" not in finished:
        failed = re.search(r"EXTRACT FAILED: (.*)", finished)
        reason = failed.group(1) if failed else "it stopped before the end of its script"
        raise ExtractError(f"Magic failed on {cell}: {reason} (log {log})")
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no netlist for {cell} (log {log})")
    text = netlist.read_text()
    if not text.startswith("* NGSPICE file created from"):
        raise ExtractError(f"{netlist} is not a netlist from Magic")
    subckts = read_spice(text, str(netlist))
    if cell not in subckts:
        raise ExtractError(f"{netlist} has no subcircuit {cell}")
    return subckts[cell]


def capacitance(elements):
    return sum(spice_number(element.value) for element in elements if element.model == "C")


# ----------------------------------------------------------------------
# Spiral capacitance to substrate
# ----------------------------------------------------------------------

def spiral_capacitance(path, name, work):
    """Capacitance of one spiral to substrate, in farad, by Magic."""
    extracted = run_magic(spiral_alone(path, name), name, work)
    devices = [element for element in extracted.elements if element.model != "C"]
    if devices:
        raise ExtractError(f"spiral {name} holds devices: "
                           f"{', '.join(element.name for element in devices)}")
    nodes = {node for element in extracted.elements for node in element.nodes}
    own = nodes & set(SPIRAL_PINS)
    if len(own) != 1:
        raise ExtractError(f"spiral {name}: LA and LB are not one conductor in Magic "
                           f"(nets {', '.join(sorted(nodes))})")
    for element in extracted.elements:
        if not own & set(element.nodes):
            raise ExtractError(f"spiral {name}: capacitor {element.name} is not on the spiral")
    value = capacitance(extracted.elements)
    if value <= 0:
        raise ExtractError(f"spiral {name}: Magic found no capacitance to substrate")
    return value


# ----------------------------------------------------------------------
# Floating nodes
# ----------------------------------------------------------------------

def floating_nodes(elements, keep):
    """Nodes that only capacitors touch, other than those in keep."""
    touched, conducting = set(), set()
    for element in elements:
        touched.update(element.nodes)
        if element.model != "C":
            conducting.update(element.nodes)
    return sorted(touched - conducting - set(keep))


def eliminate_floating(elements, keep):
    """Remove nodes that only capacitors touch, by the star-mesh transform.

    Magic gives the body of an rppd a node of its own with capacitance but
    no device terminal. Such a node has no DC path, and ngspice's operating
    point was seen to move by 3 % on the nets around it. A node joined only
    by capacitors C1 ... Cn is replaced exactly by Ci Cj / (C1 + ... + Cn)
    between each pair of its neighbours.
    """
    kept = [element for element in elements if element.model != "C"]
    pairs = {}
    for element in elements:
        if element.model != "C":
            continue
        if len(element.nodes) != 2:
            raise ExtractError(f"capacitor {element.name} has {len(element.nodes)} nodes")
        a, b = element.nodes
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + spice_number(element.value)

    for node in floating_nodes(elements, keep):
        star = {}
        for key in [key for key in pairs if node in key]:
            other = key[0] if key[1] == node else key[1]
            star[other] = star.get(other, 0.0) + pairs.pop(key)
        total = sum(star.values())
        if total <= 0:
            continue
        neighbours = sorted(star)
        for i, first in enumerate(neighbours):
            for second in neighbours[i + 1:]:
                key = (first, second)
                pairs[key] = pairs.get(key, 0.0) + star[first] * star[second] / total

    capacitors = [Element(f"C{index}", list(key), "C", value=format_farad(value))
                  for index, (key, value) in enumerate(sorted(pairs.items()))
                  if value > 0]
    return kept + capacitors


# ----------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------

def match_spirals(places, inductors, cell):
    """Pair each drawn spiral with the schematic inductor on its nets."""
    pairs = []
    free = list(inductors)
    for place in places:
        nets = {place.nets["LA"], place.nets["LB"]}
        candidates = [inductor for inductor in free
                      if (inductor.p, inductor.m) == (place.nets["LA"], place.nets["LB"])]
        if not candidates:
            raise ExtractError(f"{cell}: spiral {place.cell} between "
                               f"{place.nets['LA']} and {place.nets['LB']} "
                               f"has no {SPIRAL_MODEL} in the schematic")
        if len({tuple(candidate.params) for candidate in candidates}) > 1:
            raise ExtractError(f"{cell}: spirals between {' and '.join(sorted(nets))} "
                               f"differ in the schematic and can't be told apart")
        free.remove(candidates[0])
        pairs.append((place, candidates[0]))
    if free:
        raise ExtractError(f"{cell}: no drawn spiral for "
                           f"{', '.join(inductor.name for inductor in free)} "
                           f"({SPIRAL_MODEL} in the schematic)")
    return pairs


def node_name(node):
    return node.replace("/", "_")


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION  = ("as", "ad", "ps", "pd")


def junctions_estimated(element):
    """A MOS element whose drain and source are one net, its junctions left to the kit.

    Magic gives such a shorted device the net's diffusion a second time on
    one terminal (41.8 um2 on a one-finger dummy of a 40-finger row) and
    none on the other, where the kit's model then puts its own estimate.
    Without as, ad, ps and pd the model estimates both from the device's
    size, which for an end dummy is its outer strip and one shared strip.
    """
    if element.model not in MOS_MODELS or len(element.nodes) != 4:
        return element
    drain, _, source, _ = element.nodes
    if drain != source:
        return element
    params = [(key, value) for key, value in element.params if key not in JUNCTION]
    return Element(element.name, element.nodes, element.model, params, element.value)


def merge_fingers(elements):
    """MOS elements in parallel merged into one device of their fingers' sum.

    Magic writes each finger of a kit cell as a device of its own, but the
    kit's model counts some capacitance once per device: 40 fingers of
    10 um at 0.13 um as 40 devices carried 622 fF of gate capacitance
    against 466 fF as one device of ng = 40. Fingers of one model, length
    and width on the same gate, bulk and pair of source and drain nets are
    written as the schematic writes them, one device with w and ng summed
    and the junctions of each side added up.
    """
    groups, order = {}, []
    for element in elements:
        if element.model not in MOS_MODELS or len(element.nodes) != 4:
            order.append(element)
            continue
        params = dict(element.params)
        drain, gate, source, bulk = element.nodes
        key = (element.model, frozenset((drain, source)), gate, bulk,
               params.get("l"), params.get("w"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(element)

    merged = []
    for item in order:
        if isinstance(item, Element):
            merged.append(item)
            continue
        fingers = groups[item]
        if len(fingers) == 1:
            merged.append(fingers[0])
            continue
        first = fingers[0]
        drain = first.nodes[0]
        width, count, sides = 0.0, 0, {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        estimated = False
        for finger in fingers:
            params = dict(finger.params)
            width += spice_number(params["w"])
            count += int(spice_number(params.get("ng", "1")))
            if not all(key in params for key in JUNCTION):
                estimated = True
                continue
            same = finger.nodes[0] == drain
            sides["ad" if same else "as"] += spice_number(params["ad"])
            sides["as" if same else "ad"] += spice_number(params["as"])
            sides["pd" if same else "ps"] += spice_number(params["pd"])
            sides["ps" if same else "pd"] += spice_number(params["ps"])
        params = [("w", f"{width * 1e6:.6g}u"), ("l", dict(first.params)["l"]),
                  ("ng", str(count))]
        if not estimated:
            params += [("as", f"{sides['as'] * 1e12:.6g}p"), ("ad", f"{sides['ad'] * 1e12:.6g}p"),
                       ("ps", f"{sides['ps'] * 1e6:.6g}u"), ("pd", f"{sides['pd'] * 1e6:.6g}u")]
        merged.append(Element(first.name, list(first.nodes), first.model, params))
    return merged


def element_line(element, rename):
    name = node_name(element.name)
    nodes = " ".join(rename[node] for node in element.nodes)
    if element.model in ("C", "R"):
        tail = element.value
    else:
        tail = element.model
    params = " ".join(f"{key}={value}" for key, value in element.params)
    return " ".join(part for part in (name, nodes, tail, params) if part)


def format_farad(value):
    return f"{value * 1e15:.6g}f"


def format_ohm(value):
    return f"{value:.6g}"


# ----------------------------------------------------------------------
# Substrate branch of a spiral
# ----------------------------------------------------------------------

SPIRAL_GEOMETRY = ("w", "s", "d", "nr_r")


def spiral_branch(inductor):
    """Rsub and Csub of each port of a schematic inductor2, in ohm and farad."""
    # The layout check imports this module and must import no generator,
    # so the model, which reads the spiral generator, is imported here.
    from areprim import spiral_model

    params = dict(inductor.params)
    if len(params) != len(inductor.params):
        raise ExtractError(f"{inductor.name}: a parameter of {SPIRAL_MODEL} is given twice")
    missing = [key for key in SPIRAL_GEOMETRY if key not in params]
    if missing:
        raise ExtractError(f"{inductor.name}: {SPIRAL_MODEL} lacks {', '.join(missing)}")
    values = {}
    for key in SPIRAL_GEOMETRY + ("rho", "cox"):
        if key in params:
            try:
                values[key] = spice_number(params[key])
            except ExtractError as error:
                raise ExtractError(f"{inductor.name}: {key}: {error}") from None

    # Magic's capacitance replaces the model's, which only cox = 1 matches
    if values.get("cox", 1.0) != 1.0:
        raise ExtractError(f"{inductor.name}: cox = {params['cox']} in the schematic, "
                           f"where the extraction writes Magic's whole capacitance")
    if not float(values["nr_r"]).is_integer():
        raise ExtractError(f"{inductor.name}: nr_r = {params['nr_r']} is no whole number")
    if "rho" in values and not values["rho"] > 0:
        raise ExtractError(f"{inductor.name}: rho = {params['rho']} is not positive")
    try:
        g = spiral_model.Geometry(w=values["w"], s=values["s"], d=values["d"],
                                  nr_r=int(values["nr_r"]))
        elements = spiral_model.network(g, rho=values.get("rho"))
    except ValueError as error:
        raise ExtractError(f"{inductor.name}: {error}") from None
    return elements.rsub, elements.csub


def extract_cell(cell, build, out):
    """Write out/CELL.spice from build/gds/CELL.gds and build/netlist/CELL.spice."""
    gds = build / "gds" / f"{cell}.gds"
    schematic = build / "netlist" / f"{cell}.spice"
    target = out / f"{cell}.spice"
    if target.exists():
        target.unlink()
    if not gds.is_file():
        raise ExtractError(f"layout missing: {gds}")
    if not schematic.is_file():
        raise ExtractError(f"schematic missing: {schematic}")
    subckts = read_spice(schematic.read_text(), str(schematic))
    if cell not in subckts:
        raise ExtractError(f"{schematic} has no subcircuit {cell}")
    ports = subckts[cell].ports
    inductors = schematic_inductors(subckts, cell)

    work = out.parent / "extract_work" / cell
    layout, places = without_spirals(gds, cell)
    pairs = match_spirals(places, inductors, cell)
    wiring = run_magic(layout, cell, work / "wiring")

    rename = {}
    for element in wiring.elements:
        for node in element.nodes:
            rename.setdefault(node, node_name(node))
    if len(set(rename.values())) != len(rename):
        raise ExtractError(f"{cell}: Magic's net names collide once '/' becomes '_'")
    present = set(rename.values())
    for place, _ in pairs:
        for net in place.nets.values():
            if net not in present:
                raise ExtractError(f"{cell}: net {net} at spiral {place.cell} "
                                   f"is missing from Magic's netlist")

    spiral_values = {}
    for place, _ in pairs:
        if place.cell not in spiral_values:
            spiral_values[place.cell] = spiral_capacitance(gds, place.cell,
                                                           work / f"spiral_{place.cell}")

    keep = set(ports) | {net for place, _ in pairs for net in place.nets.values()}
    wiring.elements = merge_fingers([junctions_estimated(element) for element
                                     in eliminate_floating(wiring.elements, keep)])
    names = {node_name(element.name) for element in wiring.elements}
    body = [element_line(element, rename) for element in wiring.elements]
    spiral_lines = []
    for place, inductor in pairs:
        name = inductor.name
        own = {name} | {f"{kind}{name}_{port}" for kind in "CR" for port in ("p", "m", "bp", "bm")}
        if own & names:
            raise ExtractError(f"{cell}: instance name {name} is taken in Magic's netlist")
        if inductor.sub not in present:
            raise ExtractError(f"{cell}: substrate net {inductor.sub} of {name} "
                               f"is missing from Magic's netlist")
        branch = {"p": f"{name}_bp", "m": f"{name}_bm"}
        if set(branch.values()) & present:
            raise ExtractError(f"{cell}: node {' or '.join(branch.values())} of {name} "
                               f"is taken in Magic's netlist")
        half = spiral_values[place.cell] / 2
        rsub, csub = spiral_branch(inductor)
        origin = place.trans.disp
        params = [(key, value) for key, value in inductor.params if key != "cox"]
        params.append(("cox", "0"))
        spiral_lines.append(f"* {place.cell} at {origin.x * layout.dbu:.3f}, "
                            f"{origin.y * layout.dbu:.3f} um")
        for port, net in (("p", inductor.p), ("m", inductor.m)):
            node = branch[port]
            spiral_lines += [
                f"C{name}_{port} {net} {node} {format_farad(half)}",
                f"R{name}_b{port} {node} {inductor.sub} {format_ohm(rsub)}",
                f"C{name}_b{port} {node} {inductor.sub} {format_farad(csub)}",
            ]
        spiral_lines.append(" ".join([name, inductor.p, inductor.m, inductor.sub, SPIRAL_MODEL]
                                     + [f"{key}={value}" for key, value in params]))
        present |= set(branch.values())

    missing = [port for port in ports if port not in present]
    if missing:
        raise ExtractError(f"{cell}: ports on no extracted net: {', '.join(missing)}")

    lines = [f"* Generated by {ORIGIN}; do not edit",
             f".subckt {cell} {' '.join(ports)}",
             "* Wiring and devices, spirals cut out (Magic)"]
    lines += body
    if spiral_lines:
        lines.append("* Spirals: Magic's capacitance halved at the ports, each half in series")
        lines.append("* with the port's substrate branch (areprim.spiral_model)")
        lines += spiral_lines
    lines += [".ends", ""]

    out.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(lines))
    partial.replace(target)
    return target


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.extract")
    parser.add_argument("--out", default=Path("build/extracted"), type=Path)
    parser.add_argument("--build", default=Path("build"), type=Path,
                        help="folder holding gds/ and netlist/")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    status = 0
    for cell in args.cells:
        try:
            target = extract_cell(cell, args.build, args.out)
        except (ExtractError, tech.KitError, OSError, RuntimeError) as error:
            print(f"extract {cell}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"extracted {target}")
    return status


if __name__ == "__main__":
    sys.exit(main())
