* ------------------------------------------------------------------------------
* unknown_line.spice   NAND2 with a resistor among the capacitors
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
Cext_1 \$7 VDD 0.182f
Cext_2 \$7 Z 0.0417f
Cext_3 \$3 sub! 0.519f
Rext_4 A B 12.5
Cext_5 Z sub! 0.0337f
Cext_6 VDD sub! 0.42f
Cext_7 \$3 Z 0.261f
.ENDS nand2
