# ======================================================================
# test_layout_check.py   Rings and spirals held to the layout table
# ======================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells
from areprim.checks import layout

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "areprim" / "checks" / "layout_expected.toml"

sys.path.insert(0, str(CASES))
import write_layout_cases  # noqa: E402


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated():
    return write_layout_cases.write_all()


def run(generated, *names, table=TABLE):
    return layout.run(table, [generated / name for name in names])


def item(results, cell, name):
    found = [result for result in results if result.cell == cell and result.item == name]
    assert len(found) == 1, [result.line() for result in results]
    return found[0]


def only_failure(results):
    failed = [result for result in results if not result.passed]
    assert len(failed) == 1, [result.line() for result in results]
    return failed[0]


def command(*arguments):
    words = [sys.executable, "-m", "areprim.checks.layout", *map(str, arguments)]
    return subprocess.run(words, cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------
# Cells as built
# ----------------------------------------------------------------------

def test_built_cells_pass(generated):
    results = run(generated, "build/gds")
    assert all(result.passed for result in results), [r.line() for r in results]
    ring = item(results, "mirror_test", "ring 1 (ptap around every nmos gate)")
    assert "holds 10 gates" in ring.reason
    spiral = item(results, "spiral_test", "spiral 1")
    assert spiral.reason.startswith("5 turns, w 9.000 to 9.001, s 2.500 to 2.503")
    assert "leads LA and LB" in spiral.reason


def test_command_passes_on_built_cells(generated):
    done = command("--table", TABLE, generated / "build" / "gds")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = layout.read_table(TABLE).values()
    items = sum(max(len(row.rings), 1) + max(len(row.spirals), 1) for row in rows)
    assert done.stdout.splitlines()[-1] == f"layout check: {items} items, 0 failed"


def test_command_fails_on_a_damaged_cell(generated):
    done = command("--table", TABLE, generated / "mirror_no_ring.gds")
    assert done.returncode == 1
    assert "FAIL" in done.stdout


def test_command_needs_a_table_and_a_layout():
    assert command().returncode != 0
    assert command("build/gds").returncode != 0


def test_every_registered_cell_has_a_row():
    rows = layout.read_table(TABLE)
    assert set(cells.registry()) <= set(rows)


def test_check_imports_no_generator():
    probe = ("import sys, areprim.checks.layout; "
             "print(' '.join(sorted(m for m in sys.modules if m.startswith('areprim'))))")
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    extraction = ["areprim.extract"] + [f"areprim.extract.{part}" for part in
                                        ("cell", "elements", "layout", "magic", "spice",
                                         "spirals")]
    assert done.stdout.split() == sorted(["areprim", "areprim.checks", "areprim.checks.layout",
                                          "areprim.tech"] + extraction)


# ----------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------

def test_ring_removed_with_the_row_unchanged_fails(generated):
    failure = only_failure(run(generated, "mirror_no_ring.gds"))
    assert failure.item.startswith("ring 1")
    assert failure.reason.startswith("missing")


@pytest.mark.parametrize("name, reason", [
    ("mirror_open_activ.gds",  "Activ open around the gates"),
    ("mirror_open_psd.gds",    "pSD open around the gates"),
    ("mirror_open_metal1.gds", "open in Metal1"),
])
def test_ring_open_in_one_layer_fails(generated, name, reason):
    failure = only_failure(run(generated, name))
    assert reason in failure.reason


@pytest.mark.parametrize("name, side", [("mirror_bare_left.gds", "left"),
                                        ("mirror_bare_top.gds", "top")])
def test_ring_without_contacts_on_one_side_fails(generated, name, side):
    failure = only_failure(run(generated, name))
    assert failure.reason == f"no contacts on its {side} side"


@pytest.mark.parametrize("name", ["mirror_left_outside.gds", "mirror_right_outside.gds"])
def test_ring_missing_the_first_or_last_device_fails(generated, name):
    failure = only_failure(run(generated, name))
    assert "the best holds 9 of 10" in failure.reason


def test_nwell_ring_does_not_meet_a_ptap_row(generated):
    results = run(generated, "mirror_nwell_ring.gds")
    assert item(results, "mirror_test", "ring 1 (ptap around every nmos gate)").reason \
        == "missing, the cell has no p+ Activ outside NWell"
    assert "closed nwell frame" in item(results, "mirror_test", "unlisted ring").reason


def test_nwell_ring_meets_an_nwell_row(generated):
    results = run(generated, "mirror_nwell_ring.gds",
                  table=generated / "tables" / "nwell.toml")
    assert all(result.passed for result in results), [r.line() for r in results]
    assert "closed in Activ, NWell and Metal1" in results[0].reason


@pytest.mark.parametrize("table, name, passed", [
    ("ten_gates.toml",  "build/gds/mirror_test.gds",  True),
    ("nine_gates.toml", "build/gds/mirror_test.gds",  False),
    ("nine_gates.toml", "mirror_left_outside.gds",    True),
    ("any_content.toml", "build/gds/mirror_test.gds", True),
])
def test_ring_holding_a_count_of_gates(generated, table, name, passed):
    results = run(generated, name, table=generated / "tables" / table)
    assert all(result.passed for result in results) == passed


def test_ring_around_a_kind_the_cell_lacks_fails(generated):
    results = run(generated, "build/gds/mirror_test.gds",
                  table=generated / "tables" / "pmos.toml")
    assert item(results, "mirror_test", "ring 1 (ptap around every pmos gate)").reason \
        == "the cell has no pmos gate"


def test_ring_not_in_the_table_fails(generated):
    failure = only_failure(run(generated, "build/gds/mirror_test.gds",
                               table=generated / "tables" / "no_rings.toml"))
    assert failure.item == "unlisted ring"


def test_one_ring_does_not_meet_two_rows(generated):
    failure = only_failure(run(generated, "build/gds/mirror_test.gds",
                               table=generated / "tables" / "two_rings.toml"))
    assert failure.item.startswith("ring 2")
    assert "taken by an earlier ring" in failure.reason


# ----------------------------------------------------------------------
# Spirals
# ----------------------------------------------------------------------

def test_spirals_of_other_sizes_pass(generated):
    results = run(generated, "others", table=generated / "tables" / "other_spirals.toml")
    assert len(results) == 6
    assert all(result.passed for result in results), [r.line() for r in results]


@pytest.mark.parametrize("name, turns", [("spiral_4_turns.gds", 4), ("spiral_6_turns.gds", 6)])
def test_spiral_with_other_turns_fails(generated, name, turns):
    failure = only_failure(run(generated, name))
    assert failure.reason == f"{turns} turns, the row says 5"


@pytest.mark.parametrize("name, reason", [
    ("spiral_narrow_first.gds", "w 8.900 to 9.001 um"),
    ("spiral_narrow_last.gds",  "w 8.900 to 9.001 um"),
    ("spiral_wide_first.gds",   "w 9.000 to 9.100 um"),
    ("spiral_wide_last.gds",    "w 9.000 to 9.100 um"),
    ("spiral_narrow_step.gds",  "w 8.995 to 9.001 um"),
    ("spiral_wide_step.gds",    "w 9.000 to 9.005 um"),
])
def test_spiral_width_off_fails(generated, name, reason):
    failure = only_failure(run(generated, name))
    assert f"{reason}, the row says 9 +- 0.004" in failure.reason


@pytest.mark.parametrize("name, reason", [
    ("spiral_space_wide_first.gds",  "s 2.500 to 2.602 um"),
    ("spiral_space_wide_last.gds",   "s 2.500 to 2.602 um"),
    ("spiral_space_tight_first.gds", "s 2.400 to 2.503 um"),
    ("spiral_space_tight_last.gds",  "s 2.400 to 2.503 um"),
    ("spiral_space_step.gds",        "s 2.500 to 2.507 um"),
])
def test_spiral_space_off_fails(generated, name, reason):
    failure = only_failure(run(generated, name))
    assert f"{reason}, the row says 2.5 +- 0.004" in failure.reason


def test_shape_inside_the_keepout_fails(generated):
    failure = only_failure(run(generated, "spiral_intruder.gds"))
    assert failure.reason.startswith("Metal1.drawing shape 10.000 um from the outer turn")


def test_keepout_limit(generated):
    failure = only_failure(run(generated, "spiral_intruder_past.gds"))
    assert "shape 28.995 um" in failure.reason
    assert all(result.passed for result in run(generated, "spiral_intruder_limit.gds"))


@pytest.mark.parametrize("name", ["spiral_near_right.gds", "spiral_near_left.gds"])
def test_nearest_intruder_is_named_on_either_side(generated, name):
    failure = only_failure(run(generated, name))
    assert failure.reason.startswith("Metal1.drawing shape 5.000 um")
    assert failure.reason.endswith("and 1 more")


def test_shape_on_a_lead_layer_away_from_the_leads_fails(generated):
    failure = only_failure(run(generated, "spiral_lead_layer.gds"))
    assert failure.reason.startswith("TopMetal1.drawing shape 10.000 um")


def test_shape_on_a_layer_the_kit_does_not_name_fails(generated):
    failure = only_failure(run(generated, "spiral_foreign_layer.gds"))
    assert failure.reason.startswith("255/0 shape 10.000 um")


@pytest.mark.parametrize("name, reason", [
    ("spiral_marker_small.gds", "marker 28.500 to 28.501 um beyond the outer turn"),
    ("spiral_marker_large.gds", "marker 29.500 to 29.503 um beyond the outer turn"),
    ("spiral_marker_past_out.gds", "marker 29.005 to 29.008 um beyond the outer turn"),
])
def test_keepout_drawn_other_than_the_row_fails(generated, name, reason):
    failure = only_failure(run(generated, name))
    assert reason in failure.reason


def test_keepout_drawn_limit(generated):
    results = run(generated, "spiral_marker_limit.gds")
    assert all(result.passed for result in results), [r.line() for r in results]
    assert "keep-out 29.000 to 29.002" in item(results, "spiral_test", "spiral 1").reason
    failure = only_failure(run(generated, "spiral_marker_past.gds"))
    assert "marker 28.995 to 28.996 um" in failure.reason


def test_keepout_without_a_fill_block_fails(generated):
    failure = only_failure(run(generated, "spiral_no_metal3_block.gds"))
    assert failure.reason == "keep-out not covered by Metal3 nofill"


@pytest.mark.parametrize("name", ["big/spiral_big.gds", "big/spiral_poly_slot_limit.gds"])
def test_large_spiral_passes_with_slots_in_its_poly_block(generated, name):
    results = run(generated, name, table=generated / "tables" / "spiral_big.toml")
    assert len(results) == 2
    assert all(result.passed for result in results), [r.line() for r in results]


@pytest.mark.parametrize("name, label", [("big/spiral_poly_slot_past.gds", "GatPoly"),
                                         ("big/spiral_metal3_slot.gds", "Metal3")])
def test_large_spiral_with_a_wider_or_other_slot_fails(generated, name, label):
    failure = only_failure(run(generated, name,
                               table=generated / "tables" / "spiral_big.toml"))
    assert failure.reason == f"keep-out not covered by {label} nofill"


def test_small_spiral_with_a_slot_in_its_poly_block_fails(generated):
    failure = only_failure(run(generated, "spiral_poly_slot_small.gds"))
    assert failure.reason == "keep-out not covered by GatPoly nofill"


def test_lead_that_stops_in_the_keepout_fails(generated):
    failure = only_failure(run(generated, "spiral_lead_cut.gds"))
    assert "lead LA does not cross the keep-out" in failure.reason


@pytest.mark.parametrize("table, name, reason", [
    ("mirror_spiral.toml", "build/gds/mirror_test.gds",
     "the row lists 1 spiral, the layout has 0 IND markers"),
    ("no_spiral.toml", "build/gds/spiral_test.gds",
     "the row lists 0 spirals, the layout has 1 IND marker"),
])
def test_spiral_count_differing_from_the_row_fails(generated, table, name, reason):
    failure = only_failure(run(generated, name, table=generated / "tables" / table))
    assert failure.reason == reason


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_missing_table_fails(generated):
    results = run(generated, "build/gds", table=generated / "tables" / "absent.toml")
    assert [result.line() for result in results] == [
        f"table: FAIL, no layout table at {generated / 'tables' / 'absent.toml'}"]


@pytest.mark.parametrize("name, reason", [
    ("garbled.toml",      "not TOML"),
    ("empty.toml",        "expected [cell.NAME] tables"),
    ("unknown_kind.toml", "kind 'ntap' is not one of"),
    ("unknown_gate.toml", "encloses 'bjt'"),
    ("no_rings_key.toml", "no rings"),
    ("extra_key.toml",    "unknown key ring_width"),
    ("text_width.toml",   "w must be a length"),
    ("zero_turns.toml",   "turns must be a whole number"),
])
def test_garbled_table_fails(generated, name, reason):
    results = run(generated, "build/gds", table=generated / "tables" / name)
    assert len(results) == 1 and not results[0].passed
    assert reason in results[0].reason


@pytest.mark.parametrize("name, reason", [
    ("absent.gds",    "no GDS at"),
    ("garbled.gds",   "can't be read"),
    ("truncated.gds", "can't be read"),
])
def test_missing_or_garbled_layout_fails(generated, name, reason):
    failure = only_failure(run(generated, name))
    assert reason in failure.reason


def test_empty_folder_fails(generated):
    results = run(generated, "empty_folder")
    assert results[0].reason == "no GDS in the folder"
    assert not any(result.passed for result in results)


def test_built_cell_without_a_row_fails(generated):
    results = run(generated, "build/gds", table=generated / "tables" / "spiral_only.toml")
    failed = {result.cell for result in results if not result.passed}
    assert failed == set(cells.registry()) - {"spiral_test"}
    assert all(result.reason.startswith("no row in")
               for result in results if not result.passed)
    assert only_failure(run(generated, "orphan_test.gds")).cell == "orphan_test"


def test_row_without_a_layout_in_the_folder_fails(generated):
    results = run(generated, "spiral_folder")
    failed = [result for result in results if not result.passed]
    assert {result.cell for result in failed} == set(layout.read_table(TABLE)) - {"spiral_test"}
    assert {result.line().split(": ", 1)[1] for result in failed} == {
        "FAIL, row has no GDS among those given"}


def test_files_given_alone_do_not_need_every_row(generated):
    results = run(generated, "spiral_folder/spiral_test.gds")
    assert results and all(result.passed for result in results)


def test_two_layouts_of_one_cell_fail(generated):
    failure = only_failure(run(generated, "build/gds/mirror_test.gds",
                               "mirror_left_outside.gds"))
    assert failure.reason.startswith("top cell of both")


def test_check_that_crashes_fails(generated, monkeypatch):
    def crash(*arguments):
        raise RuntimeError("no such layer")
    monkeypatch.setattr(layout, "check_cell", crash)
    failure = only_failure(run(generated, "build/gds/mirror_test.gds"))
    assert failure.reason == "check did not run (no such layer)"


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def strip(x1, x2, height=10000):
    return db.Polygon(db.Box(x1, 0, x2, height))


@pytest.mark.parametrize("order", [0, 1])
def test_widths_and_spaces_of_unequal_strips_in_either_order(order):
    polygons = [strip(0, 1000), strip(4000, 6000), strip(7000, 8000)]
    if order:
        polygons.reverse()
    widths, spaces, hollow = layout.track_distances(polygons, (-50000, 5000))
    assert (min(widths), max(widths)) == (1000, 2000)
    assert sorted(set(spaces)) == [1000, 3000]
    assert hollow == []


def test_hollow_of_a_closed_frame():
    frame = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(1000, 1000, 9000, 9000))
    widths, spaces, hollow = layout.track_distances(list(frame.each()), (5000, 5000))
    assert set(widths) == {1000}
    assert spaces == []
    assert set(hollow) == {8000}


@pytest.mark.parametrize("order", [0, 1])
def test_polygon_distance_either_way(order):
    pair = [db.Polygon(db.Box(0, 0, 1000, 1000)), db.Polygon(db.Box(4000, 5000, 6000, 6000))]
    if order:
        pair.reverse()
    assert layout.polygon_distance(*pair) == pytest.approx(5000.0)


def test_convex_hull_ignores_point_order():
    points = [db.Point(x, y) for x, y in [(0, 0), (10, 0), (10, 10), (0, 10), (5, 5), (5, 0)]]
    shuffled = points[:]
    random.Random(7).shuffle(shuffled)
    assert layout.convex_hull(points) == layout.convex_hull(shuffled)
    assert layout.convex_hull(points).area() == 100


# ----------------------------------------------------------------------
# Cases of the review of the built primitives
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("spiral_metal3_loop.gds",     "Metal3.drawing inside the outer turn"),
    ("spiral_centre_plate.gds",    "Metal1.drawing inside the outer turn"),
    ("spiral_loose_topmetal1.gds", "1 TopMetal1 shape inside the outer turn with no TopVia2"),
])
def test_metal_inside_a_spiral_fails(generated, name, reason):
    failure = only_failure(run(generated, name))
    assert failure.item == "spiral 1"
    assert reason in failure.reason


def test_ring_with_one_contact_a_side_fails(generated):
    failure = only_failure(run(generated, "mirror_sparse_contacts.gds"))
    assert failure.item.startswith("ring 1")
    assert "Activ more than 6 um from a contact" in failure.reason


def test_guard_band_untied_from_its_net_fails(generated):
    failure = only_failure(run(generated, "composed_band_untied.gds"))
    assert failure.item.startswith("ring 2")
    assert failure.reason == "tied to no labelled net, the row says VDDF"


def test_ring_tied_to_another_net_than_its_row_fails(generated, tmp_path):
    table = TABLE.read_text().replace(
        '[cell.mirror_test]\nrings   = [{ kind = "ptap", encloses = ["nmos"], net = "VSS" }]',
        '[cell.mirror_test]\nrings   = [{ kind = "ptap", encloses = ["nmos"], net = "IIN" }]')
    assert 'net = "IIN"' in table
    path = tmp_path / "wrong_net.toml"
    path.write_text(table)
    failure = only_failure(layout.run(path, [generated / "build" / "gds" / "mirror_test.gds"]))
    assert failure.reason == "tied to VSS, the row says IIN"


@pytest.mark.parametrize("net", ["", 3])
def test_garbled_ring_net_fails(net):
    text = f'[cell.x]\nrings = [{{ kind = "ptap", encloses = [], net = {net!r} }}]\nspirals = []\n'
    text = text.replace("'", '"')
    with pytest.raises(layout.TableError):
        layout.parse_table(text)


def test_resistor_moved_out_of_its_ring_fails(generated):
    failure = only_failure(run(generated, "rppd_outside.gds"))
    assert failure.item == "ring 1 (ptap around 3 rppd devices)"
    assert failure.reason.endswith("the best holds 0")


def test_ring_row_naming_a_device_the_cell_lacks_fails(generated, tmp_path):
    table = TABLE.read_text().replace(
        '[cell.mirror_test]\nrings   = [{ kind = "ptap", encloses = ["nmos"], net = "VSS" }]',
        '[cell.mirror_test]\nrings   = [{ kind = "ptap", encloses = ["cmim"], net = "VSS" }]')
    path = tmp_path / "no_cmim.toml"
    path.write_text(table)
    results = layout.run(path, [generated / "build" / "gds" / "mirror_test.gds"])
    failed = [result for result in results if not result.passed]
    assert failed[0].reason == "the cell has no cmim device"


# ----------------------------------------------------------------------
# Distance from a spiral to the nearest substrate tie
# ----------------------------------------------------------------------

def tie_distances(taps):
    """spiral_test with extra 3 um p+ taps, (side, um from the outer turn)."""
    from areprim.primitives import ptap_ring, spiral
    view = spiral.make_test_cell("spiral_test", spiral.SPIRAL_TEST)
    outer = spiral.plan(spiral.SPIRAL_TEST).rings[-1].outer
    for side, distance in taps:
        x = outer + distance
        box = (x, -1.5, x + 3, 1.5) if side == "right" else (-x - 3, -1.5, -x, 1.5)
        ptap_ring.tap(view.cell, *box)
    return layout.tie_distances(layout.Flat(view.layout, view.cell))


def test_tie_distance_of_the_test_cell_by_hand():
    from areprim.primitives import spiral
    # the cell's own tap lies TAP_GAP beyond the marker, which is the keep-out out
    assert tie_distances([]) == [pytest.approx(spiral.SPIRAL_TEST.keepout + spiral.TAP_GAP)]


@pytest.mark.parametrize("taps", [[("left", 20.0), ("right", 25.0)],
                                  [("left", 25.0), ("right", 20.0)]])
def test_nearest_tie_is_taken_on_either_side(taps):
    assert tie_distances(taps) == [pytest.approx(20.0)]


def test_cell_without_a_tie_fails():
    layout_, cell, _ = write_layout_cases.spiral_view()
    for label in ("Activ.drawing", "pSD.drawing"):
        write_layout_cases.replace(cell, layout_, label, db.Region())
    with pytest.raises(layout.LayoutError, match="no p\\+ substrate tie"):
        layout.tie_distances(layout.Flat(layout_, cell))
