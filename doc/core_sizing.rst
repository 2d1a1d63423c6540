======================================
Core sizing of the DCO at its DC point
======================================

The core is a complementary cross-coupled pair on the kit's ``inductor2``. The PMOS pair
is cross-coupled directly across OUTP and OUTN. The NMOS pair is cross-coupled through two
``cap_cmim`` capacitors, with its gates biased through ``rppd`` resistors from VBN, so the
DC stack is Vsg,p + Vds,n + Vds,tail. An NMOS tail mirror fed by IREF sets the current,
and EN low pulls the mirror gate line to VSS through an NMOS switch driven by a small
inverter. The netlist is written by ``chukar/primitives/core.py`` and the sizes are fixed
in ``chukar/sizing/core.py``. In this issue VBN comes from a bench source, and the
mirror's VBN replica is designed with the mirror cell.

Every figure of sections 1 to 5 and 7 was printed by ``make sizing`` and every figure of
section 6 by ``make core-runs``, both run on 2026-12-23 at commit d80e5c0. Corners are
those of ``signoff/dco.limits.toml``.

1 Core
======

The sizes are listed in the following table. The pairs carry the kit's RF models
(``rfmode=1``), and the tail, the reference and the enable devices the quasi-static ones.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Nodes
   * - PMOS pair, MP1 and MP2
     - 150 / 0.13 um, 30 fingers each
     - OUTP, OUTN cross-coupled, source VDD
   * - NMOS pair, MN1 and MN2
     - 50 / 0.13 um, 10 fingers each
     - drains OUTP, OUTN, gates GP, GN, source TAIL
   * - Coupling MIM, CCP and CCN
     - 14 x 14 um, 0.296 pF
     - top plate on OUTN (OUTP), bottom plate on GP (GN)
   * - Gate bias rppd, RBP and RBN
     - 0.5 / 10 um, 5.2 kohm body
     - GP (GN) to VBN
   * - Reference MREF
     - 6 / 0.2 um
     - diode on IREF
   * - Tail MTAIL
     - 70 units of 6 / 0.2 um, 70 fingers
     - TAIL, gate IREF
   * - Enable MENP, MENN, MOFF
     - 1 / 0.13, 0.5 / 0.13, 0.5 / 0.13 um
     - inverter EN to ENB, and IREF to VSS while EN is low

The port list is that of the architecture (OUTP, OUTN, VDD, VSS, EN, IREF) with VBN added
as a port until the replica exists.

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
     - 140.5
   * - 1.1
     - 14
     - 13.16
     - 97.3
   * - 1.2
     - 16
     - 14.63
     - 60.5
   * - 1.3
     - 17
     - 15.42
     - 28.8

L stays at 1.1 nH. The core, whose pairs are not drawn yet, is the largest item of the
budget, and the 97 fF of fixed MIM is the reserve that takes up its wiring once it is
extracted. 1.2 nH would raise Q by 11 % but leave only 60 fF, and would change the unit
steps and so the two unit cells already signed off.

3 DC point
==========

The sizing code sweeps VBN at each corner and takes the value at which the smaller of the
two saturation margins (drain voltage less the model's saturation voltage) of the tail and
the NMOS pair is largest. It fails when either margin is negative at SS, -40 C, 1.08 V or
FF, 125 C, 1.32 V. The VBN that the replica must make at each corner is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBN (V)
     - Saturated VBN range (V)
     - Core current (mA)
     - Tail margin (mV)
     - NMOS pair margin (mV)
   * - tt
     - 0.950
     - 0.775 to 1.090
     - 3.03
     - 133
     - 129
   * - ss_m40_1v08
     - 0.905
     - 0.830 to 0.965
     - 2.55
     - 56
     - 59
   * - ff_125_1v32
     - 0.985
     - 0.720 to 1.210
     - 3.65
     - 203
     - 206
   * - ss_125_1v08
     - 0.895
     - 0.840 to 0.940
     - 2.82
     - 39
     - 41

The tightest corner is SS, 125 C, 1.08 V, where VBN must lie within 100 mV. The MIM
crossings share the DC point of their MOS corner.

4 Capacitance budget
====================

The budget lists every load of the tank at the lowest code at TT, and the fixed MIM is
what remains of the capacitance that tunes the inductor to 5.55 GHz. The core's
capacitance is the imaginary part of its differential admittance from an AC solve at the
DC point. The banks take the unit figures of the sizing code plus the wiring that
extraction added to each unit (1.48 fF coarse, 0.80 fF fine, from ``make characterise``
at commit 06bbf9d). The items are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Differential C (fF)
   * - Core, AC solve at the DC point
     - 321.4
   * - Core wiring, estimate of 10 fF per node
     - 5.0
   * - Routes, 50 x 10 um of TopMetal1 per node over a Metal3 shield, estimate
     - 5.4
   * - Loads, 20 fF per node
     - 10.0
   * - 63 coarse units off
     - 253.9
   * - 8 fine units off
     - 15.5
   * - Inductor, in its model
     - 13.1
   * - Fixed MIM, remainder
     - 97.3

The range is then solved at the corners that bound it, with the core, banks and inductor
at each corner and the fixed MIM moved by the corner's MIM factor. The results are given
in the following table. ``tests/test_sizing_budget.py`` holds each of these bounds.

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
     - 5.474
     - 5.3 min
   * - f_bottom
     - ss_m40_1v08_bcs
     - 4.744
     - 4.9 max

5 Loss budget and start-up margin
=================================

The loss budget at TT is given in the following table, as conductances across the tank at
resonance. The core's net figure is the real part of its admittance, which includes its
own output conductance of 1.02 mS.

.. list-table::
   :header-rows: 1

   * - Item
     - Lowest code (mS)
     - Highest code (mS)
   * - Inductor
     - 1.770
     - 2.534
   * - Routes, 0.18 ohm in series at 27 C
     - 0.004
     - 0.009
   * - Coarse bank, quasi-static (NQS)
     - 0.078 (0.534)
     - 0.354, on
   * - Fine bank, quasi-static (NQS)
     - 0.006 (0.037)
     - 0.014, on
   * - Core, net
     - -10.25
     - -10.67

The start-up margin is (gmn + gmp) Rp / 2 with the effective gm of the AC solve, that is
the core's negative conductance times the tank's parallel resistance. It is given for
each corner in the following table. The NQS column takes the off-state loss of the banks
with the kit's RF models. The sizing code fails when the margin at the highest code is
below 1.5 at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rp, highest code (ohm)
     - Margin, highest code
     - Margin, lowest code
     - Margin, lowest code, NQS banks
   * - tt
     - 343
     - 3.66
     - 5.52
     - 4.37
   * - ss_m40_1v08
     - 395
     - 4.17
     - 6.90
     - 5.06
   * - ff_125_1v32
     - 278
     - 2.91
     - 4.18
     - 3.57
   * - ss_125_1v08
     - 236
     - 2.05
     - 3.41
     - 2.96
   * - ss_m40_1v08_bcs
     - 463
     - 4.77
     - 7.07
     - 5.31
   * - ff_125_1v32_wcs
     - 241
     - 2.59
     - 4.09
     - 3.44

6 Schematic runs
================

``benches/core_tank.sp`` simulates the core netlist on the project's inductor model, with
the route R and L as model parameters and 20 fF on each node. The banks and the fixed
capacitor are ideal stand-ins and nothing else is. Each bank is a capacitor in series
with a resistor from each node to VSS, so that it draws no DC current, holding the
differential capacitance and loss of the unit figures at that corner, code and supply.
The fixed capacitor is one capacitor from OUTP to OUTN. VBN is a source at the value of
section 3. Every run uses one thread and a 2 ps maximum step.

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
     - 1.029
     - 8.0
     - 5.606
     - 2.91
   * - tt
     - highest
     - 0.949
     - 9.8
     - 4.643
     - 2.99
   * - ss_m40_1v08
     - lowest
     - 1.034
     - 8.9
     - 5.603
     - 2.34
   * - ss_m40_1v08
     - highest
     - 0.951
     - 11.0
     - 4.553
     - 2.46
   * - ss_125_1v08
     - lowest
     - 0.872
     - 8.0
     - 5.631
     - 2.69
   * - ss_125_1v08
     - highest
     - 0.702
     - 12.6
     - 4.556
     - 2.81
   * - ff_125_1v32
     - lowest
     - 0.972
     - 6.1
     - 5.601
     - 3.59
   * - ff_125_1v32
     - highest
     - 0.884
     - 7.9
     - 4.732
     - 3.64
   * - ss_m40_1v08, NQS banks
     - lowest
     - 0.966
     - 9.7
     - 5.630
     - 2.44
   * - ss_125_1v08, NQS banks
     - lowest
     - 0.826
     - 8.6
     - 5.642
     - 2.73

Every start-up run reaches 0.6 V within 50 ns of EN, the lowest amplitude being 0.702 V
at the highest code at SS, 125 C, 1.08 V. The core current stays below 5 mA, the largest
being 3.64 mA at FF, 125 C, 1.32 V.

The pushing runs hold EN high, start the oscillation with a 30 mA impulse of 10 ps, and
measure from the settling time of the sizing code (five times the slower of the gate bias
and mirror time constants, 7.7 ns at TT, rounded up to 8 ns) to 13 ns. Code is coarse 32,
fine 4. The runs cover every corner of ``signoff/dco.limits.toml``, the two MIM crossings
included, although the pushing row names only the first four. The results are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supplies (V)
     - Frequencies (GHz)
     - Pushing (MHz/V)
   * - tt
     - 1.17, 1.23
     - 5.04921, 5.04856
     - -10.7
   * - ss_m40_1v08
     - 1.08, 1.14
     - 4.98751, 4.98655
     - -16.1
   * - ff_125_1v32
     - 1.26, 1.32
     - 5.10697, 5.10409
     - -48.1
   * - ss_125_1v08
     - 1.08, 1.14
     - 5.00331, 5.00560
     - 38.2
   * - ss_m40_1v08_bcs
     - 1.08, 1.14
     - 5.21384, 5.21083
     - -50.1
   * - ff_125_1v32_wcs
     - 1.26, 1.32
     - 4.89133, 4.89030
     - -17.2

Every pushing figure lies below 100 MHz/V in magnitude. The off banks alone contribute
10.7 to 12.4 MHz/V at this code at every corner, from the change of their off capacitance
with VDD in the unit figures (the report's "banks alone" figure, -f dC / 2C). In every
window the zero-crossing and FFT frequencies agree within 0.05 MHz, at the 10 kHz that the
report prints. ``make core-runs`` fails when any of these figures misses the limits of
``signoff/dco.limits.toml``, and ``make test`` runs it.

The frequencies at TT lie 1.0 % (lowest code) and 1.1 % (highest code, 4.593 GHz in the
budget) above the budget, because the large-signal capacitance of the core is smaller than
its small-signal value at the DC point. ``tests/test_measure_core_tank.py`` holds one TT
run of the bench within 2 % of the budget's resonance at coarse 32, fine 4.

7 Leeson figure
===============

``chukar/sizing/leeson.py`` evaluates the expression of the thesis "DiCAD Design
Methodology" (Section 4.4) on the sized tank at coarse 32, fine 4 and TT: 4.996 GHz, a
loaded Q of 11.69 and 1.72 mW in the tank, with F = 2, give -123.6 dBc/Hz at 1 MHz. The
tank power takes the current-limited amplitude (4 / pi) I Rp, which exceeds the supply,
so it is held at VDD (1.2 V). With the 0.972 V of the TT pushing run at 1.17 V, the power
would be 1.13 mW and the figure -121.7 dBc/Hz. It holds no flicker noise.

8 Design iterations
===================

The first sizing had 20 x 20 um coupling MIMs, 20.8 kohm gate resistors and a tail of 60
units of 10 / 0.3 um. Its gate bias time constant was 12.5 ns, and the frequency still
moved by up to 10 MHz inside a 5 to 13 ns window, so that over five small changes of size
pushing read between 31 and 111 MHz/V at the four corners. The gate resistors were cut to
5.2 kohm and the MIMs to 14 um (1.5 ns), the tail was made shorter (0.2 um, a mirror time
constant of 0.48 ns) and raised to 70 units for the amplitude at SS, 125 C, and the
pushing window now starts after the sizing code's settling time. These runs used the same
bench through ``chukar.measure.core_tank`` with the sizes changed in the working tree
before commit 4ecd652, and they are not reproducible from a commit.

An earlier form of the bank stand-in put its loss resistor from each node straight to VSS.
It drew about 1 mA of DC current from the tank nodes at the NQS loss and moved the DC
point, which is why the stand-in is now a series RC (``tests/test_measure_core_tank.py``
checks its admittance at 5 GHz).

9 Open points
=============

The core's capacitance will grow when the pairs are drawn, and the 10 fF per node of
wiring is an estimate until they are extracted. The fixed MIM of 97 fF is the reserve for
it. The amplitude at the highest code at SS, 125 C, 1.08 V is 0.10 V above the limit, and
the extracted banks, whose off-state Q is higher, and the route loss will move it. The
on-state loss of the banks with the NQS models was not solved, because the unit figures
hold the off state only. The inductor model leaves out current crowding across the width,
so its Q of 13.2 is likely high, and its oxide capacitance counts area and fringe of each
wire in full, which for a 200 um wire beside another is 39 % above Magic's figure
(``tests/test_inductor_model.py``, the sidewall test). VBN is a bench source here, and the
replica must hold it inside the saturated range of section 3 at every corner.
