.. ----------------------------------------------------------------------------
.. row_template.rst   Thick-oxide row template of ONSET
.. ----------------------------------------------------------------------------

============================
ONSET row template
============================

1 Design
========

Every row cell of ONSET sits on one thick-oxide site, ``onset_hv``, and every
device is an ``sg13_hv_nmos`` (L 0.45 um) or ``sg13_hv_pmos`` (L 0.40 um)
under ThickGateOx. The numbers of the template are stated once, in
``tech/row.toml``. The synthesiser, the site LEF and the OpenROAD track script
read them from there, and the rule values they are checked against are read
from the kit's DRC deck at run time (``sg13g2_tech_default.json``, and the
DigiBnd values stated in the rule descriptions of ``sg13g2_maximal.drc``).

NMOS devices sit in the lower half of the row, above the VSS rail, and PMOS
devices in the upper half, below the VDD rail. Rows are flipped in turn, so
two rows share each rail and each well.

2 Numbers of the template
=========================

The table below gives each number of ``tech/row.toml`` and the rule it
follows.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Row height
     - 12 tracks of 0.42 um, 5.04 um
     - Metal1 pitch of the kit's technology LEF; section 4 gives the stack
   * - Site
     - ``onset_hv``, 0.48 um by 5.04 um, symmetry X Y
     - Metal2 pitch of the kit's technology LEF
   * - VSS rail
     - Metal1, 0.48 um wide, centred on y = 0
     - half of each rail belongs to each of two flipped rows
   * - VDD rail
     - Metal1, 0.48 um wide, centred on y = 5.04 um
     -
   * - Metal1 tracks
     - y = 0.42 k um, signal tracks k = 2 to 10
     - a wire on k = 1 or 11 lies 0.10 um from a rail, under M1.b (0.18 um)
   * - Metal2 tracks
     - x = 0.24 + 0.48 i um, the centre of each site
     -
   * - Tracks of a block
     - Metal1, Metal3 and Metal5 on the Metal1 tracks, Metal2 and Metal4 on
       the Metal2 tracks (``tech/tracks.tcl``)
     - pitches and directions of the kit's technology LEF; the kit's own
       track script puts Metal2 at x = 0.48 i, off the cells' landings
   * - Pin access
     - each signal pin holds a landing of 0.21 um by 0.43 um centred on a
       crossing of a Metal1 and a Metal2 track
     - a Via1 of V1.a (0.19 um) with V1.c (0.01 um) on the sides and V1.c1
       (0.05 um) at the ends, stretched to M1.d (0.09 um²)
   * - NWell edge
     - y = 2.17 um, NWell up to 5.28 um
     - NW.c1.dig and NW.d1.dig (0.31 um) inside DigiBnd
   * - pSD edge
     - y = 2.17 um, pSD up to the top edge 5.04 um in logic cells
     - pSD.i1 and pSD.j1 (0.40 um) from every gate
   * - ThickGateOx
     - the cell's width, y from -0.24 um to 5.28 um
     - TGO.c (0.34 um) beyond the gates at the channel ends
   * - Diffusion contacts
     - at most 2 contacts in one column, at the rail end of the diffusion;
       a column of a net that the layout source names in ``routing.inner``
       may hold one contact at the end towards the other row instead
     - leaves the inner part of a wide diffusion free for Metal1 trunks of
       other nets (``doc/synthesiser.rst`` section 3.3)
   * - DigiBnd (16/0)
     - the cell box
     - applies the kit's digital values under ThickGateOx
   * - Taps
     - row cells are tapless; ``hvtap`` at most 36 um apart and at both
       ends of every row, and the taps of neighbouring rows offset by
       18 um
     - LU.a and LU.b (20 um from any active to its tie)

3 Edges of the cell
===================

Every rule that acts across a cell edge is met by keeping half of it on each
side, or all of it inside the cell where the neighbour may have nothing.
The margins below are what the synthesiser enforces.

.. list-table::
   :header-rows: 1

   * - Edge
     - Margin
     - Reason
   * - Channel ends, bottom
     - 0.27 um
     - Gat.c end cap (0.18 um) plus half of Gat.b (0.09 um)
   * - Channel ends, top
     - 0.40 um
     - pSD stops at the top edge, where a flipped tap's N+ tie may sit,
       so pSD.i1 must hold inside the cell
   * - N+ diffusion, sides
     - 0.105 um
     - half of Act.b (0.21 um); a tap's pSD keeps 0.155 um from its own
       sides, which leaves more than pSD.d (0.18 um)
   * - P+ diffusion, sides
     - 0.18 um
     - pSD.c, because a tap has no pSD in the PMOS band
   * - Metal1, sides
     - 0.09 um
     - half of M1.b
   * - Tap ties, sides
     - 0.27 um
     - TGO.a, because a tap ends a row and ThickGateOx ends with it
   * - Tap pSD, sides
     - 0.155 um
     - half of pSD.b, so that mirrored taps leave no sliver or notch
   * - Tap pSD, bottom
     - 0.24 um
     - half the rail width, and more than half of pSD.b
   * - Tap pSD, top
     - none
     - a strip pSD.a (0.31 um) tall over the full width, like the pSD
       of every other cell at that edge

4 Vertical stack
================

The channel of an NMOS device starts 0.27 um above the bottom edge, and the
channel of a PMOS device ends 0.40 um below the top edge. Both gates keep
pSD.j1 and pSD.i1 (0.40 um) from the pSD edge, so the N to P active gap is at
least 0.80 um. This gap is larger than the 0.62 um that NW.c1.dig and
NW.d1.dig alone would ask, and it holds a poly contact with Cnt.e (0.14 um)
on both sides (0.44 um).

For 12 tracks the room left for Wn + Wp in one finger is

   5.04 - 0.27 - 0.40 - 0.80 = 3.57 um.

With the pSD edge at 2.17 um the NMOS band is 1.50 um (0.27 um to 1.77 um)
and the PMOS band 2.07 um (2.57 um to 4.64 um). The x1 inverter (Wn 1.0 um,
Wp 2.0 um) fits in one finger. The gated pull-up of a threshold gate needs
about 3.3 um per PMOS and will be folded into two fingers.

An 11-track row leaves 4.62 - 0.27 - 0.40 - 0.80 = 3.15 um. It closes for
the cells drawn so far: with the row of ``tests/cases/row11.toml`` (pSD and
NWell edges at 1.67 um) hvinv_x1 came out 3 sites wide and hvtap 2, and
``signoff run --only drc,abutment,lvs,lef`` passed on both (trial run of
this issue). The template stays at 12 tracks, because the threshold gates
need the extra 0.42 um before folding, and an 11-track row has one signal
track fewer.

5 Gate contacts
===============

Gate contacts sit in the gap between the rows, at any x inside their poly
and at one of a few levels in y, each of which keeps Cnt.e (0.14 um) from
every active of the cell: hard against the finger's own diffusion, or
centred on a Metal1 track. A strap in y joins each to its net's trunk, which runs on a
Metal1 track. The table below gives, for the tracks in the gap, the widest
fingers under which a trunk on that track can take a gate contact directly.
Only track 5 is open at every width.

.. list-table::
   :header-rows: 1

   * - Track
     - y
     - Open while
   * - 3
     - 1.26 um
     - every NMOS finger is at most 0.77 um wide
   * - 4
     - 1.68 um
     - every NMOS finger is at most 1.19 um wide
   * - 5
     - 2.10 um
     - always
   * - 6
     - 2.52 um
     - every PMOS finger is at most 1.90 um wide
   * - 7
     - 2.94 um
     - every PMOS finger is at most 1.48 um wide

Because contacts are not bound to tracks, a cell with several gate nets is
not limited to the open tracks. A three-input AND at the x1 inverter widths
comes out at its lower bound of 8 sites (``doc/synthesiser.rst``
section 5).

6 Placement rules
=================

The rules below follow from the template and bind every cell and the block
flow.

* Every cell draws pSD over its whole width along its top edge. Logic and
  fill cells draw it from the pSD edge, and ``hvtap`` draws a strip 0.31 um
  (pSD.a) tall. A cell without it leaves pSD corners touching across the
  VDD rail, which breaks pSD.a and pSD.b.
* Neighbouring rows start and end at the same x, as in a block's core
  area. Where one row ends at the x where the next row starts, their pSD
  meets at one corner across the VDD rail and breaks pSD.a.
* Row ends either abut or keep at least 0.96 um from another row end or
  block. NWell and ThickGateOx stop at a row-end tap's side, and a gap of one
  site breaks NW.b (0.62 um) and TGO.e (0.86 um). A block therefore keeps
  its rows 0.96 um or more inside its die, and ``block/check_rows.py``
  measures each row end against the die's edge and the next row end on its
  line.

7 Taps
=======

``hvtap`` holds an N+ tie to VDD inside NWell and a P+ tie to VSS inside its
own pSD. Each tie is 0.30 um by 0.64 um with two contacts, which meets Act.d
(0.122 um²), and is strapped to its rail on Metal1. The N+ tie keeps
NW.e1.dig (0.24 um) inside NWell, and the P+ tie keeps NW.f1.digibnd
(0.24 um) from it. Above the N+ tie, whose top is at 4.62 um, a pSD strip
runs from 4.73 um to the top edge over the full width, more than pSD.d1
(0.03 um) from the tie. The tap is 2 sites wide.

A row ends with ``hvtap`` on both sides, in either flip, because the ties
keep TGO.a (0.27 um) inside the cell and NWell and ThickGateOx run to the
cell's side edges.

The block flow places the taps with ``tapcell -distance 18``, half of
``taps.max_spacing_um``. The table below gives the pattern that OpenROAD
places, with every pitch rounded down to whole tap widths (0.96 um).
``block/check_rows.py`` holds a placed block to this pattern
(``doc/block.rst``). The distance from any active to its tie (LU.a and
LU.b) is judged by the kit's deck in signoff's drc on the routed block.

.. list-table:: Tap pattern of a block
   :header-rows: 1

   * - Rows
     - Taps
   * - Inner rows
     - at most 36 um apart (35.52 um); the taps of neighbouring inner rows
       lie 18 um apart within one site (17.76 um), which is
       ``taps.row_offset_um``
   * - First and last row of the core
     - at most 18 um apart (17.28 um), with no offset to their neighbours
   * - Every row
     - an end cell at both ends; a tap that would overlap the right end
       cell is moved against it and counts as part of the row's end
