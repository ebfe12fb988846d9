.. ----------------------------------------------------------------------------
.. ci_budget.rst   Time budget of the ONSET CI run
.. ----------------------------------------------------------------------------

=====================
ONSET CI budget
=====================

1 Budget
========

CI must end within 60 minutes on a machine that may have only 2 cores. Each
step of ``make check`` prints its elapsed time, and the whole of ``.ci/run``
is measured once per issue under ``taskset -c 0,1``.

2 Measured run
==============

The run below was made for the issue that moved the synthesiser's model
into Booleans. It ran ``.ci/run`` at commit df5b0cf on a fresh clone, with
a copy of the shared folder beside it, under ``taskset -c 0,1`` and with an
empty HOME, and passed. The Debian packages were already on the machine,
so a new machine spends longer on installs. ``make`` solves two cells at a
time, the test cases one after another, runs two ngspice decks at a time
in the characterisation and two klayout-pex extractions at a time.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 4 s
   * - z3-solver 4.13.3.0 wheel
     - 6 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 7 s
   * - Build of onset-synth
     - 28 s
   * - Synthesis of 8 cells (hvth22_x1 73.4 s, hvthxor_x1 60.2 s,
       hvth12_x1 28.0 s, the rest under 1 s)
     - 89 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 13 test cases (th22_probe 3.4 s, nor3 3.1 s, the rest
       under 3 s each)
     - 15 s
   * - Extraction of 8 cells (``signoff extract``)
     - 2 s
   * - Characterisation at typ_3p30V_25C (33 ngspice runs)
     - 76 s
   * - Characterisation at slow_3p00V_125C (33 ngspice runs)
     - 95 s
   * - Verilog models
     - 1 s
   * - klayout-pex 0.6.12 into its Python 3.13 venv
     - 19 s
   * - klayout-pex netlists of 5 cells
     - 23 s
   * - Listed misses (8 ctest cases, of which the four structures of the
       cells to come take 55.5 s, 108.6 s, 46.9 s and 75.4 s)
     - 177 s
   * - Unit tests (160 ctest cases)
     - 47 s
   * - Characteriser tests (93 Python tests)
     - 4 s
   * - Bench tests (69 Python tests)
     - 33 s
   * - Block tests (92 Python tests)
     - 37 s
   * - Context report
     - 1 s
   * - ``onset_core``: generator, OpenROAD flow, stream, ties, taps and
       row ends, Via1 access points of the block and of every cell
     - 14 s
   * - ``signoff run``, of which faults 134 s, arcs 77 s, spec 69 s,
       logic 56 s and routed 45 s, in parallel
     - 212 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 33 s
   * - Sum of the rlimit units of all solves
     - 0 s
   * - Whole run
     - 924 s

The previous issue's run, at commit d18bc85, took 1,124 s. The synthesis
of the cells fell from 172 s to 89 s and the faults from 204 s to 134 s,
while the listed misses rose from 24 s to 177 s with the four structures.

3 Solver budget
===============

Every solve of one CI run together must stay under 800 million rlimit
units. ``make check`` sums the solve log of the run and prints each solve
beside the total (``doc/synthesiser.rst`` section 4). In the run above the
82 solves took 501.5 million units. The table below groups them.

.. list-table:: rlimit units of the run of commit df5b0cf
   :header-rows: 1

   * - Solves
     - Units (million)
   * - The eight cells (hvth22_x1 52.2, hvthxor_x1 38.4, hvth12_x1 22.5;
       the fills solve nothing)
     - 113.4
   * - The fault builds in ``signoff run`` (hvthxor_x1 twice at 38.8,
       hvth12_x1 without its sleep pull-down at 3.7, hvinv_x1 without
       Cnt.f at 0.13)
     - 81.4
   * - The 13 test cases built by ``make``
     - 17.3
   * - The listed misses (the register bit 84.7, TH23 64.4, the register
       rail 40.0, TH44 40.0, aoi22 6.2)
     - 235.3
   * - ctest solves (symmetry and partition pairs, given orders,
       determinism, edges, refusals, read-backs, rule values)
     - 54.1
   * - Whole run
     - 501.5

In the same run the three gates solved two at a time on the two cores at
0.70 million units a second each (113.1 million units in 161.6 s of
solving), or 1.43 s per million. The run of commit d18bc85 solved 442.0
million units, of which 204.5 went to the cells and 156.2 to the fault
builds. The structures of the cells to come now take 229.1 million units
as listed misses, each at its own budget, and leave 298.5 million of the
800 million for the registers and the remaining cells.

4 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. In the run above the synthesis of the eight cells took 89 s of
the 8 minutes estimated for 14 cells, the klayout-pex venv and netlists
took 42 s of the 6 minutes estimated with the checker, the block
``onset_core`` took 14 s of the 6 minutes estimated for the block and the
die, and the faults inside ``signoff run`` took under 3 minutes of the 18
estimated, with four of the six faults built. Each later issue measures
its run again and updates these tables.
