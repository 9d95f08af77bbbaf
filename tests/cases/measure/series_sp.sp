Series resistor between two 50 ohm ports
* ======================================================================
* series_sp.sp           S-parameters of one series resistor
* ======================================================================

* ----------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------
.param rseries = 100

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vport1  p1   0    dc 0 ac 1 portnum 1 z0 50
vport2  p2   0    dc 0 ac 1 portnum 2 z0 50
rseries p1   p2   {rseries}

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
