* ------------------------------------------------------------------------------
* reg_one_rail.cdl   Schematic of one register rail of parallel stacks
* ------------------------------------------------------------------------------

.SUBCKT reg_one_rail D S R Q VDD VSS
*.PININFO D:I S:I R:I Q:O VDD:B VSS:B
MN0 X D VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 X Q VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 a D VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP1 X Q a VDD sg13_hv_pmos W=1.7u L=0.40u
MP2 b D VDD VDD sg13_hv_pmos W=1.7u L=0.40u
MP3 X Q b VDD sg13_hv_pmos W=1.7u L=0.40u
MN2 Q X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Q S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN4 Q R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP4 c R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP5 e S c VDD sg13_hv_pmos W=1.8u L=0.40u
MP6 Q X e VDD sg13_hv_pmos W=1.8u L=0.40u
MP7 f R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP8 g S f VDD sg13_hv_pmos W=1.8u L=0.40u
MP9 Q X g VDD sg13_hv_pmos W=1.8u L=0.40u
MP10 h R VDD VDD sg13_hv_pmos W=1.8u L=0.40u
MP11 k S h VDD sg13_hv_pmos W=1.8u L=0.40u
MP12 Q X k VDD sg13_hv_pmos W=1.8u L=0.40u
.ENDS reg_one_rail
