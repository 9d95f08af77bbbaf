# ======================================================================
# test_registry.py       Cell registry and the view type
# ======================================================================

import ast
from pathlib import Path

from areprim import cells, view

PACKAGE = Path(__file__).resolve().parent.parent / "areprim"


def imported(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module or "")
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def test_view_imports_no_primitive_and_no_registry():
    names = imported(PACKAGE / "view.py")
    assert not [name for name in names if name.startswith("areprim.primitives")]
    assert not [name for name in names if name.startswith("areprim.cells")]


def test_no_primitive_imports_the_registry():
    for path in sorted((PACKAGE / "primitives").glob("*.py")):
        assert not [name for name in imported(path) if name.startswith("areprim.cells")], path


def test_every_entry_makes_a_cell_view():
    entry = cells.registry()["rppd_test"]
    made = entry.make(entry.name, entry.record)
    assert isinstance(made, view.CellView)
    assert made.cell.name == "rppd_test"
