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

The run below was made for the issue that built the central gates. It ran
``.ci/run`` at commit f45c309 on a fresh clone, with a copy of the shared
folder beside it, under ``taskset -c 0,1`` and with an empty HOME, and
passed. The Debian packages were already on the machine, so a new machine
spends longer on installs. ``make`` solves two cells at a time and the test
cases one after another.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 5 s
   * - z3-solver 4.13.3.0 wheel
     - 10 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 10 s
   * - Build of onset-synth
     - 42 s
   * - Synthesis of 5 cells (hvthxor_x1 363 s, hvth22_x1 30 s, hvth12_x1
       4 s, the rest under 1 s)
     - 367 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 10 test cases (th22_probe 27.1 s, th12_probe 17.3 s,
       and3 13.4 s, the rest under 7 s each)
     - 75 s
   * - Listed misses (1 ctest case, solve.aoi22)
     - 22 s
   * - Unit tests (55 ctest cases)
     - 79 s
   * - ``signoff run``, of which faults 248 s
     - 287 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 46 s
   * - Whole run
     - 943 s

The run before it, for the issue that moved the synthesiser to bounded
satisfiability checks, took 262 s. Most of the new time is hvthxor_x1,
which ``make`` solves once and the fault thxor_b_c_swapped solves again
inside ``signoff run``. An earlier run of this issue, at commit da5113d,
took 1045 s.

3 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. The largest shares still to come are characterisation at two
corners (12 minutes estimated) and the faults inside ``signoff run``
(18 minutes estimated). Each later issue measures its run again and updates
this table.
