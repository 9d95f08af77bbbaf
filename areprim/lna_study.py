# ======================================================================
# lna_study.py           Studies of the extracted LNA core
# ======================================================================

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from areprim import sizing, spiral_model
from areprim.spiral_model import mutual
from areprim.spiral_model.geometry import TM1_THICK, TM2_THICK

CONFIG  = Path("signoff/lna.toml")
WORK    = Path("build/lna_study")
CELL    = "lna_core"
DECKS   = ("sp", "noise")


class StudyError(RuntimeError):
    """A study of the extracted core can't run or can't be read."""


# ----------------------------------------------------------------------
# Variants of the configuration
# ----------------------------------------------------------------------

def extracted_path(config=CONFIG, root=Path(".")):
    """Path of the core's extracted netlist that the configuration names."""
    text = (Path(root) / config).read_text()
    found = re.findall(r'^extracted\s*=\s*"([^"]+)"', text, re.M)
    if len(found) != 1:
        raise StudyError(f"{config} must name exactly one extracted netlist")
    return Path(found[0])


def variant_config(name, netlist_text, config=CONFIG, root=Path("."), decks=None,
                   schematic=None):
    """A copy of the configuration whose extracted core is netlist_text.

    decks maps a bench name to the text of a deck that replaces its own, and
    schematic, where given, is the text of the core's schematic netlist.
    """
    root = Path(root)
    folder = WORK / name
    (root / folder).mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{CELL}.spice"
    (root / netlist_path).write_text(netlist_text)
    text = (root / config).read_text()
    extracted = re.compile(r'^(extracted\s*=\s*)"[^"]*"', re.M)
    if len(extracted.findall(text)) != 1:
        raise StudyError(f"{config} must name exactly one extracted netlist")
    text = extracted.sub(lambda match: f'{match.group(1)}"{netlist_path.as_posix()}"', text)
    if schematic is not None:
        library = re.compile(r'^(schematic\s*=\s*)"[^"]*"', re.M)
        if len(library.findall(text)) != 1:
            raise StudyError(f"{config} must hold exactly one schematic path")
        (root / folder / "schematic").mkdir(exist_ok=True)
        (root / folder / "schematic" / f"{CELL}.spice").write_text(schematic)
        text = library.sub(lambda match: f'{match.group(1)}"{folder.as_posix()}'
                                         f'/schematic/{{cell}}.spice"', text)
    for bench, deck in (decks or {}).items():
        deck_path = folder / f"{bench}.sp"
        (root / deck_path).write_text(deck)
        pattern = re.compile(rf'(name\s*=\s*"{bench}"\s*\ndeck\s*=\s*)"[^"]*"')
        if len(pattern.findall(text)) != 1:
            raise StudyError(f"{config} has no bench {bench} to replace")
        text = pattern.sub(lambda match: f'{match.group(1)}"{deck_path.as_posix()}"', text)
    path = folder / f"lna_{name}.toml"
    (root / path).write_text(f"# Written by areprim.lna_study from {config}\n" + text)
    return path


# ----------------------------------------------------------------------
# Edits of the extracted netlist
# ----------------------------------------------------------------------

BRANCH = re.compile(r"^(R\S+_b[pm])(\s+\S+\s+\S+\s+)(\S+)\s*$")


def scaled_branches(text, factor):
    """The netlist with every spiral's substrate-branch resistor times factor."""
    if not factor > 0:
        raise StudyError(f"branch factor {factor!r} is not positive")
    lines, count = [], 0
    for line in text.splitlines():
        match = BRANCH.match(line)
        if match:
            value = spiral_model_number(match.group(3))
            line = f"{match.group(1)}{match.group(2)}{value * factor:.6g}"
            count += 1
        lines.append(line)
    if count == 0:
        raise StudyError("the netlist holds no spiral substrate branch")
    return "\n".join(lines) + "\n"


def spiral_model_number(text):
    from areprim.extract import spice_number
    return spice_number(text)


THICKNESS = {"TopMetal1": TM1_THICK, "TopMetal2": TM2_THICK}


def lead_inductance(lead):
    """Partial self-inductance in H of one straight lead of the floorplan."""
    if lead.metal not in THICKNESS:
        raise StudyError(f"no thickness known for a lead on {lead.metal}")
    return mutual.line_inductance(lead.length, lead.width, THICKNESS[lead.metal])


def with_leads(text, leads):
    """The netlist with each lead's inductance added to its spiral's own.

    A sign-off netlist holds no ideal inductor, so the lead rides on the
    spiral model's parameter lead, in series with its inductance.
    """
    totals = {}
    for lead in leads:
        totals[lead.spiral] = totals.get(lead.spiral, 0.0) + lead_inductance(lead)
    lines = text.splitlines()
    for spiral_name, value in totals.items():
        name = f"x{spiral_name}"
        rows = [number for number, line in enumerate(lines)
                if line.split() and line.split()[0] == name]
        if len(rows) != 1:
            raise StudyError(f"the netlist holds {len(rows)} instances {name}")
        line = lines[rows[0]]
        if "inductor2" not in line.split() or re.search(r"\blead=", line):
            raise StudyError(f"{name} is no inductor2 instance free of a lead")
        lines[rows[0]] = f"{line} lead={value:.6g}"
    return "\n".join(lines) + "\n"


def coupling_lines(placements, instance="xdut"):
    """Mutual inductors between the placed spirals' model inductors.

    Each coefficient is the drawn paths' M over the model's own inductances,
    so that the bench carries the estimated M whatever the model's L.
    """
    names = list(placements)
    lines = []
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            record_a, place_a = placements[first]
            record_b, place_b = placements[second]
            value = mutual.mutual_inductance(record_a, place_a, record_b, place_b)
            own_a = spiral_model.inductance(spiral_model.geometry(record_a))
            own_b = spiral_model.inductance(spiral_model.geometry(record_b))
            factor = value / math.sqrt(own_a * own_b)
            lines.append(f"k{first}{second} l.{instance}.x{first}.l1 "
                         f"l.{instance}.x{second}.l1 {factor:.6g}")
    return lines


def with_coupling(deck, lines):
    """A bench deck with lines added before its control block."""
    marker = re.search(r"^\.control\s*$", deck, re.M)
    if marker is None:
        raise StudyError("the deck has no .control block")
    block = "* Coupling between spirals (areprim.lna_study)\n" + "\n".join(lines) + "\n"
    return deck[:marker.start()] + block + deck[marker.start():]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def worst_lines(label, points):
    """One line of the worst binding figures over a set of points."""
    s21 = sizing.least_gain(points)
    nf = sizing._extreme(points, "nf_db", max)
    s11 = sizing._extreme(points, "s11_db", max)
    mu = sizing._extreme(points, "mu_min", min)
    k = sizing._extreme(points, "k_min", min)
    return [f"  {label}: S21 {s21.figure('s21_db'):.3f} dB ({s21.where}), "
            f"NF {nf.figure('nf_db'):.3f} dB ({nf.where}),",
            f"    S11 {s11.figure('s11_db'):.3f} dB ({s11.where}), "
            f"mu {mu.figure('mu_min'):.5f} ({mu.where}), K {k.figure('k_min'):.3f} "
            f"({k.where})"]


def all_points(config, root):
    corners = sizing.corner_names(Path(root) / sizing.LIMITS)
    return sizing.sweep(corners, sizing.ALL_TEMPS, sizing.ALL_VDDS, DECKS, config, root,
                        schematic=False)


def three_points(config, root, schematic):
    corners = sizing.corner_names(Path(root) / sizing.LIMITS)
    tables = {name: sizing.sweep(corners, [temp], [vdd], DECKS, config, root, schematic)
              for name, (temp, vdd) in sizing.POINTS.items()}
    return sizing.pick_points(tables)


def timed_run(bench, config, root):
    """Seconds of one ngspice run and its post script at tt, 27 C, 1.2 V."""
    sizing.simulate(bench, "tt", [27.0], [1.2], config, root, schematic=False)
    folder = sizing.run_folder(bench, "tt", 27.0, 1.2, config, root)
    # The rerun needs the kit's start-up file beside the deck, and the post
    # script reads the run's folder and conditions as signoff sets them.
    from areprim import ngspice
    ngspice.prepare_folder(folder)
    environ = ngspice.run_environment(SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_TEMP="27",
                                      SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    seconds = 0.0
    for name in ("run.log.cmd", "post.log.cmd"):
        command = folder / name
        if not command.is_file():
            raise StudyError(f"no {command}")
        start = time.monotonic()
        run = subprocess.run(["bash", "-e", "-c", command.read_text()], cwd=root,
                             env=environ, capture_output=True, text=True,
                             timeout=sizing.SIM_TIMEOUT)
        seconds += time.monotonic() - start
        if run.returncode != 0:
            raise StudyError(f"{command} exited {run.returncode}:\n{run.stderr[-1000:]}")
    return seconds


def report(record, config=CONFIG, root=Path(".")):
    """Every study of the extracted core; return the report's lines."""
    from areprim.blocks import lna_layout

    root = Path(root)
    base = (root / extracted_path(config, root)).read_text()
    plan = lna_layout.floorplan(record)
    lines = []

    # three points, schematic and extracted
    lines.append("three points (sp and noise at every corner under each point's conditions)")
    for label, schematic in (("schematic", True), ("extracted", False)):
        for name, point in three_points(config, root, schematic).items():
            lines.append(f"  {label} {name} ({point.where}): "
                         f"S21 {point.figure('s21_db'):.3f} dB, NF {point.figure('nf_db'):.3f} "
                         f"dB, S11 {point.figure('s11_db'):.3f} dB, "
                         f"S22 {point.figure('s22_db'):.3f} dB, "
                         f"idd {point.figure('idd_ma'):.3f} mA")

    # substrate resistivity of the spirals
    least = three_points(config, root, False)["least gain"]
    lines.append(f"NF at the least-gain point ({least.where}) with the substrate branches "
                 f"scaled; {least.figure('nf_db'):.3f} dB as extracted")
    for label, factor in (("third", 1 / 3), ("ring", sizing.RING_SHARE)):
        own = variant_config(f"rho_{label}", scaled_branches(base, factor), config, root)
        found = sizing.simulate("noise", least.corner, [least.temp], [least.vdd], own, root,
                                schematic=False)[0]
        lines.append(f"  branch x {factor:.3g}: NF {found.figure('nf_db'):.3f} dB")

    # substrate ties near the spirals
    from areprim.checks import layout as layout_check
    gds, cell = layout_check.read_layout(root / "build" / "gds" / f"{CELL}.gds")
    distances = layout_check.tie_distances(layout_check.Flat(gds, cell))
    lines.append("least distance from each spiral's outer turn to a p+ tie, left to right")
    lines += [f"  spiral {number}: {value:.2f} um"
              for number, value in enumerate(distances, start=1)]

    # leads and coupling
    lines.append("leads of the floorplan, in series with the spirals")
    for lead in plan.leads:
        lines.append(f"  x{lead.spiral} {lead.port}: {lead.metal} {lead.length:.1f} um by "
                     f"{lead.width:g} um, {lead_inductance(lead) * 1e12:.1f} pH")
    coupling = coupling_lines(lna_layout.spiral_placements(record))
    lines += [f"  {line}" for line in coupling]
    decks = {bench: with_coupling((root / "benches" / f"{bench}.sp").read_text(), coupling)
             for bench in DECKS}
    lines.append("worst of 66 points")
    lines += worst_lines("extracted", all_points(config, root))
    for label, text, edited in (("with leads", with_leads(base, plan.leads), None),
                                ("with coupling", base, decks),
                                ("with both", with_leads(base, plan.leads), decks)):
        own = variant_config(label.replace(" ", "_"), text, config, root, edited)
        lines += worst_lines(label, all_points(own, root))

    # run times at one point
    lines.append("one run at tt, 27 C, 1.2 V on the extracted core, ngspice and post script")
    for bench in ("sp", "noise", "startup"):
        lines.append(f"  {bench}: {timed_run(bench, config, root):.2f} s")
    return lines


# ----------------------------------------------------------------------
# Centre of the extracted core
# ----------------------------------------------------------------------

# Lg and Ld tried on the extracted core, as (Lg w, Lg d, Ld d) in um, every
# other part as the record has it. The first is the hand sizing's.
CANDIDATES = tuple((gate_w, gate_d, load_d)
                   for gate_w, gate_d in ((16.0, 220.0), (16.0, 215.0), (15.0, 210.0),
                                          (14.0, 200.0), (14.0, 190.0))
                   for load_d in (300.0, 290.0, 280.0))


def candidate(record, gate_w, gate_d, load_d):
    from dataclasses import replace
    return replace(record,
                   gate_spiral=replace(record.gate_spiral, w=gate_w, d=gate_d),
                   load_spiral=replace(record.load_spiral, d=load_d))


def built_texts(record, name, root=Path(".")):
    """Build one record's core; return its schematic's and extracted netlist's text."""
    from areprim import build, cells, extract
    from areprim.blocks import lna_layout
    folder = Path(root) / WORK / name / "build"
    _, schematic = build.build_cell(cells.CellEntry(CELL, record, lna_layout.make), folder)
    extracted = extract.extract_cell(CELL, folder, folder / "extracted")
    return schematic.read_text(), extracted.read_text()


def centre_report(record, config=CONFIG, root=Path(".")):
    """Worst binding figures of every candidate's extracted core at 66 points.

    The candidate is chosen by the hand sizing's rule for its centre, with
    the stretch row of S22 met as well: it must hold the least-gain S21 and
    meet S22 at every point, and of its margins to the S11 and NF rows, each
    over the best of any such candidate, the lesser is the greatest.
    """
    root = Path(root)
    lines = ["candidates for Lg and Ld on the extracted core, worst of 66 points"]
    figures = []
    for gate_w, gate_d, load_d in CANDIDATES:
        name = f"lg_w{gate_w:g}_d{gate_d:g}_ld_d{load_d:g}"
        schematic, text = built_texts(candidate(record, gate_w, gate_d, load_d), name, root)
        points = all_points(variant_config(name, text, config, root, schematic=schematic),
                            root)
        s22 = sizing._extreme(points, "s22_db", max)
        label = f"Lg w {gate_w:g} d {gate_d:g}, Ld d {load_d:g}"
        lines += worst_lines(label, points)
        lines.append(f"    S22 {s22.figure('s22_db'):.3f} dB ({s22.where})")
        figures.append((label, s22.figure("s22_db"), sizing.CentreFigures(
            sizing.SOURCE_OHM, sizing._extreme(points, "s11_db", max).figure("s11_db"),
            sizing._extreme(points, "nf_db", max).figure("nf_db"),
            sizing.least_gain(points).figure("s21_db"))))
    lines += choice_lines(figures, root)
    return lines


def choice_lines(figures, root=Path(".")):
    """Each candidate's share and the one chosen, from (label, worst S22, figures)."""
    limits = (sizing.row_limit("s11", "max", root / sizing.LIMITS),
              sizing.row_limit("nf", "max", root / sizing.LIMITS))
    s22_max = sizing.row_limit("s22", "max", root / sizing.LIMITS)
    meeting = [(label, row) for label, s22, row in figures if s22 < s22_max]
    if not meeting:
        raise StudyError(f"no candidate meets S22 of {s22_max:g} dB at every point")
    shares = dict(zip([label for label, _ in meeting],
                      [share for _, share in
                       sizing.centre_shares([row for _, row in meeting], *limits)]))
    lines = []
    for label, _, _ in figures:
        share = shares.get(label)
        lines.append(f"  share {label}: " + ("none" if share is None else f"{share:.3f}"))
    chosen = max((label for label in shares if shares[label] is not None),
                 key=lambda label: shares[label])
    lines.append(f"  chosen {chosen}")
    return lines


def main(argv=None):
    from areprim.blocks import lna
    parser = argparse.ArgumentParser(prog="python -m areprim.lna_study")
    parser.add_argument("--config", default=str(CONFIG), type=Path)
    parser.add_argument("--centre", action="store_true",
                        help="run the candidates for Lg and Ld in place of the studies")
    args = parser.parse_args(argv)
    try:
        if args.centre:
            lines = centre_report(lna.TEST_RECORD, args.config)
        else:
            lines = report(lna.TEST_RECORD, args.config)
    except (StudyError, sizing.SizingError, OSError, ValueError) as error:
        print(f"lna_study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
