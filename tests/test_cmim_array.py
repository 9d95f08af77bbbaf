# ======================================================================
# test_cmim_array.py     MIM capacitor array and its model capacitance
# ======================================================================

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.primitives import cmim_array
from areprim.primitives.cmim_array import ArrayRecord, CmimError, MeasureError

ROOT      = Path(__file__).resolve().parents[1]
GENERATED = ROOT / "tests" / "cases" / "generated" / "cmim_array"
ORIGIN    = "tests/test_cmim_array.py"

UNIT = dict(w=10.0, l=10.0, columns=2, rows=2)
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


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

def metres(text):
    match = re.fullmatch(r"'?([0-9.eE+-]+)([unm]?)'?", text.strip())
    if not match:
        raise ValueError(f"not a length: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def drawn_devices(cell):
    """(w, l) of every kit cmim instance, from its PCell parameters."""
    found = []
    for inst in cell.each_inst():
        if inst.is_pcell():
            assert inst.pcell_declaration().name() == "cmim"
            params = inst.pcell_parameters_by_name()
            key = (round(metres(params["w"]), 12), round(metres(params["l"]), 12))
            found += [key] * inst.cell_inst.size()
        else:
            found += drawn_devices(inst.cell) * inst.cell_inst.size()
    return found


def mim_region(view):
    flat = view.layout.dup()
    top = flat.cell(view.cell.name)
    top.flatten(True)
    return flat, top


def layer_region(top, label):
    index = top.layout().find_layer(*tech.layer(label))
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


def measured_devices(view):
    """(w, l) of every MIM rectangle of the flattened layout."""
    flat, top = mim_region(view)
    found = []
    for polygon in layer_region(top, "MIM.drawing").each():
        assert polygon.is_box()
        box = polygon.bbox().to_dtype(flat.dbu)
        found.append((round(box.width() * 1e-6, 12), round(box.height() * 1e-6, 12)))
    return found


def netlisted_devices(text):
    """(w, l) of every cap_cmim line, repeated m times."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if "cap_cmim" not in words:
            raise ValueError(f"device other than cap_cmim: {line}")
        params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
        for name in ("w", "l", "m"):
            if name not in params:
                raise ValueError(f"device line without {name}: {line}")
        key = (round(metres(params["w"]), 12), round(metres(params["l"]), 12))
        found += [key] * int(params["m"])
    return found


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
    drawn = drawn_devices(view.cell)
    assert len(drawn) == record.columns * record.rows
    assert Counter(netlisted_devices(text)) == Counter(drawn)
    assert Counter(measured_devices(view)) == Counter(drawn)


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_drawn_mim_area(name, record):
    flat, top = mim_region(cmim_array.make(name, record))
    area = layer_region(top, "MIM.drawing").area() * flat.dbu ** 2
    assert area == pytest.approx(record.columns * record.rows * record.w * record.l,
                                 abs=1e-6)


def test_netlist_mismatch_is_seen():
    view = cmim_array.make("one", cmim_array.TEST_RECORD)
    text = netlist.spice_text(view.schematic, ORIGIN)
    text = text.replace("w='10u'", "w='10.5u'", 1)
    assert Counter(netlisted_devices(text)) != Counter(drawn_devices(view.cell))


def test_netlist_reader_refuses_line_without_m():
    with pytest.raises(ValueError):
        netlisted_devices("xc0 p n cap_cmim w='10u' l='10u'\n")


def test_top_plate_comes_first():
    text = netlist.spice_text(cmim_array.schematic(cmim_array.TEST_RECORD, "order"),
                              ORIGIN)
    joined = re.sub(r"\n\+", " ", text)
    lines = [line for line in joined.splitlines() if "cap_cmim" in line]
    assert len(lines) == 4
    assert all(line.split()[1:3] == ["PLUS", "MINUS"] for line in lines)


# ----------------------------------------------------------------------
# Plates and rails
# ----------------------------------------------------------------------

def label_points(view, metal):
    index = view.layout.find_layer(*tech.layer(f"{metal}.text"))
    return {shape.text.string: shape.text.trans.disp
            for shape in view.cell.shapes(index).each()}


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_plates_are_strapped(name, record):
    """One TopMetal1 polygon holds every top plate and PLUS, one Metal5 every bottom plate and MINUS."""
    view = cmim_array.make(name, record)
    flat, top = mim_region(view)
    mims = layer_region(top, "MIM.drawing")
    cuts = layer_region(top, "Vmim.drawing")
    plus  = layer_region(top, "TopMetal1.drawing")
    minus = layer_region(top, "Metal5.drawing")
    assert plus.count() == 1
    assert minus.count() == 1
    enclosure = round(tech.rule("Mim_c") / tech.DBU)
    assert (mims.sized(enclosure) - minus).is_empty()
    for mim in mims.each():
        assert not (cuts & db.Region(mim)).is_empty()
    assert (cuts - plus).is_empty()
    assert any(polygon.inside(label_points(view, "TopMetal1")["PLUS"])
               for polygon in plus.each())
    assert any(polygon.inside(label_points(view, "Metal5")["MINUS"])
               for polygon in minus.each())


def test_registry_holds_cmim_array_test():
    entry = cells.registry()["cmim_array_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "cmim_array_test"
    assert set(label_points(view, "TopMetal1")) == {"PLUS"}
    assert set(label_points(view, "Metal5")) == {"MINUS"}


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
