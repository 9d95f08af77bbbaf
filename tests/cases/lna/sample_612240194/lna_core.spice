* lna_core of release 0.1 (commit 3737380), written by python -m areprim.build lna_core
.SUBCKT lna_core_cin
+ PLUS MINUS 
* No parameters

xunit_0_0
+ PLUS MINUS 
+ cap_cmim
+ w='41u' l='41u' m='1' 

xunit_0_1
+ PLUS MINUS 
+ cap_cmim
+ w='41u' l='41u' m='1' 

.ENDS

.SUBCKT lna_core_cout
+ PLUS MINUS 
* No parameters

xunit_0_0
+ PLUS MINUS 
+ cap_cmim
+ w='18u' l='18u' m='1' 

.ENDS

.SUBCKT lna_core_rcas
+ A B VSS 
* No parameters

xsegment_0
+ A B VSS 
+ rppd
+ w='0.5u' l='10u' b='0' m='1' 

.ENDS

.SUBCKT lna_core_ccas
+ PLUS MINUS 
* No parameters

xunit_0_0
+ PLUS MINUS 
+ cap_cmim
+ w='50u' l='50u' m='1' 

xunit_0_1
+ PLUS MINUS 
+ cap_cmim
+ w='50u' l='50u' m='1' 

xunit_1_0
+ PLUS MINUS 
+ cap_cmim
+ w='50u' l='50u' m='1' 

xunit_1_1
+ PLUS MINUS 
+ cap_cmim
+ w='50u' l='50u' m='1' 

.ENDS

.SUBCKT lna_core_bias_upper
+ A B VSS 
* No parameters

xsegment_0
+ A joint_1 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_1
+ joint_1 joint_2 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_2
+ joint_2 B VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

.ENDS

.SUBCKT lna_core_bias_lower
+ A B VSS 
* No parameters

xsegment_0
+ A joint_1 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_1
+ joint_1 joint_2 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_2
+ joint_2 joint_3 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_3
+ joint_3 joint_4 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_4
+ joint_4 joint_5 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_5
+ joint_5 joint_6 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_6
+ joint_6 B VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

.ENDS

.SUBCKT lna_core_bias_feed
+ A B VSS 
* No parameters

xsegment_0
+ A joint_1 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_1
+ joint_1 joint_2 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_2
+ joint_2 joint_3 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_3
+ joint_3 joint_4 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_4
+ joint_4 joint_5 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_5
+ joint_5 joint_6 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_6
+ joint_6 joint_7 VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

xsegment_7
+ joint_7 B VSS 
+ rppd
+ w='0.5u' l='27u' b='0' m='1' 

.ENDS

.SUBCKT lna_core_bias_miller
+ PLUS MINUS 
* No parameters

xunit_0_0
+ PLUS MINUS 
+ cap_cmim
+ w='20u' l='20u' m='1' 

.ENDS

.SUBCKT lna_core_bias_shunt
+ PLUS MINUS 
* No parameters

xunit_0_0
+ PLUS MINUS 
+ cap_cmim
+ w='26u' l='26u' m='1' 

xunit_0_1
+ PLUS MINUS 
+ cap_cmim
+ w='26u' l='26u' m='1' 

xunit_1_0
+ PLUS MINUS 
+ cap_cmim
+ w='26u' l='26u' m='1' 

xunit_1_1
+ PLUS MINUS 
+ cap_cmim
+ w='26u' l='26u' m='1' 

.ENDS

.SUBCKT lna_core_bias
+ VDD VSS IBIAS VG VC 
* No parameters

xreplica
+ middle VG VSS VSS 
+ sg13_lv_nmos
+ w='20u' l='0.13u' ng='2' m='1' 

xcascode
+ IBIAS VC middle VSS 
+ sg13_lv_nmos
+ w='20u' l='0.13u' ng='2' m='1' 

xsense
+ sense IBIAS tail VSS 
+ sg13_lv_nmos
+ w='10u' l='0.5u' ng='2' m='1' 

xreference
+ reference ref tail VSS 
+ sg13_lv_nmos
+ w='10u' l='0.5u' ng='2' m='1' 

xsense_load
+ sense sense VDD VDD 
+ sg13_lv_pmos
+ w='10u' l='0.5u' ng='2' m='1' 

xsource
+ VG sense VDD VDD 
+ sg13_lv_pmos
+ w='10u' l='0.5u' ng='2' m='1' 

xreference_load
+ reference reference VDD VDD 
+ sg13_lv_pmos
+ w='10u' l='0.5u' ng='2' m='1' 

xturn_feed
+ turn reference VDD VDD 
+ sg13_lv_pmos
+ w='10u' l='0.5u' ng='2' m='1' 

xturn
+ turn turn VSS VSS 
+ sg13_lv_nmos
+ w='4u' l='0.5u' ng='2' m='1' 

xsink
+ VG turn VSS VSS 
+ sg13_lv_nmos
+ w='4u' l='0.5u' ng='2' m='1' 

xtail_diode
+ feed feed VSS VSS 
+ sg13_lv_nmos
+ w='4u' l='1u' ng='2' m='1' 

xtail
+ tail feed VSS VSS 
+ sg13_lv_nmos
+ w='4u' l='1u' ng='2' m='1' 

xupper
+ VDD ref VSS 
+ lna_core_bias_upper
* No parameters


xlower
+ ref VSS VSS 
+ lna_core_bias_lower
* No parameters


xfeed
+ VDD feed VSS 
+ lna_core_bias_feed
* No parameters


xmiller
+ VG IBIAS 
+ lna_core_bias_miller
* No parameters


xshunt
+ IBIAS VSS 
+ lna_core_bias_shunt
* No parameters


.ENDS

.SUBCKT lna_core_rgate
+ A B VSS 
* No parameters

xsegment_0
+ A B VSS 
+ rppd
+ w='0.5u' l='10u' b='0' m='1' 

.ENDS

.SUBCKT lna_core
+ RFIN RFOUT VDD VSS IBIAS 
* No parameters

xcin
+ RFIN LGIN 
+ lna_core_cin
* No parameters


xlg
+ LGIN GATE VSS 
+ inductor2
+ w='14u' s='2.1u' d='200u' nr_r='4' 

xm1
+ MID GATE SOURCE VSS 
+ sg13_lv_nmos
+ w='400u' l='0.13u' ng='40' m='1' 

xls
+ SOURCE VSS VSS 
+ inductor2
+ w='20u' s='2.1u' d='320u' nr_r='1' 

xm2
+ DRAIN CASGATE MID VSS 
+ sg13_lv_nmos
+ w='400u' l='0.13u' ng='40' m='1' 

xld
+ VDD DRAIN VSS 
+ inductor2
+ w='20u' s='2.1u' d='300u' nr_r='3' 

xcout
+ RFOUT DRAIN 
+ lna_core_cout
* No parameters


xrcas
+ VDD CASGATE VSS 
+ lna_core_rcas
* No parameters


xccas
+ CASGATE VSS 
+ lna_core_ccas
* No parameters


xbias
+ VDD VSS IBIAS VG CASGATE 
+ lna_core_bias
* No parameters


xrgate
+ VG GATE VSS 
+ lna_core_rgate
* No parameters


.ENDS

