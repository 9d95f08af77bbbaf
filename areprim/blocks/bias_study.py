# ======================================================================
# bias_study.py          Copy ratio, headroom and loop of the bias
# ======================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from areprim import netlist
from areprim.blocks import bias
from areprim.ngspice import MeasureError, models_dir, run_deck
from areprim.primitives import rppd
from areprim.primitives.rppd import RppdRecord


# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    corner:      str
    temperature: float
    supply:      float
    resistor:    str = "res_typ"

    @property
    def label(self):
        extra = "" if self.resistor == "res_typ" else f" {self.resistor}"
        return f"{self.corner} {self.temperature:g} C {self.supply:g} V{extra}"


CORNERS   = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0.0, 50.0)
SUPPLIES  = (1.08, 1.2, 1.32)

GRID = [Condition(corner, temperature, supply) for corner in CORNERS
        for temperature in TEMPERATURES for supply in SUPPLIES]
PASSIVE = [Condition("ss", 50.0, 1.08, resistor) for resistor in ("res_wcs", "res_bcs")]
TYPICAL = Condition("tt", 27.0, 1.2)
LEAST_GAIN   = Condition("ss", 50.0, 1.08)
MOST_CURRENT = Condition("ff", 50.0, 1.32)
RANGE_ENDS   = (Condition("ss", 0.0, 1.08), Condition("ff", 50.0, 1.32))


# ----------------------------------------------------------------------
# Stand-in core and feed
# ----------------------------------------------------------------------

IBIAS_REFERENCE = 220e-6
FEED_PMOS       = "w=80u l=0.5u ng=8"
GATE_LINE       = RppdRecord(w=0.5, l=10.0)
CASCODE_LINE    = RppdRecord(w=0.5, l=10.0)
SOURCE_OHMS     = 0.5
LOAD_OHMS       = 5.0
INPUT_BLOCK     = "5p"
CASCODE_DECOUPLING = "2p"

# The C2 replica is the circuit of the second review's deck at the core's
# size. IBIAS enters the top of its stack, and that node is also the gate line.
C2_CELL = """\
.subckt c2_bias VDD VSS IBIAS VG VC
xcascode IBIAS VC middle VSS sg13_lv_nmos w={w}u l={l}u ng={ng}
xreplica middle IBIAS VSS VSS sg13_lv_nmos w={w}u l={l}u ng={ng}
xlink IBIAS VG VSS c2_link
.ends
"""


def _kit_line(w, l, ng):
    return f"w={w:g}u l={l:g}u ng={ng}"


def cells_text(kind, record):
    """Subcircuits of the bias under study and of the stand-in's resistors."""
    parts = [netlist.spice_text(rppd.schematic(GATE_LINE, "gate_line"),
                                "areprim.blocks.bias_study"),
             netlist.spice_text(rppd.schematic(CASCODE_LINE, "cascode_line"),
                                "areprim.blocks.bias_study")]
    if kind == "c2":
        fingers = record.replica_fingers
        parts.append(netlist.spice_text(
            rppd.schematic(RppdRecord(w=0.5, l=0.5), "c2_link"),
            "areprim.blocks.bias_study"))
        parts.append(C2_CELL.format(w=record.w * fingers, l=record.l, ng=fingers))
        return "\n".join(parts), "c2_bias"
    parts.append(netlist.spice_text(bias.schematic(record, f"{kind}_bias"),
                                    "areprim.blocks.bias_study"))
    return "\n".join(parts), f"{kind}_bias"


def core_text(record, cell):
    width = record.w * record.fingers
    return f"""\
vdd      vdd       0    {{vdd}}
vcore    vdd       top  0
rload    top       d2   {LOAD_OHMS}
xm2      d2        vc   d1   0  sg13_lv_nmos {_kit_line(width, record.l, record.fingers)}
xm1      d1        g1   s1   0  sg13_lv_nmos {_kit_line(width, record.l, record.fingers)}
rsource  s1        0    {SOURCE_OHMS}
xgate    vg        g1   0    gate_line
cblock   g1        rf   {INPUT_BLOCK}
rport    rf        0    50
xcascode vdd       vc   0    cascode_line
cvc      vc        0    {CASCODE_DECOUPLING}

iref     pdiode    0    {IBIAS_REFERENCE}
xdiode   pdiode    pdiode vdd vdd sg13_lv_pmos {FEED_PMOS}
vfeed    vdd       ptop 0
xfeed    ibias     pdiode ptop vdd sg13_lv_pmos {FEED_PMOS}

xbias    vdd       0    ibias vg vc {cell}
"""


def header(title, condition):
    """Title, models and conditions of one study deck."""
    kit = models_dir()
    return f"""\
* bias_study {title} at {condition.label}
.lib {kit}/cornerMOSlv.lib mos_{condition.corner}
.lib {kit}/cornerRES.lib {condition.resistor}
.lib {kit}/cornerCAP.lib cap_typ
.temp {condition.temperature:g}
.param vdd={condition.supply:g}
"""


def deck(kind, record, condition, control):
    cells, cell = cells_text(kind, record)
    return header(kind, condition) + f"""\
{cells}
{core_text(record, cell)}
.control
{control}
.endc
.end
"""


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------

OP_CONTROL = """\
op
echo "core_a = $&i(vcore)"
echo "ibias_a = $&i(vfeed)"
echo "supply_a = $&i(vdd)"
echo "gate_v = $&v(vg)"
echo "drain_v = $&v(d1)"
echo "node_v = $&v(ibias)"
echo "vdss_v = $&@n.xfeed.nsg13_lv_pmos[vdss]"
echo "replica_gds = $&@n.xbias.xreplica.nsg13_lv_nmos[gds]"
echo "replica_ids = $&@n.xbias.xreplica.nsg13_lv_nmos[ids]"
echo "replica_gm = $&@n.xbias.xreplica.nsg13_lv_nmos[gm]"
echo "replica_v = $&v({replica_drain})"
"""

OP_FIGURES = ("core_a", "ibias_a", "supply_a", "gate_v", "drain_v", "node_v", "vdss_v",
              "replica_gds", "replica_ids", "replica_gm", "replica_v")


def figures(printed, names):
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (\S+)\s*$", printed, re.M)
        if len(lines) != 1:
            raise MeasureError(f"ngspice printed {len(lines)} {name} lines")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise MeasureError(f"unreadable {name} {lines[0]!r}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is {lines[0]}")
    return found


def operating_point(kind, record, condition, folder, cells=None):
    """Figures of one operating point; cells replaces the bias's netlist."""
    stem = f"{kind}_{condition.corner}_{condition.temperature:g}_{condition.supply:g}"
    stem += "" if condition.resistor == "res_typ" else f"_{condition.resistor}"
    drain = "ibias" if kind == "plain" else "xbias.middle"
    text = deck(kind, record, condition, OP_CONTROL.format(replica_drain=drain))
    if cells is not None:
        text = cells(text)
    printed = run_deck(text, stem, folder, stem)
    found = figures(printed, OP_FIGURES)
    if found["ibias_a"] <= 0 or found["core_a"] <= 0:
        raise MeasureError(f"{stem}: no current in the core or the feed")
    supply = condition.supply
    return {
        "ratio":    found["core_a"] / found["ibias_a"],
        "core_ma":  found["core_a"] * 1e3,
        "ibias_ua": found["ibias_a"] * 1e6,
        "own_ua":   (found["supply_a"] * -1 - found["core_a"] - found["ibias_a"]
                     - IBIAS_REFERENCE) * 1e6,
        "gate_v":   found["gate_v"],
        "drain_v":  found["drain_v"],
        "node_v":   found["node_v"],
        "headroom_v": supply - found["node_v"] - found["vdss_v"],
        "vsd_v":    supply - found["node_v"],
        "vdss_v":   found["vdss_v"],
        "replica_v": found["replica_v"],
        "lambda_per_v": found["replica_gds"] / found["replica_ids"],
        "gm_per_a":  found["replica_gm"] / found["replica_ids"],
    }


RANGE_CONTROL = """\
op
echo "sink_vdss = $&@n.xbias.xsink.nsg13_lv_nmos[vdss]"
echo "source_vdss = $&@n.xbias.xsource.nsg13_lv_pmos[vdss]"
"""


def output_range(record, condition, folder):
    """Lowest and highest VG at which the amplifier's output devices saturate."""
    stem = f"range_{condition.corner}_{condition.temperature:g}_{condition.supply:g}"
    printed = run_deck(deck("cascoded", record, condition, RANGE_CONTROL), stem,
                       folder, stem)
    found = figures(printed, ("sink_vdss", "source_vdss"))
    return {"low_v": found["sink_vdss"],
            "high_v": condition.supply - abs(found["source_vdss"])}


# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------

def loop(record, condition, folder):
    """Loop gain by Middlebrook's double injection at the replica's gate."""
    cells, cell = cells_text("cascoded", record)
    pattern = re.compile(r"^(xreplica\n\+ \S+ )VG( )", re.M)
    cells, count = pattern.subn(r"\1loop_gate\2", cells)
    if count != 1:
        raise MeasureError(f"found {count} replica gates to break, not 1")
    cells = cells.replace("xreplica\n", "vloop loop_gate VG dc 0 ac 1\n"
                          "iloop 0 loop_gate dc 0 ac 0\nxreplica\n", 1)
    text = header("loop", condition) + f"""\
{cells}
{core_text(record, cell)}
.control
op
ac dec 40 1k 20g
let voltage_loop = -v(vg)/v(xbias.loop_gate)
alter @v.xbias.vloop[acmag] = 0
alter @i.xbias.iloop[acmag] = 1
ac dec 40 1k 20g
let return_current = i(v.xbias.vloop)
let current_loop = -return_current/(1 - return_current)
let loop = (ac1.voltage_loop*current_loop - 1)/(ac1.voltage_loop + current_loop + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when magnitude=0 fall=last
meas ac crossing_phase find phase at=crossing
meas ac low_db find magnitude at=1e3
meas ac least_phase min phase from=1e3 to=crossing
echo "least_deg = $&least_phase"
echo "crossing_hz = $&crossing"
echo "phase_deg = $&crossing_phase"
echo "low_db = $&low_db"
wrdata loop_table magnitude phase
.endc
.end
"""
    stem = f"loop_{condition.corner}_{condition.temperature:g}_{condition.supply:g}"
    printed = run_deck(text, stem, folder, stem)
    found = figures(printed, ("crossing_hz", "phase_deg", "low_db", "least_deg"))
    return {"crossing_mhz": found["crossing_hz"] / 1e6,
            "margin_deg":   180 + found["phase_deg"],
            "least_deg":    180 + found["least_deg"],
            "low_db":       found["low_db"]}


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

KINDS = (("plain", bias.PLAIN_RECORD), ("c2", bias.PLAIN_RECORD),
         ("cascoded", bias.CASCODED_RECORD))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.blocks.bias_study")
    parser.add_argument("--out", type=Path, default=Path("build/studies/bias"))
    options = parser.parse_args(argv)

    print("# ratio: kind, corner, temperature, supply, ratio, core mA, IBIAS uA, "
          "own uA, VG, M1 drain, IBIAS node, PMOS vsd, vdss, headroom")
    for kind, record in KINDS:
        for condition in [TYPICAL] + GRID + PASSIVE:
            point = operating_point(kind, record, condition, options.out / kind)
            print(f"{kind:9s} {condition.label:24s} "
                  + " ".join(f"{point[name]:9.4f}" for name in (
                      "ratio", "core_ma", "ibias_ua", "own_ua", "gate_v",
                      "drain_v", "node_v", "vsd_v", "vdss_v", "headroom_v")),
                  flush=True)

    print("# range: corner, lowest VG, highest VG")
    for condition in RANGE_ENDS:
        found = output_range(bias.CASCODED_RECORD, condition, options.out / "range")
        print(f"range     {condition.label:24s} {found['low_v']:9.4f} "
              f"{found['high_v']:9.4f}", flush=True)

    print("# loop: corner, crossing MHz, margin deg, least deg, gain at 1 kHz dB")
    for condition in (TYPICAL,) + RANGE_ENDS:
        found = loop(bias.CASCODED_RECORD, condition, options.out / "loop")
        print(f"loop      {condition.label:24s} "
              + " ".join(f"{found[name]:9.3f}" for name in (
                  "crossing_mhz", "margin_deg", "least_deg", "low_db")), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
