* ------------------------------------------------------------------------------
* hvthxor_x1.cdl   Schematic of the sleep-gated THxor gate
* ------------------------------------------------------------------------------

.SUBCKT hvthxor_x1 A B C D S Z VDD VSS
*.PININFO A:I B:I C:I D:I S:I Z:O VDD:B VSS:B
* threshold network, X low when A and B, or C and D, are high
MN0 n1 A VSS VSS sg13_hv_nmos W=1.7u L=0.45u
MN1 X B n1 VSS sg13_hv_nmos W=1.7u L=0.45u
MN2 n2 C VSS VSS sg13_hv_nmos W=1.7u L=0.45u
MN3 X D n2 VSS sg13_hv_nmos W=1.7u L=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP1 p1 B VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP2 X C p1 VDD sg13_hv_pmos W=3.4u L=0.40u
MP3 X D p1 VDD sg13_hv_pmos W=3.4u L=0.40u
* output inverter, pull-up gated by S, sleep pull-down
MN4 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN5 Z S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP4 p2 S VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP5 Z X p2 VDD sg13_hv_pmos W=3.4u L=0.40u
.ENDS hvthxor_x1
