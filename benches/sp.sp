Cascode LNA core S-parameter and supply current bench
* ======================================================================
* sp.sp                  S-parameters, stability and idd of lna_core
* ======================================================================

.param ibias_ref = 245u

* ----------------------------------------------------------------------
* Supply and bias mirror
* ----------------------------------------------------------------------
* The mirror has a supply of its own, so that its reference branch,
* which belongs to the bench and not to the LNA, stays out of idd.
* IBIAS itself is counted in idd through vbias.
vsupply vdd    0      {vdd}
vmirror vddm   0      {vdd}
iref    ref    0      {ibias_ref}
xpref   ref    ref    vddm vddm sg13_lv_pmos w=40u l=0.5u ng=4
xpout   feed   ref    vddm vddm sg13_lv_pmos w=40u l=0.5u ng=4
vbias   feed   ibias  0

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
vport1  rfin   0      dc 0 ac 1 portnum 1 z0 50
vport2  rfout  0      dc 0 ac 1 portnum 2 z0 50
xdut    rfin   rfout  vdd  0    ibias lna_core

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
* The operating point is written for the post script's rail check. The
* sweep steps by 60 MHz from 0.1 GHz, so 2.38 GHz is a point of it.
.control
op
set filetype=ascii
write op.raw
let idd_ma = (-i(vsupply) + i(vbias)) * 1e3
print idd_ma
sp lin 166 100e6 10e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
