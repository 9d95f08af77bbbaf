# ======================================================================
# rules.py               Latch-up and wide-metal spacing rules on a GDS
# ======================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from areprim import tech

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

GDS_HEADER   = b"\x00\x06\x00\x02"
CIRCLE_SIDES = 720


@dataclass(frozen=True)
class SpacingRule:
    """The metal and the kit's keys of a wide-line spacing rule."""

    name:    str
    metal:   str
    space:   str
    width:   str
    run:     str
    outside: str = ""


def spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1.drawing", "M1_e", "M1_e_w", "M1_e_cr"),
             SpacingRule("M1.f", "Metal1.drawing", "M1_f", "M1_f_w", "M1_f_cr")]
    for level in range(2, 6):
        metal = f"Metal{level}.drawing"
        rules.append(SpacingRule(f"M{level}.e", metal, "Mn_e", "Mn_e_w", "Mn_e_cr"))
        rules.append(SpacingRule(f"M{level}.f", metal, "Mn_f", "Mn_f_w", "Mn_f_cr"))
    rules.append(SpacingRule("TM2.bR", "TopMetal2.drawing", "TM2_bR", "TM2_bR_w",
                             "TM2_bR_cr", outside="IND.drawing"))
    return rules


def rule_names():
    return ["LU.b"] + [rule.name for rule in spacing_rules()]


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

class RuleInputError(RuntimeError):
    """A layout file is missing, unreadable or has no single top cell."""


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    box:  tuple     # x1, y1, x2, y2 in um
    note: str

    def line(self):
        x1, y1, x2, y2 = self.box
        return (f"{self.rule}  {self.cell}  x {x1:.3f} to {x2:.3f}  "
                f"y {y1:.3f} to {y2:.3f} um  {self.note}")


@dataclass(frozen=True)
class Outcome:
    rule:       str
    cell:       str
    measured:   bool
    reason:     str
    violations: tuple

    def line(self):
        if not self.measured:
            return f"{self.cell}  {self.rule:<6}  nothing to measure ({self.reason})"
        count = len(self.violations)
        noun = "violation" if count == 1 else "violations"
        return f"{self.cell}  {self.rule:<6}  {count} {noun}"


# ----------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------

def read_layout(path):
    """The layout of a GDS file and its one top cell, or RuleInputError."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise RuleInputError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: unreadable GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleInputError(f"{path}: {len(tops)} top cells ({names}), "
                             f"exactly one is needed")
    return layout, tops[0]


class Shapes:
    """Flat merged regions of one top cell, in database units."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top    = top

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def um(self, value):
        return value * self.layout.dbu

    def region(self, label):
        number, datatype = tech.layer(label)
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def box_um(self, box):
        return (round(self.um(box.left), 4), round(self.um(box.bottom), 4),
                round(self.um(box.right), 4), round(self.um(box.top), 4))


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------

def _outward(value):
    """Round away from zero, unless within a millionth of an integer."""
    if abs(value - round(value)) < 1e-6:
        return int(round(value))
    return math.ceil(value) if value > 0 else math.floor(value)


def disk(radius):
    """A polygon that encloses a circle of a radius in database units.

    Its sides touch the circle at every 0.5 degrees, starting on the
    axes, so the reach along x and y is exact and is nowhere short.
    """
    corner = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for k in range(CIRCLE_SIDES):
        angle = (k + 0.5) * 2 * math.pi / CIRCLE_SIDES
        points.append(db.Point(_outward(corner * math.cos(angle)),
                               _outward(corner * math.sin(angle))))
    return db.Polygon(points)


def substrate(shapes):
    """N+ Activ and contacted p+ ties in the p-substrate."""
    activ       = shapes.region("Activ.drawing")
    psd         = shapes.region("pSD.drawing")
    nsd_block   = shapes.region("nSD.block")
    nwell       = shapes.region("NWell.drawing")
    pwell_block = shapes.region("PWell.block")
    digisub     = shapes.region("DigiSub.drawing")

    # The kit's deck cuts a 1 nm band inside every DigiSub edge out of the
    # p-well, so an N+ area across that edge is measured in two parts.
    digisub_gap = digisub - digisub.sized(-max(1, shapes.dbu(0.001)))
    chip  = db.Region(shapes.top.bbox())
    pwell = chip - pwell_block - nwell - digisub_gap

    # A p+ island with no contact under Metal1 ties nothing, though the
    # kit's deck counts it.
    contacts = shapes.region("Cont.drawing").inside(shapes.region("Metal1.drawing"))
    nplus = (activ - (psd + nsd_block)) & pwell
    ties  = ((activ & psd) & pwell).merged().interacting(contacts)
    return nplus.merged(), ties


def check_latchup(shapes):
    cell = shapes.top.name
    nplus, ties = substrate(shapes)
    if nplus.is_empty():
        return Outcome("LU.b", cell, False, "no N+ Activ in the p-substrate", ())

    limit = tech.rule("LU_b")
    reach = (ties.minkowski_sum(disk(shapes.dbu(limit))) + ties).merged()
    far = (nplus - reach).merged()

    found = []
    for piece in far.each():
        area = piece.area() * shapes.layout.dbu ** 2
        note = f"{area:.4f} um2 farther than {limit:g} um from a substrate tie"
        found.append(Violation("LU.b", cell, shapes.box_um(piece.bbox()), note))
    return Outcome("LU.b", cell, True, "", tuple(sorted(found, key=_place)))


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------

def wide_lines(shapes, rule, metal):
    """The parts of a metal wider than the rule's width, by opening."""
    source = metal
    if rule.outside:
        source = metal - shapes.region(rule.outside)
    half = shapes.dbu(tech.rule(rule.width) / 2)
    return source.sized(-half).sized(half).merged()


def spacing_pairs(shapes, rule, metal, wide):
    """Edge pairs closer than the space over a run longer than the limit.

    The check runs without shielding. With shielding, KLayout was seen
    to drop a pair when the line on the metal side is itself wide, whose
    own wide edge lies on its metal edge, so two wide lines passed.
    """
    space = shapes.dbu(tech.rule(rule.space))
    least_run = shapes.dbu(tech.rule(rule.run)) + 1
    return metal.separation_check(wide, space, False, db.Region.Euclidian,
                                  None, least_run, None, False)


def check_spacing(shapes, rule):
    cell = shapes.top.name
    metal = shapes.region(rule.metal)
    if metal.is_empty():
        return Outcome(rule.name, cell, False, f"no {rule.metal}", ())

    wide = wide_lines(shapes, rule, metal)
    pairs = list(spacing_pairs(shapes, rule, metal, wide).each())

    # one place per gap
    places = db.Region([pair.polygon(1) for pair in pairs]).merged()
    found = []
    for place in places.each():
        members = [pair for pair in pairs if place.touches(pair.polygon(1))]
        box = db.Box()
        for pair in members:
            box += pair.bbox()
        least = min(pair.distance() for pair in members)
        note = f"space {shapes.um(least):.3f} um"
        found.append(Violation(rule.name, cell, shapes.box_um(box), note))
    return Outcome(rule.name, cell, True, "", tuple(sorted(found, key=_place)))


def _place(violation):
    return violation.box


# ----------------------------------------------------------------------
# File check
# ----------------------------------------------------------------------

def check_layout(layout, top):
    """Every rule on one top cell, as a list of outcomes."""
    shapes = Shapes(layout, top)
    outcomes = [check_latchup(shapes)]
    for rule in spacing_rules():
        outcomes.append(check_spacing(shapes, rule))
    return outcomes


def check_file(path):
    layout, top = read_layout(path)
    return check_layout(layout, top)


def report(path, out):
    """Print one file's outcomes; return its violations, or raise."""
    outcomes = check_file(path)
    print(f"file {path}", file=out)
    total = 0
    for outcome in outcomes:
        print(f"  {outcome.line()}", file=out)
        for violation in outcome.violations:
            print(f"    {violation.line()}", file=out)
        total += len(outcome.violations)
    return total


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(
        prog="python -m areprim.checks.rules",
        description="Measure LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("files", nargs="+", type=Path, help="GDS files")
    args = parser.parse_args(argv)

    violations = 0
    failed = []
    for path in args.files:
        try:
            violations += report(path, out)
        except RuleInputError as error:
            print(f"error: {error}", file=out)
            failed.append(path)
        except Exception as error:  # noqa: BLE001
            print(f"error: {path}: check crashed: {type(error).__name__}: {error}",
                  file=out)
            failed.append(path)

    read = len(args.files) - len(failed)
    summary = f"{read} of {len(args.files)} files read, {violations} violations"
    if failed or violations:
        print(f"RULES FAIL  {summary}", file=out)
        return 1
    print(f"RULES PASS  {summary}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
