# ======================================================================
# test_bias_layout.py    Layout of the cascoded replica bias
# ======================================================================

import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from areprim import cells, extract, netlist, tech
from areprim.blocks import bias, bias_layout
from areprim.blocks.bias import DeviceRecord
from areprim.blocks.bias_layout import BiasLayoutError
from areprim.draw import pcells, shapes
from areprim.primitives.rppd import RppdRecord
from views import (channel_size, drawn_devices, instance_lines, label_points,
                   measured_devices, netlisted_devices, placed_pcells, region)

RECORD = bias.CASCODED_RECORD
ORIGIN = "tests/test_bias_layout.py"
KINDS  = ("nmos", "pmos", "rppd", "cmim")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

TOP_PORTS    = ("VDD", "IBIAS")
BOTTOM_PORTS = ("VG", "VC", "VSS")


@pytest.fixture(scope="module")
def view():
    return bias_layout.make_test("bias_test", RECORD)


@pytest.fixture(scope="module")
def text(view):
    return netlist.spice_text(view.schematic, ORIGIN)


def drawn_rails(record=RECORD, name="rails"):
    layout = pcells.new_layout()
    cell, rails = bias_layout.draw(layout, record, name)
    return layout, cell, rails


def kit_lines(text):
    lines, subcircuits = instance_lines(text)
    return netlisted_devices(text, *MODELS, others=subcircuits)


# ----------------------------------------------------------------------
# Records the layout refuses
# ----------------------------------------------------------------------

def test_plain_replica_is_refused():
    with pytest.raises(BiasLayoutError, match="plain replica"):
        bias_layout.draw(pcells.new_layout(), bias.PLAIN_RECORD, "plain")
    with pytest.raises(BiasLayoutError, match="plain replica"):
        bias_layout.make_test("plain", bias.PLAIN_RECORD)


@pytest.mark.parametrize("bad", [None, "bias", RECORD.amplifier, dict(w=10.0)])
def test_garbled_record_is_refused(bad):
    with pytest.raises(BiasLayoutError, match="BiasRecord"):
        bias_layout.draw(pcells.new_layout(), bad, "garbled")


def test_odd_finger_count_is_refused():
    amplifier = dataclasses.replace(RECORD.amplifier,
                                    turn=DeviceRecord(w=2.0, l=0.5, fingers=3))
    record = dataclasses.replace(RECORD, amplifier=amplifier)
    with pytest.raises(BiasLayoutError, match="turn has 3 fingers"):
        bias_layout.draw(pcells.new_layout(), record, "odd")


def test_even_finger_count_past_it_is_drawn():
    amplifier = dataclasses.replace(RECORD.amplifier,
                                    turn=DeviceRecord(w=2.0, l=0.5, fingers=4))
    record = dataclasses.replace(RECORD, amplifier=amplifier)
    layout, cell, rails = drawn_rails(record, "four")
    drawn = Counter(drawn_devices(cell, *KINDS))
    assert drawn[("sg13_lv_nmos", 8e-06, 5e-07, 4)] == 2
    assert sum(count for key, count in drawn.items() if key[0] == "sg13_lv_nmos") == 8


# ----------------------------------------------------------------------
# Schematic changes the floor plan does not follow
# ----------------------------------------------------------------------

def test_device_left_out_of_the_floor_plan_is_refused(monkeypatch):
    monkeypatch.setattr(bias_layout, "NMOS_GROUPS", bias_layout.NMOS_GROUPS[:-1])
    with pytest.raises(BiasLayoutError, match="floor plan places"):
        drawn_rails()


def test_abutted_devices_on_two_source_nets_are_refused(monkeypatch):
    monkeypatch.setitem(bias.WIRING, "sink", ("VG", "TURN", "TAIL"))
    with pytest.raises(BiasLayoutError, match=r"\['sink', 'turn'\] abutted"):
        drawn_rails()


def test_capacitor_wired_otherwise_is_refused(monkeypatch):
    swapped = dict(bias_layout.CAPACITORS, miller={"PLUS": "IBIAS", "MINUS": "VG"})
    monkeypatch.setattr(bias_layout, "CAPACITORS", swapped)
    with pytest.raises(BiasLayoutError, match="miller capacitor is wired"):
        drawn_rails()


def test_net_without_a_track_is_refused(monkeypatch):
    tracks = tuple(item for item in bias_layout.TRACKS if item[0] != "ref")
    monkeypatch.setattr(bias_layout, "TRACKS", tracks)
    with pytest.raises(BiasLayoutError, match="net ref has no track"):
        drawn_rails()


def test_track_that_joins_nothing_is_refused(monkeypatch):
    monkeypatch.setattr(bias_layout, "TRACKS", bias_layout.TRACKS + (("spare", 0.3),))
    with pytest.raises(BiasLayoutError, match="track spare joins nothing"):
        drawn_rails()


def test_pads_that_do_not_fit_under_the_ring_are_refused(monkeypatch):
    monkeypatch.setattr(bias_layout, "PAD_SPACE", 100.0)
    with pytest.raises(BiasLayoutError, match="too narrow for the VC and VSS pads"):
        drawn_rails()


def test_pmos_row_off_vdd_is_refused(monkeypatch):
    for device in bias_layout.PMOS_ROW:
        drain, gate, source = bias.WIRING[device]
        monkeypatch.setitem(bias.WIRING, device, (drain, gate, "REF"))
    with pytest.raises(BiasLayoutError, match="sources must be on VDD"):
        drawn_rails()


def test_risers_drawn_too_close_are_refused(monkeypatch):
    monkeypatch.setattr(bias_layout, "RISER", 0.60)
    with pytest.raises(BiasLayoutError, match="Metal2 risers"):
        drawn_rails()


# ----------------------------------------------------------------------
# Devices in both views
# ----------------------------------------------------------------------

def test_schematic_is_the_bias_schematic(view, text):
    assert text == netlist.spice_text(bias.schematic(RECORD, "bias_test"), ORIGIN)


def test_netlist_carries_drawn_devices(view, text):
    drawn = Counter(drawn_devices(view.cell, *KINDS))
    assert drawn == Counter(kit_lines(text))
    kinds = Counter()
    for (model, *_), count in drawn.items():
        kinds[model] += count
    assert kinds == {"sg13_lv_nmos": 8, "sg13_lv_pmos": 4, "rppd": 8 + 3 + 7,
                     "cap_cmim": 1 + 4}


def test_drawn_sizes_are_the_records(view):
    expected = Counter()
    for name, model, w, l, ng in bias.devices(RECORD):
        expected[(model, round(w * 1e-6, 12), round(l * 1e-6, 12), ng)] += 1
    measured = Counter((f"sg13_lv_{inst.pcell_declaration().name()}",)
                       + channel_size(inst.cell)
                       for inst, trans in placed_pcells(view.cell)
                       if inst.pcell_declaration().name() in ("nmos", "pmos"))
    assert measured == expected
    amplifier = RECORD.amplifier
    resistors = Counter()
    for part in (amplifier.feed, amplifier.upper, amplifier.lower):
        resistors[("rppd", round(part.w * 1e-6, 12), round(part.l * 1e-6, 12), 0)] += part.segments
    assert Counter(measured_devices(view.cell, "rppd")) == resistors
    plates = Counter()
    for part in (amplifier.miller, amplifier.shunt):
        plates[("cap_cmim", round(part.w * 1e-6, 12), round(part.l * 1e-6, 12))] += (
            part.columns * part.rows)
    assert Counter(measured_devices(view.cell, "cmim")) == plates


def segment_ends(cell, layout):
    """Nets of both heads of every rppd segment, as label_nets finds them."""
    l2n, regions, names = extract.label_nets(layout, cell)
    index = layout.find_layer(*tech.layer("Metal1.drawing"))
    found = []
    for inst, trans in placed_pcells(cell):
        if inst.pcell_declaration().name() != "rppd":
            continue
        heads = db.Region(inst.cell.begin_shapes_rec(index)).merged().transformed(trans)
        found.append([l2n.probe_net(regions["Metal1"], extract.inside(db.Region(head)))
                      .cluster_id for head in heads.each()])
    return found


def test_no_resistor_segment_is_shorted(view):
    ends = segment_ends(view.cell, view.layout)
    assert len(ends) == 18
    assert all(len(pair) == 2 and pair[0] != pair[1] for pair in ends)


@pytest.mark.parametrize("segments", [6, 7])
def test_lower_resistor_of_either_parity_keeps_its_segments(segments):
    amplifier = dataclasses.replace(RECORD.amplifier,
                                    lower=RppdRecord(w=0.5, l=27.0, segments=segments))
    record = dataclasses.replace(RECORD, amplifier=amplifier)
    layout, cell, rails = drawn_rails(record, f"lower_{segments}")
    shapes.pins(cell, rails)
    ends = segment_ends(cell, layout)
    assert len(ends) == 8 + 3 + segments
    assert all(len(pair) == 2 and pair[0] != pair[1] for pair in ends)


def test_netlist_mismatch_is_seen(view, text):
    changed = text.replace("ng='2'", "ng='4'", 1)
    assert Counter(kit_lines(changed)) != Counter(drawn_devices(view.cell, *KINDS))


def test_no_own_subcircuit_has_m(text):
    lines, subcircuits = instance_lines(text)
    assert not [name for name, nets, model, params in lines
                if model in subcircuits and "m" in params]


def islands(cell, kind):
    """(w, l, ng) of the PCells of one kind in each piece of their joined Activ."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer("Activ.drawing"))
    pieces = []
    for inst, trans in placed_pcells(cell):
        if inst.pcell_declaration().name() != kind:
            continue
        params = inst.pcell_parameters_by_name()
        size = (params["w"], params["l"], int(params["ng"]))
        pieces.append((db.Region(inst.cell.begin_shapes_rec(index)).transformed(trans), size))
    merged = db.Region()
    for activ, size in pieces:
        merged += activ
    found = []
    for polygon in merged.merged().each():
        found.append(sorted(size for activ, size in pieces
                            if not (activ & db.Region(polygon)).is_empty()))
    return sorted(found)


def test_pairs_and_mirrors_share_their_diffusion(view):
    sizes = bias_layout.sizes(RECORD)

    def group(names):
        return sorted((f"{sizes[name][1]:g}u", f"{sizes[name][2]:g}u", sizes[name][3])
                      for name in names)

    assert islands(view.cell, "nmos") == sorted(group(names)
                                                for names in bias_layout.NMOS_GROUPS)
    assert islands(view.cell, "pmos") == [group(bias_layout.PMOS_ROW)]
    groups = {frozenset(names) for names in bias_layout.NMOS_GROUPS}
    for pair in (("sense", "reference"), ("turn", "sink"), ("tail_diode", "tail")):
        assert frozenset(pair) in groups
    row = bias_layout.PMOS_ROW
    for first, second in (("source", "sense_load"), ("reference_load", "turn_feed")):
        assert abs(row.index(first) - row.index(second)) == 1


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def test_rails_are_pads_on_their_edges():
    layout, cell, rails = drawn_rails()
    box = cell.dbbox()
    assert set(rails) == set(bias_layout.PORTS)
    for port, (metal, (x1, y1, x2, y2)) in rails.items():
        assert metal == "TopMetal1"
        assert x2 - x1 >= 3.0 - 1e-9 and y2 - y1 >= 3.0 - 1e-9, port
        assert box.left - 1e-9 <= x1 and x2 <= box.right + 1e-9, port
    for port in TOP_PORTS:
        assert rails[port][1][3] == pytest.approx(box.top, abs=1e-9), port
    for port in BOTTOM_PORTS:
        assert rails[port][1][1] == pytest.approx(box.bottom, abs=1e-9), port


def test_every_pad_is_stacked_from_metal1_to_topmetal1():
    layout, cell, rails = drawn_rails()
    for port, (metal, (x1, y1, x2, y2)) in rails.items():
        pad = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        for label in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                      "Via1", "Via2", "Via3", "Via4", "TopVia1"):
            assert not (region(cell, f"{label}.drawing") & pad).is_empty(), (port, label)


def test_ports_are_labelled_on_topmetal1(view):
    points = label_points(view.cell, "TopMetal1")
    assert set(points) == set(bias_layout.PORTS)
    pins = region(view.cell, "TopMetal1.pin")
    for name, point in points.items():
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_ports_are_apart_and_rings_on_their_supplies(view):
    l2n, regions, names = extract.label_nets(view.layout, view.cell)
    nets = [sorted(found) for found in names.values()]
    assert sorted(nets) == sorted([port] for port in bias_layout.PORTS)

    def net_at(cell_name, label):
        ring = next(inst for inst in view.cell.each_inst() if inst.cell.name == cell_name)
        metal = region(ring.cell, label)
        net = l2n.probe_net(regions["Metal1"], extract.inside(metal))
        return names.get(net.cluster_id)

    assert net_at("bias_test_ring", "Metal1.drawing") == {"VSS"}
    assert net_at("bias_test_well", "Metal1.drawing") == {"VDD"}


def test_no_topmetal2(view):
    for label in ("TopMetal2.drawing", "TopMetal2.pin", "TopVia2.drawing"):
        index = view.layout.find_layer(*tech.layer(label))
        assert index is None or db.Region(view.cell.begin_shapes_rec(index)).is_empty()


# ----------------------------------------------------------------------
# Size and supply lines
# ----------------------------------------------------------------------

def test_block_is_compact(view):
    box = view.cell.dbbox()
    assert box.width() < 200.0 and box.height() < 160.0


def net_shapes(view, port, metal):
    """Merged shapes of one metal on the net of a port's label."""
    l2n, regions, names = extract.label_nets(view.layout, view.cell)
    cluster = next(key for key, found in names.items() if port in found)
    net = l2n.netlist().top_circuit().net_by_cluster_id(cluster)
    return l2n.shapes_of_net(net, regions[metal], True).merged()


def narrow_side(polygon, dbu):
    box = polygon.bbox()
    return min(box.width(), box.height()) * dbu


@pytest.mark.parametrize("port, metal", [("VDD", "Metal3"), ("IBIAS", "Metal3"),
                                         ("IBIAS", "Metal4")])
def test_supply_tracks_are_at_least_a_micron_wide(view, port, metal):
    found = net_shapes(view, port, metal)
    assert not found.is_empty()
    assert min(narrow_side(polygon, view.layout.dbu) for polygon in found.each()) >= 1.0


@pytest.mark.parametrize("ring", ["bias_test_ring", "bias_test_well"])
def test_rings_are_a_micron_wide(view, ring):
    cell = next(inst.cell for inst in view.cell.each_inst() if inst.cell.name == ring)
    frames = list(region(cell, "Metal1.drawing").each())
    assert len(frames) == 1 and frames[0].holes() == 1
    outer = frames[0].bbox()
    hole = db.Polygon(list(frames[0].each_point_hole(0))).bbox()
    sides = (hole.left - outer.left, outer.right - hole.right,
             hole.bottom - outer.bottom, outer.top - hole.top)
    assert min(sides) * view.layout.dbu >= 1.0


def test_every_nmos_group_has_a_source_rail_a_micron_wide(view):
    devices = next(inst.cell for inst in view.cell.each_inst()
                   if inst.cell.name == "bias_test_devices")
    half = round(0.5 / tech.DBU) - 1
    wide = region(devices, "Metal1.drawing").sized(-half).sized(half)
    below = db.Region(db.DBox(-1e3, -1e3, 1e3, 0.0).to_itype(tech.DBU))
    assert (wide & below).merged().count() == len(bias_layout.NMOS_GROUPS)


def test_bias_current_fits_the_narrowest_metal2(view):
    """IBIAS reaches the cascode's drain on Metal2 at 2 mA/um at most."""
    found = net_shapes(view, "IBIAS", "Metal2")
    narrowest = min(narrow_side(polygon, view.layout.dbu) for polygon in found.each())
    assert narrowest >= 0.2
    assert 245e-3 / narrowest < 2.0


# ----------------------------------------------------------------------
# Spacing check of the routing
# ----------------------------------------------------------------------

SPACE = max(tech.rule("Mn_b"), tech.rule("Mn_e"))


def test_boxes_at_the_space_pass():
    bias_layout.check_apart([("A", (0.0, 0.0, 1.0, 5.0)),
                             ("B", (1.0 + SPACE, 0.0, 2.0 + SPACE, 5.0))], "lines")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_boxes_one_step_closer_fail(order):
    step = tech.grid()
    first, second = order
    with pytest.raises(BiasLayoutError, match="closer than their space"):
        bias_layout.check_apart([(first, (0.0, 0.0, 1.0, 5.0)),
                                 (second, (1.0 + SPACE - step, 0.0, 2.0, 5.0))], "lines")


def test_boxes_of_one_net_may_touch():
    bias_layout.check_apart([("A", (0.0, 0.0, 1.0, 5.0)), ("A", (1.0, 0.0, 2.0, 5.0))],
                            "lines")


# ----------------------------------------------------------------------
# Registry
# ----------------------------------------------------------------------

def test_registry_holds_bias_test():
    entry = cells.registry()["bias_test"]
    assert entry.record == bias.TEST_RECORD
    made = entry.make(entry.name, entry.record)
    assert made.cell.name == "bias_test"
    assert set(label_points(made.cell, "TopMetal1")) == set(bias_layout.PORTS)
