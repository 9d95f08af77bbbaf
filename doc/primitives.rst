.. ======================================================================
.. primitives.rst         Datasheet of the layout primitives
.. ======================================================================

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
