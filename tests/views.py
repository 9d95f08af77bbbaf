# ======================================================================
# views.py               Devices, nets and runs of both views
# ======================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass

import klayout.db as db

from areprim import tech

# ----------------------------------------------------------------------
# Device parameters from both views
# ----------------------------------------------------------------------

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def metres(text):
    match = re.fullmatch(r"'?([0-9.eE+-]+)([unm]?)'?", text.strip())
    if not match:
        raise ValueError(f"not a length: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def drawn_devices(cell):
    """(w, l, ng) of every kit nmos instance, read back from the layout."""
    found = []
    for inst in cell.each_inst():
        if inst.is_pcell():
            assert inst.pcell_declaration().name() == "nmos"
            params = inst.pcell_parameters_by_name()
            key = (round(metres(params["w"]), 12), round(metres(params["l"]), 12),
                   int(params["ng"]))
            found += [key] * inst.cell_inst.size()
        else:
            found += drawn_devices(inst.cell) * inst.cell_inst.size()
    return found


def measured_devices(cell):
    """(w, l, ng) of every kit nmos instance, measured from its shapes."""
    found = []
    layout = cell.layout()
    gate  = layout.find_layer(*tech.layer("GatPoly.drawing"))
    activ = layout.find_layer(*tech.layer("Activ.drawing"))
    for inst in cell.each_inst():
        if not inst.is_pcell():
            found += measured_devices(inst.cell)
            continue
        device = db.Region(inst.cell.begin_shapes_rec(activ)).merged()
        fingers = db.Region(inst.cell.begin_shapes_rec(gate)).merged()
        channels = fingers & device
        widths = {round(box.bbox().height() * layout.dbu, 4) for box in channels.each()}
        lengths = {round(box.bbox().width() * layout.dbu, 4) for box in channels.each()}
        assert len(widths) == 1 and len(lengths) == 1
        ng = channels.count()
        found.append((round(widths.pop() * ng * 1e-6, 12),
                      round(lengths.pop() * 1e-6, 12), ng))
    return found


def netlisted_devices(text):
    """(w, l, ng) of every sg13_lv_nmos line, repeated m times."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if "sg13_lv_nmos" not in words:
            continue
        params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
        for name in ("w", "l", "ng", "m"):
            if name not in params:
                raise ValueError(f"device line without {name}: {line}")
        key = (round(metres(params["w"]), 12), round(metres(params["l"]), 12),
               int(params["ng"]))
        found += [key] * int(params["m"])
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
        for label in WIRES + tuple(cut for _, cut, _ in CUTS):
            self.regions[label] = self._collect(cell, f"{label}.drawing", db.Region)
            self.l2n.register(self.regions[label], label)
        for label in WIRES:
            self.l2n.connect(self.regions[label])
        for below, cut, above in CUTS:
            self.l2n.connect(self.regions[below], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[above])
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
        for label, region in self.regions.items():
            shapes = self.l2n.shapes_of_net(net, region, True)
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
        for polygon in self.channel.each():
            if not polygon.is_box():
                raise ValueError(f"channel is not a rectangle: {polygon}")
            box = polygon.bbox().to_dtype(self.dbu)
            part = box.width() * box.height()
            area += part
            moment_x += part * box.center().x
            moment_y += part * box.center().y
        return area, moment_x, moment_y


def _pcell_instances(cell, trans):
    for inst in cell.each_inst():
        for each in inst.cell_inst.each_cplx_trans():
            placed = trans * each
            if inst.is_pcell():
                yield inst, placed
            else:
                yield from _pcell_instances(inst.cell, placed)


def kit_devices(cell, nets=None):
    """Every kit nmos under a cell with the nets of its gate and strips."""
    nets = nets or Nets(cell)
    layout = cell.layout()
    dbu = layout.dbu
    gate  = layout.find_layer(*tech.layer("GatPoly.drawing"))
    activ = layout.find_layer(*tech.layer("Activ.drawing"))
    metal = layout.find_layer(*tech.layer("Metal1.drawing"))
    found = []
    for inst, trans in _pcell_instances(cell, db.ICplxTrans()):
        assert inst.pcell_declaration().name() == "nmos"
        params = inst.pcell_parameters_by_name()
        size = (round(metres(params["w"]), 12), round(metres(params["l"]), 12),
                int(params["ng"]))
        device = inst.cell
        gates = sorted(db.Region(device.begin_shapes_rec(gate)).merged().each(),
                       key=lambda polygon: polygon.bbox().left)
        strips = sorted(db.Region(device.begin_shapes_rec(metal)).merged().each(),
                        key=lambda polygon: polygon.bbox().left)
        channel = (db.Region(device.begin_shapes_rec(gate))
                   & db.Region(device.begin_shapes_rec(activ))).transformed(trans)

        def probe(label, polygon):
            centre = trans * polygon.bbox().center()
            return nets.name_at(label, centre.x * dbu, centre.y * dbu)

        found.append(KitDevice(
            size=size,
            channel=channel,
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
    layout = cell.layout()

    def region(label):
        index = layout.find_layer(*tech.layer(label))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ = region("Activ.drawing").merged()
    psd   = region("pSD.drawing").merged()
    ties  = activ & psd
    nplus = activ - psd
    if ties.is_empty():
        return nplus
    return nplus - ties.sized(int(round(reach / layout.dbu)))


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
