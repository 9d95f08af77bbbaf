# ======================================================================
# lna.py                 Cascode LNA core, schematic view
# ======================================================================

from dataclasses import dataclass, replace
from typing import Optional

import hdl21 as h

from areprim.blocks import bias
from areprim.primitives import antenna, cmim_array, mos_row, rppd, spiral
from areprim.primitives.cmim_array import ArrayRecord
from areprim.primitives.rppd import RppdRecord
from areprim.primitives.spiral import SpiralRecord


class LnaError(ValueError):
    """An LNA record that can't be built."""


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceRecord:
    """One multi-finger sg13_lv_nmos: finger width w and length l in um."""

    w:       float
    l:       float
    fingers: int

    def __post_init__(self):
        mos_row.check_finger(LnaError, "", self.w, self.l, self.fingers)

    @property
    def width(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class LnaRecord:
    input_device:       DeviceRecord
    gate_spiral:        SpiralRecord
    source_spiral:      SpiralRecord
    load_spiral:        SpiralRecord
    input_block:        ArrayRecord
    output_series:      ArrayRecord
    cascode_decoupling: ArrayRecord
    gate_resistor:      RppdRecord
    cascode_resistor:   RppdRecord
    bias:               bias.BiasRecord
    cascode_device:     Optional[DeviceRecord] = None
    tank:               Optional[ArrayRecord]  = None

    def __post_init__(self):
        kinds = {
            "input_device":       DeviceRecord,
            "gate_spiral":        SpiralRecord,
            "source_spiral":      SpiralRecord,
            "load_spiral":        SpiralRecord,
            "input_block":        ArrayRecord,
            "output_series":      ArrayRecord,
            "cascode_decoupling": ArrayRecord,
            "gate_resistor":      RppdRecord,
            "cascode_resistor":   RppdRecord,
            "bias":               bias.BiasRecord,
        }
        for name, kind in kinds.items():
            value = getattr(self, name)
            if not isinstance(value, kind):
                raise LnaError(f"{name} must be a {kind.__name__}, not {value!r}")
        if self.cascode_device is not None and not isinstance(self.cascode_device,
                                                              DeviceRecord):
            raise LnaError(f"cascode_device must be a DeviceRecord or None, "
                           f"not {self.cascode_device!r}")
        if self.tank is not None and not isinstance(self.tank, ArrayRecord):
            raise LnaError(f"tank must be an ArrayRecord or None, not {self.tank!r}")

        # The bias holds M1's size again for its replica, so the two must agree.
        device = self.input_device
        if (abs(self.bias.w - device.w) > 1e-9 or abs(self.bias.l - device.l) > 1e-9
                or self.bias.fingers != device.fingers):
            raise LnaError(f"the bias's replica is a unit of {self.bias.fingers} fingers of "
                           f"{self.bias.w} um x {self.bias.l} um, but M1 has "
                           f"{device.fingers} fingers of {device.w} um x {device.l} um")

    @property
    def cascode(self):
        """M2's device, which is M1's unless the record names another."""
        return self.cascode_device or self.input_device

    def spirals(self):
        return {"lg": self.gate_spiral, "ls": self.source_spiral,
                "ld": self.load_spiral}


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

PORTS = ("RFIN", "RFOUT", "VDD", "VSS", "IBIAS")


# Fingers of the dummy at each end of M1's and M2's rows
DUMMY_FINGERS = 1


def _nmos(device):
    return mos_row.kit_nmos(device.width, device.l, device.fingers)


def _dummies(module, name, device, net):
    """A shorted dummy at each end of a row, its every terminal on the row's source."""
    dummy = mos_row.kit_nmos(device.w * DUMMY_FINGERS, device.l, DUMMY_FINGERS)
    for side in range(2):
        setattr(module, f"{name}_dummy_{side}", dummy(d=net, g=net, s=net, b=module.VSS))


def schematic(record, name):
    """The cascode with its bias, spirals, matching and decoupling."""
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Port())
    for net in ("LGIN", "GATE", "SOURCE", "MID", "DRAIN", "CASGATE", "VG"):
        setattr(module, net, h.Signal())

    # input path
    block = cmim_array.schematic(record.input_block, f"{name}_cin")
    module.cin = block(PLUS=module.RFIN, MINUS=module.LGIN)
    module.lg = spiral.schematic(record.gate_spiral)(
        p=module.LGIN, m=module.GATE, sub=module.VSS)

    # cascode
    module.m1 = _nmos(record.input_device)(
        d=module.MID, g=module.GATE, s=module.SOURCE, b=module.VSS)
    module.ls = spiral.schematic(record.source_spiral)(
        p=module.SOURCE, m=module.VSS, sub=module.VSS)
    module.m2 = _nmos(record.cascode)(
        d=module.DRAIN, g=module.CASGATE, s=module.MID, b=module.VSS)
    _dummies(module, "m1", record.input_device, module.SOURCE)
    _dummies(module, "m2", record.cascode, module.MID)

    # load and output match
    module.ld = spiral.schematic(record.load_spiral)(
        p=module.VDD, m=module.DRAIN, sub=module.VSS)
    series = cmim_array.schematic(record.output_series, f"{name}_cout")
    module.cout = series(PLUS=module.RFOUT, MINUS=module.DRAIN)
    if record.tank is not None:
        tank = cmim_array.schematic(record.tank, f"{name}_ctank")
        module.ctank = tank(PLUS=module.VDD, MINUS=module.DRAIN)

    # cascode gate line
    resistor = rppd.schematic(record.cascode_resistor, f"{name}_rcas")
    module.rcas = resistor(A=module.VDD, B=module.CASGATE, VSS=module.VSS)
    decoupling = cmim_array.schematic(record.cascode_decoupling, f"{name}_ccas")
    module.ccas = decoupling(PLUS=module.CASGATE, MINUS=module.VSS)

    # bias and gate line
    replica = bias.schematic(record.bias, f"{name}_bias")
    module.bias = replica(VDD=module.VDD, VSS=module.VSS, IBIAS=module.IBIAS,
                          VG=module.VG, VC=module.CASGATE)
    resistor = rppd.schematic(record.gate_resistor, f"{name}_rgate")
    module.rgate = resistor(A=module.VG, B=module.GATE, VSS=module.VSS)

    # M1's and M2's gates reach only metal and poly, so each has a junction
    # that drains the charge of the spirals' and capacitors' metal.
    for device, net in (("protect_gate", module.GATE), ("protect_cas", module.CASGATE)):
        setattr(module, device, antenna.schematic()(d=net, g=net, s=net, b=module.VSS))
    return module


# ----------------------------------------------------------------------
# Sized design
# ----------------------------------------------------------------------

# The hand sizing's record, centred on the schematic (areprim.sizing)
SIZED_RECORD = LnaRecord(
    input_device       = DeviceRecord(w=10.0, l=0.13, fingers=40),
    gate_spiral        = SpiralRecord(w=16.0, s=2.1, d=220.0, turns=4),
    source_spiral      = SpiralRecord(w=20.0, s=2.1, d=270.0, turns=1),
    load_spiral        = SpiralRecord(w=20.0, s=2.1, d=300.0, turns=3),
    input_block        = ArrayRecord(w=41.0, l=41.0, columns=2, rows=1),
    output_series      = ArrayRecord(w=18.0, l=18.0, columns=1, rows=1),
    cascode_decoupling = ArrayRecord(w=50.0, l=50.0, columns=2, rows=2),
    gate_resistor      = RppdRecord(w=0.5, l=10.0),
    cascode_resistor   = RppdRecord(w=0.5, l=10.0),
    bias               = bias.TEST_RECORD,
)

# The record drawn and signed off. The layout adds capacitance at M1's gate
# and at the drain, which pulled the input and the load below 2.38 GHz on
# the extracted core, so Lg and Ld are smaller than the hand sizing's
# (python -m areprim.lna_study --centre). The input block's two units stand
# in one column, which leaves room for the decoupling beside M2's gate.
TEST_RECORD = replace(
    SIZED_RECORD,
    gate_spiral = SpiralRecord(w=14.0, s=2.1, d=190.0, turns=4),
    load_spiral = SpiralRecord(w=20.0, s=2.1, d=290.0, turns=3),
    input_block = ArrayRecord(w=41.0, l=41.0, columns=1, rows=2),
)
