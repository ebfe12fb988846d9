* ONSET null_phase bench
* ------------------------------------------------------------------------------
* null_phase.sp   NULL phase of the sleep-gated cells
* ------------------------------------------------------------------------------

* Every sleep-gated cell sees each input vector that drives Z high, with
* 20 fF on Z. The output node of each instance is named z_CELL_VECTOR, the
* vector's bits in the cell's input order, so that benches/sleep.py can tell
* the cases apart and check that none is missing.

* ---- Supply and sleep --------------------------------------------------------

Vdd vdd 0 {vdd}
Vs  s   0 pwl(0 0 5n 0 5.1n {vdd})

* ---- hvth12_x1 ---------------------------------------------------------------

Xth12_10 vdd 0   s z_hvth12_x1_10 vdd 0 hvth12_x1
Xth12_01 0   vdd s z_hvth12_x1_01 vdd 0 hvth12_x1
Xth12_11 vdd vdd s z_hvth12_x1_11 vdd 0 hvth12_x1
Cth12_10 z_hvth12_x1_10 0 20f
Cth12_01 z_hvth12_x1_01 0 20f
Cth12_11 z_hvth12_x1_11 0 20f

* ---- hvth22_x1 ---------------------------------------------------------------

Xth22_11 vdd vdd s z_hvth22_x1_11 vdd 0 hvth22_x1
Cth22_11 z_hvth22_x1_11 0 20f

* ---- hvthxor_x1 --------------------------------------------------------------

Xxor_1100 vdd vdd 0   0   s z_hvthxor_x1_1100 vdd 0 hvthxor_x1
Xxor_1101 vdd vdd 0   vdd s z_hvthxor_x1_1101 vdd 0 hvthxor_x1
Xxor_1110 vdd vdd vdd 0   s z_hvthxor_x1_1110 vdd 0 hvthxor_x1
Xxor_1111 vdd vdd vdd vdd s z_hvthxor_x1_1111 vdd 0 hvthxor_x1
Xxor_0011 0   0   vdd vdd s z_hvthxor_x1_0011 vdd 0 hvthxor_x1
Xxor_0111 0   vdd vdd vdd s z_hvthxor_x1_0111 vdd 0 hvthxor_x1
Xxor_1011 vdd 0   vdd vdd s z_hvthxor_x1_1011 vdd 0 hvthxor_x1
Cxor_1100 z_hvthxor_x1_1100 0 20f
Cxor_1101 z_hvthxor_x1_1101 0 20f
Cxor_1110 z_hvthxor_x1_1110 0 20f
Cxor_1111 z_hvthxor_x1_1111 0 20f
Cxor_0011 z_hvthxor_x1_0011 0 20f
Cxor_0111 z_hvthxor_x1_0111 0 20f
Cxor_1011 z_hvthxor_x1_1011 0 20f

* ---- Run ---------------------------------------------------------------------

* S reaches 50% at 5.05 ns, so Z is read at 55.05 ns and the run stops after.
.tran 20p 57n

.control
set wr_vecnames
set wr_singlescale
run
wrdata null_phase.txt v(vdd) v(s)
+ v(z_hvth12_x1_10) v(z_hvth12_x1_01) v(z_hvth12_x1_11)
+ v(z_hvth22_x1_11)
+ v(z_hvthxor_x1_1100) v(z_hvthxor_x1_1101) v(z_hvthxor_x1_1110) v(z_hvthxor_x1_1111)
+ v(z_hvthxor_x1_0011) v(z_hvthxor_x1_0111) v(z_hvthxor_x1_1011)
.endc

.end
