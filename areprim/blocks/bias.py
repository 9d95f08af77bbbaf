# ======================================================================
# bias.py                Replica bias of the LNA's input device
# ======================================================================

from dataclasses import dataclass

import hdl21 as h

from areprim.primitives import mos_row, rppd
from areprim.primitives.rppd import RppdRecord


class BiasError(ValueError):
    """A bias record that can't be built."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class BiasRecord:
    w:       float
    l:       float
    fingers: int
    ratio:   int
    link:    RppdRecord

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
        if not isinstance(self.link, RppdRecord):
            raise BiasError(f"link must be an RppdRecord, not {self.link!r}")

    @property
    def replica_fingers(self):
        return self.fingers // self.ratio


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(record, name):
    """Diode replica of M1 fed by IBIAS, joined to VG through the link."""
    module = h.Module(name=name)
    for port in ("VDD", "VSS", "IBIAS", "VG", "VC"):
        setattr(module, port, h.Port())

    fingers = record.replica_fingers
    module.replica = mos_row.kit_nmos(record.w * fingers, record.l, fingers)(
        d=module.IBIAS, g=module.IBIAS, s=module.VSS, b=module.VSS)
    module.link = rppd.schematic(record.link, f"{name}_link")(
        A=module.IBIAS, B=module.VG, VSS=module.VSS)
    return module


TEST_RECORD = BiasRecord(w=10.0, l=0.13, fingers=40, ratio=20,
                         link=RppdRecord(w=0.5, l=0.5))
