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

The run below was made for the issue that built the row template, the
synthesiser, hvinv_x1 and hvtap. It ran ``.ci/run`` on a fresh clone, with a
copy of the shared folder beside it, under ``taskset -c 0,1`` and with an
empty HOME. The Debian packages were already on
the machine, so a new machine spends longer on installs.

.. list-table:: Step times on 2 cores
   :header-rows: 1

   * - Step
     - Time
   * - Installs (Debian packages)
     - 4 s
   * - z3-solver 4.13.3.0 wheel
     - 9 s
   * - z3-solver 4.13.4.0 wheel, for the refusal test
     - 8 s
   * - Build of onset-synth
     - 25 s
   * - Synthesis of 2 cells
     - 1 s
   * - Site LEF and track script
     - 0 s
   * - Listed misses (3 ctest cases)
     - 4 s
   * - Unit tests (19 ctest cases)
     - 13 s
   * - ``signoff run``
     - 19 s
   * - Whole run
     - 83 s

3 Plan
======

The plan's estimates for the finished library add up to 59 minutes on
2 cores. The largest shares still to come are characterisation at two
corners (12 minutes estimated) and the faults inside ``signoff run``
(18 minutes estimated). Each later issue measures its run again and updates
this table.
