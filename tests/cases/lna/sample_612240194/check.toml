# ======================================================================
# check.toml             One mismatch sample of the sp bench on lna_core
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
name    = "ff_rbcs_cbcs"
process = "ff"
res     = "bcs"
cap     = "bcs"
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
name = "sp"
deck = "benches/sp.sp"

[[spec]]
name    = "idd_mc"
figure  = "sp.idd_ma"
max     = 6
samples = 2
corners = ["ff_rbcs_cbcs"]
reason  = "the sample's own point"
