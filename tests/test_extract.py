# ======================================================================
# test_extract.py        Extraction of cells that hold spirals
# ======================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from areprim import extract, netlist, ngspice, spiral_model, tech
from areprim.primitives import spiral

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import standin  # noqa: E402
import write_old_form  # noqa: E402

CASES = Path(__file__).parent / "cases"

ROOT = Path(__file__).parent / "cases" / "generated" / "extract"
OUT  = ROOT / "extracted"


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def cases():
    if ROOT.exists():
        shutil.rmtree(ROOT)
    standin.write_all(ROOT)
    return ROOT


@pytest.fixture(scope="module")
def extracted(cases):
    names = ["standin_one", "standin_two", "standin_plain", "standin_kit", "standin_nested"]
    assert extract.main(["--build", str(cases), "--out", str(OUT)] + names) == 0
    return {name: read(name) for name in names}


def read(name):
    path = OUT / f"{name}.spice"
    return extract.read_spice(path.read_text(), str(path))[name]


def by_name(subckt):
    return {element.name: element for element in subckt.elements}


def inductors(subckt):
    return [element for element in subckt.elements if element.model == "inductor2"]


def nodes_of(subckt):
    return {node for element in subckt.elements for node in element.nodes}


def farad(element):
    return extract.spice_number(element.value)


def standin_branch(**fields):
    """Rsub and Csub per port of the stand-in spiral, from the model's network."""
    g = spiral_model.Geometry(w=10e-6, s=3e-6, d=54e-6, nr_r=2)
    elements = spiral_model.network(g, **fields)
    return elements.rsub, elements.csub


def without_branch(elements):
    """Magic's capacitors, the substrate branches of the spirals left out."""
    return [element for element in elements
            if not (element.name[0] in "CR" and element.name[-3:] in ("_bp", "_bm"))]


def whole_layout(name, cases):
    """Magic on the layout as drawn, spirals in."""
    layout = extract.read_layout(cases / "gds" / f"{name}.gds")
    return extract.run_magic(layout, name, ROOT / "whole" / name)


# ----------------------------------------------------------------------
# Netlists of the stand-ins
# ----------------------------------------------------------------------

def test_one_spiral_between_its_ports(extracted):
    subckt = extracted["standin_one"]
    assert subckt.ports == ["LA", "LB", "VSS"]
    assert nodes_of(subckt) == {"LA", "LB", "VSS", "xxl_bp", "xxl_bm"}
    assert {element.model for element in subckt.elements} == {"C", "R", "inductor2"}
    [coil] = inductors(subckt)
    assert coil.name == "xxl"
    assert coil.nodes == ["LA", "LB", "VSS"]
    params = dict(coil.params)
    assert params["cox"] == "0"
    assert extract.spice_number(params["w"]) == pytest.approx(10e-6, abs=0)
    assert extract.spice_number(params["s"]) == pytest.approx(3e-6, abs=0)
    assert extract.spice_number(params["d"]) == pytest.approx(54e-6, abs=0)
    assert extract.spice_number(params["nr_r"]) == 2


def test_spiral_capacitance_split_at_its_ports(extracted, cases):
    elements = by_name(extracted["standin_one"])
    p, m = elements["Cxxl_p"], elements["Cxxl_m"]
    assert p.nodes == ["LA", "xxl_bp"]
    assert m.nodes == ["LB", "xxl_bm"]
    whole = extract.spiral_capacitance(cases / "gds" / "standin_one.gds", "spiral_x",
                                       ROOT / "spiral_alone")
    assert farad(p) == pytest.approx(whole / 2, rel=1e-5, abs=0)
    assert farad(m) == pytest.approx(whole / 2, rel=1e-5, abs=0)


def test_each_port_carries_its_substrate_branch(extracted):
    elements = by_name(extracted["standin_one"])
    rsub, csub = standin_branch()
    for port in ("p", "m"):
        resistor, capacitor = elements[f"Rxxl_b{port}"], elements[f"Cxxl_b{port}"]
        assert resistor.nodes == [f"xxl_b{port}", "VSS"]
        assert capacitor.nodes == [f"xxl_b{port}", "VSS"]
        assert extract.spice_number(resistor.value) == pytest.approx(rsub, rel=1e-5)
        assert farad(capacitor) == pytest.approx(csub, rel=1e-5, abs=0)


def test_two_spirals_in_series(extracted):
    subckt = extracted["standin_two"]
    assert nodes_of(subckt) == {"LA", "LB", "MID", "VSS",
                                "xxl1_bp", "xxl1_bm", "xxl2_bp", "xxl2_bm"}
    coils = {coil.name: coil.nodes for coil in inductors(subckt)}
    assert coils == {"xxl1": ["LA", "MID", "VSS"], "xxl2": ["LB", "MID", "VSS"]}
    assert all(dict(coil.params)["cox"] == "0" for coil in inductors(subckt))
    elements = by_name(subckt)
    assert elements["Cxxl2_p"].nodes == ["LB", "xxl2_bp"]
    assert elements["Cxxl2_m"].nodes == ["MID", "xxl2_bm"]
    assert elements["Rxxl2_bm"].nodes == ["xxl2_bm", "VSS"]


def test_two_spirals_listed_in_either_order(cases):
    path = cases / "netlist" / "standin_two.spice"
    text = path.read_text()
    first, second = text.index("xxl1"), text.index("xxl2")
    swapped = (text[:first] + text[second:text.index(".ENDS")]
               + text[first:second] + text[text.index(".ENDS"):])
    build = ROOT / "swapped"
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "netlist").mkdir(exist_ok=True)
    shutil.copy(cases / "gds" / "standin_two.gds", build / "gds")
    (build / "netlist" / "standin_two.spice").write_text(swapped)
    assert swapped.index("xxl2") < swapped.index("xxl1")
    assert extract.main(["--build", str(build), "--out", str(build / "extracted"),
                         "standin_two"]) == 0
    path = build / "extracted" / "standin_two.spice"
    subckt = extract.read_spice(path.read_text(), str(path))["standin_two"]
    coils = {coil.name: coil.nodes for coil in inductors(subckt)}
    assert coils == {"xxl1": ["LA", "MID", "VSS"], "xxl2": ["LB", "MID", "VSS"]}


def test_spiral_placed_inside_a_block(extracted):
    assert extracted["standin_nested"].elements == extracted["standin_one"].elements


def test_kit_pcell_as_spiral(extracted):
    [coil] = inductors(extracted["standin_kit"])
    assert coil.nodes == ["LA", "LB", "VSS"]
    assert dict(coil.params)["cox"] == "0"


def test_cell_without_spiral_is_plain_magic(extracted, cases):
    subckt = extracted["standin_plain"]
    assert subckt.ports == ["D", "G", "S", "VSS"]
    assert not inductors(subckt)
    [device] = [element for element in subckt.elements if element.model != "C"]
    assert device.model == "sg13_lv_nmos"
    assert device.nodes == ["D", "G", "S", "VSS"]
    params = dict(device.params)
    assert extract.spice_number(params["w"]) == pytest.approx(2e-6, abs=0)
    assert extract.spice_number(params["l"]) == pytest.approx(0.13e-6, abs=0)
    magic = whole_layout("standin_plain", cases)
    assert extract.capacitance(subckt.elements) == pytest.approx(
        extract.capacitance(magic.elements), rel=1e-6, abs=0)


# ----------------------------------------------------------------------
# Capacitance against Magic and against a hand estimate
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["standin_one", "standin_two", "standin_kit"])
def test_at_least_half_of_magic_on_whole_layout(extracted, cases, name):
    ours = extract.capacitance(extracted[name].elements)
    magic = extract.capacitance(whole_layout(name, cases).elements)
    assert magic > 0
    assert ours >= 0.5 * magic


def tech_value(keyword, layer):
    """A capacitance in aF/um2 or aF/um from the Magic tech file's nominal style."""
    path = tech.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    pattern = re.compile(rf"^\s*{keyword}\s+{layer}\s+metal\d\s+([\d.]+)\s*$")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1)) * 1e-18
    raise AssertionError(f"{keyword} of {layer} not in {path}")


def hand_estimate(cases):
    """Area terms, and fringe on the edges that face no other turn."""
    layout = extract.read_layout(cases / "gds" / "standin_one.gds")
    cell = layout.cell("spiral_x")
    top2 = extract.region_of(layout, cell, [tech.layer("TopMetal2.drawing")])
    top1 = extract.region_of(layout, cell, [tech.layer("TopMetal1.drawing")])
    um2, um = layout.dbu ** 2, layout.dbu
    closing = int(round(standin.SPACE / layout.dbu))
    outline = top2.sized(closing).sized(-closing)
    area = ((top2.area() - (top1 & top2).area()) * um2 * tech_value("defaultareacap", "allm7")
            + top1.area() * um2 * tech_value("defaultareacap", "allm6"))
    fringe = (outline.perimeter() * um * tech_value("defaultperimeter", "allm7")
              + top1.perimeter() * um * tech_value("defaultperimeter", "allm6"))
    return area, area + fringe


def test_spiral_capacitance_against_hand_estimate(cases):
    magic = extract.spiral_capacitance(cases / "gds" / "standin_one.gds", "spiral_x",
                                       ROOT / "spiral_hand")
    area, estimate = hand_estimate(cases)
    assert 15e-15 < area < 25e-15
    assert magic > area
    assert 0.8 < magic / estimate < 1.35


def test_fill_exclusions_hide_the_fringe(cases):
    path = cases / "gds" / "standin_one.gds"
    kept = extract.run_magic(extract.spiral_alone(path, "spiral_x", drop_fill=False),
                             "spiral_x", ROOT / "spiral_fill_kept")
    dropped = extract.spiral_capacitance(path, "spiral_x", ROOT / "spiral_fill_dropped")
    area, _ = hand_estimate(cases)
    assert extract.capacitance(kept.elements) == pytest.approx(area, rel=0.1, abs=0)
    assert dropped > 2 * extract.capacitance(kept.elements)


# ----------------------------------------------------------------------
# The spiral test cell: every shape counted once
# ----------------------------------------------------------------------

SPIRAL_BUILD = ROOT / "spiral_test"


@pytest.fixture(scope="module")
def spiral_test_build(cases):
    view = spiral.make_test_cell("spiral_test", spiral.SPIRAL_TEST)
    gds = SPIRAL_BUILD / "gds" / "spiral_test.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    view.layout.write(str(gds))
    netlist.write_spice(view.schematic, SPIRAL_BUILD / "netlist" / "spiral_test.spice",
                        origin="tests/test_extract.py")
    out = SPIRAL_BUILD / "extracted"
    assert extract.main(["--build", str(SPIRAL_BUILD), "--out", str(out), "spiral_test"]) == 0
    path = out / "spiral_test.spice"
    return gds, extract.read_spice(path.read_text(), str(path))["spiral_test"]


def without_fill_exclusions(gds):
    layout = extract.read_layout(gds)
    for metal in extract.FILL_EXCLUSIONS:
        index = extract.find_layer(layout, tech.layer(f"{metal}.nofill"))
        if index >= 0:
            layout.clear_layer(index)
    return layout


def test_composed_total_equals_magic_on_the_whole_cell(spiral_test_build):
    gds, subckt = spiral_test_build
    whole = extract.run_magic(without_fill_exclusions(gds), "spiral_test",
                              SPIRAL_BUILD / "whole")
    assert extract.capacitance(without_branch(subckt.elements)) == pytest.approx(
        extract.capacitance(whole.elements), rel=0.01, abs=0)


def test_lead_pads_go_to_the_wiring_alone(spiral_test_build):
    gds, _ = spiral_test_build
    name = spiral.SPIRAL_TEST.cell_name
    pad = spiral.SPIRAL_TEST.w * spiral._pad_length(spiral.SPIRAL_TEST) / tech.DBU ** 2

    alone = extract.spiral_alone(gds, name)
    marker = extract.marker_region(alone, alone.cell(name))
    for keys in extract.wired_layers():
        assert (extract.region_of(alone, alone.cell(name), keys) - marker).is_empty()

    wiring, _ = extract.without_spirals(gds, "spiral_test")
    top = wiring.cell("spiral_test")
    metal2 = extract.region_of(wiring, top, extract.conductor_layers("TopMetal2"))
    assert (metal2 & marker).is_empty()
    assert metal2.area() == pytest.approx(2 * pad, rel=1e-9, abs=0)


def test_cell_without_marker_is_no_spiral_alone(cases):
    with pytest.raises(extract.ExtractError, match="no IND.drawing shape"):
        extract.spiral_alone(cases / "gds" / "standin_plain.gds", "standin_plain")


# ----------------------------------------------------------------------
# The extracted spiral keeps the substrate loss
# ----------------------------------------------------------------------

# Magic gives spiral_test 1.9 % more capacitance at each port than the
# model, 0.1 fF inside the marker and 2.9 fF of lead pad straight to VSS,
# which raises |Z| at 2.38 GHz by 0.72 % and turns its phase by -0.06
# degrees. The old form, with no substrate branch, is 46 % and 1.8 degrees
# off.
EXTRACTED_MAGNITUDE = 0.01
EXTRACTED_PHASE     = 0.25          # degrees

ONE_PORT = """* spiral_test one-port at 2.38 GHz
.include {model}
.include {netlist}
i1 0 la ac 1
xdut la 0 0 spiral_test
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let z_real = real(v(la))
let z_imag = imag(v(la))
echo "z_real = $&z_real"
echo "z_imag = $&z_imag"
.endc
.end
"""


@pytest.fixture(scope="module")
def spiral_model_file():
    return spiral_model.write_model(ROOT / "spiral_model" / "inductor2.lib")


def one_port(netlist_path, model, stem):
    """Impedance into LA with LB and VSS grounded, as the schematic is driven."""
    deck = ONE_PORT.format(model=model.resolve(), netlist=Path(netlist_path).resolve(),
                           frequency=spiral_model.FREQUENCY)
    printed = ngspice.run_deck(deck, stem, ROOT / "one_port", stem)
    values = dict(re.findall(r"^(z_real|z_imag) = (\S+)$", printed, re.M))
    assert set(values) == {"z_real", "z_imag"}, printed
    return complex(float(values["z_real"]), float(values["z_imag"]))


def test_extracted_spiral_impedance_matches_the_schematic(spiral_test_build,
                                                         spiral_model_file):
    schematic = one_port(SPIRAL_BUILD / "netlist" / "spiral_test.spice", spiral_model_file,
                         "schematic")
    extracted = one_port(SPIRAL_BUILD / "extracted" / "spiral_test.spice", spiral_model_file,
                         "extracted")
    g = spiral_model.geometry(spiral.SPIRAL_TEST)
    assert spiral_model.impedance_faults(schematic, spiral_model.one_port_impedance(g)) == []
    assert spiral_model.impedance_faults(extracted, schematic, EXTRACTED_MAGNITUDE,
                                         EXTRACTED_PHASE) == []


def test_old_form_case_is_the_extraction_less_its_branch(spiral_test_build):
    path = SPIRAL_BUILD / "extracted" / "spiral_test.spice"
    case = CASES / "spiral_test_old_form.spice"
    assert case.read_text() == write_old_form.old_form(path.read_text()), (
        f"rerun {CASES / 'write_old_form.py'}")


def test_old_form_fails_the_same_comparison(spiral_test_build, spiral_model_file):
    schematic = one_port(SPIRAL_BUILD / "netlist" / "spiral_test.spice", spiral_model_file,
                         "schematic")
    old = one_port(CASES / "spiral_test_old_form.spice", spiral_model_file, "old_form")
    faults = spiral_model.impedance_faults(old, schematic, EXTRACTED_MAGNITUDE,
                                           EXTRACTED_PHASE)
    assert [fault.split()[0] for fault in faults] == ["|Z|", "phase"]
    assert old.imag / old.real > schematic.imag / schematic.real


@pytest.mark.parametrize("text", ["", "* Generated by areprim.extract; do not edit\n"
                                  ".subckt x a b\nC0 a b 1f\n.ends\n"])
def test_old_form_of_a_netlist_without_branch_fails(text):
    with pytest.raises(ValueError):
        write_old_form.old_form(text)


def inductor(**params):
    values = {"w": "10u", "s": "3u", "d": "54u", "nr_r": "2"} | params
    return extract.Inductor("xl", "LA", "LB", "VSS",
                            [(key, value) for key, value in values.items() if value is not None])


def test_branch_follows_the_instance_resistivity():
    rsub, csub = extract.spiral_branch(inductor())
    assert (rsub, csub) == pytest.approx(standin_branch(), rel=1e-12)
    scaled = extract.spiral_branch(inductor(rho="1.5"))
    assert scaled == pytest.approx(standin_branch(rho=1.5), rel=1e-12)
    assert scaled[0] == pytest.approx(3 * rsub, rel=1e-12)
    assert extract.spiral_branch(inductor(cox="1")) == (rsub, csub)


@pytest.mark.parametrize("params, message", [
    ({"d": None},       "lacks d"),
    ({"w": "{wl}"},     "w: not a number"),
    ({"nr_r": "2.5"},   "no whole number"),
    ({"nr_r": "0"},     "nr_r must be a whole number"),
    ({"rho": "0"},      "not positive"),
    ({"rho": "-0.5"},   "not positive"),
    ({"rho": "half"},   "rho: not a number"),
    ({"cox": "0.5"},    "cox = 0.5"),
    ({"w": "20m"},      "not a length in m"),
])
def test_garbled_spiral_instance_fails(params, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.spiral_branch(inductor(**params))


def test_branch_node_taken_by_a_net_fails(cases, capsys):
    layout = extract.read_layout(cases / "gds" / "standin_one.gds")
    top = layout.cell("standin_one")
    top.name = "standin_clash"
    shapes_index = layout.layer(*tech.layer("Metal1.drawing"))
    top.shapes(shapes_index).insert(db.Box(-200000, -200000, -190000, -190000))
    top.shapes(layout.layer(*tech.layer("Metal1.text"))).insert(
        db.Text("xxl_bp", db.Trans(db.Point(-195000, -195000))))
    layout.write(str(cases / "gds" / "standin_clash.gds"))
    text = (cases / "netlist" / "standin_one.spice").read_text()
    (cases / "netlist" / "standin_clash.spice").write_text(
        text.replace("standin_one", "standin_clash"))
    assert "node xxl_bp or xxl_bm of xxl is taken" in fails(cases, "standin_clash", capsys)


def test_spiral_substrate_on_a_net_the_layout_lacks_fails(cases, capsys):
    for kind in ("gds", "netlist"):
        suffix = "gds" if kind == "gds" else "spice"
        source = cases / kind / f"standin_one.{suffix}"
        target = cases / kind / f"standin_subx.{suffix}"
        if kind == "gds":
            layout = extract.read_layout(source)
            layout.cell("standin_one").name = "standin_subx"
            layout.write(str(target))
        else:
            text = source.read_text().replace("standin_one", "standin_subx")
            text = text.replace("+ LA LB VSS \n+ inductor2", "+ LA LB SUBX \n+ inductor2")
            assert "SUBX" in text
            target.write_text(text)
    assert "substrate net SUBX of xxl is missing" in fails(cases, "standin_subx", capsys)


# ----------------------------------------------------------------------
# A second simulation: the spirals carry current between the right nets
# ----------------------------------------------------------------------

DECK = """\
* spiral placement check
.include {model}
.include {netlist}
xdut LA LB VSS {cell}
vla LA 0 dc 1
vlb LB 0 dc 0
vss VSS 0 dc 0
.control
set num_threads=1
op
print i(vla) {probe}
.endc
.end
"""


def operating_point(cell, probe):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = ROOT / "sim"
    run.mkdir(exist_ok=True)
    deck = run / f"{cell}.sp"
    deck.write_text(DECK.format(model=ROOT / "models" / "inductor2.lib",
                                netlist=OUT / f"{cell}.spice", cell=cell, probe=probe))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=60, cwd=run)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {key.lower(): float(value) for key, value in values.items()}


def test_one_spiral_conducts_from_la_to_lb(extracted):
    values = operating_point("standin_one", "")
    assert values["i(vla)"] == pytest.approx(-0.5, rel=1e-6)


def test_two_spirals_meet_at_mid(extracted):
    values = operating_point("standin_two", "v(xdut.mid)")
    assert values["i(vla)"] == pytest.approx(-0.25, rel=1e-6)
    assert values["v(xdut.mid)"] == pytest.approx(0.5, rel=1e-6)


# ----------------------------------------------------------------------
# Inputs that must fail, leaving no netlist behind
# ----------------------------------------------------------------------

def fails(cases, name, capsys):
    out = ROOT / "failed"
    target = out / f"{name}.spice"
    out.mkdir(parents=True, exist_ok=True)
    target.write_text("* stale netlist from an earlier run\n")
    status = extract.main(["--build", str(cases), "--out", str(out), name])
    assert status != 0
    assert not target.exists()
    assert not list(out.glob(f"{name}.spice*"))
    return capsys.readouterr().err


def test_missing_layout_fails(cases, capsys):
    assert "layout missing" in fails(cases, "standin_absent", capsys)


def test_garbled_layout_fails(cases, capsys):
    text = (cases / "netlist" / "standin_one.spice").read_text()
    (cases / "netlist" / "standin_broken.spice").write_text(
        text.replace("standin_one", "standin_broken"))
    data = (cases / "gds" / "standin_one.gds").read_bytes()
    (cases / "gds" / "standin_broken.gds").write_bytes(data[: len(data) // 2])
    message = fails(cases, "standin_broken", capsys)
    assert "standin_broken.gds" in message and "subcircuit" not in message


def test_missing_schematic_fails(cases, capsys):
    (cases / "netlist" / "standin_noschematic.spice").unlink(missing_ok=True)
    shutil.copy(cases / "gds" / "standin_one.gds", cases / "gds" / "standin_noschematic.gds")
    assert "schematic missing" in fails(cases, "standin_noschematic", capsys)


def test_garbled_schematic_line_fails(cases, capsys):
    assert "unparsed line" in fails(cases, "standin_garbled", capsys)


def test_inductor_without_drawn_spiral_fails(cases, capsys):
    assert "no drawn spiral for xxl" in fails(cases, "standin_missing", capsys)


def test_unlabelled_spiral_pin_fails(cases, capsys):
    message = fails(cases, "standin_open", capsys)
    assert "pin LB" in message and "not found" in message


def test_spiral_without_schematic_inductor_fails(cases, capsys):
    text = (cases / "netlist" / "standin_plain.spice").read_text()
    (cases / "netlist" / "standin_extra.spice").write_text(
        text.replace("standin_plain", "standin_extra").replace("+ D G S VSS", "+ LA LB VSS"))
    layout = extract.read_layout(cases / "gds" / "standin_one.gds")
    layout.cell("standin_one").name = "standin_extra"
    layout.write(str(cases / "gds" / "standin_extra.gds"))
    assert "has no inductor2 in the schematic" in fails(cases, "standin_extra", capsys)


def test_missing_magic_fails(cases, capsys, monkeypatch):
    monkeypatch.setenv("AREPRIM_MAGIC", str(cases / "no_such_magic"))
    assert "Magic not found" in fails(cases, "standin_one", capsys)


FAKE_MAGIC = {
    "exits":     "exit 3",
    "stops":     "exit 0",
    "silent":    "echo EXTRACT FINISHED",
    "garbage":   'for last; do :; done\n'
                 'target=$(sed -n "s/.* -o \\(.*\\)$/\\1/p" "$last")\n'
                 'echo "no netlist here" > "$target"\necho EXTRACT FINISHED',
    "hangs":     "exec sleep 20",
}


def fake_magic(kind):
    path = ROOT / "fake_magic" / kind
    path.parent.mkdir(exist_ok=True)
    path.write_text("#!/bin/sh\n" + FAKE_MAGIC[kind] + "\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("kind, message", [
    ("exits",   "Magic exited 3"),
    ("stops",   "stopped before the end of its script"),
    ("silent",  "Magic wrote no netlist"),
    ("garbage", "is not a netlist from Magic"),
    ("hangs",   "Magic timed out"),
])
def test_broken_magic_fails(cases, capsys, monkeypatch, kind, message):
    monkeypatch.setenv("AREPRIM_MAGIC", str(fake_magic(kind)))
    monkeypatch.setattr(extract.magic, "MAGIC_TIMEOUT", 2)
    assert message in fails(cases, "standin_one", capsys)


def test_missing_kit_fails(cases, capsys, monkeypatch):
    empty = ROOT / "empty_kit_root"
    empty.mkdir(exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert "no process kit" in fails(cases, "standin_one", capsys)


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_spice_numbers():
    assert extract.spice_number("5.84378f") == pytest.approx(5.84378e-15, rel=1e-9, abs=0)
    assert extract.spice_number("'0.00001'") == pytest.approx(1e-5, abs=0)
    assert extract.spice_number("2meg") == pytest.approx(2e6)
    assert extract.spice_number("0.13u") == pytest.approx(0.13e-6, abs=0)
    with pytest.raises(extract.ExtractError):
        extract.spice_number("f5")


def test_magic_line_of_unknown_kind_fails():
    text = "* NGSPICE file created from x.ext\n.subckt x a b\nQ0 a b c npn\n.ends\n"
    with pytest.raises(extract.ExtractError, match="unparsed line"):
        extract.read_spice(text, "x.spice")


def test_capacitor_without_value_fails():
    text = ".subckt x a b\nC0 a b\n.ends\n"
    with pytest.raises(extract.ExtractError, match="two nodes and a value"):
        extract.read_spice(text, "x.spice")


def test_subcircuit_without_ends_fails():
    with pytest.raises(extract.ExtractError, match="no .ends"):
        extract.read_spice(".subckt x a b\nC0 a b 1f\n", "x.spice")


def test_continuation_first_fails():
    with pytest.raises(extract.ExtractError, match="continuation"):
        extract.read_spice("+ a b\n", "x.spice")


def test_nested_inductor_gets_flat_names():
    text = """\
.subckt tank a b sub
xl a b sub inductor2 w=8u s=2u d=60u nr_r=3
.ends
.subckt top in out vss
xt in n1 vss tank
xu n1 out vss tank
.ends
"""
    found = extract.schematic_inductors(extract.read_spice(text, "x.spice"), "top")
    assert [(coil.name, coil.p, coil.m, coil.sub) for coil in found] == [
        ("xt_xl", "in", "n1", "vss"), ("xu_xl", "n1", "out", "vss")]


def chain(levels):
    """A schematic whose inductor sits a given number of levels down."""
    blocks = [".subckt b0 a b sub\nxl a b sub inductor2 w=8u s=2u d=60u nr_r=3\n.ends"]
    for level in range(1, levels):
        blocks.append(f".subckt b{level} a b sub\nxi a b sub b{level - 1}\n.ends")
    blocks.append(f".subckt top a b sub\nxi a b sub b{levels - 1}\n.ends")
    return extract.read_spice("\n".join(blocks) + "\n", "chain.spice")


def test_deep_schematic_at_the_limit_is_read():
    [coil] = extract.schematic_inductors(chain(64), "top")
    assert (coil.p, coil.m, coil.sub) == ("a", "b", "sub")
    assert coil.name == "_".join(["xi"] * 64 + ["xl"])


def test_schematic_one_level_past_the_limit_fails():
    with pytest.raises(extract.ExtractError, match="does not end"):
        extract.schematic_inductors(chain(65), "top")


def test_magnified_spiral_fails(cases):
    layout = extract.read_layout(cases / "gds" / "standin_one.gds")
    top = layout.cell("standin_one")
    spiral = layout.cell("spiral_x").cell_index()
    top.insert(db.CellInstArray(spiral, db.ICplxTrans(2.0, 0, False, 400000, 0)))
    with pytest.raises(extract.ExtractError, match="magnified"):
        extract.spiral_places(layout, top, {spiral})


def test_spiral_reversed_against_the_schematic_fails(cases, capsys):
    build = ROOT / "reversed"
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "netlist").mkdir(exist_ok=True)
    shutil.copy(cases / "gds" / "standin_one.gds", build / "gds")
    text = (cases / "netlist" / "standin_one.spice").read_text()
    reversed_text = text.replace("+ LA LB VSS \n+ inductor2", "+ LB LA VSS \n+ inductor2")
    assert reversed_text != text
    (build / "netlist" / "standin_one.spice").write_text(reversed_text)
    assert extract.main(["--build", str(build), "--out", str(build / "extracted"),
                         "standin_one"]) != 0
    assert "has no inductor2" in capsys.readouterr().err
    assert not (build / "extracted" / "standin_one.spice").exists()


# ----------------------------------------------------------------------
# Floating nodes
# ----------------------------------------------------------------------

def capacitor(name, a, b, femto):
    return extract.Element(name, [a, b], "C", value=f"{femto}f")


def pair_values(elements):
    found = {}
    for element in elements:
        if element.model == "C":
            key = tuple(sorted(element.nodes))
            found[key] = found.get(key, 0.0) + extract.spice_number(element.value)
    return found


def test_floating_node_is_replaced_by_its_star_mesh_equivalent():
    elements = [
        extract.Element("X1", ["A", "B", "VSS"], "rppd"),
        capacitor("C1", "F", "A", 2.0),
        capacitor("C2", "F", "B", 3.0),
        capacitor("C3", "F", "VSS", 5.0),
        capacitor("C4", "A", "B", 1.0),
    ]
    values = pair_values(extract.eliminate_floating(elements, keep=set()))
    assert set(values) == {("A", "B"), ("A", "VSS"), ("B", "VSS")}
    assert values[("A", "B")] == pytest.approx((1.0 + 2.0 * 3.0 / 10.0) * 1e-15, rel=1e-6, abs=0)
    assert values[("A", "VSS")] == pytest.approx(2.0 * 5.0 / 10.0 * 1e-15, rel=1e-6, abs=0)
    assert values[("B", "VSS")] == pytest.approx(3.0 * 5.0 / 10.0 * 1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [("F1", "F2"), ("F2", "F1")])
def test_chain_of_floating_nodes_gives_the_series_value(first, second):
    elements = [
        extract.Element("X1", ["A", "B", "VSS"], "rppd"),
        capacitor("C1", "A", first, 2.0),
        capacitor("C2", first, second, 4.0),
        capacitor("C3", second, "B", 4.0),
    ]
    values = pair_values(extract.eliminate_floating(elements, keep=set()))
    assert set(values) == {("A", "B")}
    assert values[("A", "B")] == pytest.approx(1.0e-15, rel=1e-6, abs=0)


def test_kept_node_stays_though_only_capacitors_touch_it():
    elements = [extract.Element("X1", ["A", "B", "VSS"], "rppd"),
                capacitor("C1", "PORT", "A", 2.0)]
    assert extract.floating_nodes(elements, keep={"PORT"}) == []
    values = pair_values(extract.eliminate_floating(elements, keep={"PORT"}))
    assert values == {("A", "PORT"): pytest.approx(2.0e-15, rel=1e-6, abs=0)}


def test_capacitor_with_three_nodes_fails():
    elements = [extract.Element("C1", ["A", "B", "C"], "C", value="1f")]
    with pytest.raises(extract.ExtractError):
        extract.eliminate_floating(elements, keep=set())


def test_garbled_capacitance_fails():
    elements = [extract.Element("X1", ["A", "B", "VSS"], "rppd"),
                capacitor("C1", "A", "F", "two")]
    with pytest.raises(extract.ExtractError):
        extract.eliminate_floating(elements, keep=set())


def test_floating_node_of_zero_capacitance_is_dropped():
    elements = [extract.Element("X1", ["A", "B", "VSS"], "rppd"),
                capacitor("C1", "F", "A", 0.0),
                capacitor("C2", "F", "B", 0.0)]
    assert pair_values(extract.eliminate_floating(elements, keep=set())) == {}


# ----------------------------------------------------------------------
# MOS devices as Magic writes them
# ----------------------------------------------------------------------

def finger(name, drain, source, gate="G", w="10u", **junctions):
    params = [("w", w), ("l", "0.13u")]
    params += [(key, value) for key, value in junctions.items()]
    return extract.Element(name, [drain, gate, source, "VSS"], "sg13_lv_nmos", params)


SIDES = dict(ad="1.9p", pd="10.38u", as_="1.9p", ps="10.38u")


def sides(**values):
    found = dict(SIDES, **values)
    return {"ad": found["ad"], "pd": found["pd"], "as": found["as_"], "ps": found["ps"]}


def test_parallel_fingers_merge_into_one_device():
    fingers = [finger("X1", "D", "S", **sides(ad="3.4p", pd="20.68u")),
               finger("X2", "S", "D", **sides()),
               finger("X3", "D", "S", **sides()),
               finger("X4", "S", "D", **sides(as_="3.4p", ps="20.68u"))]
    merged = extract.merge_fingers(fingers)
    assert len(merged) == 1
    device = merged[0]
    assert device.nodes == ["D", "G", "S", "VSS"]
    params = dict(device.params)
    assert (params["w"], params["l"], params["ng"]) == ("40u", "0.13u", "4")
    # drain sides: X1 ad 3.4, X2 as 1.9, X3 ad 1.9, X4 as 3.4
    assert extract.spice_number(params["ad"]) == pytest.approx(10.6e-12)
    assert extract.spice_number(params["as"]) == pytest.approx(7.6e-12)
    assert extract.spice_number(params["pd"]) == pytest.approx(62.12e-6)
    assert extract.spice_number(params["ps"]) == pytest.approx(41.52e-6)


@pytest.mark.parametrize("other", [
    finger("X2", "D", "S", gate="H", **sides()),
    finger("X2", "D", "T", **sides()),
    finger("X2", "D", "S", w="5u", **sides()),
])
def test_fingers_unlike_in_nets_or_size_stay_apart(other):
    first = finger("X1", "D", "S", **sides())
    for order in ([first, other], [other, first]):
        merged = extract.merge_fingers(order)
        assert [element.name for element in merged] == [element.name for element in order]


def test_other_elements_keep_their_place():
    capacitor = extract.Element("C1", ["D", "VSS"], "C", value="1f")
    fingers = [finger("X1", "D", "S", **sides()), capacitor, finger("X2", "S", "D", **sides())]
    merged = extract.merge_fingers(fingers)
    assert [element.name for element in merged] == ["X1", "C1"]


def test_finger_without_junctions_leaves_them_to_the_kit():
    merged = extract.merge_fingers([finger("X1", "D", "S", **sides()), finger("X2", "S", "D")])
    assert set(dict(merged[0].params)) == {"w", "l", "ng"}


def test_shorted_device_leaves_its_junctions_to_the_kit():
    shorted = finger("X1", "S", "S", gate="S", **sides(as_="41.832p", ps="473.74u"))
    assert set(dict(extract.junctions_estimated(shorted).params)) == {"w", "l"}
    plain = finger("X2", "D", "S", **sides())
    assert extract.junctions_estimated(plain) is plain


# The gate capacitance of the extracted RF row against its schematic at one
# bias, both with the kit's own layout estimate (pre_layout = 1). Magic's
# wiring adds the row's gate bars and pad, 7.4 % when this case was written,
# which the bound of 10 % keeps well apart from unmerged fingers' 35 %.
GATE_DECK = """* {name} gate capacitance
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {netlist}
xdut d g s vss {cell}
vg g 0 dc 0.52 ac 1
vd d 0 dc 0.55
vs s 0 0
vb vss 0 0
.control
set num_threads=1
ac lin 1 2.38e9 2.38e9
let cgg = -imag(i(vg)) / (2 * pi * 2.38e9)
echo "cgg = $&cgg"
.endc
.end
"""


def gate_capacitance(folder, netlist_path, cell, stem):
    deck = GATE_DECK.format(name=stem, models=ngspice.models_dir(), cell=cell,
                            netlist=Path(netlist_path).resolve())
    printed = ngspice.run_deck(deck, stem, folder, stem)
    found = re.search(r"^cgg = (\S+)$", printed, re.M)
    assert found, printed
    return float(found.group(1))


@pytest.fixture(scope="module")
def row_build(tmp_path_factory):
    from areprim import build, cells
    folder = tmp_path_factory.mktemp("rf_row")
    build.build_cell(cells.registry()["rf_row_test"], folder)
    return folder


def test_extracted_row_gate_capacitance_matches_the_schematic(row_build):
    ports = extract.read_spice((row_build / "netlist" / "rf_row_test.spice").read_text(),
                               "schematic")["rf_row_test"].ports
    assert ports == ["D", "G", "S", "VSS"]
    target = extract.extract_cell("rf_row_test", row_build, row_build / "extracted")
    schematic = gate_capacitance(row_build / "ac", row_build / "netlist" / "rf_row_test.spice",
                                 "rf_row_test", "schematic")
    extracted = gate_capacitance(row_build / "ac", target, "rf_row_test", "extracted")
    assert 0 < extracted / schematic - 1 < 0.10


def test_unmerged_fingers_carry_a_third_more_gate_capacitance(row_build, monkeypatch):
    monkeypatch.setattr(extract.elements, "merge_fingers", lambda elements: elements)
    target = extract.extract_cell("rf_row_test", row_build, row_build / "unmerged")
    schematic = gate_capacitance(row_build / "ac", row_build / "netlist" / "rf_row_test.spice",
                                 "rf_row_test", "schematic_2")
    unmerged = gate_capacitance(row_build / "ac", target, "rf_row_test", "unmerged")
    assert unmerged / schematic - 1 > 0.25
