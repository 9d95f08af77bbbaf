# ======================================================================
# inductance.py          Wheeler, current sheet and partial inductance
# ======================================================================

import math
import numbers
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from areprim.primitives import spiral
from areprim.spiral_model.geometry import (MU0, TM1_HEIGHT, TM1_THICK, TM2_HEIGHT,
                                           TM2_THICK, Geometry, fill_ratio,
                                           mean_diameter)


# ----------------------------------------------------------------------
# Closed-form expressions
# ----------------------------------------------------------------------

# Mohan et al. coefficients for an octagon
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
SHEET_C1   = 1.07
SHEET_C2   = 2.29
SHEET_C3   = 0.00
SHEET_C4   = 0.19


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


def track_filaments(track, filaments):
    """Start and end points in 3-D of equal filaments across every segment.

    The rows hold the first filament of every segment, then the second,
    and so on across the width.
    """
    if (isinstance(filaments, bool) or not isinstance(filaments, numbers.Integral)
            or filaments < 1):
        raise ValueError(f"filaments must be a whole number of at least 1, "
                         f"not {filaments!r}")
    if not isinstance(track, Track):
        raise TypeError(f"expected a Track, not {type(track).__name__}")
    fractions = (np.arange(filaments) + 0.5) / filaments - 0.5
    starts, ends = [], []
    for fraction in fractions:
        first, second = _filament_points(track, fraction)
        starts.append(np.column_stack([first, track.heights]))
        ends.append(np.column_stack([second, track.heights]))
    return np.concatenate(starts), np.concatenate(ends)


def path_inductance(track, filaments=FILAMENTS):
    """DC inductance in H of a track by a partial-inductance sum.

    Each segment is cut into equal filaments across its width, which
    carry equal shares of the current. A filament's own term uses the GMD
    of its rectangle, and close side-by-side pairs in one plane the GMD of
    the two rectangles, so thick tracks are not taken as thin sheets.
    """
    # filaments of every segment
    starts, ends = track_filaments(track, filaments)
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
