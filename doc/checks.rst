..
   ======================================================================
   checks.rst             Datasheet of the project's own checks
   ======================================================================

========================
areprim's own checks
========================

1 Rule script
=============

1.1 Design
----------

The rule script ``areprim.checks.rules`` measures the latch-up rule LU.b and
the wide-metal spacing rules of SG13G2 on a GDS file. It is a standalone
klayout.db program and is run beside the kit's DRC deck, not in its place. It
reads every rule value from the kit's rule table (sg13g2_tech_default.json,
the file that the kit's deck reads) and every layer from the kit's layer
properties, so a change in the kit reaches the script without an edit.

Each file must hold exactly one top cell. The script flattens that cell, merges
each layer and reports every violation with its rule, the top cell's name and
its place as a box in um. A rule whose layers are absent from the file is not
failed, and the report says that it had nothing to measure.

1.2 Rules
---------

The rules and the values that the script reads from the kit are listed below.
A spacing rule applies where at least one of the two lines is wider than the
width and their parallel run is longer than the run. The Mn rules are measured
on Metal2, Metal3, Metal4 and Metal5 in turn and are reported as M2.e to M5.f.

=======  =================  ===========  ===========  ==========  ========================
Rule     Layer              Least space  Width above  Run above   Kit keys
=======  =================  ===========  ===========  ==========  ========================
LU.b     Activ                 20 um                              LU_b
M1.e     Metal1              0.22 um      0.3 um       1 um       M1_e, M1_e_w, M1_e_cr
M1.f     Metal1              0.6 um       10 um        10 um      M1_f, M1_f_w, M1_f_cr
Mn.e     Metal2 to Metal5    0.24 um      0.39 um      1 um       Mn_e, Mn_e_w, Mn_e_cr
Mn.f     Metal2 to Metal5    0.6 um       10 um        10 um      Mn_f, Mn_f_w, Mn_f_cr
TM2.bR   TopMetal2           5 um         5 um         50 um      TM2_bR, TM2_bR_w, TM2_bR_cr
=======  =================  ===========  ===========  ==========  ========================

For LU.b the value is the greatest distance from any part of an N+ area to a
substrate tie.

1.3 Latch-up rule LU.b
----------------------

The p-substrate, the N+ areas and the ties are derived as in the kit's deck.
The p-substrate is the cell's extent less NWell, PWell block and a 1 nm band
inside each DigiSub edge. N+ Activ is Activ without pSD and without nSD block,
and a tie is a polygon of Activ with pSD that holds a contact under Metal1.
Only N+ areas and ties in the p-substrate count, so p+ Activ in NWell or under
PWell block is not a tie. The kit's deck also counts a p+ island with no
contact, which ties nothing, and the script does not.

Every tie is grown by 20 um with a circle, and any part of an N+ area left
outside the grown ties is a violation. The circle is a polygon of 720 sides
drawn round it, whose sides touch it on the axes. The reach is therefore
exactly 20 um along x and y and never less in any direction, and it can exceed
20 um by less than 2 nm between the sides' touching points.

Note that the kit's deck measures LU.b in a weaker form. It grows the ties by
20 um in 0.5 um octagonal steps and flags an N+ polygon only when no part of it
touches the grown ties. A long N+ strip with one end near a tie therefore passes
the kit's deck, while the script reports the part of the strip beyond 20 um.
The octagonal steps also reach beyond 20 um between the axes and the
diagonals, up to 20 um / cos 22.5 degrees (21.65 um). The cases below show both
differences and the uncontacted island, and the kit's deck passes each of
them.

=================  ===============================================  ===========  ======
Case               Drawing                                          Kit's deck   Script
=================  ===============================================  ===========  ======
lu_b_part_past     N+ from 18 um to 20.03 um away from a tie         pass         fail
lu_b_strip         40 um N+ strip starting 1 um from a tie           pass         fail
lu_b_off_axis      N+ corner 21 um from a tie corner at 22.5 deg     pass         fail
lu_b_bare_tie      N+ 13 um from a p+ island with no contact        pass         fail
=================  ===============================================  ===========  ======

1.4 Wide-metal spacing
----------------------

The lines wider than a rule's width are found by shrinking the metal by half
the width and growing it back, so a line exactly as wide as the width drops out
and one a grid step wider stays. The metal is then checked against these wide
lines for a Euclidean space under the rule's value, and a pair of facing edges
counts only where one edge's projection on the other is longer than the run.
Both steps are those of the kit's deck, and each gap between two lines is
reported once.

TM2.bR takes its wide lines from TopMetal2 outside the IND marker, as the
kit's deck does, and checks them against all TopMetal2. The turns of a spiral
are wide lines at close spacing by design, and inside the marker they are not
measured. Outside a marker the same turns fail the script's check (case
tm2_spiral_unmarked).

Note that the kit's deck checks with shielding. KLayout 0.30 was seen to drop
a pair of edges in that check when the line on the metal side is itself wide,
whose wide edge lies on its metal edge. Two wide lines facing each other closer
than the space therefore pass the kit's deck. The script checks without
shielding and reports them. A short narrow line between a wide line and a
third line did not shield in the kit's deck, and both the deck and the script
measure across it (case m1_f_through_narrow). A wide line between two others
could shield, but the two others are then farther apart than the rule's space,
so checking without shielding adds no violation across it.

The run is measured edge by edge, as in the kit's deck. A neighbour that comes
closer than the space over a long run, in jogs each no longer than the run
limit, passes both the deck and the script. This is a listed miss (case
m1_e_jogged).

1.5 Running the script
----------------------

The script is run on one or more GDS files, and ``make rules`` runs it on every
GDS in build/gds::

    python -m areprim.checks.rules build/gds/mirror_test.gds build/gds/spiral_test.gds
    make rules

For each file it prints one line per rule with the count of violations, or
with the reason why the rule had nothing to measure, followed by one line for
each violation. The last line is ``RULES PASS`` or ``RULES FAIL`` with the
number of files read and the number of violations. The exit status is 0 only
when every file was read and every rule ran without a violation. A missing
file, a file that is not a readable GDS, a file with no top cell or more than
one, and a crash in any rule give status 1 with a message.

1.6 Test results
----------------

The script is tested by tests/test_rules.py on GDS cases that
tests/cases/write_rule_cases.py writes into tests/cases/generated/rules. For
every rule there is a case at the limit and one a grid step (5 nm) past it, or
30 nm past it for LU.b. For the width and the run there is a line exactly at
the threshold beside one a grid step above it, in both orders for the width.
Each case must give its verdict and its count, and every other rule must report
no violation.

All cases are also placed in one file, and the kit's deck (run_drc.py with the
tables latchup, metal1, metaln and topmetal2, flat, one thread) is run on it
once. For every case and every rule the kit's verdict must equal the script's,
except in the cases of sections 1.3 and 1.4 where the kit's deck passes by
design. The results of the run below are given in the table.

=====================================================  ==============================
Item                                                   Result
=====================================================  ==============================
GDS cases with a verdict and a count                   76 (one listed miss)
Cases and rules where the kit's deck agrees            every pair but 11
Cases where the kit's deck passes and the script       lu_b_part_past, lu_b_strip,
fails, by design                                       lu_b_off_axis, lu_b_bare_tie,
                                                       the 5 both_wide
                                                       cases, tm2_lines_unmarked,
                                                       tm2_spiral_unmarked
One run of the kit's deck on all cases                 3.0 s
All of tests/test_rules.py                             7.3 s
Every cell of the build (``make rules``)               RULES PASS, 8 files, 0 violations
=====================================================  ==============================

The figures are from ``pytest tests/test_rules.py --durations=5`` and
``make cells rules`` on the eight cells of the build (2026-12-24).

2 Layout check
==============

2.1 Design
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

2.2 Table
---------

Each cell has a table ``[cell.NAME]`` with the two lists ``rings`` and
``spirals``. A cell without rings or spirals must say so with an empty list,
because a missing key is refused. A ring entry holds the keys below.

==========  ===============================================================
Key         Meaning
==========  ===============================================================
kind        ``ptap`` for a p+ ring, ``nwell`` for an n+ ring in NWell
encloses    Device kinds the ring holds, from ``mos``, ``nmos``, ``pmos``,
            ``rppd`` and ``cmim``
gates       Optional count of those gates or devices inside the ring
net         Optional label of the net the ring's Metal1 must reach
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

2.3 Guard rings
---------------

A ptap ring is found as a closed frame of Activ under pSD outside NWell, and an
nwell ring as a closed frame of Activ without pSD inside NWell. A gate is
GatPoly over Activ. An NMOS gate lies outside NWell and a PMOS gate wholly
inside it. An rppd is its PolyRes body and a cmim its MIM plate. Each entry is
met by the smallest unused frame that holds its gates and devices.
The frame's layers (Activ, pSD and Metal1 for ptap, Activ, NWell and Metal1 for
nwell) must each close around the frame's opening. They are judged within
0.5 um of the Activ frame, so the cell's own wiring further in can't close an
open ring. Every side must carry contacts that lie on the frame under Metal1,
and no part of the frame's Activ may lie more than 6 um (the kit's LU_d) from a
contact. Where the row names a net, the ring's Metal1 is traced through the
vias of the cell to the labels of the top cell, and the net must carry that
label. A closed frame that no entry claims is reported as an unlisted ring.

2.4 Spirals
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

Inside the outer octagon, under the turns and in the hollow centre, only the
spiral's own layers may be drawn (TopMetal2, TopMetal1, TopVia2, the IND layers
and the fill blocks), and every TopMetal1 shape there must meet a TopVia2 pad.
A closed Metal3 loop under the inner turn of spiral_test, which the kit's DRC
and LVS pass, would lower the spiral's Q from 13.3 to about 4.7 by a filament
estimate of the review in doc/design_review.rst (finding P1).

Each 45 degree step of a turn is rounded up to the 5 nm grid, which adds at
most 3.5 nm to a diagonal width or space, so the spirals' rows have a tolerance
of 4 nm, which still sees one grid step. The spiral generator places the
marker's 45 degree sides from the outer turn's own diagonal, so the keep-out
is never short of its value and lies at most a few nanometres beyond it on the
diagonal sides. The keep-out is therefore held to the same 4 nm.

2.5 Results
-----------

The check prints one line per cell and item with PASS or FAIL and its reason,
and a last line with the number of items and failures. It exits with 0 only
when every item passed. A missing or garbled table or GDS, a GDS with more than
one top cell, a cell without a row, a row without a GDS in a given folder and a
check that stops on an error are each a failure. The build gave the lines below
(``make layoutcheck``, 2026-12-24).

::

   binary_array_test ring 1 (ptap around every nmos gate): PASS, holds 66 gates, tied to VSS, closed in Activ, pSD and Metal1, 342 contacts on all four sides
   binary_array_test spirals: PASS, none listed and none drawn
   cc_pair_test ring 1 (ptap around every nmos gate): PASS, holds 10 gates, tied to VSS, closed in Activ, pSD and Metal1, 98 contacts on all four sides
   cc_pair_test spirals: PASS, none listed and none drawn
   cmim_array_test rings: PASS, none listed and none drawn
   cmim_array_test spirals: PASS, none listed and none drawn
   mirror_test ring 1 (ptap around every nmos gate): PASS, holds 10 gates, tied to VSS, closed in Activ, pSD and Metal1, 270 contacts on all four sides
   mirror_test spirals: PASS, none listed and none drawn
   nwell_ring_test ring 1 (nwell around every pmos gate): PASS, holds 1 gate, tied to VDD, closed in Activ, NWell and Metal1, 34 contacts on all four sides
   nwell_ring_test spirals: PASS, none listed and none drawn
   prim_composed ring 1 (ptap around 89 nmos and rppd devices): PASS, holds 89 devices, tied to VSS, closed in Activ, pSD and Metal1, 476 contacts on all four sides
   prim_composed ring 2 (nwell around 89 nmos and rppd devices): PASS, holds 89 devices, tied to VDDF, closed in Activ, NWell and Metal1, 502 contacts on all four sides
   prim_composed spiral 1: PASS, 3 turns, w 4.000 to 4.002, s 2.000 to 2.001, d 59.998 to 60.000, keep-out 24.000 to 24.003, clear but for leads LA and LB
   rppd_test ring 1 (ptap around 3 rppd devices): PASS, holds 3 devices, tied to VSS, closed in Activ, pSD and Metal1, 74 contacts on all four sides
   rppd_test spirals: PASS, none listed and none drawn
   spiral_test rings: PASS, none listed and none drawn
   spiral_test spiral 1: PASS, 5 turns, w 9.000 to 9.001, s 2.500 to 2.503, d 199.998 to 200.000, keep-out 29.000 to 29.002, clear but for leads LA and LB
   layout check: 17 items, 0 failed

2.6 Limits
----------

A ring's sides are taken from the
bounding box of its opening. A port must sit on an orthogonal edge of the
marker. Metal on a lead layer that lies within a lead's strip is taken as part
of the lead. A TopMetal2 shape inside the marker counts as one more turn and
widens the outer octagon. A ring's net is found from labels in the top cell
only.
