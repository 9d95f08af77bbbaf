# ======================================================================
# mutual.py              Coupling of placed spirals, lead bar inductance
# ======================================================================

import argparse
import importlib
import math
import numbers
import sys
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db
import numpy as np

from areprim import tech
from areprim.primitives import spiral
from areprim.spiral_model.inductance import (NEUMANN, Track, filament_mutual,
                                             path_inductance, spiral_track,
                                             track_filaments)

UM = 1e-6


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# cosine and sine of each counter-clockwise turn
ROTATIONS = {0: (1, 0), 90: (0, 1), 180: (-1, 0), 270: (0, -1)}


def _is_real(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real)


@dataclass(frozen=True)
class Placement:
    """A spiral's cell turned about its origin, then moved to (dx, dy) in um.

    The origin is the centre of the turns and the turn is counter-clockwise
    in degrees, as db.DTrans(rotation / 90, False, dx, dy) places a cell.
    """

    dx:       float = 0.0
    dy:       float = 0.0
    rotation: int   = 0

    def __post_init__(self):
        for key in ("dx", "dy"):
            value = getattr(self, key)
            if not _is_real(value) or not math.isfinite(value):
                raise ValueError(f"placement {key} must be a finite length in um, "
                                 f"not {value!r}")
        if not _is_real(self.rotation) or self.rotation not in ROTATIONS:
            raise ValueError(f"placement rotation must be one of 0, 90, 180 or 270 "
                             f"degrees, not {self.rotation!r}")
        object.__setattr__(self, "rotation", int(self.rotation))

    @property
    def trans(self):
        return db.DTrans(self.rotation // 90, False, self.dx, self.dy)


def _check_placed(record, placement):
    if not isinstance(record, spiral.SpiralRecord):
        raise TypeError(f"expected a SpiralRecord, not {type(record).__name__}")
    if not isinstance(placement, Placement):
        raise TypeError(f"expected a Placement, not {type(placement).__name__}")


def placed_track(record, placement):
    """The spiral's drawn path from LA to LB, where the placement puts it.

    spiral_track gives the path before the generator mirrors the cell about
    its y axis, so x is negated before the turn. A mirror and a turn do not
    commute, and without it the leads of a turned copy would point the
    wrong way.
    """
    _check_placed(record, placement)
    track = spiral_track(record)
    cosine, sine = ROTATIONS[placement.rotation]
    x, y = -track.points[:, 0], track.points[:, 1]
    points = np.column_stack([cosine * x - sine * y + placement.dx * UM,
                              sine * x + cosine * y + placement.dy * UM])
    return Track(points=points, widths=track.widths, thicknesses=track.thicknesses,
                 heights=track.heights, closed=track.closed)


def marker_region(record, placement):
    """The placed spiral's IND marker as a region in database units."""
    _check_placed(record, placement)
    drawn = spiral.plan(record)
    corners = [db.DPoint(x, y) for x, y in spiral.octagon(drawn.marker, drawn.marker_corner)]
    polygon = db.DPolygon(corners).transformed(placement.trans)
    return db.Region(polygon.to_itype(tech.DBU))


# ----------------------------------------------------------------------
# Mutual inductance of two paths
# ----------------------------------------------------------------------

# Across each track. Markers that touch keep the turns of two spirals two
# keep-outs apart, some four track widths, but their leads can meet at the
# shared edge. Three filaments hold M there within 0.3 % of nine.
MUTUAL_FILAMENTS = 3


def track_mutual(track_a, track_b, filaments=MUTUAL_FILAMENTS):
    """Mutual inductance in H of two tracks, each in the sense of its points.

    Each segment is cut into equal filaments across its width, which carry
    equal shares of the current. The tracks must not share a segment.
    """
    # every filament of one track against every filament of the other
    starts_a, ends_a = track_filaments(track_a, filaments)
    starts_b, ends_b = track_filaments(track_b, filaments)
    one = np.repeat(np.arange(len(starts_a)), len(starts_b))
    two = np.tile(np.arange(len(starts_b)), len(starts_a))
    mutual = filament_mutual(starts_a[one], ends_a[one], starts_b[two], ends_b[two])
    return float(mutual.sum()) / filaments ** 2


def mutual_inductance(record_a, placement_a, record_b, placement_b,
                      filaments=MUTUAL_FILAMENTS):
    """M in H of two placed spirals, each path taken from LA to LB.

    Spirals whose IND markers overlap are refused, because the drawing
    would break the keep-out and the tracks could cross.
    """
    marker_a = marker_region(record_a, placement_a)
    marker_b = marker_region(record_b, placement_b)
    if (marker_a & marker_b).area() > 0:
        raise ValueError(f"the markers of {record_a.cell_name} at {placement_a} and "
                         f"{record_b.cell_name} at {placement_b} overlap")
    return track_mutual(placed_track(record_a, placement_a),
                        placed_track(record_b, placement_b), filaments)


@lru_cache(maxsize=None)
def self_inductance(record):
    """L in H of a spiral's drawn path, by the partial-inductance sum."""
    if not isinstance(record, spiral.SpiralRecord):
        raise TypeError(f"expected a SpiralRecord, not {type(record).__name__}")
    return path_inductance(spiral_track(record))


def _factor(mutual, record_a, record_b):
    return mutual / math.sqrt(self_inductance(record_a) * self_inductance(record_b))


def coupling(record_a, placement_a, record_b, placement_b, filaments=MUTUAL_FILAMENTS):
    """Coupling factor k = M / sqrt(La Lb) of two placed spirals."""
    mutual = mutual_inductance(record_a, placement_a, record_b, placement_b, filaments)
    return _factor(mutual, record_a, record_b)


# ----------------------------------------------------------------------
# Straight rectangular bar
# ----------------------------------------------------------------------

# The closed form sums eight terms that grow as the fifth power of the
# longest side and cancel down to a result of the order of the product of
# the others, so it loses precision with the aspect ratio. Up to 1000 the
# loss stays under 1e-6 in double precision.
BAR_ASPECT = 1000.0


def _hoer_love(x, y, z):
    """Antiderivative of 1 / r taken twice in each of x, y and z (Hoer and Love)."""
    x2, y2, z2 = x * x, y * y, z * z
    r = math.sqrt(x2 + y2 + z2)

    # logarithmic terms, zero where their factor is zero
    total = 0.0
    for p, q2, s2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
        factor = q2 * s2 / 4 - q2 * q2 / 24 - s2 * s2 / 24
        if factor != 0 and p != 0:
            total += factor * p * math.asinh(p / math.sqrt(q2 + s2))

    # algebraic term
    total += (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * r / 60

    # angle terms
    if x * y * z != 0:
        total -= x * y * z / 6 * (z2 * math.atan(x * y / (z * r))
                                  + y2 * math.atan(x * z / (y * r))
                                  + x2 * math.atan(y * z / (x * r)))
    return total


def line_inductance(length_um, width_um, thickness_m):
    """Partial self-inductance in H of a straight bar of uniform current.

    The exact closed form of Hoer and Love for two parallel bars, taken
    for a bar against itself. Ruehli's partial self-inductance of a bar is
    the same quantity, and for a long bar it tends to Grover's form with
    the GMD of the section.
    """
    sides = {"length_um": length_um, "width_um": width_um, "thickness_m": thickness_m}
    for key, value in sides.items():
        if not _is_real(value) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"bar {key} must be a positive length, not {value!r}")
    length, width, thickness = length_um * UM, width_um * UM, float(thickness_m)
    longest, shortest = max(length, width, thickness), min(length, width, thickness)
    if longest > BAR_ASPECT * (1 + 1e-9) * shortest:
        raise ValueError(f"bar of {length_um} um by {width_um} um by {thickness_m} m "
                         f"has sides more than {BAR_ASPECT:g} times apart")

    # the sum is even in each difference, so 64 corners fold into 8
    total = 0.0
    for x in (width, 0.0):
        for y in (thickness, 0.0):
            for z in (length, 0.0):
                zeros = (x == 0) + (y == 0) + (z == 0)
                total += (-1) ** zeros * _hoer_love(x, y, z)
    return NEUMANN * 8 * total / (width * thickness) ** 2


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

LAYOUT_MODULE = "areprim.blocks.lna_layout"


class PlacementError(Exception):
    """The LNA core's spiral placements cannot be had."""


def _check_placements(placements):
    if not isinstance(placements, dict):
        raise TypeError(f"expected a mapping of name to (SpiralRecord, Placement), "
                        f"not {type(placements).__name__}")
    if len(placements) < 2:
        raise ValueError(f"{len(placements)} placed spirals make no pair")
    for name, item in placements.items():
        if not isinstance(name, str) or not name:
            raise ValueError(f"spiral name must be a word, not {name!r}")
        if not isinstance(item, tuple) or len(item) != 2:
            raise TypeError(f"spiral {name} must be a (SpiralRecord, Placement), "
                            f"not {item!r}")
        _check_placed(*item)


def report_lines(placements):
    """Each spiral's La and every pair's M and k, as printed lines.

    Takes a mapping of name to (SpiralRecord, Placement).
    """
    _check_placements(placements)
    names = list(placements)
    width = max(len(name) for name in names) * 2 + 1

    # spirals
    lines = [f"{'spiral':<{width}}  {'turns':>5}  {'La/nH':>8}"]
    for name in names:
        record, _ = placements[name]
        lines.append(f"{name:<{width}}  {record.turns:>5}  "
                     f"{self_inductance(record) * 1e9:>8.4f}")

    # pairs
    lines.append("")
    lines.append(f"{'pair':<{width}}  {'M/pH':>9}  {'k':>9}")
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            record_a, placement_a = placements[first]
            record_b, placement_b = placements[second]
            mutual = mutual_inductance(record_a, placement_a, record_b, placement_b)
            factor = _factor(mutual, record_a, record_b)
            lines.append(f"{first + '-' + second:<{width}}  {mutual * 1e12:>9.3f}  "
                         f"{factor:>9.5f}")
    return lines


def lna_placements(module=LAYOUT_MODULE):
    """The LNA core's placed spirals, from the core's layout module."""
    try:
        layout = importlib.import_module(module)
    except ModuleNotFoundError as error:
        if error.name != module:
            raise
        raise PlacementError(f"no module {module}, so the LNA core has no "
                             f"spiral placements to report") from error
    function = getattr(layout, "spiral_placements", None)
    if not callable(function):
        raise PlacementError(f"{module} has no function spiral_placements(record)")

    # The block is imported on use, so the model package does not depend on it.
    # Run as a script, this module is __main__, whose Placement is another
    # class than the one the block imports, so each placement is taken anew.
    from areprim.blocks import lna
    return {name: (record, Placement(place.dx, place.dy, place.rotation))
            for name, (record, place) in function(lna.TEST_RECORD).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m areprim.spiral_model.mutual",
        description="Self-inductance of the LNA core's spirals and M and k of "
                    "every pair, as the core's layout places them.")
    parser.parse_args(argv)
    try:
        placements = lna_placements(LAYOUT_MODULE)
    except PlacementError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for line in report_lines(placements):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
