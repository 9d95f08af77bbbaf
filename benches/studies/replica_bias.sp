* replica_bias.sp      plain replica bias fed from IBIAS, over supply
* ======================================================================
* Shows case 2 of the second plan review: the top of the replica stack
* is the gate line of M1's replica, so it can't rise to M1's drain
* voltage. The load is an ideal 0 V source, which is a study only.
* Run: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . ;
*      PDK=ihp-sg13g2 ngspice -b replica_bias.sp
* ======================================================================

.lib cornerMOSlv.lib mos_ff
.temp 50
.param supply=1.32

* core device and cascode at a ratio of 20
vdd   vdd 0   {supply}
xm1   d1  g1  0   0  sg13_lv_nmos w=300u l=0.13u ng=60
xm2   d2  vdd d1  0  sg13_lv_nmos w=300u l=0.13u ng=60
vload vdd d2  0

* replica of both, IBIAS into the top of the stack
ib    vdd nb  225u
xr2   nb  vdd nr1 0  sg13_lv_nmos w=15u l=0.13u ng=3
xr1   nr1 nb  0   0  sg13_lv_nmos w=15u l=0.13u ng=3
rg    nb  g1  5k

.control
foreach supply 1.08 1.2 1.32
    alter vdd dc = $supply
    op
    echo "vdd = $supply"
    print v(nr1) v(d1) i(vload)/225e-6
end
.endc
.end
