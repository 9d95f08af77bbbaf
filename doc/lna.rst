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
layout is drawn by ``areprim.blocks.lna_layout`` from the project's
primitives, and the schematic by ``areprim.blocks.lna``. The record differs
from the hand sizing's (``SIZED_RECORD``, doc/sizing.rst) in Lg and Ld, which
were re-centred on the extracted netlist (section 5), and in the input
block's two units, which stand in one column.

The picture below shows the layout as ``make all`` builds it (``make
pictures`` writes it with ``python -m areprim.render``). Ls lies under the
island of devices with its pads up, Lg faces the island from the left and Ld
from the right. The yellow octagons are the spirals' keep-out markers.

.. image:: lna_core.png
   :width: 100%

2 Pins
======

Every port is pinned in the top cell. The RF pins lie on the capacitors'
top-plate rails inside the island, where a test chip's pads are joined. The
origin is the centre of the top edge of Ls's marker.

.. list-table::
   :header-rows: 1
   :widths: 12 14 42 32

   * - Pin
     - Layer
     - Location (um)
     - Function
   * - RFIN
     - TopMetal1
     - input block's top-plate rail, x -153.1 to -151.1, y 55.3 to 137.6
     - RF input, DC blocked
   * - RFOUT
     - TopMetal1
     - output capacitor's top-plate rail, x 86.3 to 88.3, y 80.7 to 98.3
     - RF output, DC blocked
   * - VDD
     - TopMetal2
     - top of the VDD line, x 212 to 218, y 284.3 to 290.3
     - supply, 1.2 V nominal, to be decoupled at the pin
   * - VSS
     - TopMetal2
     - Ls's LB pad, x -21.1 to -1.1, y 0 to 20
     - ground, substrate ties and the RF return of Ls, joined to the RF ground
       with no series inductance (a probed wafer's ground)
   * - IBIAS
     - TopMetal1
     - above the bias block, x 69.7 to 72.7, y 296.3 to 302.3
     - bias current input, 245 uA from a PMOS mirror in the benches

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
     - spiral w 20 um, s 2.1 um, d 290 um, 3 turns, outer 418.4 um
     - series L 5.48 nH, conductor-loss Q 19.6, effective Q 9.82
   * - Input DC block
     - cmim, two units of 41 um by 41 um in one column
     - 5.06 pF
   * - Output series capacitor
     - cmim, one unit of 18 um by 18 um
     - 0.49 pF
   * - Cascode decoupling
     - cmim, four units of 50 um by 50 um, beside the rows' ring
     - 15 pF
   * - Gate-line and cascode resistors
     - rppd w 0.5 um, l 10 um, each in a p-tap ring of its own
     - 5.2 kohm each
   * - Gate protection
     - one sg13_lv_nmos of 1 um at 0.13 um on each of M1's and M2's gates, every terminal but the bulk on the gate's net
     - about 1 fF each
   * - Bias
     - ``bias_layout``, 145.4 um by 64.0 um, NMOS and rppd in one p-tap ring, PMOS in an n-well ring
     - replica ratio 1:20

The spirals' values come from ``python -m areprim.spiral_model --report
--record W S D TURNS`` with the kit's substrate resistivity of 50 ohm cm.

The antenna rule of the kit (Ant.b) failed at every gate of M1 and M2,
because Lg and the cascode decoupling reach the gates with no diffusion on
their nets. Each gate therefore carries a protecting junction: the source and
drain of an NMOS held off, which the kit's antenna deck (``run_drc.py
--antenna_only``, run outside CI) then finds clean. The kit's dantenna diode
protects too, but its model's transit time of 0.7 us slowed the start-up
bench from 2.5 s to over 100 s per run.

4 Layout
========

4.1 Floorplan
-------------

The cell is 1331.0 um by 733.3 um, 0.976 mm2 (``lna_core.area_um2`` of
``signoff run signoff/lna.toml``). The island between Lg and Ld is 450 um
wide, 60 um wider than Ls's marker, so that Lg and Ld reach down beside Ls.
M1 and M2 share one p-tap ring 2 um wide, placed right above Ls's pads, and
M1's source bus lands on Ls's LA pad through a TopMetal1 strap 6.3 um long.
Ls's LB pad is the VSS pin and joins the ring on Metal1. M2's source bus
meets M1's drain bus, so the middle node has no wire of its own.

The cascode decoupling sits left of the ring, 2 um from it. Its top-plate
rail is strapped to M2's gate pad over 9 um of TopMetal1, and its bottom plate
is tied on Metal5 to the ring beside it, so that M2's gate is grounded within
a few microns at every frequency. Drawn above the rows and reached through
the bias channel, the same capacitor had been about 0.47 nH away, which with
0.1 nH alone pulled mu under 1 at 14 of 66 points (doc/design_review.rst,
finding E9).

The gate line runs on TopMetal1 from Lg's LB pad to M1's gate pad, and the
drain line on TopMetal2 from M2's drain bus to Ld's LB pad, where the output
capacitor's bottom plate taps it. Under the bias a channel of three
TopMetal1 tracks carries VSS, VG and VC, which TopMetal2 risers join to their
parts.

M1 and M2 take their source vias on the lower 40 % of each finger and their
drain vias on the upper 40 %, so that the Metal2 strips of source and drain
never run side by side. With vias over the whole finger the extracted netlist
held 111 fF from M1's drain to its source and as much across M2, and the
output turned unstable above 8 GHz (K down to -2.2). Split, the coupling is
47 fF, most of it the kit cell's own Metal1 strips.

4.2 Spirals
-----------

Lg and Ld are 524 um apart at their outer turns, more than either outer
diameter. Ls lies beside both, closer than one outer diameter, so the mutual
inductance of every pair was estimated from the drawn paths by partial
inductances (``python -m areprim.spiral_model.mutual``). The sign is that of
both currents flowing from LA to LB.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pair
     - M
     - k
     - Path inductances
   * - Lg and Ls
     - -17.0 pH
     - -0.0088
     - 5.80 nH, 0.649 nH
   * - Lg and Ld
     - -4.1 pH
     - -0.0007
     - 5.80 nH, 5.20 nH
   * - Ls and Ld
     - -14.4 pH
     - -0.0079
     - 0.649 nH, 5.20 nH

The extraction carries no coupling between spirals. Section 7 adds it to the
benches.

The spirals' substrate branch assumes a half-space with no tie nearby (finding
V1). The least distances from each outer turn to a p+ tie are 125.1 um for
Lg, 64.0 um for Ls (to the ring of M1 and M2) and 198.0 um for Ld, measured
by ``areprim.checks.layout.tie_distances`` (``python -m areprim.lna_study``).
The footprint radii of the model are 161.6 um, 159.2 um and 214.9 um, so each
tie lies within a radius of its spiral and the half-space resistance is
optimistic. Section 7 gives NF with the branches lowered.

A spiral marker wider than 400 um breaks the kit's rule GFil.i for its
GatPoly fill exclusion, so Ld cuts that exclusion into four tiles with 3 um
slots, wide enough for one row of the kit's 1.4 um fillers with GFil.c on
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
     - 207.9 um by 8 um
     - 176.3 pH
   * - Lg's LA pad to the input block
     - TopMetal2
     - 92.9 um by 3 um
     - 73.4 pH
   * - Ld's LB pad to M2's drain bus
     - TopMetal2
     - 200.8 um by 8 um
     - 165.0 pH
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

The core is compared by ``signoff`` with the kit's KLayout LVS deck (55
devices and 5 ports match) and extracted by ``areprim.extract``. The layout
is cut at the three IND markers and the rest is extracted by Magic. Four
steps make Magic's devices those of the schematic.

- The cut layout is read flat, as the sign-off reads a cell. Read
  hierarchically, Magic gave the whole diffusion of abutted kit cells to one
  device and none to the others.
- Fingers of one model and size on the same nets are merged into one device
  with w and ng summed and each side's junctions added up. The kit's model
  counts part of its layout estimate once per device, and a 40-finger row as
  40 devices carried 622 fF of gate capacitance against 466 fF as one device.
- A shorted device (drain and source on one net) has its junctions left to
  the kit's estimate from its size. Magic gave one dummy of each row the
  leftover diffusion of its net a second time, 41.8 um2 and 77.8 um2.
- The devices keep the kit's own layout estimate of gate overlap and fringe
  (pre_layout = 1). The sign-off's own Magic extraction writes pre_layout =
  0, which removes about 90 fF from a 400 um device's gate, while Magic
  extracts only about 9 fF of it.

``tests/test_extract.py`` holds the extracted RF row's gate capacitance 0 to
10 % above the schematic's (7.4 % when written, against 35 % with fingers
unmerged). Each spiral's Magic capacitance is written at its ports in series
with that port's substrate branch, and the extracted one-port of each spiral
as placed in the core matches its schematic model within 1 % in magnitude
and 0.25 degree in phase at 2.38 GHz (``tests/test_lna_layout.py``). The
extracted netlist holds 1788 fF of wiring, and the sign-off's pex item holds
it to at least half of Magic's figure for the whole layout.

5 Centre on the extracted netlist
=================================

The layout adds capacitance at M1's gate (the gate line, Lg's pad, the gate
bars) and at the drain. On the extracted netlist of the hand sizing's Lg and
Ld the input resonated below 2.38 GHz, and S22 missed its stretch row. Lg and
Ld were therefore re-sized on the extracted netlist, every other part kept.
The table gives each candidate's worst figures over the 66 points and its
share (``python -m areprim.lna_study --centre``). The rule is the hand
sizing's for its centre, with the stretch row of S22 met as well: a candidate
must hold 16.5 dB of S21 and meet S22 at every point, its margins to the S11
and NF rows are each divided by the best of any such candidate, and the
greatest lesser share wins. The rule was written after the candidates'
figures were seen.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 13 13 10 14

   * - Lg (um)
     - Ld d (um)
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S22 (dB)
     - K
     - share
   * - w 16, d 220
     - 300
     - 16.911
     - 1.950
     - -14.450
     - -9.575
     - 1.936
     - none
   * - w 16, d 220
     - 290
     - 17.070
     - 1.950
     - -14.075
     - -11.424
     - 1.955
     - 0.562
   * - w 16, d 220
     - 280
     - 17.127
     - 1.951
     - -13.827
     - -12.888
     - 1.976
     - 0.528
   * - w 16, d 215
     - 300
     - 16.961
     - 1.920
     - -15.524
     - -9.466
     - 1.927
     - none
   * - w 16, d 215
     - 290
     - 17.121
     - 1.920
     - -14.978
     - -11.263
     - 1.946
     - 0.686
   * - w 16, d 215
     - 280
     - 17.181
     - 1.921
     - -14.558
     - -12.659
     - 1.967
     - 0.628
   * - w 15, d 210
     - 300
     - 16.986
     - 1.904
     - -16.552
     - -9.393
     - 1.924
     - none
   * - w 15, d 210
     - 290
     - 17.147
     - 1.904
     - -15.820
     - -11.154
     - 1.943
     - 0.802
   * - w 15, d 210
     - 280
     - 17.206
     - 1.905
     - -15.218
     - -12.501
     - 1.963
     - 0.719
   * - w 14, d 200
     - 300
     - 17.039
     - 1.864
     - -18.670
     - -9.233
     - 1.913
     - none
   * - w 14, d 200
     - 290
     - 17.201
     - 1.865
     - -17.254
     - -10.912
     - 1.931
     - 0.964
   * - w 14, d 200
     - 280
     - 17.258
     - 1.865
     - -16.079
     - -12.146
     - 1.950
     - 0.838
   * - w 14, d 190
     - 300
     - 17.078
     - 1.821
     - -19.047
     - -9.068
     - 1.897
     - none
   * - w 14, d 190
     - 290
     - 17.241
     - 1.822
     - -17.029
     - -10.657
     - 1.915
     - 0.969
   * - w 14, d 190
     - 280
     - 17.291
     - 1.823
     - -15.319
     - -11.767
     - 1.933
     - 0.733

The record takes Lg w 14 um, d 190 um and Ld d 290 um, whose share is 0.969
against 0.964 for Lg d 200 um. Lg is at the least d that its turns and pads
allow for w 14 um, so a smaller Lg of the same width was not tried.

6 Figures
=========

6.1 Three points
----------------

The table gives the three operating points of the sizing on the schematic
and on the extracted netlist of the same record (``python -m
areprim.lna_study``). Each point is the worst of the eleven corners under its
conditions.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 13 13 13 13

   * - Point
     - View
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S22 (dB)
     - idd (mA)
   * - typical (tt, 27 C, 1.2 V)
     - schematic
     - 17.930
     - 1.634
     - -18.023
     - -15.976
     - 4.683
   * -
     - extracted
     - 17.970
     - 1.631
     - -20.089
     - -16.601
     - 4.683
   * - least gain (50 C, 1.08 V)
     - schematic (ff_rbcs_cbcs)
     - 17.237
     - 1.804
     - -16.831
     - -13.173
     - 4.643
   * -
     - extracted (ff_rwcs_cwcs)
     - 17.241
     - 1.774
     - -22.516
     - -12.047
     - 4.637
   * - most current (ff_rbcs_cbcs, 50 C, 1.32 V)
     - schematic
     - 17.427
     - 1.817
     - -16.460
     - -13.337
     - 4.761
   * -
     - extracted
     - 17.613
     - 1.816
     - -18.109
     - -38.947
     - 4.761

6.2 Rows over 66 points
-----------------------

``signoff run signoff/lna.toml`` holds every row on the extracted netlist at
the 11 corners, 0 and 50 C, 1.08, 1.2 and 1.32 V, and ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 46

   * - Row
     - Limit
     - Worst
     - Where
   * - s21
     - at least 15 dB
     - 17.241 dB
     - ff_rwcs_cwcs, 50 C, 1.08 V
   * - nf
     - at most 3.0 dB
     - 1.822 dB
     - tt_rbcs_cwcs, 50 C, 1.32 V
   * - s11
     - at most -10 dB
     - -17.029 dB
     - ss_rbcs_cbcs, 50 C, 1.32 V
   * - idd
     - at most 6 mA
     - 4.782 mA
     - ff_rbcs_cbcs, 0 C, 1.32 V
   * - mu
     - at least 1
     - 1.00003
     - ss_rbcs_cbcs, 0 C, 1.08 V, at 0.1 GHz
   * - k
     - at least 1
     - 1.915
     - ff_rbcs_cbcs, 0 C, 1.32 V
   * - startup (own)
     - at most 0.01
     - 5.15e-5
     - ss_rbcs_cbcs, 0 C, 1.08 V
   * - idd_mc (own, 40 samples)
     - at most 6 mA
     - 5.238 mA
     - ff_rbcs_cbcs, 50 C, 1.32 V, sample 3 (4.379 to 5.238 mA)
   * - s22 (stretch)
     - at most -10 dB
     - -10.657 dB
     - ss_rwcs_cwcs, 0 C, 1.32 V
   * - s12 (stretch)
     - at most -25 dB
     - -29.022 dB
     - ff_rbcs_cbcs, 50 C, 1.32 V

The stretch rows iip3 and ip1db have no bench yet.

7 Studies
=========

The studies of ``python -m areprim.lna_study`` run the extracted netlist with
one change each. Lowering the substrate branches to a third of the half-space
value raises NF at the least-gain point (ff_rwcs_cwcs, 50 C, 1.08 V) from
1.774 dB to 2.272 dB, and to a ring's 0.687 share to 1.940 dB. The leads of
section 4.3 are added to the spirals' inductance through the model's lead
parameter, and the coupling of section 4.2 as mutual inductors in the benches.
The table gives the worst of the 66 points.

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
     - 17.241 dB
     - 1.822 dB
     - -17.029 dB
     - 1.00000
     - 1.915
   * - with leads
     - 17.167 dB
     - 1.826 dB
     - -18.532 dB
     - 1.00000
     - 1.883
   * - with coupling
     - 17.319 dB
     - 1.822 dB
     - -17.115 dB
     - 1.00000
     - 1.694
   * - with both
     - 17.221 dB
     - 1.826 dB
     - -17.601 dB
     - 1.00000
     - 1.663

Inductance between VSS and the RF ground adds to Ls and is shared by the input
and the output, so a bond wire there makes the core miss its S11 and stability
rows.

Not studied: the inductance of the cascode decoupling's short path, M1's gate
resistance (a hand estimate of 2.2 ohm, which the kit's model and the
extraction both leave out), the supply's impedance, and any field solution of
the spirals.

8 Budgets
=========

One run at tt, 27 C, 1.2 V on the extracted core took 0.49 s for sp, 0.50 s
for noise and 3.44 s for startup, ngspice and post script on one thread
(``python -m areprim.lna_study``). ``signoff run signoff/lna.toml`` ran its
66 points of sp, noise and startup and 40 mismatch samples of sp in 41 s on
8 cores when run on its own, and in 52 s inside the CI job below.

A whole ``.ci/run`` on a clean clone of main at commit 1e8fd7b with an empty
HOME took 5 min 22 s on 8 cores (user 13 min 37 s, sys 1 min 6 s), run on
2026-12-24. The stages below are read from the job's log and from the times
its build files were written. A stage ends where the next one starts.

.. list-table:: CI on 8 cores, measured
   :header-rows: 1

   * - Stage
     - Wall time
     - Budget of the plan
   * - virtual environment and package install
     - 33 s
     - part of 900 CPU-s for build, checks and pytest
   * - ``make all``: layouts, netlists, spiral model, extraction of three cells
     - 10 s
     - same
   * - pytest, 1766 passed, 2 expected failures
     - 186 s
     - same
   * - own rule script (12 files) and layout check (32 items)
     - 17 s
     - same
   * - ``signoff run signoff/lna.toml``: DRC, LVS, pex, 66 points of sp,
       noise and startup, 40 mismatch samples
     - 52 s
     - about 1,500 CPU-s for the LNA rows
   * - ``signoff run signoff/primitives.toml``
     - 22 s
     - part of 1,000 CPU-s for mirror, DAC and sensor
   * - whole job
     - 322 s
     - under 15 minutes on 8 cores

The job was not run on 2 cores; the plan's 45 minutes on 2 cores is not
measured. The faults, crossings, trimmed bench and 300-sample Monte Carlo of
the plan's budget are not built yet and are not in this time.
