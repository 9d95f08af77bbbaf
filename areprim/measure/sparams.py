# ======================================================================
# sparams.py             S-parameter figures of a two-port bench
# ======================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from areprim.measure import MeasureError, columns, operating_point

# ----------------------------------------------------------------------
# File and figures
# ----------------------------------------------------------------------

HEADER  = ("frequency", "S_1_1", "S_1_1", "S_2_1", "S_2_1",
           "S_1_2", "S_1_2", "S_2_2", "S_2_2")
COMMAND = ("'set wr_singlescale', 'set wr_vecnames' and "
           "'wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2' after sp")

CENTRE    = 2.38e9
BAND      = (0.1e9, 10e9)
Z0        = 50.0
DATA_NAME = "sp.txt"

# Matrix entry of each column pair, in the order of HEADER
ENTRIES = ((0, 0), (1, 0), (0, 1), (1, 1))


# ----------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class SParameters:
    frequency: np.ndarray
    s:         np.ndarray

    def __post_init__(self):
        frequency = np.array(self.frequency, dtype=float)
        s = np.array(self.s, dtype=complex)
        columns.sweep(frequency, "S-parameters")
        if s.shape != (frequency.size, 2, 2):
            raise MeasureError(f"S-parameters of shape {s.shape} for "
                               f"{frequency.size} frequencies")
        if not np.all(np.isfinite(s)):
            raise MeasureError("an S-parameter is not a finite number")
        frequency.setflags(write=False)
        s.setflags(write=False)
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "s", s)


def read(path):
    table = columns.read(path, HEADER, COMMAND)
    s = np.empty((table.shape[0], 2, 2), dtype=complex)
    for column, (row, col) in zip(range(1, 9, 2), ENTRIES):
        s[:, row, col] = table[:, column] + 1j * table[:, column + 1]
    return SParameters(table[:, 0], s)


def at(data, frequency):
    """The 2x2 S-matrix at the sweep point of frequency."""
    return data.s[columns.point(data.frequency, frequency)].copy()


# ----------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------

def stability(data):
    """Rollett's K and the load-side mu at every point, as two arrays.

    K is infinite where S12 S21 is zero, as for a unilateral two-port.
    """
    s11, s12 = data.s[:, 0, 0], data.s[:, 0, 1]
    s21, s22 = data.s[:, 1, 0], data.s[:, 1, 1]
    delta    = s11 * s22 - s12 * s21
    loop     = np.abs(s12 * s21)

    with np.errstate(divide="ignore", invalid="ignore"):
        k  = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def decibels(value, name):
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasureError(f"{name} is exactly 0, which has no value in dB")
    return 20 * math.log10(magnitude)


def figures(data, centre=CENTRE, band=BAND):
    """The bench's figures: S in dB at centre, least K and mu over band."""
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not a rising pair")
    first, last = data.frequency[0], data.frequency[-1]
    if first > low * (1 + columns.POINT_TOLERANCE):
        raise MeasureError(f"the sweep starts at {first:.9g} Hz, above {low:.9g} Hz")
    if last < high * (1 - columns.POINT_TOLERANCE):
        raise MeasureError(f"the sweep ends at {last:.9g} Hz, below {high:.9g} Hz")

    matrix = at(data, centre)
    values = {
        "s11_db": decibels(matrix[0, 0], "S11"),
        "s21_db": decibels(matrix[1, 0], "S21"),
        "s12_db": decibels(matrix[0, 1], "S12"),
        "s22_db": decibels(matrix[1, 1], "S22"),
    }

    inside = ((data.frequency >= low * (1 - columns.POINT_TOLERANCE))
              & (data.frequency <= high * (1 + columns.POINT_TOLERANCE)))
    if not inside.any():
        raise MeasureError(f"no sweep point lies from {low:.9g} to {high:.9g} Hz")
    frequency = data.frequency[inside]
    for name, factor in zip(("k", "mu"), stability(data)):
        factor = factor[inside]
        if not np.all(np.isfinite(factor)):
            bad = frequency[~np.isfinite(factor)][0]
            raise MeasureError(f"{name} is not finite at {bad:.9g} Hz "
                               "(S12 S21 is zero there)")
        index = int(np.argmin(factor))
        values[f"{name}_min"]     = float(factor[index])
        values[f"{name}_min_ghz"] = float(frequency[index]) / 1e9
    return values


# ----------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------

def write_touchstone(data, path):
    """Write data as a Touchstone file of 50 ohm ports; path ends in .s2p."""
    path = Path(path)
    if path.suffix != ".s2p":
        raise MeasureError(f"Touchstone path {path} must end in .s2p")
    network = skrf.Network(frequency=skrf.Frequency.from_f(data.frequency, unit="Hz"),
                           s=data.s, z0=Z0, name=path.stem)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.unlink(missing_ok=True)
        network.write_touchstone(filename=path.name, dir=str(path.parent),
                                 form="ri", skrf_comment=False)
    except OSError as error:
        raise MeasureError(f"can't write {path}: {error}") from None
    if not path.is_file():
        raise MeasureError(f"scikit-rf wrote no file at {path}")
    return path


def touchstone_path(environ):
    """build/touchstone/BENCH/CORNER_temp_T_vdd_V.s2p of a signoff run."""
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    given = [name for name in names if environ.get(name)]
    if not given:
        raise MeasureError("no Touchstone path: give --touchstone, or run under "
                           "signoff, which sets SIGNOFF_DIR")
    if len(given) != len(names):
        missing = ", ".join(name for name in names if name not in given)
        raise MeasureError(f"no Touchstone path: {missing} not set")

    bench = Path(environ["SIGNOFF_DIR"]).parent.name
    if not bench:
        raise MeasureError(f"SIGNOFF_DIR {environ['SIGNOFF_DIR']} names no bench folder")
    stem = (f"{environ['SIGNOFF_CORNER']}_temp_{environ['SIGNOFF_TEMP']}"
            f"_vdd_{environ['SIGNOFF_VDD']}")
    if environ.get("SIGNOFF_SEED"):
        stem += f"_seed_{environ['SIGNOFF_SEED']}"
    return Path("build", "touchstone", safe(bench), safe(stem) + ".s2p")


def safe(name):
    return re.sub(r"[^\w.+-]", "_", name)


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m areprim.measure.sparams",
        description="Print the S-parameter figures of a bench and write its Touchstone file.")
    parser.add_argument("--data", type=Path, help=f"wrdata file (default $SIGNOFF_DIR/{DATA_NAME})")
    parser.add_argument("--touchstone", type=Path, help="Touchstone file to write (.s2p)")
    operating_point.add_flag(parser)
    args = parser.parse_args(argv)

    try:
        if args.op:
            operating_point.verify_run(None, args.vdd, environ)
        data = read(args.data or columns.run_file(environ, DATA_NAME))
        values = figures(data)
        path = write_touchstone(data, args.touchstone or touchstone_path(environ))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"Touchstone file {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
