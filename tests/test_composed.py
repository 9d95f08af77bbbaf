# ======================================================================
# test_composed.py       Composed cell of every primitive
# ======================================================================

import dataclasses
from collections import Counter

import pytest

from areprim import build, cells, extract, netlist
from areprim.primitives import composed, nwell_ring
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

KIT_MODELS = {"nmos": "sg13_lv_nmos", "rppd": "rppd", "cmim": "cap_cmim"}


def drawn_kit_devices(cell):
    """(model, w, l, ng) of every kit PCell placed under a cell."""
    found = []

    def walk(parent):
        for inst in parent.each_inst():
            count = inst.cell_inst.size()
            if inst.is_pcell():
                name = inst.pcell_declaration().name()
                params = inst.pcell_parameters_by_name()
                fingers = int(params.get("ng", 1)) if name == "nmos" else 1
                key = (KIT_MODELS[name], round(views.metres(params["w"]), 12),
                       round(views.metres(params["l"]), 12), fingers)
                found.extend([key] * count)
            else:
                for _ in range(count):
                    walk(inst.cell)

    walk(cell)
    return found


def netlisted_kit_devices(text):
    lines, subcircuits = views.instance_lines(text)
    found = []
    for name, nets, model, params in lines:
        if model in subcircuits or model == "inductor2":
            continue
        if params.get("m", "1") != "1":
            raise ValueError(f"{name}: kit device with m = {params['m']}")
        fingers = int(params.get("ng", 1))
        found.append((model, round(views.metres(params["w"]), 12),
                      round(views.metres(params["l"]), 12), fingers))
    return found


def test_every_own_subcircuit_is_placed_once(text):
    lines, subcircuits = views.instance_lines(text)
    placed = Counter(model for _, _, model, _ in lines if model in subcircuits)
    assert set(placed) == subcircuits - {"prim_composed"}
    assert set(placed.values()) == {1}


def test_netlist_carries_drawn_devices(view, text):
    drawn = Counter(drawn_kit_devices(view.cell))
    assert drawn == Counter(netlisted_kit_devices(text))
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

def test_extraction_puts_the_spiral_back_in_sense(tmp_path):
    build.build_cell(cells.registry()["prim_composed"], tmp_path)
    target = extract.extract_cell("prim_composed", tmp_path, tmp_path / "extracted")
    subckt = extract.read_spice(target.read_text(), str(target))["prim_composed"]
    spirals = [element for element in subckt.elements if element.model == "inductor2"]
    assert len(spirals) == 1
    assert spirals[0].nodes == ["VDD", "VDDF", "VSS"]
    models = Counter(element.model for element in subckt.elements)
    assert models["rppd"] == 3 and models["cap_cmim"] == 4
    assert models["sg13_lv_nmos"] > 0
