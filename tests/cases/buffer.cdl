* ------------------------------------------------------------------------------
* buffer.cdl   Schematic of the buffer test case
* ------------------------------------------------------------------------------

.SUBCKT buffer A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 X A VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MP0 X A VDD VDD sg13_hv_pmos W=1.2u L=0.40u
MN1 Z X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP1 Z X VDD VDD sg13_hv_pmos W=2.0u L=0.40u
.ENDS buffer
