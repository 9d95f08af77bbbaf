# areprim

areprim is a Python library of parameterised layout primitives for the IHP SG13G2 process and of Hdl21 generators that compose them into blocks. Every generator takes one parameter record and returns both views of a cell: a layout drawn with klayout.db (with the kit's SG13_dev device PCells) and a schematic as an Hdl21 module, netlisted to SPICE. The first block it is built for is a fully integrated 2.38 GHz cascode LNA on sg13_lv_nmos at 1.2 V, biased through a 4-bit trim DAC from a MOS-only sensor.

## 1 Set-up

The two commands below are run from the repository's root. The first builds every layout, netlist and model from source into build/ (it makes the Python 3.11 virtual environment .venv first). The second runs the tests and the sign-off.

```
make all
make test
```

Four reports are printed on demand after `make all`: `.venv/bin/python -m areprim.spiral_model --report` gives a spiral's model figures (doc/primitives.rst, section 1), `.venv/bin/python -m areprim.spiral_model.mutual` gives the self-inductance of the LNA core's spirals and the mutual inductance and coupling factor of every pair as areprim/blocks/lna_layout.py places them, `.venv/bin/python -m areprim.sizing` gives the LNA's hand sizing, the sweep that chooses the centre of its input match, its three operating points and the doubled-Ls and substrate sweeps (doc/sizing.rst), and `.venv/bin/python -m areprim.lna_study` gives the studies of the extracted core: its three points beside the schematic's, the substrate, lead and coupling studies, the spirals' distance to their ties and the bench run times (doc/lna.rst). With `--centre` the last runs the candidates for Lg and Ld on the extracted core in place of the studies. The sizing report and the studies run `signoff sim` at every corner and take a few minutes each, the candidates about ten.

Pictures of layouts for the datasheets are drawn with KLayout's renderer and the kit's layer colours by `.venv/bin/python -m areprim.render build/gds/spiral_test.gds spiral_test.png`, and `make pictures` writes the core's, doc/lna_core.png. The picture is 900 pixels wide on a black background unless `--width` (100 to 4000) is given, `--cell` names the cell when the GDS has more than one top cell, and texts, fill exclusions and PWell.block are hidden. The PNG's text chunks name areprim.render and the cell.

`make mc` runs every specification row that has mismatch samples at 300 samples in place of the configuration's 40, and prints each row's figure. It takes several minutes and is not part of CI.

`make test` runs pytest, the project's own rule script and layout check on every layout in build/gds (`make rules` and `make layoutcheck`), and then `signoff run` on every configuration in signoff/. The CI job, `bash .ci/run`, installs what it needs, runs both commands and prints the open items of signoff/pending.

## 2 Tools the project needs

The machine must have the process kit ihp-sg13g2 under PDK_ROOT (default /opt/pdk), ngspice 45, Magic, KLayout and the `signoff` command. `signoff` is the project's sign-off: it judges DRC and LVS with the kit's decks, extracts parasitics, runs the project's benches over the corners and holds each figure against the specification tables in signoff/. Only a run whose last line is SIGNOFF PASS is signed off. A last line SIGNOFF OPEN means that everything that failed stands on the pending list signoff/pending, and is not signed off.

Python packages are installed from pyproject.toml: hdl21 and ihp-hdl21 7.0.0, klayout, numpy, scipy, scikit-rf, psutil and pytest. No package had to be replaced by another.

## 3 Layout of the repository

The folders hold the following.

| Path | Content |
|---|---|
| areprim/ | Layer and rule tables, drawing helpers, primitives, models, extraction, measurements and checks |
| benches/ | ngspice decks |
| signoff/ | Sign-off configurations, the locked specification tables and the pending list |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files taken from elsewhere, tests/faults planted faults |
| doc/ | Datasheets (primitives, measurement code, LNA sizing), own checks and the design review table |

The specification tables signoff/*.limits.toml are copies of the locked tables and are never edited. `make lock` copies them again for developers; CI never runs it.
