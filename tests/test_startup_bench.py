# ======================================================================
# test_startup_bench.py  Start-up bench and row of the LNA core
# ======================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from areprim import build, spiral_model

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "startup"
DECK   = ROOT / "benches" / "startup.sp"
POINTS = ("tt", "ss", "ff")

FEED        = "xfeed\n+ VDD feed VSS"
FEED_OPENED = "xfeed\n+ feed_open feed VSS"


def own_row(path):
    rows = [row for row in tomllib.loads(path.read_text())["spec"] if row["name"] == "startup"]
    assert len(rows) == 1
    return rows[0]


ROW   = own_row(ROOT / "signoff" / "lna.toml")
LIMIT = ROW["max"]


# ----------------------------------------------------------------------
# A small project under signoff
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup_built")
    assert build.main(["--out", str(folder / "build"), "lna_core"]) == 0
    spiral_model.write_model(folder / "build" / "models" / "inductor2.lib")
    return folder


def signoff_run(folder, built, deck=None, cells=None):
    """The start-up row at tt, ss and ff; returns (status, item text, figures by point)."""
    shutil.copytree(built, folder, dirs_exist_ok=True)
    (folder / "signoff").mkdir()
    (folder / "benches").mkdir()
    shutil.copy(CASES / "check.toml", folder / "signoff" / "check.toml")
    (folder / "benches" / "startup.sp").write_text(deck or DECK.read_text())
    if cells is not None:
        (folder / "build" / "netlist" / "lna_core.spice").write_text(cells)

    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    done = subprocess.run([program, "run", "signoff/check.toml", "--only", "spec", "-v"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    item = re.search(r"^\s+(\w+) startup/schematic: (.*)$", output, re.M)
    assert item, output

    figures = {}
    for point in POINTS:
        log = folder / "build" / "signoff" / "check" / "spec" / "startup" / point / "run.log"
        printed = log.read_text() if log.is_file() else ""
        figures[point] = {name: float(value) for name, value in
                          re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", printed, re.M)}
    return item.group(1), item.group(2), figures


def core_text(built):
    return (built / "build" / "netlist" / "lna_core.spice").read_text()


def changed_deck(old, new):
    text = DECK.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def test_check_holds_the_row_of_the_core():
    check = own_row(CASES / "check.toml")
    assert (check["figure"], check["max"]) == (ROW["figure"], ROW["max"])
    assert ROW["at"] == {"temp": [0, 50], "vdd": [1.08, 1.2, 1.32]}


# ----------------------------------------------------------------------
# Core as built
# ----------------------------------------------------------------------

def test_core_settles_to_its_operating_point(tmp_path, built):
    status, text, figures = signoff_run(tmp_path, built)
    assert status == "pass", text
    for point in POINTS:
        found = figures[point]
        assert 4.0 < found["idd_op_ma"] < 5.5
        for run in ("fast", "slow"):
            assert found[f"{run}_idd_ma"] == pytest.approx(found["idd_op_ma"], rel=LIMIT)
        assert 0 <= found["startup_deviation"] <= LIMIT


# ----------------------------------------------------------------------
# Cases that must fail
# ----------------------------------------------------------------------

def test_core_with_its_tail_feed_opened_fails(tmp_path, built):
    """The amplifier has no tail current, so it can't lift the gate line from 0 V.

    The operating point still finds the loop closed at leakage currents,
    which a start from every node discharged never reaches.
    """
    text = core_text(built)
    assert text.count(FEED) == 1
    status, item, figures = signoff_run(tmp_path, built, cells=text.replace(FEED, FEED_OPENED))
    assert status == "fail"
    for point in POINTS:
        found = figures[point]
        assert found["fast_idd_ma"] < 0.1 and found["slow_idd_ma"] < 0.1
        assert found["startup_deviation"] > 0.9


@pytest.mark.parametrize("reference, status", [("248u", "fail"), ("247u", "pass")])
def test_operating_point_moved_near_the_limit(tmp_path, built, reference, status):
    """A reference 1.2 % or 0.8 % high in the operating point alone moves idd by about 0.9 times that."""
    deck = changed_deck("alterparam base = 1\n",
                        f"alterparam base = 1\nalterparam ibias_ref = {reference}\n")
    found, item, figures = signoff_run(tmp_path, built, deck=deck)
    assert found == status, item
    worst = max(figures[point]["startup_deviation"] for point in POINTS)
    assert 0.005 < worst < 0.015


def test_deck_without_its_figure_fails(tmp_path, built):
    deck = changed_deck("print startup_deviation\n", "")
    status, item, figures = signoff_run(tmp_path, built, deck=deck)
    assert status == "fail"
    assert "no line 'startup_deviation = number' was printed" in item


def test_transient_cut_short_fails(tmp_path, built):
    deck = changed_deck("tran 2n 5.01u uic", "tran 2n 3u uic")
    status, item, figures = signoff_run(tmp_path, built, deck=deck)
    assert status in ("fail", "error")
    assert "gave no value" in item


def test_operating_point_at_zero_supply_fails(tmp_path, built):
    deck = changed_deck("alterparam base = 1\n", "")
    status, item, figures = signoff_run(tmp_path, built, deck=deck)
    assert status in ("fail", "error")
    assert "gave no value" in item
