# ======================================================================
# ngspice.py             Batch runs of small decks on kit models
# ======================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from areprim import tech


class MeasureError(RuntimeError):
    """ngspice gave no usable figure for a deck."""


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def models_dir():
    return tech.kit_root() / "libs.tech" / "ngspice" / "models"


def start_file():
    path = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise tech.KitError(f"ngspice start-up file missing: {path}")
    return path


def number(text, path):
    """A plain decimal number from a model file, which must hold one."""
    match = re.fullmatch(r"([-+0-9.eE]+)", text.strip())
    if not match:
        raise tech.KitError(f"unreadable number {text!r} in {path}")
    try:
        return float(match.group(1))
    except ValueError:
        raise tech.KitError(f"unreadable number {text!r} in {path}") from None


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def prepare_folder(folder):
    """Copy the kit's start-up file into folder, with one thread added.

    A deck run there that sets no thread count still runs on one core.
    """
    init = start_file()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return folder


def run_environment(**extra):
    """The environment of an ngspice run on the kit, on one thread."""
    return dict(os.environ, PDK_ROOT=str(tech.kit_root().parent), PDK=tech.KIT_NAME,
                OMP_NUM_THREADS="1", **extra)


def run_deck(deck, name, folder, stem, timeout=120):
    """Run deck in batch mode in folder; return what ngspice printed."""
    folder = prepare_folder(folder)
    (folder / f"{stem}.sp").write_text(deck)
    env = run_environment()

    try:
        run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"ngspice ran over {timeout} s") from error

    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error|could not find|unknown", output, re.I):
        raise MeasureError(f"ngspice failed on {name}:\n{output[-2000:]}")
    return run.stdout


def measure(deck, quantity, name, folder, timeout=120):
    """The one positive figure that a deck echoes as 'quantity = value'."""
    printed = run_deck(deck, name, folder, quantity, timeout)
    found = re.findall(rf"^{re.escape(quantity)}\s*=\s*(\S+)\s*$", printed, re.M)
    if len(found) != 1:
        raise MeasureError(f"ngspice printed {len(found)} {quantity} lines")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable {quantity} {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{quantity} {value} is not a positive number")
    return value
