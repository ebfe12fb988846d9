* ------------------------------------------------------------------------------
* aoi22.cdl   Schematic of the aoi22 test case
* ------------------------------------------------------------------------------

.SUBCKT aoi22 A B C D Z VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 Z B n1 VSS sg13_hv_nmos W=1.0u L=0.45u
MN2 n2 C VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Z D n2 VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos W=1.5u L=0.40u
MP1 p1 B VDD VDD sg13_hv_pmos W=1.5u L=0.40u
MP2 Z C p1 VDD sg13_hv_pmos W=1.5u L=0.40u
MP3 Z D p1 VDD sg13_hv_pmos W=1.5u L=0.40u
.ENDS aoi22
