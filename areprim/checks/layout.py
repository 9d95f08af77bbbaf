# ======================================================================
# layout.py              Guard rings and spirals held to a table
# ======================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import klayout.db as db

from areprim import extract, tech

# ----------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------

RING_KINDS  = ("ptap", "nwell")
GATE_KINDS  = ("mos", "nmos", "pmos", "rppd", "cmim")
MOS_KINDS   = ("mos", "nmos", "pmos")

RING_LAYERS = {
    "ptap":  ("Activ.drawing", "pSD.drawing", "Metal1.drawing"),
    "nwell": ("Activ.drawing", "NWell.drawing", "Metal1.drawing"),
}
DIFFUSION = {
    "ptap":  "p+ Activ outside NWell",
    "nwell": "n+ Activ inside NWell",
}

LEAD_LAYERS = ("TopMetal1.drawing", "TopMetal1.pin", "TopMetal2.drawing",
               "TopMetal2.pin", "TopVia2.drawing")
FILL_BLOCKS = ("Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
               "Metal3.nofill", "Metal4.nofill", "Metal5.nofill",
               "TopMetal1.nofill", "TopMetal2.nofill")

# Each ring layer is judged inside a band this much wider than the ring's
# Activ frame, so that the implant's enclosure counts and the cell's own
# wiring further in can't close an open ring.
RING_MARGIN = 0.5

SIDES = ("left", "right", "bottom", "top")


class TableError(ValueError):
    """The table of expected rings and spirals can't be used."""


class LayoutError(ValueError):
    """A GDS can't be read or holds no single top cell."""


# ----------------------------------------------------------------------
# Wording
# ----------------------------------------------------------------------

def _join(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def _count_of(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class RingRow:
    kind:     str
    encloses: tuple
    gates:    int = None
    net:      str = None

    @property
    def noun(self):
        """Gate for MOS kinds, device once a resistor or capacitor is named."""
        return "gate" if set(self.encloses) <= set(MOS_KINDS) else "device"

    def label(self):
        if not self.encloses:
            return self.kind
        kinds = " and ".join(self.encloses)
        if self.gates is None:
            return f"{self.kind} around every {kinds} {self.noun}"
        return f"{self.kind} around {self.gates} {kinds} {self.noun}s"


@dataclass(frozen=True)
class SpiralRow:
    turns:             int
    w:                 float
    s:                 float
    keepout:           float
    d:                 float = None
    tolerance:         float = 0.0
    keepout_tolerance: float = None

    @property
    def keepout_slack(self):
        if self.keepout_tolerance is None:
            return self.tolerance
        return self.keepout_tolerance


@dataclass(frozen=True)
class CellRow:
    name:    str
    rings:   tuple
    spirals: tuple


def _keys(entry, where, required, optional=()):
    if not isinstance(entry, dict):
        raise TableError(f"{where}: expected a table, not {entry!r}")
    missing = [key for key in required if key not in entry]
    unknown = sorted(set(entry) - set(required) - set(optional))
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    if unknown:
        raise TableError(f"{where}: unknown key {', '.join(unknown)}")


def _length(entry, key, where, least=0.0, strict=True):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise TableError(f"{where}: {key} must be a length in um, not {value!r}")
    if value < least or (strict and value == least):
        raise TableError(f"{where}: {key} = {value} um is out of range")
    return float(value)


def _count(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise TableError(f"{where}: {key} must be a whole number of at least 1, "
                         f"not {value!r}")
    return int(value)


def _ring_row(entry, where):
    _keys(entry, where, ("kind", "encloses"), ("gates", "net"))
    kind = entry["kind"]
    if kind not in RING_KINDS:
        raise TableError(f"{where}: kind {kind!r} is not one of {', '.join(RING_KINDS)}")
    encloses = entry["encloses"]
    if not isinstance(encloses, list):
        raise TableError(f"{where}: encloses must be a list, not {encloses!r}")
    for item in encloses:
        if item not in GATE_KINDS:
            raise TableError(f"{where}: encloses {item!r}, not one of "
                             f"{', '.join(GATE_KINDS)}")
    if len(set(encloses)) != len(encloses):
        raise TableError(f"{where}: encloses names a kind twice")
    gates = None
    if "gates" in entry:
        gates = _count(entry, "gates", where)
        if not encloses:
            raise TableError(f"{where}: gates without the kinds they count")
    net = entry.get("net")
    if net is not None and (not isinstance(net, str) or not net.strip()):
        raise TableError(f"{where}: net must be a label, not {net!r}")
    return RingRow(kind, tuple(encloses), gates, net)


def _spiral_row(entry, where):
    _keys(entry, where, ("turns", "w", "s", "keepout"),
          ("d", "tolerance", "keepout_tolerance"))
    d = _length(entry, "d", where) if "d" in entry else None
    tolerance = (_length(entry, "tolerance", where, strict=False)
                 if "tolerance" in entry else 0.0)
    keepout_tolerance = (_length(entry, "keepout_tolerance", where, strict=False)
                         if "keepout_tolerance" in entry else None)
    return SpiralRow(turns=_count(entry, "turns", where),
                     w=_length(entry, "w", where), s=_length(entry, "s", where),
                     keepout=_length(entry, "keepout", where), d=d,
                     tolerance=tolerance, keepout_tolerance=keepout_tolerance)


def parse_table(text, origin="table"):
    """Rows by cell name from the text of a layout table."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{origin}: not TOML ({error})")
    if set(data) != {"cell"} or not isinstance(data["cell"], dict) or not data["cell"]:
        raise TableError(f"{origin}: expected [cell.NAME] tables and nothing else")

    rows = {}
    for name, entry in data["cell"].items():
        where = f"{origin}: cell {name}"
        _keys(entry, where, ("rings", "spirals"))
        for key in ("rings", "spirals"):
            if not isinstance(entry[key], list):
                raise TableError(f"{where}: {key} must be a list, not {entry[key]!r}")
        rings = tuple(_ring_row(item, f"{where} ring {number}")
                      for number, item in enumerate(entry["rings"], start=1))
        spirals = tuple(_spiral_row(item, f"{where} spiral {number}")
                        for number, item in enumerate(entry["spirals"], start=1))
        rows[name] = CellRow(name, rings, spirals)
    return rows


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no layout table at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path} can't be read ({error})")
    return parse_table(text, str(path))


# ----------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------

def read_layout(path):
    """The layout in a GDS file and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path} holds an empty cell {tops[0].name}")
    return layout, tops[0]


class Flat:
    """Merged regions of a top cell, one per kit layer, read once."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell
        self.dbu    = layout.dbu
        self.names  = {value: key for key, value in tech.layer_table().items()}
        self.cached = {}
        self.nets   = None

    def region(self, label):
        if label not in self.cached:
            index = self.layout.find_layer(*tech.layer(label))
            if index is None:
                self.cached[label] = db.Region()
            else:
                self.cached[label] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.cached[label]

    def texts(self, label):
        index = self.layout.find_layer(*tech.layer(label))
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())

    def layers(self):
        """(name, region) of every layer that holds a shape."""
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            key = (info.layer, info.datatype)
            name = self.names.get(key, f"{info.layer}/{info.datatype}")
            region = db.Region(self.cell.begin_shapes_rec(index))
            if not region.is_empty():
                yield name, region.merged()

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return value * self.dbu


@dataclass(frozen=True)
class Result:
    cell:   str
    item:   str
    passed: bool
    reason: str

    def line(self):
        where = f"{self.cell} {self.item}" if self.item else self.cell
        verdict = "PASS" if self.passed else "FAIL"
        return f"{where}: {verdict}, {self.reason}"


# ----------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------

@dataclass
class Frame:
    kind:    str
    number:  int
    polygon: db.Polygon
    hole:    db.Polygon


def gate_regions(flat):
    """Channels of every MOS gate, rppd bodies and MIM plates, by kind."""
    channel = (flat.region("GatPoly.drawing") & flat.region("Activ.drawing")).merged()
    nwell = flat.region("NWell.drawing")
    return {"mos":  channel,
            "nmos": channel.not_overlapping(nwell),
            "pmos": channel.inside(nwell),
            "rppd": flat.region("PolyRes.drawing"),
            "cmim": flat.region("MIM.drawing")}


def diffusion(flat, kind):
    activ = flat.region("Activ.drawing")
    psd   = flat.region("pSD.drawing")
    nwell = flat.region("NWell.drawing")
    if kind == "ptap":
        return ((activ & psd) - nwell).merged()
    return ((activ - psd) & nwell).merged()


def frames(flat):
    """Every closed frame of tap diffusion, one entry per hole."""
    found = []
    number = 0
    for kind in RING_KINDS:
        for polygon in diffusion(flat, kind).each():
            if polygon.holes() == 0:
                continue
            number += 1
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                found.append(Frame(kind, number, polygon, hole))
    return found


def _hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def _closed(region, zone, inner):
    """True where the part of region inside zone closes around inner."""
    band = (region & zone).merged()
    return (inner - band.holes()).is_empty()


def _side_cuts(cuts, hole):
    box = hole.bbox()
    counts = dict.fromkeys(SIDES, 0)
    for cut in cuts.each():
        centre = cut.bbox().center()
        if box.bottom <= centre.y <= box.top:
            if centre.x < box.left:
                counts["left"] += 1
            elif centre.x > box.right:
                counts["right"] += 1
        if box.left <= centre.x <= box.right:
            if centre.y < box.bottom:
                counts["bottom"] += 1
            elif centre.y > box.top:
                counts["top"] += 1
    return counts


def _ring_faults(flat, frame, kind):
    """Open layers and bare sides of a ring whose Activ frame is closed."""
    hole = db.Region(frame.hole)
    box = frame.hole.bbox()
    margin = min(flat.to_dbu(RING_MARGIN), min(box.width(), box.height()) // 4)
    inner = hole.sized(-margin)
    zone = db.Region(_hull(frame.polygon)).sized(margin) - inner

    faults = []
    open_layers = [label.split(".")[0] for label in RING_LAYERS[kind]
                   if not _closed(flat.region(label), zone, inner)]
    if open_layers:
        faults.append(f"open in {_join(open_layers)}")

    cuts = (flat.region("Cont.drawing").inside(db.Region(frame.polygon))
            .inside(flat.region("Metal1.drawing")))
    counts = _side_cuts(cuts, frame.hole)
    bare = [side for side in SIDES if counts[side] == 0]
    if bare:
        faults.append(f"no contacts on its {_join(bare)} side")
    elif not cuts.is_empty():
        reach = flat.to_dbu(tech.rule("LU_d"))
        far = db.Region(frame.polygon) - cuts.sized(reach)
        if not far.is_empty():
            where = far.bbox().center()
            faults.append(f"Activ more than {tech.rule('LU_d'):g} um from a contact "
                          f"near ({flat.um(where.x):.3f}, {flat.um(where.y):.3f}) um")
    return faults, cuts.count()


def ring_nets(flat, frame):
    """Labels of the nets that the ring's Metal1 reaches through vias."""
    if flat.nets is None:
        flat.nets = extract.label_nets(flat.layout, flat.cell)
    l2n, regions, names = flat.nets
    metal = (flat.region("Metal1.drawing") & db.Region(frame.polygon)).merged()
    if metal.is_empty():
        return set()
    net = l2n.probe_net(regions["Metal1"], extract.inside(metal))
    return set(names.get(net.cluster_id, ())) if net is not None else set()


def _targets(gates, row):
    region = db.Region()
    for kind in row.encloses:
        region += gates[kind]
    return region.merged()


def _held(frame, targets):
    return targets.inside(db.Region(frame.hole)).count()


def _why_missing(flat, row, targets, candidates, taken):
    """The reason no frame of the row's kind encloses its gates."""
    kinds = _join(row.encloses)
    if diffusion(flat, row.kind).is_empty():
        return f"missing, the cell has no {DIFFUSION[row.kind]}"
    if not candidates and taken:
        return f"missing, every closed {row.kind} frame is taken by an earlier ring"
    if not candidates:
        reason = f"open or missing, no closed frame of {DIFFUSION[row.kind]}"
        if targets.is_empty():
            return reason
        open_layers = [label.split(".")[0] for label in RING_LAYERS[row.kind]
                       if not (targets - flat.region(label).holes()).is_empty()]
        if open_layers:
            reason += f", {_join(open_layers)} open around the gates"
        return reason
    best = max(_held(frame, targets) for frame in candidates)
    if row.gates is None:
        return (f"no {row.kind} ring encloses every {kinds} {row.noun}, the best "
                f"holds {best} of {targets.count()}")
    return (f"no {row.kind} ring encloses {row.gates} {kinds} {row.noun}s, the best "
            f"holds {best}")


def check_rings(flat, row):
    results = []
    gates = gate_regions(flat)
    found = frames(flat)
    claimed = set()

    for number, ring in enumerate(row.rings, start=1):
        item = f"ring {number} ({ring.label()})"
        targets = _targets(gates, ring)
        if ring.encloses and targets.is_empty():
            results.append(Result(row.name, item, False,
                                  f"the cell has no {' or '.join(ring.encloses)} {ring.noun}"))
            continue

        candidates = [frame for frame in found
                      if frame.kind == ring.kind and frame.number not in claimed]
        wanted = targets.count() if ring.gates is None else ring.gates
        fitting = [frame for frame in candidates if _held(frame, targets) == wanted]
        if not fitting:
            results.append(Result(row.name, item, False,
                                  _why_missing(flat, ring, targets, candidates,
                                               taken=any(frame.kind == ring.kind
                                                         for frame in found))))
            if candidates:
                best = max(candidates, key=lambda frame: _held(frame, targets))
                claimed.add(best.number)
            continue

        frame = min(fitting, key=lambda frame: frame.hole.area())
        claimed.add(frame.number)
        faults, cuts = _ring_faults(flat, frame, ring.kind)
        if ring.net is not None:
            reached = ring_nets(flat, frame)
            if ring.net not in reached:
                nets = _join(sorted(reached)) if reached else "no labelled net"
                faults.append(f"tied to {nets}, the row says {ring.net}")
        if faults:
            results.append(Result(row.name, item, False, ", ".join(faults)))
            continue
        layers = _join(label.split(".")[0] for label in RING_LAYERS[ring.kind])
        noun = ring.noun if wanted == 1 else f"{ring.noun}s"
        held = f"holds {wanted} {noun}, " if ring.encloses else ""
        tied = f"tied to {ring.net}, " if ring.net is not None else ""
        results.append(Result(row.name, item, True,
                              f"{held}{tied}closed in {layers}, {cuts} contacts "
                              f"on all four sides"))

    for frame in found:
        if frame.number in claimed:
            continue
        claimed.add(frame.number)
        centre = frame.polygon.bbox().center()
        results.append(Result(row.name, "unlisted ring", False,
                              f"a closed {frame.kind} frame at "
                              f"({flat.um(centre.x):.3f}, {flat.um(centre.y):.3f}) um "
                              f"is not in the table"))
    if not row.rings and not results:
        results.append(Result(row.name, "rings", True, "none listed and none drawn"))
    return results


# ----------------------------------------------------------------------
# Plane geometry
# ----------------------------------------------------------------------

def convex_hull(points):
    """Convex hull of integer points, clockwise as KLayout keeps a hull."""
    points = sorted(set((point.x, point.y) for point in points))
    if len(points) < 3:
        return None

    def cross(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    ring = lower[:-1] + upper[:-1]
    if len(ring) < 3:
        return None
    return db.Polygon([db.Point(x, y) for x, y in ring])


def _point_segment(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _segments_cross(a, b, c, d):
    def side(p, q, r):
        value = (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
        return (value > 0) - (value < 0)
    return (side(a, b, c) * side(a, b, d) < 0) and (side(c, d, a) * side(c, d, b) < 0)


def polygon_distance(first, second):
    """Least distance in dbu between two polygons' outlines, 0 if they cross."""
    first_edges  = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in first.each_edge()]
    second_edges = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in second.each_edge()]
    least = math.inf
    for a, b in first_edges:
        for c, d in second_edges:
            if _segments_cross(a, b, c, d):
                return 0.0
            least = min(least,
                        _point_segment(*a, *c, *d), _point_segment(*b, *c, *d),
                        _point_segment(*c, *a, *b), _point_segment(*d, *a, *b))
    return least


@dataclass(frozen=True)
class Segment:
    owner: int
    x1:    float
    y1:    float
    x2:    float
    y2:    float

    @property
    def length(self):
        return math.hypot(self.x2 - self.x1, self.y2 - self.y1)

    def unit(self):
        length = self.length
        return (self.x2 - self.x1) / length, (self.y2 - self.y1) / length


def _segments(polygons):
    found = []
    for owner, polygon in enumerate(polygons):
        for edge in polygon.each_edge():
            if edge.p1 != edge.p2:
                found.append(Segment(owner, edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return found


def _inside_any(polygons, x, y):
    point = db.Point(int(round(x)), int(round(y)))
    return any(polygon.inside(point) for polygon in polygons)


def track_distances(polygons, centre):
    """Widths, spaces and hollow spans (dbu) of a set of track polygons.

    Each edge is paired with the nearest antiparallel edge that faces it
    over a common stretch. A partner across the interior of the same
    polygon gives a width, where the stretch is at least as long as the
    width, so that a track's length is never read as its width. A partner
    across free space gives a space, or a span of the hollow centre when
    the centre lies between the two.
    """
    segments = _segments(polygons)
    widths, spaces, hollow = [], [], []
    for edge in segments:
        ux, uy = edge.unit()
        nx, ny = uy, -ux
        length = edge.length
        nearest_width = None
        nearest_space = None
        for other in segments:
            if other is edge:
                continue
            vx, vy = other.unit()
            if abs(ux + vx) > 1e-9 or abs(uy + vy) > 1e-9:
                continue
            offset = (other.x1 - edge.x1) * nx + (other.y1 - edge.y1) * ny
            if abs(offset) < 0.5:
                continue
            start = (other.x1 - edge.x1) * ux + (other.y1 - edge.y1) * uy
            end   = (other.x2 - edge.x1) * ux + (other.y2 - edge.y1) * uy
            low, high = max(0.0, min(start, end)), min(length, max(start, end))
            if high - low <= 0.5:
                continue
            along = (low + high) / 2
            mid_x = edge.x1 + ux * along + nx * offset / 2
            mid_y = edge.y1 + uy * along + ny * offset / 2

            if offset > 0:
                if other.owner != edge.owner or high - low < offset:
                    continue
                if not polygons[edge.owner].inside(db.Point(int(round(mid_x)),
                                                            int(round(mid_y)))):
                    continue
                if nearest_width is None or offset < nearest_width:
                    nearest_width = offset
            else:
                distance = -offset
                if _inside_any(polygons, mid_x, mid_y):
                    continue
                if nearest_space is None or distance < nearest_space[0]:
                    across = (centre[0] - edge.x1) * nx + (centre[1] - edge.y1) * ny
                    span = (centre[0] - edge.x1) * ux + (centre[1] - edge.y1) * uy
                    covers = (min(0.0, start, end) <= span <= max(length, start, end))
                    nearest_space = (distance, offset < across < 0 and covers)
        if nearest_width is not None:
            widths.append(nearest_width)
        if nearest_space is not None:
            distance, is_hollow = nearest_space
            (hollow if is_hollow else spaces).append(distance)
    return widths, spaces, hollow


# ----------------------------------------------------------------------
# Spirals
# ----------------------------------------------------------------------

def _ports(flat, marker):
    """(name, box, marker edge) of every IND pin across the marker's outline."""
    outline = db.Region(marker).edges()
    names = flat.texts("IND.text")
    found = []
    for number, pin in enumerate(flat.region("IND.pin").interacting(outline).each(),
                                 start=1):
        box = pin.bbox()
        crossed = list(outline.interacting(db.Region(pin)).each())
        name = next((text.string for text in names if box.contains(text.trans.disp)),
                    f"port {number}")
        found.append((name, box, crossed))
    return found


def _corridor(flat, marker, box, crossed):
    """The strip a lead runs in, from beyond the cell to the marker's centre."""
    if len(crossed) != 1:
        raise LayoutError(f"port at {box} crosses {len(crossed)} marker edges, not one")
    edge = crossed[0]
    centre = marker.bbox().center()
    far = flat.cell.bbox().enlarged(db.Vector(1, 1))
    if edge.dy() == 0:
        if edge.p1.y < centre.y:
            return db.Box(box.left, far.bottom, box.right, centre.y)
        return db.Box(box.left, centre.y, box.right, far.top)
    if edge.dx() == 0:
        if edge.p1.x < centre.x:
            return db.Box(far.left, box.bottom, centre.x, box.top)
        return db.Box(centre.x, box.bottom, far.right, box.top)
    raise LayoutError(f"port at {box} sits on a 45 degree marker edge")


def _marker_margins(marker, outer):
    """Distance from each marker edge's line in to the outer octagon."""
    margins = []
    for edge in marker.each_edge():
        length = edge.length()
        if length == 0:
            continue
        nx, ny = edge.dy() / length, -edge.dx() / length
        margins.append(min((point.x - edge.p1.x) * nx + (point.y - edge.p1.y) * ny
                           for point in outer.each_point_hull()))
    return margins


def _span(values, flat):
    return flat.um(min(values)), flat.um(max(values))


def _off(values, target, tolerance):
    return any(abs(value - target) > tolerance + 1e-6 for value in values)


def _excluded(name):
    return (name.startswith("Substrate.") or name.startswith("IND.")
            or name.endswith(".nofill") or name == "PWell.block")


def _fill_gaps(flat, marker, bare, label):
    """Parts of the keep-out that a fill exclusion leaves bare, slots aside.

    Over a marker wider than GFil.i the GatPoly exclusion must leave slots
    for the poly fill, so bare strips no wider than a slot are allowed there.
    """
    if label != "GatPoly.nofill":
        return bare
    box = marker.bbox()
    if max(flat.um(box.width()), flat.um(box.height())) <= tech.rule("GFil_i") + 1e-6:
        return bare
    half = flat.to_dbu(tech.poly_fill_slot() / 2) + 1
    return bare.sized(-half).sized(half) & bare


def _lanes(flat, marker):
    """Each IND pin's name and the strip its lead runs in, or None unless two."""
    ports = _ports(flat, marker)
    if len(ports) != 2:
        return None
    return [(name, _corridor(flat, marker, box, crossed)) for name, box, crossed in ports]


def _outer(flat, marker, corridors):
    """The outer octagon: the hull of the turns inside the marker, leads aside."""
    points = []
    metal2 = flat.region("TopMetal2.drawing")
    for polygon in ((metal2 & db.Region(marker)) - corridors).each():
        points.extend(polygon.each_point_hull())
    return convex_hull(points)


def spiral_markers(flat):
    """IND markers from left to right, as the table lists spirals."""
    return sorted(flat.region("IND.drawing").each(),
                  key=lambda polygon: (polygon.bbox().center().x,
                                       polygon.bbox().center().y))


def tie_distances(flat):
    """Least distance in um from each spiral's outer octagon to a p+ substrate tie."""
    ties = list(diffusion(flat, "ptap").each())
    if not ties:
        raise LayoutError("the cell has no p+ substrate tie")
    found = []
    for number, marker in enumerate(spiral_markers(flat), start=1):
        lanes = _lanes(flat, marker)
        if lanes is None:
            raise LayoutError(f"spiral {number} has no two IND pins")
        corridors = db.Region()
        for _, lane in lanes:
            corridors.insert(lane)
        outer = _outer(flat, marker, corridors)
        if outer is None:
            raise LayoutError(f"spiral {number} has no TopMetal2 turn")
        found.append(flat.um(min(polygon_distance(tie, outer) for tie in ties)))
    return found


def measure_spiral(flat, marker, row):
    """Faults and a summary of one spiral against its row."""
    faults = []
    tolerance = row.tolerance
    marker_region = db.Region(marker)

    # ports and the strips their leads run in
    lanes = _lanes(flat, marker)
    if lanes is None:
        return [f"{len(_ports(flat, marker))} IND pins on the marker's outline, not 2"], ""
    corridors = db.Region()
    for _, lane in lanes:
        corridors.insert(lane)

    # turns and the outer octagon
    metal2 = flat.region("TopMetal2.drawing")
    turns = (metal2 & marker_region).merged().count()
    if turns != row.turns:
        faults.append(f"{_count_of(turns, 'turn')}, the row says {row.turns}")
    outer = _outer(flat, marker, corridors)
    if outer is None:
        return faults + ["no TopMetal2 turn inside the marker"], ""
    outer_region = db.Region(outer)

    # widths, spaces and the hollow centre
    tracks = list((metal2 & outer_region).merged().each())
    centre = outer.bbox().center()
    widths, spaces, hollow = track_distances(tracks, (centre.x, centre.y))
    summary = [_count_of(turns, "turn")]
    for key, values, target in (("w", widths, row.w), ("s", spaces, row.s),
                                ("d", hollow, row.d)):
        if target is None:
            continue
        if not values:
            faults.append(f"no {key} found")
            continue
        low, high = _span(values, flat)
        text = f"{key} {low:.3f} to {high:.3f}"
        summary.append(text)
        if _off((low, high), target, tolerance):
            faults.append(f"{text} um, the row says {target:g} +- {tolerance:g}")

    # keep-out as drawn by the marker and the fill blocks
    keepout = flat.to_dbu(row.keepout)
    margin = row.keepout_slack
    slack = flat.to_dbu(margin)
    low, high = _span(_marker_margins(marker, outer), flat)
    summary.append(f"keep-out {low:.3f} to {high:.3f}")
    if _off((low, high), row.keepout, margin):
        faults.append(f"marker {low:.3f} to {high:.3f} um beyond the outer turn, "
                      f"the row says {row.keepout:g} +- {margin:g}")
    band = outer_region.sized(keepout) - outer_region
    covered = outer_region.sized(max(keepout - slack, 0)) - outer_region
    bare = [label.split(".")[0] + " nofill" if label.endswith("nofill") else "IND"
            for label in ("IND.drawing",) + FILL_BLOCKS
            if not _fill_gaps(flat, marker, covered - flat.region(label), label).is_empty()]
    if bare:
        faults.append(f"keep-out not covered by {', '.join(bare)}")

    # keep-out clear of every other shape
    intruders = []
    for name, region in flat.layers():
        if _excluded(name):
            continue
        inside = region & band
        if name in LEAD_LAYERS:
            inside -= corridors
        for piece in inside.merged().each():
            distance = flat.um(polygon_distance(piece, outer))
            if distance < row.keepout - margin - 1e-6:
                intruders.append((distance, name))
    if intruders:
        distance, name = min(intruders)
        more = f" and {len(intruders) - 1} more" if len(intruders) > 1 else ""
        faults.append(f"{name} shape {distance:.3f} um from the outer turn, inside "
                      f"the {row.keepout:g} um keep-out{more}")

    # under the turns and in the hollow centre, the spiral's own layers only
    foreign = []
    for name, region in flat.layers():
        if _excluded(name) or name in LEAD_LAYERS:
            continue
        inside = (region & outer_region).merged()
        if not inside.is_empty():
            foreign.append(name)
    if foreign:
        faults.append(f"{_join(sorted(foreign))} inside the outer turn")
    underpass = (flat.region("TopMetal1.drawing") & outer_region).merged()
    loose = underpass.not_interacting(flat.region("TopVia2.drawing"))
    if not loose.is_empty():
        faults.append(f"{_count_of(loose.count(), 'TopMetal1 shape')} inside the "
                      f"outer turn with no TopVia2")

    # leads across the keep-out
    leads = flat.region("TopMetal1.drawing") + flat.region("TopMetal2.drawing")
    for name, lane in lanes:
        if not ((db.Region(lane) & band) - leads).is_empty():
            faults.append(f"lead {name} does not cross the keep-out")
    names = _join(sorted(name for name, lane in lanes))
    summary.append(f"clear but for leads {names}")
    return faults, ", ".join(summary)


def check_spirals(flat, row):
    markers = spiral_markers(flat)
    if len(markers) != len(row.spirals):
        return [Result(row.name, "spirals", False,
                       f"the row lists {_count_of(len(row.spirals), 'spiral')}, "
                       f"the layout has {_count_of(len(markers), 'IND marker')}")]
    if not markers:
        return [Result(row.name, "spirals", True, "none listed and none drawn")]
    results = []
    for number, (marker, spiral) in enumerate(zip(markers, row.spirals), start=1):
        faults, summary = measure_spiral(flat, marker, spiral)
        item = f"spiral {number}"
        if faults:
            results.append(Result(row.name, item, False, ", ".join(faults)))
        else:
            results.append(Result(row.name, item, True, summary))
    return results


# ----------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------

def check_cell(layout, cell, row):
    flat = Flat(layout, cell)
    return check_rings(flat, row) + check_spirals(flat, row)


def _gds_files(paths):
    files, notes, folder = [], [], False
    for path in map(Path, paths):
        if path.is_dir():
            folder = True
            found = sorted(path.glob("*.gds"))
            if not found:
                notes.append(Result(str(path), "", False, "no GDS in the folder"))
            files.extend(found)
        else:
            files.append(path)
    return files, notes, folder


def run(table_path, paths):
    """Results of every given GDS (files, or folders of *.gds) against the table."""
    try:
        table = read_table(table_path)
    except TableError as error:
        return [Result("table", "", False, str(error))]

    files, results, folder = _gds_files(paths)
    if not files and not results:
        results.append(Result("layout", "", False, "no GDS given"))
    seen = {}
    for path in files:
        try:
            layout, cell = read_layout(path)
        except LayoutError as error:
            results.append(Result(path.name, "", False, str(error)))
            continue
        if cell.name in seen:
            results.append(Result(cell.name, "", False,
                                  f"top cell of both {seen[cell.name]} and {path}"))
            continue
        seen[cell.name] = path
        if cell.name not in table:
            results.append(Result(cell.name, "", False, f"no row in {table_path}"))
            continue
        try:
            results.extend(check_cell(layout, cell, table[cell.name]))
        except (tech.KitError, LayoutError, KeyError, ValueError, RuntimeError) as error:
            results.append(Result(cell.name, "", False, f"check did not run ({error})"))

    if folder:
        for name in sorted(set(table) - set(seen)):
            results.append(Result(name, "", False, "row has no GDS among those given"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.checks.layout")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files or folders of them")
    args = parser.parse_args(argv)

    results = run(args.table, args.gds)
    for result in results:
        print(result.line())
    failed = sum(not result.passed for result in results)
    print(f"layout check: {len(results)} items, {failed} failed")
    return 0 if results and failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
