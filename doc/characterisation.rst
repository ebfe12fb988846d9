.. ----------------------------------------------------------------------------
.. characterisation.rst   Liberty and Verilog views of the ONSET cells
.. ----------------------------------------------------------------------------

============================
ONSET characterisation
============================

1 Design
========

The Liberty of each corner is made by ``char/characterise.py`` from ngspice
runs on the netlists that ``signoff extract`` writes into
``build/extracted/``. These are the flat netlists, with Magic's wiring
capacitance and the schematic's port order, that signoff's own arcs and
logic checks simulate again, so both sides see the same circuit. The
devices take the kit's ``cornerMOShv.lib`` section of the corner's process,
with the PSP models loaded through OSDI.

The corners are those of the specification's limits.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - vddl parameter
     - Liberty
   * - typ_3p30V_25C
     - tt
     - 3.30 V
     - 25 C
     - 1.20 V
     - ``lib/onset_typ_3p30V_25C.lib``
   * - slow_3p00V_125C
     - ss
     - 3.00 V
     - 125 C
     - 1.08 V
     - ``lib/onset_slow_3p00V_125C.lib``

The Verilog model of each cell, ``verilog/CELL.v``, is written by
``char/verilog.py`` from the typical Liberty. Both views and the Liberty are
committed and rebuilt in every CI run, and signoff's rebuilt check compares
them with the committed copies.

2 Arcs and side states
======================

Every input has an arc to Z. Its side states are the assignments of the
other inputs under which the input switches Z, and the sleep input S is
treated the same way, so its side states are the input states where the
function is true. One ngspice process runs one input in one side state over
the whole grid, with the grid points unrolled as ``alterparam`` steps in
one deck, in a run folder of its own under ``build/char/CORNER/CELL/``. The
runs of a corner share a pool of ``JOBS`` workers, one thread each
(``set num_threads=1``).

.. list-table:: ngspice runs per corner
   :header-rows: 1

   * - Cell
     - Side states per input
     - Runs
   * - hvinv_x1
     - A 1
     - 1 and 1 leakage run
   * - hvth12_x1
     - A 1, B 1, S 3
     - 5 and 1 leakage run
   * - hvth22_x1
     - A 1, B 1, S 1
     - 3 and 1 leakage run
   * - hvthxor_x1
     - A, B, C and D 3 each, S 7
     - 19 and 1 leakage run
   * - hvtie
     - none
     - 1 leakage run
   * - hvtap, hvfill_1, hvfill_2
     - none
     - none

At each grid point and for each output edge, the delay table takes the
side state with the largest delay, together with that state's energy, and
the slew table takes the side state with the largest slew. The two can be
different states. In the ``.ci/run`` of commit df5b0cf, the slowest delay
of A to Z rising on hvthxor_x1 came with C and D low at every grid point,
while C low and D high gave a slew up to 10.7% larger (typ_3p30V_25C). A
table of the first state's slews would hand the next stage too sharp an
edge. The states can also differ between grid points, and each point holds
the slowest state's figure there. hvtap has no logic and enters
the Liberty with its area alone, as a ``dont_use`` cell. The fills
hvfill_1 and hvfill_2 enter the same way and are also marked
``is_filler_cell``, as the kit marks its fill cells.

hvtie has no input, so it has no arc. Its entry in ``char/char.toml``
gives each output's constant (H 1, L 0), and its Liberty pins carry these
as their functions, with the leakage of its one state.

3 Grid and waveform
===================

The input is a straight ramp, whose 10% to 90% time is the table's slew.
Delays are taken at 50% of the swing and slews from 10% to 90%, because
delays summed from 20% to 80% ramps fell 6 to 7.5% short of a ring's period
in the plan's trial. The grid is the same at both corners.

.. list-table:: Table indices
   :header-rows: 1

   * - Index
     - Values
   * - Input slew (ns)
     - 0.02, 0.1, 0.3, 0.8, 2.0
   * - Load (pF)
     - 0.001, 0.005, 0.015, 0.04, 0.1

Each grid point is one transient. The input rises at 0.2 ns and falls half a
period later, where the half period is 1 ns, plus 1.5 times the ramp, plus
0.1 ns for each fF of load. Z must lie within 1% of the swing of its rail at
the start and at the end of each half, or the run fails. ngspice chooses its
own time step under ``reltol=1e-6``, with steps of at most 100 ps. In a
scratch run on the earlier layout of hvth12_x1, on its A arc at the typical
corner, this agreed within 0.29% (0.15 ps) on every delay and slew with a
2 ps step, at the default reltol and at 1e-5 alike, and took 6.8 s against
52.6 s. Under ``reltol=1e-5`` with 100 ps steps the slews were up to 1.9%
(1.3 ps) out, and with a 20 ps step at the default reltol up to 16%. Steps
of 1 ps or less aborted ngspice with "timestep too small".

4 Measurements
==============

The figures of the Liberty are defined below.

.. list-table:: Liberty figures
   :header-rows: 1

   * - Figure
     - Definition
   * - cell_rise, cell_fall
     - 50% of the input to 50% of Z
   * - rise_transition, fall_transition
     - 10% to 90% of Z
   * - rise_power, fall_power
     - energy drawn from VDD in the half period of that output edge, less
       the leakage of the state that the half period ends in, and less
       C\ :sub:`L` VDD² where Z rises
   * - rise_capacitance, fall_capacitance
     - charge from the input's source over its rising or falling half
       period, over the swing, at 0.3 ns slew and 1 fF, in the side state
       that the rise table takes there; capacitance is their mean
   * - leakage_power
     - VDD times the supply current at the operating point of each input
       state, S low and S high; cell_leakage_power is their mean

The units are ns, pF, pJ and pW. Each leakage state names its inputs in its
``when``.

For hvtie, cell_leakage_power is VDD times the supply current of its one
state. Both of its devices are on there, so no channel lies between VDD
and VSS, and the kit's models carry no gate current. ngspice then returns
a few 1e-18 A of either sign, which is rounding. A constant cell's current
within 1e-15 A (``leakage_floor_a``) is therefore written as 0, and one
below minus that floor fails. The least leakage state of hvinv_x1 drew
1.19e-13 A at typ_3p30V_25C in the ``.ci/run`` of commit df5b0cf, so a tie
state with one device off would lie far above the floor.

5 Failures
==========

A run stops at the first failure and writes no Liberty. A failure is an
ngspice exit other than 0, a log line that reports an error, a failed
measure or an aborted analysis, a missing or unreadable result line, a
value that is not a finite number, an output that has not settled, a slew
or supply current that is not positive, or a leakage state whose output is
not at the function's rail. For hvtie, H must lie within 1% of VDD and L
within 1% of VSS, and its supply current must not lie below minus the
floor. The message names the cell, the corner and the arc, or the leakage
run, and the run folder of the deck. A cell with no entry in
``char/char.toml``, or with an entry that mixes the keys of logic,
constant and physical cells or gives an output a value other than "0" or
"1", stops the run before ngspice starts.

6 Verilog models
================

Each model assigns Z from the Liberty's function and has one ``specify``
path per arc, whose rise and fall delays are the typical Liberty's
cell_rise and cell_fall at 0.1 ns input slew and 5 fF, about one x1 input
and its wire. The models have no power pins. hvtie assigns 1'b1 to H and
1'b0 to L and has no ``specify`` block. hvtap and the fills have empty
modules.

7 Checks
========

The tests under ``char/tests/`` and ``benches/tests/`` run in
``make check``. Besides the refusals of the Liberty writer, the parsers and
the picker, four compare built figures with hand calculations or a second
simulation.

.. list-table:: Hand calculations and second simulations
   :header-rows: 1

   * - Figure
     - Compared with
     - Bound
   * - hvinv_x1 leakage, A high and A low
     - the off-current of one 1 um device of the kit's model, drawn as the
       extraction draws it, times the width of the cell's off device
       (2.0 um PMOS, 1.0 um NMOS), times VDD
     - 25%
   * - hvinv_x1 rise and fall energy
     - the supply energy of a rising Z grows by C\ :sub:`L` VDD² from 1 fF
       to 100 fF, and that of a falling Z does not grow
     - 5% of C\ :sub:`L` VDD²
   * - hvtie leakage
     - the current that each device draws from VDD at the tie's biases
       (MP0 with drain, source and bulk at VDD and gate at 0, MN0 with gate
       at VDD and the rest at 0), per um of one device of the kit's model,
       times the CDL widths (1.0 um each), times VDD
     - 25%, and at least the floor times VDD (3.3 fW)
   * - FO4 rise and fall delays of hvinv_x1 read from the Liberty by
       ``benches/context.py``
     - a chain of five extracted hvinv_x1 in ngspice, each stage driving
       four
     - 5% on each edge

Signoff's logic, liberty and arcs checks simulate the same netlists again.
Their results are in section 8.

8 Results
=========

The figures below are from the ``.ci/run`` of commit df5b0cf on a fresh
clone under ``taskset -c 0,1`` (*ONSET CI budget*, section 2), whose
``signoff run`` passed logic (25 items), liberty (80), arcs (169) and
rebuilt (20, the Liberty of both corners and the Verilog models among
them) at both corners. The characterisation took 76 s at the typical
corner and 95 s at the slow one, two ngspice runs at a time.

.. list-table:: Signoff's arcs check against the Liberty
   :header-rows: 1

   * - Figure
     - Items
     - Largest difference
   * - Delay or slew, one side state
     - 54
     - 2.89% (2.05 ps), hvth22_x1 S to Z rising at slow_3p00V_125C
   * - Delay, several side states, against the slowest
     - 27
     - 1.01% (2.6 ps), hvthxor_x1 A to Z falling at typ_3p30V_25C
   * - Slew, several side states, against the largest
     - 27
     - 0.27% (2.4 ps), hvth12_x1 S to Z rising at typ_3p30V_25C
   * - Pin capacitance, against the largest charge over swing
     - 24
     - 0.8%, hvth22_x1 B at slow_3p00V_125C
   * - Rise plus fall energy
     - 8
     - 1.8%, hvthxor_x1 at slow_3p00V_125C
   * - Leakage states
     - 21
     - 0.06% (0.001 pW), hvth12_x1 in state A&!B&!S at typ_3p30V_25C, the
       same at the configured gmin and at 1e-15

In the same run the hand calculations of section 7 gave, for hvinv_x1 at
typ_3p30V_25C, 0.8804 pW against 1.03 pW with A high and 0.3931 pW against
0.3932 pW with A low, and a growth of the rise energy of 1.085 pJ against a
C\ :sub:`L` VDD² of 1.078 pJ. The FO4 delay read from the Liberty was
138.3 ps rising and 124.3 ps falling, against 139.0 ps and 123.2 ps from
the chain.

hvtie and the fills were added by ``char/characterise.py`` at both corners
on the working tree based on commit 9f6e4da, two ngspice runs at a time,
which took 136 s at the typical corner and 126 s at the slow one for every
cell. The Liberty of the other cells was unchanged byte for byte. In the
``.ci/run`` of commit df5b0cf, the leakage run of hvtie gave H at VDD and
L at 0 V, with a supply current of 2.49e-18 A at typ_3p30V_25C and
-2.06e-18 A at slow_3p00V_125C, both within the floor, so both Liberty
files give 0 pW. The hand calculation of section 7 gave -1.4e-6 pW (MP0
-4.3e-19 A per um, MN0 0 A), and with MN0 off the state would leak
0.393 pW.

On the working tree of 9f6e4da, signoff was run with
``--only logic,liberty,arcs`` on a configuration that
holds the cells and corners of ``signoff/onset.toml`` but reads
``build/lib``, ``build/lef`` and ``build/verilog``, since the committed
views did not hold the new cells yet. It passed logic (25 items), liberty (80) and arcs (163) at both
corners. hvtie passed logic on H and L against its Liberty function and
its Verilog model, and liberty on its pins, area, senses and arcs. The
arcs check lists hvtie, hvtap and the fills as having no arc to simulate,
so signoff compares no leakage of hvtie, and the level check and the hand
calculation above stand in for it.
