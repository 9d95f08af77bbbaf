# ======================================================================
# noise.py               Noise figure of a bench with a 50 ohm source
# ======================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from areprim.measure import MeasureError, columns, operating_point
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
DECK_NAME   = "run.sp"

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
# Bench deck
# ----------------------------------------------------------------------

GROUND     = ("0", "gnd")
WORDS      = re.compile(r"[\s=(),]+")
NOISE_LINE = re.compile(r"\.?noise\s+v\s*\([^)]*\)\s*(\S+)")

# Control commands that can run an analysis more than once, or out of
# this reader's sight, are refused in a noise bench.
HIDDEN = ("repeat", "while", "dowhile", "foreach", "goto", "source", "alias")


@dataclass(frozen=True)
class Statement:
    """One statement of a deck, lower case, continuation lines joined."""

    number: int
    text:   str
    place:  str

    @property
    def words(self):
        return self.text.split()

    @property
    def first(self):
        return self.words[0]


def statements(text, where):
    """The statements of a deck after its title line, up to .end.

    place is "top" for the circuit, "subckt" inside a subcircuit and
    "control" inside a .control block.
    """
    joined = []
    for number, line in enumerate(text.splitlines()[1:], start=2):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"{where}:{number}: a continuation line with no "
                                   "line before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])

    found = []
    control = False
    depth = 0
    for number, line in joined:
        lowered = line.lower()
        first = lowered.split()[0]
        if first == ".end":
            break
        if first == ".control":
            if control or depth:
                raise MeasureError(f"{where}:{number}: .control inside a block")
            control = True
            continue
        if first == ".endc":
            if not control:
                raise MeasureError(f"{where}:{number}: .endc with no .control")
            control = False
            continue
        if control:
            found.append(Statement(number, lowered, "control"))
            continue
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            if not depth:
                raise MeasureError(f"{where}:{number}: .ends with no .subckt")
            depth -= 1
            continue
        found.append(Statement(number, lowered, "subckt" if depth else "top"))

    if control:
        raise MeasureError(f"{where}: a .control block with no .endc")
    if depth:
        raise MeasureError(f"{where}: a .subckt with no .ends")
    return found


def element(found, name, where):
    """The one element line of the circuit named name."""
    lines = [each for each in found if each.place == "top" and each.first == name]
    if len(lines) != 1:
        raise MeasureError(f"{where}: {len(lines)} element lines named {name}, "
                           "the bench must have exactly one")
    return lines[0]


def check_deck(path):
    """Fail unless the deck at path is a noise bench that the figure can trust.

    The input must be one plain voltage source vsource with rsource on
    its positive node, the load one rload, and the deck must run exactly
    one noise analysis, which takes its input at vsource.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"no bench deck {path}: the figure is not given "
                           "without the deck it came from") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    found = statements(text, path)

    # input source and resistors
    source = element(found, "vsource", path)
    if len(source.words) < 3:
        raise MeasureError(f"{path}:{source.number}: vsource has no two nodes")
    if "portnum" in WORDS.split(source.text):
        raise MeasureError(f"{path}:{source.number}: vsource is a port source "
                           "(portnum), whose own resistance is noiseless: the input "
                           "must be a plain voltage source")
    positive = source.words[1]
    if positive in GROUND:
        raise MeasureError(f"{path}:{source.number}: vsource's positive node is ground")

    resistor = element(found, "rsource", path)
    if positive not in resistor.words[1:3]:
        raise MeasureError(f"{path}:{resistor.number}: rsource does not lie on "
                           f"vsource's positive node {positive}")
    element(found, "rload", path)

    # noise analyses
    commands = [each for each in found if each.place == "control"]
    hidden = [each for each in commands if each.first in HIDDEN]
    if hidden:
        raise MeasureError(f"{path}:{hidden[0].number}: the noise bench's .control "
                           f"block may not use {hidden[0].first}")

    # A .noise line runs once in a deck without a .control block, and
    # once for every run command in one.
    runs = sum(each.first == "run" for each in commands)
    analyses = [each for each in commands if each.first == "noise"]
    lines = [each for each in found if each.first == ".noise"]
    count = len(analyses) + len(lines) * max(runs, 1)
    if count != 1:
        raise MeasureError(f"{path}: the deck runs {count} noise analyses, not "
                           "exactly one, so the plot that was read is not known")

    analysis = (analyses + lines)[0]
    match = NOISE_LINE.match(analysis.text)
    if not match:
        raise MeasureError(f"{path}:{analysis.number}: can't read the noise "
                           "analysis's output and input source")
    if match.group(1) != "vsource":
        raise MeasureError(f"{path}:{analysis.number}: the noise analysis takes its "
                           f"input at {match.group(1)}, not at vsource")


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


def deck_file(given, environ):
    """The bench deck from --deck, else signoff's $SIGNOFF_DIR/run.sp."""
    if given is not None:
        return given
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no bench deck: give --deck, or run under signoff, "
                           "which sets SIGNOFF_DIR")
    return Path(folder) / DECK_NAME


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python -m areprim.measure.noise",
        description="Print the noise figure of a bench with a 50 ohm source at 290 K.")
    parser.add_argument("--data", type=Path, help=f"wrdata file (default $SIGNOFF_DIR/{DATA_NAME})")
    parser.add_argument("--deck", type=Path,
                        help=f"bench deck (default $SIGNOFF_DIR/{DECK_NAME})")
    parser.add_argument("--temp",
                        help="circuit temperature in C (default $SIGNOFF_TEMP)")
    operating_point.add_flag(parser)
    args = parser.parse_args(argv)

    try:
        if args.op:
            operating_point.verify_run(None, args.vdd, environ)
        data = read(args.data or columns.run_file(environ, DATA_NAME))
        temperature = circuit_temperature(args.temp, environ)
        check_deck(deck_file(args.deck, environ))
        value = noise_figure_db(data, temperature=temperature)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
