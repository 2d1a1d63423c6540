======================================
Core sizing of the DCO at its DC point
======================================

The core is a complementary cross-coupled pair on the kit's ``inductor2``. The PMOS pair
is cross-coupled directly across OUTP and OUTN. The NMOS pair is cross-coupled through two
``cap_cmim`` capacitors, with its gates biased through ``rppd`` resistors from VBN, so the
DC stack is Vsg,p + Vds,n + Vds,tail. An NMOS tail mirror fed by IREF sets the current,
and a replica beside it makes VBN. EN low pulls the mirror gate line to VSS through an
NMOS switch driven by a small inverter, and holds VBN at VDD. The core's netlist, written
by ``chukar/primitives/core.py``, instances three cells: ``xpair_p``, ``xpair_n`` and
``tail_mirror``, whose drawing is described in ``doc/core_cells.rst``. The sizes are fixed
by ``design()`` in ``chukar/sizing/core.py``.

Sections 1 to 10 describe the core as it stood at commit 8509726, fed by an ideal
50 uA IREF and with an rppd of 0.5 / 9.5 um in the replica. Section 11 gives the mend that
followed: the reference cell ``ptat_ref`` in place of the ideal source, its start-up
boost, and an rhigh in the replica, with the DC point, pushing and start-up of the present
design. Every figure of the sizing sections (1 to 5 and 7) was printed by ``make sizing``, and
every figure of the schematic-run section (6) by ``make core-runs``, both run at commit
8509726 (``python3 -m chukar.sizing.summary`` and ``python3 -m chukar.measure.core_tank
--out build/core_tank --workers 3``, the commands of the two targets, the second with
three workers). Device sizes that ``make sizing`` does not print and the bench settings
are those of the code at that commit, and a figure whose text names another run comes
from that run. Corners are those of ``signoff/dco.limits.toml``.

1 Core
======

The sizes are listed in the following table. Each side of a pair is drawn as four pieces
of a quarter of its fingers, all of 6.25 um, and the tail as two halves of 8 fingers. The
pairs carry the kit's RF models (``rfmode=1``), and the devices of ``tail_mirror`` the
quasi-static ones. The one-finger dummies at the row ends are left out of the table.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Size
     - Nodes
   * - PMOS pair, MP1A to MP1D and MP2A to MP2D
     - xpair_p
     - 150 / 0.13 um, 24 fingers each side, in pieces of 6
     - drains OUTP (MP1), OUTN (MP2), gates cross-coupled, source VDD
   * - NMOS pair, MN1A to MN1D and MN2A to MN2D
     - xpair_n
     - 50 / 0.13 um, 8 fingers each side, in pieces of 2
     - drains OUTP (MN1), OUTN (MN2), gates GP, GN, source TAIL
   * - Coupling MIM, CCP and CCN
     - xpair_n
     - 14 x 14 um
     - top plate on OUTN (OUTP), bottom plate on GP (GN)
   * - Gate bias rppd, RBP and RBN
     - xpair_n
     - 0.5 / 10 um, 5.2 kohm body
     - GP (GN) to VBN
   * - Reference MREF
     - tail_mirror
     - 3.45 / 0.2 um
     - diode on IREF
   * - Tail MTAIL1 and MTAIL2
     - tail_mirror
     - 160 / 0.2 um, 16 fingers of 10 um, 8 in each half
     - TAIL, gate IREF
   * - Replica unit MRU
     - tail_mirror
     - 3.45 / 0.2 um
     - drain RU, gate IREF
   * - Replica cascode MRC
     - tail_mirror
     - 6.4 / 0.13 um
     - drain PB, gate VBN, source RU
   * - PMOS mirror MPDA, MPDB and MPOA, MPOB
     - tail_mirror
     - 10 / 0.5 um each, two pieces per side
     - diode on PB (MPD), output VBN (MPO), source VDD
   * - Pair copy MRP
     - tail_mirror
     - 1.6 / 0.13 um
     - diode on VBN, source RB
   * - Replica rppd RRB
     - tail_mirror
     - 0.5 / 9.5 um
     - RB to RS
   * - Replica switch MRS
     - tail_mirror
     - 5 / 0.13 um
     - RS to VSS, gate EN
   * - Enable inverter MENP and MENN
     - tail_mirror
     - 1 / 0.13 and 0.5 / 0.13 um
     - EN to ENB
   * - Mirror off MOFF
     - tail_mirror
     - 0.5 / 0.13 um
     - IREF to VSS, gate ENB
   * - Pull-ups MVON and MPEN
     - tail_mirror
     - 1 / 0.13 um each
     - VBN (MVON) and PB (MPEN) to VDD, gate EN

The tail has at most 16 fingers, because sign-off's extraction writes every finger as a
device and the extracted DCO simulates at a rate set by its device count (findings 18 and
28 of the design review). The kit's PCell draws an NMOS finger of 10 um at most, so the
tail is 160 um wide and the reference is narrowed to 3.45 um to keep the current near its
former level. The ratio of the two is set in section 3.

The replica copies the current of one mirror unit (MRU) through the PMOS mirror into MRP,
a diode-connected copy of one NMOS pair device at the pair's current density, over RRB,
which stands for the tail's drain voltage. MRC, with its gate on VBN, holds the unit's
drain near the tail's drain, so that VBN follows VDD less. While EN is low, MVON holds VBN
and MPEN the PMOS mirror gate at VDD, and MRS opens the resistor's path. When EN rises,
VBN comes down to its level from above, so the replica never starts from the state in
which its loop carries no current (rows 27 and 28 of the design review).

The port list is that of the architecture (OUTP, OUTN, VDD, VSS, EN, IREF). VBN runs
inside the core from ``tail_mirror`` to ``xpair_n``.

2 Inductor
==========

The tank inductor is the kit's ``inductor2`` with w = 14 um, s = 3 um, d = 132.67 um and
2 turns (outer diameter 194.69 um). The project's lumped model in ``models/inductor2.lib``
was written by hand from the drawn geometry and was not solved by a field solver. It is
the single-pi network of Yue and Wong ("Physical modeling of spiral inductors on
silicon", IEEE Transactions on Electron Devices, 2000), with L from the current-sheet
expression of "Simple accurate expressions for planar spiral inductances" (IEEE JSSC,
1999, Section II). The header of the model gives the source of every number. The figures
of the chosen spiral are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - L, current sheet (modified Wheeler)
     - 1.1000 nH (1.1068 nH)
   * - Series R at 5 GHz, 27 C
     - 2.474 ohm
   * - Q at 5 GHz, 27 C and 125 C
     - 13.16 and 9.72
   * - Oxide capacitance per port
     - 55.7 fF
   * - Parallel capacitance across the ports
     - 13.1 fF

``tests/test_inductor_model.py`` compares the model's impedance from an ngspice ``.ac``
run with the Python evaluation of the same network at 5 GHz, at 27 C and 125 C and with
route parameters, within 0.5 %.

The tank search of ``tank_spiral`` tries widths of 6 to 20 um at 3 um spacing with 2 and 3
turns and keeps the one of highest Q that the PCell draws. L was chosen with the
capacitance budget from the four values in the following table. The fixed MIM is an
estimate that scales the sized banks by 1 / L.

.. list-table::
   :header-rows: 1

   * - L (nH)
     - Width (um)
     - Q at 5 GHz, 27 C
     - Fixed MIM, estimate (fF)
   * - 1.0
     - 13
     - 12.21
     - 220.0
   * - 1.1
     - 14
     - 13.16
     - 173.2
   * - 1.2
     - 16
     - 14.63
     - 133.4
   * - 1.3
     - 17
     - 15.42
     - 99.3

L stays at 1.1 nH. The core, with the capacitance that extraction adds to the pairs, is
the largest item of the budget, and 1.1 nH leaves 173 fF of fixed MIM beside it. 1.2 nH
would raise Q by 11 % and still leave 133 fF, but it would change the unit steps and so
the two unit cells already signed off.

3 DC point
==========

The sizing code sweeps VBN with a source at each corner, on the core's netlist with VBN
made a port and the replica's output left on a node of its own. The sweep gives the range
of VBN over which the tail and the NMOS pair are both saturated, with their drain voltage
above the model's saturation voltage, and the balanced VBN at which the smaller of the two
margins is largest. The DC point itself is then solved with VBN from the replica. Every
MOS carries ``pre_layout=0``, the setting that sign-off's extraction writes (row 30 of the
design review). The sizing code fails when either margin at the replica's VBN is negative
at SS, -40 C, 1.08 V or FF, 125 C, 1.32 V. The figures of each corner are given in the
following table, the current being that drawn from VDD, the ratio that of the tail's
current to IREF and the margins those at the replica's VBN.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBN, replica (V)
     - VBN, balanced (V)
     - Saturated VBN range (V)
     - Core current (mA)
     - TAIL / IREF
     - Tail margin (mV)
     - NMOS pair margin (mV)
   * - tt
     - 0.871
     - 0.955
     - 0.800 to 1.090
     - 2.63
     - 50.9
     - 56
     - 203
   * - ss_m40_1v08
     - 0.917
     - 0.920
     - 0.865 to 0.965
     - 2.57
     - 49.8
     - 40
     - 45
   * - ff_125_1v32
     - 0.806
     - 0.990
     - 0.730 to 1.220
     - 2.73
     - 52.6
     - 61
     - 376
   * - ss_125_1v08
     - 0.891
     - 0.905
     - 0.865 to 0.940
     - 2.53
     - 48.8
     - 22
     - 48
   * - ss_m40_1v08_bcs
     - 0.879
     - 0.920
     - 0.865 to 0.965
     - 2.48
     - 48.1
     - 11
     - 80
   * - ff_125_1v32_wcs
     - 0.871
     - 0.990
     - 0.730 to 1.220
     - 2.85
     - 54.9
     - 112
     - 316

The replica's VBN lies inside the saturated range at every corner. The tightest range is
that of SS, 125 C, 1.08 V (0.865 to 0.940 V), where the replica's 0.891 V lies close to
the balanced 0.905 V. At FF, 125 C, 1.32 V the replica sits well below the balanced VBN, so
the tail has the smaller margin. The MIM crossings share the saturated range of their MOS
corner, but they take the other resistor corner, which moves the replica's VBN through
RRB. The smallest margin of all is that of the tail at ss_m40_1v08_bcs, 11 mV.

3.1 Tail ratio
--------------

The tail's drawn width is 46.4 times the reference's, but the narrow reference conducts
less per micrometre than the 10 um fingers. With both drains at the reference's gate, the
ratio of the two currents is 61.0 at TT, 63.9 at SS, -40 C, 1.08 V and 57.6 at FF, 125 C,
1.32 V (``make mirror-ratio`` at commit 671345c). The tail's lower drain voltage then
takes 8.6 to 22.1 % off, most of it through channel-length modulation at L = 0.2 um. The
former tail of 70 units of 6 / 0.2 um had its reference among its own units, so its ratio
rose with the corner through the drain factor alone. The reference's gate and drain fall
by 0.19 V from SS, -40 C to FF, 125 C while the tail's drain rises by 0.08 V, which takes
the drain difference from 0.345 to 0.079 V. In the present mirror the narrow-width factor
falls as the drain factor rises, so the ratio spreads far less. The split of each ratio is
given in section 3.2 of Core cells of the DCO. The figures of both tails are given in the
following table, those of the former tail from ``make sizing`` and
``make characterise-core`` run at commit 758eaee.

.. list-table::
   :header-rows: 1

   * - Corner
     - TAIL / IREF, 70 units
     - TAIL / IREF, 16 fingers
     - Change
     - VBN, 70 units (V)
     - VBN, 16 fingers (V)
   * - tt
     - 56.55
     - 50.86
     - -10.1 %
     - 0.864
     - 0.871
   * - ss_m40_1v08
     - 51.28
     - 49.79
     - -2.9 %
     - 0.905
     - 0.917
   * - ff_125_1v32
     - 64.82
     - 52.63
     - -18.8 %
     - 0.811
     - 0.806

A ratio within 5 % of the former one at all three corners cannot be had with one
reference width, because the former figures span 26 % and the present ones 6 %. The
reference was chosen for the SS, -40 C corners, where the pushing is largest and grows
with the current (section 6). A reference of 3.3 um with RRB at 10.5 um kept TT and
SS, -40 C within 5 % (54.3 and 53.0) but gave -105.6 MHz/V at ss_m40_1v08 and
-114.3 MHz/V at ss_m40_1v08_bcs in ``python3 -m chukar.measure.core_tank`` on the sizes of
commit 4683bf5. With RRB at 9 um and the same reference, changed in the working tree, the
pushing runs gave -86.2 and -96.8 MHz/V, but the tail's margin at ss_m40_1v08_bcs fell to
-2.5 mV. The
chosen 3.45 um with RRB at 9.5 um leaves the current at FF, 125 C, 1.32 V 19 % below its
former level.

To meet 5 % at all three corners the ratio must rise by at least 14.4 % from SS, -40 C to
FF, 125 C. Three further attempts drew the reference and the replica's unit as series
strings of 10 um tail fingers, which removes the narrow-width factor, with tail and
reference at L = 0.2 um and at L = 0.13 um. In the whole core their ratios rose by only
7.3 to 8.6 % over the corners, because the TAIL level follows the replica and the tail
current. The string of four fingers at 0.2 um and two strings of seven at 0.13 um missed
the pushing limit at SS, -40 C. Three strings of ten at 0.13 um met every limit of
``make core-runs`` but left FF, 125 C 16.1 % low and slowed the start-up at SS, -40 C to
29.8 ns. The runs and figures are given in section 3.2 of Core cells of the DCO. The
present mirror is kept, and the 5 % requirement is a listed miss.

4 Capacitance budget
====================

The budget lists every load of the tank at the lowest code at TT, and the fixed MIM is
what remains of the capacitance that tunes the inductor to 5.55 GHz. The core's
capacitance is the imaginary part of its differential admittance from an AC solve at the
DC point, with ``pre_layout=0`` on every MOS. The capacitance that extraction adds to the
two pairs, 98.84 fF from ``make characterise-core`` at commit 803e217 (``CORE_EXTRA_F`` in
``chukar/sizing/budget.py``, row 31 of the design review), is an item of its own. The banks
take the unit figures of the sizing code plus the wiring that extraction added to each
unit in the off state (1.17 fF coarse, 0.90 fF fine, from ``make characterise`` at commit
54ae9da). The items are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Differential C (fF)
   * - Core, AC solve at the DC point
     - 187.4
   * - Core, added by extraction
     - 98.8
   * - Routes, 50 x 10 um of TopMetal1 per node over a Metal3 shield, estimate
     - 5.4
   * - Loads, 20 fF per node
     - 10.0
   * - 63 coarse units off
     - 218.6
   * - 8 fine units off
     - 15.0
   * - Inductor, in its model
     - 13.1
   * - Fixed MIM, remainder
     - 173.2

The range is then solved at the corners that bound it, with the core, banks and inductor
at each corner, the extraction's addition unchanged, and the fixed MIM moved by the
corner's MIM factor. The results are given in the following table.
``tests/test_sizing_budget.py`` holds each of these bounds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Budget (GHz)
     - Limit (GHz)
   * - f_top
     - tt
     - 5.550
     - 5.3 min
   * - f_top
     - ff_125_1v32_wcs
     - 5.467
     - 5.3 min
   * - f_bottom
     - ss_m40_1v08_bcs
     - 4.754
     - 4.9 max

5 Loss budget and start-up margin
=================================

The loss budget at TT is given in the following table, as conductances across the tank at
resonance. The core's net figure is the real part of its admittance, which includes its
own output conductance of 0.85 mS. The NQS figures of the off banks, in parentheses, put
the kit's RF model (``rfmode=1``) on the switch and replace each ``rhigh`` by the
segmented line of section 2 of Switched-capacitor units of the DCO.

.. list-table::
   :header-rows: 1

   * - Item
     - Lowest code (mS)
     - Highest code (mS)
   * - Inductor
     - 1.770
     - 2.527
   * - Routes, 0.18 ohm in series at 27 C
     - 0.004
     - 0.009
   * - Coarse bank, quasi-static (NQS)
     - 0.236 (0.385)
     - 0.333, on
   * - Fine bank, quasi-static (NQS)
     - 0.020 (0.034)
     - 0.012, on
   * - Core, net
     - -10.65
     - -10.70

The start-up margin is (gmn + gmp) Rp / 2 with the effective gm of the AC solve, that is
the core's negative conductance times the tank's parallel resistance. It is given for
each corner in the following table. The NQS column takes the off banks' loss given in
parentheses above. The sizing code fails when the margin at the highest code is below 1.5
at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rp, highest code (ohm)
     - Margin, highest code
     - Margin, lowest code
     - Margin, lowest code, NQS banks
   * - tt
     - 347
     - 3.71
     - 5.25
     - 4.86
   * - ss_m40_1v08
     - 398
     - 4.53
     - 7.16
     - 6.41
   * - ff_125_1v32
     - 282
     - 2.69
     - 3.49
     - 3.32
   * - ss_125_1v08
     - 235
     - 2.09
     - 3.24
     - 3.05
   * - ss_m40_1v08_bcs
     - 470
     - 5.21
     - 6.97
     - 6.38
   * - ff_125_1v32_wcs
     - 243
     - 2.42
     - 3.63
     - 3.41

5.1 Current-limited amplitude
-----------------------------

While the tail current is switched fully from side to side, the differential peak is
(4/pi) I Rp, with I the tail current of the DC point and Rp the tank's parallel resistance
without the core. ``make sizing`` prints it at the lowest, middle (coarse 32, fine 4) and
highest codes of every corner, and fails when either figure of the lowest or the highest
code at ss_m40_1v08 or ss_125_1v08 lies below the 0.6 V of the start-up rows. A figure above
the supply means that the core is limited by the supply instead, and its amplitude then
follows VDD. The supply-limited start-up runs on the extracted cells settle at about VDD
(1.099 V at ss_m40_1v08, lowest code, ``make characterise-core`` at commit 651341b), so the
supply is taken as the clipping level. The quasi-static figures of ``make sizing`` at commit
1db9961 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Lowest code (V)
     - Middle code (V)
     - Highest code (V)
   * - tt
     - 1.20
     - 1.595
     - 1.327
     - 1.124
   * - ss_m40_1v08
     - 1.08
     - 2.003
     - 1.555
     - 1.262
   * - ff_125_1v32
     - 1.32
     - 1.232
     - 1.080
     - 0.946
   * - ss_125_1v08
     - 1.08
     - 1.139
     - 0.894
     - 0.731
   * - ss_m40_1v08_bcs
     - 1.08
     - 1.930
     - 1.664
     - 1.437
   * - ff_125_1v32_wcs
     - 1.32
     - 1.279
     - 1.025
     - 0.850

At the middle code, where pushing is measured, the core is limited by the supply at tt,
ss_m40_1v08 and ss_m40_1v08_bcs, and current-limited at the other three corners. The
figure spans 1.86 times from ss_125_1v08 to ss_m40_1v08_bcs, and 2.28 times from the
highest code at ss_125_1v08 (0.731 V, which the extracted run reads as 0.709 V) to the
middle code at ss_m40_1v08_bcs. A fixed tail current that keeps the start-up corner above
0.6 V therefore leaves the cold corners limited by the supply (finding 23 of the design
review).

6 Schematic runs
================

``benches/core_tank.sp`` simulates the core netlist on the project's inductor model, with
the route R and L as model parameters and 20 fF on each node. The core carries
``pre_layout=0`` on every MOS, as in the sizing, and its VBN comes from its own replica.
The banks, the fixed capacitor and the capacitance that extraction adds to the pairs are
ideal stand-ins. Each bank is a capacitor in series with a resistor from each node to VSS,
so that it draws no DC current, holding the differential capacitance and loss of the unit
figures at that corner, code and supply. The fixed capacitor (CFIX) and the extraction's
addition (CEXT) are each one capacitor from OUTP to OUTN. The bench sets ``.option
rshunt=1e12``, 1 Tohm from every node to ground, because at -40 C with EN low the first
time step otherwise fails to converge with the NMOS gates at a few nV (row 29 of the design
review). Every run uses one thread, the KLU solver and a 2 ps maximum step. No run of the
report below warned of a singular matrix, so none was made again with ngspice's default
solver (section 5 of Core cells of the DCO).

The start-up runs raise EN at 1 ns with a 100 ps edge and seed the tank at the same
instant with a 10 ps differential current impulse of 6.4 uA, which leaves about 64 uV
across 1 pF. The amplitude is the differential peak 45 to 50 ns after EN. The results are
given in the following table, the last two rows with the NQS loss of the off banks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Amplitude (V)
     - 0.6 V after EN (ns)
     - Frequency (GHz)
     - Mean current (mA)
   * - tt
     - lowest
     - 1.110
     - 4.48
     - 5.498
     - 2.52
   * - tt
     - highest
     - 0.994
     - 6.40
     - 4.593
     - 2.64
   * - ss_m40_1v08
     - lowest
     - 1.100
     - 5.98
     - 5.434
     - 2.07
   * - ss_m40_1v08
     - highest
     - 1.010
     - 9.12
     - 4.465
     - 2.34
   * - ss_125_1v08
     - lowest
     - 0.900
     - 5.20
     - 5.458
     - 2.39
   * - ss_125_1v08
     - highest
     - 0.709
     - 9.63
     - 4.474
     - 2.53
   * - ff_125_1v32
     - lowest
     - 0.990
     - 3.99
     - 5.593
     - 2.83
   * - ff_125_1v32
     - highest
     - 0.871
     - 5.71
     - 4.739
     - 2.86
   * - ss_m40_1v08, NQS banks
     - lowest
     - 1.081
     - 6.25
     - 5.439
     - 2.14
   * - ss_125_1v08, NQS banks
     - lowest
     - 0.878
     - 5.38
     - 5.462
     - 2.41

Every start-up run reaches 0.6 V within 10 ns of EN, the slowest being the highest code at
SS, 125 C, 1.08 V (9.63 ns). The lowest amplitude is 0.709 V, at the same run. The mean
current of every run, the pushing runs included, stays below 5 mA, the largest being
2.92 mA in the pushing run at ff_125_1v32_wcs and 1.32 V.

The pushing runs hold EN high, start the oscillation with a 30 mA impulse of 10 ps, and
run to 65 ns at coarse 32, fine 4. The frequency is the zero-crossing figure of 57 to
65 ns, read against 49 to 57 ns through ``settled_window`` with a time constant of
10.4 ns (Core cells of the DCO, section 6.3), and a projected residual above 0.1 MHz
makes the window dead. The window before must start after the sizing code's settling
time, five times the slower of the gate bias and mirror time constants (1.54 and 0.23 ns
at TT, which gives 7.70 ns). That estimate leaves out the replica loop, which settles with
7 to 10 ns. Until commit 355efbf the runs stopped at 13 ns and read from the sizing
code's settling time. In those runs at commit 68ea914 the frequency still changed by up
to 1.6 MHz from the window of 5 to 9 ns to that of 9 to 13 ns (ss_m40_1v08_bcs, records
read by ``settled_window`` outside the bench script).
The runs cover every corner of ``signoff/dco.limits.toml``, the two MIM crossings
included, although the pushing row names only the first four. The results of ``python3
-m chukar.measure.core_tank --out build/core_tank --workers 2`` at commit bc167d8 are
given in the following table, with the part that the banks alone give (the report's
"banks alone" figure, -f dC / 2C from the change of their capacitance with VDD in the
unit figures).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Frequencies (GHz)
     - Residual (MHz)
     - Pushing (MHz/V)
     - Banks alone (MHz/V)
   * - tt
     - 1.17, 1.23
     - 4.97753, 4.97820
     - 0.018, 0.016
     - 11.2
     - 12.6
   * - ss_m40_1v08
     - 1.08, 1.14
     - 4.87055, 4.86592
     - 0.023, 0.009
     - -77.2
     - 12.2
   * - ff_125_1v32
     - 1.26, 1.32
     - 5.10371, 5.10674
     - 0.003, 0.005
     - 50.5
     - 12.6
   * - ss_125_1v08
     - 1.08, 1.14
     - 4.88799, 4.88983
     - 0.014, 0.030
     - 30.7
     - 12.3
   * - ss_m40_1v08_bcs
     - 1.08, 1.14
     - 5.11970, 5.11441
     - 0.012, 0.017
     - -88.2
     - 12.7
   * - ff_125_1v32_wcs
     - 1.26, 1.32
     - 4.85818, 4.86132
     - 0.001, 0.003
     - 52.3
     - 12.3

Every pushing figure lies below 100 MHz/V in magnitude, the largest being -88.2 MHz/V at
ss_m40_1v08_bcs and, among the corners of the pushing row, -77.2 MHz/V at ss_m40_1v08.
Both lie at SS, -40 C, where row 27 of the design review traces the pushing to the
replica's VBN following VDD. There the pushing grows with VBN and with the tail current
(section 3.1). On the extracted cells the same corners push harder and miss the limit
(Core cells of the DCO, section 7). In every pushing window the zero-crossing and FFT
frequencies agree within 0.011 MHz (the difference column of ``make core-runs``).
``make core-runs`` fails when any of these figures misses the limits of
``signoff/dco.limits.toml``, when a window is dead or its frequency has not settled, when the two frequency figures differ by more than the 1 MHz of the agreement rows,
and when VDD does not deliver the mean current. ``make test`` runs it. Every run meets its
limits.

At TT the start-up run at the lowest code oscillates at 5.498 GHz, 0.9 % below the
budget's 5.55 GHz, and the pushing runs at coarse 32, fine 4 lie 0.5 % below the budget's
5.0035 GHz at that code. ``tests/test_measure_core_tank.py`` holds one TT run of the bench
within 2 % of the budget's resonance at coarse 32, fine 4.

7 Leeson figure
===============

``chukar/sizing/leeson.py`` evaluates the expression of the thesis "DiCAD Design
Methodology" (Section 4.4) on the sized tank at coarse 32, fine 4 and TT: 5.0035 GHz, a
loaded Q of 11.42 and 1.76 mW in the tank, with F = 2, give -123.4 dBc/Hz at 1 MHz. The
tank power takes the current-limited amplitude (4 / pi) I Rp, which exceeds the supply,
so it is held at VDD (1.2 V). With the 1.036 V of the TT pushing run at 1.17 V (section
6), the power would be 1.31 mW and the figure -122.2 dBc/Hz. These two figures are scaled
from the printed ones by the square of the amplitude and are not printed by ``make
sizing``. The expression holds no flicker noise.

8 Design iterations
===================

The first sizing had 20 x 20 um coupling MIMs, 20.8 kohm gate resistors and a tail of 60
units of 10 / 0.3 um. Its gate bias time constant was 12.5 ns, and the frequency still
moved by up to 10 MHz inside a 5 to 13 ns window, so that over five small changes of size
pushing read between 31 and 111 MHz/V at the four corners. The gate resistors were cut to
5.2 kohm and the MIMs to 14 um (1.5 ns), the tail was made shorter (0.2 um) and raised to
70 units for the amplitude at SS, 125 C, and the pushing window now starts after the
sizing code's settling time. These runs used the same bench through
``chukar.measure.core_tank`` with the sizes changed in the working tree before commit
4ecd652, and they are not reproducible from a commit.

An earlier form of the bank stand-in put its loss resistor from each node straight to VSS.
It drew about 1 mA of DC current from the tank nodes at the NQS loss and moved the DC
point, which is why the stand-in is now a series RC (``tests/test_measure_core_tank.py``
checks its admittance at 5 GHz).

Drawing the pairs and the mirror changed the core again: the pairs' finger counts, the
replica and its enable devices, the solve at ``pre_layout=0`` and the extraction's item in
the budget. Those changes and the attempts behind them are recorded in rows 26 to 36 of
the design review.

The tail was then redrawn from 70 units of 6 / 0.2 um to 16 fingers of 10 / 0.2 um, with
the reference narrowed to 3.45 um and RRB lengthened from 9 to 9.5 um. The extracted
``tail_mirror`` went from 88 MOS devices to 34 (``signoff extract`` at commits 758eaee
and 118b931). The choice of the reference and of RRB,
and the two sizes tried before it, are given in section 3.1.

The units were then biased through ``rhigh`` resistors from BN in place of their MOS
pull-ups (section 2 of Switched-capacitor units of the DCO). Against ``make sizing`` at
commit 118b931, the 63 off coarse units lost 35.3 fF of capacitance and their
quasi-static loss rose from 0.078 to 0.236 mS at the lowest code at TT. The fixed MIM
therefore rose from 137.4 to 173.2 fF, and the start-up margin at the lowest code fell by
6 to 12 % at every corner. Against ``make core-runs`` at that commit, the amplitude at the
lowest code fell by 0.9 to 4.4 % in the quasi-static runs, and the pushing at coarse 32,
fine 4 rose from 10.8 to 13.5 MHz/V at TT and from 17.8 to 22.9 MHz/V at SS, 125 C,
1.08 V. The banks-alone part of the pushing rose by 0.9 and 2.3 MHz/V at those corners.
The move to KLU changed the figures of ``make core-runs`` by at most 0.4 MHz/V in pushing
(section 5 of Core cells of the DCO).

9 Open points
=============

The pushing at ss_m40_1v08_bcs, -87.0 MHz/V, is the figure closest to its limit, and the
replica's supply sensitivity adds to it. The amplitude at the highest code at SS,
125 C, 1.08 V is 0.709 V against the 0.6 V limit. The tail's margin at ss_m40_1v08_bcs is
11 mV, and its ratio to IREF lies 10 to 19 % below its former value at TT and at FF,
125 C, 1.32 V. No mirror arrangement tried meets 5 % at all three corners, and those that
come closer miss the pushing limit at SS, -40 C or slow the start-up, so the ratio is left
to the rework of the bias for the pushing. The extraction's addition to the core
is taken at TT and used unchanged at every corner. The NQS on-state loss of the banks
was not solved, because the sizing's unit figures hold it for the off state only. The
inductor model leaves out current crowding across the width, so its Q of 13.2 is likely
high, and its oxide capacitance counts area and fringe of each wire in full, which for a
200 um wire beside another is 39 % above Magic's figure (``tests/test_inductor_model.py``,
the sidewall test). With EN low the core still draws the tail's leakage from VDD, because
the replica then holds the NMOS pair on (row 36 of the design review).

10 Parts of the supply pushing
==============================

On the extracted cells the pushing at coarse 32, fine 4 misses its limit at SS, -40 C.
``chukar/measure/pushing_parts.py`` splits it into its parts and tries three mends as
probes. Every figure of this section comes from ``make pushing-parts`` (``python3 -m
chukar.measure.pushing_parts --out build/pushing_parts --workers 3``) at commit 219e784,
whose report lists each run with its supply, IREF, settled frequency, amplitude, mean
current, VBN, output common level and TAIL level.

Each probe is the deck of ``benches/startup_cells.sp`` from ``core_cells.startup_deck``,
edited in the module: 32 coarse and 4 fine units on the bit, the other 31 and 4 on their
own off nets, EN high from the start and the 30 mA impulse of the schematic pushing runs.
The off units' BN follows VDD unless a probe holds it. The frequency is the zero-crossing
figure of the window 55 to 60 ns, held against the window 50 to 55 ns with tau = 8 ns and
the 0.1 MHz residual limit of ``frequency.settled_window``. A window that has not settled
is run again 20 ns longer. The corner-bias runs at ss_m40_1v08 needed 80 ns, and the
start-up runs at both SS, -40 C corners 100 ns. Ideal sources hold BN, VBN and IREF in
these probes only, and no design cell carries them.

10.1 Parts at 50 uA
-------------------

With the present 50 uA reference the tail sits in triode at both SS, -40 C corners (TAIL
at 0.115 to 0.148 V) and the swing follows the supply, 0.92 to 0.93 V of amplitude per
volt of VDD. The pushing and its parts are given in the following table. BN held keeps the
off units' terminal bias at the lower supply, and VBN held keeps VBN at its figure of the
lower supply run. The IREF part is the frequency change per volt of amplitude when IREF
falls by 10 % at the lower supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pushing (MHz/V)
     - BN held (MHz/V)
     - VBN held (MHz/V)
     - Amplitude (V)
     - VBN (V)
     - Output common level (V)
     - IREF part (MHz per V of amplitude)
   * - ss_m40_1v08_bcs
     - -159.7
     - -169.8
     - -133.7
     - 1.068, 1.124
     - 0.880, 0.889
     - 0.551, 0.596
     - -550
   * - ss_m40_1v08
     - -142.1
     - -151.9
     - -111.6
     - 1.050, 1.105
     - 0.917, 0.931
     - 0.552, 0.597
     - -469
   * - tt
     - -25.2
     - -34.7
     - -7.5
     - 1.024, 1.059
     - 0.868, 0.874
     - 0.670, 0.721
     - -540
   * - ff_125_1v32
     - 20.9
     - 11.3
     - not run
     - 0.902, 0.925
     - 0.801, 0.806
     - 0.824, 0.878
     - not run
   * - ss_125_1v08
     - -10.3
     - not run
     - not run
     - 0.796, 0.838
     - 0.891, 0.907
     - 0.603, 0.657
     - not run
   * - ff_125_1v32_wcs
     - 23.2
     - not run
     - not run
     - 0.867, 0.890
     - 0.865, 0.871
     - 0.830, 0.884
     - not run

Only the two SS, -40 C corners miss the limit. The off units' bias gives +9.5 to +10.1
MHz/V at every corner where it was held, which agrees with the 10.0 to 12.3 MHz/V that the
unit figures give the banks in the schematic runs (section 6). VBN gives -26.0 MHz/V at
ss_m40_1v08_bcs, -30.5 MHz/V at ss_m40_1v08 and -17.7 MHz/V at TT, because the replica
raises VBN by 7 to 14 mV over the 60 mV step and a higher gate bias adds inversion charge
to the NMOS pair. The rest, -144 and -121 MHz/V at the two SS, -40 C corners, comes with
the swing.

Trimming IREF does not separate the amplitude from the rest, because IREF moves VBN and
the output common level as well as the amplitude. A 10 % lower IREF lowers VBN by 29 to 37
mV, raises the common level by 8 to 14 mV and raises the frequency by 8 to 18 MHz. The
probe that held the amplitude by IREF at ss_m40_1v08_bcs asked for 33.1 uA, which brought
the amplitude to 1.015 V instead of 1.068 V, and corrected on the IREF part it gives +301
MHz/V. That figure rests on a linear correction over 53 mV and is only a sign.

The extracted cells were swapped for their own netlists at ss_m40_1v08_bcs, the three core
cells together and then both units, each at both supplies, and the core cells again at TT.
The results are given in the following table. Each swap moves the frequency by 290 to 330
MHz, and a capacitance change of a given size moves a higher frequency more (as f cubed at
one inductance), so the swaps compare parts at different frequencies.

.. list-table::
   :header-rows: 1

   * - Cells
     - Frequencies (GHz)
     - Amplitude (V)
     - Pushing (MHz/V)
   * - every cell extracted
     - 5.123582, 5.113999
     - 1.068, 1.124
     - -159.7
   * - core cells as schematic
     - 5.450451, 5.442378
     - 1.084, 1.142
     - -134.5
   * - units as schematic
     - 5.410590, 5.398887
     - 1.078, 1.135
     - -195.1
   * - every cell extracted, TT
     - 4.969089, 4.967578
     - 1.024, 1.059
     - -25.2
   * - core cells as schematic, TT
     - 5.271552, 5.269887
     - 1.059, 1.096
     - -27.7
   * - units as schematic, TT
     - 5.231305, 5.228728
     - 1.046, 1.083
     - -43.0

At ss_m40_1v08_bcs the schematic core takes 25 MHz/V off the pushing although the
frequency rises by 327 MHz. Scaled as f cubed to the frequency of the extracted run it
gives -112 MHz/V, so the extraction's addition to the pairs and the mirror (section 3.1 of
Core cells of the DCO) adds about -48 MHz/V at equal frequency. The schematic units push
harder, -195.1 MHz/V, which scaled in the same way is -166 MHz/V, near the extracted
figure, so the units' wiring adds little pushing of its own. At TT the schematic core
gives -23.2 MHz/V when scaled in the same way, 2 MHz/V from the extracted figure.

10.2 Capacitances behind the parts
----------------------------------

The differential capacitance of each part was solved at 5 GHz (the frequency of the lower
supply run) with the DC levels of each run, its VDD, output common level, TAIL and VBN, by
the pair bench of ``core_cells`` for the pairs and by one off unit driven across P and N
with its BN at VDD. These small-signal figures hold the mean levels of the oscillation and
leave out the swing. The change over the 60 mV step and the pushing that it gives on the
tank's capacitance at coarse 32, fine 4 (-f dC / 2C, C from the budget) are given in the
following table, for 50 uA and for the corner bias of section 10.3. The last column is the
measured pushing less the sum of the four parts, which is left to the swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF
     - Off units, 31 + 4 (fF, MHz/V)
     - xpair_p (fF, MHz/V)
     - xpair_n (fF, MHz/V)
     - Sum (MHz/V)
     - Measured (MHz/V)
     - Swing (MHz/V)
   * - ss_m40_1v08_bcs
     - 50 uA
     - -0.199, +10.2
     - +2.670, -137.0
     - -0.499, +25.6
     - -101.2
     - -159.7
     - -58.5
   * - ss_m40_1v08
     - 50 uA
     - -0.228, +10.0
     - +2.551, -112.4
     - -0.525, +23.1
     - -79.3
     - -142.1
     - -62.8
   * - tt
     - 50 uA
     - -0.208, +9.9
     - +0.951, -45.1
     - -0.835, +39.6
     - +4.4
     - -25.2
     - -29.6
   * - ss_m40_1v08_bcs
     - corner bias
     - -0.199, +10.4
     - +0.680, -35.5
     - -1.300, +67.8
     - +42.7
     - +30.8
     - -11.9
   * - ss_m40_1v08
     - corner bias
     - -0.228, +10.2
     - +0.725, -32.4
     - -1.318, +58.9
     - +36.7
     - +34.7
     - -2.0
   * - tt
     - corner bias
     - -0.208, +10.0
     - +0.727, -35.0
     - -1.066, +51.3
     - +26.3
     - +32.6
     - +6.3

Three capacitances dominate. The first is the PMOS pair's gate capacitance, which grows
with its source-gate level VDD less the output common level. With the tail in triode the
common level rises by only 45 mV over the 60 mV step at SS, -40 C, the PMOS pair's
source-gate level rises by 15 mV and its capacitance by 2.6 fF, which gives -112 to -137
MHz/V. With the corner bias the common level follows VDD more closely (53 mV) and the same
capacitance gives -32 to -35 MHz/V. The second is the NMOS pair's drain junctions and
gate-drain capacitance, which fall as the output common level rises with VDD, +23 to +68
MHz/V, partly offset by the rise of VBN, which adds gate charge (-9 MHz/V at the corner
bias, -18 to -31 MHz/V at 50 uA, from the VBN-held runs). The third is the off units'
switch junctions, whose reverse bias is BN and so VDD, +10 MHz/V at every corner and bias.
The swing adds -59 to -63 MHz/V at SS, -40 C with 50 uA, where the amplitude rises by 0.93
V per volt of supply, and lies within 12 MHz/V of zero with the corner bias. The off
units' figures agree with the BN-held runs within 0.6 MHz/V, and the sum of the parts lies
within 12 MHz/V of the measured pushing with the corner bias.

10.3 Mend candidates
--------------------

Three mends were tried, each at coarse 32, fine 4. The corner bias sets IREF at each
corner so that the sizing code's current-limited amplitude (4 / pi) I Rp is 0.85 V, fixed
over the supply. The amplitude loop starts from the corner bias and trims IREF at the
upper supply until the amplitude equals that of the lower supply, as an ideal
peak-detector loop on IREF would. Holding the off units' BN is the third. The figures are
given in the following table, with the mean supply current of the upper supply run.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF, corner bias (uA)
     - Amplitude (V)
     - Corner bias (MHz/V)
     - Corner bias, BN held (MHz/V)
     - Corner bias, VBN held (MHz/V)
     - Amplitude loop (MHz/V)
     - IREF of the loop at the upper supply (uA)
     - Current (mA)
   * - ss_m40_1v08_bcs
     - 25.54
     - 0.891, 0.923
     - 30.8
     - 19.8
     - 39.6
     - 219.8
     - 23.41
     - 1.346
   * - ss_m40_1v08
     - 27.33
     - 0.883, 0.917
     - 34.7
     - not run
     - not run
     - 224.7
     - 24.98
     - 1.455
   * - tt
     - 32.03
     - 0.864, 0.887
     - 32.6
     - 22.6
     - 41.5
     - 161.6
     - 30.37
     - 1.772
   * - ff_125_1v32
     - 39.35
     - 0.797, 0.810
     - 25.6
     - not run
     - not run
     - 95.0
     - 38.41
     - 2.260
   * - ss_125_1v08
     - 47.56
     - 0.782, 0.823
     - 11.3
     - not run
     - not run
     - not run
     - -
     - 2.442
   * - ff_125_1v32_wcs
     - 41.46
     - 0.791, 0.808
     - 32.9
     - not run
     - not run
     - not run
     - -
     - 2.448

The corner bias keeps all six corners within +11.3 to +34.7 MHz/V, inside both the 100
MHz/V limit and the 80 MHz/V target, and the core draws 1.35 to 2.45 mA against the 5 mA
limit. The tail leaves triode (TAIL at 0.163 to 0.358 V), and the amplitude moves by 0.22
to 0.67 V per volt of VDD instead of 0.93. At the three 125 C corners the amplitude is
0.78 to 0.80 V, below the 0.85 V aimed at, because the sizing code's Rp leaves out part of
the extraction's loss.

The amplitude loop makes the pushing worse at every corner where it ran, +95 to +225
MHz/V. To hold the amplitude it lowers IREF by 0.9 to 2.3 uA at the upper supply, and that
lowers VBN and raises the common level as well, which the IREF part of -313 to -353 MHz
per volt of amplitude at the corner bias shows. A loop that sets the tail current and
leaves VBN to a level of its own was not tried.

The start-up with the corner bias was run at the highest code at ss_125_1v08 and at both
SS, -40 C corners, with EN rising at 1 ns and the 64 uV impulse of the start-up bench. The
results are given in the following table, with the figures at 50 uA from section 4 of Core
cells of the DCO for comparison. The amplitude is read at the end of the run. At both SS,
-40 C corners the frequency settled only in runs of 100 ns, and the amplitude at 55 to 60
ns was the same to 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - 0.6 V after EN (ns)
     - Amplitude (V)
     - Current (mA)
     - 0.6 V after EN at 50 uA (ns)
   * - ss_125_1v08
     - 47.56
     - 12.94
     - 0.692
     - 2.414
     - 11.72
   * - ss_m40_1v08
     - 27.33
     - 33.05
     - 0.803
     - 1.444
     - 11.53
   * - ss_m40_1v08_bcs
     - 25.54
     - 42.78
     - 0.833
     - 1.325
     - not run

Every run reaches 0.6 V within the 50 ns after EN that the start-up allows, but at
ss_m40_1v08_bcs only by 7 ns, three to four times slower than with 50 uA. A lower tail
current lowers the pairs' gm and so the start-up margin at the highest code, where the
tank's loss is largest. An amplitude loop whose IREF starts at a ceiling of 50 uA or more
starts as the present core does, because until the amplitude reaches its target the loop
stays at its ceiling.

10.4 Mend to build
------------------

The corner bias is the mend to build. The runs support an IREF that puts the
current-limited amplitude at about 0.85 V at coarse 32, fine 4 at every corner, 25.5 uA at
ss_m40_1v08_bcs and 47.6 uA at ss_125_1v08, with the supply left out of it. Most of that
spread is temperature. The IREF asked for at SS rises by 1.74 times from -40 C to 125 C,
and a current proportional to absolute temperature rises by 1.71 times over the same
range. A PTAT reference of 27.3 uA at -40 C gives 46.7 uA at 125 C, 1.9 % below the figure
of ss_125_1v08, and lies 7 % above the figure of ss_m40_1v08_bcs. At 27 C it gives 35.2
uA, 10 % above the TT figure, and at ff_125_1v32 it lies 19 % above, which would raise the
amplitude at both to about 0.95 V if it scales with IREF. Whether those corners then stay
current-limited at their lower supply was not run.

The slow start-up at SS, -40 C makes the corner bias alone too tight there. The mend to
build is therefore the corner bias with a start-up boost: IREF at 50 uA or more from EN
until the amplitude first reaches its level, and then the PTAT figure. The cells needed
are a PTAT reference current in place of the ideal 50 uA source of the benches, with its
resistor's process spread trimmed or bounded, a switch or comparator that ends the boost
(a peak detector used once, not as a loop), and a bench that runs the pushing and the
start-up of every corner on them. Holding the off units' BN at a level that does not
follow VDD lowers every figure by about 10 MHz/V. It needs a regulated supply for the
inverted outputs of the bit driver and is kept in reserve. The amplitude loop on IREF is
not built.

10.5 Open points of the probes
------------------------------

The start-up with the corner bias was run only at the highest code of the three SS
corners, and the boost was not run. The corner bias was taken from the sizing code's Rp,
which at the 125 C corners leaves the extracted amplitude 6 to 8 % low. The probes hold an
ideal IREF, so the reference's own supply sensitivity is not in these figures.

At TT the schematic units give -43.0 MHz/V, -36.8 MHz/V scaled to the extracted frequency
as f cubed, against -25.2 MHz/V extracted, so at TT the units' wiring takes about 12 MHz/V
off the pushing where at ss_m40_1v08_bcs it adds little. That difference was not pursued.

11 Reference current and start-up boost
=======================================

The mend of section 10.4 is built. IREF now comes from the cell ``ptat_ref`` (Core cells
of the DCO, section 1.3), a beta multiplier in weak inversion whose branch current is about
n kT / q ln 16 over an rppd of 0.5 / 30 um, mirrored six times onto IREF. Its start-up
boost adds current into IREF for some tens of ns after EN rises. The replica resistor of
``tail_mirror`` is now an rhigh of 1 / 4.8 um. The sizing code solves the DC point of
every corner with the schematic of ``ptat_ref`` in place of the ideal source, so every
figure of ``make sizing`` now follows the reference.

11.1 Reference current
----------------------

The reference into the extracted ``tail_mirror``, with TAIL held at 0.25 V, gives the
figures in the following table. They were printed by ``make reference`` (``python3 -m
chukar.measure.reference --out build/reference --workers 1``) at commit 016c1b3. The
sensitivity is the change of IREF over 60 mV of VDD from the corner's lower pushing supply,
per volt, and the VDD current is that of the reference and the replica together.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - IREF (uA)
     - IREF per volt of VDD (%/V)
     - Tail (mA)
     - VDD current (uA)
   * - tt
     - 1.17
     - 37.73
     - 10.8
     - 1.984
     - 133.8
   * - ss_m40_1v08
     - 1.08
     - 25.99
     - 16.6
     - 1.427
     - 87.4
   * - ff_125_1v32
     - 1.26
     - 60.69
     - 9.6
     - 3.026
     - 221.4
   * - ss_125_1v08
     - 1.08
     - 43.86
     - 16.3
     - 2.192
     - 146.7
   * - ss_m40_1v08_bcs
     - 1.08
     - 32.99
     - 15.7
     - 1.778
     - 107.4
   * - ff_125_1v32_wcs
     - 1.26
     - 47.56
     - 10.4
     - 2.438
     - 181.6

IREF rises 1.69 times from ss_m40_1v08 to ss_125_1v08, close to the 1.74 that section 10.4
asks for, and lies within 2 % of the corner bias at ss_m40_1v08 (27.3 uA) and 8 % below
it at ss_125_1v08 (47.6 uA). The rppd's process corner moves IREF by about 10 % either
way, and the corner table pairs the low resistance with FF and the high one with SS. At
125 C IREF therefore runs from 43.9 uA at ss_125_1v08 to 61.0 uA at ff_125_1v32, 1.28
times of that from the resistor alone, where the corner bias asked for 39.4 uA at
ff_125_1v32. That spread sets the two ends of the design: the highest code at
ss_125_1v08 must still reach 0.6 V, and ff_125_1v32 must stay below the pushing limit.

The currents after EN are given in the following table, from the same run. The boost and
the start-up devices lift IREF above its final value at first, and IREF is within 2 % of
its final value 16 to 54 ns after EN.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 ns (uA)
     - 10 ns (uA)
     - 20 ns (uA)
     - 30 ns (uA)
     - 45 ns (uA)
     - Final (uA)
     - Within 2 % (ns)
   * - tt
     - 69.0
     - 68.7
     - 49.6
     - 41.7
     - 37.8
     - 37.9
     - 38.3
   * - ss_m40_1v08
     - 36.2
     - 54.7
     - 35.0
     - 29.5
     - 26.0
     - 26.0
     - 40.3
   * - ff_125_1v32
     - 114.4
     - 86.8
     - 67.3
     - 62.0
     - 60.9
     - 61.0
     - 29.0
   * - ss_125_1v08
     - 26.8
     - 52.6
     - 43.5
     - 43.2
     - 43.4
     - 43.9
     - 15.9
   * - ss_m40_1v08_bcs
     - 29.4
     - 44.8
     - 31.5
     - 31.6
     - 32.7
     - 33.0
     - 36.6
   * - ff_125_1v32_wcs
     - 111.6
     - 94.8
     - 71.7
     - 60.1
     - 51.0
     - 47.9
     - 54.4

11.2 DC point on the reference
------------------------------

The DC point of the core on the reference is given in the following table, from ``make
sizing`` at commit 016c1b3. The margins are drain voltage above the model's saturation
voltage at the DC point with the tank shorted.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (uA)
     - Core current (mA)
     - VBN (V)
     - Tail margin (mV)
     - NMOS pair margin (mV)
   * - tt
     - 37.85
     - 2.152
     - 0.876
     - 92.1
     - 209.5
   * - ss_m40_1v08
     - 25.99
     - 1.449
     - 0.867
     - 69.0
     - 113.7
   * - ff_125_1v32
     - 61.04
     - 3.460
     - 0.875
     - 86.0
     - 305.0
   * - ss_125_1v08
     - 43.86
     - 2.372
     - 0.910
     - 54.0
     - 34.9
   * - ss_m40_1v08_bcs
     - 32.99
     - 1.719
     - 0.831
     - 17.8
     - 140.0
   * - ff_125_1v32_wcs
     - 47.86
     - 2.958
     - 0.958
     - 186.3
     - 240.1

With the former rppd of 0.5 / 9.5 um the replica put VBN below its saturated window at
both SS, -40 C corners (tail margins of -24.1 and -25.2 mV), because the resistor's drop
falls with IREF. An rppd of 0.5 / 13.5 um lifted every margin above 15 mV but raised VBN
at ff_125_1v32 from 0.888 to 1.031 V. These two resistors were solved by ``core.dc_point``
with ``ptat_ref`` in place, in probes run outside the make targets at commit eae8cdc. The
rhigh loses about a third of its resistance
from -40 C to 125 C, so it gives the cold corners the drop of the longer rppd and the hot
corners that of the shorter one. Its process spread of 25 % either way narrows the least
margin to 17.8 mV at ss_m40_1v08_bcs.

The current-limited amplitude of section 5.1, from the same run, is 0.693 V at the
highest code at ss_m40_1v08 and 0.666 V at ss_125_1v08, and the check of ``make sizing``
holds both above 0.6 V. The start-up margin at the highest code is 1.96 at ss_125_1v08
and 3.06 to 4.16 at the other corners, and the fixed MIM is 175.48 fF.

11.3 Pushing on the extracted cells
-----------------------------------

``python3 -m chukar.measure.pushing_cells --out build/pushing_cells --workers 4`` (the
command of ``make pushing-cells``) ran at commit 016c1b3 on the netlists of ``signoff
extract`` at that commit, with ``ptat_ref`` on IREF, EN held high from the operating
point, runs of 120 ns and the window of 112 to 120 ns read against 104 to 112 ns. The
results are given in the following table, with the mean VDD current of each run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Amplitude (V)
     - Frequencies (GHz)
     - Residual (MHz)
     - Current (mA)
     - Pushing (MHz/V)
   * - tt
     - 1.17, 1.23
     - 0.922, 0.953
     - 4.997015, 4.997758
     - 0.001, 0.000
     - 2.157, 2.216
     - 12.4
   * - ss_m40_1v08
     - 1.08, 1.14
     - 0.860, 0.897
     - 4.920505, 4.922178
     - 0.021, 0.024
     - 1.481, 1.531
     - 27.9
   * - ff_125_1v32
     - 1.26, 1.32
     - 0.973, 1.004
     - 5.043249, 5.040512
     - 0.002, 0.001
     - 3.396, 3.486
     - -45.6
   * - ss_125_1v08
     - 1.08, 1.14
     - 0.744, 0.787
     - 4.893619, 4.892808
     - 0.001, 0.002
     - 2.345, 2.432
     - -13.5
   * - ss_m40_1v08_bcs
     - 1.08, 1.14
     - 0.975, 1.015
     - 5.152907, 5.151555
     - 0.001, 0.030
     - 1.713, 1.786
     - -22.5
   * - ff_125_1v32_wcs
     - 1.26, 1.32
     - 0.838, 0.866
     - 4.831308, 4.830710
     - 0.001, 0.000
     - 2.927, 2.989
     - -10.0

Every window settled, and every corner of the table lies within 45.6 MHz/V, inside both
the 100 MHz/V of the pushing row and the 80 MHz/V aimed at. The two SS, -40 C corners,
which read -141.6 and -160.3 MHz/V with the ideal 50 uA, now read +27.9 and -22.5 MHz/V,
and the amplitude moves by 0.62 and 0.67 V per volt of VDD instead of 0.92 and 0.93. The
largest figure is at ff_125_1v32, where IREF is highest (section 11.1) and the amplitude
moves by 0.52 V per volt. At ss_m40_1v08 a run of 65 ns, and in the schematic runs also
one of 90 ns, left the window unsettled, because the replica's loop settles more slowly at
26 uA, so both kinds of pushing run now last 120 ns. Row 74 of the design review gives the
margin that the resistor corner leaves at ff_125_1v32.

The same bench on the drawn banks, ``make pushing-banks`` at commit 02e3dd2 (the
extracted ``coarse_bank``, ``fine_bank`` and ``tank_cap`` with their bit drivers in place
of single units and the ideal fixed capacitor, eight workers, 24.6 minutes of wall time
and 142 core-minutes on a quiet machine), gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Amplitude (V)
     - Frequencies (GHz)
     - Residual (MHz)
     - Current (mA)
     - Pushing (MHz/V)
   * - tt
     - 1.17, 1.23
     - 0.930, 0.960
     - 5.040485, 5.041162
     - 0.003, 0.003
     - 2.151, 2.214
     - 11.3
   * - ss_m40_1v08
     - 1.08, 1.14
     - 0.868, 0.906
     - 4.983928, 4.985421
     - 0.015, 0.012
     - 1.480, 1.530
     - 24.9
   * - ff_125_1v32
     - 1.26, 1.32
     - 0.977, 1.009
     - 5.065555, 5.062624
     - 0.002, 0.002
     - 3.397, 3.474
     - -48.8
   * - ss_125_1v08
     - 1.08, 1.14
     - 0.755, 0.798
     - 4.957385, 4.956193
     - 0.001, 0.002
     - 2.336, 2.427
     - -19.9
   * - ss_m40_1v08_bcs
     - 1.08, 1.14
     - 0.980, 1.020
     - 5.176720, 5.175185
     - 0.003, 0.023
     - 1.711, 1.779
     - -25.6
   * - ff_125_1v32_wcs
     - 1.26, 1.32
     - 0.848, 0.875
     - 4.891470, 4.890728
     - 0.003, 0.001
     - 2.920, 2.985
     - -12.4

Every window settled, and every corner of the table lies within 48.8 MHz/V, so the drawn
banks and the resized fixed capacitor keep the pushing inside 80 MHz/V. At the crossing
FF, -40 C, the pushing on the built cells fails the limit between 1.26 and 1.32 V, because
the start-up of ``ptat_ref`` stays on there (Core cells of the DCO, section 1.3). Row 92
of the design review names the probe, run outside the make targets, that showed it. The
frequencies lie 22 to 64 MHz above those of the table above. That run at 016c1b3 held the
single units and the former ideal fixed capacitor of 175.48 fF, before the budget took the
arrays' own capacitance and ``tank_cap``'s wiring, so the two tables differ in more than
the banks' drawing.

11.4 Start-up on the extracted cells
------------------------------------

``python3 -m chukar.measure.core_cells --out build/core_cells --skip-cells --workers 4``
ran the start-up runs of Core cells of the DCO, section 4, at commit 016c1b3 with
``ptat_ref`` on IREF, EN rising at 1 ns and runs of 161 ns. The amplitude and current that
the start-up and current rows read, 45 to 50 ns after EN, and the settled window of 156
to 161 ns are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - 0.6 V after EN (ns)
     - Amplitude, 45 to 50 ns (V)
     - Current, 45 to 50 ns (mA)
     - Amplitude, settled (V)
     - Frequency, settled (GHz)
     - Residual (MHz)
   * - ss_m40_1v08, lowest code
     - 12.88
     - 0.954
     - 1.443
     - 0.955
     - 5.4731
     - 0.037
   * - ss_m40_1v08, lowest code, rfmode=1
     - 12.82
     - 0.954
     - 1.448
     - 0.956
     - 5.5298
     - 0.021
   * - ss_m40_1v08, highest code
     - 14.52
     - 0.781
     - 1.518
     - 0.782
     - 4.5113
     - 0.016
   * - ss_m40_1v08, highest code, rfmode=1
     - 14.54
     - 0.780
     - 1.517
     - 0.782
     - 4.5083
     - 0.011
   * - ss_125_1v08, lowest code
     - 16.91
     - 0.855
     - 2.252
     - 0.853
     - 5.4500
     - 0.001
   * - ss_125_1v08, lowest code, rfmode=1
     - 16.81
     - 0.857
     - 2.250
     - 0.855
     - 5.5060
     - 0.000
   * - ss_125_1v08, highest code
     - 27.19
     - 0.650
     - 2.349
     - 0.651
     - 4.4825
     - 0.002
   * - ss_125_1v08, highest code, rfmode=1
     - 27.30
     - 0.650
     - 2.350
     - 0.651
     - 4.4823
     - 0.000

Every run reaches 0.6 V within 27.3 ns of EN, in both model kinds, and every run is at or
above 0.650 V 45 to 50 ns after EN with at most 2.35 mA. The highest code at ss_125_1v08
is the tightest, 8 % above the 0.6 V floor, and it is the end of the spread of row 74 of
the design review. The boost shortens the start-up at SS, -40 C from 33.05 ns at a fixed
27.3 uA (section 10.3) to 14.5 ns. With the boost's gate capacitor at 10 / 3 um, in the
81 ns runs of the same command at commit 2421c0f, the runs reached 0.6 V at 10.6 to
21.0 ns, but no window of 76 to 81 ns had settled, with residuals of 1.2 to 15.4 MHz,
because IREF was still falling. The gate capacitor was halved and the runs lengthened to
161 ns.

11.5 Attempts and open points
-----------------------------

Four designs were tried on the extracted cells before the present one. The first three
were probes that put a schematic reference of the same topology into the deck of
``make pushing-cells`` and ran outside the make targets, and their figures cannot be
printed again by a target.

1. A beta multiplier without cascodes, about 26 to 66 uA over the corners, gave -95.3
   MHz/V at ff_125_1v32 and left ss_m40_1v08 unsettled within 65 ns. Its current moved by
   24 to 29 % per volt of VDD at SS, -40 C (row 70 of the design review).
2. With cascodes, 0.5 um NMOS and 2 / 1 um PMOS, every corner lay within 48.4 MHz/V
   (ss_m40_1v08 settled only in a run of 110 ns, at +15.2 MHz/V), but the DC point
   left the tail in triode at both SS, -40 C corners, and without a boost the core did
   not start within 81 ns at ss_m40_1v08 (rows 71 and 73).
3. With the boost and an rppd of 0.5 / 13.5 um in the replica the pushing at ff_125_1v32
   fell to -119.4 MHz/V (row 73).
4. The present design, with the replica's rhigh, gives the figures of sections 11.3 and
   11.4.

The figures of sections 1 to 9 stand for the former 50 uA design and were not printed
again. ``make sizing`` and ``make core-runs`` now follow ``ptat_ref``, and the CI run of
the commit that carries this section prints their present figures. The Monte Carlo of the
reference's mismatch was not run, nor the start-up at ss_m40_1v08_bcs and the FF corners
on the extracted cells. At FF, -40 C, 1.32 V the start-up of the reference stays on, and
the supply pushing on the built cells fails its limit (row 92 of the design review). The
other corner crossings were not run.
