# ======================================================================
# test_spiral.py         Spiral primitive, its deck values and its model
# ======================================================================

import cmath
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from areprim import extract, netlist, spiral_model, tech
from areprim.draw import pcells
from areprim.primitives import spiral, spiral_deck
from views import instance_lines, metres, region

CASES = Path(__file__).resolve().parent / "cases"

OTHER_RECORDS = [
    spiral.SpiralRecord(w=8.0,  s=2.1, d=100.0, turns=3),
    spiral.SpiralRecord(w=10.0, s=3.0, d=150.0, turns=2),
    spiral.SpiralRecord(w=6.0,  s=2.0, d=80.0,  turns=1),
]


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def netlist_parameters(text):
    """w, s, d (um) and nr_r of the one inductor2 call in a netlist."""
    lines, subcircuits = instance_lines(text)
    calls = [params for name, nets, model, params in lines if model == "inductor2"]
    if len(calls) != 1:
        raise ValueError(f"{len(calls)} inductor2 calls in the netlist")
    missing = {"w", "s", "d", "nr_r"} - set(calls[0])
    if missing:
        raise ValueError(f"inductor2 call lacks {', '.join(sorted(missing))}")
    lengths = {key: round(metres(calls[0][key]) * 1e6, 6) for key in ("w", "s", "d")}
    return {**lengths, "nr_r": int(calls[0]["nr_r"])}


def report_figures(folder):
    """The figures that the model command's report prints, by name."""
    run = subprocess.run([sys.executable, "-m", "areprim.spiral_model",
                          "--out", str(folder / "inductor2.lib"), "--report"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines()[1:]:
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value.split()[0])
    return figures


def spiral_only(record):
    layout = pcells.new_layout()
    cell = spiral.layout_cell(layout, record)
    return layout, cell


def replace_metal2(layout, cell, region):
    index = layout.layer(*tech.layer("TopMetal2.drawing"))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def metal2(layout, cell):
    index = layout.layer(*tech.layer("TopMetal2.drawing"))
    return db.Region(cell.begin_shapes_rec(index))


def strip(x1, y1, x2, y2):
    step = 1 / tech.DBU
    return db.Region(db.Box(round(x1 * step), round(y1 * step),
                            round(x2 * step), round(y2 * step)))


@pytest.fixture(scope="module")
def test_cell(tmp_path_factory):
    view = spiral.make_test_cell("spiral_test", spiral.SPIRAL_TEST)
    folder = tmp_path_factory.mktemp("spiral_test")
    gds = folder / "spiral_test.gds"
    view.layout.write(str(gds))
    text = netlist.spice_text(view.schematic, "tests/test_spiral.py")
    return view, gds, text


@pytest.fixture(scope="module")
def model_file(tmp_path_factory):
    return spiral_model.write_model(tmp_path_factory.mktemp("model") / "inductor2.lib")


# ----------------------------------------------------------------------
# Record limits and garbled records
# ----------------------------------------------------------------------

def test_width_just_under_the_rule_fails():
    spiral.SpiralRecord(w=2.0, s=2.0, d=100.0, turns=1)
    with pytest.raises(ValueError, match="w = 1.995"):
        spiral.SpiralRecord(w=1.995, s=2.0, d=100.0, turns=1)


def test_space_just_under_the_rule_fails():
    spiral.SpiralRecord(w=9.0, s=2.0, d=200.0, turns=3)
    with pytest.raises(ValueError, match="s = 1.995"):
        spiral.SpiralRecord(w=9.0, s=1.995, d=200.0, turns=3)


def test_inner_diameter_just_under_the_pad_limit_fails():
    # w = 9, s = 2.5, five turns: the underpass pad starts at x = -33.25 um,
    # so the inner side's half length c - d/2 must reach 33.25 um. With
    # d = 160.54, c = 80.27 * sqrt(2) = 113.519 rounds to 113.52 (33.25);
    # with d = 160.52, c = 113.505 (33.245), one grid step short.
    spiral.SpiralRecord(w=9.0, s=2.5, d=160.54, turns=5)
    with pytest.raises(ValueError, match="too small"):
        spiral.SpiralRecord(w=9.0, s=2.5, d=160.52, turns=5)


@pytest.mark.parametrize("fields", [
    {"w": 9.001},
    {"d": 200.005},
    {"w": "9"},
    {"s": -2.5},
    {"d": math.nan},
    {"turns": 0},
    {"turns": 2.5},
    {"turns": True},
])
def test_garbled_record_fails(fields):
    values = {"w": 9.0, "s": 2.5, "d": 200.0, "turns": 5} | fields
    with pytest.raises(ValueError):
        spiral.SpiralRecord(**values)


def test_model_geometry_just_over_a_centimetre_fails():
    spiral_model.Geometry(w=9e-6, s=2.5e-6, d=0.99e-2, nr_r=5)
    with pytest.raises(ValueError, match="not a length in m"):
        spiral_model.Geometry(w=9e-6, s=2.5e-6, d=1.01e-2, nr_r=5)


@pytest.mark.parametrize("fields", [
    {"w": 9.0},
    {"d": -2e-4},
    {"nr_r": 0},
    {"nr_r": "5"},
])
def test_garbled_model_geometry_fails(fields):
    values = {"w": 9e-6, "s": 2.5e-6, "d": 200e-6, "nr_r": 5} | fields
    with pytest.raises(ValueError):
        spiral_model.Geometry(**values)


# ----------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------

def test_inductance_against_hand_value():
    # w = 9, s = 2.5, d = 200 um, 5 turns: dout = 200 + 90 + 20 = 310 um,
    # davg = 255 um, rho = 110 / 510 = 0.215686.
    # L = 2.25 * 4e-7 * pi * 25 * 255e-6 / (1 + 3.55 * 0.215686)
    #   = 1.802489e-8 / 1.765686 = 10.208 nH
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.inductance(g) == pytest.approx(10.208e-9, rel=0.01, abs=0)


@pytest.mark.parametrize("record", [spiral.SPIRAL_TEST] + OTHER_RECORDS[:2])
def test_inductance_against_current_sheet_expression(record):
    g = spiral_model.geometry(record)
    wheeler = spiral_model.inductance(g)
    sheet = spiral_model.inductance_current_sheet(g)
    assert wheeler == pytest.approx(sheet, rel=0.05, abs=0)


def test_spiral_test_is_sized_like_the_gate_inductor():
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert 8e-9 <= spiral_model.inductance(g) <= 12e-9


# ----------------------------------------------------------------------
# Loss, Q and capacitance
# ----------------------------------------------------------------------

def test_quality_against_hand_calculation():
    # TopMetal2 centre line: 16 tan(22.5) (5 * 209 / 2 + 11.5 * 5 * 4 / 2)
    #   = 6.627417 * 637.5 = 4224.98 um, plus the lead of 9 + 20 um
    #   = 4253.98 um, 472.665 squares of 0.011 ohm = 5.1993 ohm DC.
    # Skin depth: sqrt(0.011 * 3e-6 / (pi * 2.38e9 * 4e-7 pi)) = 1.8741 um,
    #   t / delta = 1.6008, factor 1.6008 / (1 - exp(-1.6008)) = 2.0053,
    #   so 10.426 ohm at 2.38 GHz.
    # TopMetal1: underpass 46 + 4.5 + 29 um, jumpers 4 * 11.5 um = 125.5 um,
    #   13.944 squares of 0.018 ohm = 0.2510 ohm; delta = 1.9574 um,
    #   factor 1.0218 / (1 - exp(-1.0218)) = 1.5964, so 0.4007 ohm.
    # TopVia2: 9 pads of 4 x 4 cuts at 1.1 ohm = 0.6188 ohm.
    # R = 11.445 ohm; Q = 2 pi 2.38e9 * 10.208e-9 / 11.445 = 13.34.
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.resistance_ac(g) == pytest.approx(11.445, rel=0.01)
    assert spiral_model.quality_estimate(g) == pytest.approx(13.34, rel=0.01)
    assert spiral_model.resistance_dc(g) == pytest.approx(5.1993 + 0.2510 + 0.6188,
                                                          rel=0.01)


@pytest.mark.parametrize("record", [spiral.SPIRAL_TEST] + OTHER_RECORDS)
def test_stated_quality_is_not_above_the_estimate(record):
    g = spiral_model.geometry(record)
    assert spiral_model.quality(g) <= spiral_model.quality_estimate(g)
    assert spiral_model.series_resistance(g) >= spiral_model.resistance_ac(g) * (1 - 1e-12)


def test_capacitance_against_hand_calculation():
    # Area, with Magic's 3.233 aF/um2 (TopMetal2) and 5.649 aF/um2 (TopMetal1):
    #   TopMetal2 9 * 4253.98 um less the five gaps (5 * 2.5 * 9) and the
    #   13 squares of 9 * 9 over TopMetal1 (3 n - 2) = 37120.3 um2, 120.01 fF.
    #   TopMetal1 underpass 4 * 11.5 + 18 + 20 = 84 um, jumpers 4 * 20.5 um,
    #   9 * 166 = 1494 um2, 8.44 fF.
    # Fringe, with 31.175 aF/um (TopMetal2) and 37.383 aF/um (TopMetal1):
    #   16 tan(22.5) = 6.627417. Free TopMetal2 edges: inner octagon
    #   6.627417 * 100 - 2.5, outer octagon 6.627417 * 155 - 2.5 - 9, lead
    #   2 * 29, in all 1733.99 um. Facing edges: 6.627417 * 4 * (200 + 9 +
    #   4 * 11.5) = 6759.97 um, half on 45 degree sides (3379.98 um, kept
    #   whole as Magic does) and half on 0/90 degree sides, less the gaps
    #   (20 um) and with the gap ends (90 um), 3449.98 um. The shield keeps
    #   2/pi atan(0.02 * 3.233 * 2.5) = 2/pi atan(0.16165) = 0.10203.
    #   1733.99 + 3379.98 + 0.10203 * 3449.98 = 5465.97 um, 170.40 fF.
    #   TopMetal1 edges 2 (84 + 9) + 4 * 2 (20.5 + 9) = 422 um, of which
    #   2 * 20.5 + 2 * 9 * 3 = 95 um face a strip 2.5 um away and keep
    #   2/pi atan(0.28245) = 0.17525: 422 - 0.82475 * 95 = 343.65 um, 12.85 fF.
    # Total 120.01 + 8.44 + 170.40 + 12.85 = 311.70 fF.
    # With the 45 degree facing edges shielded too, TopMetal2 keeps
    #   1733.99 + 0.10203 * (3379.98 + 3449.98) = 2430.85 um, 75.78 fF, and
    #   the fringe is 75.78 + 12.85 = 88.63 fF.
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.area_capacitance(g) == pytest.approx(128.45e-15, rel=1e-3, abs=0)
    assert spiral_model.fringe_capacitance(g) == pytest.approx(183.25e-15, rel=1e-3, abs=0)
    assert spiral_model.substrate_capacitance(g) == pytest.approx(311.70e-15, rel=1e-3,
                                                                  abs=0)
    assert spiral_model.fringe_capacitance_shielded(g) == pytest.approx(88.63e-15, rel=1e-3,
                                                                        abs=0)


def test_rules_are_the_kit_nominal_values():
    rules = spiral_model.SUBSTRATE
    assert (rules.area2, rules.fringe2) == pytest.approx((3.233e-6, 31.175e-12), rel=1e-9,
                                                         abs=0)
    assert (rules.area1, rules.fringe1) == pytest.approx((5.649e-6, 37.383e-12), rel=1e-9,
                                                         abs=0)
    assert rules.halo == pytest.approx(8e-6, rel=1e-9, abs=0)


def test_shield_keeps_the_whole_fringe_from_the_halo_on():
    rules = spiral_model.SUBSTRATE
    just_inside = spiral_model.shield_fraction(rules.area2, rules.halo - 5e-9)
    assert 0.25 < just_inside < 0.35
    assert spiral_model.shield_fraction(rules.area2, rules.halo) == 1.0


# ----------------------------------------------------------------------
# Magic's rules file, read at model-writing time
# ----------------------------------------------------------------------

RULES = """\
extract
 style ngspice variants (),(hrhc)
 sidehalo 8

variants (hrhc)
 defaultareacap     allm7 metal7 9.999
 defaultperimeter   allm7 metal7 99.99

variants ()
 defaultareacap     allm6 metal6 5.649
 defaultperimeter   allm6 metal6 37.383
 defaultareacap     allm7 metal7 3.233
 defaultperimeter   allm7 metal7 31.175
end
"""

RULE_CASES = CASES / "generated" / "magic_rules"


def rules_file(name, text):
    RULE_CASES.mkdir(parents=True, exist_ok=True)
    path = RULE_CASES / name
    path.write_text(text)
    return path


def test_rules_read_from_the_nominal_style_only():
    rules = spiral_model.read_substrate_rules(rules_file("nominal.tech", RULES))
    assert rules.area2 == pytest.approx(3.233e-6, rel=1e-9, abs=0)
    assert rules.fringe2 == pytest.approx(31.175e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, text, message", [
    ("garbled.tech", RULES.replace("metal7 3.233", "metal7 3.2x3"), "unreadable rule"),
    ("negative.tech", RULES.replace("metal7 31.175", "metal7 -31.175"), "unreadable rule"),
    ("short.tech", RULES.replace(" defaultperimeter   allm6 metal6 37.383\n", ""),
     "defaultperimeter allm6"),
    ("twice.tech", RULES.replace("end\n", " defaultareacap allm7 metal7 3.3\nend\n"),
     "given twice"),
    ("nohalo.tech", RULES.replace(" sidehalo 8\n", ""), "sidehalo"),
    ("badhalo.tech", RULES.replace("sidehalo 8", "sidehalo eight"), "sidehalo"),
])
def test_garbled_rules_fail(name, text, message):
    with pytest.raises(spiral_model.RulesError, match=message):
        spiral_model.read_substrate_rules(rules_file(name, text))


def test_missing_rules_fail():
    with pytest.raises(spiral_model.RulesError, match="missing"):
        spiral_model.read_substrate_rules(RULE_CASES / "nokit.tech")


# ----------------------------------------------------------------------
# Capacitance against Magic
# ----------------------------------------------------------------------

MAGIC_RECORDS = [
    spiral.SPIRAL_TEST,
    spiral.SpiralRecord(w=20.0, s=2.5, d=150.0, turns=1),
    spiral.SpiralRecord(w=9.0,  s=2.5, d=150.0, turns=4),
    spiral.SpiralRecord(w=8.0,  s=2.1, d=200.0, turns=6),
]
MAGIC_TOLERANCE = 0.02
MAGIC_WORK = CASES / "generated" / "magic_spiral"


def magic_spiral_capacitance(record):
    view = spiral.make_test_cell("spiral_case", record)
    gds = MAGIC_WORK / f"{record.cell_name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    view.layout.write(str(gds))
    return extract.spiral_capacitance(gds, record.cell_name, MAGIC_WORK / record.cell_name)


@pytest.mark.parametrize("record", MAGIC_RECORDS, ids=lambda record: record.cell_name)
def test_capacitance_against_magic_on_the_spiral_alone(record):
    magic = magic_spiral_capacitance(record)
    model = spiral_model.substrate_capacitance(spiral_model.geometry(record))
    assert model == pytest.approx(magic, rel=MAGIC_TOLERANCE, abs=0)


def parallel_strips(metal, space, angle, length=1000.0, width=9.0):
    """Two strips of one net joined at one end, turned by an angle."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("strips")
    step = 1 / tech.DBU
    region = db.Region()
    for x in (0.0, width + space):
        region.insert(db.Box(round(x * step), 0, round((x + width) * step),
                             round(length * step)))
    region.insert(db.Box(0, round(length * step), round((2 * width + space) * step),
                         round((length + width) * step)))
    turn = db.ICplxTrans(1.0, angle, False, 0, 0)
    cell.shapes(layout.layer(*tech.layer(f"{metal}.drawing"))).insert(
        region.merged().transformed(turn))
    label = turn * db.Point(round(width / 2 * step), round(length / 2 * step))
    cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).insert(
        db.Text("LA", db.Trans(label)))
    return layout


def facing_share(metal, space, angle, area_cap, fringe_cap):
    """Share of the facing edges' fringe that Magic counts, from two lengths."""
    values = []
    for length in (1000.0, 2000.0):
        layout = parallel_strips(metal, space, angle, length)
        work = MAGIC_WORK / f"strips_{metal}_{space}_{angle}_{length:.0f}"
        values.append(extract.capacitance(extract.run_magic(layout, "strips", work).elements))
    per_length = (values[1] - values[0]) / 1000e-6
    return (per_length - 2 * 9e-6 * area_cap - 2 * fringe_cap) / (2 * fringe_cap)


@pytest.mark.parametrize("metal", ["TopMetal2", "TopMetal1"])
def test_shield_fraction_against_magic(metal):
    rules = spiral_model.SUBSTRATE
    area_cap, fringe_cap = ((rules.area2, rules.fringe2) if metal == "TopMetal2"
                            else (rules.area1, rules.fringe1))
    share = facing_share(metal, 2.5, 0, area_cap, fringe_cap)
    assert share == pytest.approx(spiral_model.shield_fraction(area_cap, 2.5e-6), rel=0.01,
                                  abs=0)


def test_magic_keeps_the_whole_fringe_of_45_degree_edges():
    rules = spiral_model.SUBSTRATE
    share = facing_share("TopMetal2", 2.5, 45, rules.area2, rules.fringe2)
    assert share == pytest.approx(1.0, rel=0.01, abs=0)


# ----------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------

def test_model_file_first_line_names_its_maker(model_file):
    first = model_file.read_text().splitlines()[0]
    assert first.startswith("* Generated by areprim.spiral_model")


def test_model_file_simulated_by_ngspice(model_file, tmp_path):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    figures = spiral_model.simulate_model(model_file, g, tmp_path)
    assert figures["inductance"] == pytest.approx(spiral_model.inductance(g), rel=1e-3, abs=0)
    assert figures["default_inductance"] == pytest.approx(spiral_model.inductance(g),
                                                          rel=1e-3, abs=0)
    assert figures["resistance"] == pytest.approx(spiral_model.series_resistance(g),
                                                  rel=1e-3)
    assert figures["capacitance"] == pytest.approx(spiral_model.substrate_capacitance(g),
                                                   rel=1e-3, abs=0)


def test_model_file_for_another_spiral(model_file, tmp_path):
    g = spiral_model.geometry(OTHER_RECORDS[0])
    figures = spiral_model.simulate_model(model_file, g, tmp_path)
    assert figures["inductance"] == pytest.approx(spiral_model.inductance(g), rel=1e-3, abs=0)
    assert figures["resistance"] == pytest.approx(spiral_model.series_resistance(g),
                                                  rel=1e-3)


def test_damaged_cases_are_current():
    sys.path.insert(0, str(CASES))
    import write_spiral_cases
    for name, text in write_spiral_cases.damaged_models().items():
        assert (CASES / name).read_text() == text, f"rerun {CASES / 'write_spiral_cases.py'}"


DAMAGED_MODELS = ["inductor2_without_lval.lib", "inductor2_garbled_turns.lib",
                  "inductor2_garbled_rho.lib", "inductor2_missing.lib"]


@pytest.mark.parametrize("name", DAMAGED_MODELS)
def test_damaged_or_missing_model_file_fails(name, tmp_path):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    with pytest.raises(spiral_model.ModelCheckError):
        spiral_model.simulate_model(CASES / name, g, tmp_path)


# The impedance deck gives w, s, d and nr_r on the instance, so a garbled
# default of nr_r is not read there.
@pytest.mark.parametrize("name", [name for name in DAMAGED_MODELS if "turns" not in name])
def test_impedance_of_a_damaged_or_missing_model_file_fails(name, tmp_path):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    with pytest.raises(spiral_model.ModelCheckError):
        spiral_model.simulate_impedance(CASES / name, g, tmp_path)


def test_model_command_writes_the_file(tmp_path):
    out = tmp_path / "models" / "inductor2.lib"
    run = subprocess.run([sys.executable, "-m", "areprim.spiral_model", "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == spiral_model.model_text()


# ----------------------------------------------------------------------
# Substrate branch
# ----------------------------------------------------------------------

TYPICAL = spiral_model.BULK.resistivity

IMPEDANCE_CASES = [
    (spiral.SPIRAL_TEST, None),
    (spiral.SPIRAL_TEST, TYPICAL / 3),
    (spiral.SPIRAL_TEST, TYPICAL * 3),
    (OTHER_RECORDS[0], None),
    (spiral.SpiralRecord(w=8.0, s=2.1, d=200.0, turns=6), spiral_model.BULK.resistivity_min),
]


def case_id(case):
    record, rho = case
    return f"{record.cell_name}-rho_{'model' if rho is None else f'{rho:.4g}'}"


def test_bulk_data_are_the_kit_values():
    bulk = spiral_model.BULK
    assert (bulk.resistivity, bulk.resistivity_min, bulk.resistivity_max) == pytest.approx(
        (0.5, 0.375, 0.625), rel=1e-12, abs=0)
    assert bulk.permittivity == 11.9
    assert "SG13G2 Process Specification" in bulk.resistivity_source
    assert "2.13" in bulk.resistivity_source
    assert "Assumed" in bulk.permittivity_source


def test_branch_against_hand_calculation():
    # Outer octagon 310 um flat to flat: area 2 tan(22.5) 310^2 = 79611.9 um2,
    # disc radius sqrt(79611.9 / pi) = 159.189 um. Half-space of 0.5 ohm m:
    # R = 0.5 / (4 * 159.189e-6) = 785.23 ohm and C = 4 * 8.8542e-12 * 11.9
    # * 159.189e-6 = 67.092 fF for the whole spiral, so each port carries
    # 1570.46 ohm in parallel with 33.546 fF.
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    elements = spiral_model.network(g)
    assert spiral_model.footprint_radius(g) == pytest.approx(159.189e-6, rel=1e-5, abs=0)
    assert elements.rsub == pytest.approx(1570.46, rel=1e-5)
    assert elements.csub == pytest.approx(33.546e-15, rel=1e-4, abs=0)
    assert elements.oxide == pytest.approx(155.85e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("rho", [0.05, TYPICAL, 5.0])
def test_branch_time_constant_is_that_of_the_bulk(rho):
    g = spiral_model.geometry(OTHER_RECORDS[1])
    elements = spiral_model.network(g, rho=rho)
    eps = spiral_model.EPS0 * spiral_model.BULK.permittivity
    assert elements.rsub * elements.csub == pytest.approx(rho * eps, rel=1e-12, abs=0)


@pytest.mark.parametrize("record", [spiral.SPIRAL_TEST] + OTHER_RECORDS,
                         ids=lambda record: record.cell_name)
def test_series_resistance_is_the_same_for_any_resistivity(record):
    g = spiral_model.geometry(record)
    values = {spiral_model.network(g, rho=rho, cox=cox).resistance
              for rho in (0.0, 0.05, TYPICAL, 5.0, 1e3) for cox in (0, 1)}
    assert values == {spiral_model.series_resistance(g)}
    assert spiral_model.series_resistance(g) == pytest.approx(
        spiral_model.resistance_ac(g), rel=1e-12, abs=0)


def test_cox_zero_leaves_the_series_branch_alone():
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    elements = spiral_model.network(g, cox=0)
    assert (elements.oxide, elements.csub) == (0.0, 0.0)
    omega = 2 * math.pi * spiral_model.FREQUENCY
    series = elements.resistance + 1j * omega * elements.inductance
    assert spiral_model.one_port_impedance(g, cox=0) == pytest.approx(series, rel=1e-12)


@pytest.mark.parametrize("rho", [-0.1, math.nan, math.inf, "0.5", True])
def test_garbled_resistivity_of_the_network_fails(rho):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    with pytest.raises(ValueError, match="resistivity"):
        spiral_model.network(g, rho=rho)


@pytest.mark.parametrize("record", [spiral.SPIRAL_TEST] + OTHER_RECORDS,
                         ids=lambda record: record.cell_name)
@pytest.mark.parametrize("rho", [0.0, 0.375, TYPICAL, 0.625, 3 * TYPICAL, 1e3])
def test_effective_quality_below_the_conductor_quality(record, rho):
    g = spiral_model.geometry(record)
    assert 0 < spiral_model.effective_quality(g, rho=rho) < spiral_model.quality(g)


def test_effective_quality_of_spiral_test():
    # With the oxide grounded (rho = 0) the self-resonance near 4 GHz alone
    # takes the one-port Q from 13.34 to 8.57, and the substrate loss lower.
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.effective_quality(g, rho=0.0) == pytest.approx(8.57, abs=0.01)
    assert spiral_model.effective_quality(g) < spiral_model.effective_quality(g, rho=0.0)
    assert spiral_model.self_resonance(g, rho=0.0) == pytest.approx(3.99e9, rel=2e-3)


@pytest.mark.parametrize("case", IMPEDANCE_CASES, ids=case_id)
def test_model_impedance_against_the_formula(case, model_file, tmp_path):
    record, rho = case
    g = spiral_model.geometry(record)
    figures = spiral_model.simulate_impedance(model_file, g, tmp_path, rho=rho)
    formula = spiral_model.one_port_impedance(g, rho=rho)
    assert spiral_model.impedance_faults(figures["p"], formula) == []
    assert spiral_model.impedance_faults(figures["m"], formula) == []
    assert figures["m"] == pytest.approx(figures["p"], rel=1e-5)
    assert figures["resonance"] == pytest.approx(spiral_model.self_resonance(g, rho=rho),
                                                 rel=1e-3)


# ----------------------------------------------------------------------
# Temperature of the series resistance
# ----------------------------------------------------------------------

METAL_CASES = CASES / "generated" / "metal"
METAL_TEXT = spiral_model.METAL_DATA.read_text()
TEMPERATURES = [0.0, 27.0, 50.0]


def metal_file(name, text):
    METAL_CASES.mkdir(parents=True, exist_ok=True)
    path = METAL_CASES / name
    path.write_text(text)
    return path


def test_metal_data_are_the_kit_values():
    metal = spiral_model.METAL
    assert (metal.tempco_tm2, metal.tempco_tm1) == pytest.approx((3800e-6, 3700e-6),
                                                                 rel=1e-12, abs=0)
    assert metal.reference == 27.0
    assert "SG13G2 Process Specification" in metal.source
    assert "2.13" in metal.source
    assert spiral_model.tempco() == metal.tempco_tm2


# TopMetal1 is at most 9 % of the track length of these spirals, so the
# length-weighted coefficient lies within 10 ppm/K of TopMetal2's.
@pytest.mark.parametrize("record", [spiral.SPIRAL_TEST] + OTHER_RECORDS,
                         ids=lambda record: record.cell_name)
def test_topmetal2_coefficient_stands_for_the_length_mix(record):
    g = spiral_model.geometry(record)
    assert spiral_model.tempco_mix(g) == pytest.approx(spiral_model.tempco(), rel=0,
                                                       abs=10e-6)
    assert spiral_model.tempco_mix(g) < spiral_model.tempco()


def test_series_resistance_against_hand_values_over_temperature():
    # 11.4458 ohm at 27 C times 1 + 0.0038 (50 - 27) = 1.0874 is 12.4462 ohm,
    # and times 1 - 0.0038 * 27 = 0.8974 is 10.2715 ohm.
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.series_resistance(g, 27.0) == spiral_model.series_resistance(g)
    assert spiral_model.series_resistance(g, 50.0) == pytest.approx(12.4462, rel=1e-5)
    assert spiral_model.series_resistance(g, 0.0) == pytest.approx(10.2715, rel=1e-5)
    assert spiral_model.quality(g) == pytest.approx(13.337, rel=1e-4)


def test_temperature_moves_the_series_resistance_alone():
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    typical, hot = spiral_model.network(g), spiral_model.network(g, temperature=50.0)
    assert hot.resistance == pytest.approx(typical.resistance * 1.0874, rel=1e-12, abs=0)
    assert (hot.inductance, hot.oxide, hot.rsub, hot.csub) == (
        typical.inductance, typical.oxide, typical.rsub, typical.csub)


def test_temperature_just_above_the_coefficient_range_is_taken(model_file, tmp_path):
    # 1 + 0.0038 (T - 27) reaches zero at 27 - 263.158 = -236.158 C
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.series_resistance(g, -236.15) > 0
    with pytest.raises(ValueError, match="not be positive"):
        spiral_model.series_resistance(g, -236.17)
    with pytest.raises(ValueError, match="not be positive"):
        spiral_model.simulate_model(model_file, g, tmp_path, temperature=-236.17)


@pytest.mark.parametrize("temperature", ["50", True, math.nan, math.inf, [50.0]])
def test_garbled_temperature_fails(temperature, model_file, tmp_path):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    with pytest.raises(ValueError, match="temperature"):
        spiral_model.one_port_impedance(g, temperature=temperature)
    with pytest.raises(ValueError, match="temperature"):
        spiral_model.simulate_impedance(model_file, g, tmp_path, temperature=temperature)


@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_model_resistance_follows_the_coefficient(temperature, model_file, tmp_path):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    reference = spiral_model.simulate_model(model_file, g, tmp_path / "reference")
    figures = spiral_model.simulate_model(model_file, g, tmp_path, temperature=temperature)
    factor = 1 + spiral_model.tempco() * (temperature - 27.0)
    assert figures["resistance"] == pytest.approx(reference["resistance"] * factor,
                                                  rel=1e-6, abs=0)
    assert figures["resistance"] == pytest.approx(
        spiral_model.series_resistance(g, temperature), rel=1e-6, abs=0)
    assert figures["inductance"] == pytest.approx(reference["inductance"], rel=1e-9, abs=0)


def test_coefficient_is_referred_to_27c_whatever_tnom_a_deck_sets(model_file, tmp_path):
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    library = tmp_path / "tnom_20.lib"
    library.write_text(f".options tnom=20\n.include {model_file.resolve()}\n")
    hot = spiral_model.simulate_model(library, g, tmp_path, temperature=50.0)
    assert hot["resistance"] == pytest.approx(spiral_model.series_resistance(g, 50.0),
                                              rel=1e-6, abs=0)


@pytest.mark.parametrize("temperature", TEMPERATURES)
@pytest.mark.parametrize("record", [spiral.SPIRAL_TEST, OTHER_RECORDS[0]],
                         ids=lambda record: record.cell_name)
def test_model_impedance_against_the_formula_over_temperature(record, temperature,
                                                              model_file, tmp_path):
    g = spiral_model.geometry(record)
    figures = spiral_model.simulate_impedance(model_file, g, tmp_path,
                                              temperature=temperature)
    formula = spiral_model.one_port_impedance(g, temperature=temperature)
    assert spiral_model.impedance_faults(figures["p"], formula) == []
    assert spiral_model.impedance_faults(figures["m"], formula) == []


@pytest.mark.parametrize("name, old, new", [
    ("garbled_tempco.lib", ".param tcr    = 0.0038", ".param tcr    = 0.0o38"),
    ("lost_tempco.lib",    ".param tcr    = 0.0038\n", ""),
    ("garbled_tnom.lib",   "tnom=27", "tnom=twenty"),
])
def test_model_file_with_a_garbled_coefficient_fails(name, old, new, tmp_path):
    text = spiral_model.model_text()
    assert text.count(old) == 1
    library = tmp_path / name
    library.write_text(text.replace(old, new))
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    with pytest.raises(spiral_model.ModelCheckError):
        spiral_model.simulate_model(library, g, tmp_path, temperature=50.0)


def test_model_file_without_the_coefficient_misses_the_hot_resistance(tmp_path):
    text = spiral_model.model_text()
    library = tmp_path / "no_tc1.lib"
    library.write_text(text.replace(" tc1={tcr}", "", 1))
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    hot = spiral_model.simulate_model(library, g, tmp_path, temperature=50.0)
    assert hot["resistance"] == pytest.approx(spiral_model.series_resistance(g), rel=1e-6)
    assert hot["resistance"] != pytest.approx(spiral_model.series_resistance(g, 50.0),
                                              rel=1e-6)


def test_metal_file_as_shipped_is_read():
    assert spiral_model.read_metal(metal_file("shipped.toml", METAL_TEXT)) == (
        spiral_model.METAL)


@pytest.mark.parametrize("name, old, new, message", [
    ("garbled.toml",   "topmetal2 = 3800.0", "topmetal2 = 3800,0", "unreadable"),
    ("text.toml",      "topmetal2 = 3800.0", 'topmetal2 = "3800"', "positive number"),
    ("flag.toml",      "topmetal1 = 3700.0", "topmetal1 = true", "positive number"),
    ("zero.toml",      "topmetal2 = 3800.0", "topmetal2 = 0.0", "positive number"),
    ("negative.toml",  "topmetal1 = 3700.0", "topmetal1 = -3700.0", "positive number"),
    ("nan.toml",       "topmetal2 = 3800.0", "topmetal2 = nan", "positive number"),
    ("no_tm2.toml",    "topmetal2 = 3800.0\n", "", "lacks topmetal2"),
    ("unit.toml",      'unit      = "ppm/K"', 'unit      = "1/K"', "unit"),
    ("reference.toml", "reference = 27.0", 'reference = "27 C"', "reference must be"),
    ("cold.toml",      "reference = 27.0", "reference = -273.15", "absolute zero"),
    ("source.toml",    'source    = "SG13G2', 'source    = " "\nnote      = "SG13G2',
     "source"),
    ("unknown.toml",   "topmetal1 = 3700.0", "topmetal1 = 3700.0\nmetal5    = 3500.0",
     "unknown metal5"),
    ("no_table.toml",  "[temperature_coefficient]", "[temperature_coefficients]",
     "no \\[temperature_coefficient\\]"),
])
def test_garbled_metal_data_fails(name, old, new, message):
    assert old in METAL_TEXT
    with pytest.raises(spiral_model.MetalError, match=message):
        spiral_model.read_metal(metal_file(name, METAL_TEXT.replace(old, new, 1)))


def test_reference_just_above_absolute_zero_is_read():
    text = METAL_TEXT.replace("reference = 27.0", "reference = -273.14", 1)
    assert spiral_model.read_metal(metal_file("coldest.toml", text)).reference == -273.14


def test_missing_metal_data_fails():
    with pytest.raises(spiral_model.MetalError, match="missing"):
        spiral_model.read_metal(METAL_CASES / "nokit.toml")


def test_report_prints_resistance_and_effective_q_over_temperature(tmp_path):
    figures = report_figures(tmp_path)
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    for suffix, temperature in (("_0C", 0.0), ("", 27.0), ("_50C", 50.0)):
        assert figures[f"R_series{suffix}"] == pytest.approx(
            spiral_model.series_resistance(g, temperature), rel=1e-4)
        assert figures[f"Q_effective{suffix}"] == pytest.approx(
            spiral_model.effective_quality(g, temperature=temperature), rel=1e-4)
    assert figures["Q_effective_50C"] < figures["Q_effective"] < figures["Q_effective_0C"]
    assert figures["tempco_R"] == 3800
    assert figures["tempco_length_mix"] == pytest.approx(3797.1, abs=0.1)


# ----------------------------------------------------------------------
# Impedance comparison
# ----------------------------------------------------------------------

REFERENCE = cmath.rect(100.0, math.radians(60.0))


# The magnitude is held relative to the reference, the second argument.
@pytest.mark.parametrize("scale, agrees", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_magnitude_just_past_the_tolerance_fails(scale, agrees):
    faults = spiral_model.impedance_faults(REFERENCE * scale, REFERENCE)
    assert (faults == []) is agrees
    assert all(fault.startswith("|Z|") for fault in faults)


@pytest.mark.parametrize("degrees, agrees", [
    (0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_phase_just_past_the_tolerance_fails(degrees, agrees):
    found = REFERENCE * cmath.rect(1.0, math.radians(degrees))
    for first, second in ((found, REFERENCE), (REFERENCE, found)):
        faults = spiral_model.impedance_faults(first, second)
        assert (faults == []) is agrees
        assert all(fault.startswith("phase") for fault in faults)


def test_phase_is_compared_across_the_negative_axis():
    first = cmath.rect(50.0, math.radians(179.6))
    second = cmath.rect(50.0, math.radians(-179.7))
    assert spiral_model.impedance_faults(first, second) == []
    assert spiral_model.impedance_faults(first, -second) != []


@pytest.mark.parametrize("value", [complex(math.nan, 1), 0, "100+1j", True, None,
                                   complex(math.inf, 0)])
def test_garbled_impedance_fails(value):
    with pytest.raises(ValueError, match="impedance"):
        spiral_model.impedance_faults(value, REFERENCE)
    with pytest.raises(ValueError, match="impedance"):
        spiral_model.impedance_faults(REFERENCE, value)


@pytest.mark.parametrize("tolerance", [0, -0.01, math.nan, True, "1"])
def test_garbled_tolerance_fails(tolerance):
    with pytest.raises(ValueError, match="tolerance"):
        spiral_model.impedance_faults(REFERENCE, REFERENCE, magnitude=tolerance)
    with pytest.raises(ValueError, match="tolerance"):
        spiral_model.impedance_faults(REFERENCE, REFERENCE, phase=tolerance)


# ----------------------------------------------------------------------
# Search for the self-resonance
# ----------------------------------------------------------------------

def falling_at(*frequencies, depths=None):
    """A function above zero at low frequency that changes sign at each frequency."""
    depths = depths or [1.0] * len(frequencies)

    def value(frequency):
        frequency = np.asarray(frequency, dtype=float)
        result = np.ones_like(frequency)
        for corner, depth in zip(frequencies, depths):
            result = result * (corner - frequency) / corner * depth
        return result
    return value


@pytest.mark.parametrize("depths", [[1.0, 50.0], [50.0, 1.0]])
def test_search_takes_the_lowest_of_two_falls(depths):
    value = falling_at(2e9, 5e9, 9e9, depths=depths + [1.0])
    assert spiral_model.lowest_fall(value) == pytest.approx(2e9, rel=1e-9)


def test_fall_just_inside_the_band_is_found_and_just_past_it_fails():
    high = 1e11
    assert spiral_model.lowest_fall(falling_at(0.99 * high), high=high) == pytest.approx(
        0.99 * high, rel=1e-9)
    with pytest.raises(spiral_model.ResonanceError, match="no fall"):
        spiral_model.lowest_fall(falling_at(1.01 * high), high=high)


def test_value_not_above_zero_at_the_start_fails():
    with pytest.raises(spiral_model.ResonanceError, match="not above zero"):
        spiral_model.lowest_fall(lambda frequency: -np.ones_like(frequency))


def test_value_that_is_not_finite_fails():
    with pytest.raises(spiral_model.ResonanceError, match="finite"):
        spiral_model.lowest_fall(lambda frequency: np.full_like(frequency, math.nan))


def test_model_without_capacitance_has_no_self_resonance():
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    with pytest.raises(spiral_model.ResonanceError):
        spiral_model.lowest_fall(
            lambda frequency: spiral_model.one_port_impedance(g, frequency, cox=0).imag)


# ----------------------------------------------------------------------
# Substrate data file
# ----------------------------------------------------------------------

BULK_CASES = CASES / "generated" / "substrate"
BULK_TEXT = spiral_model.DATA.read_text()


def bulk_file(name, text):
    BULK_CASES.mkdir(parents=True, exist_ok=True)
    path = BULK_CASES / name
    path.write_text(text)
    return path


def test_bulk_file_as_shipped_is_read():
    bulk = spiral_model.read_bulk(bulk_file("shipped.toml", BULK_TEXT))
    assert bulk == spiral_model.BULK


@pytest.mark.parametrize("name, old, new, message", [
    ("garbled.toml",   "typical = 50.0", "typical = 50,0", "unreadable"),
    ("text.toml",      "typical = 50.0", 'typical = "50"', "positive number"),
    ("flag.toml",      "typical = 50.0", "typical = true", "positive number"),
    ("zero.toml",      "typical = 50.0", "typical = 0.0", "positive number"),
    ("negative.toml",  "min     = 37.5", "min     = -37.5", "positive number"),
    ("nan.toml",       "max     = 62.5", "max     = nan", "positive number"),
    ("no_typical.toml", "typical = 50.0\n", "", "lacks typical"),
    ("no_table.toml",  "[permittivity]", "[permittivities]", "no \\[permittivity\\]"),
    ("unit.toml",      'unit    = "ohm cm"', 'unit    = "ohm m"', "unit"),
    ("order.toml",     "min     = 37.5", "min     = 50.5", "min <= typical"),
    ("eps.toml",       "relative = 11.9", "relative = -11.9", "positive number"),
    ("source.toml",    'source   = "Assumed', 'source   = " "\nnote = "Assumed', "source"),
    ("unknown.toml",   "max     = 62.5", "max     = 62.5\nmean    = 50.0", "unknown mean"),
])
def test_garbled_bulk_data_fails(name, old, new, message):
    assert old in BULK_TEXT
    with pytest.raises(spiral_model.BulkError, match=message):
        spiral_model.read_bulk(bulk_file(name, BULK_TEXT.replace(old, new, 1)))


def test_missing_bulk_data_fails():
    with pytest.raises(spiral_model.BulkError, match="missing"):
        spiral_model.read_bulk(BULK_CASES / "nokit.toml")


def test_report_prints_the_substrate_figures(tmp_path):
    figures = report_figures(tmp_path)
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    elements = spiral_model.network(g)
    assert figures["R_sub_per_port"] == pytest.approx(elements.rsub, rel=1e-4)
    assert figures["C_sub_per_port"] == pytest.approx(elements.csub * 1e15, rel=1e-4)
    assert figures["Q_effective"] == pytest.approx(spiral_model.effective_quality(g), rel=1e-4)
    assert figures["f_self_resonance"] == pytest.approx(
        spiral_model.self_resonance(g) / 1e9, rel=1e-4)
    assert figures["Q_stated"] == pytest.approx(spiral_model.quality(g), rel=1e-4)
    assert figures["Q_effective"] < figures["Q_stated"]
    assert figures["rho_substrate"] == 50


# ----------------------------------------------------------------------
# Drawing: grid, angles and keep-out
# ----------------------------------------------------------------------

def test_drawing_on_grid_with_exact_angles(test_cell):
    view, gds, _ = test_cell
    layout = db.Layout()
    layout.read(str(gds))
    assert spiral_deck.drawing_faults(layout, layout.top_cells()[0]) == []


def test_grid_check_finds_off_grid_vertex_and_odd_angle():
    layout = pcells.new_layout()
    cell = layout.create_cell("faulty")
    index = layout.layer(*tech.layer("TopMetal2.drawing"))
    cell.shapes(index).insert(db.Polygon([db.Point(0, 0), db.Point(10000, 0),
                                          db.Point(10000, 10002), db.Point(0, 10000)]))
    cell.shapes(index).insert(db.Polygon([db.Point(20000, 0), db.Point(30000, 0),
                                          db.Point(20000, 5775)]))
    faults = spiral_deck.drawing_faults(layout, cell)
    assert any("off grid" in fault for fault in faults)
    assert any("not at 0, 45 or 90" in fault for fault in faults)


def test_kit_pcell_shows_the_faults_seen_in_its_trial():
    layout = pcells.new_layout()
    pcells.library()
    cell = layout.create_cell("inductor2", pcells.LIBRARY,
                              {"w": "8u", "s": "2.1u", "d": "100u", "nr_r": 3})
    faults = spiral_deck.drawing_faults(layout, cell)
    assert any("off grid on 134/0" in fault for fault in faults)
    assert any("134/0 is not at 0, 45 or 90" in fault for fault in faults)


def test_nothing_of_the_test_cell_enters_the_keep_out(test_cell):
    view, _, _ = test_cell
    geometry = spiral.plan(spiral.SPIRAL_TEST)
    keep_out = db.Region(db.Polygon([
        db.Point(round(x / tech.DBU), round(y / tech.DBU))
        for x, y in spiral.octagon(geometry.marker, geometry.marker_corner)]))
    for index in view.layout.layer_indexes():
        own = db.Region(view.cell.shapes(index))
        assert (own & keep_out).is_empty(), view.layout.get_info(index)
    outer = spiral.SPIRAL_TEST.outer_diameter / 2
    assert geometry.marker - outer == pytest.approx(spiral.SPIRAL_TEST.w + 20.0)


# ----------------------------------------------------------------------
# Deck values against the drawing
# ----------------------------------------------------------------------

def test_measurement_reads_the_kit_trial_as_the_deck_did():
    # The kit's deck read the trial's PCell (8, 2.1, 100 um, 3 turns) as
    # d = 124.02 um.
    layout = pcells.new_layout()
    pcells.library()
    kit = layout.create_cell("inductor2", pcells.LIBRARY,
                             {"w": "8u", "s": "2.1u", "d": "100u", "nr_r": 3})
    top = layout.create_cell("trial")
    top.insert(db.CellInstArray(kit.cell_index(), db.Trans()))
    values = spiral_deck.measure_cell(layout, top)
    assert values["d"] == pytest.approx(124.02, abs=0.01)
    assert values["w"] == pytest.approx(8.0)
    assert values["nr_r"] == 3


def test_schematic_d_equals_the_deck_reading(test_cell):
    _, gds, _ = test_cell
    measured = spiral_deck.measure_gds(gds)
    assert measured == spiral.deck_values(spiral.SPIRAL_TEST)
    assert measured == {"w": 9.0, "s": 2.5, "d": 200.0, "nr_r": 5}


@pytest.mark.parametrize("record", OTHER_RECORDS)
def test_deck_reading_of_other_spirals(record, tmp_path):
    layout, cell = spiral_only(record)
    gds = tmp_path / "spiral.gds"
    layout.write(str(gds))
    assert spiral_deck.measure_gds(gds) == spiral.deck_values(record)


def test_netlist_carries_what_the_layout_draws(test_cell):
    _, gds, text = test_cell
    assert netlist_parameters(text) == spiral_deck.measure_gds(gds)


def test_netlist_without_d_fails():
    text = "xl1 LA LB VSS inductor2 w='9u' s='2.5u' nr_r='5'\n"
    with pytest.raises(ValueError, match="lacks d"):
        netlist_parameters(text)


def test_netlist_with_two_inductors_fails():
    line = "xl{} LA LB VSS inductor2 w='9u' s='2.5u' d='150u' nr_r='5'\n"
    assert netlist_parameters(line.format(1))["d"] == 150.0
    with pytest.raises(ValueError, match="2 inductor2 calls"):
        netlist_parameters(line.format(1) + line.format(2))


def test_netlist_with_unreadable_width_fails():
    text = "xl1 LA LB VSS inductor2 w='9um' s='2.5u' d='150u' nr_r='5'\n"
    with pytest.raises(ValueError, match="not a length"):
        netlist_parameters(text)


@pytest.mark.parametrize("ring", [0, 4])
def test_measurement_takes_the_least_width_in_either_turn(ring):
    layout, cell = spiral_only(spiral.SPIRAL_TEST)
    outer = spiral.plan(spiral.SPIRAL_TEST).rings[ring].outer
    narrowed = metal2(layout, cell) - strip(-20, outer - 0.5, 20, outer)
    replace_metal2(layout, cell, narrowed)
    values = spiral_deck.measure_cell(layout, cell)
    assert values["w"] == pytest.approx(8.5)
    assert values["d"] == pytest.approx(310 - 2 * 4 * 2.5 - 2 * 5 * 8.5)


@pytest.mark.parametrize("ring", [0, 3])
def test_measurement_takes_the_least_space_in_either_pair(ring):
    layout, cell = spiral_only(spiral.SPIRAL_TEST)
    outer = spiral.plan(spiral.SPIRAL_TEST).rings[ring].outer
    widened = metal2(layout, cell) + strip(-20, outer, 20, outer + 0.5)
    replace_metal2(layout, cell, widened.merged())
    values = spiral_deck.measure_cell(layout, cell)
    assert values["s"] == pytest.approx(2.0)
    assert values["d"] == pytest.approx(310 - 2 * 4 * 2.0 - 2 * 5 * 9.0)


def test_measurement_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(spiral_deck.MeasureError):
        spiral_deck.measure_gds(tmp_path / "absent.gds")


@pytest.mark.parametrize("label", ["TEXT.drawing", "IND.text"])
def test_measurement_without_recognition_text_fails(label):
    layout, cell = spiral_only(spiral.SPIRAL_TEST)
    cell.shapes(layout.layer(*tech.layer(label))).clear()
    with pytest.raises(spiral_deck.MeasureError):
        spiral_deck.measure_cell(layout, cell)


def test_turns_are_separate_topmetal2_polygons():
    layout, cell = spiral_only(spiral.SPIRAL_TEST)
    marker = region(cell, "IND.drawing")
    inside = (metal2(layout, cell) & marker).merged()
    assert inside.count() == spiral.SPIRAL_TEST.turns


def test_turns_form_one_series_path_from_outer_to_inner():
    layout, cell = spiral_only(spiral.SPIRAL_TEST)

    def pieces(label):
        return list(region(cell, label).each())

    upper = pieces("TopMetal2.drawing")
    lower = pieces("TopMetal1.drawing")
    links = set()
    for cut in pieces("TopVia2.drawing"):
        centre = cut.bbox().center()
        above = [i for i, piece in enumerate(upper) if piece.inside(centre)]
        below = [i for i, piece in enumerate(lower) if piece.inside(centre)]
        assert len(above) == 1 and len(below) == 1
        links.add((("upper", above[0]), ("lower", below[0])))

    neighbours = {}
    for a, b in links:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    ends = [node for node, near in neighbours.items() if len(near) == 1]
    assert len(neighbours) == 2 * spiral.SPIRAL_TEST.turns + 2
    assert all(len(near) <= 2 for near in neighbours.values())
    assert len(ends) == 2

    start = min(ends, key=lambda node: (lower if node[0] == "lower" else upper)[node[1]]
                .bbox().center().x)
    path, previous = [start], None
    while len(path) < len(neighbours):
        step = [node for node in neighbours[path[-1]] if node != previous]
        previous = path[-1]
        path.append(step[0])
    turn_sizes = [upper[index].bbox().width() for kind, index in path if kind == "upper"]
    assert turn_sizes[:-1] == sorted(turn_sizes[:-1], reverse=True)


# ----------------------------------------------------------------------
# Partial inductance of the drawn path
# ----------------------------------------------------------------------

REVIEW_RECORDS = [
    spiral.SPIRAL_TEST,
    spiral.SpiralRecord(w=9.0,  s=2.5, d=150.0, turns=4),
    spiral.SpiralRecord(w=8.0,  s=2.1, d=200.0, turns=6),
    spiral.SpiralRecord(w=20.0, s=2.5, d=150.0, turns=1),
]

UM = 1e-6


def neumann_by_quadrature(start1, end1, start2, end2, points=400):
    """Mutual inductance of two filaments by a plain Gauss-Legendre sum."""
    start1, end1, start2, end2 = (np.asarray(p, dtype=float) * UM
                                  for p in (start1, end1, start2, end2))
    nodes, weights = np.polynomial.legendre.leggauss(points)
    nodes, weights = (nodes + 1) / 2, weights / 2
    first = start1 + np.outer(nodes, end1 - start1)
    second = start2 + np.outer(nodes, end2 - start2)
    distance = np.linalg.norm(first[:, None, :] - second[None, :, :], axis=2)
    return 1e-7 * np.dot(end1 - start1, end2 - start2) * (weights @ (1 / distance) @ weights)


def loop_track(points, width, thickness):
    return spiral_model.Track(points=np.asarray(points) * UM,
                              widths=np.full(len(points), width * UM),
                              thicknesses=np.full(len(points), thickness * UM),
                              heights=np.zeros(len(points)), closed=True)


def test_gmd_of_a_square_and_of_two_rectangles():
    # Rosa and Grover: a square of side a has GMD 0.44705 a
    assert spiral_model.rectangle_gmd(2e-6, 2e-6) == pytest.approx(0.89410e-6, rel=1e-4, abs=0)
    assert spiral_model.pair_gmd(1.3e-6, 3e-6, 0.0) == pytest.approx(
        spiral_model.rectangle_gmd(1.3e-6, 3e-6), rel=1e-4, abs=0)
    assert spiral_model.pair_gmd(1.3e-6, 3e-6, 100e-6) == pytest.approx(100e-6, rel=1e-3)


@pytest.mark.parametrize("pair", [
    ((0, 0, 0), (100, 0, 0), (20, 5, 0), (150, 5, 0)),
    ((0, 0, 0), (100, 0, 0), (150, 5, 0), (20, 5, 0)),
    ((0, 0, 0), (100, 0, 0), (130, 0, 0), (200, 0, 0)),
    ((0, 0, 0), (100, 0, 0), (110, 5, 0), (160, 55, 0)),
    ((0, 0, 12.73), (50, 50, 12.73), (-10, -80, 7.43), (-10, 40, 7.43)),
])
def test_filament_formulas_against_a_numerical_neumann_integral(pair):
    closed = spiral_model.filament_mutual(*(np.asarray(p) * UM for p in pair))[0]
    assert closed == pytest.approx(neumann_by_quadrature(*pair), rel=1e-6, abs=0)


def test_square_loop_against_grover():
    # L = (2 mu0 l / pi) (ln(l / g) - 0.77401) for a square of side l and
    # section GMD g. With l = 200 um and 10 by 3 um, g = 0.2235 (10 + 3)
    # = 2.906 um and L = 1.6e-10 (ln(68.82) - 0.77401) = 0.5530 nH.
    side, width, thickness = 200.0, 10.0, 3.0
    corners = [(0, 0), (side, 0), (side, side), (0, side)]
    partial = spiral_model.path_inductance(loop_track(corners, width, thickness))
    gmd = spiral_model.rectangle_gmd(width * UM, thickness * UM)
    grover = 2 * spiral_model.MU0 * side * UM / math.pi * (math.log(side * UM / gmd) - 0.77401)
    assert gmd == pytest.approx(2.906e-6, rel=2e-3, abs=0)
    assert grover == pytest.approx(0.5530e-9, rel=2e-3, abs=0)
    assert partial == pytest.approx(grover, rel=0.01, abs=0)


def test_circular_loop_against_its_closed_form():
    # A 64-gon of 100 um radius, 4 by 2 um: g = 0.2235 (4 + 2) = 1.341 um,
    # L = mu0 R (ln(8 R / g) - 2) = 1.2566e-10 (ln(596.6) - 2) = 0.5518 nH
    radius, width, thickness = 100.0, 4.0, 2.0
    angles = np.arange(64) * 2 * math.pi / 64
    corners = np.column_stack([radius * np.cos(angles), radius * np.sin(angles)])
    partial = spiral_model.path_inductance(loop_track(corners, width, thickness))
    gmd = spiral_model.rectangle_gmd(width * UM, thickness * UM)
    ring = spiral_model.MU0 * radius * UM * (math.log(8 * radius * UM / gmd) - 2)
    assert ring == pytest.approx(0.5518e-9, rel=2e-3, abs=0)
    assert partial == pytest.approx(ring, rel=0.01, abs=0)


@pytest.mark.parametrize("record", REVIEW_RECORDS, ids=lambda r: r.cell_name)
def test_partial_sum_against_wheeler_and_current_sheet(record):
    g = spiral_model.geometry(record)
    partial = spiral_model.inductance_partial(record)
    assert partial == pytest.approx(spiral_model.inductance(g), rel=0.08, abs=0)
    assert partial == pytest.approx(spiral_model.inductance_current_sheet(g), rel=0.08, abs=0)


@pytest.mark.parametrize("record", REVIEW_RECORDS[:3], ids=lambda r: r.cell_name)
def test_wheeler_stands_some_five_percent_above_the_partial_sum(record):
    g = spiral_model.geometry(record)
    excess = spiral_model.inductance(g) / spiral_model.inductance_partial(record) - 1
    assert 0.04 < excess < 0.07


@pytest.mark.parametrize("record", REVIEW_RECORDS, ids=lambda r: r.cell_name)
def test_partial_sum_converges_with_the_filaments(record):
    five = spiral_model.inductance_partial(record, filaments=5)
    nine = spiral_model.inductance_partial(record, filaments=9)
    assert nine == pytest.approx(five, rel=0.01, abs=0)


def test_partial_sum_is_repeatable_and_reads_a_geometry_as_its_record():
    first = spiral_model.inductance_partial(spiral.SPIRAL_TEST)
    assert spiral_model.inductance_partial(spiral.SPIRAL_TEST) == first
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.inductance_partial(g) == first


def test_track_runs_inside_the_drawn_metal_between_the_port_pads():
    layout, cell = spiral_only(spiral.SPIRAL_TEST)
    track = spiral_model.spiral_track(spiral.SPIRAL_TEST)
    regions = {height: db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(label))))
               for height, label in ((spiral_model.TM2_CENTRE, "TopMetal2.drawing"),
                                     (spiral_model.TM1_CENTRE, "TopMetal1.drawing"))}
    for start, end, height in zip(track.starts, track.ends, track.heights):
        for fraction in np.linspace(0, 1, 11):
            x, y = (start + fraction * (end - start)) / UM
            point = db.Point(round(-x / tech.DBU), round(y / tech.DBU))
            assert regions[height].interacting(db.Region(db.Box(point, point).enlarged(1))
                                               ).count() == 1, (x, y, height)

    pads = spiral.port_pads(spiral.SPIRAL_TEST)
    for name, point in (("LA", track.points[0]), ("LB", track.points[-1])):
        x1, y1, x2, y2 = pads[name]
        assert -point[0] / UM == pytest.approx((x1 + x2) / 2)
        assert point[1] / UM == pytest.approx(y2)


def test_filament_count_just_under_one_fails():
    spiral_model.inductance_partial(spiral.SPIRAL_TEST, filaments=1)
    with pytest.raises(ValueError, match="filaments"):
        spiral_model.inductance_partial(spiral.SPIRAL_TEST, filaments=0)


@pytest.mark.parametrize("filaments", [2.5, True, "7", None])
def test_garbled_filament_count_fails(filaments):
    with pytest.raises(ValueError, match="filaments"):
        spiral_model.inductance_partial(spiral.SPIRAL_TEST, filaments=filaments)


@pytest.mark.parametrize("item", [None, "spiral_test", (9.0, 2.5, 200.0, 5)])
def test_partial_sum_of_no_spiral_fails(item):
    with pytest.raises(TypeError):
        spiral_model.inductance_partial(item)


def test_geometry_that_no_record_draws_fails():
    with pytest.raises(ValueError, match="off the"):
        spiral_model.inductance_partial(
            spiral_model.Geometry(w=9.001e-6, s=2.5e-6, d=200e-6, nr_r=5))


@pytest.mark.parametrize("change", [
    {"points": [(0, 0), (math.nan, 0), (1e-4, 1e-4)]},
    {"points": [(0, 0), (0, 0), (1e-4, 1e-4)]},
    {"points": [(0, 0)], "widths": [], "thicknesses": [], "heights": []},
    {"widths": [9e-6]},
    {"thicknesses": [3e-6, -3e-6]},
    {"heights": [0.0, "high"]},
    {"widths": [3e-4, 3e-4]},
])
def test_garbled_track_fails(change):
    fields = {"points": [(0, 0), (1e-4, 0), (1e-4, 1e-4)], "widths": [9e-6, 9e-6],
              "thicknesses": [3e-6, 3e-6], "heights": [0.0, 0.0]} | change
    with pytest.raises(ValueError):
        spiral_model.path_inductance(spiral_model.Track(**fields))


def test_partial_sum_of_a_bare_list_fails():
    with pytest.raises(TypeError, match="Track"):
        spiral_model.path_inductance([(0, 0), (1e-4, 0)])


def test_report_prints_the_partial_sum_beside_the_expressions(tmp_path):
    figures = report_figures(tmp_path)
    partial = spiral_model.inductance_partial(spiral.SPIRAL_TEST)
    assert figures["L_partial"] == pytest.approx(partial * 1e9, rel=1e-4)
    assert {"L_wheeler", "L_current_sheet", "wheeler_excess"} <= set(figures)


def test_report_of_another_record(tmp_path):
    run = subprocess.run([sys.executable, "-m", "areprim.spiral_model",
                          "--out", str(tmp_path / "inductor2.lib"), "--report",
                          "--record", "9", "2.5", "150", "4"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    line = next(line for line in run.stdout.splitlines() if line.startswith("L_partial"))
    partial = spiral_model.inductance_partial(REVIEW_RECORDS[1])
    assert float(line.split("=")[1].split()[0]) == pytest.approx(partial * 1e9, rel=1e-4)


@pytest.mark.parametrize("record", [["9", "2.5", "150"], ["9", "2.5", "150", "four"],
                                    ["9.001", "2.5", "150", "4"]])
def test_report_of_a_garbled_record_fails(record, tmp_path):
    run = subprocess.run([sys.executable, "-m", "areprim.spiral_model",
                          "--out", str(tmp_path / "inductor2.lib"), "--report",
                          "--record", *record],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "L_partial" not in run.stdout


# ----------------------------------------------------------------------
# GatPoly fill exclusion of a large spiral
# ----------------------------------------------------------------------

def _poly_block(record):
    layout = pcells.new_layout()
    cell = spiral.layout_cell(layout, record)
    index = layout.find_layer(*tech.layer("GatPoly.nofill"))
    return db.Region(cell.begin_shapes_rec(index)).merged(), layout.dbu


@pytest.mark.parametrize("record, pieces", [
    (spiral.SPIRAL_TEST, 1),
    (spiral.SpiralRecord(w=16.0, s=2.1, d=220.0, turns=4), 4),
    (spiral.SpiralRecord(w=20.0, s=2.1, d=300.0, turns=3), 4),
])
def test_poly_block_pieces_stay_within_the_rule(record, pieces):
    region, dbu = _poly_block(record)
    assert region.count() == pieces
    for polygon in region.each():
        box = polygon.bbox()
        assert max(box.width(), box.height()) * dbu <= tech.rule("GFil_i") + 1e-9
    marker = spiral.plan(record).marker
    assert region.bbox().width() * dbu == pytest.approx(2 * marker, abs=0.006)
