=========================
Core cells of the DCO
=========================

The core is drawn as four cells. ``xpair_p`` holds the PMOS pair, cross-coupled
directly. ``xpair_n`` holds the NMOS pair with its two coupling MIMs and the two rppd
resistors that bias its gates from VBN. ``tail_mirror`` holds the NMOS tail mirror fed by
IREF, the replica that makes VBN, and the enable devices. ``ptat_ref`` makes IREF, a
current that rises with temperature, and boosts it for some tens of ns after EN rises. Every matched structure sits in
a guard ring drawn by the ``GuardRing`` primitive, which is also signed off on its own as
``guard_ring``. The sizes come from ``chukar/sizing/core.py`` and
``chukar/sizing/reference.py``, and the netlists and layouts from
``chukar/primitives/pair.py``, ``mirror.py``, ``reference.py`` and ``guard_ring.py``.

Unless a section says otherwise, every figure of section 3 was printed at commit 118b931
by ``signoff extract signoff/dco.toml xpair_p xpair_n tail_mirror sc_unit sc_fine``
followed by ``python3 -m chukar.measure.core_cells --out build/core_cells --skip-startup
--workers 2``, on the netlists that the extraction wrote at that commit. The start-up
figures of the former cells in section 4 were printed by ``make characterise-core`` at
commit 803e217, with the former tail of 70 units, and those of the present cells by
``make characterise-core WORKERS=3`` at commit 651341b. Cell areas are
those of ``signoff run signoff/dco.toml`` in the CI run of commit 07c181a, except that of
``tail_mirror``, which ``signoff run signoff/dco.toml --only drc,lvs,pex,lef,rebuilt``
gave at commit 118b931 and again, unchanged, at commit 25730b8, and that of ``ptat_ref``
from the same command at commit 25730b8.

1 Cells
=======

1.1 Pairs
---------

Each side of a pair is split into four pieces of a quarter of its fingers (six fingers
of 6.25 um for the PMOS, two for the NMOS), so that every piece has sources at both ends.
The pieces stand in two rows, A B B A over B A A B, with a one-finger dummy at each row
end whose terminals all sit on the ring's rail. The wiring of one half of the array is the
other half turned by half a turn about the centre, with A and B exchanged, because a
mirror image would not exchange the sides of an A B B A row and would short any net that
crosses the axis. The OUTP and OUTN pins, TopMetal1 areas over each half, are exact mirror
images. Every pair device carries ``rfmode=1`` in the netlist, and sign-off keeps the mark
through extraction.

The ports of the pairs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Cell
     - Layer
     - Description
   * - OUTP, OUTN
     - both
     - TopMetal1
     - tank nodes
   * - VDD
     - xpair_p
     - Metal1
     - sources, wells and the ntap ring
   * - TAIL
     - xpair_n
     - Metal3
     - common source, to the mirror
   * - VBN
     - xpair_n
     - Metal2
     - gate bias through the rppd resistors
   * - VSS
     - xpair_n
     - Metal1
     - bodies and the ptap ring

In ``xpair_n`` the coupling MIMs (14 x 14 um) and the bias resistors (0.5 / 10 um) sit
outside the ring, mirror-placed, with the MIM top plates on the tank nodes and the bottom
plates on the opposite side's gates.

1.2 Mirror and replica
----------------------

The mirror row holds one dummy, the first tail half (8 fingers of 10 / 0.2 um), the
reference MREF (3.45 / 0.2 um), the replica's unit MRU (the same), the second tail half
and one dummy, so that the reference and the replica's unit sit at the centre of the
tail. Each half has a source strip at both ends, and each dummy is one tail finger. The
tail has 16 fingers, because sign-off's extraction writes every finger as a device of its
own, and 10 um is the widest finger that the kit's PCell draws. The PMOS row of the
replica holds its two mirror devices in one-finger pieces of 10 / 0.5 um, ordered
A B B A, with a dummy at each end. The rows sit in a ptap and an ntap ring.

The replica copies one mirror unit's current through the PMOS mirror into a
diode-connected copy of one NMOS pair device (1.6 / 0.13 um, the pair's current density)
over a resistor that stands for the tail's drain voltage. The resistor is an rhigh of
1 / 4.8 um, whose resistance falls by about a third from -40 C to 125 C, so that VBN rises
less than the reference current does over temperature (Core sizing of the DCO, section 11). A cascode
(6.4 / 0.13 um) with its gate on VBN holds the unit's drain near the tail's drain, so that
VBN follows VDD less. While EN is low, a PMOS holds VBN at VDD, a second PMOS holds the
PMOS mirror gate at VDD, an NMOS switch opens the resistor's path and MOFF pulls the
mirror gate line to VSS. When EN rises VBN comes down to its level from above, which
keeps the replica away from the state in which its loop carries no current.

The ports of the mirror are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IREF
     - Metal2
     - reference current into the diode MREF, from ``ptat_ref``
   * - EN
     - Metal2
     - high enables the mirror and the replica
   * - TAIL
     - Metal3
     - tail current out of the pairs
   * - VBN
     - Metal2
     - replica output, to the pair's bias resistors
   * - VDD, VSS
     - Metal1
     - supply and ground

1.3 Reference
-------------

``ptat_ref`` is a beta multiplier biased in weak inversion. Its NMOS pair has a ratio of
16 (MN1 of 4 / 0.5 um and MN2 of 16 such fingers), and MN2's source carries an rppd of
0.5 / 30 um, so the current of each branch is about n kT / q ln 16 over that resistor and
rises with absolute temperature. NMOS cascodes MC1 and MC2 (4 / 0.5 um), biased by the
diode MCB (0.75 / 2 um), hold both drains of the pair at one level. Without them the
drain-induced barrier lowering of MN2 made the current rise by 24 to 29 % per volt of VDD
at SS, -40 C. A PMOS mirror of 2 / 1 um units closes the loop, and six units on IOUT give
IREF, about six times the branch current. The pair and the PMOS mirror are matched
structures in a ptap and an ntap ring.

The start-up copies the branch current onto node X through MS3 (three units). While the
loop carries no current, the pull-down MS2 (0.15 / 2 um) holds X low, and MS1 and MS1C
(2 / 0.13 um) push current into NB and VC until MS3 lifts X. At FF and TT, -40 C, with a
supply near 1.32 V, MS3 does not lift X to VDD, so the start-up keeps pushing current and
IREF rises with VDD (row 92 of the design review). The boost is a PMOS pair from VDD into
IOUT, MBA (on while EN is high) and MBB (4 / 1 um, on while node T is low). T charges from
EN through an rhigh of 0.5 / 55 um onto the gate of a PMOS of 10 / 3 um, so the boost
fades over some tens of ns after EN rises. EN low holds PG and X at VDD and turns MBA off,
so that nothing flows.

The ports of the reference are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IOUT
     - Metal2
     - reference current out of the PMOS mirror and the boost, to IREF
   * - EN
     - Metal2
     - high enables the reference and starts the boost
   * - VDD, VSS
     - Metal1
     - supply and ground

1.4 Sizes
---------

The drawn cells are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - xpair_p
     - 19.70 x 20.72
     - 408.2
   * - xpair_n
     - 49.28 x 21.11
     - 1040.3
   * - tail_mirror
     - 30.35 x 41.25
     - 1251.9
   * - ptat_ref
     - 56.82 x 28.00
     - 1591.0
   * - guard_ring
     - 10.68 x 19.86
     - 212.1

The cell ``guard_ring`` is the ptap ring that ``xpair_n`` draws around its pair, drawn on
its own.

2 Sign-off and own checks
=========================

Every cell passes DRC, PEX and LEF in ``signoff run signoff/dco.toml``, and every cell but
``guard_ring`` passes LVS, ``ptat_ref`` included. Sign-off's LVS refuses a cell whose schematic holds no device,
and the ring is tap PCells and Metal1 only, so that item stands in ``signoff/pending`` as a
``tool:`` row. ``make check-layout`` holds each matched structure (``pair`` in both pairs,
``mirror`` and ``replica`` in ``tail_mirror``, ``pair`` and ``mirror`` in ``ptat_ref``) to a closed ring of its tap kind with Metal1
over the whole ring, and runs in ``make test``. The planted fault
``tests/faults/guard_ring.patch`` leaves the ring out of ``xpair_n``, and sign-off's fault
run confirms that ``make check-layout`` then fails with "ring missing".

The extracted wiring of the tank and gate nodes is given in the following table, as the
sum of every capacitor on the node in the netlists of ``signoff extract`` at commit
ece508b (``make characterise-core``, which fails when a ratio exceeds 1.02).

.. list-table::
   :header-rows: 1

   * - Cell
     - Nodes
     - Wiring (fF)
     - Ratio
   * - xpair_p
     - OUTP, OUTN
     - 45.771, 45.771
     - 1.0000
   * - xpair_n
     - OUTP, OUTN
     - 17.740, 17.744
     - 1.0002
   * - xpair_n
     - GP, GN
     - 13.465, 13.488
     - 1.0017

3 Characterisation
==================

The benches of ``chukar/measure/core_cells.py`` run each extracted cell and its own
netlist at the sizing code's DC point of the corner (the outputs, TAIL and VBN held by
sources at the solved levels). Both netlists carry ``pre_layout=0`` on every MOS, the
setting at which the sizing code solves the core. The pair bench drives one tank node at
a time at the sizing's f_top (5.55 GHz) and forms the differential admittance from the
two runs. gm is minus twice its real part, and the capacitance on a node is taken with the
other node held. The mirror bench holds TAIL at the DC point's level with EN high and at
VDD with EN low, and feeds IREF with 50 uA.

``tests/test_measure_core_cells.py`` runs both benches on ideal cells with known figures
(1 mS of gm each way, 10 fF and 14 fF on the nodes and 3 fF across, a 2 mS mirror on
10 kohm), and reads back each figure exactly.

3.1 Pairs
---------

The pair figures are given in the following table. The sizing column is the cell's own
netlist, which is also what the sizing code simulates (the core's netlist instances the
three cells). The budget adds to it the capacitance that extraction adds at TT.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - gm, extracted / sizing (mS)
     - C differential, extracted / sizing / budget (fF)
     - C on OUTP, extracted / sizing (fF)
   * - tt
     - xpair_p
     - 12.56 / 12.58
     - 219.2 / 133.1 / 219.3
     - 289.7 / 168.5
   * - tt
     - xpair_n
     - 8.42 / 8.73
     - 67.1 / 54.3 / 66.9
     - 95.6 / 73.6
   * - ss_m40_1v08
     - xpair_p
     - 13.87 / 13.89
     - 218.3 / 132.2 / 218.4
     - 288.6 / 167.3
   * - ss_m40_1v08
     - xpair_n
     - 8.49 / 8.78
     - 71.9 / 59.3 / 71.9
     - 100.9 / 78.9
   * - ff_125_1v32
     - xpair_p
     - 11.27 / 11.28
     - 220.0 / 133.9 / 220.1
     - 291.0 / 169.9
   * - ff_125_1v32
     - xpair_n
     - 7.38 / 7.68
     - 63.5 / 50.5 / 63.1
     - 91.5 / 69.4

The extracted and the sizing gm agree within 4 %. The extracted capacitance differs by far
more than 5 %: xpair_p adds 86 fF across the tank (+65 %) and xpair_n 13 fF (+23 %).
About 30 fF of the PMOS pair's addition is wiring, 15 fF of it between OUTP and OUTN. The
rest comes from the RF model, which the extracted netlist simulates finger by finger
because sign-off writes each finger as a device of its own. The sizing was corrected: the
budget carries the addition at TT (``CORE_EXTRA_F`` in ``chukar/sizing/budget.py``), and
with it the budgeted differential capacitance agrees with the extracted one within 0.6 %
at all three corners. The capacitance on each node alone stays listed as differing
(+28 to +72 %), because the tank sees only the differential figure. The OUTP and OUTN
figures of each extracted pair agree within 0.01 %.

3.2 Mirror
----------

The mirror figures are given in the following table, extracted, with the sizing code's DC
point in parentheses where it has one.

.. list-table::
   :header-rows: 1

   * - Corner
     - TAIL (mA)
     - TAIL / IREF
     - VBN (V)
     - VDD, EN high (uA)
     - VDD, EN low (nA)
     - TAIL, EN low (nA)
   * - tt
     - 2.543 (2.543)
     - 50.9
     - 0.871 (0.871)
     - 87.6
     - 3.9
     - 353
   * - ss_m40_1v08
     - 2.490 (2.490)
     - 49.8
     - 0.917 (0.917)
     - 77.7
     - 0.03
     - 2.6
   * - ff_125_1v32
     - 2.632 (2.632)
     - 52.6
     - 0.806 (0.806)
     - 99.3
     - 552
     - 40 716

At DC the extracted mirror and its own netlist agree to the last printed digit, because the
extraction adds only capacitance and diffusion areas, and the sizing code's DC point of
the whole core gives the same TAIL current and VBN. The tail is 46.4 times as wide as the
reference. The narrow reference conducts less per micrometre than the 10 um tail fingers,
which raises the ratio, and its drain sits at its gate, above the tail's drain, which
lowers it (section 3.1 of ``doc/core_sizing.rst``). With EN low, VBN sits at VDD and the
supply current is leakage, 0.55 uA at its largest (FF, 125 C, 1.32 V). The TAIL current
with EN low is the tail's own leakage with its drain held at VDD, 41 uA at FF, 125 C. In
the whole core with the former tail of 70 units and EN low (schematic core at
``pre_layout=0``, the outputs joined by 1 ohm, one operating point each, from a probe
script at commit ece508b that is not in the repository) VDD supplied 0.56 uA at TT,
3.5 nA at SS, -40 C and 70.6 uA at FF, 125 C. That last figure is the tail's leakage,
which the NMOS pair, whose gates sit at VDD while EN is low, passes from the PMOS pair
(row 36 of the design review).

The tail was redrawn from 70 units of 6 / 0.2 um to 16 fingers of 10 / 0.2 um, which took
the extracted cell from 88 MOS devices to 34. The mirror's figures before and after are
given in the following table. The former figures were printed by the same two commands at
commit 758eaee. In both, the extracted cell, its own netlist and the sizing code's DC
point agree to the printed digit, so one figure stands for all three.

.. list-table::
   :header-rows: 1

   * - Corner
     - TAIL, 70 units (mA)
     - TAIL, 16 fingers (mA)
     - TAIL / IREF, 70 units
     - TAIL / IREF, 16 fingers
     - VBN, 70 units (V)
     - VBN, 16 fingers (V)
   * - tt
     - 2.828
     - 2.543
     - 56.55
     - 50.86
     - 0.864
     - 0.871
   * - ss_m40_1v08
     - 2.564
     - 2.490
     - 51.28
     - 49.79
     - 0.905
     - 0.917
   * - ff_125_1v32
     - 3.241
     - 2.632
     - 64.82
     - 52.63
     - 0.811
     - 0.806

The ratio stays within 5 % of its former value only at SS, -40 C, 1.08 V (-2.9 %). It lies
10.1 % below at TT and 18.8 % below at FF, 125 C, 1.32 V, because the new ratio rises by
6 % from SS, -40 C to FF, 125 C against 26 % before, and the reference was chosen for the
pushing at SS, -40 C (Core sizing of the DCO at its DC point, section 3.1).

``make mirror-ratio`` (``python3 -m chukar.measure.mirror_ratio --out build/mirror_ratio``)
at commit 671345c splits each ratio into the drawn ratio, a width factor and a drain
factor. The width factor is the current per um of one tail finger over that of the
reference, both with the drain at the reference's gate (VREF). The drain factor is the
tail's current with its drain at the TAIL level of the sizing code's DC point over its
current with the drain at VREF. Each figure is a DC solve of the kit's models at
``pre_layout=0`` with 50 uA in the reference. The former tail's TAIL levels are those of
the sizing code's DC point at commit 758eaee, which the command holds as a table, because
the present code cannot build that tail. The drain factor is solved again with the PSP
model's channel-length modulation terms (ALPL, ALP1L1, ALP2L1) and its DIBL term (CFL) set
to zero in a copy of the kit's NMOS model. The CLM and DIBL columns give the drain factor
over the one without that term. The factors are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail
     - VREF - TAIL (V)
     - Width factor
     - Drain factor
     - Drain factor, no CLM
     - CLM
     - DIBL
     - TAIL / IREF
   * - tt
     - 70 units
     - 0.224
     - 1.0000
     - 0.8079
     - 0.9754
     - 0.8282
     - 0.9994
     - 56.55
   * - ss_m40_1v08
     - 70 units
     - 0.345
     - 1.0000
     - 0.7326
     - 0.9702
     - 0.7550
     - 0.9989
     - 51.28
   * - ff_125_1v32
     - 70 units
     - 0.079
     - 1.0000
     - 0.9260
     - 0.9836
     - 0.9414
     - 0.9999
     - 64.82
   * - tt
     - 16 fingers
     - 0.262
     - 1.3145
     - 0.8343
     - 0.9636
     - 0.8658
     - 0.9995
     - 50.86
   * - ss_m40_1v08
     - 16 fingers
     - 0.383
     - 1.3775
     - 0.7794
     - 0.9548
     - 0.8163
     - 0.9991
     - 49.79
   * - ff_125_1v32
     - 16 fingers
     - 0.122
     - 1.2414
     - 0.9142
     - 0.9723
     - 0.9402
     - 0.9998
     - 52.63

The former reference was one of the tail's own units, so its width factor is 1 and its
ratio with equal drains is exactly 70. Its rise of 26 % from SS, -40 C to FF, 125 C came
from the drain factor alone. VREF falls by 0.19 V from SS, -40 C to FF, 125 C while the
TAIL level rises by 0.08 V, so the drain difference shrinks from 0.345 to 0.079 V, and
channel-length modulation at L = 0.2 um turns it into most of the loss. Without the CLM
terms the drain factor would be 0.970 to 0.984, which is what the tail loses by sitting a
few tens of mV above its saturation voltage. The model's DIBL term moves the ratio by
0.11 % at most.

In the present mirror a 10 um finger carries 24 to 38 % more current per um than the
3.45 um reference, most at SS, -40 C, which is the narrow-width effect of the model. That
factor falls by 10 % from SS, -40 C to FF, 125 C, while the drain factor rises by 17 %.
The drain factor rises less than the former 26 % for two reasons. The narrow reference
sits higher (VREF 0.583 and 0.405 V against 0.531 and 0.343 V), and the tail, at 2.1 to
2.6 times the former current per um, loses less of its current per volt of drain
difference (0.58 to 0.70 per V against 0.78 to 0.94 per V).

Within 5 % of the former figures at all three corners, the ratio must rise by at least
14.4 % from SS, -40 C to FF, 125 C (61.58 over 53.84). The pushing at SS, -40 C, which
grows with the tail current there, leaves little room above the present SS figure. Three
attempts were made on the schematic core, each changing the reference and the replica's
unit together, because the unit is the reference's copy. They were run through the code
of ``make sizing`` (``chukar.sizing.core.dc_point``) and of ``make core-runs`` (every run of
``chukar.measure.core_tank``, three workers) at commit 5da60be, from a script outside the
repository that changed the sizes and wrote the reference and the unit as series strings
of tail fingers. These figures are therefore not reproducible from a commit. The present
mirror's row comes from the same script. The results are given in the following table,
with TAIL / IREF at tt, ss_m40_1v08 and ff_125_1v32 and its change from the former
figure, the tail's margin at ss_m40_1v08_bcs, the pushing at ss_m40_1v08 and
ss_m40_1v08_bcs, the slowest start-up to 0.6 V and the MOS count of the mirror's netlist.

.. list-table::
   :header-rows: 1

   * - Design
     - Reference and replica unit
     - L (um)
     - RRB (um)
     - TAIL / IREF
     - Change (%)
     - Tail margin (mV)
     - Pushing (MHz/V)
     - Start-up (ns)
     - MOS
   * - present
     - one 3.45 um device
     - 0.2
     - 9.5
     - 50.86, 49.79, 52.63
     - -10.1, -2.9, -18.8
     - 10.9
     - -81.5, -87.0
     - 9.63
     - 20
   * - 1
     - 4 fingers of 10 um in series
     - 0.2
     - 9.5
     - 60.39, 57.76, 61.95
     - +6.8, +12.6, -4.4
     - 19.5
     - -123.1, -133.3
     - 10.54
     - 26
   * - 2
     - 2 parallel strings of 7 fingers of 10 um
     - 0.13
     - 8.0
     - 53.83, 51.58, 55.87
     - -4.8, +0.6, -13.8
     - 14.2
     - -91.8, -101.2
     - 19.42
     - 46
   * - 3
     - 3 parallel strings of 10 fingers of 10 um
     - 0.13
     - 8.0
     - 52.59, 50.11, 54.40
     - -7.0, -2.3, -16.1
     - 20.4
     - -90.0, -98.3
     - 29.84
     - 78

Attempt 1 removes the narrow-width effect and brings TT and FF within 7 %, but it raises
the ratio at SS, -40 C by 16 % and misses the pushing limit at both SS, -40 C corners. Its
tail margin at SS, 125 C falls from 21.8 to 5.7 mV. Attempts 2 and 3 take L = 0.13 um,
where channel-length modulation is stronger, and a shorter RRB, which lowers VBN and gives
back most of the NMOS pair's margin at SS, -40 C (38.6 and 36.7 mV against 44.6 mV).
Attempt 2 brings TT and SS within 5 %, leaves FF 13.8 % low and misses the pushing limit at
ss_m40_1v08_bcs. Attempt 3 meets every limit of ``make core-runs``, but it leaves FF 16.1 %
low and lowers the tail's margin at FF, 125 C from 60.8 to 32.4 mV. It also takes the
slowest start-up from 9.6 to 29.8 ns, because its strings add 60 gates of 10 um to the
mirror's gate line. In a transient of the core alone at ss_m40_1v08 (same script, EN
rising at 1 ns) that line reached 95 % of its level 8.0 ns after EN, against 2.6 ns in
the present mirror. In the whole core the ratio rose by only 7.3, 8.3 and 8.6 % from
SS, -40 C to FF, 125 C, because the TAIL level follows the replica and the tail current.

No attempt meets the 5 % requirement, so the present mirror is kept and the requirement
is a listed miss (row 59 of the design review table). The best figure of a design that
meets every limit is attempt 3's -16.1 % at FF, 125 C, against the present -18.8 %, at
the cost of the start-up time and of 58 more MOS.

4 Start-up on the extracted cells
=================================

``benches/startup_cells.sp`` runs the DCO with the extracted ``xpair_p``, ``xpair_n`` and
``tail_mirror`` in place of the schematic core, 63 extracted ``sc_unit`` on one coarse bit
and 8 extracted ``sc_fine`` on one fine bit, on the project's inductor model with the route
R and L. The fixed capacitor (the budget's remainder, moved by the corner's MIM factor) and
the 20 fF loads are ideal stand-ins. EN rises at 1 ns with the tank seeded by the 64 uV
impulse of the schematic runs, and the amplitude is the differential peak 45 to 50 ns
after EN. Every run is made twice, once as extracted and once with ``rfmode=1`` added to
every MOS of the units. The runs in the first table were made at commit 803e217 with the
former units, biased by MOS pull-ups and pull-downs, and the former tail of 70 units. The
runs on the present cells follow it. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Units
     - Amplitude (V)
     - 0.6 V after EN (ns)
     - Frequency (GHz)
     - Mean current (mA)
     - Rate (s/ns)
   * - ss_m40_1v08
     - lowest
     - as extracted
     - 1.114
     - 17.4
     - 5.415
     - 2.14
     - 8.2
   * - ss_m40_1v08
     - lowest
     - rfmode=1
     - 1.073
     - 19.4
     - 5.451
     - 2.28
     - 22.3
   * - ss_m40_1v08
     - highest
     - as extracted
     - 1.012
     - 23.2
     - 4.461
     - 2.44
     - 7.1
   * - ss_m40_1v08
     - highest
     - rfmode=1
     - 1.012
     - 23.2
     - 4.459
     - 2.44
     - 21.4
   * - ss_125_1v08
     - lowest
     - as extracted
     - 0.957
     - 10.5
     - 5.439
     - 2.65
     - 6.7
   * - ss_125_1v08
     - lowest
     - rfmode=1
     - 0.924
     - 11.6
     - 5.487
     - 2.69
     - 19.7
   * - ss_125_1v08
     - highest
     - as extracted
     - 0.763
     - 17.5
     - 4.476
     - 2.85
     - 6.4
   * - ss_125_1v08
     - highest
     - rfmode=1
     - 0.763
     - 17.5
     - 4.475
     - 2.85
     - 19.2

Every run reaches 0.6 V, both ways. The lowest amplitude is 0.763 V at the highest code at
SS, 125 C, 1.08 V. ``make characterise-core`` at commit 758eaee, where a dead window, a
mean current that VDD does not deliver and zero-crossing and FFT frequencies more than
1 MHz apart became misses, printed the same amplitudes, frequencies, currents and times
for all eight runs. Its two frequency figures differ by at most 0.034 MHz. At the highest code the units' switches are on and ``rfmode=1`` changes
nothing that the table shows; at the lowest code it lowers the amplitude by 33 to 41 mV,
the loss of the off banks' pull-ups.

``make characterise-core WORKERS=3`` on the present cells (units biased through ``rhigh``
from BN, each bank's BN driven by a source at the inverted bit level, the 16-finger tail,
KLU) was run at commit 651341b, three ngspice runs at a time. Every run reached 0.6 V and
the command exited with 0. The results are given in the following table, with the
numerical setting that each run took (section 4.1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Units
     - Amplitude (V)
     - 0.6 V after EN (ns)
     - Frequency (GHz)
     - Mean current (mA)
     - Rate (s/ns)
     - Setting
   * - ss_m40_1v08
     - lowest
     - as extracted
     - 1.099
     - 8.20
     - 5.4218
     - 2.075
     - 3.88
     - 5 ps
   * - ss_m40_1v08
     - lowest
     - rfmode=1
     - 1.099
     - 8.12
     - 5.4769
     - 2.079
     - 5.64
     - 5 ps
   * - ss_m40_1v08
     - highest
     - as extracted
     - 1.007
     - 11.53
     - 4.4687
     - 2.336
     - 3.58
     - 5 ps
   * - ss_m40_1v08
     - highest
     - rfmode=1
     - 1.007
     - 11.55
     - 4.4664
     - 2.347
     - 13.16
     - 2 ps, Gear
   * - ss_125_1v08
     - lowest
     - as extracted
     - 0.898
     - 6.80
     - 5.4506
     - 2.382
     - 2.99
     - 5 ps
   * - ss_125_1v08
     - lowest
     - rfmode=1
     - 0.900
     - 6.66
     - 5.5066
     - 2.381
     - 4.44
     - 5 ps
   * - ss_125_1v08
     - highest
     - as extracted
     - 0.709
     - 11.72
     - 4.4838
     - 2.519
     - 3.15
     - 5 ps
   * - ss_125_1v08
     - highest
     - rfmode=1
     - 0.708
     - 11.72
     - 4.4836
     - 2.519
     - 4.30
     - 1 ps

The lowest amplitude is 0.708 V, at SS, 125 C, 1.08 V and the highest code with
``rfmode=1`` on the units, and the two frequency figures of every window differ by
0.014 MHz at most. With ``rfmode=1`` on the units the lowest code runs 55 to 56 MHz higher
and loses no amplitude, where the former MOS-biased units lost 33 to 41 mV. At the highest
code, where every switch is on, ``rfmode=1`` changes the amplitude by 0.3 mV at most. The
2.3 MHz lower frequency of that run at SS, -40 C comes from the Gear integration that it
took, and the same run with trapezoidal integration lies within 0.2 MHz of the run as
extracted (section 4.1). The seven runs of commit a183a8c, whose figures were read
outside the script, gave the same figures to the digits that their table showed.

The rate is the wall time of each ngspice run over the 51 ns simulated, with three runs at
a time on the machine's eight cores: 2.99 to 3.88 s/ns as extracted, 4.30 to 5.64 s/ns
with ``rfmode=1`` on the units and trapezoidal integration, and 13.16 s/ns for the run
that took Gear. As extracted this is 2.3 to 3.0 times the 1.3 s/ns that the CI budget
assumes for the extracted top, so the start-up line of that budget does not hold for these
netlists, which write every finger of the pairs as its own device.

4.1 Restart of the NQS charge
-----------------------------

At commit a183a8c the run at SS, 125 C, highest code with ``rfmode=1`` on the units failed
at the first time step (2e-14 s) with both numerical settings that the bench then had, and
with ngspice's default solver, naming the node ``xpairp.untied_substrate``. The script
stopped on it. The cause lies in the kit's model and not in that node. With ``rfmode=1``
the kit's PSP card sets ``swnqs=5``, and the model integrates each NQS collocation charge
with ``idt()``, its quasi-static value being the initial condition. The OSDI build of the
model ignores that initial condition (the OpenVAF issue "Properly support idt/idtmod
initial condition"). The operating point holds the right charge, but ngspice starts each
integral from zero at the first time step, so every device that conducts at the operating
point loses its channel charge there and refills it through its terminals within
picoseconds. At the highest code these are every unit switch and the two pull-down devices
of every ``sc_fine``. The pairs carry ``rfmode=1`` in every run, but with EN low they hold
little channel charge.

Probe runs outside the bench script show the restart (decks of the bench written at
commit 5da60be, stopped at 0.2 or 1.2 ns, and a bench of one switch alone). One switch of
``sc_unit`` with ``rfmode=1`` at SS, 125 C, its gate at 1.08 V and drain and source to
ground through 1 kohm, holds an NQS state of -13.0 at the operating point and -0.002 after
the first step of 0.1 fs. It regains 97 % of its value within 1 ps and the rest within
100 ps, while drain and source dip to -0.37 V. In the records of the runs at commit
651341b with ``rfmode=1`` at the highest code, the tank nodes dip by up to 64 mV and VDD
delivers up to 169 mA in the first steps. In the probe runs, internal nodes of the fine
units' pull-down devices reach hundreds of volts at the first step. The step is
common-mode and decays before EN. At 0.99 ns the tank nodes of the runs at commit 651341b
lie within 55 uV of the operating point and differ from each other by less than 1 uV, and
in the probe runs the coarse units' switch nodes lie within 10 uV of it and the fine
units' within 1.8 mV. The runs as extracted show no such step.

Whether Newton gets through those first steps depends on the whole circuit and on the
first step, which ngspice derives from the output step. The attempts on the failing deck
(commit 5da60be, stopped at 0.2 ns unless noted, outside the script) are listed in the
following table. Those that change the circuit were made only to locate the cause.

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Result
   * - ``reltol=1e-4``, ``vntol=1e-4``, ``chgtol=1e-10`` or ``trtol=1e6``
     - fails at the first step
   * - ``itl4`` of 30 or 100
     - fails at the first step
   * - Gear, also of first order (``maxord=1``)
     - fails at the first step
   * - ngspice's default solver
     - fails at the first step
   * - ``Rsubstrate`` of 1 ohm in place of 1 mohm
     - fails at the first step
   * - ``Rsubstrate`` left out, or ``untied_substrate`` joined to ground
     - runs
   * - ``rshunt`` left out
     - runs
   * - temperature 27 C or 100 C
     - runs
   * - ``rfmode=1`` on ``sc_unit`` alone, or on ``sc_fine`` alone
     - runs
   * - output step 0.5 or 1 ps, trapezoidal or Gear, stopped at 1.2 ns
     - runs
   * - output step 0.1, 0.2, 2 or 5 ps, trapezoidal or Gear, stopped at 1.2 ns
     - fails at the first step
   * - output and maximum step of 0.1 ps
     - fails at the first step
   * - both bits raised from 0 to VDD in the first 0.1 ns, BN at its level throughout,
       run to 51 ns
     - runs, but the 0.6 V time as extracted moves from 11.73 to 12.50 ns

No tolerance or integration method mends it, and small changes anywhere move the outcome
either way. The same deck at SS, -40 C ran with every output step from 0.1 to 2 ps and
failed with 5 ps. Raising the bits in the transient gives the switches no charge to lose,
but it was not taken. The tank, which only leakage holds while EN is low, and the switch
nodes behind the ``rhigh`` resistors had not settled at EN, and the start-up moved by
0.77 ns. In probe runs with EN held low the tank lay 52 mV above its operating point at
1 ns and was still 1.4 mV off after 20 ns.

The bench therefore keeps the operating point and runs again with the next setting a run
that fails within the first picosecond. The settings are a 5 ps output step, 2 ps with
Gear, 1 ps, and 0.5 ps with Gear, each with the 2 ps maximum step. At commit 651341b the
run at SS, 125 C, highest code with ``rfmode=1`` took the third and the one at SS, -40 C
the second. Each of the two was run again on its deck of commit 651341b with another
setting, outside the script (``ngspice -b`` in a copy of the run folder, figures read with
the bench's own measurement). The results are given in the following table, together with
the runs as extracted at the same corner and code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Units
     - Setting
     - Amplitude (V)
     - Frequency (GHz)
     - Mean current (mA)
     - 0.6 V after EN (ns)
   * - ss_125_1v08
     - rfmode=1
     - 1 ps, in the script
     - 0.70846
     - 4.48358
     - 2.5191
     - 11.725
   * - ss_125_1v08
     - rfmode=1
     - 0.5 ps, Gear
     - 0.70810
     - 4.48004
     - 2.5152
     - 11.737
   * - ss_125_1v08
     - as extracted
     - 5 ps, in the script
     - 0.70864
     - 4.48376
     - 2.5194
     - 11.725
   * - ss_m40_1v08
     - rfmode=1
     - 2 ps, Gear, in the script
     - 1.00695
     - 4.46641
     - 2.3467
     - 11.547
   * - ss_m40_1v08
     - rfmode=1
     - 1 ps
     - 1.00720
     - 4.46854
     - 2.3362
     - 11.535
   * - ss_m40_1v08
     - as extracted
     - 5 ps, in the script
     - 1.00725
     - 4.46871
     - 2.3363
     - 11.535

Between settings the figures agree within 0.05 % in amplitude, 0.08 % in frequency, 0.45 %
in current and 0.012 ns in the 0.6 V time. With trapezoidal integration the runs with
``rfmode=1`` agree with the runs as extracted within 0.03 % in amplitude, 0.004 % in
frequency and 0.02 % in current, and to the printed 0.001 ns in the 0.6 V time, so the
restart leaves no trace in the figures. Gear lowers the frequency by 0.05 to 0.08 %, as it
did on the former cells (4.4758 GHz trapezoidal and 4.4723 GHz Gear at SS, 125 C, highest
code, as extracted, deck of commit 0a6d14a). The deck as extracted at SS, 125 C, highest
code, run with a 1 ps output step, gave the figures of the 5 ps run to every digit above.

4.2 Failed runs
---------------

A run that fails, in ngspice or in reading its record, is printed as a row of dashes
marked ``failed`` and listed as a miss with its error, the other runs are still
made and printed, and the command exits with 1. ``tests/test_measure_core_cells.py`` holds
one run failing at its first step among seven that pass, and a missing, empty or garbled
record beside one that reads, and checks the rows, the misses and the exit status.

5 Simulation rate
=================

Every ngspice run of the project uses the KLU solver. ``chukar/spice.py`` writes
``.option klu`` into the header of every deck and ``option klu`` into the ``.spiceinit`` of
every run folder, so decks written without the header use it as well, and sign-off's
``[spice]`` options in ``signoff/dco.toml`` carry it. A deck may still ask for ngspice's
default solver with ``.option sparse``. KLU has no absolute pivot tolerance and warns of a
singular matrix during gmin stepping where the default solver does not, as the sizing
code's DC sweep of the core does at SS, -40 C, 1.08 V. A KLU run that warns is therefore
run again with the default solver, which must then be clean, and the KLU log is kept
beside it as ``ngspice_klu.log``. Two runs of that sweep deck, one with each solver
(commit 1560f4c, run outside the bench scripts), agreed within 10 pA of supply current
and 1 nV of every device voltage that it writes, over all 157 points.

The schematic runs of ``chukar.measure.core_tank`` (``make core-runs``, with two workers,
at commit f6b4760) warn in the same way in 5 of their 22 runs, every run of the corner
ss_m40_1v08 (worst-case MIM) and none of its best-case MIM variant. The warning names the
``NOI`` node of a PSP device of the mirror, in the operating point before gmin stepping,
and these runs are therefore made twice. The start-up run at SS, -40 C, lowest code, run with KLU to its end outside the
bench script, agreed with its default-solver run within 0.003 % in amplitude (1.11772 and
1.11775 V), 0.0006 % in frequency (5.425880 and 5.425848 GHz) and 0.002 % in current.
Every figure of that report agrees with the report of the same command at commit 758eaee,
before KLU, within 0.03 MHz in frequency, 1 uA in current and 0.4 MHz/V in pushing, and
every run meets its limits.

``make rate`` times one start-up run of the extracted cells with KLU. The deck is that of
section 4 (63 ``sc_unit`` and 8 ``sc_fine``) at TT and the lowest code, stopped at 10 ns.
``chukar/measure/rate.py`` adds ``rusage all`` after the transient and reads ngspice's own
CPU figures of its single-thread process. The operating point is the total analysis time
less the transient time, the load (start, models, netlist and output) is the process's
CPU time less the total analysis time, and the rate is the transient time over the 10 ns simulated. The sizing code's runs,
which the deck needs, finish before the timed run starts. The load averages of the
machine are printed with the figures, because other runs share its eight cores, and a
rate in CPU time does not include waiting for a core but does include the slowing by
shared caches.

The rate of the present cells is given in the following table, with the load averages
over 1, 5 and 15 minutes before each run. The timed code is the same at the three
commits. The three figures span 2.87 to 3.92 s/ns, and the run on the quiet machine lies
between the two under load, so the machine's load does not explain the spread, and a
single run is a rough figure.

.. list-table::
   :header-rows: 1

   * - Commit
     - Load averages
     - Wall (s)
     - Load (s)
     - Operating point (s)
     - Transient (s)
     - Rate (s/ns)
   * - f6b4760
     - 3.88, 3.09, 3.36
     - 40.95
     - 1.38
     - 0.34
     - 39.19
     - 3.92
   * - 786e97a
     - 2.70, 3.24, 3.46
     - 29.85
     - 0.98
     - 0.19
     - 28.66
     - 2.87
   * - 6513ca2
     - 0.55, 0.14, 0.74
     - 35.85
     - 0.99
     - 0.20
     - 34.64
     - 3.46

The present cells (units biased through ``rhigh``, the 16-finger tail) ran ``make rate`` at
commit d2bd715 with load averages of 0.83, 2.77 and 2.75 and gave 3.51 s/ns. Both cell
sets were then timed again on a quiet machine within half an hour, with the figures in the
following table. The former cells ran from a work tree of commit 6513ca2, and the present
ones at commit 5da60be (the same cells again at commit 9924c8f, after the mirror study).

.. list-table::
   :header-rows: 1

   * - Cells
     - Commit
     - Load averages
     - Wall (s)
     - Load (s)
     - Operating point (s)
     - Transient (s)
     - Rate (s/ns)
   * - former (MOS bias, tail of 70 units)
     - 6513ca2
     - 0.77, 0.33, 0.14
     - 37.67
     - 1.10
     - 0.19
     - 36.36
     - 3.64
   * - present
     - 5da60be
     - 0.64, 0.27, 0.12
     - 23.50
     - 0.64
     - 0.09
     - 22.76
     - 2.28
   * - present
     - 9924c8f
     - 0.75, 0.22, 0.84
     - 21.12
     - 0.47
     - 0.08
     - 20.55
     - 2.06

The new cells run at 0.57 to 0.63 of the former cells' time, but 2.06 to 2.28 s/ns still
misses the 1.8 s/ns aimed at. ``make rate-shares`` (``python3 -m chukar.measure.rate
--shares``) times the same deck again with one cell kind simplified at a time, three turns
over the six decks, and gives each variant's median rate. The share of a cell kind is the
full deck's median less the variant's. The shares overlap, because the matrix solve of
every point grows with the whole circuit, so they do not add up to the full rate. The run
at commit 9924c8f (load averages 0.85, 0.30 and 0.85 at the start, 1.64, 0.95 and 0.97 at
the end) gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Accepted points
     - Median (s/ns)
     - Least (s/ns)
     - Most (s/ns)
     - Share (s/ns)
   * - as extracted
     - 5176
     - 2.265
     - 1.928
     - 2.301
     - 
   * - pairs with the quasi-static model (no ``rfmode=1``)
     - 5029
     - 1.419
     - 1.314
     - 1.425
     - 0.847
   * - pairs as the pieces of their own netlist (12 and 16 instances in place of 52 and 24, dummies, coupling capacitors and resistors counted), wiring kept
     - 5091
     - 1.229
     - 1.168
     - 1.349
     - 1.036
   * - unit ``rhigh`` as plain resistors of the sizing value
     - 5185
     - 1.817
     - 1.795
     - 2.212
     - 0.448
   * - each unit as one capacitor of its off-state value
     - 5309
     - 1.269
     - 1.220
     - 1.303
     - 0.996
   * - mirror as its own netlist
     - 5207
     - 2.197
     - 1.967
     - 2.407
     - 0.068

The pairs and the units each take about 1 s/ns, and the mirror next to nothing. In the
pairs the cost is the number of RF devices. Sign-off's extraction writes each finger as its
own ``rfmode=1`` device with its own internal nodes, and the same widths written as one
multi-finger device per piece run at 1.23 s/ns, faster than the quasi-static fingers. In
the units, the OSDI resistor model takes 0.2 to 0.45 s/ns of the 1 s/ns, and the rest is
the 71 switches and the four internal nodes of each unit (two switch terminals and the two
nets that extraction leaves floating under the resistor bodies, row 58). Any one of three
changes would reach 1.8 s/ns: fewer and wider pair fingers (the kit allows 10 um against
6.25 um now, 15 fingers per side of the PMOS pair in place of 24), extraction that merges
parallel fingers of one device, which sign-off does not do, or fewer nodes per unit. The
single runs scatter by up to 20 % on the same deck (1.17 to 1.35 s/ns for the pieces), so
shares below about 0.2 s/ns are not resolved.

The start-up of 51 ns at TT and the lowest code was run once with each solver, both runs
at once, by ``make solvers`` (``python3 -m chukar.measure.rate --solvers``) at commit
f6b4760, with load averages of 3.68, 3.22 and 3.39 at the start. The two must agree within
0.1 % in frequency and 1 % in amplitude, the difference taken over the smaller figure. The
results are given in the following table, with the wall time of the whole run.

.. list-table::
   :header-rows: 1

   * - Solver
     - Amplitude (V)
     - Frequency (GHz)
     - Wall (s)
     - Wall over 51 ns (s/ns)
   * - KLU
     - 1.1508
     - 5.446801
     - 318.5
     - 6.24
   * - default
     - 1.1509
     - 5.446806
     - 369.4
     - 7.24

KLU differs from the default solver by -0.0001 % in frequency and -0.0039 % in amplitude,
and took 14 % less wall time. The wall rate over 51 ns is well above the 10 ns rate of
``make rate``. The load and the operating point explain under 2 s of it, and the rest was
not measured (the two runs shared the machine, and the oscillation is at full amplitude
after 10 ns).

6 Settling
==========

After EN rises, the DCO's amplitude settles within about 12 ns, but its frequency keeps
moving for several times as long. ``make settling`` (``chukar/measure/settling.py``) runs
the bench of section 4 at coarse 32, fine 4 and records the core's bias nodes with the
tank. It takes the mean of each node over every oscillation period and fits
``final + step exp(-(t - start) / tau)`` to the means from the time at which every peak
lies within 2 % of the final amplitude, and again from 30 ns. The frequency is the
zero-crossing figure of successive 2.5 ns windows (a 2 ns window holds only 9 rising
crossings below 5 GHz), fitted in the same way from the amplitude's settling and from 20,
30 and 40 ns. Every figure of this section was printed by ``python3 -m
chukar.measure.settling --workers 3`` (the command of ``make settling``) at commit b8e729b,
where EN rises at 1 ns and each start-up run stops at 71 ns, unless the text names
another run.

6.1 Slow nodes
--------------

The time constants of the core's nodes in the start-up runs are given in the following
table, each fitted from the time at which the amplitude settled (8.69 ns at TT, 11.69 ns
at ss_m40_1v08 and 12.48 ns at ss_m40_1v08_bcs) and, in parentheses, from 30 ns. The
mirror gate line is the IREF node, which drives the gates of the tail, and replica PB is
the gate of the replica's PMOS mirror, whose output drives VBN.

.. list-table::
   :header-rows: 1

   * - Node
     - tt (ns)
     - ss_m40_1v08 (ns)
     - ss_m40_1v08_bcs (ns)
     - Step at TT (mV)
   * - VBN
     - 9.09 (8.46)
     - 9.82 (8.80)
     - 7.69 (7.05)
     - -140.6
   * - GP
     - 8.98 (8.47)
     - 9.99 (8.87)
     - 7.77 (7.07)
     - -179.6
   * - GN
     - 8.95 (8.47)
     - 9.97 (8.87)
     - 7.76 (7.07)
     - -180.0
   * - TAIL
     - 8.77 (8.49)
     - 10.85 (9.24)
     - 8.28 (7.21)
     - -63.1
   * - mirror gate (IREF)
     - 4.91 (8.58)
     - 9.94 (8.97)
     - 7.81 (7.23)
     - +3.0
   * - replica PB
     - 11.86 (8.39)
     - 9.97 (8.61)
     - 7.75 (6.92)
     - +6.5
   * - output common mode
     - 4.82 (6.52)
     - 7.02 (7.41)
     - 6.04 (6.62)
     - +6.0

From 30 ns every bias node of the core settles with one time constant, 8.4 to 8.6 ns at
TT, 8.6 to 9.2 ns at ss_m40_1v08 and 6.9 to 7.2 ns at ss_m40_1v08_bcs. It is the loop
of the replica that makes VBN. With EN low, VBN sits at VDD (section 3.2). When the
amplitude has settled, VBN still lies 134 to 149 mV above its final level, and it falls
at this time constant, with the gates behind the rppd resistors and the tail following
it. The sizing code's settling time covers only the gates'
RC (1.54 ns at TT) and the mirror gate (0.23 ns), so it does not see this mode. The
switch terminals of the bank units, recorded with EN held high at TT (one unit of each
state in each bank), settle with 1.2 to 1.7 ns and are not slow nodes.

6.2 Frequency
-------------

The fits of the frequency are given in the following table. The step is the frequency's
distance from its final value at the start of the fit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start (ns)
     - Step (MHz)
     - tau (ns)
     - Final (MHz)
   * - tt
     - 10.0, 20, 30, 40
     - 25.74, 7.79, 2.30, 0.69
     - 8.41, 8.19, 8.36, 8.21
     - 4968.13
   * - ss_m40_1v08
     - 12.5, 20, 30, 40
     - 32.55, 13.24, 3.66, 1.07
     - 8.21, 7.76, 8.15, 8.54
     - 4870.00
   * - ss_m40_1v08_bcs
     - 12.5, 20, 30, 40
     - 36.46, 12.24, 2.73, 0.62
     - 6.87, 6.59, 6.66, 6.84
     - 5123.61

The frequency falls with VBN, by 26 to 36 MHz from the amplitude's settling to the end.
The earlier estimate of 6.6 ns, from two windows at TT, lies below every fit at TT and at
ss_m40_1v08. The
schematic core of ``make core-runs`` settles in the same way from its own operating point
(EN held high), with fits of 6.4 to 10.4 ns from 5, 15 and 25 ns, by
``python3 -m chukar.measure.settling --fit-records`` at commit 217dc17 on the pushing
records of ``python3 -m chukar.measure.core_tank --workers 3`` at commit caa68e1 (53 ns
runs). The check takes the largest
time constant of any fit whose step is 0.1 MHz or more, 10.4 ns (schematic, TT, 1.23 V,
from 25 ns), as ``SETTLING_TAU_S`` in ``chukar/measure/frequency.py``. A fit with a smaller
step lies inside the settled residual whatever its time constant.
``tests/cases/frequency_settling.csv`` holds every fit, and
``tests/test_measure_settling.py`` holds the constant to the largest one.

6.3 Settled windows
-------------------

``settled_window`` reads a window against the window of equal length before it. A
frequency that settles as exp(-t / tau) moves by 1 - exp(-w / tau) of its remaining
distance in a window of length w, so the change between the two windows over that fraction
is the projected residual. A window whose residual exceeds 0.1 MHz is returned dead with a
reason that starts with "not settled", and the row that needs it is a miss. The benches
that now read their frequency in this way are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Run (ns)
     - Window (ns)
     - Before
   * - ``make core-runs``, pushing
     - EN held high, 30 mA impulse
     - 65
     - 57 to 65
     - 13 ns, window from the sizing code's settling time (8 ns at TT)
   * - ``make characterise-core``, start-up
     - EN at 1 ns
     - 81
     - 76 to 81
     - 51 ns, window 46 to 51 ns
   * - ``make pushing-cells``
     - EN held high, 30 mA impulse
     - 65
     - 57 to 65
     - new

The window of the pushing runs is 8 ns, because over 4 ns the zero-crossing figure
scatters by about 30 kHz, a third of what the residual allows with a time constant of
10.4 ns. At commit 355efbf, with 4 ns windows, two of the 12 schematic pushing runs of
``make core-runs`` came out dead with residuals of 0.103 and 0.104 MHz from changes of
-0.033 MHz, in the opposite sense to the settling before them. ``make characterise-core
WORKERS=4`` at commit cf6442f ran the eight start-up runs for 81 ns and read each from a
settled window (76 to 81 ns). Every run reached its level, and the largest projected
residual was 0.051 MHz. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Units
     - Amplitude (V)
     - 0.6 V after EN (ns)
     - Frequency (GHz)
     - Residual (MHz)
     - Mean current (mA)
   * - ss_m40_1v08
     - lowest
     - as extracted
     - 1.099
     - 8.20
     - 5.4213
     - 0.037
     - 2.076
   * - ss_m40_1v08
     - lowest
     - rfmode=1
     - 1.098
     - 8.12
     - 5.4764
     - 0.051
     - 2.074
   * - ss_m40_1v08
     - highest
     - as extracted
     - 1.007
     - 11.53
     - 4.4684
     - 0.002
     - 2.345
   * - ss_m40_1v08
     - highest
     - rfmode=1 (Gear, 2 ps)
     - 1.006
     - 11.55
     - 4.4661
     - 0.019
     - 2.351
   * - ss_125_1v08
     - lowest
     - as extracted
     - 0.898
     - 6.80
     - 5.4505
     - 0.014
     - 2.384
   * - ss_125_1v08
     - lowest
     - rfmode=1
     - 0.900
     - 6.66
     - 5.5065
     - 0.001
     - 2.384
   * - ss_125_1v08
     - highest
     - as extracted
     - 0.708
     - 11.72
     - 4.4837
     - 0.005
     - 2.521
   * - ss_125_1v08
     - highest
     - rfmode=1 (Gear, 2 ps)
     - 0.708
     - 11.74
     - 4.4799
     - 0.006
     - 2.515

The settled figures lie within 1 mV and 0.5 MHz of the 51 ns runs at commit 651341b,
except the last run, which took the Gear setting here and reads 3.7 MHz lower, the
known bias of Gear integration.

``make core-runs`` runs in ``make test``. With three workers it took 2 min 53 s of wall
time with the 13 ns pushing runs (commit 68ea914) and 5 min 17 s with the 65 ns runs
(commit 355efbf), both while another CI run shared the machine. The pytest case that runs
one schematic pushing run at TT grows from 13 to 65 ns in the same way.

With ``SETTLING_TAU_S`` the frequency of the start-up runs settles (projected residual
under 0.1 MHz at the end of a 2.5 ns window) 60.0 ns after EN at TT and at ss_m40_1v08,
and 54.4 ns after EN at ss_m40_1v08_bcs.

With EN held high from the start, as in the pushing runs, the run begins at the DC
operating point. The onset of the oscillation within the first nanosecond then lifts VBN
by 35 mV at TT, 61 mV at ss_m40_1v08 and 58 mV at ss_m40_1v08_bcs above its final level,
and it returns at the same time constant. The frequency settles 36.25 ns after the start at
TT, 41.25 ns at ss_m40_1v08 and 36.88 ns at ss_m40_1v08_bcs (53 ns runs). An ``.ic`` that
starts VBN, GP, GN, TAIL, the mirror gate and replica PB at the means of the last 4 ns of
the start-up run does not shorten this. The onset lifts VBN by 44, 93 and 90 mV from the
levels set, and the frequency had not settled at the end of the 31 ns runs. The time
from an ``.ic`` start to a settled frequency is therefore longer than 31 ns at all three
corners, far from the 1 ns that the sweep and carry benches would need (row 62 of the
design review).

6.4 Start-up against IREF
-------------------------

The time from EN to 0.6 V of differential amplitude at ss_m40_1v08_bcs, coarse 32, fine 4,
is given in the following table for five reference currents (the same command at commit
b8e729b, 41 ns runs, the 50 uA row from the 71 ns run of section 6.1).

.. list-table::
   :header-rows: 1

   * - IREF (uA)
     - 0.6 V after EN (ns)
   * - 30
     - 29.28
   * - 40
     - 16.68
   * - 50
     - 10.84
   * - 60
     - 7.50
   * - 70
     - 5.30

The start-up time falls roughly as the inverse square of IREF above 40 uA, and at 30 uA
it is 2.7 times that at 50 uA.

7 Pushing on the extracted cells
================================

The figures of this section were made with the ideal 50 uA IREF of the former bench. The
bench now instances the extracted ``ptat_ref`` on IREF unless a probe sets an ideal
current, the runs last 120 ns and read 112 to 120 ns against 104 to 112 ns, and the
pushing of the present design on the extracted cells is given in section 11.3 of Core
sizing of the DCO, at commit 016c1b3. The start-up runs of section 4 now last 161 ns and
also report the amplitude and current 45 to 50 ns after EN, which the start-up row
reads, and their figures with ``ptat_ref`` are given in section 11.4 of the same
document.

``make pushing-cells`` (``chukar/measure/pushing_cells.py``) runs the bench of section 4
at coarse 32, fine 4, with EN held high from the start and the oscillation started at
0.1 ns by the 30 mA impulse of 10 ps of the schematic pushing runs. Each corner runs at two
supplies 60 mV apart, inside 1.08 to 1.32 V and starting at the corner's own supply where
it lies on an edge of that range. A run stops at 65 ns, and its frequency is the
zero-crossing figure of 57 to 65 ns, read against 49 to 57 ns as section 6.3 describes. The
command lists as a miss every pushing whose magnitude exceeds the ``pushing`` row of
``signoff/dco.limits.toml`` (100 MHz/V), every dead or unsettled window, every failed run
and every mean current that VDD does not deliver or that reaches 5 mA, and it then exits
with 1.

``python3 -m chukar.measure.pushing_cells --workers 3`` (the command of ``make
pushing-cells``) at commit 217dc17 (15.5 min of wall time, three ngspice runs at a time) gave the figures in the following table. The residual is the projected
distance of the frequency from its final value (section 6.3). At that commit the window
was 61 to 65 ns, read against 57 to 61 ns. Over 4 ns the zero-crossing figure scatters by
about 30 kHz, a third of what the residual allows, so the window was widened to 8 ns at
commit bc167d8, and the command was not run again at that commit. The records of the
217dc17 run, read by ``settled_window`` outside the bench script with the 8 ns windows,
give residuals of 0.032 MHz at most and frequencies within 11 kHz of the table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Amplitude (V)
     - Frequencies (GHz)
     - Residual (MHz)
     - Mean current (mA)
     - Pushing (MHz/V)
   * - tt
     - 1.17, 1.23
     - 1.024, 1.059
     - 4.969087, 4.967579
     - 0.006, 0.002
     - 2.570, 2.634
     - -25.1
   * - ss_m40_1v08
     - 1.08, 1.14
     - 1.050, 1.105
     - 4.869975, 4.861478
     - 0.073, 0.009
     - 2.243, 2.360
     - -141.6
   * - ff_125_1v32
     - 1.26, 1.32
     - 0.902, 0.925
     - 5.088068, 5.089324
     - 0.001, 0.001
     - 2.793, 2.837
     - 20.9
   * - ss_125_1v08
     - 1.08, 1.14
     - 0.796, 0.838
     - 4.893765, 4.893153
     - 0.005, 0.021
     - 2.474, 2.551
     - -10.2
   * - ss_m40_1v08_bcs
     - 1.08, 1.14
     - 1.068, 1.124
     - 5.123625, 5.114007
     - 0.066, 0.036
     - 2.136, 2.244
     - -160.3
   * - ff_125_1v32_wcs
     - 1.26, 1.32
     - 0.867, 0.890
     - 4.840456, 4.841849
     - 0.004, 0.004
     - 2.872, 2.923
     - 23.2

Every window settled, and the largest residual is 0.073 MHz. The two corners at SS,
-40 C miss the limit, with -141.6 MHz/V at ss_m40_1v08 and -160.3 MHz/V at
ss_m40_1v08_bcs, and the command exits with 1. At ss_m40_1v08 the frequency falls by
8.497 MHz over the 60 mV, which is -141.6 MHz/V. The schematic runs of ``make core-runs``
at commit bc167d8 give -77.2 and -88.2 MHz/V at the same corners from settled windows
(Core sizing of the DCO, section 6), so the extracted cells push about 1.8 times as hard
there. The other four corners lie within
25.1 MHz/V. Both misses stay listed until the core is changed.

``tests/test_measure_pushing_cells.py`` checks one pushing figure against a hand calculation (5.000 and
5.003 GHz 60 mV apart give 50 MHz/V), a pushing just past the limit in both signs, every
corner above the limit listed, the worst corner found in either order, a current just past
its limit, a failed run, a drifting record, and a record that is missing, garbled or too
short.
