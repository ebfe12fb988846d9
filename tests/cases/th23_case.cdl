* ------------------------------------------------------------------------------
* th23_case.cdl   Schematic of the TH23 case: majority into NOR
* ------------------------------------------------------------------------------

.SUBCKT th23_case A B C S Z VDD VSS
*.PININFO A:I B:I C:I S:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=1.7u L=0.45u
MN1 X B n1 VSS sg13_hv_nmos W=1.7u L=0.45u
MN2 X C n1 VSS sg13_hv_nmos W=1.7u L=0.45u
MN3 n2 B VSS VSS sg13_hv_nmos W=1.7u L=0.45u
MN4 X C n2 VSS sg13_hv_nmos W=1.7u L=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP1 p2 B VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP2 p1 C p2 VDD sg13_hv_pmos W=3.4u L=0.40u
MP3 X B p1 VDD sg13_hv_pmos W=3.4u L=0.40u
MP4 X C p1 VDD sg13_hv_pmos W=3.4u L=0.40u
MN5 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN6 Z S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP5 p3 S VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP6 Z X p3 VDD sg13_hv_pmos W=3.4u L=0.40u
.ENDS th23_case
