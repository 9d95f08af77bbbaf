# ======================================================================
# test_cc_pair.py        Common-centroid pair, both views
# ======================================================================

from collections import Counter

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.draw import pcells, shapes
from areprim.primitives import cc_pair
from areprim.primitives.cc_pair import PairError, PairRecord, PairTestRecord
from views import (CentroidError, Nets, centre, centroid_offsets, device_size,
                   drawn_devices, instance_lines, kit_devices, label_points,
                   measured_devices, netlisted_devices, region, untied_nplus)

UNIT = dict(w=2.0, l=0.5, fingers=2, dummies=1)

# Centroids are compared to the row's centre within one grid step.
TOLERANCE = 0.005

VIEWS = [
    ("cc_pair_test", lambda: cc_pair.make_test("cc_pair_test", cc_pair.TEST_RECORD)),
    ("short_fingers", lambda: cc_pair.make("short_fingers", PairRecord(
        w=0.3, l=0.13, fingers=4, dummies=2))),
    ("long_gate", lambda: cc_pair.make("long_gate", PairRecord(
        w=5.0, l=2.0, fingers=6, dummies=3))),
]
IDS = [item[0] for item in VIEWS]


def spice(view):
    return netlist.spice_text(view.schematic, "tests/test_cc_pair.py")


# ----------------------------------------------------------------------
# Devices and connections
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_netlist_carries_drawn_devices(name, make):
    view = make()
    text = spice(view)
    drawn = drawn_devices(view.cell, "nmos")
    assert len(drawn) == 6
    assert netlisted_devices(text, "sg13_lv_nmos") == drawn
    assert Counter(measured_devices(view.cell, "nmos")) == Counter(drawn)
    lines, subcircuits = instance_lines(text)
    assert [params["m"] for name, nets, model, params in lines] == ["1"] * 6


@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_schematic_connects_what_is_drawn(name, make):
    """Gate and strip nets of each drawn device equal its netlist line."""
    view = make()
    drawn = Counter((device.size, device.gate, frozenset(device.strips))
                    for device in kit_devices(view.cell))
    lines, subcircuits = instance_lines(spice(view))
    listed = Counter()
    for line, nets, model, params in lines:
        d, g, s, b = nets
        assert model == "sg13_lv_nmos" and b == "VSS"
        listed[(device_size(model, params), g, frozenset((d, s)))] += 1
    assert listed == drawn


def test_dummies_are_off_on_the_source():
    view = cc_pair.make_test("cc_pair_test", cc_pair.TEST_RECORD)
    dummies = [device for device in kit_devices(view.cell) if device.gate == "VSS"]
    assert len(dummies) == 2
    assert all(set(device.strips) == {"S"} for device in dummies)


def test_registry_holds_cc_pair_test():
    entry = cells.registry()["cc_pair_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "cc_pair_test"
    points = label_points(view.cell, "Metal1", "Metal2", "Metal3")
    assert set(points) == set(cc_pair.PORTS)


def test_test_cell_nplus_is_near_the_ring():
    view = cc_pair.make_test("cc_pair_test", cc_pair.TEST_RECORD)
    assert untied_nplus(view.cell, tech.rule("LU_b")).is_empty()


@pytest.mark.parametrize("distance, untied", [(19.99, False), (20.01, True)])
def test_nplus_reach_just_past_the_limit(distance, untied):
    layout = pcells.new_layout()
    cell = layout.create_cell("reach")
    shapes.box(cell, "Activ.drawing", 0, 0, 1, 1)
    shapes.box(cell, "pSD.drawing", -0.1, -0.1, 1.1, 1.1)
    shapes.box(cell, "Activ.drawing", distance, 0, 1 + distance, 1)
    assert (not untied_nplus(cell, 20.0).is_empty()) == untied


# ----------------------------------------------------------------------
# Centroids and symmetry
# ----------------------------------------------------------------------

def halves(view):
    """Units of A and B, told apart by the net of their drains."""
    devices = kit_devices(view.cell)
    groups = {"A": [], "B": []}
    for device in devices:
        drains = set(device.strips[1::2])
        if device.gate == "VSS":
            continue
        assert len(drains) == 1
        groups[drains.pop()[1]].append(device)
    return devices, groups


@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_centroids_of_a_and_b_at_the_centre(name, make):
    devices, groups = halves(make())
    assert len(groups["A"]) == len(groups["B"]) == 2
    offsets = centroid_offsets(groups, centre(devices), TOLERANCE)
    assert all(abs(dx) < 1e-6 and abs(dy) < 1e-6 for dx, dy in offsets.values())


@pytest.mark.parametrize("order, sign", [(("A", "B", "A", "B"), -1),
                                         (("B", "A", "B", "A"), 1)])
def test_wrong_pattern_moves_the_centroids(monkeypatch, order, sign):
    """An interleaved row puts A half a unit to one side and B to the other."""
    monkeypatch.setattr(cc_pair, "PATTERN", order)
    view = cc_pair.make("wrong", PairRecord(**UNIT))
    devices, groups = halves(view)
    with pytest.raises(CentroidError):
        centroid_offsets(groups, centre(devices), TOLERANCE)
    offsets = centroid_offsets(groups, centre(devices), 10.0)
    pitch = groups["B"][0].channel.bbox().left - groups["A"][0].channel.bbox().left
    half_unit = abs(pitch) * view.layout.dbu / 2
    assert offsets["A"][0] == pytest.approx(sign * half_unit, abs=1e-6)
    assert offsets["B"][0] == pytest.approx(-sign * half_unit, abs=1e-6)


SYMMETRIC = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def asymmetric_layers(view):
    """Layers whose shapes differ from their mirror image about the row's centre."""
    devices = kit_devices(view.cell)
    middle = centre(devices)[0]
    double = int(round(2 * middle / view.layout.dbu))
    flip = db.Trans(db.Trans.M90, db.Vector(double, 0))
    found = []
    for label in SYMMETRIC:
        drawn = region(view.cell, f"{label}.drawing")
        if not (drawn ^ drawn.transformed(flip)).is_empty():
            found.append(label)
    return found


@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_layout_is_mirror_symmetric(name, make):
    assert asymmetric_layers(make()) == []


def test_grouped_pattern_is_not_symmetric(monkeypatch):
    monkeypatch.setattr(cc_pair, "PATTERN", ("A", "A", "B", "B"))
    assert "Via2" in asymmetric_layers(cc_pair.make("grouped", PairRecord(**UNIT)))


@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_a_and_b_see_the_same_wiring(name, make):
    view = make()
    nets = Nets(view.cell)
    assert nets.wiring("DA") == nets.wiring("DB")
    assert nets.wiring("GA") == nets.wiring("GB")


@pytest.mark.parametrize("extra, other", [("DA", "DB"), ("DB", "DA")])
def test_extra_wire_on_one_side_is_seen(extra, other):
    layout = pcells.new_layout()
    cell, rails = cc_pair.draw(layout, PairRecord(**UNIT), "extra")
    shapes.pins(cell, rails)
    metal, (x1, y1, x2, y2) = rails[extra]
    shapes.box(cell, "Metal3.drawing", x1, y1, x1 + 1.0, y2 + 0.1)
    nets = Nets(cell)
    assert nets.wiring(extra)["Metal3"] > nets.wiring(other)["Metal3"]


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, good, bad", [
    ("w",       0.30, 0.295),
    ("l",       0.13, 0.125),
    ("fingers", 2,    1),
    ("fingers", 2,    3),
    ("fingers", 4,    0),
    ("dummies", 1,    0),
])
def test_record_limits(field, good, bad):
    PairRecord(**{**UNIT, field: good})
    with pytest.raises(PairError):
        PairRecord(**{**UNIT, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "2u"), ("w", None), ("w", True), ("w", float("nan")), ("w", float("inf")),
    ("w", 2.002), ("l", "0.5"), ("l", 0.502), ("fingers", 2.0), ("fingers", True),
    ("dummies", "1"), ("dummies", None),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(PairError):
        PairRecord(**{**UNIT, field: bad})


def test_missing_field_fails():
    partial = dict(UNIT)
    del partial["dummies"]
    with pytest.raises(TypeError):
        PairRecord(**partial)


def test_test_record_needs_pair_record():
    with pytest.raises(PairError):
        PairTestRecord(pair=dict(UNIT))
    with pytest.raises(PairError):
        PairTestRecord(pair=PairRecord(**UNIT), ring=0.6)
