* ------------------------------------------------------------------------------
* and3.cdl   Schematic of the and3 test case
* ------------------------------------------------------------------------------

.SUBCKT and3 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 n2 B n1 VSS sg13_hv_nmos W=1.0u L=0.45u
MN2 X C n2 VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 X A VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP1 X B VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP2 X C VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MN3 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP3 Z X VDD VDD sg13_hv_pmos W=2.0u L=0.40u
.ENDS and3
