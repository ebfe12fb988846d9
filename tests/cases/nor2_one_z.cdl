* ------------------------------------------------------------------------------
* nor2_one_z.cdl   Schematic of the nor2_one_z test case
* ------------------------------------------------------------------------------

.SUBCKT nor2_one_z A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 Z B VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP1 Z B p1 VDD sg13_hv_pmos W=2.0u L=0.40u
.ENDS nor2_one_z
