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

The run below was made for the issue that moved the synthesiser to bounded
satisfiability checks. It ran ``.ci/run`` at commit 02041ed on a fresh
clone, with a copy of the shared folder beside it, under ``taskset -c 0,1``
and with an empty HOME, and passed. The Debian packages were already on the
machine, so a new machine spends longer on installs. The steps from the
z3 wheels to the last case are ``make``, which synthesised every cell and
every test case in 104 s.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 6 s
   * - z3-solver 4.13.3.0 wheel
     - 10 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 10 s
   * - Build of onset-synth
     - 34 s
   * - Synthesis of 2 cells
     - 1 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 9 test cases (th22_probe 17.1 s, and3 9.6 s,
       th12_probe 9.6 s, nand3 6.1 s, the rest under 3 s each)
     - 49 s
   * - Listed misses (1 ctest case, solve.aoi22)
     - 25 s
   * - Unit tests (34 ctest cases)
     - 52 s
   * - ``signoff run``
     - 34 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 41 s
   * - Whole run
     - 262 s

The run before it, for the issue that built the row template, took 83 s.
The test cases add their synthesis in ``make``, their solve, determinism
and rlimit tests, and the drawn checks of ``signoff/cases.toml``.

3 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. The largest shares still to come are characterisation at two
corners (12 minutes estimated) and the faults inside ``signoff run``
(18 minutes estimated). Each later issue measures its run again and updates
this table.
