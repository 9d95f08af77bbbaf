# ======================================================================
# pcells.py              Loader of the kit's SG13_dev PCells
# ======================================================================

import sys

import klayout.db as db

from areprim import tech

LIBRARY = "SG13_dev"


# ----------------------------------------------------------------------
# Library loading
# ----------------------------------------------------------------------

def library():
    """The SG13_dev library, loaded once into the standalone klayout module.

    The kit's code imports pya, so pya is aliased to klayout.db before the
    kit's package is imported. The kit's code also needs psutil.
    """
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    python_dir = tech.klayout_dir() / "python"
    if not python_dir.is_dir():
        raise tech.KitError(f"PCell sources missing: {python_dir}")
    sys.modules.setdefault("pya", db)
    for extra in (python_dir / "pycell4klayout-api" / "source" / "python",
                  python_dir):
        if str(extra) not in sys.path:
            sys.path.insert(0, str(extra))
    import sg13g2_pycell_lib  # noqa: F401
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise tech.KitError(f"library {LIBRARY} did not register")
    return found


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    return layout


# ----------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------

def device(layout, name, **params):
    """A PCell variant of the kit's device, parameters given as strings."""
    library()
    values = {key: str(value) for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise tech.KitError(f"no PCell {name} in {LIBRARY}")
    if cell.bbox().empty():
        raise tech.KitError(f"PCell {name} drew nothing for {values}")
    return cell
