* A port source as the noise input: its own 50 ohm is noiseless, and NF reads 7.37 dB for 3.25 dB
* ======================================================================
* port.sp                A port source as the noise bench's input
* ======================================================================
.options temp=50
vsource source 0 dc 0 ac 1 portnum 1 z0 50
rsource source in 50
rterm   in 0 50
g1      out 0 in 0 -0.2
rload   out 0 50
.control
noise v(out) vsource lin 1 2.38e9 2.38e9 1
setplot noise1
print all
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
op
print v(in) i(vsource)
ac lin 1 2.38e9 2.38e9
print v(in) v(source)
.endc
.end
