* ------------------------------------------------------------------------------
* nand2_one_z.cdl   Schematic of the nand2_one_z test case
* ------------------------------------------------------------------------------

.SUBCKT nand2_one_z A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 Z B n1 VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 Z A VDD VDD sg13_hv_pmos W=1.0u L=0.40u
MP1 Z B VDD VDD sg13_hv_pmos W=1.0u L=0.40u
.ENDS nand2_one_z
