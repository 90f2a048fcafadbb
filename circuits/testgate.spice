* testgate: passes D8 to TOUT while TEST is high, holds TOUT low otherwise
* The deck that uses it must include sg13g2_stdcell.spice once, at the top level.

.subckt testgate VDD VSS TEST D8 TOUT
xgate gated D8 TEST VDD VSS sg13g2_and2_1
* pad-side load of about 50 fF
xdrive TOUT gated VDD VSS sg13g2_buf_2
.ends testgate
