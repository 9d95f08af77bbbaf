Composed primitives bias bench
* ======================================================================
* composed.sp            Bias currents of prim_composed at one point
* ======================================================================

* ----------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------
.param idref = 20u
.param vin   = 0.8
.param vdac  = 0.6

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vsupply vdd   0     {vdd} ac 1
vinp    inp   0     {vin}
vinn    inn   0     {vin}
voutp   outp  0     {vdd}
voutn   outn  0     {vdd}
vsource source 0     {vdd}
vfeed   source feed 0
idref   feed  idref {idref}
vdac    idac  0     {vdac}
vcode   code  0     {vdd}
xdut    vdd 0 inp inn outp outn idref idac code code code code prim_composed

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The DAC's reference feed has a source of its own, so the supply carries
* the reference resistor's current alone. With every bit on the DAC passes
* 15 steps of half its reference each, because its reference is two units.
* The operating point is written for the post script's rail check.
.control
op
set filetype=ascii
write op.raw
let iref_ua  = -i(vsupply) * 1e6
let tail_ua  = -(i(voutp) + i(voutn)) * 1e6
let idac_ua  = -i(vdac) * 1e6
let dac_full = -i(vdac) / (7.5 * i(vfeed))
print iref_ua tail_ua idac_ua dac_full

* Supply ripple carried onto VDDF at the LNA's frequency
ac lin 1 2.38e9 2.38e9
let ripple_db = db(v(xdut.vddf))
print ripple_db
.endc

.end
