Rppd resistor bench
* ======================================================================
* rppd.sp                Resistance of rppd_test from its DC current
* ======================================================================

* ----------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------
.param vtest = 0.1

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vsupply vdd   0    {vdd}
vforce  a     0    {vtest}
vsense  b     0    0
xdut    a b 0 rppd_test

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.control
op
let r_ohm = v(a) / i(vsense)
print r_ohm
.endc

.end
