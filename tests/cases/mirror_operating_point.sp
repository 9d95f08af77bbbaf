Mirror operating point case, written by tests/test_mirror.py
iref    0    iin  200u
xdut    iin  iout 0 mirror_test
ehold   iout 0    iin 0 1
.control
op
let gm_over_id = @n.xdut.xinput_0.nsg13_lv_nmos[gm] / @n.xdut.xinput_0.nsg13_lv_nmos[ids]
let vin = v(iin)
print gm_over_id vin
.endc
.end
