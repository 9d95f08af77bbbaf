# ======================================================================
# test_rf_row.py         RF row, its buses and both views
# ======================================================================

import math
from collections import Counter

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.draw import pcells
from areprim.primitives import rf_row
from areprim.primitives.rf_row import RfRowError, RfRowRecord, RfRowTestRecord
from views import (Nets, cut, device_size, drawn_devices, instance_lines, kit_devices,
                   label_points, measured_devices, netlisted_devices, region,
                   untied_nplus)

UNIT   = dict(w=10.0, l=0.13, fingers=40, dummy_fingers=1)
RECORD = rf_row.TEST_RECORD.row

BUS_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
BUS_CUTS   = ("Via2", "Via3", "Via4", "TopVia1")

VIEWS = [
    ("rf_row_test", lambda: rf_row.make_test("rf_row_test", rf_row.TEST_RECORD)),
    ("wide_dummies", lambda: rf_row.make("wide_dummies", RfRowRecord(
        w=5.0, l=0.2, fingers=20, dummy_fingers=2))),
]
IDS = [item[0] for item in VIEWS]


def spice(view):
    return netlist.spice_text(view.schematic, "tests/test_rf_row.py")


def core(record=RECORD, name="core"):
    """The row alone, with the layout that holds it."""
    layout = pcells.new_layout()
    return (layout, *rf_row.draw(layout, record, name))


def dbox(layout, box):
    return db.Region(db.DBox(*box).to_itype(layout.dbu))


def centre(box):
    x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


# ----------------------------------------------------------------------
# Devices and connections
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_netlist_carries_drawn_devices(name, make):
    view = make()
    text = spice(view)
    drawn = Counter(drawn_devices(view.cell, "nmos"))
    assert Counter(netlisted_devices(text, "sg13_lv_nmos")) == drawn
    assert Counter(measured_devices(view.cell, "nmos")) == drawn
    lines, subcircuits = instance_lines(text)
    assert [params["m"] for _, _, _, params in lines] == ["1"] * 3


def test_test_cell_devices_are_the_input_device_and_two_dummies():
    view = rf_row.make_test("rf_row_test", rf_row.TEST_RECORD)
    assert Counter(drawn_devices(view.cell, "nmos")) == {
        ("sg13_lv_nmos", 400e-6, 0.13e-6, 40): 1,
        ("sg13_lv_nmos", 10e-6, 0.13e-6, 1): 2,
    }


def drawn_nets(cell, rails):
    """Net name of each port's rail on Metal2, the labels being on TopMetal1."""
    nets = Nets(cell)
    names = {nets.name_at("Metal2", *centre(box)): port
             for port, (metal, box) in rails.items() if port in ("D", "G", "S")}
    assert len(names) == 3
    return nets, names


@pytest.mark.parametrize("record", [RECORD, RfRowRecord(w=5.0, l=0.2, fingers=20,
                                                         dummy_fingers=2)],
                         ids=["input_device", "wide_dummies"])
def test_schematic_connects_what_is_drawn(record):
    layout, cell, rails = core(record)
    nets, names = drawn_nets(cell, rails)
    drawn = Counter()
    for device in kit_devices(cell, nets):
        strips = frozenset(names[strip] for strip in device.strips)
        drawn[(device.size, names[device.gate], strips)] += 1

    listed = Counter()
    lines, subcircuits = instance_lines(spice(rf_row.make("core", record)))
    for line, (d, g, s, b), model, params in lines:
        assert model == "sg13_lv_nmos" and b == "VSS"
        listed[(device_size(model, params), g, frozenset((d, s)))] += 1
    assert listed == drawn


def test_dummies_are_tied_to_the_source():
    layout, cell, rails = core()
    nets, names = drawn_nets(cell, rails)
    dummies = [device for device in kit_devices(cell, nets) if device.size[2] == 1]
    assert len(dummies) == 2
    for device in dummies:
        assert names[device.gate] == "S"
        assert {names[strip] for strip in device.strips} == {"S"}


def test_dummy_without_its_tie_is_seen():
    layout, cell, rails = core()
    x1, y1, x2, y2 = rails["S"][1]
    cut(cell, "Cont.drawing", (x1 - 1, y2 - 0.5, x1 + 1, y2))
    nets, names = drawn_nets(cell, rails)
    gates = [device.gate for device in kit_devices(cell, nets) if device.size[2] == 1]
    assert [gate in names for gate in gates].count(False) == 1


# ----------------------------------------------------------------------
# Gate straps
# ----------------------------------------------------------------------

def straps(cell, record):
    """Contacted poly pieces that hold every main gate, below and above the row."""
    poly     = region(cell, "GatPoly.drawing")
    activ    = region(cell, "Activ.drawing")
    contacts = region(cell, "Cont.drawing")
    channels = (poly & activ).merged()
    outside  = (poly - activ).merged()
    dbu      = cell.layout().dbu
    found = {"below": set(), "above": set()}
    for piece in outside.each():
        held = channels.interacting(db.Region(piece)).count()
        if held != record.fingers:
            continue
        if contacts.inside(db.Region(piece)).is_empty():
            continue
        side = "above" if piece.bbox().bottom * dbu >= record.w - 1e-6 else "below"
        found[side].add(piece.bbox())
    return found


def test_gates_are_strapped_at_both_ends():
    layout, cell, rails = core()
    found = straps(cell, RECORD)
    assert len(found["below"]) == 1 and len(found["above"]) == 1
    nets, names = drawn_nets(cell, rails)
    dbu = cell.layout().dbu
    for side in ("below", "above"):
        box = next(iter(found[side])).to_dtype(dbu)
        point = box.center()
        assert names[nets.name_at("GatPoly", box.left + 0.05, point.y)] == "G"


def test_one_sided_strap_is_seen():
    layout, cell, rails = core()
    cut(cell, "GatPoly.drawing", (-5, -1.0, 30, -0.2))
    found = straps(cell, RECORD)
    assert len(found["below"]) == 0 and len(found["above"]) == 1


# ----------------------------------------------------------------------
# Buses and strips against the current-density rules
# ----------------------------------------------------------------------

def measured_bus(cell, box):
    """Height of each metal that covers a bus box, and the cuts inside it."""
    layout = cell.layout()
    area = dbox(layout, box)
    widths = {}
    for metal in BUS_METALS:
        assert (area - region(cell, f"{metal}.drawing")).is_empty(), metal
        widths[metal] = round(box[3] - box[1], 4)
    counts = {via: region(cell, f"{via}.drawing").inside(area).count()
              for via in BUS_CUTS}
    return widths, counts


@pytest.mark.parametrize("port", ["S", "D"])
def test_bus_carries_six_milliamps(port):
    layout, cell, rails = core()
    metal, box = rails[port]
    assert metal == "TopMetal1"
    widths, counts = measured_bus(cell, box)
    assert set(widths.values()) == {3.0}
    assert counts == {"Via2": 270, "Via3": 270, "Via4": 270, "TopVia1": 75}
    rf_row.check_stack(6.0, "Metal2", "TopMetal1", widths, counts)


@pytest.mark.parametrize("metal", BUS_METALS[:-1])
def test_bus_one_step_too_narrow_is_refused(metal):
    layout, cell, rails = core()
    widths, counts = measured_bus(cell, rails["S"][1])
    widths[metal] = round(widths[metal] - tech.grid(), 4)
    with pytest.raises(RfRowError, match=metal):
        rf_row.check_stack(6.0, "Metal2", "TopMetal1", widths, counts)


@pytest.mark.parametrize("via, enough", [("Via2", 15), ("Via3", 15), ("Via4", 15),
                                         ("TopVia1", 5)])
def test_cut_count_just_past_the_rule(via, enough):
    widths = dict.fromkeys(BUS_METALS, 3.0)
    counts = dict.fromkeys(BUS_CUTS, 100)
    counts[via] = enough
    rf_row.check_stack(6.0, "Metal2", "TopMetal1", widths, counts)
    counts[via] = enough - 1
    with pytest.raises(RfRowError, match=via):
        rf_row.check_stack(6.0, "Metal2", "TopMetal1", widths, counts)


def test_bus_height_is_set_by_the_current():
    assert rf_row.bus_height(6.0, BUS_METALS) == 3.0
    assert rf_row.metal_current("Metal2", 3.0 - tech.grid()) < 6.0


@pytest.mark.parametrize("current, height", [(6.0, 3.0), (3.0, 1.64)])
def test_bus_height_takes_the_greatest_in_either_order(current, height):
    assert rf_row.bus_height(current, ["Metal2", "TopMetal1"]) == height
    assert rf_row.bus_height(current, ["TopMetal1", "Metal2"]) == height


@pytest.mark.parametrize("metal, width, current", [
    ("Metal1",    0.155, 0.0),
    ("Metal1",    0.16,  0.36),
    ("Metal1",    0.36,  0.36),
    ("Metal1",    0.40,  0.40),
    ("Metal2",    0.195, 0.0),
    ("Metal2",    0.30,  0.60),
    ("Metal2",    0.305, 0.61),
    ("Metal5",    3.0,   6.0),
    ("TopMetal1", 1.635, 0.0),
    ("TopMetal1", 1.64,  24.6),
    ("TopMetal2", 1.995, 0.0),
    ("TopMetal2", 2.0,   32.0),
])
def test_metal_current_at_its_limits(metal, width, current):
    assert rf_row.metal_current(metal, width) == pytest.approx(current, abs=1e-9)


def test_strips_carry_two_fingers():
    layout, cell, rails = core()
    x1, y1, x2, y2 = rails["S"][1]
    band = region(cell, "Metal2.drawing") & dbox(cell.layout(), (x1, 0, x2, RECORD.w))
    dbu = cell.layout().dbu
    widths = Counter(round(polygon.bbox().width() * dbu, 4) for polygon in band.each())
    assert widths == {0.21: RECORD.fingers + 1 + 2 * RECORD.dummy_fingers}
    assert rf_row.metal_current("Metal2", 0.21) >= rf_row.strip_current(RECORD)

    vias = region(cell, "Via1.drawing")
    for polygon in band.each():
        count = vias.inside(db.Region(polygon)).count()
        assert count == 10
        assert rf_row.cut_current("Via1", count) >= rf_row.strip_current(RECORD)


def test_source_and_drain_strips_never_run_side_by_side():
    layout, cell, rails = core()
    source, drain = rails["S"][1], rails["D"][1]
    metal = region(cell, "Metal2.drawing")
    dbu = cell.layout().dbu
    finger = dbox(layout, (source[0], 0, source[2], RECORD.w))
    strips = (metal & finger).merged()
    sources = strips.interacting(metal.interacting(dbox(layout, source)) - finger)
    drains = strips - sources
    assert sources.count() == RECORD.fingers // 2 + 1 + 2 * RECORD.dummy_fingers
    assert drains.count() == RECORD.fingers // 2
    top_of_sources = max(p.bbox().top for p in sources.each()) * dbu
    foot_of_drains = min(p.bbox().bottom for p in drains.each()) * dbu
    assert foot_of_drains - top_of_sources == pytest.approx(
        RECORD.w * (1 - 2 * rf_row.VIA_REACH), abs=0.01)


@pytest.mark.parametrize("fingers, refused", [(20, False), (18, True)])
def test_strip_current_just_past_the_limit(fingers, refused):
    record = RfRowRecord(w=10.0, l=0.13, fingers=fingers)
    if refused:
        with pytest.raises(RfRowError, match="Metal2 strip"):
            core(record)
    else:
        assert core(record)


@pytest.mark.parametrize("w, refused", [(4.24, False), (4.235, True)])
def test_gate_pad_just_past_its_least_height(w, refused):
    record = RfRowRecord(w=w, l=0.13, fingers=20)
    if refused:
        with pytest.raises(RfRowError, match="G pad"):
            core(record)
    else:
        layout, cell, rails = core(record)
        x1, y1, x2, y2 = rails["G"][1]
        assert y2 - y1 == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("change", [
    dict(current=0.0), dict(current=math.nan), dict(current="6"), dict(current=True),
    dict(bottom="Metal6"), dict(bottom="TopMetal1"),
    dict(widths=None), dict(cuts=[15, 15, 15, 5]),
    dict(widths={"Metal2": 3.0}), dict(cuts={"Via2": 100, "Via3": 100}),
    dict(widths={**dict.fromkeys(BUS_METALS, 3.0), "Metal1": 3.0}),
    dict(widths=dict.fromkeys(BUS_METALS, "3u")),
    dict(widths=dict.fromkeys(BUS_METALS, -3.0)),
    dict(widths=dict.fromkeys(BUS_METALS, math.inf)),
    dict(cuts=dict.fromkeys(BUS_CUTS, 15.0)),
    dict(cuts=dict.fromkeys(BUS_CUTS, -1)),
])
def test_garbled_stack_fails(change):
    given = dict(current=6.0, bottom="Metal2", top="TopMetal1",
                 widths=dict.fromkeys(BUS_METALS, 3.0), cuts=dict.fromkeys(BUS_CUTS, 100))
    rf_row.check_stack(**given)
    with pytest.raises(RfRowError):
        rf_row.check_stack(**{**given, **change})


@pytest.mark.parametrize("cut, count, current", [("TopVia1", 5, 7.0), ("TopVia2", 1, 10.0)])
def test_top_via_currents(cut, count, current):
    assert rf_row.cut_current(cut, count) == pytest.approx(current)


def test_unknown_levels_fail():
    with pytest.raises(RfRowError):
        rf_row.metal_current("Metal9", 1.0)
    with pytest.raises(RfRowError):
        rf_row.cut_current("Via7", 3)
    with pytest.raises(RfRowError):
        rf_row.bus_height(6.0, [])


# ----------------------------------------------------------------------
# Rails and test cell
# ----------------------------------------------------------------------

def test_rails_lie_below_above_and_left_of_the_row():
    layout, cell, rails = core()
    assert set(rails) == {"D", "G", "S"}
    activ = region(cell, "Activ.drawing").bbox().to_dtype(cell.layout().dbu)
    s, d, g = rails["S"][1], rails["D"][1], rails["G"][1]
    assert s[3] < activ.bottom and d[1] > activ.top and g[2] < activ.left
    assert g[2] - g[0] >= 3.0 and g[3] - g[1] >= 3.0
    top = region(cell, "TopMetal1.drawing")
    for metal, box in rails.values():
        assert metal == "TopMetal1"
        assert (dbox(cell.layout(), box) - top).is_empty()


def test_nothing_above_topmetal1():
    view = rf_row.make_test("rf_row_test", rf_row.TEST_RECORD)
    for label in ("TopVia2.drawing", "TopMetal2.drawing"):
        index = view.layout.find_layer(*tech.layer(label))
        assert index is None or db.Region(view.cell.begin_shapes_rec(index)).is_empty()


def test_registry_holds_rf_row_test():
    entry = cells.registry()["rf_row_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "rf_row_test"
    assert entry.record.row == RfRowRecord(**UNIT)
    assert set(label_points(view.cell, "Metal1", "TopMetal1")) == {"D", "G", "S", "VSS"}


def test_test_cell_nplus_is_near_the_ring():
    view = rf_row.make_test("rf_row_test", rf_row.TEST_RECORD)
    assert untied_nplus(view.cell, tech.rule("LU_b")).is_empty()


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, good, bad", [
    ("w",             0.30, 0.295),
    ("l",             0.13, 0.125),
    ("fingers",       2,    1),
    ("fingers",       40,   41),
    ("fingers",       2,    0),
    ("dummy_fingers", 1,    0),
])
def test_record_limits(field, good, bad):
    RfRowRecord(**{**UNIT, field: good})
    with pytest.raises(RfRowError):
        RfRowRecord(**{**UNIT, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "10u"), ("w", None), ("w", True), ("w", math.nan), ("w", math.inf),
    ("w", 10.002), ("l", "0.13"), ("l", 0.132), ("fingers", 40.0), ("fingers", True),
    ("dummy_fingers", "1"), ("dummy_fingers", None), ("dummy_fingers", -1),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(RfRowError):
        RfRowRecord(**{**UNIT, field: bad})


def test_dummy_fingers_default_to_one():
    assert RfRowRecord(w=10.0, l=0.13, fingers=40).dummy_fingers == 1


def test_missing_field_fails():
    with pytest.raises(TypeError):
        RfRowRecord(w=10.0, l=0.13)


def test_test_record_needs_row_record():
    with pytest.raises(RfRowError):
        RfRowTestRecord(row=dict(UNIT))
    with pytest.raises(RfRowError):
        RfRowTestRecord(row=RfRowRecord(**UNIT), ring=0.6)
