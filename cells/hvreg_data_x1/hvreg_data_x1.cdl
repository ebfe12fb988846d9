* ------------------------------------------------------------------------------
* hvreg_data_x1.cdl   Schematic of the DATA-resettable register bit
* ------------------------------------------------------------------------------

.SUBCKT hvreg_data_x1 D0 D1 S R Q0 Q1 VDD VSS
*.PININFO D0:I D1:I S:I R:I Q0:O Q1:O VDD:B VSS:B
* reset inverter
MN0 RN R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 RN R VDD VDD sg13_hv_pmos W=2.0u L=0.40u
* rail 0, X0 low while D0 or the held Q0 is high
MN1 X0 D0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN2 X0 Q0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP1 a0 D0 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP2 X0 Q0 a0 VDD sg13_hv_pmos W=1.7u L=0.40u
MP3 b0 D0 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP4 X0 Q0 b0 VDD sg13_hv_pmos W=1.7u L=0.40u
* rail 0 output, set while RN is low, else cleared by S
MN3 m0 RN VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN4 Q0 X0 m0 VSS sg13_hv_nmos W=1.0u L=0.45u
MN5 n0 RN VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN6 Q0 X0 n0 VSS sg13_hv_nmos W=1.0u L=0.45u
MN7 m1 RN VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN8 Q0 S m1 VSS sg13_hv_nmos W=1.0u L=0.45u
MN9 n1 RN VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN10 Q0 S n1 VSS sg13_hv_nmos W=1.0u L=0.45u
MP5 Q0 RN VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP6 c0 S VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP7 Q0 X0 c0 VDD sg13_hv_pmos W=1.7u L=0.40u
MP8 e0 S VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP9 Q0 X0 e0 VDD sg13_hv_pmos W=1.7u L=0.40u
* rail 1, X1 low while D1 or the held Q1 is high
MN11 X1 D1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN12 X1 Q1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP10 a1 D1 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP11 X1 Q1 a1 VDD sg13_hv_pmos W=1.7u L=0.40u
MP12 b1 D1 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP13 X1 Q1 b1 VDD sg13_hv_pmos W=1.7u L=0.40u
* rail 1 output, cleared by S or R
MN13 Q1 X1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN14 Q1 S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN15 Q1 R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP14 c1 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP15 e1 S c1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP16 Q1 X1 e1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP17 f1 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP18 g1 S f1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP19 Q1 X1 g1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP20 h1 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP21 k1 S h1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP22 Q1 X1 k1 VDD sg13_hv_pmos W=1.8u L=0.40u
.ENDS hvreg_data_x1
