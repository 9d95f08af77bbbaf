# ======================================================================
# writer.py              Model file, its ngspice check and the report
# ======================================================================

import argparse
import math
import sys
from pathlib import Path

from areprim import ngspice
from areprim.primitives import spiral
from areprim.spiral_model.capacitance import (SHIELD_FACTOR, SUBSTRATE, area_capacitance,
                                              fringe_capacitance,
                                              fringe_capacitance_shielded,
                                              substrate_capacitance)
from areprim.spiral_model.geometry import (FREQUENCY, KEEPOUT, MU0, TAN_EIGHTH,
                                           TM1_SHEET, TM1_THICK, TM2_SHEET, TM2_THICK,
                                           TV2_ENCL, TV2_OHM, TV2_SIZE, TV2_SPACE,
                                           geometry, track_length_tm1, track_length_tm2,
                                           via_cuts, via_pads)
from areprim.spiral_model.inductance import (FILAMENTS, WHEELER_K1, WHEELER_K2,
                                             inductance, inductance_current_sheet,
                                             inductance_partial)
from areprim.spiral_model.resistance import (METAL, PPM, quality, quality_estimate,
                                             resistance_dc, series_resistance, skin_depth,
                                             tempco, tempco_mix, temperature_factor)
from areprim.spiral_model.substrate import (BULK, EPS0, OHM_CM, effective_quality,
                                            footprint_radius, network, self_resonance)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report_lines(record):
    """The datasheet figures of one spiral, one 'name = value unit' a line."""
    g = geometry(record)
    drawn = spiral.plan(record)
    partial = inductance_partial(record)
    branch = network(g)
    shielded = area_capacitance(g) + fringe_capacitance_shielded(g)
    figures = [
        ("w_drawn",                record.w,                                       "um"),
        ("s_drawn",                record.s,                                       "um"),
        ("d_drawn",                record.d,                                       "um"),
        ("turns",                  record.turns,                                   ""),
        ("w_deck",                 g.w * 1e6,                                      "um"),
        ("s_deck",                 g.s * 1e6,                                      "um"),
        ("d_deck",                 g.d * 1e6,                                      "um"),
        ("nr_r_deck",              g.nr_r,                                         ""),
        ("outer_diameter",         record.outer_diameter,                          "um"),
        ("keepout",                record.keepout,                                 "um"),
        ("marker_size",            2 * drawn.marker,                               "um"),
        ("length_tm2",             track_length_tm2(g) * 1e6,                      "um"),
        ("length_tm1",             track_length_tm1(g) * 1e6,                      "um"),
        ("via_pads",               via_pads(g),                                    ""),
        ("via_cuts_per_pad",       via_cuts(g),                                    ""),
        ("L_wheeler",              inductance(g) * 1e9,                            "nH"),
        ("L_current_sheet",        inductance_current_sheet(g) * 1e9,              "nH"),
        ("L_partial",              partial * 1e9,                                  "nH"),
        ("filaments",              FILAMENTS,                                      ""),
        ("wheeler_excess",         (inductance(g) / partial - 1) * 100,            "%"),
        ("skin_depth_tm2",         skin_depth(TM2_SHEET, TM2_THICK) * 1e6,         "um"),
        ("skin_depth_tm1",         skin_depth(TM1_SHEET, TM1_THICK) * 1e6,         "um"),
        ("R_dc",                   resistance_dc(g),                               "ohm"),
        ("R_series",               series_resistance(g),                           "ohm"),
        ("R_series_0C",            series_resistance(g, 0.0),                      "ohm"),
        ("R_series_50C",           series_resistance(g, 50.0),                     "ohm"),
        ("tempco_R",               tempco() / PPM,                                 "ppm/K"),
        ("tempco_length_mix",      tempco_mix(g) / PPM,                            "ppm/K"),
        ("Q_estimate",             quality_estimate(g),                            ""),
        ("Q_stated",               quality(g),                                     ""),
        ("C_area",                 area_capacitance(g) * 1e15,                     "fF"),
        ("C_fringe",               fringe_capacitance(g) * 1e15,                   "fF"),
        ("C_substrate",            substrate_capacitance(g) * 1e15,                "fF"),
        ("C_per_port",             substrate_capacitance(g) / 2 * 1e15,            "fF"),
        ("C_all_shielded",         shielded * 1e15,                                "fF"),
        ("rho_substrate",          BULK.resistivity / OHM_CM,                      "ohm cm"),
        ("eps_r_substrate",        BULK.permittivity,                              ""),
        ("footprint_radius",       footprint_radius(g) * 1e6,                      "um"),
        ("R_sub_per_port",         branch.rsub,                                    "ohm"),
        ("C_sub_per_port",         branch.csub * 1e15,                             "fF"),
        ("Q_effective",            effective_quality(g),                           ""),
        ("Q_effective_0C",         effective_quality(g, temperature=0.0),          ""),
        ("Q_effective_50C",        effective_quality(g, temperature=50.0),         ""),
        ("Q_effective_rho_min",    effective_quality(g, rho=BULK.resistivity_min), ""),
        ("Q_effective_rho_max",    effective_quality(g, rho=BULK.resistivity_max), ""),
        ("Q_effective_rho_0",      effective_quality(g, rho=0.0),                  ""),
        ("f_self_resonance",       self_resonance(g) / 1e9,                        "GHz"),
        ("f_self_resonance_rho_0", self_resonance(g, rho=0.0) / 1e9,               "GHz"),
    ]
    return [f"{name:<22} = {value:.5g} {unit}".rstrip() for name, value, unit in figures]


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
        ("rvia",  TV2_OHM),       ("keep",  KEEPOUT),       ("tcr",   tempco()),
        ("vsize", TV2_SIZE),      ("vspace", TV2_SPACE),    ("vencl", TV2_ENCL),
        ("ca2",   rules.area2),   ("cf2",   rules.fringe2),
        ("ca1",   rules.area1),   ("cf1",   rules.fringe1),
        ("halo",  rules.halo),    ("shf",   SHIELD_FACTOR * 1e12),
        ("eps0",  EPS0),          ("epsr",  BULK.permittivity),
    ]
    lines = [
        "* Generated by areprim.spiral_model (python -m areprim.spiral_model); do not edit",
        "* inductor2: octagonal spiral, series L and R, and at each port half of the",
        "* oxide C in series with a substrate branch (R parallel C) to sub",
        "* Oxide C: area and fringe rules of the kit's Magic tech file, nominal style",
        "* Substrate branch: the outer octagon as a disc on a half-space of resistivity",
        "* rho (ohm m), split between the ports; cox scales every capacitor",
        "* lead (H) adds the inductance of wiring in series, zero unless a study sets it",
        f"* Series R: stated at {METAL.reference:g} C, first-order coefficient tcr of "
        "TopMetal2",
        "",
        f".subckt inductor2 p m sub w={_number(g.w)} s={_number(g.s)} "
        f"d={_number(g.d)} nr_r={g.nr_r} cox=1 rho={_number(BULK.resistivity)} lead=0",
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
        "* substrate branch of each port",
        ".param foot   = {sqrt(2*tanq*dout*dout/piv)}",
        ".param rsub   = {rho/(2*foot)}",
        ".param csub   = {cox*2*eps0*epsr*foot}",
        "",
        "* the reference of tc1 is pinned here, whatever tnom a deck sets",
        f".model rmetal r tnom={_number(METAL.reference)}",
        "",
        "l1 p  mid {lval + lead}",
        "r1 mid m  rmetal r={rval} tc1={tcr}",
        "c1 p  bp  {cval/2}",
        "c2 m  bm  {cval/2}",
        "r2 bp sub {rsub}",
        "c3 bp sub {csub}",
        "r3 bm sub {rsub}",
        "c4 bm sub {csub}",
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
.temp {temperature}
i1 0 p ac 1
x1 p 0 0 inductor2 w={w} s={s} d={d} nr_r={nr_r} cox=0
i2 0 q ac 1
x2 q open 0 inductor2 w={w} s={s} d={d} nr_r={nr_r} cox=1
i3 0 r ac 1
x3 r 0 0 inductor2 cox=0
.control
set num_threads=1
set numdgt=12
ac lin 1 {frequency} {frequency}
let resistance = real(v(p))
print resistance
let inductance = imag(v(p))/(2*pi*{frequency})
print inductance
let default_inductance = imag(v(r))/(2*pi*{frequency})
print default_inductance
ac lin 1 1e6 1e6
let capacitance = imag(1/v(q))/(2*pi*1e6)
print capacitance
.endc
.end
"""

CHECK_FIGURES = ("resistance", "inductance", "capacitance", "default_inductance")


def simulate_model(library, g, folder, temperature=None, timeout=120):
    """R and L at 2.38 GHz and C at 1 MHz, as ngspice reads the model file.

    The deck runs at temperature in C, the metals' reference by default.
    A third instance takes the defaults of w, s, d and nr_r from the
    subcircuit line, so a garbled default fails here too.
    """
    library = Path(library)
    if not library.is_file():
        raise ModelCheckError(f"no model file {library}")
    deck = CHECK_DECK.format(library=library.resolve(), w=_number(g.w),
                             s=_number(g.s), d=_number(g.d), nr_r=g.nr_r,
                             frequency=_number(FREQUENCY),
                             temperature=_temperature(temperature))
    printed = _run(deck, library, folder, "inductor2_check", timeout)
    return _figures(printed, CHECK_FIGURES)


IMPEDANCE_DECK = """* inductor2 impedance check
.include {library}
.temp {temperature}
i1 0 p ac 1
x1 p 0 0 inductor2 w={w} s={s} d={d} nr_r={nr_r}{rho}
i2 0 q ac 1
x2 0 q 0 inductor2 w={w} s={s} d={d} nr_r={nr_r}{rho}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let p_real = real(v(p))
let p_imag = imag(v(p))
let m_real = real(v(q))
let m_imag = imag(v(q))
echo "p_real = $&p_real"
echo "p_imag = $&p_imag"
echo "m_real = $&m_real"
echo "m_imag = $&m_imag"
ac dec {per_decade} {low} {high}
let reactance = imag(v(p))
meas ac crossing when reactance=0 fall=1
echo "resonance = $&crossing"
.endc
.end
"""

IMPEDANCE_FIGURES = ("p_real", "p_imag", "m_real", "m_imag", "resonance")
SWEEP_PER_DECADE  = 1000
SWEEP_LOW         = 1e8             # Hz
SWEEP_HIGH        = 1e12


def simulate_impedance(library, g, folder, rho=None, temperature=None, timeout=120):
    """One-port impedances at 2.38 GHz and the self-resonance, by ngspice.

    The impedance into p is taken with m and sub grounded, the one into m
    with p and sub grounded, and the self-resonance from a sweep of the
    first. Where rho (ohm m) is None the instance takes the model's own,
    and where temperature (C) is None the deck runs at the metals'
    reference.
    """
    library = Path(library)
    if not library.is_file():
        raise ModelCheckError(f"no model file {library}")
    deck = IMPEDANCE_DECK.format(library=library.resolve(), w=_number(g.w),
                                 s=_number(g.s), d=_number(g.d), nr_r=g.nr_r,
                                 rho="" if rho is None else f" rho={_number(rho)}",
                                 frequency=_number(FREQUENCY),
                                 temperature=_temperature(temperature),
                                 per_decade=SWEEP_PER_DECADE,
                                 low=_number(SWEEP_LOW), high=_number(SWEEP_HIGH))
    printed = _run(deck, library, folder, "inductor2_impedance", timeout)
    figures = _figures(printed, IMPEDANCE_FIGURES)
    return {"p": complex(figures["p_real"], figures["p_imag"]),
            "m": complex(figures["m_real"], figures["m_imag"]),
            "resonance": figures["resonance"]}


def _temperature(temperature):
    if temperature is None:
        return _number(METAL.reference)
    temperature_factor(temperature)
    return _number(temperature)


def _run(deck, library, folder, stem, timeout):
    try:
        return ngspice.run_deck(deck, str(library), folder, stem, timeout)
    except ngspice.MeasureError as error:
        raise ModelCheckError(str(error)) from error


def _figures(printed, names):
    """The 'name = value' lines that a check deck echoes, each exactly once."""
    figures = {}
    for line in printed.splitlines():
        key, _, text = line.partition("=")
        key = key.strip()
        if key in names:
            if key in figures:
                raise ModelCheckError(f"ngspice printed {key} twice")
            try:
                value = float(text.strip().split()[0])
            except (ValueError, IndexError) as error:
                raise ModelCheckError(f"unreadable line {line!r}") from error
            if not math.isfinite(value):
                raise ModelCheckError(f"unreadable line {line!r}")
            figures[key] = value
    missing = [key for key in names if key not in figures]
    if missing:
        raise ModelCheckError(f"ngspice printed no {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.spiral_model")
    parser.add_argument("--out", default="build/models/inductor2.lib", type=Path)
    parser.add_argument("--report", action="store_true",
                        help="print the figures of the spiral_test spiral")
    parser.add_argument("--record", nargs=4, metavar=("W", "S", "D", "TURNS"),
                        help="report this spiral (um, um, um, turns) instead")
    args = parser.parse_args(argv)
    record = spiral.SPIRAL_TEST
    if args.record:
        w, s, d, turns = args.record
        try:
            record = spiral.SpiralRecord(w=float(w), s=float(s), d=float(d), turns=int(turns))
        except ValueError as error:
            parser.error(f"--record: {error}")
    path = write_model(args.out)
    print(f"wrote {path}")
    if args.report:
        for line in report_lines(record):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
