# ======================================================================
# magic.py               Magic's wiring capacitance of a cut layout
# ======================================================================

import os
import re
import shutil
import subprocess

from areprim import tech
from areprim.extract.layout import SPIRAL_PINS, spiral_alone
from areprim.extract.spice import ExtractError, read_spice, spice_number

# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------

MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
    drc off
    gds readonly true
    gds read {gds}
    if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
    load {cell}
    select top cell
    extract path {work}
    extract style ngspice()
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p {work} -o {netlist}
}} problem]}} {{ puts "EXTRACT FAILED: $problem" }} else {{ puts "EXTRACT FINISHED" }}
quit -noprompt
"""

MAGIC_TIMEOUT = 900


def magic_program():
    program = os.environ.get("AREPRIM_MAGIC", "magic")
    found = shutil.which(program)
    if found is None:
        raise ExtractError(f"Magic not found ({program})")
    return found


def magic_rcfile():
    path = tech.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise ExtractError(f"Magic start-up file of the kit missing: {path}")
    return path


def run_magic(layout, cell, work):
    """Magic's flat netlist of one cell, with its wiring capacitance."""
    program = magic_program()
    rcfile = magic_rcfile()
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    gds = work / f"{cell}.gds"

    # Read hierarchically, Magic gave the whole diffusion of abutted kit
    # cells to one device and none to the rest, which the kit's model then
    # fills with its own estimate, so a 40-finger row carried about twice
    # its junction area. It is read flat, as the sign-off reads a cell.
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"no cell {cell} in the layout given to Magic")
    top.flatten(-1, True)
    layout.write(str(gds))
    netlist = work / f"{cell}.magic.spice"
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, work=work, netlist=netlist))
    log = work / "magic.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(
                [program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                cwd=work, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic timed out after {MAGIC_TIMEOUT} s on {cell} (log {log})")
    if result.returncode != 0:
        raise ExtractError(f"Magic exited {result.returncode} on {cell} (log {log})")
    finished = log.read_text(errors="replace")
    if "EXTRACT FINISHED" not in finished:
        failed = re.search(r"EXTRACT FAILED: (.*)", finished)
        reason = failed.group(1) if failed else "it stopped before the end of its script"
        raise ExtractError(f"Magic failed on {cell}: {reason} (log {log})")
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no netlist for {cell} (log {log})")
    text = netlist.read_text()
    if not text.startswith("* NGSPICE file created from"):
        raise ExtractError(f"{netlist} is not a netlist from Magic")
    subckts = read_spice(text, str(netlist))
    if cell not in subckts:
        raise ExtractError(f"{netlist} has no subcircuit {cell}")
    return subckts[cell]


def capacitance(elements):
    return sum(spice_number(element.value) for element in elements if element.model == "C")


# ----------------------------------------------------------------------
# Spiral capacitance to substrate
# ----------------------------------------------------------------------

def spiral_capacitance(path, name, work):
    """Capacitance of one spiral to substrate, in farad, by Magic."""
    extracted = run_magic(spiral_alone(path, name), name, work)
    devices = [element for element in extracted.elements if element.model != "C"]
    if devices:
        raise ExtractError(f"spiral {name} holds devices: "
                           f"{', '.join(element.name for element in devices)}")
    nodes = {node for element in extracted.elements for node in element.nodes}
    own = nodes & set(SPIRAL_PINS)
    if len(own) != 1:
        raise ExtractError(f"spiral {name}: LA and LB are not one conductor in Magic "
                           f"(nets {', '.join(sorted(nodes))})")
    for element in extracted.elements:
        if not own & set(element.nodes):
            raise ExtractError(f"spiral {name}: capacitor {element.name} is not on the spiral")
    value = capacitance(extracted.elements)
    if value <= 0:
        raise ExtractError(f"spiral {name}: Magic found no capacitance to substrate")
    return value
