..
   ======================================================================
   sizing.rst             Hand sizing of the LNA core
   ======================================================================

=========================
LNA core hand sizing
=========================

1 Design
========

The LNA core is the inductively degenerated cascode of "A Design for a Fully
Integrated High-Gain LNA with 1.5dB-NF" (section 3, figure 3) on
sg13_lv_nmos at 1.2 V and 2.38 GHz. Its input is the DC block, Lg from the
block to M1's gate, M1 with Ls from its source to VSS, and the gate-line rppd
from the bias. ``areprim.sizing`` sizes that input from M1's ngspice operating
point and the spiral model, and runs the schematic's benches for the three
operating points of the plan.

The record sized here is ``areprim.blocks.lna.TEST_RECORD``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Value
   * - M1 and M2
     - 400 um (40 fingers of 10 um), L = 0.13 um
   * - Lg
     - w 14 um, s 2.1 um, d 200 um, 4 turns, 6.73 nH effective, Q 9.17
   * - Ls
     - w 20 um, s 2.1 um, d 320 um, 1 turn, 0.80 nH effective, Q 8.38
   * - Input block
     - two cmim units of 41 um by 41 um, 5.06 pF
   * - Gate-line resistor
     - rppd w 0.5 um, l 10 um, 5.22 kohm

Effective values are those of the spiral's one-port at 2.38 GHz, with the
substrate branches of the model included (``spiral_model.one_port_impedance``).

2 Operating point of M1
=======================

The operating point is written by a small ngspice deck of M1 alone
(``sizing.operating_point_deck``) at a given width, finger count, length,
drain and source voltage, corner and temperature, biased either at a gate
voltage or at a drain current. The drain current is held by a loop that
integrates its error onto a node that drives the gate through a clamp. The
deck reads the PSP instance under the kit's subcircuit
(``@n.xm1.nsg13_lv_nmos[...]``) and writes the figures to ``m1_op.txt`` as
``name = number`` lines. The reader fails on a missing file, a missing or
repeated name, an unreadable line or number, and a gm, Cgs, Cgd, gd0 or noise
density that is not positive.

The capacitances are taken from the model's operating-point values, not from a
small-signal run. Cgs is the intrinsic cgs plus the overlap cgsol, and Cgd the
intrinsic cgd plus the overlap cgdol. Their sum with cgb agrees with the gate
capacitance of an AC run (455.7 fF against 455.8 fF at 400 um, tt, 27 C). The
channel conductance gd0 is read from a copy of M1 at the same gate voltage with
no drain voltage, and the white drain noise density sid of the model gives
gamma.

The table below holds M1 in the core at tt, 27 C, 1.2 V, at the drain current,
drain and source voltage of the core's own operating point
(``python -m areprim.sizing``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Symbol
     - Value
   * - Drain current
     - Id
     - 4.37 mA
   * - Transconductance
     - gm
     - 55.98 mS
   * - Output conductance
     - gds
     - 3.06 mS
   * - Channel conductance at no drain voltage
     - gd0
     - 48.96 mS
   * - Gate-source capacitance
     - Cgs
     - 278.9 fF
   * - Gate-drain capacitance
     - Cgd
     - 161.4 fF
   * - Transit frequency, gm / (2 pi Cgs)
     - fT
     - 31.94 GHz
   * - Channel noise coefficient, sid / (4 k T gd0)
     - gamma
     - 0.938
   * - gm / gd0
     - alpha
     - 1.143

Note that alpha is above 1 in this model, because gm is taken in saturation
and gd0 at no drain voltage, where the PSP model's drain-induced barrier
lowering does not help the current.

3 Hand sizing
=============

3.1 Input match
---------------

The textbook input of the reference paper (section 3, equations 1 and 2) is

.. math::

   Z_{in} = s (L_s + L_g) + \frac{1}{s C_{gs}} + \omega_T L_s,
   \qquad \omega_0 = \frac{1}{\sqrt{(L_s + L_g) C_{gs}}},

with omegaT = gm / Cgs. Cgd is left out of omegaT because M1's drain is the
cascode's source, not its own source. The textbook real part is 160 ohm for
the record's 0.80 nH Ls, against 53.6 ohm from ngspice, because
Cgd (58 % of Cgs) lies from the gate to a drain node that swings against the
gate. The textbook form is therefore used only as a start.

The hand model that sizes the match is the small-signal circuit of M1 with its
Cgs, Cgd, Cgb, source and drain junction capacitance, gm, gmb and gds, M2 taken
as a copy of M1 with its gate at AC ground, and the load at M2's drain (Ld,
any tank capacitor, and the series capacitor into 50 ohm). Each spiral is the
model's own network, series R and L with the oxide and substrate branch at each
port, and the DC block and the gate-line resistor are in place. The load must
be included because M2's gds lifts M2's source impedance with the load, and so
sets the share of Cgd that the gate sees. Without it the hand resonance of the
core's first record was 13.7 % above ngspice.

``sizing.size_input`` sizes Ls for Re{Zin} = 55 ohm, a little above 50 ohm so
that a doubled Ls can fail S11, and Lg for Im{Zin} = 0 at 2.38 GHz. Each pass
takes the remaining reactance into Lg and picks both spirals again.
``sizing.pick_spiral`` picks, from every record that the spiral generator
accepts on a grid of w from 6 to 20 um, s of 2.1 um, d from 60 to 360 um and 1
to 6 turns, the one of best effective Q whose effective L is within 3 % of the
target. Equal Q goes to the smaller outer diameter.

3.2 Noise figure
----------------

The noise factor is the reference paper's expression (section 5.3, equation 5)

.. math::

   F \approx 1 + \left(\frac{\omega_0}{\omega_T}\right)^2 \frac{\gamma}{\alpha}
   g_m R_{eq} + \left(\frac{\omega_0}{\omega_T}\right)^2 \frac{\gamma}{\alpha}
   \frac{2}{\kappa} + \frac{\alpha \delta}{\kappa g_m R_{eq}}

plus the loss of the input. Its symbols are used as follows.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Symbol
     - Meaning and value
   * - gamma
     - Channel thermal noise coefficient, sid / (4 k T gd0) from the model.
   * - alpha
     - gm / gd0 from the model.
   * - delta
     - Induced gate noise coefficient, taken as 2 gamma, the long-channel ratio.
   * - kappa
     - 20. With this value the last term equals the uncorrelated induced gate
       noise of a series-matched input, whose Q is 1 / (2 omega0 Cgs Rs). The
       middle term is then below 0.002 dB.
   * - Req
     - The source resistance, 50 ohm.
   * - omega0, omegaT
     - 2 pi times 2.38 GHz, and gm / Cgs.

The series resistance of Lg and Ls and M1's gate resistance add R / Rs. A shunt
conductance G at a node of the input (the gate-line resistor, and the
substrate branches of Lg at both ends) adds abs(Z)^2 G / Rs, where Z is the
series impedance from the source to that node. Each term is scaled by the
temperature over 290 K. The expression leaves out the correlation of gate and
drain noise, the noise of M2, Ld and the bias line, and the loss of the DC
block.

The table below gives the terms for the sized record at tt, 27 C, 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Term
     - Value
   * - Drain noise (first term)
     - 0.0132
   * - Middle term
     - 0.0005
   * - Induced gate noise (last term)
     - 0.0396
   * - Series loss of Lg, Ls and the gate resistance
     - 0.1571
   * - Shunt loss (gate-line resistor and Lg's substrate branches)
     - 0.1527
   * - NF
     - 1.345 dB

The input's own loss is most of the noise. The device terms together add less
than 0.05 to F.

4 Comparison with the schematic
===============================

``sizing.compare`` recomputes Re{Zin}, the resonance and NF of the record at M1's
operating point in the core and holds them against the sp and noise benches on
the schematic at tt, 27 C, 1.2 V. Zin is taken from S11 at 2.38 GHz, and the
resonance is where Im{Zin} rises through zero in the sp sweep. The tolerances
are 20 % on Re{Zin}, 5 % on the resonance and 30 % on F - 1. A factor of 2 in
Re{Zin} or in F - 1 is 50 % or 100 % off, and a factor of 2 in Lg + Ls or in Cgs
moves the resonance by 29 % or 41 %, so each tolerance catches a factor of 2.
The test ``test_hand_figures_match_the_schematic`` holds the figures below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 15 20

   * - Figure
     - Hand
     - ngspice
     - Error
     - Tolerance
   * - Re{Zin} at 2.38 GHz
     - 55.64 ohm
     - 53.57 ohm
     - +3.9 %
     - 20 %
   * - Resonance
     - 2.566 GHz
     - 2.468 GHz
     - +4.0 %
     - 5 %
   * - NF (F - 1)
     - 1.345 dB (0.363)
     - 1.683 dB (0.474)
     - -23.3 %
     - 30 %

The hand NF is low because the noise of M2, Ld, the bias line and the gate-line
node's AC swing are not in the expression.

5 Operating points
==================

5.1 The three points
--------------------

The sp and noise benches ran at all eleven corners of signoff/lna.limits.toml
under the conditions of each point (``python -m areprim.sizing``, which calls
``signoff sim signoff/lna.toml BENCH --schematic --corner X --at temp=..
--at vdd=..``). The typical point is tt at 27 C and 1.2 V. The least-gain point
is the corner of least S21 at 50 C and 1.08 V, and the most-current point the
corner of greatest idd at 50 C and 1.32 V.

The most-current point must hold 5.7 mA with every branch of release 0.3. The
sp bench counts the supply and IBIAS. Release 0.3 adds the sensor (PTAT core,
Vth monitor, start-up and cascode bias, near 50 uA at 50 C), the supply divider
(13 uA at 1.32 V) and the trim DAC's reference branch (up to 20 uA), so an
allowance of 0.1 mA is added to idd. The trim DAC's output is IBIAS itself and
is already counted.

The table below gives the three points.

.. list-table::
   :header-rows: 1
   :widths: 15 25 12 12 12 12 12

   * - Point
     - Corner and conditions
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S22 (dB)
     - idd (mA)
   * - typical
     - tt, 27 C, 1.2 V
     - 17.41
     - 1.68
     - -22.57
     - -19.00
     - 4.637
   * - least gain
     - ff_rwcs_cwcs, 50 C, 1.08 V
     - 17.00
     - 1.78
     - -24.07
     - -14.03
     - 4.618
   * - most current
     - ff_rbcs_cbcs, 50 C, 1.32 V
     - 17.20
     - 1.82
     - -24.61
     - -18.80
     - 4.742

Every point holds. At the typical point the match is centred (S11 of
-22.6 dB) and every LNA row is met on the schematic. The least-gain point holds
S21 0.50 dB above 16.5 dB and NF 0.72 dB under 2.5 dB. With the allowance the
most-current point draws 4.84 mA, 0.86 mA under 5.7 mA. The least-gain corner is a
passive corner at mos_ff, not ss, because the cascoded replica holds M1's current
within 4.55 to 4.74 mA over every corner, and ss then has the higher gain.
Likewise the most-current corner is ff_rbcs_cbcs and not ff by 5 uA.

5.2 Cap corners
---------------

The output tank takes most of its capacitance from the drain and the spiral.
The table below gives S21 and S22 at the six corners with a cmim corner, under
the conditions of the three points (same runs as section 5.1).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - 27 C, 1.2 V
     - 50 C, 1.08 V
     - 50 C, 1.32 V
   * - ss_rwcs_cwcs
     - 17.61 dB, -13.03 dB
     - 17.37 dB, -13.23 dB
     - 17.50 dB, -13.13 dB
   * - ss_rbcs_cbcs
     - 17.58 dB, -14.47 dB
     - 17.35 dB, -15.06 dB
     - 17.49 dB, -15.07 dB
   * - ff_rbcs_cbcs
     - 17.26 dB, -17.79 dB
     - 17.03 dB, -18.48 dB
     - 17.20 dB, -18.80 dB
   * - ff_rwcs_cwcs
     - 17.23 dB, -13.86 dB
     - 17.00 dB, -14.03 dB
     - 17.16 dB, -13.78 dB
   * - tt_rwcs_cbcs
     - 17.35 dB, -16.46 dB
     - 17.12 dB, -17.11 dB
     - 17.28 dB, -17.32 dB
   * - tt_rbcs_cwcs
     - 17.28 dB, -13.61 dB
     - 17.05 dB, -13.80 dB
     - 17.19 dB, -13.62 dB

Each cell gives S21 and S22. S21 is at least 17.00 dB and S22 at most -13.03
dB at every cap corner, so both hold the rows (15 dB and -10 dB) with more than
2 dB and 3 dB of margin. At tt the cap corners move S21 by 0.06 to 0.13 dB from
cap_typ.

6 Doubled Ls
============

To show that a doubled Ls is seen, the record's Ls was replaced by the spiral
that the picker gives for twice its effective inductance, and the sp bench ran
at every corner at 0 and 50 C and 1.08, 1.2 and 1.32 V (66 points,
``python -m areprim.sizing``).

The doubled Ls is w 20 um, s 2.1 um, d 190 um, 2 turns, 1.611 nH effective
against 0.799 nH. S11 lies from -12.21 dB (ff_rbcs_cbcs, 50 C, 1.08 V) to
-9.34 dB (ss_rwcs_cwcs, 0 C, 1.32 V), and 9 of the 66 points fail S11 (above
-10 dB). They are all at ss and ss_rwcs_cwcs, the corners of least gm, where the
real part rises most above 50 ohm. A doubled Ls is therefore caught by the S11
row, at a few corners only, so the fault ls_doubled must be run at ss_rwcs_cwcs.

With the core's first record (Ls of d 280 um, 0.689 nH effective) and the plain
replica bias of the core's first commit, the match was centred at 48.7 ohm and
no point of the 66 failed S11 with Ls doubled (worst -10.47 dB at ss_rwcs_cwcs,
0 C, 1.32 V), as finding R4 foresaw.

7 Substrate resistance
======================

The spiral model takes the substrate as a half-space of 0.5 ohm m. A p-tap
ring near the spiral lowers the branch resistance to about 0.69 of that value
(finding V1 of doc/design_review.rst). The noise bench ran with the rho of
every spiral instance scaled by 1/3 and by 3, at the typical and the
least-gain point (``python -m areprim.sizing``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Point
     - rho x 1/3
     - rho x 1
     - rho x 3
   * - typical (tt, 27 C, 1.2 V)
     - 2.194 dB
     - 1.683 dB
     - 1.382 dB
   * - least gain (ff_rwcs_cwcs, 50 C, 1.08 V)
     - 2.317 dB
     - 1.776 dB
     - 1.454 dB

A third of the substrate resistance raises NF by 0.51 to 0.54 dB, and three
times the resistance lowers it by 0.30 to 0.32 dB. The branch resistance lies
above the oxide's reactance, so a lower resistance loads the spirals more. The
ring's factor of 0.69 lies inside this range, and even a third of the
resistance keeps NF 0.18 dB under 2.5 dB at the least-gain point.

8 Bias study
============

The bias is chosen and shown by its own study, which is kept in its own
section of the documentation.

9 Runs
======

Every figure above comes from ``.venv/bin/python -m areprim.sizing`` on the
sized record (ngspice 45, the kit's models, build/models/inductor2.lib), run
from the project's root after ``make all``. It prints the hand sizing, the
comparison, every corner of the three points, the 66 points of the doubled Ls
and the NF with rho scaled.

10 Refinement of the record
===========================

The record was refined from the core's values by changing Ls alone, from d
280 um (0.689 nH effective) to d 320 um (0.799 nH effective), which is the edit
made to the TEST_RECORD block of ``areprim/blocks/lna.py``. With the plain
replica bias this moved the centre of the match from 48.7 ohm to about 54 ohm
at tt, 27 C, 1.2 V, lowered S21 there from 17.92 dB to 17.41 dB, and made the
doubled Ls fail S11 (-9.34 dB at ss_rwcs_cwcs, 0 C, 1.32 V). The figures of
sections 2 to 7 are those of the refined record with the cascoded replica bias.

``sizing.size_input`` at the same operating point with no load would pick a
larger Lg (8.72 nH, Q 7.89). The record keeps the 6.73 nH Lg of better Q,
because the Miller share of Cgd that the load sets lowers the Lg that the gate
needs.
