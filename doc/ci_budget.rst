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

The run below was made for the issue that characterised the central cells.
It ran ``.ci/run`` at commit 5c5f478 on a fresh clone, with a copy of the
shared folder beside it, under ``taskset -c 0,1`` and with an empty HOME,
and passed. The Debian packages were already on the machine, so a new
machine spends longer on installs. ``make`` solves two cells at a time, the
test cases one after another, and runs two ngspice decks at a time in the
characterisation.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 5 s
   * - z3-solver 4.13.3.0 wheel
     - 12 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 14 s
   * - Build of onset-synth
     - 39 s
   * - Synthesis of 5 cells (hvthxor_x1 291 s, hvth22_x1 17 s, hvth12_x1
       3 s, the rest under 1 s)
     - 294 s
   * - Site LEF and track script
     - 0 s
   * - Synthesis of 10 test cases (th22_probe 35.9 s, th12_probe 21.0 s,
       and3 15.1 s, the rest under 7 s each)
     - 90 s
   * - Extraction of 5 cells (``signoff extract``)
     - 4 s
   * - Characterisation at typ_3p30V_25C (32 ngspice runs)
     - 147 s
   * - Characterisation at slow_3p00V_125C (32 ngspice runs)
     - 133 s
   * - Verilog models
     - 0 s
   * - Listed misses (1 ctest case, solve.aoi22)
     - 23 s
   * - Unit tests (55 ctest cases)
     - 80 s
   * - Characteriser and bench tests (67 Python tests)
     - 5 s
   * - Context report
     - 1 s
   * - ``signoff run``, of which faults 425 s, arcs 51 s and logic 34 s
     - 477 s
   * - Drawn checks of the test cases (``make cases-signoff``)
     - 59 s
   * - Whole run
     - 1384 s

The run before it, for the issue that built the central gates at commit
f45c309, took 943 s. Of the 441 s added, 289 s are the extraction, the
characterisation and its tests, and most of the rest is the fault
thxor_b_c_swapped_logic, which solves hvthxor_x1 a third time inside
``signoff run``, and signoff's own logic and arcs checks. A first run of
this issue, at commit 2fc06d6 with ``reltol=1e-5``, took 1446 s, of which
229 s were the characterisation, so the times of a step vary by a tenth or
more from run to run on this machine.

3 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. Characterisation of the five central cells at two corners took
under 5 minutes of the 12 estimated for the whole library. The faults
inside ``signoff run`` took 7 minutes of the 18 estimated, with three of
the six faults built, two of which solve hvthxor_x1 again. Each later
issue measures its run again and updates this table.
