* ------------------------------------------------------------------------------
* hvinv_x1.spice   Inverter with a slow RC tail on its output
* ------------------------------------------------------------------------------

* Z passes 90% at once, then the 1 pF behind 100 kohm keeps it about 2%
* short of its rail for far longer than a half period.
.subckt hvinv_x1 A Z VDD VSS
X0 Z A VDD VDD sg13_hv_pmos w=2u l=0.4u pre_layout=0
X1 Z A VSS VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
R0 Z tail 100k
C0 tail VSS 1p
.ends hvinv_x1
