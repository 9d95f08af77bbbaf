# ======================================================================
# composed.py            Bias and decoupling block of every primitive
# ======================================================================

from dataclasses import dataclass, field

import hdl21 as h
import klayout.db as db

from areprim import tech
from areprim.view import CellView
from areprim.draw import pcells, shapes
from areprim.primitives import (binary_array, cc_pair, cmim_array, mirror,
                                nwell_ring, ptap_ring, rppd, spiral)


class ComposedError(ValueError):
    """A composed record whose parts can't be placed."""


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ComposedRecord:
    mirror:   mirror.MirrorRecord
    pair:     cc_pair.PairRecord
    array:    binary_array.ArrayRecord
    resistor: rppd.RppdRecord
    cap:      cmim_array.ArrayRecord
    spiral:   spiral.SpiralRecord
    ring:     ptap_ring.RingRecord  = field(default_factory=ptap_ring.RingRecord)
    guard:    nwell_ring.RingRecord = field(default_factory=nwell_ring.RingRecord)

    def __post_init__(self):
        kinds = {
            "mirror":   mirror.MirrorRecord,
            "pair":     cc_pair.PairRecord,
            "array":    binary_array.ArrayRecord,
            "resistor": rppd.RppdRecord,
            "cap":      cmim_array.ArrayRecord,
            "spiral":   spiral.SpiralRecord,
            "ring":     ptap_ring.RingRecord,
            "guard":    nwell_ring.RingRecord,
        }
        for name, kind in kinds.items():
            value = getattr(self, name)
            if not isinstance(value, kind):
                raise ComposedError(f"{name} must be a {kind.__name__}, not {value!r}")
        if self.guard.filled:
            raise ComposedError("the n-well guard ring must be a band, because "
                                "NMOS devices sit inside it")


PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN",
         "IDREF", "IDAC", "B0", "B1", "B2", "B3")


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(record, name):
    """The block's netlist, one instance per primitive."""
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Port())
    module.VDDF = h.Signal()
    module.IREF = h.Signal()
    module.TAIL = h.Signal()

    array = binary_array.schematic(record.array, f"{name}_array")
    module.array = array(IIN=module.IDREF, IOUT=module.IDAC, B0=module.B0,
                          B1=module.B1, B2=module.B2, B3=module.B3, VSS=module.VSS)
    reference = mirror.schematic(record.mirror, f"{name}_mirror")
    module.mirror = reference(IIN=module.IREF, IOUT=module.TAIL, VSS=module.VSS)
    pair = cc_pair.schematic(record.pair, f"{name}_pair")
    module.pair = pair(DA=module.OUTP, DB=module.OUTN, GA=module.INP,
                        GB=module.INN, S=module.TAIL, VSS=module.VSS)
    resistor = rppd.schematic(record.resistor, f"{name}_resistor")
    module.resistor = resistor(A=module.VDDF, B=module.IREF, VSS=module.VSS)
    cap = cmim_array.schematic(record.cap, f"{name}_cap")
    module.cap = cap(PLUS=module.VDDF, MINUS=module.VSS)
    module.choke = spiral.schematic(record.spiral)(p=module.VDD, m=module.VDDF,
                                                    sub=module.VSS)
    return module


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

ROW_GAP   = 2.0      # um between device rows inside the p-tap ring
SIDE_GAP  = 10.0     # um from the pair to the resistor
LANE      = 0.30     # um, width of the Metal2 lanes inside the ring
STACK     = 2.0      # um square via stacks
CLEAR     = 3.0      # um between the guard ring and the capacitor's stacks
CAP_GAP   = 3.0      # um from the stacks to the capacitor
CHOKE_GAP = 6.0      # um from the capacitor to the spiral's pads


def _moved(rails, dx, dy):
    return {port: (metal, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
            for port, (metal, (x1, y1, x2, y2)) in rails.items()}


def _place(cell, core, dx, dy):
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans(dx, dy)))
    return core.dbbox().moved(dx, dy)


def _via1(cell, x1, y1, x2, y2):
    """Metal1 and Metal2 over a box, joined by Via1."""
    shapes.via_stack(cell, "Metal1", "Metal2", x1, y1, x2, y2)


def draw_devices(layout, record, name):
    """Array, mirror, pair and resistor in rows, with their inner routes."""
    cell = layout.create_cell(f"{name}_devices")

    array_core, array_rails = binary_array.draw(layout, record.array, f"{name}_array")
    mirror_core, mirror_rails = mirror.draw(layout, record.mirror, f"{name}_mirror")
    pair_core, pair_rails = cc_pair.draw(layout, record.pair, f"{name}_pair")
    resistor_core, resistor_rails = rppd.draw(layout, record.resistor, f"{name}_resistor")

    # rows from the bottom: array, mirror, then pair and resistor side by side
    array_box = _place(cell, array_core, 0.0, 0.0)
    mirror_y = array_box.top + ROW_GAP - mirror_core.dbbox().bottom
    mirror_box = _place(cell, mirror_core, 0.0, mirror_y)
    pair_y = mirror_box.top + ROW_GAP - pair_core.dbbox().bottom
    pair_box = _place(cell, pair_core, 0.0, pair_y)
    resistor_x = pair_box.right + SIDE_GAP - resistor_core.dbbox().left
    resistor_y = mirror_box.top + ROW_GAP - resistor_core.dbbox().bottom
    _place(cell, resistor_core, resistor_x, resistor_y)

    rails = {}
    rails["array"] = array_rails
    rails["mirror"] = _moved(mirror_rails, 0.0, mirror_y)
    rails["pair"] = _moved(pair_rails, 0.0, pair_y)
    rails["resistor"] = _moved(resistor_rails, resistor_x, resistor_y)

    # tail: the mirror's output out to the left, up a lane, into the pair's source
    _, (out_x1, out_y1, out_x2, out_y2) = rails["mirror"]["IOUT"]
    _, (src_x1, src_y1, src_x2, src_y2) = rails["pair"]["S"]
    lane_x2 = -2 * LANE
    lane_x1 = lane_x2 - LANE
    shapes.box(cell, "Metal2.drawing", lane_x1, out_y1, out_x2, out_y2)
    shapes.box(cell, "Metal2.drawing", lane_x1, out_y1, lane_x2, src_y2)
    shapes.box(cell, "Metal2.drawing", lane_x1, src_y1, src_x1 + 1.0, src_y2)
    _via1(cell, src_x1, src_y1, src_x1 + 1.0, src_y2)

    # reference: the resistor's lower end straight down onto the mirror's input
    _, (b_x1, b_y1, b_x2, b_y2) = rails["resistor"]["B"]
    _, (in_x1, in_y1, in_x2, in_y2) = rails["mirror"]["IIN"]
    if not (in_x1 <= b_x1 and b_x2 <= in_x2):
        raise ComposedError("the resistor's lower end is not above the mirror's input")
    _via1(cell, b_x1, b_y1, b_x2, b_y2)
    shapes.box(cell, "Metal2.drawing", b_x1, in_y1, b_x2, b_y2)
    return cell, rails


def draw(layout, record, name):
    """The whole block in a new cell; return the cell and its port rails."""
    top = layout.create_cell(name)
    devices, rails = draw_devices(layout, record, name)

    # p-tap ring round the device rows, n-well band round that
    hole, outer = ptap_ring.enclose(top, devices, record.ring, f"{name}_ring")
    for block in ("array", "mirror"):
        ptap_ring.join_rail(top, hole, rails[block]["VSS"][1])
    x1, y1, x2, y2 = rails["pair"]["VSS"][1]
    shapes.box(top, "Metal1.drawing", hole[0], y1, x1, y2)
    guard = layout.create_cell(f"{name}_guard")
    guard_hole, guard_outer = nwell_ring.draw(guard, outer, record.guard)
    nwell_ring.check_closed(guard, outer)
    top.insert(db.DCellInstArray(guard.cell_index(), db.DTrans()))

    # capacitor above the guard ring, its plates over two via stacks
    cap_core, cap_rails = cmim_array.draw(layout, record.cap, f"{name}_cap")
    stack_y1 = guard_outer[3] + CLEAR
    stack_y2 = stack_y1 + STACK
    cap_y = stack_y2 + CAP_GAP - cap_core.dbbox().bottom
    _, (minus_x1, _, _, _) = cap_rails["MINUS"]
    cap_x = outer[0] + 1.0 - minus_x1
    cap_box = _place(top, cap_core, cap_x, cap_y)
    cap_rails = _moved(cap_rails, cap_x, cap_y)

    # VSS: the bottom plate down a stack, then on Metal2 across the band
    _, (m_x1, m_y1, m_x2, m_y2) = cap_rails["MINUS"]
    shapes.via_stack(top, "Metal2", "Metal5", m_x1, stack_y1, m_x2, stack_y2)
    shapes.box(top, "Metal5.drawing", m_x1, stack_y1, m_x2, m_y1)
    shapes.box(top, "Metal2.drawing", m_x1, hole[3], m_x2, stack_y2)
    _via1(top, m_x1, hole[3], m_x2, outer[3])

    # VDDF: the resistor's top end up a Metal2 lane, tied to the band on the
    # way, over to a stack under the capacitor's top plate
    _, (a_x1, a_y1, a_x2, a_y2) = rails["resistor"]["A"]
    _, (p_x1, p_y1, p_x2, p_y2) = cap_rails["PLUS"]
    top_y = stack_y1 - CLEAR / 2
    _via1(top, a_x1, a_y1, a_x2, a_y2)
    shapes.box(top, "Metal2.drawing", a_x1, a_y1, a_x2, top_y + LANE)
    _via1(top, a_x1, guard_hole[3], a_x2, guard_outer[3])
    shapes.box(top, "Metal2.drawing", a_x1, top_y, p_x2, top_y + LANE)
    shapes.box(top, "Metal2.drawing", p_x1, top_y, p_x2, stack_y2)
    shapes.via_stack(top, "Metal2", "TopMetal1", p_x1, stack_y1, p_x2, stack_y2)
    shapes.box(top, "TopMetal1.drawing", p_x1, stack_y1, p_x2, p_y1)

    # spiral above the capacitor, its LB pad over the top plate's rail
    choke = spiral.layout_cell(layout, record.spiral)
    pads = spiral.port_pads(record.spiral)
    lb_x1, lb_y1, lb_x2, lb_y2 = pads["LB"]
    choke_x = tech.on_grid((p_x1 + p_x2) / 2 - (lb_x1 + lb_x2) / 2)
    choke_y = tech.on_grid(cap_box.top + CHOKE_GAP - lb_y1)
    top.insert(db.CellInstArray(choke.cell_index(),
                                db.Trans(shapes.dbu(choke_x), shapes.dbu(choke_y))))
    pads = {port: (x1 + choke_x, y1 + choke_y, x2 + choke_x, y2 + choke_y)
            for port, (x1, y1, x2, y2) in pads.items()}
    lb = pads["LB"]
    shapes.box(top, "TopMetal1.drawing", p_x1, p_y2, p_x2, lb[1] + 1.0)

    # The project's extraction finds a spiral's nets by their labels, so
    # VDDF carries a text, though it is no port.
    shapes.text(top, "TopMetal1.text", "VDDF", (p_x1 + p_x2) / 2, (p_y2 + lb[1]) / 2)

    ports = {}
    for block, names in (("array", ("IIN", "IOUT", "B0", "B1", "B2", "B3")),
                         ("pair", ("DA", "DB", "GA", "GB"))):
        for port in names:
            ports[port] = rails[block][port]
    renamed = {"IIN": "IDREF", "IOUT": "IDAC", "DA": "OUTP", "DB": "OUTN",
               "GA": "INP", "GB": "INN"}
    ports = {renamed.get(port, port): value for port, value in ports.items()}
    ports["VSS"] = ("Metal1", (outer[0], outer[1], outer[2], hole[1]))
    ports["VDD"] = ("TopMetal2", pads["LA"])
    return top, ports


def make(name, record):
    """The block with every port labelled in its top cell."""
    layout = pcells.new_layout()
    top, ports = draw(layout, record, name)
    shapes.pins(top, ports)
    return CellView(name, layout, top, schematic(record, name))


TEST_RECORD = ComposedRecord(
    mirror=mirror.TEST_RECORD.mirror,
    pair=cc_pair.TEST_RECORD.pair,
    array=binary_array.TEST_RECORD.array,
    resistor=rppd.TEST_RECORD.resistor,
    cap=cmim_array.TEST_RECORD,
    spiral=spiral.SpiralRecord(w=4.0, s=2.0, d=60.0, turns=3),
)
