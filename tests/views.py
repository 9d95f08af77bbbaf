# ======================================================================
# views.py               Devices, nets and runs of both views
# ======================================================================

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from areprim import tech

# ----------------------------------------------------------------------
# Lengths and sizes
# ----------------------------------------------------------------------

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}

# Netlist model of each kit PCell
KIT = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "rppd": "rppd",
    "cmim": "cap_cmim",
}

# Parameters that size a device; w and l are lengths, the rest counts
SIZES = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "rppd":         ("w", "l", "b"),
    "cap_cmim":     ("w", "l"),
}
LENGTHS = ("w", "l")


def metres(text):
    match = re.fullmatch(r"'?([0-9.eE+-]+)([unm]?)'?", text.strip())
    if not match:
        raise ValueError(f"not a length: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device_size(model, params):
    """(w, l, ng or b) of one device of a kit model, lengths in metres."""
    if model not in SIZES:
        raise ValueError(f"no sizes known for model {model}")
    size = []
    for name in SIZES[model]:
        if name not in params:
            raise ValueError(f"{model} without {name}")
        value = params[name]
        size.append(round(metres(value), 12) if name in LENGTHS else int(value))
    return tuple(size)


def kinds_known(kinds):
    unknown = [kind for kind in kinds if kind not in KIT]
    if not kinds or unknown:
        raise ValueError(f"no kit PCell among {kinds}")


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

def layer_index(layout, label):
    index = layout.find_layer(*tech.layer(label))
    if index is None:
        raise ValueError(f"no {label} layer in the layout")
    return index


def region(cell, label):
    """Merged shapes of one layer anywhere under a cell."""
    index = layer_index(cell.layout(), label)
    return db.Region(cell.begin_shapes_rec(index)).merged()


def cut(cell, label, box):
    """Removes a box in um from one layer of a cell's own shapes."""
    layout = cell.layout()
    index = layer_index(layout, label)
    kept = db.Region(cell.shapes(index)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def label_points(cell, *metals):
    """Point of each label on the text layers of some metals, by name.

    A text layer the layout lacks holds no labels; callers compare the names
    found with the names they expect.
    """
    points = {}
    for metal in metals:
        index = cell.layout().find_layer(*tech.layer(f"{metal}.text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            name = shape.text.string
            if name in points:
                raise ValueError(f"{name} is labelled twice")
            points[name] = shape.text.trans.disp
    return points


def rectangles(cell, label):
    """(w, l) in metres of each polygon of one layer, every one a rectangle."""
    found = []
    for polygon in region(cell, label).each():
        if not polygon.is_box():
            raise ValueError(f"{label} not a rectangle: {polygon}")
        box = polygon.bbox().to_dtype(cell.layout().dbu)
        found.append((round(box.width() * 1e-6, 12), round(box.height() * 1e-6, 12)))
    return found


# ----------------------------------------------------------------------
# Instance lines of a netlist
# ----------------------------------------------------------------------

def instance_lines(text):
    """(name, nets, model, params) of every x line, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    subcircuits = set(re.findall(r"^\.subckt\s+(\S+)", joined, re.I | re.M))
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise ValueError(f"instance line without a model: {line}")
        params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
        found.append((words[0], plain[:-1], plain[-1], params))
    return found, subcircuits


def own_lines_with_m(text):
    """Instance lines of the netlist's own subcircuits that carry m=."""
    lines, subcircuits = instance_lines(text)
    return [name for name, nets, model, params in lines
            if model in subcircuits and "m" in params]


# ----------------------------------------------------------------------
# Device parameters from both views
# ----------------------------------------------------------------------

def placed_pcells(cell, trans=None):
    """Every placement (instance, transformation) of a PCell under a cell."""
    trans = db.ICplxTrans() if trans is None else trans
    for inst in cell.each_inst():
        for each in inst.cell_inst.each_cplx_trans():
            placed = trans * each
            if inst.is_pcell():
                yield inst, placed
            else:
                yield from placed_pcells(inst.cell, placed)


def pcell_key(inst, kinds):
    """(model, w, l, ng or b) of a placed PCell of one of some kinds."""
    kind = inst.pcell_declaration().name()
    if kind not in kinds:
        raise ValueError(f"{inst.cell.name} is a {kind} PCell, not {' or '.join(kinds)}")
    params = inst.pcell_parameters_by_name()
    if kind == "rppd":
        if int(params["NumberOfSegments"]) != 1:
            raise ValueError(f"rppd PCell {inst.cell.name} of more than one body")
        # An even b (0 too) with ps of 0.4 um or more draws a broken body.
        if metres(params["ps"]) >= 0.4e-6:
            raise ValueError(f"rppd PCell {inst.cell.name} with ps of 0.4 um or more")
    return (KIT[kind],) + device_size(KIT[kind], params)


def drawn_devices(cell, *kinds):
    """(model, w, l, ng or b) of every kit PCell under a cell, from its parameters."""
    kinds_known(kinds)
    return [pcell_key(inst, kinds) for inst, trans in placed_pcells(cell)]


def channel(device):
    """Channel region of a kit transistor cell: gate poly over active."""
    return region(device, "GatPoly.drawing") & region(device, "Activ.drawing")


def channel_size(device):
    """(w, l, ng) of a kit transistor cell, measured from its channel."""
    channels = channel(device)
    dbu = device.layout().dbu
    widths  = {round(box.bbox().height() * dbu, 4) for box in channels.each()}
    lengths = {round(box.bbox().width() * dbu, 4) for box in channels.each()}
    if len(widths) != 1 or len(lengths) != 1:
        raise ValueError(f"{device.name}: channels of widths {sorted(widths)} "
                         f"and lengths {sorted(lengths)}")
    ng = channels.count()
    return round(widths.pop() * ng * 1e-6, 12), round(lengths.pop() * 1e-6, 12), ng


# Layer of the body of each passive kind, measured over the whole cell
BODIES = {"rppd": "PolyRes.drawing", "cmim": "MIM.drawing"}


def measured_devices(cell, kind):
    """(model, w, l, ng or b) of every device of one kind, measured from shapes.

    Transistors are measured in each placed PCell. Resistor bodies and MIM
    plates are the rectangles of their layer under the whole cell, w across
    and l up; a resistor body is a straight bar, so its b is 0.
    """
    kinds_known((kind,))
    model = KIT[kind]
    if kind not in BODIES:
        return [(model,) + channel_size(inst.cell) for inst, trans in placed_pcells(cell)]
    bends = (0,) if kind == "rppd" else ()
    return [(model, w, l) + bends for w, l in rectangles(cell, BODIES[kind])]


def netlisted_devices(text, *models, others=()):
    """(model, w, l, ng or b) of every kit device line, repeated m times.

    Lines of a model among others are passed over; any other model is refused.
    """
    found = []
    for name, nets, model, params in instance_lines(text)[0]:
        if model in others:
            continue
        if model not in models:
            raise ValueError(f"{name}: {model} is not {' or '.join(models)}")
        if "m" not in params:
            raise ValueError(f"{name}: device line without m")
        count = int(params["m"])
        if count < 1:
            raise ValueError(f"{name}: m of {count}")
        found += [(model,) + device_size(model, params)] * count
    return found


# ----------------------------------------------------------------------
# Nets of the drawn devices
# ----------------------------------------------------------------------

WIRES = ("GatPoly", "Metal1", "Metal2", "Metal3")
CUTS  = (("GatPoly", "Cont", "Metal1"),
         ("Metal1", "Via1", "Metal2"),
         ("Metal2", "Via2", "Metal3"))


class Nets:
    """Flat connectivity of a cell on poly and the first three metals."""

    def __init__(self, cell):
        layout = cell.layout()
        self.layout = layout
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions = {}
        for label in WIRES + tuple(via for _, via, _ in CUTS):
            self.regions[label] = self._collect(cell, f"{label}.drawing", db.Region)
            self.l2n.register(self.regions[label], label)
        for label in WIRES:
            self.l2n.connect(self.regions[label])
        for below, via, above in CUTS:
            self.l2n.connect(self.regions[below], self.regions[via])
            self.l2n.connect(self.regions[via], self.regions[above])
        for label in WIRES[1:]:
            texts = self._collect(cell, f"{label}.text", db.Texts)
            self.l2n.register(texts, f"{label}_text")
            self.l2n.connect(self.regions[label], texts)
        self.l2n.extract_netlist()

    @staticmethod
    def _collect(cell, label, kind):
        layout = cell.layout()
        index = layout.find_layer(*tech.layer(label))
        return kind() if index is None else kind(cell.begin_shapes_rec(index))

    def name_at(self, label, x, y):
        """Name of the net on a layer at (x, y) in um; a label's text or $n."""
        net = self.l2n.probe_net(self.regions[label], db.DPoint(x, y))
        if net is None:
            raise ValueError(f"no {label} net at ({x:.3f}, {y:.3f}) um")
        return net.expanded_name()

    def net(self, name):
        circuit = self.l2n.netlist().top_circuit()
        found = circuit.net_by_name(name)
        if found is None:
            raise ValueError(f"no net {name}")
        return found

    def wiring(self, name):
        """Area in um2 on each wire and cuts on each cut layer of one net."""
        net = self.net(name)
        figures = {}
        for label, layer in self.regions.items():
            shapes = self.l2n.shapes_of_net(net, layer, True)
            if label in WIRES:
                figures[label] = round(shapes.merged().area() * self.dbu ** 2, 6)
            else:
                figures[label] = shapes.count()
        return figures


@dataclass
class KitDevice:
    """A kit nmos as drawn: size, channel in top dbu, and its nets."""

    size:    tuple
    channel: db.Region
    dbu:     float
    gate:    str
    strips:  list

    def moment(self):
        """Channel area (um2) and its first moments in x and y (um3)."""
        area = moment_x = moment_y = 0.0
        for polygon in self.channel.each_merged():
            if not polygon.is_box():
                raise ValueError(f"channel is not a rectangle: {polygon}")
            box = polygon.bbox().to_dtype(self.dbu)
            part = box.width() * box.height()
            area += part
            moment_x += part * box.center().x
            moment_y += part * box.center().y
        return area, moment_x, moment_y


def kit_devices(cell, nets=None):
    """Every kit nmos under a cell with the nets of its gate and strips."""
    nets = nets or Nets(cell)
    dbu = cell.layout().dbu
    found = []
    for inst, trans in placed_pcells(cell):
        size = pcell_key(inst, ("nmos",))[1:]
        device = inst.cell
        gates = sorted(region(device, "GatPoly.drawing").each(),
                       key=lambda polygon: polygon.bbox().left)
        strips = sorted(region(device, "Metal1.drawing").each(),
                        key=lambda polygon: polygon.bbox().left)

        def probe(label, polygon):
            centre = trans * polygon.bbox().center()
            return nets.name_at(label, centre.x * dbu, centre.y * dbu)

        found.append(KitDevice(
            size=size,
            channel=channel(device).transformed(trans),
            dbu=dbu,
            gate=probe("GatPoly", gates[0]),
            strips=[probe("Metal1", strip) for strip in strips],
        ))
    return found


def centroid(devices):
    """Area-weighted centre (x, y) in um of the channels of some devices."""
    area = moment_x = moment_y = 0.0
    for device in devices:
        part, part_x, part_y = device.moment()
        area += part
        moment_x += part_x
        moment_y += part_y
    if area <= 0:
        raise ValueError("no channel area to take a centroid of")
    return moment_x / area, moment_y / area


def centre(devices):
    """Centre (x, y) in um of the bounding box of some devices' channels."""
    box = db.DBox()
    for device in devices:
        box += device.channel.bbox().to_dtype(device.dbu)
    if box.empty():
        raise ValueError("no channel to take a centre of")
    return box.center().x, box.center().y


class CentroidError(ValueError):
    """A group's centroid lies off the centre by more than the tolerance."""


def centroid_offsets(groups, middle, tolerance):
    """Offset (dx, dy) in um of each group's centroid from the middle."""
    offsets = {}
    for name, devices in groups.items():
        x, y = centroid(devices)
        offsets[name] = (x - middle[0], y - middle[1])
    off = {name: offset for name, offset in offsets.items()
           if max(abs(offset[0]), abs(offset[1])) > tolerance}
    if off:
        raise CentroidError(f"centroids more than {tolerance} um off the "
                            f"centre: {off}")
    return offsets


# ----------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------

def untied_nplus(cell, reach):
    """N+ Activ farther than reach (um) from every p+ tie, as a region."""
    activ = region(cell, "Activ.drawing")
    psd   = region(cell, "pSD.drawing")
    ties  = activ & psd
    nplus = activ - psd
    if ties.is_empty():
        return nplus
    return nplus - ties.sized(int(round(reach / cell.layout().dbu)))


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def run_deck(folder, deck, cells_text, corner="tt", temp=27):
    """Run a deck with the kit's models of one corner at 1.2 V."""
    kit = tech.kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    lines = deck.splitlines()
    header = [
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}",
        f".temp {temp}",
        ".param vdd=1.2",
        cells_text,
    ]
    (folder / "run.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=tech.KIT_NAME)
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.I | re.M), output
    figures = {}
    for name, number in re.findall(r"^(\w+(?:\[\w+\])?)\s*=\s*([-+0-9.eE]+)\s*$",
                                   output, re.M):
        figures[name] = float(number)
    return figures


def post_script(module, *arguments, environ=None, cwd=None):
    """Run a post script as signoff does; returns (exit code, figures, output)."""
    root = Path(__file__).resolve().parent.parent
    env = {name: value for name, value in os.environ.items()
           if not name.startswith("SIGNOFF_")}
    env.update(PYTHONPATH=str(root), **(environ or {}))
    done = subprocess.run([sys.executable, "-m", module, *arguments],
                          cwd=cwd or root, env=env, capture_output=True, text=True,
                          timeout=120)
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout + done.stderr
