# ======================================================================
# test_lna_layout.py     Layout view of the LNA core
# ======================================================================

import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from areprim import build, cells, extract, netlist, ngspice, spiral_model
from areprim.blocks import lna, lna_layout
from areprim.blocks.lna_layout import FloorplanError
from areprim.primitives import spiral
from areprim.primitives.cmim_array import ArrayRecord

import views

RECORD = lna.TEST_RECORD
KINDS  = ("nmos", "pmos", "rppd", "cmim")
ROOT   = Path(__file__).parent / "cases" / "generated" / "lna_layout"


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def view():
    return lna_layout.make("lna_core", RECORD)


@pytest.fixture(scope="module")
def text(view):
    return netlist.spice_text(view.schematic, "tests/test_lna_layout.py")


@pytest.fixture(scope="module")
def built():
    build.build_cell(cells.registry()["lna_core"], ROOT)
    spiral_model.write_model(ROOT / "inductor2.lib")
    target = extract.extract_cell("lna_core", ROOT, ROOT / "extracted")
    return ROOT, target


# ----------------------------------------------------------------------
# Devices in both views
# ----------------------------------------------------------------------

def test_registry_builds_the_core_with_its_layout():
    entry = cells.registry()["lna_core"]
    assert entry.record == RECORD
    assert entry.make is lna_layout.make
    assert "lna_core" not in cells.schematics()


def test_netlist_carries_drawn_devices(view, text):
    lines, subcircuits = views.instance_lines(text)
    netlisted = views.netlisted_devices(text, *(views.KIT[kind] for kind in KINDS),
                                        others=subcircuits | {"inductor2"})
    drawn = Counter(views.drawn_devices(view.cell, *KINDS))
    assert drawn == Counter(netlisted)


def test_both_gates_carry_their_protection(view, text):
    lines, _ = views.instance_lines(text)
    nets = {name: wires for name, wires, _, _ in lines}
    assert nets["xprotect_gate"] == ["GATE"] * 3 + ["VSS"]
    assert nets["xprotect_cas"] == ["CASGATE"] * 3 + ["VSS"]
    drawn = [inst for inst in view.cell.each_inst()
             if view.layout.cell(inst.cell_index).name.startswith(
                 ("lna_core_protect_gate", "lna_core_protect_cas"))]
    assert len(drawn) == 2


def test_rows_carry_a_shorted_dummy_at_each_end(text):
    lines, _ = views.instance_lines(text)
    nets = {name: wires for name, wires, _, _ in lines}
    for row, net in (("m1", "SOURCE"), ("m2", "MID")):
        for side in range(2):
            assert nets[f"x{row}_dummy_{side}"] == [net, net, net, "VSS"]


def test_every_port_is_pinned_in_the_top_cell(view):
    found = views.label_points(view.cell, "Metal1", "TopMetal1", "TopMetal2")
    assert set(lna.PORTS) <= set(found)


def test_tank_is_refused():
    record = replace(RECORD, tank=ArrayRecord(w=12.0, l=10.0, columns=1, rows=1))
    with pytest.raises(FloorplanError, match="tank"):
        lna_layout.make("lna_core", record)


# ----------------------------------------------------------------------
# Spirals in the floorplan
# ----------------------------------------------------------------------

def marker_region(record, placement):
    trans = placement.trans
    apothem = spiral.plan(record).marker
    corner = spiral.plan(record).marker_corner
    points = [trans * db.DPoint(x, y) for x, y in spiral.octagon(apothem, corner)]
    return db.DPolygon(points)


def test_spiral_markers_do_not_overlap():
    placements = lna_layout.spiral_placements(RECORD)
    markers = {key: db.Region(marker_region(*value).to_itype(0.001))
               for key, value in placements.items()}
    for first, second in (("lg", "ls"), ("ls", "ld"), ("lg", "ld")):
        assert (markers[first] & markers[second]).is_empty(), (first, second)


def test_gate_and_load_spirals_are_an_outer_diameter_apart():
    placements = lna_layout.spiral_placements(RECORD)
    (gate, gate_place), (load, load_place) = placements["lg"], placements["ld"]
    edge = abs(gate_place.dx - load_place.dx) - gate.outer_diameter / 2 - load.outer_diameter / 2
    assert edge >= max(gate.outer_diameter, load.outer_diameter)


# ----------------------------------------------------------------------
# Extracted spirals against their model
# ----------------------------------------------------------------------

# Each spiral's own elements of the extracted netlist, driven at p with m
# and the substrate grounded, against the schematic's inductor2. The
# tolerance is the one spiral_test holds (tests/test_extract.py).
EXTRACTED_MAGNITUDE = 0.01
EXTRACTED_PHASE     = 0.25          # degrees

ONE_PORT = """* {name} one-port at 2.38 GHz
.include {model}
{elements}
i1 0 p ac 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z_real = real(v(p))
let z_imag = imag(v(p))
echo "z_real = $&z_real"
echo "z_imag = $&z_imag"
.endc
.end
"""


def spiral_elements(subckt, name):
    """The extracted elements of one spiral, its nets renamed p, m and 0."""
    instance = [element for element in subckt.elements if element.name == name]
    assert len(instance) == 1, name
    p, m, sub = instance[0].nodes
    rename = {p: "p", m: "0", sub: "0", f"{name}_bp": "bp", f"{name}_bm": "bm"}
    own = re.compile(rf"^[CR]{re.escape(name)}_(p|m|bp|bm)$")
    lines = []
    for element in subckt.elements:
        if element is instance[0] or own.match(element.name):
            lines.append(extract.element_line(element, rename))
    assert len(lines) == 7, lines
    return "\n".join(lines)


def one_port(folder, model, name, elements):
    deck = ONE_PORT.format(name=name, model=model.resolve(), elements=elements,
                           frequency=spiral_model.FREQUENCY)
    printed = ngspice.run_deck(deck, name, folder, name)
    values = dict(re.findall(r"^(z_real|z_imag) = (\S+)$", printed, re.M))
    assert set(values) == {"z_real", "z_imag"}, printed
    return complex(float(values["z_real"]), float(values["z_imag"]))


@pytest.mark.parametrize("role", ["lg", "ls", "ld"])
def test_extracted_spiral_impedance_matches_the_schematic(built, role):
    root, target = built
    model = root / "inductor2.lib"
    subckt = extract.read_spice(target.read_text(), str(target))["lna_core"]
    extracted = one_port(root / "one_port", model, f"extracted_{role}",
                         spiral_elements(subckt, f"x{role}"))
    record = RECORD.spirals()[role]
    schematic = one_port(root / "one_port", model, f"schematic_{role}",
                         f"x{role} p 0 0 inductor2 {params_text(record)}")
    assert spiral_model.impedance_faults(extracted, schematic, EXTRACTED_MAGNITUDE,
                                         EXTRACTED_PHASE) == []


def params_text(record):
    values = spiral.deck_values(record)
    return (f"w={values['w']}u s={values['s']}u d={values['d']}u "
            f"nr_r={values['nr_r']}")


# ----------------------------------------------------------------------
# Current density of the RF path and the supply
# ----------------------------------------------------------------------

# The row's own current, 6 mA, bounds every line of the supply path
CURRENT_MA = 6.0


def test_leads_carry_the_supply_current():
    from areprim.primitives import rf_row
    for lead in lna_layout.floorplan(RECORD).leads:
        assert rf_row.metal_current(lead.metal, lead.width) >= CURRENT_MA, lead


def test_vdd_line_carries_the_supply_current():
    from areprim.primitives import rf_row
    assert rf_row.metal_current("TopMetal2", lna_layout.SUPPLY) >= CURRENT_MA


def test_leads_are_the_lines_drawn(view):
    plan = lna_layout.floorplan(RECORD)
    leads = {(lead.spiral, lead.port): lead for lead in plan.leads}
    assert set(leads) == {("lg", "p"), ("lg", "m"), ("ls", "p"), ("ld", "m")}
    assert leads[("lg", "m")].metal == "TopMetal1"
    assert leads[("ld", "m")].metal == "TopMetal2"
    for lead in plan.leads:
        assert 0 < lead.length < 250.0
