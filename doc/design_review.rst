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
and S2 from a second reading of the specification. R16 to R20 come from the
reading of the plan's new solving and density, R21 and R22 from runs of the
first synthesiser, R23 to R26 from a reading of the rebuilt synthesiser by
a reader who had no part in it, R27 to R31 from the runs that built the
central gates, R32 to R38 from a reading of that work by a reader who
had no part in it, R39 to R41 from the runs that characterised the central
cells, R42 to R47 from a reading of that work by a reader who had no
part in it, R48 to R52 from the third reading of the plan, which changed
the ordering of the gates, the benches and the routed block, R53 to R56
from the runs that let the model order the gates, R57 to R63 from a
reading of that work by a reader who had no part in it, R64 to R66
from the runs that built the NULL-phase, sleep-leakage and klayout-pex
benches, and R67 to R71 from a reading of the benches by a reader who had
no part in them, and R72 to R74 from a second such reading, which also ran
the planted fault. R75 to R80 come from the runs that built the fills, the
tie, the antenna areas and the routed block ``onset_core``, and R81 to R91
from a reading of that work by a reader who had no part in it, who also
placed and routed blocks at 70%, 80% and 85% use. R92 to R96 are the
fourth reading of the plan, which moved the model's choices into
Booleans (the plan numbers them R53 to R57), R97 to R100 come from the
runs that built that model, and R101 to R104 from a reading of that work
by a reader who had no part in it, who also ran generated cells through
the kit's DRC. R105 to R109 come from the runs of the register bits,
R110 to R113 from a reading of that work by a reader who had no part in
it, who also ran the schematics through ngspice and a register rail
through the kit's DRC and LVS, and R114 from the first CI run of that
work.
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
     - DigiBnd over every row cell; devices wider than the band are folded
       into equal fingers (1.7 um NMOS into two of 0.85 um, 3.4 um PMOS
       into two of 1.7 um)
     - signoff drc, abutment and lvs of hvth12_x1, hvth22_x1 and hvthxor_x1
       in CI; ctest ``solve.folded_inverter`` and ``lvs_merge.hvth22_x1``
   * - R6
     - Taps 72 um apart with ``tapcell -distance 36``, and actives 0.105 um
       from the row end
     - medium
     - ``-distance 18``, and ``hvtap`` as the end cell of every row; its
       ties keep TGO.a inside the cell
     - hvtap in signoff drc (placed between taps) and abutment;
       ``block/check_rows.py`` on ``onset_core`` in ``make block``
   * - R7
     - An absolute leakage limit of 0.5 nA that no signed corner could fail
     - medium
     - Sleep over awake ratio of at most 0.8 at every corner, and the
       absolute limit at 125 C of both process corners
     - spec rows ``sleep_leakage_ratio`` and ``sleep_leakage_current`` in
       ``signoff run`` (``doc/benches.rst`` section 3)
   * - R8
     - Fault builds that extract or characterise fail, and count as no catch
     - medium
     - Fault builds stop at the views that the patch changes: the GDS and
       LEF of one cell, with the synthesiser rebuilt in a folder of its own
       where the patch changes it (``make synth cell-CELL
       SYNTH_DIR=build/fault-synth``)
     - signoff faults in CI (poly_contact_dropped caught by drc,
       thxor_b_c_swapped by lvs); the logic entry waits for the Liberty
   * - R9
     - One model used 1.5 million rlimit units on z3 4.13.3 and 7.7 million
       on 5.5.0, and the two swapped two devices
     - medium
     - The z3-solver wheel is pinned (4.13.3.0), onset-synth refuses any
       other libz3, seeds are fixed, the solver runs on one thread, and
       each cell prints its rlimit use
     - ctest ``z3_version.other`` and ``determinism.*``; rlimit printed by
       ``make``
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
     - Every cell draws full-width pSD along its top edge, hvtap a strip
       pSD.a (0.31 um) tall whose area the tap model holds to pSD.k, so
       taps in neighbouring rows may align. The first fix, a placement
       rule against aligned taps, failed the abutment check of
       ``make cases-signoff`` on the tree of commit 745790f with and3
       added to the cases, at (28.80, 5.04), where the sampled array left
       two cells' pSD meeting at one corner beside a tap
     - ``make cases-signoff`` (abutment); open for hvfill
       (``library:cell:hvfill``)
   * - R13
     - Only track 5 holds gate contacts at every width. An AND2 at Wn 1.2 um
       and Wp 2.05 um, and an AND3 at Wn 1.0 um and Wp 2.0 um, are unsat
     - medium
     - Gate contacts leave the tracks: each sits anywhere in the gap
       between the rows and is joined to its trunk by a strap in y
     - ctest ``solve.and3`` (8 sites, its lower bound); ``make
       cases-signoff``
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
   * - R16
     - hvth12_x1's gated pull-up folds S and X into two fingers each, VDD S
       m X Z X m S VDD. Left uncontacted, m in two diffusions gives LVS four
       PMOS and two inner nets against two and one in the CDL
     - high
     - Only a net on exactly two diffusion terminals of equal width in one
       row, on no gate and no pin, is left uncontacted, and only between
       its two neighbouring gates. Inner nodes of folded stacks are to be
       strapped, and folding must keep one net for the middle node of all
       fingers, because a name per finger would make each a two-terminal
       inner node. Fingers keep the device's nets, so the middle node of a
       folded stack lies on four terminals and is contacted and strapped
     - ctest ``lvs_merge.hvth22_x1`` (two fingers on each stacked device,
       merged by signoff extract); signoff lvs of the three gates
   * - R17
     - Uncontacted series gates at Gat.b (0.18 um) break Gat.b1 (0.25 um)
       by 0.07 um
     - high
     - Gates over one diffusion keep the larger of Gat.b and Gat.b1
     - ``make cases-signoff`` (drc of nand2, nor2, and3 and the probes);
       open for the independent checker
       (``library:checker:onset-gdscheck``)
   * - R18
     - Building every cell twice for the byte-for-byte test adds about
       8 min to CI
     - high
     - The test builds hvinv_x1, hvtap and the TH12 probe twice; the GDS
       writer stamps a zero date; signoff's rebuilt check covers the
       committed LEF of every cell. hvth12_x1 joins when it is drawn
     - ctest ``determinism.*``
   * - R19
     - A 2.0 um finger sharing a contact with a 1.65 um finger at the
       contacted pitch has no legal step for Cnt.c and Gat.d
     - medium
     - The wider diffusion steps Gat.d from the narrower device's poly, and
       its contact keeps Cnt.c inside, so the solver widens the pitch by
       0.03 um there
     - ``make cases-signoff`` (drc of buffer and the TH12 probe, whose
       diffusions step)
   * - R20
     - With the limit set per check, five width checks and twelve
       bisection steps could use 340 million units on a 20 million limit
     - medium
     - One budget per cell: each check is given what is left, and a check
       that ends past the budget is an error naming the cell and the check
     - ctest ``rlimit.edge.hvinv_x1`` and ``rlimit.edge.nand2`` (the budget
       used passes, one unit less fails in the bisection)
   * - R21
     - z3's lexicographic optimiser, with a tie-break over every variable,
       left the TH12 probe undecided at 20 million rlimit and needed
       172 million for it (runs of the synthesiser at commit 2f75487 on
       2026-12-19, quoted in the issue that rebuilt the solver)
     - high
     - Satisfiability checks on one incremental solver, sites rising from
       the lower bound, then bisection of the wiring to one site width
     - ctest ``solve.th12_probe`` and ``solve.th22_probe`` (within the
       default rlimit)
   * - R22
     - The TH12 probe came out 11 sites wide at commit 2f75487 (same
       runs as R21), where a column count gives 8
     - medium
     - Stepped shared diffusions, uncontacted inner nodes, gate contacts
       off the tracks, and trunk ends tied to their pieces. Both probes are
       now 9 sites wide, and 8 sites is unsat for both in this model
     - ctest ``solve.th12_probe``, ``solve.th22_probe`` and
       ``unsat.max_sites``
   * - R23
     - One row ending at the x where the next row starts leaves their pSD
       meeting at one corner across the VDD rail (reasoned from the
       failing array of R12, not run)
     - low
     - Neighbouring rows start and end at the same x
       (``doc/row_template.rst`` section 6)
     - open: the block flow is not built
   * - R24
     - M1.d held on the trunk alone, with trunks ending at their pieces,
       kept every net shorter than 0.565 um from sharing a contacted
       diffusion. A NAND2 with series NMOS of 1.2 um and 0.6 um came out
       6 sites wide against a lower bound of 5 in a scratch run at
       commit 33b1721
     - medium
     - A net meets M1.d through its trunk or through one strap or landing
       that meets it alone
     - ctest ``solve.nand2_uneven`` (5 sites); ``make cases-signoff``
   * - R25
     - ``unsat.max_sites`` passed on its message alone, and would pass
       without any check if the lower bound rose above the limit given
     - low
     - The test also asks the trace for an unsat check at 8 sites, and for
       a named core
     - ctest ``unsat.max_sites``
   * - R26
     - The rlimit margin of the probes was thin. At commit 46d81f5, over
       seeds 1 to 5, the TH22 probe used 11.4 to 20.6 million units and the
       TH12 probe 10.6 to 15.6 million, against the default budget of
       20 million
     - medium
     - Metal1 pairs that the placement keeps apart (two straps or gate
       contacts of one row, two trunks on different tracks) were left out
       of the model. At commit 92946cf the same seeds take 9.2 to 14.4
       million for the TH22 probe and 9.2 to 12.5 million for the TH12
       probe. The layouts are deterministic at the default seed, but the
       central gates have more devices
     - ``make cases-signoff`` (DRC of every case with the pairs left out).
       Each central gate has its own budget in its layout source (50, 100
       and 600 million units against the use printed by ``make``), which
       also holds the fault builds of hvth22_x1 and hvthxor_x1
   * - R27
     - With a Metal2 bridge and a contact at either end allowed for every
       net, one check of hvth22_x1 at 12 sites with free placement was
       unsat after 131 million units, and th12_probe, th22_probe and and3
       went past the default 20 million (scratch builds of this issue, with
       ``--trace``)
     - high
     - Bridges and contacts towards the other row are taken only by nets
       that the layout source names (``[routing]``), each gate's layout
       source gives its finger order and first width, and a width that the
       placement alone cannot meet is passed after a placement check
     - ctest ``solve.*`` at the default budget; ``make`` prints each
       gate's use; the widths are not shown to be the least
       (``library:synth:placement``)
   * - R28
     - A PMOS row VDD A p1 C X D p1 B VDD, with every contact at the rail
       end, leaves p1 and X interleaved, so any horizontal p1 wire crosses
       X's strap. hvthxor_x1 was unsat at 32 sites with bridges on X and Z
       only
     - high
     - A column of a net named in ``routing.inner`` may hold one contact at
       the end towards the other row, under which a trunk of another net
       passes
     - signoff drc and lvs of hvthxor_x1 in CI
   * - R29
     - Contact stacks over the full height of a 1.7 um or 2.0 um diffusion
       block every Metal1 track over that row, so seven nets of a gate
       share the two or three tracks of the gap
     - medium
     - At most two contacts per column, at the rail end
       (``diffusion.contacts`` of the row template)
     - signoff drc and lvs of every cell and case in CI
   * - R30
     - Given orders that pair N and P poly columns in opposite orders
       (hvth12_x1 with NMOS A B and PMOS B A) were unsat at every width,
       and the error named only contact groups
     - low
     - The synthesiser refuses crossing pairs by name before it solves
     - ctest ``bad_input.order_crossed``
   * - R31
     - With a given placement the first routed layout is kept, and a
       bisection step costs as much as the full check, so the gates carry
       bridges that a shorter wiring would drop (hvth22_x1 bridges A, B,
       X and Z)
     - low
     - None yet; the wiring is bisected only under free placement
     - open: ``library:synth:wiring``
   * - R32
     - The search that alternated placement checks and routing checks with
       learned clauses refused 199 placements of aoi22 at 8 sites for 76.5
       million units, where one full check decides 8 sites unsat in 10.6
       million (reviewer's runs on commit 7820518)
     - medium
     - One full check per width after the placement check, and the
       bisection holds the placement of the first sat model. aoi22 is then
       9 sites wide after 26.3 million units with a budget of 400 million
       (run at commit 49bad2a)
     - ctest ``solve.*``; listed miss ``solve.aoi22`` (the 9-site check
       reaches the default 20 million)
   * - R33
     - A pin net's own bridge started on the pin's only Via1 landing and
       the LEF put that Metal2 in OBS (hvth12_x1 A and B, hvth22_x1 B,
       hvthxor_x1 D), so a router sees an obstruction on the landing
     - medium
     - The LEF holds a pin net's bridge in its pin, another net's bridge
       within M2.b of a pin's landing is refused after the solve, and
       hvth12_x1 lists only X for Metal2
     - signoff lef of the gates in CI; no case makes another net's bridge
       pass over a landing, so the refusal itself is not run
   * - R34
     - With a given placement the first model is kept, with stretched
       diffusions (4.63 um² on the X drain of one PMOS of hvth22_x1, against
       0.2 to 0.4 um² elsewhere, in ``signoff extract`` of commit da5113d)
       and bridges that are not needed
     - low
     - None yet
     - open: ``library:synth:wiring``
   * - R35
     - An explicit finger count rounded each finger up to the grid, so a
       1.505 um PMOS in 5 fingers was drawn as 1.525 um and failed LVS
     - low
     - A width that does not divide into equal fingers on the grid is
       refused
     - ctest ``bad_input.fingers_inexact``
   * - R36
     - Routing lists naming no net, or a rail, were ignored, an empty NMOS
       order dropped the PMOS order, and ``placement.sites`` was refused
       without both orders
     - low
     - Such lists and half orders are refused by name, and ``sites`` may
       stand alone
     - ctest ``bad_input.routing_unknown_net``, ``bad_input.placement_half``
   * - R37
     - hvth22_x1 starts at 18 sites, where a layout clean of Cnt.f exists,
       so the fault poly_contact_dropped is caught because of where z3
       places the contacts, not because the width forces it (caught on the
       four seeds the reviewer tried, with 23 to 28 errors each)
     - low
     - None; the design is not changed for the fault
     - signoff faults in CI at the fixed seed
   * - R38
     - An NMOS on VDD was drawn with its VDD contacts as an island and
       failed LVS, and a gate on a rail stopped the run with ``map::at``
       (present before this issue)
     - low
     - Both are refused in the layout source with the device named
     - ctest ``bad_input.nmos_on_vdd``, ``bad_input.gate_on_rail``
   * - R39
     - The fault thxor_b_c_swapped with its patch on the layout source
       alone cannot be caught by simulation: the layout no longer matches
       its CDL, which ``signoff extract`` refuses (R8), so a failing logic
       check would come from the missing netlist and not from the swapped
       function
     - medium
     - The logic entry, thxor_b_c_swapped_logic, swaps B and C in the CDL
       as well, so that LVS passes and the extracted netlist computes
       !S & (A & C | B & D) against the model's !S & (A & B | C & D). In a
       scratch copy signoff's lvs passed and its logic check found 17 of 88
       steps differing at both corners
     - signoff faults in CI (entry thxor_b_c_swapped_logic)
   * - R40
     - A fixed 20 ps time step put the slews of hvth12_x1's A arc up to 16%
       off a 2 ps step, past the 5% that the arcs check allows, and steps
       of 1 ps or less aborted ngspice with "timestep too small"
     - medium
     - ngspice takes its own step under ``reltol=1e-6``, at most 100 ps,
       which agreed within 0.29% with the 2 ps step in an eighth of its
       time
     - signoff arcs in CI, at both corners
   * - R41
     - The side states of one input differ by up to 40% in delay
       (hvthxor_x1, D to Z falling at the slow corner), so a table taken in
       any one state can be too fast
     - medium
     - Each grid point takes the side state of the slowest delay for each
       output edge, and the slew table the state of the slowest slew. In
       the runs of this issue the slowest state of every input arc was the
       same at all 25 points, and the states of the S arcs lay within 3%
       of each other
     - unit tests of the picker with unequal delays in both orders
       (``char/tests/test_logic.py``); signoff arcs in CI
   * - R42
     - The datasheet writer took any run name, and a name in backquotes
       was run by the shell as ``make``, so the first datasheets held a
       whole make log in their captions
     - medium
     - The name reaches the script through the environment, and a name
       that is empty or holds a line break is refused
     - ``char/tests/test_datasheet.py``
   * - R43
     - The slew table took the side state of the slowest delay, while
       another allowed state gave a slew about 10% larger (hvthxor_x1, A
       and B to Z rising, 2 ns and 1 fF, at both corners)
     - low
     - The slew table takes the state of the slowest slew at each point
     - signoff arcs in CI; unit tests of the picker
   * - R44
     - The context report's pick of the slowest arc and its rise and fall
       were untested: reading cell_fall for rise, taking the least delay,
       or swapping the FO4 edges all passed the tests
     - medium
     - The pick is tested with two arcs in both orders, and the FO4 rise
       and fall are each compared with the chain within 5%
     - ``benches/tests/test_context.py``
   * - R45
     - The 1% settling limit and the check that a leakage state's output
       is at its rail were never reached by a test, so loosening or
       removing either passed
     - low
     - A netlist with an RC tail that holds Z about 1.5% off its rail, and
       one whose high level is 2% low, must each stop the run
     - ``char/tests/test_characterise.py``
   * - R46
     - The documents gave two different figures for the time-step
       comparison (within 0.5% and within 0.41%), neither of which a rerun
       reproduced (1.9%), and the results section pointed to a CI run
       without characterisation
     - low
     - The comparison was run again against 2 ps steps at two reltol
       values, the setting moved to ``reltol=1e-6``, and the figures of
       ``doc/characterisation.rst`` name the CI run that made them
     - R40; ``doc/ci_budget.rst``
   * - R47
     - The input ramp was the slew over 0.8 whatever slew thresholds the
       settings gave, so thresholds of 20% and 80% would have driven ramps
       25% too sharp
     - low
     - The ramp is the slew over the span of the thresholds
     - ``char/tests/test_spice.py``
   * - R48
     - Free ordering at the cost measured on commit aceb53d breaks the
       60-minute limit: free hvth12_x1 took 223 million units, free
       hvth22_x1 more than 400 million, and hvthxor_x1 196 million with its
       order given, solved three times in each CI run
     - high
     - One budget of 800 million units for every solve of a CI run, summed
       and printed by ``make check``; a gate takes the free order only where
       its solve fits its share. hvth12_x1 is ordered by the model from its
       lower bound (124.8 million units), and hvth22_x1 and hvthxor_x1
       keep their orders with a pending row that states their free solves.
       hvth12_x1 left the determinism pair
     - ``make check`` step ``rlimit of all solves``; ctest ``budget.*``,
       ``solve_log.hvinv_x1`` and ``goal.gates_rlimit``
   * - R49
     - The sleep fix cannot be stated once orders are gone: sharing Z's
       drain between the two X-gated PMOS fingers is an order, which the
       search's objective does not see
     - high
     - ``routing.one_diffusion`` holds a net to one diffusion in each row
       as a constraint, and refuses a net with more than two terminals in
       a row before the solve. hvth12_x1 holds Z to one diffusion. The
       other gates wait for the sleep-leakage bench
     - ctest ``one_diffusion.hvth12_x1`` and ``one_diffusion.nand2_one_z``
       (a KLayout count of the net's diffusions in the GDS),
       ``bad_input.one_diffusion_three`` and ``diffusions.*``. The other
       gates meet the ratio in their given orders (spec row
       ``sleep_leakage_ratio``, ``doc/benches.rst`` section 3)
   * - R50
     - A symmetry rule that orders interchangeable inputs refuses layouts
       that the CDL does not allow to be exchanged (A sits at VDD in
       hvth12_x1's PMOS stack), so the true least width is reported unsat
     - medium
     - Only the mirror image and the order of the fingers of one device
       are used, both of which carry the CDL onto itself. ``--no-symmetry``
       leaves them out
     - ctest ``symmetry.th12_probe``, ``symmetry.th22_probe`` and
       ``symmetry.folded_inverter`` (same width both ways), and
       ``symmetry.differs``
   * - R51
     - The sleep-leakage ratio may fail at a corner that was not measured
       once Z's junction is halved
     - high
     - No change of method: the bench runs all four corner and
       temperature pairs, and tt at 25 C is the worst (0.736)
     - spec row ``sleep_leakage_ratio`` at each corner, and the four
       pairs of ``doc/benches.rst`` section 3
   * - R52
     - A one-site fill fails the kit's DRC alone (NW.a, TGO.f)
     - high
     - No change: signoff's drc places each row cell between taps, and the
       fill's own drc item decides
     - signoff drc item ``hvfill_1`` (between taps) and the ``routed``
       check of ``onset_core``, which holds 16 ``hvfill_1``
   * - R53
     - A free solve of hvth12_x1 from 17 sites on the model of commit
       aceb53d spent 169 million units and was then refused, because X's
       bridge passed over the Via1 landing of pin B, which the model left
       to a check after the solve (R33)
     - medium
     - Another net's bridge on a pin landing's Metal2 track keeps M2.b from
       the landing as a constraint of the model. The same source solved at
       17 sites on commit 7891e42 (142 million units)
     - every solve; the check after the solve stays
   * - R54
     - The solve log counted the whole budget for a failed solve, while z3
       stops only when it next looks at its count (7,299 units spent on a
       budget of 1,000 for hvinv_x1), and a source refused for its order
       counted a budget it never spent
     - low
     - The log line of a failed solve gives the units spent, kept by the
       model through the failure
     - ctest ``solve_log.hvinv_x1``
   * - R55
     - The test cases were solved twice in each CI run, by ``make`` and
       again by ctest's solve tests, which doubled their units
     - low
     - ``make`` keeps each case's report line, and the solve tests read it
     - ctest ``solve.CASE``
   * - R56
     - hvth12_x1's given order put Z in two PMOS diffusions, at the two
       ends of its output stage, which the plan's sleep fix needs to avoid
     - medium
     - The order is now the model's, with Z held to one diffusion (R57)
     - ctest ``one_diffusion.hvth12_x1``
   * - R57
     - The free order made hvth12_x1 16 sites wide by keeping Z in two PMOS
       diffusions, the layout whose sleep ratio the plan measured at 0.828
       against 0.8; held to one diffusion, 16 sites is unsat
     - high
     - hvth12_x1 holds Z to one diffusion and is 17 sites, with 15 and 16
       shown unsat in the same solve from its lower bound
     - ctest ``one_diffusion.hvth12_x1`` and ``goal.hvth12_x1`` (17 sites)
   * - R58
     - The one-diffusion test passed with the constraint removed, because
       the plain NOR2 already shares Z
     - medium
     - The test case is a NAND2, whose plain layout puts Z at both ends of
       its PMOS row
     - ctest ``one_diffusion.nand2_one_z`` and ``diffusions.split`` on the
       plain nand2
   * - R59
     - A given order with a net held to one diffusion was refused as unsat,
       because the turns of the fingers were fixed before the solve and a
       tie kept the unturned finger, which split the net
     - medium
     - The pass that turns the fingers weighs a shared diffusion of such a
       net above all other shares
     - ctest ``solve.nand2_given_one_z`` and
       ``one_diffusion.nand2_given_one_z``
   * - R60
     - The symmetry tests passed with an unsound mirror rule on the first
       PMOS too, because in every case the first NMOS and the first PMOS
       were on one gate
     - medium
     - A case of two inverters whose first NMOS and first PMOS lie on
       different gates
     - ctest ``symmetry.two_inverters``
   * - R61
     - The budget sum missed a solve killed by a time-out, which leaves no
       line, and the two solves of the solve-log test went to a log of
       their own
     - low
     - Each solve logs its start, and a start without a last line counts
       its budget; the solve-log test copies its lines into the run's log
     - ctest ``budget.unfinished`` and ``solve_log.hvinv_x1``
   * - R62
     - The goal test of hvth12_x1 allowed 17 sites while the cell was 16,
       so a lost site would pass
     - low
     - The cell is 17 sites with Z in one diffusion, and 15 and 16 are
       unsat, so the goal of 17 is exact
     - ctest ``goal.hvth12_x1``
   * - R63
     - The comparison of hvth12_x1 with and without the symmetry rules
       started at 16 sites, so it could not show a lost 15
     - low
     - hvth12_x1 now starts at its lower bound. Its solve without the
       rules from 15 sites, run once outside CI, also came out 17 sites
       wide (546.4 million units, against 124.8 million with them)
     - the run named in ``doc/synthesiser.rst`` section 6
   * - R64
     - The plan's sleep ratios of 0.79 to 0.83 at tt and 25 C came from
       klayout-pex netlists with no ``pre_layout`` on the devices, so the
       kit's model took its pre-layout gate overlap. On the same GDS with
       ``pre_layout=0``, as Magic writes it, hvth12_x1 drew 0.71 pA awake
       and 0.52 pA asleep (0.736) instead of 1.10 and 0.91 pA (0.83)
     - medium
     - The sleep benches run on signoff's Magic netlists, and kpex_logic
       writes ``pre_layout=0`` on every device. Both netlists gave the same
       currents within 0.1% in a scratch run at all four corner and
       temperature pairs
     - ``benches/tests/test_kpex_logic.py`` (netlist preparation) and
       ``doc/benches.rst`` section 3
   * - R65
     - Z a little below ground 50 ns after S would give a negative residual,
       which meets a lone maximum only by its sign
     - low
     - The residual is Z's distance from ground as a share of VDD
     - ``test_sleep.NullPhaseTest.test_undershoot_counts``
   * - R66
     - The ff section of the kit's model gave a sleep ratio of 0.83 for
       hvth12_x1 at 25 C, above the specification's 0.8
     - low
     - None: ff is no corner of the library, whose rows hold at tt and ss.
       ``doc/benches.rst`` states it, so that users of fast
       parts expect less saving in sleep
     - ``doc/benches.rst`` section 3 (scratch run, not in CI)
   * - R67
     - The asleep current was checked against nothing: with S and VDD of
       the asleep hvth12_x1 exchanged in the deck, the bench read 5.6e-17 A
       as its current, the worst ratio fell from 0.736 to 0.654, and every
       test passed
     - medium
     - Both decks are written by ``benches/sleep.py`` from the cell list
       and the CDL port order (``make decks``), and the asleep current of
       hvth12_x1 is compared with the input NMOS plus a simulated stack of
       two off PMOS (0.505 pA against 0.522 pA)
     - ``test_sleep.DeckTest`` and ``test_sleep.HandTest.test_asleep_leakage``
   * - R68
     - The judged total of kpex_logic was never shown above zero: with the
       two lines that add each netlist's mismatches removed, the bench
       printed ``mismatches = 0`` for the swapped hvthxor_x1 and every test
       passed
     - medium
     - The whole bench runs on a swapped hvthxor_x1, once in the klayout-pex
       netlist and once in the Magic reference, and must print 20
     - ``test_kpex_logic.MainTest.test_total_from_kpex`` and
       ``test_total_from_reference``
   * - R69
     - Deck wiring was not checked: an instance wired to another vector than
       its name, or a load of 20 aF, passed the post script
     - low
     - The decks are generated (R67), and their instance and load lines are
       compared with lines written out by hand
     - ``test_sleep.DeckTest``
   * - R70
     - Each cell's fall was not tested as the worst of its vectors: taking
       the least passed every test
     - low
     - Two vectors of one cell with unequal falls, in both orders
     - ``test_sleep.NullPhaseTest.test_cell_fall_both_orders``
   * - R71
     - The plan and the documents held that the junction under Z's PMOS
       drains leaks about half of a gate's current. On the netlists that
       signoff extracts, zero junction area and perimeter moved the
       currents of hvth12_x1 by 2% or less
     - low
     - The documents now give the off NMOS of the threshold network as the
       part that does not depend on S. ``routing.one_diffusion`` stays on
       hvth12_x1 for Z's capacitance
     - ``doc/benches.rst`` section 3 (scratch run, not in CI)
   * - R72
     - The datasheet writer took ``nan`` from a bench's output and printed
       a residual of "under 0.0001", and it worked the sleep ratio out from
       currents rounded to four decimals (0.517 where the bench gave
       0.5159)
     - low
     - A figure that is not finite stops the writer, and the ratio is the
       bench's own
     - ``test_datasheet.DatasheetTest.test_sleep_figures_bad`` and
       ``test_sleep_section``
   * - R73
     - The documents said that a transient of the sleep current would need
       seconds to settle, where a scratch transient settled within 0.1% in
       11 ms at the typical corner and about 0.1 s at the slow corner
     - low
     - The deck comment and ``doc/benches.rst`` give the measured times.
       The bench keeps the operating point
     - ``doc/benches.rst`` section 3 (scratch run, not in CI)
   * - R74
     - Five refusals had no test: a netlist port outside ``char/char.toml``,
       a corner header without vdd, an element named twice, an Icarus run
       that writes to stderr, and a waveform of a vector that leaves Z low
       beside the full set. Each check removed alone passed every test
     - low
     - One case for each, each shown to fail with its check removed
     - ``test_kpex_logic`` (``test_extra_port``, ``test_header``,
       ``test_icarus_stderr``, ``test_bad_lines``) and
       ``test_sleep.NullPhaseTest.test_extra_vector``
   * - R75
     - The row-end gap of the flow test, measured from a row's end to its
       nearest device, is not the row template's rule, which keeps every
       row end 0.96 um from the block's edge and from another row's end on
       its line
     - medium
     - ``block/check_rows.py`` measures both, and the flow keeps its rows
       4.8 um inside the die
     - ``test_check_rows`` (``EndsTest``, ``RowSpaceTest``) and the check in
       ``make block``
   * - R76
     - ``tapcell -distance 18`` does not offset every pair of neighbouring
       rows by 18 um: its pitches are rounded down to whole tap widths
       (35.52 um and 17.76 um), the first and last row hold taps 17.28 um
       apart with no offset, and a tap that would overlap the right end
       cell is moved against it
     - low
     - The check and ``doc/row_template.rst`` section 7 state the pattern
       that OpenROAD places; ``taps.row_offset_um`` binds the inner rows
     - ``test_check_rows.TapcellTest`` (a tapcell run on six rows)
   * - R77
     - A tie distance taken between the nearest edges understates LU.a for
       a wide active, 7.75 um against 9.01 um on ``onset_core``
     - low
     - The distance is taken from the farthest point of each active
     - ``test_check_rows`` tie cases, at 20 um and just past it
   * - R78
     - hvtie draws no current between the rails in its one state, and
       ngspice gives a few 1e-18 A of either sign, so the rule that a
       current must be positive failed the slow corner
     - low
     - A constant cell's current within 1e-15 A is written as zero leakage;
       the hand test shows that hvtie with MN0 off would leak 0.393 pW
     - ``char/tests/test_hand.py`` (tie case), ``test_characterise``
   * - R79
     - kpex_logic counted hvtie as unchecked, because it has no function,
       and failed the row ``kpex_logic_unchecked``
     - medium
     - Constant cells run after VDD ramps up from 0 V, against their Verilog
       model
     - ``test_kpex_logic.ConstantTest`` (the tie, its outputs swapped, a
       model against char.toml, a missing output)
   * - R80
     - The ``.ci/run`` of 8b4e771 failed ``antenna.cells``, because
       ``lvs_merge`` reran ``signoff extract`` and removed
       ``build/extracted/hvth22_x1.spice`` while the test read it
     - medium
     - The antenna tests take the ``signoff_extract`` lock
     - ``.ci/run`` of the final commit
   * - R81
     - ``check_rows.py`` passed a block whose cells' Activ sat on 1/1: it
       printed no PMOS and no NMOS active, and a placement that broke LU.a
       at 23.6 um passed
     - medium
     - A placed master other than the tap and the fills without Activ
       fails, and so does a block without PMOS or NMOS actives
     - ``test_check_rows`` (hvinv_x1 with Activ on 1/1)
   * - R82
     - ``access_points.py`` counted two points 20 nm apart on one
       0.16 um pin as two, which passed the limit of 2
     - medium
     - Points closer than a Via1 cut (V1.a) in x and y count once, and the
       output says the figure is what drt kept, a lower bound
     - ``test_access_points`` (a probe with one 0.16 um square pin)
   * - R83
     - A pin with no access point makes OpenROAD abort in pin access, so
       the check failed without naming the pin, which could not be listed
       as a miss
     - medium
     - The abort is caught and each pin at 0 is named
     - ``test_access_points`` (a probe pin without access, listed and not)
   * - R84
     - Nothing showed that ``check_antennas`` judges anything; with the
       LEF's antenna areas stripped it passes every wire
     - medium
     - A long-wire block test, and the flow fails when an input of a used
       master has no gate area under OXIDE1
     - ``test_flow_antenna`` (1 violating net on the library's LEF, 0 on
       the stripped copy, four cases of missing areas)
   * - R85
     - The flow wrote the ODB and DEF before it failed on violations or
       antennas, so a later stream or signoff run could judge a failed
       block
     - low
     - Results are renamed from ``.part`` only after both checks pass
     - ``test_flow_antenna`` (antenna ratios tightened: no ODB left)
   * - R86
     - ``doc/block.rst`` said that ``make block`` ran the generator's tests,
       left out the flow checks, and called 60 Via2 points on Metal2 pin
       shapes Via1 access points
     - low
     - The document was corrected and gives the figures of the final run
     - ``doc/block.rst``
   * - R87
     - The large block of ``doc/block.rst`` section 7 did not reproduce
       (30, 4, 1, 0 violations and 6,616 um, against 34, 1, 0 and
       6,984 um), and blocks at 90% and at an aspect of 6 failed detailed
       placement with no range stated
     - low
     - The section gives the reviewer's runs at 8b4e771 and the range that
       routed
     - ``doc/block.rst`` section 8
   * - R88
     - hvtie forced into the wrong state (H at 0 V, L at VDD) stays there
       until leakage turns it
     - low
     - No change: from power-up, with every node at 0 V or with the loads
       on VDD, it reaches H = 1 and L = 0; only an outside force on both
       outputs holds the wrong state. The datasheet states it
     - kpex_logic (power-up)
   * - R89
     - The antenna test took the gate area from the CDL, the source that
       onset-synth itself uses
     - low
     - A second comparison measures the GDS with KLayout
     - ``antenna.gds_cells`` and ``antenna.gds_cdl_agrees``
   * - R90
     - ``access_points.py`` took a listed miss for a master absent from the
       design with only a note
     - low
     - In the cells mode, where every master is placed, such a miss fails
     - ``test_access_points``
   * - R91
     - ``make block BLOCK_DIR=...`` redoes synthesis, extraction and
       characterisation
     - low
     - ``doc/block.rst`` gives ``make -o cells -o site -o char block`` for a
       run of the block steps alone
     - ``doc/block.rst`` section 3
   * - R92
     - Via1 and pin landings cannot be tabled before the solve: turning one
       gap on the left from uncontacted to contacted moves every later
       column 0.13 um and changes which site centre lies beside a column
       (the plan's fourth reading, its R53)
     - high
     - Landings and bridges sit at site centres by an integer site index,
       and every Metal1 relation between a landing and a column stays a
       difference atom in x beside Boolean relations in y
     - ``site_side.site_left`` and ``site_side.site_right`` (two NAND3
       orders put Z's NMOS contacts on either side of a site centre), and
       the kit's DRC of both in ``make cases-signoff``
   * - R93
     - The per-cell goals add up to more than the run budget (the plan's
       fourth reading, its R54)
     - high
     - Goals per solve times the cell's solves in one run, summed under
       800 million units
     - the rlimit sum of ``make check`` (``synth/budget.py``) and
       ``goal.gates_rlimit``
   * - R94
     - Width and cost goals can be met by starting at the width where a
       search ends, skipping the unsat checks below it (the plan's fourth
       reading, its R55)
     - high
     - No gate gives a first width, and the goal tests refuse a report
       that started above the lower bound
     - ``goal.hvth12_x1``, ``goal.hvth22_x1``, ``goal.hvthxor_x1`` and
       ``solve.report_not_least``
   * - R95
     - A given order stands without a pending row that states the cost of
       the free solve (the plan's fourth reading, its R56)
     - medium
     - hvthxor_x1 keeps its order with the row ``library:synth:placement``,
       which states the measured cost of its free solve
     - ``signoff/pending``
   * - R96
     - The build order put combinational cells before the registers (the
       plan's fourth reading, its R57)
     - medium
     - The registers come next, then hvth23_x1, hvth44_x1 and hvbuf_x4
     - open: the registers are not built
   * - R97
     - With Cnt.f left out, a shared diffusion's right finger must start
       Cnt.c left of the contact and so under the left finger's gate, and
       the planted fault's hvth22_x1 was unsat at every width, a failed
       build rather than a DRC catch
     - high
     - The patch also drops the bound that keeps the right finger off the
       left finger's gate, which Cnt.f alone made hold; the design keeps it
     - the fault ``poly_contact_dropped`` in ``signoff run`` (see R101)
   * - R98
     - A contact beside a step to a wider diffusion had only a lower bound,
       and the first Boolean model drew it 0.16 and 0.265 um from its gate
       in th12_probe and buffer
     - medium
     - Such a contact sits exactly Gat.d + Cnt.c (0.14 um) from the gate on
       its left
     - ``rule_gaps.th12_probe`` and ``rule_gaps.hvth22_x1``
   * - R99
     - The register rail and TH44 structures without routing lists were
       unsat at every width, with cores that hold no width
     - medium
     - Their layout sources let every net take a Metal2 bridge, and the
       TH23 case also lets every net contact towards the other row
     - ``solve.reg_rail``, ``solve.reg_bit``, ``solve.th44_case`` and
       ``solve.th23_case`` (listed misses)
   * - R100
     - Two AOI21 orders that first put Z's contacts on either side of a
       site centre fell on one side once every contact was drawn exactly
       at Cnt.f
     - low
     - The site cases are NAND3 orders that mirror each other, which put
       the column at opposite ends of the row
     - ``site_side.*``
   * - R101
     - With the bound of R97 dropped too, the faulty model's hvth22_x1 was
       still undecided at 12 sites after its 100 million units, so the
       fault's build would fail, which signoff counts as no catch
     - high
     - The fault rebuilds hvinv_x1, which the faulty model solves in 0.13
       million units and the kit's DRC fails on eight Cnt.f violations
     - the fault ``poly_contact_dropped`` in ``signoff run``
   * - R102
     - The committed LEF still gave hvth22_x1 18 sites and hvthxor_x1 32
       after their sources changed, against 13 and 25 rebuilt
     - high
     - ``make views`` and ``make datasheets`` after the change of sources
     - signoff's ``rebuilt`` check
   * - R103
     - The pending rows, the cell document and the listed misses still
       described hvth22_x1 with a given order, and its free solve of 52.2
       million units is over its goal of 20 million a solve
     - medium
     - Rows, documents and misses rewritten from the measured figures; the
       goal stays and is a listed miss with a pending row, and the three
       gates together stay under the 212 million of ``goal.gates_rlimit``
     - ``goal_units.hvth22_x1`` (listed miss) and ``goal.gates_rlimit``
   * - R104
     - V1.b was never read from the kit's rule file, so removing it changed
       nothing
     - low
     - V1.b is read, and a row template whose track pitch or site width
       leaves two Via1 closer than V1.b is refused
     - ``bad_input.rules_without_v1_b``, ``bad_input.v1_b_past_pitch`` and
       ``v1_b_at_pitch``
   * - R105
     - A layout source with ``pulldown = "A & B"`` and ``pullup = "A & B"``,
       and one with two inverter stages of A and of B both driving Z, were
       taken without an error (probe on cdd2218)
     - high
     - The source is refused, with the stage named, where for some
       assignment of a stage's gate nets both networks or neither conduct,
       and where two stages drive one net; a stage that has its own output
       among its gates, and a pull-up of parallel copies of one stack, are
       taken
     - ``bad_input.not_dual``, ``bad_input.dual_one_literal``,
       ``bad_input.two_drivers``, ``bad_input.gates_past_limit``,
       ``solve.self_feedback``, ``accepted.parallel_copies``
   * - R106
     - ``block/check_rows.py`` measured the distance from each active to
       its tie against LU.a and LU.b, a rule of the kit's deck that
       signoff's drc already runs on the routed block
     - low
     - The tie distance is dropped from the flow checks, with its tests and
       the cases that only they used (``hand.def``, ``ties_order.def``,
       ``tie_probe.def``, ``probe.lef``, cited by earlier rows); the tap
       spacing, tap offset and row-end checks stay
     - signoff's drc on ``onset_core``; ``test_check_rows``
   * - R107
     - A register rail whose pull-up of three series PMOS is folded into
       fingers, with its inner nodes strapped on Metal1, was unsat at every
       width with its order given (47 sites for the bit, d015612)
     - high
     - A series pull-up wider than one finger is drawn as parallel stacks,
       whose inner nodes stay uncontacted, and the CDL lists each stack; one
       rail so drawn routes at 22 sites
     - ``reg_one_rail`` in ``make cases-signoff`` (drc, lvs, abutment, lef)
   * - R108
     - Two register rails in one cell, sharing S and R, route in no order
       that was tried, with stacks folded or parallel, three or two stacks,
       or with sleep and reset joined by a NOR; one rail alone routes, and
       two rails sharing only S route (*onset-synth*, section 6.3)
     - high
     - None in this work: the model gives each net one Metal1 trunk and one
       Metal2 bridge, and leaving out M1.b makes the bit sat. The register
       bits stay undrawn
     - open: ``library:cell:hvreg_null_x1``, ``library:cell:hvreg_data_x1``;
       listed miss ``solve.reg_two_rails``
   * - R109
     - On the register schematics with the kit's own junction estimates
       (pre_layout=1), the ratio of sleep to awake supply current was 0.82
       to 0.85, over the 0.8 of the specification; with the junctions left
       out (pre_layout=0, as the extraction draws them) it was 0.700
       (hvreg_null_x1) and 0.764 (hvreg_data_x1) at tt and 25 C
     - medium
     - None yet: the figure that counts is the one of the extracted layout,
       which does not exist; the reset inverter of hvreg_data_x1 and the
       RN-gated PMOS of its Q0 leak alike asleep and awake
     - open: ``library:cell:hvreg_null_x1`` and
       ``library:cell:hvreg_data_x1``
   * - R110
     - sleep_leakage started each awake register cleared, but with NULL
       inputs and S low a register may hold DATA; on the schematics
       hvreg_data_x1 holding DATA1 gave 0.824 at tt and 25 C against 0.764
       cleared, and 0.815 against 0.716 at ss and 125 C
     - medium
     - Each register is placed awake once for every state it can hold with
       NULL inputs and S low, each checked to have kept its level, and the
       worst ratio is reported with its state
     - ``test_sleep`` (held states); open in signoff with the registers'
       rows, since the figure over 0.8 stands on the schematics
   * - R111
     - The Liberty writer's own check took a ``recovery_rising``
       constraint, a ``rise_constraint`` on S, a ``combinational_rise``
       from S marked ``positive_unate`` and a ``combinational_fall`` from
       the enable D0 on a register
     - low
     - Each constraint must pair the enable's closing edge with the
       control's release edge, each arc's sense must follow its pin's
       unateness in the latch, and an arc the latch cannot make is refused
     - ``test_liberty`` (one refusal case and one passing case for each)
   * - R112
     - The sizing rule takes a stack's strength as W over the devices in
       series; by current at VDD/2 the Q0 pull-down of hvreg_data_x1 is
       1.29 times the inverter's at tt and 25 C
     - low
     - None: the rule of *ONSET cells* section 2 is met on W, and the
       currents are given beside it there
     - the table of register drive in *ONSET cells* section 2
   * - R113
     - An explicit device with its drain on a stage's output loaded without
       an error, a second driver that the stage refusal of R105 missed
     - low
     - An explicit device with a source or drain on a stage's output is
       refused with the device and the stage named; one that only takes
       the output as its gate is taken
     - ``bad_input.device_drives_stage``
   * - R114
     - The planted fault ``th12_no_sleep_pulldown`` drew hvth12_x1's output
       stage without its S pull-down as a stage, which the refusal of R105
       now stops, so the fault's build failed and caught nothing (CI run of
       66dfabf)
     - high
     - The patch writes the output inverter as explicit devices, which are
       not judged as a stage, so the cell is built without its sleep
       pull-down and the NULL-phase row must catch it
     - the fault ``th12_no_sleep_pulldown`` in ``signoff run``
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
     - kpex_logic drives a register through every input edge from every
       reachable stored state, and a state or edge left out counts as
       unchecked; a copy of hvreg_null_x1's schematic with its hold cut
       gives mismatches
     - ``test_kpex_logic`` (the planted hold cut
       ``tests/faults/reg_null_hold_cut.patch``); open in signoff:
       ``library:bench:kpex_logic_registers``
