# ======================================================================
# test_bias.py           Replica bias records, netlists and ratio
# ======================================================================

import dataclasses
from collections import Counter

import pytest

from areprim import netlist
from areprim.blocks import bias, bias_study
from areprim.blocks.bias import AmplifierRecord, BiasError, BiasRecord, DeviceRecord
from areprim.primitives.cmim_array import ArrayRecord
from areprim.primitives.rppd import RppdRecord
from views import netlisted_devices

PLAIN     = bias.PLAIN_RECORD
CASCODED  = bias.CASCODED_RECORD
AMPLIFIER = CASCODED.amplifier


def netlisted(record, name):
    text = netlist.spice_text(bias.schematic(record, name), "tests/test_bias.py")
    others = [f"{name}_{part}" for part in ("link", "feed", "upper", "lower",
                                            "miller", "shunt")]
    return text, netlisted_devices(text, "sg13_lv_nmos", "sg13_lv_pmos", "rppd",
                                   "cap_cmim", others=others)


def mos(model, device, count=1):
    return [(model, round(device.w * device.fingers * 1e-6, 12),
             round(device.l * 1e-6, 12), device.fingers)] * count


def resistors(record):
    return [("rppd", round(record.w * 1e-6, 12), round(record.l * 1e-6, 12), 0)] \
        * record.segments


def capacitors(record):
    return [("cap_cmim", round(record.w * 1e-6, 12), round(record.l * 1e-6, 12))] \
        * (record.columns * record.rows)


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def test_plain_netlist_carries_its_record():
    text, found = netlisted(PLAIN, "plain")
    replica = DeviceRecord(w=PLAIN.w, l=PLAIN.l, fingers=PLAIN.fingers // PLAIN.ratio)
    assert Counter(found) == Counter(mos("sg13_lv_nmos", replica)
                                     + resistors(PLAIN.link))


def test_cascoded_netlist_carries_its_record():
    text, found = netlisted(CASCODED, "cascoded")
    replica = DeviceRecord(w=CASCODED.w, l=CASCODED.l,
                           fingers=CASCODED.fingers // CASCODED.ratio)
    expected = (mos("sg13_lv_nmos", replica, 2)
                + mos("sg13_lv_nmos", AMPLIFIER.sense, 2)
                + mos("sg13_lv_pmos", AMPLIFIER.load, 4)
                + mos("sg13_lv_nmos", AMPLIFIER.turn, 2)
                + mos("sg13_lv_nmos", AMPLIFIER.tail, 2)
                + resistors(AMPLIFIER.feed) + resistors(AMPLIFIER.upper)
                + resistors(AMPLIFIER.lower)
                + capacitors(AMPLIFIER.miller) + capacitors(AMPLIFIER.shunt))
    assert Counter(found) == Counter(expected)


def test_netlist_with_a_wrong_finger_count_is_seen():
    text, found = netlisted(CASCODED, "cascoded")
    changed = text.replace("ng='2' m='1'", "ng='1' m='1'", 1)
    others = [f"cascoded_{part}" for part in ("feed", "upper", "lower", "miller",
                                              "shunt")]
    assert Counter(netlisted_devices(changed, "sg13_lv_nmos", "sg13_lv_pmos",
                                     "rppd", "cap_cmim", others=others)) \
        != Counter(found)


def test_ports_are_the_interface():
    for record in (PLAIN, CASCODED):
        module = bias.schematic(record, "ports")
        assert set(module.ports) == {"VDD", "VSS", "IBIAS", "VG", "VC"}


def test_test_record_is_the_cascoded_bias():
    assert bias.TEST_RECORD == CASCODED
    assert bias.TEST_RECORD.replica_fingers * bias.TEST_RECORD.ratio == 40


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, bad", [
    ("fingers", 30), ("fingers", 0), ("ratio", 0), ("ratio", 40), ("ratio", 1.5),
    ("w", "10u"), ("w", True), ("w", float("nan")), ("l", 0.1), ("l", 0.1302),
    ("link", None), ("link", 5000), ("amplifier", RppdRecord(w=0.5, l=0.5)),
])
def test_garbled_plain_record_fails(field, bad):
    with pytest.raises(BiasError):
        dataclasses.replace(PLAIN, **{field: bad})


def test_record_with_both_or_neither_fails():
    with pytest.raises(BiasError):
        dataclasses.replace(CASCODED, link=RppdRecord(w=0.5, l=0.5))
    with pytest.raises(BiasError):
        dataclasses.replace(CASCODED, amplifier=None)


@pytest.mark.parametrize("field, bad", [
    ("sense", RppdRecord(w=0.5, l=0.5)), ("load", None), ("feed", DeviceRecord(1.0, 1.0, 1)),
    ("miller", None), ("shunt", RppdRecord(w=0.5, l=0.5)),
])
def test_garbled_amplifier_record_fails(field, bad):
    with pytest.raises(BiasError):
        dataclasses.replace(AMPLIFIER, **{field: bad})


@pytest.mark.parametrize("field, good, bad", [
    ("w", 0.30, 0.295), ("l", 0.13, 0.125), ("fingers", 1, 0),
])
def test_device_record_limits(field, good, bad):
    DeviceRecord(**{**dict(w=1.0, l=1.0, fingers=1), field: good})
    with pytest.raises(BiasError):
        DeviceRecord(**{**dict(w=1.0, l=1.0, fingers=1), field: bad})


# ----------------------------------------------------------------------
# Copy ratio
# ----------------------------------------------------------------------

TOLERANCE = 0.03


def hand_ratio(record, point):
    """Device ratio with the drain difference and M1's source resistor.

    Both corrections take gds/Id and gm/Id from the replica, which runs at
    M1's current density.
    """
    drain  = 1 + point["lambda_per_v"] * (point["drain_v"] - point["replica_v"])
    source = 1 - point["gm_per_a"] * point["core_ma"] * 1e-3 * bias_study.SOURCE_OHMS
    return record.ratio * drain * source


@pytest.mark.parametrize("kind, record", [("plain", PLAIN), ("cascoded", CASCODED)])
def test_ratio_at_typical_point_follows_hand_value(kind, record, tmp_path):
    point = bias_study.operating_point(kind, record, bias_study.TYPICAL, tmp_path)
    assert abs(point["ratio"] / hand_ratio(record, point) - 1) < TOLERANCE


def test_replica_of_twice_the_width_misses_hand_value(tmp_path):
    def doubled(text):
        old = "w='20u' l='0.13u' ng='2' m='1'"
        assert text.count(old) == 2
        return text.replace(old, "w='40u' l='0.13u' ng='4' m='1'")

    point = bias_study.operating_point("cascoded", CASCODED, bias_study.TYPICAL,
                                       tmp_path, cells=doubled)
    assert abs(point["ratio"] / hand_ratio(CASCODED, point) - 1) > TOLERANCE


def test_unreadable_figure_fails():
    with pytest.raises(bias_study.MeasureError):
        bias_study.figures("core_a = 1.0\nibias_a = nan\n", ("core_a", "ibias_a"))
    with pytest.raises(bias_study.MeasureError):
        bias_study.figures("core_a = 1.0\n", ("core_a", "ibias_a"))
    with pytest.raises(bias_study.MeasureError):
        bias_study.figures("core_a = 1.0\ncore_a = 2.0\n", ("core_a",))
