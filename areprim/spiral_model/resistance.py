# ======================================================================
# resistance.py          Conductor loss, series R and stated Q
# ======================================================================

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

from areprim.spiral_model.geometry import (FREQUENCY, MU0, TM1_SHEET, TM1_THICK,
                                           TM2_SHEET, TM2_THICK, TV2_OHM,
                                           track_length_tm1, track_length_tm2,
                                           via_cuts, via_pads)
from areprim.spiral_model.inductance import inductance

# ----------------------------------------------------------------------
# Temperature coefficients of the metals
# ----------------------------------------------------------------------

METAL_DATA = Path(__file__).with_name("metal.toml")
PPM        = 1e-6
ZERO_C     = 273.15                 # K
METAL_KEYS = {"unit", "topmetal2", "topmetal1", "reference", "source"}


class MetalError(RuntimeError):
    """The metal data could not be read."""


@dataclass(frozen=True)
class Metal:
    """First-order sheet-resistance coefficients in 1/K, referred to reference in C."""

    tempco_tm2: float
    tempco_tm1: float
    reference:  float
    source:     str


def _number(path, key, value, positive):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value) or (positive and value <= 0)):
        kind = "a positive number" if positive else "a number"
        raise MetalError(f"{path}: [temperature_coefficient] {key} must be {kind}, "
                         f"not {value!r}")
    return float(value)


def read_metal(path=METAL_DATA):
    """Temperature coefficients of TopMetal2 and TopMetal1 from a data file."""
    path = Path(path)
    if not path.is_file():
        raise MetalError(f"metal data missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MetalError(f"{path}: unreadable ({error})") from None

    # table and keys
    values = data.get("temperature_coefficient")
    if not isinstance(values, dict):
        raise MetalError(f"{path}: no [temperature_coefficient] table")
    unknown = sorted(set(data) - {"temperature_coefficient"})
    if unknown:
        raise MetalError(f"{path}: unknown table {', '.join(unknown)}")
    missing = sorted(METAL_KEYS - set(values))
    if missing:
        raise MetalError(f"{path}: [temperature_coefficient] lacks {', '.join(missing)}")
    unknown = sorted(set(values) - METAL_KEYS)
    if unknown:
        raise MetalError(f"{path}: [temperature_coefficient] has unknown "
                         f"{', '.join(unknown)}")
    if not isinstance(values["source"], str) or not values["source"].strip():
        raise MetalError(f"{path}: [temperature_coefficient] source must name "
                         f"where the values come from")
    if values["unit"] != "ppm/K":
        raise MetalError(f"{path}: [temperature_coefficient] unit must be 'ppm/K', "
                         f"not {values['unit']!r}")

    # values
    reference = _number(path, "reference", values["reference"], positive=False)
    if reference <= -ZERO_C:
        raise MetalError(f"{path}: [temperature_coefficient] reference {reference} C "
                         f"is not above absolute zero")
    return Metal(tempco_tm2=_number(path, "topmetal2", values["topmetal2"], True) * PPM,
                 tempco_tm1=_number(path, "topmetal1", values["topmetal1"], True) * PPM,
                 reference=reference, source=values["source"].strip())


METAL = read_metal()


def tempco(metal=METAL):
    """The one coefficient of the model's R: TopMetal2's, in 1/K."""
    return metal.tempco_tm2


def tempco_mix(g, metal=METAL):
    """TopMetal2 and TopMetal1 coefficients weighted by their track lengths."""
    metal2, metal1 = track_length_tm2(g), track_length_tm1(g)
    return (metal.tempco_tm2 * metal2 + metal.tempco_tm1 * metal1) / (metal2 + metal1)


def temperature_factor(temperature=None, metal=METAL):
    """R at temperature (C) over R at the reference; None is the reference."""
    if temperature is None:
        return 1.0
    if (isinstance(temperature, bool) or not isinstance(temperature, numbers.Real)
            or not math.isfinite(temperature)):
        raise ValueError(f"temperature must be a number in C, not {temperature!r}")
    factor = 1 + tempco(metal) * (temperature - metal.reference)
    if factor <= 0:
        raise ValueError(f"temperature {temperature} C lies below the range of the "
                         f"first-order coefficient, where R would not be positive")
    return factor


# ----------------------------------------------------------------------
# Loss and quality factor
# ----------------------------------------------------------------------

def skin_depth(sheet, thickness, frequency=FREQUENCY):
    resistivity = sheet * thickness
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def skin_factor(sheet, thickness, frequency=FREQUENCY):
    """AC over DC resistance of a strip with current in one skin layer."""
    depth = skin_depth(sheet, thickness, frequency)
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def resistance_dc(g):
    metal2 = TM2_SHEET * track_length_tm2(g) / g.w
    metal1 = TM1_SHEET * track_length_tm1(g) / g.w
    vias   = via_pads(g) * TV2_OHM / via_cuts(g)
    return metal2 + metal1 + vias


def resistance_ac(g, frequency=FREQUENCY):
    metal2 = (TM2_SHEET * track_length_tm2(g) / g.w
              * skin_factor(TM2_SHEET, TM2_THICK, frequency))
    metal1 = (TM1_SHEET * track_length_tm1(g) / g.w
              * skin_factor(TM1_SHEET, TM1_THICK, frequency))
    vias   = via_pads(g) * TV2_OHM / via_cuts(g)
    return metal2 + metal1 + vias


def quality_estimate(g):
    """Conductor-loss Q at 2.38 GHz and 27 C."""
    return 2 * math.pi * FREQUENCY * inductance(g) / resistance_ac(g)


def quality(g):
    """The Q the model states: the conductor-loss estimate, never above it."""
    return quality_estimate(g)


def series_resistance(g, temperature=None, metal=METAL):
    """The model's R at temperature (C), the reference temperature by default.

    The skin factor is kept at its value at the reference, so the whole
    R scales with the one coefficient.
    """
    return (2 * math.pi * FREQUENCY * inductance(g) / quality(g)
            * temperature_factor(temperature, metal))
