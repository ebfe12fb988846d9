* ------------------------------------------------------------------------------
* hvth12_x1.cdl   Ports of hvth12_x1 without S, for the deck writer
* ------------------------------------------------------------------------------

.SUBCKT hvth12_x1 A B Z VDD VSS
.ENDS hvth12_x1
