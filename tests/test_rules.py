# ======================================================================
# test_rules.py          Own rule script against its cases and the kit
# ======================================================================

import importlib.util
import io
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells, tech
from areprim.checks import rules

ROOT      = Path(__file__).resolve().parents[1]
WRITER    = ROOT / "tests" / "cases" / "write_rule_cases.py"
GENERATED = ROOT / "tests" / "cases" / "generated" / "rules"

# ----------------------------------------------------------------------
# Expected verdicts
# ----------------------------------------------------------------------

# The rule each case breaks and its count of violations; every other rule
# must report none. A count of None means the rule had nothing to measure.
EXPECTED = {
    "lu_b_inside":              ("LU.b", 0),
    "lu_b_past":                ("LU.b", 1),
    "lu_b_part_past":           ("LU.b", 1),
    "lu_b_strip":               ("LU.b", 1),
    "lu_b_off_axis":            ("LU.b", 1),
    "lu_b_no_tie":              ("LU.b", 1),
    "lu_b_bare_tie":            ("LU.b", 1),
    "lu_b_tie_in_nwell":        ("LU.b", 1),
    "lu_b_tie_under_block":     ("LU.b", 1),
    "lu_b_nplus_in_nwell":      ("LU.b", None),
    "lu_b_near_left":           ("LU.b", 0),
    "lu_b_near_right":          ("LU.b", 0),
    "lu_b_past_left":           ("LU.b", 1),
    "lu_b_past_right":          ("LU.b", 1),
    "m1_e_step_low":            ("M1.e", 1),
    "m1_e_step_high":           ("M1.e", 1),
    "m1_e_jogged":              ("M1.e", 1),
    "m1_f_through_narrow":      ("M1.f", 1),
    "tm2_lines_marked":         ("TM2.bR", 0),
    "tm2_lines_unmarked":       ("TM2.bR", 2),
    "tm2_narrow_marked":        ("TM2.bR", 0),
    "tm2_narrow_unmarked":      ("TM2.bR", 1),
    "tm2_spiral_marked":        ("TM2.bR", 0),
    "tm2_spiral_unmarked":      ("TM2.bR", 2),
}

FAMILY_RULES = {"m1_e": "M1.e", "m1_f": "M1.f", "tm2_br": "TM2.bR"}
for level in range(2, 6):
    FAMILY_RULES[f"m{level}_e"] = f"M{level}.e"
    FAMILY_RULES[f"m{level}_f"] = f"M{level}.f"

SPACING_COUNTS = {
    "inside":            0,
    "past":              1,
    "width_at":          0,
    "width_above_left":  1,
    "width_above_right": 1,
    "run_at":            0,
    "run_above":         1,
    "both_wide":         1,
}

for prefix, rule in FAMILY_RULES.items():
    full = prefix in ("m1_e", "m1_f", "m2_e", "m2_f", "tm2_br")
    for variant, count in SPACING_COUNTS.items():
        if full or variant in ("inside", "past"):
            EXPECTED[f"{prefix}_{variant}"] = (rule, count)

# Cases where the kit's deck passes and the script fails, by design: the
# script's LU.b holds every part of the N+ area to the limit, Euclidean,
# and counts only a tie that holds a contact under Metal1, and its spacing
# check also sees two wide lines facing each other.
KIT_DIFFERS = {
    ("lu_b_part_past", "LU.b"),
    ("lu_b_strip", "LU.b"),
    ("lu_b_off_axis", "LU.b"),
    ("lu_b_bare_tie", "LU.b"),
    ("tm2_lines_unmarked", "TM2.bR"),
    ("tm2_spiral_unmarked", "TM2.bR"),
}
KIT_DIFFERS |= {(f"{prefix}_both_wide", rule) for prefix, rule in FAMILY_RULES.items()
                if f"{prefix}_both_wide" in EXPECTED}

# Cases the script gets wrong, kept as listed misses.
MISSES = {
    "m1_e_jogged": "miss: the run is measured edge by edge, as in the kit's deck, "
                   "so a neighbour closer than the space over 3 um in 1 um jogs passes",
}

INPUT_CASES = {
    "garbled":   "not a GDS file",
    "truncated": "unreadable GDS",
    "no_top":    "0 top cells",
    "two_tops":  "2 top cells",
}


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated():
    subprocess.run([sys.executable, str(WRITER)], check=True, capture_output=True)
    return GENERATED


def writer_cases():
    spec = importlib.util.spec_from_file_location("write_rule_cases", WRITER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return set(module.cases())


def outcomes_by_rule(path):
    return {outcome.rule: outcome for outcome in rules.check_file(path)}


def run_main(*paths):
    out = io.StringIO()
    status = rules.main([str(path) for path in paths], out=out)
    return status, out.getvalue()


# ----------------------------------------------------------------------
# Cases one by one
# ----------------------------------------------------------------------

def test_every_written_case_has_a_verdict():
    assert writer_cases() == set(EXPECTED)


def with_misses(names):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
            if name in MISSES else name for name in names]


@pytest.mark.parametrize("name", with_misses(sorted(EXPECTED)))
def test_case_verdict_and_count(generated, name):
    rule, count = EXPECTED[name]
    found = outcomes_by_rule(generated / f"{name}.gds")
    assert list(found) == rules.rule_names()
    if count is None:
        assert not found[rule].measured
    else:
        assert found[rule].measured
        assert len(found[rule].violations) == count
    for other, outcome in found.items():
        if other != rule:
            assert outcome.violations == (), f"{other} in {name}"


@pytest.mark.parametrize("name", ["m1_e_step_low", "m1_e_step_high"])
def test_least_space_is_reported_in_either_order(generated, name):
    (violation,) = outcomes_by_rule(generated / f"{name}.gds")["M1.e"].violations
    close = tech.rule("M1_e") - 2 * tech.grid()
    assert violation.note == f"space {close:.3f} um"


def test_spiral_turns_pass_inside_the_marker_and_fail_without_it(generated):
    marked = outcomes_by_rule(generated / "tm2_spiral_marked.gds")["TM2.bR"]
    unmarked = outcomes_by_rule(generated / "tm2_spiral_unmarked.gds")["TM2.bR"]
    assert marked.measured and marked.violations == ()
    assert len(unmarked.violations) == 2
    assert all(v.note == "space 2.000 um" for v in unmarked.violations)


def test_disk_reaches_the_limit_on_the_axes_and_nowhere_less():
    radius = 20000
    polygon = rules.disk(radius)
    assert polygon.bbox() == db.Box(-radius, -radius, radius, radius)
    for point in polygon.each_point_hull():
        assert (point.x ** 2 + point.y ** 2) ** 0.5 >= radius
    assert polygon.area() < 3.1416 * radius ** 2 * 1.0001


# ----------------------------------------------------------------------
# Command line and inputs
# ----------------------------------------------------------------------

def test_report_lists_counts_and_places(generated):
    status, text = run_main(generated / "m1_e_inside.gds", generated / "m1_e_past.gds")
    assert status == 1
    assert "m1_e_inside  M1.e    0 violations" in text
    assert "m1_e_past  M1.e    1 violation\n" in text
    assert re.search(r"M1\.e  m1_e_past  x 0\.600 to 0\.815  y \S+ to \S+ um  "
                     r"space 0\.215 um", text)
    assert text.rstrip().endswith("RULES FAIL  2 of 2 files read, 1 violations")


def test_passing_files_exit_zero(generated):
    status, text = run_main(generated / "m1_e_inside.gds", generated / "lu_b_inside.gds")
    assert status == 0
    assert text.rstrip().endswith("RULES PASS  2 of 2 files read, 0 violations")


def test_empty_cell_has_nothing_to_measure_and_passes(generated):
    status, text = run_main(generated / "empty_top.gds")
    assert status == 0
    assert text.count("nothing to measure") == len(rules.rule_names())


@pytest.mark.parametrize("name", sorted(INPUT_CASES))
def test_unusable_input_fails(generated, name):
    with pytest.raises(rules.RuleInputError, match=INPUT_CASES[name]):
        rules.check_file(generated / f"{name}.gds")
    status, text = run_main(generated / "m1_e_inside.gds", generated / f"{name}.gds")
    assert status == 1
    assert "m1_e_inside  M1.e    0 violations" in text
    assert f"error: {generated / name}.gds: {INPUT_CASES[name]}" in text
    assert "RULES FAIL  1 of 2 files read, 0 violations" in text


def test_missing_file_fails(tmp_path):
    status, text = run_main(tmp_path / "absent.gds")
    assert status == 1
    assert "no such file" in text


def test_crash_in_a_rule_fails(generated, monkeypatch):
    def broken(shapes, rule):
        raise ValueError("planted")
    monkeypatch.setattr(rules, "check_spacing", broken)
    status, text = run_main(generated / "m1_e_inside.gds")
    assert status == 1
    assert "check crashed: ValueError: planted" in text


def test_module_runs_from_the_command_line(generated):
    command = [sys.executable, "-m", "areprim.checks.rules",
               str(generated / "m1_e_inside.gds"), str(generated / "m1_e_past.gds")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "RULES FAIL" in result.stdout
    result = subprocess.run(command[:4], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    result = subprocess.run(command[:3], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


# ----------------------------------------------------------------------
# The project's own cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["mirror_test", "spiral_test"])
def test_built_cell_passes(tmp_path, name):
    entry = cells.registry()[name]
    view = entry.make(entry.name, entry.record)
    path = tmp_path / f"{name}.gds"
    view.layout.write(str(path))
    status, text = run_main(path)
    assert status == 0, text
    measured = [o.rule for o in rules.check_file(path) if o.measured]
    expected = {"mirror_test": "LU.b", "spiral_test": "TM2.bR"}[name]
    assert expected in measured


# ----------------------------------------------------------------------
# Agreement with the kit's deck
# ----------------------------------------------------------------------

DECK = tech.klayout_dir() / "tech" / "drc" / "run_drc.py"
TABLES = ["latchup", "metal1", "metaln", "topmetal2"]
POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:e-?\d+)?),(-?\d+(?:\.\d*)?(?:e-?\d+)?)")


def kit_markers(report):
    """(rule, box in um) of every marker in a KLayout results database."""
    if not report.is_file():
        raise AssertionError(f"the kit's deck wrote no report {report}")
    root = ET.parse(report).getroot()
    items = root.find("items")
    if items is None:
        raise AssertionError(f"no items section in {report}")
    found = []
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip("'")
        values = [value.text or "" for value in item.iter("value")]
        points = [(float(x), float(y)) for text in values for x, y in POINT.findall(text)]
        if not rule or not points:
            raise AssertionError(f"unparsed marker in {report}: {values}")
        xs, ys = zip(*points)
        found.append((rule, (min(xs), min(ys), max(xs), max(ys))))
    return found


def case_slots(path):
    """The box in um of each case's instance in the kit's file."""
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    return {layout.cell(inst.cell_index).name: inst.dbbox() for inst in top.each_inst()}


def slot_of(box, slots):
    x1, y1, x2, y2 = box
    centre = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    names = [name for name, slot in slots.items() if slot.enlarged(1.0, 1.0).contains(centre)]
    if len(names) != 1:
        raise AssertionError(f"marker at {box} lies in {len(names)} case slots")
    return names[0]


@pytest.fixture(scope="module")
def kit_verdicts(generated, tmp_path_factory):
    """The set of (case, rule) that the kit's deck flags, from one run."""
    kit_file = generated / "kit_cases.gds"
    run_dir = tmp_path_factory.mktemp("kit_drc")
    command = [sys.executable, str(DECK), f"--path={kit_file}", "--mp=1",
               "--run_mode=flat", "--density_thr=1", f"--run_dir={run_dir}"]
    command += [f"--table={table}" for table in TABLES]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir,
                            env=environment, timeout=600)
    if result.returncode not in (0, 1):
        raise AssertionError(f"the kit's deck failed:\n{result.stderr[-2000:]}")
    reports = list(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise AssertionError(f"{len(reports)} reports from the kit's deck in {run_dir}")
    slots = case_slots(kit_file)
    assert set(slots) == set(EXPECTED)
    return {(slot_of(box, slots), rule) for rule, box in kit_markers(reports[0])}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_kit_deck_agrees(generated, kit_verdicts, name):
    found = outcomes_by_rule(generated / f"{name}.gds")
    for rule, outcome in found.items():
        script_fails = bool(outcome.violations)
        kit_fails = (name, rule) in kit_verdicts
        if (name, rule) in KIT_DIFFERS:
            assert script_fails and not kit_fails, f"{rule} in {name}"
        else:
            assert script_fails == kit_fails, f"{rule} in {name}"


def test_kit_flags_only_rules_the_script_measures(kit_verdicts):
    assert {rule for _, rule in kit_verdicts} <= set(rules.rule_names())


def test_kit_report_without_items_fails(tmp_path):
    report = tmp_path / "empty.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(AssertionError, match="no items"):
        kit_markers(report)
    with pytest.raises(AssertionError, match="no report"):
        kit_markers(tmp_path / "absent.lyrdb")
