* ======================================================================
* ideal_pad_75.spice     Ideal 8 dB pad matched to 75 ohm
* ======================================================================
* Rp = 75 (K + 1) / (K - 1) and Rs = 75 (K^2 - 1) / (2 K), K = 10^(8/20)
.subckt nf_pad IN OUT VSS
rshunt_in  IN  VSS 174.213801
rseries    IN  OUT 79.266722
rshunt_out OUT VSS 174.213801
.ends nf_pad
