# ======================================================================
# bias_layout.py         Layout of the cascoded replica bias
# ======================================================================

from dataclasses import dataclass

import klayout.db as db

from areprim import tech
from areprim.blocks import bias
from areprim.draw import pcells, shapes
from areprim.primitives import cmim_array, mos_row, nwell_ring, ptap_ring, rppd
from areprim.view import plain_view


class BiasLayoutError(ValueError):
    """A bias record whose layout can't be drawn."""


# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------

# NMOS groups left to right inside the p-tap ring, each group abutted so
# that its devices share their source strips; then the resistors.
NMOS_GROUPS = (("replica",), ("cascode",), ("sense", "reference"),
               ("turn", "sink"), ("tail_diode", "tail"))
PMOS_ROW    = ("source", "sense_load", "reference_load", "turn_feed")
RESISTORS   = ("upper", "lower", "feed")
PORTS       = ("VDD", "VSS", "IBIAS", "VG", "VC")
CAPACITORS  = {"miller": {"PLUS": "VG", "MINUS": "IBIAS"},
               "shunt":  {"PLUS": "IBIAS", "MINUS": "VSS"}}

# Tracks of the routing channel, bottom to top, with their widths in um.
# VDD and the bias current's path (IBIAS, middle) get supply width.
SUPPLY = 1.0
TRACK  = 0.30
TRACKS = (("feed", TRACK), ("ref", TRACK), ("tail", TRACK), ("middle", SUPPLY),
          ("VC", TRACK), ("IBIAS", SUPPLY), ("turn", TRACK), ("reference", TRACK),
          ("sense", TRACK), ("VG", TRACK), ("VDD", SUPPLY))

RAIL         = SUPPLY   # source rails under the NMOS groups
GAP          = 0.30     # row to its source rail
RISER        = 0.30     # gate risers
SOURCE_RISER = 0.50     # risers of source rails that are not VSS
RISER_GAP    = 0.50     # source riser to its group
GROUP_GAP    = 2.0      # between NMOS groups
BANK_GAP     = 3.0      # NMOS groups to the resistors
TRACK_SPACE  = 0.40
CHANNEL_GAP  = 1.0      # rings and capacitors to the channel
PART_GAP     = 3.0      # between capacitors and rings
DROP         = 1.0      # Metal4 lines from the channel to the pads
PAD          = 3.0
PAD_GAP      = 2.0      # pads to everything else
PAD_SPACE    = 2.0      # between neighbouring pads
INTO         = 0.5      # a strap's overlap into the pad or ring it joins

P_RING = ptap_ring.RingRecord(width=SUPPLY)
N_RING = nwell_ring.RingRecord(width=SUPPLY, filled=True)


# ----------------------------------------------------------------------
# Record and nets
# ----------------------------------------------------------------------

def check(record):
    """Refuse a record that this layout can't draw."""
    if not isinstance(record, bias.BiasRecord):
        raise BiasLayoutError(f"expected a BiasRecord, not {record!r}")
    if not record.cascoded:
        raise BiasLayoutError("only the cascoded replica has a layout; the plain "
                              "replica with its link resistor is not drawn")
    for name, model, w, l, ng in bias.devices(record):
        if ng % 2:
            raise BiasLayoutError(f"{name} has {ng} fingers: abutted devices need "
                                  "an even count so that both ends are sources")
    placed = {name for group in NMOS_GROUPS for name in group} | set(PMOS_ROW)
    listed = {name for name, *_ in bias.devices(record)}
    if placed != listed:
        raise BiasLayoutError(f"the floor plan places {sorted(placed)}, the "
                              f"schematic has {sorted(listed)}")


def nets(record):
    """Net of every terminal of every instance, read from the schematic."""
    module = bias.schematic(record, "bias")
    return {name: {port: signal.name for port, signal in instance.conns.items()}
            for name, instance in module.instances.items()}


def sizes(record):
    """(model, total w, l, ng) of every MOS device by name."""
    return {name: (model, w, l, ng) for name, model, w, l, ng in bias.devices(record)}


# ----------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Terminal:
    """Start of a vertical Metal2 riser: its net, x span and start in um."""

    net: str
    x1:  float
    x2:  float
    y:   float

    def moved(self, dx, dy):
        return Terminal(self.net, self.x1 + dx, self.x2 + dx, self.y + dy)


@dataclass(frozen=True)
class Group:
    """A drawn group: risers, source strips and its right end in x."""

    terminals: list
    sources:   list
    right:     float


def _merged_boxes(cell, label):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(label))
    region = db.Region() if index is None else db.Region(cell.shapes(index)).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda item: item.left)


def pmos_geometry(device):
    """Source/drain strips and gates of a kit pmos cell, left to right.

    The kit's pmos cell draws some of its strips and gates twice, so the
    shapes are merged before they are counted.
    """
    strips = _merged_boxes(device, "Metal1.drawing")
    gates  = _merged_boxes(device, "GatPoly.drawing")
    if len(strips) != len(gates) + 1 or not gates:
        raise BiasLayoutError(f"unexpected pmos geometry: {len(strips)} strips, "
                              f"{len(gates)} gates")
    return strips, gates


def place_pmos_row(layout, cell, devices, x=0.0, y=0.0):
    """Kit pmos cells (role, total w, l, ng) abutted on shared strips."""
    placed = []
    for role, width, length, ng in devices:
        device = pcells.device(layout, "pmos", w=mos_row.um(width), l=mos_row.um(length),
                               ng=str(ng))
        strips, gates = pmos_geometry(device)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        shift = db.DVector(x, y)
        placed.append(mos_row.Placed(role, [item.moved(shift) for item in strips],
                                     [item.moved(shift) for item in gates]))
        x = tech.on_grid(x + strips[-1].left - strips[0].left)
    return placed


def _runs(placed, wiring):
    """Indexes of neighbouring devices that share a gate net, as runs."""
    runs = []
    for index, item in enumerate(placed):
        gate = wiring[item.role]["g"]
        if runs and runs[-1][0] == gate:
            runs[-1][1].append(index)
        else:
            runs.append((gate, [index]))
    return runs


def draw_group(cell, placed, wiring, facing):
    """Strips, drains and gate straps of one abutted group.

    Straps lie above the row for facing +1 (NMOS, channel above) and
    below it for -1 (PMOS, channel below). Every strip is widened to hold
    a Via1 column; drains get Via1 and Metal2, and each strap a riser
    over one of its own source strips, away from the drains.
    """
    w = placed[0].strips[0].height()
    half = mos_row.drain_half_width(w, placed, BiasLayoutError)

    # strips left to right, shared strips once
    strips = []
    for item in placed:
        for index, strip in enumerate(item.strips):
            centre = tech.on_grid(strip.center().x)
            if strips and abs(strips[-1][0] - centre) < 1e-6:
                continue
            kind = "s" if index % 2 == 0 else "d"
            strips.append((centre, wiring[item.role][kind], kind))
    roles = {item.role for item in placed}
    sources = {wiring[role]["s"] for role in roles}
    if len(sources) != 1:
        raise BiasLayoutError(f"{sorted(roles)} abutted with sources on {sorted(sources)}")

    via  = (tech.rule("V1_a"), tech.rule("V1_b"))
    cont = (tech.rule("Cnt_a"), tech.rule("Cnt_b"))
    endcap = max(tech.rule("V1_c1"), tech.rule("Vn_c1"))

    # widened strips, drains up to Metal2
    terminals, source_strips = [], []
    for centre, net, kind in strips:
        x1, x2 = centre - half, centre + half
        shapes.box(cell, "Metal1.drawing", x1, 0, x2, w)
        if kind == "s":
            source_strips.append((x1, x2))
            continue
        mos_row.cuts(cell, "Via1.drawing", x1, 0, x2, w, *via, tech.rule("V1_c"), endcap)
        shapes.box(cell, "Metal2.drawing", x1, 0, x2, w)
        terminals.append(Terminal(net, x1, x2, 0.0 if facing > 0 else w))

    # gate straps, one per run of a gate net
    if facing > 0:
        strap_y1 = w + tech.rule("Gat_c")
        strap_y2 = strap_y1 + mos_row.STRAP
    else:
        strap_y2 = -tech.rule("Gat_c")
        strap_y1 = strap_y2 - mos_row.STRAP
    bar_y1 = tech.on_grid((strap_y1 + strap_y2 - mos_row.BAR) / 2)
    bar_y2 = bar_y1 + mos_row.BAR

    runs = _runs(placed, wiring)
    right = strips[-1][0] + half
    for number, (gate, indexes) in enumerate(runs):
        first, last = placed[indexes[0]], placed[indexes[-1]]
        own = []
        for index in indexes:
            for strip in placed[index].strips[0::2]:
                centre = tech.on_grid(strip.center().x)
                if centre not in own:
                    own.append(centre)
        if number > 0:
            own.remove(tech.on_grid(first.strips[0].center().x))
        if number < len(runs) - 1:
            own.remove(tech.on_grid(last.strips[-1].center().x))
        if not own:
            raise BiasLayoutError(f"gate run {gate} has no source strip of its own "
                                  "for its riser")
        centre = own[(len(own) - 1) // 2]
        riser_x1 = tech.on_grid(centre - RISER / 2)
        riser_x2 = riser_x1 + RISER

        x1 = min(first.gates[0].left, riser_x1)
        x2 = max(last.gates[-1].right, riser_x2)
        right = max(right, x2)
        shapes.box(cell, "GatPoly.drawing", x1, strap_y1, x2, strap_y2)
        mos_row.cuts(cell, "Cont.drawing", x1, strap_y1, x2, strap_y2, *cont,
                     tech.rule("Cnt_d"), tech.rule("Cnt_d"))
        shapes.box(cell, "Metal1.drawing", x1, bar_y1, x2, bar_y2)
        mos_row.cuts(cell, "Via1.drawing", riser_x1, bar_y1, riser_x2, bar_y2, *via,
                     endcap, tech.rule("V1_c"))
        shapes.box(cell, "Metal2.drawing", riser_x1, bar_y1, riser_x2, bar_y2)
        terminals.append(Terminal(gate, riser_x1, riser_x2,
                                  bar_y1 if facing > 0 else bar_y2))

    return Group(terminals, source_strips, right)


# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    """A drawn part in its own cell, with what the top level joins to it."""

    cell:      object
    terminals: list
    joins:     list     # Metal1 boxes on VSS or VDD to carry to the ring
    box:       tuple    # the box a ring must enclose


def draw_nmos(layout, record, wiring, name):
    """NMOS groups and resistors, origin at the NMOS row's bottom left."""
    cell = layout.create_cell(f"{name}_devices")
    size = sizes(record)
    terminals, joins = [], []
    rail_y2 = -GAP
    rail_y1 = rail_y2 - RAIL

    x = 0.0
    for group in NMOS_GROUPS:
        source = wiring[group[0]]["s"]
        riser = None
        if source != "VSS":
            riser = (x, x + SOURCE_RISER)
            x = riser[1] + RISER_GAP
        rows = [(device, *size[device][1:]) for device in group]
        placed = mos_row.place_row(layout, cell, rows, x, 0.0)
        drawn = draw_group(cell, placed, wiring, facing=+1)
        terminals += drawn.terminals

        # sources down to a rail, VSS rails later to the ring
        for x1, x2 in drawn.sources:
            shapes.box(cell, "Metal1.drawing", x1, rail_y2, x2, 0)
        rail_x1 = riser[0] if riser else drawn.sources[0][0]
        rail_x2 = drawn.sources[-1][1]
        shapes.box(cell, "Metal1.drawing", rail_x1, rail_y1, rail_x2, rail_y2)
        if riser:
            shapes.via_stack(cell, "Metal1", "Metal2", riser[0], rail_y1, riser[1], rail_y2)
            terminals.append(Terminal(source, riser[0], riser[1], rail_y1))
        else:
            joins.append((rail_x1, rail_y1, rail_x2, rail_y2))
        x = drawn.right + GROUP_GAP

    # resistors side by side, ends up to the channel or down to the ring;
    # a resistor whose VSS end is on top is drawn upside down
    x += BANK_GAP - GROUP_GAP
    amplifier = record.amplifier
    for resistor in RESISTORS:
        core, rails = rppd.draw(layout, getattr(amplifier, resistor), f"{name}_{resistor}")
        outline = core.dbbox()
        dx = tech.on_grid(x - outline.left)
        middle = outline.center().y
        flipped = any(wiring[resistor][end] == "VSS" and rails[end][1][1] > middle
                      for end in ("A", "B"))
        if flipped:
            trans = db.DTrans(db.DTrans.M0, db.DVector(dx, outline.top + outline.bottom))
        else:
            trans = db.DTrans(dx, 0.0)
        cell.insert(db.DCellInstArray(core.cell_index(), trans))
        for end in ("A", "B"):
            head = trans * db.DBox(*rails[end][1])
            x1, y1, x2, y2 = head.left, head.bottom, head.right, head.top
            net = wiring[resistor][end]
            if net == "VSS":
                joins.append((x1, y1, x2, y2))
                continue
            shapes.via_stack(cell, "Metal1", "Metal2", x1, y1, x2, y2)
            terminals.append(Terminal(net, x1, x2, y1))
        x = dx + outline.right + rppd.segment_space()

    extent = cell.dbbox()
    return Part(cell, terminals, joins,
                (extent.left, extent.bottom, extent.right, extent.top))


def draw_pmos(layout, record, wiring, name):
    """The PMOS row, straps below it, origin at its bottom left."""
    cell = layout.create_cell(f"{name}_pmos")
    size = sizes(record)
    rows = [(device, *size[device][1:]) for device in PMOS_ROW]
    placed = place_pmos_row(layout, cell, rows)
    drawn = draw_group(cell, placed, wiring, facing=-1)
    if wiring[PMOS_ROW[0]]["s"] != "VDD":
        raise BiasLayoutError("the PMOS row's sources must be on VDD")
    top = placed[0].strips[0].top
    joins = [(x1, top, x2, top) for x1, x2 in drawn.sources]
    extent = cell.dbbox()
    return Part(cell, drawn.terminals, joins,
                (extent.left, extent.bottom, extent.right, extent.top))


# ----------------------------------------------------------------------
# Routing helpers
# ----------------------------------------------------------------------

def _place(top, cell, dx, dy):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))


def _moved(box, dx, dy):
    x1, y1, x2, y2 = box
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def _via2(cell, x1, y1, x2, y2):
    """Via2 cuts where a riser crosses its track, endcaps along the riser."""
    mos_row.cuts(cell, "Via2.drawing", x1, y1, x2, y2, tech.rule("Vn_a"),
                 tech.rule("Vn_b"), tech.rule("Vn_c"), tech.rule("Vn_c1"))


def check_apart(boxes, label):
    """Raise unless boxes of different nets keep the wide-line space."""
    space = shapes.dbu(max(tech.rule("Mn_b"), tech.rule("Mn_e")))
    regions = {}
    for net, (x1, y1, x2, y2) in boxes:
        regions.setdefault(net, db.Region()).insert(
            db.Box(shapes.dbu(x1), shapes.dbu(y1), shapes.dbu(x2), shapes.dbu(y2)))
    names = sorted(regions)
    for index, first in enumerate(names):
        grown = regions[first].sized(space - 1)
        for second in names[index + 1:]:
            if not (grown & regions[second]).is_empty():
                raise BiasLayoutError(f"{label} of {first} and {second} come "
                                      "closer than their space")


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

def draw(layout, record, name):
    """The cascoded bias in a new cell; return the cell and its port rails.

    The supply and bias-current lines carry, at tt, 27 C and 1.2 V with
    245 uA into IBIAS (ngspice on the schematic):
      VSS    279 uA. Pad, 3 um Metal1 strap, p-tap ring and NMOS source
             rails, all Metal1 1.0 um wide or more.
      VDD    34 uA. Pad, 3 um Metal1 strap and n-well ring of 1.0 um to
             the PMOS sources (17 uA); 1.0 um Metal2 link and Metal3 track
             to the divider (9 uA) and the tail feed resistor (8 uA).
      IBIAS  245 uA. Pad, 1.0 um Metal4 line and Metal3 track, then a
             0.21 um Metal2 riser to the cascode's drain (1.2 mA/um).
      middle 245 uA. Replica drain riser of 0.21 um, 1.0 um track, 0.5 um
             riser and 1.0 um rail to the cascode's sources.
    A single cut would carry any of these currents within 0.3 mA per
    contact and 0.4 mA per via, and every level of these paths has two
    cuts or more but the resistor heads, whose one Via1 carries 9 uA.
    """
    check(record)
    wiring    = nets(record)
    amplifier = record.amplifier
    top = layout.create_cell(name)

    nmos = draw_nmos(layout, record, wiring, name)
    pmos = draw_pmos(layout, record, wiring, name)
    miller, miller_rails = cmim_array.draw(layout, amplifier.miller, f"{name}_miller")
    shunt, shunt_rails = cmim_array.draw(layout, amplifier.shunt, f"{name}_shunt")
    for part, plates in CAPACITORS.items():
        if wiring[part] != plates:
            raise BiasLayoutError(f"the {part} capacitor is wired {wiring[part]}, "
                                  f"the layout draws {plates}")

    # ring margins: enclosed box to the outer edge of each ring
    extra = max(0.0, max(tech.rule("EXTB_c"), tech.rule("pSD_b"))
                - (ptap_ring.clearance() - tech.rule("pSD_c1")))
    p_margin = extra + ptap_ring.clearance() + P_RING.width + tech.rule("pSD_c1")
    n_margin = nwell_ring.clearance(N_RING) + N_RING.width + tech.rule("NW_e")

    # lower row: Miller capacitor, p-tap ring, shunt capacitor
    base = PAD + PAD_GAP
    box = miller.dbbox()
    miller_x, miller_y = -box.left, base - box.bottom
    _place(top, miller, miller_x, miller_y)
    miller_rails = {port: (metal, _moved(rail, miller_x, miller_y))
                    for port, (metal, rail) in miller_rails.items()}
    miller_box = box.moved(miller_x, miller_y)

    x1, y1, x2, y2 = nmos.box
    nmos_x = tech.on_grid(miller_box.right + PART_GAP + p_margin - x1)
    nmos_y = tech.on_grid(base + p_margin - y1)
    _place(top, nmos.cell, nmos_x, nmos_y)
    inner = ptap_ring.grow(_moved(nmos.box, nmos_x, nmos_y), extra)
    ring = layout.create_cell(f"{name}_ring")
    p_hole, p_outer = ptap_ring.draw(ring, inner, P_RING)
    ptap_ring.check_closed(ring, inner)
    _place(top, ring, 0.0, 0.0)
    for x1, y1, x2, y2 in nmos.joins:
        shapes.box(top, "Metal1.drawing", x1 + nmos_x, p_hole[1], x2 + nmos_x, y2 + nmos_y)

    box = shunt.dbbox()
    shunt_x = tech.on_grid(p_outer[2] + tech.rule("pSD_c1") + PART_GAP - box.left)
    shunt_y = base - box.bottom
    _place(top, shunt, shunt_x, shunt_y)
    shunt_rails = {port: (metal, _moved(rail, shunt_x, shunt_y))
                   for port, (metal, rail) in shunt_rails.items()}
    shunt_box = box.moved(shunt_x, shunt_y)

    # channel above the lower row
    channel_y = tech.on_grid(max(p_outer[3] + tech.rule("pSD_c1"), miller_box.top)
                             + CHANNEL_GAP)
    tracks, y = {}, channel_y
    for net, width in TRACKS:
        tracks[net] = (y, y + width)
        y = tech.on_grid(y + width + TRACK_SPACE)
    channel_top = y - TRACK_SPACE

    # n-well ring with the PMOS row above the channel, on the left
    x1, y1, x2, y2 = pmos.box
    pmos_x = tech.on_grid(n_margin - x1)
    pmos_y = tech.on_grid(channel_top + CHANNEL_GAP + n_margin - y1)
    _place(top, pmos.cell, pmos_x, pmos_y)
    inner = _moved(pmos.box, pmos_x, pmos_y)
    well = layout.create_cell(f"{name}_well")
    n_hole, n_outer = nwell_ring.draw(well, inner, N_RING)
    nwell_ring.check_closed(well, inner)
    _place(top, well, 0.0, 0.0)

    # PMOS sources up into the ring's Metal1, so that none is fed through the well
    for x1, y1, x2, y2 in pmos.joins:
        shapes.box(top, "Metal1.drawing", x1 + pmos_x, y1 + pmos_y, x2 + pmos_x,
                   (n_hole[3] + n_outer[3]) / 2)

    # risers to the tracks
    risers = []
    for terminal in ([item.moved(nmos_x, nmos_y) for item in nmos.terminals]
                     + [item.moved(pmos_x, pmos_y) for item in pmos.terminals]):
        if terminal.net not in tracks:
            raise BiasLayoutError(f"net {terminal.net} has no track")
        track_y1, track_y2 = tracks[terminal.net]
        y1, y2 = min(terminal.y, track_y1), max(terminal.y, track_y2)
        risers.append((terminal.net, (terminal.x1, y1, terminal.x2, y2)))
        _via2(top, terminal.x1, track_y1, terminal.x2, track_y2)

    # VDD link from its track up to the n-well ring
    link_x1 = n_outer[0]
    link = (link_x1, tracks["VDD"][0], link_x1 + SUPPLY, n_hole[1])
    risers.append(("VDD", link))
    _via2(top, link[0], tracks["VDD"][0], link[2], tracks["VDD"][1])
    shapes.via_stack(top, "Metal1", "Metal2", link[0], n_outer[1], link[2], n_hole[1])
    for net, (x1, y1, x2, y2) in risers:
        shapes.box(top, "Metal2.drawing", x1, y1, x2, y2)
    check_apart(risers, "Metal2 risers")

    # pads on the bottom edge: VG under the Miller capacitor's top-plate
    # rail, VC beside it, VSS under the p-tap ring's right end
    _, (plus_x1, plus_y1, plus_x2, _) = miller_rails["PLUS"]
    centre = (plus_x1 + plus_x2) / 2
    vg_x = tech.on_grid(centre - PAD / 2)
    vc_x = tech.on_grid(vg_x + PAD + PAD_SPACE)
    vss_x = tech.on_grid(p_outer[2] - PAD)
    vg_pad  = (vg_x, 0.0, tech.on_grid(vg_x + PAD), PAD)
    vc_pad  = (vc_x, 0.0, tech.on_grid(vc_x + PAD), PAD)
    vss_pad = (vss_x, 0.0, p_outer[2], PAD)
    if vss_pad[0] < vc_pad[2] + PAD_SPACE:
        raise BiasLayoutError("the p-tap ring is too narrow for the VC and VSS pads")

    # pads on the top edge: VDD over the n-well ring, IBIAS over the
    # shunt capacitor's top-plate rail
    _, (ibias_x1, _, ibias_x2, ibias_y2) = shunt_rails["PLUS"]
    pad_y1 = tech.on_grid(max(n_outer[3] + tech.rule("NW_e"), shunt_box.top) + PAD_GAP)
    pad_y2 = tech.on_grid(pad_y1 + PAD)
    vdd_pad   = (n_outer[0], pad_y1, tech.on_grid(n_outer[0] + PAD), pad_y2)
    ibias_pad = (tech.on_grid(ibias_x2 - PAD), pad_y1, ibias_x2, pad_y2)
    rails = {"VDD": vdd_pad, "VSS": vss_pad, "IBIAS": ibias_pad, "VG": vg_pad,
             "VC": vc_pad}
    for x1, y1, x2, y2 in rails.values():
        shapes.via_stack(top, "Metal1", "TopMetal1", x1, y1, x2, y2)

    # Metal4 lines from the channel: VG and VC down, IBIAS up
    drops = []
    for net, pad in (("VG", vg_pad), ("VC", vc_pad), ("IBIAS", ibias_pad)):
        middle = (pad[0] + pad[2]) / 2
        x1 = tech.on_grid(middle - DROP / 2)
        track_y1, track_y2 = tracks[net]
        y1, y2 = (pad[1], track_y2) if pad[1] < track_y1 else (track_y1, pad[3])
        drops.append((net, (x1, y1, x1 + DROP, y2)))
        shapes.box(top, "Metal4.drawing", x1, y1, x1 + DROP, y2)
        shapes.via_stack(top, "Metal3", "Metal4", x1, track_y1, x1 + DROP, track_y2)

    # Miller capacitor: top plate down to VG, bottom plate up to IBIAS
    shapes.box(top, "TopMetal1.drawing", plus_x1, vg_pad[3] - INTO, plus_x2, plus_y1)
    _, (minus_x1, _, minus_x2, minus_y2) = miller_rails["MINUS"]
    track_y1, track_y2 = tracks["IBIAS"]
    shapes.box(top, "Metal5.drawing", minus_x1, minus_y2, minus_x2, track_y2)
    shapes.via_stack(top, "Metal3", "Metal5", minus_x1, track_y1, minus_x2, track_y2)
    drops.append(("IBIAS", (minus_x1, track_y1, minus_x2, track_y2)))
    check_apart(drops, "Metal4 lines")

    # shunt capacitor: top plate up to IBIAS, bottom plate down to VSS
    shapes.box(top, "TopMetal1.drawing", ibias_x1, ibias_y2, ibias_x2, ibias_pad[1] + INTO)
    _, (minus_x1, minus_y1, minus_x2, _) = shunt_rails["MINUS"]
    shapes.box(top, "Metal5.drawing", minus_x1, 0.0, minus_x2, minus_y1)
    shapes.box(top, "Metal5.drawing", vss_pad[0], 0.0, minus_x2, PAD)

    # supply straps from the pads to the rings
    shapes.box(top, "Metal1.drawing", vss_pad[0], vss_pad[3], vss_pad[2], p_outer[1] + INTO)
    shapes.box(top, "Metal1.drawing", vdd_pad[0], n_outer[3] - INTO, vdd_pad[2], vdd_pad[1])

    # tracks as far as their risers, drops and stacks reach
    reach = {}
    for net, (x1, y1, x2, y2) in risers + drops:
        low, high = reach.get(net, (x1, x2))
        reach[net] = (min(low, x1), max(high, x2))
    for net, (y1, y2) in tracks.items():
        if net not in reach:
            raise BiasLayoutError(f"track {net} joins nothing")
        x1, x2 = reach[net]
        shapes.box(top, "Metal3.drawing", x1, y1, x2, y2)

    return top, {port: ("TopMetal1", rails[port]) for port in PORTS}


def make(name, record):
    """The bias alone, its ports labelled."""
    return plain_view(name, record, draw, bias.schematic)


def make_test(name, record):
    """The test cell is the bias alone, as make draws it."""
    return make(name, record)
