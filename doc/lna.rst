..
   ======================================================================
   lna.rst                Datasheet of the LNA core
   ======================================================================

==================
LNA core lna_core
==================

1 Design
========

``lna_core`` is the inductively degenerated cascode of "A Design for a Fully
Integrated High-Gain LNA with 1.5dB-NF" (section 3, figure 3) for 2.38 GHz on
sg13_lv_nmos at 1.2 V. M1 is driven through the input DC block and Lg, Ls
degenerates its source, M2 is the cascode with its gate decoupled to VSS and
held at VDD through an rppd, and Ld with M2's drain capacitance forms the load
tank, which a series cmim taps for the output. M1's gate is biased from a
replica of M1 and M2 under an amplifier, through the gate-line rppd. The bias
is the cascoded replica of doc/sizing.rst, section 8, fed at IBIAS.

Both views come from one record, ``areprim.blocks.lna.TEST_RECORD``. The
layout is drawn by ``areprim.blocks.lna_layout`` from the project's primitives
alone, and the schematic by ``areprim.blocks.lna``. The record differs from the
hand sizing's (``SIZED_RECORD``, doc/sizing.rst) in Lg and Ld only, which were
re-centred on the extracted netlist (section 5).

The picture below shows the layout as built by ``make all`` (``make pictures``
writes it with ``python -m areprim.render``). Ls lies under the island of
devices with its pads up, Lg faces the island from the left and Ld from the
right. The yellow octagons are the spirals' keep-out markers.

.. image:: lna_core.png
   :width: 100%

2 Pins
======

Every port is pinned in the top cell. The RF pins lie on the capacitors'
plate rails inside the island, where the pads of a test chip are joined.

.. list-table::
   :header-rows: 1
   :widths: 12 16 40 32

   * - Pin
     - Layer
     - Location (um, the cell's origin at Ls's marker top centre)
     - Function
   * - RFIN
     - TopMetal1
     - input block's top-plate rail, x -86.1 to -84.1, y 55.3 to 95.6
     - RF input, DC blocked
   * - RFOUT
     - TopMetal1
     - output capacitor's top-plate rail, x 147.3 to 149.3, y 80.7 to 98.3
     - RF output, DC blocked
   * - VDD
     - TopMetal2
     - top of the VDD line, x 187 to 193, y 293.9 to 299.9
     - supply, 1.2 V nominal
   * - VSS
     - TopMetal2
     - Ls's LB pad, x -21.1 to -1.1, y 0 to 20
     - ground, substrate ties, RF return of Ls
   * - IBIAS
     - TopMetal1
     - above the bias block, x 69.7 to 72.7, y 305.9 to 311.9
     - bias current input, 245 uA sunk from a PMOS mirror

3 Parts
=======

The table below gives every part of the record.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Part
     - Drawn
     - Value at 2.38 GHz, 27 C
   * - M1, M2
     - RF rows (``rf_row``), 40 fingers of 10 um at 0.13 um each, gates strapped at both ends, a one-finger dummy at each end whose terminals are all on the row's source net
     - 400 um each
   * - Lg
     - spiral w 14 um, s 2.1 um, d 190 um, 4 turns, outer 314.6 um
     - series L 6.08 nH, conductor-loss Q 15.8, effective Q 9.41
   * - Ls
     - spiral w 20 um, s 2.1 um, d 270 um, 1 turn, outer 310 um
     - series L 0.66 nH, conductor-loss Q 8.30, effective Q 8.10
   * - Ld
     - spiral w 20 um, s 2.1 um, d 280 um, 3 turns, outer 408.4 um
     - series L 5.27 nH, conductor-loss Q 19.4, effective Q 10.1
   * - Input DC block
     - cmim, two units of 41 um by 41 um
     - 5.06 pF
   * - Output series capacitor
     - cmim, one unit of 18 um by 18 um
     - 0.49 pF
   * - Cascode decoupling
     - cmim, four units of 50 um by 50 um
     - 15 pF
   * - Gate-line and cascode resistors
     - rppd w 0.5 um, l 10 um, each in a p-tap ring of its own
     - 5.2 kohm each
   * - Bias
     - ``bias_layout``, 145.4 um by 64.0 um, NMOS and rppd in one p-tap ring, PMOS in an n-well ring
     - replica ratio 1:20

The spirals' values come from ``python -m areprim.spiral_model --report
--record W S D TURNS`` with the kit's substrate resistivity of 50 ohm cm.

4 Layout
========

4.1 Floorplan
-------------

The cell is 1271.0 um by 728.3 um, 0.926 mm2 (``lna_core.area_um2`` of
``signoff run signoff/lna.toml``). The island between Lg and Ld is 400 um wide,
10 um wider than Ls's marker, so that Lg and Ld reach down beside Ls. M1 and
M2 share one p-tap ring 2 um wide, placed right above Ls's pads, and M1's
source bus lands on Ls's LA pad through a TopMetal1 strap 6.3 um long. Ls's LB
pad is the VSS pin and joins the ring on Metal1. M2's drain bus meets M1's
source bus of the upper row, so the middle node has no wire of its own.

The gate line runs on TopMetal1 from Lg's LB pad to M1's gate pad, and the
drain line on TopMetal2 from M2's drain bus to Ld's LB pad, where the output
capacitor's bottom plate taps it. Under the bias a channel of three TopMetal1
tracks carries VSS, VG and VC, which TopMetal2 risers join to their parts.

M1 and M2 take their source vias on the lower 40 % of each finger and their
drain vias on the upper 40 %, so that the Metal2 strips of source and drain
never run side by side. With vias over the whole finger the extracted netlist
held 111 fF from M1's drain to its source and as much across M2, and the
output turned unstable above 8 GHz (K down to -2.2). Split, the coupling is
47 fF, most of it the kit cell's own Metal1 strips.

4.2 Spirals
-----------

Lg and Ld are 476 um apart at their outer turns, more than either outer
diameter. Ls lies beside both, closer than one outer diameter, so the
mutual inductance of every pair was estimated from the drawn paths
(``python -m areprim.spiral_model.mutual``, the partial-inductance sum of
``areprim.spiral_model.mutual``). The sign is that of both currents flowing
from LA to LB.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pair
     - M
     - k
     - Path inductances
   * - Lg and Ls
     - -20.9 pH
     - -0.0108
     - 5.80 nH, 0.649 nH
   * - Lg and Ld
     - -4.8 pH
     - -0.0009
     - 5.80 nH, 5.00 nH
   * - Ls and Ld
     - -16.2 pH
     - -0.0090
     - 0.649 nH, 5.00 nH

The extraction carries no coupling. The study of section 7 adds it to the
benches and finds every row still met.

The spirals' substrate branch assumes a half-space with no tie nearby (finding
V1). The least distances from each outer turn to a p+ tie are 159.9 um for
Lg, 64.0 um for Ls (to the ring of M1 and M2) and 112.0 um for Ld
(``python -m areprim.lna_study``, measured by ``areprim.checks.layout.tie_distances``).
The model's footprint radii are 161.6 um, 155 um and 204 um, so every tie lies
within a radius of its spiral and the half-space resistance is optimistic.
Section 7 gives NF with the branches lowered.

A spiral marker wider than 400 um breaks the kit's rule GFil.i for its
GatPoly fill exclusion, so Lg and Ld cut that exclusion into four tiles with
3 um slots, wide enough for one row of the kit's 1.4 um fillers with GFil.c on
each side. The layout check allows bare strips no wider than the slot in the
GatPoly exclusion of such a marker only.

4.3 Leads and supply lines
--------------------------

The table below gives the straight leads in series with the spirals and their
partial self-inductance (``mutual.line_inductance``), which the extraction
does not carry.

.. list-table::
   :header-rows: 1
   :widths: 28 22 25 25

   * - Lead
     - Layer
     - Length by width
     - Inductance
   * - Lg's LB pad to M1's gate
     - TopMetal1
     - 182.9 um by 8 um
     - 150.5 pH
   * - Lg's LA pad to the input block
     - TopMetal2
     - 92.9 um by 3 um
     - 73.4 pH
   * - Ld's LB pad to M2's drain bus
     - TopMetal2
     - 175.8 um by 8 um
     - 139.9 pH
   * - Ls's LA pad to M1's source bus
     - TopMetal1
     - 6.3 um by 20 um
     - 0.9 pH

Every line of the supply path is sized for 6 mA within the current densities
of the kit's process specification, section 2.15. The leads and the VDD line
(TopMetal2, 10 um) carry at least 24 mA, M1's and M2's buses (3 um on Metal2
to Metal5, 75 TopVia1 cuts) carry 6 mA, and each Metal2 strip of a finger pair
carries 0.6 mA against 0.3 mA. The bias block's lines carry under 0.3 mA on at
least 1 um. ``tests/test_lna_layout.py`` and ``tests/test_rf_row.py`` hold
these widths and counts.

4.4 Extraction
--------------

The core is compared by ``signoff`` with the kit's KLayout LVS deck (53
devices and 5 ports match) and extracted by ``areprim.extract``. The layout
is cut at the three IND markers and the rest is extracted by Magic flat, as
the sign-off reads a cell. Read hierarchically, Magic had given the whole
diffusion of abutted kit cells to one device and none to the rest, and the
kit's model fills a zero area with its own estimate, so the 40-finger rows
carried about twice their junction area and the extracted S21 fell by 2.5 dB.
The MOS devices of the extracted netlist carry pre_layout=0, as the sign-off's
own extraction writes them, so that the kit's model drops the fringe and
overlap capacitance that the extracted wiring holds.

Each spiral's Magic capacitance is written at its ports in series with that
port's substrate branch. The extracted one-port of each spiral as placed in the
core matches its schematic model within 1 % in magnitude and 0.25 degree in
phase at 2.38 GHz (``tests/test_lna_layout.py``). The extracted netlist holds
1761 fF of wiring, and sign-off's pex item holds it to at least half of
Magic's figure for the whole layout.

Magic still gives one shorted dummy of each row the leftover diffusion of its
net (41.8 um2 on M1's source, 77.8 um2 on the middle node), while each finger
carries its own half strips. Sign-off's own extraction of rf_row_test shows
the same, so the figures below include that junction capacitance.

5 Centre on the extracted netlist
=================================

The layout adds about 60 fF at M1's gate (the gate line, Lg's pad and the gate
bars) and about 80 fF at the drain. On the extracted netlist of the hand
sizing's record the input and the load resonated near 2.2 GHz, and S22 missed
its stretch row at 18 of 66 points. Lg and Ld were therefore re-sized on the
extracted netlist, every other part kept. The table gives the candidates'
worst figures over the 66 points (``python -m areprim.lna_study --centre``).

.. include:: lna_centre.inc

The record takes Lg w 14 um, d 190 um and Ld d 280 um, the candidate with the
best worst S11 and NF among those of equal gain. Lg is at the least d that its
turns and pads allow for w 14 um.

6 Figures
=========

6.1 Three points
----------------

The table gives the three operating points of the sizing on the schematic
and on the extracted netlist of the same record (``python -m
areprim.lna_study``). Each point is the worst of the eleven corners under its
conditions.

.. include:: lna_points.inc

6.2 Rows over 66 points
-----------------------

``signoff run signoff/lna.toml`` holds every row on the extracted netlist at
the 11 corners, 0 and 50 C, 1.08, 1.2 and 1.32 V.

.. include:: lna_rows.inc

7 Studies
=========

The studies of ``python -m areprim.lna_study`` run the extracted netlist with
one change each. Lowering the substrate branches to a third of the half-space
value raises NF at the least-gain point from 1.810 dB to 2.307 dB, and to a
ring's 0.687 share 1.976 dB. The leads of section 4.3 are added to the spirals'
inductance through the model's lead parameter, and the coupling of section 4.2
as mutual inductors in the benches.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Variant
     - least S21
     - worst NF
     - worst S11
     - least mu
     - least K
   * - as extracted
     - 16.729 dB
     - 1.861 dB
     - -16.867 dB
     - 1.00000
     - 1.850
   * - with leads
     - 16.656 dB
     - 1.866 dB
     - -16.914 dB
     - 1.00000
     - 1.822
   * - with coupling
     - 16.813 dB
     - 1.860 dB
     - -15.915 dB
     - 1.00000
     - 1.620
   * - with both
     - 16.716 dB
     - 1.866 dB
     - -15.600 dB
     - 1.00000
     - 1.593

8 Budgets
=========

.. include:: lna_budget.inc
