# ======================================================================
# test_cmim_array.py     MIM capacitor array and its model capacitance
# ======================================================================

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.primitives import cmim_array
from areprim.primitives.cmim_array import ArrayRecord, CmimError, MeasureError
from views import (drawn_devices, instance_lines, label_points, measured_devices,
                   netlisted_devices, region)

ROOT      = Path(__file__).resolve().parents[1]
GENERATED = ROOT / "tests" / "cases" / "generated" / "cmim_array"
ORIGIN    = "tests/test_cmim_array.py"

UNIT = dict(w=10.0, l=10.0, columns=2, rows=2)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_least_side_by_hand():
    """Two 0.42 um cuts 0.84 um apart, each 0.36 um inside the MIM."""
    assert cmim_array.least_side() == pytest.approx(2.4)


@pytest.mark.parametrize("changes, bad", [
    (dict(w=2.4),                    dict(w=2.395)),
    (dict(l=2.4),                    dict(l=2.395)),
    (dict(columns=1),                dict(columns=0)),
    (dict(rows=1),                   dict(rows=-1)),
    (dict(w=75.0, l=75.0),           dict(w=75.0, l=75.005)),
    (dict(w=75.0, l=75.0, columns=31, rows=1),
     dict(w=75.0, l=75.0, columns=32, rows=1)),
])
def test_record_limits(changes, bad):
    ArrayRecord(**{**UNIT, **changes})
    with pytest.raises(CmimError):
        ArrayRecord(**{**UNIT, **bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "10u"), ("w", None), ("w", True), ("w", float("nan")), ("w", 10.002),
    ("l", "10"), ("l", float("inf")), ("columns", 2.0), ("rows", "2"), ("rows", False),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(CmimError):
        ArrayRecord(**{**UNIT, field: bad})


def test_missing_field_fails():
    partial = dict(UNIT)
    del partial["rows"]
    with pytest.raises(TypeError):
        ArrayRecord(**partial)


# ----------------------------------------------------------------------
# Devices in both views
# ----------------------------------------------------------------------

RECORDS = [
    ("cmim_array_test", cmim_array.TEST_RECORD),
    ("tall", ArrayRecord(w=2.4, l=7.3, columns=3, rows=2)),
    ("wide", ArrayRecord(w=7.3, l=2.4, columns=2, rows=3)),
    ("single", ArrayRecord(w=75.0, l=75.0, columns=1, rows=1)),
]


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_netlist_carries_drawn_devices(name, record):
    view = cmim_array.make_test(name, record)
    text = netlist.spice_text(view.schematic, ORIGIN)
    drawn = drawn_devices(view.cell, "cmim")
    assert len(drawn) == record.columns * record.rows
    assert Counter(netlisted_devices(text, "cap_cmim")) == Counter(drawn)
    assert Counter(measured_devices(view.cell, "cmim")) == Counter(drawn)


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_drawn_mim_area(name, record):
    view = cmim_array.make(name, record)
    area = region(view.cell, "MIM.drawing").area() * view.layout.dbu ** 2
    assert area == pytest.approx(record.columns * record.rows * record.w * record.l,
                                 abs=1e-6)


def test_netlist_mismatch_is_seen():
    view = cmim_array.make("one", cmim_array.TEST_RECORD)
    text = netlist.spice_text(view.schematic, ORIGIN)
    text = text.replace("w='10u'", "w='10.5u'", 1)
    listed = netlisted_devices(text, "cap_cmim")
    assert Counter(listed) != Counter(drawn_devices(view.cell, "cmim"))


def test_top_plate_comes_first():
    text = netlist.spice_text(cmim_array.schematic(cmim_array.TEST_RECORD, "order"),
                              ORIGIN)
    lines, subcircuits = instance_lines(text)
    nets = [nets for name, nets, model, params in lines if model == "cap_cmim"]
    assert len(nets) == 4
    assert all(pair == ["PLUS", "MINUS"] for pair in nets)


# ----------------------------------------------------------------------
# Plates and rails
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_plates_are_strapped(name, record):
    """One TopMetal1 polygon holds every top plate and PLUS, one Metal5 every bottom plate and MINUS."""
    view = cmim_array.make(name, record)
    mims  = region(view.cell, "MIM.drawing")
    cuts  = region(view.cell, "Vmim.drawing")
    plus  = region(view.cell, "TopMetal1.drawing")
    minus = region(view.cell, "Metal5.drawing")
    assert plus.count() == 1
    assert minus.count() == 1
    enclosure = round(tech.rule("Mim_c") / tech.DBU)
    assert (mims.sized(enclosure) - minus).is_empty()
    for mim in mims.each():
        assert not (cuts & db.Region(mim)).is_empty()
    assert (cuts - plus).is_empty()
    assert any(polygon.inside(label_points(view.cell, "TopMetal1")["PLUS"])
               for polygon in plus.each())
    assert any(polygon.inside(label_points(view.cell, "Metal5")["MINUS"])
               for polygon in minus.each())


def test_registry_holds_cmim_array_test():
    entry = cells.registry()["cmim_array_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "cmim_array_test"
    assert set(label_points(view.cell, "TopMetal1")) == {"PLUS"}
    assert set(label_points(view.cell, "Metal5")) == {"MINUS"}


# ----------------------------------------------------------------------
# Capacitance of the kit's model
# ----------------------------------------------------------------------

def test_kit_model_parameters_are_read():
    # approx is given abs=0 wherever figures lie under its default 1e-12
    assert cmim_array.model_parameters() == pytest.approx(
        {"area": 1.5e-15, "perimeter": 40e-18}, rel=1e-9, abs=0)


def test_hand_capacitance_of_the_test_cell():
    """Four units of 100 um2 at 1.5 fF/um2 and 40 um of edge at 40 aF/um."""
    value = cmim_array.hand_capacitance(cmim_array.TEST_RECORD,
                                        cmim_array.model_parameters())
    assert value == pytest.approx(4 * (150e-15 + 1.6e-15), rel=1e-9, abs=0)


@pytest.mark.parametrize("name, record", RECORDS[:2], ids=[item[0] for item in RECORDS[:2]])
def test_model_capacitance_matches_hand_value(tmp_path, name, record):
    simulated = cmim_array.model_capacitance(record, name, tmp_path)
    hand = cmim_array.hand_capacitance(record, cmim_array.model_parameters())
    assert simulated == pytest.approx(hand, rel=0.01, abs=0)


def test_missing_unit_is_outside_the_tolerance(tmp_path):
    short = ArrayRecord(**{**UNIT, "columns": 1})
    simulated = cmim_array.model_capacitance(short, "short", tmp_path)
    hand = cmim_array.hand_capacitance(cmim_array.TEST_RECORD,
                                       cmim_array.model_parameters())
    assert simulated != pytest.approx(hand, rel=0.01, abs=0)


def test_missing_model_library_fails(tmp_path):
    text = netlist.spice_text(cmim_array.schematic(cmim_array.TEST_RECORD, "lost"), ORIGIN)
    with pytest.raises(tech.KitError):
        cmim_array.simulated_capacitance(text, "lost", tmp_path,
                                         library=tmp_path / "nokit_cornerCAP.lib")


def test_library_without_cap_cmim_fails(tmp_path):
    GENERATED.mkdir(parents=True, exist_ok=True)
    library = GENERATED / "cap_without_cmim.lib"
    library.write_text(f"* Library without cap_cmim, written by {ORIGIN}\n"
                       ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n")
    text = netlist.spice_text(cmim_array.schematic(cmim_array.TEST_RECORD, "bare"), ORIGIN)
    with pytest.raises(MeasureError):
        cmim_array.simulated_capacitance(text, "bare", tmp_path, library=library)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(tech.KitError):
        cmim_array.model_parameters(corners=tmp_path / "nokit_cornerCAP.lib")
    with pytest.raises(tech.KitError):
        cmim_array.model_parameters(models=tmp_path / "nokit_capacitors_mod.lib")


@pytest.mark.parametrize("case, corners, models", [
    ("no_typical",
     ".LIB cap_bcs\n.param cap_carea = 1.35E-15\n.ENDL cap_bcs\n",
     ".model cmim_core C (CJ=cap_carea CJSW=40E-18)\n"),
    ("garbled_area",
     ".LIB cap_typ\n.param cap_carea = one.5E-15\n.ENDL cap_typ\n",
     ".model cmim_core C (CJ=cap_carea CJSW=40E-18)\n"),
    ("no_perimeter",
     ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n",
     ".model cmim_core C (CJ=cap_carea)\n"),
    ("no_card",
     ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n",
     ".model cother C (CJ=cap_carea CJSW=40E-18)\n"),
])
def test_garbled_model_file_fails(case, corners, models):
    GENERATED.mkdir(parents=True, exist_ok=True)
    corner_path = GENERATED / f"cap_{case}_corner.lib"
    model_path  = GENERATED / f"cap_{case}_models.lib"
    corner_path.write_text(f"* Capacitor case, written by {ORIGIN}\n{corners}")
    model_path.write_text(f"* Capacitor case, written by {ORIGIN}\n{models}")
    with pytest.raises(tech.KitError):
        cmim_array.model_parameters(corners=corner_path, models=model_path)
