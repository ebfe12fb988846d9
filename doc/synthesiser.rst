.. ----------------------------------------------------------------------------
.. synthesiser.rst   onset-synth, the ONSET cell synthesiser
.. ----------------------------------------------------------------------------

==========================
onset-synth
==========================

1 Design
========

``onset-synth`` draws one cell from its layout source and the row template.
It expands the cell's networks into devices, folds each device that is
wider than its band into equal fingers, builds one z3 model that places the
fingers and routes the cell, and writes the solution as GDS and LEF through
its own writers. Shapes are merged per layer with Boost.Polygon before they
are written. Rule values are read at run time from
``sg13g2_tech_default.json`` and, for the DigiBnd values NW.c1.dig,
NW.d1.dig and NW.e1.dig and the Metal2 endcap M2.c1, from the rule
descriptions of ``sg13g2_maximal.drc``. The least device widths
(``nmosHV_minW`` and ``pmosHV_minW``, 0.30 um) come from the kit's PCell
file ``sg13g2_tech.json``. A missing file or key stops the run.

The choices of the model are Booleans over a discrete grid. Each finger
takes one slot of its row and may be flipped, and a Boolean for each
ordered pair of fingers in one row holds when the second finger sits in
the slot right of the first. The Metal1 track of each trunk and the level
of each gate contact are chosen by Booleans too, so every Metal1 edge in y
follows from Booleans. The x coordinates stay arithmetic. The gate, the
diffusion contacts and the active edges of each finger, the gate contacts
and the trunk ends are integers on the 5 nm grid, and pin landings and
bridges are placed on site centres by integer site indices. The columns of
neighbouring fingers are tied by difference constraints, each guarded by
the Boolean of the pair and with a step set by the kind of the neighbours
(section 3.2). The rule values enter the model as such steps, and as the
offsets of the Metal1 relations, computed from the rule file at run time.

2 Layout source
===============

A layout source is a TOML file with a ``[cell]`` table and, for a logic cell,
one ``[[stage]]`` table for each output. The tables ``[placement]`` and
``[routing]`` are optional.

.. list-table:: Keys of a layout source
   :header-rows: 1

   * - Key
     - Meaning
   * - ``cell.name``
     - cell name
   * - ``cell.kind``
     - ``logic``, ``tap`` for the well and substrate tap, or ``fill`` for a
       row fill
   * - ``cell.sites``
     - the width of a fill, in sites (fills only)
   * - ``cell.pins``
     - signal pins in port order; VDD and VSS follow them
   * - ``cell.rlimit``
     - the cell's rlimit budget (default 20 million; ``--rlimit`` overrides
       it)
   * - ``stage.output``
     - net driven by the stage
   * - ``stage.pulldown``, ``stage.pullup``
     - series-parallel networks: ``&`` is series, ``|`` is parallel, and
       the series operand written first sits nearest the supply
   * - ``stage.wn_um``, ``stage.wp_um``
     - width of every NMOS and PMOS device of the stage
   * - ``device``
     - explicit devices (``type``, ``gate``, ``source``, ``drain``,
       ``w_um``, and ``fingers`` where the count is not the least that
       fits) where a network is not series-parallel
   * - ``placement.nmos``, ``placement.pmos``
     - gate nets of the fingers of each row from left to right
   * - ``placement.sites``
     - the first width checked
   * - ``routing.metal2``
     - nets that may take a Metal2 bridge (``"*"`` for every net)
   * - ``routing.inner``
     - nets whose diffusion contacts may sit at the end towards the other
       row (``"*"`` for every net)
   * - ``routing.one_diffusion``
     - nets held to one diffusion in each row (named nets only)

NMOS devices have L 0.45 um (Gat.a3) and PMOS devices L 0.40 um (Gat.a4).
The layout source is refused, with the item named, for an operator other
than ``&`` and ``|`` (a network that is not series-parallel takes explicit
devices), a device or finger under the kit's least width, a width that does
not divide into equal fingers on the 5 nm grid, an NMOS on VDD or a PMOS on
VSS, a gate on a rail, a row order without the other row's, an order that
names a gate more often than the row has fingers on it or that leaves a
finger out, orders that pair poly columns in crossing order, a routing list
that names no signal net of the cell, a net held to one diffusion that lies
on more than two terminals of one row, a stage whose pull-up is not the dual
of its pull-down, two stages that drive one net, and an explicit device with
its drain or source on a stage's output. Explicit devices can share nets
with one another, and a stage's output can be the gate of an explicit
device.

The dual is judged on the functions of the two networks, not on their
shapes. An NMOS conducts when its gate is 1 and a PMOS when its gate is 0,
and for every assignment of the stage's gate nets exactly one of the two
networks must conduct. The error names the stage by its index and output
and gives the first assignment at which both or neither conduct. A pull-up
drawn as parallel copies of one series stack, as in hvreg_null_x1 and
hvreg_data_x1, is therefore taken, and so is a stage that has its own
output among its gates. The assignments are enumerated, so a stage with
more than 16 gate nets is refused. The ctest cases ``bad_input.not_dual``,
``bad_input.dual_one_literal``, ``bad_input.two_drivers``,
``bad_input.device_drives_stage`` and ``bad_input.gates_past_limit`` must
be refused, and ``solve.self_feedback``, ``accepted.parallel_copies``,
``accepted.gates_at_limit`` and ``accepted.device_gated_by_stage`` must
load. Every layout source under ``cells/`` and ``tests/cases/`` that
loaded before these checks were added still loads.

A fill holds no device and no pin, so nothing is solved for it. It is drawn
at the width that its source gives, with the rails, NWell, ThickGateOx,
DigiBnd and the logic cells' pSD, and its LEF class is ``CORE SPACER``. Its
run logs a solve of 0 checks and 0 rlimit units.

Each signal pin of the LEF carries its antenna areas under the kit's
``ANTENNAMODEL OXIDE1``, the only model whose ratios the kit's technology
LEF gives. ``ANTENNAGATEAREA`` is the sum of W x L of the fingers whose gate
lies on the pin's net, and ``ANTENNADIFFAREA`` is the merged area of the
drawn diffusion between each finger's gate and its ends on that net. An
input pin has the first and an output pin the second, and a pin of
hvtie, which drives one gate of the cell, has both. The ctest cases
``antenna.*`` compare both with the CDL's W x L and with the AD and AS of
``signoff extract``'s netlist for every cell with devices, and
``antenna.gds_*`` with KLayout's own measure of the drawn GDS (Activ AND
GatPoly, and Activ NOT GatPoly, on the net that KLayout traces from the
pin's label). In a ctest run on the tree of 8b4e771 all three agreed
exactly on the 18 signal pins of the five cells, and the figures of
hvinv_x1 were worked by hand (A 1.25 um², Z 1.05 um²).

3 Model
=======

3.1 Fingers
-----------

A device wider than its band (1.50 um for NMOS, 2.07 um for PMOS, from
ONSET row template, section 4) is split into the fewest equal fingers
that fit, each on the device's own gate, source and drain nets. The inner
node of a folded series stack is one net on four or more diffusion terminals,
so it is contacted in every diffusion where it lies and strapped by its
trunk, and LVS merges the parallel fingers back into the CDL's device. The
fingers of one device are interchangeable, so they keep their order along
the row.

3.2 Placement
-------------

Each finger has a slot Boolean for every slot of its row and a flip
Boolean. Clauses give each finger one slot and each slot one finger. For
every ordered pair of fingers i and j in one row, a Boolean ``next`` holds
when j sits in the slot right of i. Clauses of at most three literals over
the slot Booleans define it exactly, because an uncontacted inner node and
a net held to one diffusion depend on it.

The x of every column of a finger (gate, diffusion contacts and active
edges) is an integer on the 5 nm grid. Each ``next`` Boolean guards the
difference constraints between the columns of its two fingers, and the
kind of the two neighbours sets the step. The table below gives the space
between the two gates for each kind, and the least pitch from gate to gate
at the gate lengths of section 2.

.. list-table:: Steps between neighbouring fingers
   :header-rows: 1

   * - Neighbours
     - Space between the gates
     - Least NMOS pitch
     - Least PMOS pitch
   * - Uncontacted inner node
     - exactly Gat.b1 (0.25 um)
     - 0.70 um
     - 0.65 um
   * - Shared contacted diffusion, equal widths
     - at least 2 Cnt.f + Cnt.a (0.38 um)
     - 0.83 um
     - 0.78 um
   * - Shared contacted diffusion, unequal widths
     - at least 0.41 um
     - 0.86 um
     - 0.81 um
   * - Diffusion break, Act.b (0.21 um) between the actives
     - at least 0.89 um
     - 1.34 um
     - 1.29 um

In a shared diffusion of equal widths the contact lies exactly Cnt.f
(0.11 um) right of the left gate, and any slack lies between the contact
and the right gate. Where the widths differ, the wider diffusion ends in a
step that keeps Gat.d (0.07 um) from the narrower finger's poly, which
passes the step on its way into the gap between the rows. With the wider
diffusion on the right, the contact then lies exactly Gat.d + Cnt.c
(0.14 um) right of the left gate. With the wider diffusion on the left, its
step sets the space, and the contact keeps Cnt.f. The shared contacts are
those of the wider finger, drawn once.

A contact at the left end of a diffusion lies exactly Cnt.f left of its
gate, and every contacted end of a diffusion lies exactly Cnt.c past its
contact. Every other diffusion contact lies exactly Cnt.f from the gate on
its left, or Gat.d + Cnt.c beside a step, and any slack widens a gap on its
right. For this reason the fault ``poly_contact_dropped`` of signoff,
which leaves Cnt.f out of the model, draws contacts against the poly in
every layout, and the kit's DRC catches it on whichever cell it rebuilds.

An inner node of a series stack is a net on exactly two diffusion terminals
of equal width in one row, and on no gate and no pin. A Boolean per node
leaves it uncontacted, which needs its two fingers to be neighbours with
the node between them. The two gates then stand exactly Gat.b1 apart, and
the node has no Metal1. Otherwise the node is contacted and routed like any
other net.

The fingers of one stage fill adjacent slots of each row. For each stage
and row there is a start Boolean for every window of as many slots as the
stage has fingers in that row. Exactly one start holds, and each finger of
the stage lies in the chosen window. A stage that fills its row needs no
window, and explicit devices belong to no stage. ``--no-partitions``
leaves the partitions out.

An NMOS and a PMOS finger with the same gate net may share one poly column,
chosen by an align Boolean, which steps from 0.45 um to 0.40 um at the pSD
edge. The NMOS of a shared column carries its gate contact, and every
unshared column has its own. The x of a gate contact is an integer inside
its poly (Cnt.d). Its y is one of a few levels, each chosen by a Boolean.
The contact lies hard against its own diffusion at Cnt.e (0.14 um), or is
centred on a Metal1 track inside the row, and it keeps Cnt.e from every
diffusion. A column that reaches towards the other row keeps Gat.d from
that row's diffusions, and N and P columns that meet keep Gat.b.

A net named in ``routing.one_diffusion`` lies in one diffusion of each
row. Where it has two terminals in a row, the two fingers are neighbours
and face each other across the net's diffusion, which halves the drain
junction and the capacitance that the net carries. The rule restricts the
placement but prescribes no order.

Where the layout source gives the order of each row (both rows, or
neither), the slots and the ``next`` Booleans are constants. Each finger is
then turned so that as many neighbours as possible share a diffusion, found
by a pass over the row that keeps the unturned finger where two choices
share equally, and the k-th NMOS and the k-th PMOS finger of a gate net
share one poly column. The model then decides the coordinates, the
contacts and the routing. A given order takes neither the stage partitions
nor the symmetry rules of section 3.4.

3.3 Contacts and routing
------------------------

A diffusion column holds at most ``diffusion.contacts`` contacts of the row
template (2), at the rail end of its diffusion. A column of a net named in
``routing.inner`` may instead hold one contact at the end towards the other
row. A net can then cross a row above or below another net's contact, as
in a PMOS diffusion VDD A p1 C X D p1 B VDD, where p1's trunk passes over
X's diffusion while X's single contact leaves downwards.

Each signal net gets one horizontal Metal1 trunk, which ends at the
outermost pieces it joins. Its track is a ladder of Booleans in order
encoding, one Boolean "track above k" for each track but the first, each
implying the one below it. A trunk may lie on any track between the rails,
over diffusion too, where no other net's strap crosses it. A net named in
``routing.metal2`` may take a second trunk, whose track is a second ladder.
The two trunks are joined by a Metal2 bridge on one site's vertical track
with a Via1 on each trunk, and the bridge covers its vias by M2.c at the
sides and M2.c1 at the ends. A net that is not named in ``routing.metal2``
has no bridge shapes in the model.

Straps over the diffusion contacts run in y to one of the net's trunks, or
to the rail for supply nets, and each gate contact is joined to a trunk by
a strap in y. A net meets M1.d through a trunk's length, or through one
strap, pin landing or Via1 landing that meets it alone. A pin net also gets
a landing for a Via1 on a crossing of its first trunk's track and a Metal2
track. A pin's own bridge may start at that landing, and the LEF then holds
the bridge in the pin. Pin landings and bridges lie on site centres, each
at an integer site index. Every Via1 therefore sits at a crossing of a
Metal1 track and a site centre, so the track pitch (0.42 um) and the site
width (0.48 um), less the via (0.19 um), keep V1.b (0.22 um) between any
two of them. A row template whose pitches would not is refused.

The y extent of every Metal1 shape is the hull of its parts, and each part
is one of several alternatives under its guard. The alternatives are the
stack of contacts of a strap, by net and by contact end, the trunk line
that a strap reaches, by first or second trunk, and the pad of a gate
contact, by its level. Each edge of an alternative is a constant or a
track's y plus a constant. A y relation between two shapes is therefore
written as a Boolean that implies it. The Boolean is a literal of a
ladder, or "track b at least d above track a", which clauses over the two
ladders imply. The x relations stay difference atoms. Every pair of Metal1
shapes is M1.b apart in x, or M1.b apart in y, or belongs to
one net and overlaps by a full wire width in x or in y. Two trunks lie on
different tracks, a pitch apart, or keep M1.b in x. Two shapes of one row
that are both diffusion straps or gate contacts are spaced by the steps of
the placement.

The Metal2 rules are written on the ladders too. The two tracks of a bridge
lie far enough apart for M2.d. Two bridges on one site's track keep M2.b in
y. Another net's bridge on the Metal2 track of a pin's landing keeps M2.b
in y from the landing, so that the router can still reach the pin on that
track. The same rule is checked again after the solve, and a layout that
breaks it is refused with the pin and the net named.

The wiring length that section 4 bisects is the sum of the trunk lengths,
with one site and the rise of the bridge added for each bridge. The rise
is a sum over the ladder Booleans, one track pitch for each Boolean on
which the two ladders of the bridge differ.

3.4 Groups
----------

The constraints are asserted in named groups. The table below lists them.

.. list-table:: Constraint groups
   :header-rows: 1

   * - Group
     - Holds
   * - ``width``
     - the cell width in sites
   * - ``row.nband``, ``row.pband``
     - each finger fits its band of the row (ONSET row template,
       section 4)
   * - ``row.side``
     - diffusion margins at the cell sides
   * - ``place.order``
     - one slot for each finger and one finger for each slot
   * - ``place.share``
     - shared diffusions and uncontacted inner nodes
   * - ``place.partition``
     - stage partitions
   * - ``place.mirror``, ``place.fingers``
     - the first NMOS in the left half of its row, and the fingers of one
       device in slot order
   * - ``place.inner``
     - which contacted columns may hold their contact towards the other row
   * - ``place.diffusion``
     - nets held to one diffusion in each row
   * - ``Act.b``, ``Act.c``
     - diffusion space and extension beyond the gate
   * - ``Cnt.c``, ``Cnt.d``, ``Cnt.e``, ``Cnt.f``
     - contact enclosures and spacings to diffusion and gate
   * - ``Gat.b``, ``Gat.b1``, ``Gat.d``
     - poly spacing in the gap, between gates over one diffusion, and to
       diffusion, with the contacts beside a step
   * - ``poly.align``, ``gate.contact``
     - shared poly columns, gate contacts and their levels
   * - ``trunk``, ``pin.access``
     - trunks, straps and pin landings
   * - ``M1.b``, ``M1.side``, ``M1.d``
     - Metal1 spacing, margins and area
   * - ``M2.bridge``, ``M2.d``, ``M2.b``
     - Metal2 bridges, their length, their spacing to each other and to
       pin landings
   * - ``TGO.a``, ``pSD.b``, ``pSD.d1``, ``pSD.k``, ``Act.d``
     - tie placement and pSD of a tap cell

The clauses that define the ``next`` Booleans, the track ladders and the
Boolean y relations belong to no group. Each gives a Boolean its meaning
and rules out no layout, so no unsat core names them.

The mirror image of a free placement is a layout of equal width and wiring,
so the ``place.mirror`` group removes half of the placements without losing
a width. The fingers of one device are on the same nets, so swapping two
of them gives the same layout, and ``place.fingers`` keeps them in order.
Both rules map the CDL onto itself. Inputs that are interchangeable in the
cell's function are not, because the CDL fixes which of them sits at the
rail of a stack, and no rule orders them. ``--no-symmetry`` leaves both
rules out, and the ctest entries ``symmetry.CASE`` solve the TH12 probe
(hvth12_x1's networks at probe widths), the TH22 probe, the folded
inverter and two_inverters with and without them and require the same
width. The stage partitions do not map the CDL onto itself, so they may
cost a width. The ctest entries ``partitions.CASE`` solve the two probes,
two_inverters, and3 and buffer with and without them and require the same
width.

3.5 Independent checker
-----------------------

The independent checker that the requirements ask for, which measures
width, spacing and enclosure again on the emitted GDS without the solver's
model, is the drc check of signoff. It runs the kit's own DRC deck on the GDS of every
cell and test case and never reads the model, so the project writes no
checker of its own beside it. The project's own geometry tests cover what
signoff does not look at: the read-back of the GDS (``gds_readback.*``),
the antenna areas (``antenna.*``), and the exact Gat.b1 and Cnt.f spacings
that KLayout measures in the ctest entries ``rule_gaps.*``.

4 Solving
=========

The model is decided by satisfiability checks on one incremental z3 solver.
Every check carries the constraint groups as assumptions. The site count
starts at the lower bound of section 5, or at ``placement.sites`` where the
layout source gives a larger one, and rises one site at a time.

At each width a placement check first carries only the groups of the
placement, which leaves out ``trunk``, ``pin.*``, ``M1.*`` and ``M2.*``.
When it is unsat the width is passed at the cost of a placement check. When
it is sat, a check with every group decides the width. An unsat check whose
core does not hold the site count, or an unsat check at the widest cell
allowed (64 sites, or ``--max-sites``), stops the run and names the groups
of the core. Every width from the start to one site below the result is
thus proven unsat, and a search that starts at the lower bound shows its
width to be the least for its layout source. The report line then names no
start (``started at``), and the goal tests of the gates require that with
``solve.py --least``.

Where the placement is free, the total trunk length (with one site's width
and the rise of each bridge added for every bridge) is then bounded by
bisection with the placement of the first sat model held (the slot and
the flip of every finger, the shared poly columns and the merged inner
nodes, each an assumption), each step one more check, until the
interval is narrower than one site width (0.48 um) or than an eighth of the
first layout's length. Where the layout source gives the placement, the
first routed layout is kept, because there a step costs as much as the
full check. The last sat model is the layout.

The rlimit (20 million units by default, ``cell.rlimit``, ``--rlimit``) is
one budget for all checks of a cell. z3 counts a check's limit from where
the count stands, so each check is given what is left of the budget. A
check that stops at the limit, or that ends past it because z3 looks at its
count only now and then, is an error that names the cell and the check, the
bisection included. A cell that solves thus never reports more use than its
budget, and an error reports the count where the last check stopped. Seeds
are fixed and the solver runs on one thread, so a run on the pinned z3
release gives the same bytes every time. ``--trace`` prints each check with
its result and rlimit use, and each bridge of the layout.

``--trace`` also prints, after each check, z3's running totals of
conflicts, decisions, propagations, simplex calls and arithmetic conflicts,
and the largest simplex tableau, which show where a check's units go. In a
scratch build of commit aceb53d that printed these counters, the full check
of hvthxor_x1 at 32 sites with its order given made 21,655 conflicts and
155,340 simplex calls on a tableau of 10,694 columns for its 194 million
units, about 9,000 units a conflict. The full check of hvth12_x1 at 16
sites with its order free made 15,104 conflicts on 5,494 columns for 80
million units. On that integer model the units therefore went into the
arithmetic of each conflict rather than into a long Boolean search, which
is why the model of section 3 decides its choices in Booleans (section
6.2).

When the environment variable ``ONSET_SOLVE_LOG`` names a file, every run
that reaches the solve appends ``CELL: started, rlimit budget B`` to it,
and at its end the report line of a cell that solves, or
``CELL: failed after rlimit U of B`` for a run that fails, where U is the
count where its last check stopped. Each line goes out in one write. U may
exceed the budget B, because z3 looks at its count only now and then. A
run killed before its end leaves only its start line, and the sum counts
its budget, taking the largest budgets of the cell where it cannot tell
which of several runs were killed. Runs that stop before the solve append nothing, as do runs with
``--site-lef``, and a layout source refused for its order inside the solve
counts the units spent before the refusal, which are none. The Makefile
points the variable at ``build/solves.log`` and exports it, so the solves
of ctest and of the fault builds inside ``signoff run`` are logged too.
``make check`` empties the file first and ends with ``synth/budget.py``,
which prints each solve's units and the sum, and fails when the sum is
over 800 million units, when a line does not parse, or when a cell of the
library or a test case has no line.

5 Lower bound and test cases
============================

The lower bound of a cell is the wider of its N and P rows at their
tightest column pitch, rounded up to whole sites. A row of n gates is at
least two diffusion margins (0.105 um for N, 0.18 um for P), two contacted
ends of Cnt.c + Cnt.a + Cnt.f (0.34 um), the n gate lengths, and n - 1
spaces between gates. As many of those spaces as the row has inner nodes
are Gat.b1 (0.25 um), and the rest are the contacted pitch 2 Cnt.f + Cnt.a
(0.38 um). A folded device counts one gate for each finger. Diffusion
breaks, steps and routing only add to this. By
hand, the NMOS row of the TH12 probe (four gates, no inner node) is
2 x 0.105 + 2 x 0.34 + 4 x 0.45 + 3 x 0.38 = 3.83 um and its PMOS row (two
inner nodes) 2 x 0.18 + 2 x 0.34 + 4 x 0.40 + 2 x 0.25 + 0.38 = 3.52 um,
so the bound is 8 sites of 0.48 um, as ``onset-synth`` prints. NAND3 is
bound by its PMOS row, 2 x 0.18 + 2 x 0.34 + 3 x 0.40 + 2 x 0.38 = 3.00 um
(7 sites) against 2.74 um (6 sites) for its NMOS row, and NOR3 the other
way round, so the tests of both check that the wider row is taken. The
NMOS row of hvth22_x1 (six fingers of which four are folded, no inner
node) is 2 x 0.105 + 2 x 0.34 + 6 x 0.45 + 5 x 0.38 = 5.49 um, or 12
sites. A scratch build of the previous model, whose search started at
1 site, found the same width for every case that solved then; it was not
repeated for this model.

The test cases under ``tests/cases/`` are synthesised by ``make`` and
checked by ``make test`` against their goal, which is the lower bound, or at
most 9 sites for the TH12 probe. The probes are the TH12 and TH22 gates
without their sleep transistor on X. Two more NAND2 cases give the order
of their fingers, A before B and B before A, and must meet the lower bound,
which needs every finger turned to share its diffusion; they are solve
tests only. The case nand2_one_z holds Z to one diffusion, where the plain
nand2 puts it at both ends of its PMOS row, and nand2_given_one_z does the
same with its order given. The ctest entries ``one_diffusion.CASE`` count
the diffusions of Z in the GDS with KLayout, apart from the solver's model.
Their counts were compared once with pictures of the two NAND2 layouts of
commit 18de842 drawn by KLayout: the plain nand2 has Z's contacts at both
ends of its PMOS row and VDD's in the middle, and nand2_one_z the other way
round, as the counts of 2 and 1 say.
The case two_inverters, whose first NMOS and first PMOS lie on different
gates, serves the symmetry tests of section 3.4. ``make cases-signoff`` runs the kit's
DRC and LVS, the abutment check and the LEF check of signoff on every case
that solves (configuration ``signoff/cases.toml``, with a hand-written CDL
beside each case). The table below is from the ``.ci/run`` of commit
df5b0cf on a fresh clone under ``taskset -c 0,1``, with the default rlimit
and seed unless a case gives its own. The cases were solved one after
another, and the times are wall-clock times of ``make``. The rows of aoi22
and of the four structures are from the listed-miss tests of the same
run, with the units of the solve log. A check that ends past its budget
reports where z3 stopped, because z3 looks at its count only now and then.

.. list-table:: Test cases
   :header-rows: 1

   * - Case
     - Devices
     - Lower bound (sites)
     - Sites found
     - Checks
     - rlimit used
     - Solve time (s)
     - Result
   * - nand2
     - 4
     - 5
     - 5
     - 5
     - 0.49 million
     - 0.3
     - goal met
   * - nand2_uneven
     - 4
     - 5
     - 5
     - 5
     - 0.43 million
     - 0.2
     - goal met
   * - nor2
     - 4
     - 5
     - 5
     - 5
     - 0.51 million
     - 0.4
     - goal met
   * - nand3
     - 6
     - 7
     - 7
     - 5
     - 1.35 million
     - 1.3
     - goal met
   * - nor3
     - 6
     - 7
     - 7
     - 5
     - 2.13 million
     - 3.1
     - goal met
   * - buffer
     - 4
     - 5
     - 5
     - 5
     - 0.38 million
     - 0.2
     - goal met
   * - and3
     - 8
     - 8
     - 8
     - 5
     - 2.37 million
     - 2.2
     - goal met
   * - th12_probe
     - 8
     - 8
     - 9
     - 6
     - 3.02 million
     - 2.3
     - goal (9 sites) met
   * - th22_probe
     - 8
     - 8
     - 8
     - 6
     - 4.70 million
     - 3.4
     - goal met
   * - folded_inverter
     - 2 (the NMOS in 2 fingers)
     - 5
     - 5
     - 5
     - 0.23 million
     - 0.1
     - goal met
   * - nand2_one_z
     - 4
     - 5
     - 5
     - 5
     - 0.71 million
     - 0.6
     - goal met, Z in one diffusion
   * - site_left
     - 6
     - 7
     - 7
     - 2
     - 0.51 million
     - 0.3
     - goal met, Z left of a site centre
   * - site_right
     - 6
     - 7
     - 7
     - 2
     - 0.51 million
     - 0.3
     - goal met, Z right of a site centre
   * - aoi22
     - 8
     - 8
     - 9
     - 7
     - 6.17 million
     - 6.7 (the test)
     - listed miss, one site over its goal
   * - reg_rail
     - 10 (15 fingers)
     - 18
     - none
     - 2
     - 40.0 million, its budget
     - 55.5 (the test)
     - listed miss, the full check at 18 sites undecided
   * - reg_bit
     - 20 (30 fingers)
     - 34
     - none
     - 1
     - 84.7 million, past its budget of 80
     - 108.6 (the test)
     - listed miss, the placement check at 34 sites undecided
   * - th44_case
     - 12 (18 fingers)
     - 19
     - none
     - 2
     - 40.0 million, its budget
     - 46.9 (the test)
     - listed miss, the full check at 19 sites undecided
   * - th23_case
     - 14 (26 fingers)
     - 25
     - none
     - 1
     - 64.4 million, past its budget of 60
     - 75.4 (the test)
     - listed miss, the placement check at 25 sites undecided

The central gates and the test cases are solved once by ``make`` (targets
``cell-CELL`` and ``cases``), which keeps each report line in
``build/reports/CELL.txt``. The solve tests of the cases read these lines
too, so that no case is solved twice in a run. The ctest entries
``goal.hvth12_x1``, ``goal.hvth22_x1`` and ``goal.hvthxor_x1`` read these
lines with ``solve.py --report`` rather than solve the gates again. They
hold the gates to 17, 18 and 32 sites, require each search to have started
at its lower bound (``--least``), and hold hvth12_x1 to 40 million and
hvthxor_x1 to 60 million units. ``moonshot.hvth22_x1`` holds hvth22_x1 to
13 sites within 60 million units. ``goal.gates_rlimit`` holds the three
together to 212 million units. hvth22_x1 within its goal of 20 million
units (``goal_units.hvth22_x1``) and the goals of 15 and 21 sites for
hvth12_x1 and hvthxor_x1, each within 60 million units, are listed misses
(``tests/misses``).

Four cases stand for the cells still to come, each with a hand-written
CDL: a register rail (``reg_rail``, X = !(D | Q) and Q = !(X | S | R),
10 devices in 15 fingers), a register bit of two such rails sharing S and R
(``reg_bit``, 20 devices in 30 fingers), a TH44 structure (``th44_case``,
12 devices in 18 fingers) and a TH23 structure (``th23_case``, 14 devices
in 26 fingers). Each is searched from its lower bound within the budget
that the plan gives the cell it stands for (40, 80, 40 and 60 million
units), and none solves within it, so all four are listed misses
(``solve.CASE``) and rows of ``signoff/pending``. Their costs are in
section 6.2.

The cases ``site_left`` and ``site_right`` are NAND3 with the finger orders
A, B, C and C, B, A given, the mirror of each other. The contact column of Z
in the NMOS row lies 0.065 um left of its site centre in the first and
0.065 um right of one in the second, and the ctest entries ``site_side.*``
measure that side in the GDS with KLayout. Both pass the kit's DRC in
``make cases-signoff``, so a column on either side of a site centre is
drawn clean next to the Via1 landings and Metal2 tracks there.

6 Cost of the model
===================

6.1 Integer model
-----------------

The three threshold gates first landed with their finger orders given,
because the model's own ordering was out of budget. On the model of commit
aceb53d, with the orders removed, hvth12_x1 was unsat at 15 sites after 111
million units and 16 sites wide after 223 million in all. Every solve of a
CI run together must stay under 800 million units, so each change to the
model below was tried alone on that model and kept only where it paid.
Each figure is the rlimit use of one solve of the gate in a scratch build,
with the gate's order given unless the row says otherwise, on a shared
8-core machine. Wall times vary with the load there and are given only
where the units alone would mislead.

.. list-table:: Changes to the model tried on the three gates
   :header-rows: 1
   :widths: 24 16 16 16 28

   * - Change
     - hvth12_x1 (million units)
     - hvth22_x1 (million units)
     - hvthxor_x1 (million units)
     - Result
   * - none (commit aceb53d)
     - 2.34
     - 14.0
     - 195.5
     - the reference
   * - bridge shapes only for nets named in ``routing.metal2``
     - 1.36
     - 9.30
     - unchanged, every net named
     - kept
   * - symmetry rules off (``--no-symmetry``), free order from 16 sites
     - 174.3, against 120.8 with them (commit 7891e42)
     - not run
     - not run
     - rules kept
   * - symmetry rules off, free order with Z in one diffusion from the
       lower bound
     - 546.4, against 124.8 with them, 17 sites both ways (commit fa8dd3e)
     - not run
     - not run
     - rules kept
   * - track bound in the placement
     - not built
     - not built
     - not built
     - dropped, see below
   * - discrete grid: tracks as their y, landings and vias on site
       centres, one width variable, simplex solver
     - 10.1
     - not run
     - not run
     - dropped
   * - the same grid in difference logic (Floyd-Warshall solver)
     - 0.82, but 8.3 s against 4.8 s
     - 0.88 (12.5 s against 30.7 s)
     - undecided about 3 minutes into the full check, then stopped
     - dropped
   * - refusals from failed routing checks, free order at 16 and 15
       sites
     - 21 rounds and 82.8 million at 16 sites, undecided, then stopped
     - 48 rounds and 121.3 million at 15 sites, undecided, then stopped
     - not run
     - dropped
   * - the same with each refusal shrunk by two more checks, with the
       first row
     - 18 rounds and 68.6 million at 16 sites, undecided, then stopped
     - not run
     - not run
     - dropped
   * - gate contact centred on its trunk's track, with the first row
     - not run
     - 9.83, against 9.30, and the layout was then refused for a bridge
       over a pin landing
     - not run
     - dropped
   * - z3 with ``smt.relevancy=0``
     - placement check at 15 sites, free order: 53.9, against 6.3
     - 7.23
     - not run
     - dropped
   * - z3 with ``smt.phase_selection=0``
     - placement check at 15 sites, free order: 63.4, against 6.3
     - 9.58
     - not run
     - dropped
   * - z3 with ``smt.arith.solver=2``
     - not run
     - undecided at 100 million
     - not run
     - dropped
   * - pin landings as a constraint (section 3.3), with the first row
     - 1.18
     - 7.65
     - 260.6
     - kept, because a free solve of hvth12_x1 from 17 sites on commit
       aceb53d ended in the refusal after the solve (169 million units)
   * - ``routing.metal2`` of hvthxor_x1 narrowed to the seven nets whose
       bridges the layout of commit aceb53d used, with the two rows above
     - unchanged
     - unchanged
     - 71.9
     - kept
   * - free order from 16, 18 and 32 sites, with the kept rows
     - 120.8, 16 sites
     - 307.1, 18 sites
     - undecided at 400 million
     - kept for hvth12_x1 only, then replaced by the next row
   * - free order with Z held to one diffusion in each row, from 16
       sites and from the lower bound
     - 97.7 from 16 sites, 124.8 from 15 sites (15 and 16 unsat, 17
       sites)
     - not run
     - not run
     - kept for hvth12_x1, from its lower bound

The rows of commit 7891e42 are runs of that commit's synthesiser, and the
last row is a run of the synthesiser of commit fa8dd3e on the layout
source of this change. The others are runs of scratch builds that added
the one change to commit aceb53d. A row's figure for a free order is the
whole solve from the stated width.

The track bound was not built. A net whose pieces lie on both sides of a
column needs its own Metal1 track across that column, and the row has
nine signal tracks, but hvth12_x1 has 7 signal nets and hvth22_x1 8, so
the bound can refuse none of their placements. It could refuse some of
hvthxor_x1's 11 nets, whose free solve does not decide within 400 million
units either way. The discrete grid made the simplex model larger, and in
difference logic it used fewer units for the same or more time, so its
units are not comparable with the other rows. Each refusal held 11 to 35
placement literals of the unsat core, so it refused few placements, and
each round's placement check cost 1 to 16 million units. The solver parameters moved the cost of one
gate and raised the placement check of the free order ten times.

The free order alone made hvth12_x1 16 sites wide, one site narrower than
its given order, but both of those layouts put Z in two PMOS diffusions,
at the ends of its output stage. In the scratch run that the plan quotes
(ONSET architecture, section 7), the given layout slept at 0.828 of its
awake current against the limit of 0.8, and the junction under Z's PMOS
drains was thought to carry 0.57 pA of about 0.9 pA. That run took
klayout-pex netlists without ``pre_layout=0``. The sleep-leakage bench
later found the junctions under 2% of the current and the ratio at 0.736
(``doc/benches.rst`` section 3). hvth12_x1 is
therefore ordered by the model from its lower bound with Z held to one
diffusion (``routing.one_diffusion``). 15 and 16 sites are unsat, so its
17 sites are the least for its layout source, shown in every CI run. That
is the width of its given order, with Z's drain shared. hvth22_x1 and
hvthxor_x1 kept their given orders on the integer model.

6.2 Boolean model
-----------------

On the integer model the units went into disjunctions over pairs of
integer coordinates, the order of two fingers and the spacing of two
Metal1 shapes. The model of section 3 decides those choices in Booleans,
and each step was measured alone on the gates before the next was added.
Each figure below is the rlimit use of one whole solve in million units,
on one core, with the default seed. A free order is searched from the
lower bound, so the figure includes every unsat check below the width
found.

.. list-table:: Units per solve of the three gates
   :header-rows: 1
   :widths: 28 16 18 18 20

   * - Model
     - hvth12_x1, free order
     - hvth22_x1
     - hvthxor_x1, order given
     - Result
   * - integer model, commit cdd2218 (CI run of d18bc85)
     - 124.8, 17 sites
     - 7.6, order and 18 sites given
     - 71.9, 32 sites given
     - the reference
   * - slots, flips and neighbours in Booleans, routing still integer
       (a scratch build between cdd2218 and 3ae0ba6)
     - 57.6, 17 sites
     - free: 12 sites unsat after 46.4, then 115.3 for the sat check at
       13 sites (stopped there)
     - 64.2, 32 sites given
     - kept
   * - the same with track ladders and Boolean y relations in the
       routing (commit 3ae0ba6)
     - 18.4, 17 sites
     - free: 81.8, 13 sites
     - 12.8, 32 sites given
     - kept
   * - the same with every contacted end exactly Cnt.c past its contact
       and every contact beside a step exactly Gat.d + Cnt.c from its gate
       (commit 1c7c187)
     - 22.5, 17 sites
     - free: 52.2, 13 sites
     - 38.4, 25 sites from the lower bound of 21
     - kept, because it draws the least diffusion and exact spacings
   * - stage partitions left out (``--no-partitions``, commit 1c7c187)
     - 26.6, 17 sites
     - free: 155.5, 13 sites
     - not run, the order is given
     - partitions kept
   * - bounds on each finger's gate from its slot (scratch build of
       commit 1c7c187)
     - 17.7, 17 sites
     - free: 61.6, 13 sites
     - not run
     - dropped, because it raised hvth22_x1 by a fifth
   * - free order of hvthxor_x1 (commit 1c7c187)
     - not run
     - not run
     - placement check at 21 sites sat after 42.3, full check at 21
       sites undecided at 800
     - the order stays given

The partitions lost no width on any test case or gate (``partitions.*``
entries and the rows above). The exact contact positions raised the units
of hvth12_x1 and hvthxor_x1 over the row before them, but they are what
section 3.2 states and what the fault ``poly_contact_dropped`` relies on.
hvthxor_x1's given order was searched from 32 sites until then, and from
its lower bound it reaches 25 sites, against 32 on the integer model.

The structures of the cells still to come were measured the same way. The
placement check of the integer model is from the runs filed with this
change on commit cdd2218. The others are runs of commit 1c7c187 with
budgets of 800 million units.

.. list-table:: Units of the structures of the cells to come
   :header-rows: 1
   :widths: 18 10 22 18 16 16

   * - Structure
     - Lower bound
     - Placement check at the lower bound, integer model
     - The same, Boolean model
     - The same, without partitions
     - Full check at the lower bound
   * - register rail (``reg_rail``)
     - 18 sites
     - sat after 661
     - sat after 12.6
     - sat after 86.3
     - unsat after 221.7
   * - register bit (``reg_bit``)
     - 34 sites
     - undecided at 800
     - undecided at 800
     - not run
     - not reached
   * - TH44 (``th44_case``)
     - 19 sites
     - sat after 782
     - sat after 36.2
     - not run
     - unsat after 176.7
   * - TH23 (``th23_case``)
     - 25 sites
     - undecided at 800
     - sat after 307.5
     - not run
     - undecided at 800 in all

On the register rail and TH44 the placement is no longer where the units
go. The full check at the lower bound, which holds the routing, costs each
of them more than its whole budget of 40 million units. On the register
bit and TH23 the placement check itself still does not fit: TH23's is sat
only after 307.5 million units, and the register bit's is undecided at 800
million, so tighter lower bounds, implied constraints or a pure SAT
encoding of the width are still needed there. All four structures stay
listed misses (``solve.CASE`` in ``tests/misses``), each with a pending
row.

6.3 Register bit
----------------

The register bit holds two rails, each a TH12 gate whose second input is
its own output, sharing S and R. Its layout source (hvreg_null_x1) draws
each series pull-up wider than one finger as parallel stacks, whose inner
nodes stay uncontacted and need no Metal1. One rail routes, but no order
of two rails that was tried routes, because the model gives each net one
Metal1 trunk and at most one Metal2 bridge. The runs below were made on
one core with the default seed and budgets of 800 million units, on
commit d015612 and on two scratch copies of it that are not committed: one
pairs the k-th NMOS and PMOS finger of a gate within one stage rather than
within the cell, and one also leaves the flips of a given order to the
model. "Unsat at every width" means an unsat core without the width
literal, which ends the search.

.. list-table:: Register structures with their order given
   :header-rows: 1
   :widths: 34 26 16 24

   * - Structure
     - Order
     - Synthesiser
     - Result
   * - one rail of parallel stacks (``reg_one_rail``)
     - X stage left of the Q stage
     - d015612
     - 22 sites, lower bound 21, 15.9 million units
   * - the same
     - Q stage left of the X stage
     - d015612
     - 25 sites, 63.7 million units
   * - two rails, each pull-up folded into fingers with strapped inner
       nodes
     - rail 1 turned round
     - d015612
     - unsat at every width at 47 sites (hvreg_null_x1) and 43 sites
       (hvreg_data_x1)
   * - two rails of parallel stacks (``reg_two_rails``)
     - rail 1 turned round
     - d015612
     - unsat at every width at 43 sites
   * - the same
     - both Q stages in the middle
     - d015612
     - unsat at every width at 46 sites
   * - the same
     - rail 1 turned round, or both Q stages in the middle
     - pairing in a stage
     - unsat at every width at 44, 45 and 47 sites
   * - the same, Q pull-up of two stacks at 2.0 um
     - rail 1 turned round
     - pairing in a stage
     - unsat at every width at 35 sites after 7.6 million units; with
       M1.b left out, 33 sites after 16.3 million; with pin.access, M2.b
       or M2.d left out, still unsat
   * - the same without R
     - rail 1 turned round
     - pairing in a stage
     - 27 sites, 50.6 million units
   * - the same with S and R apart for each rail (eight pins)
     - rail 1 turned round
     - pairing in a stage
     - unsat at 43 and 44 sites with the width in the core (87.1 million
       at 44), stopped there
   * - one rail whose sleep and reset are joined by its own NOR, with an
       output inverter
     - NOR right of the rail
     - pairing in a stage
     - 18 sites, 31.7 million units
   * - two such rails, with one NOR or one NOR each
     - six orders
     - pairing in a stage, and free flips
     - unsat at every width in every order

The free order of the bit of parallel stacks was also started. Its
placement check at the lower bound was still running after about 20
minutes of one core and was stopped, so its units were not recorded.

The runs point at Metal1. Leaving M1.b out makes the two-stack case sat,
and leaving out the pin access or the Metal2 rules does not. With one
trunk and one bridge per net, the nine Metal1 tracks of the row do not
hold the nets that two rails share together with the nets of each rail,
so a net needs more trunks or bridges, or the shared gates another layer,
before the register bits can be drawn. They are not drawn. They are rows of
``signoff/pending``, and ``reg_two_rails`` is a listed miss.

7 Not built yet
===============

No net takes a Metal2 bridge or a contact towards the other row unless the
layout source names it. A net has at most two trunks. hvthxor_x1 keeps the
order of its layout source, so its wiring is not bisected, and hvth22_x1
takes more units than its goal. The structures of the register bits and of
TH23 and TH44 do not solve within their budgets, and no order of the
register bits routes (section 6.3). These are rows of
``signoff/pending``. Only hvth12_x1 holds Z to one diffusion. The other
gates meet the sleep-leakage ratio without it (``doc/benches.rst``
section 3).
