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
   * - hvreg_null_x1
     - D0 3, D1 3, S 11, R 11 (starts, section 5)
     - 28, 21 leakage runs and 4 races
   * - hvreg_data_x1
     - D0 3, D1 3, S 11, R 17 (starts, section 5)
     - 34, 21 leakage runs and 3 races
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

5 Registers
===========

The register bits hvreg_null_x1 and hvreg_data_x1 are sequential. Each
rail is a latch whose data is 1, and ``char/char.toml`` gives its output,
its enable, its clear and, for rail 0 of hvreg_data_x1, a preset that wins
over the clear. The characteriser turns these into a state machine of input
levels and stored levels. Every state is reached from a vector that sets
every rail, one input moving at a time, which gives each cell 21 states.
Every move from a state that switches an output is one ngspice run over the
grid, 28 on hvreg_null_x1 and 34 on hvreg_data_x1, and each state has a
leakage run of its own.

Each run starts at the operating point of its state. A rail that holds is
bistable there, so its output is nodeset to the level that it stores. An
output that the inputs set gets no nodeset, because one took ngspice into
gmin stepping, and the register decks allow 300 iterations for the
operating point (``register_dc_iterations``), since with the default 100
the operating point of hvreg_data_x1 with S and R high also needed gmin
stepping. Every output must lie within 1% of the swing of its level before
the edge and half a period after it. At the capacitance grid point the
input moves back after half a period, for the charge of its other edge, and
the outputs must then lie where the model says. In a scratch run on the
CDL, starting from the operating point agreed within 0.23% on every delay
and slew with walking the inputs to the state from a vector that sets it.

The Liberty gives each rail as a latch group and each output as the
function of its latch.

.. list-table:: Latch groups
   :header-rows: 1

   * - Latch
     - hvreg_null_x1
     - hvreg_data_x1
   * - IQ0 (Q0)
     - enable D0, data_in 1, clear S | R
     - enable D0, data_in 1, clear S & !R, preset R
   * - IQ1 (Q1)
     - enable D1, data_in 1, clear S | R
     - enable D1, data_in 1, clear S | R

The preset's priority is written into the clear of rail 0 (S & !R), so that
clear and preset are never active together. OpenSTA also takes
``clear_preset_var1``, but signoff's logic check leaves a state with both
active unjudged, and with this form it judges S and R high together too.

Each arc's timing type is the control that its edge asserts, as below. An
edge whose control was already active and hidden is a release, such as S
falling while D0 is high, which lets Q0 rise. This is the edge by which a
sleeping MTNCL stage passes DATA once its S falls, so it must be timed.
OpenSTA turns a plain combinational arc from a pin of a latch's clear or
preset into a clear or preset arc and keeps only the edge that asserts it,
so releases are written as ``combinational_rise`` or
``combinational_fall``, which OpenSTA keeps as they are.

.. list-table:: Register arcs
   :header-rows: 1

   * - Edge
     - timing_type
     - timing_sense
     - Arcs
   * - the enable rises and sets the rail
     - rising_edge
     - none
     - D0 to Q0, D1 to Q1, rising
   * - a clear is asserted
     - clear
     - negative_unate, or positive_unate where R falls
     - S and R to Q0 and Q1, falling; R to Q0 falling, with S high, on
       hvreg_data_x1
   * - the preset is asserted
     - preset
     - positive_unate
     - R to Q0 rising on hvreg_data_x1
   * - a clear is released with the enable high
     - combinational_rise
     - negative_unate
     - S and R to Q0 and Q1 rising, but R to Q0 on hvreg_data_x1

The delay table takes the slowest start at each grid point and the slew
table the largest slew, as for the gates. The energy is the mean over the
starts where this output alone switches, because two outputs cleared
together would otherwise be counted twice, and because the energy depends
on the start far more than the delay does. On the CDL of hvreg_data_x1 at
slow_3p00V_125C, S rising took 68 fJ from VDD with D0 low, where the inner
node X0 recharges after Q0 falls, and gave 40 fJ back with D0 high. Each
input's capacitance is the mean over every run that moves it, at the
capacitance grid point. OpenSTA leaves clear and preset arcs out of its
path searches unless ``sta_preset_clear_arcs_enabled`` is set.

Recovery and removal are timed for each pin of a clear or preset against
the enable of its rail, where the two orders of the pin's release and the
enable's fall leave the rail at different levels. Recovery is the least time
from the release to the enable's fall for the rail to keep the 1 that its
enable gave, and removal the least time from the enable's fall to the
release for the rail to keep its cleared level. Both come from one race,
whose gap between the two edges' 50% points is bisected, so recovery lies
just above the gap at which the rail is lost and removal just above minus
the same gap. A removal is then negative, which lets the release come that
much before the enable falls. R against D0 of hvreg_data_x1 has no race,
because R presets rail 0 and leaves it at 1 in either order. Each constraint
table is indexed by the enable's slew, the pin's slew and the load on every
output (``related_out_total_output_net_capacitance``, with
``related_output_pin``), because the rail's own output is its feedback and
the bound grew from 23 ps at 1 fF to 283 ps at 100 fF on the CDL. A trial
works as signoff's arcs check judges one: each output ends within 30% of
the swing of its level, and an output that should stand moves by less than
half of it.

.. list-table:: Recovery and removal
   :header-rows: 1

   * - Setting
     - Value
   * - Enable slew and pin slew (ns)
     - 0.02, 0.3, 2.0
   * - Load on every output (pF)
     - 0.001, 0.015, 0.1
   * - First bracket
     - 0.1 ns and 5% of both ramps on each side of zero, widened above by
       10 ns per pF of load, and moved out a step further each round where
       an end turns out to lie inside the bound
   * - Resolution
     - 0.5 ps
   * - Margin added to the least gap that worked
     - 1 ps
   * - ngspice tolerance
     - ``reltol=1e-4``

All grid points of all races advance together, one round of decks at a
time, until every bracket is within the resolution, and a race still open
after 30 rounds fails. On the CDL at the typical corner, ``reltol=1e-4`` put
the recovery of S against D0 within 0.6 ps of ``reltol=1e-6`` at 1, 10 and
100 fF, and signoff's own tolerances within 0.1 ps. Each race is bisected
from one start, the one in which the other rail's enable is low, as it is
in a dual-rail bit whose rail holds DATA. Where both starts were bisected,
the other rail's enable moved a bound by at most 0.55 ps, under the margin.
At 0.3 ns of the enable's slew the bound lay 7 ps off the line through
0.02 and 2.0 ns, and at 15 fF 9 ps off the line through 1 and 100 fF, so
each axis keeps three points.

6 Failures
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

A register's leakage runs come before its transients, so a rail that does
not hold stops the run at its leakage state. A register also fails where a
run's return edge leaves an output off the level that the model gives,
where a pin makes one output edge as two kinds of arc, where a race's
outcome changes more than once with the gap, and where a bracket is still
wider than the resolution after 30 rounds. The Liberty writer refuses a
latch with no enable or data, a clear, preset or enable arc from a pin that
is not in that control of its output's latch or whose sense does not fit
it, a pin of a latch's control with no arc of that kind to its output, an
arc with other tables than its edge's, and a recovery or removal that does
not join a clear or preset pin to its rail's enable, or whose table is not
whole.

7 Verilog models
================

Each model assigns Z from the Liberty's function and has one ``specify``
path per arc, whose rise and fall delays are the typical Liberty's
cell_rise and cell_fall at 0.1 ns input slew and 5 fF, about one x1 input
and its wire. The models have no power pins. hvtie assigns 1'b1 to H and
1'b0 to L and has no ``specify`` block. hvtap and the fills have empty
modules.

A register's model holds each latch in a reg with an ``always @*`` block
that takes the preset, the clear and the enable in that order and
otherwise keeps its level, so the reg starts at x and stays x until one of
them acts, and an x on a control gives x wherever it could change the
level. Its ``specify`` block has one path per pin and output, with the
rise and fall delays of the arcs that make each edge, and a single delay
where only one edge has an arc (D0 to Q0). Recovery and removal are not
written into the models.

8 Checks
========

The tests under ``char/tests/`` and ``benches/tests/`` run in
``make check``. Besides the refusals of the Liberty writer, the parsers and
the picker, five compare built figures with hand calculations or a second
simulation. The register models are run in Icarus through every move from
every state of the latch description, from power-up at x, and must give
the description's level at every step.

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
   * - D0 to Q0 rising of hvreg_null_x1 at 0.1 ns and 5 fF
     - A to Z rising of hvth12_x1 at the same point, times 1.3: X0 carries
       2.61 um² of gate against 1.81 um² on X of hvth12_x1, and three
       stacks of three 1.8 um PMOS pull Q0 up about as strongly as the two
       3.4 um PMOS in series pull Z, but Q0 also carries the feedback gates
     - a factor of 1.4 on either side

Signoff's logic, liberty and arcs checks simulate the same netlists again.
Their results are in section 9.

9 Results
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

In the same run the hand calculations of section 8 gave, for hvinv_x1 at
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
files give 0 pW. The hand calculation of section 8 gave -1.4e-6 pW (MP0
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

The registers were characterised in scratch runs before their layouts were
drawn, on netlists made from their CDL with every M device written as the
kit's subcircuit, three ngspice runs at a time on a shared machine. Both
cells took 417 s at typ_3p30V_25C and 357 s at slow_3p00V_125C, of which
the 104 runs of arcs and states took under 3 minutes a corner and the 7
races about 4 minutes, 2,415 trials in 13 rounds. The Liberty of the other
cells was unchanged byte for byte. signoff was then run with
``--only liberty,logic,arcs`` on a scratch configuration of kind models
that reads the same netlists. It passed liberty (22 items), logic (16, 117
to 125 steps on each output against the Liberty function and the Verilog
model) and arcs (228) at both corners. Some of its constraint checks
are below.

.. list-table:: Signoff's constraint checks on the registers' CDL
   :header-rows: 1

   * - Item
     - Table
     - Works at
     - Disturbed at
   * - hvreg_null_x1 recovery of S against D0, typ_3p30V_25C
     - 314.8 ps
     - 330.6 ps
     - 220.4 ps
   * - hvreg_null_x1 removal of S against D0, typ_3p30V_25C
     - -312.5 ps
     - -296.9 ps
     - -406.3 ps
   * - hvreg_data_x1 recovery of S against D0, slow_3p00V_125C
     - 531.0 ps
     - 557.5 ps
     - 371.7 ps
   * - hvreg_data_x1 removal of R against D1, slow_3p00V_125C
     - -515.0 ps
     - -489.3 ps
     - -669.6 ps

Each of these was drawn at 100 fF, where the bounds are largest, and
every constraint item of the run was drawn there.

The hand calculation of section 8 gave 193.8 ps for D0 to Q0 rising of
hvreg_null_x1 on its CDL, against 145.8 ps for A to Z rising of the
extracted hvth12_x1, a ratio of 1.33 against the 1.3 expected.
