..
   ======================================================================
   layout_check.rst       Datasheet of the layout check
   ======================================================================

====================
areprim layout check
====================

1 Layout check
==============

1.1 Design
----------

The layout check reads each GDS of the build and holds its top cell to a table
written apart from the generators (``areprim/checks/layout_expected.toml``).
The table names the guard rings each cell must have and each spiral's turns,
track width, track space, inner diameter and keep-out. The check learns what a
cell holds from its shapes alone. It uses klayout.db, the kit's layer and rule
tables through ``areprim.tech`` and geometry code of its own, and it never
imports a primitive's record, plan or drawing code. A generator that stops
drawing a ring therefore can't remove the ring from what the check expects,
because the row stays as it was written.

The check is run on the whole build with ``make layoutcheck``, which calls the
command below. Folders are searched for ``*.gds``, and single files may be
given too.

::

   python -m areprim.checks.layout --table areprim/checks/layout_expected.toml build/gds

1.2 Table
---------

Each cell has a table ``[cell.NAME]`` with the two lists ``rings`` and
``spirals``. A cell without rings or spirals must say so with an empty list,
because a missing key is refused. A ring entry holds the keys below.

==========  ===============================================================
Key         Meaning
==========  ===============================================================
kind        ``ptap`` for a p+ ring, ``nwell`` for an n+ ring in NWell
encloses    Gate kinds the ring holds, from ``mos``, ``nmos`` and ``pmos``
gates       Optional count of those gates inside the ring
==========  ===============================================================

Without ``gates``, the ring must hold every gate of the named kinds in the
cell. With ``gates``, it must hold exactly that many, so that a composed cell
can name one ring for each primitive. An empty ``encloses`` asks for a closed
ring whatever it holds. A spiral entry holds the keys below, all lengths in um.

==================  ========================================================
Key                 Meaning
==================  ========================================================
turns               Number of TopMetal2 turns inside the IND marker
w                   Track width
s                   Track space
d                   Optional inner diameter, flat to flat
keepout             Clear margin around the outer turn
tolerance           Allowed difference of w, s and d (default 0)
keepout_tolerance   Allowed difference of the keep-out (default tolerance)
==================  ========================================================

Spirals are matched to their entries in the order of their markers' centres,
from left to right and then from bottom to top.

1.3 Guard rings
---------------

A ptap ring is found as a closed frame of Activ under pSD outside NWell, and an
nwell ring as a closed frame of Activ without pSD inside NWell. A gate is
GatPoly over Activ. An NMOS gate lies outside NWell and a PMOS gate wholly
inside it. Each entry is met by the smallest unused frame that holds its gates.
The frame's layers (Activ, pSD and Metal1 for ptap, Activ, NWell and Metal1 for
nwell) must each close around the frame's opening. They are judged within
0.5 um of the Activ frame, so the cell's own wiring further in can't close an
open ring. Every side must carry contacts that lie on the frame under Metal1.
A closed frame that no entry claims is reported as an unlisted ring.

1.4 Spirals
-----------

Each IND marker is taken as one spiral. The measurement is the project's own
and does not use ``spiral_deck.measure_cell``, which reads one spiral a cell.
Its two ports are the IND pins across the marker's outline. Each lead is
allowed in a strip as wide as its pin, from the pin to the marker's centre. The
turns are counted as TopMetal2 polygons inside the marker, as the kit's deck
counts them. The outer octagon is the convex hull of that metal outside the
lead strips.

Widths, spaces and the inner diameter are measured on TopMetal2 inside the
outer octagon. Every edge is paired with the nearest edge that faces it in the
opposite direction over a common stretch. A partner across the track gives a
width where the stretch is at least as long as the width. A partner across
free space gives a space, or the inner diameter where the spiral's centre lies
between the two. The least and the greatest of each must lie within the row's
tolerance.

The keep-out must be drawn and clear. The marker's distance from the outer
octagon, side by side, must match the row, and the IND marker and the fill
blocks of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 must cover
the keep-out. No shape may lie in it on any layer but the substrate, the IND
layers, the fill blocks and the leads, whose strips must be filled by
TopMetal1 or TopMetal2 across the keep-out. The nearest intruding shape is
named with its distance from the outer turn.

Each 45 degree step of a turn is rounded up to the 5 nm grid, which adds at
most 3.5 nm to a diagonal width or space, so ``spiral_test`` has a tolerance of
4 nm, which still sees one grid step. The marker is placed from the orthogonal
sides, while the steps out to the outer turn add up on its diagonal sides, so
the keep-out is given 35 nm.

1.5 Results
-----------

The check prints one line per cell and item with PASS or FAIL and its reason,
and a last line with the number of items and failures. It exits with 0 only
when every item passed. A missing or garbled table or GDS, a GDS with more than
one top cell, a cell without a row, a row without a GDS in a given folder and a
check that stops on an error are each a failure. The build gave the lines below
(``make layoutcheck``, 2026-12-23).

::

   mirror_test ring 1 (ptap around every nmos gate): PASS, holds 10 gates, closed in Activ, pSD and Metal1, 270 contacts on all four sides
   mirror_test spirals: PASS, none listed and none drawn
   spiral_test rings: PASS, none listed and none drawn
   spiral_test spiral 1: PASS, 5 turns, w 9.000 to 9.001, s 2.500 to 2.503, d 199.998 to 200.000, keep-out 28.981 to 29.000, clear but for leads LA and LB
   layout check: 4 items, 0 failed

1.6 Limits
----------

Only MOS gates can be named as a ring's contents, and resistors or capacitors
are covered by an empty ``encloses``. A ring's sides are taken from the
bounding box of its opening. A port must sit on an orthogonal edge of the
marker. Metal on a lead layer that lies within a lead's strip is taken as part
of the lead. A TopMetal2 shape inside the marker counts as one more turn and
widens the outer octagon. Shapes under the turns and in the hollow centre are
not checked.
