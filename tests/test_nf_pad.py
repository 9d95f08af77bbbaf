# ======================================================================
# test_nf_pad.py         Resistive pad cell and its noise figure check
# ======================================================================

import dataclasses
import math
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from areprim import build, cells, netlist, ngspice
from areprim.measure import MeasureError, noise, pad, sparams
from areprim.primitives import nf_pad, ptap_ring
from areprim.primitives.nf_pad import PadError, PadRecord
from areprim.primitives.rppd import RppdRecord
from views import (cut, drawn_devices, instance_lines, label_points, measured_devices,
                   netlisted_devices, region)

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "nf_pad"
BENCH  = ROOT / "benches" / "pad.sp"
ORIGIN = "tests/test_nf_pad.py"

T0              = 290.0      # kelvin
ZERO_C          = 273.15
ROOM            = 16.85      # C, which is T0
HOT             = 50.0       # C

RUN_STEM  = Path(noise.DECK_NAME).stem
RUN_FILES = ("sp.txt", "noise.txt", noise.DECK_NAME)
NOISE     = "noise v(out) vsource lin 1 2.38e9 2.38e9 1"


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_record_holds_single_segments():
    PadRecord(shunt=RppdRecord(w=4.0, l=1.5), series=RppdRecord(w=8.0, l=1.3))
    with pytest.raises(PadError):
        PadRecord(shunt=RppdRecord(w=4.0, l=1.5, segments=2),
                  series=RppdRecord(w=8.0, l=1.3))
    with pytest.raises(PadError):
        PadRecord(shunt=RppdRecord(w=4.0, l=1.5),
                  series=RppdRecord(w=8.0, l=1.3, segments=3))


@pytest.mark.parametrize("field, bad", [
    ("shunt", dict(w=4.0, l=1.5)), ("series", None), ("ring", 0.6),
    ("shunt", ptap_ring.RingRecord()),
])
def test_garbled_record_fails(field, bad):
    with pytest.raises(PadError):
        dataclasses.replace(nf_pad.TEST_RECORD, **{field: bad})


@pytest.mark.parametrize("loss_db, z0, shunt, series", [
    (6.0,  50.0, 150.4760, 37.3519),
    (8.0,  50.0, 116.1425, 52.8445),
    (10.0, 50.0, 96.2475,  71.1512),
    (8.0,  75.0, 174.2138, 79.2667),
])
def test_pi_values_by_formula(loss_db, z0, shunt, series):
    """Shunt (K + 1) / (K - 1) and series (K^2 - 1) / 2K times Z0, K the voltage loss."""
    assert nf_pad.pi_values(loss_db, z0) == pytest.approx((shunt, series), abs=1e-4)


@pytest.mark.parametrize("loss_db, z0", [
    (0.0, 50.0), (-3.0, 50.0), (float("nan"), 50.0), ("8", 50.0),
    (8.0, 0.0), (8.0, float("inf")), (8.0, None), (True, 50.0),
])
def test_pi_values_of_garbled_input_fail(loss_db, z0):
    with pytest.raises(PadError):
        nf_pad.pi_values(loss_db, z0)


# ----------------------------------------------------------------------
# Devices in both views
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def view():
    return nf_pad.make("nf_pad", nf_pad.TEST_RECORD)


@pytest.fixture(scope="module")
def text(view):
    return netlist.spice_text(view.schematic, ORIGIN)


def netlisted_rppd(text):
    lines, subcircuits = instance_lines(text)
    return netlisted_devices(text, "rppd", others=subcircuits)


def size_of(record):
    return ("rppd", round(record.w * 1e-6, 12), round(record.l * 1e-6, 12), 0)


# The pad for 75 ohm, a series resistor longer than the shunts, and a
# narrow one with equal lengths
RECORDS = [
    ("nf_pad", nf_pad.TEST_RECORD),
    ("pad_75", PadRecord(shunt=RppdRecord(w=4.0, l=2.42),
                         series=RppdRecord(w=8.0, l=2.175))),
    ("long_series", PadRecord(shunt=RppdRecord(w=2.0, l=1.0),
                              series=RppdRecord(w=1.0, l=6.0))),
    ("narrow", PadRecord(shunt=RppdRecord(w=0.5, l=0.5),
                         series=RppdRecord(w=0.5, l=0.5))),
]


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_netlist_carries_drawn_devices(name, record):
    made = nf_pad.make(name, record)
    listed = netlist.spice_text(made.schematic, ORIGIN)
    drawn = Counter(drawn_devices(made.cell, "rppd"))
    assert drawn == Counter([size_of(record.shunt)] * 2 + [size_of(record.series)])
    assert Counter(netlisted_rppd(listed)) == drawn
    assert Counter(measured_devices(made.cell, "rppd")) == drawn


def test_netlist_mismatch_is_seen(view, text):
    changed = text.replace("l='1.36u'", "l='1.37u'", 1)
    assert changed != text
    assert Counter(netlisted_rppd(changed)) != Counter(drawn_devices(view.cell, "rppd"))


def test_every_own_subcircuit_is_placed_once_without_m(text):
    lines, subcircuits = instance_lines(text)
    placed = Counter(model for name, nets, model, params in lines if model in subcircuits)
    assert set(placed) == subcircuits - {"nf_pad"}
    assert set(placed.values()) == {1}
    assert all("m" not in params for name, nets, model, params in lines
               if model in subcircuits)


def resistor_nets(cell):
    """Pair of port names on the Metal1 at the two heads of each rppd body.

    Heads are found from the contacts on poly, the ports from the labels,
    so the answer does not depend on the generator's own rails.
    """
    layout = cell.layout()
    dbu = layout.dbu
    metal = region(cell, "Metal1.drawing")
    heads = (region(cell, "Cont.drawing") & region(cell, "GatPoly.drawing"))
    heads = heads.sized(int(round(0.2 / dbu))).merged()
    points = label_points(cell, "Metal1")

    pieces = {}
    for name, point in points.items():
        found = [polygon for polygon in metal.each() if polygon.inside(point)]
        assert len(found) == 1, name
        pieces[name] = found[0]

    pairs = []
    for body in region(cell, "PolyRes.drawing").each():
        box = body.bbox()
        ends = [head for head in heads.each()
                if head.bbox().left < box.right and head.bbox().right > box.left]
        assert len(ends) == 2
        names = []
        for head in ends:
            touching = [name for name, piece in pieces.items()
                        if not (db.Region(piece) & db.Region(head)).is_empty()]
            assert len(touching) == 1
            names.append(touching[0])
        pairs.append(tuple(sorted(names)))
    return Counter(pairs)


@pytest.mark.parametrize("name, record", RECORDS, ids=[item[0] for item in RECORDS])
def test_resistors_form_a_pi(name, record):
    made = nf_pad.make(name, record)
    assert set(label_points(made.cell, "Metal1")) == {"IN", "OUT", "VSS"}
    assert resistor_nets(made.cell) == Counter({("IN", "VSS"): 1, ("IN", "OUT"): 1,
                                                ("OUT", "VSS"): 1})


def test_pi_with_a_strap_removed_is_seen(view):
    """The IN strap cut between the heads leaves the series resistor on no port."""
    broken = nf_pad.make("broken", nf_pad.TEST_RECORD)
    core = [inst.cell for inst in broken.cell.each_inst()
            if inst.cell.name.endswith("_core")][0]
    shunt = core.layout().cell("broken_core_shunt").dbbox()
    cut(core, "Metal1.drawing", (shunt.right - 0.1, shunt.top - 1.0,
                                 shunt.right + 0.5, shunt.top + 1.0))
    with pytest.raises(AssertionError):
        resistor_nets(broken.cell)


def test_schematic_forms_a_pi(text):
    lines, subcircuits = instance_lines(text)
    placed = Counter((model, tuple(nets)) for name, nets, model, params in lines
                     if model in subcircuits)
    assert placed == Counter({("nf_pad_shunt_in", ("IN", "VSS", "VSS")): 1,
                              ("nf_pad_series", ("IN", "OUT", "VSS")): 1,
                              ("nf_pad_shunt_out", ("OUT", "VSS", "VSS")): 1})


def test_ring_ties_the_substrate(view):
    rings = [inst.cell for inst in view.cell.each_inst() if inst.cell.name.endswith("_ring")]
    assert len(rings) == 1
    core = [inst.cell for inst in view.cell.each_inst() if inst.cell.name.endswith("_core")]
    box = core[0].dbbox()
    ptap_ring.check_closed(rings[0], (box.left, box.bottom, box.right, box.top))


def test_registry_holds_nf_pad():
    entry = cells.registry()["nf_pad"]
    assert entry.record == nf_pad.TEST_RECORD
    made = entry.make(entry.name, entry.record)
    assert made.cell.name == "nf_pad"


# ----------------------------------------------------------------------
# Sizing on the kit's model
# ----------------------------------------------------------------------

def test_sizing_gives_the_test_record(tmp_path):
    record, figures = nf_pad.size(nf_pad.LOSS_DB, nf_pad.Z0, nf_pad.SHUNT_W,
                                  nf_pad.SERIES_W, tmp_path)
    assert record == nf_pad.TEST_RECORD
    assert figures["shunt_ohm"] == pytest.approx(figures["shunt_target_ohm"], rel=3e-3)
    assert figures["series_ohm"] == pytest.approx(figures["series_target_ohm"], rel=3e-3)


def test_too_small_a_resistor_is_refused(tmp_path):
    with pytest.raises(PadError):
        nf_pad.size_resistor(20.0, 4.0, tmp_path)


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------

def bench_deck(cells_text, temperature):
    lines = BENCH.read_text().splitlines()
    header = [
        f".lib {ngspice.models_dir() / 'cornerRES.lib'} res_typ",
        f".temp {temperature}",
        ".param vdd=1.2",
        cells_text,
    ]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def run_bench(cells_text, temperature, folder):
    """The pad check and the S-parameters of one run of benches/pad.sp."""
    ngspice.run_deck(bench_deck(cells_text, temperature), "nf_pad", folder, "pad")
    data = sparams.read(folder / "sp.txt")
    return pad.measure(data, noise.read(folder / "noise.txt"), temperature), data


def kelvin(temperature):
    return temperature + ZERO_C


@pytest.fixture(scope="module")
def schematic_text():
    return netlist.spice_text(nf_pad.schematic(nf_pad.TEST_RECORD, "nf_pad"), ORIGIN)


@pytest.mark.parametrize("temperature", [ROOM, HOT])
def test_rppd_pad_schematic_holds_nf(schematic_text, temperature, tmp_path):
    result, data = run_bench(schematic_text, temperature, tmp_path)
    assert result.passed, result
    assert abs(result.nf_error_db) <= pad.TOLERANCE_DB
    if temperature == ROOM:
        assert result.nf_db == pytest.approx(result.loss_db, abs=pad.TOLERANCE_DB)
    else:
        assert result.nf_db - result.loss_db > 0.3


def test_rppd_pad_schematic_is_matched_at_typical(schematic_text, tmp_path):
    result, data = run_bench(schematic_text, 27, tmp_path)
    match = pad.match_db(data)
    assert match["s11_db"] < -30 and match["s22_db"] < -30
    assert 6.0 <= result.loss_db <= 10.0
    assert result.loss_db == pytest.approx(nf_pad.LOSS_DB, abs=0.05)


@pytest.fixture(scope="module")
def extracted_text():
    """The netlist that signoff extracts from the built cell."""
    build.build_cell(cells.registry()["nf_pad"], ROOT / "build")
    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    done = subprocess.run([program, "extract", "signoff/primitives.toml", "nf_pad"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return (ROOT / "build" / "extracted" / "nf_pad.spice").read_text()


def test_extracted_netlist_holds_the_drawn_devices(extracted_text, view):
    found = []
    for line in extracted_text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            assert words[4] == "rppd"
            params = dict(word.split("=") for word in words[5:])
            found.append(("rppd", round(float(params["w"].rstrip("u")) * 1e-6, 12),
                          round(float(params["l"].rstrip("u")) * 1e-6, 12),
                          int(params["b"])))
    assert Counter(found) == Counter(drawn_devices(view.cell, "rppd"))


@pytest.mark.parametrize("temperature", [ROOM, HOT])
def test_rppd_pad_extracted_holds_nf(extracted_text, temperature, tmp_path):
    result, data = run_bench(extracted_text, temperature, tmp_path)
    assert result.passed, result
    match = pad.match_db(data)
    assert match["s11_db"] < -30 and match["s22_db"] < -30


# ----------------------------------------------------------------------
# Ideal pads against hand calculation
# ----------------------------------------------------------------------

def pi_hand(shunt, series, z0=50.0, temperature=ROOM):
    """Loss (-S21) and NF in dB of a pi pad of ideal resistors between z0 ports.

    ABCD of shunt, series, shunt; NF from the available gain with the
    pad at temperature and the source at 290 K.
    """
    y = 1 / shunt
    a, b, c, d = 1 + series * y, series, 2 * y + series * y * y, 1 + series * y
    s21 = 2 / (a + b / z0 + c * z0 + d)
    output = (b + d * z0) / (a + c * z0)
    available = z0 / ((a + c * z0) ** 2 * output)
    factor = 1 + (1 / available - 1) * kelvin(temperature) / T0
    return -20 * math.log10(s21), 10 * math.log10(factor)


IDEAL_50 = (116.142534, 52.844482)
IDEAL_75 = (174.213801, 79.266722)


@pytest.mark.parametrize("temperature", [ROOM, HOT])
def test_ideal_pad_matches_hand_values(temperature, tmp_path):
    cells_text = (CASES / "ideal_pad_50.spice").read_text()
    result, data = run_bench(cells_text, temperature, tmp_path)
    loss_hand, nf_hand = pi_hand(*IDEAL_50, temperature=temperature)
    assert loss_hand == pytest.approx(8.0, abs=1e-5)
    assert result.loss_db == pytest.approx(loss_hand, abs=1e-4)
    assert result.nf_db == pytest.approx(nf_hand, abs=1e-4)
    assert result.nf_expected_db == pytest.approx(nf_hand, abs=1e-4)
    assert result.passed
    assert pad.match_db(data)["s11_db"] < -100


@pytest.mark.parametrize("temperature", [ROOM, HOT])
def test_pad_for_75_ohm_fails_in_50_ohm(temperature, tmp_path):
    cells_text = (CASES / "ideal_pad_75.spice").read_text()
    result, data = run_bench(cells_text, temperature, tmp_path)
    loss_hand, nf_hand = pi_hand(*IDEAL_75, temperature=temperature)
    assert result.loss_db == pytest.approx(loss_hand, abs=1e-4)
    assert result.nf_db == pytest.approx(nf_hand, abs=1e-4)
    assert result.nf_error_db < -pad.TOLERANCE_DB
    assert not result.passed


@pytest.mark.parametrize("temperature", [ROOM, HOT])
def test_rppd_pad_for_75_ohm_fails_in_50_ohm(temperature, tmp_path):
    record, figures = nf_pad.size(nf_pad.LOSS_DB, 75.0, nf_pad.SHUNT_W, nf_pad.SERIES_W,
                                  tmp_path / "size")
    cells_text = netlist.spice_text(nf_pad.schematic(record, "nf_pad"), ORIGIN)
    result, data = run_bench(cells_text, temperature, tmp_path / "bench")
    assert not result.passed
    assert result.nf_error_db < -pad.TOLERANCE_DB


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def test_expected_nf_is_the_loss_at_290_kelvin():
    for loss_db in (0.5, 3.0, 8.0, 20.0):
        assert pad.expected_nf_db(loss_db, ROOM) == pytest.approx(loss_db, abs=1e-9)


def test_expected_nf_at_50_c_by_formula():
    """10 log10(1 + (10^0.8 - 1) 323.15 / 290) for an 8 dB pad."""
    assert pad.expected_nf_db(8.0, HOT) == pytest.approx(8.398872, abs=1e-6)


@pytest.mark.parametrize("temperature", [ROOM, HOT])
@pytest.mark.parametrize("offset, passed", [
    (0.0, True), (0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False),
])
def test_check_limit(temperature, offset, passed):
    expected = pad.expected_nf_db(8.0, temperature)
    result = pad.check(expected + offset, 8.0, temperature)
    assert result.passed is passed
    assert result.verdict == ("pass" if passed else "fail")
    assert result.nf_error_db == pytest.approx(offset, abs=1e-12)


def test_check_holds_nf_to_loss_not_loss_to_loss_at_50_c():
    assert not pad.check(8.0, 8.0, HOT).passed


@pytest.mark.parametrize("nf_db, loss_db, temperature", [
    (None, 8.0, ROOM), ("8.0", 8.0, ROOM), (float("nan"), 8.0, ROOM),
    (float("inf"), 8.0, ROOM), (True, 8.0, ROOM), (-0.1, 8.0, ROOM),
    (8.0, None, ROOM), (8.0, "8", ROOM), (8.0, float("nan"), ROOM), (8.0, 0.0, ROOM),
    (8.0, -1.0, ROOM), (8.0, 8.0, None), (8.0, 8.0, "50"), (8.0, 8.0, -273.15),
    (8.0, 8.0, float("nan")),
])
def test_check_of_garbled_input_fails(nf_db, loss_db, temperature):
    with pytest.raises(MeasureError):
        pad.check(nf_db, loss_db, temperature)


@pytest.mark.parametrize("tolerance", [0.0, -0.05, float("nan"), None])
def test_check_of_garbled_tolerance_fails(tolerance):
    with pytest.raises(MeasureError):
        pad.check(8.0, 8.0, ROOM, tolerance_db=tolerance)


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    """A run folder of the ideal 50 ohm pad at 50 C, as signoff leaves it."""
    folder = tmp_path_factory.mktemp("ideal_run")
    cells_text = (CASES / "ideal_pad_50.spice").read_text()
    ngspice.run_deck(bench_deck(cells_text, HOT), "nf_pad", folder, RUN_STEM)
    return folder


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_post_script_prints_the_figures(ideal_run, capsys):
    environ = {"SIGNOFF_DIR": str(ideal_run), "SIGNOFF_TEMP": str(HOT)}
    assert pad.main([], environ) == 0
    figures = printed(capsys)
    assert set(figures) == {"loss_db", "nf_db", "nf_expected_db", "nf_error_db",
                            "s11_db", "s22_db"}
    loss_hand, nf_hand = pi_hand(*IDEAL_50, temperature=HOT)
    assert figures["loss_db"] == pytest.approx(loss_hand, abs=1e-4)
    assert figures["nf_db"] == pytest.approx(nf_hand, abs=1e-4)
    assert figures["nf_error_db"] == pytest.approx(
        figures["nf_db"] - figures["nf_expected_db"], abs=1e-5)


def test_post_script_at_the_wrong_temperature_fails(ideal_run, capsys):
    """The source's noise shows the run's temperature, so a wrong one is refused."""
    environ = {"SIGNOFF_DIR": str(ideal_run), "SIGNOFF_TEMP": str(ROOM)}
    assert pad.main([], environ) == 1


def test_post_script_fails_a_pad_that_fails_the_check(tmp_path, capsys):
    cells_text = (CASES / "ideal_pad_75.spice").read_text()
    ngspice.run_deck(bench_deck(cells_text, ROOM), "nf_pad", tmp_path, RUN_STEM)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": str(ROOM)}
    assert pad.main([], environ) == 1
    assert "fail" in capsys.readouterr().out


@pytest.mark.parametrize("remove, environ", [
    ("sp.txt", {"SIGNOFF_TEMP": str(HOT)}),
    ("noise.txt", {"SIGNOFF_TEMP": str(HOT)}),
    ("run.sp", {"SIGNOFF_TEMP": str(HOT)}),
    (None, {}),
    (None, {"SIGNOFF_TEMP": "hot"}),
])
def test_post_script_without_its_inputs_fails(ideal_run, tmp_path, remove, environ):
    for name in RUN_FILES:
        if name != remove:
            shutil.copy(ideal_run / name, tmp_path / name)
    assert pad.main([], {"SIGNOFF_DIR": str(tmp_path), **environ}) == 1


@pytest.mark.parametrize("name, garble", [
    ("sp.txt",    lambda text: text.replace("e-", "x-", 1)),
    ("sp.txt",    lambda text: "\n".join(text.splitlines()[:1])),
    ("noise.txt", lambda text: text.replace("onoise_rsource", "onoise_rsrc")),
    ("noise.txt", lambda text: text.splitlines()[0] + "\n 2.38e9 nan 1e-9 1e-10 1e-10\n"),
    ("run.sp",    lambda text: text.replace("ac 1\n", "ac 1 portnum 3 z0 50\n", 1)),
    ("run.sp",    lambda text: text.replace("setplot noise1", NOISE + "\nsetplot noise1")),
    ("run.sp",    lambda text: text.replace("vsource source", "vsource other ")),
    ("run.sp",    lambda text: text.replace("rload   out", "rsink   out")),
])
def test_post_script_with_a_garbled_file_fails(ideal_run, tmp_path, name, garble):
    for each in RUN_FILES:
        shutil.copy(ideal_run / each, tmp_path / each)
    (tmp_path / name).write_text(garble((ideal_run / name).read_text()))
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": str(HOT)}
    assert pad.main([], environ) == 1


def test_well_formed_copy_passes(ideal_run, tmp_path):
    """The garbled cases' copies pass when nothing in them is garbled."""
    for each in RUN_FILES:
        shutil.copy(ideal_run / each, tmp_path / each)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": str(HOT)}
    assert pad.main([], environ) == 0


@pytest.mark.parametrize("deck, code", [("run.sp", 0), ("nowhere.sp", 1)])
def test_post_script_takes_its_files_as_options(ideal_run, deck, code):
    arguments = ["--sp", str(ideal_run / "sp.txt"), "--noise", str(ideal_run / "noise.txt"),
                 "--deck", str(ideal_run / deck), "--temp", str(HOT)]
    assert pad.main(arguments, {}) == code


def test_post_script_without_a_deck_outside_signoff_fails(ideal_run, capsys):
    arguments = ["--sp", str(ideal_run / "sp.txt"), "--noise", str(ideal_run / "noise.txt"),
                 "--temp", str(HOT)]
    assert pad.main(arguments, {}) == 1
    assert "give --deck" in capsys.readouterr().err

