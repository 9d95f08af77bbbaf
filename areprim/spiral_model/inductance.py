# ======================================================================
# spiral_model.py        Lumped inductor2 model: L, R, substrate C
# ======================================================================

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from areprim import ngspice, tech
from areprim.primitives import spiral

# ----------------------------------------------------------------------
# Process and model constants
# ----------------------------------------------------------------------

MU0        = 4e-7 * math.pi
FREQUENCY  = 2.38e9                 # Hz, where R is set from Q

# Modified Wheeler and current-sheet coefficients for an octagon
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
SHEET_C1   = 1.07
SHEET_C2   = 2.29
SHEET_C3   = 0.00
SHEET_C4   = 0.19

# Typical interconnect stack of the kit's parasitic extraction data
TM2_SHEET  = 0.011                  # ohm per square
TM2_THICK  = 3.0e-6                 # m
TM1_SHEET  = 0.018
TM1_THICK  = 2.0e-6
TM2_HEIGHT = 11.23e-6               # m, bottom of TopMetal2 above the substrate
TM1_HEIGHT = 6.43e-6
TV2_OHM    = 1.1                    # ohm per TopVia2 cut

# Drawing rules that set the lead and via count, in m
KEEPOUT    = spiral.KEEPOUT_MARGIN * 1e-6
TV2_SIZE   = tech.rule("TV2_a") * 1e-6
TV2_SPACE  = tech.rule("TV2_b") * 1e-6
TV2_ENCL   = max(tech.rule("TV2_c"), tech.rule("TV2_d")) * 1e-6

TAN_EIGHTH = math.tan(math.pi / 8)


# ----------------------------------------------------------------------
# Magic's substrate capacitance rules
# ----------------------------------------------------------------------

MAGIC_TECH = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# Magic shields the fringe of an edge that faces a conductor of its own
# plane s away to the fraction (2/pi) atan(0.02 Ca s), Ca in aF/um2 and s
# in um. The factor 0.02 is fixed in Magic's code, not in the tech file.
SHIELD_FACTOR = 0.02


class RulesError(RuntimeError):
    """Magic's capacitance rules could not be read."""


@dataclass(frozen=True)
class SubstrateRules:
    """Area (F/m2) and fringe (F/m) capacitance to substrate, halo in m."""

    area2:   float
    fringe2: float
    area1:   float
    fringe1: float
    halo:    float


RULE_LINE = re.compile(r"^\s*(defaultareacap|defaultperimeter)\s+(allm6|allm7)\s+"
                       r"metal[67]\s+(\S+)\s*$")


def read_substrate_rules(path):
    """TopMetal1 and TopMetal2 rules of the nominal style of a Magic tech file."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"Magic extraction rules missing: {path}")
    values, halos = {}, []
    nominal = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "variants":
            choices = "".join(words[1:]).split(",")
            nominal = "()" in choices or "*" in choices
        elif words[0] == "sidehalo":
            halos.append((number, words[1:]))
        elif nominal and words[0] in ("defaultareacap", "defaultperimeter") \
                and len(words) > 1 and words[1] in ("allm6", "allm7"):
            match = RULE_LINE.match(line)
            try:
                value = float(match.group(3)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise RulesError(f"{path}:{number}: unreadable rule {line.strip()!r}")
            key = (words[0], words[1])
            if key in values:
                raise RulesError(f"{path}:{number}: {' '.join(key)} given twice")
            values[key] = value
    missing = [" ".join(key) for key in (("defaultareacap", "allm7"),
                                         ("defaultperimeter", "allm7"),
                                         ("defaultareacap", "allm6"),
                                         ("defaultperimeter", "allm6"))
               if key not in values]
    if missing:
        raise RulesError(f"{path}: no {', '.join(missing)} in the nominal style")
    if len(halos) != 1:
        raise RulesError(f"{path}: {len(halos)} sidehalo lines, not one")
    number, words = halos[0]
    try:
        halo = float(words[0])
    except (ValueError, IndexError):
        raise RulesError(f"{path}:{number}: unreadable sidehalo") from None
    if not math.isfinite(halo) or halo <= 0:
        raise RulesError(f"{path}:{number}: unreadable sidehalo")

    # aF/um2 and aF/um to SI
    return SubstrateRules(area2=values[("defaultareacap", "allm7")] * 1e-6,
                          fringe2=values[("defaultperimeter", "allm7")] * 1e-12,
                          area1=values[("defaultareacap", "allm6")] * 1e-6,
                          fringe1=values[("defaultperimeter", "allm6")] * 1e-12,
                          halo=halo * 1e-6)


SUBSTRATE = read_substrate_rules(tech.kit_root() / MAGIC_TECH)


# ----------------------------------------------------------------------
# Geometry in SI units
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    """Netlist parameters of one inductor2, lengths in m."""

    w:    float
    s:    float
    d:    float
    nr_r: int

    def __post_init__(self):
        spiral.check_shape("inductor2", "m", self, ("w", "s", "d"), "nr_r")
        for key in ("w", "s", "d"):
            value = getattr(self, key)
            if value > 1e-2:
                raise ValueError(f"inductor2 {key} = {value} m is not a length in m")


def geometry(record):
    """The netlist parameters that the record's schematic carries."""
    values = spiral.deck_values(record)
    return Geometry(w=values["w"] * 1e-6, s=values["s"] * 1e-6,
                    d=values["d"] * 1e-6, nr_r=values["nr_r"])


def outer_diameter(g):
    return g.d + 2 * g.nr_r * g.w + 2 * (g.nr_r - 1) * g.s


def fill_ratio(g):
    outer = outer_diameter(g)
    return (outer - g.d) / (outer + g.d)


def mean_diameter(g):
    return (outer_diameter(g) + g.d) / 2


def track_length_tm2(g):
    """Centre line of every turn on TopMetal2, plus the outer lead."""
    pitch = g.w + g.s
    apothems = g.nr_r * (g.d + g.w) / 2 + pitch * g.nr_r * (g.nr_r - 1) / 2
    return 16 * TAN_EIGHTH * apothems + g.w + KEEPOUT


def track_length_tm1(g):
    """Underpass to the marker edge and the jumpers between turns."""
    pitch = g.w + g.s
    underpass = (g.nr_r - 1) * pitch + g.w / 2 + g.w + KEEPOUT
    return underpass + (g.nr_r - 1) * pitch


def via_cuts(g):
    """TopVia2 cuts in one w by w pad."""
    across = math.floor((g.w - 2 * TV2_ENCL + TV2_SPACE) / (TV2_SIZE + TV2_SPACE) + 1e-9)
    return max(across, 1) ** 2


def via_pads(g):
    return 2 * (g.nr_r - 1) + 1


def underpass_drawn(g):
    """Underpass from the inner turn's via pad to the marker edge."""
    return (g.nr_r - 1) * (g.w + g.s) + 2 * g.w + KEEPOUT


def jumper_drawn(g):
    return g.w + g.s + g.w


# ----------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------

def inductance(g):
    """Modified Wheeler expression for an octagon (Mohan et al.)."""
    return (WHEELER_K1 * MU0 * g.nr_r ** 2 * mean_diameter(g)
            / (1 + WHEELER_K2 * fill_ratio(g)))


def inductance_current_sheet(g):
    """Current-sheet expression for an octagon (Mohan et al.)."""
    rho = fill_ratio(g)
    return (MU0 * g.nr_r ** 2 * mean_diameter(g) * SHEET_C1 / 2
            * (math.log(SHEET_C2 / rho) + SHEET_C3 * rho + SHEET_C4 * rho ** 2))


# ----------------------------------------------------------------------
# Partial inductance of the drawn path
# ----------------------------------------------------------------------

FILAMENTS     = 7           # across each track, by default
NEAR_SIZES    = 10.0        # section sizes within which parallel pairs take their GMD
GMD_STEP      = 1e-10       # m, spacings this close share one GMD
GAUSS_POINTS  = 32
PARALLEL_SINE = 1e-5
NEUMANN       = MU0 / (4 * math.pi)

TM2_CENTRE    = TM2_HEIGHT + TM2_THICK / 2
TM1_CENTRE    = TM1_HEIGHT + TM1_THICK / 2


@dataclass(frozen=True)
class Track:
    """Centre line of a conductor, lengths in m.

    Segment k runs from points[k] to points[k + 1] at height heights[k]
    with a rectangular cross-section widths[k] by thicknesses[k]. A closed
    track returns from the last point to the first as one more segment.
    """

    points:      np.ndarray
    widths:      np.ndarray
    thicknesses: np.ndarray
    heights:     np.ndarray
    closed:      bool = False

    def __post_init__(self):
        points = np.array(self.points, dtype=float)
        if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 + int(self.closed):
            raise ValueError(f"track points must be a list of (x, y), not {self.points!r}")
        count = len(points) - 1 + int(self.closed)
        arrays = {"points": points}
        for key in ("widths", "thicknesses", "heights"):
            values = np.array(getattr(self, key), dtype=float)
            if values.shape != (count,):
                raise ValueError(f"track {key} must hold {count} values, "
                                 f"not {getattr(self, key)!r}")
            arrays[key] = values
        for key, values in arrays.items():
            if not np.all(np.isfinite(values)):
                raise ValueError(f"track {key} holds a value that is not finite")
        for key in ("widths", "thicknesses"):
            if np.any(arrays[key] <= 0):
                raise ValueError(f"track {key} must be positive")
        for key, values in arrays.items():
            values.flags.writeable = False
            object.__setattr__(self, key, values)
        if np.any(self.lengths <= 0):
            raise ValueError("track has a segment of zero length")

    @property
    def ends(self):
        if self.closed:
            return np.roll(self.points, -1, axis=0)
        return self.points[1:]

    @property
    def starts(self):
        return self.points if self.closed else self.points[:-1]

    @property
    def lengths(self):
        return np.hypot(*(self.ends - self.starts).T)


def spiral_track(record):
    """Drawn current path from LA at the marker edge to LB at the marker edge.

    The turns, the outer lead and the underpass follow the centre lines of
    the generator's coordinates. A jumper runs between the centres of its
    two via pads, where the current changes layer. The vias themselves are
    vertical and couple to no other segment, so they are left out.
    """
    drawn = spiral.plan(record)
    w, bottom = record.w, -drawn.marker
    points, layers = [], []

    # outer lead
    x = sum(drawn.outer_lead) / 2
    points.append((x, bottom))
    layers.append("TopMetal2")

    # turns from the outside in, each followed by its jumper or the underpass
    for k in reversed(range(len(drawn.rings))):
        ring = drawn.rings[k]
        apothem = (ring.inner + ring.outer) / 2
        corner = (ring.inner_diagonal + ring.outer_diagonal) / 2
        points.append((x, -apothem))
        points += spiral.octagon(apothem, corner)
        layers += ["TopMetal2"] * 9
        x = ring.gap - w / 2
        points.append((x, -apothem))
        layers.append("TopMetal1")
    points.append((x, bottom))

    scale = 1e-6
    thickness = {"TopMetal2": TM2_THICK, "TopMetal1": TM1_THICK}
    height = {"TopMetal2": TM2_CENTRE, "TopMetal1": TM1_CENTRE}
    return Track(points=np.array(points) * scale,
                 widths=np.full(len(layers), w * scale),
                 thicknesses=np.array([thickness[name] for name in layers]),
                 heights=np.array([height[name] for name in layers]))


def rectangle_gmd(width, thickness):
    """Geometric mean distance of a rectangle from itself (Rosa and Grover)."""
    a, b = float(width), float(thickness)
    if not (a > 0 and b > 0 and math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"rectangle sides must be positive, not {width!r}, {thickness!r}")
    log_gmd = (0.5 * math.log(a * a + b * b)
               - (b * b) / (12 * a * a) * math.log(1 + a * a / (b * b))
               - (a * a) / (12 * b * b) * math.log(1 + b * b / (a * a))
               + 2 / 3 * b / a * math.atan(a / b)
               + 2 / 3 * a / b * math.atan(b / a)
               - 25 / 12)
    return math.exp(log_gmd)


@lru_cache(maxsize=None)
def _legendre(count):
    return np.polynomial.legendre.leggauss(count)


def _gauss(low, high, count=GAUSS_POINTS):
    nodes, weights = _legendre(count)
    half = (high - low) / 2
    return low + half * (nodes + 1), half * weights


def pair_gmd(width, thickness, offset):
    """GMD between two equal rectangles side by side, centres offset apart.

    The two sides are integrated numerically over the distribution of the
    differences, which is a triangle in each direction. Each piece is cut
    at the kinks and at the log singularity, so Gauss-Legendre converges.
    """
    a, b, p = float(width), float(thickness), abs(float(offset))
    cuts_u = sorted({-a, 0.0, a} | ({-p} if p < a else set()))
    cuts_v = [0.0, b]
    total = 0.0
    for u_low, u_high in zip(cuts_u, cuts_u[1:]):
        u, u_weight = _gauss(u_low, u_high)
        u_weight = u_weight * (a - np.abs(u)) / (a * a)
        for v_low, v_high in zip(cuts_v, cuts_v[1:]):
            v, v_weight = _gauss(v_low, v_high)
            v_weight = 2 * v_weight * (b - v) / (b * b)
            grid_u, grid_v = np.meshgrid(p + u, v, indexing="ij")
            log_distance = 0.5 * np.log(grid_u ** 2 + grid_v ** 2)
            total += u_weight @ log_distance @ v_weight
    return math.exp(total)


def _log_sum(radius, along, across2):
    """ln(radius + along) without cancellation when along is negative."""
    safe = np.where(along >= 0, radius + along, across2 / np.maximum(radius - along, 1e-300))
    return np.log(np.maximum(safe, 1e-300))


def _parallel_mutual(low1, high1, low2, high2, distance):
    """Double integral of 1 / r over two parallel spans a distance apart.

    On one line the ln(distance) parts of the four terms cancel, so their
    limit is taken, which is finite while the spans do not overlap.
    """
    distance = np.broadcast_to(distance, np.shape(low2)).astype(float)
    inline = distance <= 0
    if np.any(inline & (np.minimum(high1, high2) > np.maximum(low1, low2))):
        raise ValueError("overlapping filaments on one line; give them a GMD")
    safe = np.where(inline, 1.0, distance)

    def double(z):
        spaced = z * np.arcsinh(z / safe) - np.sqrt(z * z + safe * safe)
        with np.errstate(divide="ignore", invalid="ignore"):
            limit = np.where(z == 0, 0.0, np.abs(z) * (np.log(2 * np.abs(z)) - 1))
        return np.where(inline, limit, spaced)
    return (double(high1 - low2) - double(low1 - low2)
            - double(high1 - high2) + double(low1 - high2))


def _inclined_mutual(x1, x2, y1, y2, cosine, sine, distance):
    def double(x, y):
        radius = np.sqrt(np.maximum(x * x + y * y - 2 * x * y * cosine
                                    + distance * distance, 0.0))
        first = x * _log_sum(radius, y - x * cosine, (x * sine) ** 2 + distance ** 2)
        second = y * _log_sum(radius, x - y * cosine, (y * sine) ** 2 + distance ** 2)
        with np.errstate(divide="ignore", invalid="ignore"):
            solid = np.where(distance > 0,
                             distance / sine * np.arctan(
                                 (distance ** 2 * cosine + x * y * sine ** 2)
                                 / (distance * radius * sine)),
                             0.0)
        return first + second - solid
    return double(x2, y2) - double(x1, y2) - double(x2, y1) + double(x1, y1)


def _directions(start1, end1, start2, end2):
    length1 = np.linalg.norm(end1 - start1, axis=1)
    length2 = np.linalg.norm(end2 - start2, axis=1)
    if np.any(length1 <= 0) or np.any(length2 <= 0):
        raise ValueError("filament of zero length")
    unit1 = (end1 - start1) / length1[:, None]
    unit2 = (end2 - start2) / length2[:, None]
    cosine = np.clip(np.einsum("ij,ij->i", unit1, unit2), -1.0, 1.0)
    sine = np.linalg.norm(np.cross(unit1, unit2), axis=1)
    return length1, length2, unit1, unit2, cosine, sine


def _parallel_spans(start1, unit1, start2, length2, cosine):
    """Span of the second filament along the first, and their spacing."""
    shift = start2 - start1
    along = np.einsum("ij,ij->i", shift, unit1)
    distance = np.linalg.norm(shift - along[:, None] * unit1, axis=1)
    other = along + cosine * length2
    return np.minimum(along, other), np.maximum(along, other), distance


def filament_mutual(start1, end1, start2, end2, spacing=None):
    """Neumann mutual inductance in H of straight filaments in any position.

    Parallel filaments take Grover's closed form, at the given spacing
    (a GMD) where one is given, all others the closed form of two skew
    lines measured from the feet of their common normal. Arguments are
    arrays of 3-D points in m, one row a pair.
    """
    start1, end1 = np.atleast_2d(start1).astype(float), np.atleast_2d(end1).astype(float)
    start2, end2 = np.atleast_2d(start2).astype(float), np.atleast_2d(end2).astype(float)
    length1, length2, unit1, unit2, cosine, sine = _directions(start1, end1, start2, end2)
    result = np.zeros(len(start1))

    # parallel pairs
    parallel = sine < PARALLEL_SINE
    if np.any(parallel):
        low, high, distance = _parallel_spans(start1[parallel], unit1[parallel],
                                              start2[parallel], length2[parallel],
                                              cosine[parallel])
        if spacing is not None:
            distance = np.broadcast_to(spacing, parallel.shape)[parallel]
        result[parallel] = cosine[parallel] * _parallel_mutual(
            0.0, length1[parallel], low, high, distance)

    # inclined pairs
    inclined = ~parallel
    if np.any(inclined):
        u1, u2 = unit1[inclined], unit2[inclined]
        c, s = cosine[inclined], sine[inclined]
        shift = start1[inclined] - start2[inclined]
        along1 = np.einsum("ij,ij->i", u1, shift)
        along2 = np.einsum("ij,ij->i", u2, shift)
        foot1 = (c * along2 - along1) / (s * s)
        foot2 = (along2 - c * along1) / (s * s)
        gap = (start1[inclined] + foot1[:, None] * u1) - (start2[inclined] + foot2[:, None] * u2)
        distance = np.linalg.norm(gap, axis=1)
        result[inclined] = c * _inclined_mutual(-foot1, length1[inclined] - foot1,
                                                -foot2, length2[inclined] - foot2,
                                                c, s, distance)
    return NEUMANN * result


def _filament_points(track, fraction):
    """Vertices of the filament at a fraction of the width left of the centre."""
    starts, ends = track.starts, track.ends
    units = (ends - starts) / track.lengths[:, None]
    normals = np.stack([-units[:, 1], units[:, 0]], axis=1)
    offsets = fraction * track.widths
    count = len(units)

    # the corner of two offset lines solves normal . (q - p) = offset for both
    corners = []
    for k in range(count + 1):
        before, after = k - 1, k
        if track.closed:
            before, after = before % count, after % count
        if before < 0 or after >= count:
            side = after if before < 0 else before
            corners.append(normals[side] * offsets[side])
            continue
        matrix = np.array([normals[before], normals[after]])
        wanted = np.array([offsets[before], offsets[after]])
        if abs(np.linalg.det(matrix)) < PARALLEL_SINE:
            corners.append(normals[after] * offsets[after])
        else:
            corners.append(np.linalg.solve(matrix, wanted))
    corners = np.array(corners)
    first = starts + corners[:count]
    second = ends + corners[1:]
    if np.any(np.einsum("ij,ij->i", second - first, units) <= 0):
        raise ValueError("track segment too short for its width at a corner")
    return first, second


def path_inductance(track, filaments=FILAMENTS):
    """DC inductance in H of a track by a partial-inductance sum.

    Each segment is cut into equal filaments across its width, which
    carry equal shares of the current. A filament's own term uses the GMD
    of its rectangle, and close side-by-side pairs in one plane the GMD of
    the two rectangles, so thick tracks are not taken as thin sheets.
    """
    if (isinstance(filaments, bool) or not isinstance(filaments, numbers.Integral)
            or filaments < 1):
        raise ValueError(f"filaments must be a whole number of at least 1, "
                         f"not {filaments!r}")
    if not isinstance(track, Track):
        raise TypeError(f"expected a Track, not {type(track).__name__}")

    # filaments of every segment
    fractions = (np.arange(filaments) + 0.5) / filaments - 0.5
    starts, ends = [], []
    for fraction in fractions:
        first, second = _filament_points(track, fraction)
        starts.append(np.column_stack([first, track.heights]))
        ends.append(np.column_stack([second, track.heights]))
    starts, ends = np.concatenate(starts), np.concatenate(ends)
    sizes = np.tile(np.column_stack([track.widths / filaments, track.thicknesses]),
                    (filaments, 1))
    heights = np.tile(track.heights, filaments)

    # every pair once, the diagonal on its own
    one, two = np.triu_indices(len(starts), k=1)
    spacing = _side_by_side_gmd(starts, ends, sizes, heights, one, two)
    mutual = filament_mutual(starts[one], ends[one], starts[two], ends[two], spacing)
    own = [_self_term(length, *size)
           for length, size in zip(np.linalg.norm(ends - starts, axis=1), sizes)]
    return (sum(own) + 2 * mutual.sum()) / filaments ** 2


def _side_by_side_gmd(starts, ends, sizes, heights, one, two):
    """Spacing of every pair, the GMD where two equal sections lie close.

    Only parallel pairs in one plane and within a few section sizes take
    their GMD. Every other pair keeps its centre spacing, which the
    filament formulas measure for themselves.
    """
    start1, start2 = starts[one], starts[two]
    _, length2, unit1, _, cosine, sine = _directions(start1, ends[one], start2, ends[two])
    _, _, distance = _parallel_spans(start1, unit1, start2, length2, cosine)
    near = ((sine < PARALLEL_SINE) & (heights[one] == heights[two])
            & np.all(sizes[one] == sizes[two], axis=1)
            & (distance < NEAR_SIZES * sizes[one].max(axis=1)))
    spacing = distance.copy()

    # GMD once for every distinct spacing
    keys = np.round(np.column_stack([sizes[one][near], distance[near]]) / GMD_STEP)
    distinct, inverse = np.unique(keys.astype(np.int64), axis=0, return_inverse=True)
    gmds = [pair_gmd(width, thickness, offset) for width, thickness, offset
            in distinct * GMD_STEP]
    spacing[near] = np.asarray(gmds)[inverse.ravel()]
    return spacing


def _self_term(length, width, thickness):
    gmd = rectangle_gmd(width, thickness)
    return NEUMANN * 2 * (length * math.asinh(length / gmd)
                          - math.sqrt(length * length + gmd * gmd) + gmd)


def inductance_partial(item, filaments=FILAMENTS):
    """DC inductance in H of a drawn spiral, LA to LB at the marker edge.

    Takes a SpiralRecord, or a Geometry read as the record that the
    generator draws for it.
    """
    if isinstance(item, Geometry):
        item = spiral.SpiralRecord(w=round(item.w * 1e6, 6), s=round(item.s * 1e6, 6),
                                   d=round(item.d * 1e6, 6), turns=item.nr_r)
    if not isinstance(item, spiral.SpiralRecord):
        raise TypeError(f"expected a SpiralRecord or Geometry, not {type(item).__name__}")
    return path_inductance(spiral_track(item), filaments)


# ----------------------------------------------------------------------
# Loss and quality factor
# ----------------------------------------------------------------------

def skin_depth(sheet, thickness, frequency=FREQUENCY):
    resistivity = sheet * thickness
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def skin_factor(sheet, thickness, frequency=FREQUENCY):
    """AC over DC resistance of a strip with current in one skin layer."""
    depth = skin_depth(sheet, thickness, frequency)
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def resistance_dc(g):
    metal2 = TM2_SHEET * track_length_tm2(g) / g.w
    metal1 = TM1_SHEET * track_length_tm1(g) / g.w
    vias   = via_pads(g) * TV2_OHM / via_cuts(g)
    return metal2 + metal1 + vias


def resistance_ac(g, frequency=FREQUENCY):
    metal2 = (TM2_SHEET * track_length_tm2(g) / g.w
              * skin_factor(TM2_SHEET, TM2_THICK, frequency))
    metal1 = (TM1_SHEET * track_length_tm1(g) / g.w
              * skin_factor(TM1_SHEET, TM1_THICK, frequency))
    vias   = via_pads(g) * TV2_OHM / via_cuts(g)
    return metal2 + metal1 + vias


def quality_estimate(g):
    """Conductor-loss Q at 2.38 GHz."""
    return 2 * math.pi * FREQUENCY * inductance(g) / resistance_ac(g)


def quality(g):
    """The Q the model states: the conductor-loss estimate, never above it."""
    return quality_estimate(g)


def series_resistance(g):
    return 2 * math.pi * FREQUENCY * inductance(g) / quality(g)


# ----------------------------------------------------------------------
# Capacitance to substrate
# ----------------------------------------------------------------------

def shield_fraction(area_cap, space, rules=SUBSTRATE):
    """Share of an edge's fringe that Magic keeps when a conductor faces it."""
    if space >= rules.halo:
        return 1.0
    return 2 / math.pi * math.atan(SHIELD_FACTOR * (area_cap * 1e6) * (space * 1e6))


def octagon_perimeter(apothem):
    return 16 * TAN_EIGHTH * apothem


def overlap_area(g):
    """TopMetal2 over TopMetal1: underpass crossings and the via pads."""
    return (3 * g.nr_r - 2) * g.w ** 2


def area_tm2(g):
    """Turns and lead, less the gap in every turn."""
    return g.w * track_length_tm2(g) - g.nr_r * g.s * g.w


def area_tm1(g):
    return g.w * (underpass_drawn(g) + (g.nr_r - 1) * jumper_drawn(g))


def edges_tm2(g):
    """TopMetal2 edge lengths: free, and facing another turn on 45 or 0/90 degree sides."""
    n, w, s = g.nr_r, g.w, g.s
    lead = w + KEEPOUT
    free = (octagon_perimeter(g.d / 2) - s
            + octagon_perimeter(outer_diameter(g) / 2) - s - w
            + 2 * lead)
    facing = 16 * TAN_EIGHTH * (n - 1) * (g.d + w + (n - 1) * (w + s))
    diagonal = facing / 2
    orthogonal = facing / 2 - 2 * (n - 1) * s + 2 * n * w
    return free, diagonal, orthogonal


def edges_tm1(g):
    """TopMetal1 edge lengths: all, and those facing another strip s away."""
    n, w, s = g.nr_r, g.w, g.s
    every = 2 * (underpass_drawn(g) + w) + (n - 1) * 2 * (jumper_drawn(g) + w)
    facing = 2 * jumper_drawn(g) + 2 * w * (n - 2) if n >= 2 else 0.0
    return every, facing


def area_capacitance(g, rules=SUBSTRATE):
    return (rules.area2 * (area_tm2(g) - overlap_area(g))
            + rules.area1 * area_tm1(g))


def fringe_capacitance(g, rules=SUBSTRATE):
    """Edge fringe as Magic counts it, 45 degree edges unshielded."""
    free, diagonal, orthogonal = edges_tm2(g)
    every, facing = edges_tm1(g)
    metal2 = free + diagonal + shield_fraction(rules.area2, g.s, rules) * orthogonal
    metal1 = every - (1 - shield_fraction(rules.area1, g.s, rules)) * facing
    return rules.fringe2 * metal2 + rules.fringe1 * metal1


def fringe_capacitance_shielded(g, rules=SUBSTRATE):
    """The same fringe with the 45 degree facing edges shielded too."""
    free, diagonal, orthogonal = edges_tm2(g)
    every, facing = edges_tm1(g)
    metal2 = free + shield_fraction(rules.area2, g.s, rules) * (diagonal + orthogonal)
    metal1 = every - (1 - shield_fraction(rules.area1, g.s, rules)) * facing
    return rules.fringe2 * metal2 + rules.fringe1 * metal1


def substrate_capacitance(g, rules=SUBSTRATE):
    """Area plus fringe capacitance of the spiral inside its marker."""
    return area_capacitance(g, rules) + fringe_capacitance(g, rules)


def report_lines(record):
    """The datasheet figures of one spiral, one 'name = value unit' a line."""
    g = geometry(record)
    drawn = spiral.plan(record)
    partial = inductance_partial(record)
    figures = [
        ("w_drawn",          record.w,                         "um"),
        ("s_drawn",          record.s,                         "um"),
        ("d_drawn",          record.d,                         "um"),
        ("turns",            record.turns,                     ""),
        ("w_deck",           g.w * 1e6,                        "um"),
        ("s_deck",           g.s * 1e6,                        "um"),
        ("d_deck",           g.d * 1e6,                        "um"),
        ("nr_r_deck",        g.nr_r,                           ""),
        ("outer_diameter",   record.outer_diameter,            "um"),
        ("keepout",          record.keepout,                   "um"),
        ("marker_size",      2 * drawn.marker,                 "um"),
        ("length_tm2",       track_length_tm2(g) * 1e6,        "um"),
        ("length_tm1",       track_length_tm1(g) * 1e6,        "um"),
        ("via_pads",         via_pads(g),                      ""),
        ("via_cuts_per_pad", via_cuts(g),                      ""),
        ("L_wheeler",        inductance(g) * 1e9,              "nH"),
        ("L_current_sheet",  inductance_current_sheet(g) * 1e9, "nH"),
        ("L_partial",        partial * 1e9,                    "nH"),
        ("filaments",        FILAMENTS,                        ""),
        ("wheeler_excess",   (inductance(g) / partial - 1) * 100, "%"),
        ("skin_depth_tm2",   skin_depth(TM2_SHEET, TM2_THICK) * 1e6, "um"),
        ("skin_depth_tm1",   skin_depth(TM1_SHEET, TM1_THICK) * 1e6, "um"),
        ("R_dc",             resistance_dc(g),                 "ohm"),
        ("R_series",         series_resistance(g),             "ohm"),
        ("Q_estimate",       quality_estimate(g),              ""),
        ("Q_stated",         quality(g),                       ""),
        ("C_area",           area_capacitance(g) * 1e15,       "fF"),
        ("C_fringe",         fringe_capacitance(g) * 1e15,     "fF"),
        ("C_substrate",      substrate_capacitance(g) * 1e15,  "fF"),
        ("C_per_port",       substrate_capacitance(g) / 2 * 1e15, "fF"),
        ("C_all_shielded",   (area_capacitance(g) + fringe_capacitance_shielded(g)) * 1e15,
                                                               "fF"),
    ]
    return [f"{name:<17} = {value:.5g} {unit}".rstrip() for name, value, unit in figures]


# ----------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------

def _number(value):
    return f"{value:.10g}"


def model_text(default=None):
    """The inductor2 subcircuit, its L, R and C as .param expressions."""
    g = default or geometry(spiral.SPIRAL_TEST)
    rules = SUBSTRATE
    constants = [
        ("piv",   math.pi),       ("mu0",   MU0),           ("freq",  FREQUENCY),
        ("k1",    WHEELER_K1),    ("k2",    WHEELER_K2),    ("tanq",  TAN_EIGHTH),
        ("rsh2",  TM2_SHEET),     ("t2",    TM2_THICK),
        ("rsh1",  TM1_SHEET),     ("t1",    TM1_THICK),
        ("rvia",  TV2_OHM),       ("keep",  KEEPOUT),
        ("vsize", TV2_SIZE),      ("vspace", TV2_SPACE),    ("vencl", TV2_ENCL),
        ("ca2",   rules.area2),   ("cf2",   rules.fringe2),
        ("ca1",   rules.area1),   ("cf1",   rules.fringe1),
        ("halo",  rules.halo),    ("shf",   SHIELD_FACTOR * 1e12),
    ]
    lines = [
        "* Generated by areprim.spiral_model (python -m areprim.spiral_model); do not edit",
        "* inductor2: octagonal spiral, series L and R, substrate C half at each port",
        "* Substrate C: area and fringe rules of the kit's Magic tech file, nominal style",
        "",
        f".subckt inductor2 p m sub w={_number(g.w)} s={_number(g.s)} "
        f"d={_number(g.d)} nr_r={g.nr_r} cox=1",
    ]
    for name, value in constants:
        lines.append(f".param {name:<6} = {_number(value)}")
    lines += [
        "",
        "* inductance",
        ".param dout   = {d + 2*nr_r*w + 2*(nr_r-1)*s}",
        ".param davg   = {(dout + d)/2}",
        ".param fill   = {(dout - d)/(dout + d)}",
        ".param lval   = {k1*mu0*nr_r*nr_r*davg/(1 + k2*fill)}",
        "",
        "* track lengths",
        ".param pitch  = {w + s}",
        ".param len2   = {16*tanq*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r-1)/2) + w + keep}",
        ".param len1   = {(nr_r-1)*pitch + 1.5*w + keep + (nr_r-1)*pitch}",
        "",
        "* conductor loss at the design frequency",
        ".param dep2   = {sqrt(rsh2*t2/(piv*freq*mu0))}",
        ".param dep1   = {sqrt(rsh1*t1/(piv*freq*mu0))}",
        ".param skin2  = {t2/(dep2*(1 - exp(-t2/dep2)))}",
        ".param skin1  = {t1/(dep1*(1 - exp(-t1/dep1)))}",
        ".param cuts   = {pow(max(floor((w - 2*vencl + vspace)/(vsize + vspace) + 1e-9), 1), 2)}",
        ".param rac    = {rsh2*len2/w*skin2 + rsh1*len1/w*skin1 + (2*(nr_r-1) + 1)*rvia/cuts}",
        ".param qval   = {2*piv*freq*lval/rac}",
        ".param rval   = {2*piv*freq*lval/qval}",
        "",
        "* capacitance to substrate, area plus fringe",
        ".param area2  = {w*len2 - nr_r*s*w - (3*nr_r - 2)*w*w}",
        ".param up     = {(nr_r-1)*pitch + 2*w + keep}",
        ".param jump   = {pitch + w}",
        ".param area1  = {w*(up + (nr_r-1)*jump)}",
        ".param free2  = {16*tanq*(d/2 + dout/2) - 2*s - w + 2*(w + keep)}",
        ".param face2  = {16*tanq*(nr_r-1)*(d + w + (nr_r-1)*pitch)}",
        ".param orth2  = {face2/2 - 2*(nr_r-1)*s + 2*nr_r*w}",
        ".param shd2   = {s < halo ? 2/piv*atan(shf*ca2*s) : 1}",
        ".param shd1   = {s < halo ? 2/piv*atan(shf*ca1*s) : 1}",
        ".param edge1  = {2*(up + w) + (nr_r-1)*2*(jump + w)}",
        ".param face1  = {nr_r > 1 ? 2*jump + 2*w*(nr_r-2) : 0}",
        ".param cval   = {cox*(ca2*area2 + ca1*area1"
        " + cf2*(free2 + face2/2 + shd2*orth2) + cf1*(edge1 - (1 - shd1)*face1))}",
        "",
        "l1 p  mid {lval}",
        "r1 mid m  {rval}",
        "c1 p  sub {cval/2}",
        "c2 m  sub {cval/2}",
        ".ends inductor2",
        "",
    ]
    return "\n".join(lines)


def write_model(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model_text())
    return path


# ----------------------------------------------------------------------
# Second simulation of the model file
# ----------------------------------------------------------------------

class ModelCheckError(RuntimeError):
    """The model file could not be simulated or gave no figures."""


CHECK_DECK = """* inductor2 model check
.include {library}
i1 0 p ac 1
x1 p 0 0 inductor2 w={w} s={s} d={d} nr_r={nr_r} cox=0
i2 0 q ac 1
x2 q open 0 inductor2 w={w} s={s} d={d} nr_r={nr_r} cox=1
i3 0 r ac 1
x3 r 0 0 inductor2 cox=0
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let rval = real(v(p))
echo "resistance = $&rval"
let lval = imag(v(p))/(2*pi*{frequency})
echo "inductance = $&lval"
let ldefault = imag(v(r))/(2*pi*{frequency})
echo "default_inductance = $&ldefault"
ac lin 1 1e6 1e6
let cval = imag(1/v(q))/(2*pi*1e6)
echo "capacitance = $&cval"
.endc
.end
"""

CHECK_FIGURES = ("resistance", "inductance", "capacitance", "default_inductance")


def simulate_model(library, g, folder, timeout=120):
    """R and L at 2.38 GHz and C at 1 MHz, as ngspice reads the model file.

    A third instance takes the defaults of w, s, d and nr_r from the
    subcircuit line, so a garbled default fails here too.
    """
    library = Path(library)
    if not library.is_file():
        raise ModelCheckError(f"no model file {library}")
    deck = CHECK_DECK.format(library=library.resolve(), w=_number(g.w),
                             s=_number(g.s), d=_number(g.d), nr_r=g.nr_r,
                             frequency=_number(FREQUENCY))
    try:
        printed = ngspice.run_deck(deck, str(library), folder, "inductor2_check", timeout)
    except ngspice.MeasureError as error:
        raise ModelCheckError(str(error)) from error
    figures = {}
    for line in printed.splitlines():
        key, _, text = line.partition("=")
        key = key.strip()
        if key in CHECK_FIGURES:
            try:
                figures[key] = float(text.strip().split()[0])
            except (ValueError, IndexError) as error:
                raise ModelCheckError(f"unreadable line {line!r}") from error
    missing = [key for key in CHECK_FIGURES if key not in figures]
    if missing:
        raise ModelCheckError(f"ngspice printed no {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.spiral_model")
    parser.add_argument("--out", default="build/models/inductor2.lib", type=Path)
    parser.add_argument("--report", action="store_true",
                        help="print the figures of the spiral_test spiral")
    parser.add_argument("--record", nargs=4, metavar=("W", "S", "D", "TURNS"),
                        help="report this spiral (um, um, um, turns) instead")
    args = parser.parse_args(argv)
    record = spiral.SPIRAL_TEST
    if args.record:
        w, s, d, turns = args.record
        try:
            record = spiral.SpiralRecord(w=float(w), s=float(s), d=float(d), turns=int(turns))
        except ValueError as error:
            parser.error(f"--record: {error}")
    path = write_model(args.out)
    print(f"wrote {path}")
    if args.report:
        for line in report_lines(record):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
