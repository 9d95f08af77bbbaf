# ======================================================================
# pad.py                 Noise figure of a resistive pad against loss
# ======================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from areprim.measure import MeasureError, columns, noise, sparams

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

TOLERANCE_DB = 0.05
T0           = noise.T0
ZERO_C       = noise.ZERO_C
CENTRE       = sparams.CENTRE


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PadCheck:
    """A pad's NF held against the NF that its loss gives at a temperature."""

    loss_db:        float
    nf_db:          float
    temperature:    float
    nf_expected_db: float
    tolerance_db:   float = TOLERANCE_DB

    @property
    def nf_error_db(self):
        return self.nf_db - self.nf_expected_db

    @property
    def passed(self):
        return abs(self.nf_error_db) <= self.tolerance_db

    @property
    def verdict(self):
        return "pass" if self.passed else "fail"

    def figures(self):
        return {
            "loss_db":        self.loss_db,
            "nf_db":          self.nf_db,
            "nf_expected_db": self.nf_expected_db,
            "nf_error_db":    self.nf_error_db,
        }


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasureError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not a finite number")
    return value


def _kelvin(temperature):
    kelvin = _number(temperature, "temperature") + ZERO_C
    if kelvin <= 0:
        raise MeasureError(f"temperature {temperature} C is not above absolute zero")
    return kelvin


def expected_nf_db(loss_db, temperature):
    """NF of a matched pad of loss_db held at temperature (C), source at T0."""
    loss_db = _number(loss_db, "loss_db")
    if loss_db <= 0:
        raise MeasureError(f"loss_db = {loss_db}: a pad has a loss above 0 dB")
    loss = 10 ** (loss_db / 10)
    return 10 * math.log10(1 + (loss - 1) * _kelvin(temperature) / T0)


def check(nf_db, loss_db, temperature, tolerance_db=TOLERANCE_DB):
    """Hold nf_db to the NF that loss_db gives at temperature (C).

    The check passes when the two lie within tolerance_db of each other;
    an input that is no usable number raises MeasureError.
    """
    nf_db = _number(nf_db, "nf_db")
    if nf_db < 0:
        raise MeasureError(f"nf_db = {nf_db}: a noise figure is never below 0 dB")
    tolerance_db = _number(tolerance_db, "tolerance_db")
    if tolerance_db <= 0:
        raise MeasureError(f"tolerance_db = {tolerance_db} must be above 0 dB")
    expected = expected_nf_db(loss_db, temperature)
    return PadCheck(loss_db=float(loss_db), nf_db=nf_db, temperature=float(temperature),
                    nf_expected_db=expected, tolerance_db=tolerance_db)


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def match_db(data, frequency=CENTRE):
    """S11 and S22 in dB at frequency."""
    matrix = sparams.at(data, frequency)
    return {"s11_db": sparams.decibels(matrix[0, 0], "S11"),
            "s22_db": sparams.decibels(matrix[1, 1], "S22")}


def loss_db(data, frequency=CENTRE):
    """Minus S21 in dB at frequency."""
    return -sparams.decibels(sparams.at(data, frequency)[1, 0], "S21")


def measure(sp_data, noise_data, temperature, frequency=CENTRE):
    """The check of a pad's bench output: its loss, and NF at temperature (C)."""
    nf_db = noise.noise_figure_db(noise_data, frequency, temperature=temperature)
    return check(nf_db, loss_db(sp_data, frequency), temperature)


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m areprim.measure.pad",
        description="Print a pad's loss and NF, and hold the NF to the loss.")
    parser.add_argument("--sp", type=Path,
                        help=f"S-parameter file (default $SIGNOFF_DIR/{sparams.DATA_NAME})")
    parser.add_argument("--noise", type=Path,
                        help=f"noise file (default $SIGNOFF_DIR/{noise.DATA_NAME})")
    parser.add_argument("--deck", type=Path,
                        help=f"bench deck (default $SIGNOFF_DIR/{noise.DECK_NAME})")
    parser.add_argument("--temp", help="circuit temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    try:
        sp_data = sparams.read(args.sp or columns.run_file(environ, sparams.DATA_NAME))
        noise_data = noise.read(args.noise or columns.run_file(environ, noise.DATA_NAME))
        temperature = noise.circuit_temperature(args.temp, environ)
        noise.check_deck(noise.deck_file(args.deck, environ))
        result = measure(sp_data, noise_data, temperature)
        values = {**result.figures(), **match_db(sp_data)}
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # A failed check exits non-zero, so that the bench's run fails with it.
    print(f"NF check at {temperature:g} C: {result.verdict}, NF error "
          f"{result.nf_error_db:+.3g} dB, limit {result.tolerance_db:g} dB")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
