# ======================================================================
# test_guard_ring_removed.py   Planted fault that drops the p-tap ring
# ======================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "primitives.toml"
TABLE  = Path("areprim") / "checks" / "layout_expected.toml"
CELL   = "mirror_test"

# A hang of the build or the check fails the test instead of stalling it.
TIMEOUT = 600


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def fault():
    entries = [entry for entry in tomllib.loads(CONFIG.read_text()).get("fault", [])
               if entry.get("name") == "guard_ring_removed"]
    assert len(entries) == 1, f"{CONFIG} lists {len(entries)} faults guard_ring_removed"
    return entries[0]


def patch_path(fault):
    path = ROOT / fault["patch"]
    assert path.is_file(), f"no patch at {path}"
    return path


def copy_sources(folder):
    shutil.copytree(ROOT / "areprim", folder / "areprim",
                    ignore=shutil.ignore_patterns("__pycache__"))


def run(argv, folder):
    env = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run(argv, cwd=folder, env=env, capture_output=True, text=True,
                          timeout=TIMEOUT)


def apply_patch(folder, path):
    done = run(["patch", "-p1", "--batch", "--forward", "-i", str(path)], folder)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"patch does not apply:\n{output}"
    assert "fuzz" not in output, f"patch applies only with fuzz:\n{output}"


def build_and_check(folder):
    built = run([sys.executable, "-m", "areprim.build", "--out", "build", CELL], folder)
    assert built.returncode == 0, built.stdout + built.stderr
    return run([sys.executable, "-m", "areprim.checks.layout", "--table", str(TABLE),
                f"build/gds/{CELL}.gds"], folder)


# ----------------------------------------------------------------------
# The patch
# ----------------------------------------------------------------------

def test_patch_says_it_is_a_deliberate_bug(fault):
    head = patch_path(fault).read_text().splitlines()[:10]
    assert re.search("deliberate test bug", " ".join(head), re.I)


def test_patch_touches_drawing_code_only(fault):
    targets = re.findall(r"^(?:---|\+\+\+) [ab]/(\S+)", patch_path(fault).read_text(),
                         re.M)
    assert targets
    for target in targets:
        assert target.startswith(("areprim/primitives/", "areprim/draw/")), target


def test_stale_patch_is_refused(tmp_path, fault):
    copy_sources(tmp_path)
    source = tmp_path / "areprim" / "primitives" / "ptap_ring.py"
    text = source.read_text()
    assert "hole, outer = edges(inner, record)" in text
    source.write_text(text.replace("hole, outer = edges(inner, record)",
                                   "outer, hole = edges(inner, record)[::-1]"))
    with pytest.raises(AssertionError, match="does not apply"):
        apply_patch(tmp_path, patch_path(fault))


# ----------------------------------------------------------------------
# The layout check catches it
# ----------------------------------------------------------------------

def test_layout_check_catches_the_removed_ring(tmp_path, fault):
    copy_sources(tmp_path)

    # clean copy passes
    clean = build_and_check(tmp_path)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert fault["says"] not in clean.stdout

    # patched copy fails on the ring
    apply_patch(tmp_path, patch_path(fault))
    planted = build_and_check(tmp_path)
    assert planted.returncode == 1, planted.stdout + planted.stderr
    assert fault["says"] in planted.stdout
