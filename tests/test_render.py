# ======================================================================
# test_render.py         Layout pictures and their failures
# ======================================================================

import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from areprim import render, tech

ROOT = Path(__file__).resolve().parents[1]

SHAPES = [
    ("Activ.drawing",   (0.0, 0.5, 4.0, 1.5)),
    ("GatPoly.drawing", (1.6, 0.0, 2.4, 2.0)),
    ("Metal1.drawing",  (0.0, 3.0, 10.0, 5.0)),
    ("Via1.drawing",    (8.0, 3.5, 8.2, 3.7)),
    ("Metal2.drawing",  (7.5, 3.0, 10.0, 10.0)),
    ("MIM.drawing",     (0.0, 6.0, 5.0, 10.0)),
]


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def add_box(layout, cell, label, corners):
    index = layout.layer(*tech.layer(label))
    cell.shapes(index).insert(db.DBox(*corners))


def add_text(layout, cell, label, text):
    index = layout.layer(*tech.layer(label))
    cell.shapes(index).insert(db.DText(text, 1.0, 1.0))


def write_gds(path, *names, shapes=SHAPES, text=True):
    """A GDS of one cell per name, each with the same small drawing."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    for name in names:
        cell = layout.create_cell(name)
        for label, corners in shapes:
            add_box(layout, cell, label, corners)
        if text:
            add_text(layout, cell, "Metal1.text", "VDD")
    layout.write(str(path))
    return path


def chunks(data):
    """Kind and body of every PNG chunk, each CRC checked."""
    found, at = [], 8
    while at < len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        body = data[at + 8:at + 8 + length]
        crc, = struct.unpack(">I", data[at + 8 + length:at + 12 + length])
        assert crc == zlib.crc32(kind + body), kind
        found.append((kind, body))
        at += 12 + length
    return found


def texts(data):
    pairs = [body.split(b"\0", 1) for kind, body in chunks(data) if kind == b"tEXt"]
    return {key.decode("latin-1"): text.decode("latin-1") for key, text in pairs}


def picture_size(data):
    kind, body = chunks(data)[0]
    assert kind == b"IHDR"
    return struct.unpack(">II", body[:8])


def fails(capsys, *arguments):
    assert render.main([str(argument) for argument in arguments]) == 1
    return capsys.readouterr().err


def refused(capsys, *arguments):
    with pytest.raises(SystemExit) as stop:
        render.main([str(argument) for argument in arguments])
    assert stop.value.code == 2
    return capsys.readouterr().err


@pytest.fixture
def gds(tmp_path):
    return write_gds(tmp_path / "sample.gds", "sample")


# ----------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------

def test_picture_of_the_top_cell(gds, tmp_path):
    png = tmp_path / "sample.png"
    assert render.main([str(gds), str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture_size(data) == (render.WIDTH, render.WIDTH)
    assert [kind for kind, _ in chunks(data)[:3]] == [b"IHDR", b"tEXt", b"tEXt"]
    assert texts(data) == {"Software":    "areprim.render",
                           "Description": "Layout of cell sample from sample.gds"}
    assert len(data) < 300_000


def test_picture_shows_the_drawing(gds, tmp_path):
    png = tmp_path / "sample.png"
    assert render.main([str(gds), str(png), "--width", "200"]) == 0
    pixels = lay.PixelBuffer.read_png(str(png))
    assert (pixels.width(), pixels.height()) == (200, 200)
    background = pixels.pixel(0, 0)
    assert background & 0xffffff == render.BACKGROUND & 0xffffff
    drawn = sum(pixels.pixel(x, y) != background
                for x in range(200) for y in range(200))
    assert 0.05 < drawn / 200 ** 2 < 0.95


def test_named_cell_among_two_tops(tmp_path):
    gds = write_gds(tmp_path / "pair.gds", "left", "right")
    png = tmp_path / "right.png"
    assert render.main([str(gds), str(png), "--cell", "right"]) == 0
    assert texts(png.read_bytes())["Description"] == "Layout of cell right from pair.gds"


@pytest.mark.parametrize("width", [render.LEAST_PIXELS, render.MOST_PIXELS])
def test_widths_at_the_limits(gds, tmp_path, width):
    png = tmp_path / "sample.png"
    assert render.main([str(gds), str(png), "--width", str(width)]) == 0
    assert picture_size(png.read_bytes())[0] == width


@pytest.mark.parametrize("corners, width, height", [
    ((0.0, 0.0, 100.0, 1.0), 200, render.LEAST_PIXELS),
    ((0.0, 0.0, 1.0, 100.0), 400, render.MOST_PIXELS),
])
def test_height_held_to_the_limits(tmp_path, corners, width, height):
    gds = write_gds(tmp_path / "strip.gds", "strip", shapes=[("Metal1.drawing", corners)])
    png = tmp_path / "strip.png"
    assert render.main([str(gds), str(png), "--width", str(width)]) == 0
    assert picture_size(png.read_bytes()) == (width, height)


def test_command_writes_a_picture(gds, tmp_path):
    png = tmp_path / "sample.png"
    words = [sys.executable, "-m", "areprim.render", str(gds), str(png), "--width", "300"]
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"rendered {png}: 300 x 300 pixels")


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    png = tmp_path / "absent.png"
    assert "no GDS at" in fails(capsys, tmp_path / "absent.gds", png)
    assert not png.exists()


def test_text_file_fails(tmp_path, capsys):
    gds = tmp_path / "notes.gds"
    gds.write_text("not a layout\n")
    assert "is not a GDS stream" in fails(capsys, gds, tmp_path / "notes.png")


def test_truncated_gds_fails(gds, tmp_path, capsys):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:200])
    assert "can't be read" in fails(capsys, cut, tmp_path / "cut.png")


def test_unknown_cell_fails(gds, tmp_path, capsys):
    error = fails(capsys, gds, tmp_path / "sample.png", "--cell", "other")
    assert "has no cell other" in error


def test_layout_without_cells_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "bare.gds")
    assert "has no top cell" in fails(capsys, gds, tmp_path / "bare.png")


def test_two_top_cells_fail_without_cell(tmp_path, capsys):
    gds = write_gds(tmp_path / "pair.gds", "left", "right")
    error = fails(capsys, gds, tmp_path / "pair.png")
    assert "2 top cells (left, right), so --cell must name one" in error


def test_empty_cell_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "empty.gds", "empty", shapes=[], text=False)
    assert "has no shapes to draw" in fails(capsys, gds, tmp_path / "empty.png")


def test_cell_of_hidden_layers_fails(tmp_path, capsys):
    shapes = [("Metal1.nofill", (0.0, 0.0, 10.0, 10.0)),
              ("PWell.block",   (2.0, 2.0, 8.0, 8.0))]
    gds = write_gds(tmp_path / "hidden.gds", "hidden", shapes=shapes)
    assert "shows nothing" in fails(capsys, gds, tmp_path / "hidden.png")


def test_missing_kit_fails(gds, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert "no process kit" in fails(capsys, gds, tmp_path / "sample.png")


@pytest.mark.parametrize("width", [str(render.LEAST_PIXELS - 1),
                                   str(render.MOST_PIXELS + 1), "wide"])
def test_width_out_of_range_fails(gds, tmp_path, capsys, width):
    error = refused(capsys, gds, tmp_path / "sample.png", "--width", width)
    assert "width must be a whole number of pixels from 100 to 4000" in error


def test_command_fails_with_a_message(tmp_path):
    words = [sys.executable, "-m", "areprim.render", str(tmp_path / "absent.gds"),
             str(tmp_path / "absent.png")]
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("render: no GDS at")
