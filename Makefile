# ======================================================================
# Makefile               Build, test and sign-off of areprim
# ======================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PY          := $(VENV)/bin/python
BUILD       := build
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: venv all cells models extracted pictures test pytest rules layoutcheck signoff mc lock clean

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# ----------------------------------------------------------------------
# Views from source
# ----------------------------------------------------------------------

all: cells models extracted

cells: venv
	$(PY) -m areprim.build --out $(BUILD)

models: venv
	$(PY) -m areprim.spiral_model --out $(BUILD)/models/inductor2.lib

extracted: cells
	$(PY) -m areprim.extract --out $(BUILD)/extracted spiral_test prim_composed lna_core

# The datasheet's picture of the core, committed with its generator
pictures: cells
	$(PY) -m areprim.render $(BUILD)/gds/lna_core.gds doc/lna_core.png

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: pytest rules layoutcheck signoff

pytest: venv
	$(PY) -m pytest -q

rules: venv
	@test -n "$(wildcard $(BUILD)/gds/*.gds)" || { echo "no GDS in $(BUILD)/gds"; exit 1; }
	$(PY) -m areprim.checks.rules $(wildcard $(BUILD)/gds/*.gds)

layoutcheck: venv
	$(PY) -m areprim.checks.layout --table areprim/checks/layout_expected.toml $(BUILD)/gds

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# Every row with samples, at 300 samples in place of the configuration's
# 40. Each run's last lines give the rows' figures; CI does not run it.
mc: all
	signoff sim signoff/primitives.toml mirror --samples 300 --out $(BUILD)/mc/primitives
	signoff sim signoff/lna.toml sp --samples 300 --out $(BUILD)/mc/lna

# Developers copy the locked tables by hand, never CI. The pending list
# is taken once, because met rows are dropped from the project's copy.
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	cp -n ../shared/lock/signoff/pending signoff/pending
	chmod u+w signoff/*

clean:
	rm -rf $(BUILD)
