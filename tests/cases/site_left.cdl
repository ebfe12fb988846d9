* ------------------------------------------------------------------------------
* site_left.cdl   Schematic of the site_left test case
* ------------------------------------------------------------------------------

.SUBCKT site_left A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 n2 B n1 VSS sg13_hv_nmos W=1.0u L=0.45u
MN2 Z C n2 VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 Z A VDD VDD sg13_hv_pmos W=1.0u L=0.40u
MP1 Z B VDD VDD sg13_hv_pmos W=1.0u L=0.40u
MP2 Z C VDD VDD sg13_hv_pmos W=1.0u L=0.40u
.ENDS site_left
