.. ----------------------------------------------------------------------------
.. block.rst   Datasheet of the routed block onset_core
.. ----------------------------------------------------------------------------

======================
ONSET block onset_core
======================

1 Design
========

``onset_core`` is the placed and routed block that signoff's ``routed``
check judges in every CI run. For now it holds several instances of
every row cell with logic, with ``hvtap`` as tap and end cell and
``hvfill_1`` and ``hvfill_2`` in every gap. The rings and the delay chain
join it in later issues, so it has no function of its own yet. Its only
purpose is to show that every row cell places, routes and passes the kit's
DRC and LVS in a real block.

The structural Verilog is written by ``block/gen_core.py`` and never by
hand. By default it holds 16 ``hvinv_x1``, 8 each of ``hvth12_x1``,
``hvth22_x1`` and ``hvthxor_x1``, and 2 ``hvtie``. The gates are mixed
evenly in one order, and each data input takes the least loaded signal
made so far, oldest first, so every top-level input and every gate output
is loaded before any signal gets a second load. The high outputs of the
ties drive data inputs, S inputs take the sleep ports in turn, and the
second S input of every four takes a tie-low output instead. Gate outputs
still unloaded at the end become output ports, and the last gate outputs
join them up to the number of output ports asked for. The generator reads
the pins of each master from its LEF and stops when they differ from the
pins that it connects. Each count is an argument (``--inverters``,
``--th12``, ``--th22``, ``--thxor``, ``--ties``, ``--inputs``, ``--sleeps``,
``--outputs``), which ``make block BLOCK_COUNTS="..."`` passes on.

2 Ports
=======

The block has the ports below with the default counts. VDD and VSS are not
in the Verilog, because the flow connects every cell's supply pins to them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Use
   * - ``in_0`` to ``in_7``
     - input
     - Metal2 or Metal3 at the die edge
     - data inputs of the first gates
   * - ``sleep_0``, ``sleep_1``
     - input
     - Metal2 or Metal3 at the die edge
     - S of three quarters of the threshold gates
   * - ``out_0`` to ``out_3``
     - output
     - Metal2 or Metal3 at the die edge
     - outputs of the last four gates
   * - ``VDD``, ``VSS``
     - supply
     - Metal4 stripes
     - supply of every row

3 Flow
======

``make block`` runs the generator, the OpenROAD flow ``block/flow.tcl``
(``openroad -exit -no_init``), the stream ``block/stream.py`` and the two
flow checks of section 5, and prints the elapsed time of each. The
generator's tests run with the other block tests in ``make test``.
``make check`` runs the block before ``signoff``. The ``block`` target
depends on the cells, the site LEF and the characterisation, so
``make -o cells -o site -o char block BLOCK_DIR=...`` runs the block steps
alone on an earlier build. The flow works in ``build/block`` and takes the
steps below.

.. list-table::
   :header-rows: 1

   * - Step
     - What is done
   * - Read
     - the kit's technology LEF, ``tech/onset_site.lef``, every LEF in
       ``build/lef``, the typical Liberty and the generated Verilog
   * - Floorplan
     - rows on site ``onset_hv``, with a margin of 4.8 um in x and 5.04 um
       in y so that the rows stay on the cells' tracks and their ends keep
       0.96 um or more from the die's edge, then ``build/tech/tracks.tcl``,
       then ``tapcell -distance 18`` with ``hvtap`` as tap and end cell
   * - Power grid
     - Metal1 rails of 0.48 um on the cells' rails, and Metal4 stripes of
       1.2 um at a pitch of 14.4 um that are the block's VDD and VSS pins,
       with via stacks down to the rails
   * - Placement
     - a first global placement without the pins, pin placement on Metal2
       and Metal3, global placement at a density 0.1 above the
       utilisation, detailed placement and ``check_placement``
   * - Fill
     - ``filler_placement`` with ``hvfill_2`` and ``hvfill_1``, after which
       the flow fails unless the cells cover the whole core
   * - Antenna models
     - the flow fails when an input of a master in use has no
       ``ANTENNAGATEAREA`` under ``OXIDE1``, because ``check_antennas``
       passes every wire to such a gate
   * - Routing
     - global and detailed routing on Metal1 to Metal5; detailed routing
       runs its passes until no violation is left, and the flow fails if
       any remains
   * - Antennas
     - ``check_antennas``, and the flow fails on a violating net
   * - Results
     - ``onset_core.odb``, ``onset_core.def`` and ``onset_core_routed.v``
       (with taps and fills), written as ``.part`` files and renamed only
       once the routing and antenna checks have passed, and the count of
       each master

The utilisation counts the taps and end cells as well as the logic. The
flow takes the number of rows from the aspect ratio and then sizes the
rows for the logic, two end cells and one tap per 36 um. Two runs with the
same inputs, one of them on one thread and one on two, wrote the same DEF.
The settings can be changed through the environment variables below.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
   * - ``BLOCK_UTILISATION``
     - 0.6
   * - ``BLOCK_ASPECT`` (height over width)
     - 1.0
   * - ``BLOCK_THREADS``
     - 2
   * - ``BLOCK_FILLS``
     - ``hvfill_2 hvfill_1``
   * - ``BLOCK_RUN``, ``BLOCK_VERILOG``, ``BLOCK_CELL_LEF``,
       ``BLOCK_SITE_LEF``, ``BLOCK_TECH_LEF``, ``BLOCK_LIBERTY``,
       ``BLOCK_TRACKS``
     - the paths that the read step uses

4 Results
=========

Every figure of this section and of sections 5 and 6 comes from the
``.ci/run`` of commit df5b0cf on a fresh clone, under ``taskset -c 0,1``
and with an empty HOME, with the default counts and settings.

The size of the block is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 59.04 um by 55.44 um
   * - Core
     - 49.44 um by 45.36 um
   * - Rows
     - 9 rows of 103 sites, flipped in turn
   * - Utilisation with taps and end cells
     - 59.5%
   * - Utilisation of the logic cells alone
     - 53.3%
   * - Nets
     - 54, of which 14 reach ports

The block places the instances below, 267 in all.

.. list-table::
   :header-rows: 1

   * - Master
     - Instances
   * - ``hvinv_x1``
     - 16
   * - ``hvth12_x1``
     - 8
   * - ``hvth22_x1``
     - 8
   * - ``hvthxor_x1``
     - 8
   * - ``hvtie``
     - 2
   * - ``hvtap``
     - 29 (18 end cells, 11 taps)
   * - ``hvfill_2``
     - 179
   * - ``hvfill_1``
     - 17

The routing result is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Violations after detailed-route pass 1
     - 0, so no further pass ran
   * - Wire length
     - 1,166 um (Metal1 38 um, Metal2 656 um, Metal3 471 um)
   * - Vias
     - 244 (150 Via1, 94 Via2)
   * - ``check_antennas``
     - 0 violating nets and 0 violating pins

signoff's ``routed`` check passed all ten of its items on this block in
the ``signoff run`` of the same CI run. Every row cell is used as now
drawn, its LVS matched 260 devices, and the kit's KLayout DRC found no
violation.

5 Flow checks
=============

``block/check_rows.py`` reads the DEF, the cells' LEF and the row
template. Tap spacings are taken between tap origins, and the pattern
that it holds is the one of *ONSET row template*, section 7. The end gap
runs from a row's end to its nearest cell that is neither a tap nor a
fill, and the row-end space from a row's end to the die's edge or to the
next row end on its line. The distance from an active to its tie (LU.a
and LU.b) is a rule of the kit's deck, which ``signoff`` runs on the
routed block's GDS, so the script does not measure it. The figures of the
CI run are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Taps of an inner row, largest spacing
     - 35.52 um
     - 36 um
   * - Taps of the first and last row, largest spacing
     - 17.28 um
     - 18 um
   * - Taps of neighbouring inner rows, offset
     - 17.76 um
     - 18 um within one site (0.48 um)
   * - End gap, least
     - 0.96 um (ROW_1)
     - at least 0.96 um
   * - Row-end space, least
     - 4.80 um
     - at least 0.96 um
   * - Rows with every site under exactly one instance
     - 9 of 9
     - every row

``block/access_points.py`` counts, for each master and pin, the valid
Via1 access points that OpenROAD's pin access keeps on the project's
tracks: points on Metal1 with a via up to Metal2, where points closer than
a Via1 cut (V1.a, 0.19 um) in both x and y count once. drt stops
collecting once it has enough points spread apart, so each figure is a
lower bound of what the pin offers. It runs once on a design of its own
that places every master in each of the four orientations, and once on
the routed block, and both gave the counts below, the same in every
orientation. The limit is 2, which Z of ``hvth22_x1`` meets exactly, and
no pin is a listed miss.

.. list-table::
   :header-rows: 1

   * - Master
     - Distinct Via1 access points per pin
   * - ``hvinv_x1``
     - A 5, Z 3
   * - ``hvth12_x1``
     - A 5, B 4, S 9, Z 4
   * - ``hvth22_x1``
     - A 3, B 6, S 4, Z 2
   * - ``hvthxor_x1``
     - A 5, B 7, C 4, D 6, S 3, Z 6
   * - ``hvtie``
     - H 5, L 3

``hvtap``, ``hvfill_1`` and ``hvfill_2`` have no signal pin.

6 Flow time
===========

The times below were printed by the same run, on 2 cores with
``BLOCK_THREADS`` at 2.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Generator
     - 0 s
   * - Read, floorplan, power grid, placement, fill and antenna models
     - 0.1 s
   * - Global route
     - 0.1 s
   * - Detailed route
     - 3.6 s
   * - Whole flow (``openroad``)
     - 4 s
   * - Stream of the GDS
     - 0 s
   * - Ties, taps and row ends
     - 2 s
   * - Via1 access points in the block
     - 0 s
   * - Via1 access points of every cell
     - 8 s
   * - Block tests in ``make test``
     - 37 s
   * - signoff's ``routed`` check, in parallel with the other checks
     - 45 s

7 Labels of the streamed GDS
============================

``block/stream.py`` reads the DEF with the kit's technology LEF, the site
LEF and the cells' LEF, under the kit's layer map in
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech``. Each placed master comes
from its own GDS in ``build/gds``, never from its LEF, and the script fails
when a master is missing or empty. The streamed GDS keeps the block's own
port labels, on Metal2 and Metal3 for the signal ports and on the Metal4
stripes for VDD and VSS, beside the pin shapes on the same metal. The
cells' own pin labels are removed, while their pin shapes and every drawn
layer stay.

The kit's KLayout LVS (``run_lvs.py``) names the block's nets after the
labels of the cells below, so its ports no longer match when those labels
stay. This was seen in a scratch run on the default block, built from the
working tree based on commit 6c2668c, against a netlist that OpenROAD's
``write_cdl`` wrote from its ODB with the cells' CDL, and again by the
design review on its 80% block. The GDS without the cells' labels
matched, and a copy streamed with them failed,
with nets such as ``A|B|in_1`` among the extracted ports. signoff's own
LVS of the ``routed`` check matched both, because it names the ports
itself.

8 Denser blocks
===============

A reader who had no part in the flow ran it at commit 8b4e771 with the
settings below, in scratch folders outside CI. The placement and routing
steps of the flow are unchanged since then, but the cells are not. At that
commit ``hvth22_x1`` was 18 sites wide and ``hvthxor_x1`` 32, against 13
and 25 now. signoff's ``routed`` check was run on three of the blocks
through a copy of the configuration under another name.

.. list-table::
   :header-rows: 1

   * - Block
     - Utilisation
     - Rows
     - Violations per pass
     - Wire length
     - ``routed``
   * - default counts
     - 69.2%
     - 9 of 104 sites
     - 2, 0
     - 1,271 um
     - not run
   * - default counts
     - 79.5%
     - 8 of 101 sites
     - 0
     - 1,366 um
     - passed, 260 devices
   * - default counts
     - 84.5%
     - 8 of 95 sites
     - 2, 0
     - 1,386 um
     - passed
   * - 64 ``hvinv_x1``, 32 of each threshold gate, 4 ``hvtie``
     - 79.8%
     - 17 of 184 sites
     - 30, 4, 1, 0
     - 6,616 um
     - passed, 1,032 devices

``check_antennas`` found no violation in any of them, and the 80% block
passed both flow checks. At
89.2% use, and at 78.9% with an aspect of 6 (21 rows of 42 sites),
detailed placement failed for 6 instances and the flow stopped. The range
that has routed is therefore up to 84.5% at an aspect of 1.
