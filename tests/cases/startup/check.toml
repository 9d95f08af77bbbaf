# ======================================================================
# check.toml             Start-up row on lna_core at three corners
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
temp    = 27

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

[library]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name   = "lna_core"
layout = ""

# ----------------------------------------------------------------------
# Models, bench and row
# ----------------------------------------------------------------------

[spice]
include = ["build/models/inductor2.lib"]

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name   = "startup"
figure = "startup.startup_deviation"
max    = 0.01
