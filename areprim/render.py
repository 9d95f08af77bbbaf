# ======================================================================
# render.py              PNG picture of a layout cell
# ======================================================================

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from areprim import tech

ORIGIN = "areprim.render"


class RenderError(RuntimeError):
    """A layout can't be read or its picture can't be drawn."""


# ----------------------------------------------------------------------
# Picture settings
# ----------------------------------------------------------------------

WIDTH        = 900
LEAST_PIXELS = 100
MOST_PIXELS  = 4000
OVERSAMPLING = 2

# Margin as a share of the cell's longer side
MARGIN = 0.03

# The kit's layer colours are made for a dark canvas. On white, the
# TopMetal1 fill (#ffe6bf) and the IND outline can hardly be seen.
BACKGROUND = 0xff000000

HIDDEN_PURPOSES = (".nofill", ".text")
HIDDEN_LAYERS   = ("PWell.block", "TEXT.drawing")

GDS_HEADER    = b"\x00\x06\x00\x02"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RenderError(f"no GDS at {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RenderError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RenderError(f"{path} can't be read ({str(error).splitlines()[0]})")
    return layout


def pick_cell(layout, path, name=None):
    """The cell named, or else the layout's one top cell."""
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RenderError(f"{path} has no cell {name}")
        return cell
    tops = sorted(cell.name for cell in layout.top_cells())
    if not tops:
        raise RenderError(f"{path} has no top cell")
    if len(tops) > 1:
        raise RenderError(f"{path} has {len(tops)} top cells ({', '.join(tops)}), "
                          f"so --cell must name one")
    return layout.cell(tops[0])


def frame(cell, width):
    """The area drawn, in um, and the picture's height in pixels."""
    box = cell.dbbox()
    if box.empty() or box.area() == 0:
        raise RenderError(f"cell {cell.name} has no shapes to draw")
    margin = MARGIN * max(box.width(), box.height())
    box    = box.enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    return box, min(max(height, LEAST_PIXELS), MOST_PIXELS)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def hidden(name):
    return name.endswith(HIDDEN_PURPOSES) or name in HIDDEN_LAYERS


def layer_properties():
    path = tech.klayout_dir() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RenderError(f"layer properties missing: {path}")
    return path


def open_view(layout, cell):
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND & 0xffffff:06x}")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(layer_properties()), index, True)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        if hidden(properties.name):
            properties.visible = False
            view.set_layer_properties(entry, properties)
        entry.next()
    return view


def draw(layout, cell, width):
    """The cell's picture as a KLayout pixel buffer."""
    box, height = frame(cell, width)
    view   = open_view(layout, cell)
    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, box)
    blank  = lay.PixelBuffer(width, height)
    blank.fill(BACKGROUND)
    if pixels == blank:
        raise RenderError(f"cell {cell.name} shows nothing with its texts and "
                          f"fill exclusions hidden")
    return pixels


# ----------------------------------------------------------------------
# PNG text chunks
# ----------------------------------------------------------------------

def text_chunk(key, text):
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    kind = b"tEXt"
    return (struct.pack(">I", len(body)) + kind + body
            + struct.pack(">I", zlib.crc32(kind + body)))


def with_texts(png, texts):
    """PNG data with tEXt chunks placed right after its header chunk."""
    if png[:8] != PNG_SIGNATURE or png[12:16] != b"IHDR":
        raise RenderError("KLayout returned no PNG data")
    end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    added = b"".join(text_chunk(key, text) for key, text in texts)
    return png[:end] + added + png[end:]


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def render(gds, png, name=None, width=WIDTH):
    """Write the picture of a cell in a GDS, return its pixels and bytes."""
    layout = read_layout(gds)
    cell   = pick_cell(layout, gds, name)
    texts  = [("Software",    ORIGIN),
              ("Description", f"Layout of cell {cell.name} from {Path(gds).name}")]

    # The view takes the layout over and destroys it together with itself,
    # so nothing of the layout is read after drawing.
    pixels = draw(layout, cell, width)
    data   = with_texts(pixels.to_png_data(), texts)
    try:
        Path(png).parent.mkdir(parents=True, exist_ok=True)
        Path(png).write_bytes(data)
    except OSError as error:
        raise RenderError(f"{png} can't be written ({error})")
    return pixels.width(), pixels.height(), len(data)


def pixels_wide(text):
    try:
        width = int(text)
    except ValueError:
        width = None
    if width is None or not LEAST_PIXELS <= width <= MOST_PIXELS:
        raise argparse.ArgumentTypeError(
            f"width must be a whole number of pixels from {LEAST_PIXELS} to "
            f"{MOST_PIXELS}, not {text!r}")
    return width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.render")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the one top cell)")
    parser.add_argument("--width", type=pixels_wide, default=WIDTH,
                        help=f"picture width in pixels (default: {WIDTH})")
    args = parser.parse_args(argv)

    try:
        width, height, size = render(args.gds, args.png, args.cell, args.width)
    except (RenderError, tech.KitError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    print(f"rendered {args.png}: {width} x {height} pixels, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
