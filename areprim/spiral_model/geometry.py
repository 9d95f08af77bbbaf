# ======================================================================
# geometry.py            Spiral parameters, drawn lengths, stack data
# ======================================================================

import math
from dataclasses import dataclass

from areprim import tech
from areprim.primitives import spiral


# ----------------------------------------------------------------------
# Process and model constants
# ----------------------------------------------------------------------

MU0        = 4e-7 * math.pi
FREQUENCY  = 2.38e9                 # Hz, where R is set from Q

# Typical interconnect stack of the kit's parasitic extraction data
TM2_SHEET  = 0.011                  # ohm per square
TM2_THICK  = 3.0e-6                 # m
TM1_SHEET  = 0.018
TM1_THICK  = 2.0e-6
TM2_HEIGHT = 11.23e-6               # m, bottom of TopMetal2 above the substrate
TM1_HEIGHT = 6.43e-6
TV2_OHM    = 1.1                    # ohm per TopVia2 cut

# Drawing rules that set the lead and via count, in m
KEEPOUT    = spiral.KEEPOUT_MARGIN * 1e-6
TV2_SIZE   = tech.rule("TV2_a") * 1e-6
TV2_SPACE  = tech.rule("TV2_b") * 1e-6
TV2_ENCL   = max(tech.rule("TV2_c"), tech.rule("TV2_d")) * 1e-6

TAN_EIGHTH = math.tan(math.pi / 8)


# ----------------------------------------------------------------------
# Geometry in SI units
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    """Netlist parameters of one inductor2, lengths in m."""

    w:    float
    s:    float
    d:    float
    nr_r: int

    def __post_init__(self):
        spiral.check_shape("inductor2", "m", self, ("w", "s", "d"), "nr_r")
        for key in ("w", "s", "d"):
            value = getattr(self, key)
            if value > 1e-2:
                raise ValueError(f"inductor2 {key} = {value} m is not a length in m")


def geometry(record):
    """The netlist parameters that the record's schematic carries."""
    values = spiral.deck_values(record)
    return Geometry(w=values["w"] * 1e-6, s=values["s"] * 1e-6,
                    d=values["d"] * 1e-6, nr_r=values["nr_r"])


def outer_diameter(g):
    return g.d + 2 * g.nr_r * g.w + 2 * (g.nr_r - 1) * g.s


def fill_ratio(g):
    outer = outer_diameter(g)
    return (outer - g.d) / (outer + g.d)


def mean_diameter(g):
    return (outer_diameter(g) + g.d) / 2


def track_length_tm2(g):
    """Centre line of every turn on TopMetal2, plus the outer lead."""
    pitch = g.w + g.s
    apothems = g.nr_r * (g.d + g.w) / 2 + pitch * g.nr_r * (g.nr_r - 1) / 2
    return 16 * TAN_EIGHTH * apothems + g.w + KEEPOUT


def track_length_tm1(g):
    """Underpass to the marker edge and the jumpers between turns."""
    pitch = g.w + g.s
    underpass = (g.nr_r - 1) * pitch + g.w / 2 + g.w + KEEPOUT
    return underpass + (g.nr_r - 1) * pitch


def via_cuts(g):
    """TopVia2 cuts in one w by w pad."""
    across = math.floor((g.w - 2 * TV2_ENCL + TV2_SPACE) / (TV2_SIZE + TV2_SPACE) + 1e-9)
    return max(across, 1) ** 2


def via_pads(g):
    return 2 * (g.nr_r - 1) + 1


def underpass_drawn(g):
    """Underpass from the inner turn's via pad to the marker edge."""
    return (g.nr_r - 1) * (g.w + g.s) + 2 * g.w + KEEPOUT


def jumper_drawn(g):
    return g.w + g.s + g.w
