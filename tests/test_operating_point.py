# ======================================================================
# test_operating_point.py  Rail check of a bench's operating point
# ======================================================================

from pathlib import Path

import pytest

from areprim import ngspice
from areprim.measure import MeasureError, operating_point
from areprim.measure.operating_point import MARGIN_V, Vector
from views import post_script

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2

DIVIDER = """Divider with a device-internal stand-in
vdd top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.control
op
set filetype=ascii
write op.raw
.endc
.end
"""


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def raw_text(vectors, plot="Operating Point", points=1):
    """An ngspice ASCII raw file of (name, kind, value) vectors."""
    lines = ["Title: * written by test_operating_point",
             "Date: Thu Dec 24 00:00:00  2026",
             f"Plotname: {plot}",
             "Flags: real",
             f"No. Variables: {len(vectors)}",
             f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for index, (_, _, value) in enumerate(vectors):
        prefix = " 0" if index == 0 else ""
        lines.append(f"{prefix}\t{value}")
    return "\n".join(lines) + "\n"


def nets(**values):
    return [(f"v({name})", "voltage", value) for name, value in values.items()]


def written(tmp_path, vectors, **options):
    path = tmp_path / "op.raw"
    path.write_text(raw_text(vectors, **options))
    return path


# ----------------------------------------------------------------------
# ngspice's own file
# ----------------------------------------------------------------------

def test_divider_from_ngspice_passes(tmp_path):
    ngspice.run_deck(DIVIDER.replace("{vdd}", "1.2"), "divider", tmp_path, "run")
    vectors = operating_point.read(tmp_path / "op.raw")
    by_name = {vector.name: vector for vector in vectors}
    assert by_name["v(mid)"].value == pytest.approx(0.6, abs=1e-9)
    assert by_name["i(vdd)"].kind == "current"
    result = operating_point.verify(tmp_path / "op.raw", VDD)
    assert result.nets == 2 and result.excess == 0


def test_divider_above_the_given_supply_fails(tmp_path):
    ngspice.run_deck(DIVIDER.replace("{vdd}", "1.25"), "divider", tmp_path, "run")
    with pytest.raises(MeasureError, match="net top at 1.25 V"):
        operating_point.verify(tmp_path / "op.raw", VDD)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, passed", [
    (VDD + MARGIN_V - 1e-6, True),
    (VDD + MARGIN_V + 1e-6, False),
    (-MARGIN_V + 1e-6,      True),
    (-MARGIN_V - 1e-6,      False),
])
def test_just_inside_and_just_past_the_margin(value, passed):
    vectors = [Vector("v(a)", "voltage", 0.5), Vector("v(b)", "voltage", value)]
    result = operating_point.check_rails(vectors, VDD)
    assert result.passed is passed
    assert result.worst == "b"


@pytest.mark.parametrize("first, second", [(-2.0, 5.0), (5.0, -2.0)])
def test_farthest_net_is_reported_in_either_order(first, second):
    vectors = [Vector("v(low)" if first < 0 else "v(high)", "voltage", first),
               Vector("v(low)" if second < 0 else "v(high)", "voltage", second)]
    result = operating_point.check_rails(vectors, VDD)
    assert result.worst == "high"
    assert result.excess == pytest.approx(5.0 - VDD)


@pytest.mark.parametrize("first, second", [(-3.0, -1.0), (-1.0, -3.0)])
def test_farthest_below_ground_in_either_order(first, second):
    vectors = [Vector(f"v(n{abs(first):g})", "voltage", first),
               Vector(f"v(n{abs(second):g})", "voltage", second)]
    assert operating_point.check_rails(vectors, VDD).worst == "n3"


def test_device_unknowns_and_currents_are_not_nets():
    vectors = [Vector("v(a)", "voltage", 0.6),
               Vector("v(n.xm1.nsg13_lv_nmos#flow(b))", "voltage", -50.0),
               Vector("i(vdd)", "current", -3.0)]
    result = operating_point.check_rails(vectors, VDD)
    assert result.passed and result.nets == 1


def test_cascode_gate_of_the_kept_sample_fails():
    vectors = [Vector("v(vdd)", "voltage", 1.32),
               Vector("v(xdut.casgate)", "voltage", -1.347146844976691e14)]
    result = operating_point.check_rails(vectors, 1.32)
    assert not result.passed and result.worst == "xdut.casgate"


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no operating-point file"):
        operating_point.read(tmp_path / "op.raw")


def test_garbled_value_fails(tmp_path):
    path = written(tmp_path, nets(a=0.5))
    path.write_text(path.read_text().replace("0.5", "0.5x"))
    with pytest.raises(MeasureError, match="not a number"):
        operating_point.read(path)


def test_value_missing_fails(tmp_path):
    path = written(tmp_path, nets(a=0.5, b=0.6))
    path.write_text(path.read_text().rsplit("\t0.6", 1)[0])
    with pytest.raises(MeasureError, match="1 values for 2 variables"):
        operating_point.read(path)


def test_variable_count_unlike_its_list_fails(tmp_path):
    path = written(tmp_path, nets(a=0.5, b=0.6))
    path.write_text(path.read_text().replace("No. Variables: 2", "No. Variables: 3"))
    with pytest.raises(MeasureError, match="2 variables listed, not 3"):
        operating_point.read(path)


def test_sweep_instead_of_operating_point_fails(tmp_path):
    path = written(tmp_path, nets(a=0.5), plot="AC Analysis")
    with pytest.raises(MeasureError, match="not 'Operating Point'"):
        operating_point.read(path)


def test_two_points_fail(tmp_path):
    with pytest.raises(MeasureError, match="2 points"):
        operating_point.read(written(tmp_path, nets(a=0.5), points=2))


def test_no_values_section_fails(tmp_path):
    path = written(tmp_path, nets(a=0.5))
    path.write_text(path.read_text().split("Values:")[0])
    with pytest.raises(MeasureError, match="Variables or Values"):
        operating_point.read(path)


def test_infinite_value_fails(tmp_path):
    path = written(tmp_path, nets(a=0.5))
    path.write_text(path.read_text().replace("0.5", "1e999"))
    with pytest.raises(MeasureError, match="not finite"):
        operating_point.read(path)


def test_no_net_fails():
    with pytest.raises(MeasureError, match="no circuit net"):
        operating_point.check_rails([Vector("i(vdd)", "current", 0.0)], VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan"), "1.2"])
def test_supply_that_is_no_voltage_fails(vdd):
    with pytest.raises(MeasureError, match="not a positive voltage"):
        operating_point.check_rails([Vector("v(a)", "voltage", 0.5)], vdd)


@pytest.mark.parametrize("environ, given, message", [
    ({},                       None,  "no supply voltage"),
    ({"SIGNOFF_VDD": "abc"},   None,  "not a voltage"),
    ({"SIGNOFF_VDD": "0"},     None,  "not a positive voltage"),
    ({"SIGNOFF_VDD": "1.2"},   "x",   "--vdd 'x' is not a voltage"),
])
def test_missing_or_garbled_supply_fails(environ, given, message):
    with pytest.raises(MeasureError, match=message):
        operating_point.supply(given, environ)


# ----------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------

def run_folder(tmp_path, value):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "op.raw").write_text(raw_text(nets(vdd=VDD, a=value)))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}


def test_post_script_passes_inside_the_rails(tmp_path):
    code, _, output = post_script("areprim.measure.operating_point",
                                  environ=run_folder(tmp_path, 0.6))
    assert code == 0, output
    assert "2 nets" in output


def test_post_script_fails_outside_the_rails(tmp_path):
    code, _, output = post_script("areprim.measure.operating_point",
                                  environ=run_folder(tmp_path, 1.3))
    assert code == 1 and "nonphysical operating point" in output


def test_post_script_without_its_file_fails(tmp_path):
    environ = run_folder(tmp_path, 0.6)
    (Path(environ["SIGNOFF_DIR"]) / "op.raw").unlink()
    code, _, output = post_script("areprim.measure.operating_point", environ=environ)
    assert code == 1 and "no operating-point file" in output


@pytest.mark.parametrize("module", ["areprim.measure.sparams", "areprim.measure.noise"])
def test_figure_scripts_give_no_figure_outside_the_rails(tmp_path, module):
    code, figures, output = post_script(module, "--op", environ=run_folder(tmp_path, -0.5))
    assert code == 1 and figures == {}
    assert "net a at -0.5 V" in output


@pytest.mark.parametrize("module", ["areprim.measure.sparams", "areprim.measure.noise"])
def test_figure_scripts_fail_without_the_operating_point_asked(tmp_path, module):
    environ = run_folder(tmp_path, 0.6)
    (Path(environ["SIGNOFF_DIR"]) / "op.raw").unlink()
    code, figures, output = post_script(module, "--op", environ=environ)
    assert code == 1 and figures == {}
    assert "no operating-point file" in output


def test_post_script_outside_signoff_takes_its_file_and_supply(tmp_path):
    path = written(tmp_path, nets(a=1.25))
    code, _, output = post_script("areprim.measure.operating_point",
                                  "--op", str(path), "--vdd", "1.32")
    assert code == 0, output
    code, _, output = post_script("areprim.measure.operating_point",
                                  "--op", str(path), "--vdd", "1.2")
    assert code == 1 and "net a at 1.25 V" in output
