# ======================================================================
# test_ngspice.py        Batch ngspice runs and the figures they echo
# ======================================================================

import os
from pathlib import Path

import pytest

from areprim import ngspice, tech
from areprim.ngspice import MeasureError

ROOT      = Path(__file__).resolve().parents[1]
GENERATED = ROOT / "tests" / "cases" / "generated" / "ngspice"
ORIGIN    = "tests/test_ngspice.py"


def divider(*lines):
    """A 1 kohm resistor on 1 V, with control lines after its op."""
    body = "\n".join(lines)
    return (f"* Runner case, written by {ORIGIN}\n"
            "r1 a 0 1k\nv1 a 0 dc 1\n"
            f".control\nop\nlet rvalue = 1 / (-i(v1))\n{body}\n.endc\n.end\n")


ECHO = 'echo "resistance = $&rvalue"'


def stand_in(name, *commands):
    """A shell script named ngspice in its own folder; returns the folder."""
    folder = GENERATED / name
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n# Stand-in for ngspice, written by {ORIGIN}\n"
                      + "\n".join(commands) + "\n")
    script.chmod(0o755)
    return folder


# ----------------------------------------------------------------------
# Runs that give a figure
# ----------------------------------------------------------------------

def test_figure_is_read(tmp_path):
    value = ngspice.measure(divider(ECHO), "resistance", "divider", tmp_path)
    assert value == pytest.approx(1000.0, rel=1e-9, abs=0)


def test_run_stays_in_its_folder_on_one_thread(tmp_path):
    folder = tmp_path / "run"
    printed = ngspice.run_deck(divider('echo "threads = $num_threads"'), "divider",
                               folder, "threads")
    assert "threads = 1" in printed.splitlines()
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "threads.sp"]
    assert folder.joinpath(".spiceinit").read_text().rstrip().endswith("set num_threads=1")


# ----------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("lines, words", [
    ((), "printed 0 resistance lines"),
    ((ECHO, ECHO), "printed 2 resistance lines"),
    (('echo "resistance = abc"',), "unreadable resistance 'abc'"),
    (("let rvalue = -rvalue", ECHO), "is not a positive number"),
    (("let rvalue = 0 * rvalue", ECHO), "is not a positive number"),
], ids=["no_line", "two_lines", "garbled", "negative", "zero"])
def test_unusable_figure_fails(tmp_path, lines, words):
    with pytest.raises(MeasureError, match=words):
        ngspice.measure(divider(*lines), "resistance", "divider", tmp_path)


def test_deck_error_fails(tmp_path):
    deck = divider(ECHO).replace("r1 a 0 1k", "r1 a 0 1k\nxlost a 0 nokit_cell")
    with pytest.raises(MeasureError, match="ngspice failed on divider"):
        ngspice.measure(deck, "resistance", "divider", tmp_path)


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    folder = stand_in("exit_3", 'echo "resistance = 1000"', "exit 3")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError, match="ngspice failed on divider"):
        ngspice.measure(divider(ECHO), "resistance", "divider", tmp_path)


def test_time_out_fails(tmp_path, monkeypatch):
    folder = stand_in("sleeper", "exec sleep 60")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError, match="ran over 1 s"):
        ngspice.measure(divider(ECHO), "resistance", "divider", tmp_path, timeout=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MeasureError, match="not on PATH"):
        ngspice.measure(divider(ECHO), "resistance", "divider", tmp_path / "run")


def test_missing_start_file_fails(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / tech.KIT_NAME / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(tech.KitError, match="start-up file missing"):
        ngspice.measure(divider(ECHO), "resistance", "divider", tmp_path / "run")


# ----------------------------------------------------------------------
# Numbers in model files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.5E-15", 1.5e-15), (" 260.0 ", 260.0), ("-0.006e-6", -0.006e-6),
])
def test_number_is_read(text, value):
    assert ngspice.number(text, "case") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["one.5E-15", "1.5E-15x", "inf", "nan", "", "1..5"])
def test_garbled_number_fails(text):
    with pytest.raises(tech.KitError, match="unreadable number"):
        ngspice.number(text, "case")
