* ------------------------------------------------------------------------------
* hvinv_x1.spice   Inverter whose pull-up runs through 10 Mohm
* ------------------------------------------------------------------------------

.subckt hvinv_x1 A Z VDD VSS
X0 VDD A n1 VDD sg13_hv_pmos w=2u l=0.4u pre_layout=0
R0 n1 Z 10meg
X1 Z A VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
.ends hvinv_x1
