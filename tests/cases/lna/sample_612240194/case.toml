# ======================================================================
# case.toml              Mismatch sample with a nonphysical operating point
# ======================================================================

# Sample 194 of the draw `signoff sim signoff/lna.toml sp --samples 300
# --seed 20261224` at the most-current point, on the core of release 0.1
# (lna_core.spice and inductor2.lib beside this file). Under old_sp.sp
# the first Newton pass gives idd 1722.7 mA with the cascode gate line
# near -1.35e14 V; gmin stepping first gives 4.447 mA.
corner  = "ff_rbcs_cbcs"
process = "ff"
res     = "bcs"
cap     = "bcs"
temp    = 50
vdd     = 1.32
seed    = 612240194

nonphysical_idd_ma = 1722.7
physical_idd_ma    = 4.447
