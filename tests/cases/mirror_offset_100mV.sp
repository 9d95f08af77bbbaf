Unit mirror ratio bench (offset case written by tests/test_mirror.py)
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
ehold   hold shift    iin 0 1
vshift  shift 0 {step}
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
let gds = @n.xdut.xoutput_0.nsg13_lv_nmos[gds]
let ids = @n.xdut.xoutput_0.nsg13_lv_nmos[ids]
print gds ids
.endc

.param step = 0.1
.end