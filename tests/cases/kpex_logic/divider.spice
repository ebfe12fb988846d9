* ------------------------------------------------------------------------------
* divider.spice   hvinv_x1 ports with Z held at half of VDD
* ------------------------------------------------------------------------------

.subckt hvinv_x1 A Z VDD VSS
R0 VDD Z 10k
R1 Z VSS 10k
R2 A VSS 1meg
.ends hvinv_x1
