# ======================================================================
# substrate.py           Substrate branch and one-port impedance
# ======================================================================

import cmath
import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from areprim.spiral_model.capacitance import substrate_capacitance
from areprim.spiral_model.geometry import FREQUENCY, TAN_EIGHTH, Geometry, outer_diameter
from areprim.spiral_model.inductance import inductance
from areprim.spiral_model.resistance import series_resistance

# ----------------------------------------------------------------------
# Bulk substrate data
# ----------------------------------------------------------------------

EPS0        = 8.8541878128e-12      # F/m
DATA        = Path(__file__).with_name("substrate.toml")
OHM_CM      = 1e-2                  # ohm m


class BulkError(RuntimeError):
    """The substrate data could not be read."""


@dataclass(frozen=True)
class Bulk:
    """Resistivity in ohm m and relative permittivity of the substrate."""

    resistivity:         float
    resistivity_min:     float
    resistivity_max:     float
    permittivity:        float
    resistivity_source:  str
    permittivity_source: str


TABLES = {
    "resistivity":  {"unit", "typical", "min", "max", "source"},
    "permittivity": {"relative", "source"},
}


def _positive(path, table, key, value):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value) or value <= 0):
        raise BulkError(f"{path}: [{table}] {key} must be a positive number, not {value!r}")
    return float(value)


def read_bulk(path=DATA):
    """Substrate resistivity and permittivity from a data file."""
    path = Path(path)
    if not path.is_file():
        raise BulkError(f"substrate data missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BulkError(f"{path}: unreadable ({error})") from None

    # tables and keys
    for table, keys in TABLES.items():
        values = data.get(table)
        if not isinstance(values, dict):
            raise BulkError(f"{path}: no [{table}] table")
        missing = sorted(keys - set(values))
        if missing:
            raise BulkError(f"{path}: [{table}] lacks {', '.join(missing)}")
        unknown = sorted(set(values) - keys)
        if unknown:
            raise BulkError(f"{path}: [{table}] has unknown {', '.join(unknown)}")
        if not isinstance(values["source"], str) or not values["source"].strip():
            raise BulkError(f"{path}: [{table}] source must name where the value comes from")
    unknown = sorted(set(data) - set(TABLES))
    if unknown:
        raise BulkError(f"{path}: unknown table {', '.join(unknown)}")

    # values
    resistivity = data["resistivity"]
    if resistivity["unit"] != "ohm cm":
        raise BulkError(f"{path}: [resistivity] unit must be 'ohm cm', "
                        f"not {resistivity['unit']!r}")
    typical, low, high = (_positive(path, "resistivity", key, resistivity[key])
                          for key in ("typical", "min", "max"))
    if not low <= typical <= high:
        raise BulkError(f"{path}: [resistivity] needs min <= typical <= max, "
                        f"not {low}, {typical}, {high}")
    permittivity = _positive(path, "permittivity", "relative",
                             data["permittivity"]["relative"])
    return Bulk(resistivity=typical * OHM_CM, resistivity_min=low * OHM_CM,
                resistivity_max=high * OHM_CM, permittivity=permittivity,
                resistivity_source=resistivity["source"].strip(),
                permittivity_source=data["permittivity"]["source"].strip())


BULK = read_bulk()


# ----------------------------------------------------------------------
# Lumped network
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Network:
    """Element values of the model, the oxide and branch values per port."""

    inductance: float
    resistance: float
    oxide:      float
    rsub:       float
    csub:       float


def footprint_radius(g):
    """Radius of the disc with the area of the outer octagon, in m."""
    area = 2 * TAN_EIGHTH * outer_diameter(g) ** 2
    return math.sqrt(area / math.pi)


def _resistivity(rho, bulk):
    if rho is None:
        return bulk.resistivity
    if (isinstance(rho, bool) or not isinstance(rho, numbers.Real)
            or not math.isfinite(rho) or rho < 0):
        raise ValueError(f"substrate resistivity must be a number of at least 0 ohm m, "
                         f"not {rho!r}")
    return float(rho)


def network(g, rho=None, cox=1.0, bulk=BULK, temperature=None):
    """The model's elements for resistivity rho in ohm m (the typical one by default).

    The series resistance is taken at temperature in C, by default at the
    reference of the metals' coefficient (27 C).

    The footprint is taken as a disc of radius a on a uniform half-space,
    whose spreading resistance rho / (4 a) and capacitance 4 eps a are
    split between the two ports, so each branch holds twice the
    resistance and half the capacitance. A rho of 0 grounds the oxide.
    """
    if not isinstance(g, Geometry):
        raise TypeError(f"expected a Geometry, not {type(g).__name__}")
    rho = _resistivity(rho, bulk)
    if (isinstance(cox, bool) or not isinstance(cox, numbers.Real)
            or not math.isfinite(cox) or cox < 0):
        raise ValueError(f"cox must be a number of at least 0, not {cox!r}")
    radius = footprint_radius(g)
    return Network(inductance=inductance(g),
                   resistance=series_resistance(g, temperature),
                   oxide=cox * substrate_capacitance(g) / 2,
                   rsub=rho / (2 * radius),
                   csub=cox * 2 * EPS0 * bulk.permittivity * radius)


# ----------------------------------------------------------------------
# Impedance
# ----------------------------------------------------------------------

def branch_admittance(elements, frequency):
    """Admittance of one port's oxide capacitance and substrate branch."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    oxide = 1j * omega * elements.oxide
    bulk = elements.rsub / (1 + 1j * omega * elements.rsub * elements.csub)
    return oxide / (1 + oxide * bulk)


def one_port_impedance(g, frequency=FREQUENCY, rho=None, cox=1.0, bulk=BULK,
                       temperature=None):
    """Impedance into p with m and sub grounded, at one or many frequencies.

    The network is symmetric, so the impedance into m with p grounded is
    the same.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError(f"frequencies must be positive, not {frequency!r}")
    elements = network(g, rho, cox, bulk, temperature)
    omega = 2 * np.pi * frequency
    series = 1 / (elements.resistance + 1j * omega * elements.inductance)
    impedance = np.asarray(1 / (series + branch_admittance(elements, frequency)))
    return complex(impedance) if impedance.ndim == 0 else impedance


def effective_quality(g, frequency=FREQUENCY, rho=None, bulk=BULK, temperature=None):
    """Im Z / Re Z of the one-port at one frequency."""
    impedance = one_port_impedance(g, frequency, rho, 1.0, bulk, temperature)
    return impedance.imag / impedance.real


# ----------------------------------------------------------------------
# Self-resonance
# ----------------------------------------------------------------------

RESONANCE_LOW    = 1e7              # Hz
RESONANCE_HIGH   = 1e12
RESONANCE_POINTS = 4001
BISECTIONS       = 80


class ResonanceError(RuntimeError):
    """No self-resonance was found in the searched band."""


def lowest_fall(value, low=RESONANCE_LOW, high=RESONANCE_HIGH, points=RESONANCE_POINTS):
    """Lowest frequency in Hz where value(frequency) falls from above zero to zero or below.

    value is sampled on a logarithmic grid from low to high and the first
    fall is bisected. value must be above zero at low.
    """
    grid = np.geomspace(low, high, points)
    samples = np.asarray(value(grid), dtype=float)
    if samples.shape != grid.shape or not np.all(np.isfinite(samples)):
        raise ResonanceError("the searched function gave no finite value at every frequency")
    if samples[0] <= 0:
        raise ResonanceError(f"the value is not above zero at {low:g} Hz")
    falls = np.nonzero(samples[1:] <= 0)[0]
    if len(falls) == 0:
        raise ResonanceError(f"no fall through zero between {low:g} and {high:g} Hz")

    # bisection on a log scale between the last point above zero and the next
    below, above = grid[falls[0]], grid[falls[0] + 1]
    for _ in range(BISECTIONS):
        middle = math.sqrt(below * above)
        if float(value(middle)) > 0:
            below = middle
        else:
            above = middle
    return math.sqrt(below * above)


def self_resonance(g, rho=None, bulk=BULK, temperature=None):
    """Lowest frequency in Hz where Im Z of the one-port falls through zero."""
    return lowest_fall(lambda frequency: one_port_impedance(g, frequency, rho, 1.0, bulk,
                                                            temperature).imag)


# ----------------------------------------------------------------------
# Comparison of two impedances
# ----------------------------------------------------------------------

MAGNITUDE_TOLERANCE = 0.01          # relative
PHASE_TOLERANCE     = 1.0           # degrees


def _impedance(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise ValueError(f"{name} impedance must be a number, not {value!r}")
    value = complex(value)
    if not cmath.isfinite(value) or value == 0:
        raise ValueError(f"{name} impedance must be finite and not zero, not {value!r}")
    return value


def impedance_faults(found, reference, magnitude=MAGNITUDE_TOLERANCE,
                     phase=PHASE_TOLERANCE):
    """How an impedance departs from a reference; empty where it agrees.

    magnitude is the allowed relative difference of |Z|, phase the
    allowed difference of its angle in degrees.
    """
    found = _impedance("found", found)
    reference = _impedance("reference", reference)
    for name, value in (("magnitude", magnitude), ("phase", phase)):
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"{name} tolerance must be positive, not {value!r}")
    faults = []
    ratio = abs(found) / abs(reference) - 1
    if abs(ratio) > magnitude:
        faults.append(f"|Z| {abs(found):.6g} ohm is {ratio * 100:+.3f} % from "
                      f"{abs(reference):.6g} ohm, over {magnitude * 100:g} %")
    angle = math.degrees(cmath.phase(found / reference))
    if abs(angle) > phase:
        faults.append(f"phase {math.degrees(cmath.phase(found)):.4f} deg is {angle:+.4f} deg "
                      f"from {math.degrees(cmath.phase(reference)):.4f} deg, "
                      f"over {phase:g} deg")
    return faults
