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
Liberty, the Verilog models and the benches will use.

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

3 Layouts
=========

Each threshold gate's layout source gives the order of the fingers in each
row, the first width to check, and the nets that may take a Metal2 bridge
or a contact towards the other row. The synthesiser turns the fingers,
pairs the poly columns, places every coordinate and routes the cell
(``doc/synthesiser.rst`` sections 3 and 4). The orders keep the inner node
of each series stack between its supply's contacts, so that it crosses no
other net's strap.

The table below is from one run, ``RUN``, with the budgets of the layout
sources. The lower bound is the column count of ``doc/synthesiser.rst``
section 5. Widths between the lower bound and the first width checked were
not checked for the threshold gates, so their widths are not shown to be
the least. A check of hvth22_x1 with its bridges left free took about 130
million units to find 12 sites unsat at the lower bound, and a routing
check of hvthxor_x1 at 32 sites about 170 million, which is why each gate
starts at a width that one routing check meets.

.. list-table:: Layouts
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um²)
     - Lower bound (sites)
     - Metal2 bridges
     - rlimit used of budget
     - Solve time (s)
TABLE

4 Context
=========

The kit's own cells are 1.2 V thin-oxide cells on a 3.78 um row, so they
are shown as context only. Their areas are the SIZE of their macros in the
kit's ``sg13g2_stdcell.lef``.

.. list-table:: Area beside the kit's cells
   :header-rows: 1

   * - ONSET cell
     - Area (um²)
     - Kit cell
     - Area (um²)
     - Ratio
CONTEXT

The delays are compared when the Liberty is built.
