* ------------------------------------------------------------------------------
* hvinv_x1.spice   Inverter whose high level sits 2% below VDD
* ------------------------------------------------------------------------------

.subckt hvinv_x1 A Z VDD VSS
X0 Z A VDD VDD sg13_hv_pmos w=2u l=0.4u pre_layout=0
X1 Z A VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
R0 Z VSS 100k
.ends hvinv_x1
