# ======================================================================
# test_mirror.py         Unit mirror, p-tap ring and mirror bench
# ======================================================================

import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from areprim import cells, netlist, tech
from areprim.primitives import mirror, ptap_ring
from areprim.primitives.mirror import MirrorError, MirrorRecord, MirrorTestRecord
from areprim.primitives.ptap_ring import RingError, RingRecord
from views import (cut, drawn_devices, label_points, measured_devices, netlisted_devices,
                   run_deck)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "mirror.sp"

UNIT = dict(w=10.0, l=3.0, fingers=4, ratio=1, dummies=1)


VIEWS = [
    ("mirror_test", lambda: mirror.make_test("mirror_test", mirror.TEST_RECORD)),
    ("ratio_3", lambda: mirror.make("ratio_3", MirrorRecord(
        w=2.0, l=0.5, fingers=2, ratio=3, dummies=2))),
    ("no_dummies", lambda: mirror.make("no_dummies", MirrorRecord(
        w=0.3, l=0.13, fingers=6, ratio=2, dummies=0))),
]


@pytest.mark.parametrize("name, make", VIEWS, ids=[item[0] for item in VIEWS])
def test_netlist_carries_drawn_devices(name, make):
    view = make()
    text = netlist.spice_text(view.schematic, "tests/test_mirror.py")
    drawn = drawn_devices(view.cell, "nmos")
    assert drawn
    assert Counter(netlisted_devices(text, "sg13_lv_nmos")) == Counter(drawn)
    assert Counter(measured_devices(view.cell, "nmos")) == Counter(drawn)


def test_netlist_mismatch_is_seen():
    view = mirror.make("one_more", MirrorRecord(**UNIT))
    text = netlist.spice_text(view.schematic, "tests/test_mirror.py")
    text = text.replace("ng='4' m='1'", "ng='4' m='2'", 1)
    listed = netlisted_devices(text, "sg13_lv_nmos")
    assert Counter(listed) != Counter(drawn_devices(view.cell, "nmos"))


def test_registry_holds_mirror_test():
    entry = cells.registry()["mirror_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "mirror_test"
    assert set(label_points(view.cell, "Metal1", "Metal2")) == {"IIN", "IOUT", "VSS"}


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, good, bad", [
    ("w",       0.30, 0.295),
    ("l",       0.13, 0.125),
    ("fingers", 2,    1),
    ("fingers", 2,    3),
    ("ratio",   1,    0),
    ("dummies", 0,    -1),
])
def test_record_limits(field, good, bad):
    MirrorRecord(**{**UNIT, field: good})
    with pytest.raises(MirrorError):
        MirrorRecord(**{**UNIT, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "10u"), ("w", None), ("w", True), ("w", float("nan")), ("w", 10.002),
    ("l", "3"), ("fingers", 4.0), ("ratio", "1"), ("dummies", None),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(MirrorError):
        MirrorRecord(**{**UNIT, field: bad})


def test_missing_field_fails():
    partial = dict(UNIT)
    del partial["dummies"]
    with pytest.raises(TypeError):
        MirrorRecord(**partial)


def test_test_record_needs_mirror_record():
    with pytest.raises(MirrorError):
        MirrorTestRecord(mirror=dict(UNIT))
    with pytest.raises(MirrorError):
        MirrorTestRecord(mirror=MirrorRecord(**UNIT), ring=0.6)


def test_ring_record_limits():
    RingRecord(width=0.30)
    for bad in (0.295, "0.6", None, True, 0.602):
        with pytest.raises(RingError):
            RingRecord(width=bad)


# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------

INNER = (0.0, 0.0, 12.0, 7.0)


def ring_cell(width=0.6):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("ring")
    hole, outer = ptap_ring.draw(cell, INNER, RingRecord(width=width))
    return layout, cell, hole, outer


def test_ring_is_closed():
    layout, cell, hole, outer = ring_cell()
    ptap_ring.check_closed(cell, INNER)
    assert hole[0] - INNER[0] == pytest.approx(-ptap_ring.clearance())
    assert outer[2] - hole[2] == pytest.approx(0.6)


@pytest.mark.parametrize("label", ptap_ring.RING_LAYERS)
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_with_gap_fails(label, side):
    layout, cell, hole, outer = ring_cell()
    middle_x = (hole[0] + hole[2]) / 2
    middle_y = (hole[1] + hole[3]) / 2
    gaps = {
        "left":   (outer[0] - 1, middle_y - 0.2, hole[0] + 0.1, middle_y + 0.2),
        "right":  (hole[2] - 0.1, middle_y - 0.2, outer[2] + 1, middle_y + 0.2),
        "bottom": (middle_x - 0.2, outer[1] - 1, middle_x + 0.2, hole[1] + 0.1),
        "top":    (middle_x - 0.2, hole[3] - 0.1, middle_x + 0.2, outer[3] + 1),
    }
    cut(cell, label, gaps[side])
    with pytest.raises(RingError):
        ptap_ring.check_closed(cell, INNER)


def test_ring_without_contacts_on_one_side_fails():
    layout, cell, hole, outer = ring_cell()
    cut(cell, "Cont.drawing", (hole[2], hole[1], outer[2] + 1, hole[3]))
    with pytest.raises(RingError):
        ptap_ring.check_closed(cell, INNER)


def test_ring_without_layer_fails():
    layout, cell, hole, outer = ring_cell()
    index = cell.layout().find_layer(*tech.layer("pSD.drawing"))
    cell.shapes(index).clear()
    with pytest.raises(RingError):
        ptap_ring.check_closed(cell, INNER)


def test_ring_hole_just_covers_its_box():
    """The pSD hole is the smallest, inside the Activ hole by its enclosure."""
    layout, cell, hole, outer = ring_cell()
    inset = tech.rule("pSD_c1")
    hole = (hole[0] + inset, hole[1] + inset, hole[2] - inset, hole[3] - inset)
    ptap_ring.check_closed(cell, hole)
    step = tech.grid()
    for grown in ((hole[0] - step, hole[1], hole[2], hole[3]),
                  (hole[0], hole[1], hole[2] + step, hole[3]),
                  (hole[0], hole[1] - step, hole[2], hole[3]),
                  (hole[0], hole[1], hole[2], hole[3] + step)):
        with pytest.raises(RingError):
            ptap_ring.check_closed(cell, grown)


@pytest.mark.parametrize("label", ptap_ring.RING_LAYERS)
def test_ring_with_slit_of_one_grid_step_fails(label):
    layout, cell, hole, outer = ring_cell()
    middle_y = (hole[1] + hole[3]) / 2
    cut(cell, label, (outer[0] - 1, middle_y, hole[0] + 0.1, middle_y + tech.grid()))
    with pytest.raises(RingError):
        ptap_ring.check_closed(cell, INNER)


# ----------------------------------------------------------------------
# Bench against hand figures
# ----------------------------------------------------------------------

def cells_text(record, name="mirror_test"):
    return netlist.spice_text(mirror.schematic(record, name), "tests/test_mirror.py")


def offset_deck(step):
    """The mirror bench with the output drain held step volts above the input."""
    bench = BENCH.read_text()
    bench, count = re.subn(r"^(ehold\s+hold\s+)0(\s+iin\s+0\s+1)\s*$",
                           r"\1shift\2\nvshift  shift 0 {step}", bench, flags=re.M)
    assert count == 1, "the bench no longer holds its output with ehold"
    probes = ("let gds = @n.xdut.xoutput_0.nsg13_lv_nmos[gds]\n"
              "let ids = @n.xdut.xoutput_0.nsg13_lv_nmos[ids]\n"
              "print gds ids\n")
    bench, count = re.subn(r"^\.endc", probes + ".endc", bench, flags=re.M)
    assert count == 1
    bench, count = re.subn(r"^\.end\s*$", f".param step = {step}\n.end", bench,
                           flags=re.M)
    assert count == 1
    first, rest = bench.split("\n", 1)
    return f"{first} (offset case written by tests/test_mirror.py)\n{rest}"


def test_bench_ratio_is_one_at_equal_drains(tmp_path):
    figures = run_deck(tmp_path, BENCH.read_text(), cells_text(mirror.TEST_RECORD.mirror))
    assert figures["ratio"] == pytest.approx(1.0, abs=0.002)


def test_bench_ratio_of_two_unit_outputs(tmp_path):
    record = MirrorRecord(**{**UNIT, "ratio": 2})
    text = cells_text(record)
    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / "mirror_ratio_2.spice").write_text(text)
    figures = run_deck(tmp_path, BENCH.read_text(), text)
    assert figures["ratio"] == pytest.approx(2.0, rel=0.01)


def test_bench_ratio_follows_output_conductance(tmp_path):
    """A drain step dV moves the ratio by dV gds/Id, with the sign of dV."""
    record = mirror.TEST_RECORD.mirror
    CASES.mkdir(parents=True, exist_ok=True)
    results = {}
    for step in (0.0, 0.1):
        deck = offset_deck(step)
        (CASES / f"mirror_offset_{int(step * 1000)}mV.sp").write_text(deck)
        results[step] = run_deck(tmp_path / f"step_{step}", deck, cells_text(record))
    slope = [results[step]["gds"] / results[step]["ids"] for step in results]
    expected = 0.1 * sum(slope) / 2
    moved = results[0.1]["ratio"] / results[0.0]["ratio"] - 1
    assert expected > 0.005
    assert moved == pytest.approx(expected, rel=0.1)


# ----------------------------------------------------------------------
# Mismatch estimate
# ----------------------------------------------------------------------

KIT_MISMATCH = {"delvto": 3.9e-3, "factuo": 5e-3, "dw": 4e-9, "dl": 2e-9}

OPERATING_POINT = """\
Mirror operating point case, written by tests/test_mirror.py
iref    0    iin  200u
xdut    iin  iout 0 mirror_test
ehold   iout 0    iin 0 1
.control
op
let gm_over_id = @n.xdut.xinput_0.nsg13_lv_nmos[gm] / @n.xdut.xinput_0.nsg13_lv_nmos[ids]
let vin = v(iin)
print gm_over_id vin
.endc
.end
"""


def test_kit_mismatch_parameters_are_read():
    assert mirror.mismatch_parameters() == pytest.approx(KIT_MISMATCH, abs=0)


def test_spread_estimate_by_hand():
    record = MirrorRecord(**UNIT)
    threshold = 6.62 * 3.9e-3 / math.sqrt(40 * 3)
    mobility  = 5e-3 / math.sqrt(40 * 3)
    length    = 2e-9 / 3e-6
    width     = 4e-9 / 40e-6
    unit = math.sqrt(threshold ** 2 + mobility ** 2 + length ** 2 + width ** 2)
    assert unit == pytest.approx(0.002493, abs=2e-6)
    assert mirror.ratio_spread(record, 6.62, KIT_MISMATCH) == \
        pytest.approx(math.sqrt(2) * unit, rel=1e-9)


def test_spread_estimate_shrinks_with_more_output_units():
    one  = mirror.ratio_spread(MirrorRecord(**UNIT), 6.62, KIT_MISMATCH)
    four = mirror.ratio_spread(MirrorRecord(**{**UNIT, "ratio": 4}), 6.62, KIT_MISMATCH)
    assert four / one == pytest.approx(math.sqrt(1.25 / 2), rel=1e-9)


@pytest.mark.parametrize("bad", [0, -6.6, float("nan"), float("inf"), "6.6", None, True])
def test_spread_estimate_refuses_garbled_gm_over_id(bad):
    with pytest.raises(MirrorError):
        mirror.ratio_spread(MirrorRecord(**UNIT), bad, KIT_MISMATCH)


def test_mismatch_file_missing_fails(tmp_path):
    with pytest.raises(tech.KitError):
        mirror.mismatch_parameters(tmp_path / "nokit_mismatch.lib")


@pytest.mark.parametrize("case, text", [
    ("mismatch_garbled.lib",
     ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"
     ".param sg13g2_lv_nmos_factuo_mm = five\n"
     ".param sg13g2_lv_nmos_dw_mm = 4e-9\n"
     ".param sg13g2_lv_nmos_dl_mm = 2e-9\n"),
    ("mismatch_short.lib",
     ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"
     ".param sg13g2_lv_nmos_factuo_mm = 0.005\n"
     ".param sg13g2_lv_nmos_dw_mm = 4e-9\n"),
])
def test_mismatch_file_garbled_fails(case, text):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / case
    path.write_text(f"* Mismatch case written by tests/test_mirror.py\n{text}")
    with pytest.raises(tech.KitError):
        mirror.mismatch_parameters(path)


@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ss", 50), ("ff", 0)])
def test_test_cell_spread_estimate_has_margin(tmp_path, corner, temp):
    """At 200 uA the estimate stays under half of the 1 % row."""
    record = mirror.TEST_RECORD.mirror
    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / "mirror_operating_point.sp").write_text(OPERATING_POINT)
    figures = run_deck(tmp_path, OPERATING_POINT, cells_text(record), corner, temp)
    assert 0.3 < figures["vin"] < 0.75
    spread = mirror.ratio_spread(record, figures["gm_over_id"],
                                 mirror.mismatch_parameters())
    assert spread < 0.005
