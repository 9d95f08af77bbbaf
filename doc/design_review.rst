Design review
=============

1 Findings of the plan review
-----------------------------

The table below keeps each finding of the plan's design review with its failing case, its severity, the fix or the reason for none, and the test or run that covers it in the project. A finding that nothing covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A plain 1:20 diode mirror at 250 uA with a 300 um M1 draws 6.05 to 6.22 mA at ff and fs, 50 C, 1.32 V, because M1's drain follows VDD while the diode stays near 0.5 V.
     - high
     - Replica bias, M1 near 4.2 to 4.6 mA at tt, a most-current point at most 5.7 mA. Case C2 below shows that the plain replica fed from IBIAS does not copy the drain voltage either, so the fix is not yet a design.
     - Not covered yet: the LNA core and sizing.py are not built (pending rows lna:spec:idd and unbuilt:study:hand_sizing).
   * - R2
     - The padded gate of the first plan gives 16.8 dB at tt and 15.99 dB at tt_rbcs_cwcs, 50 C, 1.08 V; at Q = 8 S21 is 14.4 dB.
     - high
     - No added gate-source capacitor, a least-gain point that must show 16.5 dB before layout, and each spiral's Q stated from its geometry.
     - The spiral model's Q test against a conductor-loss hand calculation (tests/test_spiral.py); spiral_test's Q is stated at 13.3 in the primitives datasheet. The least-gain point is not covered yet (unbuilt:study:hand_sizing).
   * - R3
     - 66 points at 15, 15, 40 and 40 s per run is about 110 minutes of CI on 2 cores.
     - high
     - Per-run budgets of 4, 3, 8 and 8 s, to be measured on the extracted LNA.
     - Not covered yet: the LNA benches are not built (unbuilt:bench:sp and the other bench rows).
   * - R4
     - Doubling Ls does not fail S11 when the match is centred at 46 ohm.
     - high
     - Lower Lg loss, a centre a little above 50 ohm, a 2 Ls sweep in sizing.py, and the fault ls_doubled kept as a miss where no equally strong design catches it.
     - Not covered yet (unbuilt:study:hand_sizing, unbuilt:fault:ls_doubled).
   * - R5
     - A spiral drawn by the kit's inductor2 PCell is matched by the kit's LVS deck but fails on d (124.02 um measured against 100 um given) and fails DRC on the grid and on 45 degree edges.
     - high
     - The spiral generator draws every vertex on the 5 nm grid with exact 45 degree edges, draws each turn as its own TopMetal2 polygon because the deck counts those polygons as turns, and writes into the schematic the w, s, d and nr_r that the deck measures.
     - The drc and lvs items of spiral_test in signoff/primitives.toml (both pass, the deck reads w = 9 um, s = 2.5 um, d = 200 um, nr_r = 5), and the spiral geometry tests (tests/test_spiral.py).
   * - R6
     - With 70 % of the output tank in cmim, S22 is near -9.7 dB and S21 0.35 to 0.6 dB lower at the cap corners.
     - medium
     - Tank capacitance mostly from the drain and the spiral, tuning centred between the cap corners.
     - Not covered yet: the LNA core is not built (lna:spec:s21, lna:spec:s11 and the stretch row s22).
   * - R7
     - ff at 1.32 V and ff_rwcs_cwcs at 1.08 V get one code but differ by about 1.45 dB.
     - medium
     - The code also reads the supply, and the spread budget is written down.
     - Not covered yet (trim:goals:s21_spread_trimmed_db, unbuilt:study:trim_code).
   * - R8
     - A pending row with a trailing wildcard also covered a second row, so a met row could regress and stay open.
     - medium
     - Every row names one item exactly.
     - tests/test_pending.py reads signoff/pending and fails where a row's pattern names a second row's item.
   * - R9
     - A layout check that compares each GDS with a record from its own generator passes when the generator stops drawing a ring.
     - medium
     - A table written apart from the generators, and a fault patch that changes drawing code only.
     - Not covered yet: the layout check is not built (unbuilt:check:layout, unbuilt:fault:guard_ring_removed).
   * - R10
     - The own TopMetal2 wide-spacing script fails every spiral while the kit's deck, which measures outside IND, is clean.
     - medium
     - Measure the rule outside the IND marker, as the kit's deck does.
     - Not covered yet: the own rule script is not built (unbuilt:check:own_rules).

2 Cases of the second plan review
---------------------------------

The second review found the cases below by reading the plan. Each is kept with the shortest run that shows it where one was made.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - An operating-point bench can't show that the PTAT generator starts, because Newton iteration may find the wanted state where the real circuit stays at zero current.
     - high
     - Holds where the generator has a stable zero-current state. The study benches/studies/ptat_startup.sp (ngspice 45, mos_ss, 0 C, 1.08 V) shows that a plain generator with no such state starts by itself, but once a 10 Mohm bleed on the gate line makes one, op from a zero-current nodeset still reports 62.21 mV while a VDD ramp from 0 V with every node discharged stays at 1.44 nA after a 1 us and a 1 ms ramp. With a start-up branch the same transients reach 62.21 mV (ss, 0 C, 1.08 V) and 80.49 mV (ff, 50 C, 1.32 V). The sensor bench must therefore also ramp VDD from 0 V with every node discharged, fast and slow, at every corner, temperature and supply, and fail unless the settled outputs agree with the op values. The sensor is not built yet, so the rule stands in its pending row.
     - Not covered yet (unbuilt:block:sensor). The study deck is kept for the sensor's design.
   * - C2
     - The replica of M1 fed from IBIAS can't copy M1's drain voltage: its gate line is the top of the replica stack, near 0.49 V, while M1's drain is at 0.54 to 0.75 V.
     - high
     - Shown by benches/studies/replica_bias.sp (ngspice 45, mos_ff, 50 C): the replica's drain sits at 0.44 to 0.47 V, M1's at 0.54 to 0.75 V, and the current ratio moves from 21.5 to 23.9 against 20 from 1.08 to 1.32 V. The core must drive the gate line through a level shift or an amplifier so that the replica's drain can follow M1's. The LNA core is not built yet.
     - Not covered yet (lna:spec:idd). The study deck is kept for the core's design.
   * - C3
     - A sensor trimmed at 27 C and the bench's own supply shows no supply error at 27 C by construction.
     - medium
     - Holds, and the error is larger than the case assumed. The study benches/studies/ptat_supply.sp (ngspice 45, mos_tt, 27 C) gives VPTAT of 74.32, 76.83 and 79.09 mV at 1.08, 1.2 and 1.32 V against 259.6 uV/C, so a part calibrated at 1.2 V reads 9.68 C low at 1.08 V and 8.71 C high at 1.32 V. The larger cause is the drain of the 8x device following VDD, not the PMOS loop: a cascoded pair brings the error to 1.33 C, and a cascoded pair with longer PMOS to 0.96 C. The sensor must be calibrated once per corner and sample at 27 C and 1.2 V, that calibration kept at every temperature and supply in the sensor and trimmed benches, and its pair cascoded. The sensor is not built yet.
     - Not covered yet (unbuilt:study:trim_code, unbuilt:block:sensor). The study deck is kept for the sensor's design.
