# ======================================================================
# test_measure_signoff.py  Post scripts run by signoff on ideal networks
# ======================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/measure/signoff_check.toml"
CENTRE = 2.38e9

SERIES_DB = 20 * math.log10(100 / 200)


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def simulate(bench, corner):
    """signoff sim of one bench at one corner; returns (exit code, figures, output)."""
    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    done = subprocess.run([program, "sim", CONFIG, bench, "--schematic", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    line = re.search(rf"^{bench} {corner}: (.*)$", output, re.M)
    assert line, output
    figures = {name: float(number) for name, number in
               re.findall(r"(\w+)=([-+0-9.eE]+)", line.group(1))}
    return done.returncode, figures, output


def nf_db(temp, series=100):
    return 10 * math.log10(1 + (temp + 273.15) / 290 * series / 50)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_sparams_post_under_signoff():
    touchstone = ROOT / "build" / "touchstone" / "measure_sp" / "ss_temp_0_vdd_1.08.s2p"
    touchstone.unlink(missing_ok=True)
    code, figures, output = simulate("measure_sp", "ss")
    assert code == 0, output
    assert sorted(figures) == sorted(["s11_db", "s21_db", "s12_db", "s22_db", "k_min",
                                      "k_min_ghz", "mu_min", "mu_min_ghz"])
    for name in ("s11_db", "s21_db", "s12_db", "s22_db"):
        assert figures[name] == pytest.approx(SERIES_DB, abs=1e-4)
    assert figures["k_min"] == pytest.approx(1, abs=1e-6)

    network = skrf.Network(str(touchstone))
    index = int(np.argmin(abs(network.f - CENTRE)))
    assert 20 * np.log10(abs(network.s[index, 1, 0])) == pytest.approx(SERIES_DB, abs=1e-6)


@pytest.mark.parametrize("corner, temp", [("ss", 0), ("ff", 50)])
def test_noise_post_under_signoff(corner, temp):
    code, figures, output = simulate("measure_noise", corner)
    assert code == 0, output
    assert figures["nf_db"] == pytest.approx(nf_db(temp), abs=1e-3)


def test_failing_post_voids_the_run():
    code, figures, output = simulate("measure_short", "tt")
    assert code != 0
    assert "the post of bench measure_short exited with 1" in output
    assert "ends at 9.94e+09 Hz" in output
    assert not figures


def test_port_source_deck_voids_the_run():
    """The noise post finds the deck that signoff ran in $SIGNOFF_DIR/run.sp."""
    code, figures, output = simulate("measure_port", "tt")
    assert code != 0
    assert "the post of bench measure_port exited with 1" in output
    assert "run.sp:16: vsource is a port source (portnum)" in output
    assert not figures
