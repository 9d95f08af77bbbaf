# ======================================================================
# columns.py             Tables written by ngspice's wrdata
# ======================================================================

import math
import re
from pathlib import Path

import numpy as np

from areprim.measure import MeasureError

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

POINT_TOLERANCE = 1e-6
NUMBER          = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read(path, header, command):
    """The rows of a wrdata file whose first line is exactly header.

    Returns an array of shape (rows, columns). command is the control
    line that writes the file, named in every error.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"no data file {path}: the bench must run {command}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty: the bench must run {command}")
    found = lines[0].split()
    if found != list(header):
        raise MeasureError(f"{path}: header {' '.join(found)!r} is not "
                           f"{' '.join(header)!r}, as {command} writes it")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds a header and no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {len(header)}")
        for word in words:
            if not NUMBER.fullmatch(word):
                raise MeasureError(f"{path}:{number}: {word!r} is not a finite number")
        row = [float(word) for word in words]
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value overflows")
        rows.append(row)

    table = np.array(rows, dtype=float)
    sweep(table[:, 0], str(path))
    return table


def sweep(frequency, where):
    """Fail unless frequency is a rising sweep of positive values."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasureError(f"{where}: no frequency points")
    if not np.all(np.isfinite(frequency)):
        raise MeasureError(f"{where}: a frequency is not a finite number")
    if frequency[0] <= 0:
        raise MeasureError(f"{where}: frequency {frequency[0]:g} Hz is not positive")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"{where}: frequency {frequency[index + 1]:g} Hz does not "
                           f"rise from {frequency[index]:g} Hz")


def run_file(environ, name):
    """The file name in signoff's run folder, $SIGNOFF_DIR."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no data file: give --data, or run under signoff, "
                           "which sets SIGNOFF_DIR")
    return Path(folder) / name


# ----------------------------------------------------------------------
# Sweep points
# ----------------------------------------------------------------------

def point(frequency, wanted):
    """Index of the sweep point within POINT_TOLERANCE of wanted."""
    frequency = np.asarray(frequency, dtype=float)
    if not (math.isfinite(wanted) and wanted > 0):
        raise MeasureError(f"frequency {wanted!r} is not a positive number")
    index = int(np.argmin(np.abs(frequency - wanted)))
    error = abs(frequency[index] - wanted) / wanted
    if error > POINT_TOLERANCE:
        raise MeasureError(f"the sweep has no point at {wanted:.9g} Hz: the nearest, "
                           f"{frequency[index]:.9g} Hz, is {error:.3g} off")
    return index
