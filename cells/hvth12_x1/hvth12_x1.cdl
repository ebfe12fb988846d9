* ------------------------------------------------------------------------------
* hvth12_x1.cdl   Schematic of the sleep-gated TH12 gate
* ------------------------------------------------------------------------------

.SUBCKT hvth12_x1 A B S Z VDD VSS
*.PININFO A:I B:I S:I Z:O VDD:B VSS:B
* threshold network, X low when A or B is high
MN0 X A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 X B VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP1 X B p1 VDD sg13_hv_pmos W=3.4u L=0.40u
* output inverter, pull-up gated by S, sleep pull-down
MN2 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Z S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP2 p2 S VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP3 Z X p2 VDD sg13_hv_pmos W=3.4u L=0.40u
.ENDS hvth12_x1
