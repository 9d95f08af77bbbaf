# ======================================================================
# resistance.py          Conductor loss, series R and stated Q
# ======================================================================

import math

from areprim.spiral_model.geometry import (FREQUENCY, MU0, TM1_SHEET, TM1_THICK,
                                           TM2_SHEET, TM2_THICK, TV2_OHM,
                                           track_length_tm1, track_length_tm2,
                                           via_cuts, via_pads)
from areprim.spiral_model.inductance import inductance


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
    """Conductor-loss Q at 2.38 GHz."""
    return 2 * math.pi * FREQUENCY * inductance(g) / resistance_ac(g)


def quality(g):
    """The Q the model states: the conductor-loss estimate, never above it."""
    return quality_estimate(g)


def series_resistance(g):
    return 2 * math.pi * FREQUENCY * inductance(g) / quality(g)
