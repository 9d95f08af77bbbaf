* ======================================================================
* stub.spice             Stand-in cell for the signoff bench checks
* ======================================================================
.SUBCKT measure_stub A VSS
rstub A VSS 1k
.ENDS
