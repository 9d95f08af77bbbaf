# ======================================================================
# capacitance.py         Area and fringe capacitance to substrate
# ======================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from areprim import tech
from areprim.spiral_model.geometry import (KEEPOUT, TAN_EIGHTH, jumper_drawn,
                                           outer_diameter, track_length_tm2,
                                           underpass_drawn)


# ----------------------------------------------------------------------
# Magic's substrate capacitance rules
# ----------------------------------------------------------------------

MAGIC_TECH = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# Magic shields the fringe of an edge that faces a conductor of its own
# plane s away to the fraction (2/pi) atan(0.02 Ca s), Ca in aF/um2 and s
# in um. The factor 0.02 is fixed in Magic's code, not in the tech file.
SHIELD_FACTOR = 0.02


class RulesError(RuntimeError):
    """Magic's capacitance rules could not be read."""


@dataclass(frozen=True)
class SubstrateRules:
    """Area (F/m2) and fringe (F/m) capacitance to substrate, halo in m."""

    area2:   float
    fringe2: float
    area1:   float
    fringe1: float
    halo:    float


RULE_LINE = re.compile(r"^\s*(defaultareacap|defaultperimeter)\s+(allm6|allm7)\s+"
                       r"metal[67]\s+(\S+)\s*$")


def read_substrate_rules(path):
    """TopMetal1 and TopMetal2 rules of the nominal style of a Magic tech file."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"Magic extraction rules missing: {path}")
    values, halos = {}, []
    nominal = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "variants":
            choices = "".join(words[1:]).split(",")
            nominal = "()" in choices or "*" in choices
        elif words[0] == "sidehalo":
            halos.append((number, words[1:]))
        elif nominal and words[0] in ("defaultareacap", "defaultperimeter") \
                and len(words) > 1 and words[1] in ("allm6", "allm7"):
            match = RULE_LINE.match(line)
            try:
                value = float(match.group(3)) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value <= 0:
                raise RulesError(f"{path}:{number}: unreadable rule {line.strip()!r}")
            key = (words[0], words[1])
            if key in values:
                raise RulesError(f"{path}:{number}: {' '.join(key)} given twice")
            values[key] = value
    missing = [" ".join(key) for key in (("defaultareacap", "allm7"),
                                         ("defaultperimeter", "allm7"),
                                         ("defaultareacap", "allm6"),
                                         ("defaultperimeter", "allm6"))
               if key not in values]
    if missing:
        raise RulesError(f"{path}: no {', '.join(missing)} in the nominal style")
    if len(halos) != 1:
        raise RulesError(f"{path}: {len(halos)} sidehalo lines, not one")
    number, words = halos[0]
    try:
        halo = float(words[0])
    except (ValueError, IndexError):
        raise RulesError(f"{path}:{number}: unreadable sidehalo") from None
    if not math.isfinite(halo) or halo <= 0:
        raise RulesError(f"{path}:{number}: unreadable sidehalo")

    # aF/um2 and aF/um to SI
    return SubstrateRules(area2=values[("defaultareacap", "allm7")] * 1e-6,
                          fringe2=values[("defaultperimeter", "allm7")] * 1e-12,
                          area1=values[("defaultareacap", "allm6")] * 1e-6,
                          fringe1=values[("defaultperimeter", "allm6")] * 1e-12,
                          halo=halo * 1e-6)


SUBSTRATE = read_substrate_rules(tech.kit_root() / MAGIC_TECH)


# ----------------------------------------------------------------------
# Capacitance to substrate
# ----------------------------------------------------------------------

def shield_fraction(area_cap, space, rules=SUBSTRATE):
    """Share of an edge's fringe that Magic keeps when a conductor faces it."""
    if space >= rules.halo:
        return 1.0
    return 2 / math.pi * math.atan(SHIELD_FACTOR * (area_cap * 1e6) * (space * 1e6))


def octagon_perimeter(apothem):
    return 16 * TAN_EIGHTH * apothem


def overlap_area(g):
    """TopMetal2 over TopMetal1: underpass crossings and the via pads."""
    return (3 * g.nr_r - 2) * g.w ** 2


def area_tm2(g):
    """Turns and lead, less the gap in every turn."""
    return g.w * track_length_tm2(g) - g.nr_r * g.s * g.w


def area_tm1(g):
    return g.w * (underpass_drawn(g) + (g.nr_r - 1) * jumper_drawn(g))


def edges_tm2(g):
    """TopMetal2 edge lengths: free, and facing another turn on 45 or 0/90 degree sides."""
    n, w, s = g.nr_r, g.w, g.s
    lead = w + KEEPOUT
    free = (octagon_perimeter(g.d / 2) - s
            + octagon_perimeter(outer_diameter(g) / 2) - s - w
            + 2 * lead)
    facing = 16 * TAN_EIGHTH * (n - 1) * (g.d + w + (n - 1) * (w + s))
    diagonal = facing / 2
    orthogonal = facing / 2 - 2 * (n - 1) * s + 2 * n * w
    return free, diagonal, orthogonal


def edges_tm1(g):
    """TopMetal1 edge lengths: all, and those facing another strip s away."""
    n, w, s = g.nr_r, g.w, g.s
    every = 2 * (underpass_drawn(g) + w) + (n - 1) * 2 * (jumper_drawn(g) + w)
    facing = 2 * jumper_drawn(g) + 2 * w * (n - 2) if n >= 2 else 0.0
    return every, facing


def area_capacitance(g, rules=SUBSTRATE):
    return (rules.area2 * (area_tm2(g) - overlap_area(g))
            + rules.area1 * area_tm1(g))


def fringe_capacitance(g, rules=SUBSTRATE):
    """Edge fringe as Magic counts it, 45 degree edges unshielded."""
    free, diagonal, orthogonal = edges_tm2(g)
    every, facing = edges_tm1(g)
    metal2 = free + diagonal + shield_fraction(rules.area2, g.s, rules) * orthogonal
    metal1 = every - (1 - shield_fraction(rules.area1, g.s, rules)) * facing
    return rules.fringe2 * metal2 + rules.fringe1 * metal1


def fringe_capacitance_shielded(g, rules=SUBSTRATE):
    """The same fringe with the 45 degree facing edges shielded too."""
    free, diagonal, orthogonal = edges_tm2(g)
    every, facing = edges_tm1(g)
    metal2 = free + shield_fraction(rules.area2, g.s, rules) * (diagonal + orthogonal)
    metal1 = every - (1 - shield_fraction(rules.area1, g.s, rules)) * facing
    return rules.fringe2 * metal2 + rules.fringe1 * metal1


def substrate_capacitance(g, rules=SUBSTRATE):
    """Area plus fringe capacitance of the spiral inside its marker."""
    return area_capacitance(g, rules) + fringe_capacitance(g, rules)
