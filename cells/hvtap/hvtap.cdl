* ------------------------------------------------------------------------------
* hvtap.cdl   Schematic of the well and substrate tap
* ------------------------------------------------------------------------------

.SUBCKT hvtap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS hvtap
