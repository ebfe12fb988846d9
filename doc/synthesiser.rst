.. ----------------------------------------------------------------------------
.. synthesiser.rst   onset-synth, the ONSET cell synthesiser
.. ----------------------------------------------------------------------------

==========================
onset-synth
==========================

1 Design
========

``onset-synth`` draws one cell from its layout source and the row template.
It expands the cell's networks into devices, builds one z3 model that places
the devices and routes the cell, and writes the solution as GDS and LEF
through its own writers. Shapes are merged per layer with Boost.Polygon
before they are written. Rule values are read at run time from
``sg13g2_tech_default.json`` and, for the DigiBnd values NW.c1.dig,
NW.d1.dig and NW.e1.dig, from the rule descriptions of
``sg13g2_maximal.drc``. A missing file or key stops the run.

The model holds every x coordinate of diffusion, gates, contacts and
Metal1 as an integer on the 5 nm grid. The y coordinates follow from the row
template, the device widths and the Metal1 track that the model picks for
each net.

2 Layout source
===============

A layout source is a TOML file with a ``[cell]`` table and, for a logic cell,
one ``[[stage]]`` table for each output.

.. list-table:: Keys of a layout source
   :header-rows: 1

   * - Key
     - Meaning
   * - ``cell.name``
     - cell name
   * - ``cell.kind``
     - ``logic``, or ``tap`` for the well and substrate tap
   * - ``cell.pins``
     - signal pins in port order; VDD and VSS follow them
   * - ``stage.output``
     - net driven by the stage
   * - ``stage.pulldown``, ``stage.pullup``
     - series-parallel networks: ``&`` is series, ``|`` is parallel, and
       the series operand written first sits nearest the supply
   * - ``stage.wn_um``, ``stage.wp_um``
     - width of every NMOS and PMOS device of the stage
   * - ``device``
     - explicit devices (``type``, ``gate``, ``source``, ``drain``,
       ``w_um``) where a network is not series-parallel

NMOS devices have L 0.45 um (Gat.a3) and PMOS devices L 0.40 um (Gat.a4).

3 Model
=======

Each device gets a position in its row and a flip bit. Neighbours of equal
width share a contacted diffusion where the touching terminals are one net,
and otherwise keep Act.b between their diffusions. An NMOS and a PMOS device
with the same gate net may share one poly column, which steps from 0.45 um
to 0.40 um at the pSD edge. Every other column gets its own gate contact on
a Metal1 track between the rows.

Each signal net gets one horizontal Metal1 trunk on a track. Straps over the
diffusion contacts reach the trunk, or the rail for supply nets. A pin net
also gets a landing for a Via1 on a crossing of its trunk's track and a
Metal2 track. Every pair of Metal1 shapes is either M1.b apart, or belongs to
one net and overlaps by a full wire width in x or in y.

The constraints are asserted in named groups. The table below lists them.

.. list-table:: Constraint groups
   :header-rows: 1

   * - Group
     - Holds
   * - ``width``
     - the cell width in sites
   * - ``row.nband``, ``row.pband``
     - each device fits its band of the row (``doc/row_template.rst``)
   * - ``row.side``
     - diffusion margins at the cell sides
   * - ``place.order``, ``place.share``
     - positions, order and shared diffusions
   * - ``Act.b``, ``Act.c``
     - diffusion space and extension beyond the gate
   * - ``Cnt.c``, ``Cnt.d``, ``Cnt.f``
     - contact enclosures and contact to gate space
   * - ``Gat.b``
     - poly columns of the two rows that meet between the rows
   * - ``poly.align``, ``gate.track``
     - shared poly columns and gate contact tracks
   * - ``trunk``, ``pin.access``
     - trunks, straps and pin landings
   * - ``M1.b``, ``M1.side``, ``M1.d``
     - Metal1 spacing, margins and area
   * - ``TGO.a``, ``pSD.b``, ``pSD.k``, ``Act.d``
     - tie placement in a tap cell

The solver first checks the constraints with each group behind an
assumption. An unsat model stops the run and names the groups of the unsat
core. The optimiser then minimises, in order, the number of sites, the total
trunk length, and every model variable in a fixed order, so that the
optimum is unique. A run that reaches its rlimit (20 million units by
default) stops with an error. Seeds are fixed, and each cell prints its
rlimit use beside the limit.

4 Not built yet
===============

Devices are not yet folded into fingers, and no Metal2 is drawn inside a
cell. A pin offers the router a Via1 landing, but a cell that cannot be
routed on Metal1 alone is unsat. Both are rows of ``signoff/pending``.
