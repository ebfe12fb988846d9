* ONSET sleep_leakage bench
* ------------------------------------------------------------------------------
* sleep_leakage.sp   Supply current of the sleep-gated cells
* ------------------------------------------------------------------------------

* Each sleep-gated cell is placed twice with NULL inputs, awake (S low) and
* asleep (S high), each on a supply of its own named vdd_CELL_STATE. The
* current is the DC operating point, which is the settled state: at a
* picoampere on a few femtofarads a transient would need seconds to settle.
* The supply feeds the PMOS bulk too, so the NWell junctions count.

* ---- Sleep -------------------------------------------------------------------

Vs s 0 {vdd}

* ---- hvth12_x1 ---------------------------------------------------------------

Vdd_hvth12_x1_awake vdd_hvth12_x1_awake 0 {vdd}
Vdd_hvth12_x1_sleep vdd_hvth12_x1_sleep 0 {vdd}
Xth12_awake 0 0 0 z_th12_awake vdd_hvth12_x1_awake 0 hvth12_x1
Xth12_sleep 0 0 s z_th12_sleep vdd_hvth12_x1_sleep 0 hvth12_x1

* ---- hvth22_x1 ---------------------------------------------------------------

Vdd_hvth22_x1_awake vdd_hvth22_x1_awake 0 {vdd}
Vdd_hvth22_x1_sleep vdd_hvth22_x1_sleep 0 {vdd}
Xth22_awake 0 0 0 z_th22_awake vdd_hvth22_x1_awake 0 hvth22_x1
Xth22_sleep 0 0 s z_th22_sleep vdd_hvth22_x1_sleep 0 hvth22_x1

* ---- hvthxor_x1 --------------------------------------------------------------

Vdd_hvthxor_x1_awake vdd_hvthxor_x1_awake 0 {vdd}
Vdd_hvthxor_x1_sleep vdd_hvthxor_x1_sleep 0 {vdd}
Xxor_awake 0 0 0 0 0 z_xor_awake vdd_hvthxor_x1_awake 0 hvthxor_x1
Xxor_sleep 0 0 0 0 s z_xor_sleep vdd_hvthxor_x1_sleep 0 hvthxor_x1

* ---- Run ---------------------------------------------------------------------

.control
set numdgt = 8
op
print i(vdd_hvth12_x1_awake) i(vdd_hvth12_x1_sleep) > sleep_leakage.txt
print i(vdd_hvth22_x1_awake) i(vdd_hvth22_x1_sleep) >> sleep_leakage.txt
print i(vdd_hvthxor_x1_awake) i(vdd_hvthxor_x1_sleep) >> sleep_leakage.txt
.endc

.end
