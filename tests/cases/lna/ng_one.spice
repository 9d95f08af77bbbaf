* ng_one.spice           Input device written with one finger for forty
.SUBCKT lna_core
+ RFIN RFOUT VDD VSS IBIAS
xm1
+ MID GATE SOURCE VSS
+ sg13_lv_nmos
+ w='400u' l='0.13u' ng='1' m='1'
.ENDS
