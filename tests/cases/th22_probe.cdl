* ------------------------------------------------------------------------------
* th22_probe.cdl   Schematic of the TH22 probe: NAND into NOR
* ------------------------------------------------------------------------------

.SUBCKT th22_probe A B S Z VDD VSS
*.PININFO A:I B:I S:I Z:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 X B n1 VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 X A VDD VDD sg13_hv_pmos W=1.0u L=0.40u
MP1 X B VDD VDD sg13_hv_pmos W=1.0u L=0.40u
MN2 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Z S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP2 p2 S VDD VDD sg13_hv_pmos W=2.0u L=0.40u
MP3 Z X p2 VDD sg13_hv_pmos W=2.0u L=0.40u
.ENDS th22_probe
