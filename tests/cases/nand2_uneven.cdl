* ------------------------------------------------------------------------------
* nand2_uneven.cdl   Schematic of the nand2_uneven test case
* ------------------------------------------------------------------------------

.SUBCKT nand2_uneven A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 m A VSS VSS sg13_hv_nmos W=1.2u L=0.45u
MN1 Z B m VSS sg13_hv_nmos W=0.6u L=0.45u
MP0 Z A VDD VDD sg13_hv_pmos W=1.0u L=0.40u
MP1 Z B VDD VDD sg13_hv_pmos W=1.0u L=0.40u
.ENDS nand2_uneven
