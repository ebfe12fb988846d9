* ------------------------------------------------------------------------------
* hvth22_x1.cdl   Schematic of the sleep-gated TH22 gate
* ------------------------------------------------------------------------------

.SUBCKT hvth22_x1 A B S Z VDD VSS
*.PININFO A:I B:I S:I Z:O VDD:B VSS:B
* threshold network, X low when A and B are high
MN0 n1 A VSS VSS sg13_hv_nmos W=1.7u L=0.45u
MN1 X B n1 VSS sg13_hv_nmos W=1.7u L=0.45u
MP0 X A VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP1 X B VDD VDD sg13_hv_pmos W=2.0u L=0.40u
* output inverter, pull-up gated by S, sleep pull-down
MN2 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Z S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP2 p1 S VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP3 Z X p1 VDD sg13_hv_pmos W=3.4u L=0.40u
.ENDS hvth22_x1
