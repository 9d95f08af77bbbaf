* ======================================================================
* ideal_pad_50.spice     Ideal 8 dB pad matched to 50 ohm
* ======================================================================
* Rp = 50 (K + 1) / (K - 1) and Rs = 50 (K^2 - 1) / (2 K), K = 10^(8/20)
.subckt nf_pad IN OUT VSS
rshunt_in  IN  VSS 116.142534
rseries    IN  OUT 52.844482
rshunt_out OUT VSS 116.142534
.ends nf_pad
