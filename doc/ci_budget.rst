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

The run below was made for the issue that added the NULL-phase,
sleep-leakage and klayout-pex benches. It ran ``.ci/run`` at commit
b5ee9aa on a fresh clone, with a copy of the shared folder beside it,
under ``taskset -c 0,1`` and with an empty HOME, and passed. The Debian
packages were already on the machine, so a new machine spends longer on
installs. ``make`` solves two cells at a time, the test cases one after
another, runs two ngspice decks at a time in the characterisation and two
klayout-pex extractions at a time.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 5 s
   * - z3-solver 4.13.3.0 wheel
     - 11 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 11 s
   * - Build of onset-synth
     - 46 s
   * - Synthesis of 5 cells (hvth12_x1 206.7 s, hvthxor_x1 117.7 s,
       hvth22_x1 12.2 s, the rest under 1 s)
     - 207 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 11 test cases (th22_probe 7.7 s, nor3 7.0 s,
       th12_probe 6.5 s, nand3 5.6 s, the rest under 3 s each)
     - 32 s
   * - Extraction of 5 cells (``signoff extract``)
     - 3 s
   * - Characterisation at typ_3p30V_25C (32 ngspice runs)
     - 116 s
   * - Characterisation at slow_3p00V_125C (32 ngspice runs)
     - 116 s
   * - Verilog models
     - 1 s
   * - klayout-pex 0.6.12 into its Python 3.13 venv
     - 29 s
   * - klayout-pex netlists of 4 cells (hvthxor_x1 15.1 s, the rest
       11.5 s to 13.0 s)
     - 28 s
   * - Listed misses (4 ctest cases)
     - 19 s
   * - Unit tests (90 ctest cases)
     - 52 s
   * - Characteriser tests (69 Python tests)
     - 5 s
   * - Bench tests (64 Python tests)
     - 50 s
   * - Context report
     - 0 s
   * - ``signoff run``, of which faults 201 s, spec 106 s, arcs 96 s and
       logic 74 s, in parallel
     - 309 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 53 s
   * - Sum of the rlimit units of all solves
     - 0 s
   * - Whole run
     - 1,096 s

Two earlier runs of the same issue passed too: commit 20ac05d in 1,216 s
and commit 77025ff in 1,208 s. The run of the previous issue, at commit
18de842, took 952 s without the benches.

3 Solver budget
===============

Every solve of one CI run together must stay under 800 million rlimit
units. ``make check`` sums the solve log of the run and prints each solve
beside the total (``doc/synthesiser.rst`` section 4). In the run above the
57 solves took 441.8 million units. The table below groups them.

.. list-table:: rlimit units of the run of commit b5ee9aa
   :header-rows: 1

   * - Solves
     - Units (million)
   * - The five cells (hvth12_x1 124.8, hvthxor_x1 71.9, hvth22_x1 7.6)
     - 204.4
   * - The fault builds in ``signoff run`` (hvthxor_x1 twice at 54.2,
       hvth12_x1 without its sleep pull-down at 44.4, hvth22_x1 at 3.3)
     - 156.2
   * - The 11 test cases built by ``make``
     - 24.9
   * - ctest solves (symmetry pairs, given orders, determinism, edges,
       refusals) and the listed miss aoi22
     - 56.3
   * - Whole run
     - 441.8

The fault that removes hvth12_x1's sleep pull-down added one solve of
44.4 million units to the 397.4 million of the previous issue's run. The
run of commit aceb53d, before the model ordered hvth12_x1, solved
hvthxor_x1 three times at about 195 million units each and took 1,401 s
on 2 cores.

4 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. The synthesis of the five central cells took 207 s of the 8
minutes estimated for 14 cells, the klayout-pex venv and netlists took
57 s of the 6 minutes estimated with the checker, and the faults inside
``signoff run`` took under 4 minutes of the 18 estimated, with four of the
six faults built. Each later issue measures its run again and updates
these tables.
