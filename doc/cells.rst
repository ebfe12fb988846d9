.. ----------------------------------------------------------------------------
.. cells.rst   Cells of the ONSET library
.. ----------------------------------------------------------------------------

========================
ONSET cells
========================

1 Design
========

Every threshold gate of ONSET has the three parts of an MTNCL gate. A
threshold network without hysteresis pulls the internal node X low when its
function is true, and its PMOS network is the complement. An output
inverter drives Z from X through a pull-up of two PMOS in series, the one
nearest VDD gated by the sleep input S. An NMOS gated by S pulls Z to VSS.
With S high, Z is 0 whatever the inputs, and no path joins VDD to Z.

The central cells are listed below. Each function is the one that the
Liberty, the Verilog models and the benches use. Each cell's datasheet is
under ``doc/cells/``, and its Liberty and Verilog model are described in
``doc/characterisation.rst``.

.. list-table:: Central cells
   :header-rows: 1

   * - Cell
     - Function
     - Ports
   * - hvinv_x1
     - Z = !A
     - A Z
   * - hvth12_x1
     - Z = !S & (A | B)
     - A B S Z
   * - hvth22_x1
     - Z = !S & A & B
     - A B S Z
   * - hvthxor_x1
     - Z = !S & (A & B | C & D)
     - A B C D S Z
   * - hvtap
     - well and substrate ties
     - none

The row cells below complete a row. ``hvtie`` is a cross-coupled pair:
its PMOS pulls H to VDD with its gate on L, and its NMOS pulls L to VSS
with its gate on H, so no gate sits on a rail. The fills hold the rails,
NWell, pSD, ThickGateOx and DigiBnd of a row and no device.

.. list-table:: Row cells
   :header-rows: 1

   * - Cell
     - Function
     - Ports
   * - hvtie
     - H = 1, L = 0
     - H L
   * - hvfill_1, hvfill_2
     - row fill of one and two sites
     - none

The register bits below hold one dual-rail bit of an MTNCL pipeline. Each
rail is a TH12 gate whose second input is its own output: DATA on Dr pulls
the inner node Xr low, Qr rises and holds Xr low through the feedback,
and S or R clears it. R wins over S. In hvreg_data_x1 a reset inverter
gives RN, whose low level pulls Q0 high whatever S is, so R sets Q0 and
clears Q1 and the bit resets to DATA0. Their schematics, layout sources,
Liberty model and bench support exist, but they are not drawn yet
(section 3), so they have no LEF, GDS, committed Liberty or datasheet.

.. list-table:: Register bits, not drawn yet
   :header-rows: 1

   * - Cell
     - Function of each rail
     - Ports
   * - hvreg_null_x1
     - Qr set by Dr, held, cleared by S or R
     - D0 D1 S R Q0 Q1
   * - hvreg_data_x1
     - as hvreg_null_x1, but R sets Q0
     - D0 D1 S R Q0 Q1

Every cell also has VDD and VSS. Each CDL under ``cells/CELL/`` is written
by hand, apart from the cell's layout source.

2 Sizing
========

The x1 inverter has Wn 1.0 um and Wp 2.0 um. A stack of two devices in
series is widened so that its strength, taken as W / 2, lies within 20% of
the inverter's device. Stacks of two NMOS are 1.7 um wide and stacks of two
PMOS 3.4 um, which leaves each stack 15% weaker than the inverter. Devices
in parallel keep the inverter's width, because the worst case drives
through one of them alone.

.. list-table:: Device widths (um)
   :header-rows: 1

   * - Cell
     - X pull-down
     - X pull-up
     - Z pull-down (X, S)
     - Z pull-up (S, X)
   * - hvth12_x1
     - 1.0 each (A, B in parallel)
     - 3.4 each (A, B in series)
     - 1.0 each
     - 3.4 each
   * - hvth22_x1
     - 1.7 each (A, B in series)
     - 2.0 each (A, B in parallel)
     - 1.0 each
     - 3.4 each
   * - hvthxor_x1
     - 1.7 each (A & B, C & D)
     - 3.4 each ((A | B) & (C | D))
     - 1.0 each
     - 3.4 each

The N band of the row holds 1.50 um and the P band 2.07 um
(``doc/row_template.rst`` section 4), so every 1.7 um NMOS is folded into
two fingers of 0.85 um and every 3.4 um PMOS into two of 1.7 um. The inner
node of each folded stack is contacted in both diffusions and strapped, and
signoff's LVS merges the fingers into the CDL's single devices. The ctest
``lvs_merge.hvth22_x1`` runs ``signoff extract`` on hvth22_x1 and finds two
fingers on each of its four stacked devices, with the strapped inner nodes
n1 and p1 of the CDL.

A register's series pull-up wider than one PMOS finger is drawn as
parallel stacks rather than folded fingers, so that its inner nodes stay
uncontacted and need no Metal1, and the CDL lists each stack. Its widths
are given below. The parallel stacks of a path add up, so every path lies
within 20% of the inverter: three stacks of three 1.8 um PMOS give 1.8 um
against the inverter's 2.0 um, and two stacks of two 1.7 um devices give
1.7 um.

.. list-table:: Register device widths (um)
   :header-rows: 1

   * - Rail
     - Xr pull-down (Dr, Qr in parallel)
     - Xr pull-up
     - Qr pull-down
     - Qr pull-up
   * - both rails of hvreg_null_x1, rail 1 of hvreg_data_x1
     - 1.0 each
     - two stacks of Dr and Qr, 1.7 each
     - 1.0 each (Xr, S, R in parallel)
     - three stacks of R, S and Xr, 1.8 each, so 1.8 in all
   * - rail 0 of hvreg_data_x1
     - 1.0 each
     - two stacks of D0 and Q0, 1.7 each
     - four stacks of two, 1.0 each: RN with X0 twice, RN with S twice
     - RN 1.7, and two stacks of S and X0, 1.7 each

The reset inverter of hvreg_data_x1 is the x1 inverter (1.0 and 2.0 um).

The rule takes a stack's strength as W over the number of devices in
series. Measured as current at an output of VDD/2, at tt and 25 C on the
schematics, in a scratch ngspice run of the review of this work, the paths
give the shares of the inverter's current below. Two devices in series
carry more than half of one device's current, so on current the pull-down
of Q0 in hvreg_data_x1 is 29% stronger than the inverter while it meets
the rule on W.

.. list-table:: Register drive beside the x1 inverter, current at VDD/2
   :header-rows: 1

   * - Path
     - tt, 25 C
   * - Q0 pull-down of hvreg_data_x1 (two stacks of two 1.0 um NMOS)
     - 1.29 (1.20 at ss and 125 C)
   * - Qr pull-up (three stacks of three 1.8 um PMOS)
     - 0.99
   * - Xr pull-up (two stacks of two 1.7 um PMOS)
     - 0.91
   * - RN-gated pull-up of Q0 in hvreg_data_x1 (1.7 um)
     - 0.86
   * - Z pull-up of hvth12_x1 (two 3.4 um PMOS in series), for comparison
     - 0.88

3 Layouts
=========

The synthesiser orders the fingers of hvth12_x1 and hvth22_x1 itself,
from the lower bound up, and hvth12_x1 holds Z to one diffusion in each
row. The checks of hvth12_x1 at 15 and 16 sites and of hvth22_x1 at 12
sites are unsat, so their 17 and 13 sites are the least for their layout
sources, and every CI run shows it again. Z's drain in hvth12_x1 is shared
by the two X-gated PMOS fingers, which halves Z's drain junction and
capacitance. The junction's leakage proved too small to move the
sleep-leakage ratio, and every gate meets that ratio (``doc/benches.rst``
section 3). The layout source of hvthxor_x1 still gives the order of the
fingers in each row, because its free solve does not fit the CI budget
(``doc/synthesiser.rst`` section 6), but the search starts at its lower
bound, so its 25 sites are the least for that order. Its order keeps the
inner node of each series stack between its supply's contacts, so that it
crosses no other net's strap. Every layout source names the nets that may
take a Metal2 bridge or a contact towards the other row, and the
synthesiser turns the fingers, pairs the poly columns, places every
coordinate and routes the cell (``doc/synthesiser.rst`` sections 3 and 4).

The register bits are not drawn. One register rail with its order given
routes at 22 sites (the test case ``reg_one_rail``, 15.9 million units),
but two rails in one cell, sharing S and R, routed in no order that was
tried, because each net has one Metal1 trunk and at most one Metal2 bridge
(``doc/synthesiser.rst`` section 6.3). Their rows in ``signoff/pending``
stay until the model routes them.

The table below is from the ``.ci/run`` of commit 2c705d1 on a fresh clone
under ``taskset -c 0,1`` (two cells solved at a time on the two cores),
with the budgets of the layout sources. The bridges were counted on the Metal2 layer of the GDS built by
``make`` from the same commit. The lower bound is the column count of
``doc/synthesiser.rst`` section 5.

.. list-table:: Layouts
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um²)
     - Lower bound (sites)
     - Widths proven unsat
     - Metal2 bridges
     - rlimit used of budget
     - Solve time (s)
   * - hvinv_x1
     - 3
     - 1.44
     - 7.26
     - 3
     - none
     - 0
     - 0.17 of 20 million
     - 0.2
   * - hvtap
     - 2
     - 0.96
     - 4.84
     - 1
     - 1
     - 0
     - 0.001 of 20 million
     - 0.1
   * - hvth12_x1
     - 17
     - 8.16
     - 41.13
     - 15
     - 15 and 16
     - 1
     - 22.5 of 40 million
     - 30.3
   * - hvth22_x1
     - 13
     - 6.24
     - 31.45
     - 12
     - 12
     - 1
     - 52.2 of 100 million
     - 82.7
   * - hvthxor_x1, order given
     - 25
     - 12.00
     - 60.48
     - 21
     - 21 to 24 for its order
     - 4
     - 38.4 of 60 million
     - 61.5

The areas are the sites times 0.48 um by 5.04 um, and signoff's lvs
reports the same figures (CELL.area_um2). Against the integer model
(``.ci/run`` of commit d18bc85), hvth22_x1 lost 5 of its 18 sites and
hvthxor_x1 7 of its 32. In the faults of signoff in the same run,
hvthxor_x1 with B and C swapped solved twice at 25 sites with 38.8 million
units each, hvth12_x1 without its sleep pull-down (its output inverter
drawn as explicit devices) at 15 sites with 11.2 million, and hvinv_x1
without Cnt.f with 0.13 million. The three gates together took 113.1
million units, and every solve of the run 587.3 million of the 800 million
allowed (``doc/ci_budget.rst``). The units and widths of the gates are
those of the run of commit df5b0cf.

4 Context
=========

The kit's own cells are 1.2 V thin-oxide cells on a 3.78 um row, so they
are shown as context only, with no limit. Their areas are the SIZE of their macros in the
kit's ``sg13g2_stdcell.lef``.

.. list-table:: Area beside the kit's cells
   :header-rows: 1

   * - ONSET cell
     - Area (um²)
     - Kit cell
     - Area (um²)
     - Ratio
   * - hvth22_x1
     - 31.45
     - sg13g2_nand2_1
     - 7.26 (1.92 x 3.78)
     - 4.3
   * - hvthxor_x1
     - 60.48
     - sg13g2_a22oi_1
     - 10.89 (2.88 x 3.78)
     - 5.6

The ONSET cells hold 3.3 V thick-oxide devices (L 0.45 um and 0.40 um) on a
5.04 um row, with folded 3.4 um pull-ups and the sleep transistors, which
the kit's cells do not have.

The delays below are printed by ``benches/context.py`` in the context step
of ``make check``, from each library's Liberty at its own typical corner:
ONSET's typ_3p30V_25C (tt, 3.30 V, 25 C) and the kit's typ_1p20V_25C
(tt, 1.20 V, 25 C). Each is the slowest arc of the cell at 0.1 ns input
slew and 5 fF load, read by bilinear interpolation in the tables. The slew
is taken by each library's own thresholds, 10% to 90% for ONSET and 20% to
80% for the kit. The figures are from the CI run named in
``doc/ci_budget.rst``.

.. list-table:: Delay beside the kit's cells (ps)
   :header-rows: 1

   * - Cell
     - Rise
     - Fall
     - Slowest arc
   * - hvth22_x1
     - 108.3
     - 141.7
     - A to Z
   * - sg13g2_nand2_1
     - 67.5
     - 79.3
     - B to Y
   * - hvthxor_x1
     - 179.5
     - 214.6
     - A to Z
   * - sg13g2_a22oi_1
     - 116.4
     - 97.8
     - A2 to Y

The FO4 delay is that of an inverter driving four copies of its own input
capacitance, with each input edge as slow as the output edge of the same
stage, so that it repeats along a chain. It is the mean of the rise and
fall delays.

.. list-table:: FO4 delay
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Load (fF)
   * - hvinv_x1
     - 131.3
     - 22.4
   * - sg13g2_inv_1
     - 61.4
     - 11.5

The ONSET gates are 1.5 to 2.2 times slower than the kit's cells at this
point, and the FO4 delay of hvinv_x1 is 2.1 times that of sg13g2_inv_1. The
kit's cells switch 1.2 V with 0.13 um devices, where ONSET's switch 3.3 V
with devices of 0.45 um and 0.40 um, and each threshold gate has two
stages where each of the kit's cells has one.

The test ``benches/tests/test_context.py`` compares the FO4 delay of
hvinv_x1 read from the Liberty with a chain of five extracted hvinv_x1 in
ngspice, each driving four, within 5% on each edge. In the CI run of commit
5c5f478 the Liberty gave 135.1 ps rising and 121.4 ps falling, and the
chain 135.9 ps and 120.5 ps. In the run of commit df5b0cf, after the
redraw of every cell, the Liberty gave 138.3 ps and 124.3 ps, and the test
passed.
