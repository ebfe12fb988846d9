* ------------------------------------------------------------------------------
* hvth22_x1.cdl   Ports of hvth22_x1 in another order, for the deck writer
* ------------------------------------------------------------------------------

.SUBCKT hvth22_x1 VSS VDD Z S B A
.ENDS hvth22_x1
