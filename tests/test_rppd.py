# ======================================================================
# test_rppd.py           P+ poly resistor and its model resistance
# ======================================================================

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.primitives import rppd
from areprim.primitives.rppd import MeasureError, RppdError, RppdRecord, RppdTestRecord

ROOT      = Path(__file__).resolve().parents[1]
GENERATED = ROOT / "tests" / "cases" / "generated" / "rppd"
ORIGIN    = "tests/test_rppd.py"

UNIT = dict(w=1.0, l=5.0, segments=3)
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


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

def metres(text):
    match = re.fullmatch(r"'?([0-9.eE+-]+)([unm]?)'?", text.strip())
    if not match:
        raise ValueError(f"not a length: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def drawn_devices(cell):
    """(w, l, b) of every kit rppd body, from its PCell parameters."""
    found = []
    for inst in cell.each_inst():
        if inst.is_pcell():
            assert inst.pcell_declaration().name() == "rppd"
            params = inst.pcell_parameters_by_name()
            assert int(params["NumberOfSegments"]) == 1
            # an even b (0 too) with ps of 0.4 um or more draws a broken body
            assert metres(params["ps"]) < 0.4e-6
            key = (round(metres(params["w"]), 12), round(metres(params["l"]), 12),
                   int(params["b"]))
            found += [key] * inst.cell_inst.size()
        else:
            found += drawn_devices(inst.cell) * inst.cell_inst.size()
    return found


def flattened(view):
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
    """(w, l, b) of every PolyRes body of the flattened layout, each a straight bar."""
    flat, top = flattened(view)
    found = []
    for polygon in layer_region(top, "PolyRes.drawing").each():
        assert polygon.is_box()
        box = polygon.bbox().to_dtype(flat.dbu)
        found.append((round(box.width() * 1e-6, 12), round(box.height() * 1e-6, 12), 0))
    return found


def netlisted_devices(text):
    """(w, l, b) of every rppd line, repeated m times."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if "rppd" not in words:
            raise ValueError(f"device other than rppd: {line}")
        params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
        for name in ("w", "l", "b", "m"):
            if name not in params:
                raise ValueError(f"device line without {name}: {line}")
        key = (round(metres(params["w"]), 12), round(metres(params["l"]), 12),
               int(params["b"]))
        found += [key] * int(params["m"])
    return found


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
    drawn = drawn_devices(view.cell)
    assert len(drawn) == record.segments
    assert set(drawn) == {(round(record.w * 1e-6, 12), round(record.l * 1e-6, 12), 0)}
    assert Counter(netlisted_devices(text)) == Counter(drawn)
    assert Counter(measured_devices(view)) == Counter(drawn)


def test_netlist_mismatch_is_seen():
    view = rppd.make("one", RppdRecord(**UNIT))
    text = netlist.spice_text(view.schematic, ORIGIN)
    text = text.replace("b='0'", "b='1'", 1)
    assert Counter(netlisted_devices(text)) != Counter(drawn_devices(view.cell))


def test_netlist_reader_refuses_line_without_b():
    with pytest.raises(ValueError):
        netlisted_devices("xr0 a b vss rppd w='1u' l='5u' m='1'\n")


def label_points(view):
    index = view.layout.find_layer(*tech.layer("Metal1.text"))
    return {shape.text.string: shape.text.trans.disp
            for shape in view.cell.shapes(index).each()}


@pytest.mark.parametrize("name, make, record", VIEWS, ids=[item[0] for item in VIEWS])
def test_segments_join_in_series(name, make, record):
    """Each joint merges two heads, so the heads' Metal1 is segments + 1 pieces, A and B at the ends."""
    view = make()
    flat, top = flattened(view)
    metal = layer_region(top, "Metal1.drawing")
    body  = layer_region(top, "PolyRes.drawing")
    heads = layer_region(top, "Cont.drawing") & layer_region(top, "GatPoly.drawing")
    points = label_points(view)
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
    ring_implant = db.Region(rings[0].begin_shapes_rec(
        view.layout.find_layer(*tech.layer("pSD.drawing"))))
    for label, rule in (("EXTBlock.drawing", "EXTB_c"), ("pSD.drawing", "pSD_b")):
        inner = db.Region(cores[0].begin_shapes_rec(view.layout.find_layer(*tech.layer(label))))
        space = round(tech.rule(rule) / tech.DBU)
        assert ring_implant.separation_check(inner, space).is_empty()
        assert not ring_implant.separation_check(inner, space + 1).is_empty()


def test_registry_holds_rppd_test():
    entry = cells.registry()["rppd_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "rppd_test"
    assert set(label_points(view)) == {"A", "B", "VSS"}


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
