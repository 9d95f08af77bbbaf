# ======================================================================
# spiral_model.py        Lumped inductor2 model: L, R, substrate C
# ======================================================================

import argparse
import math
import numbers
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from areprim import tech
from areprim.primitives import spiral

# ----------------------------------------------------------------------
# Process and model constants
# ----------------------------------------------------------------------

MU0        = 4e-7 * math.pi
FREQUENCY  = 2.38e9                 # Hz, where R is set from Q

# Modified Wheeler and current-sheet coefficients for an octagon
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
SHEET_C1   = 1.07
SHEET_C2   = 2.29
SHEET_C3   = 0.00
SHEET_C4   = 0.19

# Typical interconnect stack of the kit's parasitic extraction data
TM2_SHEET  = 0.011                  # ohm per square
TM2_THICK  = 3.0e-6                 # m
TM1_SHEET  = 0.018
TM1_THICK  = 2.0e-6
TV2_OHM    = 1.1                    # ohm per TopVia2 cut

# Drawing rules that set the lead and via count, in m
KEEPOUT    = spiral.KEEPOUT_MARGIN * 1e-6
TV2_SIZE   = tech.rule("TV2_a") * 1e-6
TV2_SPACE  = tech.rule("TV2_b") * 1e-6
TV2_ENCL   = max(tech.rule("TV2_c"), tech.rule("TV2_d")) * 1e-6

TAN_EIGHTH = math.tan(math.pi / 8)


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
        for key in ("w", "s", "d"):
            value = getattr(self, key)
            if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"inductor2 {key} must be a positive length in m, "
                                 f"not {value!r}")
            if value > 1e-2:
                raise ValueError(f"inductor2 {key} = {value} m is not a length in m")
        if (isinstance(self.nr_r, bool) or not isinstance(self.nr_r, numbers.Integral)
                or self.nr_r < 1):
            raise ValueError(f"inductor2 nr_r must be a whole number of at least 1, "
                             f"not {self.nr_r!r}")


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


# ----------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------

def inductance(g):
    """Modified Wheeler expression for an octagon (Mohan et al.)."""
    return (WHEELER_K1 * MU0 * g.nr_r ** 2 * mean_diameter(g)
            / (1 + WHEELER_K2 * fill_ratio(g)))


def inductance_current_sheet(g):
    """Current-sheet expression for an octagon (Mohan et al.)."""
    rho = fill_ratio(g)
    return (MU0 * g.nr_r ** 2 * mean_diameter(g) * SHEET_C1 / 2
            * (math.log(SHEET_C2 / rho) + SHEET_C3 * rho + SHEET_C4 * rho ** 2))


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


def report_lines(record):
    """The datasheet figures of one spiral, one 'name = value unit' a line."""
    g = geometry(record)
    drawn = spiral.plan(record)
    figures = [
        ("w_drawn",          record.w,                         "um"),
        ("s_drawn",          record.s,                         "um"),
        ("d_drawn",          record.d,                         "um"),
        ("turns",            record.turns,                     ""),
        ("w_deck",           g.w * 1e6,                        "um"),
        ("s_deck",           g.s * 1e6,                        "um"),
        ("d_deck",           g.d * 1e6,                        "um"),
        ("nr_r_deck",        g.nr_r,                           ""),
        ("outer_diameter",   record.outer_diameter,            "um"),
        ("keepout",          record.keepout,                   "um"),
        ("marker_size",      2 * drawn.marker,                 "um"),
        ("length_tm2",       track_length_tm2(g) * 1e6,        "um"),
        ("length_tm1",       track_length_tm1(g) * 1e6,        "um"),
        ("via_pads",         via_pads(g),                      ""),
        ("via_cuts_per_pad", via_cuts(g),                      ""),
        ("L_wheeler",        inductance(g) * 1e9,              "nH"),
        ("L_current_sheet",  inductance_current_sheet(g) * 1e9, "nH"),
        ("skin_depth_tm2",   skin_depth(TM2_SHEET, TM2_THICK) * 1e6, "um"),
        ("skin_depth_tm1",   skin_depth(TM1_SHEET, TM1_THICK) * 1e6, "um"),
        ("R_dc",             resistance_dc(g),                 "ohm"),
        ("R_series",         series_resistance(g),             "ohm"),
        ("Q_estimate",       quality_estimate(g),              ""),
        ("Q_stated",         quality(g),                       ""),
        ("C_area",           area_capacitance(g) * 1e15,       "fF"),
        ("C_fringe",         fringe_capacitance(g) * 1e15,     "fF"),
        ("C_substrate",      substrate_capacitance(g) * 1e15,  "fF"),
        ("C_per_port",       substrate_capacitance(g) / 2 * 1e15, "fF"),
        ("C_all_shielded",   (area_capacitance(g) + fringe_capacitance_shielded(g)) * 1e15,
                                                               "fF"),
    ]
    return [f"{name:<17} = {value:.5g} {unit}".rstrip() for name, value, unit in figures]


# ----------------------------------------------------------------------
# Model file
# ----------------------------------------------------------------------

def _number(value):
    return f"{value:.10g}"


def model_text(default=None):
    """The inductor2 subcircuit, its L, R and C as .param expressions."""
    g = default or geometry(spiral.SPIRAL_TEST)
    rules = SUBSTRATE
    constants = [
        ("piv",   math.pi),       ("mu0",   MU0),           ("freq",  FREQUENCY),
        ("k1",    WHEELER_K1),    ("k2",    WHEELER_K2),    ("tanq",  TAN_EIGHTH),
        ("rsh2",  TM2_SHEET),     ("t2",    TM2_THICK),
        ("rsh1",  TM1_SHEET),     ("t1",    TM1_THICK),
        ("rvia",  TV2_OHM),       ("keep",  KEEPOUT),
        ("vsize", TV2_SIZE),      ("vspace", TV2_SPACE),    ("vencl", TV2_ENCL),
        ("ca2",   rules.area2),   ("cf2",   rules.fringe2),
        ("ca1",   rules.area1),   ("cf1",   rules.fringe1),
        ("halo",  rules.halo),    ("shf",   SHIELD_FACTOR * 1e12),
    ]
    lines = [
        "* Generated by areprim.spiral_model (python -m areprim.spiral_model); do not edit",
        "* inductor2: octagonal spiral, series L and R, substrate C half at each port",
        "* Substrate C: area and fringe rules of the kit's Magic tech file, nominal style",
        "",
        f".subckt inductor2 p m sub w={_number(g.w)} s={_number(g.s)} "
        f"d={_number(g.d)} nr_r={g.nr_r} cox=1",
    ]
    for name, value in constants:
        lines.append(f".param {name:<6} = {_number(value)}")
    lines += [
        "",
        "* inductance",
        ".param dout   = {d + 2*nr_r*w + 2*(nr_r-1)*s}",
        ".param davg   = {(dout + d)/2}",
        ".param fill   = {(dout - d)/(dout + d)}",
        ".param lval   = {k1*mu0*nr_r*nr_r*davg/(1 + k2*fill)}",
        "",
        "* track lengths",
        ".param pitch  = {w + s}",
        ".param len2   = {16*tanq*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r-1)/2) + w + keep}",
        ".param len1   = {(nr_r-1)*pitch + 1.5*w + keep + (nr_r-1)*pitch}",
        "",
        "* conductor loss at the design frequency",
        ".param dep2   = {sqrt(rsh2*t2/(piv*freq*mu0))}",
        ".param dep1   = {sqrt(rsh1*t1/(piv*freq*mu0))}",
        ".param skin2  = {t2/(dep2*(1 - exp(-t2/dep2)))}",
        ".param skin1  = {t1/(dep1*(1 - exp(-t1/dep1)))}",
        ".param cuts   = {pow(max(floor((w - 2*vencl + vspace)/(vsize + vspace) + 1e-9), 1), 2)}",
        ".param rac    = {rsh2*len2/w*skin2 + rsh1*len1/w*skin1 + (2*(nr_r-1) + 1)*rvia/cuts}",
        ".param qval   = {2*piv*freq*lval/rac}",
        ".param rval   = {2*piv*freq*lval/qval}",
        "",
        "* capacitance to substrate, area plus fringe",
        ".param area2  = {w*len2 - nr_r*s*w - (3*nr_r - 2)*w*w}",
        ".param up     = {(nr_r-1)*pitch + 2*w + keep}",
        ".param jump   = {pitch + w}",
        ".param area1  = {w*(up + (nr_r-1)*jump)}",
        ".param free2  = {16*tanq*(d/2 + dout/2) - 2*s - w + 2*(w + keep)}",
        ".param face2  = {16*tanq*(nr_r-1)*(d + w + (nr_r-1)*pitch)}",
        ".param orth2  = {face2/2 - 2*(nr_r-1)*s + 2*nr_r*w}",
        ".param shd2   = {s < halo ? 2/piv*atan(shf*ca2*s) : 1}",
        ".param shd1   = {s < halo ? 2/piv*atan(shf*ca1*s) : 1}",
        ".param edge1  = {2*(up + w) + (nr_r-1)*2*(jump + w)}",
        ".param face1  = {nr_r > 1 ? 2*jump + 2*w*(nr_r-2) : 0}",
        ".param cval   = {cox*(ca2*area2 + ca1*area1"
        " + cf2*(free2 + face2/2 + shd2*orth2) + cf1*(edge1 - (1 - shd1)*face1))}",
        "",
        "l1 p  mid {lval}",
        "r1 mid m  {rval}",
        "c1 p  sub {cval/2}",
        "c2 m  sub {cval/2}",
        ".ends inductor2",
        "",
    ]
    return "\n".join(lines)


def write_model(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model_text())
    return path


# ----------------------------------------------------------------------
# Second simulation of the model file
# ----------------------------------------------------------------------

class ModelCheckError(RuntimeError):
    """The model file could not be simulated or gave no figures."""


CHECK_DECK = """* inductor2 model check
.include {library}
i1 0 p ac 1
x1 p 0 0 inductor2 w={w} s={s} d={d} nr_r={nr_r} cox=0
i2 0 q ac 1
x2 q open 0 inductor2 w={w} s={s} d={d} nr_r={nr_r} cox=1
i3 0 r ac 1
x3 r 0 0 inductor2 cox=0
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let rval = real(v(p))
echo "resistance = $&rval"
let lval = imag(v(p))/(2*pi*{frequency})
echo "inductance = $&lval"
let ldefault = imag(v(r))/(2*pi*{frequency})
echo "default_inductance = $&ldefault"
ac lin 1 1e6 1e6
let cval = imag(1/v(q))/(2*pi*1e6)
echo "capacitance = $&cval"
.endc
.end
"""

CHECK_FIGURES = ("resistance", "inductance", "capacitance", "default_inductance")


def simulate_model(library, g, folder, timeout=120):
    """R and L at 2.38 GHz and C at 1 MHz, as ngspice reads the model file.

    A third instance takes the defaults of w, s, d and nr_r from the
    subcircuit line, so a garbled default fails here too.
    """
    library = Path(library)
    if not library.is_file():
        raise ModelCheckError(f"no model file {library}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "inductor2_check.sp"
    deck.write_text(CHECK_DECK.format(library=library.resolve(), w=_number(g.w),
                                      s=_number(g.s), d=_number(g.d), nr_r=g.nr_r,
                                      frequency=_number(FREQUENCY)))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                             capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelCheckError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ModelCheckError(f"ngspice ran over {timeout} s") from error
    output = run.stdout + run.stderr
    if run.returncode != 0 or "error" in output.lower():
        raise ModelCheckError(f"ngspice failed on {library}:\n{output[-2000:]}")
    figures = {}
    for line in run.stdout.splitlines():
        key, _, text = line.partition("=")
        key = key.strip()
        if key in CHECK_FIGURES:
            try:
                figures[key] = float(text.strip().split()[0])
            except (ValueError, IndexError) as error:
                raise ModelCheckError(f"unreadable line {line!r}") from error
    missing = [key for key in CHECK_FIGURES if key not in figures]
    if missing:
        raise ModelCheckError(f"ngspice printed no {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.spiral_model")
    parser.add_argument("--out", default="build/models/inductor2.lib", type=Path)
    parser.add_argument("--report", action="store_true",
                        help="print the figures of the spiral_test spiral")
    args = parser.parse_args(argv)
    path = write_model(args.out)
    print(f"wrote {path}")
    if args.report:
        for line in report_lines(spiral.SPIRAL_TEST):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
