# ======================================================================
# test_sizing.py         Hand sizing, corner picks and sizing runs
# ======================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from areprim import sizing
from areprim.blocks import lna
from areprim.blocks.lna import DeviceRecord
from areprim.primitives import spiral
from areprim.sizing import (InputNetwork, OperatingPoint, OperatingPointError, Point,
                            SizingError, SpiralParts)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
GOOD  = CASES / "m1_op.txt"

OMEGA = 2 * math.pi * sizing.FREQUENCY


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def point(corner, s21=17.0, idd=5.0):
    return Point(corner, 50.0, 1.08, {"s21_db": s21, "idd_ma": idd, "nf_db": 2.0})


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "m1_op.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def plain_point(**values):
    """An operating point of round numbers, at 290 K, gamma = alpha = 1."""
    temp = sizing.T0 - sizing.ZERO_C
    base = dict(ids=4.5e-3, vgs=0.55, vds=0.6, vth=0.42, gm=0.05, gmb=0.0, gds=1e-12,
                gd0=0.05, cgs=200e-15, cgd=1e-21, cgb=0.0, csb=0.0, cdb=0.0, rg=0.5,
                sid=4 * sizing.BOLTZMANN * sizing.T0 * 0.05, temp=temp)
    base.update(values)
    return OperatingPoint(**base)


# ----------------------------------------------------------------------
# Corner picks
# ----------------------------------------------------------------------

def test_least_gain_first_and_last():
    rows = [point("ss", s21=16.2), point("tt", s21=17.4), point("ff", s21=18.1)]
    assert sizing.least_gain(rows).corner == "ss"
    assert sizing.least_gain(rows[::-1]).corner == "ss"


def test_most_current_first_and_last():
    rows = [point("ff", idd=5.6), point("tt", idd=4.8), point("ss", idd=4.1)]
    assert sizing.most_current(rows).corner == "ff"
    assert sizing.most_current(rows[::-1]).corner == "ff"


def test_picks_refuse_no_rows_and_missing_figures():
    with pytest.raises(SizingError):
        sizing.least_gain([])
    broken = Point("tt", 27.0, 1.2, {"idd_ma": 4.0})
    with pytest.raises(SizingError):
        sizing.least_gain([point("ss"), broken])
    with pytest.raises(SizingError):
        sizing.most_current([point("ff"), Point("tt", 27.0, 1.2, {"idd_ma": math.nan})])


# ----------------------------------------------------------------------
# Operating-point file
# ----------------------------------------------------------------------

def test_operating_point_file_is_read():
    op = sizing.read_operating_point(GOOD)
    assert op.gm == pytest.approx(0.0525276)
    assert op.cgs == pytest.approx(2.19537e-13)
    assert op.omega_t == pytest.approx(0.0525276 / 2.19537e-13)


def test_missing_operating_point_file_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="missing"):
        sizing.read_operating_point(tmp_path / "m1_op.txt")


@pytest.mark.parametrize("old, new", [
    ("cgs = 2.19537E-13", "cgs = 2.19537F-13"),
    ("gm = 0.0525276", "gm 0.0525276"),
    ("sid = 7.06141E-22\n", ""),
    ("gd0 = 0.0494955", "gd0 = 0.0494955\ngd0 = 0.05"),
    ("gm = 0.0525276", "gm = -0.0525276"),
    ("vth = 0.417579", "vth = nan"),
], ids=["number", "line", "missing key", "twice", "negative gm", "nan"])
def test_garbled_operating_point_file_fails(tmp_path, old, new):
    with pytest.raises(OperatingPointError):
        sizing.read_operating_point(edited(tmp_path, old, new))


def test_operating_point_deck_sets_drain_current(tmp_path):
    op = sizing.operating_point(DeviceRecord(w=10.0, l=0.13, fingers=30), tmp_path, drain_current=4.5e-3)
    assert op.ids == pytest.approx(4.5e-3, rel=1e-3)
    assert op.vds == pytest.approx(0.6)
    assert 0.4 < op.vgs < 0.7
    assert op.cgs > op.cgd > 0
    assert 0.5 < op.gamma < 2 and 0.5 < op.alpha < 1.5


# ----------------------------------------------------------------------
# Hand formulas
# ----------------------------------------------------------------------

def test_textbook_input_at_one_point():
    op = plain_point()
    gate_l, source_l = 10e-9, 0.4e-9
    network = InputNetwork(op, SpiralParts.ideal(1j * OMEGA * gate_l),
                           SpiralParts.ideal(1j * OMEGA * source_l))

    # omegaT = 0.05 / 200 fF = 2.5e11 rad/s, so omegaT Ls = 100 ohm
    impedance = sizing.input_impedance(network)
    assert sizing.textbook_resistance(op, source_l) == pytest.approx(100.0)
    assert impedance.real == pytest.approx(100.0, rel=1e-6)

    # 1 / (2 pi sqrt(10.4 nH x 200 fF)) = 3.4900 GHz
    assert sizing.textbook_resonance(op, gate_l, source_l) == pytest.approx(3.4900e9,
                                                                            rel=1e-4)
    assert sizing.resonance(network) == pytest.approx(3.4900e9, rel=1e-4)


def test_kappa_at_one_point():
    op = plain_point()

    # omega0 Cgs Rs = 1.49540e10 x 200 fF x 50 ohm = 0.149540, so
    # kappa = 5 / 1.0223622 = 4.89063
    assert sizing.induced_gate_kappa(op) == pytest.approx(4.89063, rel=1e-4)

    # omega0 Cgs Rs = 1 halves the 5 of the derivation
    assert sizing.induced_gate_kappa(op, source=1 / (OMEGA * op.cgs)) == pytest.approx(2.5)


@pytest.mark.parametrize("bias", [dict(frequency=0.0), dict(frequency=math.nan),
                                  dict(source=-50.0), dict(source=math.inf)],
                         ids=["no frequency", "nan frequency", "negative source",
                              "infinite source"])
def test_kappa_refuses_a_bad_input(bias):
    with pytest.raises(SizingError):
        sizing.induced_gate_kappa(plain_point(), **bias)


def test_noise_terms_at_one_point():
    op = plain_point()
    network = InputNetwork(op, SpiralParts.ideal(complex(10.0, 100.0)),
                           SpiralParts.ideal(complex(1.0, 5.0)), bias=10e3)
    terms = sizing.noise_terms(network)

    # (omega0 / omegaT)^2 = (1.49540e10 / 2.5e11)^2 = 3.57799e-3, gm Rs = 2.5
    assert terms.drain == pytest.approx(3.57799e-3 * 2.5, rel=1e-4)
    assert terms.middle == pytest.approx(3.57799e-3 * 2 / 4.89063, rel=1e-4)
    assert terms.gate == pytest.approx(2 / (4.89063 * 2.5), rel=1e-4)
    assert terms.series == pytest.approx((10 + 1 + 0.5) / 50, rel=1e-9)
    assert terms.shunt == pytest.approx((60 ** 2 + 100 ** 2) / (50 * 10e3), rel=1e-9)
    assert terms.nf_db == pytest.approx(10 * math.log10(1.431186), abs=1e-4)


def test_gate_term_is_the_series_matched_form():
    op = plain_point(cgs=280e-15, gm=0.056, gd0=0.049)
    network = InputNetwork(op, SpiralParts.ideal(1j * 50.0), SpiralParts.ideal(1j * 5.0))
    terms = sizing.noise_terms(network)

    # alpha delta (1 + 1 / (4 Q^2)) / (5 gm Rs), Q = 1 / (2 omega0 Cgs Rs)
    quality = 1 / (2 * OMEGA * op.cgs * 50)
    delta = 2 * op.gamma
    expected = op.alpha * delta * (1 + 1 / (4 * quality ** 2)) / (5 * op.gm * 50)
    assert terms.gate == pytest.approx(expected, rel=1e-9)


def test_cgd_lowers_the_real_part():
    op = plain_point(cgd=100e-15, gds=3e-3, gmb=5e-3)
    network = InputNetwork(op, SpiralParts.ideal(1j * OMEGA * 8e-9),
                           SpiralParts.ideal(1j * OMEGA * 0.5e-9))
    assert sizing.input_impedance(network).real < 0.7 * sizing.textbook_resistance(op, 0.5e-9)


def test_size_input_carries_the_load():
    op = sizing.read_operating_point(GOOD)
    load = complex(3.5e-3, -4.6e-3)
    loaded = sizing.size_input(op, 50.0, load=load)
    plain = sizing.size_input(op, 50.0)
    assert loaded.network.load == load and plain.network.load is None
    assert loaded.impedance == sizing.input_impedance(loaded.network)
    assert loaded.impedance.real == pytest.approx(50.0, rel=0.05)
    assert abs(loaded.impedance.imag) < 5.0

    # the load's Miller share of Cgd lowers the Lg that the gate needs
    assert loaded.gate.inductance < 0.9 * plain.gate.inductance


# ----------------------------------------------------------------------
# Centre of the match
# ----------------------------------------------------------------------

def centre(value, s11, nf, s21=17.0):
    return sizing.CentreFigures(value, s11, nf, s21)


def pick(rows):
    return sizing.pick_centre(rows, s11_max=-10.0, nf_max=3.0).centre


def test_centre_best_in_both_is_taken():
    rows = [centre(45.0, -20.0, 1.80), centre(55.0, -18.0, 1.90)]
    assert pick(rows) == 45.0
    assert pick(rows[::-1]) == 45.0


def test_centre_of_greatest_lesser_share_wins_a_trade():
    # margins 10 and 1.0 against 7 and 1.2: shares 0.833 and 0.7
    rows = [centre(45.0, -20.0, 2.00), centre(55.0, -17.0, 1.80)]
    assert pick(rows) == 45.0
    assert pick(rows[::-1]) == 45.0

    # margins 10 and 1.0 against 9 and 1.2: shares 0.833 and 0.9
    rows = [centre(45.0, -20.0, 2.00), centre(55.0, -19.0, 1.80)]
    assert pick(rows) == 55.0
    assert pick(rows[::-1]) == 55.0


def test_centre_shares_at_one_sweep():
    rows = [centre(45.0, -15.0, 1.95), centre(50.0, -19.0, 1.96),
            centre(60.0, -18.0, 2.05, s21=16.0)]
    shares = [share for _, share in sizing.centre_shares(rows, -10.0, 3.0)]
    assert shares[0] == pytest.approx(5 / 9)
    assert shares[1] == pytest.approx(1.04 / 1.05)
    assert shares[2] is None


def test_equal_shares_go_to_the_centre_nearer_the_source():
    rows = [centre(45.0, -20.0, 2.0), centre(52.0, -20.0, 2.0)]
    assert pick(rows) == 52.0
    assert pick(rows[::-1]) == 52.0


def test_centre_must_hold_the_gain():
    limit = sizing.LEAST_GAIN_S21
    rows = [centre(45.0, -20.0, 1.80, s21=limit - 0.01), centre(55.0, -18.0, 1.90)]
    assert pick(rows) == 55.0
    assert pick(rows[::-1]) == 55.0
    rows[0] = centre(45.0, -20.0, 1.80, s21=limit)
    assert pick(rows) == 45.0
    with pytest.raises(SizingError, match="holds S21"):
        pick([centre(45.0, -20.0, 1.80, s21=limit - 0.01)])


def test_centre_must_meet_the_rows():
    rows = [centre(45.0, -9.99, 1.80), centre(55.0, -18.0, 1.90)]
    assert pick(rows) == 55.0
    assert pick(rows[::-1]) == 55.0
    rows = [centre(45.0, -20.0, 3.01), centre(55.0, -18.0, 2.99)]
    assert pick(rows) == 55.0
    assert pick(rows[::-1]) == 55.0


def test_centre_pick_refuses_no_rows_and_garbled_figures():
    with pytest.raises(SizingError):
        pick([])
    for bad in (math.nan, None, "1.8", True):
        with pytest.raises(SizingError):
            centre(45.0, -20.0, bad)


def test_row_limits_are_read_from_the_limits_file(tmp_path):
    assert sizing.row_limit("s11", "max", ROOT / sizing.LIMITS) == -10
    assert sizing.row_limit("nf", "max", ROOT / sizing.LIMITS) == 3.0
    with pytest.raises(SizingError):
        sizing.row_limit("s11", "min", ROOT / sizing.LIMITS)
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "nf"\nmax = 3\n[[spec]]\nname = "nf"\nmax = 2\n')
    with pytest.raises(SizingError):
        sizing.row_limit("nf", "max", path)


def sweep_point(corner, s11, nf, s21):
    return Point(corner, 0.0, 1.2, {"s11_db": s11, "nf_db": nf, "s21_db": s21})


def test_centre_run_takes_the_worst_of_each_figure():
    points = [sweep_point("ss", -18.0, 1.70, 17.2), sweep_point("ff", -22.0, 1.90, 16.8)]
    doubled = [sweep_point("ss", -9.99, 1.0, 17.0), sweep_point("ff", -10.0, 1.0, 17.0)]
    for order in (1, -1):
        run = sizing.CentreRun("centre_50", None, None, points[::order], 50j, None,
                               doubled[::order])
        figures = run.figures(50.0)
        assert (figures.s11_db, figures.nf_db, figures.s21_db) == (-18.0, 1.90, 16.8)
        assert [point.corner for point in run.doubled_failing] == ["ss"]
        assert run.doubled_worst.corner == "ss"


# ----------------------------------------------------------------------
# Spiral pick
# ----------------------------------------------------------------------

def test_spiral_pick_takes_best_q_within_tolerance():
    pool = [spiral.SpiralRecord(w=14.0, s=2.1, d=200.0, turns=4),
            spiral.SpiralRecord(w=9.0, s=2.1, d=180.0, turns=5),
            spiral.SpiralRecord(w=16.0, s=2.1, d=280.0, turns=3)]
    figures = [sizing.spiral_figures(record) for record in pool]
    record, picked = sizing.pick_spiral(figures[0].inductance, candidates=pool)
    assert record == pool[0] and picked.quality == pytest.approx(figures[0].quality)
    record, _ = sizing.pick_spiral(figures[0].inductance, tolerance=0.5, candidates=pool)
    assert record == pool[2]
    with pytest.raises(SizingError):
        sizing.pick_spiral(20e-9, candidates=pool)


# ----------------------------------------------------------------------
# Runs of the schematic
# ----------------------------------------------------------------------

def test_comparison_catches_a_factor_of_two():
    good = sizing.Comparison(50.0, 48.0, 2.40e9, 2.38e9, 1.60, 1.70)
    assert good.faults() == []
    assert sizing.Comparison(96.0, 48.0, 2.40e9, 2.38e9, 1.60, 1.70).faults()
    assert sizing.Comparison(50.0, 48.0, 2.38e9 * 2 ** 0.5, 2.38e9, 1.60, 1.70).faults()
    double = 10 * math.log10(1 + 2 * (10 ** 0.17 - 1))
    assert sizing.Comparison(50.0, 48.0, 2.40e9, 2.38e9, double, 1.70).faults()
    half = 10 * math.log10(1 + (10 ** 0.17 - 1) / 2)
    assert sizing.Comparison(50.0, 48.0, 2.40e9, 2.38e9, half, 1.70).faults()


@pytest.fixture(scope="module")
def sized():
    return sizing.record_config(lna.SIZED_RECORD, root=ROOT)


@pytest.fixture(scope="module")
def tables(sized):
    return sizing.point_tables(sizing.corner_names(ROOT / sizing.LIMITS), config=sized,
                               root=ROOT)


def test_hand_figures_match_the_schematic(sized, tmp_path):
    noise = sizing.simulate("noise", "tt", [27.0], [1.2], sized, root=ROOT)[0]
    sizing.simulate("sp", "tt", [27.0], [1.2], sized, root=ROOT)
    folder = sizing.run_folder("sp", "tt", 27.0, 1.2, sized, root=ROOT)
    comparison = sizing.compare(lna.SIZED_RECORD, folder, noise.figure("nf_db"), tmp_path)
    assert comparison.faults() == []


def test_most_current_point(tables):
    point = sizing.pick_points(tables)["most current"]
    assert point.figure("idd_ma") + sizing.RELEASE_ALLOWANCE_MA <= sizing.MOST_CURRENT_MA


def test_least_gain_point(tables):
    point = sizing.pick_points(tables)["least gain"]
    assert point.figure("s21_db") >= sizing.LEAST_GAIN_S21
    assert point.figure("nf_db") <= sizing.LEAST_GAIN_NF


def test_cap_corners(tables):
    for name in sizing.POINTS:
        for point in tables[name]:
            if point.corner in sizing.CAP_CORNERS:
                assert point.figure("s21_db") >= 15, point.where
                assert point.figure("s22_db") <= -10, point.where


def test_record_off_its_chosen_centre_is_named():
    record = lna.SIZED_RECORD
    assert sizing.centre_faults(record, record, 50.0) == []
    other = spiral.SpiralRecord(w=16.0, s=2.1, d=230.0, turns=4)
    for field, name in (("gate_spiral", "Lg"), ("source_spiral", "Ls")):
        picked = replace(record, **{field: other})
        faults = sizing.centre_faults(record, picked, 50.0)
        assert len(faults) == 1 and faults[0].startswith(f"the record's {name} ")
        assert len(sizing.centre_faults(picked, record, 50.0)) == 1
