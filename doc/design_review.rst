.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings of the ONSET plan
.. ----------------------------------------------------------------------------

========================
ONSET design review
========================

1 Findings
==========

Each finding below is a failing case in the plan or in the parts built from
it, with the fix taken and the test or run that covers it. R1 to R9 come from
the first reading of the plan, R10 and R11 from the runs of the row
template, R12 to R15 from a second reading of the row template by a reader
who had no part in it, with trial arrays run through the kit's DRC, and S1
and S2 from a second reading of the specification.
A finding whose part is not built yet is open, and its part is a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The padded die as signoff's routed block: no LVS netlist for the
       kit's pads, vss and iovss reported shorted through the substrate, and
       the kit's extra DRC rules still running after 30 minutes on 44 pads
     - high
     - The routed block is ``onset_core`` without pads; the die's kit DRC
       and LVS run outside CI
     - open: the die is not built
   * - R2
     - CI over 60 minutes: the plan's steps added up to about 100 minutes
       on 2 cores
     - high
     - Budget set for 2 cores, each step prints its time, and the whole run
       is measured once per issue under ``taskset -c 0,1``
     - ``doc/ci_budget.rst``, measured run of this issue
   * - R3
     - A DATA-reset chain stage keeps its C-element at its power-up value,
       so Q0 is X after reset
     - high
     - S of every completion C-element is driven by reset, with inverted
       inputs where the completion must be 1 after reset
     - open: the chain is not built
   * - R4
     - The core cannot be fed from the I/O supply, and one sleeping cell
       leaks less than one pad
     - high
     - Core supply and leakage islands of 1024 copies through
       sg13g2_IOPadAnalog
     - open: the die is not built
   * - R5
     - A 12-track row without DigiBnd leaves 3.26 um for Wn + Wp, under the
       3.3 um of one gated pull-up PMOS
     - medium
     - DigiBnd over every row cell; devices wider than the band are to be
       folded into fingers
     - signoff drc and abutment of hvinv_x1 and hvtap in CI; folding is
       open (``library:synth:folding``)
   * - R6
     - Taps 72 um apart with ``tapcell -distance 36``, and actives 0.105 um
       from the row end
     - medium
     - ``-distance 18``, and ``hvtap`` as the end cell of every row; its
       ties keep TGO.a inside the cell
     - hvtap in signoff drc (placed between taps) and abutment; the flow
       test is open
   * - R7
     - An absolute leakage limit of 0.5 nA that no signed corner could fail
     - medium
     - Sleep over awake ratio of at most 0.8 at every corner, and the
       absolute limit at 125 C of both process corners
     - open: the sleep_leakage bench is not built
   * - R8
     - Fault builds that extract or characterise fail, and count as no catch
     - medium
     - Fault builds stop at the views that the patch changes
     - open: no fault is built yet
   * - R9
     - One model used 1.5 million rlimit units on z3 4.13.3 and 7.7 million
       on 5.5.0, and the two swapped two devices
     - medium
     - The z3-solver wheel is pinned (4.13.3.0), onset-synth refuses any
       other libz3, the objective ends with every variable in a fixed order
       so the optimum is unique, and each cell prints its rlimit use
     - ctest ``wrong_libz3`` and ``determinism``; rlimit printed by
       ``make cells``
   * - R10
     - The stack of the plan ignores pSD.i1 and pSD.j1 (0.40 um). With the
       PMOS channel ending 0.27 um below the top edge, signoff drc failed
       pSD.i1 on hvinv_x1 at (0.72, 4.905)
     - medium
     - The PMOS channel ends 0.40 um below the top edge, the N to P gap is
       0.80 um, and 3.57 um remain for Wn + Wp in one finger
     - signoff drc and abutment in CI; ``doc/row_template.rst`` section 4
   * - R11
     - A tap whose pSD reaches its bottom edge and lies 0.15 um from its
       sides leaves pSD slivers and notches between mirrored taps
       (pSD.a and pSD.b in signoff abutment of a trial tap)
     - medium
     - The tap's pSD keeps half of pSD.b (0.155 um) from every edge
     - signoff abutment in CI
   * - R12
     - A fill cell without pSD beside a tap in the row above leaves pSD
       corners touching across the VDD rail, and so do two taps in
       neighbouring rows with aligned side edges (pSD.a and pSD.b at
       (2.40, 5.04) in a trial array)
     - medium
     - Every cell except hvtap draws full-width pSD; taps in neighbouring
       rows never align their side edges (``doc/row_template.rst``
       section 6)
     - open: hvfill and the block flow test (``library:cell:hvfill``,
       ``library:die:onset_core``)
   * - R13
     - Only track 5 holds gate contacts at every width. An AND2 at Wn 1.2 um
       and Wp 2.05 um, and an AND3 at Wn 1.0 um and Wp 2.0 um, are unsat
     - medium
     - Finger widths are to be capped so that the tracks a cell needs stay
       open, or gate contacts are to leave the tracks
     - listed miss ``solve.and3``; open: ``library:synth:gate_contacts``
   * - R14
     - Two row ends 0.48 um apart break NW.b and TGO.e
     - low
     - Row ends abut or keep 0.96 um; the block flow sets its halos to match
     - open: the block flow is not built
   * - R15
     - The row template document gave the tap's pSD 0.155 um from every
       edge, but it lies 0.24 um from the bottom edge
     - low
     - Document corrected
     - ``doc/row_template.rst`` section 3
   * - S1
     - A release can be cut while the die fails the kit's DRC or LVS, or
       was never run through them, because both run outside CI and the
       pending list ties no verdict to them
     - high
     - Rows ``library:die:drc`` and ``library:die:lvs`` stay in
       ``signoff/pending`` until both pass on the release GDS, identified
       by its checksum
     - open: the die is not built
   * - S2
     - The logic bench passes a register without feedback, because no
       vector lets D fall while S and R are low and Q is 1
     - high
     - Registers are to be driven through every input edge from every
       reachable stored state, and a state and edge left out counts as
       unchecked
     - open: ``library:bench:kpex_logic_registers``
