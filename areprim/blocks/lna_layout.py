# ======================================================================
# lna_layout.py          Cascode LNA core, layout view
# ======================================================================

from dataclasses import dataclass

import klayout.db as db

from areprim import tech
from areprim.blocks import bias_layout, lna
from areprim.draw import pcells, shapes
from areprim.view import CellView
from areprim.primitives import antenna, cmim_array, ptap_ring, rf_row, rppd, spiral
from areprim.spiral_model import mutual


class FloorplanError(ValueError):
    """A record whose parts can't be placed in the core's floorplan."""


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The island between the gate and load spirals holds every device. It is
# wider than the source spiral's marker, so that the gate and load
# spirals can reach down beside it.
ISLAND_MARGIN = 30.0      # um from the source spiral's marker to the island's sides
PAD_GAP       = 4.0       # um from a spiral's pads to the ring of the rows
RING_GAP      = 6.0       # um between a ring and the next part
LINE          = 8.0       # um, width of the RF lines on the top metals
SUPPLY        = 10.0      # um, width of the VDD and VSS lines
PART_GAP      = 10.0      # um between parts in the island

# Rotation codes of db.DTrans, counter-clockwise by 90 degrees each. The
# generator draws a spiral's pads on its bottom side.
PADS_RIGHT = 1
PADS_UP    = 2
PADS_LEFT  = 3


@dataclass(frozen=True)
class Lead:
    """A straight line of the RF path, drawn in series with a spiral's port.

    spiral and port name the spiral terminal (p or m) whose net the line
    carries; length and width are in um.
    """

    spiral: str
    port:   str
    metal:  str
    length: float
    width:  float


@dataclass(frozen=True)
class Floorplan:
    """Where the core put its spirals, and the leads in series with them."""

    spirals: dict
    leads:   tuple


@dataclass(frozen=True)
class Placed:
    """A part placed in the top cell, with its rails in top coordinates."""

    box:   tuple
    rails: dict


def _box(dbox):
    return (dbox.left, dbox.bottom, dbox.right, dbox.top)


def _moved(rails, trans):
    moved = {}
    for port, (metal, (x1, y1, x2, y2)) in rails.items():
        moved[port] = (metal, _box(trans * db.DBox(x1, y1, x2, y2)))
    return moved


def _place(top, cell, trans, rails):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return Placed(_box(trans * cell.dbbox()), _moved(rails, trans))


def _snap(value):
    return tech.on_grid(value)


def _centre(box):
    x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


# ----------------------------------------------------------------------
# Spirals
# ----------------------------------------------------------------------

def marker_apothem(record):
    return spiral.plan(record).marker


def spiral_pads(record, trans):
    """LA and LB pads of a placed spiral, in top coordinates."""
    return {port: _box(trans * db.DBox(*box))
            for port, box in spiral.port_pads(record).items()}


def island_half_width(record):
    return _snap(marker_apothem(record.source_spiral) + ISLAND_MARGIN)


def spiral_transforms(record, gate_y, drain_y):
    """Placements of Lg, Ls and Ld as db.DTrans.

    Ls sits under the island with its pads up and its marker's top edge at
    y = 0. Lg and Ld face the island from the left and the right, with the
    pad of the gate and of the drain at the heights of those lines.
    """
    half = island_half_width(record)
    source = db.DTrans(PADS_UP, False, 0.0, -marker_apothem(record.source_spiral))

    # The pad on a spiral's right of its bottom side (LB) turns upwards
    # when the pads face right, and downwards when they face left.
    lb_gate = _centre(spiral.port_pads(record.gate_spiral)["LB"])[0]
    gate = db.DTrans(PADS_RIGHT, False, -half - marker_apothem(record.gate_spiral),
                     _snap(gate_y - lb_gate))
    lb_load = _centre(spiral.port_pads(record.load_spiral)["LB"])[0]
    load = db.DTrans(PADS_LEFT, False, half + marker_apothem(record.load_spiral),
                     _snap(drain_y + lb_load))
    return {"lg": gate, "ls": source, "ld": load}


# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

def row_record(device, dummy_fingers):
    return rf_row.RfRowRecord(w=device.w, l=device.l, fingers=device.fingers,
                              dummy_fingers=dummy_fingers)


def draw_rows(layout, record, name, dummy_fingers):
    """M1 under M2, the drain bus of M1 on the source bus of M2, in a p-tap ring."""
    cell = layout.create_cell(f"{name}_rows")
    lower, lower_rails = rf_row.draw(layout, row_record(record.input_device, dummy_fingers),
                                     f"{name}_m1")
    upper, upper_rails = rf_row.draw(layout, row_record(record.cascode, dummy_fingers),
                                     f"{name}_m2")
    cell.insert(db.DCellInstArray(lower.cell_index(), db.DTrans()))
    _, (_, _, _, mid_top) = lower_rails["D"]
    _, (_, source_bottom, _, _) = upper_rails["S"]
    lift = db.DTrans(0.0, mid_top - source_bottom)
    cell.insert(db.DCellInstArray(upper.cell_index(), lift))

    rails = {"SOURCE": lower_rails["S"], "GATE": lower_rails["G"],
             "MID": lower_rails["D"]}
    upper_rails = _moved(upper_rails, lift)
    rails["DRAIN"] = upper_rails["D"]
    rails["CASGATE"] = upper_rails["G"]
    return cell, rails


def ringed(layout, core, name, ring=ptap_ring.RingRecord()):
    """A core cell inside a p-tap ring, as one cell; return it and the ring's edges."""
    cell = layout.create_cell(name)
    hole, outer = ptap_ring.enclose(cell, core, ring, f"{name}_ring")
    return cell, hole, outer


def ringed_resistor(layout, record, name):
    """An rppd inside a p-tap ring; return the cell, its rails and the ring's edges.

    The rails hold the ring's left and right sides as RING_LEFT and RING_RIGHT.
    """
    core, rails = rppd.draw(layout, record, f"{name}_body")
    box = core.dbbox()
    inset = ptap_ring.clearance() - tech.rule("pSD_c1")
    extra = max(tech.rule("EXTB_c"), tech.rule("pSD_b")) - inset
    inner = ptap_ring.grow((box.left, box.bottom, box.right, box.top), max(0.0, extra))
    cell = layout.create_cell(name)
    hole, outer = ptap_ring.enclose(cell, core, ptap_ring.RingRecord(), f"{name}_ring",
                                    inner)
    rails = dict(rails)
    rails["RING_LEFT"] = ("Metal1", (outer[0], outer[1], hole[0], outer[3]))
    rails["RING_RIGHT"] = ("Metal1", (hole[2], outer[1], outer[2], outer[3]))
    return cell, rails, outer


# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

def stack(cell, bottom, top, box):
    shapes.via_stack(cell, bottom, top, *box)


def wire(cell, metal, x1, y1, x2, y2):
    shapes.box(cell, f"{metal}.drawing", x1, y1, x2, y2)


def horizontal(cell, metal, x1, x2, y, width):
    """A line of a width centred on y from x1 to x2."""
    half = width / 2
    wire(cell, metal, min(x1, x2), _snap(y - half), max(x1, x2), _snap(y + half))


def vertical(cell, metal, x, y1, y2, width):
    half = width / 2
    wire(cell, metal, _snap(x - half), min(y1, y2), _snap(x + half), max(y1, y2))


def via_top(cell, box):
    """TopMetal1 and TopMetal2 over a box, joined by TopVia2."""
    stack(cell, "TopMetal1", "TopMetal2", box)


def square(x, y, size):
    half = size / 2
    return (_snap(x - half), _snap(y - half), _snap(x + half), _snap(y + half))


# ----------------------------------------------------------------------
# Channel under the bias
# ----------------------------------------------------------------------

def channel(cell, tracks, x1, x2, y_top, pitch, width):
    """Horizontal TopMetal1 tracks, first at the top; return {net: centre y}."""
    found = {}
    for index, net in enumerate(tracks):
        y = _snap(y_top - width / 2 - index * pitch)
        horizontal(cell, "TopMetal1", x1, x2, y, width)
        found[net] = y
    return found


def land(cell, boxes):
    """TopVia2 landings, boxes that touch merged into one landing each."""
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.DBox(x1, y1, x2, y2).to_itype(tech.DBU))
    for polygon in region.merged().each():
        via_top(cell, _box(polygon.bbox().to_dtype(tech.DBU)))


def drop(cell, x, y_from, y_to, width):
    """A TopMetal2 riser from a TopMetal1 track or pad at y_from to one at y_to."""
    vertical(cell, "TopMetal2", x, y_from, y_to, width)
    via_top(cell, square(x, y_from, width))
    via_top(cell, square(x, y_to, width))


# ----------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------

CORE_RING   = ptap_ring.RingRecord(width=2.0)
TRACK       = 4.0         # um, width of a channel track
TRACK_PITCH = 7.0         # um between channel tracks
RISER       = 4.0         # um, width of a riser to a track
TAB         = 3.0         # um square landing of a stack under a capacitor's plate rail
PIN         = 6.0         # um, side of a pin square on a line
CAS_GAP     = 2.0         # um from the decoupling to the rows' ring
DIODE_GAP   = 3.0         # um from a gate diode's landing to its neighbours
OUT_GAP     = 40.0        # um from the rows' ring to the output capacitor
RING_TIE_MARGIN = 0.5     # um inside the overlap of the decoupling and the ring
CHANNEL     = ("VSS", "VG", "VC")


def cap_tab(cell, rail, beyond, end="bottom"):
    """Metal5 tab off one end of a plate rail, with a stack up to TopMetal2.

    The stack lands clear of the capacitor's TopMetal1 plates, so that a
    TopMetal2 line can meet the bottom plate. Returns the landing box.
    """
    x1, y1, x2, y2 = rail
    if end == "bottom":
        landing = (x1, _snap(y1 - beyond - TAB), _snap(x1 + TAB), _snap(y1 - beyond))
        wire(cell, "Metal5", x1, landing[1], landing[2], y1)
    else:
        landing = (x1, _snap(y2 + beyond), _snap(x1 + TAB), _snap(y2 + beyond + TAB))
        wire(cell, "Metal5", x1, y2, landing[2], landing[3])
    stack(cell, "Metal5", "TopMetal2", landing)
    return landing


def layer_box(top, placed, cell, label):
    """Bounding box of one layer of a placed part, in the top cell's um."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(label))
    if index is None:
        raise FloorplanError(f"{cell.name} has no {label}")
    box = cell.dbbox_per_layer(index)
    whole = cell.dbbox()
    dx, dy = placed.box[0] - whole.left, placed.box[1] - whole.bottom
    return _box(box.moved(dx, dy))


def lead_out(cell, head, y, metal):
    """A resistor head taken on Metal2 out of its ring to a landing up to a metal."""
    x = _centre(head)[0]
    stack(cell, "Metal1", "Metal2", head)
    vertical(cell, "Metal2", x, y, _centre(head)[1], head[2] - head[0])
    landing = square(x, y, TAB)
    stack(cell, "Metal2", metal, landing)
    return landing


def place_part(top, cell, rails, x, y):
    """A part with its lower left corner at (x, y)."""
    box = cell.dbbox()
    trans = db.DTrans(_snap(x - box.left), _snap(y - box.bottom))
    return _place(top, cell, trans, rails)


def draw(layout, record, name, dummy_fingers):
    """The whole core in a new cell; return the cell, its ports and its floorplan.

    Ports map to (metal, box). The floorplan's spirals map lg, ls and ld to
    (record, trans).
    """
    top = layout.create_cell(name)
    half = island_half_width(record)
    ls_trans = spiral_transforms(record, 0.0, 0.0)["ls"]
    ls_pads = spiral_pads(record.source_spiral, ls_trans)
    ports = {}

    # M1 and M2 in their ring, the source bus over Ls's LA pad
    rows, rails = draw_rows(layout, record, name, dummy_fingers)
    core = layout.create_cell(f"{name}_core")
    hole, outer = ptap_ring.enclose(core, rows, CORE_RING, f"{name}_core_ring")
    la, lb = ls_pads["LA"], ls_pads["LB"]
    source = rails["SOURCE"][1]
    shift = db.DTrans(_snap(_centre(la)[0] - _centre(source)[0]),
                      _snap(la[3] + PAD_GAP - outer[1]))
    rails = _place(top, core, shift, rails).rails
    hole = _box(shift * db.DBox(*hole))
    outer = _box(shift * db.DBox(*outer))
    gate_y = _centre(rails["GATE"][1])[1]
    drain_y = _centre(rails["DRAIN"][1])[1]

    # spirals
    transforms = spiral_transforms(record, gate_y, drain_y)
    records = {"lg": record.gate_spiral, "ls": record.source_spiral,
               "ld": record.load_spiral}
    pads = {}
    for key, trans in transforms.items():
        cell = spiral.layout_cell(layout, records[key])
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        pads[key] = spiral_pads(records[key], trans)

    # source: Ls's LA pad up to the source bus
    _, (sx1, sy1, sx2, sy2) = rails["SOURCE"]
    wire(top, "TopMetal1", la[0], la[1], la[2], sy2)
    leads = [Lead("ls", "p", "TopMetal1", _snap(sy1 - la[3]), _snap(la[2] - la[0]))]

    # VSS: Ls's LB pad down to Metal1 and up onto the ring
    stack(top, "Metal1", "TopMetal1", lb)
    wire(top, "Metal1", lb[0], lb[1], lb[2], hole[1])
    ports["VSS"] = ("TopMetal2", lb)

    # gate line: M1's gate pad out to the left, to Lg's LB pad
    _, gate_pad = rails["GATE"]
    lg_lb = pads["lg"]["LB"]
    horizontal(top, "TopMetal1", lg_lb[0], gate_pad[2], gate_y, LINE)
    leads.append(Lead("lg", "m", "TopMetal1", _snap(gate_pad[0] - lg_lb[2]), LINE))

    # drain line: M2's drain bus out to the right, to Ld's LB pad
    # The line starts clear of the cascode gate's riser at the bus's left end.
    _, drain_bus = rails["DRAIN"]
    ld_lb = pads["ld"]["LB"]
    drain_bus = (_snap(drain_bus[0] + RISER), drain_bus[1], drain_bus[2], drain_bus[3])
    via_top(top, drain_bus)
    horizontal(top, "TopMetal2", drain_bus[0], ld_lb[2], drain_y, LINE)
    leads.append(Lead("ld", "m", "TopMetal2", _snap(ld_lb[0] - drain_bus[0]), LINE))
    drain_top = _snap(drain_y + LINE / 2)

    # M1's gate protection left of the ring, turned so that its landing
    # lies under the gate line
    guard, guard_rails = antenna.draw(layout, f"{name}_protect_gate")
    _, pad = guard_rails["C"]
    box = guard.dbbox()
    turn = db.DTrans(db.DTrans.M90, _snap(outer[0] - DIODE_GAP + box.left),
                     _snap(gate_y - _centre(pad)[1]))
    landing = _place(top, guard, turn, guard_rails).rails["C"][1]
    stack(top, "Metal1", "TopMetal1", landing)

    # Cascode decoupling left of the rows, its top plate strapped to M2's gate
    # pad and its bottom plate tied to the rows' ring beside it, so that the
    # cascode's gate is grounded within a few microns at every frequency.
    cas_cell, cas_rails = cmim_array.draw(layout, record.cascode_decoupling,
                                          f"{name}_ccas")
    width = cas_cell.dbbox().width()
    cas = place_part(top, cas_cell, cas_rails, _snap(outer[0] - CAS_GAP - width),
                     _snap(gate_y + LINE / 2 + tech.rule("TM1_b") + CAS_GAP))
    _, plus = cas.rails["PLUS"]
    _, cas_gate = rails["CASGATE"]
    strap_y = _centre(cas_gate)[1]
    if not plus[1] + TAB < strap_y < plus[3] - TAB:
        raise FloorplanError("the cascode decoupling's top plate is not beside M2's gate")
    horizontal(top, "TopMetal1", plus[0], cas_gate[2], strap_y, TAB)
    sheet = layer_box(top, cas, cas_cell, "Metal5.drawing")
    tie_y1 = _snap(max(cas.box[1], outer[1]) + RING_TIE_MARGIN)
    tie_y2 = _snap(min(cas.box[3], outer[3]) - RING_TIE_MARGIN)
    wire(top, "Metal5", sheet[2] - RING_TIE_MARGIN, tie_y1, hole[0], tie_y2)
    stack(top, "Metal1", "Metal5", (outer[0], tie_y1, hole[0], tie_y2))

    # output series capacitor right of the rows, its bottom plate to the drain line
    out_cell, out_rails = cmim_array.draw(layout, record.output_series, f"{name}_cout")
    out = place_part(top, out_cell, out_rails, _snap(outer[2] + OUT_GAP),
                     _snap(drain_top + PART_GAP + TAB + 2))
    _, minus = out.rails["MINUS"]
    landing = cap_tab(top, minus, 2.0)
    vertical(top, "TopMetal2", _centre(landing)[0], drain_y, landing[3], TAB)
    ports["RFOUT"] = out.rails["PLUS"]

    # input block at the island's left, its bottom plate to Lg's LA pad
    in_cell, in_rails = cmim_array.draw(layout, record.input_block, f"{name}_cin")
    lg_la = pads["lg"]["LA"]
    block = place_part(top, in_cell, in_rails, _snap(lg_la[2] + PART_GAP + TAB),
                       _snap(gate_y + LINE / 2 + PART_GAP + TAB + 2))
    _, minus = block.rails["MINUS"]
    landing = cap_tab(top, minus, 2.0)
    riser_x = _centre(landing)[0]
    horizontal(top, "TopMetal2", lg_la[0], riser_x + TAB / 2, _centre(lg_la)[1], TAB)
    vertical(top, "TopMetal2", riser_x, _centre(lg_la)[1], landing[3], TAB)
    leads.append(Lead("lg", "p", "TopMetal2",
                      _snap(riser_x - lg_la[2] + landing[1] - _centre(lg_la)[1]), TAB))
    ports["RFIN"] = block.rails["PLUS"]

    # gate resistor between the input block and the decoupling, VG at its top
    gate_cell, gate_rails, gate_ring = ringed_resistor(layout, record.gate_resistor,
                                                       f"{name}_rgate")
    resistor = place_part(top, gate_cell, gate_rails,
                          _snap((block.box[2] + cas.box[0] - gate_cell.dbbox().width()) / 2),
                          _snap(gate_y + LINE / 2 + PART_GAP))
    if resistor.box[0] < block.box[2] + RISER or resistor.box[2] > cas.box[0] - 2 * RISER:
        raise FloorplanError("no room for the gate resistor beside the input block")
    lead_out(top, resistor.rails["B"][1], gate_y, "TopMetal1")
    vg_landing = lead_out(top, resistor.rails["A"][1],
                          _snap(resistor.box[3] + 2.0 + TAB / 2), "TopMetal2")
    vg_x = _centre(vg_landing)[0]

    # its ring tied on Metal1, under the decoupling, to the rows' ring
    _, side = resistor.rails["RING_RIGHT"]
    tie_y = _centre(side)[1]
    if not outer[1] + TAB < tie_y < outer[3] - TAB:
        raise FloorplanError("the gate resistor's ring is not beside the rows' ring")
    horizontal(top, "Metal1", side[0], outer[0] + CORE_RING.width, tie_y, TAB)

    # cascode resistor above the output capacitor, to the decoupling's top plate
    cas_res_cell, cas_res_rails, _ = ringed_resistor(layout, record.cascode_resistor,
                                                     f"{name}_rcas")
    # It sits high enough that its line to the top plate passes over the
    # capacitor, leaving room for M2's gate diode on the plate's line.
    lead_drop = 2.0 + TAB
    above_diode = (cas.box[3] + DIODE_GAP + antenna.LANDING + tech.rule("TM1_b")
                   + TAB / 2 + lead_drop)
    cas_res = place_part(top, cas_res_cell, cas_res_rails, out.box[0],
                         _snap(max(out.box[3] + PART_GAP, above_diode)))
    landing = lead_out(top, cas_res.rails["B"][1], _snap(cas_res.box[1] - 2.0 - TAB / 2),
                       "TopMetal1")
    cas_line_y = _centre(landing)[1]
    if not plus[1] + TAB < cas_line_y:
        raise FloorplanError("the cascode resistor's line passes under the decoupling")
    horizontal(top, "TopMetal1", plus[0], landing[2], cas_line_y, TAB)
    wire(top, "TopMetal1", plus[0], plus[3], plus[2], cas_line_y)
    # M2's gate protection on the decoupling's top-plate line above the
    # capacitor, with a p+ tie of its own, which latch-up asks within 20 um
    # of its n+ diffusion, joined to the capacitor's bottom plate
    guard, guard_rails = antenna.draw(layout, f"{name}_protect_cas")
    _, pad = guard_rails["C"]
    shift = db.DTrans(_snap(plus[0] - pad[0]), _snap(cas.box[3] + DIODE_GAP - pad[1]))
    placed = _place(top, guard, shift, guard_rails)
    _, landing = placed.rails["C"]
    if landing[3] + tech.rule("TM1_b") > cas_line_y - TAB / 2:
        raise FloorplanError("no room for M2's gate protection under the cascode line")
    stack(top, "Metal1", "TopMetal1", landing)
    x2 = _snap(placed.box[0] - DIODE_GAP)
    centre_y = _centre(placed.box)[1]
    tap = (_snap(x2 - TAB), _snap(centre_y - TAB / 2), x2, _snap(centre_y + TAB / 2))
    ptap_ring.tap(top, *tap)
    stack(top, "Metal1", "Metal5", tap)
    wire(top, "Metal5", tap[0], sheet[3] - RING_TIE_MARGIN, tap[2], tap[3])

    landing = lead_out(top, cas_res.rails["A"][1], _snap(cas_res.box[3] + 2.0 + TAB / 2),
                       "TopMetal2")
    vdd_x = _centre(pads["ld"]["LA"])[0]
    horizontal(top, "TopMetal2", landing[0], vdd_x, _centre(landing)[1], TAB)

    # its ring tied to VSS by a riser off its left side
    _, side = cas_res.rails["RING_LEFT"]
    tie = square(_snap(side[0] - PART_GAP / 2), _centre(side)[1], TAB)
    horizontal(top, "Metal1", tie[0], side[2], _centre(side)[1], TAB)
    stack(top, "Metal1", "TopMetal2", tie)

    # channel of VSS, VG and VC tracks under the bias
    tops = [cas.box[3], resistor.box[3], cas_res.box[3], block.box[3], cas_line_y + TAB]
    channel_top = _snap(max(tops) + PART_GAP + TRACK_PITCH * len(CHANNEL))
    _, cas_minus = cas.rails["MINUS"]
    cas_landing = cap_tab(top, cas_minus, 2.0, end="top")
    risers = {
        "VSS": [(_centre(cas_landing)[0], cas_landing[1], RISER),
                (_centre(tie)[0], tie[3], TAB)],
        "VG":  [(vg_x, vg_landing[3], RISER)],
        "VC":  [],
    }
    bias_cell, bias_rails = bias_layout.draw(layout, record.bias, f"{name}_bias")
    bias_box = bias_cell.dbbox()
    bias = place_part(top, bias_cell, bias_rails, _snap(-bias_box.width() / 2),
                      _snap(channel_top + PART_GAP))
    xs = [x for net in CHANNEL for x, _, _ in risers[net]]
    xs += [_centre(bias.rails[net][1])[0] for net in CHANNEL] + [_centre(plus)[0]]
    tracks = channel(top, CHANNEL, min(xs) - RISER, max(xs) + RISER, channel_top,
                     TRACK_PITCH, TRACK)
    landings = []
    for net in CHANNEL:
        for x, y, width in risers[net]:
            vertical(top, "TopMetal2", x, y, tracks[net], width)
            landings.append(square(x, tracks[net], width))
        _, pad = bias.rails[net]
        x = _centre(pad)[0]
        vertical(top, "TopMetal2", x, _centre(pad)[1], tracks[net], pad[2] - pad[0])
        landings += [pad, square(x, tracks[net], pad[2] - pad[0])]
    land(top, landings)
    wire(top, "TopMetal1", plus[0], cas_line_y, plus[2], tracks["VC"])

    # VDD from Ld's LA pad up over the bias, IBIAS straight up
    vdd_y = _snap(bias.box[3] + PART_GAP)
    ld_la = pads["ld"]["LA"]
    vertical(top, "TopMetal2", vdd_x, _centre(ld_la)[1], vdd_y + SUPPLY / 2, SUPPLY)
    x, y = _centre(bias.rails["VDD"][1])
    horizontal(top, "TopMetal2", x - RISER / 2, vdd_x, vdd_y, SUPPLY)
    drop(top, x, y, vdd_y, RISER)
    ports["VDD"] = ("TopMetal2", square(vdd_x, vdd_y, PIN))
    _, pad = bias.rails["IBIAS"]
    wire(top, "TopMetal1", pad[0], pad[1], pad[2], _snap(vdd_y + SUPPLY / 2 + PART_GAP))
    ports["IBIAS"] = ("TopMetal1", (pad[0], _snap(vdd_y + SUPPLY / 2 + PART_GAP - PIN),
                                    pad[2], _snap(vdd_y + SUPPLY / 2 + PART_GAP)))

    # The project's extraction finds each spiral's nets by the top cell's
    # texts, so the inner nets at the spiral pads carry one.
    for net, key, port in (("LGIN", "lg", "LA"), ("GATE", "lg", "LB"),
                           ("SOURCE", "ls", "LA"), ("DRAIN", "ld", "LB")):
        shapes.text(top, "TopMetal2.text", net, *_centre(pads[key][port]))

    spirals = {key: (records[key], transforms[key]) for key in transforms}
    return top, ports, Floorplan(spirals, tuple(leads))


def floorplan(record):
    """The core's floorplan, drawn into a layout that is then dropped."""
    _, _, plan = draw(pcells.new_layout(), record, "lna_core", lna.DUMMY_FINGERS)
    return plan


def spiral_placements(record):
    """Each spiral as (record, mutual.Placement) in the core's coordinates."""
    return {key: (item, mutual.Placement(trans.disp.x, trans.disp.y, trans.rot * 90))
            for key, (item, trans) in floorplan(record).spirals.items()}


def make(name, record):
    """The core with every port pinned in its top cell."""
    if record.tank is not None:
        raise FloorplanError("the layout draws no tank capacitor; the record names one")
    layout = pcells.new_layout()
    top, ports, _ = draw(layout, record, name, lna.DUMMY_FINGERS)
    shapes.pins(top, ports)
    return CellView(name, layout, top, lna.schematic(record, name))
