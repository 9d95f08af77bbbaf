* own_m.spice            An own subcircuit repeated by m= instead of by instances
.SUBCKT lna_core_cin
+ PLUS MINUS
xunit_0_0
+ PLUS MINUS
+ cap_cmim
+ w='41u' l='41u' m='1'
.ENDS

.SUBCKT lna_core
+ RFIN RFOUT VDD VSS IBIAS
xcin
+ RFIN LGIN
+ lna_core_cin
+ m='2'
xlg
+ LGIN GATE VSS
+ inductor2
+ w='14u' s='2.1u' d='200u' nr_r='4'
.ENDS
