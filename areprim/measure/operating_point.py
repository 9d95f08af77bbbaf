# ======================================================================
# operating_point.py     Rail check of a bench's DC operating point
# ======================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from areprim.measure import MeasureError, columns

# ----------------------------------------------------------------------
# File and limits
# ----------------------------------------------------------------------

DATA_NAME = "op.raw"
COMMAND   = "'op', 'set filetype=ascii' and 'write op.raw' before any other analysis"
PLOT_NAME = "Operating Point"

# A net of a circuit fed from 0 V and VDD through MOS devices, resistors,
# capacitors and spirals has no DC path to a voltage outside the rails.
# The margin is far above the solver's tolerance and far below a
# junction's forward voltage.
MARGIN_V = 0.01

VARIABLE = re.compile(r"(\d+)\s+(\S+)\s+(\S+)")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    name:  str
    kind:  str
    value: float

    @property
    def net(self):
        """True for a circuit net; device-internal unknowns carry a '#'."""
        return self.kind == "voltage" and self.name.startswith("v(") and "#" not in self.name

    @property
    def label(self):
        return self.name[2:-1] if self.name.startswith("v(") else self.name


def header_value(lines, key, path):
    found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} '{key}' lines, not 1; "
                           f"the bench must run {COMMAND}")
    return found[0]


def read(path):
    """The vectors of an ngspice ASCII raw file holding one operating point."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"no operating-point file {path}: the bench must run "
                           f"{COMMAND}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    lines = text.splitlines()
    plot = header_value(lines, "Plotname", path)
    if plot != PLOT_NAME:
        raise MeasureError(f"{path} holds the plot {plot!r}, not {PLOT_NAME!r}")
    if header_value(lines, "Flags", path) != "real":
        raise MeasureError(f"{path} is not a real-valued ASCII raw file")
    try:
        count = int(header_value(lines, "No. Variables", path))
        points = int(header_value(lines, "No. Points", path))
    except ValueError:
        raise MeasureError(f"{path}: unreadable variable or point count") from None
    if points != 1:
        raise MeasureError(f"{path} holds {points} points, not one operating point")
    if count < 1:
        raise MeasureError(f"{path} holds no variables")

    try:
        start = lines.index("Variables:") + 1
        middle = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path} lacks its Variables or Values section") from None

    declared = lines[start:middle]
    if len(declared) != count:
        raise MeasureError(f"{path}: {len(declared)} variables listed, not {count}")
    names = []
    for number, line in enumerate(declared):
        match = VARIABLE.fullmatch(line.strip())
        if not match or int(match.group(1)) != number:
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append((match.group(2), match.group(3)))

    words = " ".join(lines[middle + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} variables")
    vectors = []
    for (name, kind), word in zip(names, words[1:]):
        if not columns.NUMBER.fullmatch(word):
            raise MeasureError(f"{path}: {name} = {word!r} is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} = {word} is not finite")
        vectors.append(Vector(name, kind, value))
    return vectors


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class RailCheck:
    """The net farthest outside 0 V to VDD, and by how much (0 inside)."""

    vdd:    float
    nets:   int
    worst:  str
    excess: float
    value:  float
    margin: float = MARGIN_V

    @property
    def passed(self):
        return self.excess <= self.margin

    def describe(self):
        return (f"net {self.worst} at {self.value:.6g} V lies {self.excess:.6g} V "
                f"outside 0 to {self.vdd:g} V (margin {self.margin:g} V)")


def check_rails(vectors, vdd, margin=MARGIN_V):
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd!r} is not a positive voltage")
    nets = [vector for vector in vectors if vector.net]
    if not nets:
        raise MeasureError("the operating point holds no circuit net")

    def outside(vector):
        return max(-vector.value, vector.value - vdd, 0.0)

    worst = max(nets, key=outside)
    return RailCheck(vdd=vdd, nets=len(nets), worst=worst.label, excess=outside(worst),
                     value=worst.value, margin=margin)


def supply(given, environ):
    """The supply in V from --vdd, else from SIGNOFF_VDD."""
    name, text = ("--vdd", given) if given is not None else ("SIGNOFF_VDD",
                                                            environ.get("SIGNOFF_VDD"))
    if not text:
        raise MeasureError("no supply voltage: give --vdd, or run under signoff, "
                           "which sets SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} {text!r} is not a voltage") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} {text!r} is not a positive voltage")
    return value


def verify(path, vdd):
    """Fail unless every net of the operating point lies within the rails."""
    result = check_rails(read(path), vdd)
    if not result.passed:
        raise MeasureError(f"nonphysical operating point in {path}: {result.describe()}")
    return result


def verify_run(given_path, given_vdd, environ):
    """verify() on the given file and supply, else on signoff's run folder and supply."""
    path = given_path or columns.run_file(environ, DATA_NAME)
    return verify(path, supply(given_vdd, environ))


def add_flag(parser):
    """--op on a figure's post script: check signoff's op.raw before any figure."""
    parser.add_argument("--op", action="store_true",
                        help=f"first hold $SIGNOFF_DIR/{DATA_NAME} within the rails")
    parser.add_argument("--vdd", help="supply in V for the check (default $SIGNOFF_VDD)")


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m areprim.measure.operating_point",
        description="Fail unless every net of a bench's operating point lies within the rails.")
    parser.add_argument("--op", type=Path,
                        help=f"operating-point raw file (default $SIGNOFF_DIR/{DATA_NAME})")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        result = verify_run(args.op, args.vdd, environ)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"operating point within the rails: {result.nets} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
