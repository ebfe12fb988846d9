.. ----------------------------------------------------------------------------
.. benches.rst   Benches of the sleep-gated cells
.. ----------------------------------------------------------------------------

==========================
ONSET benches of the gates
==========================

1 Benches
=========

Three benches show that the sleep-gated gates work after extraction. Each
is a ``[[bench]]`` of ``signoff/onset.toml``, so ``signoff run`` runs it at
both corners and judges its figures against the specification's rows.
null_phase and sleep_leakage are plain ngspice decks that signoff runs on
the netlists that it extracts with Magic, and ``benches/sleep.py`` reads
what each deck wrote and prints the figures. kpex_logic is a command that
simulates the netlists of klayout-pex (section 4). The benches and their
limits are listed below.

.. list-table:: Benches and limits
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Netlist
   * - null_phase
     - ``residual_pct``, an output 50 ns after S rises, worst case
     - at most 5% of VDD
     - Magic (``signoff extract``)
   * - null_phase
     - ``fall_ns``, S at 50% to the output below 10% of VDD, worst case
     - at most 1.0 ns
     - Magic
   * - sleep_leakage
     - ``worst_ratio``, supply current asleep over awake
     - at most 0.8
     - Magic
   * - sleep_leakage
     - ``worst_na``, supply current asleep, at 25 C and 125 C
     - at most 1.0 nA
     - Magic
   * - kpex_logic
     - ``mismatches`` against the Verilog model
     - 0
     - klayout-pex 2.5D, and Magic for hvthxor_x1 as a reference
   * - kpex_logic
     - ``unchecked`` library cells with logic
     - 0
     - klayout-pex 2.5D

The sleep-gated cells are those whose inputs in ``char/char.toml`` hold S.
They are the threshold gates, each with a ``function``, and the register
bits hvreg_null_x1 and hvreg_data_x1, each with ``latches``.
``benches/sleep.py`` writes both decks from that list and from the port
order of each cell's CDL (``make decks``), and a test fails when a
committed deck differs from the one it writes. Its post scripts fail when
a deck's output lacks a cell, one of its vectors or one of its outputs.

Both the decks and the post scripts take only the sleep-gated cells of the
library in ``signoff/onset.toml`` (``--config``), because signoff extracts
no other cell, and a configuration that is missing, garbled or holds none
of them stops the script. The registers are not drawn yet, so they join the
committed decks when they join the library and ``make decks`` is run again.

The latch description of a register gives each output Qr an enable (Dr), a
clear and, in hvreg_data_x1, a preset. The benches read it as follows: a
preset sets Qr, otherwise a clear takes it low, otherwise a high enable sets
it, and otherwise Qr holds. The ports of both registers are listed below.

.. list-table:: Register ports and latches in ``char/char.toml``
   :header-rows: 1

   * - Cell
     - Inputs
     - Q0
     - Q1
   * - hvreg_null_x1
     - D0 D1 S R
     - set by D0, cleared by S or R
     - set by D1, cleared by S or R
   * - hvreg_data_x1
     - D0 D1 S R
     - set by D0, cleared by S, preset by R
     - set by D1, cleared by S or R

2 NULL phase
============

Every sleep-gated cell is placed once for each DATA vector that drives Z
high (three for hvth12_x1, one for hvth22_x1, seven for hvthxor_x1), with
20 fF on Z. S rises from 0 to VDD in 0.1 ns and reaches 50% at 5.05 ns.
The bench applies S while Z is high, because with NULL inputs the output
inverter would pull Z low by itself and hide a missing sleep pull-down.
The post script checks that each Z is above 90% of VDD before S rises,
then takes the fall from S at 50% to Z below 10% and the residual as the
distance of Z from ground 50 ns after S, as a share of VDD. The transient
runs to 57 ns with a 20 ps step. In two scratch runs a 5 ps step moved
the worst fall by 0.4% and took four to six times as long.

A register holds its levels, so its rails must first be brought to known
levels. R is high from the start and falls at 1.05 ns, 4 ns before S
rises, while D0 and D1 hold one of the four vectors of the data inputs for
the whole run. R must be low when S rises, because in hvreg_data_x1 R wins
over S and would keep Q0 high. The latch description gives the outputs
that are high just before S, and each of them is judged as Z is. A vector
is placed when it holds at least one output high. The instances are named
after the vector in the order D0 D1, and each output net OUTPUT_CELL_VECTOR
(``q1_hvreg_data_x1_01``). The cases are listed below.

.. list-table:: Register outputs judged in the NULL phase, 20 fF on each output
   :header-rows: 1

   * - Cell
     - D0 D1
     - Outputs high before S
   * - hvreg_null_x1
     - 01, 10, 11
     - Q1, Q0, Q0 and Q1
   * - hvreg_data_x1
     - 00, 01, 10, 11
     - Q0, Q0 and Q1, Q0, Q0 and Q1

In hvreg_data_x1 the reset leaves Q0 high through its own feedback at
every vector, so the vectors 00 and 01 also show that S takes a rail low
that no data input holds. The post script fails when a deck's output
lacks one of these outputs, holds an output that is low before S, or
names an unknown cell, vector or output.

The registers are not drawn, so the committed decks do not hold them. The
figures below come from a scratch run of the deck that the bench tests
write with the registers, on the registers' CDL with ``pre_layout=0`` on
every device, on the tree of this work before its commit. Each is the
worst output of its cell.

.. list-table:: NULL phase of the registers, CDL, 20 fF on each output
   :header-rows: 1

   * - Cell
     - Fall, typ_3p30V_25C (ns)
     - Fall, slow_3p00V_125C (ns)
     - Residual, both corners (% of VDD)
   * - hvreg_null_x1
     - 0.260
     - 0.374
     - 0.0002 or less
   * - hvreg_data_x1
     - 0.260
     - 0.374
     - 0.0002 or less

The figures below come from the ``signoff run`` of the ``.ci/run`` of
commit df5b0cf (*ONSET CI budget*, section 2). Each is the worst vector of
its cell.

.. list-table:: NULL phase, 20 fF on Z
   :header-rows: 1

   * - Cell
     - Fall, typ_3p30V_25C (ns)
     - Fall, slow_3p00V_125C (ns)
     - Residual, both corners (% of VDD)
   * - hvth12_x1
     - 0.218
     - 0.314
     - 0.0001 or less
   * - hvth22_x1
     - 0.205
     - 0.293
     - 0.0001 or less
   * - hvthxor_x1
     - 0.215
     - 0.309
     - 0.0001 or less

With the sleep pull-down removed from hvth12_x1 (the planted fault
``th12_no_sleep_pulldown``), Z stayed at 103.3% of VDD at both corners
50 ns after S rose, and the residual row failed in the same run.

3 Leakage in sleep
==================

Each sleep-gated cell is placed twice with NULL inputs, once awake (S low)
and once asleep (S high), each on its own supply source. The current into
that source is the cell's supply current. VDD also feeds the PMOS bulk, so
the reverse-biased junctions under the PMOS drains count. The bench takes
the DC operating point, which is the settled state. The scratch runs of
this section were made on the layouts that preceded the current ones. In a
scratch transient the asleep hvth12_x1 came within 0.1% of it after 11 ms
at the typical corner and 25 C, and after about 0.1 s at the slow corner
and 25 C. The operating point gave the same currents with gmin at its
default and at 1e-18 S, so gmin adds nothing to them.

With NULL inputs X is high and Z is low. Awake, the X-gated PMOS of the
output pull-up is off with VDD across it. Asleep, the S-gated PMOS is off
too, so the pull-up is a stack of two off devices and leaks less. The
threshold network's off NMOS (about 0.24 pA of hvth12_x1's 0.705 pA at the
typical corner and 25 C) does not depend on S, and it sets how far the
ratio can fall. The drain junctions add little. In a scratch run with
every junction area and perimeter of hvth12_x1's netlist set to zero, the
currents fell by 2% or less. The figures below are from the same run as
section 2.

.. list-table:: Supply current with NULL inputs (pA) and ratio
   :header-rows: 1

   * - Cell
     - tt, 25 C
     - tt, 125 C
     - ss, 25 C
     - ss, 125 C
   * - hvth12_x1 awake / asleep
     - 0.705 / 0.518
     - 278 / 176
     - 0.0996 / 0.0633
     - 85.4 / 57.2
   * - hvth12_x1 ratio
     - 0.734
     - 0.635
     - 0.636
     - 0.670
   * - hvth22_x1 awake / asleep
     - 0.503 / 0.315
     - 211 / 110
     - 0.0718 / 0.0355
     - 71.9 / 43.8
   * - hvth22_x1 ratio
     - 0.627
     - 0.520
     - 0.495
     - 0.609
   * - hvthxor_x1 awake / asleep
     - 0.537 / 0.349
     - 229 / 127
     - 0.0817 / 0.0454
     - 76.4 / 48.2
   * - hvthxor_x1 ratio
     - 0.651
     - 0.557
     - 0.556
     - 0.631

The ratio row holds at each corner's own temperature, and the current row
at 25 C and 125 C of both corners. The worst ratio is 0.734 (hvth12_x1,
typical corner, 25 C) and the worst current 0.176 nA (hvth12_x1, typical
corner, 125 C). hvth12_x1 holds Z to one diffusion in each row
(``routing.one_diffusion``), which halves Z's PMOS drain junction and its
capacitance, but that junction's leakage is too small to move the ratio.
hvthxor_x1 keeps the finger order of its layout source, and the fingers of
hvth12_x1 and hvth22_x1 are ordered by the synthesiser's model.

A register holds its outputs with S low, so with NULL inputs it can wait
for S in more than one state. It is cleared when S or R cleared it, and it
holds DATA on one rail (Q0 or Q1) when one DATA set it, which is normal
operation. hvreg_data_x1 also holds Q0 after its reset. Both rails high is
no dual-rail code word, and the handshake brings one DATA or reset between
two sleeps, so that state is not placed. The bench places each register
awake once for each of the three states and asleep once, where S clears
it. A ``.nodeset`` starts each output at 0 V or at VDD as its state
requires, and the deck prints every output with VDD (``v(s)``). The post
script fails unless every held output is above 90% of VDD and every
cleared one below 10%. In a scratch run without the nodeset, the awake
outputs settled at 1.57 V, a balance point of the loop, or at VDD, and
the post script stopped.

The ratio of a register is its asleep current over the awake current of
each state, and the largest of the three is taken. The post script prints
``CELL_STATE_pa`` and ``CELL_STATE_ratio`` for each state (STATE is
``awake_cleared``, ``awake_q0`` or ``awake_q1``) and names the worst state
in a comment line. ``CELL_awake_pa``, ``CELL_ratio`` and ``worst_ratio``
are those of the worst state, and ``worst_na`` is unchanged.

With NULL inputs and cleared outputs Xr is high, so the Xr-gated PMOS of
each output pull-up is off with VDD across it while the register is awake,
and the S-gated PMOS adds a second off device while it sleeps. The input
NMOS of each Xr stage leak alike awake and asleep. In hvreg_data_x1 the
NMOS of the reset inverter and the RN-gated PMOS of Q0 do not depend on S
either, so that register saves the least. A rail that holds DATA has Xr
low and Qr high. Its off devices are then the three 1 um pull-down NMOS
and the 3.4 um of Qr-gated PMOS in the Xr stage, in place of 5.4 um of
Xr-gated PMOS and the two input NMOS. These leak less, so the awake
current falls by about 0.15 pA at the typical corner and 25 C while the
asleep copy stays cleared, and the ratio rises. Rail 0 of hvreg_data_x1
has four off pull-down NMOS when it holds Q0, and its current barely
changes, so Q1 held is that register's worst state.

The figures below come from scratch runs of the bench tests' own deck on
the registers' CDL with ``pre_layout=0`` on every device, on the tree of
this work before its commit, at each corner's supply with the temperature
set by ``.temp``. The CDL has no junction areas and no wiring, so the
extracted figures will differ. The supply currents of each state are
listed below.

.. list-table:: Register supply current with NULL inputs (pA), CDL
   :header-rows: 1

   * - Cell and state
     - tt, 25 C
     - tt, 125 C
     - ss, 25 C
     - ss, 125 C
   * - hvreg_null_x1 awake, cleared
     - 1.94
     - 777
     - 0.268
     - 251
   * - hvreg_null_x1 awake, Q0 held
     - 1.80
     - 708
     - 0.254
     - 220
   * - hvreg_null_x1 awake, Q1 held
     - 1.80
     - 708
     - 0.254
     - 220
   * - hvreg_null_x1 asleep
     - 1.36
     - 461
     - 0.155
     - 163
   * - hvreg_data_x1 awake, cleared
     - 2.03
     - 805
     - 0.284
     - 254
   * - hvreg_data_x1 awake, Q0 held
     - 2.04
     - 792
     - 0.294
     - 237
   * - hvreg_data_x1 awake, Q1 held
     - 1.88
     - 737
     - 0.270
     - 223
   * - hvreg_data_x1 asleep
     - 1.55
     - 546
     - 0.191
     - 182

The ratios of each state are listed below.

.. list-table:: Register ratio asleep over awake in each state, CDL
   :header-rows: 1

   * - Cell and state
     - tt, 25 C
     - tt, 125 C
     - ss, 25 C
     - ss, 125 C
   * - hvreg_null_x1, cleared
     - 0.700
     - 0.593
     - 0.577
     - 0.648
   * - hvreg_null_x1, Q0 held
     - 0.757
     - 0.650
     - 0.609
     - 0.739
   * - hvreg_null_x1, Q1 held
     - 0.757
     - 0.650
     - 0.609
     - 0.739
   * - hvreg_data_x1, cleared
     - 0.764
     - 0.678
     - 0.672
     - 0.716
   * - hvreg_data_x1, Q0 held
     - 0.762
     - 0.689
     - 0.650
     - 0.767
   * - hvreg_data_x1, Q1 held
     - 0.824
     - 0.741
     - 0.707
     - 0.815

The worst ratio is 0.824 (hvreg_data_x1 with Q1 held, typical corner,
25 C), and 0.815 at the slow corner and 125 C. Both are above the limit
of 0.8, so on these figures the registers would fail
``sleep_leakage_ratio`` at both corners of signoff once they join the
library. Cleared, the same register gives 0.764 and 0.716. In
hvreg_null_x1, whose rails are alike, Q0 held and Q1 held agree within
0.001, and its worst is 0.757. The largest current asleep, 0.546 nA at the
typical corner and 125 C, is about three times that of hvth12_x1. In a
scratch run that also placed both rails held, hvreg_data_x1 gave up to
0.881 at the slow corner and 125 C, a state that is never reached in
operation.

The ff section of the kit's model is no corner of the library. In a
scratch run on the same netlists it gave a ratio of 0.83 for hvth12_x1 at
25 C, above the specification's 0.8, so a fast part is expected to save
less in sleep.

In a scratch run the same currents were simulated on the klayout-pex
netlists of the same GDS, with their bulk nets tied to the rails. With
``pre_layout=0`` on every device, as Magic writes it, they agreed within
0.1% at all four points with the currents of the Magic netlists of those
layouts. Without it the kit's model takes its pre-layout gate overlap,
which raised the current of hvth12_x1 at the typical corner and 25 C from
0.71 pA to 1.10 pA awake and moved its ratio to 0.83. The kpex_logic bench
therefore writes ``pre_layout=0`` on every device.

4 Logic on klayout-pex netlists
===============================

klayout-pex 0.6.12 extracts every library cell that has a function,
constant outputs or latches in ``char/char.toml`` from its GDS with the 2.5D engine in CC mode
(``make kpex``, two cells at a time, into ``build/kpex/CELL.spice``). The bench
prepares each netlist for ngspice and for a placed row. Inner nets such as
``\$3`` are renamed ``n3``. ngspice takes a bare ``$`` after a space as
the start of a comment and then drops the rest of the line. It read the
escaped names of klayout-pex correctly in a scratch run, but the renamed
netlist does not rely on that escape. The substrate port ``sub!`` is
joined to VSS. The PMOS bulk is a floating NWell net, because the wells
are tied only in hvtap, so every PMOS bulk net that is no port is tied to
VDD. Every transistor gets ``pre_layout=0`` (section 3). An unknown device
model, a missing VDD or VSS port, a well net that also reaches a device
terminal, a renamed net that clashes with an existing name and any line
that cannot be read stop the bench. A netlist older than the cell's GDS
stops it too, because signoff never rebuilds ``build/kpex``.

Each cell is driven along one Euler circuit of its input cube. The walk
starts with every input low, changes exactly one input at each step, takes
every single-input edge from every state once and returns to all inputs
low. A cell with n inputs therefore takes n x 2^n steps and reaches each
state n times. For a sleep-gated gate the walk contains every combination
of the data inputs with S low, both sleep edges at each data combination,
and every data edge while S is high. hvinv_x1 gets both edges of A.

The steps are 5 ns apart, each input ramp takes 0.1 ns and Z drives
10 fF. ngspice runs with one thread and a 100 ps maximum time step, and
samples Z at the end of each step. Above 90% of VDD reads as 1, below 10%
as 0, and anything between as X, which counts as a mismatch. A generated
Icarus testbench instantiates the committed Verilog model, compiled with
its specify delays (``-gspecify``), changes each input at the middle of
its ramp and prints Z at the same times. An x or z counts as a mismatch.
Each mismatch is printed with its step, its edge, the inputs and both
values. Only settled levels are compared, and delays are left to signoff's
logic and arcs checks.

A cell with constant outputs and no inputs, hvtie, takes one step per
output instead. VDD ramps from 0 V to its corner's value over 10 ns with
every node starting at 0 V, as at power-up, and each output, loaded with
10 fF, is sampled 10 ns later against the Verilog model, whose value must
also equal the one in ``char/char.toml``.

A register's outputs depend on what it holds, so its walk goes through
states, each made of the input levels and the levels that Q0 and Q1 hold.
The latch description (section 1) gives every state that the register can
reach and the levels after every input edge. The walk starts with every
input low and both outputs unknown, as each rail of the Verilog model
starts at X. Its first step raises S, the first input that takes both
outputs to a known level. From there the description reaches 21 states of
each register: 8 with R high and 4 with S high and R low, which hold both
outputs at their reset or sleep levels, and 9 with S and R low. These
nine include all four held pairs with D0 and D1 low. Every input edge is
taken at least once from every state, 84 edges in all, among them D0 and
D1 falling with S and R low, where the rail must hold. The walk takes an
edge not yet taken from the state at hand when there is one, and otherwise
the shortest way to the nearest state that still has one. Six states
of each register have more edges out than in, 12 more in all, so the walk
must enter them again over edges already taken. It is 119 steps long for
hvreg_null_x1 and 117 for hvreg_data_x1, the first step included, of which
34 and 32 repeat an edge.

Both outputs drive 10 fF and are sampled at the end of every step, and
each sample that differs from the model counts as one mismatch. The model
must follow the latch description at every sample, else the bench stops
and names the first step where it departs, as it does for a constant cell
that disagrees with ``char/char.toml``. An edge counts as applied only when
ngspice and the model both held the levels of its state at the end of the
step before it. The bench prints, for each register, the count of edges
not applied (``CELL_unapplied``), every state never held and every edge
not applied. A register with any edge not applied counts as unchecked. A
register in the Magic reference is run along the same walk, and its label
``CELL_magic`` counts as unchecked in the same way.

The sample is taken 4.95 ns after the middle of the input ramp, so every
delay of a model must be shorter than that, and a test shows a delay of
4.96 ns in the model giving mismatches. The 5 ns step was kept for the
registers. In scratch runs along the walk on their CDL, with
``pre_layout=0`` and 10 fF on each output, the slowest output came within
10% of its rail 0.42 ns after the middle of the ramp at the typical corner
and 0.64 ns after it at the slow corner, both for R rising to Q0 of
hvreg_data_x1, which passes the reset inverter first.

signoff hands a command bench the Magic netlist of the cell that its
entry names, and discards the figures of a command that never reads it.
The entry names hvthxor_x1, and the bench runs that Magic netlist along
the same walk as a reference and adds its mismatches to the total. The
figure ``unchecked`` counts the cells of ``signoff/onset.toml`` that have a
function, constant outputs or latches in ``char/char.toml`` but no complete
run, together with cells that have no entry there or an entry with none of
these and no ``physical = true``. A register's run is complete when every
edge of its description was applied.

The figures below come from the ``.ci/run`` of commit df5b0cf.

.. list-table:: Steps and mismatches against the Verilog models
   :header-rows: 1

   * - Netlist
     - Inputs
     - Steps
     - Mismatches, typ_3p30V_25C
     - Mismatches, slow_3p00V_125C
   * - hvinv_x1, klayout-pex
     - A
     - 2
     - 0
     - 0
   * - hvth12_x1, klayout-pex
     - A B S
     - 24
     - 0
     - 0
   * - hvth22_x1, klayout-pex
     - A B S
     - 24
     - 0
     - 0
   * - hvthxor_x1, klayout-pex
     - A B C D S
     - 160
     - 0
     - 0
   * - hvtie, klayout-pex
     - none (H and L after power-up)
     - 2
     - 0
     - 0
   * - hvthxor_x1, Magic (reference)
     - A B C D S
     - 160
     - 0
     - 0
   * - ``mismatches``
     -
     - 372
     - 0
     - 0
   * - ``unchecked``
     -
     -
     - 0
     - 0

In ``signoff sim`` runs on the working tree based on commit b2bceb1 with
this bench added, every sample lay within 0.1 mV of its rail at both
corners, and on hvthxor_x1 the klayout-pex and Magic netlists agreed
within 0.1 mV at every step. Each of those runs took 16 s to 18 s,
signoff's own extraction of hvthxor_x1 included. In the CI run of
df5b0cf the extraction of the five cells took 23 s, two at a time.

Before the registers had layouts, their walks were run in scratch runs on
their CDL, with the behavioural models of ``tests/cases/kpex_logic_reg/``
standing in for the generated ones. The results are listed below. Every
sample lay within 0.4 mV of its rail, and each walk took about 6 s.

.. list-table:: Register walks on the CDL against the stand-in models
   :header-rows: 1

   * - Netlist
     - Steps
     - Samples
     - Mismatches, both corners
     - Edges not applied, both corners
   * - hvreg_null_x1, CDL
     - 119
     - 238
     - 0
     - 0
   * - hvreg_data_x1, CDL
     - 117
     - 234
     - 0
     - 0

5 Checks of the benches
=======================

``benches/tests/test_sleep.py`` runs the post script on synthetic
waveforms and on the files of ``tests/cases/sleep/``. It checks each level
one step either side (Z at 89.9% and 90.1% of VDD before S, a floor at
10.1% and 9.9%, a run that ends 49.99 ns and 50.01 ns after S), the worst
case with the larger value in either of two cells and in either of two
vectors of one cell, an undershoot, a missing vector, a vector that does
not drive Z high beside the full set, unknown columns, and
garbled, short, empty and missing files, each of which must fail. The
committed decks must equal the ones that the script writes, their
instance and load lines are compared with lines written out by hand, and
a CDL with another port order or without S is tried.

Three figures are compared with estimates from single devices of the kit's
model at the typical corner, drawn with ``pre_layout=0`` as the extraction
draws them. The table gives what the tests printed in the ``.ci/run`` of
commit df5b0cf.

.. list-table:: Bench figures of hvth12_x1 against estimates
   :header-rows: 1

   * - Figure
     - Estimate
     - Bench
     - Tolerance
   * - Awake supply current
     - 0.769 pA, from the off-current of 0.119 pA/um (NMOS) over 2.0 um and
       0.156 pA/um (PMOS) over 3.4 um
     - 0.705 pA
     - 20%
   * - Asleep supply current
     - 0.505 pA, from the same NMOS off-current over 2.0 um and 0.267 pA
       through a stack of two off 3.4 um PMOS simulated alone
     - 0.518 pA
     - 20%
   * - NULL-phase fall
     - 0.194 ns, from C dV / I(V) of the 1.0 um sleep NMOS at full gate
       drive into 21.6 fF (load and wiring of Z and of the pull-up's middle
       node) from VDD to 10%, plus 0.05 ns of S's ramp
     - 0.218 ns
     - 30%

``benches/tests/test_kpex_logic.py`` prepares a NAND2 written in the form
klayout-pex gives (``tests/cases/kpex_logic/``) and checks the renamed
nets, the rails, the continuation lines and ``pre_layout=0``, then
simulates it with no mismatch. A garbled transistor, a thin-oxide model, a
missing VDD port, a well net on a drain, a resistor line, an element
named twice, a port that ``char/char.toml`` does not give, a truncated
netlist, a missing or stale netlist, a missing layout or reference, a
corner header without a readable vdd, a failed ngspice or Icarus run, an
Icarus run that writes to stderr, and garbled, truncated or repeated result
lines must each fail. The walk is checked to take every edge once and to
return to its start. Samples 1 mV either side of 90% and of 10% of VDD
read as X on the inner side and as a level on the outer side. A resistor divider that
holds Z at half of VDD gives a mismatch at each of its two steps, and a
cell missing from ``char/char.toml`` counts as unchecked. With B and C of
the klayout-pex netlist of hvthxor_x1 exchanged, Z becomes
!S & (A & C | B & D), which differs from the model only with S low at ABCD
0011, 0101, 1010 and 1100. The walk enters each of these states once
through each of its five inputs, so the test expects exactly 20
mismatches, and the bench finds 20. The Magic netlist of hvth12_x1 from
``signoff extract`` runs along the same walk with no mismatch and within
50 mV of the klayout-pex netlist at every step. In a scratch run with the
sleep pull-down removed from the klayout-pex netlist of hvth12_x1, Z
stayed near 3.47 V with S high at four steps, and the bench counted four
mismatches.

The register tests run on the registers' CDL, with every M line written as
an X line, and on the stand-in models of ``tests/cases/kpex_logic_reg/``.
Both registers run along their walks with no mismatch and every edge
applied, and the whole bench on a list of the two registers (with the CDL
standing in for the layout whose age is compared) gives 0 mismatches and
0 unchecked. The deliberate test bug ``tests/faults/reg_null_hold_cut.patch``
ties the gates of the Q0 feedback devices of the X0 stage of a copy of
hvreg_null_x1's CDL to VSS, so that X0 inverts D0 alone and Q0 follows
D0 & !S & !R. The test expects a mismatch exactly at the Q0 samples where
the description holds Q0 high with D0 low, 14 of them, none at Q1, and
edges not applied only from states that hold Q0 high with D0 low. The
bench finds 14 mismatches and 12 edges not applied, from three states, and
counts the register as unchecked. A model of hvreg_data_x1 in which S
wins over R differs from the netlist only at Q0 with S and R both high,
and the bench stops because the model departs from the description. With
R clearing Q0 in the description instead of presetting it, the netlist and
the model agree but depart from the description, and states with R high
are never held. A walk without its last step leaves exactly that edge not
applied, and a sample lost or read as X before an edge that the walk takes
once leaves that edge not applied. A model delay of 4.94 ns is sampled
settled and one of 4.96 ns is not. The walk is checked to take every edge
of the description, to include the holds of D0 and D1 falling with S and
R low, and to reach all four held pairs with D0 and D1 low. Latch
descriptions without an enable or an output, with an unknown key, an
unknown pin, a garbled or non-text clear, an output that is an input or
is named twice, with no latches, with a function as well, or that no
input sequence takes from X to a level, a garbled or truncated register
netlist, a missing or extra port and a missing model must each fail.

``test_sleep.py`` checks the registers' cases and the deck lines of the
reset, the instances, the loads, the nodesets and the printed levels,
with the port order taken from a CDL of another order. Q1 at 89.9% and
90.1% of VDD before S, a floor of Q0 at 10.1% and 9.9%, the worse of Q0
and Q1 in either order, a register against a gate in either order for the
fall and for the ratio and current of leakage, and either register first,
are each tried. The leakage file of ``tests/cases/sleep_reg/`` holds every
sleep-gated cell and the registers' levels, and a register output in it
passes at 9.9% of VDD and fails at 10.1%, awake and asleep. A missing
register output, a column of an output that is low before S or of a
vector that holds none high, and a missing level or VDD, a level of an
unknown output or cell, a repeated level, a level of a gate and a garbled
line must each fail, as must a register entry whose S clears no output,
whose reset leaves an output unknown, that holds no output high or that
has neither function nor latches. Both decks also run at the typical
corner with the registers on their CDL.
