# ======================================================================
# write_rule_cases.py    Writes the GDS cases of the own rule script
# ======================================================================

import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from areprim import tech  # noqa: E402
from areprim.draw import pcells, shapes  # noqa: E402
from areprim.primitives import spiral  # noqa: E402

OUT       = Path(__file__).resolve().parent / "generated" / "rules"
ORIGIN    = "tests/cases/write_rule_cases.py"
KIT_FILE  = "kit_cases.gds"
SLOT      = 500.0     # um between case centres in the kit's file
COLUMNS   = 10
SEED      = 7

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

def step():
    return tech.grid()


def lines(cell, metal, left, right, space, left_run, right_run, offset=0.0):
    """Two upright lines, the right one starting offset um above the left."""
    shapes.box(cell, metal, 0, 0, left, left_run)
    x = left + space
    shapes.box(cell, metal, x, offset, x + right, offset + right_run)


def bare_tie(cell, x1, y1, x2, y2):
    """p+ Activ in pSD with no contact, which ties nothing."""
    shapes.box(cell, "Activ.drawing", x1, y1, x2, y2)
    shapes.box(cell, "pSD.drawing", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def tie(cell, x1, y1, x2, y2):
    """p+ Activ in pSD with a contact under Metal1, a substrate tie unless a
    well or block covers it."""
    bare_tie(cell, x1, y1, x2, y2)
    size = tech.rule("Cnt_a")
    x, y = (x1 + x2 - size) / 2, (y1 + y2 - size) / 2
    shapes.box(cell, "Cont.drawing", x, y, x + size, y + size)
    shapes.box(cell, "Metal1.drawing", x1, y1, x2, y2)


def nplus(cell, x1, y1, x2, y2):
    shapes.box(cell, "Activ.drawing", x1, y1, x2, y2)


# ----------------------------------------------------------------------
# Wide-metal spacing cases
# ----------------------------------------------------------------------

# Case prefix, metal, rule keys of space, width and run, and the width of
# a line that is not wide.
FAMILIES = [
    ("m1_e",   "Metal1.drawing",    "M1_e",   "M1_e_w",   "M1_e_cr",   0.2),
    ("m1_f",   "Metal1.drawing",    "M1_f",   "M1_f_w",   "M1_f_cr",   1.0),
    ("m2_e",   "Metal2.drawing",    "Mn_e",   "Mn_e_w",   "Mn_e_cr",   0.2),
    ("m2_f",   "Metal2.drawing",    "Mn_f",   "Mn_f_w",   "Mn_f_cr",   1.0),
    ("m3_e",   "Metal3.drawing",    "Mn_e",   "Mn_e_w",   "Mn_e_cr",   0.2),
    ("m3_f",   "Metal3.drawing",    "Mn_f",   "Mn_f_w",   "Mn_f_cr",   1.0),
    ("m4_e",   "Metal4.drawing",    "Mn_e",   "Mn_e_w",   "Mn_e_cr",   0.2),
    ("m4_f",   "Metal4.drawing",    "Mn_f",   "Mn_f_w",   "Mn_f_cr",   1.0),
    ("m5_e",   "Metal5.drawing",    "Mn_e",   "Mn_e_w",   "Mn_e_cr",   0.2),
    ("m5_f",   "Metal5.drawing",    "Mn_f",   "Mn_f_w",   "Mn_f_cr",   1.0),
    ("tm2_br", "TopMetal2.drawing", "TM2_bR", "TM2_bR_w", "TM2_bR_cr", 2.0),
]

FULL_FAMILIES = {"m1_e", "m1_f", "m2_e", "m2_f", "tm2_br"}


def spacing_cases(prefix, metal, space_key, width_key, run_key, narrow):
    space = tech.rule(space_key)
    width = tech.rule(width_key)
    run   = tech.rule(run_key)
    wide  = 2 * width
    long  = 2 * run
    close = space - step()

    cases = {
        "inside": lambda c: lines(c, metal, wide, narrow, space, long + run, long, run / 2),
        "past":   lambda c: lines(c, metal, wide, narrow, close, long + run, long, run / 2),
    }
    if prefix in FULL_FAMILIES:
        cases.update({
            "width_at":          lambda c: lines(c, metal, width, width, close, long, long),
            "width_above_left":  lambda c: lines(c, metal, width + step(), width, close,
                                                 long, long),
            "width_above_right": lambda c: lines(c, metal, width, width + step(), close,
                                                 long, long),
            "run_at":            lambda c: lines(c, metal, wide, narrow, close,
                                                 long + run, run, run),
            "run_above":         lambda c: lines(c, metal, wide, narrow, close,
                                                 long + run, run + step(), run),
            "both_wide":         lambda c: lines(c, metal, wide, wide, close, long, long),
        })
    return {f"{prefix}_{name}": draw for name, draw in cases.items()}


def through_narrow_line(cell):
    """A wide line and a long line closer than M1.f through a short narrow line."""
    metal = "Metal1.drawing"
    wide  = 2 * tech.rule("M1_f_w")
    run   = 2 * tech.rule("M1_f_cr")
    x = wide + tech.rule("M1_e")
    shapes.box(cell, metal, 0, 0, wide, run)
    shapes.box(cell, metal, x, 0, x + 0.16, run / 4)
    x = x + 0.16 + tech.rule("M1_b")
    shapes.box(cell, metal, x, 0, x + 0.2, run)


def stepped_line(closer_low):
    """A narrow line whose lower or upper half is one grid step closer."""
    def draw(cell):
        metal = "Metal1.drawing"
        wide  = 2 * tech.rule("M1_e_w")
        half  = 1.5
        close = tech.rule("M1_e") - step()
        shapes.box(cell, metal, 0, 0, wide, 2 * half)
        for k, space in enumerate((close - step(), close)
                                  if closer_low else (close, close - step())):
            x = wide + space
            shapes.box(cell, metal, x, k * half, x + 0.2, (k + 1) * half)
    return draw


def jogged_line(cell):
    """A narrow line closer than M1.e over 3 um, in three 1 um jogs."""
    metal = "Metal1.drawing"
    wide  = 2 * tech.rule("M1_e_w")
    run   = tech.rule("M1_e_cr")
    close = tech.rule("M1_e") - step()
    shapes.box(cell, metal, 0, 0, wide, 5 * run)
    for k, space in enumerate((close, close - step(), close)):
        x = wide + space
        shapes.box(cell, metal, x, (k + 1) * run, x + 0.2, (k + 2) * run)


# ----------------------------------------------------------------------
# TopMetal2 lines and spirals with and without the IND marker
# ----------------------------------------------------------------------

def spiral_lines(cell, marked):
    """Three 10 um TopMetal2 lines, 2 um and 3 um apart, 100 um long."""
    x = 0.0
    for space in (2.0, 3.0, None):
        shapes.box(cell, "TopMetal2.drawing", x, 0, x + 10.0, 100.0)
        x += 10.0 + (space or 0.0)
    if marked:
        shapes.box(cell, "IND.drawing", -10.0, -10.0, x + 10.0, 110.0)


def wide_and_narrow(cell, marked):
    """A 10 um line beside a 2 um line 3 um away, over 100 um."""
    lines(cell, "TopMetal2.drawing", 10.0, 2.0, 3.0, 100.0, 100.0)
    if marked:
        shapes.box(cell, "IND.drawing", -10.0, -10.0, 25.0, 110.0)


SPIRAL = spiral.SpiralRecord(w=10.0, s=2.0, d=150.0, turns=3)


def real_spiral(cell, marked):
    """The spiral primitive's shapes, flat, with or without its IND marker."""
    scratch = pcells.new_layout()
    source = spiral.layout_cell(scratch, SPIRAL)
    marker = scratch.find_layer(*tech.layer("IND.drawing"))
    layout = cell.layout()
    for index in scratch.layer_indexes():
        if index == marker and not marked:
            continue
        region = db.Region(source.begin_shapes_rec(index))
        if not region.is_empty():
            cell.shapes(layout.layer(scratch.get_info(index))).insert(region)


# ----------------------------------------------------------------------
# LU.b cases
# ----------------------------------------------------------------------

def latchup_cases():
    limit = tech.rule("LU_b")
    past  = 0.03
    far   = limit + 10.0

    def beside(x1, x2):
        return lambda c: (tie(c, 0, 0, 2, 2), nplus(c, 2 + x1, 0, 2 + x2, 2))

    def two_ties(near_left, gap):
        """N+ 1 um long with a tie gap um away on one side, far on the other."""
        def draw(c):
            nplus(c, 0, 0, 1, 2)
            near, other = (-gap, 1 + far) if near_left else (1 + gap, -far)
            for x in (near, other):
                tie(c, x - 2 if x < 0 else x, 0, x if x < 0 else x + 2, 2)
        return draw

    def tie_in_nwell(c):
        tie(c, 0, 0, 2, 2)
        shapes.box(c, "NWell.drawing", -1, -1, 3, 3)
        nplus(c, 10, 0, 12, 2)

    def tie_under_block(c):
        tie(c, 0, 0, 2, 2)
        shapes.box(c, "PWell.block", -1, -1, 3, 3)
        nplus(c, 10, 0, 12, 2)

    def nplus_in_nwell(c):
        nplus(c, 0, 0, 2, 2)
        shapes.box(c, "NWell.drawing", -1, -1, 3, 3)

    def strip(c):
        tie(c, 0, 0, 2, 2)
        nplus(c, 3, 0.5, 3 + 2 * limit, 1.5)

    def off_axis(c):
        # The nearest corner lies 21 um from the tie's corner at 22.5 degrees.
        tie(c, 0, 0, 2, 2)
        nplus(c, 2 + 19.4, 2 + 8.04, 2 + 20.4, 2 + 9.04)

    return {
        "lu_b_inside":          beside(limit - 2, limit),
        "lu_b_past":            beside(limit + past, limit + 2),
        "lu_b_part_past":       beside(limit - 2, limit + past),
        "lu_b_strip":           strip,
        "lu_b_off_axis":        off_axis,
        "lu_b_no_tie":          lambda c: nplus(c, 0, 0, 2, 2),
        "lu_b_bare_tie":        lambda c: (bare_tie(c, 0, 0, 2, 2), nplus(c, 15, 0, 17, 2)),
        "lu_b_tie_in_nwell":    tie_in_nwell,
        "lu_b_tie_under_block": tie_under_block,
        "lu_b_nplus_in_nwell":  nplus_in_nwell,
        "lu_b_near_left":       two_ties(True, limit - 1),
        "lu_b_near_right":      two_ties(False, limit - 1),
        "lu_b_past_left":       two_ties(True, limit + past),
        "lu_b_past_right":      two_ties(False, limit + past),
    }


# ----------------------------------------------------------------------
# Case table
# ----------------------------------------------------------------------

def cases():
    """Every case that the rule script must read, by name."""
    found = {}
    found.update(latchup_cases())
    for family in FAMILIES:
        found.update(spacing_cases(*family))
    found.update({
        "m1_e_step_low":        stepped_line(True),
        "m1_e_step_high":       stepped_line(False),
        "m1_e_jogged":          jogged_line,
        "m1_f_through_narrow":  through_narrow_line,
        "tm2_lines_marked":     lambda c: spiral_lines(c, True),
        "tm2_lines_unmarked":   lambda c: spiral_lines(c, False),
        "tm2_narrow_marked":    lambda c: wide_and_narrow(c, True),
        "tm2_narrow_unmarked":  lambda c: wide_and_narrow(c, False),
        "tm2_spiral_marked":    lambda c: real_spiral(c, True),
        "tm2_spiral_unmarked":  lambda c: real_spiral(c, False),
    })
    return found


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.gds2_libname = ORIGIN
    layout.write(str(path), options)


def write_case(name, draw):
    layout = pcells.new_layout()
    draw(layout.create_cell(name))
    write(layout, OUT / f"{name}.gds")


def write_kit_file(table):
    """All cases in one top cell, one slot each, for one run of the kit's deck."""
    layout = pcells.new_layout()
    top = layout.create_cell("kit_cases")
    for k, (name, draw) in enumerate(table.items()):
        cell = layout.create_cell(name)
        draw(cell)
        centre = cell.bbox().center()
        x = round((k % COLUMNS) * SLOT / tech.DBU) - centre.x
        y = round((k // COLUMNS) * SLOT / tech.DBU) - centre.y
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))
    write(layout, OUT / KIT_FILE)


# ----------------------------------------------------------------------
# Unreadable and unusual files
# ----------------------------------------------------------------------

def write_input_cases():
    layout = pcells.new_layout()
    layout.create_cell("empty_top")
    write(layout, OUT / "empty_top.gds")

    layout = pcells.new_layout()
    for name in ("first_top", "second_top"):
        shapes.box(layout.create_cell(name), "Metal1.drawing", 0, 0, 1, 1)
    write(layout, OUT / "two_tops.gds")

    write(pcells.new_layout(), OUT / "no_top.gds")

    whole = (OUT / "m1_e_inside.gds").read_bytes()
    (OUT / "truncated.gds").write_bytes(whole[: len(whole) // 2])

    noise = random.Random(SEED)
    (OUT / "garbled.gds").write_bytes(bytes(noise.randrange(256) for _ in range(2048)))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    table = cases()
    for name, draw in table.items():
        write_case(name, draw)
    write_kit_file(table)
    write_input_cases()
    print(f"wrote {len(table)} cases, {KIT_FILE} and 5 input cases to {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
