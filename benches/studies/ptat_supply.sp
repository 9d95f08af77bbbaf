PTAT generator supply study
* ======================================================================
* ptat_supply.sp       supply error of the MOS-only PTAT generator
* ======================================================================
* Run from a folder holding this deck and a copy of the kit's .spiceinit:
*   PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ptat_supply.sp
* VPTAT is the drain of the triode MOS. The supply error is turned into
* degrees with the generator's own slope between 0 C and 50 C at 1.2 V.
* ======================================================================

.lib cornerMOSlv.lib mos_tt
.param supply=1.2 gate={supply} wp=4u lp=1u ngp=1 cascode=0
.param bypass={cascode > 0.5 ? 1e15 : 1e-3}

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
vdd    vdd 0   {supply}
vcore  vdd vc  0
vsu    vdd vs  0

* PMOS loop
xp1    p   p   vc  vc  sg13_lv_pmos w={wp}  l={lp} ng={ngp}
xp2    ng  p   vc  vc  sg13_lv_pmos w={wp}  l={lp} ng={ngp}

* weak-inversion pair at an area ratio of 8
xn1    d1  ng  0   0   sg13_lv_nmos w=4u    l=1u  ng=1
xn2    d2  ng  ns  0   sg13_lv_nmos w=4u    l=1u  ng=1 m=8

* NMOS cascodes on an ideal bias, shorted unless cascode=1
vcas   cas 0   0.75
xc1    ng  cas d1  0   sg13_lv_nmos w=4u    l=1u  ng=1
xc2    p   cas d2  0   sg13_lv_nmos w=4u    l=1u  ng=1 m=8
rb1    ng  d1  {bypass}
rb2    p   d2  {bypass}

* triode MOS that sets the PTAT current, VPTAT at its drain
* Its gate source follows the supply unless the gate is fixed.
vgate  nr  0   {gate}
xr     ns  nr  0   0   sg13_lv_nmos w=0.15u l=10u ng=1

* start-up branch
xs1    x1  0   vs  vs  weak_pullup
xs2    x   0   x1  vs  weak_pullup
xs3    x   ng  0   0   sg13_lv_nmos w=4u    l=1u   ng=1
xs4    p   x   ng  0   sg13_lv_nmos w=1u    l=0.5u ng=1

.control
* ------------------------------------------------------------------
* plain loop, then one change at a time
* ------------------------------------------------------------------
foreach pass 1 2 3 4 5
    if $pass = 1
        set loop = plain
    end
    if $pass = 2
        set loop = long_pmos
        alterparam wp=16u
        alterparam lp=4u
        alterparam ngp=2
    end
    if $pass = 3
        set loop = fixed_gate
        alterparam wp=4u
        alterparam lp=1u
        alterparam ngp=1
        alterparam gate=1.2
    end
    if $pass = 4
        set loop = cascode
        alterparam gate={supply}
        alterparam cascode=1
    end
    if $pass = 5
        set loop = cascode_long_pmos
        alterparam wp=16u
        alterparam lp=4u
        alterparam ngp=2
    end

    * VPTAT over supply at 27 C
    * Each op starts a new plot, so results are kept as variables.
    foreach supply 1.08 1.2 1.32
        alterparam supply=$supply
        reset
        option temp=27
        op
        let result = v(ns)
        set vptat_$supply = "$&result"
        let result = i(vcore)
        set icore_$supply = "$&result"
    end

    * own temperature slope at 1.2 V
    alterparam supply=1.2
    foreach celsius 0 50
        reset
        option temp=$celsius
        op
        let result = v(ns)
        set vptat_t$celsius = "$&result"
    end

    * supply slope and the errors it makes in degrees
    let vlow   = $vptat_1.08
    let vmid   = $vptat_1.2
    let vhigh  = $vptat_1.32
    let slope  = ($vptat_t50 - $vptat_t0)/50
    let supply_pct_per_v = (vhigh - vlow)/0.24/vmid*100
    let slope_uv_per_c   = slope*1e6
    let error_low_c      = (vlow - vmid)/slope
    let error_high_c     = (vhigh - vmid)/slope
    let vlow_mv  = vlow*1e3
    let vmid_mv  = vmid*1e3
    let vhigh_mv = vhigh*1e3
    let ilow_na  = $icore_1.08*1e9
    let imid_na  = $icore_1.2*1e9
    let ihigh_na = $icore_1.32*1e9

    echo "{$loop}_vptat_1v08_mv = $&vlow_mv"
    echo "{$loop}_vptat_1v20_mv = $&vmid_mv"
    echo "{$loop}_vptat_1v32_mv = $&vhigh_mv"
    echo "{$loop}_icore_1v08_na = $&ilow_na"
    echo "{$loop}_icore_1v20_na = $&imid_na"
    echo "{$loop}_icore_1v32_na = $&ihigh_na"
    echo "{$loop}_vptat_supply_pct_per_v = $&supply_pct_per_v"
    echo "{$loop}_vptat_slope_uv_per_c = $&slope_uv_per_c"
    echo "{$loop}_error_1v08_c = $&error_low_c"
    echo "{$loop}_error_1v32_c = $&error_high_c"
end
.endc

.end
