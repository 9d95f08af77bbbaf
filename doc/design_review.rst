Design review
=============

1 Findings of the plan review
-----------------------------

The table below keeps each finding of the plan's design review with its failing case, its severity, the fix or the reason for none, and the test or run that covers it in the project. Findings R1 to R10 come from the first review of the plan, R11 to R14 from the review of its changed sections after the first primitives landed, and R15 and R16 from the review of release 0.1. A finding that nothing covers yet says so.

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
     - Replica bias, M1 near 4.2 to 4.6 mA at tt, a most-current point at most 5.7 mA. The bias is a cascoded replica whose cascode shares M2's gate line, with an amplifier that holds the IBIAS node at 0.7 VDD (doc/sizing.rst, section 8), so the copy ratio stays within 19.61 to 19.80 over every condition of its study.
     - The most-current point of ``python -m areprim.sizing`` (ff_rbcs_cbcs, 50 C, 1.32 V) draws 4.761 mA, 4.861 mA with an allowance of 0.1 mA for the branches of release 0.3 (doc/sizing.rst, section 5.1), held by tests/test_sizing.py (test_most_current_point). The row idd on the schematic in ``signoff run signoff/lna.toml`` is met at all 66 points (worst 4.782 mA, at ff_rbcs_cbcs, 0 C, 1.32 V). Mismatch is held by the own row idd_mc (R16, L3). The extracted core is not built yet (lna:spec:idd).
   * - R2
     - The padded gate of the first plan gives 16.8 dB at tt and 15.99 dB at tt_rbcs_cwcs, 50 C, 1.08 V; at Q = 8 S21 is 14.4 dB.
     - high
     - No added gate-source capacitor, a least-gain point that must show 16.5 dB before layout, and each spiral's Q stated from its geometry.
     - The spiral model's Q test against a conductor-loss hand calculation (tests/test_spiral.py). The least-gain point of ``python -m areprim.sizing`` (ff_rwcs_cwcs, 50 C, 1.08 V) gives S21 17.36 dB and NF 1.90 dB on the schematic, held by tests/test_sizing.py (test_least_gain_point), with NF 2.60 dB there when the substrate resistance is a third of the model's and 2.13 dB at a ring's 0.687 of it (doc/sizing.rst, sections 5 and 7). The extracted core is not built yet (lna:spec:s21, lna:spec:nf).
   * - R3
     - 66 points at 15, 15, 40 and 40 s per run is about 110 minutes of CI on 2 cores.
     - high
     - Per-run budgets of 4, 3, 8 and 8 s, to be measured on the extracted LNA.
     - On the extracted core one run at tt, 27 C, 1.2 V took 0.49 s for sp, 0.50 s for noise and 3.44 s for startup (ngspice and post script, one thread, ``python -m areprim.lna_study``), against budgets of 4 s and 3 s for sp and noise. ``signoff run signoff/lna.toml`` ran 66 points of sp, noise and startup and 40 mismatch samples of sp in 41 s on 8 cores, and the whole CI job's time stands in doc/lna.rst, section 8. The compress and twotone benches are not built yet.
   * - R4
     - Doubling Ls does not fail S11 when the match is centred at 46 ohm.
     - high
     - Lower Lg loss, a 2 Ls sweep in sizing.py, and the fault ls_doubled kept as a miss where no equally strong design catches it. The centre a little above 50 ohm was withdrawn (R15).
     - The doubled-Ls sweep of ``python -m areprim.sizing``: with Ls at 1.323 nH against 0.661 nH no point of the 66 fails S11, worst -12.35 dB at ss_rwcs_cwcs, 0 C, 1.32 V, while S21 falls under 15 dB at 6 points, least 14.90 dB at ff_rbcs_cbcs, 50 C, 1.08 V (doc/sizing.rst, section 6). The match is centred at 48.0 ohm at tt (section 3.3), and every centre of the sweep gives the same result. The planted fault is not built yet (unbuilt:fault:ls_doubled, whose reason carries the figures).
   * - R5
     - A spiral drawn by the kit's inductor2 PCell is matched by the kit's LVS deck but fails on d (124.02 um measured against 100 um given) and fails DRC on the grid and on 45 degree edges.
     - high
     - The spiral generator draws every vertex on the 5 nm grid with exact 45 degree edges, draws each turn as its own TopMetal2 polygon because the deck counts those polygons as turns, and writes into the schematic the w, s, d and nr_r that the deck measures.
     - The drc and lvs items of spiral_test in signoff/primitives.toml (both pass, the deck reads w = 9 um, s = 2.5 um, d = 200 um, nr_r = 5), and the spiral geometry tests (tests/test_spiral.py).
   * - R6
     - With 70 % of the output tank in cmim, S22 is near -9.7 dB and S21 0.35 to 0.6 dB lower at the cap corners.
     - medium
     - Tank capacitance from the drain and the spiral alone (the core has no tank cmim), and the output match a series cmim of 0.49 pF.
     - The cap corners of ``python -m areprim.sizing`` give S21 of at least 17.36 dB and S22 of at most -13.84 dB at the three points' conditions (doc/sizing.rst, section 5.2), held by tests/test_sizing.py (test_cap_corners). On the schematic at 66 points the stretch row s22 is met (worst -13.01 dB at ss_rwcs_cwcs, 0 C, 1.32 V). The extracted core is not built yet.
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
     - The layout check (areprim/checks/layout.py) holds every built GDS to areprim/checks/layout_expected.toml and imports no generator. tests/test_layout_check.py fails a mirror_test with its ring cell deleted and its row unchanged, and the planted fault guard_ring_removed (tests/faults, a [[fault]] in signoff/primitives.toml, and tests/faults/test_guard_ring_removed.py) stops the ring being drawn and must fail ``make layoutcheck``.
   * - R10
     - The own TopMetal2 wide-spacing script fails every spiral while the kit's deck, which measures outside IND, is clean.
     - medium
     - Measure the rule outside the IND marker, as the kit's deck does.
     - The own rule script (areprim/checks/rules.py) measures TM2.bR on TopMetal2 outside IND. tests/test_rules.py passes a spiral of 10 um turns 2 um apart inside its marker and fails the same turns with no marker, and ``make rules`` passes spiral_test and prim_composed.
   * - R11
     - The extraction wrote Magic's capacitance of each spiral port straight to VSS and set the model's oxide capacitance to zero, so a substrate branch in the model would hang off a zero capacitor and the extracted spiral would be lossless towards the substrate. With Rsub of 300 ohm to 3 kohm per port the schematic form gave Q of 3.3 to 8.3, the extracted form 8.6 in every case.
     - high
     - Fixed. The extraction writes Magic's half capacitance of each port in series with that port's substrate branch (Rsub parallel Csub to the instance's sub net) as explicit R and C elements, and writes the inductor2 instance with cox = 0, which removes its own capacitance and its branch. An instance that sets another cox is refused.
     - tests/test_extract.py holds the extracted spiral_test's impedance at 2.38 GHz to the schematic model's within 1 % in magnitude and 0.25 degree in phase (0.72 % and 0.06 degree off), and fails the old form (tests/cases/spiral_test_old_form.spice) by the same comparison, 46 % off. tests/test_lna_layout.py holds each of Lg, Ls and Ld as placed in the extracted core to its schematic model within the same tolerance. The pex items of spiral_test, prim_composed and lna_core in ``signoff run``.
   * - R12
     - A source follower as the level shift of the cascoded replica puts the IBIAS node above VDD at mos_ss, 0 C, 1.08 V and leaves the replica cascode in triode at mos_ff, 50 C, 1.32 V.
     - high
     - The follower is ruled out. The amplifier-driven cascoded replica is chosen. Its current-mirror OTA reaches 0.107 to 0.967 V at mos_ss, 0 C, 1.08 V and 0.135 to 1.179 V at mos_ff, 50 C, 1.32 V, where the gate line needs 0.581 V and 0.427 V, and the IBIAS mirror keeps 135 mV and 189 mV above its saturation voltage there. The loop's phase margin is 117.5 and 106.1 degrees at those points, least 61 degrees near 3 MHz. Every LNA bench feeds IBIAS through a PMOS mirror from a supply at VDD.
     - The bias study (``python -m areprim.blocks.bias_study``, doc/sizing.rst, sections 8.6 to 8.8) on a stand-in of the core. tests/test_bias.py holds the ratio at tt, 27 C, 1.2 V to a hand value (19.72 against 19.80). Start-up, mismatch and the loop on the extracted core are not covered yet.
   * - R13
     - A sensor whose PMOS loop alone is cascoded reads 9.0 C low at 1.08 V and 8.1 C high at 1.32 V after a 1.2 V calibration, because the supply error comes from the NMOS device whose drain follows VDD.
     - medium
     - The NMOS pair is cascoded, its cascode gate bias derived on chip and checked at every corner.
     - Not covered yet (unbuilt:block:sensor). The study deck benches/studies/ptat_supply.sp of case C3 shows the effect.
   * - R14
     - Setting the series R from the model's own Q has no fixed point once substrate loss and self-resonance lower that Q, so R grows without bound when iterated.
     - medium
     - Fixed. The series R is ω0 L / Q with Q the conductor-loss Q (13.34 for spiral_test). All substrate loss lies in the substrate branch. The effective Q at 2.38 GHz (6.69) and the self-resonance (9.41 GHz) are printed apart by ``python -m areprim.spiral_model --report`` and never fed back.
     - tests/test_spiral.py holds the model file's impedance from ngspice .ac at 2.38 GHz to the package's closed form within 1 % and 1 degree (spiral_test at three resistivities and two other spirals), the series R the same for any resistivity, and the effective Q below the conductor-loss Q. The figures stand in doc/primitives.rst, section 1.5.
   * - R15
     - The sizing code sized Re{Zin} for 55 ohm so that a doubled Ls could fail S11, and the record's Ls had been raised to 0.8 nH for the same reason. A design choice made for a planted fault's sake breaks the rule that a design is never made weaker for a fault.
     - medium
     - Fixed. The centre is chosen by ``sizing.pick_centre`` from a sweep over 45, 50, 55 and 60 ohm on the worst S11, NF and S21 over the 66 points alone (doc/sizing.rst, section 3.3). 50 ohm is chosen, and the record takes its spirals (Lg w 16 um, d 220 um, 4 turns; Ls w 20 um, d 270 um, 1 turn). The rule was written after the sweep's figures were seen. Least worst NF alone would pick 45 ohm, which is 0.011 dB better in NF and 3.3 dB worse in S11. The doubled-Ls result follows the choice, and S11 then fails at none of the 66 points.
     - The centre sweep of ``python -m areprim.sizing``. tests/test_sizing.py holds the rule (unequal figures in both orders, a centre 0.01 dB short of the gain or of each row, equal shares, garbled figures). The pending row unbuilt:fault:ls_doubled carries the doubled-Ls figures.
   * - R16
     - The sp bench's operating point is not always the physical one. Sample 612240194 of a 300-sample draw (``signoff sim signoff/lna.toml sp --samples 300 --seed 20261224``) at ff_rbcs_cbcs, 50 C, 1.32 V solved to idd 1722.7 mA with the cascode gate line near -1.35e14 V and IBIAS at 0 V, and a nonphysical point that gave plausible figures would pass a row unseen.
     - high
     - Fixed. ngspice's first Newton pass from its zero start settled on a root of the device models far outside the rails. The cascode gate line is held at VDD only through an rppd, whose model current saturates at a large voltage, so the line can balance there against the gates' model currents. The sp, noise and startup benches set ``.option noopiter``, which runs gmin stepping first. Every bench of the core writes its operating point, and the post script holds each net within 0 V to VDD with a 10 mV margin before it prints any figure (doc/measure.rst, section 5). signoff voids every figure of a run whose post script fails. The mirror and composed benches of the primitives carry the same check.
     - tests/test_nonphysical_sample.py keeps the sample (tests/cases/lna/sample_612240194): under the bench of release 0.1 it gives 1722.7 mA and fails the check on xdut.casgate, under the bench 4.447 mA and passes. tests/test_operating_point.py holds the check's limits and inputs. The own row idd_mc (40 samples at ff_rbcs_cbcs, 50 C, 1.32 V) binds on the extracted core in ``signoff run signoff/lna.toml``, and every run of the sp, noise and startup benches there passes the rail check. The same draw rerun on the schematic's benches gives 300 physical samples from 4.118 to 5.224 mA.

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
     - The bias study compares the C2 replica (19.78 to 24.40), the plain diode replica (17.94 to 24.19) and the chosen cascoded replica (19.61 to 19.80) over 33 conditions, IBIAS fed through a PMOS mirror in every run (doc/sizing.rst, section 8.5), and tests/test_bias.py holds the ratio of the plain and cascoded biases at one point to hand values.
   * - C3
     - A sensor trimmed at 27 C and the bench's own supply shows no supply error at 27 C by construction.
     - medium
     - Holds, and the error is larger than the case assumed. The study benches/studies/ptat_supply.sp (ngspice 45, mos_tt, 27 C) gives VPTAT of 74.32, 76.83 and 79.09 mV at 1.08, 1.2 and 1.32 V against 259.6 uV/C, so a part calibrated at 1.2 V reads 9.68 C low at 1.08 V and 8.71 C high at 1.32 V. The larger cause is the drain of the 8x device following VDD, not the PMOS loop: a cascoded pair brings the error to 1.33 C, and a cascoded pair with longer PMOS to 0.96 C. The sensor must be calibrated once per corner and sample at 27 C and 1.2 V, that calibration kept at every temperature and supply in the sensor and trimmed benches, and its pair cascoded. The sensor is not built yet.
     - Not covered yet (unbuilt:study:trim_code, unbuilt:block:sensor). The study deck is kept for the sensor's design.

3 Review of the built primitives
--------------------------------

The spiral, its model, the project's extraction and the unit mirror were reviewed as built, because the spiral departs from the plan (each turn is its own TopMetal2 ring, joined to the next by a TopMetal1 jumper). The review ran a study LNA at schematic level (ngspice 45, the kit's MOS corners, 300 um M1 and M2, the three spirals from the project's model) and an independent partial-inductance sum of the drawn turns. Its findings are kept below. A finding that is fixed names the test that covers it. The others stand for the LNA's issues, and the study figures are those of the review's runs, not of a signed-off block.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - No mutual inductance between spirals in the model or the extraction. A filament sum gives k of -0.023 between Lg and Ld with keep-outs abutting and -0.013 at 50 um. In the study LNA k = -0.013 gave mu_min 0.988 and S11 -7.7 dB, which sign-off could not see.
     - high
     - Not fixed yet: the LNA layout is not built. The extraction must write the coupling of every pair of spirals, and the layout check must hold the spirals far enough apart that the coupling stays near 0.003.
     - Not covered yet (lna:spec:mu, lna:spec:s11, unbuilt:check:layout).
   * - B2
     - The spiral's substrate capacitance goes to an ideal VSS, with no substrate resistance. In the study LNA a series resistance of 50 to 500 ohm per port moved NF from 1.72 dB to 2.14 to 3.36 dB.
     - high (risk)
     - Fixed in the model and the extraction (see R11 and R14). Each port's oxide capacitance is in series with a branch of Rsub = 1570.5 ohm parallel Csub = 33.55 fF on spiral_test, from the kit's bulk resistivity of 50 ohm cm over the footprint taken as a disc on a half-space. The effective Q of spiral_test at 2.38 GHz is 6.69 against 13.34 from conductor loss. The LNA's NF with this loss is not yet known.
     - tests/test_spiral.py and tests/test_extract.py (rows R11 and R14). The NF itself is not covered yet (lna:spec:nf).
   * - B3
     - The model's capacitance counted the metal area alone (65 fF per port on spiral_test) while the extraction carries Magic's 158 fF, so a match centred on the schematic moved from S11 -18.0 to -11.2 dB after extraction in the study LNA.
     - high
     - Fixed. The model's capacitance to substrate is the area and the fringe of every edge, from the nominal values of the kit's Magic extraction rules, with the shielding of facing 0 and 90 degree edges that Magic applies. On spiral_test it is 311.70 fF against 311.94 fF from Magic on the spiral alone. Magic counts the whole fringe of 45 degree edges that face another turn, and the model follows it, so both may be about 30 % above the real spiral (217.1 fF with every facing edge shielded). No field solver is used to settle this.
     - tests/test_spiral.py compares the model with Magic on four spirals within 2 % and holds a hand calculation of spiral_test's terms.
   * - B4
     - The model's resistance has no corners. Magic's rules give TopMetal2 from 7.5 to 14.5 mohm/sq, which moved S21 by 2.5 dB in the study LNA, more than the 2 dB trimmed-spread goal.
     - high
     - Not fixed yet. The kit's cornerRES holds no metal corner, so the model needs its own resistance scale tied to the resistance corners, and the trim budget must carry the term.
     - Not covered yet (lna:spec:s21, trim:goals:s21_spread_trimmed_db).
   * - B5
     - The model's resistance has no temperature coefficient. An assumed 0.35 %/K lowers S21 by 0.32 dB at 50 C in the study LNA.
     - medium
     - Fixed. The coefficient comes from the kit's process specification ("SG13G2 Process Specification", section 2.13): 3800 ppm/K for TopMetal2 and 3700 ppm/K for TopMetal1, referred to 27 C. The model's series resistance carries TopMetal2's coefficient as tc1, referred to 27 C by a model of its own whatever tnom a deck sets, so on spiral_test R is 10.27 ohm at 0 C, 11.45 ohm at 27 C and 12.45 ohm at 50 C (doc/primitives.rst, section 1.4). In the LNA's sizing it lowers S21 at the least-gain point by about 0.18 dB, to 16.82 dB.
     - The temperature tests of tests/test_spiral.py (ngspice .ac of the model file at 0, 27 and 50 C against the closed form, R at 50 C against 1.0874 times R at 27 C, garbled coefficients) and the rerun of ``python -m areprim.sizing`` and ``signoff run signoff/lna.toml`` on the new model (doc/sizing.rst, sections 5 and 9).
   * - B6
     - The modified Wheeler expression is 5 to 6 % above a partial-inductance sum of the drawn turns (10.21 against 9.68 nH on spiral_test). A 4 % change of Lg moved S11 by 2.4 dB in the study LNA.
     - medium
     - The model keeps Wheeler, which the specification names. A partial-inductance sum of the drawn path (spiral_model.inductance_partial) stands beside it and gives 9.66 nH for spiral_test, 5.6 % below Wheeler, so the LNA's sizing must allow for a model L about 5 % high.
     - tests/test_spiral.py holds the sum against Grover's square loop and a circular loop, against Wheeler and the current-sheet expression on four spirals within 8 %, and its convergence with the filament count.
   * - B7
     - The capacitance is lumped half at each port, so the model self-resonates near 4.0 GHz with one port grounded. A four-section ladder changed k_min from 2.07 to 1.80 in the study LNA.
     - low
     - Not fixed yet; the stability rows keep their margin in the study.
     - Not covered yet (lna:spec:k).
   * - B8
     - The resistance is fixed at its 2.38 GHz value, which overstates the loss at low frequency. mu_min at 0.1 GHz stayed above 1 with the resistance at DC in the study LNA, so no verdict flips.
     - low
     - None needed now. The sp bench must print mu_min to six significant digits.
     - The sp post script prints k_min and mu_min to six significant digits (doc/measure.rst, section 1.2). On the schematic core mu_min is 1.00003 at 0.1 GHz, where the output port is nearly lossless and mu tends to 1/abs(S22) (``signoff run signoff/lna.toml``, finding L5), so the low-frequency margin is thin but real, and stays open on lna:spec:mu.
   * - B9
     - The extraction counted the lead pads twice, once with the spiral and once with the top cell's pins: 322.5 fF against 316.48 fF for Magic on the whole cell.
     - low
     - Fixed. The spiral-alone run keeps only the metal inside the marker, and the lead pads go to the wiring run. The composed total of spiral_test is 317.79 fF against 315.50 fF from Magic on the whole cell (0.73 %).
     - tests/test_extract.py holds the composed total within 1 % of Magic on the whole cell.
   * - B10
     - The unit mirror's ratio depends on its output voltage (0.987 to 1.002 at 0.45 V, 1.05 to 1.07 at 0.9 V). Feeding the replica bias, whose top must follow M1's drain (case C2), it would add 3 to 5 % to IBIAS.
     - medium
     - Fixed by the choice of bias. The amplifier holds the IBIAS node at 0.7 VDD, so the feeding mirror sees a held node (doc/sizing.rst, section 8.1). The trim DAC of release 0.3 must still be checked at that node.
     - The bias study's headroom table (doc/sizing.rst, section 8.7). The DAC's own output is not covered yet (unbuilt:block:trim_dac).
   * - B11
     - The mirror record refuses odd finger counts, so M1's replica for N = 20 (3 fingers of 5 um) can't be drawn by it, and the L = 3 um unit of mirror_test can't serve as M1's replica.
     - medium
     - Fixed in the schematic. The bias draws its replica as a unit of M1 (2 fingers of 10 um at L 0.13 um against M1's 40, N = 20) from its own record, not from the mirror record. The layout of release 0.2 must draw it so.
     - tests/test_bias.py checks the replica's devices against its record. The layout is not covered yet (the rows ``lna:spec:*``, open until the layout of release 0.2).
   * - B12
     - The jumpers and their eight extra via pads add 0.58 ohm, so Q is 13.3 against about 14.05 for a continuous spiral.
     - low
     - None: the kit's deck counts TopMetal2 polygons as turns, so the turns must be separate. Longer via pads could halve the via term.
     - The spiral model's report (``python -m areprim.spiral_model --report``).

4 Review of the remaining primitives and the own checks
-------------------------------------------------------

One fresh reviewer examined the common-centroid pair, the binary-weighted array, the n-well ring, the MIM array, the rppd resistor, the composed cell, the own rule script and the layout check as built. It ran short schematic decks with the kit's models (a 200-sample Monte Carlo of the array with the kit's mismatch library, seeds 5000 to 5199) and tried to fool both checks with drawn cases. It did not run a whole sign-off, a Monte Carlo on the extracted array or the array at all 66 points, and it left out the spiral, its model and the extraction. Its findings are kept below. Figures that no test of the project makes are those of the review's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Metal under a spiral passed every check. A closed Metal3 loop 4 um wide under the inner turn of spiral_test, and a 120 um Metal1 plate in its hollow centre, passed the layout check, the own rule script and the kit's DRC and LVS. A filament estimate put the loop's coupling at k = 0.52, which lowers Q from 13.3 to about 4.7.
     - high
     - Fixed. Inside the outer turn the layout check allows only the spiral's own layers, and every TopMetal1 shape there must meet a TopVia2 pad.
     - tests/test_layout_check.py: the Metal3 loop, the Metal1 plate and a loose TopMetal1 loop must fail.
   * - P2
     - A floating n-well guard band passed. With the Via1 cuts that tie the band of prim_composed to VDDF taken away, the layout check, LVS and DRC all passed, because LVS reads the tie as a wire.
     - medium
     - Fixed. A ring row names its net, and the layout check traces the ring's Metal1 through the vias to that label. Every ring row now names one.
     - tests/test_layout_check.py: the untied band and a row naming another net must fail.
   * - P3
     - The array's step error under mismatch depends on its input current. The spread of the code 7 to 8 step of binary_array_test was 0.101 LSB at 20 uA (worst 0.28 LSB in 200 samples), 0.135 LSB at 10 uA, and 0.182 LSB at 4 uA with 4 samples over 0.5 LSB. At ff, 0 C, 1.08 V and 20 uA it was 0.122 LSB (worst 0.42 LSB). A unit of 4 um by 2 um gave 0.096 LSB at 4 uA.
     - medium
     - Not fixed here: the unit and the reference current are chosen with the trim DAC. Its pending row carries the rule that 0.5 LSB must be at least 4.5 sigma of the major-carry step at the DAC's real reference current, or the unit enlarged.
     - Not covered yet (unbuilt:block:trim_dac, trim:spec:dac_dnl_mc).
   * - P4
     - The composed cell's spiral and MIM array resonate near 6 GHz, so the ripple on VDDF is 1.4 to 1.7 dB above that on VDD at 2.38 GHz, while the datasheet called VDDF a filtered supply.
     - medium
     - The datasheet now says that the LC is no filter and gives the ripple at every corner. The cell tests composition only.
     - benches/composed.sp prints ripple_db at every corner in ``signoff run signoff/primitives.toml``.
   * - P5
     - The pair draws A and B equal, so it can't draw the sensor's pair at an area ratio of 8.
     - medium
     - Not fixed here: the sensor issue must add a ratio to the pair's record or name the generator of its pair.
     - Not covered yet (unbuilt:block:sensor).
   * - P6
     - The array's gain moves with its output voltage (0.463, 0.498 and 0.530 of IIN per code at 0.25, 0.424 and 0.8 V at tt), and with a PMOS diode load the output node follows the code, which adds a step error of 0.06 to 0.08 LSB and falls to 0.28 V at code 15 at ss, 0 C, 1.08 V.
     - low
     - Not fixed here: the trim DAC must hold its output with a cascode or a regulated node, or its bench must run on the real load.
     - Not covered yet (unbuilt:block:trim_dac, trim:spec:dac_dnl).
   * - P7
     - LU.b accepted a p+ island with no contact as a tie, as the kit's deck does.
     - low
     - Fixed. The own rule script counts only a p+ tie that holds a contact under Metal1.
     - tests/test_rules.py case lu_b_bare_tie, which the kit's deck passes by design.
   * - P8
     - A guard ring with one contact on each side passed the layout check.
     - low
     - Fixed. No part of a ring's Activ may lie more than 6 um (the kit's LU_d) from a contact.
     - tests/test_layout_check.py case mirror_sparse_contacts.
   * - P9
     - One dummy finger at each end leaves the outer units (A of the pair, bit 3 of the array) with other neighbours than the inner ones. The kit's models carry no stress term, so no simulation shows it.
     - low
     - None in the models. The records allow more dummy fingers, and the datasheet states the risk.
     - No run can cover it.
   * - P10
     - The pair's wiring capacitance is asymmetric beyond the totals in the datasheet (DA to VSS 0.69 fF against DB to VSS 0.21 fF, GA to VSS 1.88 fF against GB to VSS 1.34 fF).
     - low
     - Not fixed: it does not matter for a DC pair. A pair for the differential LNA must shield or interleave its buses.
     - Not covered yet (unbuilt:variant:differential).
   * - P11
     - The composed cell's input level was not stated. At 0.6 V on the pair's gates the tail node falls to 0.155 V and the tail current to 144 uA against 173 uA at 0.8 V.
     - low
     - The datasheet states the input level.
     - Datasheet of the composed cell (doc/primitives.rst, section 9.4).

5 Review of the substrate branch and the measurement code
---------------------------------------------------------

The spiral model's substrate branch, the extraction that keeps it, the measurement code (S-parameters, K, mu, Touchstone and NF) and the NF check on the resistive pad changed the architecture, so one fresh reviewer examined them as built at commit d7da2e4. It solved the footprint's spreading resistance numerically, ran short ngspice decks against its NF code and its file readers, and ran the pad bench at tt. It did not run pytest or a whole sign-off, and it left out the inductance code, Magic's capacitance rules, the Touchstone writer, the pad's layout and spirals deep in a hierarchy. Its findings are kept below, with figures from the review's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The half-space return is optimistic. A p-tap ring 27 um past the footprint's edge lowers the branch resistance to 0.687 of the half-space value, and because that resistance lies above the oxide's reactance the loss rises. The effective Q of spiral_test falls from 6.69 to 5.92 and an ideal LNA input's NF rises from 1.61 to 1.74 dB (1.79 to 1.93 dB at the kit's least resistivity).
     - medium
     - Not fixed in the model, which has no knowledge of where a block puts its rings. The datasheet states the effect (doc/primitives.rst, section 1.7), and the LNA's sizing must show its NF with the substrate resistance scaled by a factor of 3 either way, which covers the ring's 0.687.
     - The substrate sweep of ``python -m areprim.sizing`` (doc/sizing.rst, section 7): a third of the substrate resistance raises the core's NF by 0.66 to 0.70 dB, to 2.60 dB at the least-gain point, 0.10 dB over the 2.5 dB of that point and 0.40 dB under the NF row. At the ring's 0.687 the least-gain point gives 2.13 dB. The larger Lg of the centred match (R15) raised the third's figure from 2.37 dB. The extracted core is not built yet (lna:spec:nf).
   * - V2
     - A port source used as the noise input puts the port's own 50 ohm in series without noise, and the source check still passes. A deck at 50 C with a 50 ohm shunt and a VCCS printed 7.37 dB where 3.25 dB is right (the closed form 10 log10(1 + T / T0) of a 50 ohm source into a 50 ohm shunt at 50 C).
     - medium
     - Fixed. The NF post scripts read the bench deck ($SIGNOFF_DIR/run.sp under signoff) and fail unless vsource is a plain voltage source without portnum, rsource sits on its node and rload is present. Files that the deck includes are not read, and a noiseless element placed between rsource and the circuit under another name is not seen.
     - tests/test_measure_noise.py runs the review's deck (tests/cases/measure) through the post script, which must fail.
   * - V3
     - The extraction did not check the spiral's substrate net. A schematic instance on a net the layout lacks was written with both branches floating, losing the oxide capacitance and the substrate loss.
     - low
     - Fixed. The extraction fails where the instance's substrate net is not among Magic's nets.
     - tests/test_extract.py, test_spiral_substrate_on_a_net_the_layout_lacks_fails.
   * - V4
     - A deck that runs the noise analysis twice and writes ``setplot noise1`` reports the first run (3.25 dB where the second gives 0.46 dB), and the script can't tell.
     - low
     - Fixed. The NF post scripts fail a deck with more than one noise analysis, and doc/measure.rst says that a deck runs one.
     - tests/test_measure_noise.py runs the review's deck, which must fail.
   * - V5
     - K and mu of a lossless two-port read from wrdata's 8 digits fall a few parts in 1e8 under 1, and an exactly unilateral two-port is refused.
     - low
     - None needed. Both err the safe way, and an unstable two-port still fails (K of 1.35 with abs(Delta) of 2.25 gives mu of 0.44). doc/measure.rst states the limit.
     - The stability tests of tests/test_measure_sparams.py.

6 Review of the LNA core, its bias and its sizing
-------------------------------------------------

The bias, the schematic-level LNA core, its benches and the sizing code were new, so one fresh reviewer examined them as built at commit ce96264. It ran VDD ramps from 0 V with every node discharged, operating points from four initial guesses, 40 mismatch samples of the sp bench, the planted faults of the plan as edited netlists at 66 points, a stability sweep from 1 MHz to 20 GHz and the bias loop by double injection on the real core. It did not review the noise bench and post scripts beyond K and mu, the spiral picker in detail, the substrate study, start-up with IBIAS arriving after VDD, or the process crossings. Its findings are kept below, with figures from the review's runs. The start-up runs, a single stable state and the faults cascode_gate_shorted (S21 -117 to 7.6 dB at all 66 points) and a removed cascode decoupling (mu 0.88 to 0.99) came out clean.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The record held M1's size twice, in the input device and in the bias's replica, and nothing checked that they agree. M1 halved alone halves its current and fails S21 at 33 of 66 points (NF passes, at most 2.57 dB). M1 halved with its replica keeps its current (idd 4.69 to 4.89 mA), so neither S21 (17.39 to 18.06 dB) nor NF (at most 2.10 dB) fails, while S11 fails at every point (-4.0 to -5.5 dB).
     - high
     - Fixed in the record. LnaRecord refuses a bias whose replica is not a unit of M1. The plan's fault input_width_halved names spec:nf or spec:s21, which the consistent fault does not fail, so the fault must be listed against spec:s11 or kept as a miss when it is built.
     - tests/test_lna_core.py (test_bias_replica_unlike_m1_fails, test_m1_halved_without_its_replica_fails). The fault is open (unbuilt:fault:input_width_halved, whose reason carries the figures).
   * - L2
     - The doubled Ls fails S11 by at most 0.66 dB, at 9 of 66 points. A patch that doubles the turns at the same d fails S11 everywhere (-5.8 to -7.3 dB), so the outcome depends on how the patch doubles Ls, and extraction may remove the margin. S21 fails at every point (14.18 to 14.84 dB).
     - medium
     - Not fixed here: the fault is built in release 0.2. Its patch must use the spiral of twice the effective inductance and be run on the extracted core. On the record centred at 50 ohm (R15) the doubled Ls fails S11 at none of the 66 points (worst -12.35 dB) and S21 at 6 (least 14.90 dB), so the fault must be listed against spec:s21 or kept as a miss.
     - Not covered yet (unbuilt:fault:ls_doubled, whose reason carries the figures).
   * - L3
     - The replica's mismatch is left out of the most-current point. Over 40 samples idd at ff_rbcs_cbcs, 50 C, 1.32 V spans 4.29 to 5.24 mA (sigma 0.231 mA), about 5.5 mA at 3 sigma with the 0.1 mA allowance, and the least-gain S21 falls to 16.69 dB.
     - medium
     - Not fixed yet. A replica of 4 to 8 fingers (N of 10 or 5) would narrow the spread at more current in the bias, which the next sizing must weigh. The spread is stated in the pending reason of lna:spec:idd.
     - The own row idd_mc in signoff/lna.toml holds idd at the specification's 6 mA on 40 samples at ff_rbcs_cbcs, 50 C, 1.32 V, printed as a stretch row until the core has a layout (R16). Its figures stand in doc/sizing.rst, section 5.3.
   * - L4
     - The most-current point holds only for the bench's 245 uA. idd moves by 17.5 uA per uA of IBIAS reference at ff, 50 C, 1.32 V (5.697 mA at 300 uA), and the bench mirror delivers 93.8 % of its reference at ss, 1.08 V.
     - medium
     - Not fixed here: the trim DAC's highest code must keep the most-current point under 5.7 mA. The rule stands in the pending reason of unbuilt:block:trim_dac.
     - Not covered yet (unbuilt:block:trim_dac).
   * - L5
     - The margin of mu at 0.1 GHz is set by the output port (abs(S22) 0.99996), not the input, and is the port's own loss, five orders above round-off. Above 1 GHz mu is at least 1.0064 and K at least 2.1.
     - low
     - The pending reason and row B8 now name the output port.
     - ``signoff run signoff/lna.toml`` (mu on the schematic at 66 points).
   * - L6
     - The K and mu rows can't see the bias loop, whose crossing lies near 65 MHz. On the real core its phase margin is 104, 110 and 99 degrees at tt, ss 0 C 1.08 V and ff 50 C 1.32 V, least 69 to 78 degrees near 3.5 MHz, and no bench holds it.
     - medium
     - A start-up bench (benches/startup.sp) holds the settled current after a 10 ns and a 10 us VDD ramp from 0 V to the operating point within 1 %. Its own row in signoff/lna.toml is a stretch row until the core has a layout, because its layout item would fail and only tool rows may join the pending list. The loop's phase margin is not held by a bench yet.
     - tests/test_startup_bench.py gates the row at tt, ss and ff (an opened tail feed must fail it), and ``signoff run signoff/lna.toml`` prints it at 66 points (largest deviation 4.3e-5). The phase margin is not covered yet.
   * - L7
     - The reasoning for kappa = 20 in the noise expression is wrong. A full derivation for the series-matched input gives the uncorrelated induced gate noise as alpha delta (1 + 1/(4 Q^2)) / (5 gm Rs), which is kappa near 4.8, and hand F - 1 of 0.489 against 0.474 from ngspice, so the present agreement within 30 % rests partly on the wrong kappa.
     - low
     - Fixed. kappa is computed as 5 / (1 + (omega0 Cgs Rs)^2) from M1's operating point (``sizing.induced_gate_kappa``), which is 4.791 at the record's point. The hand F - 1 is 0.519 against 0.496 from ngspice at tt, 27 C, 1.2 V, +4.6 % against the tolerance of 30 % (doc/sizing.rst, sections 3.2 and 4).
     - tests/test_sizing.py (test_kappa_at_one_point, test_gate_term_is_the_series_matched_form, test_noise_terms_at_one_point) and the comparison of ``python -m areprim.sizing``.
   * - L8
     - The bias study cited its own subsections by their old numbers.
     - low
     - Fixed in doc/sizing.rst.
     - None needed.

7 Review of the core's layout and extraction
--------------------------------------------

Release 0.2 drew the core, extracted it with its spirals and ran the rows on the extracted netlist. Findings E1 to E6 and E8 came up while the layout was built and signed off. The layout, the extraction and the re-centring were then given to one fresh reviewer, whose findings stand as E7 and E9 to E16 with the figures of its runs (netlist edits of the extracted core at 66 points, the kit's antenna deck, an operating point of one 400 um device). Its runs were made on the layout before E9's fix, with each MOS finger a device of its own and pre_layout = 0 on every device. The reviewer did not review the bias block beyond its connectivity, and ran no start-up transient, mismatch or crossing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - M1's and M2's source and drain strips took Via1 over the whole finger, so their Metal2 strips ran side by side. The extracted netlist held 111 fF from M1's drain to its source and as much across M2, and K fell to -2.2 above 8 GHz.
     - high
     - Fixed. Sources take their vias on the lower 40 % of each finger and drains on the upper 40 %. The coupling is 47 fF, most of it the kit cell's own Metal1.
     - tests/test_rf_row.py (test_source_and_drain_strips_never_run_side_by_side). The k row of ``signoff run signoff/lna.toml``.
   * - E2
     - Magic read the cut layout hierarchically and gave the whole diffusion of abutted kit cells to one device and none to the others, where the kit's model put its own estimate. The rows carried about twice their junction area and the extracted S21 fell by 2.5 dB.
     - high
     - Fixed. The cut layout is flattened before Magic, as the sign-off reads a cell.
     - tests/test_extract.py (test_extracted_row_gate_capacitance_matches_the_schematic).
   * - E3
     - Magic writes each finger as a device of its own, and the kit's model counts part of its layout estimate once per device. A 40-finger row as 40 devices carries 622 fF of gate capacitance against 466 fF as one device of 40 fingers, and the extracted core lost 1.2 dB of S21 to it.
     - high
     - Fixed. The extraction merges fingers of one model and size on the same nets into one device with w and ng summed and each side's junctions added up, as the schematic writes the device.
     - tests/test_extract.py (test_parallel_fingers_merge_into_one_device and the cases beside it, test_unmerged_fingers_carry_a_third_more_gate_capacitance).
   * - E4
     - GFil.i limits a GatPoly fill exclusion to 400 um square, and the markers of Lg and Ld are wider, so the kit's deck failed every large spiral.
     - medium
     - Fixed. A marker wider than GFil.i cuts its GatPoly exclusion into tiles with 3 um slots, one row of the kit's fillers wide. The layout check allows bare strips no wider than a slot in the GatPoly exclusion of such a marker only.
     - tests/test_tech.py, tests/test_spiral.py and tests/test_layout_check.py (slots at the limit, one step wider, in Metal3, and in a small spiral). The drc item of lna_core.
   * - E5
     - The rings of the gate and cascode resistors were tied to VSS only through the substrate. LVS passed, because the substrate joins them, and the layout check failed both rings.
     - medium
     - Fixed. The gate resistor's ring is tied on Metal1 to the rows' ring and the cascode resistor's by a riser to the VSS track.
     - ``make layoutcheck`` (lna_core rings 2 and 3 tied to VSS).
   * - E6
     - The extracted core of the hand sizing's record resonated near 2.2 GHz at input and output, with S22 over -10 dB at 18 of 66 points.
     - medium
     - Lg and Ld were re-sized on the extracted netlist by the hand sizing's rule for its centre (doc/lna.rst, section 5).
     - ``python -m areprim.lna_study --centre``.
   * - E7
     - The antenna rule Ant.b failed at every gate of M1 (ratio of TopMetal2 to gate area 982 against 200) and of M2, because Lg and the cascode decoupling reach the gates with no diffusion on their nets.
     - medium
     - Fixed. Each gate carries a protecting junction, an sg13_lv_nmos of 1 um held off with every terminal but the bulk on the gate's net, in the schematic and the layout, with a p+ tie beside M2's within LU.b. The kit's dantenna diode was tried first and passed the deck, but its model's transit time of 0.7 us slowed the start-up bench from 2.5 s to over 100 s per run. A protecting device with its gate on VSS failed Ant.e on VSS's own metal.
     - The kit's antenna deck (``run_drc.py --antenna_only``) on lna_core finds no violation. It was run once outside CI, because ``signoff`` runs no antenna rules.
   * - E8
     - The input block's cmim was two units side by side and took the room the cascode decoupling needed beside M2's gate (E9).
     - low
     - The drawn record stacks the two units in one column. The capacitance and the schematic are unchanged.
     - tests/test_lna_core.py (the devices asked of the record).
   * - E9
     - The cascode decoupling sat above the rows and reached M2's gate through a riser, a channel track and its top-plate rail, and VSS through another riser and the channel, about 0.47 nH and 3.1 ohm that the extraction leaves out. With 0.1 nH added in series, mu fell below 1 at 14 of 66 points, with 0.47 nH at all 66 (least mu 0.764 at 10 GHz).
     - high
     - Fixed. The decoupling sits beside the rows' ring, its top-plate rail strapped to M2's gate pad over 9 um of TopMetal1 and its bottom plate tied on Metal5 to the ring beside it, which joins Ls's LB pad on Metal1.
     - The floorplan (doc/lna.rst, section 4.1). No bench adds the path's inductance.
   * - E10
     - The extraction wrote pre_layout = 0, as the sign-off's own Magic extraction does, which removes the kit's layout estimate (Cgs with overlap of a 400 um device from 287 to 195 fF, its gate-drain overlap from 163 to 114 fF), while Magic extracts only about 9 fF of it. With pre_layout = 1 the same netlist failed S21 at 3 points.
     - high
     - Fixed. The extraction keeps the model's own estimate (pre_layout = 1) and merges fingers (E3), so that the estimate counts once. The sign-off's own extractions of the primitives still carry pre_layout = 0, which no row of theirs depends on.
     - tests/test_extract.py (the extracted row's gate capacitance lies 0 to 10 % above the schematic's).
   * - E11
     - A shorted dummy (drain, gate and source on one net) got the leftover diffusion of its net a second time from Magic, 41.8 um2 on M1's source and 77.8 um2 on the middle node, and the other dummy got none, where the kit's model put its own estimate.
     - medium
     - Fixed. A shorted device's junctions are left to the kit's estimate from its size.
     - tests/test_extract.py (test_shorted_device_leaves_its_junctions_to_the_kit).
   * - E12
     - The spirals' coupling is not in the extracted netlist. Added as mutual inductors (k -0.0108, -0.0090 and -0.0009), it moved S11 by -1.1 to +1.3 dB and lowered K by up to 0.3, every row still met.
     - medium
     - The sign-off refuses elements of an extracted netlist that are not kit devices, resistors or capacitors, so the coupling is carried in a study of the benches.
     - The coupling study of ``python -m areprim.lna_study`` (doc/lna.rst, section 7).
   * - E13
     - M1's gate resistance is modelled nowhere: the kit's model leaves it out with rfmode = 0 and the extraction has no resistance. A hand estimate is 2.2 ohm, which raised NF by 0.13 dB at tt, 0 C, 1.2 V.
     - low
     - Not fixed. The NF row keeps over 1 dB of margin. The gate bars are fed from the left end only.
     - Not covered.
   * - E14
     - The gate line, the drain line and the input lead carry no inductance in the extracted netlist.
     - low
     - Their partial inductance is added to the spirals' in a study, and every row holds.
     - The lead study of ``python -m areprim.lna_study`` (doc/lna.rst, sections 4.3 and 7).
   * - E15
     - The core has no supply decoupling of its own, so Ld's supply end is AC ground only through the bench's ideal source. With 1 nH in series with the supply S21 fell by 0.9 dB and S22 rose to -5.9 dB at tt, 0 C, 1.2 V.
     - low
     - Not fixed. The datasheet states that VDD must be decoupled at the pin (doc/lna.rst, section 2).
     - Not covered.
   * - E16
     - The least mu lies at 0.1 GHz at every point (1.00003 to 1.0001), where both ports are nearly lossless, so the mu row shows nothing of the margin at high frequency.
     - low
     - Not fixed. The row is the specification's and stays. The least K (1.9 and more) and the coupling study show the margin.
     - Not covered by an own figure.
   * - E17
     - Inductance between VSS and the RF ground adds to Ls at both ports; a bond wire there fails S11 and stability.
     - high
     - The datasheet requires VSS on the RF ground with no series inductance (doc/lna.rst, section 2).
     - Not covered.
