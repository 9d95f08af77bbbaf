# ======================================================================
# bias.py                Replica bias of the LNA's input device
# ======================================================================

from dataclasses import dataclass
from decimal import Decimal

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ
from ihp_hdl21.primitives import primitives as kit

from areprim.primitives import cmim_array, mos_row, rppd
from areprim.primitives.cmim_array import ArrayRecord
from areprim.primitives.rppd import RppdRecord


class BiasError(ValueError):
    """A bias record that can't be built."""


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceRecord:
    w:       float
    l:       float
    fingers: int

    def __post_init__(self):
        mos_row.check_length(BiasError, "w", self.w)
        mos_row.check_length(BiasError, "l", self.l)
        mos_row.check_count(BiasError, "fingers", self.fingers, 1)
        if self.w < mos_row.LEAST_FINGER_WIDTH - 1e-9:
            raise BiasError(f"finger width {self.w} um is under "
                            f"{mos_row.LEAST_FINGER_WIDTH} um")
        if self.l < 0.13 - 1e-9:
            raise BiasError(f"length {self.l} um is under 0.13 um")


@dataclass(frozen=True)
class AmplifierRecord:
    sense:     DeviceRecord
    load:      DeviceRecord
    turn:      DeviceRecord
    tail:      DeviceRecord
    feed:      RppdRecord
    upper:     RppdRecord
    lower:     RppdRecord
    miller:    ArrayRecord
    shunt:     ArrayRecord

    def __post_init__(self):
        for name in ("sense", "load", "turn", "tail"):
            if not isinstance(getattr(self, name), DeviceRecord):
                raise BiasError(f"{name} must be a DeviceRecord, "
                                f"not {getattr(self, name)!r}")
        for name in ("feed", "upper", "lower"):
            if not isinstance(getattr(self, name), RppdRecord):
                raise BiasError(f"{name} must be an RppdRecord, "
                                f"not {getattr(self, name)!r}")
        for name in ("miller", "shunt"):
            if not isinstance(getattr(self, name), ArrayRecord):
                raise BiasError(f"{name} must be an ArrayRecord, "
                                f"not {getattr(self, name)!r}")


@dataclass(frozen=True)
class BiasRecord:
    w:         float
    l:         float
    fingers:   int
    ratio:     int
    link:      RppdRecord = None
    amplifier: AmplifierRecord = None

    def __post_init__(self):
        mos_row.check_length(BiasError, "w", self.w)
        mos_row.check_length(BiasError, "l", self.l)
        mos_row.check_count(BiasError, "fingers", self.fingers, 1)
        mos_row.check_count(BiasError, "ratio", self.ratio, 1)
        if self.fingers % self.ratio:
            raise BiasError(f"{self.fingers} fingers can't be split in "
                            f"{self.ratio} equal replicas")
        mos_row.check_finger(BiasError, "replica ", self.w, self.l,
                             self.replica_fingers)
        if (self.link is None) == (self.amplifier is None):
            raise BiasError("a bias has either a link (plain replica) "
                            "or an amplifier (cascoded replica)")
        if self.link is not None and not isinstance(self.link, RppdRecord):
            raise BiasError(f"link must be an RppdRecord, not {self.link!r}")
        if (self.amplifier is not None
                and not isinstance(self.amplifier, AmplifierRecord)):
            raise BiasError(f"amplifier must be an AmplifierRecord, "
                            f"not {self.amplifier!r}")

    @property
    def replica_fingers(self):
        return self.fingers // self.ratio

    @property
    def cascoded(self):
        return self.amplifier is not None


# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------

def devices(record):
    """Every MOS device as (name, model, total w, l, ng)."""
    fingers = record.replica_fingers
    replica = (record.w * fingers, record.l, fingers)
    found = [("replica", "sg13_lv_nmos", *replica)]
    if not record.cascoded:
        return found
    found.append(("cascode", "sg13_lv_nmos", *replica))

    amplifier = record.amplifier
    for name, model, device in (
            ("sense",          "sg13_lv_nmos", amplifier.sense),
            ("reference",      "sg13_lv_nmos", amplifier.sense),
            ("sense_load",     "sg13_lv_pmos", amplifier.load),
            ("source",         "sg13_lv_pmos", amplifier.load),
            ("reference_load", "sg13_lv_pmos", amplifier.load),
            ("turn_feed",      "sg13_lv_pmos", amplifier.load),
            ("turn",           "sg13_lv_nmos", amplifier.turn),
            ("sink",           "sg13_lv_nmos", amplifier.turn),
            ("tail_diode",     "sg13_lv_nmos", amplifier.tail),
            ("tail",           "sg13_lv_nmos", amplifier.tail)):
        found.append((name, model, device.w * device.fingers, device.l,
                      device.fingers))
    return found


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Terminals of each device as (drain, gate, source); bulks follow the type.
WIRING = {
    "replica":        ("MIDDLE",    "VG",        "VSS"),
    "cascode":        ("IBIAS",     "VC",        "MIDDLE"),
    "sense":          ("SENSE",     "IBIAS",     "TAIL"),
    "reference":      ("REFERENCE", "REF",       "TAIL"),
    "sense_load":     ("SENSE",     "SENSE",     "VDD"),
    "source":         ("VG",        "SENSE",     "VDD"),
    "reference_load": ("REFERENCE", "REFERENCE", "VDD"),
    "turn_feed":      ("TURN",      "REFERENCE", "VDD"),
    "turn":           ("TURN",      "TURN",      "VSS"),
    "sink":           ("VG",        "TURN",      "VSS"),
    "tail_diode":     ("FEED",      "FEED",      "VSS"),
    "tail":           ("TAIL",      "FEED",      "VSS"),
}


def schematic(record, name):
    """The bias as an Hdl21 module with ports VDD, VSS, IBIAS, VG and VC."""
    module = h.Module(name=name)
    for port in ("VDD", "VSS", "IBIAS", "VG", "VC"):
        setattr(module, port, h.Port())

    # Internal nets are kept apart from the instances that share their names.
    nets = {port: getattr(module, port) for port in ("VDD", "VSS", "IBIAS", "VG", "VC")}

    def net(label):
        if label not in nets:
            nets[label] = h.Signal(name=label.lower())
            module.add(nets[label])
        return nets[label]

    # plain replica
    if not record.cascoded:
        fingers = record.replica_fingers
        module.replica = mos_row.kit_nmos(record.w * fingers, record.l, fingers)(
            d=module.IBIAS, g=module.IBIAS, s=module.VSS, b=module.VSS)
        module.link = rppd.schematic(record.link, f"{name}_link")(
            A=module.IBIAS, B=module.VG, VSS=module.VSS)
        return module

    # cascoded replica and amplifier
    for device, model, w, l, ng in devices(record):
        drain, gate, source = WIRING[device]
        params = ihp_hdl21.IhpMosParams(w=Decimal(f"{round(w, 4):g}") * µ,
                                        l=Decimal(f"{round(l, 4):g}") * µ,
                                        ng=ng, m=1)
        if model == "sg13_lv_nmos":
            kind, bulk = kit.LV_NMOS, module.VSS
        else:
            kind, bulk = kit.LV_PMOS, module.VDD
        setattr(module, device, kind(params)(d=net(drain), g=net(gate),
                                             s=net(source), b=bulk))

    # reference divider and tail feed
    amplifier = record.amplifier
    for resistor, (top, bottom) in (("upper", ("VDD", "REF")),
                                    ("lower", ("REF", "VSS")),
                                    ("feed",  ("VDD", "FEED"))):
        cell = rppd.schematic(getattr(amplifier, resistor), f"{name}_{resistor}")
        setattr(module, resistor, cell(A=net(top), B=net(bottom), VSS=module.VSS))

    # The shunt capacitor makes IBIAS the loop's dominant node, and the
    # Miller capacitor keeps the core's gate-line load out of the crossover.
    module.miller = cmim_array.schematic(amplifier.miller, f"{name}_miller")(
        PLUS=module.VG, MINUS=module.IBIAS)
    module.shunt = cmim_array.schematic(amplifier.shunt, f"{name}_shunt")(
        PLUS=module.IBIAS, MINUS=module.VSS)
    return module


# ----------------------------------------------------------------------
# Records in use
# ----------------------------------------------------------------------

PLAIN_RECORD = BiasRecord(w=10.0, l=0.13, fingers=40, ratio=20,
                          link=RppdRecord(w=0.5, l=0.5))

CASCODED_RECORD = BiasRecord(
    w=10.0, l=0.13, fingers=40, ratio=20,
    amplifier=AmplifierRecord(
        sense=DeviceRecord(w=5.0,  l=0.5, fingers=2),
        load=DeviceRecord(w=5.0,   l=0.5, fingers=2),
        turn=DeviceRecord(w=2.0,   l=0.5, fingers=2),
        tail=DeviceRecord(w=2.0,   l=1.0, fingers=2),
        feed=RppdRecord(w=0.5,  l=27.0, segments=8),
        upper=RppdRecord(w=0.5, l=27.0, segments=3),
        lower=RppdRecord(w=0.5, l=27.0, segments=7),
        miller=ArrayRecord(w=20.0, l=20.0, columns=1, rows=1),
        shunt=ArrayRecord(w=26.0,  l=26.0, columns=2, rows=2),
    ),
)

TEST_RECORD = CASCODED_RECORD
