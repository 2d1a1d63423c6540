===================================
Switched-capacitor units of the DCO
===================================

1 Design
========

The cells ``sc_unit`` (coarse bank) and ``sc_fine`` (fine bank) hold two ``cap_cmim``
capacitors, one from each tank node, joined through an ``sg13_lv_nmos`` switch whose gate
is the bit B. Each switch terminal (TP, TN) has an NMOS pull-down and a PMOS pull-up, both
gated by B. With B high the switch is on and the terminals sit at VSS. With B low the
switch is off and the pull-ups hold the terminals at VDD, so every junction stays reverse
biased and no inverted bit is needed.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - P, N
     - TopMetal1
     - tank nodes, on the MIM top plates, in stripes over the full cell height
   * - B
     - Metal3
     - bit, high adds capacitance, in a bus across the full cell width
   * - VDD
     - Metal1
     - supply rail at the top edge, over the pull-up well taps
   * - VSS
     - Metal1
     - ground rail at the bottom edge, over the substrate tap

The layout is mirror-symmetric about the switch gate. The MIMs sit over their own Metal5
bottom plates, which reach down through via stacks to the switch and the two bias devices
on each side. The switch lies with its drain on the P side, the pull-downs stand with
their sources on the ground rail, and the pull-ups with their sources towards the VDD
rail, so that the drawn terminals are those of the netlist.
On every MIM of 2.1 um or less that was tried in sign-off, the kit's PCell draws a top
plate narrower than the least TopMetal1 width of 1.64 um (rule TM1.a), so each port stripe
is drawn at least 1.64 um wide across its MIM.

The sizes are set by ``chukar/sizing/unit.py`` on every build. They are listed in the
following table as ``make sizing`` printed them at commit 06bbf9d, with the cell sizes of
the LEF views built there. The steps are those of the tuning window at 1.1 nH (5.096 fF
coarse and 1.274 fF fine), and the switch width holds the on-state Q near 40.

.. list-table::
   :header-rows: 1

   * - Cell
     - MIM
     - Switch W / L
     - Pull-down W / L
     - Pull-up W / L
     - Size
   * - sc_unit
     - 3.14 x 3.14 um
     - 5.82 / 0.13 um
     - 0.15 / 1 um
     - 0.15 / 3 um
     - 10.88 x 11.59 um
   * - sc_fine
     - 1.74 x 1.74 um
     - 1.95 / 0.13 um
     - 0.15 / 1 um
     - 0.15 / 3 um
     - 9.50 x 7.77 um

Both cells passed drc, lvs, pex and lef in ``signoff run signoff/dco.toml``, run by
``.ci/run`` on a clean clone at commit 06bbf9d.

2 Figures after extraction
==========================

The units were measured on the netlists that ``signoff extract signoff/dco.toml sc_unit
sc_fine`` writes, with ``benches/sc_unit.sp`` run by ``make characterise``. The run that
gave the figures below was made on 2026-12-23 at commit 06bbf9d. The tank nodes are held at
0.6 V and driven differentially at 5 GHz, so capacitances and Qs are differential from P
to N. The rise is the time from the falling bit to TP at 63 % of VDD, and the fall the time
from the rising bit to TP at 37 % of VDD. Each row is compared with the sizing code's
figure at the same corner, which comes from the schematic devices and an estimate of the
terminal wiring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Source
     - On (fF)
     - Off (fF)
     - Step (fF)
     - Q on
     - Q off
     - Rise (ns)
     - Fall (ns)
   * - sc_unit
     - tt
     - extracted
     - 9.083
     - 4.030
     - 5.053
     - 40.6
     - 132.5
     - 13.27
     - 1.28
   * -
     -
     - sizing
     - 7.643
     - 2.551
     - 5.092
     - 39.4
     - 71.7
     - 9.41
     -
   * - sc_unit
     - ss_m40_1v08
     - extracted
     - 9.814
     - 4.157
     - 5.657
     - 32.4
     - 121.7
     - 15.44
     - 1.60
   * -
     -
     - sizing
     - 8.379
     - 2.655
     - 5.724
     - 31.5
     - 66.8
     - 11.34
     -
   * - sc_unit
     - ff_125_1v32
     - extracted
     - 8.346
     - 3.898
     - 4.449
     - 40.2
     - 160.1
     - 12.53
     - 1.31
   * -
     -
     - sizing
     - 6.906
     - 2.444
     - 4.462
     - 38.9
     - 85.3
     - 8.84
     -
   * - sc_fine
     - tt
     - extracted
     - 3.213
     - 1.932
     - 1.281
     - 42.1
     - 105.5
     - 5.52
     - 0.56
   * -
     -
     - sizing
     - 2.409
     - 1.134
     - 1.274
     - 39.3
     - 50.5
     - 3.73
     -
   * - sc_fine
     - ss_m40_1v08
     - extracted
     - 3.436
     - 1.994
     - 1.443
     - 32.4
     - 94.7
     - 6.39
     - 0.68
   * -
     -
     - sizing
     - 2.634
     - 1.185
     - 1.450
     - 30.3
     - 45.8
     - 4.42
     -
   * - sc_fine
     - ff_125_1v32
     - extracted
     - 2.987
     - 1.866
     - 1.121
     - 42.6
     - 130.5
     - 5.21
     - 0.60
   * -
     -
     - sizing
     - 2.182
     - 1.080
     - 1.102
     - 39.5
     - 61.7
     - 3.57
     -

The step after extraction lies within 1.5 % of the sizing figure at every corner, and the
fine step is 0.254 of the coarse step at TT. The extracted on and off capacitances are
both about 1.4 fF (coarse) and 0.8 fF (fine) above the sizing figures. Most of that is the
coupling of the two TopMetal1 stripes and of each stripe to its own bottom plate, which is
the same in both states, so it adds to the fixed tank capacitance and not to the step. The
off-state Q is higher after extraction because the wiring adds capacitance on each
terminal, and the rise is slower for the same reason. The sizing code gives no fall figure.

The bench itself was run on an ideal stand-in (``tests/cases/sc_ideal.spice``) whose
figures have closed forms: 5.00 fF and Q = 63.7 on, 0.833 fF and Q = 75.4 off, a rise of
12 ns and a fall of 6 ns. ``tests/test_measure_sc_unit.py`` holds each measured figure
within 1 to 3 % of them. The TT deck of ``sc_unit`` that this run wrote took 0.76 s of one core
under ``/usr/bin/time``, and 0.10 s without its transient, so the 120 ns transient took
about 0.62 s, or 5.2 ms per simulated ns.

3 Pull-up length
================

The pull-up is on in the off state, and its inverted channel loads the terminal. A longer
pull-up raises the off-state Q and lowers the step, and it slows the rise. The sweep below
was run by ``python3 -m chukar.sizing.unit`` at commit 06bbf9d, at TT, with the other sizes
of section 1 fixed. The NQS column solves the same off state with the kit's RF models
(``rfmode=1``), which are non-quasi-static.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pull-up L (um)
     - Step (fF)
     - Off (fF)
     - Q off
     - Q off, NQS
     - Time constant (ns)
     - Rise (ns)
   * - sc_unit
     - 1
     - 5.372
     - 2.271
     - 19.3
     - 7.8
     - 1.46
     - 3.07
   * - sc_unit
     - 2
     - 5.231
     - 2.413
     - 43.0
     - 8.9
     - 2.98
     - 6.15
   * - sc_unit
     - 3
     - 5.092
     - 2.551
     - 71.7
     - 10.6
     - 4.57
     - 9.41
   * - sc_unit
     - 5
     - 4.834
     - 2.809
     - 145.0
     - 16.0
     - 8.01
     - 16.44
   * - sc_fine
     - 1
     - 1.460
     - 0.948
     - 10.6
     - 6.4
     - 0.53
     - 1.11
   * - sc_fine
     - 3
     - 1.274
     - 1.134
     - 50.5
     - 9.3
     - 1.81
     - 3.73
   * - sc_fine
     - 5
     - 1.123
     - 1.285
     - 121.9
     - 15.5
     - 3.42
     - 7.02

A first drawing with bias devices of 10 um (pull-up 0.3 um wide) gave only 2.45 fF of step
from a 2.8 um MIM, because the inverted pull-up channel loaded each terminal in the off
state. ``unit_figures`` at TT gives 18.2 fF on each terminal for those sizes and 6.8 fF with
the present bias devices, the MIM and switch being the same. The pull-down is now 1 um long, so that a switch turning on
gets its terminals to 37 % of VDD in about 1.3 ns, and the pull-up 3 um.

4 Open points
=============

The off-state Q with the NQS models is 9 to 11, against 50 to 72 with the quasi-static
models that the netlists and sign-off use (``make sizing`` at commit 06bbf9d). Taking the
5 GHz figures at 5.55 GHz, the 63 coarse and 8 fine units in the off state would add about
0.56 mS to the tank, about a quarter of the 2.2 mS of a 1.1 nH inductor with Q = 12, where
the quasi-static figure is about 0.08 mS. The difference is the distributed channel of the
inverted pull-up. Its conductance at 5 GHz changes little with its length, so a longer
pull-up raises the NQS figure mainly through the capacitance that it adds. It bears on the
start-up margin and on the amplitude at the lowest code, so the capacitance and loss
budget of the core sizing must carry the NQS figure, and the choice of bias device is to
be settled there. The core sizing now carries it in its loss budget, where the start-up
margin at the lowest code stays at 2.96 or more with it, so the 3 um pull-up stays (Core
sizing of the DCO at its DC point, section 5).

The bias rise takes 13 to 16 ns after extraction, so a unit that switches off settles its
terminals over tens of nanoseconds. The frequency moves little during that time, because
the switch opens at once and only the junction capacitance follows the terminal voltage.
The benches measure each code from its own operating point.

5 Bit driver
============

The cell ``bit_driver`` is one CMOS inverter (``sg13_lv_nmos`` and ``sg13_lv_pmos``) from the
bit B to its inverted level BN. The banks place one per bit, and BN feeds the two ``rhigh``
bias resistors of every unit on that bit, so the 32-unit coarse bit loads it with 64
resistors in parallel (R/64). The NMOS stands on the ground rail over a ``ptap1`` and the
PMOS hangs from the supply rail in an NWell tied by an ``ntap1`` under that rail. Their gate
fingers share columns and are joined by a poly bar, whose contact at the left edge is
stacked up to the Metal3 input. The drains meet on a Metal1 bar in the same band, with the
Metal2 output over it.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - B
     - Metal3
     - bit, in a bar across the full cell width
   * - BN
     - Metal2
     - inverted bit, over the drain bar and out to the right edge
   * - VDD
     - Metal1
     - supply rail at the top edge, over the well tap
   * - VSS
     - Metal1
     - ground rail at the bottom edge, over the substrate tap

The sizes are set in ``chukar/sizing/driver.py`` and listed in the following table, with the
cell size of the LEF view built at commit 4ea62ce.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L
     - Fingers
     - Finger width
   * - NMOS
     - 12.6 / 0.13 um
     - 12
     - 1.05 um
   * - PMOS
     - 32.04 / 0.13 um
     - 12
     - 2.67 um
   * - Cell
     - 8.20 x 7.97 um
     -
     -

The bench ``benches/bit_driver.sp`` drives 64 stand-in loads from the schematic inverter.
Each load is the kit's ``rhigh`` of 0.5 x 36 um, whose model puts half of its 3.5 fF body
at each end, with 3 fF at its far end for the switch junction and the bottom plate. A
second set of equal loads is driven by an ideal step with the same 50 ps edge, which gives
the settling of the resistors alone. Each time runs from the 50 % point of the input edge
to the last entry into 1 % of VDD around the final rail. The fall is the edge on which B
rises. The driver's share is the far-end settling with the inverter over that with the
ideal step, less one. It must stay within 10 %, and the sizing aims at 7 %. The output
resistance is the slope at each rail from two forced levels 1 mV apart. ``python3 -m
chukar.sizing.driver --size`` widens each device by its edge's share over 7 % until every
corner meets that aim, and the sizes of the table above meet it on the first round. Besides TT and
SS, -40 C, 1.08 V the bench runs the two slow corners with the lowest ``rhigh`` resistance,
where the driver's share is largest.

The figures below were printed by ``python3 -m chukar.sizing.driver`` at commit 4ea62ce.
Resistances are in ohm and times in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rout high
     - Rout low
     - R/64
     - BN fall
     - BN rise
     - Terminal fall
     - Terminal rise
     - Resistors alone
     - Share fall
     - Share rise
   * - tt
     - 61.9
     - 55.3
     - 1826
     - 0.670
     - 0.730
     - 2.679
     - 2.683
     - 2.563
     - 4.6 %
     - 4.7 %
   * - ss_m40_1v08
     - 77.4
     - 67.1
     - 2655
     - 0.826
     - 0.932
     - 3.876
     - 3.880
     - 3.725
     - 4.0 %
     - 4.2 %
   * - ss_125_1v08
     - 90.0
     - 84.4
     - 1813
     - 0.938
     - 0.966
     - 2.722
     - 2.719
     - 2.545
     - 7.0 %
     - 6.9 %
   * - ss_m40_1v08_bcs
     - 77.4
     - 67.1
     - 1595
     - 0.781
     - 0.844
     - 2.390
     - 2.394
     - 2.238
     - 6.8 %
     - 7.0 %

The output resistance is 2.5 to 5.0 % of R/64. The resistors alone settle in 4.6 time
constants of R times the far-end capacitance, 2.563 ns at TT against 2.557 ns from 116.9
kOhm and 4.75 fF. The same command with ``--extracted build/extracted/bit_driver.spice``,
after ``signoff extract signoff/dco.toml bit_driver`` at commit 4ea62ce, gave every figure
within 1 ps and 0.1 % of the table, because the cell's 10 fF of wiring is small against the
112 fF of resistor bodies at BN. With the coarse MIM of about 15 fF added at each far end
(``--terminal-cap 18e-15``) the terminals settle in 9.7 to 16.0 ns and the share falls to
2.9 to 5.5 %, because the near-end bodies then weigh less.

The cell passed drc, lvs (2 devices and 4 ports match), pex (10.06 fF of wiring), lef and
rebuilt in ``signoff run signoff/dco.toml --only drc,lvs,pex,lef,rebuilt`` at commit
4ea62ce. That run is not a sign-off, because it leaves checks out.

The 3 fF at each far end is an estimate until the units with resistor bias are drawn, and
a larger figure only lowers the share. The BN route of the bank is not in the bench. The
inverter adds 44.6 um of gate to the bit's own load of 32 switch gates.
