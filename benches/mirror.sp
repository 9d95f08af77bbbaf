Unit mirror ratio bench
* ======================================================================
* mirror.sp              Output over input current of mirror_test
* ======================================================================

* ----------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------
.param iref = 200u

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vsupply vdd  0    {vdd}
vfeed   vdd  feed 0
iref    feed iin  {iref}
xdut    iin  iout 0 mirror_test

* The output drain follows the input's drain voltage exactly, so that the
* ratio shows matching alone and no channel-length modulation.
ehold   hold 0    iin 0 1
vsense  hold iout 0

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The operating point is written for the post script's rail check.
.control
op
set filetype=ascii
write op.raw
let ratio = i(vsense) / i(vfeed)
print ratio
.endc

.end
