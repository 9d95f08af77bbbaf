Cascode LNA core noise figure bench
* ======================================================================
* noise.sp               Noise figure of lna_core at 2.38 GHz
* ======================================================================

.param ibias_ref = 245u

* ----------------------------------------------------------------------
* Supply and bias mirror
* ----------------------------------------------------------------------
vsupply vdd    0      {vdd}
vmirror vddm   0      {vdd}
iref    ref    0      {ibias_ref}
xpref   ref    ref    vddm vddm sg13_lv_pmos w=40u l=0.5u ng=4
xpout   ibias  ref    vddm vddm sg13_lv_pmos w=40u l=0.5u ng=4

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
vsource source 0      dc 0 ac 1
rsource source rfin   50
xdut    rfin   rfout  vdd  0    ibias lna_core
rload   rfout  0      50

* ----------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------
* ngspice's first Newton pass from its zero start can settle on a root of
* the device models far outside the rails. In one mismatch sample it put
* the cascode gate line, held at VDD only through an rppd whose model
* current saturates, at -1.3e14 V. Gmin stepping first keeps every node
* anchored while the operating point is found.
.option noopiter

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The operating point is written for the post script's rail check, and
* the noise analysis solves the same point with the same options.
.control
op
set filetype=ascii
write op.raw
noise v(rfout) vsource lin 1 2.38e9 2.38e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
.endc

.end
