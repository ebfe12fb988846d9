* ------------------------------------------------------------------------------
* nor3.cdl   Schematic of the nor3 test case
* ------------------------------------------------------------------------------

.SUBCKT nor3 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 Z B VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN2 Z C VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP1 p2 B p1 VDD sg13_hv_pmos W=2.0u L=0.40u
MP2 Z C p2 VDD sg13_hv_pmos W=2.0u L=0.40u
.ENDS nor3
