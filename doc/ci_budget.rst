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

The run below was made for the issue that let the synthesiser order the
fingers of the gates. It ran ``.ci/run`` at commit 18de842 on a fresh
clone, with a copy of the shared folder beside it, under
``taskset -c 0,1`` and with an empty HOME, and passed. The Debian packages
were already on the machine, so a new machine spends longer on installs.
``make`` solves two cells at a time, the test cases one after another, and
runs two ngspice decks at a time in the characterisation.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 6 s
   * - z3-solver 4.13.3.0 wheel
     - 11 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 11 s
   * - Build of onset-synth
     - 47 s
   * - Synthesis of 5 cells (hvth12_x1 200.6 s, hvthxor_x1 112.9 s,
       hvth22_x1 12.4 s, the rest under 1 s)
     - 201 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 11 test cases (nor3 7.4 s, th12_probe 7.6 s,
       th22_probe 7.0 s, nand3 6.1 s, the rest under 4 s each)
     - 35 s
   * - Extraction of 5 cells (``signoff extract``)
     - 4 s
   * - Characterisation at typ_3p30V_25C (32 ngspice runs)
     - 114 s
   * - Characterisation at slow_3p00V_125C (32 ngspice runs)
     - 113 s
   * - Verilog models
     - 0 s
   * - Listed misses (4 ctest cases)
     - 20 s
   * - Unit tests (88 ctest cases)
     - 52 s
   * - Characteriser and bench tests (72 Python tests)
     - 5 s
   * - Context report
     - 1 s
   * - ``signoff run``, of which faults 218 s, arcs 67 s and logic 54 s
     - 287 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 44 s
   * - Sum of the rlimit units of all solves
     - 0 s
   * - Whole run
     - 952 s

3 Solver budget
===============

Every solve of one CI run together must stay under 800 million rlimit
units. ``make check`` sums the solve log of the run and prints each solve
beside the total (``doc/synthesiser.rst`` section 4). In the run above the
56 solves took 397.4 million units. The table below groups them.

.. list-table:: rlimit units of the run of commit 18de842
   :header-rows: 1

   * - Solves
     - Units (million)
   * - The five cells (hvth12_x1 124.8, hvthxor_x1 71.9, hvth22_x1 7.6)
     - 204.4
   * - The fault builds in ``signoff run`` (hvthxor_x1 twice, hvth22_x1)
     - 111.8
   * - The 11 test cases built by ``make``
     - 24.9
   * - ctest solves (symmetry pairs, given orders, determinism, edges,
       refusals) and the listed miss aoi22
     - 56.3
   * - Whole run
     - 397.4

The run of commit aceb53d, before the model ordered hvth12_x1, solved
hvthxor_x1 three times at about 195 million units each and took 1,401 s
on 2 cores. The earlier run of this issue at commit fa8dd3e, with
hvth12_x1 16 sites wide and Z in two diffusions, took 1,015 s and 394.6
million units.

4 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. The synthesis of the five central cells took 201 s of the 8
minutes estimated for 14 cells, and the faults inside ``signoff run`` took
under 4 minutes of the 18 estimated, with three of the six faults built.
Each later issue measures its run again and updates these tables.
