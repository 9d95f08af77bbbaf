* Two noise runs: setplot noise1 reads the first, 3.25 dB, where the second gives 0.46 dB
* ======================================================================
* twice.sp               A deck that runs noise twice
* ======================================================================
.options temp=50
vsource source 0 dc 0 ac 1
rsource source in 50
rterm   in 0 {rt}
.param rt=50
g1      out 0 in 0 -0.2
rload   out 0 50
.control
noise v(out) vsource lin 1 2.38e9 2.38e9 1
alterparam rt=500
reset
noise v(out) vsource lin 1 2.38e9 2.38e9 1
setplot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
setplot noise2
wrdata noise2.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
.endc
.end
