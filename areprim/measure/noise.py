# ======================================================================
# noise.py               Noise figure of a bench with a 50 ohm source
# ======================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from areprim.measure import MeasureError, columns
from areprim.measure.sparams import CENTRE

# ----------------------------------------------------------------------
# File and constants
# ----------------------------------------------------------------------

HEADER  = ("frequency", "inoise_spectrum", "onoise_spectrum",
           "onoise_rsource", "onoise_rload")
COMMAND = ("'noise v(out) vsource lin 1 2.38e9 2.38e9 1', 'setplot noise1', "
           "'set wr_singlescale', 'set wr_vecnames' and 'wrdata noise.txt "
           "inoise_spectrum onoise_spectrum onoise_rsource onoise_rload'")

BOLTZMANN   = 1.380649e-23
T0          = 290.0
ZERO_C      = 273.15
SOURCE_OHM  = 50.0
DATA_NAME   = "noise.txt"

# The source resistor's noise must equal 4 k T R of 50 ohm at the
# circuit's temperature to this fraction, and the circuit's own noise
# may fall below zero by this fraction of the source's noise at T0.
SOURCE_TOLERANCE   = 1e-4
NEGATIVE_TOLERANCE = 1e-6


# ----------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class NoiseData:
    """Noise densities in V/sqrt(Hz) from ngspice's noise1 plot."""

    frequency: np.ndarray
    input:     np.ndarray
    output:    np.ndarray
    source:    np.ndarray
    load:      np.ndarray

    def __post_init__(self):
        frequency = np.array(self.frequency, dtype=float)
        columns.sweep(frequency, "noise data")
        for name in ("frequency", "input", "output", "source", "load"):
            values = np.array(getattr(self, name), dtype=float)
            if values.shape != frequency.shape:
                raise MeasureError(f"noise {name} of shape {values.shape} for "
                                   f"{frequency.size} frequencies")
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"a noise {name} density is not a finite number")
            if name != "frequency" and np.any(values < 0):
                raise MeasureError(f"a noise {name} density is negative")
            values.setflags(write=False)
            object.__setattr__(self, name, values)


def read(path):
    table = columns.read(path, HEADER, COMMAND)
    return NoiseData(*table.T)


# ----------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------

def noise_figure_db(data, frequency=CENTRE, temperature=None, source_ohm=SOURCE_OHM):
    """NF in dB at frequency, with the source's noise taken at T0.

    The source and load resistors' own noise is taken out and replaced by
    4 k T0 R of the source. Where temperature (the circuit's, in C) is
    given, the source's noise must be that of source_ohm there.
    """
    index = columns.point(data.frequency, frequency)
    total  = data.input[index] ** 2
    output = data.output[index] ** 2
    if total <= 0 or output <= 0:
        raise MeasureError(f"no noise at {data.frequency[index]:.9g} Hz")

    # input-referred shares of each resistor
    gain   = output / total
    source = data.source[index] ** 2 / gain
    load   = data.load[index] ** 2 / gain
    if source <= 0:
        raise MeasureError("the source resistor rsource adds no noise")

    if temperature is not None:
        kelvin = temperature + ZERO_C
        expected = 4 * BOLTZMANN * kelvin * source_ohm
        if abs(source / expected - 1) > SOURCE_TOLERANCE:
            raise MeasureError(
                f"rsource's noise is {source / expected:.6g} times that of {source_ohm:g} "
                f"ohm at {temperature:g} C: the source must be {source_ohm:g} ohm at the "
                "circuit's temperature, with no temp or dtemp of its own")

    reference = 4 * BOLTZMANN * T0 * source_ohm
    added = total - source - load
    if added < -NEGATIVE_TOLERANCE * reference:
        raise MeasureError(f"the circuit's own noise is negative ({added:.3g} V^2/Hz "
                           "at the input)")
    return 10 * math.log10(1 + added / reference)


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def circuit_temperature(given, environ):
    """The temperature in C from --temp, else from SIGNOFF_TEMP."""
    if given is not None:
        name, text = "--temp", given
    else:
        name, text = "SIGNOFF_TEMP", environ.get("SIGNOFF_TEMP")
    if not text:
        raise MeasureError("no circuit temperature: give --temp, or run under "
                           "signoff, which sets SIGNOFF_TEMP")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} {text!r} is not a temperature") from None
    if not (math.isfinite(value) and value > -ZERO_C):
        raise MeasureError(f"{name} {text!r} is not a temperature")
    return value


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m areprim.measure.noise",
        description="Print the noise figure of a bench with a 50 ohm source at 290 K.")
    parser.add_argument("--data", type=Path, help=f"wrdata file (default $SIGNOFF_DIR/{DATA_NAME})")
    parser.add_argument("--temp",
                        help="circuit temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    try:
        data = read(args.data or columns.run_file(environ, DATA_NAME))
        value = noise_figure_db(data, temperature=circuit_temperature(args.temp, environ))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
