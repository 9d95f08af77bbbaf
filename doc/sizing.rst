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

The record sized here is ``areprim.blocks.lna.SIZED_RECORD``. The record drawn
and signed off, ``TEST_RECORD``, re-centres its Lg and Ld on the extracted core
(doc/lna.rst, section 5).

The figures of this datasheet were made before the schematic gained the
dummies of M1's and M2's rows and the gates' protecting junctions of release
0.2. A rerun of ``python -m areprim.sizing`` (2026-12-24) with them gives S21
of 17.960, 17.330 and 17.562 dB and NF of 1.752, 1.898 and 1.933 dB at the
typical, least-gain and most-current points, within 0.03 dB of the figures
below, and chooses the same centre.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Value
   * - M1 and M2
     - 400 um (40 fingers of 10 um), L = 0.13 um
   * - Lg
     - w 16 um, s 2.1 um, d 220 um, 4 turns, 7.46 nH effective, Q 8.81
   * - Ls
     - w 20 um, s 2.1 um, d 270 um, 1 turn, 0.66 nH effective, Q 8.10
   * - Input block
     - two cmim units of 41 um by 41 um, 5.06 pF
   * - Gate-line resistor
     - rppd w 0.5 um, l 10 um, 5.22 kohm

Effective values are those of the spiral's one-port at 2.38 GHz and 27 C, with
the substrate branches of the model included (``spiral_model.one_port_impedance``).
The model's series resistance follows the circuit temperature with TopMetal2's
coefficient of 3800 ppm/K (doc/primitives.rst, section 1.4), so every bench at
0 C or 50 C runs the spirals at their resistance for that temperature. The
hand sizing, the comparison and the typical point are at 27 C, where the
resistance is the stated one. The table below gives the spirals' series
resistance and effective Q at the three temperatures
(``python -m areprim.spiral_model --report --record W S D TURNS``, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Spiral
     - 0 C
     - 27 C
     - 50 C
   * - Lg
     - 5.159 ohm, Q 9.30
     - 5.749 ohm, Q 8.81
     - 6.251 ohm, Q 8.43
   * - Ls
     - 1.065 ohm, Q 9.00
     - 1.187 ohm, Q 8.10
     - 1.291 ohm, Q 7.46
   * - Ld
     - 3.851 ohm, Q 10.09
     - 4.291 ohm, Q 9.56
     - 4.666 ohm, Q 9.15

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
(``python -m areprim.sizing``, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Symbol
     - Value
   * - Drain current
     - Id
     - 4.42 mA
   * - Transconductance
     - gm
     - 56.37 mS
   * - Output conductance
     - gds
     - 3.08 mS
   * - Channel conductance at no drain voltage
     - gd0
     - 49.42 mS
   * - Gate-source capacitance
     - Cgs
     - 279.4 fF
   * - Gate-drain capacitance
     - Cgd
     - 161.4 fF
   * - Transit frequency, gm / (2 pi Cgs)
     - fT
     - 32.12 GHz
   * - Channel noise coefficient, sid / (4 k T gd0)
     - gamma
     - 0.935
   * - gm / gd0
     - alpha
     - 1.141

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
cascode's source, not its own source. The textbook real part is 133 ohm for
the record's 0.66 nH Ls, against 48.0 ohm from ngspice, because Cgd (58 % of
Cgs) lies from the gate to a drain node that swings against the gate. The
textbook form is therefore used only as a start.

The hand model that sizes the match is the small-signal circuit of M1 with its
Cgs, Cgd, Cgb, source and drain junction capacitance, gm, gmb and gds, M2 taken
as a copy of M1 with its gate at AC ground, and the load at M2's drain (Ld,
any tank capacitor, and the series capacitor into 50 ohm). Each spiral is the
model's own network, series R and L with the oxide and substrate branch at each
port, and the DC block and the gate-line resistor are in place. The load must
be included because M2's gds lifts M2's source impedance with the load, and so
sets the share of Cgd that the gate sees. Without it the hand resonance of the
core's first record was 13.7 % above ngspice.

``sizing.size_input`` sizes Ls for Re{Zin} equal to the centre of the match,
50 ohm (section 3.3), and Lg for Im{Zin} = 0 at 2.38 GHz, with the record's
DC block, gate-line resistor and load in place. Each pass sizes an ideal Ls at
the Q of the last pick, takes the remaining reactance into Lg, and picks both
spirals again. The first four passes keep Lg a lossless inductor and pick
nothing. An Lg sized for Cgs alone is about twice the Lg that the gate needs
once Cgd is seen, and its loss would leave too little real part for any Ls.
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

plus the loss of the input. The reference paper does not define kappa. It is
taken from the series-matched input, with Lg + Ls resonant with Cgs at omega0
and gm Ls / Cgs = Rs. The induced gate noise is a current of density
4 k T delta omega^2 Cgs^2 / (5 gd0) across Cgs. It gives M1 the gate-source
voltage i_ng (Rs + j / (omega0 Cgs)) / (j omega0 Cgs 2 Rs), and the source's
noise gives v_s / (j omega0 Cgs 2 Rs). The ratio of their powers is the last
term, and so

.. math::

   \frac{\alpha \delta \left(1 + (\omega_0 C_{gs} R_s)^2\right)}{5 g_m R_s}
   = \frac{\alpha \delta}{\kappa g_m R_s},
   \qquad \kappa = \frac{5}{1 + (\omega_0 C_{gs} R_s)^2}.

With the input Q = 1 / (2 omega0 Cgs Rs) the last term is
alpha delta (1 + 1 / (4 Q^2)) / (5 gm Rs), the form of the design review
(finding L7). ``sizing.induced_gate_kappa`` computes kappa from M1's Cgs, the
frequency and the source resistance, and the same kappa is used in the middle
term. The symbols are used as follows.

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
     - 5 / (1 + (omega0 Cgs Rs)^2) at M1's operating point, 4.791 for the
       record at tt, 27 C, 1.2 V (Cgs of 279.4 fF).
   * - Req, Rs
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

The table below gives the terms for the record at tt, 27 C, 1.2 V
(``python -m areprim.sizing``, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Term
     - Value
   * - Drain noise (first term)
     - 0.0131
   * - Middle term
     - 0.0020
   * - Induced gate noise (last term)
     - 0.1635
   * - Series loss of Lg, Ls and the gate resistance
     - 0.1488
   * - Shunt loss (gate-line resistor and Lg's substrate branches)
     - 0.1916
   * - NF
     - 1.815 dB

The input's own loss is about two thirds of F - 1, and the induced gate noise
is most of the rest.

3.3 Centre of the match
-----------------------

The centre of the match is the real part of Zin at 2.38 GHz that Ls is sized
for. It was chosen from a sweep over 45, 50, 55 and 60 ohm. At each centre
``sizing.size_input`` sized both spirals at M1's operating point in the core at
tt, 27 C, 1.2 V, with the record's load. The record with those spirals then ran
the sp and noise benches at all 66 points, which are the eleven corners of
signoff/lna.limits.toml at 0 C and 50 C and at 1.08 V, 1.2 V and 1.32 V. The sp bench
also ran at the 66 points with Ls replaced by the spiral that the picker gives
for twice its effective inductance (``sizing.doubled_source``). The record
before the sweep (Lg of w 14 um, d 200 um, 4 turns, and Ls of w 20 um, d 320
um, 1 turn) ran alike as a reference. The sweep is part of
``python -m areprim.sizing``, and every figure of this section comes from its
run of 2026-12-24, except the row of the earlier record. That row comes from
``sizing.centre_sweep`` and ``sizing.record_network`` run on the earlier record
before it was replaced (2026-12-24), and its doubled-Ls figures equal those of
the report before the sweep.

The table below gives the spirals of each centre, their effective L and Q, and
Zin at tt, 27 C, 1.2 V from the hand model and from the sp bench.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Centre
     - Lg
     - Ls
     - Hand Zin
     - ngspice Zin
   * - 45 ohm
     - w 16, d 220, 4 turns, 7.459 nH, Q 8.81
     - w 20, d 230, 1 turn, 0.552 nH, Q 7.77
     - 44.8 - j1.1 ohm
     - 43.2 + j6.1 ohm
   * - 50 ohm
     - w 16, d 220, 4 turns, 7.459 nH, Q 8.81
     - w 20, d 270, 1 turn, 0.661 nH, Q 8.10
     - 49.8 - j2.5 ohm
     - 48.0 + j4.8 ohm
   * - 55 ohm
     - w 16, d 230, 4 turns, 7.870 nH, Q 8.50
     - w 20, d 310, 1 turn, 0.772 nH, Q 8.33
     - 55.2 + j1.0 ohm
     - 53.2 + j8.5 ohm
   * - 60 ohm
     - w 16, d 230, 4 turns, 7.870 nH, Q 8.50
     - w 20, d 360, 1 turn, 0.911 nH, Q 8.53
     - 61.0 - j1.7 ohm
     - 58.7 + j6.1 ohm
   * - Earlier record
     - w 14, d 200, 4 turns, 6.73 nH, Q 9.17
     - w 20, d 320, 1 turn, 0.799 nH, Q 8.38
     - 55.6 - j14.5 ohm
     - 53.6 - j6.8 ohm

Widths and diameters are in um, and every space is 2.1 um. The sizing ran
first at M1's operating point in the earlier record and again at the
operating point of the present record (section 2), and both runs gave the
same spirals at every centre.

The table below gives the worst S11, NF and S21 over the 66 points for each
centre, with the point where each lies, and the share defined below.

.. list-table::
   :header-rows: 1
   :widths: 12 23 23 23 19

   * - Centre
     - Worst S11
     - Worst NF
     - Worst S21
     - Share
   * - 45 ohm
     - -15.585 dB (ff_rbcs_cbcs, 0 C, 1.08 V)
     - 1.937 dB (tt_rbcs_cwcs, 50 C, 1.32 V)
     - 17.861 dB (ff_rwcs_cwcs, 50 C, 1.08 V)
     - 0.626
   * - 50 ohm
     - -18.924 dB (ff_rbcs_cbcs, 0 C, 1.08 V)
     - 1.948 dB (tt_rbcs_cwcs, 50 C, 1.32 V)
     - 17.359 dB (ff_rwcs_cwcs, 50 C, 1.08 V)
     - 0.989
   * - 55 ohm
     - -18.104 dB (ff, 0 C, 1.08 V)
     - 2.022 dB (tt_rbcs_cwcs, 50 C, 1.32 V)
     - 16.804 dB (ff_rwcs_cwcs, 50 C, 1.08 V)
     - 0.908
   * - 60 ohm
     - -17.936 dB (ff_rwcs_cwcs, 0 C, 1.08 V)
     - 2.038 dB (tt_rbcs_cwcs, 50 C, 1.32 V)
     - 16.246 dB (ff_rbcs_cbcs, 50 C, 1.08 V)
     - gain not held
   * - Earlier record
     - -17.644 dB (ss_rwcs_cwcs, 50 C, 1.32 V)
     - 1.881 dB (tt_rbcs_cwcs, 50 C, 1.32 V)
     - 16.824 dB (ff_rwcs_cwcs, 50 C, 1.08 V)
     - not a centre

The centre is chosen by ``sizing.pick_centre`` from these three figures
alone. A centre holds the gain when its worst S21 is at least 16.5 dB, the
least-gain target of section 5.1, and it must meet the S11 and NF rows. For
each such centre the margin to the S11 row (-10 dB) and the margin to the NF
row (3 dB) are divided by the best margin that any such centre reaches on the
same row. The lesser of the two ratios is the centre's share, and the centre
of greatest share is chosen. Equal shares go to the centre nearer 50 ohm. A
centre that is best on both rows has a share of 1 and is always chosen. The
share weighs a dB of S11 and a dB of NF by the room that the sweep leaves on
each row, so that neither a large gain in one figure bought with a little of
the other, nor the reverse, decides alone.

The 60 ohm centre does not hold the gain. The 50 ohm centre has the greatest
share and is chosen. The 45 ohm centre has 0.011 dB less worst NF, but its
worst S11 is 3.3 dB higher, and the 55 ohm centre is worse than 50 ohm in all
three figures. The record takes the spirals of the 50 ohm row.

The earlier record has the least worst NF of the table. Its Lg is 10 % smaller
than the hand model asks for Im{Zin} = 0, so it loses less in Lg's series
resistance, and its match lies above the band (Im{Zin} of -6.8 ohm at
2.38 GHz in ngspice, resonance at 2.47 GHz). It was not sized for any centre
and is not a candidate of the sweep.

The table below gives the result of the doubled Ls for each centre. It follows
from the spirals and plays no part in the choice.

.. list-table::
   :header-rows: 1
   :widths: 15 35 20 30

   * - Centre
     - Doubled Ls
     - Points over -10 dB
     - Worst S11
   * - 45 ohm
     - w 16, d 130, 2 turns
     - 0 of 66
     - -15.329 dB (ss_rwcs_cwcs, 0 C, 1.32 V)
   * - 50 ohm
     - w 20, d 160, 2 turns
     - 0 of 66
     - -12.346 dB (ss_rwcs_cwcs, 0 C, 1.32 V)
   * - 55 ohm
     - w 20, d 180, 2 turns
     - 0 of 66
     - -11.276 dB (ss_rwcs_cwcs, 0 C, 1.32 V)
   * - 60 ohm
     - w 20, d 210, 2 turns
     - 3 of 66
     - -9.744 dB (ss_rwcs_cwcs, 0 C, 1.32 V)
   * - Earlier record
     - w 20, d 190, 2 turns
     - 9 of 66
     - -9.393 dB (ss_rwcs_cwcs, 0 C, 1.32 V)

4 Comparison with the schematic
===============================

``sizing.compare`` recomputes Re{Zin}, the resonance and NF of the record at M1's
operating point in the core and holds them against the sp and noise benches on
the schematic at tt, 27 C, 1.2 V. Zin is taken from S11 at 2.38 GHz, and the
resonance is where Im{Zin} rises through zero in the sp sweep. The tolerances
are 20 % on Re{Zin}, 5 % on the resonance and 30 % on F - 1. A factor of 2 in
Re{Zin} or in F - 1 is 50 % or 100 % off, and a factor of 2 in Lg + Ls or in Cgs
moves the resonance by 29 % or 41 %, so each tolerance catches a factor of 2.
The test ``test_hand_figures_match_the_schematic`` holds the figures below,
which come from ``python -m areprim.sizing`` (2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 15 20

   * - Figure
     - Hand
     - ngspice
     - Error
     - Tolerance
   * - Re{Zin} at 2.38 GHz
     - 49.83 ohm
     - 48.04 ohm
     - +3.7 %
     - 20 %
   * - Resonance
     - 2.409 GHz
     - 2.332 GHz
     - +3.3 %
     - 5 %
   * - NF (F - 1)
     - 1.815 dB (0.519)
     - 1.750 dB (0.496)
     - +4.6 %
     - 30 %

Every figure lies within its tolerance. The expression leaves out the
correlation of gate and drain noise, which lowers F of the series-matched
input, and the noise of M2, Ld and the bias line, which raises it. With the
earlier kappa of 20 and the earlier record, the hand F - 1 was 0.363 against
0.474 from ngspice (-23.3 %). The computed kappa raises the induced gate noise
term about fourfold, and the same record then gives a hand F - 1 of 0.490
(+3.6 %, ``sizing.noise_terms`` at that record's operating point, 2026-12-24).

5 Operating points
==================

5.1 The three points
--------------------

The sp and noise benches ran at all eleven corners of signoff/lna.limits.toml
under the conditions of each point (``python -m areprim.sizing``, 2026-12-24,
which calls ``signoff sim signoff/lna.toml BENCH --schematic --corner X,Y,..
--at temp=.. --at vdd=.. --samples 0 -j 4``). The typical point is tt at 27 C
and 1.2 V. The least-gain point is the corner of least S21 at 50 C and 1.08 V,
and the most-current point the corner of greatest idd at 50 C and 1.32 V.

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
     - 17.991
     - 1.750
     - -25.572
     - -21.831
     - 4.683
   * - least gain
     - ff_rwcs_cwcs, 50 C, 1.08 V
     - 17.359
     - 1.896
     - -23.849
     - -15.100
     - 4.637
   * - most current
     - ff_rbcs_cbcs, 50 C, 1.32 V
     - 17.591
     - 1.931
     - -22.125
     - -20.820
     - 4.761

Every point holds. At the typical point the match is centred (S11 of
-25.6 dB) and every LNA row is met on the schematic. The least-gain point holds
S21 0.86 dB above 16.5 dB and NF 0.60 dB under 2.5 dB. With the allowance the
most-current point draws 4.86 mA, 0.84 mA under 5.7 mA. The least-gain corner
is a passive corner at mos_ff, not ss, because the cascoded replica holds the
supply current within 4.57 to 4.76 mA over every corner of the three points,
and ss then has the higher gain. Likewise the most-current corner is
ff_rbcs_cbcs and not ff by 4 uA.

The spirals' temperature coefficient costs gain and noise at 50 C. For the
earlier record of section 3.3, the 8.7 % higher series resistance at 50 C cost
0.18 to 0.19 dB of S21 and added 0.05 dB of NF at the two points at 50 C
(this datasheet at commit b64f0c8 against the run of the earlier record with
the coefficient).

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
     - 18.237 dB, -13.844 dB
     - 17.804 dB, -14.532 dB
     - 17.957 dB, -14.365 dB
   * - ss_rbcs_cbcs
     - 18.235 dB, -16.106 dB
     - 17.794 dB, -16.930 dB
     - 17.956 dB, -17.108 dB
   * - ff_rbcs_cbcs
     - 17.825 dB, -19.829 dB
     - 17.386 dB, -20.088 dB
     - 17.591 dB, -20.820 dB
   * - ff_rwcs_cwcs
     - 17.782 dB, -14.570 dB
     - 17.359 dB, -15.100 dB
     - 17.547 dB, -14.739 dB
   * - tt_rwcs_cbcs
     - 17.950 dB, -18.442 dB
     - 17.515 dB, -19.028 dB
     - 17.697 dB, -19.555 dB
   * - tt_rbcs_cwcs
     - 17.856 dB, -14.382 dB
     - 17.433 dB, -14.985 dB
     - 17.599 dB, -14.703 dB

Each cell gives S21 and S22. S21 is at least 17.359 dB and S22 at most
-13.844 dB at every cap corner, so both hold the rows (15 dB and -10 dB) with
more than 2.3 dB and 3.8 dB of margin. At tt the cap corners move S21 by 0.04
to 0.14 dB from cap_typ.

5.3 Mismatch at the most-current point
--------------------------------------

The bias replica is 2 fingers against M1's 40, so its mismatch moves the
supply current by about 4 % (one sigma). The own row idd_mc of signoff/lna.toml
holds idd at the specification's 6 mA on every mismatch sample at
ff_rbcs_cbcs, 50 C, 1.32 V, the most-current point. Until the core has a layout
the row is printed as a stretch row. Every sample's operating point is held
within the rails (doc/measure.rst, section 5). The table below gives the row's
figures on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 36 12 13 13 13 13

   * - Run (2026-12-24)
     - Samples
     - Least
     - Mean
     - Sigma
     - Greatest
   * - ``signoff run signoff/lna.toml``
     - 40
     - 4.305 mA
     -
     -
     - 5.259 mA
   * - ``make mc`` (``signoff sim signoff/lna.toml sp --samples 300``)
     - 300
     - 4.242 mA
     - 4.737 mA
     - 0.199 mA
     - 5.260 mA
   * - ``signoff sim signoff/lna.toml sp --samples 300 --seed 20261224``
     - 300
     - 4.157 mA
     - 4.746 mA
     - 0.203 mA
     - 5.284 mA

The greatest sample, with the 0.1 mA allowance for the branches of release 0.3,
draws 5.38 mA, 0.32 mA under the most-current point's 5.7 mA. The mean and
sigma come from the runs' logs. The third draw is the one in which release 0.1
found a nonphysical operating point (sample 612240194, doc/measure.rst,
section 5.3).

Under mismatch the most current is not drawn at 50 C. A study of 40 samples at
each of the 66 points (``signoff sim benches/studies/op_stress/op_stress.toml
op_new``, 2026-12-24) gives idd from 4.095 to 5.322 mA, greatest at
ff_rbcs_cbcs, 0 C, 1.32 V, where the row's own 40 samples reach 5.259 mA at
50 C. With the allowance 5.322 mA is 5.42 mA, still under 5.7 mA. The own row
stays at the point that the sizing named.

6 Doubled Ls
============

The record's Ls was replaced by the spiral that the picker gives for twice its
effective inductance, and the sp bench ran at every corner at 0 and 50 C and
1.08, 1.2 and 1.32 V (66 points, ``python -m areprim.sizing``, 2026-12-24).

The doubled Ls is w 20 um, s 2.1 um, d 160 um, 2 turns, 1.323 nH effective
against 0.661 nH, both at 27 C. S11 lies from -16.54 dB (ff_rbcs_cbcs, 50 C,
1.08 V) to -12.35 dB (ss_rwcs_cwcs, 0 C, 1.32 V), so no point of the 66 fails
S11. S21 falls under 15 dB at 6 points, all at 50 C (ff_rbcs_cbcs and
ff_rwcs_cwcs at 1.08 V and 1.2 V, tt_rwcs_cbcs and tt_rbcs_cwcs at 1.08 V),
and is least at ff_rbcs_cbcs, 50 C, 1.08 V with 14.90 dB. A doubled Ls is
therefore not caught by the S11 row of this record, and the S21 row catches it
at 6 points. Section 3.3 gives the same result for every centre of the sweep.

With the core's first record (Ls of d 280 um, 0.689 nH effective) and the plain
replica bias of the core's first commit, the match was centred at 48.7 ohm and
no point of the 66 failed S11 with Ls doubled (worst -10.47 dB at ss_rwcs_cwcs,
0 C, 1.32 V), as finding R4 foresaw.

7 Substrate resistance
======================

The spiral model takes the substrate as a half-space of 0.5 ohm m. A p-tap
ring near the spiral lowers the branch resistance to about 0.69 of that value
(finding V1 of doc/design_review.rst). The noise bench ran with the rho of
every spiral instance scaled by 1/3, by the ring's 0.687 and by 3, at the
typical and the least-gain point (``python -m areprim.sizing``, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Point
     - rho x 1/3
     - rho x 0.687
     - rho x 1
     - rho x 3
   * - typical (tt, 27 C, 1.2 V)
     - 2.413 dB
     - 1.965 dB
     - 1.750 dB
     - 1.375 dB
   * - least gain (ff_rwcs_cwcs, 50 C, 1.08 V)
     - 2.598 dB
     - 2.125 dB
     - 1.896 dB
     - 1.498 dB

A third of the substrate resistance raises NF by 0.66 to 0.70 dB, and three
times the resistance lowers it by 0.38 to 0.40 dB. The branch resistance lies
above the oxide's reactance, so a lower resistance loads the spirals more. At a
third of the resistance the least-gain point gives 2.60 dB, 0.10 dB over its
2.5 dB target, while the NF row (3 dB) still holds. At the ring's factor of
0.687 the least-gain point gives 2.13 dB, 0.37 dB under its target. Where the
layout puts the rings decides between these figures, so release 0.2 must give
each spiral's distance to its nearest tie.

8 Bias of the input device
==========================

8.1 Design
----------

The bias of lna_core is a cascoded replica of M1 and M2 with a small amplifier
that drives the gate line. It is made by ``areprim.blocks.bias`` and its record
is ``bias.TEST_RECORD``. The replica of M1 has the finger width and length of M1
and 1/N of its fingers (2 fingers of 10 um at L = 0.13 um against 40 fingers,
so N = 20). The replica of M2 is the same device, and its gate is VC, which is
M2's gate line. IBIAS flows into the drain of the replica cascode, and the gate
of the replica of M1 is the gate line VG.

The amplifier holds the top of the replica stack (the IBIAS node) at 0.7 VDD.
M1's drain sits at VC less the Vgs of M2. The replica cascode shares VC and
carries the same current density, so the replica's drain follows M1's drain as
long as the replica cascode stays in saturation. In the typical run the two
drains were 25 mV apart (0.611 V against 0.635 V). The IBIAS node can't be held
at VDD, where M2's drain sits, because the PMOS source that feeds IBIAS needs
its saturation voltage. It must also stay above VC less the threshold of the
replica cascode. The value of 0.7 VDD lies between these limits at every
corner that was run (section 8.6).

The reference (REF) is made on chip by a divider of equal rppd segments from
VDD, 3 above and 7 below. Its ratio doesn't depend on the sheet resistance, so
it is the same at every resistor corner. The amplifier is a current-mirror OTA.
Its NMOS pair compares the IBIAS node (sense device) with REF, and both PMOS
loads are diodes. The sense side is mirrored 1:1 into VG as a source, and the
reference side is mirrored through an NMOS mirror into VG as a sink, so VG can
swing to within a saturation voltage of either rail. The tail current is set by
an rppd of 8 segments from VDD into an NMOS diode, which the tail device
mirrors 1:1. Nothing in the bias is fed from an ideal source.

A five-transistor OTA or a source follower can't be used as the driver. Its
output can't fall much below REF less a threshold, and at ff, 50 C, 1.32 V the
gate line needs 0.427 V while REF is at 0.924 V.

The loop runs from VG through the replica to the IBIAS node and through the
amplifier back to VG. A rise of VG pulls the IBIAS node down, and the
amplifier then lowers VG, so the feedback is negative. The IBIAS node has a
high resistance (the replica cascode in parallel with the feed's output) and is
made the dominant node by a shunt cmim array of 4.1 pF to VSS. A Miller cmim of
0.6 pF from VG to the IBIAS node keeps the resistive load of the core's gate
line from setting the crossover.

The plain diode replica remains available as a second form of the same record.
It is a diode-connected replica of M1 at the IBIAS node, joined to VG through a
short rppd of about 400 ohm (Hdl21 can't join two ports of a module directly).
It is not used in lna_core.

8.2 Ports
---------

The bias has the ports below. The core connects them to its own nets.

======  =========  ============================================================
Port    Direction  Function
======  =========  ============================================================
VDD     supply     Supply of the amplifier, its divider and its tail feed
VSS     supply     Ground and substrate
IBIAS   input      Bias current into the replica cascode's drain, from a PMOS
                   source at VDD. It carries the 4.1 pF shunt capacitor.
VG      output     Gate line of M1. The core feeds M1's gate from it through
                   its own rppd.
VC      input      Cascode gate line. It drives only the replica cascode's gate.
======  =========  ============================================================

8.3 Parameters
--------------

The record ``BiasRecord`` holds the fields below. A record holds either a link
resistor (plain replica) or an amplifier (cascoded replica), and never both.

=========  =======================  ===========================================
Field      Value in TEST_RECORD     Meaning
=========  =======================  ===========================================
w          10 um                    Finger width of M1 and of its replicas
l          0.13 um                  Length of M1 and of its replicas
fingers    40                       Fingers of M1
ratio      20                       N, which must divide the fingers
link       none                     rppd from the diode to VG (plain replica)
amplifier  AmplifierRecord          Amplifier of the cascoded replica
=========  =======================  ===========================================

The amplifier record of TEST_RECORD holds the devices below. The widths are
finger widths, and each rppd segment is 0.5 um wide.

==========  ==================================  ================================
Field       Value                               Used for
==========  ==================================  ================================
sense       2 fingers of 5 um, L 0.5 um         NMOS pair (sense and reference)
load        2 fingers of 5 um, L 0.5 um         PMOS diodes and their mirrors
turn        2 fingers of 2 um, L 0.5 um         NMOS mirror into VG
tail        2 fingers of 2 um, L 1 um           Tail device and its diode
feed        rppd, 8 segments of 27 um           Tail current from VDD
upper       rppd, 3 segments of 27 um           Divider from VDD to REF
lower       rppd, 7 segments of 27 um           Divider from REF to VSS
miller      cmim, 1 unit of 20 um x 20 um       VG to IBIAS
shunt       cmim, 2 x 2 units of 26 um x 26 um  IBIAS to VSS
==========  ==================================  ================================

8.4 Study set-up
----------------

Every figure in sections 8.5 to 8.8 comes from ``python -m
areprim.blocks.bias_study`` (ngspice 45, 2026-12-24), which netlists the bias
with its generator and runs it in a stand-in of the core. The stand-in has M1
and M2 of 400 um (40 fingers of 10 um, L = 0.13 um), Ls as a 0.5 ohm resistor,
Ld as a 5 ohm resistor to VDD, the gate-line rppd (0.5 um x 10 um, about
5.2 kohm) from VG to M1's gate, a 5 pF input block to a 50 ohm port, and VC
taken from VDD through the same rppd with 2 pF to ground. IBIAS is fed by a
1:1 PMOS mirror from VDD (sg13_lv_pmos, 8 fingers of 10 um, L = 0.5 um) with
an ideal 220 uA into its diode. The copy ratio is M1's drain current over the
current that the mirror's output device delivers, both read from zero-volt
meters in their supply lines. The C2 replica is the circuit of
benches/studies/replica_bias.sp at the core's size, fed by the same mirror.

8.5 Copy ratio
--------------

The table below gives the copy ratio of the three biases and M1's current at
every condition that was run. The two last rows repeat the least-gain
condition at the resistor corners.

==========================  =======  =======  ========  =======  ========
Condition                   C2       Plain    Cascoded  Plain    Cascoded
                            ratio    ratio    ratio     M1, mA   M1, mA
==========================  =======  =======  ========  =======  ========
tt, 27 C, 1.2 V             21.38    20.98    19.72     4.69     4.20
tt, 0 C, 1.08 V             20.12    19.12    19.66     4.21     4.13
tt, 0 C, 1.2 V              20.99    20.55    19.68     4.59     4.18
tt, 0 C, 1.32 V             22.15    21.90    19.69     4.95     4.22
tt, 50 C, 1.08 V            20.62    19.86    19.74     4.39     4.17
tt, 50 C, 1.2 V             21.74    21.36    19.76     4.79     4.21
tt, 50 C, 1.32 V            23.03    22.78    19.78     5.16     4.25
ss, 0 C, 1.08 V             19.78    17.94    19.61     3.90     4.10
ss, 0 C, 1.2 V              20.11    19.31    19.62     4.26     4.14
ss, 0 C, 1.32 V             20.96    20.60    19.63     4.61     4.18
ss, 50 C, 1.08 V            19.99    18.51    19.69     4.05     4.13
ss, 50 C, 1.2 V             20.58    19.95    19.70     4.42     4.18
ss, 50 C, 1.32 V            21.64    21.31    19.72     4.78     4.21
ff, 0 C, 1.08 V             20.94    20.45    19.66     4.57     4.17
ff, 0 C, 1.2 V              22.16    21.88    19.68     4.95     4.21
ff, 0 C, 1.32 V             23.42    23.23    19.70     5.32     4.25
ff, 50 C, 1.08 V            21.71    21.28    19.74     4.77     4.20
ff, 50 C, 1.2 V             23.05    22.77    19.77     5.16     4.25
ff, 50 C, 1.32 V            24.40    24.19    19.80     5.54     4.28
sf, 0 C, 1.08 V             19.89    18.50    19.63     4.07     4.14
sf, 0 C, 1.2 V              20.47    19.89    19.64     4.45     4.19
sf, 0 C, 1.32 V             21.50    21.21    19.66     4.80     4.22
sf, 50 C, 1.08 V            20.21    19.15    19.71     4.24     4.18
sf, 50 C, 1.2 V             21.09    20.61    19.73     4.62     4.22
sf, 50 C, 1.32 V            22.28    22.00    19.75     4.99     4.26
fs, 0 C, 1.08 V             20.47    19.80    19.67     4.36     4.12
fs, 0 C, 1.2 V              21.56    21.22    19.68     4.74     4.17
fs, 0 C, 1.32 V             22.80    22.58    19.70     5.10     4.20
fs, 50 C, 1.08 V            21.13    20.58    19.74     4.55     4.16
fs, 50 C, 1.2 V             22.40    22.08    19.77     4.95     4.20
fs, 50 C, 1.32 V            23.73    23.50    19.79     5.32     4.24
ss, 50 C, 1.08 V, res_wcs   19.99    18.51    19.69     4.05     4.13
ss, 50 C, 1.08 V, res_bcs   19.99    18.51    19.69     4.05     4.13
==========================  =======  =======  ========  =======  ========

The cascoded replica holds the ratio between 19.61 and 19.80 over all 33
conditions. The plain replica moves from 17.94 to 24.19 and the C2 replica
from 19.78 to 24.40, mostly with the supply, because M1's drain moves from
0.47 V to 0.79 V while their replica's drain stays near the gate line. The
cascoded ratio lies about 1.4 % under N at the typical point. The replica's
drain is 25 mV under M1's drain (+1.8 %), and M1's source resistor lowers its
current (-2.7 %). The resistor corners don't move any ratio, because no
resistor of the bias or the gate line carries current of the ratio path.

The ratio at the typical point is held by tests/test_bias.py against the hand
value N (1 + (gds/Id) dVd) (1 - (gm/Id) Id Rs). Here dVd is M1's drain less
the replica's drain, Rs is the stand-in's source resistor, and gds/Id and gm/Id
are read from the replica's operating point. The cascoded replica gave 19.72
against 19.80 and the plain replica 20.98 against 21.10. The test allows 3 %,
and a replica of twice the width gives a ratio near 10, which it rejects.

8.6 Least-gain and most-current points
--------------------------------------

The table below gives the supply current of the bias path at the two points
that bound the sizing, with the same 220 uA reference. The sum counts M1,
IBIAS and the bias's own current, but no branch of release 0.3.

=========================  ===========  ========  ========  ==========  ========
Bias, point                M1, mA       IBIAS,    Own, uA   Sum, mA     Ratio
                                        uA
=========================  ===========  ========  ========  ==========  ========
Cascoded, ss, 50 C, 1.08   4.134        210.0     27.7      4.372       19.69
Cascoded, ff, 50 C, 1.32   4.285        216.4     40.9      4.542       19.80
Plain, ss, 50 C, 1.08      4.046        218.5     0         4.264       18.51
Plain, ff, 50 C, 1.32      5.540        229.0     0         5.769       24.19
C2, ss, 50 C, 1.08         4.363        218.3     0         4.582       19.99
C2, ff, 50 C, 1.32         5.586        229.0     0         5.815       24.40
=========================  ===========  ========  ========  ==========  ========

With the cascoded replica, M1's current at the most-current point is 1.036
times its current at the least-gain point. With the plain replica it is 1.37
times. If M1's current at the most-current point is fixed, the plain replica
leaves M1 73 % of it at the least-gain point and the cascoded replica 97 %.
The plain replica at this reference already exceeds 5.7 mA before any branch of
release 0.3 is counted. The bias's own current lies between 25 uA and 41 uA
over the grid and must be counted in idd.

Note that IBIAS itself differs between the biases (210 uA to 216 uA with the
cascoded replica, 218 uA to 229 uA with the plain one) although the reference
is the same. The feed's output device sits at 0.7 VDD in the first case and
near 0.5 V in the second, and its own output conductance moves its current.

8.7 Headroom and output range
-----------------------------

The table below gives the IBIAS node and the amplifier's output at the two
ends of the range. The headroom is the feed's source-drain voltage less its
saturation voltage (vdss of the model). The output range is the span of VG
over which the amplifier's two output devices keep their own vdss.

============================  =================  =================
Figure                        ss, 0 C, 1.08 V    ff, 50 C, 1.32 V
============================  =================  =================
IBIAS node                    0.765 V            0.932 V
Feed, source-drain voltage    0.315 V            0.388 V
Feed, vdss                    0.180 V            0.199 V
Headroom                      0.135 V            0.189 V
Gate line needed (VG)         0.581 V            0.427 V
Output range of VG            0.107 to 0.967 V   0.135 to 1.179 V
Replica drain                 0.449 V            0.772 V
M1 drain                      0.466 V            0.805 V
============================  =================  =================

The least headroom over the grid is 0.112 V, at ss, 50 C, 1.08 V. The gate
line needed lies at least 0.29 V inside the output range at both ends. The
replica's drain stays 17 mV and 33 mV under M1's drain at the two ends,
because the replica cascode works at a lower drain-source voltage than M2.

8.8 Loop stability
------------------

The loop is broken at the gate line, between VG and the gate of the replica of
M1, with Middlebrook's double injection. A voltage injection and a current
injection are run in turn, and the loop gain is formed from both, so the
loading of either side at the break is taken into account. The table below
gives the loop gain's figures.

=================  ===========  ===========  ===========  ======================
Condition          Gain at      Crossing     Phase        Least phase margin
                   1 kHz                     margin       below the crossing
=================  ===========  ===========  ===========  ======================
tt, 27 C, 1.2 V    60.2 dB      59.6 MHz     111.0 deg    62.7 deg
ss, 0 C, 1.08 V    60.4 dB      64.6 MHz     117.5 deg    67.2 deg
ff, 50 C, 1.32 V   59.8 dB      59.8 MHz     106.1 deg    61.0 deg
=================  ===========  ===========  ===========  ======================

The least phase margin below the crossing is reached near 3 MHz, where the
core's gate line (its rppd and the 5 pF input block) adds a pole and a zero.
The phase recovers from there to the crossing.

8.9 Choice
----------

The cascoded replica is chosen. It holds M1's current at the least-gain point
within 3.6 % of its current at the most-current point, against 37 % for the
plain replica and 28 % for the C2 replica. With the 220 uA reference the bias
path draws 4.54 mA at ff, 50 C, 1.32 V, so 1.16 mA of the 5.7 mA remains for
the branches of release 0.3, and M1 still has 4.13 mA at ss, 50 C, 1.08 V. The
plain replica draws 5.77 mA at the most-current point with the same reference.
Scaled down to meet 5.7 mA with room for the sensor and the DAC, it would
leave M1 near 3.9 mA or less at the least-gain point. Whether that current
gives an S21 of 16.5 dB is a question of the sizing (sections 3 and 5), which the
cascoded replica does not need to answer. The cost of the choice is 25 uA to
41 uA of the bias's own current, 4.7 pF of cmim, and a loop whose phase margin
must be shown again on the extracted core.

8.10 Limits
-----------

The study runs on a stand-in of the core with ideal capacitors for the input
block and the cascode decoupling, and resistors for Ls and Ld. The ratio
depends on M1's source resistance, which the stand-in takes as 0.5 ohm. The
study has no mismatch run, so the copy error of a 2-finger replica against a
40-finger device is not shown. The study's loop was run only in the small signal.
The start-up transient of the core is held by the bench of section 8.11, and
the loop's phase margin on the real core was shown by the review of the core
(doc/design_review.rst, finding L6), not by a bench of the project. Mismatch
of the replica spreads the most-current point (finding L3). The feed is the study's own
PMOS mirror, and a bench mirror with a higher saturation voltage leaves less
headroom than section 8.7 shows.

8.11 Start-up
-------------

The loop of section 8.8 crosses near 60 MHz, below the band of the sp bench,
so the K and mu rows do not see it. A loop that failed to start, or that
settled in a state other than the operating point, would pass every other row
of the core. Start-up is therefore held by a bench and a row of the project's
own.

The bench ``benches/startup.sp`` instantiates lna_core by name and feeds it
as ``benches/sp.sp`` does. A PMOS mirror on a supply of its own copies a
245 uA reference into IBIAS through a zero-volt meter, so idd counts the
supply and IBIAS together. Both RF ports are terminated in 50 ohm resistors.
The supply, the mirror's supply and the reference rise together as linear
ramps from 0. Each transient is started with ``uic``, so every node starts at
0 V and every inductor without current. The deck makes the three analyses
below, in one run, with a time step of 2 ns.

==================  ============  ===========================================
Analysis            Ramp          Length
==================  ============  ===========================================
Fast start          10 ns         5.01 us
Slow start          10 us         15.01 us
Operating point     none          Sources at their full values
==================  ============  ===========================================

Each transient thus settles for 5 us after its ramp. In runs of the deck at
ss, 0 C, 1.08 V, at ff, 50 C, 1.32 V and at tt, 0 C, 1.2 V with the waveform
written out, idd came within 0.1 % of its final value at most 0.59 us after
the fast ramp and 0.12 us after the slow one. The settling time is therefore
more than eight times the longest seen. One run of the deck took 3.6 s to
3.7 s on one thread at these three points (ngspice 45).

The deck prints the figures below. The tail of a run is its last microsecond.

==================  ======  ==================================================
Figure              Unit    Meaning
==================  ======  ==================================================
fast_idd_ma         mA      idd at the end of the fast start
fast_tail_min_ma    mA      Least idd in the tail of the fast start
fast_tail_max_ma    mA      Largest idd in the tail of the fast start
slow_idd_ma         mA      idd at the end of the slow start
slow_tail_min_ma    mA      Least idd in the tail of the slow start
slow_tail_max_ma    mA      Largest idd in the tail of the slow start
idd_op_ma           mA      idd at the operating point
startup_deviation   none    Largest abs(idd / idd_op_ma - 1) in both tails
==================  ======  ==================================================

A state other than the operating point moves the tail's current away from
idd_op_ma, and an oscillation that does not die out spreads the tail's least
and largest values apart, so both raise startup_deviation.

The row below is entered in ``signoff/lna.toml`` among the project's own rows.
It is judged at every corner of the specification, at 0 C and 50 C and at
1.08 V, 1.2 V and 1.32 V, which makes 66 points. The core has no layout yet,
so the row is judged on the schematic as item startup/schematic. Until the
layout exists the row is entered as a stretch row: its layout item would fail
as having no layout, and only rows about a fault of the sign-off tool may join
the pending list. ``signoff run`` therefore prints the row at all 66 points
without gating on it, and tests/test_startup_bench.py holds its schematic item
at three points in pytest.

=========  ===========================  =========  ============================
Row        Figure                       Limit      Points
=========  ===========================  =========  ============================
startup    startup.startup_deviation    max 0.01   66
=========  ===========================  =========  ============================

The table below gives the figures at the points of interest of the run of
``signoff run signoff/lna.toml`` at commit 68dc724 (ngspice 45), before the
spiral model's temperature coefficient was merged. The run after it gave a
largest deviation of 4.3e-5 (fs, 0 C, 1.32 V). The first
row is the point of the largest deviation. The slow start's largest deviation
over the grid, 1.1e-7, was found at sf, 0 C, 1.08 V.

================================  =======  =======  =======  ===========
Point                             idd at   idd      idd      Deviation
                                  op, mA   fast,    slow,
                                           mA       mA
================================  =======  =======  =======  ===========
ff_rbcs_cbcs, 0 C, 1.32 V         4.7005   4.7003   4.7005   5.2e-5
ss_rwcs_cwcs, 0 C, 1.08 V         4.5145   4.5145   4.5145   1.9e-6
ff_rbcs_cbcs, 50 C, 1.32 V        4.7417   4.7415   4.7417   3.2e-5
ss, 0 C, 1.08 V                   4.5169   4.5170   4.5169   8.0e-6
ff, 50 C, 1.32 V                  4.7374   4.7374   4.7374   7.1e-6
================================  =======  =======  =======  ===========

The second and third rows are the least and the largest operating current of
the grid. At ss, 0 C, 1.08 V and ff, 50 C, 1.32 V the settled currents agree
with those of finding L6 to within 1 uA. Every point settled to its operating
point, and the largest deviation lies about 190 times under the limit. At the
two ff_rbcs_cbcs points of the table, the least and largest idd of the fast
start's tail both fall in its last 3 ns, where idd swings by a few parts in
1e5 about the operating point.

``tests/test_startup_bench.py`` runs the row under ``signoff`` in a small
project at tt, 27 C, 1.2 V, ss, 0 C, 1.08 V and ff, 50 C, 1.32 V. The core as
built passes, and its operating current lies between 4 mA and 5.5 mA at each
point. A copy of the core's netlist with the amplifier's tail feed opened
fails. Without tail current the amplifier can't lift the gate line from 0 V,
so idd stays under 0.1 mA, while the operating point still finds the loop
closed at leakage currents. The operating point taken with a reference 1.2 %
high fails the row just past its limit, and 0.8 % high passes. A deck that
omits startup_deviation, a fast start cut short before its tail, and an
operating point at zero supply all fail.

The row compares each start with the operating point that ngspice finds, and
not with a target current. A bias that is wrong in both alike passes it and is
left to the other rows of the core. The bench runs on the schematic, without
mismatch, and only with the two ramps above.

9 Runs
======

Every figure of sections 2 to 7 comes from ``.venv/bin/python -m
areprim.sizing`` on the record (ngspice 45, the kit's models,
build/models/inductor2.lib with the series resistance's temperature
coefficient), run from the project's root after ``make all`` on 2026-12-24,
unless another run is named. It prints the hand sizing, the comparison, every
corner of the three points, the 66 points of the doubled Ls, the centre sweep
and the NF with rho scaled. Its runs of ``signoff sim`` use 4 cores, leave the
mismatch samples out, and are kept under build/sizing/runs. One report took
3.5 minutes.

``signoff sim signoff/lna.toml sp noise --schematic --samples 0 -j 4`` on the
same model (2026-12-24) met every schematic item of the LNA rows at all 66
points. ``signoff run`` was not repeated for the present record. The table
below gives the worst value of each row.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Row
     - Limit
     - Worst value
     - Where
   * - s21
     - at least 15 dB
     - 17.359 dB
     - ff_rwcs_cwcs, 50 C, 1.08 V
   * - nf
     - at most 3 dB
     - 1.948 dB
     - tt_rbcs_cwcs, 50 C, 1.32 V
   * - s11
     - at most -10 dB
     - -18.924 dB
     - ff_rbcs_cbcs, 0 C, 1.08 V
   * - idd
     - at most 6 mA
     - 4.782 mA
     - ff_rbcs_cbcs, 0 C, 1.32 V
   * - mu
     - at least 1
     - 1.00003
     - ss_rbcs_cbcs, 0 C, 1.08 V
   * - k
     - at least 1
     - 2.030
     - ff_rbcs_cbcs, 0 C, 1.32 V
   * - s22 (stretch)
     - at most -10 dB
     - -13.013 dB
     - ss_rwcs_cwcs, 0 C, 1.32 V
   * - s12 (stretch)
     - at most -25 dB
     - -29.480 dB
     - ff_rbcs_cbcs, 50 C, 1.32 V

One run of each bench at one point on the schematic was timed from the run
folders of ``signoff sim signoff/lna.toml BENCH --schematic --corner tt``
(tt, 0 C, 1.2 V, one thread, 2026-12-24, on the earlier record of section
3.3), to start the CI budget. The table below gives the times.

=========  ============  ============  =========  ==================
Bench      ngspice       Post script   Total      Budget (extracted)
=========  ============  ============  =========  ==================
sp         0.43 s        0.31 s        0.74 s     4 s
noise      0.36 s        0.30 s        0.67 s     3 s
startup    3.6 to 3.7 s  none          3.7 s      none set
=========  ============  ============  =========  ==================

The spec check of ``signoff run signoff/lna.toml`` took 38 s for the three
benches at 66 points each in the CI run on 8 cores (2026-12-24). The budgets
are for the extracted core and are measured again when it exists.

10 History of the record
========================

The core's first record had Lg of w 14 um, d 200 um, 4 turns (6.73 nH
effective) and Ls of w 20 um, d 280 um, 1 turn (0.689 nH effective). With the
plain replica bias its match was centred at 48.7 ohm. Ls was then raised to
d 320 um (0.799 nH effective) so that a doubled Ls would fail S11. This
centred the match at about 54 ohm at tt, 27 C, 1.2 V and lowered S21 there
from 17.92 dB to 17.41 dB. That Ls was chosen for a planted fault and not from
the design's own figures, and the centre sweep of section 3.3 replaced both
spirals with those of the 50 ohm centre.

Over the 66 points the present record has 0.54 dB more worst S21 than the
earlier one (17.359 dB against 16.824 dB), 1.28 dB lower worst S11 (-18.924 dB
against -17.644 dB) and 0.067 dB more worst NF (1.948 dB against 1.881 dB).
At the typical point S21 rose from 17.41 dB to 17.99 dB and NF from 1.683 dB
to 1.750 dB.
