MIM capacitor array bench
* ======================================================================
* cmim.sp                Capacitance of cmim_array_test at 1 MHz
* ======================================================================

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vsupply vdd   0    {vdd}
vdrive  plus  0    dc 0 ac 1
xdut    plus 0 cmim_array_test

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The plate current of a 1 V drive is omega C, so C follows from its
* imaginary part.
.control
ac lin 1 1e6 1e6
let c_ff = -imag(i(vdrive)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc

.end
