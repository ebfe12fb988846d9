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
     - ``residual_pct``, Z 50 ns after S rises, worst case
     - at most 5% of VDD
     - Magic (``signoff extract``)
   * - null_phase
     - ``fall_ns``, S at 50% to Z below 10% of VDD, worst case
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
``benches/sleep.py`` writes both decks from that list and from the port
order of each cell's CDL (``make decks``), and a test fails when a
committed deck differs from the one it writes. Its post scripts fail when
a deck's output lacks a cell or one of its vectors.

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

klayout-pex 0.6.12 extracts every library cell that has a function or
constant outputs in ``char/char.toml`` from its GDS with the 2.5D engine in CC mode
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

signoff hands a command bench the Magic netlist of the cell that its
entry names, and discards the figures of a command that never reads it.
The entry names hvthxor_x1, and the bench runs that Magic netlist along
the same walk as a reference and adds its mismatches to the total. The
figure ``unchecked`` counts the cells of ``signoff/onset.toml`` that have a
function or constant outputs in ``char/char.toml`` but no complete run, together with cells
that have no entry there or an entry with neither a function nor
``physical = true``.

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
