# ======================================================================
# test_lna_core.py       LNA core record, netlist and benches
# ======================================================================

import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from areprim import build, cells, netlist, spiral_model, tech
from areprim.blocks import bias, lna
from areprim.blocks.lna import DeviceRecord, LnaError, LnaRecord
from areprim.draw import pcells
from areprim.primitives import antenna, spiral, spiral_deck
from areprim.primitives.cmim_array import ArrayRecord, CmimError
from areprim.primitives.rppd import RppdError, RppdRecord
from areprim.primitives.spiral import SpiralRecord
from views import device_size, instance_lines, metres, own_lines_with_m, post_script

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "lna"
BENCHES = ROOT / "benches"
ORIGIN  = "tests/test_lna_core.py"

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "inductor2")


# ----------------------------------------------------------------------
# Flat device list of a netlist
# ----------------------------------------------------------------------

def subcircuits(text):
    """Ports and instance lines of every subcircuit, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.I | re.M | re.S):
        body = match.group(2)
        header = re.match(r"\s*((?:\+[^\n]*\n?)*)", body).group(1)
        ports = header.replace("+", " ").split()
        found[match.group(1)] = (ports, instance_lines(body)[0])
    return found


def flat_devices(text, top):
    """(model, path, nets, size) of every kit device under top, nets as top's."""
    table = subcircuits(text)
    devices = []

    def walk(name, path, nets):
        ports, lines = table[name]
        local = dict(zip(ports, nets))
        for instance, wires, model, params in lines:
            wires = [local.get(wire, f"{path}{wire}") for wire in wires]
            if model in table:
                if "m" in params:
                    raise ValueError(f"{path}{instance}: own subcircuit with m")
                walk(model, f"{path}{instance}.", wires)
            elif model in KIT_MODELS:
                devices.append((model, f"{path}{instance}", tuple(wires), size(model, params)))
            else:
                raise ValueError(f"{path}{instance}: unknown model {model}")

    walk(top, "", table[top][0])
    return devices


def size(model, params):
    if model == "inductor2":
        return (round(metres(params["w"]), 12), round(metres(params["s"]), 12),
                round(metres(params["d"]), 12), int(params["nr_r"]))
    if params.get("m", "1") != "1":
        raise ValueError(f"{model} with m = {params['m']}")
    return device_size(model, params)


def sizes(devices):
    return Counter((model, found) for model, _, _, found in devices)


# ----------------------------------------------------------------------
# Devices the record asks for
# ----------------------------------------------------------------------

def um(value):
    return round(value * 1e-6, 12)


def asked(record):
    """Every kit device that a record asks for, bias block included."""
    found = []
    for device in (record.input_device, record.cascode):
        found.append(("sg13_lv_nmos", (um(device.w * device.fingers), um(device.l),
                                       device.fingers)))
        dummy = lna.DUMMY_FINGERS
        found += [("sg13_lv_nmos", (um(device.w * dummy), um(device.l), dummy))] * 2
    for coil in record.spirals().values():
        values = spiral.deck_values(coil)
        found.append(("inductor2", (um(values["w"]), um(values["s"]), um(values["d"]),
                                    values["nr_r"])))
    arrays = [record.input_block, record.output_series, record.cascode_decoupling]
    if record.tank is not None:
        arrays.append(record.tank)
    for array in arrays:
        found += [("cap_cmim", (um(array.w), um(array.l)))] * (array.columns * array.rows)
    for resistor in (record.gate_resistor, record.cascode_resistor):
        found += [("rppd", (um(resistor.w), um(resistor.l), 0))] * resistor.segments
    found += [("sg13_lv_nmos", (um(antenna.WIDTH), um(antenna.LENGTH), 1))] * 2
    replica = netlist.spice_text(bias.schematic(record.bias, "replica"), ORIGIN)
    found += [(model, found_size) for model, _, _, found_size
              in flat_devices(replica, "replica")]
    return Counter(found)


def core_text(record, name="lna_core"):
    return netlist.spice_text(lna.schematic(record, name), ORIGIN)


OTHER = replace(
    lna.TEST_RECORD,
    input_device   = DeviceRecord(w=5.0, l=0.13, fingers=60),
    cascode_device = DeviceRecord(w=4.0, l=0.2, fingers=50),
    tank           = ArrayRecord(w=12.0, l=10.0, columns=3, rows=1),
    gate_resistor  = RppdRecord(w=0.5, l=8.0, segments=3),
    input_block    = ArrayRecord(w=40.0, l=35.0, columns=1, rows=3),
    bias           = replace(lna.TEST_RECORD.bias, w=5.0, l=0.13, fingers=60, ratio=15),
)

RECORDS = [("test_record", lna.TEST_RECORD), ("other", OTHER)]


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_netlist_carries_the_devices_asked(name, record):
    text = core_text(record)
    assert sizes(flat_devices(text, "lna_core")) == asked(record)


def test_test_record_sizes():
    devices = flat_devices(core_text(lna.TEST_RECORD), "lna_core")
    named = {path: (model, found) for model, path, _, found in devices}
    assert named["xm1"] == ("sg13_lv_nmos", (400e-6, 0.13e-6, 40))
    assert named["xm2"] == ("sg13_lv_nmos", (400e-6, 0.13e-6, 40))
    assert sizes(devices)[("cap_cmim", (41e-6, 41e-6))] == 2


def test_cascode_defaults_to_the_input_device():
    assert lna.TEST_RECORD.cascode_device is None
    assert lna.TEST_RECORD.cascode == lna.TEST_RECORD.input_device
    assert OTHER.cascode == DeviceRecord(w=4.0, l=0.2, fingers=50)


def test_ng_one_is_seen():
    text = (CASES / "ng_one.spice").read_text()
    devices = flat_devices(text, "lna_core")
    assert devices[0][3] == (400e-6, 0.13e-6, 1)
    assert sizes(devices) != Counter({("sg13_lv_nmos", (400e-6, 0.13e-6, 40)): 1})


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_no_own_subcircuit_has_m(name, record):
    text = core_text(record)
    assert own_lines_with_m(text) == []
    assert not re.search(r"\bm='(?!1')", text)


def test_own_m_is_seen():
    text = (CASES / "own_m.spice").read_text()
    assert own_lines_with_m(text) == ["xcin"]
    with pytest.raises(ValueError, match="own subcircuit with m"):
        flat_devices(text, "lna_core")


def by_role(record):
    devices = flat_devices(core_text(record), "lna_core")
    return {path: nets for _, path, nets, _ in devices}


def test_cascode_topology():
    nets = by_role(OTHER)
    assert nets["xm1"] == ("MID", "GATE", "SOURCE", "VSS")
    assert nets["xm2"] == ("DRAIN", "CASGATE", "MID", "VSS")
    assert nets["xm1_dummy_0"] == nets["xm1_dummy_1"] == ("SOURCE",) * 3 + ("VSS",)
    assert nets["xm2_dummy_0"] == nets["xm2_dummy_1"] == ("MID",) * 3 + ("VSS",)
    assert nets["xprotect_gate"] == ("GATE",) * 3 + ("VSS",)
    assert nets["xprotect_cas"] == ("CASGATE",) * 3 + ("VSS",)
    assert nets["xlg"] == ("LGIN", "GATE", "VSS")
    assert nets["xls"] == ("SOURCE", "VSS", "VSS")
    assert nets["xld"] == ("VDD", "DRAIN", "VSS")
    assert nets["xcin.xunit_0_0"] == ("RFIN", "LGIN")
    assert nets["xcout.xunit_0_0"] == ("RFOUT", "DRAIN")
    assert nets["xctank.xunit_0_2"] == ("VDD", "DRAIN")
    assert nets["xccas.xunit_1_1"] == ("CASGATE", "VSS")
    assert nets["xrcas.xsegment_0"] == ("VDD", "CASGATE", "VSS")
    assert nets["xrgate.xsegment_0"][0] == "VG"
    assert nets["xrgate.xsegment_2"][1:] == ("GATE", "VSS")


def test_ports_and_bias_lines():
    text = core_text(lna.TEST_RECORD)
    ports, lines = subcircuits(text)["lna_core"]
    assert ports == ["RFIN", "RFOUT", "VDD", "VSS", "IBIAS"]
    calls = {name: wires for name, wires, _, _ in lines}
    assert calls["xbias"] == ["VDD", "VSS", "IBIAS", "VG", "CASGATE"]


def test_no_tank_without_its_record():
    assert "xctank" not in by_role(lna.TEST_RECORD)


# ----------------------------------------------------------------------
# Spirals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("role", ["lg", "ls", "ld"])
def test_spiral_record_is_drawn_as_netlisted(role, tmp_path):
    record = lna.TEST_RECORD.spirals()[role]
    layout = pcells.new_layout()
    cell = spiral.layout_cell(layout, record)
    assert spiral_deck.drawing_faults(layout, cell) == []
    gds = tmp_path / f"{role}.gds"
    layout.write(str(gds))
    measured = spiral_deck.measure_gds(gds)
    nets = flat_devices(core_text(lna.TEST_RECORD), "lna_core")
    netlisted = {path: found for _, path, _, found in nets}[f"x{role}"]
    assert netlisted == (um(measured["w"]), um(measured["s"]), um(measured["d"]),
                         measured["nr_r"])


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field, bad", [
    ("input_device",       dict(w=10.0, l=0.13, fingers=40)),
    ("input_device",       None),
    ("gate_spiral",        (14.0, 2.1, 200.0, 4)),
    ("source_spiral",      "spiral_w20_s2p1_d280_n1"),
    ("load_spiral",        ArrayRecord(w=18.0, l=18.0, columns=1, rows=1)),
    ("input_block",        RppdRecord(w=0.5, l=10.0)),
    ("output_series",      0.4e-12),
    ("cascode_decoupling", None),
    ("gate_resistor",      5000),
    ("cascode_resistor",   ArrayRecord(w=18.0, l=18.0, columns=1, rows=1)),
    ("bias",               dict(w=10.0, l=0.13, fingers=40, ratio=20)),
    ("cascode_device",     "m1"),
    ("tank",               RppdRecord(w=0.5, l=10.0)),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(LnaError):
        replace(lna.TEST_RECORD, **{field: bad})


def test_missing_field_fails():
    fields = {name: getattr(lna.TEST_RECORD, name)
              for name in LnaRecord.__dataclass_fields__}
    del fields["bias"]
    with pytest.raises(TypeError):
        LnaRecord(**fields)


@pytest.mark.parametrize("field, good, bad", [
    ("w",       0.30, 0.295),
    ("l",       0.13, 0.125),
    ("fingers", 2,    1),
    ("fingers", 40,   41),
])
def test_device_limits(field, good, bad):
    unit = dict(w=10.0, l=0.13, fingers=40)
    DeviceRecord(**{**unit, field: good})
    with pytest.raises(LnaError):
        DeviceRecord(**{**unit, field: bad})


@pytest.mark.parametrize("field, bad", [
    ("w", "10u"), ("w", None), ("w", True), ("w", float("nan")), ("w", 10.002),
    ("l", "0.13"), ("fingers", 40.0), ("fingers", None),
])
def test_garbled_device_fails(field, bad):
    with pytest.raises(LnaError):
        DeviceRecord(**{**dict(w=10.0, l=0.13, fingers=40), field: bad})


def test_garbled_parts_fail_in_their_own_records():
    with pytest.raises(ValueError):
        SpiralRecord(w=14.0, s=2.1, d=150.0, turns=4)
    with pytest.raises(CmimError):
        ArrayRecord(w=80.0, l=80.0, columns=1, rows=1)
    with pytest.raises(RppdError):
        RppdRecord(w=0.4, l=10.0)


def test_record_is_frozen():
    with pytest.raises(AttributeError):
        lna.TEST_RECORD.tank = ArrayRecord(w=10.0, l=10.0, columns=1, rows=1)


# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

def test_core_is_built_with_its_layout(tmp_path):
    assert "lna_core" not in cells.schematics()
    assert build.main(["--out", str(tmp_path), "lna_core"]) == 0
    written = tmp_path / "netlist" / "lna_core.spice"
    assert written.read_text().startswith("* Generated by areprim.build")
    assert sizes(flat_devices(written.read_text(), "lna_core")) == asked(lna.TEST_RECORD)
    assert (tmp_path / "gds" / "lna_core.gds").is_file()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "lna_nokit"])


def test_layout_table_names_no_schematic_cell():
    table = (ROOT / "areprim" / "checks" / "layout_expected.toml").read_text()
    for name in cells.schematics():
        assert name not in table


# ----------------------------------------------------------------------
# Benches at the typical point
# ----------------------------------------------------------------------

def bench_run(folder, bench, extra=""):
    """One bench at tt, 27 C and 1.2 V, with the kit's typical passives."""
    kit = tech.kit_root()
    models = kit / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True, exist_ok=True)
    spiral_model.write_model(folder / "inductor2.lib")
    (folder / "cells.spice").write_text(core_text(lna.TEST_RECORD))
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    header = [
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        ".include inductor2.lib",
        ".include cells.spice",
    ]
    deck = "\n".join(lines[:1] + header + lines[1:]) + "\n"
    if extra:
        deck = deck.replace("print idd_ma\n", f"print idd_ma\n{extra}\n")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=tech.KIT_NAME, OMP_NUM_THREADS="1")
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.I | re.M), output
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M)}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_typical")
    probe = "let m1_ma = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e3\nprint m1_ma"
    figures = bench_run(folder / "sp", "sp", probe)
    code, printed, output = post_script(
        "areprim.measure.sparams", "--data", str(folder / "sp" / "sp.txt"),
        "--touchstone", str(folder / "sp" / "lna.s2p"))
    assert code == 0, output
    figures.update(printed)
    bench_run(folder / "noise", "noise")
    code, printed, output = post_script(
        "areprim.measure.noise", "--data", str(folder / "noise" / "noise.txt"),
        "--deck", str(folder / "noise" / "run.sp"), "--temp", "27")
    assert code == 0, output
    figures.update(printed)
    return figures


def test_typical_point_match_and_gain(typical):
    assert typical["s11_db"] <= -10
    assert typical["s22_db"] <= -10
    assert typical["s21_db"] > 17


def test_typical_point_current(typical):
    assert 4.2 <= typical["m1_ma"] <= 4.6
    assert typical["idd_ma"] > typical["m1_ma"]


def test_typical_point_noise_and_stability(typical):
    assert typical["nf_db"] <= 3.0
    assert typical["k_min"] >= 1
    assert typical["mu_min"] >= 1


def test_idd_counts_ibias_and_leaves_the_reference_out(tmp_path):
    figures = bench_run(tmp_path, "sp", "let feed_ma = i(vbias) * 1e3\nprint feed_ma\n"
                        "let core_ma = -i(vsupply) * 1e3\nprint core_ma")
    assert figures["idd_ma"] == pytest.approx(figures["core_ma"] + figures["feed_ma"],
                                              rel=1e-5)
    assert 0.15 < figures["feed_ma"] < 0.3


@pytest.mark.parametrize("change", [{"w": 5.0}, {"l": 0.15}, {"fingers": 20, "ratio": 10}])
def test_bias_replica_unlike_m1_fails(change):
    with pytest.raises(lna.LnaError, match="replica"):
        replace(lna.TEST_RECORD, bias=replace(lna.TEST_RECORD.bias, **change))


def test_m1_halved_without_its_replica_fails():
    with pytest.raises(lna.LnaError, match="replica"):
        replace(lna.TEST_RECORD, input_device=DeviceRecord(w=5.0, l=0.13, fingers=40))
