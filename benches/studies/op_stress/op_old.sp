Cascode LNA core operating point, first Newton pass
* ======================================================================
* op_old.sp              Operating point of lna_core as release 0.1 solved it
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
* Analysis
* ----------------------------------------------------------------------
.control
op
set filetype=ascii
write op.raw
let idd_ma = (-i(vsupply) + i(vbias)) * 1e3
print idd_ma
.endc

.end
