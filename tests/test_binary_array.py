# ======================================================================
# test_binary_array.py   Binary-weighted mirror array, both views
# ======================================================================

import re
from collections import Counter

import pytest

from areprim import cells, netlist, tech
from areprim.primitives import binary_array
from areprim.primitives.binary_array import ArrayError, ArrayRecord, ArrayTestRecord
from views import (CentroidError, centre, centroid_offsets, drawn_devices,
                   instance_lines, kit_devices, label_points, measured_devices,
                   netlisted_devices, own_lines_with_m, run_deck, untied_nplus)

UNIT = dict(w=1.0, l=1.0, fingers=2, reference=2, dummies=1,
            switch_w=1.0, switch_l=0.13, switch_fingers=2)
OTHER = ArrayRecord(w=0.5, l=0.5, fingers=4, reference=1, dummies=2,
                    switch_w=0.5, switch_l=0.13, switch_fingers=2)

# Centroids are compared to the row's centre within one grid step.
TOLERANCE = 0.005

VIEWS = [
    ("binary_array_test", lambda: binary_array.make_test(
        "binary_array_test", binary_array.TEST_RECORD)),
    ("odd_reference", lambda: binary_array.make("odd_reference", OTHER)),
]
IDS = [item[0] for item in VIEWS]
WEIGHTS = {0: 1, 1: 2, 2: 4, 3: 8}


def spice(view):
    return netlist.spice_text(view.schematic, "tests/test_binary_array.py")


# ----------------------------------------------------------------------
# Devices and unit counts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_netlist_carries_drawn_devices(name, make):
    view = make()
    text = spice(view)
    drawn = drawn_devices(view.cell, "nmos")
    assert netlisted_devices(text, "sg13_lv_nmos") == drawn
    assert Counter(measured_devices(view.cell, "nmos")) == Counter(drawn)
    lines, subcircuits = instance_lines(text)
    assert len(lines) == len(drawn)
    assert all(params["m"] == "1" for name, nets, model, params in lines)


def layout_counts(view):
    """Mirror and switch units on each bit's net, read from the layout.

    A bit's net is the one that the switches gated by port Bk reach, and
    mirror units gated by IIN count towards the bit whose net their drains
    are on.
    """
    devices = kit_devices(view.cell)
    bit_nets = {}
    switches = Counter()
    for device in devices:
        match = re.fullmatch(r"B(\d)", device.gate)
        if not match:
            continue
        assert set(device.strips[0::2]) == {"IOUT"}
        middle = set(device.strips[1::2])
        assert len(middle) == 1
        net = middle.pop()
        bit = int(match.group(1))
        assert bit_nets.setdefault(bit, net) == net
        switches[bit] += 1
    units = Counter()
    bits = {net: bit for bit, net in bit_nets.items()}
    assert len(bits) == len(bit_nets)
    for device in devices:
        if device.gate != "IIN":
            continue
        drains = set(device.strips[1::2])
        assert len(drains) == 1
        drain = drains.pop()
        units[bits.get(drain, drain)] += 1
    return units, switches, devices, bits


def schematic_counts(text):
    """Mirror and switch units on each bit's net, read from the netlist."""
    lines, subcircuits = instance_lines(text)
    units, switches = Counter(), Counter()
    for name, (d, g, s, b), model, params in lines:
        if g == "IIN":
            units[int(d[3:]) if d.startswith("bit") else d] += 1
        elif g.startswith("B"):
            assert d == "IOUT" and s == f"bit{g[1:]}"
            switches[int(g[1:])] += 1
    return units, switches


@pytest.mark.parametrize("name, make", VIEWS, ids=IDS)
def test_unit_counts_per_bit_in_both_views(name, make):
    view = make()
    drawn_units, drawn_switches, devices, bits = layout_counts(view)
    listed_units, listed_switches = schematic_counts(spice(view))
    reference = drawn_units.pop("IIN")
    assert drawn_units == WEIGHTS
    assert drawn_switches == WEIGHTS
    assert listed_units == Counter({**WEIGHTS, "IIN": reference})
    assert listed_switches == WEIGHTS


def test_reference_units_are_drawn():
    view = binary_array.make_test("binary_array_test", binary_array.TEST_RECORD)
    units, switches, devices, bits = layout_counts(view)
    assert units["IIN"] == binary_array.TEST_RECORD.array.reference


def test_dummies_are_tied_to_vss():
    view = binary_array.make_test("binary_array_test", binary_array.TEST_RECORD)
    dummies = [device for device in kit_devices(view.cell) if device.gate == "VSS"]
    assert len(dummies) == 2
    assert all(set(device.strips) == {"VSS"} for device in dummies)


def test_switch_units_match_each_other():
    view = binary_array.make_test("binary_array_test", binary_array.TEST_RECORD)
    sizes = {device.size for device in kit_devices(view.cell)
             if device.gate.startswith("B")}
    assert sizes == {(2e-06, 1.3e-07, 2)}


def test_no_own_subcircuit_line_has_m():
    text = spice(binary_array.make_test("binary_array_test", binary_array.TEST_RECORD))
    assert own_lines_with_m(text) == []
    assert not re.search(r"^\.subckt.*\bm=", text, re.I | re.M)


def test_own_subcircuit_with_m_is_seen():
    text = spice(binary_array.make("unit", binary_array.TEST_RECORD.array))
    text += "xcopy IIN IOUT B0 B1 B2 B3 VSS unit m=2\n"
    assert own_lines_with_m(text) == ["xcopy"]


def test_instance_line_without_model_fails():
    with pytest.raises(ValueError):
        instance_lines("xbroken w='1u' l='1u'\n")


def test_registry_holds_binary_array_test():
    entry = cells.registry()["binary_array_test"]
    view = entry.make(entry.name, entry.record)
    assert view.cell.name == "binary_array_test"
    points = label_points(view.cell, "Metal1", "Metal2", "Metal3")
    assert set(points) == set(binary_array.PORTS)


def test_test_cell_nplus_is_near_the_ring():
    view = binary_array.make_test("binary_array_test", binary_array.TEST_RECORD)
    assert untied_nplus(view.cell, tech.rule("LU_b")).is_empty()


# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------

def groups_of(view):
    """Mirror units by bit, and the reference, with the row's centre."""
    units, switches, devices, bits = layout_counts(view)
    row = [device for device in devices if device.gate == "IIN"]
    groups = {}
    for device in row:
        drain = device.strips[1]
        key = "reference" if drain == "IIN" else f"bit{bits[drain]}"
        groups.setdefault(key, []).append(device)
    return groups, centre(row), row


def unit_pitch(row, view):
    lefts = sorted(device.channel.bbox().left for device in row)
    return (lefts[1] - lefts[0]) * view.layout.dbu


def test_test_cell_centroids_at_the_centre():
    view = binary_array.make_test("binary_array_test", binary_array.TEST_RECORD)
    groups, middle, row = groups_of(view)
    assert sorted(groups) == ["bit0", "bit1", "bit2", "bit3", "reference"]
    offsets = centroid_offsets(groups, middle, TOLERANCE)
    assert all(abs(dx) < 1e-6 and abs(dy) < 1e-6 for dx, dy in offsets.values())


def test_odd_reference_leaves_bit_0_half_a_unit_off():
    """With one reference unit, bit 0 and the reference share the centre."""
    record = ArrayRecord(**{**UNIT, "reference": 1})
    view = binary_array.make("odd", record)
    groups, middle, row = groups_of(view)
    pitch = unit_pitch(row, view)
    with pytest.raises(CentroidError):
        centroid_offsets(groups, middle, TOLERANCE)
    offsets = centroid_offsets(groups, middle, pitch)
    assert offsets["bit0"][0] == pytest.approx(-pitch / 2, abs=1e-6)
    assert offsets["reference"][0] == pytest.approx(pitch / 2, abs=1e-6)
    for bit in (1, 2, 3):
        assert offsets[f"bit{bit}"][0] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("end", [0, -1])
def test_bit_0_moved_to_an_end_is_seen(monkeypatch, end):
    """Bit 0 swapped with the bit 3 unit at either end of the row."""
    right = binary_array.pattern

    def swapped(record):
        slots = right(record)
        middle = slots.index(0)
        slots[middle], slots[end] = slots[end], slots[middle]
        return slots

    monkeypatch.setattr(binary_array, "pattern", swapped)
    view = binary_array.make("swapped", binary_array.TEST_RECORD.array)
    groups, middle, row = groups_of(view)
    with pytest.raises(CentroidError):
        centroid_offsets(groups, middle, TOLERANCE)
    offsets = centroid_offsets(groups, middle, 100.0)
    sign = -1 if end == 0 else 1
    assert offsets["bit0"][0] * sign > 10 * unit_pitch(row, view) / 2
    assert offsets["bit3"][0] * sign < 0


# ----------------------------------------------------------------------
# Schematic bench
# ----------------------------------------------------------------------

CODE_DECK = """\
Binary array code case, written by tests/test_binary_array.py
iref    0    iin  20u
xdut    iin  iout b0 b1 b2 b3 0 binary_array_test
ehold   hold 0    iin 0 1
vsense  hold iout 0
vb0     b0   0    {b0}
vb1     b1   0    {b1}
vb2     b2   0    {b2}
vb3     b3   0    {b3}
.control
op
let ratio = i(vsense) / 20u
let drop0 = v(iout) - v(xdut.bit0)
let drop1 = v(iout) - v(xdut.bit1)
let drop2 = v(iout) - v(xdut.bit2)
let drop3 = v(iout) - v(xdut.bit3)
print ratio drop0 drop1 drop2 drop3
.endc
.end
"""


def run_code(folder, text, code):
    levels = {f"b{bit}": 1.2 if code >> bit & 1 else 0.0 for bit in range(4)}
    return run_deck(folder, CODE_DECK.format(**levels), text)


CODES = (1, 2, 4, 8, 15)


def unit_currents(folder, text):
    """Output per unit of the code, over the input, for each code."""
    return {code: run_code(folder / f"code_{code}", text, code)["ratio"] / code
            for code in CODES}


def test_output_follows_the_code(tmp_path):
    """Each unit carries half the input, less its switch drop times gds/Id.

    The drop is the same in every unit, so the output per unit of the code
    is the same for every code.
    """
    text = spice(binary_array.make_test("binary_array_test", binary_array.TEST_RECORD))
    per_unit = unit_currents(tmp_path, text)
    for code, value in per_unit.items():
        assert value == pytest.approx(0.5, rel=0.01), code
    assert max(per_unit.values()) - min(per_unit.values()) < 1e-4 * 0.5


def test_every_unit_sees_the_same_drain_drop(tmp_path):
    text = spice(binary_array.make_test("binary_array_test", binary_array.TEST_RECORD))
    figures = run_code(tmp_path, text, 15)
    drops = [figures[f"drop{bit}"] for bit in range(4)]
    assert min(drops) > 0.1e-3
    assert max(drops) - min(drops) < 0.01 * min(drops)


def without_bit_3_switches(text):
    """The netlist with seven of bit 3's eight switch units left out."""
    kept, count = [], 0
    for block in text.split("\n\n"):
        if block.startswith("xswitch3_") and not block.startswith("xswitch3_0\n"):
            count += 1
            continue
        kept.append(block)
    assert count == 7
    return "\n\n".join(kept)


def test_unscaled_switch_is_seen(tmp_path):
    """Bit 3 with a single switch unit drops eight times as much."""
    text = without_bit_3_switches(
        spice(binary_array.make_test("binary_array_test", binary_array.TEST_RECORD)))
    figures = run_code(tmp_path, text, 15)
    drops = [figures[f"drop{bit}"] for bit in range(4)]
    assert figures["drop3"] > 4 * figures["drop0"]
    assert max(drops) - min(drops) > 0.01 * min(drops)
    per_unit = unit_currents(tmp_path, text)
    assert max(per_unit.values()) - min(per_unit.values()) > 1e-4 * 0.5


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, good, bad", [
    ("w",              0.30, 0.295),
    ("l",              0.13, 0.125),
    ("fingers",        2,    1),
    ("fingers",        2,    3),
    ("reference",      1,    0),
    ("dummies",        1,    0),
    ("switch_w",       0.30, 0.295),
    ("switch_l",       0.13, 0.125),
    ("switch_fingers", 2,    1),
    ("switch_fingers", 4,    5),
])
def test_record_limits(field, good, bad):
    ArrayRecord(**{**UNIT, field: good})
    with pytest.raises(ArrayError):
        ArrayRecord(**{**UNIT, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "1u"), ("w", None), ("w", True), ("w", float("nan")), ("w", 1.002),
    ("l", "1"), ("fingers", 2.0), ("reference", "2"), ("reference", None),
    ("dummies", 1.5), ("switch_w", float("-inf")), ("switch_l", 0.131),
    ("switch_fingers", False),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(ArrayError):
        ArrayRecord(**{**UNIT, field: bad})


def test_missing_field_fails():
    partial = dict(UNIT)
    del partial["switch_fingers"]
    with pytest.raises(TypeError):
        ArrayRecord(**partial)


def test_test_record_needs_array_record():
    with pytest.raises(ArrayError):
        ArrayTestRecord(array=dict(UNIT))
    with pytest.raises(ArrayError):
        ArrayTestRecord(array=ArrayRecord(**UNIT), ring=0.6)


def test_switch_wider_than_a_unit_is_refused():
    record = ArrayRecord(**{**UNIT, "l": 0.13, "switch_fingers": 4})
    with pytest.raises(ArrayError, match="does not fit"):
        binary_array.make("wide_switch", record)


def test_switch_risers_too_close_to_the_drains_are_refused():
    """Mirror drains and switch strips a few tens of nm apart on Metal2."""
    record = ArrayRecord(**{**UNIT, "l": 0.5, "fingers": 4, "switch_fingers": 4})
    with pytest.raises(ArrayError, match="apart"):
        binary_array.make("close_risers", record)
