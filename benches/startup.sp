Cascode LNA core start-up bench
* ======================================================================
* startup.sp             Start-up of lna_core from a VDD ramp
* ======================================================================

.param ibias_ref = 245u
.param ramp      = 10n
.param base      = 0

* ----------------------------------------------------------------------
* Supply and bias mirror
* ----------------------------------------------------------------------
* Every source rises from base times its final value, with the supply,
* so the mirror and its reference start with the core. The runs ramp
* from 0, and the operating point is taken with base = 1.
vsupply vdd    0      pwl(0 {base*vdd}       {ramp} {vdd})
vmirror vddm   0      pwl(0 {base*vdd}       {ramp} {vdd})
iref    ref    0      pwl(0 {base*ibias_ref} {ramp} {ibias_ref})
xpref   ref    ref    vddm vddm sg13_lv_pmos w=40u l=0.5u ng=4
xpout   feed   ref    vddm vddm sg13_lv_pmos w=40u l=0.5u ng=4
vbias   feed   ibias  0

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
rport1  rfin   0      50
rport2  rfout  0      50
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
* Each run starts from every node at 0 V and settles for 5 us after its
* ramp. Its last microsecond is compared with the operating point, so a
* wrong state and a lasting oscillation both show in startup_deviation.
.control

* 10 ns ramp
tran 2n 5.01u uic
let idd = (-i(vsupply) + i(vbias)) * 1e3
meas tran fast_idd_ma      find idd at=5.01u
meas tran fast_tail_min_ma min  idd from=4.01u  to=5.01u
meas tran fast_tail_max_ma max  idd from=4.01u  to=5.01u

* 10 us ramp
alterparam ramp = 10u
reset
tran 2n 15.01u uic
let idd = (-i(vsupply) + i(vbias)) * 1e3
meas tran slow_idd_ma      find idd at=15.01u
meas tran slow_tail_min_ma min  idd from=14.01u to=15.01u
meas tran slow_tail_max_ma max  idd from=14.01u to=15.01u

* Operating point at full supply
alterparam base = 1
reset
op
set filetype=ascii
write op.raw
let idd_op_ma = (-i(vsupply) + i(vbias)) * 1e3
print idd_op_ma

* Largest departure in either tail
* The runs' figures stay in their own plots, tran1 and tran2.
let deviation    = vector(4)
let deviation[0] = abs(tran1.fast_tail_min_ma / idd_op_ma - 1)
let deviation[1] = abs(tran1.fast_tail_max_ma / idd_op_ma - 1)
let deviation[2] = abs(tran2.slow_tail_min_ma / idd_op_ma - 1)
let deviation[3] = abs(tran2.slow_tail_max_ma / idd_op_ma - 1)
let startup_deviation = vecmax(deviation)
print startup_deviation

.endc

.end
