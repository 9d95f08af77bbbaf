# ======================================================================
# build.py               Writes every layout, netlist and model
# ======================================================================

import argparse
import sys
from pathlib import Path

from areprim import cells, netlist


def build_cell(entry, out):
    view = entry.make(entry.name, entry.record)
    gds = out / "gds" / f"{entry.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    view.layout.write(str(gds))
    spice = out / "netlist" / f"{entry.name}.spice"
    netlist.write_spice(view.schematic, spice)
    return gds, spice


def build_schematic(entry, out):
    spice = out / "netlist" / f"{entry.name}.spice"
    netlist.write_spice(entry.schematic(entry.record, entry.name), spice)
    return spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m areprim.build")
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    known     = cells.registry()
    netlists  = cells.schematics()
    names     = args.cells or sorted(known) + sorted(netlists)
    unknown   = [name for name in names if name not in known and name not in netlists]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")

    for name in names:
        if name in netlists:
            print(f"built {build_schematic(netlists[name], args.out)}")
            continue
        gds, spice = build_cell(known[name], args.out)
        print(f"built {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
