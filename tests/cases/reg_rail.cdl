* ------------------------------------------------------------------------------
* reg_rail.cdl   Schematic of one register rail
* ------------------------------------------------------------------------------

.SUBCKT reg_rail D S R Q VDD VSS
*.PININFO D:I S:I R:I Q:O VDD:B VSS:B
MN0 X D VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN1 X Q VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP0 p1 D VDD VDD sg13_hv_pmos W=3.4u L=0.40u
MP1 X Q p1 VDD sg13_hv_pmos W=3.4u L=0.40u
MN2 Q X VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN3 Q S VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MN4 Q R VSS VSS sg13_hv_nmos W=1.0u L=0.45u
MP2 p2 R VDD VDD sg13_hv_pmos W=4.0u L=0.40u
MP3 p3 S p2 VDD sg13_hv_pmos W=4.0u L=0.40u
MP4 Q X p3 VDD sg13_hv_pmos W=4.0u L=0.40u
.ENDS reg_rail
