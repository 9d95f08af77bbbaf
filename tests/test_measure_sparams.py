# ======================================================================
# test_measure_sparams.py  S-parameter figures, stability and Touchstone
# ======================================================================

import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from areprim import ngspice
from areprim.measure import MeasureError, sparams
from areprim.measure.sparams import SParameters
from views import post_script

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "measure"
Z0     = 50.0
CENTRE = 2.38e9

HEADER = " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def row(frequency, matrix):
    entries = [matrix[0][0], matrix[1][0], matrix[0][1], matrix[1][1]]
    parts = [f"{frequency:.8e}"]
    for value in map(complex, entries):
        parts += [f"{value.real:.8e}", f"{value.imag:.8e}"]
    return " " + "  ".join(parts)


def write_file(path, frequencies, matrices, header=HEADER):
    lines = [header] + [row(f, m) for f, m in zip(frequencies, matrices)]
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(frequencies, matrix):
    return SParameters(frequencies, np.array([matrix] * len(frequencies), dtype=complex))


def simulate(folder, deck, **values):
    """Run a deck of tests/cases/measure with .param overrides."""
    text = (CASES / deck).read_text()
    lines = "".join(f".param {name} = {value}\n" for name, value in values.items())
    text = text.replace(".control\n", lines + ".control\n", 1)
    ngspice.run_deck(text, deck, folder, Path(deck).stem)
    return folder


def post(*arguments, environ=None, cwd=ROOT):
    """Run the post script as signoff does; returns (exit code, figures, output)."""
    return post_script("areprim.measure.sparams", *arguments, environ=environ, cwd=cwd)


def skrf_network(data):
    frequency = skrf.Frequency.from_f(data.frequency, unit="Hz")
    return skrf.Network(frequency=frequency, s=data.s, z0=Z0)


def load_circle(matrix):
    """Centre and radius of scikit-rf's load stability circle.

    skrf draws the circle at angles from 0 to 2 pi inclusive, so its last
    point repeats its first; the point at the middle index lies at pi,
    opposite the first, and the two give the diameter exactly.
    """
    network = skrf_network(SParameters([CENTRE], [matrix]))
    points = network.stability_circle(target_port=1)[:, 0]
    assert points.size % 2 == 1
    assert points[-1] == pytest.approx(points[0], rel=1e-12)
    first, opposite = points[0], points[(points.size - 1) // 2]
    return (first + opposite) / 2, abs(first - opposite) / 2


# ----------------------------------------------------------------------
# Stability against scikit-rf
# ----------------------------------------------------------------------

def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


MATRICES = {
    "stable": [[polar(0.3, -40), polar(0.05, 60)], [polar(2.5, 80), polar(0.4, -30)]],
    "potentially_unstable": [[polar(0.7, -60), polar(0.08, 50)],
                             [polar(4.0, 110), polar(0.6, -40)]],
}


@pytest.mark.parametrize("name", MATRICES)
def test_k_and_mu_agree_with_scikit_rf(name):
    matrix = np.array(MATRICES[name], dtype=complex)
    delta = np.linalg.det(matrix)
    assert abs(matrix[1, 1]) > abs(delta)

    k, mu = sparams.stability(SParameters([CENTRE], [matrix]))
    expected_k = skrf_network(SParameters([CENTRE], [matrix])).stability[0]
    centre, radius = load_circle(matrix)
    assert k[0] == pytest.approx(expected_k, rel=1e-6, abs=0)
    assert mu[0] == pytest.approx(abs(centre) - radius, rel=1e-6, abs=0)
    if name == "stable":
        assert k[0] > 1 and mu[0] > 1
    else:
        assert mu[0] < 1


def test_unilateral_k_is_infinite():
    k, mu = sparams.stability(flat([CENTRE], [[0.2, 0], [-1.5, 0.5]]))
    assert np.isinf(k[0])
    assert mu[0] == pytest.approx(1 / 0.5, rel=1e-12)


# ----------------------------------------------------------------------
# Least K and mu over the band
# ----------------------------------------------------------------------

# K is least at the first point and mu at the last; both are greater
# between them, and the reversed sweep swaps the two ends.
BAND_FREQUENCIES = [0.1e9, 1e9, 2.38e9, 5e9, 10e9]
BAND_MATRICES = [[[0, 0.95], [0.95, 0]], [[0.2, 0.5], [0.5, 0.1]],
                 [[0.1, 0.4], [0.4, 0.2]], [[0.3, 0.3], [0.3, 0.1]],
                 [[0.5, 0.7], [0.7, 0]]]
LEAST_K  = 1.0052666204986150
LEAST_MU = 1.0204081632653061


@pytest.mark.parametrize("reverse, k_ghz, mu_ghz", [
    (False, 0.1, 10.0), (True, 10.0, 0.1),
], ids=["k_low_mu_high", "k_high_mu_low"])
def test_least_k_and_mu_with_frequency(reverse, k_ghz, mu_ghz):
    matrices = BAND_MATRICES[::-1] if reverse else BAND_MATRICES
    data = SParameters(BAND_FREQUENCIES, np.array(matrices, dtype=complex))
    values = sparams.figures(data)
    assert values["k_min"] == pytest.approx(LEAST_K, rel=1e-12)
    assert values["mu_min"] == pytest.approx(LEAST_MU, rel=1e-12)
    assert values["k_min_ghz"] == pytest.approx(k_ghz, rel=1e-12)
    assert values["mu_min_ghz"] == pytest.approx(mu_ghz, rel=1e-12)
    assert values["k_min"] == pytest.approx(min(skrf_network(data).stability), rel=1e-9)


def test_points_outside_the_band_are_not_counted():
    unstable = [[0.9, 0.9], [0.9, 0.9]]
    frequencies = [0.05e9, *BAND_FREQUENCIES, 12e9]
    matrices = [unstable, *BAND_MATRICES, unstable]
    values = sparams.figures(SParameters(frequencies, np.array(matrices, dtype=complex)))
    assert values["k_min"] == pytest.approx(LEAST_K, rel=1e-12)
    assert values["mu_min_ghz"] == pytest.approx(10.0, rel=1e-12)


def test_infinite_k_in_the_band_fails():
    bilateral, unilateral = [[0.2, 0.01], [-1.5, 0.5]], [[0.2, 0], [-1.5, 0.5]]
    matrices = [bilateral, bilateral, bilateral, unilateral, bilateral]
    data = SParameters(BAND_FREQUENCIES, np.array(matrices, dtype=complex))
    with pytest.raises(MeasureError, match="k is not finite at 5e\\+09 Hz"):
        sparams.figures(data)


# ----------------------------------------------------------------------
# Sweep points
# ----------------------------------------------------------------------

SWEEP = [0.1e9, 2.38e9, 10e9]
PLAIN = [[0.1, 0.01], [3.0, 0.2]]


@pytest.mark.parametrize("start, end", [
    (0.1e9 * (1 + 0.5e-6), 10e9 * (1 - 0.5e-6)),
    (0.05e9, 20e9),
], ids=["within_tolerance", "wider"])
def test_sweep_covering_the_band_passes(start, end):
    values = sparams.figures(flat([start, CENTRE, end], PLAIN))
    assert values["s21_db"] == pytest.approx(20 * np.log10(3.0), rel=1e-12)


@pytest.mark.parametrize("frequencies, words", [
    ([0.1e9 * (1 + 2e-6), CENTRE, 10e9], "starts at 100000200 Hz"),
    ([0.101e9, CENTRE, 10e9], "starts at 101000000 Hz"),
    ([0.1e9, CENTRE, 10e9 * (1 - 2e-6)], "ends at 9.99998e\\+09 Hz"),
    ([0.1e9, CENTRE, 9.9e9], "ends at 9.9e\\+09 Hz"),
], ids=["low_just_short", "low_short", "high_just_short", "high_short"])
def test_sweep_short_of_the_band_fails(frequencies, words):
    with pytest.raises(MeasureError, match=words):
        sparams.figures(flat(frequencies, PLAIN))


def test_centre_within_tolerance_is_taken():
    data = SParameters([0.1e9, CENTRE * (1 + 0.5e-6), 10e9],
                       np.array([PLAIN, [[0.5, 0], [2, 0.1]], PLAIN], dtype=complex))
    assert sparams.at(data, CENTRE)[1, 0] == 2


@pytest.mark.parametrize("centre", [CENTRE * (1 + 2e-6), CENTRE * (1 - 2e-6), 2.39e9])
def test_centre_off_the_sweep_fails(centre):
    data = flat([0.1e9, centre, 10e9], PLAIN)
    with pytest.raises(MeasureError, match="no point at 2.38e\\+09 Hz"):
        sparams.figures(data)


def test_band_without_a_point_fails():
    data = flat([0.5e9, CENTRE, 3e9], PLAIN)
    with pytest.raises(MeasureError, match="no sweep point lies from 1e\\+09 to 2e\\+09 Hz"):
        sparams.figures(data, band=(1e9, 2e9))


def test_at_takes_the_nearest_point():
    data = SParameters([1e9, 2e9, 3e9], np.array([PLAIN, [[0, 1], [2, 0]], PLAIN]))
    assert sparams.at(data, 2e9).tolist() == [[0, 1], [2, 0]]
    with pytest.raises(MeasureError, match="no point"):
        sparams.at(data, 2.5e9)


@pytest.mark.parametrize("entry, name", [((0, 0), "S11"), ((1, 0), "S21"),
                                          ((0, 1), "S12"), ((1, 1), "S22")])
def test_zero_entry_at_centre_fails(entry, name):
    matrix = np.array([[0.1, 0.01], [3.0, 0.2]], dtype=complex)
    matrix[entry] = 0
    with pytest.raises(MeasureError, match=f"{name} is exactly 0"):
        sparams.figures(flat(SWEEP, matrix))


# ----------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------

def good_lines():
    return [HEADER, row(0.1e9, PLAIN), row(CENTRE, PLAIN), row(10e9, PLAIN)]


def test_good_file_is_read(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("\n".join(good_lines()) + "\n")
    data = sparams.read(path)
    assert data.frequency.tolist() == SWEEP
    assert sparams.at(data, CENTRE).tolist() == PLAIN


def replaced(index, old, new):
    def change(lines):
        lines[index] = lines[index].replace(old, new, 1)
        return lines
    return change


GARBLED = {
    "empty":         lambda lines: [],
    "blank":         lambda lines: ["", "  "],
    "header_only":   lambda lines: lines[:1],
    "no_header":     lambda lines: lines[1:],
    "single_scale_off": lambda lines: [HEADER.replace("S_2_1 S_2_1", "frequency S_2_1 S_2_1")],
    "ports_swapped": replaced(0, "S_2_1 S_2_1 S_1_2 S_1_2", "S_1_2 S_1_2 S_2_1 S_2_1"),
    "nan":           replaced(2, "3.00000000e+00", "nan"),
    "minus_nan":     replaced(2, "3.00000000e+00", "-nan"),
    "inf":           replaced(2, "3.00000000e+00", "inf"),
    "overflow":      replaced(2, "3.00000000e+00", "1e999"),
    "letters":       replaced(2, "3.00000000e+00", "3.0x"),
    "short_row":     lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:],
    "long_row":      lambda lines: lines[:2] + [lines[2] + " 0"] + lines[3:],
    "blank_row":     lambda lines: lines[:2] + [""] + lines[2:],
    "falling":       lambda lines: [lines[0], lines[2], lines[1], lines[3]],
    "repeated":      lambda lines: [lines[0], lines[1], lines[1], lines[2], lines[3]],
    "zero_frequency": replaced(1, "1.00000000e+08", "0.00000000e+00"),
    "binary":        None,
}

GARBLED_WORDS = {
    "empty": "is empty", "blank": "is empty", "header_only": "header and no data",
    "no_header": "header .* is not", "single_scale_off": "header .* is not",
    "ports_swapped": "header .* is not", "nan": "'nan' is not a finite number",
    "minus_nan": "'-nan' is not a finite number", "inf": "'inf' is not a finite number",
    "overflow": "overflows", "letters": "'3.0x' is not a finite number",
    "short_row": "8 columns, not 9", "long_row": "10 columns, not 9",
    "blank_row": "0 columns, not 9", "falling": "does not rise",
    "repeated": "does not rise", "zero_frequency": "is not positive",
    "binary": "can't read",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(tmp_path, name):
    path = tmp_path / "sp.txt"
    if GARBLED[name] is None:
        path.write_bytes(b"\xff\xfe\x00garbage")
    else:
        path.write_text("\n".join(GARBLED[name](good_lines())) + "\n")
    with pytest.raises(MeasureError, match=GARBLED_WORDS[name]):
        sparams.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data file .*wrdata sp.txt"):
        sparams.read(tmp_path / "sp.txt")


@pytest.mark.parametrize("frequency, s, words", [
    ([1e9], np.zeros((1, 2, 3)), "shape"),
    ([1e9, 2e9], np.zeros((1, 2, 2)), "shape"),
    ([1e9], [[[np.nan, 0], [0, 0]]], "not a finite number"),
    ([], np.zeros((0, 2, 2)), "no frequency points"),
], ids=["not_square", "too_few", "nan", "no_points"])
def test_bad_record_fails(frequency, s, words):
    with pytest.raises(MeasureError, match=words):
        SParameters(frequency, s)


def test_record_is_read_only():
    data = flat(SWEEP, PLAIN)
    with pytest.raises(ValueError):
        data.s[0, 0, 0] = 1


# ----------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------

def test_touchstone_read_back_gives_same_s21(tmp_path):
    folder = simulate(tmp_path / "run", "stage_sp.sp", greturn="2m")
    data = sparams.read(folder / "sp.txt")
    path = sparams.write_touchstone(data, tmp_path / "out" / "stage.s2p")
    network = skrf.Network(str(path))
    index = int(np.argmin(abs(network.f - CENTRE)))
    assert network.f[index] == pytest.approx(CENTRE, rel=1e-9)
    assert network.s[index, 1, 0] == pytest.approx(sparams.at(data, CENTRE)[1, 0],
                                                   rel=1e-12)
    assert np.allclose(network.s, data.s, rtol=1e-12, atol=0)
    assert np.all(network.z0 == Z0)


@pytest.mark.parametrize("name", ["stage.txt", "stage.S2P", "stage"])
def test_touchstone_path_must_end_in_s2p(tmp_path, name):
    with pytest.raises(MeasureError, match="must end in .s2p"):
        sparams.write_touchstone(flat(SWEEP, PLAIN), tmp_path / name)


def test_touchstone_file_is_written_anew(tmp_path):
    path = tmp_path / "stage.s2p"
    path.write_text("stale\n")
    sparams.write_touchstone(flat(SWEEP, PLAIN), path)
    assert skrf.Network(str(path)).s[1].tolist() == PLAIN


def test_signoff_dir_without_bench_folder_fails():
    with pytest.raises(MeasureError, match="names no bench folder"):
        sparams.touchstone_path(dict(SIGNOFF, SIGNOFF_DIR="/"))


SIGNOFF = {"SIGNOFF_DIR": "build/signoff/lna/spec/sp/tt_temp_50_vdd_1.08",
           "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "50", "SIGNOFF_VDD": "1.08"}


def test_default_touchstone_path():
    assert sparams.touchstone_path(SIGNOFF) == Path("build/touchstone/sp/tt_temp_50_vdd_1.08.s2p")
    seeded = dict(SIGNOFF, SIGNOFF_SEED="7")
    assert sparams.touchstone_path(seeded).name == "tt_temp_50_vdd_1.08_seed_7.s2p"


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                                     "SIGNOFF_VDD"])
def test_default_touchstone_path_needs_every_name(missing):
    environ = {name: value for name, value in SIGNOFF.items() if name != missing}
    with pytest.raises(MeasureError, match=f"{missing} not set"):
        sparams.touchstone_path(environ)


def test_no_touchstone_path_fails():
    with pytest.raises(MeasureError, match="give --touchstone"):
        sparams.touchstone_path({})


# ----------------------------------------------------------------------
# Post script on ngspice runs
# ----------------------------------------------------------------------

def decibels(value):
    return 20 * np.log10(abs(value))


@pytest.mark.parametrize("resistance", [100, 10])
def test_series_resistor(tmp_path, resistance):
    folder = simulate(tmp_path / "run", "series_sp.sp", rseries=resistance)
    code, figures, output = post("--touchstone", str(tmp_path / "series.s2p"),
                                 environ={"SIGNOFF_DIR": str(folder)})
    assert code == 0, output

    reflected = resistance / (resistance + 2 * Z0)
    passed = 2 * Z0 / (resistance + 2 * Z0)
    for name, value in [("s11_db", reflected), ("s21_db", passed),
                        ("s12_db", passed), ("s22_db", reflected)]:
        assert figures[name] == pytest.approx(decibels(value), abs=1e-4)

    # a series impedance sits on the edge, K = mu = 1
    assert figures["k_min"] == pytest.approx(1, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(1, abs=1e-6)
    matrix = sparams.at(sparams.read(folder / "sp.txt"), CENTRE)
    assert matrix == pytest.approx(np.array([[reflected, passed], [passed, reflected]]),
                                   abs=1e-8)


def stage_matrix(rin=100, rout=200, gm=20e-3, greturn=0.0):
    """S of the VCCS stage from its normalised Y-matrix, in closed form."""
    y11, y22 = Z0 / rin, Z0 / rout
    y21, y12 = gm * Z0, greturn * Z0
    determinant = (1 + y11) * (1 + y22) - y12 * y21
    return np.array([
        [((1 - y11) * (1 + y22) + y12 * y21) / determinant, -2 * y12 / determinant],
        [-2 * y21 / determinant, ((1 + y11) * (1 - y22) + y12 * y21) / determinant]])


def test_unilateral_stage(tmp_path):
    folder = simulate(tmp_path / "run", "stage_sp.sp")
    expected = stage_matrix()
    assert expected[0, 0] == pytest.approx(1 / 3) and expected[1, 1] == pytest.approx(0.6)
    data = sparams.read(folder / "sp.txt")
    assert sparams.at(data, CENTRE) == pytest.approx(expected, abs=1e-8)
    assert np.all(data.s[:, 0, 1] == 0)

    code, figures, output = post("--touchstone", str(tmp_path / "stage.s2p"),
                                 environ={"SIGNOFF_DIR": str(folder)})
    assert code == 1
    assert "S12 is exactly 0" in output and not figures


def test_bilateral_stage(tmp_path):
    folder = simulate(tmp_path / "run", "stage_sp.sp", greturn="2m")
    expected = stage_matrix(greturn=2e-3)
    data = sparams.read(folder / "sp.txt")
    assert sparams.at(data, CENTRE) == pytest.approx(expected, abs=1e-8)

    code, figures, output = post("--touchstone", str(tmp_path / "stage.s2p"),
                                 environ={"SIGNOFF_DIR": str(folder)})
    assert code == 0, output
    for name, entry in [("s11_db", (0, 0)), ("s21_db", (1, 0)),
                        ("s12_db", (0, 1)), ("s22_db", (1, 1))]:
        assert figures[name] == pytest.approx(decibels(expected[entry]), abs=1e-4)

    k, mu = sparams.stability(SParameters([CENTRE], [expected]))
    centre, radius = load_circle(expected)
    assert figures["k_min"] == pytest.approx(k[0], rel=1e-5)
    assert figures["mu_min"] == pytest.approx(abs(centre) - radius, rel=1e-5)
    assert figures["k_min_ghz"] == pytest.approx(0.1)
    assert figures["mu_min_ghz"] == pytest.approx(0.1)


def test_printed_names_and_digits(tmp_path):
    folder = simulate(tmp_path / "run", "stage_sp.sp", greturn="2m")
    code, _, output = post("--touchstone", str(tmp_path / "stage.s2p"),
                           environ={"SIGNOFF_DIR": str(folder)})
    assert code == 0, output
    lines = output.splitlines()
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["s11_db", "s21_db", "s12_db", "s22_db",
                     "k_min", "k_min_ghz", "mu_min", "mu_min_ghz"]
    for line in lines:
        if line.startswith(("k_min =", "mu_min =")):
            digits = re.sub(r"[^0-9]", "", line.split(" = ")[1].split("e")[0]).lstrip("0")
            assert len(digits) <= 6
    assert lines[-1] == f"Touchstone file {tmp_path / 'stage.s2p'}"


def test_default_paths_under_signoff(tmp_path):
    run = tmp_path / "build" / "signoff" / "lna" / "spec" / "sp" / "ss_temp_0_vdd_1.32"
    simulate(run, "series_sp.sp")
    environ = {"SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "0",
               "SIGNOFF_VDD": "1.32"}
    code, figures, output = post(environ=environ, cwd=tmp_path)
    assert code == 0, output
    path = tmp_path / "build" / "touchstone" / "sp" / "ss_temp_0_vdd_1.32.s2p"
    assert path.is_file()
    network = skrf.Network(str(path))
    index = int(np.argmin(abs(network.f - CENTRE)))
    assert decibels(network.s[index, 1, 0]) == pytest.approx(figures["s21_db"], abs=1e-5)


@pytest.mark.parametrize("arguments, environ, words", [
    ((), {}, "give --data"),
    (("--data", "nowhere/sp.txt", "--touchstone", "x.s2p"), {}, "no data file"),
    (("--touchstone", "x.s2p"), {"SIGNOFF_DIR": "nowhere"}, "no data file nowhere/sp.txt"),
], ids=["nothing", "missing_data", "missing_default"])
def test_post_script_fails(tmp_path, arguments, environ, words):
    code, figures, output = post(*arguments, environ=environ, cwd=tmp_path)
    assert code == 1
    assert words in output and not figures


def test_post_script_without_touchstone_path_fails(tmp_path):
    folder = simulate(tmp_path / "run", "series_sp.sp")
    code, figures, output = post("--data", str(folder / "sp.txt"), cwd=tmp_path)
    assert code == 1
    assert "give --touchstone" in output and not figures

