# ======================================================================
# test_mutual.py         Coupling of placed spirals and lead inductance
# ======================================================================

import math
import subprocess
import sys
import types

import klayout.db as db
import numpy as np
import pytest

from areprim import spiral_model
from areprim.blocks import lna
from areprim.primitives import spiral
from areprim.spiral_model import mutual
from areprim.spiral_model.mutual import Placement

GATE   = lna.SIZED_RECORD.gate_spiral
SOURCE = lna.SIZED_RECORD.source_spiral
LOAD   = lna.SIZED_RECORD.load_spiral

UM = 1e-6


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def marker(record):
    return spiral.plan(record).marker


def turn_areas(record):
    """Sum in m2 of the octagons enclosed by each turn's centre line.

    The centre line of a turn has the apothem a and the 45 degree sides
    |x| + |y| = c halfway between the drawn edges, and encloses a square
    of side 2a less four corner triangles, 4 a^2 - 2 (2a - c)^2. The gap,
    the jumpers and the leads are left out.
    """
    total = 0.0
    for ring in spiral.plan(record).rings:
        a = (ring.inner + ring.outer) / 2
        c = (ring.inner_diagonal + ring.outer_diagonal) / 2
        total += 4 * a * a - 2 * (2 * a - c) ** 2
    return total * UM * UM


def mirrored(track, centre_x):
    """The track mirrored about a vertical line, so its winding is reversed."""
    points = np.array(track.points)
    points[:, 0] = 2 * centre_x * UM - points[:, 0]
    return spiral_model.Track(points=points, widths=track.widths,
                              thicknesses=track.thicknesses, heights=track.heights)


def core_placements(gap):
    """Lg and Ld side by side with their leads facing, Ls below between them.

    The markers are gap um apart, and Ls sits far enough down to clear
    both whatever their corners.
    """
    drain_x = marker(GATE) + marker(LOAD) + gap
    source_y = -(max(marker(GATE), marker(LOAD)) + marker(SOURCE) + gap)
    return {"lg": (GATE, Placement(0.0, 0.0, 90)),
            "ls": (SOURCE, Placement(drain_x / 2, source_y, 180)),
            "ld": (LOAD, Placement(drain_x, 0.0, 270))}


def signed_area(track):
    """Shoelace area of the track closed from LB to LA, positive counter-clockwise."""
    x, y = track.points[:, 0], track.points[:, 1]
    return 0.5 * float(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))


def bar_track(length, width, thickness):
    return spiral_model.Track(points=np.array([(0.0, 0.0), (length * UM, 0.0)]),
                              widths=[width * UM], thicknesses=[thickness],
                              heights=[0.0])


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rotation", [0, 90, 180, 270, 270.0])
def test_placement_is_klayout_transformation(rotation):
    placement = Placement(12.5, -40.0, rotation)
    assert placement.rotation == int(rotation)
    assert placement.trans == db.DTrans(int(rotation) // 90, False, 12.5, -40.0)


@pytest.mark.parametrize("fields", [
    {"rotation": 45},
    {"rotation": 360},
    {"rotation": -90},
    {"rotation": 90.001},
    {"rotation": True},
    {"rotation": "90"},
    {"rotation": None},
    {"dx": math.nan},
    {"dy": math.inf},
    {"dx": "10"},
    {"dy": None},
    {"dx": True},
])
def test_garbled_placement_fails(fields):
    with pytest.raises(ValueError, match="placement"):
        Placement(**({"dx": 10.0, "dy": 20.0, "rotation": 0} | fields))


@pytest.mark.parametrize("rotation", [0, 90, 180, 270])
def test_placed_track_is_the_cell_as_klayout_places_it(rotation):
    placement = Placement(310.0, -125.5, rotation)
    track = mutual.placed_track(GATE, placement)
    own = spiral_model.spiral_track(GATE)

    # every point is the drawn cell's point moved by the transformation
    for point, drawn in zip(track.points, own.points):
        moved = placement.trans * db.DPoint(-drawn[0] / UM, drawn[1] / UM)
        assert point / UM == pytest.approx((moved.x, moved.y), abs=1e-9)

    # and the path runs from the placed LA pad to the placed LB pad
    pads = spiral.port_pads(GATE)
    for name, point in (("LA", track.points[0]), ("LB", track.points[-1])):
        x1, y1, x2, y2 = pads[name]
        edge = placement.trans * db.DPoint((x1 + x2) / 2, y2)
        assert point / UM == pytest.approx((edge.x, edge.y), abs=1e-9)


def test_placement_keeps_the_self_inductance():
    placed = mutual.placed_track(GATE, Placement(123.0, -45.0, 90))
    assert spiral_model.path_inductance(placed) == pytest.approx(
        mutual.self_inductance(GATE), rel=1e-9, abs=0)


# ----------------------------------------------------------------------
# Mutual inductance against the far field
# ----------------------------------------------------------------------

@pytest.mark.parametrize("distance", [3000.0, 4000.0, 5000.0])
@pytest.mark.parametrize("pair", [(GATE, LOAD), (SOURCE, LOAD)], ids=["lg-ld", "ls-ld"])
def test_far_spirals_against_the_dipole_expression(pair, distance):
    # An open path from LA to LB also couples through its leads, whose
    # terms fall as 1 / D and 1 / D^2 and at 3 to 5 mm are as large as
    # the dipole term. They turn with the spiral, and the dipole term
    # does not, so M is averaged over the four quarter turns of each
    # spiral, which cancels them. With NA from turn_areas, gate and load
    # at 4 mm: M = -1e-7 * 2.847e-7 * 3.329e-7 / 6.4e-8 = -0.148 pH.
    first, second = pair
    values = [mutual.mutual_inductance(first, Placement(0.0, 0.0, turn_a),
                                       second, Placement(distance, 0.0, turn_b))
              for turn_a in (0, 90, 180, 270) for turn_b in (0, 90, 180, 270)]
    dipole = (-spiral_model.MU0 * turn_areas(first) * turn_areas(second)
              / (4 * math.pi * (distance * UM) ** 3))
    assert dipole < 0
    assert np.mean(values) == pytest.approx(dipole, rel=0.04, abs=0)


def test_hand_value_of_the_dipole_expression():
    assert turn_areas(GATE) == pytest.approx(2.847e-7, rel=1e-3)
    assert turn_areas(LOAD) == pytest.approx(3.329e-7, rel=1e-3)
    dipole = -1e-7 * turn_areas(GATE) * turn_areas(LOAD) / (4e-3) ** 3
    assert dipole == pytest.approx(-0.148e-12, rel=3e-3)


# ----------------------------------------------------------------------
# Symmetries and sign
# ----------------------------------------------------------------------

def test_mutual_is_the_same_in_both_orders():
    first = (GATE, Placement(-20.0, 35.0, 90))
    second = (LOAD, Placement(520.0, -60.0, 180))
    forward = mutual.mutual_inductance(*first, *second)
    assert mutual.mutual_inductance(*second, *first) == pytest.approx(forward, rel=1e-12)
    assert mutual.coupling(*second, *first) == pytest.approx(
        mutual.coupling(*first, *second), rel=1e-12)


@pytest.mark.parametrize("turn", [90, 180, 270])
def test_turning_the_whole_arrangement_keeps_m(turn):
    cosine, sine = mutual.ROTATIONS[turn]
    arrangement = [(GATE, 40.0, -15.0, 0), (LOAD, 560.0, 130.0, 90)]
    values = []
    for angle, (c, s) in ((0, (1, 0)), (turn, (cosine, sine))):
        placed = [(record, Placement(c * x - s * y, s * x + c * y, (rotation + angle) % 360))
                  for record, x, y, rotation in arrangement]
        values.append(mutual.mutual_inductance(*placed[0], *placed[1]))
    assert values[1] == pytest.approx(values[0], rel=1e-9, abs=0)


@pytest.mark.parametrize("rotation", [0, 90, 180, 270])
def test_every_placed_spiral_winds_clockwise_from_la_to_lb(rotation):
    for record in (GATE, SOURCE, LOAD):
        area = signed_area(mutual.placed_track(record, Placement(75.0, -30.0, rotation)))
        assert area == pytest.approx(-turn_areas(record), rel=0.03)


@pytest.mark.parametrize("gap", [0.0, 100.0, 600.0])
def test_half_turn_keeps_the_sign_and_a_mirror_flips_it(gap):
    # Every placed spiral winds clockwise seen from above, going from LA
    # to LB. A turn in the plane keeps that sense, so side by side the near
    # sides carry opposite currents in either orientation and M < 0. Only
    # a mirror reverses the winding, and Placement has none.
    distance = marker(GATE) + marker(LOAD) + gap
    fixed = mutual.placed_track(GATE, Placement())
    for turn in (0, 180):
        other = mutual.placed_track(LOAD, Placement(distance, 0.0, turn))
        assert mutual.track_mutual(fixed, other) < 0
        assert mutual.track_mutual(fixed, mirrored(other, distance)) > 0


def test_three_filaments_are_within_0p3_percent_of_nine():
    # Markers that touch, with the leads of Lg and Ld meeting at the shared
    # edge, are the closest that the marker check lets two spirals come
    placements = core_placements(0.0)
    names = list(placements)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            pair = (*placements[first], *placements[second])
            three = mutual.mutual_inductance(*pair)
            nine = mutual.mutual_inductance(*pair, filaments=9)
            assert mutual.MUTUAL_FILAMENTS == 3
            assert three == pytest.approx(nine, rel=3e-3, abs=0)


def test_markers_that_touch_pass_and_one_grid_step_closer_fails():
    distance = marker(GATE) + marker(LOAD)
    mutual.mutual_inductance(GATE, Placement(), LOAD, Placement(distance, 0.0, 0))
    with pytest.raises(ValueError, match="overlap"):
        mutual.mutual_inductance(GATE, Placement(), LOAD,
                                 Placement(distance - 0.005, 0.0, 0))


def test_spiral_against_itself_fails():
    with pytest.raises(ValueError, match="overlap"):
        mutual.mutual_inductance(GATE, Placement(), GATE, Placement())


@pytest.mark.parametrize("arguments", [
    (None, Placement(), LOAD, Placement(600.0, 0.0, 0)),
    ((16.0, 2.1, 220.0, 4), Placement(), LOAD, Placement(600.0, 0.0, 0)),
    (spiral_model.geometry(GATE), Placement(), LOAD, Placement(600.0, 0.0, 0)),
    (GATE, (0.0, 0.0, 0), LOAD, Placement(600.0, 0.0, 0)),
    (GATE, Placement(), LOAD, None),
])
def test_garbled_spiral_or_placement_fails(arguments):
    with pytest.raises(TypeError, match="expected a"):
        mutual.mutual_inductance(*arguments)
    with pytest.raises(TypeError, match="expected a"):
        mutual.coupling(*arguments)


@pytest.mark.parametrize("filaments", [0, 2.5, True, None])
def test_garbled_filament_count_fails(filaments):
    with pytest.raises(ValueError, match="filaments"):
        mutual.mutual_inductance(GATE, Placement(), LOAD, Placement(600.0, 0.0, 0),
                                 filaments=filaments)


def test_mutual_of_a_bare_list_fails():
    with pytest.raises(TypeError, match="Track"):
        mutual.track_mutual([(0, 0), (1e-4, 0)], mutual.placed_track(GATE, Placement()))


# ----------------------------------------------------------------------
# Coupling factor
# ----------------------------------------------------------------------

def test_coupling_is_m_over_the_root_of_the_self_inductances():
    first, second = (GATE, Placement()), (SOURCE, Placement(0.0, -450.0, 180))
    factor = mutual.coupling(*first, *second)
    lengths = [spiral_model.path_inductance(mutual.placed_track(*item))
               for item in (first, second)]
    assert factor == pytest.approx(mutual.mutual_inductance(*first, *second)
                                   / math.sqrt(lengths[0] * lengths[1]), rel=1e-9)
    assert -1 < factor < 0


# ----------------------------------------------------------------------
# Straight bar
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bar, tolerance", [
    ((200.0, 10.0, 3e-6), 1e-3),
    ((1000.0, 5.0, 2e-6), 1e-3),
    ((50.0, 20.0, 3e-6), 3e-3),
    ((20.0, 20.0, 3e-6), 1e-2),
])
def test_bar_against_the_partial_sum_of_one_segment(bar, tolerance):
    # The partial sum takes the section's GMD, which is exact for a long
    # bar and leaves out the ends, so it falls a little short on a square
    assert spiral_model.path_inductance(bar_track(*bar)) == pytest.approx(
        mutual.line_inductance(*bar), rel=tolerance, abs=0)


def test_bar_against_hand_value():
    # Grover's long-bar form, 100 um by 10 um by 3 um:
    # 2e-7 * 1e-4 * (ln(200 / 13) + 0.5 + 0.2235 * 13 / 100)
    # = 2e-11 * (2.7334 + 0.5 + 0.0291) = 65.25 pH
    assert mutual.line_inductance(100.0, 10.0, 3e-6) == pytest.approx(65.25e-12, rel=3e-3)


def test_bar_sides_1000_apart_pass_and_just_over_fail():
    mutual.line_inductance(1000.0, 2.0, 1e-6)
    mutual.line_inductance(1.0, 1000.0, 1e-6)
    with pytest.raises(ValueError, match="1000 times"):
        mutual.line_inductance(1001.0, 2.0, 1e-6)


@pytest.mark.parametrize("bar", [
    (0.0, 10.0, 3e-6),
    (-100.0, 10.0, 3e-6),
    (100.0, math.nan, 3e-6),
    (100.0, 10.0, math.inf),
    (True, 10.0, 3e-6),
    ("100", 10.0, 3e-6),
    (100.0, None, 3e-6),
])
def test_garbled_bar_fails(bar):
    with pytest.raises(ValueError, match="bar"):
        mutual.line_inductance(*bar)


def test_bar_thickness_given_in_um_fails():
    with pytest.raises(ValueError, match="1000 times"):
        mutual.line_inductance(100.0, 10.0, 3.0)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def read_report(lines):
    """La by spiral, and M and k by pair, from the printed lines."""
    blank = lines.index("")
    spirals = {words[0]: float(words[2]) for words in map(str.split, lines[1:blank])}
    pairs = {words[0]: (float(words[1]), float(words[2]))
             for words in map(str.split, lines[blank + 2:])}
    return spirals, pairs


def test_report_of_synthetic_placements():
    placements = core_placements(50.0)
    spirals, pairs = read_report(mutual.report_lines(placements))
    assert list(spirals) == ["lg", "ls", "ld"]
    for name, (record, _) in placements.items():
        assert spirals[name] == pytest.approx(mutual.self_inductance(record) * 1e9, abs=1e-4)
    assert list(pairs) == ["lg-ls", "lg-ld", "ls-ld"]
    for key, (picohenry, factor) in pairs.items():
        first, second = key.split("-")
        pair = (*placements[first], *placements[second])
        assert picohenry == pytest.approx(mutual.mutual_inductance(*pair) * 1e12, abs=1e-3)
        assert factor == pytest.approx(mutual.coupling(*pair), abs=1e-5)
        assert picohenry < 0


@pytest.mark.parametrize("placements, error", [
    ([("lg", (GATE, Placement()))], TypeError),
    ({"lg": (GATE, Placement())}, ValueError),
    ({"lg": (GATE, Placement()), "ld": LOAD}, TypeError),
    ({"lg": (GATE, Placement()), "ld": (LOAD, (600.0, 0.0, 0))}, TypeError),
    ({"lg": (GATE, Placement()), "ld": ((20.0, 2.1, 300.0, 3), Placement(600.0))}, TypeError),
    ({"lg": (GATE, Placement()), 2: (LOAD, Placement(600.0))}, ValueError),
    ({"lg": (GATE, Placement()), "ld": (LOAD, Placement(400.0))}, ValueError),
])
def test_garbled_placements_fail(placements, error):
    with pytest.raises(error):
        mutual.report_lines(placements)


def test_missing_layout_module_fails_with_its_name():
    with pytest.raises(mutual.PlacementError, match="no module areprim.blocks.no_layout"):
        mutual.lna_placements("areprim.blocks.no_layout")


def test_layout_module_without_placements_fails():
    with pytest.raises(mutual.PlacementError, match="no function spiral_placements"):
        mutual.lna_placements("areprim.blocks.lna")


def test_command_without_layout_module_fails(monkeypatch, capsys):
    monkeypatch.setattr(mutual, "LAYOUT_MODULE", "areprim.blocks.no_layout")
    assert mutual.main([]) == 1
    assert "no module areprim.blocks.no_layout" in capsys.readouterr().err


def test_command_prints_the_placements_of_the_layout_module(monkeypatch, capsys):
    module = types.ModuleType("areprim.blocks.standin_layout")
    module.spiral_placements = lambda record: core_placements(50.0)
    monkeypatch.setitem(sys.modules, module.__name__, module)
    monkeypatch.setattr(mutual, "LAYOUT_MODULE", module.__name__)
    assert mutual.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == mutual.report_lines(core_placements(50.0))


def test_command_runs_as_a_module():
    run = subprocess.run([sys.executable, "-m", "areprim.spiral_model.mutual", "--help"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "spiral_model.mutual" in run.stdout
