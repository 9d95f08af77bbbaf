# ======================================================================
# test_views.py          Readers of both views on small cases
# ======================================================================

import klayout.db as db
import pytest

from areprim import tech
from areprim.draw import pcells, shapes
import views

# ----------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("'2.5u'", 2.5e-6),
    ("0.13u",  0.13e-6),
    ("10n",    10e-9),
    ("3e-6",   3e-6),
    ("1m",     1e-3),
    (" 7 ",    7.0),
])
def test_length_is_read(text, value):
    assert views.metres(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "u", "ten", "2.5p", "2.5U", "1e", "1..2u", "2.5 u"])
def test_unreadable_length_fails(text):
    with pytest.raises(ValueError):
        views.metres(text)


# ----------------------------------------------------------------------
# Device lines of a netlist
# ----------------------------------------------------------------------

LINES = {
    "sg13_lv_nmos": "xm0 d g s b sg13_lv_nmos w='1u' l='1u' ng='1' m='1'",
    "sg13_lv_pmos": "xm0 d g s b sg13_lv_pmos w='1u' l='1u' ng='1' m='1'",
    "rppd":         "xr0 a b vss rppd w='1u' l='5u' b='0' m='1'",
    "cap_cmim":     "xc0 p n cap_cmim w='10u' l='10u' m='1'",
}
KEYS = {
    "sg13_lv_nmos": ("sg13_lv_nmos", 1e-6, 1e-6, 1),
    "sg13_lv_pmos": ("sg13_lv_pmos", 1e-6, 1e-6, 1),
    "rppd":         ("rppd", 1e-6, 5e-6, 0),
    "cap_cmim":     ("cap_cmim", 10e-6, 10e-6),
}
MISSING = [(model, name) for model in LINES for name in views.SIZES[model] + ("m",)]
MISSING_IDS = [f"{model}-{name}" for model, name in MISSING]


def without(line, name):
    """A device line with one parameter left out."""
    words = [word for word in line.split() if not word.startswith(f"{name}=")]
    shorter = " ".join(words)
    (_, _, _, params), = views.instance_lines(shorter)[0]
    assert name not in params
    return shorter + "\n"


@pytest.mark.parametrize("model", sorted(LINES))
def test_full_device_line_is_read(model):
    assert views.netlisted_devices(LINES[model] + "\n", model) == [KEYS[model]]


def test_continued_device_line_is_read():
    text = "xm0\n+ d g s b\n+ sg13_lv_nmos\n+ w='1u' l='1u' ng='1' m='1'\n"
    assert views.netlisted_devices(text, "sg13_lv_nmos") == [KEYS["sg13_lv_nmos"]]


@pytest.mark.parametrize("model, name", MISSING, ids=MISSING_IDS)
def test_netlist_reader_refuses_line_without(model, name):
    with pytest.raises(ValueError, match=f"without {name}$"):
        views.netlisted_devices(without(LINES[model], name), model)


@pytest.mark.parametrize("sound, garbled", [
    ("w='1u'", "w='1x'"),
    ("l='1u'", "l='one'"),
    ("ng='1'", "ng='1.5'"),
    ("m='1'",  "m='two'"),
    ("m='1'",  "m='0'"),
])
def test_garbled_device_parameter_fails(sound, garbled):
    line = LINES["sg13_lv_nmos"].replace(sound, garbled)
    with pytest.raises(ValueError):
        views.netlisted_devices(line + "\n", "sg13_lv_nmos")


def test_sizes_of_an_unknown_model_fail():
    with pytest.raises(ValueError, match="no sizes known"):
        views.device_size("nokit_nmos", {"w": "1u", "l": "1u", "ng": "1"})


def test_device_line_counts_m_times():
    line = LINES["rppd"].replace("m='1'", "m='3'")
    assert views.netlisted_devices(line + "\n", "rppd") == [KEYS["rppd"]] * 3


def test_device_of_another_model_fails():
    with pytest.raises(ValueError, match="is not sg13_lv_nmos"):
        views.netlisted_devices(LINES["sg13_lv_pmos"] + "\n", "sg13_lv_nmos")


def test_model_among_others_is_passed_over():
    text = LINES["cap_cmim"] + "\nxl1 a b vss inductor2 w='9u' s='2.5u'\n"
    found = views.netlisted_devices(text, "cap_cmim", others={"inductor2"})
    assert found == [KEYS["cap_cmim"]]
    with pytest.raises(ValueError, match="inductor2 is not cap_cmim"):
        views.netlisted_devices(text, "cap_cmim")


# ----------------------------------------------------------------------
# Placed PCells
# ----------------------------------------------------------------------

DEVICES = [
    ("nmos", dict(w="2u", l="0.5u", ng="2"), ("sg13_lv_nmos", 2e-6, 0.5e-6, 2)),
    ("pmos", dict(w="1u", l="0.13u", ng="1"), ("sg13_lv_pmos", 1e-6, 0.13e-6, 1)),
    ("rppd", dict(w="1u", l="5u", b="0", NumberOfSegments="1"), ("rppd", 1e-6, 5e-6, 0)),
    ("cmim", dict(w="10u", l="10u"), ("cap_cmim", 10e-6, 10e-6)),
]


def placed(kind, columns=1, **params):
    """A layout and its top cell with a row of one kit PCell."""
    layout = pcells.new_layout()
    top = layout.create_cell("top")
    device = pcells.device(layout, kind, **params)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(), db.Vector(50000, 0),
                                db.Vector(0, 0), columns, 1))
    return layout, top


@pytest.mark.parametrize("kind, params, key", DEVICES, ids=[item[0] for item in DEVICES])
def test_row_of_pcells_is_read_and_measured(kind, params, key):
    layout, top = placed(kind, columns=3, **params)
    assert views.drawn_devices(top, kind) == [key] * 3
    assert views.measured_devices(top, kind) == [key] * 3


def test_pcell_of_another_kind_fails():
    layout, top = placed("nmos", w="2u", l="0.5u", ng="2")
    with pytest.raises(ValueError, match="is a nmos PCell"):
        views.drawn_devices(top, "pmos")


def test_unknown_kind_fails():
    layout, top = placed("nmos", w="2u", l="0.5u", ng="2")
    with pytest.raises(ValueError):
        views.drawn_devices(top, "nokit")
    with pytest.raises(ValueError):
        views.drawn_devices(top)
    with pytest.raises(ValueError):
        views.measured_devices(top, "nokit")


@pytest.mark.parametrize("changes, refused", [
    (dict(NumberOfSegments="2"), True),
    (dict(ps="0.4u"),            True),
    (dict(ps="0.39u"),           False),
])
def test_rppd_that_draws_another_body_fails(changes, refused):
    layout, top = placed("rppd", **{**DEVICES[2][1], **changes})
    if refused:
        with pytest.raises(ValueError):
            views.drawn_devices(top, "rppd")
    else:
        assert views.drawn_devices(top, "rppd") == [DEVICES[2][2]]


# ----------------------------------------------------------------------
# Shapes measured
# ----------------------------------------------------------------------

def plain_cell():
    layout = pcells.new_layout()
    return layout, layout.create_cell("plain")


def test_channels_of_unequal_width_fail():
    layout, cell = plain_cell()
    shapes.box(cell, "Activ.drawing", 0, 0, 1, 1)
    shapes.box(cell, "Activ.drawing", 1, 0, 2, 2)
    for x in (0.4, 1.4):
        shapes.box(cell, "GatPoly.drawing", x, -0.3, x + 0.13, 2.3)
    with pytest.raises(ValueError, match="widths"):
        views.channel_size(cell)


def test_equal_channels_are_measured():
    layout, cell = plain_cell()
    shapes.box(cell, "Activ.drawing", 0, 0, 2, 1)
    for x in (0.4, 1.4):
        shapes.box(cell, "GatPoly.drawing", x, -0.3, x + 0.13, 1.3)
    assert views.channel_size(cell) == (2e-6, 0.13e-6, 2)


def test_cell_without_channel_fails():
    layout, cell = plain_cell()
    shapes.box(cell, "Activ.drawing", 0, 0, 2, 1)
    shapes.box(cell, "GatPoly.drawing", 3, 0, 3.13, 1)
    with pytest.raises(ValueError):
        views.channel_size(cell)


@pytest.mark.parametrize("kind, label", [("rppd", "PolyRes.drawing"), ("cmim", "MIM.drawing")])
def test_body_that_is_not_a_rectangle_fails(kind, label):
    layout, cell = plain_cell()
    shapes.box(cell, label, 0, 0, 4, 1)
    shapes.box(cell, label, 0, 0, 1, 4)
    with pytest.raises(ValueError, match="not a rectangle"):
        views.measured_devices(cell, kind)


# ----------------------------------------------------------------------
# Layers and labels
# ----------------------------------------------------------------------

def test_region_reaches_into_placed_cells():
    layout, cell = plain_cell()
    child = layout.create_cell("child")
    shapes.box(child, "Metal1.drawing", 0, 0, 1, 1)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(), db.Vector(1000, 0),
                                 db.Vector(0, 0), 2, 1))
    found = views.region(cell, "Metal1.drawing")
    assert found.count() == 1
    assert found.bbox() == db.Box(0, 0, 2000, 1000)


def test_region_of_a_missing_layer_fails():
    layout, cell = plain_cell()
    with pytest.raises(ValueError, match="no Metal2.drawing layer"):
        views.region(cell, "Metal2.drawing")


def test_cut_removes_a_box():
    layout, cell = plain_cell()
    shapes.box(cell, "Metal1.drawing", 0, 0, 3, 1)
    views.cut(cell, "Metal1.drawing", (1, -1, 2, 2))
    assert views.region(cell, "Metal1.drawing").count() == 2


def test_cut_on_a_missing_layer_fails():
    layout, cell = plain_cell()
    with pytest.raises(ValueError, match="no Metal1.drawing layer"):
        views.cut(cell, "Metal1.drawing", (0, 0, 1, 1))


def label(cell, metal, name, x, y):
    index = cell.layout().layer(*tech.layer(f"{metal}.text"))
    cell.shapes(index).insert(db.Text(name, db.Trans(db.Vector(x, y))))


def test_label_points_are_read():
    layout, cell = plain_cell()
    label(cell, "Metal1", "A", 1000, 2000)
    label(cell, "Metal2", "B", 3000, 0)
    points = views.label_points(cell, "Metal1", "Metal2")
    assert points == {"A": db.Vector(1000, 2000), "B": db.Vector(3000, 0)}


def test_name_labelled_twice_fails():
    layout, cell = plain_cell()
    label(cell, "Metal1", "A", 1000, 2000)
    label(cell, "Metal2", "A", 1000, 2000)
    assert set(views.label_points(cell, "Metal1")) == {"A"}
    with pytest.raises(ValueError, match="labelled twice"):
        views.label_points(cell, "Metal1", "Metal2")


def test_missing_text_layer_holds_no_labels():
    layout, cell = plain_cell()
    label(cell, "Metal1", "A", 0, 0)
    assert cell.layout().find_layer(*tech.layer("Metal3.text")) is None
    assert set(views.label_points(cell, "Metal1", "Metal3")) == {"A"}


# ----------------------------------------------------------------------
# Nets and centroids
# ----------------------------------------------------------------------

def test_net_is_named_by_its_label():
    layout, cell = plain_cell()
    shapes.box(cell, "Metal1.drawing", 0, 0, 1, 1)
    label(cell, "Metal1", "A", 500, 500)
    nets = views.Nets(cell)
    assert nets.name_at("Metal1", 0.5, 0.5) == "A"
    assert nets.wiring("A")["Metal1"] == pytest.approx(1.0)


def test_point_off_every_net_fails():
    layout, cell = plain_cell()
    shapes.box(cell, "Metal1.drawing", 0, 0, 1, 1)
    label(cell, "Metal1", "A", 500, 500)
    nets = views.Nets(cell)
    with pytest.raises(ValueError, match="no Metal1 net"):
        nets.name_at("Metal1", 1.5, 0.5)
    with pytest.raises(ValueError, match="no net B"):
        nets.net("B")


def device_on(*boxes):
    """A kit device record whose channel is some boxes in dbu."""
    channel = db.Region()
    for box in boxes:
        channel.insert(db.Box(*box))
    return views.KitDevice(size=(), channel=channel, dbu=tech.DBU, gate="G", strips=[])


def test_centroid_weighs_the_channel_area():
    small = device_on((0, 0, 1000, 1000))
    large = device_on((3000, 0, 5000, 1000))
    assert views.centroid([small, large]) == pytest.approx((8.5 / 3, 0.5))
    assert views.centroid([large, small]) == pytest.approx((8.5 / 3, 0.5))
    assert views.centre([small, large]) == pytest.approx((2.5, 0.5))


def test_channel_that_is_not_a_rectangle_fails():
    bent = device_on((0, 0, 4000, 1000), (0, 0, 1000, 4000))
    with pytest.raises(ValueError, match="not a rectangle"):
        bent.moment()


def test_centroid_of_no_channel_fails():
    with pytest.raises(ValueError):
        views.centroid([])
    with pytest.raises(ValueError):
        views.centre([])
