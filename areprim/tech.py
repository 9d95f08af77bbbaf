# ======================================================================
# tech.py                SG13G2 layers and design rules
# ======================================================================

import json
import os
import re
from functools import lru_cache
from pathlib import Path

# ----------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The process kit or one of its files can't be found or read."""


def kit_root(name=KIT_NAME):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"no process kit {name!r} under {pdk_root}")
    return root


def klayout_dir(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "klayout"


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

@lru_cache(maxsize=None)
def layer_table(name=KIT_NAME):
    """Map 'Metal1.drawing' to (8, 0) from the kit's layer properties."""
    path = klayout_dir(name) / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties missing: {path}")
    text = path.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        label = re.search(r"<name>(.*?)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if label and source:
            table[label.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"no layers read from {path}")
    return table


def layer(label):
    """(layer, datatype) of a kit layer such as 'TopMetal2.drawing'."""
    table = layer_table()
    if label not in table:
        raise KeyError(f"unknown layer {label!r}")
    return table[label]


# ----------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------

@lru_cache(maxsize=None)
def rule_table(name=KIT_NAME):
    """The rule values that the kit's own DRC deck reads."""
    path = (klayout_dir(name) / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")
    if not path.is_file():
        raise KitError(f"DRC rule values missing: {path}")
    return json.loads(path.read_text())["drc_rules"]


def rule(key):
    """A rule value in um, such as rule('M1_b') for Metal1 spacing."""
    table = rule_table()
    if key not in table:
        raise KeyError(f"unknown rule {key!r}")
    return float(table[key])


DBU = 0.001


def grid():
    return rule("grid")


def on_grid(value):
    """Round a length in um to the manufacturing grid."""
    step = grid()
    return round(round(value / step) * step, 6)


# ----------------------------------------------------------------------
# Fill exclusions
# ----------------------------------------------------------------------

def poly_fill_slot():
    """Width in um of the slots cut in a GatPoly fill exclusion over GFil.i.

    A slot holds one row of the kit's 1.4 um GatPoly fillers with the
    filler space GFil.c on each side.
    """
    return on_grid(rule("GFil_size_y") + 2 * rule("GFil_c"))


def poly_fill_tiles(x1, y1, x2, y2):
    """Boxes that tile a box with no piece over GFil.i, slots between them.

    Returns [(x1, y1, x2, y2), ...] in um. A box within GFil.i is its own
    single tile.
    """
    largest = rule("GFil_i")
    slot = poly_fill_slot()

    def spans(low, high):
        count = 1
        while (high - low - (count - 1) * slot) / count > largest + 1e-9:
            count += 1
        size = (high - low - (count - 1) * slot) / count
        edges = []
        for k in range(count):
            start = on_grid(low + k * (size + slot))
            end = high if k == count - 1 else on_grid(start + size)
            edges.append((start, end))
        return edges

    return [(a, b, c, d) for a, c in spans(x1, x2) for b, d in spans(y1, y2)]
