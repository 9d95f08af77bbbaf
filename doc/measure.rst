..
   ======================================================================
   measure.rst            Datasheet of the bench measurement code
   ======================================================================

=================================
areprim bench measurement code
=================================

1 S-parameter figures
=====================

1.1 Design
----------

``areprim.measure.sparams`` reads the S-parameters that an ngspice ``sp``
analysis writes, prints the figures of the sp bench and writes the sweep as a
Touchstone file. It runs as the bench's post script, after each run of the
deck, in the project's root.

The S-matrix of every sweep point is taken from the file without
interpolation. The figures at the centre (2.38 GHz) come from the sweep point
nearest the centre, which must lie within 1e-6 of it, relative. Otherwise the
script fails, so the bench's sweep must hold the centre as one of its points.

The stability factors are Rollett's K and the load-side mu of Edwards and
Sinsky, with Delta = S11 S22 - S12 S21.

.. code-block:: text

   K  = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
   mu = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|)

The least K and the least mu are taken over the sweep points from 0.1 to
10 GHz, each with its own frequency. Points outside the band are read but not
counted. Where two points share the least value, the lower frequency is
printed. The least is found over the sweep's points only, so the bench's step
sets how closely a narrow dip is seen.

The script fails, and prints no figure, for any of the cases below.

- A missing, empty or unreadable file.
- A header other than the one in 1.3, a row with a wrong number of columns,
  or a value that is not a finite number (NaN, inf or a garbled word).
- Frequencies that do not rise, or a first frequency that is not positive.
- A sweep that starts above 0.1 GHz or ends below 10 GHz by more than 1e-6,
  relative.
- No sweep point within 1e-6 of 2.38 GHz.
- An S-parameter of exactly 0 at the centre, which has no value in dB.
- A K or mu that is not finite in the band, as for a two-port with
  S12 S21 = 0.

K and mu of a lossless network, read from the eight decimals that wrdata
writes, can come out a few parts in 1e8 below 1, and an exactly unilateral
network (S12 = 0) is refused, so both cases err on the safe side.

1.2 Figures
-----------

The post script prints the figures below, one a line as ``name = number``, to
six significant digits.

=============  ======  ===============================================
Figure         Unit    Meaning
=============  ======  ===============================================
s11_db         dB      20 log10 abs(S11) at 2.38 GHz
s21_db         dB      20 log10 abs(S21) at 2.38 GHz
s12_db         dB      20 log10 abs(S12) at 2.38 GHz
s22_db         dB      20 log10 abs(S22) at 2.38 GHz
k_min          none    Least K from 0.1 to 10 GHz
k_min_ghz      GHz     Frequency of k_min
mu_min         none    Least mu from 0.1 to 10 GHz
mu_min_ghz     GHz     Frequency of mu_min
=============  ======  ===============================================

Port 1 is the input and port 2 the output, as the bench numbers its port
sources. The last line names the Touchstone file written.

1.3 What a bench must write
---------------------------

The bench drives each port with an ngspice port source of 50 ohm and writes
the four S-parameters with their names in a header line. The lines below are
the required form. The sweep of 166 points from 100 MHz to 10 GHz has a step
of 60 MHz and holds 2.38 GHz exactly. A finer sweep must keep 2.38 GHz as a
point.

.. code-block:: text

   vport1  rfin   0  dc 0 ac 1 portnum 1 z0 50
   vport2  rfout  0  dc 0 ac 1 portnum 2 z0 50
   .control
   sp lin 166 100e6 10e9
   set wr_singlescale
   set wr_vecnames
   wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
   .endc

ngspice 45 writes each complex vector as two columns, the real part and then
the imaginary part, and with ``wr_vecnames`` heads both with the vector's
name. With ``wr_singlescale`` the frequency is written once, in the first
column. The header line must therefore read exactly as below, and any other
header fails. This also catches a bench that writes S12 before S21.

.. code-block:: text

   frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2

The bench's entry in the sign-off configuration is the following.

.. code-block:: toml

   [[bench]]
   name = "sp"
   deck = "benches/sp.sp"
   post = ".venv/bin/python -m areprim.measure.sparams"

Without arguments the script reads ``$SIGNOFF_DIR/sp.txt``. ``--data FILE``
reads another file and ``--touchstone PATH`` writes the Touchstone file to
another path, so that the script can also be run on a deck outside
``signoff``.

1.4 Touchstone file
-------------------

Every run writes its sweep through scikit-rf as a Touchstone 1.0 file with
real and imaginary parts, in Hz, with 50 ohm ports. Under ``signoff`` its path
is made from the run's bench folder and conditions.

.. code-block:: text

   build/touchstone/BENCH/CORNER_temp_TEMP_vdd_VDD.s2p

BENCH is the name of the run folder's parent, which ``signoff`` names after
the bench, and CORNER, TEMP and VDD are the values of ``SIGNOFF_CORNER``,
``SIGNOFF_TEMP`` and ``SIGNOFF_VDD``. A mismatch run with ``SIGNOFF_SEED`` set
adds ``_seed_SEED``. A run at the tt corner, 50 C and 1.08 V of the bench sp
therefore writes ``build/touchstone/sp/tt_temp_50_vdd_1.08.s2p``. A later run
at the same point of a bench of the same name overwrites the file. Where only
some of these variables are set and no ``--touchstone`` is given, the script
fails.

2 Noise figure
==============

2.1 Design
----------

``areprim.measure.noise`` prints the noise figure of the bench's two-port
with a 50 ohm source at T0 = 290 K, at 2.38 GHz. It reads the total input and
output noise densities of an ngspice ``noise`` analysis and the output noise
of two named resistors, the source resistor ``rsource`` and the load resistor
``rload``.

ngspice computes every resistor at the circuit temperature. At 50 C the
source's own noise is therefore 4 k (323.15 K) 50 ohm, and the plain ratio of
the input noise to 4 k T0 Rs would be too high by the share of the source. The
script takes the source's own noise out and puts in the noise of 50 ohm at
T0. All densities are referred to the input through the gain that ngspice's
input and output noise give (inoise = onoise / abs(H)), so with Pn for a
noise power at the input and Ptotal = inoise^2 the figure is as below.

.. code-block:: text

   F  = 1 + (Ptotal - Pn(rsource) - Pn(rload)) / (4 k T0 50)
   NF = 10 log10 F

The load's noise is taken out as well, because the load is not part of the
two-port. The figure does not rest on the temperature of the source resistor,
but the script checks it. The source's noise at the input must equal that of
50 ohm at the circuit's temperature within 1e-4, relative. This fails a source
of another value and a source given a temperature of its own.

The script fails, and prints no figure, for a missing, empty or garbled file
as in 1.1, a header other than the one in 2.3, a negative density, no sweep
point within 1e-6 of 2.38 GHz, a silent source resistor, a circuit whose own
noise comes out below zero, an unknown circuit temperature, or a bench deck
that is missing or breaks a rule of 2.3.

2.2 Figure
----------

The post script prints one figure, to six significant digits.

=============  ======  ====================================================
Figure         Unit    Meaning
=============  ======  ====================================================
nf_db          dB      Noise figure at 2.38 GHz, 50 ohm source at 290 K
=============  ======  ====================================================

2.3 What a bench must write
---------------------------

The bench's input is a plain voltage source named ``vsource`` in series with
a 50 ohm resistor named ``rsource``, and its output is loaded by a resistor
named ``rload``. Neither resistor may carry ``temp``, ``dtemp`` or ``noisy`` of
its own. The last argument of ``noise`` (one point a summary) makes ngspice
keep the output noise of each device, which the script needs for ``rsource``
and ``rload``.

The input source must not be a port source. With ``portnum`` ngspice places
the port's own resistance (``z0``, 50 ohm by default) in series with the
source, and that resistance has no noise. The check of ``rsource``'s noise in
2.1 does not see it, because ``rsource``'s noise reaches the output with the
same transfer as the source's signal. A deck runs exactly one noise analysis.
Where it runs two, ``setplot noise1`` reads the first, and the file does not
tell which run it holds.

.. code-block:: text

   vsource in     0      dc 0 ac 1
   rsource in     rfin   50
   rload   rfout  0      50
   .control
   noise v(rfout) vsource lin 1 2.38e9 2.38e9 1
   setplot noise1
   set wr_singlescale
   set wr_vecnames
   wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsource onoise_rload
   .endc

The densities are in V/sqrt(Hz), and the header line must read exactly as
below.

.. code-block:: text

   frequency inoise_spectrum onoise_spectrum onoise_rsource onoise_rload

The bench's entry in the sign-off configuration is the following.

.. code-block:: toml

   [[bench]]
   name = "noise"
   deck = "benches/noise.sp"
   post = ".venv/bin/python -m areprim.measure.noise"

Without arguments the script reads ``$SIGNOFF_DIR/noise.txt`` and takes the
circuit temperature from ``SIGNOFF_TEMP``. ``--data FILE`` and ``--temp C``
give them outside ``signoff``.

Before it prints, the script checks the bench deck that wrote the file. Under
``signoff`` this is ``$SIGNOFF_DIR/run.sp``, the deck as ``signoff`` ran it,
and ``--deck PATH`` names it outside ``signoff``. A missing or unreadable deck
fails, as a missing data file does. The deck is read line by line and is not
simulated. The title line, comment lines (``*``) and everything after
``.end`` are skipped, continuation lines (``+``) are joined, and names are
compared without regard to case. Lines inside a ``.subckt`` are not counted as
elements of the bench. The script fails unless the deck meets every rule
below.

- Exactly one element line is named ``vsource``, its positive node is not
  ground, and it carries no ``portnum``.
- Exactly one element line is named ``rsource``, and one of its nodes is the
  positive node of ``vsource``.
- Exactly one element line is named ``rload``.
- The deck runs exactly one noise analysis. Each ``noise`` command in the
  ``.control`` block counts once. A ``.noise`` line counts once in a deck
  without a ``.control`` block and once for every ``run`` command in one.
- The noise analysis takes its input at ``vsource``.
- The ``.control`` block uses none of ``repeat``, ``while``, ``dowhile``,
  ``foreach``, ``goto``, ``source`` and ``alias``, which can run an analysis
  more than once or out of the reader's sight.
- Every ``.control`` has its ``.endc`` and every ``.subckt`` its ``.ends``.

The reader does not follow ``.include`` and ``.lib`` files, so an element or
analysis that lies in one is not seen. A bench whose ``vsource``, ``rsource``
or ``rload`` lies in an included file therefore fails.

2.4 Resistor temperature in ngspice 45
--------------------------------------

The source could instead be held at 290 K in the deck. The runs below show
why the script does not rely on that. Each ran the resistor network of the
noise tests at ``.temp 50`` with the source line shown, and read the
temperature that the source's output noise implies (pytest
tests/test_measure_noise.py, 2026-12-24).

=================================  ========================================
Source resistor line               Noise temperature of the source
=================================  ========================================
``rsource in a 50``                323.15 K, the circuit's
``rsource in a 50 dtemp=-33.15``   290.00 K
``rsource in a 50 temp=16.85``     317.00 K, neither 290 K nor the circuit's
``dtemp={16.85-temper}`` added     The source is silent and
                                   ``onoise_rsource`` does not exist
``noisy=0`` on the load            The load is silent and ``onoise_rload``
                                   does not exist
=================================  ========================================

An instance ``dtemp`` is honoured, but a deck can't set it from the corner's
temperature, because ``signoff`` gives the temperature as ``.temp`` and an
expression in ``temper`` silences the resistor. An instance ``temp`` gives a
wrong noise temperature. ``noisy=0`` does silence a resistor, and removes
exactly that resistor's share of the output noise, but then ngspice writes no
vector for it and the wrdata line of 2.3 fails. The load therefore stays
noisy, and its share is taken out by the script.

3 Checks
========

3.1 Tests
---------

Every figure is compared once with a second calculation or a second tool. The
table below lists the checks and their results. Each names its run, and all
ran on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Run
   * - K against ``skrf.Network.stability`` on one S-matrix, a stable one
       and a potentially unstable one
     - Equal within 1e-6, relative
     - pytest tests/test_measure_sparams.py
   * - mu against abs(C_L) - r_L of scikit-rf's load stability circle, from
       the circle's first point and the point opposite it
     - Equal within 1e-6, relative
     - pytest tests/test_measure_sparams.py
   * - Least K and mu over the band, with K least at the low end and mu at
       the high end, and the sweep reversed
     - Both values and both frequencies picked in both orders, and points
       outside the band not counted
     - pytest tests/test_measure_sparams.py
   * - Series resistor of 100 and 10 ohm between the ports, through ngspice
       and the post script, against R / (R + 2 Z0) and 2 Z0 / (R + 2 Z0)
     - All four entries within 1e-8, printed dB within 1e-4 dB, K and mu 1
     - pytest tests/test_measure_sparams.py
   * - VCCS stage (rin 100 ohm, rout 200 ohm, gm 20 mS, reverse 0 and
       2 mS) against S from its normalised Y-matrix in closed form
     - All four complex entries within 1e-8, so a swap of ports or a
       changed sign shows. The unilateral stage fails on S12 = 0 as it must
     - pytest tests/test_measure_sparams.py
   * - Touchstone file read back by scikit-rf
     - S21 at 2.38 GHz and the whole sweep equal within 1e-12, relative
     - pytest tests/test_measure_sparams.py
   * - Missing, empty, garbled, NaN and overflowing files, ports swapped in
       the header, a sweep short of 0.1 or 10 GHz by 2e-6 or more, no point
       within 1e-6 of 2.38 GHz
     - Every case fails, and a point 0.5e-6 inside each limit passes
     - pytest tests/test_measure_sparams.py
   * - NF of a series resistor and a shunt resistor behind the source, at
       27 and 50 C, against
       1 + (T/T0) (R/Rs + (Rs + R)^2 / (Rs Rp))
     - All six within 1e-5 dB (for example 4.87138 dB at 27 C and
       5.09017 dB at 50 C for 100 ohm in series)
     - pytest tests/test_measure_noise.py
   * - NF with load resistors of 50, 150 and 1e6 ohm
     - Unchanged within 1e-5 dB
     - pytest tests/test_measure_noise.py
   * - Source of 75, 25 and 50.1 ohm, a source at its own temperature, a
       wrong circuit temperature, missing or garbled noise files
     - Every case fails, and a 50.004 ohm source passes
     - pytest tests/test_measure_noise.py
   * - Deck with a port source as input (tests/cases/measure/port.sp, 50 ohm
       shunt and a VCCS at 50 C), through ngspice and the post script
     - The code alone reads 7.36973 dB, the figure of a noiseless 50 ohm
       before ``rsource``, and passes the ``rsource`` check. The post script
       fails the deck. Without ``portnum`` the deck gives 3.25169 dB, equal
       to 10 log10(1 + T / T0) within 1e-5 dB
     - pytest tests/test_measure_noise.py
   * - Deck that runs ``noise`` twice (tests/cases/measure/twice.sp, shunt of
       50 ohm and then 500 ohm)
     - noise1 gives 3.25169 dB and noise2 0.458825 dB, each equal to its
       closed form within 1e-5 dB. The post script fails the deck
     - pytest tests/test_measure_noise.py
   * - Deck rules of 2.3, each broken once (port source, also on a
       continuation line and in upper case, no or two ``vsource``, ``rsource``
       or ``rload``, ``rsource`` off the source's node, no noise, two noise
       commands, ``.noise`` with a command or with two ``run``, a loop,
       another input source, unbalanced blocks), a missing, empty or
       unreadable deck
     - Every case fails. The good decks, and variants with comments,
       continuations, upper case, a ``.noise`` line, a subcircuit ``rload``
       and lines after ``.end``, pass
     - pytest tests/test_measure_noise.py
   * - Both post scripts run by ``signoff sim`` on the series resistor and
       the resistor network, at 0 and 50 C, a sweep short of 10 GHz, and the
       resistor network behind a port source
     - Figures as above, the Touchstone file at its default path, and the
       short sweep and the port source each fail their run
     - pytest tests/test_measure_signoff.py

The ``signoff sim`` check runs ``tests/cases/measure/signoff_check.toml``,
whose only cell is an ideal stand-in that gives ``signoff`` a cell to load.

3.2 Limits of the code
----------------------

The figures are printed to six significant digits, rounded to the nearest. A
K or mu that lies within 5e-7, relative, below 1 is therefore printed as 1,
and meets a limit of at least 1. The same holds for the dB figures at their
limits.

4 Resistive pad check
=====================

4.1 Design
----------

``areprim.measure.pad`` holds the noise figure of section 2 against the loss
of a matched resistive pad. A passive two-port at one temperature T, driven
from a source at T0 = 290 K, has the noise factor below, where L is its loss
as a power ratio.

.. code-block:: text

   F = 1 + (L - 1) T / T0

At 290 K (16.85 C) the noise figure of a matched pad therefore equals its
loss, and at 50 C it lies above it (8.399 dB for 8 dB of loss).

``pad.check(nf_db, loss_db, temperature)`` computes ``nf_expected_db`` from the
loss in dB and the temperature in C by the expression above, and passes when
``nf_error_db = nf_db - nf_expected_db`` lies within 0.05 dB either way. It
returns a record whose ``passed`` and ``verdict`` ("pass" or "fail") give the
result. The check raises MeasureError, and so never passes, for an input that
is not a finite number (None, a string, a bool, NaN or inf), a loss of 0 dB
or less, a noise figure below 0 dB, a temperature at or below absolute zero,
or a tolerance of 0 or less.

The loss is taken as minus S21 in dB between 50 ohm ports, which is the
transducer loss, while the noise figure follows from the available gain. At
290 K the two differ by 10 log10(1 - abs(S22)^2) when the pad's output is not
matched. The check therefore also fails a pad that is not matched to the
50 ohm system (section 4.4). Note that a mismatch with S22 below about
-19.4 dB moves the figure by less than 0.05 dB, so the check alone does not
catch it.

4.2 Bench and figures
---------------------

The bench benches/pad.sp instantiates the cell nf_pad twice. One copy lies
between two 50 ohm port sources for ``sp`` from 0.1 to 10 GHz in 496 points
(a step of 20 MHz, which holds 2.38 GHz), and writes sp.txt as in section 1.3.
The other copy lies between ``vsource`` with ``rsource`` (50 ohm) and
``rload`` (50 ohm) for ``noise`` at 2.38 GHz, and writes noise.txt as in
section 2.3. The second copy is needed because the noise script takes the
noise of ``rsource`` and ``rload`` by name.

The post script ``.venv/bin/python -m areprim.measure.pad`` reads both files
from ``$SIGNOFF_DIR`` and the temperature from ``SIGNOFF_TEMP``, checks the
deck ``$SIGNOFF_DIR/run.sp`` as in section 2.3, and prints the figures below
to six significant digits. ``--sp``, ``--noise``, ``--deck`` and ``--temp``
give them outside ``signoff``.

=================  ======  ===============================================
Figure             Unit    Meaning
=================  ======  ===============================================
loss_db            dB      Minus S21 in dB at 2.38 GHz
nf_db              dB      Noise figure at 2.38 GHz (section 2)
nf_expected_db     dB      10 log10(1 + (L - 1) T / 290), T in kelvin
nf_error_db        dB      nf_db - nf_expected_db
s11_db             dB      S11 at 2.38 GHz
s22_db             dB      S22 at 2.38 GHz
=================  ======  ===============================================

A last line gives the verdict of the check. The script exits with 1 when the
check fails or when any input fails as in sections 1.1, 2.1 and 2.3, so the
bench's run fails with it. The project's own row nf_pad_error in
signoff/primitives.toml holds nf_error_db within 0.05 dB either way on the
extracted pad, at every corner of the configuration at 16.85 C and at 50 C,
so ``signoff run`` runs the bench at 22 points. In
``signoff run signoff/primitives.toml`` (2026-12-24) the row passed with
errors from -0.0061843 dB (ss_rbcs_cbcs, 50 C) to -0.0000141 dB.

.. code-block:: toml

   [[bench]]
   name = "pad"
   deck = "benches/pad.sp"
   post = ".venv/bin/python -m areprim.measure.pad"

   [[spec]]
   name   = "nf_pad_error"
   figure = "pad.nf_error_db"
   min    = -0.05
   max    = 0.05
   at     = { temp = [16.85, 50] }

4.3 The rppd pad
----------------

The cell nf_pad (doc/primitives.rst, section 10) was run at the tt corner with
res_typ. The figures below come from ``signoff sim signoff/primitives.toml pad
--corner tt --at temp=16.85,50``, with ``--schematic`` for the schematic
(2026-12-24).

============ ======= ========= ========= ============== ============
Netlist      Temp    loss_db   nf_db     nf_expected_db nf_error_db
============ ======= ========= ========= ============== ============
Schematic    16.85 C 8.0078    8.0079    8.0078         +0.000002
Schematic    50 C    8.0058    8.4048    8.4048         +0.000002
Extracted    16.85 C 8.0079    8.0079    8.0079         -0.000014
Extracted    50 C    8.0058    8.4048    8.4048         -0.000014
============ ======= ========= ========= ============== ============

Every run passes the check. The tests of tests/test_nf_pad.py repeat the
four runs through ``areprim.ngspice.run_deck`` with the kit's res_typ models,
the extracted netlist being the one that ``signoff extract
signoff/primitives.toml nf_pad`` writes, and give the same figures. At 27 C
over all eleven corners of the configuration (``signoff sim
signoff/primitives.toml pad``, 2026-12-24) the largest error is -0.0061 dB, at
res_bcs, where S11 of the pad is -28.6 dB.

4.4 Ideal pads
--------------

Two pads of ideal resistors give the figures a hand calculation. Each is an
8 dB pi pad, one designed for 50 ohm (tests/cases/nf_pad/ideal_pad_50.spice,
116.1425 and 52.8445 ohm) and one designed for 75 ohm
(tests/cases/nf_pad/ideal_pad_75.spice, 174.2138 and 79.2667 ohm). Both are
measured in the 50 ohm bench. The hand calculation takes the ABCD matrix of
the shunt, series and shunt resistors, S21 = 2 / (A + B / Z0 + C Z0 + D), the
output resistance Zout = (B + D Z0) / (A + C Z0) and the available gain
Ga = Z0 / ((A + C Z0)^2 Zout), and gives F = 1 + (1 / Ga - 1) T / T0.

The figures below were made by the calls that tests/test_nf_pad.py makes
(the bench through ``areprim.ngspice.run_deck`` and ``pad.measure``, and the
hand calculation ``pi_hand``, 2026-12-24). The tests hold each measured figure
to its hand value within 1e-4 dB.

============ ======= ========= ========= ========= ============== ============ =======
Pad          Temp    Hand loss loss_db   Hand NF   nf_db          nf_error_db  Verdict
============ ======= ========= ========= ========= ============== ============ =======
50 ohm       16.85 C 8.00000   8.00000   8.00000   8.00000        -0.000001    pass
50 ohm       50 C    8.00000   8.00000   8.39887   8.39887        -0.000001    pass
75 ohm       16.85 C 8.29934   8.29934   8.17292   8.17292        -0.126415    fail
75 ohm       50 C    8.29934   8.29934   8.57459   8.57459        -0.128392    fail
============ ======= ========= ========= ========= ============== ============ =======

The 75 ohm pad has S11 and S22 of -15.42 dB in the 50 ohm system. Its loss in
S21 includes the reflection at its output, which its noise figure does not,
so its NF lies 0.126 dB under its loss at 290 K and the check fails it, as it
must. The same pad drawn in rppd (``nf_pad.size`` for 75 ohm, shunts of w
4 um and l 2.42 um, series of w 8 um and l 2.175 um) fails in the same way,
with errors of -0.1266 dB at 16.85 C and -0.1297 dB at 50 C.

4.5 Tests of the check
----------------------

The check's own cases are listed below, all in tests/test_nf_pad.py (pytest,
2026-12-24).

====================================================  ===========================
Case                                                  Result
====================================================  ===========================
nf_db 0.0499 dB above and below nf_expected_db,       pass
at 16.85 C and at 50 C
nf_db 0.0501 dB above and below nf_expected_db,       fail
at 16.85 C and at 50 C
NF of 8 dB against a loss of 8 dB at 50 C             fail
Garbled nf_db, loss_db, temperature or tolerance      MeasureError
Post script without sp.txt, without noise.txt,        exit 1
without run.sp, without SIGNOFF_TEMP, or with
SIGNOFF_TEMP "hot"
Post script with a garbled number, a header-only      exit 1
file, a renamed noise vector or a NaN density
Post script on a run.sp with a port source as         exit 1
vsource, a second noise command, rsource off
vsource's node or no rload
Post script outside signoff without ``--deck``, or    exit 1
with ``--deck`` naming a missing file
Post script on a run at 50 C told 16.85 C             exit 1, as the source's
                                                      noise shows the mismatch
Post script on the 75 ohm pad                         exit 1, verdict fail
====================================================  ===========================

5 Operating-point check
=======================

5.1 Design
----------

``areprim.measure.operating_point`` holds every net of a bench's DC operating
point within the rails, 0 V to the supply, with a margin of 10 mV. A circuit
fed from 0 V and VDD through MOS devices, resistors, capacitors and spirals has
no DC path to a voltage outside the rails, so a net beyond them marks a
solution that the circuit can't reach. The margin lies far above the solver's
tolerance and far below a junction's forward voltage.

The check reads the ASCII raw file of the operating point. A net is a vector of
type voltage named ``v(...)`` without a ``#``. The unknowns that the kit's
compiled models add inside a device (``#gp``, ``#flow(...)`` and the like) and
every branch current are not nets and are not held. The supply is
``$SIGNOFF_VDD`` under signoff, or ``--vdd``.

The check runs in two ways. The sp and noise post scripts run it first when
they are given ``--op`` and print no figure when it fails, and the post script
``python -m areprim.measure.operating_point`` runs it alone, for the start-up
bench. signoff voids every figure of a run whose post script exits non-zero,
the figures that the deck prints included, so a nonphysical operating point
gives no figure to any row.

The check fails for any of the cases below.

- A net more than 10 mV below 0 V or above the supply. The message names the
  net farthest outside, its voltage and the distance.
- A missing or unreadable file, a plot other than ``Operating Point``, more
  than one point, a variable count unlike the list, a missing Variables or
  Values section, or a value that is not a finite number.
- No net at all, or a supply that is missing, garbled or not positive.

5.2 What a bench must write
---------------------------

The bench writes the operating point before any other analysis.

.. code-block:: text

   .control
   op
   set filetype=ascii
   write op.raw

The LNA core's benches (sp, noise and startup) also set ``.option noopiter``.
ngspice's first Newton pass from its zero start settled, in one mismatch
sample, on a root of the device models with the cascode gate line at
-1.35e14 V. That line is held at VDD only through an rppd, whose model current
saturates at a large voltage. The pass gave idd 1722.7 mA. Gmin stepping first
gives the physical point, 4.447 mA. The noise analysis solves its own operating
point with the same options as the ``op`` before it.

A study of the operating point alone (benches/studies/op_stress, 40 mismatch
samples at each of the 66 points of the LNA's table, ``signoff sim
benches/studies/op_stress/op_stress.toml op_new op_old``, 2026-12-24) ran the
core with and without the option. Both solvers left all 2,640 samples within
the rails and agreed to within 1.1e-5 mA. The failure is therefore rare, one
in the 300 samples of one draw, and the option changes no physical figure.

5.3 The kept sample
-------------------

The sample is number 194 of the draw ``signoff sim signoff/lna.toml sp
--samples 300 --seed 20261224`` at ff_rbcs_cbcs, 50 C, 1.32 V, seed
612240194. It is kept in tests/cases/lna/sample_612240194 with the core's
netlist and spiral model of release 0.1 and the sp bench as it stood before the
solver option (``old_sp.sp``, which differs from it only in writing op.raw).
The core is kept because another netlist draws other values from the same
seed, and the present core solves to a physical point at that seed under
either deck. tests/test_nonphysical_sample.py runs both decks on the sample's
run-deck header, which signoff writes at that point, and the present core under
the bench. The table below gives the outcome on the kept core (pytest,
2026-12-24).

=====================  ==========  ======================================
Deck                   idd         Rail check
=====================  ==========  ======================================
old_sp.sp              1722.7 mA   fails, net xdut.casgate at -1.35e14 V
benches/sp.sp          4.447 mA    passes, every net within the rails
=====================  ==========  ======================================

5.4 Tests of the check
----------------------

tests/test_operating_point.py holds the cases below (pytest, 2026-12-24).

====================================================  ===========================
Case                                                  Result
====================================================  ===========================
Divider written by ngspice at 1.2 V                   pass, 2 nets
The same divider at 1.25 V held to 1.2 V              fail, names net top
A net 1 uV inside the margin, above and below         pass
A net 1 uV past the margin, above and below           fail
Two nets outside, in both orders, above and below     names the farther net
Device unknowns at -50 V and a branch current         not held, pass
The kept sample's cascode gate at -1.35e14 V          fail, names xdut.casgate
Missing file, garbled or infinite value, a value      MeasureError
short, a wrong count, an AC plot, two points, no
Values section
No net, or a supply of 0, -1.2 V, NaN or text         MeasureError
Post script inside and outside the rails              exit 0 and exit 1
Post script without op.raw                            exit 1
sp and noise post scripts with ``--op`` outside the   exit 1, no figure
rails or without op.raw
====================================================  ===========================
