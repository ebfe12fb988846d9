* ------------------------------------------------------------------------------
* hvreg_null_x1.spice   Register bit whose rail 0 cannot hold
* ------------------------------------------------------------------------------

* The schematic's devices, but the gates of rail 0's feedback (MN1, MP1,
* MP3) are on VSS instead of Q0, so X0 follows D0 alone and Q0 falls as
* soon as D0 does.

.subckt hvreg_null_x1 D0 D1 S R Q0 Q1 VDD VSS
XMN0 X0 D0 VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMN1 X0 VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMP0 a0 D0 VDD VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMP1 X0 VSS a0 VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMP2 b0 D0 VDD VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMP3 X0 VSS b0 VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMN2 Q0 X0 VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMN3 Q0 S VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMN4 Q0 R VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMP4 c0 R VDD VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP5 e0 S c0 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP6 Q0 X0 e0 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP7 f0 R VDD VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP8 g0 S f0 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP9 Q0 X0 g0 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP10 h0 R VDD VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP11 k0 S h0 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP12 Q0 X0 k0 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMN5 X1 D1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMN6 X1 Q1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMP13 a1 D1 VDD VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMP14 X1 Q1 a1 VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMP15 b1 D1 VDD VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMP16 X1 Q1 b1 VDD sg13_hv_pmos w=1.7u l=0.40u pre_layout=0
XMN7 Q1 X1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMN8 Q1 S VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMN9 Q1 R VSS VSS sg13_hv_nmos w=1.0u l=0.45u pre_layout=0
XMP17 c1 R VDD VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP18 e1 S c1 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP19 Q1 X1 e1 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP20 f1 R VDD VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP21 g1 S f1 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP22 Q1 X1 g1 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP23 h1 R VDD VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP24 k1 S h1 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
XMP25 Q1 X1 k1 VDD sg13_hv_pmos w=1.8u l=0.40u pre_layout=0
.ends hvreg_null_x1
