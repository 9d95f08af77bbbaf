Noise of the resistor network behind a port source, which the post refuses
* ======================================================================
* signoff_port.sp        A port source as the noise input
* ======================================================================

* ----------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------
.param rseries = 100
.param rshunt  = 1e12
.param rsink   = 150

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
vsource in   0    dc 0 ac 1 portnum 1 z0 50
rsource in   a    50
rseries a    out  {rseries}
rshunt  out  0    {rshunt}
rload   out  0    {rsink}

* The stub only gives signoff a cell to load
vstub   stub 0    0.1
xstub   stub 0    measure_stub

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.control
noise v(out) vsource lin 1 2.38e9 2.38e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
.endc

.end
