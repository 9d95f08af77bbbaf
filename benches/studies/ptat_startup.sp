PTAT generator start-up study
* ======================================================================
* ptat_startup.sp      start-up of a plain MOS-only PTAT generator
* ======================================================================
* Run from a folder holding this deck and a copy of the kit's .spiceinit:
*   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ptat_startup.sp
* The ff half runs on ptat_startup_ff.cir, a copy that the deck writes
* with sed into the same folder (corner changed, control block removed).
* The sources, probes, bleed and force resistor are study parts only.
* ======================================================================

.lib cornerMOSlv.lib mos_ss
.param supply=1.08 ramp=1u startup=0 rbleed=1e15 rforce=1e15

* ------------------------------------------------------------------
* four long PMOS in series, half the start-up pull-up
* ------------------------------------------------------------------
.subckt weak_pullup d g s b
xa     na  g   s   b   sg13_lv_pmos w=0.15u l=10u ng=1
xb     nb  g   na  b   sg13_lv_pmos w=0.15u l=10u ng=1
xc     nc  g   nb  b   sg13_lv_pmos w=0.15u l=10u ng=1
xd     d   g   nc  b   sg13_lv_pmos w=0.15u l=10u ng=1
.ends

* ------------------------------------------------------------------
* generator
* ------------------------------------------------------------------

* supply and probes
vdd    vdd 0   dc {supply} pwl(0 0 {ramp} {supply})
vcore  vdd vc  0
vsu    vdd vs  0
vret   ng2 ng  0
vmn    ng  nd  0

* PMOS loop
xp1    p   p   vc  vc  sg13_lv_pmos w=4u    l=1u   ng=1
xp2    ng2 p   vc  vc  sg13_lv_pmos w=4u    l=1u   ng=1

* weak-inversion pair at an area ratio of 8
xn1    nd  ng  0   0   sg13_lv_nmos w=4u    l=1u   ng=1
xn2    p   ng  ns  0   sg13_lv_nmos w=4u    l=1u   ng=1 m=8

* triode MOS that sets the PTAT current, VPTAT at its drain
xr     ns  vdd 0   0   sg13_lv_nmos w=0.15u l=10u  ng=1

* start-up branch
* The pull-up gates follow VDD when startup=0, which turns the branch off.
een    en  0   vdd 0   {1-startup}
xs1    x1  en  vs  vs  weak_pullup
xs2    x   en  x1  vs  weak_pullup
xs3    x   ng  0   0   sg13_lv_nmos w=4u    l=1u   ng=1
xs4    p   x   ng  0   sg13_lv_nmos w=1u    l=0.5u ng=1

* bleed on the gate line, which gives the loop a stable zero state
rbleed nd  0   {rbleed}

* loop breaker, a short only for the return sweep
vforce nf  0   0
rforce nf  ng  {rforce}

* zero-current guess for op
.nodeset v(p)=1.08 v(ng)=0 v(ns)=0 v(x)=0

.control
* ------------------------------------------------------------------
* ss, 0 C, 1.08 V, no start-up branch, without and with the bleed
* ------------------------------------------------------------------
set celsius = 0
foreach bleed 1e15 10meg
    if $bleed = 1e15
        set case = plain
    else
        set case = bleed
    end
    alterparam rbleed=$bleed

    * op from the zero-current guess
    alterparam rforce=1e15
    alterparam ramp=1u
    reset
    option temp=$celsius
    op
    let result = v(ns)*1e3
    echo "ss_{$case}_op_vptat_mv = $&result"
    let result = i(vcore)*1e9
    echo "ss_{$case}_op_icore_na = $&result"

    * return ratio of the loop with V(ng) forced
    * Each sign change of gain-1 is one DC state of the closed loop.
    alterparam rforce=1m
    reset
    option temp=$celsius
    dc vforce 0.005 0.35 0.001
    let gain  = i(vret)/i(vmn)
    let above  = gain gt 1
    let count  = length(above)
    let flips  = abs(above[1,count-1] - above[0,count-2])
    let states = mean(flips)*(count - 1)
    meas dc gain_min min gain from=0.005 to=0.2
    echo "ss_{$case}_loop_gain_min_below_200mv = $&gain_min"
    echo "ss_{$case}_dc_states = $&states"
    meas dc first_state find v(ng) when gain=1 cross=1
    let result = first_state*1e3
    echo "ss_{$case}_first_state_ng_mv = $&result"

    * ramps from zero, every node discharged
    * Figures are read short of the stop time, whose last current point is off.
    alterparam rforce=1e15
    reset
    option temp=$celsius
    tran 10n 200u uic
    meas tran final_i find i(vcore) at=190u
    meas tran final_v find v(ns) at=190u
    let result = final_i*1e9
    echo "ss_{$case}_fast_icore_na = $&result"
    let result = final_v*1e3
    echo "ss_{$case}_fast_vptat_mv = $&result"
    if $bleed = 1e15
        meas tran start when i(vcore)=300n cross=1
        let result = start*1e6
        echo "ss_{$case}_fast_start_us = $&result"
    end

    alterparam ramp=1m
    reset
    option temp=$celsius
    tran 1u 2m uic
    meas tran final_i find i(vcore) at=1.9m
    meas tran final_v find v(ns) at=1.9m
    let result = final_i*1e9
    echo "ss_{$case}_slow_icore_na = $&result"
    let result = final_v*1e3
    echo "ss_{$case}_slow_vptat_mv = $&result"
end

* ------------------------------------------------------------------
* with the start-up branch and the bleed, ss 0 C 1.08 V, ff 50 C 1.32 V
* ------------------------------------------------------------------
shell sed -e 's/mos_ss/mos_ff/' -e '/^\.control/,/^\.endc/d' ptat_startup.sp > ptat_startup_ff.cir

foreach pass 1 2
    set corner = ss
    if $pass = 2
        set corner = ff
        source ptat_startup_ff.cir
        set celsius = 50
        alterparam supply=1.32
    end
    alterparam startup=1
    alterparam rbleed=10meg
    alterparam rforce=1e15

    alterparam ramp=1u
    reset
    option temp=$celsius
    tran 10n 200u uic
    meas tran final_i find i(vcore) at=190u
    meas tran final_b find i(vsu) at=190u
    meas tran final_x find v(x) at=190u
    meas tran final_v find v(ns) at=190u
    meas tran start when i(vcore)=300n cross=1
    let result = final_i*1e9
    echo "{$corner}_startup_fast_icore_na = $&result"
    let result = final_v*1e3
    echo "{$corner}_startup_fast_vptat_mv = $&result"
    let result = final_b*1e9
    echo "{$corner}_startup_fast_branch_na = $&result"
    let result = final_x*1e3
    echo "{$corner}_startup_fast_x_mv = $&result"
    let result = start*1e6
    echo "{$corner}_startup_fast_start_us = $&result"

    alterparam ramp=1m
    reset
    option temp=$celsius
    tran 1u 2m uic
    meas tran final_i find i(vcore) at=1.9m
    meas tran final_b find i(vsu) at=1.9m
    meas tran start_vdd find v(vdd) when i(vcore)=300n cross=1
    let result = final_i*1e9
    echo "{$corner}_startup_slow_icore_na = $&result"
    let result = final_b*1e9
    echo "{$corner}_startup_slow_branch_na = $&result"
    echo "{$corner}_startup_slow_vdd_at_start_v = $&start_vdd"
end
.endc

.end
