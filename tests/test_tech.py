# ======================================================================
# test_tech.py           Kit layers, rules and PCell loading
# ======================================================================

import pytest

from areprim import tech
from areprim.draw import pcells, shapes


# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("label, expected", [
    ("Metal1.drawing",    (8, 0)),
    ("TopMetal2.drawing", (134, 0)),
    ("IND.drawing",       (27, 0)),
    ("IND.pin",           (27, 2)),
    ("IND.text",          (27, 25)),
    ("TEXT.drawing",      (63, 0)),
])
def test_layers_from_kit(label, expected):
    assert tech.layer(label) == expected


def test_rules_from_kit_deck():
    assert tech.rule("M1_b") == pytest.approx(0.18)
    assert tech.rule("TM2_bR") == pytest.approx(5.0)
    assert tech.rule("LU_b") == pytest.approx(20.0)
    assert tech.grid() == pytest.approx(0.005)


def test_unknown_layer_and_rule_fail():
    with pytest.raises(KeyError):
        tech.layer("Metal9.drawing")
    with pytest.raises(KeyError):
        tech.rule("M9_a")


def test_wrong_kit_fails():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.layer_table("nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.rule_table("nokit")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError):
        tech.kit_root()


@pytest.mark.parametrize("value, expected", [
    (1.0024, 1.0), (1.0026, 1.005), (-0.0026, -0.005), (0.0, 0.0)])
def test_on_grid(value, expected):
    assert tech.on_grid(value) == pytest.approx(expected)


# ----------------------------------------------------------------------
# PCells and shapes
# ----------------------------------------------------------------------

def test_pcell_loads_and_draws():
    layout = pcells.new_layout()
    cell = pcells.device(layout, "nmos", w="2u", l="0.13u", ng="2")
    assert not cell.bbox().empty()


def test_unknown_pcell_fails():
    layout = pcells.new_layout()
    with pytest.raises(tech.KitError):
        pcells.device(layout, "nokit_device", w="1u")


def test_cut_array_that_fits_nothing_fails():
    layout = pcells.new_layout()
    cell = layout.create_cell("t")
    with pytest.raises(ValueError):
        shapes.cut_array(cell, "Cont.drawing", 0, 0, 0.2, 0.2, 0.16, 0.18, 0.07)


def test_via_stack_draws_every_level():
    layout = pcells.new_layout()
    cell = layout.create_cell("t")
    shapes.via_stack(cell, "Metal1", "TopMetal2", 0, 0, 4, 4)
    for metal in shapes.METALS:
        index = shapes.layer_index(layout, f"{metal}.drawing")
        assert not cell.bbox_per_layer(index).empty()
    for cut, *_ in shapes.VIAS:
        index = shapes.layer_index(layout, f"{cut}.drawing")
        assert not cell.bbox_per_layer(index).empty()


def _cut_grid(cell, label):
    """Columns and rows of a drawn cut array, and its least centre pitch."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(label))
    boxes = [shape.box for shape in cell.shapes(index).each()]
    xs = sorted({box.left for box in boxes})
    ys = sorted({box.bottom for box in boxes})
    steps = [b - a for a, b in zip(xs, xs[1:])] + [b - a for a, b in zip(ys, ys[1:])]
    return len(xs), len(ys), min(steps) * layout.dbu


@pytest.mark.parametrize("side, wide", [
    (1.51, False),     # three cuts each way at the plain space
    (1.52, True),      # a 4 x 4 array at the plain space would break V2.b1
])
def test_via_array_takes_the_wide_space_past_three_rows(side, wide):
    layout = pcells.new_layout()
    cell = layout.create_cell("vias")
    shapes.via_stack(cell, "Metal2", "Metal3", 0, 0, side, side)
    columns, rows, pitch = _cut_grid(cell, "Via2.drawing")
    space = pitch - tech.rule("Vn_a")
    if wide:
        assert space == pytest.approx(tech.rule("Vn_b1"), abs=1e-6)
        assert min(columns, rows) >= 2
    else:
        assert (columns, rows) == (3, 3)
        assert space == pytest.approx(tech.rule("Vn_b"), abs=1e-6)


def test_via_array_one_row_keeps_the_plain_space():
    layout = pcells.new_layout()
    cell = layout.create_cell("vias")
    shapes.via_stack(cell, "Metal1", "Metal2", 0, 0, 0.29, 5.0)
    columns, rows, pitch = _cut_grid(cell, "Via1.drawing")
    assert columns == 1 and rows > 3
    assert pitch - tech.rule("V1_a") == pytest.approx(tech.rule("V1_b"), abs=1e-6)


# ----------------------------------------------------------------------
# GatPoly fill exclusion tiles
# ----------------------------------------------------------------------

def test_poly_fill_slot_holds_one_filler_row():
    assert tech.poly_fill_slot() == pytest.approx(
        tech.rule("GFil_size_y") + 2 * tech.rule("GFil_c"), abs=1e-6)


@pytest.mark.parametrize("size, count", [(400.0, 1), (400.01, 4), (800.0, 4), (803.0, 4),
                                         (803.01, 9)])
def test_poly_fill_tiles_stay_within_the_rule(size, count):
    tiles = tech.poly_fill_tiles(-size / 2, -10.0, size / 2, size - 10.0)
    assert len(tiles) == count
    largest = tech.rule("GFil_i")
    for x1, y1, x2, y2 in tiles:
        assert x2 - x1 <= largest + 1e-9 and y2 - y1 <= largest + 1e-9
    xs = sorted({(x1, x2) for x1, _, x2, _ in tiles})
    assert xs[0][0] == pytest.approx(-size / 2) and xs[-1][1] == pytest.approx(size / 2)
    for (_, end), (start, _) in zip(xs, xs[1:]):
        assert start - end == pytest.approx(tech.poly_fill_slot(), abs=0.006)


def test_poly_fill_tiles_of_a_narrow_tall_box_cut_it_one_way():
    tiles = tech.poly_fill_tiles(0.0, 0.0, 100.0, 500.0)
    assert [(x1, x2) for x1, _, x2, _ in tiles] == [(0.0, 100.0), (0.0, 100.0)]
