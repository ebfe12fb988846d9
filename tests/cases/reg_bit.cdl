* ------------------------------------------------------------------------------
* reg_bit.cdl   Schematic of two register rails sharing S and R
* ------------------------------------------------------------------------------

.SUBCKT reg_bit D0 D1 S R Q0 Q1 VDD VSS
*.PININFO D0:I D1:I S:I R:I Q0:O Q1:O VDD:B VSS:B
MN0 X0 D0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 X0 Q0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 p1 D0 VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP1 X0 Q0 p1 VDD sg13_hv_pmos W=3.4u L=0.40u
MN2 Q0 X0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Q0 S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN4 Q0 R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP2 p2 R VDD VDD sg13_hv_pmos W=4.0u L=0.40u
MP3 p3 S p2 VDD sg13_hv_pmos W=4.0u L=0.40u
MP4 Q0 X0 p3 VDD sg13_hv_pmos W=4.0u L=0.40u
MN5 X1 D1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN6 X1 Q1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP5 p4 D1 VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP6 X1 Q1 p4 VDD sg13_hv_pmos W=3.4u L=0.40u
MN7 Q1 X1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN8 Q1 S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN9 Q1 R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP7 p5 R VDD VDD sg13_hv_pmos W=4.0u L=0.40u
MP8 p6 S p5 VDD sg13_hv_pmos W=4.0u L=0.40u
MP9 Q1 X1 p6 VDD sg13_hv_pmos W=4.0u L=0.40u
.ENDS reg_bit
