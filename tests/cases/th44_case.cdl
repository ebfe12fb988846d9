* ------------------------------------------------------------------------------
* th44_case.cdl   Schematic of the TH44 case: NAND4 into NOR
* ------------------------------------------------------------------------------

.SUBCKT th44_case A B C D S Z VDD VSS
*.PININFO A:I B:I C:I D:I S:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=2.8u L=0.45u
MN1 n2 B n1 VSS sg13_hv_nmos W=2.8u L=0.45u
MN2 n3 C n2 VSS sg13_hv_nmos W=2.8u L=0.45u
MN3 X D n3 VSS sg13_hv_nmos W=2.8u L=0.45u
MP0 X A VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP1 X B VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP2 X C VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP3 X D VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MN4 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN5 Z S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP4 p1 S VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP5 Z X p1 VDD sg13_hv_pmos W=3.4u L=0.40u
.ENDS th44_case
