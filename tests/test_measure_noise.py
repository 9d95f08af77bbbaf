# ======================================================================
# test_measure_noise.py  Noise figure with a 50 ohm source at 290 K
# ======================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from areprim import ngspice
from areprim.measure import MeasureError, noise
from areprim.measure.noise import NoiseData
from views import post_script

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "measure"
DECK      = "resistor_noise.sp"
BOLTZMANN = 1.380649e-23
T0        = 290.0
SOURCE    = 50.0
CENTRE    = 2.38e9

SOURCE_LINE = "rsource in   a    50"
LOAD_LINE   = "rload   out  0    {rsink}"
WRITE_LINE  = "wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload"


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def simulate(folder, temp=27, replace=(), **values):
    """Run the resistor deck at temp (C) with .param overrides and line edits.

    The deck is written as run.sp, the name that signoff gives it.
    """
    text = (CASES / DECK).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new, 1)
    lines = f".temp {temp}\n" + "".join(f".param {name} = {value}\n"
                                        for name, value in values.items())
    text = text.replace(".control\n", lines + ".control\n", 1)
    return ngspice.run_deck(text, DECK, folder, Path(noise.DECK_NAME).stem)


def post(*arguments, environ=None, cwd=ROOT):
    """Run the post script as signoff does; returns (exit code, figures, output)."""
    return post_script("areprim.measure.noise", *arguments, environ=environ, cwd=cwd)


def closed_form_db(temp, series, shunt):
    """NF of the source, a series resistor and a shunt resistor at the output.

    The series resistor's noise voltage lies in series with the source.
    The shunt's noise current sees the source and the series resistor, so
    at the source it reads 4 k T (Rs + R)^2 / Rp. The load adds nothing.
    """
    ratio = (temp + 273.15) / T0
    factor = 1 + ratio * (series / SOURCE + (SOURCE + series) ** 2 / (SOURCE * shunt))
    return 10 * math.log10(factor)


def referred(data, column):
    """A column's noise power referred to the input, V^2/Hz."""
    gain = data.output[0] ** 2 / data.input[0] ** 2
    return getattr(data, column)[0] ** 2 / gain


# ----------------------------------------------------------------------
# Noise figure of resistor networks
# ----------------------------------------------------------------------

NETWORKS = [(100, 1e12), (10, 200), (0, 50)]


@pytest.mark.parametrize("temp", [27, 50])
@pytest.mark.parametrize("series, shunt", NETWORKS, ids=["series", "both", "shunt"])
def test_nf_of_resistor_network(tmp_path, temp, series, shunt):
    simulate(tmp_path, temp, rseries=series or "1e-9", rshunt=shunt)
    code, figures, output = post(environ={"SIGNOFF_DIR": str(tmp_path),
                                          "SIGNOFF_TEMP": str(temp)})
    assert code == 0, output
    assert list(figures) == ["nf_db"]
    assert figures["nf_db"] == pytest.approx(closed_form_db(temp, series, shunt), abs=1e-5)


def test_nf_at_50_c_is_higher_than_at_27_c(tmp_path):
    found = {}
    for temp in (27, 50):
        simulate(tmp_path / str(temp), temp)
        found[temp] = noise.noise_figure_db(noise.read(tmp_path / str(temp) / "noise.txt"),
                                            temperature=temp)
    assert found[50] - found[27] == pytest.approx(
        closed_form_db(50, 100, 1e12) - closed_form_db(27, 100, 1e12), abs=1e-6)
    assert found[50] - found[27] > 0.1


@pytest.mark.parametrize("sink", [50, 150, "1e6"])
def test_load_noise_is_left_out(tmp_path, sink):
    simulate(tmp_path, 50, rsink=sink)
    data = noise.read(tmp_path / "noise.txt")
    assert referred(data, "load") > 0
    value = noise.noise_figure_db(data, temperature=50)
    assert value == pytest.approx(closed_form_db(50, 100, 1e12), abs=1e-5)


def test_source_noise_is_four_k_t_r(tmp_path):
    simulate(tmp_path, 50)
    data = noise.read(tmp_path / "noise.txt")
    expected = 4 * BOLTZMANN * (50 + 273.15) * SOURCE
    assert referred(data, "source") == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------
# How ngspice 45 treats a resistor's own temperature and noisy=0
# ----------------------------------------------------------------------

def source_kelvin(folder):
    data = noise.read(folder / "noise.txt")
    return referred(data, "source") / (4 * BOLTZMANN * SOURCE)


def test_ngspice_dtemp_sets_resistor_noise(tmp_path):
    simulate(tmp_path, 50, replace=[(SOURCE_LINE, SOURCE_LINE + " dtemp=-33.15")])
    assert source_kelvin(tmp_path) == pytest.approx(T0, rel=1e-6)


def test_ngspice_instance_temp_does_not_set_resistor_noise(tmp_path):
    simulate(tmp_path, 50, replace=[(SOURCE_LINE, SOURCE_LINE + " temp=16.85")])
    kelvin = source_kelvin(tmp_path)
    assert abs(kelvin - T0) > 20
    assert abs(kelvin - (50 + 273.15)) > 5


def test_ngspice_temper_expression_silences_resistor(tmp_path):
    simulate(tmp_path / "plain", 50)
    plain = noise.read(tmp_path / "plain" / "noise.txt")

    follows = (SOURCE_LINE, SOURCE_LINE + " dtemp={16.85-temper}")
    without_source = WRITE_LINE.replace("onoise_rsource", "onoise_rload")
    simulate(tmp_path / "follows", 50, replace=[follows, (WRITE_LINE, without_source)])
    text = (tmp_path / "follows" / "noise.txt").read_text().splitlines()
    output = float(text[1].split()[2])
    assert output ** 2 == pytest.approx(plain.output[0] ** 2 - plain.source[0] ** 2,
                                        rel=1e-6)

    with pytest.raises(ngspice.MeasureError, match="no such vector onoise_rsource"):
        simulate(tmp_path / "follows_file", 50, replace=[follows])


def test_source_at_its_own_temperature_fails(tmp_path):
    simulate(tmp_path, 50, replace=[(SOURCE_LINE, SOURCE_LINE + " dtemp=-33.15")])
    data = noise.read(tmp_path / "noise.txt")
    with pytest.raises(MeasureError, match="no temp or dtemp of its own"):
        noise.noise_figure_db(data, temperature=50)

    # the figure itself does not rest on the source's temperature
    assert noise.noise_figure_db(data) == pytest.approx(closed_form_db(50, 100, 1e12),
                                                        abs=1e-5)


@pytest.mark.parametrize("ohms", [75, 25, 50.1])
def test_source_other_than_50_ohm_fails(tmp_path, ohms):
    simulate(tmp_path, 27, replace=[(SOURCE_LINE, f"rsource in   a    {ohms}")])
    data = noise.read(tmp_path / "noise.txt")
    with pytest.raises(MeasureError, match="times that of 50 ohm at 27 C"):
        noise.noise_figure_db(data, temperature=27)


def test_source_just_inside_tolerance_passes(tmp_path):
    simulate(tmp_path, 27, replace=[(SOURCE_LINE, "rsource in   a    50.004")])
    data = noise.read(tmp_path / "noise.txt")
    assert noise.noise_figure_db(data, temperature=27) > 0


def test_wrong_circuit_temperature_fails(tmp_path):
    simulate(tmp_path, 50)
    data = noise.read(tmp_path / "noise.txt")
    with pytest.raises(MeasureError, match="at 27 C"):
        noise.noise_figure_db(data, temperature=27)


def test_ngspice_noisy_zero_silences_a_resistor(tmp_path):
    simulate(tmp_path / "noisy", 50)
    noisy = noise.read(tmp_path / "noisy" / "noise.txt")

    silent_write = WRITE_LINE.replace("onoise_rload", "onoise_rsource")
    simulate(tmp_path / "silent", 50, replace=[(LOAD_LINE, LOAD_LINE + " noisy=0"),
                                               (WRITE_LINE, silent_write)])
    text = (tmp_path / "silent" / "noise.txt").read_text().splitlines()
    silent_output = float(text[1].split()[2])
    assert silent_output ** 2 == pytest.approx(noisy.output[0] ** 2 - noisy.load[0] ** 2,
                                               rel=1e-6)

    # a silenced load has no noise vector, so the bench's file can't be written
    with pytest.raises(ngspice.MeasureError, match="no such vector onoise_rload"):
        simulate(tmp_path / "silent_file", 50, replace=[(LOAD_LINE, LOAD_LINE + " noisy=0")])


# ----------------------------------------------------------------------
# Files and records that must fail
# ----------------------------------------------------------------------

HEADER = " frequency inoise_spectrum onoise_spectrum onoise_rsource onoise_rload"
ROW    = " 2.38000000e+09  2.22998203e-09  1.11499101e-09  4.55193175e-10  7.88417706e-10"


def test_good_file_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(f"{HEADER}\n{ROW}\n")
    data = noise.read(path)
    assert data.frequency.tolist() == [CENTRE]
    assert data.load.tolist() == [7.88417706e-10]
    assert noise.noise_figure_db(data, temperature=27) == pytest.approx(
        closed_form_db(27, 100, 1e12), abs=1e-5)


GARBLED = {
    "empty":        ("", "is empty"),
    "header_only":  (f"{HEADER}\n", "header and no data"),
    "no_load":      (HEADER.replace(" onoise_rload", "") + "\n"
                     + ROW.rsplit(None, 1)[0] + "\n", "header .* is not"),
    "swapped":      (HEADER.replace("inoise_spectrum onoise_spectrum",
                                    "onoise_spectrum inoise_spectrum") + f"\n{ROW}\n",
                     "header .* is not"),
    "squared":      (HEADER.replace("onoise_spectrum", "onoise_spectrum^2") + f"\n{ROW}\n",
                     "header .* is not"),
    "nan":          (f"{HEADER}\n" + ROW.replace("1.11499101e-09", "nan") + "\n",
                     "'nan' is not a finite number"),
    "letters":      (f"{HEADER}\n" + ROW.replace("1.11499101e-09", "1.1e-09V") + "\n",
                     "'1.1e-09V' is not a finite number"),
    "short_row":    (f"{HEADER}\n" + ROW.rsplit(None, 1)[0] + "\n", "4 columns, not 5"),
    "negative":     (f"{HEADER}\n" + ROW.replace(" 7.88", "-7.88") + "\n",
                     "load density is negative"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(tmp_path, name):
    text, words = GARBLED[name]
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        noise.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data file .*onoise_rsource onoise_rload"):
        noise.read(tmp_path / "noise.txt")


@pytest.mark.parametrize("frequency", [2.39e9, CENTRE * (1 + 2e-6)])
def test_no_point_at_centre_fails(tmp_path, frequency):
    data = NoiseData([frequency], [2.2e-9], [1.1e-9], [4.5e-10], [7.9e-10])
    with pytest.raises(MeasureError, match="no point at 2.38e\\+09 Hz"):
        noise.noise_figure_db(data)


def test_negative_own_noise_fails():
    # a source and load that together exceed the total
    data = NoiseData([CENTRE], [1e-9], [1e-9], [0.8e-9], [0.7e-9])
    with pytest.raises(MeasureError, match="own noise is negative"):
        noise.noise_figure_db(data)


@pytest.mark.parametrize("values, words", [
    (([CENTRE], [1e-9], [1e-9], [0.0], [0.0]), "rsource adds no noise"),
    (([CENTRE], [0.0], [1e-9], [1e-10], [0.0]), "no noise at"),
], ids=["silent_source", "no_input_noise"])
def test_silent_noise_fails(values, words):
    with pytest.raises(MeasureError, match=words):
        noise.noise_figure_db(NoiseData(*values))


def test_bad_record_fails():
    with pytest.raises(MeasureError, match="shape"):
        NoiseData([CENTRE, 2.4e9], [1e-9], [1e-9], [1e-9], [1e-9])
    with pytest.raises(MeasureError, match="not a finite number"):
        NoiseData([CENTRE], [np.nan], [1e-9], [1e-9], [1e-9])


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments, environ, words", [
    ((), {}, "give --data"),
    (("--temp", "27"), {"SIGNOFF_DIR": "nowhere"}, "no data file nowhere/noise.txt"),
], ids=["nothing", "missing_default"])
def test_post_script_without_data_fails(tmp_path, arguments, environ, words):
    code, figures, output = post(*arguments, environ=environ, cwd=tmp_path)
    assert code == 1
    assert words in output and not figures


@pytest.mark.parametrize("arguments, environ, words", [
    ((), {}, "no circuit temperature"),
    ((), {"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP 'hot' is not a temperature"),
    (("--temp", "nan"), {}, "--temp 'nan' is not a temperature"),
    (("--temp", "-300"), {}, "--temp '-300' is not a temperature"),
], ids=["none", "garbled_environment", "nan", "below_absolute_zero"])
def test_post_script_without_temperature_fails(tmp_path, arguments, environ, words):
    simulate(tmp_path, 27)
    code, figures, output = post("--data", str(tmp_path / "noise.txt"),
                                 "--deck", str(tmp_path / "run.sp"), *arguments,
                                 environ=environ)
    assert code == 1
    assert words in output and not figures


def test_post_script_temperature_option_overrides_environment(tmp_path):
    simulate(tmp_path, 50)
    code, figures, output = post("--data", str(tmp_path / "noise.txt"),
                                 "--deck", str(tmp_path / "run.sp"), "--temp", "50",
                                 environ={"SIGNOFF_TEMP": "27"})
    assert code == 0, output
    assert figures["nf_db"] == pytest.approx(closed_form_db(50, 100, 1e12), abs=1e-5)


# ----------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------

VSOURCE_LINE = "vsource in   0    dc 0 ac 1"
NOISE_LINE   = "noise v(out) vsource lin 1 2.38e9 2.38e9 1"
DOT_NOISE    = ".noise v(out) vsource lin 1 2.38e9 2.38e9 1"


def edited_deck(folder, replace=()):
    """The resistor deck with line edits, written to folder as bench.sp."""
    text = (CASES / DECK).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / "bench.sp"
    path.write_text(text)
    return path


def port_nf_db(temp):
    """NF that the code reads when a noiseless 50 ohm port lies before rsource.

    The shunt's noise current sees both 50 ohm at the source, so it reads
    4 k T (100 ohm)^2 / 50 ohm there.
    """
    return 10 * math.log10(1 + (temp + 273.15) / T0 * 100 ** 2 / (SOURCE * 50))


@pytest.mark.parametrize("path", [
    CASES / DECK, CASES / "signoff_noise.sp", ROOT / "benches" / "pad.sp",
], ids=["resistor_noise", "signoff_noise", "pad_bench"])
def test_good_deck_passes(path):
    noise.check_deck(path)


PASSING = {
    "upper_case":        [(VSOURCE_LINE, "VSource IN 0 DC 0 AC 1"),
                          (SOURCE_LINE, "RSOURCE In a 50")],
    "continued":         [(VSOURCE_LINE, "vsource in 0\n+ dc 0\n* between\n+ ac 1")],
    "comment_lines":     [(VSOURCE_LINE, VSOURCE_LINE + "\n* vsource in 0 portnum 1\n"
                           "  * rload out 0 50")],
    "comment_noise":     [(NOISE_LINE, NOISE_LINE + "\n* noise v(out) vsource lin 1 1e9 1e9 1")],
    "rsource_reversed":  [(SOURCE_LINE, "rsource a    in   50")],
    "dot_noise":         [(NOISE_LINE, "run"), (".control\n", DOT_NOISE + "\n.control\n")],
    "subcircuit_rload":  [(".control\n", ".subckt part a b\nrload a b 50\n"
                           "vsource a b dc 0\n.ends\n.control\n")],
    "after_end":         [(".end\n", ".end\nrload out 0 50\n" + NOISE_LINE + "\n")],
    "title_line":        [("Noise of a series", "vsource in 0 portnum 1 noise of a series")],
    "port_elsewhere":    [(VSOURCE_LINE, VSOURCE_LINE + "\nvport p 0 dc 0 ac 0 portnum 1 z0 50\n"
                           "rport p 0 50")],
}


@pytest.mark.parametrize("name", PASSING)
def test_deck_variant_passes(tmp_path, name):
    noise.check_deck(edited_deck(tmp_path, PASSING[name]))


FAILING = {
    "port":              ([(VSOURCE_LINE, VSOURCE_LINE + " portnum 1 z0 50")], "port source"),
    "port_continued":    ([(VSOURCE_LINE, VSOURCE_LINE + "\n+ portnum 1")], "port source"),
    "port_upper_equals": ([(VSOURCE_LINE, "VSOURCE in 0 dc 0 ac 1 PORTNUM=1")],
                          "port source"),
    "no_vsource":        ([(VSOURCE_LINE, "vinput  in   0    dc 0 ac 1")],
                          "0 element lines named vsource"),
    "two_vsource":       ([(VSOURCE_LINE, VSOURCE_LINE + "\nVSOURCE in 0 dc 0 ac 1")],
                          "2 element lines named vsource"),
    "vsource_one_node":  ([(VSOURCE_LINE, "vsource in")], "vsource has no two nodes"),
    "ground_positive":   ([(VSOURCE_LINE, "vsource 0    in   dc 0 ac 1"),
                           (SOURCE_LINE, "rsource 0    a    50")],
                          "positive node is ground"),
    "rsource_at_output": ([(SOURCE_LINE, "rsource out  0    50")],
                          "rsource does not lie on vsource's positive node in"),
    "rsource_negative":  ([(SOURCE_LINE, "rsource 0    a    50")],
                          "rsource does not lie on vsource's positive node in"),
    "no_rsource":        ([(SOURCE_LINE, "rsrc    in   a    50")],
                          "0 element lines named rsource"),
    "two_rsource":       ([(SOURCE_LINE, SOURCE_LINE + "\nrsource in a 50")],
                          "2 element lines named rsource"),
    "no_rload":          ([(LOAD_LINE, "")], "0 element lines named rload"),
    "two_rload":         ([(LOAD_LINE, LOAD_LINE + "\nrload out 0 1e6")],
                          "2 element lines named rload"),
    "no_noise":          ([(NOISE_LINE, "ac lin 1 2.38e9 2.38e9")],
                          "runs 0 noise analyses"),
    "noise_twice":       ([(NOISE_LINE, NOISE_LINE + "\n" + NOISE_LINE)],
                          "runs 2 noise analyses"),
    "dot_and_command":   ([(".control\n", DOT_NOISE + "\n.control\n")],
                          "runs 2 noise analyses"),
    "dot_run_twice":     ([(NOISE_LINE, "run\nrun"), (".control\n", DOT_NOISE + "\n.control\n")],
                          "runs 2 noise analyses"),
    "loop":              ([(NOISE_LINE, "repeat 1\n" + NOISE_LINE + "\nend")],
                          "may not use repeat"),
    "other_input":       ([(NOISE_LINE, NOISE_LINE.replace("vsource", "vother"))],
                          "takes its input at vother, not at vsource"),
    "garbled_noise":     ([(NOISE_LINE, NOISE_LINE.replace("v(out)", "out"))],
                          "can't read the noise analysis"),
    "lone_continuation": ([(".param rseries = 100", "+ rseries = 100")],
                          "continuation line with no line before it"),
    "no_endc":           ([(".endc\n", "")], "a .control block with no .endc"),
    "stray_endc":        ([(".end\n", ".endc\n.end\n")], ".endc with no .control"),
    "stray_ends":        ([(".control\n", ".ends\n.control\n")], ".ends with no .subckt"),
    "open_subckt":       ([(".control\n", ".subckt part a b\n.control\n")],
                          ".control inside a block"),
}


@pytest.mark.parametrize("name", FAILING)
def test_deck_variant_fails(tmp_path, name):
    replace, words = FAILING[name]
    with pytest.raises(MeasureError, match=re.escape(words)):
        noise.check_deck(edited_deck(tmp_path, replace))


@pytest.mark.parametrize("content, words", [
    (None, "no bench deck"),
    ("", "0 element lines named vsource"),
    (b"\xff\xfe\x00garbled", "can't read"),
], ids=["missing", "empty", "not_text"])
def test_unreadable_deck_fails(tmp_path, content, words):
    path = tmp_path / "bench.sp"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError, match=words):
        noise.check_deck(path)


def test_deck_that_is_a_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        noise.check_deck(tmp_path)


# ----------------------------------------------------------------------
# Post script on the deck it measures
# ----------------------------------------------------------------------

def test_port_source_deck_fails(tmp_path):
    ngspice.run_deck((CASES / "port.sp").read_text(), "port.sp", tmp_path, "port")

    # the code alone reads the wrong figure and passes the rsource check
    data = noise.read(tmp_path / "noise.txt")
    assert noise.noise_figure_db(data, temperature=50) == pytest.approx(port_nf_db(50),
                                                                         abs=1e-4)

    code, figures, output = post("--data", str(tmp_path / "noise.txt"),
                                 "--deck", str(tmp_path / "port.sp"), "--temp", "50")
    assert code == 1
    assert "vsource is a port source (portnum)" in output and not figures


def test_port_deck_with_a_plain_source_passes(tmp_path):
    text = (CASES / "port.sp").read_text().replace(" portnum 1 z0 50", "")
    ngspice.run_deck(text, "port.sp", tmp_path, "plain")
    code, figures, output = post("--data", str(tmp_path / "noise.txt"),
                                 "--deck", str(tmp_path / "plain.sp"), "--temp", "50")
    assert code == 0, output
    assert figures["nf_db"] == pytest.approx(closed_form_db(50, 0, 50), abs=1e-5)


def test_deck_with_two_noise_runs_fails(tmp_path):
    ngspice.run_deck((CASES / "twice.sp").read_text(), "twice.sp", tmp_path, "twice")

    # noise1 and noise2 give different figures, and the file can't tell which
    first = noise.noise_figure_db(noise.read(tmp_path / "noise.txt"), temperature=50)
    second = noise.noise_figure_db(noise.read(tmp_path / "noise2.txt"), temperature=50)
    assert first == pytest.approx(closed_form_db(50, 0, 50), abs=1e-5)
    assert second == pytest.approx(closed_form_db(50, 0, 500), abs=1e-5)

    code, figures, output = post("--data", str(tmp_path / "noise.txt"),
                                 "--deck", str(tmp_path / "twice.sp"), "--temp", "50")
    assert code == 1
    assert "runs 2 noise analyses" in output and not figures


@pytest.mark.parametrize("name", ["rsource_at_output", "no_rload", "two_vsource",
                                  "noise_twice"])
def test_post_script_on_a_bad_deck_fails(tmp_path, name):
    simulate(tmp_path, 27)
    replace, words = FAILING[name]
    deck = edited_deck(tmp_path, replace)
    code, figures, output = post("--data", str(tmp_path / "noise.txt"),
                                 "--deck", str(deck), "--temp", "27")
    assert code == 1
    assert words in output and not figures


@pytest.mark.parametrize("arguments, environ, words", [
    (("--deck", "nowhere.sp"), {}, "no bench deck nowhere.sp"),
    ((), {}, "no bench deck: give --deck"),
], ids=["missing_file", "not_given"])
def test_post_script_without_deck_fails(tmp_path, arguments, environ, words):
    simulate(tmp_path, 27)
    code, figures, output = post("--data", str(tmp_path / "noise.txt"), "--temp", "27",
                                 *arguments, environ=environ, cwd=tmp_path)
    assert code == 1
    assert words in output and not figures


def test_post_script_without_run_deck_under_signoff_fails(tmp_path):
    simulate(tmp_path, 27)
    (tmp_path / "run.sp").unlink()
    code, figures, output = post(environ={"SIGNOFF_DIR": str(tmp_path),
                                          "SIGNOFF_TEMP": "27"})
    assert code == 1
    assert f"no bench deck {tmp_path / 'run.sp'}" in output and not figures
