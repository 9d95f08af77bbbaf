# ======================================================================
# test_rppd.py           P+ poly resistor and its model resistance
# ======================================================================

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.primitives import rppd
from areprim.primitives.rppd import MeasureError, RppdError, RppdRecord, RppdTestRecord
from views import drawn_devices, label_points, measured_devices, netlisted_devices, region

ROOT      = Path(__file__).resolve().parents[1]
GENERATED = ROOT / "tests" / "cases" / "generated" / "rppd"
ORIGIN    = "tests/test_rppd.py"

UNIT = dict(w=1.0, l=5.0, segments=3)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, good, bad", [
    ("w",        0.5, 0.495),
    ("l",        0.5, 0.495),
    ("segments", 1,   0),
])
def test_record_limits(field, good, bad):
    RppdRecord(**{**UNIT, field: good})
    with pytest.raises(RppdError):
        RppdRecord(**{**UNIT, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "1u"), ("w", None), ("w", True), ("w", float("nan")), ("w", 1.002),
    ("l", "5"), ("l", float("inf")), ("segments", 3.0), ("segments", "3"),
    ("segments", True),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(RppdError):
        RppdRecord(**{**UNIT, field: bad})


def test_missing_field_fails():
    with pytest.raises(TypeError):
        RppdRecord(w=1.0)


def test_test_record_needs_records():
    with pytest.raises(RppdError):
        RppdTestRecord(resistor=dict(UNIT))
    with pytest.raises(RppdError):
        RppdTestRecord(resistor=RppdRecord(**UNIT), ring=0.6)


# ----------------------------------------------------------------------
# Devices in both views
# ----------------------------------------------------------------------

VIEWS = [
    ("rppd_test", lambda: rppd.make_test("rppd_test", rppd.TEST_RECORD),
     rppd.TEST_RECORD.resistor),
    ("short_pair", lambda: rppd.make("short_pair", RppdRecord(w=0.5, l=0.5, segments=2)),
     RppdRecord(w=0.5, l=0.5, segments=2)),
    ("single", lambda: rppd.make("single", RppdRecord(w=2.0, l=10.35)),
     RppdRecord(w=2.0, l=10.35)),
    ("four", lambda: rppd.make("four", RppdRecord(w=0.8, l=3.0, segments=4)),
     RppdRecord(w=0.8, l=3.0, segments=4)),
]


@pytest.mark.parametrize("name, make, record", VIEWS, ids=[item[0] for item in VIEWS])
def test_netlist_carries_drawn_devices(name, make, record):
    view = make()
    text = netlist.spice_text(view.schematic, ORIGIN)
    drawn = drawn_devices(view.cell, "rppd")
    assert len(drawn) == record.segments
    size = (round(record.w * 1e-6, 12), round(record.l * 1e-6, 12), 0)
    assert set(drawn) == {("rppd",) + size}
    assert Counter(netlisted_devices(text, "rppd")) == Counter(drawn)
    assert Counter(measured_devices(view.cell, "rppd")) == Counter(drawn)


def test_netlist_mismatch_is_seen():
    view = rppd.make("one", RppdRecord(**UNIT))
    text = netlist.spice_text(view.schematic, ORIGIN)
    text = text.replace("b='0'", "b='1'", 1)
    listed = netlisted_devices(text, "rppd")
    assert Counter(listed) != Counter(drawn_devices(view.cell, "rppd"))


@pytest.mark.parametrize("name, make, record", VIEWS, ids=[item[0] for item in VIEWS])
def test_segments_join_in_series(name, make, record):
    """Each joint merges two heads, so the heads' Metal1 is segments + 1 pieces, A and B at the ends."""
    view = make()
    metal = region(view.cell, "Metal1.drawing")
    body  = region(view.cell, "PolyRes.drawing")
    heads = region(view.cell, "Cont.drawing") & region(view.cell, "GatPoly.drawing")
    points = label_points(view.cell, "Metal1")
    pieces = [polygon for polygon in metal.each()
              if not (db.Region(polygon) & heads).is_empty()]
    assert len(pieces) == record.segments + 1
    ends = {name: [index for index, polygon in enumerate(pieces)
                   if polygon.inside(points[name])] for name in ("A", "B")}
    assert len(ends["A"]) == 1 and len(ends["B"]) == 1
    assert ends["A"] != ends["B"]
    for index in ends["A"] + ends["B"]:
        assert db.Region(pieces[index]).bbox().width() < body.bbox().width() / record.segments


def test_ring_clears_the_resistor_implants():
    view = rppd.make_test("cleared", rppd.TEST_RECORD)
    rings = [inst.cell for inst in view.cell.each_inst() if inst.cell.name.endswith("_ring")]
    cores = [inst.cell for inst in view.cell.each_inst() if inst.cell.name.endswith("_rppd")]
    ring_implant = region(rings[0], "pSD.drawing")
    for label, rule in (("EXTBlock.drawing", "EXTB_c"), ("pSD.drawing", "pSD_b")):
        inner = region(cores[0], label)
        space = round(tech.rule(rule) / tech.DBU)
        assert ring_implant.separation_check(inner, space).is_empty()
        assert not ring_implant.separation_check(inner, space + 1).is_empty()


def test_registry_holds_rppd_test():
    entry = cells.registry()["rppd_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "rppd_test"
    assert set(label_points(view.cell, "Metal1")) == {"A", "B", "VSS"}


# ----------------------------------------------------------------------
# Resistance of the kit's model
# ----------------------------------------------------------------------

def test_kit_model_parameters_are_read():
    assert rppd.model_parameters() == pytest.approx(
        {"rsh": 260.0, "rzspec": 35e-6, "dw": 0.006, "xw": 0.006}, rel=1e-9, abs=0)


def test_hand_resistance_of_the_test_cell():
    """Three segments of 5 squares at 1.012 um and two ends of 35 ohm."""
    value = rppd.hand_resistance(rppd.TEST_RECORD.resistor, rppd.model_parameters())
    assert value == pytest.approx(3 * (260.0 * 5.0 / 1.012 + 70.0), rel=1e-9)


@pytest.mark.parametrize("record", [rppd.TEST_RECORD.resistor,
                                    RppdRecord(w=0.5, l=0.5, segments=2),
                                    RppdRecord(w=2.0, l=10.35)],
                         ids=["rppd_test", "short_pair", "single"])
def test_model_resistance_matches_hand_value(tmp_path, record):
    simulated = rppd.model_resistance(record, "dut", tmp_path)
    hand = rppd.hand_resistance(record, rppd.model_parameters())
    assert simulated == pytest.approx(hand, rel=0.005)


def test_missing_segment_is_outside_the_tolerance(tmp_path):
    short = RppdRecord(**{**UNIT, "segments": 2})
    simulated = rppd.model_resistance(short, "short", tmp_path)
    hand = rppd.hand_resistance(RppdRecord(**UNIT), rppd.model_parameters())
    assert simulated != pytest.approx(hand, rel=0.005)


def test_missing_model_library_fails(tmp_path):
    text = netlist.spice_text(rppd.schematic(RppdRecord(**UNIT), "lost"), ORIGIN)
    with pytest.raises(tech.KitError):
        rppd.simulated_resistance(text, "lost", tmp_path,
                                  library=tmp_path / "nokit_cornerRES.lib")


def test_library_without_rppd_fails(tmp_path):
    GENERATED.mkdir(parents=True, exist_ok=True)
    library = GENERATED / "res_without_rppd.lib"
    library.write_text(f"* Library without rppd, written by {ORIGIN}\n"
                       ".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n")
    text = netlist.spice_text(rppd.schematic(RppdRecord(**UNIT), "bare"), ORIGIN)
    with pytest.raises(MeasureError):
        rppd.simulated_resistance(text, "bare", tmp_path, library=library)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(tech.KitError):
        rppd.model_parameters(corners=tmp_path / "nokit_cornerRES.lib")
    with pytest.raises(tech.KitError):
        rppd.model_parameters(models=tmp_path / "nokit_resistors_mod.lib")


SUBCIRCUIT = """\
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff={weff}
+rzspec={rzspec}
NR1 1 bn 2 dt res_rppd L=l W=weff
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw={xw}
.ends rppd
"""


@pytest.mark.parametrize("case, corner, weff, rzspec, xw", [
    ("no_typical",   ".LIB res_wcs\n.param rsh_rppd = 286.0\n.ENDL res_wcs\n",
     "w+0.006e-6", "35e-6", "0.006"),
    ("garbled_rsh",  ".LIB res_typ\n.param rsh_rppd = 2six0\n.ENDL res_typ\n",
     "w+0.006e-6", "35e-6", "0.006"),
    ("no_offset",    ".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n",
     "w", "35e-6", "0.006"),
    ("garbled_ends", ".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n",
     "w+0.006e-6", "thirty", "0.006"),
    ("garbled_xw",   ".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n",
     "w+0.006e-6", "35e-6", "0.0o6"),
])
def test_garbled_model_file_fails(case, corner, weff, rzspec, xw):
    GENERATED.mkdir(parents=True, exist_ok=True)
    corner_path = GENERATED / f"res_{case}_corner.lib"
    model_path  = GENERATED / f"res_{case}_models.lib"
    corner_path.write_text(f"* Resistor case, written by {ORIGIN}\n{corner}")
    model_path.write_text(f"* Resistor case, written by {ORIGIN}\n"
                          + SUBCIRCUIT.format(weff=weff, rzspec=rzspec, xw=xw))
    with pytest.raises(tech.KitError):
        rppd.model_parameters(corners=corner_path, models=model_path)


def test_well_formed_case_is_read():
    """The case file of the garbled tests reads when nothing in it is garbled."""
    GENERATED.mkdir(parents=True, exist_ok=True)
    corner_path = GENERATED / "res_sound_corner.lib"
    model_path  = GENERATED / "res_sound_models.lib"
    corner_path.write_text(f"* Resistor case, written by {ORIGIN}\n"
                           ".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n")
    model_path.write_text(f"* Resistor case, written by {ORIGIN}\n"
                          + SUBCIRCUIT.format(weff="w+0.006e-6", rzspec="35e-6",
                                              xw="0.006"))
    assert rppd.model_parameters(corners=corner_path, models=model_path) == pytest.approx(
        {"rsh": 260.0, "rzspec": 35e-6, "dw": 0.006, "xw": 0.006}, rel=1e-9, abs=0)
