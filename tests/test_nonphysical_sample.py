# ======================================================================
# test_nonphysical_sample.py  Kept mismatch sample of the LNA core
# ======================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from areprim import build, ngspice, spiral_model
from areprim.measure import MeasureError, operating_point

ROOT  = Path(__file__).resolve().parents[1]
CASE  = ROOT / "tests" / "cases" / "lna" / "sample_612240194"
BENCH = ROOT / "benches" / "sp.sp"
FACTS = tomllib.loads((CASE / "case.toml").read_text())

SEED_LINE  = re.compile(r"^\.option seed=\d+\s*$", re.M)
MODEL_LINE = re.compile(r'^\.include "[^"]*/inductor2\.lib"\s*$', re.M)
CELLS_LINE = ".include cells.spice\n"


# ----------------------------------------------------------------------
# The sample's run deck
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """signoff's run-deck header at the sample's point, with the sample's seed.

    signoff numbers its samples from its own seed, so one sample is drawn
    at the point and its seed line is replaced by the kept one. The core
    and the spiral model are those of release 0.1, kept with the case,
    because another netlist draws other values from the same seed.
    """
    folder = tmp_path_factory.mktemp("sample_project")
    assert build.main(["--out", str(folder / "build"), "lna_core"]) == 0
    spiral_model.write_model(folder / "build" / "models" / "inductor2.lib")
    (folder / "signoff").mkdir()
    (folder / "benches").mkdir()
    shutil.copy(CASE / "check.toml", folder / "signoff" / "check.toml")
    shutil.copy(BENCH, folder / "benches" / "sp.sp")

    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    done = subprocess.run([program, "sim", "signoff/check.toml", "sp", "-j", "1",
                           "--out", "build/sample"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    runs = sorted((folder / "build" / "sample").glob(f"spec/sp/{FACTS['corner']}*_sample_*"))
    assert runs, done.stdout + done.stderr

    text = (runs[0] / "run.sp").read_text()
    assert len(SEED_LINE.findall(text)) == 1 and text.count(CELLS_LINE) == 1
    assert f".temp {FACTS['temp']}" in text and f"vdd={FACTS['vdd']}" in text
    assert f"mos_{FACTS['process']}_mismatch" in text
    head = text[:text.index(CELLS_LINE) + len(CELLS_LINE)]
    head = SEED_LINE.sub(f".option seed={FACTS['seed']}", head)
    assert len(MODEL_LINE.findall(head)) == 1
    kept = MODEL_LINE.sub(f'.include "{CASE / "inductor2.lib"}"', head)
    return {"kept":    (kept, (CASE / "lna_core.spice").read_text()),
            "present": (head, (runs[0] / "cells.spice").read_text())}


def run_sample(folder, header, deck):
    """Run deck's body under a header and its cells; returns (idd in mA, op.raw)."""
    head, cells = header
    body = deck.read_text().split("\n", 1)[1].rsplit(".end", 1)[0]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    printed = ngspice.run_deck(head + body + ".end\n", deck.name, folder, "run", timeout=300)
    found = re.findall(r"^idd_ma\s*=\s*(\S+)$", printed, re.M)
    assert len(found) == 1, printed
    return float(found[0]), folder / "op.raw"


# ----------------------------------------------------------------------
# Old and new deck
# ----------------------------------------------------------------------

def test_old_deck_gives_a_nonphysical_point_that_fails(tmp_path, header):
    idd, raw = run_sample(tmp_path / "old", header["kept"], CASE / "old_sp.sp")
    assert idd == pytest.approx(FACTS["nonphysical_idd_ma"], rel=1e-3)
    with pytest.raises(MeasureError, match=r"net xdut\.casgate at -1\.3\d*e\+14 V"):
        operating_point.verify(raw, FACTS["vdd"])


def test_bench_reaches_the_physical_point_and_passes(tmp_path, header):
    idd, raw = run_sample(tmp_path / "new", header["kept"], BENCH)
    assert idd == pytest.approx(FACTS["physical_idd_ma"], abs=0.005)
    result = operating_point.verify(raw, FACTS["vdd"])
    assert result.excess == 0


def test_present_core_at_the_same_seed_passes(tmp_path, header):
    idd, raw = run_sample(tmp_path / "present", header["present"], BENCH)
    assert 3.5 < idd < 6.0
    assert operating_point.verify(raw, FACTS["vdd"]).excess == 0


def test_bench_keeps_its_solver_option():
    assert re.search(r"^\.option noopiter\s*$", BENCH.read_text(), re.M)
    assert not re.search(r"noopiter", (CASE / "old_sp.sp").read_text())


def test_every_core_bench_checks_its_operating_point():
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    posts = {bench["name"]: bench.get("post", "") for bench in config["bench"]}
    assert posts["sp"].endswith("areprim.measure.sparams --op")
    assert posts["noise"].endswith("areprim.measure.noise --op")
    assert posts["startup"].endswith("areprim.measure.operating_point")
    for name in posts:
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        assert re.search(r"^\.option noopiter\s*$", deck, re.M), name
        assert "set filetype=ascii\nwrite op.raw\n" in deck, name
