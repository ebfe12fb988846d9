* ------------------------------------------------------------------------------
* truncated.spice   NAND2 cut off before its end
* ------------------------------------------------------------------------------

.SUBCKT nand2 VSS Z B A VDD sub!
X$1 Z A \$3 sub! sg13_hv_nmos w=1e-06 l=4.5e-07 as=3.4e-13 ad=1.9e-13
+ ps=2.68e-06 pd=1.38e-06
X$2 \$3 B VSS sub! sg13_hv_nmos w=1e-06 l=4.5e-07 as=1.9e-13 ad=3.4e-13
+ ps=1.38e-06 pd=2.68e-06
X$3 VDD A Z \$7 sg13_hv_pmos w=1.7e-06 l=4e-07 as=5.78e-13 ad=3.23e-13
+ ps=4.08e-06 pd=2.08e-06
X$4 Z B VDD \$7 sg13_hv_pmos w=1.7e-06 l=4e-07 as=3.23e-13 ad=5.78e-13
+ ps=2.08e-06
+ pd=4.08e-06
