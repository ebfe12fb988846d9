* ------------------------------------------------------------------------------
* hvreg_null_x1.cdl   Schematic of the NULL-resettable register bit
* ------------------------------------------------------------------------------

.SUBCKT hvreg_null_x1 D0 D1 S R Q0 Q1 VDD VSS
*.PININFO D0:I D1:I S:I R:I Q0:O Q1:O VDD:B VSS:B
* rail 0, X0 low while D0 or the held Q0 is high
MN0 X0 D0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 X0 Q0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 a0 D0 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP1 X0 Q0 a0 VDD sg13_hv_pmos W=1.7u L=0.40u
MP2 b0 D0 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP3 X0 Q0 b0 VDD sg13_hv_pmos W=1.7u L=0.40u
* rail 0 output, cleared by S or R, three pull-up stacks in parallel
MN2 Q0 X0 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Q0 S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN4 Q0 R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP4 c0 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP5 e0 S c0 VDD sg13_hv_pmos W=1.8u L=0.40u
MP6 Q0 X0 e0 VDD sg13_hv_pmos W=1.8u L=0.40u
MP7 f0 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP8 g0 S f0 VDD sg13_hv_pmos W=1.8u L=0.40u
MP9 Q0 X0 g0 VDD sg13_hv_pmos W=1.8u L=0.40u
MP10 h0 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP11 k0 S h0 VDD sg13_hv_pmos W=1.8u L=0.40u
MP12 Q0 X0 k0 VDD sg13_hv_pmos W=1.8u L=0.40u
* rail 1, X1 low while D1 or the held Q1 is high
MN5 X1 D1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN6 X1 Q1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP13 a1 D1 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP14 X1 Q1 a1 VDD sg13_hv_pmos W=1.7u L=0.40u
MP15 b1 D1 VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP16 X1 Q1 b1 VDD sg13_hv_pmos W=1.7u L=0.40u
* rail 1 output, cleared by S or R
MN7 Q1 X1 VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN8 Q1 S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN9 Q1 R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP17 c1 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP18 e1 S c1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP19 Q1 X1 e1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP20 f1 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP21 g1 S f1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP22 Q1 X1 g1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP23 h1 R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP24 k1 S h1 VDD sg13_hv_pmos W=1.8u L=0.40u
MP25 Q1 X1 k1 VDD sg13_hv_pmos W=1.8u L=0.40u
.ENDS hvreg_null_x1
