# ======================================================================
# signoff_check.toml     Post scripts run by signoff on ideal networks
# ======================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 50

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 0

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = 50

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

[[cell]]
name      = "measure_stub"
layout    = ""
schematic = "tests/cases/measure/stub.spice"

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

[[bench]]
name = "measure_sp"
deck = "tests/cases/measure/signoff_sp.sp"
post = ".venv/bin/python -m areprim.measure.sparams"

[[bench]]
name = "measure_noise"
deck = "tests/cases/measure/signoff_noise.sp"
post = ".venv/bin/python -m areprim.measure.noise"

[[spec]]
name   = "s21"
figure = "measure_sp.s21_db"
min    = -10

[[spec]]
name   = "nf"
figure = "measure_noise.nf_db"
max    = 10

[[bench]]
name = "measure_short"
deck = "tests/cases/measure/signoff_short.sp"
post = ".venv/bin/python -m areprim.measure.sparams"

[[bench]]
name = "measure_port"
deck = "tests/cases/measure/signoff_port.sp"
post = ".venv/bin/python -m areprim.measure.noise"
