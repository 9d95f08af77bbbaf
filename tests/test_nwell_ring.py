# ======================================================================
# test_nwell_ring.py     N-well ring and its PMOS test cell
# ======================================================================

from collections import Counter

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.primitives import mirror, nwell_ring, ptap_ring
from areprim.primitives.nwell_ring import RingError, RingRecord, RingTestRecord
from views import (cut, drawn_devices, instance_lines, label_points, measured_devices,
                   netlisted_devices, region)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_ring_record_limits():
    RingRecord(width=0.30)
    RingRecord(width=0.30, filled=True)
    for bad in (0.295, "0.6", None, True, 0.602, float("nan")):
        with pytest.raises(RingError):
            RingRecord(width=bad)


@pytest.mark.parametrize("bad", ["yes", 1, 0, None])
def test_ring_record_refuses_garbled_filled(bad):
    with pytest.raises(RingError):
        RingRecord(filled=bad)


@pytest.mark.parametrize("field, good, bad", [
    ("w", 0.15,  0.145),
    ("w", 0.30,  0.295),
    ("w", 0.305, 0.155),
    ("l", 0.13,  0.125),
])
def test_test_record_limits(field, good, bad):
    values = dict(w=2.0, l=0.5)
    RingTestRecord(**{**values, field: good})
    with pytest.raises(RingError):
        RingTestRecord(**{**values, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "2u"), ("w", None), ("w", True), ("w", float("inf")), ("w", 2.002),
    ("l", "0.5"), ("l", float("nan")),
])
def test_test_record_refuses_garbled_sizes(field, bad):
    values = dict(w=2.0, l=0.5)
    with pytest.raises(RingError):
        RingTestRecord(**{**values, field: bad})


def test_test_record_needs_filled_ring_record():
    with pytest.raises(RingError):
        RingTestRecord(w=2.0, l=0.5, ring=RingRecord(filled=False))
    with pytest.raises(RingError):
        RingTestRecord(w=2.0, l=0.5, ring=ptap_ring.RingRecord())
    with pytest.raises(RingError):
        RingTestRecord(w=2.0, l=0.5, ring=0.6)


def test_missing_field_fails():
    with pytest.raises(TypeError):
        RingTestRecord(w=2.0)


# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------

INNER = (0.0, 0.0, 12.0, 7.0)


def ring_cell(filled=False, width=0.6):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("ring")
    hole, outer = nwell_ring.draw(cell, INNER, RingRecord(width=width, filled=filled))
    return layout, cell, hole, outer


def gaps(hole, outer, thickness=0.4):
    """A box across each side of the ring, beyond the well on both edges."""
    middle_x = (hole[0] + hole[2]) / 2
    middle_y = (hole[1] + hole[3]) / 2
    half = thickness / 2
    return {
        "left":   (outer[0] - 1, middle_y - half, hole[0] + 1, middle_y + half),
        "right":  (hole[2] - 1, middle_y - half, outer[2] + 1, middle_y + half),
        "bottom": (middle_x - half, outer[1] - 1, middle_x + half, hole[1] + 1),
        "top":    (middle_x - half, hole[3] - 1, middle_x + half, outer[3] + 1),
    }


@pytest.mark.parametrize("filled", [False, True])
def test_ring_is_closed(filled):
    layout, cell, hole, outer = ring_cell(filled)
    nwell_ring.check_closed(cell, INNER)
    assert outer[2] - hole[2] == pytest.approx(0.6)


def test_clearances_by_hand():
    """Band: NW.d 0.31 plus NW.e 0.24. Filled: M1.e 0.22 over Act.b 0.21."""
    assert nwell_ring.clearance(RingRecord()) == pytest.approx(0.55)
    assert nwell_ring.clearance(RingRecord(filled=True)) == pytest.approx(0.22)


def test_band_well_keeps_its_space_from_the_box():
    layout, cell, hole, outer = ring_cell(filled=False)
    well = region(cell, "NWell.drawing")
    assert well.count() == 1
    inside = well.holes().bbox().to_dtype(layout.dbu)
    assert inside.left == pytest.approx(INNER[0] - 0.31)
    assert inside.top == pytest.approx(INNER[3] + 0.31)
    assert (well & db.Region(db.DBox(*INNER).to_itype(layout.dbu))).is_empty()


def test_filled_well_covers_the_box():
    layout, cell, hole, outer = ring_cell(filled=True)
    well = region(cell, "NWell.drawing")
    assert (db.Region(db.DBox(*INNER).to_itype(layout.dbu)) - well).is_empty()
    assert well.holes().is_empty()


def test_ring_has_no_implant_or_buried_layer():
    layout, cell, hole, outer = ring_cell()
    for label in ("pSD.drawing", "nBuLay.drawing"):
        index = layout.find_layer(*tech.layer(label))
        assert index is None or cell.shapes(index).is_empty()


@pytest.mark.parametrize("filled", [False, True])
@pytest.mark.parametrize("label", ["Activ.drawing", "Metal1.drawing", "NWell.drawing"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_with_gap_fails(filled, label, side):
    layout, cell, hole, outer = ring_cell(filled)
    cut(cell, label, gaps(hole, outer)[side])
    with pytest.raises(RingError):
        nwell_ring.check_closed(cell, INNER)


@pytest.mark.parametrize("filled", [False, True])
@pytest.mark.parametrize("label", ["Activ.drawing", "Metal1.drawing", "NWell.drawing"])
def test_ring_with_slit_of_one_grid_step_fails(filled, label):
    layout, cell, hole, outer = ring_cell(filled)
    middle_y = (hole[1] + hole[3]) / 2
    cut(cell, label, (outer[0] - 1, middle_y, hole[0] + 1, middle_y + tech.grid()))
    with pytest.raises(RingError):
        nwell_ring.check_closed(cell, INNER)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_without_contacts_on_one_side_fails(side):
    layout, cell, hole, outer = ring_cell()
    sides = {
        "left":   (outer[0] - 1, hole[1], hole[0], hole[3]),
        "right":  (hole[2], hole[1], outer[2] + 1, hole[3]),
        "bottom": (hole[0], outer[1] - 1, hole[2], hole[1]),
        "top":    (hole[0], hole[3], hole[2], outer[3] + 1),
    }
    cut(cell, "Cont.drawing", sides[side])
    with pytest.raises(RingError):
        nwell_ring.check_closed(cell, INNER)


@pytest.mark.parametrize("label", ["Activ.drawing", "Metal1.drawing", "NWell.drawing",
                                   "Cont.drawing"])
def test_ring_without_layer_fails(label):
    layout, cell, hole, outer = ring_cell()
    cell.shapes(layout.find_layer(*tech.layer(label))).clear()
    with pytest.raises(RingError):
        nwell_ring.check_closed(cell, INNER)


@pytest.mark.parametrize("filled", [False, True])
def test_well_one_step_short_of_its_enclosure_fails(filled):
    layout, cell, hole, outer = ring_cell(filled)
    index = layout.find_layer(*tech.layer("NWell.drawing"))
    activ = region(cell, "Activ.drawing")
    step = round(tech.rule("NW_e") / tech.DBU)
    for size, closed in ((step, True), (step - round(tech.grid() / tech.DBU), False)):
        cell.shapes(index).clear()
        cell.shapes(index).insert(activ.sized(size))
        if closed:
            nwell_ring.check_closed(cell, INNER)
        else:
            with pytest.raises(RingError):
                nwell_ring.check_closed(cell, INNER)


def test_ring_under_implant_fails():
    layout, cell, hole, outer = ring_cell()
    middle_y = (hole[1] + hole[3]) / 2
    patch = (outer[0], middle_y, hole[0], middle_y + 0.5)
    cell.shapes(layout.layer(*tech.layer("pSD.drawing"))).insert(
        db.DBox(*patch).to_itype(layout.dbu))
    with pytest.raises(RingError):
        nwell_ring.check_closed(cell, INNER)


def test_band_ring_around_the_mirror_test_cell_closes():
    """The guard use: a band outside a p-tap ring around NMOS devices."""
    view = mirror.make_test("guarded", mirror.TEST_RECORD)
    box = view.cell.dbbox()
    inner = (box.left, box.bottom, box.right, box.top)
    ring = view.layout.create_cell("guard")
    hole, outer = nwell_ring.draw(ring, inner, RingRecord())
    nwell_ring.check_closed(ring, inner)
    ptap = region(view.cell, "pSD.drawing")
    well = region(ring, "NWell.drawing")
    assert (ptap & well).is_empty()
    assert well.separation_check(ptap, round(tech.rule("NW_f") / tech.DBU)).is_empty()


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

VIEWS = [
    ("nwell_ring_test", lambda: nwell_ring.make_test("nwell_ring_test",
                                                     nwell_ring.TEST_RECORD)),
    ("narrow", lambda: nwell_ring.make("narrow", RingTestRecord(w=0.15, l=0.13))),
    ("wide_ring", lambda: nwell_ring.make("wide_ring", RingTestRecord(
        w=5.0, l=1.0, ring=RingRecord(width=1.2, filled=True)))),
]


@pytest.mark.parametrize("name, make", VIEWS, ids=[item[0] for item in VIEWS])
def test_netlist_carries_drawn_devices(name, make):
    view = make()
    text = netlist.spice_text(view.schematic, "tests/test_nwell_ring.py")
    drawn = drawn_devices(view.cell, "pmos")
    assert len(drawn) == 1
    assert Counter(netlisted_devices(text, "sg13_lv_pmos")) == Counter(drawn)
    assert Counter(measured_devices(view.cell, "pmos")) == Counter(drawn)


def test_netlist_mismatch_is_seen():
    view = nwell_ring.make("one", RingTestRecord(w=2.0, l=0.5))
    text = netlist.spice_text(view.schematic, "tests/test_nwell_ring.py")
    text = text.replace("w='2u'", "w='2.1u'", 1)
    listed = netlisted_devices(text, "sg13_lv_pmos")
    assert Counter(listed) != Counter(drawn_devices(view.cell, "pmos"))


def test_bulk_and_source_on_vdd():
    view = nwell_ring.make("bulk", nwell_ring.TEST_RECORD)
    text = netlist.spice_text(view.schematic, "tests/test_nwell_ring.py")
    lines, subcircuits = instance_lines(text)
    nets = [nets for name, nets, model, params in lines if model == "sg13_lv_pmos"]
    assert nets == [["D", "G", "VDD", "VDD"]]


def test_source_joins_the_ring_on_metal():
    """VDD, the ring and the source strip are one Metal1 polygon; G and D are not."""
    view = nwell_ring.make_test("joined", nwell_ring.TEST_RECORD)
    metal = region(view.cell, "Metal1.drawing")
    points = label_points(view.cell, "Metal1")
    assert set(points) == {"VDD", "G", "D"}
    owner = {}
    for name, point in points.items():
        hits = [index for index, polygon in enumerate(metal.each())
                if polygon.inside(point)]
        assert len(hits) == 1, name
        owner[name] = hits[0]
    assert len(set(owner.values())) == 3

    # the source is the left strip of the PMOS cell, which sits at the origin
    vdd = db.Region(list(metal.each())[owner["VDD"]])
    cores = [inst.cell for inst in view.cell.each_inst() if inst.cell.name.endswith("_pmos")]
    assert len(cores) == 1
    strips = sorted(region(cores[0], "Metal1.drawing").each(),
                    key=lambda polygon: polygon.bbox().left)
    assert not (vdd & db.Region(strips[0])).is_empty()


def test_registry_holds_nwell_ring_test():
    entry = cells.registry()["nwell_ring_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "nwell_ring_test"
    assert set(label_points(view.cell, "Metal1")) == {"VDD", "G", "D"}
