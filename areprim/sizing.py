# ======================================================================
# sizing.py              Hand sizing of the LNA input stage
# ======================================================================

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from areprim import ngspice
from areprim.primitives import spiral
from areprim.spiral_model import geometry, one_port_impedance
from areprim.spiral_model import network as spiral_network
from areprim.spiral_model.substrate import branch_admittance

# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------

FREQUENCY    = 2.38e9      # Hz
SOURCE_OHM   = 50.0
MATCH_CENTRE = 50.0        # ohm, Re{Zin} at 2.38 GHz
BOLTZMANN    = 1.380649e-23
T0           = 290.0
ZERO_C       = 273.15

# delta is taken as twice gamma, the long-channel ratio.
DELTA_PER_GAMMA = 2.0

L_TOLERANCE = 0.03         # relative error of a picked spiral's effective L

SPIRAL_WIDTHS    = (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
SPIRAL_SPACES    = (2.1,)
SPIRAL_DIAMETERS = tuple(float(d) for d in range(60, 361, 10))
SPIRAL_TURNS     = (1, 2, 3, 4, 5, 6)

OP_FILE = "m1_op.txt"
OP_KEYS = ("ids", "vgs", "vds", "vth", "gm", "gmb", "gds", "gd0", "cgs", "cgd", "cgb",
           "csb", "cdb", "rg", "sid", "temp")


class SizingError(RuntimeError):
    """A sizing step has no usable answer."""


class OperatingPointError(SizingError):
    """The operating-point file is missing or can't be read."""


# ----------------------------------------------------------------------
# Operating point of M1
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingPoint:
    """M1's small-signal values in SI units.

    cgs and cgd hold the intrinsic and the overlap capacitance, csb and
    cdb the intrinsic and the junction capacitance, and gd0
    is the channel conductance at the same gate voltage with no drain
    voltage.
    """

    ids:  float
    vgs:  float
    vds:  float
    vth:  float
    gm:   float
    gmb:  float
    gds:  float
    gd0:  float
    cgs:  float
    cgd:  float
    cgb:  float
    csb:  float
    cdb:  float
    rg:   float
    sid:  float
    temp: float

    def __post_init__(self):
        for key in OP_KEYS:
            value = getattr(self, key)
            if not math.isfinite(value):
                raise OperatingPointError(f"operating point {key} = {value} is not finite")
        for key in ("ids", "gm", "gds", "gd0", "cgs", "cgd", "sid"):
            if getattr(self, key) <= 0:
                raise OperatingPointError(f"operating point {key} = {getattr(self, key)} "
                                          f"must be positive")

    @property
    def omega_t(self):
        """gm over Cgs; Cgd is left out because M1's drain sees the cascode."""
        return self.gm / self.cgs

    @property
    def alpha(self):
        return self.gm / self.gd0

    @property
    def gamma(self):
        """Channel noise coefficient from the model's white drain noise."""
        return self.sid / (4 * BOLTZMANN * (self.temp + ZERO_C) * self.gd0)


def mos_section(corner):
    """cornerMOSlv section of a signoff process name (tt) or a section name."""
    name = corner if corner.startswith("mos_") else f"mos_{corner}"
    if name not in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
        raise ValueError(f"unknown MOS corner {corner!r}")
    return name


def operating_point_deck(device, drain_current=None, gate_voltage=None, drain_voltage=0.6,
                         source_voltage=0.0, corner="tt", temp=27.0, output=OP_FILE):
    """ngspice deck that writes M1's operating point to output.

    Either drain_current or gate_voltage sets the bias. A copy of M1 at
    the same gate and source voltage with no drain voltage gives gd0.
    """
    if (drain_current is None) == (gate_voltage is None):
        raise ValueError("give exactly one of drain_current and gate_voltage")
    models = ngspice.models_dir() / "cornerMOSlv.lib"
    size = f"w={device.width:g}u l={device.l:g}u ng={device.fingers}"
    lines = ["* M1 operating point written by areprim.sizing",
             f".lib {models} {mos_section(corner)}",
             f".temp {temp:g}",
             f"vd d 0 {drain_voltage:g}",
             f"vs s 0 {source_voltage:g}",
             "vd0 d0 s 0"]

    if drain_current is None:
        lines.append(f"vg g 0 {gate_voltage:g}")
    else:
        # The drain current's error is integrated on x through 1 Gohm, and
        # the gate follows x through a logistic clamp from 0.2 to 1.2 V
        # over the source, because an open loop let op settle at megavolts.
        lines += [f"itarget 0 x dc {drain_current:g}",
                  "rx x 0 1e9",
                  "fsense 0 x vd 1",
                  "bg g s v = 0.2 + 1.0 / (1 + exp(-v(x)))",
                  ".nodeset v(x)=0"]

    lines += [f"xm1 d g s 0 sg13_lv_nmos {size}",
              f"xm0 d0 g s 0 sg13_lv_nmos {size}",
              ".control",
              "op",
              "let ids = @n.xm1.nsg13_lv_nmos[ids]",
              "let vgs = v(g) - v(s)",
              "let vds = v(d) - v(s)",
              "let vth = @n.xm1.nsg13_lv_nmos[vth]",
              "let gm = @n.xm1.nsg13_lv_nmos[gm]",
              "let gmb = @n.xm1.nsg13_lv_nmos[gmb]",
              "let gds = @n.xm1.nsg13_lv_nmos[gds]",
              "let gd0 = @n.xm0.nsg13_lv_nmos[gds]",
              "let cgs = @n.xm1.nsg13_lv_nmos[cgs] + @n.xm1.nsg13_lv_nmos[cgsol]",
              "let cgd = @n.xm1.nsg13_lv_nmos[cgd] + @n.xm1.nsg13_lv_nmos[cgdol]",
              "let cgb = @n.xm1.nsg13_lv_nmos[cgb]",
              "let csb = @n.xm1.nsg13_lv_nmos[csb] + @n.xm1.nsg13_lv_nmos[cjs]",
              "let cdb = @n.xm1.nsg13_lv_nmos[cdb] + @n.xm1.nsg13_lv_nmos[cjd]",
              "let rg = @n.xm1.nsg13_lv_nmos[rg]",
              "let sid = @n.xm1.nsg13_lv_nmos[sid]",
              f"let temp = {temp:g}",
              f'echo "* written by areprim.sizing" > {output}']
    lines += [f'echo "{key} = $&{key}" >> {output}' for key in OP_KEYS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_operating_point(path):
    """OperatingPoint from a file of 'name = number' lines, every key once."""
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"operating-point file missing: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in OP_KEYS:
            raise OperatingPointError(f"{path}:{number}: unreadable line {line!r}")
        key, text = match.groups()
        if key in found:
            raise OperatingPointError(f"{path}:{number}: {key} given twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise OperatingPointError(f"{path}:{number}: {key} = {text!r} is not a number") \
                from None
    missing = [key for key in OP_KEYS if key not in found]
    if missing:
        raise OperatingPointError(f"{path}: no {', '.join(missing)}")
    return OperatingPoint(**found)


def operating_point(device, folder, **bias):
    """Run the operating-point deck in folder and read what it wrote."""
    folder = Path(folder)
    (folder / OP_FILE).unlink(missing_ok=True)
    ngspice.run_deck(operating_point_deck(device, **bias), "M1 operating point",
                     folder, "m1_op")
    return read_operating_point(folder / OP_FILE)


# ----------------------------------------------------------------------
# Spirals at the working frequency
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SpiralFigures:
    """Effective series L in H, R in ohm and Q of a spiral's one-port."""

    inductance: float
    resistance: float
    quality:    float
    impedance:  complex


def spiral_figures(record, frequency=FREQUENCY, rho=None):
    impedance = one_port_impedance(geometry(record), frequency, rho)
    omega = 2 * math.pi * frequency
    return SpiralFigures(inductance=impedance.imag / omega, resistance=impedance.real,
                         quality=impedance.imag / impedance.real, impedance=impedance)


def spiral_candidates(widths=SPIRAL_WIDTHS, spaces=SPIRAL_SPACES,
                      diameters=SPIRAL_DIAMETERS, turns=SPIRAL_TURNS):
    """Every record of the grid that the spiral generator accepts."""
    found = []
    for w in widths:
        for s in spaces:
            for d in diameters:
                for n in turns:
                    try:
                        found.append(spiral.SpiralRecord(w=w, s=s, d=d, turns=n))
                    except ValueError:
                        continue
    return found


def pick_spiral(inductance, tolerance=L_TOLERANCE, candidates=None, frequency=FREQUENCY):
    """The record of best effective Q whose effective L is within tolerance.

    Equal Q goes to the smaller outer diameter.
    """
    if not (math.isfinite(inductance) and inductance > 0):
        raise SizingError(f"no spiral can give {inductance} H")
    pool = spiral_candidates() if candidates is None else candidates
    fits = []
    for record in pool:
        figures = spiral_figures(record, frequency)
        if figures.inductance > 0 and abs(figures.inductance / inductance - 1) <= tolerance:
            fits.append((-figures.quality, record.outer_diameter, record, figures))
    if not fits:
        raise SizingError(f"no candidate spiral within {tolerance:.0%} of "
                          f"{inductance * 1e9:.3f} nH")
    fits.sort(key=lambda item: item[:2])
    return fits[0][2], fits[0][3]


# ----------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SpiralParts:
    """A spiral as its model draws it: series R + jwL, a branch at each port."""

    series: complex
    shunt:  complex

    @classmethod
    def ideal(cls, impedance):
        return cls(complex(impedance), 0j)

    def scaled(self, frequency):
        """The parts at frequency, the series L and the branch as pure C."""
        scale = frequency / FREQUENCY
        return SpiralParts(complex(self.series.real, self.series.imag * scale),
                           complex(self.shunt.real, self.shunt.imag * scale))


def spiral_parts(record, frequency=FREQUENCY, rho=None):
    elements = spiral_network(geometry(record), rho)
    omega = 2 * math.pi * frequency
    return SpiralParts(complex(elements.resistance, omega * elements.inductance),
                       complex(branch_admittance(elements, frequency)))


@dataclass(frozen=True)
class InputNetwork:
    """M1 with its input parts as the hand model sees them.

    block is the DC-block capacitance in F (0 for none) and bias the
    gate-line resistor in ohm (infinite for none). M2 is taken as a copy
    of M1, and load is the admittance at its drain (None for an AC
    ground there), because M2's gds lifts its source impedance with the
    load and so sets the Miller share of Cgd.
    """

    op:     OperatingPoint
    gate:   SpiralParts
    source: SpiralParts
    block:  float = 0.0
    bias:   float = math.inf
    load:   complex = None

    def scaled(self, frequency):
        load = None if self.load is None else complex(self.load.real,
                                                      self.load.imag * FREQUENCY / frequency)
        return replace(self, gate=self.gate.scaled(frequency),
                       source=self.source.scaled(frequency), load=load)


def gate_impedance(network, frequency=FREQUENCY):
    """Impedance into M1's gate node with Lg's branch there, Lg excluded."""
    op = network.op
    omega = 2 * math.pi * frequency
    ygs, ygd, ygb = 1j * omega * op.cgs, 1j * omega * op.cgd, 1j * omega * op.cgb
    ysb = 1j * omega * op.csb
    ybias = 0.0 if math.isinf(network.bias) else 1 / network.bias
    ygate = ygs + ygd + ygb + ybias + network.gate.shunt
    ysource = 1 / network.source.series + network.source.shunt + ysb
    ymiddle = 1j * omega * (op.cdb + op.cgs + op.csb)
    cascode = op.gm + op.gmb + op.gds

    # Nodes g, s, d and M2's drain o, M2 taken as a copy of M1 with its
    # gate grounded. Each channel carries gm vgs + gds vds - gmb vsb.
    matrix = np.zeros((4, 4), dtype=complex)
    matrix[0, :3] = [ygate, -ygs, -ygd]
    matrix[1, :3] = [-ygs - op.gm, ygs + ysource + op.gm + op.gds + op.gmb, -op.gds]
    matrix[2, :3] = [-ygd + op.gm, -op.gm - op.gds - op.gmb, ygd + op.gds + ymiddle + cascode]
    if network.load is None:
        matrix[3, 3] = 1.0
    else:
        matrix[2, 3] = -op.gds
        matrix[3, 2:] = [-cascode, network.load + 1j * omega * (op.cdb + op.cgd) + op.gds]
    voltages = np.linalg.solve(matrix, np.array([1, 0, 0, 0], dtype=complex))
    return complex(voltages[0])


def input_impedance(network, frequency=FREQUENCY):
    """Zin at RFIN: the DC block, Lg's branch at its input and Lg in series."""
    omega = 2 * math.pi * frequency
    block = 0.0 if network.block <= 0 else 1 / (1j * omega * network.block)
    inner = network.gate.series + gate_impedance(network, frequency)
    return block + 1 / (1 / inner + network.gate.shunt)


def resonance(network, low=1.0e9, high=5.0e9, points=401):
    """Frequency where Im{Zin} of the hand model rises through zero."""
    def reactance(frequency):
        return input_impedance(network.scaled(frequency), frequency).imag

    grid = np.geomspace(low, high, points)
    values = [reactance(frequency) for frequency in grid]
    for index in range(points - 1):
        if values[index] < 0 <= values[index + 1]:
            below, above = grid[index], grid[index + 1]
            for _ in range(60):
                middle = math.sqrt(below * above)
                if reactance(middle) < 0:
                    below = middle
                else:
                    above = middle
            return math.sqrt(below * above)
    raise SizingError(f"Im{{Zin}} does not cross zero from {low:g} to {high:g} Hz")


def textbook_resistance(op, source_inductance):
    """Re{Zin} = omegaT Ls of the textbook input, omegaT = gm / Cgs."""
    return op.omega_t * source_inductance


def textbook_resonance(op, gate_inductance, source_inductance):
    return 1 / (2 * math.pi * math.sqrt((gate_inductance + source_inductance) * op.cgs))


# ----------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class NoiseTerms:
    """Terms of the noise factor F; nf_db is 10 log10 F."""

    drain:  float
    middle: float
    gate:   float
    series: float
    shunt:  float

    @property
    def factor(self):
        return 1 + self.drain + self.middle + self.gate + self.series + self.shunt

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)


def induced_gate_kappa(op, frequency=FREQUENCY, source=SOURCE_OHM):
    """kappa of the noise expression for the series-matched input.

    With Lg + Ls resonant with Cgs and gm Ls / Cgs = Rs, the induced gate
    noise adds alpha delta (1 + (omega0 Cgs Rs)^2) / (5 gm Rs) to F, its
    correlation with the drain noise left out.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise SizingError(f"kappa needs a positive frequency, not {frequency}")
    if not (math.isfinite(source) and source > 0):
        raise SizingError(f"kappa needs a positive source resistance, not {source}")
    product = 2 * math.pi * frequency * op.cgs * source
    return 5 / (1 + product ** 2)


def noise_terms(network, frequency=FREQUENCY, source=SOURCE_OHM, temp=None):
    """The reference paper's noise expression plus the input's own loss.

    The device terms take Req as the source resistance, omegaT = gm / Cgs,
    omega0 = 2 pi frequency and kappa from induced_gate_kappa. The series
    loss of Lg and Ls and M1's gate resistance add R / Rs. A shunt
    conductance G (the gate-line resistor, Lg's substrate branches) adds
    |Z|^2 G / Rs, where Z is the series impedance from the source to its
    node.
    """
    op = network.op
    omega = 2 * math.pi * frequency
    ratio = (omega / op.omega_t) ** 2
    gamma, alpha = op.gamma, op.alpha
    delta = DELTA_PER_GAMMA * gamma
    gm_req = op.gm * source
    kappa = induced_gate_kappa(op, frequency, source)

    block = 0.0 if network.block <= 0 else 1 / (1j * omega * network.block)
    entry = source + block
    gate_node = entry + network.gate.series
    conductance = network.gate.shunt.real
    if not math.isinf(network.bias):
        conductance += 1 / network.bias
    shunt = (abs(entry) ** 2 * network.gate.shunt.real
             + abs(gate_node) ** 2 * conductance) / source
    loss = network.gate.series.real + network.source.series.real + op.rg

    # A temperature other than T0 scales the circuit's own noise.
    scale = 1.0 if temp is None else (temp + ZERO_C) / T0
    return NoiseTerms(drain=scale * ratio * gamma / alpha * gm_req,
                      middle=scale * ratio * gamma / alpha * 2 / kappa,
                      gate=scale * alpha * delta / (kappa * gm_req),
                      series=scale * loss / source,
                      shunt=scale * shunt)


# ----------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Sizing:
    """Spirals of the input match and the hand figures they give."""

    op:             OperatingPoint
    gate_spiral:    spiral.SpiralRecord
    source_spiral:  spiral.SpiralRecord
    gate:           SpiralFigures
    source:         SpiralFigures
    network:        InputNetwork
    impedance:      complex
    resonance:      float
    noise:          NoiseTerms
    textbook_ls:    float
    textbook_lg:    float

    @property
    def s11_db(self):
        gamma = (self.impedance - SOURCE_OHM) / (self.impedance + SOURCE_OHM)
        return 20 * math.log10(abs(gamma))


def _bisect(function, low, high, steps=60):
    """Root of an increasing function between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise SizingError(f"no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def size_input(op, target=MATCH_CENTRE, block=0.0, bias=math.inf, load=None,
               candidates=None, frequency=FREQUENCY, passes=6, settle=4):
    """Ls for Re{Zin} = target and Lg for Im{Zin} = 0, as picked spirals.

    load is the admittance at M2's drain, as in InputNetwork. Each pass
    sizes an ideal Ls at the Q of the last pass's pick, adds the
    remaining reactance to Lg's effective inductance, and picks both
    spirals again. The first settle passes keep Lg an ideal inductor and
    pick nothing. The textbook figures use Cgs alone.
    """
    omega = 2 * math.pi * frequency
    pool = spiral_candidates() if candidates is None else candidates
    source_q = 6.0
    gate_l = 1 / (omega ** 2 * op.cgs)
    gate = SpiralParts.ideal(1j * omega * gate_l)

    # The first passes keep Lg lossless. Lg from Cgs alone is about twice
    # what the gate needs once Cgd is seen, and its loss would leave too
    # little Re{Zin} for any Ls.
    for step in range(settle + passes):
        def ideal_source(inductance):
            return SpiralParts.ideal(complex(omega * inductance / source_q, omega * inductance))

        def excess(inductance):
            trial = InputNetwork(op, gate, ideal_source(inductance), block, bias, load)
            return input_impedance(trial, frequency).real - target

        source_l = _bisect(excess, 1e-12, 5e-9)
        trial = InputNetwork(op, gate, ideal_source(source_l), block, bias, load)
        gate_l -= input_impedance(trial, frequency).imag / omega
        if step < settle:
            gate = SpiralParts.ideal(1j * omega * gate_l)
            continue

        gate_record, gate_figures = pick_spiral(gate_l, candidates=pool, frequency=frequency)
        source_record, source_figures = pick_spiral(source_l, candidates=pool,
                                                    frequency=frequency)
        gate = spiral_parts(gate_record, frequency)
        source_q = source_figures.quality
        gate_l = gate_figures.inductance

    network = InputNetwork(op, gate, spiral_parts(source_record, frequency), block, bias,
                           load)
    textbook_ls = target / op.omega_t
    return Sizing(op=op, gate_spiral=gate_record, source_spiral=source_record,
                  gate=gate_figures, source=source_figures, network=network,
                  impedance=input_impedance(network, frequency),
                  resonance=resonance(network), noise=noise_terms(network, frequency),
                  textbook_ls=textbook_ls,
                  textbook_lg=1 / (omega ** 2 * op.cgs) - textbook_ls)


# ----------------------------------------------------------------------
# Corner picks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """Figures of the benches at one corner, temperature and supply."""

    corner:  str
    temp:    float
    vdd:     float
    figures: dict

    def figure(self, name):
        if name not in self.figures:
            raise SizingError(f"{self.corner} temp={self.temp:g} vdd={self.vdd:g} "
                              f"has no {name}")
        value = self.figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise SizingError(f"{self.corner} temp={self.temp:g} vdd={self.vdd:g}: "
                              f"{name} = {value!r} is not a number")
        return float(value)

    @property
    def where(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


def _extreme(points, name, pick):
    points = list(points)
    if not points:
        raise SizingError(f"no results to pick the {name} from")
    values = [point.figure(name) for point in points]
    return points[values.index(pick(values))]


def least_gain(points):
    """The point of least s21_db."""
    return _extreme(points, "s21_db", min)


def most_current(points):
    """The point of greatest idd_ma."""
    return _extreme(points, "idd_ma", max)


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------

CONFIG      = Path("signoff/lna.toml")
LIMITS      = Path("signoff/lna.limits.toml")
CELL        = "lna_core"
VARIANTS    = Path("build/sizing")
SIM_TIMEOUT = 900
SIM_CORES   = 4

SIM_LINE = re.compile(r"^(\w+) (\w+) temp=([-0-9.]+) vdd=([-0-9.]+): (.*)$")


def corner_names(limits=LIMITS):
    import tomllib
    table = tomllib.loads(Path(limits).read_text())
    names = [corner["name"] for corner in table.get("corner", [])]
    if not names:
        raise SizingError(f"no corners in {limits}")
    return names


def parse_sim(text, bench):
    """Points of the 'BENCH CORNER temp=T vdd=V: name=value ...' lines."""
    points = []
    for line in text.splitlines():
        match = SIM_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(5).replace(",", " ").split():
            key, _, value = item.partition("=")
            try:
                figures[key] = float(value)
            except ValueError:
                raise SizingError(f"unreadable figure {item!r} in {line!r}") from None
        if not figures:
            raise SizingError(f"no figures in {line!r}")
        points.append(Point(match.group(2), float(match.group(3)), float(match.group(4)),
                            figures))
    if not points:
        raise SizingError(f"signoff sim printed no {bench} figures:\n{text[-2000:]}")
    return points


def run_root(bench, config=CONFIG):
    """Folder, under the sizing's own, where signoff sim leaves a bench's runs."""
    return VARIANTS / "runs" / f"{Path(config).stem}.{bench}"


def simulate(bench, corners, temps, vdds, config=CONFIG, root=Path("."), schematic=True):
    """Run one bench at one or more corners over temperatures and supplies.

    corners is a name or a list of names. The runs are on the schematic
    unless schematic is false, without mismatch samples, in the bench's own
    folder under the sizing's.
    """
    import subprocess
    corners = [corners] if isinstance(corners, str) else list(corners)
    view = ["--schematic"] if schematic else []
    command = ["signoff", "sim", str(config), bench, *view,
               "--corner", ",".join(corners),
               "--at", "temp=" + ",".join(f"{t:g}" for t in temps),
               "--at", "vdd=" + ",".join(f"{v:g}" for v in vdds),
               "--samples", "0", "-j", str(SIM_CORES),
               "--out", run_root(bench, config).as_posix()]
    try:
        run = subprocess.run(command, cwd=root, capture_output=True, text=True,
                             timeout=SIM_TIMEOUT)
    except FileNotFoundError as error:
        raise SizingError("signoff is not on PATH") from error
    # signoff sim exits with 1 when a row misses, which is a result here.
    if run.returncode not in (0, 1):
        raise SizingError(f"{' '.join(command)} failed:\n{(run.stdout + run.stderr)[-2000:]}")
    points = parse_sim(run.stdout, bench)
    expected = len(corners) * len(temps) * len(vdds)
    if len(points) != expected:
        raise SizingError(f"{' '.join(command)} printed {len(points)} points, "
                          f"not {expected}")
    return points


def merge(*groups):
    """One point per corner, temperature and supply with every bench's figures."""
    table = {}
    for group in groups:
        for point in group:
            key = (point.corner, point.temp, point.vdd)
            if key in table:
                figures = dict(table[key].figures)
                figures.update(point.figures)
                table[key] = replace(table[key], figures=figures)
            else:
                table[key] = point
    return list(table.values())


def sweep(corners, temps, vdds, benches=("sp", "noise"), config=CONFIG, root=Path("."),
          schematic=True):
    groups = [simulate(bench, corners, temps, vdds, config, root, schematic)
              for bench in benches]
    return merge(*groups)


def variant_config(name, netlist_text, config=CONFIG, root=Path(".")):
    """A copy of the configuration whose schematic of the core is netlist_text."""
    root = Path(root)
    folder = VARIANTS / name
    (root / folder).mkdir(parents=True, exist_ok=True)
    (root / folder / f"{CELL}.spice").write_text(netlist_text)
    text = (root / config).read_text()
    library = re.compile(r'^(schematic\s*=\s*)"[^"]*"', re.M)
    if len(library.findall(text)) != 1:
        raise SizingError(f"{config} must hold exactly one schematic path")
    text = library.sub(lambda match: f'{match.group(1)}"{folder.as_posix()}/{{cell}}.spice"',
                       text)
    path = folder / f"lna_{name}.toml"
    (root / path).write_text(f"# Written by areprim.sizing from {config}\n" + text)
    return path


def record_config(record, config=CONFIG, root=Path(".")):
    """A copy of the configuration whose schematic of the core is the record's."""
    from areprim import netlist
    from areprim.blocks import lna
    text = netlist.spice_text(lna.schematic(record, CELL), "areprim.sizing")
    return variant_config("sized", text, config, root)


def with_resistivity(netlist_text, rho):
    """The netlist with every inductor2 instance given substrate resistivity rho."""
    pattern = re.compile(r"(nr_r='?\d+'?)")
    lines = netlist_text.splitlines()
    count = 0
    for index, line in enumerate(lines):
        if "nr_r=" in line:
            if "rho=" in line:
                raise SizingError("the netlist already sets rho")
            lines[index] = pattern.sub(lambda match: f"{match.group(1)} rho={rho:g}", line)
            count += 1
    if count == 0:
        raise SizingError("the netlist holds no inductor2 instance")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Comparison with ngspice
# ----------------------------------------------------------------------

# Tolerances of the hand figures against the schematic's runs. A factor
# of 2 in Re{Zin} or in F - 1 is 50 % or 100 % off, and a factor of 2 in
# Lg + Ls or Cgs moves the resonance by 29 % or 41 %.
RESISTANCE_TOLERANCE = 0.20
RESONANCE_TOLERANCE  = 0.05
EXCESS_TOLERANCE     = 0.30

CORE_OP_FILE = "core_op.txt"
CORE_OP_KEYS = ("ids", "vds", "vsource")


def run_folder(bench, corner, temp, vdd, config=CONFIG, root=Path(".")):
    """Folder where signoff sim left one run of a bench."""
    folder = (Path(root) / run_root(bench, config) / "spec" / bench
              / f"{corner}_temp_{float(temp):.1f}_vdd_{vdd:g}")
    if not folder.is_dir():
        raise SizingError(f"no run folder {folder}")
    return folder


def simulated_input(folder, frequency=FREQUENCY):
    """Zin at frequency from the run's S11, and where Im{Zin} crosses zero."""
    from areprim.measure import sparams
    data = sparams.read(Path(folder) / "sp.txt")
    s11 = data.s[:, 0, 0]
    impedance = SOURCE_OHM * (1 + s11) / (1 - s11)
    centre = complex(SOURCE_OHM * (1 + sparams.at(data, frequency)[0, 0])
                     / (1 - sparams.at(data, frequency)[0, 0]))
    reactance = impedance.imag
    crossings = [index for index in range(len(reactance) - 1)
                 if reactance[index] < 0 <= reactance[index + 1]]
    if not crossings:
        raise SizingError(f"Im{{Zin}} of {folder} does not cross zero")
    found = []
    for index in crossings:
        low, high = data.frequency[index], data.frequency[index + 1]
        share = -reactance[index] / (reactance[index + 1] - reactance[index])
        found.append(low + share * (high - low))
    return centre, min(found, key=lambda value: abs(value - frequency))


def core_bias(folder, work):
    """M1's drain current, drain and source voltage in the run's own deck."""
    folder, work = Path(folder), Path(work)
    deck = (folder / "run.sp").read_text()
    control = re.compile(r"^\.control$.*?^\.endc$", re.M | re.S)
    if len(control.findall(deck)) != 1:
        raise SizingError(f"{folder / 'run.sp'} must hold one control block")
    device = "@n.xdut.xm1.nsg13_lv_nmos"
    lines = ["op",
             f"let ids = {device}[ids]",
             f"let vds = {device}[vds]",
             "let vsource = v(xdut.source)",
             f'echo "* written by areprim.sizing" > {CORE_OP_FILE}']
    lines += [f'echo "{key} = $&{key}" >> {CORE_OP_FILE}' for key in CORE_OP_KEYS]
    deck = control.sub(lambda match: ".control\n" + "\n".join(lines) + "\n.endc", deck)
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text((folder / "cells.spice").read_text())
    (work / CORE_OP_FILE).unlink(missing_ok=True)
    ngspice.run_deck(deck, "core operating point", work, "core_op")
    values = {}
    path = work / CORE_OP_FILE
    if not path.is_file():
        raise OperatingPointError(f"operating-point file missing: {path}")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in CORE_OP_KEYS:
            values[match.group(1)] = float(match.group(2))
    if set(values) != set(CORE_OP_KEYS):
        raise OperatingPointError(f"{path} lacks {set(CORE_OP_KEYS) - set(values)}")
    return values


def record_network(record, op, frequency=FREQUENCY, rho=None):
    """The hand model of an LnaRecord's input at M1's operating point.

    The load is Ld, any tank capacitor and the series capacitor into
    50 ohm.
    """
    from areprim.primitives import cmim_array, rppd
    capacitors = cmim_array.model_parameters()
    omega = 2 * math.pi * frequency
    block = cmim_array.hand_capacitance(record.input_block, capacitors)
    bias = rppd.hand_resistance(record.gate_resistor, rppd.model_parameters())
    output = cmim_array.hand_capacitance(record.output_series, capacitors)
    load_spiral = spiral_parts(record.load_spiral, frequency, rho)
    load = (1 / load_spiral.series + load_spiral.shunt
            + 1 / (SOURCE_OHM + 1 / (1j * omega * output)))
    if record.tank is not None:
        load += 1j * omega * cmim_array.hand_capacitance(record.tank, capacitors)
    return InputNetwork(op, spiral_parts(record.gate_spiral, frequency, rho),
                        spiral_parts(record.source_spiral, frequency, rho), block, bias,
                        complex(load))


@dataclass(frozen=True)
class Comparison:
    """Hand figures beside the schematic's at one point."""

    hand_resistance:      float
    simulated_resistance: float
    hand_resonance:       float
    simulated_resonance:  float
    hand_nf_db:           float
    simulated_nf_db:      float

    @property
    def resistance_error(self):
        return self.hand_resistance / self.simulated_resistance - 1

    @property
    def resonance_error(self):
        return self.hand_resonance / self.simulated_resonance - 1

    @property
    def excess_error(self):
        hand = 10 ** (self.hand_nf_db / 10) - 1
        simulated = 10 ** (self.simulated_nf_db / 10) - 1
        return hand / simulated - 1

    def faults(self):
        found = []
        for name, error, tolerance in (
                ("Re{Zin}", self.resistance_error, RESISTANCE_TOLERANCE),
                ("resonance", self.resonance_error, RESONANCE_TOLERANCE),
                ("F - 1", self.excess_error, EXCESS_TOLERANCE)):
            if not abs(error) <= tolerance:
                found.append(f"{name} is {error:+.1%} off, beyond {tolerance:.0%}")
        return found


def compare(record, sp_folder, nf_db, work, corner="tt", temp=27.0):
    """Hand Re{Zin}, resonance and NF of record against one sp and noise run."""
    bias = core_bias(sp_folder, Path(work) / "core")
    device = record.input_device
    op = operating_point(device, Path(work) / "m1", drain_current=bias["ids"],
                         drain_voltage=bias["vds"], source_voltage=bias["vsource"],
                         corner=corner, temp=temp)
    network = record_network(record, op)
    impedance, crossing = simulated_input(sp_folder)
    return Comparison(hand_resistance=input_impedance(network).real,
                      simulated_resistance=impedance.real,
                      hand_resonance=resonance(network),
                      simulated_resonance=crossing,
                      hand_nf_db=noise_terms(network, temp=temp).nf_db,
                      simulated_nf_db=nf_db)


# ----------------------------------------------------------------------
# Operating points of the schematic
# ----------------------------------------------------------------------

# Release 0.3 adds the sensor (PTAT core, Vth monitor, start-up and
# cascode bias, near 50 uA at 50 C), the supply divider (13 uA at
# 1.32 V) and the trim DAC's reference branch (up to 20 uA), so idd
# must leave 0.1 mA below the row's 5.7 mA.
RELEASE_ALLOWANCE_MA = 0.1

POINTS = {
    "typical":      (27.0, 1.2),
    "least gain":   (50.0, 1.08),
    "most current": (50.0, 1.32),
}

LEAST_GAIN_S21  = 16.5
LEAST_GAIN_NF   = 2.5
MOST_CURRENT_MA = 5.7
CAP_CORNERS     = ("ss_rwcs_cwcs", "ss_rbcs_cbcs", "ff_rbcs_cbcs", "ff_rwcs_cwcs",
                   "tt_rwcs_cbcs", "tt_rbcs_cwcs")
ALL_TEMPS       = (0.0, 50.0)
ALL_VDDS        = (1.08, 1.2, 1.32)
RHO_TYPICAL     = 0.5        # ohm m, the model's default

# A p-tap ring 27 um past a spiral's footprint lowers its substrate branch
# resistance to this share of the half-space value (finding V1).
RING_SHARE      = 0.687


def point_tables(corners, config=CONFIG, root=Path(".")):
    """sp and noise at every corner under the conditions of each point."""
    return {name: sweep(corners, [temp], [vdd], config=config, root=root)
            for name, (temp, vdd) in POINTS.items()}


def pick_points(tables):
    """The typical point, the least-gain point and the most-current point."""
    typical = [point for point in tables["typical"] if point.corner == "tt"]
    if len(typical) != 1:
        raise SizingError("the typical table must hold tt once")
    return {"typical": typical[0], "least gain": least_gain(tables["least gain"]),
            "most current": most_current(tables["most current"])}


def point_faults(points):
    """What each point misses, as lines naming the figure."""
    faults = []
    low = points["least gain"]
    if low.figure("s21_db") < LEAST_GAIN_S21:
        faults.append(f"least gain at {low.where}: S21 {low.figure('s21_db'):.2f} dB "
                      f"under {LEAST_GAIN_S21} dB")
    if low.figure("nf_db") > LEAST_GAIN_NF:
        faults.append(f"least gain at {low.where}: NF {low.figure('nf_db'):.2f} dB "
                      f"over {LEAST_GAIN_NF} dB")
    high = points["most current"]
    counted = high.figure("idd_ma") + RELEASE_ALLOWANCE_MA
    if counted > MOST_CURRENT_MA:
        faults.append(f"most current at {high.where}: idd {counted:.3f} mA with the "
                      f"release 0.3 allowance, over {MOST_CURRENT_MA} mA")
    return faults


def doubled_source(record, candidates=None):
    """The record with Ls sized to twice its effective inductance."""
    figures = spiral_figures(record.source_spiral)
    source, _ = pick_spiral(2 * figures.inductance, candidates=candidates)
    return replace(record, source_spiral=source)


# ----------------------------------------------------------------------
# Centre of the input match
# ----------------------------------------------------------------------

CENTRES = (45.0, 50.0, 55.0, 60.0)     # ohm


@dataclass(frozen=True)
class CentreFigures:
    """Worst S11, NF and S21 in dB over the table for one centre."""

    centre: float
    s11_db: float
    nf_db:  float
    s21_db: float

    def __post_init__(self):
        for name in ("centre", "s11_db", "nf_db", "s21_db"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise SizingError(f"centre figure {name} = {value!r} is not a number")


def row_limit(name, bound, limits=LIMITS):
    """The min or max of a row of the limits file."""
    import tomllib
    table = tomllib.loads(Path(limits).read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise SizingError(f"{limits} must hold row {name} once, with a {bound}")
    return float(rows[0][bound])


def centre_shares(rows, s11_max, nf_max, least_s21=LEAST_GAIN_S21):
    """Each centre's lesser share of the best margin to the S11 and NF rows.

    A centre holds the gain when its worst S21 is at least least_s21.
    Its margins to the S11 and NF rows are each divided by the best
    margin of any centre that holds the gain and meets both rows. A
    centre that does not gets None.
    """
    rows = list(rows)
    if not rows:
        raise SizingError("no centres to pick from")
    fits = [row for row in rows
            if row.s21_db >= least_s21 and row.s11_db < s11_max and row.nf_db < nf_max]
    if not fits:
        raise SizingError(f"no centre holds S21 of {least_s21} dB at every point "
                          f"and meets the S11 and NF rows")
    best_s11 = max(s11_max - row.s11_db for row in fits)
    best_nf = max(nf_max - row.nf_db for row in fits)
    return [(row, min((s11_max - row.s11_db) / best_s11, (nf_max - row.nf_db) / best_nf)
             if row in fits else None) for row in rows]


def pick_centre(rows, s11_max, nf_max, least_s21=LEAST_GAIN_S21):
    """The centre of greatest share; equal shares go to the one nearer the source."""
    shares = [(row, share) for row, share
              in centre_shares(rows, s11_max, nf_max, least_s21) if share is not None]
    return max(shares, key=lambda item: (item[1], -abs(item[0].centre - SOURCE_OHM)))[0]


def centre_faults(record, picked, centre):
    """Lines naming each input spiral of record that the chosen centre's differs from."""
    return [f"the record's {name} {getattr(record, field)} is not the {centre:g} ohm "
            f"centre's {getattr(picked, field)}"
            for name, field in (("Lg", "gate_spiral"), ("Ls", "source_spiral"))
            if getattr(record, field) != getattr(picked, field)]


@dataclass(frozen=True)
class CentreRun:
    """A record's sp and noise figures at every point, and with Ls doubled.

    impedance is Zin at 2.38 GHz in the sp run at tt, 27 C, 1.2 V.
    """

    label:          str
    record:         object
    sizing:         object
    points:         list
    impedance:      complex
    doubled:        object
    doubled_points: list

    def worst(self, name, pick):
        return _extreme(self.points, name, pick)

    def figures(self, centre):
        return CentreFigures(centre, self.worst("s11_db", max).figure("s11_db"),
                             self.worst("nf_db", max).figure("nf_db"),
                             self.worst("s21_db", min).figure("s21_db"))

    @property
    def doubled_failing(self):
        return [point for point in self.doubled_points if point.figure("s11_db") > -10]

    @property
    def doubled_worst(self):
        return _extreme(self.doubled_points, "s11_db", max)


def run_record(label, record, sizing=None, corners=None, config=CONFIG, root=Path(".")):
    """sp and noise of record at all 66 points, and sp with its Ls doubled."""
    from areprim import netlist
    from areprim.blocks import lna

    root = Path(root)
    corners = corner_names(root / LIMITS) if corners is None else corners
    text = netlist.spice_text(lna.schematic(record, CELL), "areprim.sizing")
    own = variant_config(label, text, config, root)
    points = sweep(corners, ALL_TEMPS, ALL_VDDS, config=own, root=root)
    simulate("sp", "tt", [27.0], [1.2], own, root)
    impedance, _ = simulated_input(run_folder("sp", "tt", 27.0, 1.2, own, root))

    doubled = doubled_source(record)
    text = netlist.spice_text(lna.schematic(doubled, CELL), "areprim.sizing")
    doubled_points = simulate("sp", corners, ALL_TEMPS, ALL_VDDS,
                              variant_config(f"{label}_ls2", text, config, root), root)
    return CentreRun(label, record, sizing, points, impedance, doubled, doubled_points)


def centre_sweep(record, op, centres=CENTRES, config=CONFIG, root=Path(".")):
    """Each centre sized at op with the record's load and run, then the record."""
    hand = record_network(record, op)
    runs = {}
    for centre in centres:
        sized = size_input(op, centre, block=hand.block, bias=hand.bias, load=hand.load)
        variant = replace(record, gate_spiral=sized.gate_spiral,
                          source_spiral=sized.source_spiral)
        runs[centre] = run_record(f"centre_{centre:g}", variant, sized, config=config,
                                  root=root)
    runs["record"] = run_record("centre_record", record, config=config, root=root)
    return runs


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def _row(point, *names):
    return "  ".join(f"{name} {point.figure(name):8.3f}" for name in names)


def report(record, config=CONFIG, root=Path("."), work=VARIANTS / "work"):
    """Run every sizing study of the record and return the report's lines."""
    from areprim import netlist
    from areprim.blocks import lna

    root = Path(root)
    lines = []
    corners = corner_names(root / LIMITS)

    # hand sizing at tt
    simulate("sp", "tt", [27.0], [1.2], config, root)
    noise = simulate("noise", "tt", [27.0], [1.2], config, root)[0]
    folder = run_folder("sp", "tt", 27.0, 1.2, config, root)
    bias = core_bias(folder, root / work / "core")
    device = record.input_device
    op = operating_point(device, root / work / "m1", drain_current=bias["ids"],
                         drain_voltage=bias["vds"], source_voltage=bias["vsource"])
    hand = record_network(record, op)
    terms = noise_terms(hand, temp=27.0)
    lines += ["hand sizing at tt, 27 C, 1.2 V",
              f"  M1 {device.width:g} um x {device.l:g} um, {device.fingers} fingers, "
              f"ids {op.ids * 1e3:.3f} mA, vgs {op.vgs:.3f} V, vds {op.vds:.3f} V",
              f"  gm {op.gm * 1e3:.2f} mS, gds {op.gds * 1e3:.3f} mS, gd0 {op.gd0 * 1e3:.2f} mS,"
              f" Cgs {op.cgs * 1e15:.1f} fF, Cgd {op.cgd * 1e15:.1f} fF,"
              f" Cgb {op.cgb * 1e15:.1f} fF, Vth {op.vth:.3f} V",
              f"  fT = gm / (2 pi Cgs) {op.omega_t / (2 * math.pi) / 1e9:.2f} GHz,"
              f" gamma {op.gamma:.3f}, alpha {op.alpha:.3f}",
              f"  textbook: Ls for {MATCH_CENTRE:g} ohm {MATCH_CENTRE / op.omega_t * 1e9:.3f} nH,"
              f" omegaT Ls of the record's Ls "
              f"{textbook_resistance(op, spiral_figures(record.source_spiral).inductance):.1f}"
              f" ohm",
              f"  Lg {spiral_figures(record.gate_spiral).inductance * 1e9:.3f} nH eff, Q "
              f"{spiral_figures(record.gate_spiral).quality:.2f};  Ls "
              f"{spiral_figures(record.source_spiral).inductance * 1e9:.3f} nH eff, Q "
              f"{spiral_figures(record.source_spiral).quality:.2f}",
              f"  hand Zin {input_impedance(hand):.2f} ohm, resonance "
              f"{resonance(hand) / 1e9:.4f} GHz",
              f"  kappa {induced_gate_kappa(op):.3f}",
              f"  hand NF {terms.nf_db:.3f} dB: drain {terms.drain:.4f}, middle "
              f"{terms.middle:.5f}, gate {terms.gate:.4f}, series {terms.series:.4f}, "
              f"shunt {terms.shunt:.4f}"]
    sized = size_input(op, block=hand.block, bias=hand.bias, load=hand.load)
    lines += [f"  size_input at this op for {MATCH_CENTRE:g} ohm: Lg {sized.gate_spiral}, "
              f"{sized.gate.inductance * 1e9:.3f} nH Q {sized.gate.quality:.2f}; "
              f"Ls {sized.source_spiral}, {sized.source.inductance * 1e9:.3f} nH; "
              f"Zin {sized.impedance:.1f}; NF {sized.noise.nf_db:.3f} dB"]

    # comparison
    comparison = compare(record, folder, noise.figure("nf_db"), root / work)
    lines += ["comparison with the schematic at tt, 27 C, 1.2 V",
              f"  Re{{Zin}} hand {comparison.hand_resistance:.2f} ohm, ngspice "
              f"{comparison.simulated_resistance:.2f} ohm ({comparison.resistance_error:+.1%},"
              f" tolerance {RESISTANCE_TOLERANCE:.0%})",
              f"  resonance hand {comparison.hand_resonance / 1e9:.4f} GHz, ngspice "
              f"{comparison.simulated_resonance / 1e9:.4f} GHz "
              f"({comparison.resonance_error:+.2%}, tolerance {RESONANCE_TOLERANCE:.0%})",
              f"  NF hand {comparison.hand_nf_db:.3f} dB, ngspice "
              f"{comparison.simulated_nf_db:.3f} dB (F - 1 {comparison.excess_error:+.1%},"
              f" tolerance {EXCESS_TOLERANCE:.0%})"]
    lines += [f"  MISS {fault}" for fault in comparison.faults()]

    # three points
    tables = point_tables(corners, config, root)
    for name, table in tables.items():
        temp, vdd = POINTS[name]
        lines.append(f"{name} conditions, {temp:g} C, {vdd:g} V, every corner")
        for point in sorted(table, key=lambda item: corners.index(item.corner)):
            lines.append(f"  {point.corner:14s} " + _row(point, "s21_db", "nf_db", "s11_db",
                                                         "s22_db", "idd_ma", "mu_min"))
    points = pick_points(tables)
    lines.append("three points")
    for name, point in points.items():
        lines.append(f"  {name:13s} {point.where}: " + _row(point, "s21_db", "nf_db",
                                                            "s11_db", "s22_db", "idd_ma"))
    lines += [f"  MISS {fault}" for fault in point_faults(points)]

    # 2 Ls at every corner
    doubled = doubled_source(record)
    text = netlist.spice_text(lna.schematic(doubled, CELL), "areprim.sizing")
    config_ls = variant_config("ls2", text, config, root)
    ls_points = simulate("sp", corners, ALL_TEMPS, ALL_VDDS, config_ls, root)
    worst = max(ls_points, key=lambda point: point.figure("s11_db"))
    best = min(ls_points, key=lambda point: point.figure("s11_db"))
    failing = [point for point in ls_points if point.figure("s11_db") > -10]
    lines += [f"2 Ls: Ls {doubled.source_spiral}, "
              f"{spiral_figures(doubled.source_spiral).inductance * 1e9:.3f} nH eff",
              f"  S11 from {best.figure('s11_db'):.2f} dB ({best.where}) to "
              f"{worst.figure('s11_db'):.2f} dB ({worst.where}); "
              f"{len(failing)} of {len(ls_points)} points above -10 dB"]
    for point in sorted(ls_points, key=lambda item: (corners.index(item.corner),
                                                     item.temp, item.vdd)):
        lines.append(f"  {point.corner:14s} {point.temp:4g} C {point.vdd:5g} V  "
                     + _row(point, "s11_db", "s21_db"))

    # centre of the match
    runs = centre_sweep(record, op, config=config, root=root)
    figures = [runs[centre].figures(centre) for centre in CENTRES]
    limits = (row_limit("s11", "max", root / LIMITS), row_limit("nf", "max", root / LIMITS))
    shares = dict(zip(CENTRES, [share for _, share in centre_shares(figures, *limits)]))
    chosen = pick_centre(figures, *limits)
    lines.append("centre of the match at every corner, 0 and 50 C, 1.08, 1.2 and 1.32 V")
    for key, run in runs.items():
        label = "record" if key == "record" else f"{key:g} ohm"
        s11, nf, s21 = (run.worst("s11_db", max), run.worst("nf_db", max),
                        run.worst("s21_db", min))
        doubled = run.doubled_worst
        lines += [f"  {label}: Lg {run.record.gate_spiral}, Ls {run.record.source_spiral}, "
                  f"Zin at tt {run.impedance:.1f}",
                  f"    worst S11 {s11.figure('s11_db'):.3f} dB ({s11.where}), "
                  f"NF {nf.figure('nf_db'):.3f} dB ({nf.where}), "
                  f"S21 {s21.figure('s21_db'):.3f} dB ({s21.where})",
                  f"    2 Ls {run.doubled.source_spiral}: {len(run.doubled_failing)} of "
                  f"{len(run.doubled_points)} points above -10 dB, worst S11 "
                  f"{doubled.figure('s11_db'):.3f} dB ({doubled.where})"]
        if run.sizing is not None:
            sized = run.sizing
            share = "none" if shares[key] is None else f"{shares[key]:.3f}"
            lines.append(f"    hand Lg {sized.gate.inductance * 1e9:.3f} nH Q "
                         f"{sized.gate.quality:.2f}, Ls {sized.source.inductance * 1e9:.3f} nH"
                         f" Q {sized.source.quality:.2f}, Zin {sized.impedance:.1f}, "
                         f"NF {sized.noise.nf_db:.3f} dB; share {share}")
    lines.append(f"  chosen centre {chosen.centre:g} ohm")
    lines += [f"  MISS {fault}" for fault in centre_faults(record, runs[chosen.centre].record,
                                                          chosen.centre)]

    # substrate resistivity
    base = netlist.spice_text(lna.schematic(record, CELL), "areprim.sizing")
    lines.append("NF with the spirals' rho scaled")
    for label, scale in (("third", 1 / 3), ("ring", RING_SHARE), ("triple", 3.0)):
        config_rho = variant_config(f"rho_{label}", with_resistivity(base, RHO_TYPICAL * scale),
                                    config, root)
        for name in ("typical", "least gain"):
            point = points[name]
            found = simulate("noise", point.corner, [point.temp], [point.vdd], config_rho,
                             root)[0]
            lines.append(f"  rho x {scale:.3g} at {name} ({point.where}): NF "
                         f"{found.figure('nf_db'):.3f} dB against {point.figure('nf_db'):.3f}")
    return lines


def main(argv=None):
    from areprim.blocks import lna
    parser = argparse.ArgumentParser(prog="python -m areprim.sizing")
    parser.add_argument("--config", default=str(CONFIG), type=Path)
    args = parser.parse_args(argv)
    try:
        config = record_config(lna.SIZED_RECORD, args.config)
        lines = report(lna.SIZED_RECORD, config)
    except (SizingError, ngspice.MeasureError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
