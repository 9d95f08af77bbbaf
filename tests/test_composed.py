# ======================================================================
# test_composed.py       Composed cell of every primitive
# ======================================================================

import dataclasses
from collections import Counter

import pytest

from areprim import build, cells, extract, netlist, spiral_model, tech
from areprim.primitives import composed, nwell_ring, rppd
from areprim.primitives.composed import ComposedError

import views

RECORD = composed.TEST_RECORD


@pytest.fixture(scope="module")
def view():
    return composed.make("prim_composed", RECORD)


@pytest.fixture(scope="module")
def text(view):
    return netlist.spice_text(view.schematic, "tests/test_composed.py")


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def test_filled_guard_ring_is_refused():
    with pytest.raises(ComposedError, match="band"):
        dataclasses.replace(RECORD, guard=nwell_ring.RingRecord(filled=True))


@pytest.mark.parametrize("field", ["mirror", "pair", "array", "resistor", "cap",
                                   "spiral", "ring", "guard"])
def test_part_of_the_wrong_kind_is_refused(field):
    other = "spiral" if field != "spiral" else "mirror"
    with pytest.raises(ComposedError, match=field):
        dataclasses.replace(RECORD, **{field: getattr(RECORD, other)})


def test_registry_holds_the_composed_cell():
    entry = cells.registry()["prim_composed"]
    assert entry.record == RECORD


# ----------------------------------------------------------------------
# Devices in both views
# ----------------------------------------------------------------------

KINDS = ("nmos", "rppd", "cmim")


def netlisted_kit_devices(text):
    """Kit devices of the own subcircuits, the spiral's inductor2 passed over."""
    lines, subcircuits = views.instance_lines(text)
    return views.netlisted_devices(text, *(views.KIT[kind] for kind in KINDS),
                                   others=subcircuits | {"inductor2"})


def test_every_own_subcircuit_is_placed_once(text):
    lines, subcircuits = views.instance_lines(text)
    placed = Counter(model for _, _, model, _ in lines if model in subcircuits)
    assert set(placed) == subcircuits - {"prim_composed"}
    assert set(placed.values()) == {1}


def test_netlist_carries_drawn_devices(view, text):
    drawn = Counter(views.drawn_devices(view.cell, *KINDS))
    assert drawn == Counter(netlisted_kit_devices(text))
    lines, subcircuits = views.instance_lines(text)
    counts = [params["m"] for name, nets, model, params in lines
              if model not in subcircuits | {"inductor2"}]
    assert counts and set(counts) == {"1"}
    kinds = Counter()
    for (model, *_), count in drawn.items():
        kinds[model] += count
    assert kinds == {"sg13_lv_nmos": 4 + 6 + 19 + 15, "rppd": 3, "cap_cmim": 4}


def test_no_own_subcircuit_has_m(text):
    assert views.own_lines_with_m(text) == []


def test_spiral_sits_between_the_supply_and_the_filtered_supply(text):
    lines, _ = views.instance_lines(text)
    spirals = [(nets, params) for _, nets, model, params in lines if model == "inductor2"]
    assert len(spirals) == 1
    nets, params = spirals[0]
    assert nets == ["VDD", "VDDF", "VSS"]
    assert params["nr_r"] == str(RECORD.spiral.turns)


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("composed")
    build.build_cell(cells.registry()["prim_composed"], folder)
    spiral_model.write_model(folder / "inductor2.lib")
    return folder


def test_extraction_puts_the_spiral_back_in_sense(built):
    target = extract.extract_cell("prim_composed", built, built / "extracted")
    subckt = extract.read_spice(target.read_text(), str(target))["prim_composed"]
    spirals = [element for element in subckt.elements if element.model == "inductor2"]
    assert len(spirals) == 1
    assert spirals[0].nodes == ["VDD", "VDDF", "VSS"]
    models = Counter(element.model for element in subckt.elements)
    assert models["rppd"] == 3 and models["cap_cmim"] == 4
    assert models["sg13_lv_nmos"] > 0


# ----------------------------------------------------------------------
# Extracted against schematic at one operating point
# ----------------------------------------------------------------------

BENCH = """composed operating point
vsupply vdd   0     1.2
vinp    inp   0     0.8
vinn    inn   0     0.8
voutp   outp  0     1.2
voutn   outn  0     1.2
vsource source 0    1.2
vfeed   source feed 0
idref   feed  idref 20u
vdac    idac  0     0.6
vcode   code  0     1.2
xdut    vdd 0 inp inn outp outn idref idac code code code code prim_composed
.control
op
let supply_ua = -i(vsupply) * 1e6
let tail_ua   = -(i(voutp) + i(voutn)) * 1e6
print supply_ua tail_ua
.endc
.end
"""


def operating_point(folder, netlist_path, model):
    kit = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    cells_text = "\n".join([
        f".lib {kit}/cornerRES.lib res_typ",
        f".lib {kit}/cornerCAP.lib cap_typ",
        f".include {model}",
        f".include {netlist_path}",
    ])
    return views.run_deck(folder, BENCH, cells_text)


def test_reference_current_by_hand(built):
    model = built / "inductor2.lib"
    deck = BENCH.replace("print supply_ua tail_ua", "print supply_ua tail_ua\nlet iref_v = v(xdut.iref)\nprint iref_v")
    kit = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    cells_text = "\n".join([f".lib {kit}/cornerRES.lib res_typ", f".lib {kit}/cornerCAP.lib cap_typ",
                            f".include {model}",
                            f".include {built / 'netlist' / 'prim_composed.spice'}"])
    figures = views.run_deck(built / "op_hand", deck, cells_text)
    resistance = rppd.hand_resistance(RECORD.resistor, rppd.model_parameters())
    hand = (1.2 - figures["iref_v"]) / resistance * 1e6
    assert figures["supply_ua"] == pytest.approx(hand, rel=5e-3, abs=0)


def test_extracted_operating_point_matches_the_schematic(built):
    target = extract.extract_cell("prim_composed", built, built / "extracted")
    model = built / "inductor2.lib"
    schematic = operating_point(built / "op_schematic", built / "netlist" / "prim_composed.spice", model)
    extracted = operating_point(built / "op_extracted", target, model)
    for name in ("supply_ua", "tail_ua"):
        assert extracted[name] == pytest.approx(schematic[name], rel=1e-3, abs=0)


@pytest.mark.xfail(strict=True, reason="miss: with the spiral's substrate branch in the "
                   "extracted netlist, the floating rppd bodies move the supply current "
                   "by 0.30 %, not the 1 % this case holds; ngspice's fallback start "
                   "after its failed DC solve depends on every capacitor")
def test_floating_resistor_bodies_left_in_move_the_operating_point(built, monkeypatch):
    monkeypatch.setattr(extract.elements, "eliminate_floating", lambda elements, keep: elements)
    target = extract.extract_cell("prim_composed", built, built / "floating")
    model = built / "inductor2.lib"
    schematic = operating_point(built / "op_schematic_2", built / "netlist" / "prim_composed.spice", model)
    floating = operating_point(built / "op_floating", target, model)
    assert abs(floating["supply_ua"] / schematic["supply_ua"] - 1) > 0.01
