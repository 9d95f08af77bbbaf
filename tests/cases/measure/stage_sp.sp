Transconductance stage between two 50 ohm ports
* ======================================================================
* stage_sp.sp            S-parameters of a VCCS stage with resistors
* ======================================================================

* ----------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------
.param rin     = 100
.param rout    = 200
.param gm      = 20m
.param greturn = 0

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vport1  p1   0    dc 0 ac 1 portnum 1 z0 50
vport2  p2   0    dc 0 ac 1 portnum 2 z0 50
rin     p1   0    {rin}
rout    p2   0    {rout}

* Each VCCS draws current out of its output node in phase with the
* controlling voltage, so S21 and S12 are negative.
gforward p2  0    p1 0 {gm}
greturn  p1  0    p2 0 {greturn}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.control
sp lin 166 100e6 10e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
