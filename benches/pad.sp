Resistive pad loss and noise figure bench
* ======================================================================
* pad.sp                 S-parameters and noise figure of nf_pad
* ======================================================================

* ----------------------------------------------------------------------
* S-parameter circuit
* ----------------------------------------------------------------------
vsupply vdd    0      {vdd}
vport1  sp_in  0      dc 0 ac 1 portnum 1 z0 50
vport2  sp_out 0      dc 0 ac 0 portnum 2 z0 50
xsp     sp_in  sp_out 0 nf_pad

* ----------------------------------------------------------------------
* Noise circuit
* ----------------------------------------------------------------------
* A second copy of the pad is driven from a plain source and resistor,
* because the post script takes the noise of rsource and rload by name.
vsource source 0      dc 0 ac 1
rsource source in     50
xdut    in     out    0 nf_pad
rload   out    0      50

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The sweep steps by 20 MHz from 0.1 GHz, so 2.38 GHz is a point of it.
.control
set wr_singlescale
set wr_vecnames
sp lin 496 0.1e9 10e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(out) vsource lin 1 2.38e9 2.38e9 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
.endc

.end
