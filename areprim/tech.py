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
