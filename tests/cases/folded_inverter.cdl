* ------------------------------------------------------------------------------
* folded_inverter.cdl   Schematic of the inverter with a folded NMOS
* ------------------------------------------------------------------------------

.SUBCKT folded_inverter A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_hv_nmos W=2.5u L=0.45u
MP0 Z A VDD VDD sg13_hv_pmos W=2.0u L=0.40u
.ENDS folded_inverter
