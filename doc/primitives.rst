..
   ======================================================================
   primitives.rst         Datasheet of the layout primitives
   ======================================================================

==========================
areprim layout primitives
==========================

1 Spiral inductor
=================

1.1 Design
----------

The spiral is an octagonal inductor with a hollow centre, drawn on TopMetal2
with a TopMetal1 underpass. It is made by ``areprim.primitives.spiral`` from one
record, which holds the track width w, the track space s, the inner diameter d
(flat to flat, as drawn) and the number of turns. The same record gives the
layout cell and the Hdl21 instance of ``inductor2``, so the two views can't
differ.

Each turn is an octagonal ring of its own on TopMetal2, open by one track space
in its bottom side. A short TopMetal1 jumper with a TopVia2 pad at each end
carries the current from the end of one turn to the start of the next turn
inwards. The jumpers are staggered by one pitch per turn, so that no two of
them share a track. The inner end drops through a TopVia2 pad onto the
underpass, which runs straight down under the outer turns to the LB pin. The
outer turn continues on TopMetal2 as the LA lead. The turns are separate
TopMetal2 polygons because the kit's LVS deck counts the TopMetal2 polygons
inside the marker as turns, and a continuous spiral would be read as one turn.

Every vertex lies on the 5 nm grid, and every edge is at 0, 45 or 90 degrees.
A 45 degree edge is placed by the sum of its coordinates, and a track of width
w moves that sum by w times the square root of 2, which is never on the grid.
Each such step is rounded up, so diagonal widths and spaces lie at most a few
nanometres above w and s, and the orthogonal sides set the least width and
space exactly.

1.2 Recognition by the kit's deck
---------------------------------

The cell is recognised by the kit's KLayout LVS deck as an ``inductor2``. The
spiral cell holds the shapes in the table below.

=========================  ===============  ==========================================
Shape                      Layer            Placement
=========================  ===============  ==========================================
Turns and LA lead          TopMetal2 134/0  Inside the marker
Underpass and jumpers      TopMetal1 126/0  Inside the marker
Via pads                   TopVia2 133/0    At both ends of each jumper, at the inner end
Marker                     IND 27/0         Octagon one keep-out beyond the outer turn
Ports                      IND pin 27/2     1 um on each side of the marker's bottom edge
Port names LA and LB       IND text 27/25   On the inner half of each port
Device name inductor2      TEXT 63/0        At the centre
Fill blocks                PWell block and  The marker's octagon
                           nofill layers
Lead pads                  TopMetal1,       Just outside the marker, one w square each
                           TopVia2 and
                           TopMetal2
=========================  ===============  ==========================================

The deck connects an inductor2 port only to TopMetal2 outside the marker, so
each lead ends in a pad on TopMetal2 (with TopMetal1 under it) just outside the
marker. Inside the marker the underpass is TopMetal1 alone, because any
TopMetal2 there would count as one more turn. The deck numbers its terminals
from left to right, so LA (the outer lead, port p) lies on the left and LB (the
underpass, port m) on the right.

The deck takes w and s as the least TopMetal2 width and space in the marker,
nr_r as the number of TopMetal2 polygons, and d as the top edge of the core's
bounding box less 2 (nr_r - 1) s and 2 nr_r w. The generator computes these
values from its own vertex coordinates and writes them into the schematic.
For this drawing the top edge is the outer octagon's width, so the deck's d
equals the drawn inner diameter.

1.3 Ports and parameters
------------------------

The schematic is an ``inductor2`` instance with the ports below.

====  =========  ===================================================
Port  Layout     Use
====  =========  ===================================================
p     LA         Outer turn, left lead
m     LB         Inner turn through the underpass, right lead
sub   (marker)   Substrate under the marker, tied to VSS by the cell
====  =========  ===================================================

The instance carries the parameters below, netlisted with the suffix u, as
ngspice and the deck read them.

=====  ===================================================
Name   Meaning
=====  ===================================================
w      Track width, as the deck measures it
s      Track space, as the deck measures it
d      Inner diameter, as the deck measures it
nr_r   Number of turns
cox    Scale of the oxide and substrate capacitances (model only, default 1)
rho    Substrate resistivity in ohm m (model only, default 0.5)
=====  ===================================================

The record is refused when w is under 2.0 um (TopMetal2 width, and room for
one TopVia2 with its enclosures), when s is under 2.0 um, when w, s or d / 2
is off the grid, or when the turns are not a whole number of at least 1. It is
also refused when the lead and jumper pads, which span n (w + s) + w across the
bottom side, do not fit on the straight part of the inner turn. That part is
about 0.41 d long, so d must be at least about 2.4 (n (w + s) + w).

The keep-out is one track width plus 20 um around the outer octagon. It is a
clear area on every layer but the substrate, and the IND marker and the fill
blocks cover this area. The marker's 45 degree sides are placed from the outer
turn's own diagonal sides, whose steps are rounded up to the grid, so the
keep-out is never short of its value there and lies at most a few nanometres
beyond it.

1.4 Lumped model
----------------

The model is the subcircuit ``inductor2`` written by
``python -m areprim.spiral_model --out build/models/inductor2.lib`` from the
package ``areprim.spiral_model``. It holds a series inductance and resistance
from p to m. At each port, half of the oxide capacitance is in series with a
substrate branch to sub, which is a resistance Rsub in parallel with a
capacitance Csub (the usual lumped substrate network). Its .param expressions
compute every value from w, s, d, nr_r and rho, and they follow the Python
functions of the package, which the tests and this datasheet use. The elements
are listed below, with bp and bm the branch nodes of the two ports.

=======  ====================  =====================================================
Element  Nodes                 Value
=======  ====================  =====================================================
l1       p, mid                L, modified Wheeler expression
r1       mid, m                ω0 L / Q at 2.38 GHz and 27 C, with Q the
                               conductor-loss Q, times 1 + tc1 (T - 27 C)
c1, c2   p, bp and m, bm       Half of the oxide capacitance each, times cox
r2, r3   bp, sub and bm, sub   Rsub = ρ / (2 a)
c3, c4   bp, sub and bm, sub   Csub = 2 ε0 εr a, times cox
=======  ====================  =====================================================

The inductance is the modified Wheeler expression for an octagon of Mohan et
al., with K1 = 2.25 and K2 = 3.55, taken over the mean diameter and the fill
ratio of the drawn turns. The current-sheet expression of the same paper
(c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19) is used as a second estimate in the
tests.

A third estimate is taken from the drawn geometry by a partial-inductance sum
(``spiral_model.inductance_partial``). The current path follows the centre
lines of the generator's own coordinates. It runs from the LA lead at the
marker edge around every turn on TopMetal2, through each TopMetal1 jumper
between the centres of its via pads, and down the underpass to the LB lead at
the marker edge. Each segment is split across its width into seven filaments,
which carry equal shares of the current as at DC and follow the mitred
corners of the drawn metal. The mutual inductance of every pair of filaments
is taken from Grover's closed forms for parallel filaments and for inclined or
skew filaments, which cover the 45 degree sides and the TopMetal1 segments
below them. The self term of a filament, and the term of two close filaments
side by side, use the geometric mean distance of their rectangular sections,
so the metal thickness is included. The TopMetal1 segments lie at their
height in the kit's typical interconnect stack (bottom of TopMetal2 11.23 um
and of TopMetal1 6.43 um above the substrate). The vias are vertical and couple to no
other segment, so they are left out, and the return path outside the marker is
not counted. The tests check the sum against Grover's square loop and the
closed form of a circular loop (0.3 % and 0.4 % apart in their cases), and
each pair formula against a numerical Neumann integral.

The series resistance is ω0 L / Q at 2.38 GHz, and Q is the conductor-loss
estimate. The track lengths are taken along the centre lines of the turns, the
leads to the marker edge, the underpass and the jumpers. Each metal's
resistance is its sheet resistance times its squares, multiplied by
t / (δ (1 - exp(-t / δ))) for its thickness t and its skin depth δ at
2.38 GHz. This one-sided skin expression gives more loss than a strip carrying
current on both faces, so the estimate errs low. Each TopVia2 pad adds 1.1 ohm
divided by its number of cuts. The stated Q equals this estimate and is never
above it. The substrate loss stays in the substrate branch. Neither the branch
nor the effective Q below is ever fed back into the series resistance, which
is the same for any resistivity, so no loss is counted twice.

The series resistance follows the circuit temperature T. The stated Q and the
resistance ω0 L / Q hold at 27 C, and r1 carries the first-order coefficient
tc1 of TopMetal2's sheet resistance, 3800 ppm/K, so that R(T) = R(27 C)
(1 + tc1 (T - 27 C)). The kit's process specification refers its coefficients
to 27 C. A resistor's tc1 in ngspice 45 is otherwise referred to the deck's
tnom, which the option tnom can move, so r1 takes a model of its own in the
subcircuit whose tnom is 27. With ``.options tnom=20`` in a deck, the
resistance at 50 C is still 1.0874 times that at 27 C (tests/test_spiral.py).
One coefficient is used for the whole resistance. TopMetal1 (3700 ppm/K) is
2.9 to 4.1 % of the track length in spiral_test and in the LNA's three
spirals, and the length-weighted mix of the two metals, which the report prints
as tempco_length_mix, lies between 3795.9 and 3797.1 ppm/K in them, at most
4.2 ppm/K under TopMetal2's value (``--report --record`` of each spiral,
2026-12-24).

The oxide capacitance is the capacitance to substrate that the nominal style of
the kit's Magic extraction rules gives, an area term plus a fringe term, which
the model writer reads when it writes the model file. It covers the metal
inside the IND marker. The area term counts TopMetal2 at its own rate where no
TopMetal1 lies under it, and the TopMetal1 underpass and jumpers at theirs. The
fringe term counts every edge of both metals at the rules' perimeter rate.
Where an edge faces another strip of the same metal less than Magic's side halo
away, Magic keeps only the share (2/π) atan(0.02 Ca s) of its fringe, with the
area rate Ca in aF/um2 and the space s in um. The factor 0.02 is fixed in
Magic's code, and the model applies the same share to the facing sides of the
turns and to the underpass and jumpers. Magic 8.3.629 keeps the whole fringe of
a 45 degree edge even where another turn faces it, and the model follows it,
so that the schematic carries the same capacitance as the extracted netlist.

The process data come from the kit, as listed in the table below. The model
writer reads the temperature coefficients from the data file
areprim/spiral_model/metal.toml. A missing file, a missing key, an unknown key,
a unit other than ppm/K, a coefficient that is garbled or not positive, or a
reference temperature that is garbled or not above absolute zero stops the
model writer with an error.

=============================  ==================  =============================================
Quantity                       Value               Source in the kit
=============================  ==================  =============================================
TopMetal2 sheet resistance     0.011 ohm/sq        Interconnect stack for parasitic extraction,
                                                   typical corner, and Magic's extraction rules
TopMetal2 thickness            3.0 um              Interconnect stack, typical corner
TopMetal1 sheet resistance     0.018 ohm/sq        Interconnect stack and Magic's extraction rules
TopMetal1 thickness            2.0 um              Interconnect stack, typical corner
TopVia2 resistance             1.1 ohm per cut     Interconnect stack and Magic's extraction rules
TopMetal2 area capacitance     3.233 aF/um2        Magic's extraction rules, nominal style
TopMetal2 fringe capacitance   31.175 aF/um        Magic's extraction rules, nominal style
TopMetal1 area capacitance     5.649 aF/um2        Magic's extraction rules, nominal style
TopMetal1 fringe capacitance   37.383 aF/um        Magic's extraction rules, nominal style
Side halo                      8 um                Magic's extraction rules
TopMetal2 temperature          3800 ppm/K,         SG13G2 Process Specification, section 2.13
coefficient                    referred to 27 C    (Resistances, line width deltas, temperature
                                                   coefficients)
TopMetal1 temperature          3700 ppm/K,         SG13G2 Process Specification, section 2.13
coefficient                    referred to 27 C
=============================  ==================  =============================================

The substrate branch is estimated from the spiral's footprint and the bulk
silicon. The footprint is the outer octagon of the spiral, of area
A = 2 tan(22.5°) D² for the outer diameter D, and it is replaced by the disc of
equal area, of radius a = √(A / π). The substrate is taken as a uniform
half-space of the bulk resistivity ρ and the permittivity ε0 εr. A disc on such
a half-space has the spreading resistance ρ / (4 a) to a return far away, and
its dual, the capacitance 4 ε0 εr a, so that their product is ρ ε0 εr. Each
port's branch carries half of the footprint, so it holds twice that resistance
and half that capacitance. The model writer reads ρ and εr from the data file
areprim/spiral_model/substrate.toml, which holds the values below. A missing
file, a missing key, or a value that is garbled or not positive stops the
model writer with an error.

===========================  ====================  ==============================================
Quantity                     Value                 Source
===========================  ====================  ==============================================
Substrate resistivity        50 ohm cm, from 37.5  SG13G2 Process Specification, section 2.13
(RSBLK)                      to 62.5 ohm cm        (Resistances, line width deltas, temperature
                                                   coefficients)
Relative permittivity of     11.9                  Assumed, the common value for silicon. The
silicon                                            kit gives none.
===========================  ====================  ==============================================

The typical resistivity is the default of the instance parameter rho, which is
given in ohm m (0.5). An instance can set its own rho, so a sizing study can
scale the substrate resistance by a factor of 3 either way from one netlist.
The parameter cox multiplies every capacitor of the model, the oxide and the
substrate ones, and leaves the substrate resistors as they are. With cox = 0
the instance has no capacitance of its own, and the branch nodes hang on their
resistors alone and carry no current.

Two figures describe the model at its port and are printed apart from it. The
effective Q is Im Z / Re Z at 2.38 GHz of the one-port impedance into p with m
and sub grounded. The network is symmetric, so the impedance into m with p
grounded is the same, and the tests check this in ngspice. The self-resonance
is the lowest frequency at which Im Z of the same one-port falls through zero.
Both come from the package's closed-form impedance
(``spiral_model.one_port_impedance``), which takes any frequency and any
resistivity. The tests hold the model file, simulated by ngspice .ac at
2.38 GHz, to this impedance within 1 % in magnitude and 1 degree in phase, for
spiral_test at ρ, ρ / 3 and 3 ρ and for two other spirals. They hold the
self-resonance of an ngspice sweep to it within 0.1 %. The closed form takes
the temperature as well, and the tests hold the model file to it in the same
way at 0, 27 and 50 C for spiral_test and one other spiral. They hold the
resistance that ngspice gives at 0 and 50 C to (1 + tc1 (T - 27 C)) times the
one at 27 C within 1e-6. A model file whose coefficient or reference is
garbled, or whose coefficient parameter is lost, fails its check deck.

1.5 The spiral_test spiral
--------------------------

The test cell ``spiral_test`` holds one spiral sized like the LNA's gate
inductor, a p+ tap outside the keep-out tied to VSS on Metal1, and the port
labels LA and LB on TopMetal2 and TopMetal1 at the lead pads. Its schematic is
one inductor2 between LA and LB with sub on VSS. The figures below were printed
by ``python -m areprim.spiral_model --out build/models/inductor2.lib --report``
(2026-12-24) unless another run is named.

==================================  ===========  ==============================================
Figure                              Value        Made by
==================================  ===========  ==============================================
w, as drawn                         9 um         Record
s, as drawn                         2.5 um       Record
d, as drawn                         200 um       Record
Turns                               5            Record
Deck reading of w, s, d and nr_r    9 um, 2.5    ``signoff run signoff/primitives.toml --only
                                    um, 200 um,  drc,lvs -v`` (kit deck extraction of
                                    5            spiral_test)
Outer diameter                      310 um       --report
Keep-out                            29 um        --report
Marker, flat to flat                368 um       --report
Cell area                           140,630 um2  signoff figure spiral_test.area_um2
TopMetal2 track length              4254 um      --report
TopMetal1 track length              125.5 um     --report
TopVia2 pads, cuts each             9, 16        --report
L, modified Wheeler                 10.21 nH     --report, and ngspice on the model file
L, current sheet                    10.16 nH     --report
L, partial-inductance sum           9.66 nH      --report (7 filaments)
Wheeler L above the partial sum     5.6 %        --report
Skin depth in TopMetal2             1.87 um      --report
Skin depth in TopMetal1             1.96 um      --report
R at DC (conductor estimate)        6.07 ohm     --report
R at 2.38 GHz, in the model         11.45 ohm    --report, and ngspice on the model file
R at 0 C and at 50 C                10.27 ohm,   --report, and ngspice on the model file
                                    12.45 ohm
Q, conductor loss (stated)          13.34        --report
Oxide C, area term                  128.45 fF    --report
Oxide C, fringe term                183.25 fF    --report
Oxide C, total                      311.70 fF    --report, and ngspice on the model file
Oxide C, each port                  155.85 fF    --report
Oxide C by Magic, spiral alone      311.94 fF    ``python -m areprim.extract --out
                                                 build/extracted spiral_test`` (155.97 fF
                                                 at each port)
Footprint disc radius               159.19 um    --report
Rsub, each port                     1570.5 ohm   --report
Csub, each port                     33.55 fF     --report
Effective Q at 2.38 GHz             6.69         --report, and ngspice on the model file
Effective Q at 0 C and at 50 C      7.08, 6.38   --report, and ngspice on the model file
Effective Q, 37.5 and 62.5 ohm cm   5.85, 7.34   --report
Effective Q, oxide grounded         8.57         --report (ρ = 0)
Self-resonance                      9.41 GHz     --report, and an ngspice sweep of the
                                                 model file
Self-resonance, oxide grounded      3.99 GHz     --report (ρ = 0)
Wiring C of the extracted netlist   384.88 fF    signoff figure spiral_test.wiring_fF
==================================  ===========  ==============================================

The modified Wheeler value stands 0.55 nH (5.6 %) and the current-sheet value
0.50 nH (5.2 %) above the partial-inductance sum. Called directly with 5 and
9 filaments (``spiral_model.inductance_partial``, as in the convergence test),
the sum gives 9.6623 nH and 9.6626 nH.

The ngspice figures come from ``spiral_model.simulate_model`` and
``spiral_model.simulate_impedance`` run on build/models/inductor2.lib
(2026-12-24), the calls that the tests make, at 27 C unless a temperature is
named. They gave 11.4458 ohm and 10.2084 nH at 2.38 GHz with cox = 0, and
311.697 fF at 1 MHz. The one-port impedance at 2.38 GHz was
24.3482 + j162.776 ohm into p and into m alike, and the sweep gave a
self-resonance of 9.40908 GHz. The closed form gives 24.3482 + j162.776 ohm
and 9.40907 GHz. The same calls at 0 C and 50 C gave a series resistance of
10.27147 and 12.44617 ohm and a one-port impedance of 23.0046 + j162.975 and
25.4914 + j162.606 ohm, which the closed form gives to the digits shown.

The effective Q lies at half the conductor-loss Q. With the oxide grounded
(ρ = 0) the whole oxide capacitance resonates with L near 4 GHz, which alone
brings the one-port Q down to 8.57 at 2.38 GHz. The substrate branch adds its
loss, which lowers Q to 6.69. It also puts Csub in series with each half of the
oxide capacitance, which leaves less capacitance across the spiral and moves
the self-resonance up to 9.41 GHz. A higher resistivity gives less loss and a
higher effective Q over the kit's range. From 0 to 50 C the series resistance
rises by 21 %, and the effective Q falls from 7.08 to 6.38.

The cell was clean in the kit's DRC and matched in LVS through the kit's deck
in the run ``signoff run signoff/primitives.toml -v``, which ended SIGNOFF PASS
on the model branch at commit e0033e5 (2026-12-24). DRC density and antenna
rules were left out by signoff. The sign-off counts the substrate branch's
capacitors as wiring, so its figure spiral_test.wiring_fF holds the 317.79 fF
of Magic's capacitance and the 67.09 fF of Csub.

1.6 Extracted netlist
---------------------

Magic has no inductor, so the project's extraction (the package
``areprim/extract``) writes each spiral's network itself. Its modules are
split by concern: SPICE reading and writing, the spirals found and cut out of
the layout, the Magic runs, the fitting of Magic's elements to the kit's
models, the pairing of each spiral with its schematic model, and the netlist
of one cell. The spiral-alone run gives the oxide
capacitance inside the IND marker, and half of it is written from each port to
a branch node of its own. From that node the port's Rsub and Csub go to the
instance's sub net as explicit R and C elements, with the values that the
model computes for the instance's own w, s, d, nr_r and rho. The inductor2
instance is written with cox = 0, so its own capacitors and branch carry
nothing and no capacitance is counted twice. Its series L and R are the
model's own, so the extracted spiral's R follows the temperature as the
schematic's does. An instance whose schematic sets
cox to a value other than 1 is refused, because Magic's whole capacitance
takes the place of the model's. For spiral_test the extraction writes the
elements below (``python -m areprim.extract --out build/extracted spiral_test
prim_composed``, 2026-12-24).

================  ======================  ===========================================
Element           Nodes                   Value
================  ======================  ===========================================
C0, C1            LA, VSS and LB, VSS     2.92566 fF each, lead pads (wiring run)
Cxl1_p, Cxl1_m    LA, xl1_bp and LB,      155.97 fF each (spiral-alone run)
                  xl1_bm
Rxl1_bp, Rxl1_bm  xl1_bp, VSS and         1570.46 ohm each
                  xl1_bm, VSS
Cxl1_bp, Cxl1_bm  xl1_bp, VSS and         33.5459 fF each
                  xl1_bm, VSS
xl1               LA, LB, VSS             inductor2 with the schematic's w, s, d and
                                          nr_r, and cox = 0
================  ======================  ===========================================

The extracted spiral's impedance must match the schematic model's. The test
drives LA of each netlist with LB and VSS grounded at 2.38 GHz in ngspice,
with the written model file, and holds the extracted impedance within 1 % in
magnitude and 0.25 degree in phase of the schematic's. Magic gives each port
1.9 % more capacitance than the model, 0.1 fF inside the marker and 2.9 fF of
lead pad straight to VSS. This raises the magnitude of the impedance by
0.72 % and turns its phase by 0.06 degree towards zero. The earlier form of
the extraction wrote Magic's capacitance straight to VSS beside an instance at
cox = 0, so its spiral had no substrate loss at all (finding R11 of the design
review). On spiral_test the earlier form reads the magnitude 46 % high and the
phase 1.8 degrees off, with an effective Q of 8.47 against the schematic's
6.69, and the tests keep it as a case that must fail (one-port decks of
tests/test_extract.py, 2026-12-24).

The extracted netlist splits the metal at the IND marker. The spiral-alone
run holds the metal inside the marker, and the wiring run holds everything
outside it, including the spiral's own lead pads. Each edge cut at the marker
is counted once in each run, so Magic's capacitance in the extracted
spiral_test (317.79 fF, without the substrate branch) lies 0.73 % above Magic
on the whole flat cell with the fill exclusions dropped (315.50 fF).

1.7 Limits of the model
-----------------------

The model's L is the modified Wheeler expression, because the specification
names it for the model, and the model keeps it. That expression stands 5 to
6 % above the partial-inductance sum for spirals of several turns, as the table
below shows. Each row was printed by ``python -m areprim.spiral_model --out
build/models/inductor2.lib --report --record W S D TURNS`` with the row's
values.

====================  ============  ==============  =============  ============
w, s, d, turns        L, Wheeler    L, current      L, partial     Wheeler
                                    sheet           sum            above sum
====================  ============  ==============  =============  ============
9, 2.5, 200 um, 5     10.208 nH     10.163 nH       9.662 nH       5.6 %
9, 2.5, 150 um, 4     4.868 nH      4.851 nH        4.580 nH       6.3 %
8, 2.1, 200 um, 6     14.590 nH     14.541 nH       13.869 nH      5.2 %
20, 2.5, 150 um, 1    0.339 nH      0.340 nH        0.328 nH       3.4 %
====================  ============  ==============  =============  ============

Schematic and extracted simulations use the same model L, so sign-off can't
see this difference. The LNA's sizing must therefore allow for a model L some
5 % above the partial-inductance estimate. The partial sum is itself a DC
figure with uniform current across each track. It leaves out the skin and
proximity effects at 2.38 GHz, and no figure was made for them.

The model holds typical values only, and its R does not follow the cornerRES
corners. Magic's rules give 7.5 to 14.5 mohm/sq for TopMetal2 at the low and
high corners, so R can move by about a third either way. The R is fixed at its
2.38 GHz value, so the model overstates the loss at low frequency. Its
temperature dependence is the first-order coefficient of TopMetal2 alone,
applied to the whole R at 2.38 GHz. The TopMetal1 share of the track, whose
coefficient is 100 ppm/K lower, and the TopVia2 cuts (5.4 % of R on
spiral_test), for which no coefficient was taken from the kit, follow the same
coefficient. The skin factor is kept at its 27 C value, although the skin
depth grows with the resistivity. With the resistivity scaled by the same
coefficient, TopMetal2's skin factor would be 2.4 % lower at 50 C and 3.3 %
higher at 0 C, so the model overstates R at 50 C and understates it at 0 C by
about that much. The second-order term and any temperature dependence of the
substrate branch are left out. Proximity
effect, the capacitance between turns and the overlap of the underpass under
the turns are left out, so the real Q can be lower than the stated one. The
self-resonance that the model shows comes from its oxide capacitance and
substrate branches alone.

The substrate branch is a lumped estimate. It takes the substrate as a uniform
half-space with its return far away, while the real return is the p-tap ring
just beyond the keep-out, which is nearer and gives a lower resistance. It
leaves out the doping profile under the surface and lumps the distributed
substrate into one branch at each port. No field solver is used, and the
permittivity is an assumption. The kit's range of resistivity (37.5 to
62.5 ohm cm) moves the effective Q of spiral_test from 5.85 to 7.34, and the
model follows the typical value unless an instance sets rho.

The half-space is not the conservative side. The branch resistance (1570 ohm
a port on spiral_test) lies above the reactance of the oxide capacitance at
2.38 GHz (429 ohm), so a lower resistance gives more loss. The review of the
substrate branch (doc/design_review.rst, finding V1) solved the disc on a
half-space numerically in rotational symmetry, and its run put the resistance
with a 3 um p-tap ring 27 um past the disc's edge at 0.687 of the half-space
value, which lowered the effective Q of spiral_test from 6.69 to 5.92 and the
self-resonance from 9.41 to 8.07 GHz. The LNA's sizing must therefore show its
noise figure with the substrate resistance scaled down as well as up (a factor
of 3 either way covers the ring's 0.687), and the LNA's layout places its
spirals' rings where the estimate assumes them.

The model's oxide capacitance follows Magic within 0.3 % on four spirals, as
the table below shows. Each Magic figure was made by
``extract.spiral_capacitance`` on a test cell of that spiral, which is the call
that the spiral tests make to hold the model within 2 % of Magic. The model
figures come from ``spiral_model.substrate_capacitance``.

==========================  ===========  ===========  ===========
Spiral (w, s, d, turns)     Model        Magic        Difference
==========================  ===========  ===========  ===========
9, 2.5, 200 um, 5           311.70 fF    311.94 fF    -0.08 %
20, 2.5, 150 um, 1          87.28 fF     87.46 fF     -0.20 %
9, 2.5, 150 um, 4           197.33 fF    197.58 fF    -0.13 %
8, 2.1, 200 um, 6           351.62 fF    351.90 fF    -0.08 %
==========================  ===========  ===========  ===========

Both figures are likely above the capacitance of the real spiral. A 45 degree
edge that faces another turn 2.5 um away is shielded as well as a
0 or 90 degree one, but Magic keeps its whole fringe. With every facing edge
shielded, the spiral_test spiral would have 217.1 fF (``--report``,
C_all_shielded), which is 95 fF or 30 % less. No field solver is used, so
this question remains open.

2 Unit mirror
=============

2.1 Design
----------

The unit mirror is an NMOS current mirror of ratio 1:N built from the kit's
sg13_lv_nmos cell. One record sets the finger width, the gate length, the
fingers of each unit, the ratio N and the dummy gates at each end. The input
unit and the N output units are identical devices placed in one row, with the
input in the middle of the outputs. Every unit has an even finger count, so
both of its end strips are sources, and neighbouring units are abutted on a
shared source strip. The poly pitch is therefore the same across the whole
row, and the dummies at each end see the same neighbourhood as the active
fingers.

The gates of all units are joined by a poly strap above the row. The strap is
contacted to a Metal1 bar, which is strapped to the Metal2 gate bus. The input
unit's drain strips carry a column of Via1 each and rise on Metal2 into the
gate bus, which makes the diode connection. The output drains run down on
Metal2 to the IOUT rail below the row. Every source strip runs down on Metal1
to the VSS rail. The dummies have gate, drain and source on VSS, and the
schematic carries them tied off in the same way.

The schematic has one sg13_lv_nmos instance for the input, one for each output
unit and one for the dummies at each end. Each instance carries the total
width, the length and the gate count of the kit cell that is drawn for it,
with m = 1.

2.2 Parameters
--------------

The record holds the parameters below.

========= ====== ========================================================
Parameter Unit   Range
========= ====== ========================================================
w         um     finger width, at least 0.30 (a Via1 column per drain)
l         um     gate length, at least 0.13
fingers   count  fingers of each unit, even and at least 2
ratio     count  output units per input unit, at least 1
dummies   count  dummy gates at each end of the row, 0 or more
========= ====== ========================================================

Lengths must lie on the 5 nm grid. A record outside these ranges is refused
when it is made.

2.3 Ports
---------

The mirror has the ports below, each labelled on metal in the top cell.

====== ====== ===========================================================
Port   Layer  Function
====== ====== ===========================================================
IIN    Metal2 Input current, gate and drain of the input unit
IOUT   Metal2 Output current, drains of the output units
VSS    Metal1 Sources, dummies and the substrate ring
====== ====== ===========================================================

2.4 Test cell
-------------

The test cell mirror_test is a 1:1 mirror with one dummy at each end inside a
p-tap guard ring (section 3). It is sized as the unit of the later LNA bias
mirror, which is fed near 200 uA. Its sizes are listed below.

====================== =====================
Quantity               Value
====================== =====================
Finger width           10 um
Gate length            3 um
Fingers per unit       4 (W = 40 um)
Ratio                  1
Dummies per side       1 (W = 10 um)
Input current          200 uA
Input voltage          0.485 V at tt, 27 C
                       0.44 V (ff, 0 C) to 0.53 V (ss, 50 C)
gm/Id of the input     6.6 /V at tt, 27 C
Cell area              515.09 um2
====================== =====================

The input voltages and gm/Id are the ngspice operating points of the
schematic at 200 uA that the mirror tests run at tt, 27 C, at ss, 50 C and at
ff, 0 C. The area is the figure of the sign-off run in section 2.6.

2.5 Sizing for mismatch
-----------------------

The kit's mismatch model gives each device a threshold shift of
3.9 mV um / sqrt(W L), a mobility factor of 0.5 % um / sqrt(W L), and absolute
spreads of 2 nm on L and 4 nm on W. The ratio of two equal devices therefore
spreads by sqrt(2) times the spread of one device's current. In strong
inversion that spread falls as the gate length grows and does not depend on
the overdrive chosen, so the gate length was made long. The fixed 2 nm on L
also favours a long gate.

The hand estimate for the test cell at tt and 27 C is given below.

============================= ==============
Term, one device              Current spread
============================= ==============
Threshold, 0.356 mV x 6.6 /V  0.236 %
Mobility factor               0.046 %
Length, 2 nm / 3 um           0.067 %
Width, 4 nm / 40 um           0.010 %
One device, in quadrature     0.249 %
Ratio, sqrt(2) x one device   0.353 %
============================= ==============

The same estimate at the operating points of ss, 50 C and ff, 0 C is 0.326 %
and 0.388 %. It is made by the mirror generator from the kit's mismatch file
and an operating point, and the mirror tests hold it under 0.5 % at these
three points. The estimate is about a third of the 1 % limit. Forty schematic
samples gave 0.362 % (section 2.6), which agrees with it. After extraction
every finger is a device of its own with its own length spread, so the length
term shrinks by sqrt(4) and the extracted figure is a little lower.

2.6 Results
-----------

The figures below were made by the run
``taskset -c 2,3,4 signoff run signoff/primitives.toml -v`` on the mirror
branch at commit 792c5ad, on the netlist extracted by Magic. That run took
15.1 s of wall time and 40 CPU-s. Its verdict was SIGNOFF FAIL only because
the spiral test cell is not in this branch. Every item of mirror_test and both
mirror rows passed.

========================== ================================ ==================
Item                       Result                           Limit
========================== ================================ ==================
DRC, kit deck and maximal  no violation
LVS                        4 devices and 3 ports match
Wiring capacitance         39.22 fF, no resistors (c only)
Ratio, 66 points           0.99999 to 1.00000, worst        0.98 to 1.02
                           at ff, 50 C, 1.08 V
Ratio spread, 40 samples   sigma/mean 0.331 %, samples      at most 1 %
                           0.99459 to 1.00710 at tt
========================== ================================ ==================

The schematic spread was taken with
``signoff sim signoff/primitives.toml mirror --corner tt --schematic`` and was
0.362 % over the same 40 seeds.

The bench holds the output drain at the input's drain voltage, so the ratio
shows matching and not output conductance. The bench was compared with two
independent figures at tt, 27 C and 1.2 V in the mirror tests. A 1:2 variant
of the mirror gave a ratio of 1.99999 against 2. With the output drain held
100 mV above the input's, the ratio rose by 1.700 %. The output device's
gds/Id, averaged over its operating points at 0 and 100 mV, predicted a rise
of dV gds/Id = 1.692 %.

3 P-tap guard ring
==================

3.1 Design
----------

The p-tap guard ring is a closed frame of Activ, pSD, Cont and Metal1 around a
given box, and ties the substrate to VSS. Each layer is drawn as one polygon
with a hole, so the corners have no joints or notches. Contacts run in rows
along the top and bottom edges across the corners, and in columns along the
sides that stop one contact space short of the rows. The ring's Metal1 joins
the enclosed cell's VSS rail on both sides.

In the schematic the ring is a wire on VSS and adds no device, because LVS
treats a substrate tie as a wire.

3.2 Dimensions
--------------

The ring's dimensions are set from the kit's rules as listed below.

============================== ======== =====================================
Dimension                      Value    Source
============================== ======== =====================================
Activ and Metal1 width         0.60 um  record, at least 0.30 (one contact)
Space from the enclosed box    0.33 um  pSD space to NFET gate and N+ Activ
                                        (0.30) plus pSD enclosure (0.03)
pSD enclosure of Activ         0.03 um  pSD.c1
Contact size and pitch         0.16 um  Cnt.a, at 0.20 um space (Cnt.b1)
Contact enclosure by Activ     0.07 um  Cnt.c
============================== ======== =====================================

3.3 Check
---------

The generator checks every ring it draws. Activ, pSD and Metal1 of the ring
must each hold a hole that covers the enclosed box, and each side must carry
contacts. A ring with a gap in any of these layers on any side, or with one
side's contacts missing, is refused. The ring of mirror_test passed DRC with
the kit's deck in the run of section 2.6.

4 N-well guard ring
===================

4.1 Design
----------

The n-well ring is a closed frame of n+ Activ, Cont and Metal1 in NWell around
a given box, and ties the well to VDD. It is made by
``areprim.primitives.nwell_ring`` with the same calls as the p-tap ring of
section 3. The n+ diffusion is Activ without pSD, as in the kit's ntap1 cell.
Activ and Metal1 are each drawn as one polygon with a hole, and the contacts
are placed as in the p-tap ring.

The record selects one of two wells. As a band, the NWell lies under the ring
only, so the ring can guard NMOS devices that sit inside a p-tap ring, as RF
blocks use. When filled, the NWell covers the ring and the whole enclosed box,
and PMOS devices inside share the well that the ring ties.

No nBuLay is drawn. The kit's ntap1 cell draws nBuLay under its tie, but the
kit's DRC deck derives nBuLay under every NWell wider than 3 um by itself. A
drawn nBuLay band would have to be 1 um wide (NBL.a) and keep 0.5 um from
unrelated p+ ties (NBL.f), such as the p-tap ring inside a band.

In the schematic the ring is a wire on VDD and adds no device, because LVS
treats a well tie as a wire.

4.2 Dimensions
--------------

The ring's dimensions are set from the kit's rules as listed below.

================================ ======== =====================================
Dimension                        Value    Source
================================ ======== =====================================
Activ and Metal1 width           0.60 um  record, at least 0.30 (one contact)
NWell enclosure of the ring      0.24 um  NW.e
Space from the box, band         0.55 um  NWell space to N+ Activ (NW.d, 0.31)
                                          plus NW.e
Space from the box, filled       0.22 um  Metal1 space beside a wide line
                                          (M1.e), above Act.b (0.21)
Contact size and space           0.16 um  Cnt.a, at 0.20 um space (Cnt.b1)
Contact enclosure by Activ       0.07 um  Cnt.c
================================ ======== =====================================

A band's NWell therefore stays 0.31 um clear of the enclosed box, which also
covers its space to p+ ties (NW.f, 0.24 um).

4.3 Check
---------

The generator checks every ring it draws. Activ and Metal1 must each hold a
hole that covers the enclosed box, and each side must carry contacts. The
NWell must enclose the whole Activ ring by 0.24 um, and no pSD may lie on the
ring. A ring with a gap or a one-step slit in Activ, Metal1 or NWell on any
side, with the contacts of one side missing, or with a well one grid step
short of its enclosure is refused.

4.4 Parameters and ports
------------------------

The ring's record holds the parameters below.

========= ====== ==============================================================
Parameter Unit   Range
========= ====== ==============================================================
width     um     Activ and Metal1 width, at least 0.30 (default 0.60)
filled           False for a band under the ring, True for a well over the
                 whole enclosed box (default False)
========= ====== ==============================================================

The width must lie on the 5 nm grid. The ring has the single port below, and
the caller wires to the ring's Metal1.

====== ====== ===========================================================
Port   Layer  Function
====== ====== ===========================================================
VDD    Metal1 Well tie
====== ====== ===========================================================

4.5 Test cell
-------------

The test cell nwell_ring_test holds one sg13_lv_pmos of one finger, drawn by the
kit's pmos cell, in a filled ring. The PMOS source is joined to the ring's
Metal1 by a strip, because LVS counts a source fed only through a well as
open. The gate is contacted on a poly pad above the device. The schematic is
the PMOS with its bulk on VDD. The test record's width must be at least
0.15 um (Act.a) and, under 0.3 um, a multiple of 10 nm, because the kit's cell
draws no contacts on a narrower finger off that step. The length must be at
least 0.13 um.

The test cell has the ports below.

====== ====== ===========================================================
Port   Layer  Function
====== ====== ===========================================================
VDD    Metal1 Ring, PMOS source and bulk
G      Metal1 Gate pad
D      Metal1 Drain strip
====== ====== ===========================================================

Its sizes and results are listed below. The results come from the run
``signoff run signoff/primitives.toml -v`` on the passives branch at commit
ab3fa0f, which ended SIGNOFF PASS.

=========================== =====================================
Quantity                    Value
=========================== =====================================
PMOS width and length       2 um, 0.5 um
Ring                        0.6 um wide, filled well
Cell size                   3.92 um x 4.95 um
Cell area                   19.40 um2
DRC, kit deck and maximal   no violation
LVS                         1 device and 3 ports match
Wiring capacitance          1.22 fF, no resistors (c only)
=========================== =====================================

5 MIM capacitor array
=====================

5.1 Design
----------

The array holds rows and columns of cap_cmim units, each drawn by the kit's
cmim cell with its MIM plate, its Vmim cuts and its TopMetal1 top plate. It is
made by ``areprim.primitives.cmim_array``. The units are placed at one pitch in
each direction. The gap between MIM plates keeps the TopMetal1 space (TM1.b,
1.64 um) between the top plates, which the kit's cell draws 0.04 um beyond the
MIM for a 10 um unit, and is never under the MIM space (MIM.b, 0.60 um).

All bottom plates lie on one Metal5 sheet that encloses every MIM by 0.60 um
(MIM.c) and is widened by 2 um on the left as the MINUS rail. The top plates of
each row are joined by a TopMetal1 strap 2 um wide across the row's centre. The
straps run on to a TopMetal1 rail 2 um wide, which lies 1.64 um beyond the last
column's plates and is the PLUS rail. The straps cross the gaps over the Metal5
sheet, so they add some capacitance between the ports (section 5.5).

The schematic holds one cap_cmim instance for each unit, with the unit's w and
l and m = 1. Each instance lists its top plate (PLUS) first.

5.2 Parameters
--------------

The record holds the parameters below.

========= ====== ========================================================
Parameter Unit   Range
========= ====== ========================================================
w         um     MIM width of one unit, at least 2.4
l         um     MIM length of one unit, at least 2.4
columns   count  units in each row, at least 1
rows      count  rows of units, at least 1
========= ====== ========================================================

Lengths must lie on the 5 nm grid. A side must hold two Vmim cuts at the kit's
cell spacing of 0.84 um with their enclosure (MIM.d, 0.36 um), so that the
TopMetal1 plate reaches the TopMetal1 width (TM1.a, 1.64 um). The area of a
unit must not exceed 5625 um2 (MIM.g), and the array must not exceed the
174,800 um2 that the kit recommends for a whole chip (MIM.gR).

5.3 Ports
---------

The array has the ports below.

====== ========= ===========================================================
Port   Layer     Function
====== ========= ===========================================================
PLUS   TopMetal1 Top plates, rail on the right
MINUS  Metal5    Bottom plates, rail on the left
====== ========= ===========================================================

5.4 Capacitance
---------------

The kit's cap_cmim model is a capacitor of 1.5 fF/um2 of MIM area (cap_carea
at cap_typ) and 40 aF/um of MIM perimeter (CJSW of cmim_core), in series with
55 mohm. The generator reads both values from the kit's model files. The MIM
array tests (tests/test_cmim_array.py) hold the capacitance that ngspice gives
at 1 MHz on the written netlist within 1 % of this hand value. A netlist with
one unit missing falls outside that tolerance, and a model library without
cap_cmim fails.

The figures below were made by ``cmim_array.model_capacitance`` and
``cmim_array.hand_capacitance``, the calls that the tests make.

============================== =========== ===========
Array                          Hand value  ngspice
============================== =========== ===========
2 x 2 units of 10 um x 10 um   606.40 fF   606.40 fF
3 x 2 units of 2.4 um x 7.3 um 162.34 fF   162.34 fF
============================== =========== ===========

The bench benches/cmim.sp drives the test cell's PLUS with 1 V at 1 MHz and
takes the capacitance from the plate current. On the extracted netlist
(``signoff sim signoff/primitives.toml cmim``, 2026-12-24) it gives 616.76 fF
at every corner with cap_typ, 676.76 fF at cap_wcs and 556.76 fF at cap_bcs.
The extracted figure lies 10.36 fF above the model's 606.40 fF (the schematic's
figure from the same bench) because Magic adds the wiring capacitance of the
plates and straps, and the cap corners move the MIM by 10 % either way.

5.5 Test cell
-------------

The test cell cmim_array_test is the array of the record below, as the
generator draws it. It has no substrate tie, so signoff ties Magic's substrate
node to ground in the extracted netlist. The results come from the run of
section 4.5.

=========================== =====================================
Quantity                    Value
=========================== =====================================
Units                       2 columns x 2 rows
Unit size                   10 um x 10 um
MIM area                    400 um2
Capacitance, model          606.4 fF at cap_typ
Gap between MIM plates      1.72 um
Cell size                   28.00 um x 22.92 um
Cell area                   641.76 um2
DRC, kit deck and maximal   no violation
LVS                         4 devices and 2 ports match
Wiring capacitance          17.07 fF, no resistors (c only)
=========================== =====================================

Of the wiring capacitance, 6.56 fF lies between PLUS and MINUS, 6.71 fF
between MINUS and the substrate, and 3.79 fF between PLUS and the substrate.

6 Rppd resistor
===============

6.1 Design
----------

The resistor is a row of straight rppd segments, each drawn by the kit's rppd
cell with b = 0 and one segment per cell. It is made by
``areprim.primitives.rppd``. The segments are placed side by side, and their
Metal1 contact heads are joined at alternate ends, bottom first, so that the
segments are in series. Port A is the top head of the first segment and port B
the free head of the last. No segment is bent, so the extracted length of each
equals the l of its cell.

The outlines of neighbouring cells are 0.42 um apart, which is the largest of
the SalBlock (Sal.b, 0.42 um), EXTBlock (EXTB.b, 0.31 um) and pSD (pSD.b,
0.31 um) spaces, because these layers reach 0.18 to 0.20 um beyond each body.
The space between bodies is therefore 0.82 um.

The kit's rppd model has a substrate terminal, so the schematic has a third
port VSS. The primitive draws no tie. VSS is the substrate under the resistor
and is tied by the caller's p-tap.

The schematic has one rppd instance for each segment, in series from A to B,
each with the segment's w and l, b = 0, m = 1 and its bulk on VSS. The resistor
parameters of ihp_hdl21 have no b, so the generator declares rppd with w, l, b
and m.

6.2 Parameters
--------------

The record holds the parameters below.

========= ====== ========================================================
Parameter Unit   Range
========= ====== ========================================================
w         um     body width, at least 0.5 (Rppd.a)
l         um     body length of one segment, at least 0.5 (Rppd.e)
segments  count  segments in series, at least 1 (default 1)
========= ====== ========================================================

Lengths must lie on the 5 nm grid. The poly space ps of the kit's cell keeps
its default of 0.18 um, because the cell draws a broken body for an even b
with ps of 0.4 um or more.

6.3 Ports
---------

The resistor has the ports below.

====== ========= ===========================================================
Port   Layer     Function
====== ========= ===========================================================
A      Metal1    Top head of the first segment
B      Metal1    Free head of the last segment
VSS    substrate Bulk terminal of the model, tied by the caller's p-tap
====== ========= ===========================================================

6.4 Resistance
--------------

The kit's model is an r3_cmc resistor with a sheet resistance of 260 ohm/sq at
res_typ and an end resistance of rzspec / w (35 ohm um / w) at each end. The
subcircuit widens w by 0.006 um, and r3_cmc adds its own width offset xw of
0.006 um again. One segment therefore has
R = 260 ohm x l / (w + 0.012 um) + 2 x 35 ohm um / w. The generator reads these
values from the kit's files. The form with l / w and no offsets gives 1370 ohm
for one segment of 1 um x 5 um, which is 1.1 % above. The rppd tests
(tests/test_rppd.py) hold the resistance of an ngspice operating point at tt
(res_typ) and 27 C on the written netlist within 0.5 % of the hand value. A
netlist with one segment missing falls outside that tolerance, and a model
library without rppd fails.

The figures below were made by ``rppd.model_resistance`` and
``rppd.hand_resistance``, the calls that the tests make.

================================= ============ ============
Resistor                          Hand value   ngspice
================================= ============ ============
3 segments of 1 um x 5 um         4063.75 ohm  4063.76 ohm
2 segments of 0.5 um x 0.5 um     787.81 ohm   787.81 ohm
1 segment of 2 um x 10.35 um      1372.48 ohm  1372.48 ohm
================================= ============ ============

The bench benches/rppd.sp forces 0.1 V across the test cell and divides by the
current. On the extracted netlist (``signoff sim signoff/primitives.toml
rppd``, 2026-12-24, 27 C) it gives 4063.8 ohm at every corner with res_typ,
4449.1 ohm at res_wcs and 3678.4 ohm at res_bcs, so the resistance corners move
it by 9.5 % either way. The schematic gives the same 4063.8 ohm at tt.

The kit's cell labels a segment of 1 um x 5 um with 1362.247 ohm, which leaves
out the offset of r3_cmc.

6.5 Test cell
-------------

The test cell rppd_test holds three segments inside a p-tap ring (section 3)
on VSS. The enclosed box is widened by 0.01 um, so that the ring's pSD keeps
0.31 um from the resistor's EXTBlock (EXTB.c) and pSD (pSD.b). The results
come from the run of section 4.5.

=========================== =====================================
Quantity                    Value
=========================== =====================================
Segments                    3 of w 1 um, l 5 um, b 0
Resistance, model           4063.8 ohm at tt, 27 C
Cell size                   6.98 um x 8.16 um
Cell area                   56.96 um2
DRC, kit deck and maximal   no violation
LVS                         3 devices and 3 ports match
Wiring capacitance          4.38 fF, no resistors (c only)
=========================== =====================================

Netgen merges the three segments in series into one rppd of 15 um. A
schematic with one segment 0.2 um longer was refused by the same LVS check
(l of 15.2 um against 15 um), in the run
``signoff run signoff/primitives.toml --only lvs -v`` on a netlist edited for
that purpose.

7 Common-centroid pair
======================

7.1 Design
----------

The common-centroid pair holds two matched sg13_lv_nmos devices A and B with
one shared source, built from the kit's nmos cell. Each device is drawn as two
equal units, and the units are placed in one row in the order A B B A. The
centroids of A and B then both lie on the centre of the row. A dummy is placed
at each end. Every unit has an even finger count, so both of its end strips are
sources, and neighbouring units are abutted on a shared source strip. The
dummies are abutted on the end units in the same way, and the diffusion and
the poly pitch run unbroken from one end of the row to the other.

Every source strip, and every strip of the dummies, runs down on Metal1 to the
S rail below the row. The dummies' gates are tied to VSS. Each dummy is
therefore off, with its drain and source both on S, and draws no current from
S. The schematic
carries each dummy as drawn, as a device with gate and bulk on VSS and both
other terminals on S, and LVS compares it like any other device.

The drains carry a column of Via1 each and drop on Metal2 past the S rail to
two drain buses on Metal3, DB next to the row and DA below it. Every drop runs
past both buses and meets its own bus through a Via2. The gates of each unit
are joined by a poly strap of their own above the row, which is contacted to a
Metal1 bar with a Metal2 bar over it. A Metal2 riser at the centre of each
unit runs up past both gate buses on Metal3 (GB, then GA) and meets its own
bus through a Via2. The dummies' risers run further up to the VSS rail on
Metal1 at the top of the cell. The layout is therefore a mirror image of
itself about the centre of the row, and the nets of A and B carry the same
metal on every layer and the same number of cuts (section 7.5).

The schematic has one sg13_lv_nmos instance for each unit and each dummy.
Each instance carries the total width, the length and the gate count of the
kit cell that is drawn for it, with m = 1.

7.2 Parameters
--------------

The record holds the parameters below.

========= ====== ========================================================
Parameter Unit   Range
========= ====== ========================================================
w         um     finger width, at least 0.30 (a Via1 column per drain)
l         um     gate length, at least 0.13
fingers   count  fingers of each unit, even and at least 2
dummies   count  dummy gates at each end of the row, at least 1
========= ====== ========================================================

Each of A and B has a total width of 2 x fingers x w. Lengths must lie on the
5 nm grid. A record outside these ranges is refused when it is made.

7.3 Ports
---------

The pair has the ports below. Each port is a bus or rail across the whole row,
which a caller can wire to at any point.

====== ====== ===========================================================
Port   Layer  Function
====== ====== ===========================================================
DA     Metal3 Drains of A
DB     Metal3 Drains of B
GA     Metal3 Gates of A
GB     Metal3 Gates of B
S      Metal1 Shared source of A and B, and every strip of the dummies
VSS    Metal1 Bulk and dummy gates, joined to the p-tap ring in the test
              cell
====== ====== ===========================================================

7.4 Test cell
-------------

The test cell cc_pair_test is the pair inside a p-tap guard ring (section 3),
with the VSS rail joined to the ring on both sides. It is sized as a matched
input pair, and its sizes are listed below.

========================== ==========================================
Quantity                   Value
========================== ==========================================
Finger width               2 um
Gate length                0.5 um
Fingers per unit           2 (W = 4 um)
Width of A and of B        8 um, two units each
Dummies per side           1 (W = 2 um, on S)
Unit pitch                 1.76 um
Cell size                  11.02 um x 8.64 um
Cell area                  95.21 um2
Farthest N+ from a tie     3.7 um (LU.b allows 20 um)
========================== ==========================================

The cell size and area are the figures of the sign-off run in section 7.5. The
distance to a tie is measured by the pair's tests on the drawn layout.

7.5 Results
-----------

The figures below were made by the run
``signoff run signoff/primitives.toml -j 3 -v`` on the mos branch at commit
dafbf32 (2026-12-23), which ended SIGNOFF PASS, and by the pair's tests in
tests/test_cc_pair.py.

========================== ================================================
Item                       Result
========================== ================================================
DRC, kit deck              no violation
LVS                        6 devices and 6 ports match
Wiring capacitance         11.90 fF, no resistors (c only)
Centroids of A and B       on the centre of the row, within 1e-6 um
Mirror symmetry            Activ, poly, contacts, Metal1 to Metal3 and
                           their vias equal their mirror image
Wiring of A and of B       equal area on poly and on each metal, and
                           equal cut counts
========================== ================================================

The tests read the centroids from the drawn layout and not from the record.
Each unit is assigned to A or B by the net that its drain strips reach, and
the centroid of a device is the area-weighted centre of its channels (GatPoly
over Activ). An interleaved row (A B A B, or B A B A) is held to a tolerance
of one grid step and must fail, and the tests find A and B half a unit pitch
to either side of the centre. The same checks pass for a pair of 0.3 um
fingers at 0.13 um with four fingers per unit and two dummies, and for one of
5 um fingers at 2 um with six fingers per unit and three dummies.

The metal of A and B is the same, but the buses of A lie outside those of B,
and their neighbours differ. The bus DA faces the ring and DB the S rail, and
GA faces the VSS rail and GB the gate bars. Magic's extraction in the same run
(build/signoff/primitives/netlists/cc_pair_test.spice) gives the wiring
capacitance below.

========================== ============
Net or pair of nets        Capacitance
========================== ============
DA, total                  3.37 fF
DB, total                  3.10 fF
GA, total                  4.31 fF
GB, total                  3.94 fF
DA to GA                   0.375 fF
DB to GB                   0.513 fF
========================== ============

The drain-gate wiring of A and B therefore differs by 0.14 fF. A circuit that
needs the wiring capacitance matched as well as the devices would need
interleaved or shielded buses, which this generator does not draw.

7.6 Limits
----------

The end units (A) have a dummy beside them and the inner units (B) have a unit
of the other device, so the two devices see different neighbours. The kit's
models carry no stress term, so no simulation shows the effect, and records
for precision use should give more dummy fingers. The record draws A and B
equal, so the sensor's pair at an area ratio of 8 needs a ratio in the record
(finding P5 of the design review). The wiring capacitance to VSS differs
between the nets of A and B (finding P10), which does not matter for a DC pair.

8 Binary-weighted mirror array
==============================

8.1 Design
----------

The binary-weighted mirror array is the core of the later 4-bit trim DAC, and
the plan names it binary_mirror_array. It holds NMOS mirror units of one size
in one row, a diode-connected reference of one or more units, and bits 0 to 3
of 1, 2, 4 and 8 units. A switch in series with each bit joins the drains of
its units to the common output IOUT when the bit's select (B0 to B3) is high.
The output is therefore the code times the unit current, which is the input
current divided by the number of reference units.

The mirror row is drawn as the row of the unit mirror (section 2.1). The units
abut on shared source strips, all sources run down on Metal1 to the VSS rail
under the row, one poly strap joins the gates of every unit, and the drains of
the reference units rise on Metal2 into the gate bus (IIN). A dummy at each
end has gate, drain and source on VSS.

The units are placed in a pattern that is symmetric about the centre of the
row, with bit 0 in the middle. With two reference units, as in the test cell,
the row holds the 17 slots below between its dummies, left to right.

====  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==
Slot  0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  16
Unit  3   2   3   1   3   2   3   R   0   R   3   2   3   1   3   2   3
====  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==

Bit 3 lies on slots 0, 2, 4, 6, 10, 12, 14 and 16, bit 2 on slots 1, 5, 11 and
15, bit 1 on slots 3 and 13, bit 0 on slot 8, and the reference (R) on slots 7
and 9. The centroid of every bit and of the reference is therefore slot 8, the
centre of the row. Further reference units are placed in pairs next to the
ones shown. An odd reference count puts bit 0 and one reference unit side by
side at the centre. The centroid of bit 0 then lies half a unit pitch left of
the centre, and that of r reference units 1 / (2 r) of a pitch right of it.
The unit pitch is the finger count times l + 0.38 um, the finger pitch of the
kit's cell.

Four bit buses run on Metal3 under the VSS rail (bit 0 on top), and the IOUT
bus runs under them. The drains of each output unit drop on Metal2 to the bus
of their bit and meet it through a Via2. The switches sit in a second row
under the buses, one switch unit under each bit unit with its centre on the
unit's centre. A bit of 2^k units thus has 2^k switch units in parallel, and
each switch unit carries the current of one mirror unit. Every unit therefore
sees the same drain drop at any code. A switch unit has an even finger count,
and its end strips rise on Metal2 to the IOUT bus while its inner strips rise
to the bus of its bit. When the mirror unit and the switch unit both have two
fingers, the drain drop and the inner strip of the switch meet on one Metal2
line. The gates of each switch unit are joined by a poly strap under the
switch row and a Metal1 bar, and a Metal2 stub takes them down to the select
bus of their bit on Metal3 (B0 on top, B3 at the bottom). No switch is drawn
under a reference unit.

The schematic has one sg13_lv_nmos instance for each mirror unit, each switch
unit and each dummy, in the order of the rows, with m = 1. The bit nets are
named bit0 to bit3.

The generator refuses a record whose switch cell is wider than the unit pitch
less the Activ space, because the switches would not fit under their units.
It also refuses a record whose switch strips and mirror drains would run
closer than the Metal2 space between the bus rows.

8.2 Parameters
--------------

The record holds the parameters below.

============== ====== =======================================================
Parameter      Unit   Range
============== ====== =======================================================
w              um     finger width of a mirror unit, at least 0.30
l              um     gate length of a mirror unit, at least 0.13
fingers        count  fingers of each mirror unit, even and at least 2
reference      count  mirror units of the diode-connected reference, at
                      least 1
dummies        count  dummy gates at each end of the row, at least 1
switch_w       um     finger width of a switch unit, at least 0.30
switch_l       um     gate length of a switch unit, at least 0.13
switch_fingers count  fingers of each switch unit, even and at least 2
============== ====== =======================================================

Lengths must lie on the 5 nm grid. A record outside these ranges is refused
when it is made.

8.3 Ports
---------

The array has the ports below. Each port is a bus or rail across the whole
row.

====== ====== ===========================================================
Port   Layer  Function
====== ====== ===========================================================
IIN    Metal2 Input current, gates of all units and drains of the
              reference
IOUT   Metal3 Output current, drains of the switches
B0     Metal3 Gates of the switch of bit 0 (1 unit)
B1     Metal3 Gates of the switches of bit 1 (2 units)
B2     Metal3 Gates of the switches of bit 2 (4 units)
B3     Metal3 Gates of the switches of bit 3 (8 units)
VSS    Metal1 Sources, dummies and the substrate ring
====== ====== ===========================================================

8.4 Test cell
-------------

The test cell binary_array_test is the array inside a p-tap guard ring, with
the VSS rail joined to the ring on both sides. Its units are sized for the DAC
core and its switches for a small drop. Its sizes are listed below.

========================== ==============================================
Quantity                   Value
========================== ==============================================
Mirror unit                2 fingers of 1 um at L = 1 um (W = 2 um)
Reference                  2 units
Dummies per side           1 finger of 1 um at L = 1 um
Switch unit                2 fingers of 1 um at L = 0.13 um (W = 2 um)
Unit pitch                 2.76 um
Centre of the row          x = 24.99 um, on slot 8
Cell size                  51.90 um x 11.62 um
Cell area                  603.08 um2
Farthest N+ from a tie     4.25 um (LU.b allows 20 um)
========================== ==============================================

The cell size and area are the figures of the sign-off run in section 8.5. The
centre and the distance to a tie are measured by the array's tests on the
drawn layout.

8.5 Results
-----------

The figures below were made by the run
``signoff run signoff/primitives.toml -j 3 -v`` on the mos branch at commit
dafbf32 (2026-12-23), which ended SIGNOFF PASS, and by the array's tests in
tests/test_binary_array.py. The last two rows are ngspice operating points of
the schematic at tt and 27 C, with 20 uA into IIN, IOUT held at the voltage of
IIN, and the selected gates at 1.2 V.

========================== ================================================
Item                       Result
========================== ================================================
DRC, kit deck              no violation
LVS                        34 devices and 7 ports match
Wiring capacitance         113.67 fF, no resistors (c only)
Units per bit              1, 2, 4 and 8, with as many switch units, in
                           the layout and in the netlist
Centroids                  every bit and the reference on the centre of
                           the row, within 1e-6 um
Drop across a switch unit  11.85 mV on each of the four bits at code 15
Output per unit of code    0.4978 of IIN at codes 1, 2, 4, 8 and 15,
                           equal within 3.3e-5 of its value
========================== ================================================

The output per unit of the code lies 0.44 % under half of IIN because the
drain of each output unit sits one switch drop below that of the reference,
and its output conductance turns the drop into current. Because the drop is
the same in every unit, the error is the same fraction at every code. It shows
as a gain error and not as a step error.

The tests count the units of each bit in the layout by the net that their
drains reach and by the select port that gates the switches on that net, and
compare the counts with the netlist. They find the centroids from the drawn
channels. A row with bit 0 swapped with the bit 3 unit at either end is held
to a tolerance of one grid step and must fail. A schematic in which bit 3
keeps a single switch unit must show a larger drop on bit 3 and a different
output per unit of code.

8.6 Limits
----------

Under mismatch the spread of the major-carry step (code 7 to 8) depends on the
input current. The design review's Monte Carlo of binary_array_test (finding
P3, 200 samples at tt) gave 0.101 LSB at 20 uA and 0.182 LSB at 4 uA, where 4
samples exceeded 0.5 LSB. The trim DAC must therefore be fed at a current where
0.5 LSB is at least 4.5 sigma of that step, or use a larger unit. Its output
must be held near the reference's drain voltage, because the gain moves with
the output voltage (finding P6). The switch row has no dummies, and the end
units of the mirror row are both bit 3.

9 Composed test cell
====================

9.1 Design
----------

The cell prim_composed holds every primitive in one small bias and decoupling
block. It is made by ``areprim.primitives.composed`` from one record, which
holds a record of each primitive, so that both views come from the same sizes.
The supply VDD enters through a three-turn spiral onto the node VDDF, which
the MIM array decouples to VSS. The cell shows that the primitives compose,
and its LC is no supply filter (section 9.4). The rppd
resistor feeds a reference current from VDDF into the unit mirror's diode
(node IREF), and the mirror's output is the tail current of the
common-centroid pair (node TAIL). The binary-weighted array is placed with its
reference input, its output and its select lines brought out as ports.

Every NMOS device and the resistor lie in rows inside one p-tap ring on VSS.
The array forms the bottom row, the mirror the middle row, and the pair and the
resistor share the top row. The inner height of the ring is kept under 40 um,
so that every part of every N+ area lies within 20 um of the ring (rule LU.b).
An n-well ring, drawn as a band, encloses the p-tap ring and is tied to VDDF,
as RF blocks use a double guard ring. The capacitor sits above the guard ring,
with its top plate taken down to VDDF and its bottom plate taken down to the
p-tap ring through via stacks. The spiral sits above the capacitor, with its
LB pad on the top plate's rail and its keep-out clear of every other shape.

The routes inside the ring run on Metal2. The tail leaves the mirror's output
rail to the left, rises in a lane beside the rows and enters the pair's source
rail from its left end. The reference current drops straight from the
resistor's lower end onto the mirror's input rail. VDDF leaves the resistor's
upper end on Metal2, ties the n-well ring through Via1 where it crosses it,
and reaches a via stack under the capacitor's top-plate rail. The node
carries a text VDDF on TopMetal1, which is no port, because the
project's extraction names a spiral's nets by their labels.

9.2 Ports
---------

The ports are labelled in the top cell on the rails listed below.

======  ============  =====================================================
Port    Layer         Function
======  ============  =====================================================
VDD     TopMetal2     Supply, on the spiral's LA pad
VSS     Metal1        Ground and substrate, on the p-tap ring
INP     Metal3        Gate of pair device A
INN     Metal3        Gate of pair device B
OUTP    Metal3        Drain of pair device A
OUTN    Metal3        Drain of pair device B
IDREF   Metal2        Reference input of the binary array (diode)
IDAC    Metal3        Output of the binary array
B0..B3  Metal3        Select lines of the array's switches
======  ============  =====================================================

9.3 Parts
---------

The test record uses the test records of the primitives and a smaller spiral,
as listed below.

==========  ====================================================================
Part        Record
==========  ====================================================================
Mirror      1:1, 4 fingers of 10 um at L = 3 um, 1 dummy finger at each end
Pair        2 units of 2 fingers of 2 um per device at L = 0.5 um
Array       units of 2 fingers of 1 um at L = 1 um, 2 reference units,
            switches of 2 fingers of 1 um at L = 0.13 um
Resistor    3 segments of 1 um x 5 um, 4063.75 ohm at res_typ (section 6.4)
Capacitor   2 x 2 units of 10 um x 10 um, 606.40 fF (section 5.4)
Spiral      3 turns, w 4 um, s 2 um, d 60 um, keep-out 24 um, 1.11 nH
==========  ====================================================================

9.4 Results
-----------

The layout figures were made by ``signoff run signoff/primitives.toml --only
drc,lvs,pex -v``, ``make rules`` and ``make layoutcheck`` (2026-12-24). LVS
compares the cell with the kit's KLayout deck, because it holds an inductor2,
and the extracted netlist is the project's own.

=========================  ==================================================
Item                       Result
=========================  ==================================================
DRC, kit deck              no violation
LVS                        52 devices and 12 ports match
Area                       30537 um2, most of it the spiral's keep-out
Wiring capacitance         274.84 fF in the project's extracted netlist,
                           of which 19.91 fF is the spiral's substrate
                           branch (section 1.6)
Own rule script            no violation
Layout check               p-tap ring on VSS and n-well ring on VDDF each
                           hold the 86 NMOS gates and the 3 rppd segments,
                           spiral of 3 turns with a clear keep-out and
                           nothing but its own layers inside
=========================  ==================================================

The wiring capacitance was taken again by ``signoff run
signoff/primitives.toml -v`` on the model branch at commit e0033e5
(2026-12-24), which ended SIGNOFF PASS with DRC, LVS and the extracted netlist
of this cell passing. That run counts the capacitors of the spiral's
substrate branch as wiring.

The bench benches/composed.sp takes an operating point of the block with the
pair's drains and gates held by sources (1.2 V and 0.8 V), 20 uA into IDREF,
IDAC held at 0.6 V and every select line at 1.2 V. It prints the supply current
(iref_ua, which is the reference resistor's current), the pair's tail current
(tail_ua), the array's output (idac_ua), that output over 7.5 times the
array's reference current (dac_full, 1 for an exact 15-step full scale with a
two-unit reference), and the ratio of the ripple on VDDF to the ripple on VDD
at 2.38 GHz (ripple_db). The figures below come from ``signoff sim
signoff/primitives.toml composed`` on the extracted netlist at 27 C and 1.2 V,
run on the model branch with the spiral's substrate branch in place
(2026-12-24). No specification row reads them.

==============  ========  =======  ========  ========  =========
Corner          iref_ua   tail_ua  idac_ua   dac_full  ripple_db
==============  ========  =======  ========  ========  =========
tt              179.45    173.34   156.84    1.0456    1.49
ss              171.33    162.31   152.79    1.0186    1.49
ff              187.30    183.92   160.54    1.0702    1.49
sf              175.38    167.86   154.86    1.0324    1.49
fs              183.36    178.61   158.72    1.0581    1.49
ss_rwcs_cwcs    158.84    151.07   152.79    1.0186    1.65
ss_rbcs_cbcs    186.07    175.35   152.79    1.0186    1.35
ff_rbcs_cbcs    203.64    199.21   160.54    1.0702    1.35
ff_rwcs_cwcs    173.47    170.93   160.54    1.0702    1.65
tt_rwcs_cbcs    166.28    161.16   156.84    1.0456    1.35
tt_rbcs_cwcs    195.00    187.63   156.84    1.0456    1.64
==============  ========  =======  ========  ========  =========

The tail current lies 3 to 5 % under the reference at most corners, because
the mirror's output sits at the pair's source (about 0.31 V at tt) while its
input sits at one Vgs (about 0.47 V). The array's full scale lies 2 to 7 %
above its ideal value, because its output at 0.6 V sits above the reference
diode's drain and the L = 1 um units have a finite output resistance. Both are
errors of gain, not of step, and the trim DAC's bench will have to hold its
output near the reference's drain voltage. The pair's inputs are held at
0.8 V. At 0.6 V the tail node falls to about 0.16 V and the mirror's output
leaves saturation (144 uA of tail current at tt), so the input level must stay
near 0.75 V or above.

The ripple on VDDF lies 1.3 to 1.7 dB above the ripple on VDD, because the
1.11 nH spiral and the 0.61 pF array resonate near 6.03 GHz, and the closed
form 1 / (1 - (2.38 / 6.03) ** 2) gives 1.47 dB. A supply filter for 2.38 GHz would
need its corner well below the band (about 90 pF with this spiral for
0.5 GHz) and damping.

At tt the supply current agrees with the resistor's hand value, (1.2 V less
the IREF voltage) over the resistance of section 6.4, within 0.5 %, and the
extracted netlist gives the schematic's supply and tail currents within 0.1 %
(tests/test_composed.py). Magic gives each rppd body a node of its own, joined
to the rest only by capacitors. Left in, such nodes moved ngspice's operating
point by about 3 % (184.51 uA against 179.45 uA) before the spiral's substrate
branch was added, and by 0.30 % (178.91 uA) with it, because ngspice then
fails its DC solve and the result of its fallback start depends on every
capacitor. The project's extraction therefore removes every node that only
capacitors touch by the star-mesh transform, which keeps the capacitance
between the remaining nodes exact. The resistor
body's own capacitance to the substrate (about 0.9 fF a segment) is lost with
it, which is why Magic's wiring capacitance fell from 257.60 fF to 254.93 fF
before the spiral's substrate branch was added.

10 Resistive pad
================

10.1 Design
-----------

The cell nf_pad is a pi attenuator of three rppd resistors with a loss of
8 dB, matched to 50 ohm at 2.38 GHz. It is made by
``areprim.primitives.nf_pad`` and is the known two-port on which the noise
figure measurement is checked (doc/measure.rst, section 4). A matched pad at
one temperature has a noise figure that follows from its loss alone, so the
cell gives that check a reference drawn in the kit's own resistor. Its
schematic is shown below.

.. code-block:: text

   IN  o------+------[ series ]------+------o  OUT
              |                      |
         [ shunt_in ]          [ shunt_out ]
              |                      |
   VSS o------+----------------------+

Each resistor is one straight rppd segment drawn by the rppd primitive
(section 6) and is a subcircuit of its own, placed once, so the schematic holds
exactly the three rppd devices that the layout draws. The substrate terminal
of every resistor is on VSS.

The three resistors stand side by side, 0.42 um apart (section 6.1). The
series resistor is raised until its top head lines up with the top head of the
input shunt. The output shunt is mirrored top to bottom and raised until its
lower head lines up with the lower head of the series resistor. A Metal1 strap
joins the two top heads as IN, and another joins the two lower heads as OUT.
Each strap is widened by 0.5 um outwards, away from the bodies. The free heads
of the shunts run straight onto a p-tap ring (section 3) on VSS, which
encloses the resistors with the clearances of rppd_test (section 6.5).

10.2 Parameters
---------------

The record holds the parameters below.

========= =============== ====================================================
Parameter Type            Use
========= =============== ====================================================
shunt     RppdRecord      Both shunt resistors, one segment
series    RppdRecord      The series resistor, one segment
ring      RingRecord      P-tap ring, 0.6 um wide by default (section 3)
========= =============== ====================================================

A resistor of more than one segment is refused, because the straps reach each
resistor only at two heads at opposite ends.

10.3 Ports
----------

The cell has the ports below, labelled in the top cell.

====== ========= ============================================================
Port   Layer     Function
====== ========= ============================================================
IN     Metal1    Strap over the top heads of the input shunt and the series
                 resistor
OUT    Metal1    Strap over the lower heads of the series resistor and the
                 output shunt
VSS    Metal1    P-tap ring, the substrate and the ground end of both shunts
====== ========= ============================================================

10.4 Sizing
-----------

A matched pi pad of voltage loss K = 10^(8/20) between 50 ohm ports has shunt
resistors of 50 (K + 1) / (K - 1) = 116.14 ohm and a series resistor of
50 (K^2 - 1) / (2 K) = 52.84 ohm. ``nf_pad.size`` holds the width of each
resistor, so that the contact heads (35 ohm um / w at each end, section 6.4)
stay a small part of the value. It takes the length from the hand value of
section 6.4, runs an ngspice operating point of the written netlist on the
kit's model (res_typ, 27 C), corrects the length once by the difference, sets
it on the 5 nm grid and runs the model again.

The values below come from ``python -m areprim.primitives.nf_pad``
(2026-12-24). The test ``test_sizing_gives_the_test_record`` repeats the run
and must return the record of the cell.

============== ============ ====== ======= ============ ============
Resistor       Target       w      l       ngspice      Heads
============== ============ ====== ======= ============ ============
Shunt (two)    116.143 ohm  4 um   1.52 um 116.004 ohm  17.50 ohm
Series         52.845 ohm   8 um   1.36 um 52.884 ohm   8.75 ohm
============== ============ ====== ======= ============ ============

One 5 nm step of length moves a shunt by 0.32 ohm and the series resistor by
0.16 ohm, so the grid sets the remaining error of 0.12 % and 0.07 %.

10.5 Results
------------

The layout figures come from ``signoff run signoff/primitives.toml`` and
``make layoutcheck`` (2026-12-24).

=========================== ================================================
Item                        Result
=========================== ================================================
Resistors                   2 of w 4 um, l 1.52 um and 1 of w 8 um,
                            l 1.36 um, b 0
DRC, kit deck               no violation
LVS                         3 devices and 3 ports match
Cell size                   19.98 um x 5.16 um
Cell area                   103.1 um2
Wiring capacitance          9.31 fF, no resistors (c only)
Layout check                p-tap ring on VSS, closed, holds the 3 rppd
                            devices
=========================== ================================================

The bench benches/pad.sp measures the cell between 50 ohm ports (section 4 of
doc/measure.rst). The figures below are at the tt corner, res_typ and 27 C,
from ``signoff sim signoff/primitives.toml pad --corner tt --schematic`` and
``signoff sim signoff/primitives.toml pad`` (2026-12-24).

=============== ========= ========= =========
Netlist         Loss      S11       S22
=============== ========= ========= =========
Schematic       8.0072 dB -63.41 dB -63.41 dB
Extracted       8.0073 dB -53.78 dB -53.78 dB
=============== ========= ========= =========

Magic's extraction adds 2.86 fF from each port to VSS and 0.16 fF across the
series resistor, which brings S11 from -63 dB to -54 dB. On the extracted
netlist S11 is -74.4 dB at 0.1 GHz, -47.4 dB at 5 GHz and -41.3 dB at 10 GHz,
and the loss stays between 8.0072 and 8.0078 dB over the sweep.

The resistance corners move all three resistors by about 9.5 % the same way
(section 6.4). In the same extracted run S11 and S22 reach -29.38 dB at
res_wcs and -28.57 dB at res_bcs, with a loss of 8.0141 and 8.0275 dB, so the
match below -30 dB holds at res_typ only. The MOS corners do not change the
cell.

10.6 Limits
-----------

The bodies are short (l of 1.52 and 1.36 um), so the kit's head resistance
takes 15.1 % of a shunt and 16.5 % of the series resistor. The match therefore
rests on the model's rzspec as much as on its sheet resistance. The Metal1
straps carry no resistance in the extraction, which is done with c only. The
ports lie inside the ring on Metal1, so a probe or a block above reaches them
on Metal2.

11 RF device row
================

11.1 Design
-----------

``areprim.primitives.rf_row`` draws one multi-finger sg13_lv_nmos for RF use,
M1 and M2 of the LNA core among them. Its record holds the finger width w, the
length l, an even finger count and the fingers of the dummy at each end. The
kit's nmos cell of the main device is abutted by a dummy at each end, which
shares the end source strip. Every terminal of a dummy lies on the row's
source net, and the schematic carries the dummies so.

The gates are strapped in poly at both ends of the fingers, each strap with a
contacted Metal1 bar, and both bars are joined at the row's left end, where
the gate pad G is stacked up to TopMetal1. Each source strip takes its Via1
column on the lower 40 % of the finger and a Metal2 strip down to the source
bus below the row. Each drain strip does the same on the upper 40 % up to the
drain bus above it, so that source and drain strips never run side by side on
Metal2.

The table below gives the rails that the row returns.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Rail
     - Layer
     - Position
   * - S
     - TopMetal1
     - source bus below the row, a via stack from Metal2 to TopMetal1
   * - D
     - TopMetal1
     - drain bus above the row, as the source bus
   * - G
     - TopMetal1
     - gate pad at the left end, at least 3 um square

11.2 Current
------------

Each bus is sized for 6 mA on every level within the current densities of the
kit's process specification, section 2.15. For the M1 record (40 fingers of
10 um at 0.13 um) the buses are 3 um tall from Metal2 to TopMetal1, with 270
cuts on each of Via2 to Via4 and 75 TopVia1 cuts, and each Metal2 strip of
0.21 um carries 0.6 mA against the 0.3 mA of its finger pair.
``draw`` counts the drawn cuts and refuses a bus or a strip that falls short.
The row for M1 is 24.98 um by 18.04 um.

11.3 Test cell
--------------

rf_row_test is the M1 record in a p-tap ring on VSS. It passes drc, lvs and
pex in ``signoff run signoff/primitives.toml``. Its extracted gate
capacitance lies 7.4 % above the schematic's at tt, 0.52 V on the gate
(tests/test_extract.py), the extracted wiring of the gate bars and pad.

12 Replica bias block
=====================

``areprim.blocks.bias_layout`` draws the cascoded replica bias of
doc/sizing.rst, section 8, from its record: one kit cell per device of the
schematic with the same w, l and ng, each rppd segment and each cmim unit.
Every NMOS device and the 18 rppd segments sit in one p-tap ring on VSS, and
the four PMOS devices in one filled n-well ring on VDD. The sense and reference
pair, the turn and sink mirror and the tail mirror are each abutted on their
shared source strip. Between the rings a channel of Metal3 tracks, one per
net, is reached by Metal2 risers. The block is 145.4 um by 64.0 um.

The ports are TopMetal1 pads of 3 um square on the block's edges, VDD and
IBIAS on the top edge and VG, VC and VSS on the bottom edge, and the block
draws no TopMetal2, so the level above may route over it. The supply lines are
at least 1 um wide and carry under 0.3 mA. The test cell bias_test is the
block alone and passes drc, lvs and pex in ``signoff run
signoff/primitives.toml``.

13 Gate protection
==================

``areprim.primitives.antenna`` draws the junction that protects a gate whose
net reaches only metal and poly, as the kit's antenna rule Ant.b asks. It is
an sg13_lv_nmos of 1 um at 0.13 um whose drain, gate and source lie on the
protected net and whose bulk is the substrate, so it is held off and adds
about 1 fF. The kit's antenna deck counts its 0.34 um2 of contacted diffusion
on each side as a protection diode. A Metal1 landing of 3 um square beside the
drain takes a via stack to the net. The caller must place a p+ tie within
20 um of the device for LU.b.
