* ------------------------------------------------------------------------------
* hvreg_null_x1.cdl   Port order case of the register bit
* ------------------------------------------------------------------------------

.SUBCKT hvreg_null_x1 VSS Q1 Q0 R VDD S D1 D0
.ENDS hvreg_null_x1
