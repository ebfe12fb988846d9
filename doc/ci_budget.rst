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

The run below was made for the issue of the register bits. It ran
``.ci/run`` at commit 2c705d1 on a fresh clone, with a copy of the shared
folder beside it, under ``taskset -c 0,1`` and with an empty HOME, and
passed. The Debian packages were already on the machine, so a new machine
spends longer on installs. ``make`` solves two cells at a time, the test
cases one after another, runs two ngspice decks at a time in the
characterisation and two klayout-pex extractions at a time. The register
bits are not drawn, so they are neither solved nor characterised.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 4 s
   * - z3-solver 4.13.3.0 wheel
     - 7 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 7 s
   * - Build of onset-synth
     - 32 s
   * - Synthesis of 8 cells (hvth22_x1 82.7 s, hvthxor_x1 61.5 s,
       hvth12_x1 30.3 s, the rest under 1 s)
     - 92 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 14 test cases (reg_one_rail 17.6 s, th22_probe 4.4 s,
       the rest under 4 s each)
     - 33 s
   * - Extraction of 8 cells (``signoff extract``)
     - 3 s
   * - Characterisation at typ_3p30V_25C
     - 84 s
   * - Characterisation at slow_3p00V_125C
     - 73 s
   * - Verilog models
     - 0 s
   * - klayout-pex 0.6.12 into its Python 3.13 venv
     - 19 s
   * - klayout-pex netlists of 5 cells
     - 22 s
   * - Listed misses (9 ctest cases, of which the five register, TH44 and
       TH23 structures take most) and the listed miss
       ``char.register_hand``
     - 164 s
   * - Unit tests (170 ctest cases)
     - 51 s
   * - Characteriser tests (160 Python tests)
     - 9 s
   * - Bench tests (111 Python tests)
     - 132 s
   * - Block tests (85 Python tests)
     - 23 s
   * - Context report
     - 1 s
   * - ``onset_core``: generator, OpenROAD flow, stream, taps and row
       ends, Via1 access points of the block and of every cell
     - 12 s
   * - ``signoff run``, of which faults 101 s, arcs 58 s, spec 53 s and
       logic 45 s, in parallel
     - 160 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 27 s
   * - Sum of the rlimit units of all solves
     - 1 s
   * - Whole run
     - 958 s

The previous issue's run, at commit df5b0cf, took 924 s. The bench tests
rose from 33 s to 132 s, because they now run the null-phase and
sleep-leakage decks with the registers on their schematics, and the test
case ``reg_one_rail`` adds 17.6 s of synthesis.

3 Solver budget
===============

Every solve of one CI run together must stay under 800 million rlimit
units. ``make check`` sums the solve log of the run and prints each solve
beside the total (``doc/synthesiser.rst`` section 4). In the run above the
88 solves took 587.3 million units. The table below groups them.

.. list-table:: rlimit units of the run of commit 2c705d1
   :header-rows: 1

   * - Solves
     - Units (million)
   * - The eight cells (hvth22_x1 52.2, hvthxor_x1 38.4, hvth12_x1 22.5;
       the fills solve nothing)
     - 113.4
   * - The fault builds in ``signoff run`` (hvthxor_x1 twice at 38.8,
       hvth12_x1 without its sleep pull-down at 11.2, hvinv_x1 without
       Cnt.f at 0.13)
     - 89.0
   * - The 14 test cases built by ``make`` (reg_one_rail 15.9)
     - 33.2
   * - The listed misses (the register bit 84.7, TH23 64.4, the two rails
       of ``reg_two_rails`` 55.7, the register rail 40.0, TH44 40.0,
       aoi22 6.2)
     - 291.0
   * - ctest solves (symmetry and partition pairs, given orders,
       determinism, edges, refusals, read-backs, rule values)
     - 60.7
   * - Whole run
     - 587.3

The run of commit df5b0cf solved 501.5 million units. The fault of
hvth12_x1 now draws its output inverter as explicit devices, which the
model solves without stage partitions, and took 11.2 million units
against 3.7. The structures of the cells to come take 291.0 million units
as listed misses, each at its own budget, and leave 212.7 million of the
800 million for the registers and the remaining cells.

4 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. In the run above the synthesis of the eight cells took 92 s of
the 8 minutes estimated for 14 cells, the klayout-pex venv and netlists
took 41 s of the 6 minutes estimated with the checker, the block
``onset_core`` took 12 s of the 6 minutes estimated for the block and the
die, and the faults inside ``signoff run`` took under 2 minutes of the 18
estimated, with four of the six faults built. Each later issue measures
its run again and updates these tables.
