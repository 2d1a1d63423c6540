===============================
chukar-tank design review table
===============================

1 Findings of the architecture review
=====================================

The architecture was revised after one review round held on the first plan. Each finding
of that round has a row below with the case that failed, its severity, the fix, and the
test or run that covers it. The failing cases quote the figures of that round's own runs
and probe. Where the part that covers a finding is not built yet, the row names that part
and the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A core with both pairs coupled directly stacks 1.25 to 1.47 V of Vgs at SS, -40 C
       against a 1.08 V supply, and the tail sets nothing.
     - high
     - NMOS pair coupled through MIM capacitors and biased from a replica voltage, so the
       stack is Vsg,p + Vds,n + Vds,tail.
     - ``tests/test_sizing_core.py`` (DC point saturated at SS, -40 C, 1.08 V and FF,
       125 C, 1.32 V; a low VBN fails) and ``make sizing``, which fails on a margin below
       zero. Schematic start-up at both SS, 1.08 V corners in ``make core-runs`` (Core
       sizing of the DCO at its DC point, sections 3 and 6). The drawn pair is pending
       ``open:cell:xpair_n``.
   * - 2
     - A start-up margin of 2.5 needs at least 720 fF of core capacitance, so f_top reaches
       only 5.39 GHz at TT.
     - high
     - Margin target 1.5 with gm from an AC solve at the DC point; every fixed capacitance
       listed; inductor Q of 12 or more.
     - ``tests/test_sizing_budget.py`` (f_top at TT and FF, 125 C, 1.32 V with MIM wcs;
       margin of 1.5 at the highest code) and ``tests/test_inductor_model.py`` (Q of the
       model at 5 GHz). Margins of 2.05 to 4.77 at the highest code (Core sizing of the DCO
       at its DC point, section 5).
   * - 3
     - The listed loads give 360 to 520 fF against 822 fF needed, so f_bottom is missed by
       0.6 to 1.2 GHz.
     - high
     - Fixed MIM capacitor takes the remainder; the window moves every MIM by 10 %; TT
       targets 5.55 and 4.62 GHz.
     - The window part: ``tests/test_sizing_window.py`` (targets, step ratios 1.32 and
       0.76, MIM moved by 10 % both ways). The budget part: ``tests/test_sizing_budget.py``
       (fixed MIM positive, 97.3 fF; f_bottom at SS, 1.08 V with MIM bcs). The drawn
       capacitor is pending ``open:cell:tank_cap``.
   * - 4
     - The directly coupled core pushes by 100 to 418 MHz/V.
     - high
     - The AC-coupled core runs current-limited (58 to 63 MHz/V in the probe).
     - Schematic pushing at every CI corner in ``make core-runs``, which fails above
       100 MHz/V in magnitude: -50.1 to +38.2 MHz/V (Core sizing of the DCO at its DC point,
       section 6). The pushing row of the top cell is pending ``dco:spec:pushing``.
   * - 5
     - MIM corners tied to MOS corners never run the worst case of f_bottom (SS with MIM
       bcs) or of f_top (FF with MIM wcs).
     - high
     - Both crossings are corners of their own; ss_125_1v08 added; inductor model with a
       temperature coefficient.
     - The corner tables of both locked limits files, compared by ``signoff lock`` in every
       CI run. ``tests/test_spice.py`` reads them into the benches' corners. The inductor
       model's resistance moves with TC1RSTM2 (``tests/test_inductor_model.py`` at 125 C),
       and Q falls from 13.2 to 9.7 at 125 C.
   * - 6
     - The CI budget does not close on 2 cores, and ngspice ran two threads per run.
     - high
     - ``num_threads=1`` in every run; transistor-free dummies; short sweep runs; each issue
       records its rate and CI time.
     - Every deck of the project runs through ``chukar/spice.py``, which sets one thread
       (``tests/test_spice.py``). CI time and core-minutes are recorded in each closing
       note.
   * - 7
     - A 63-unit bank with small bias devices settles over about 6 ns, so a 4 ns window
       reads a step of the wrong sign; single-rail bias leaves a terminal floating.
     - high
     - Each switch terminal has an NMOS pull-down and a PMOS pull-up gated by the same bit;
       each code is measured from its own operating point after a settling time from the
       sizing code.
     - Both pulls are in ``sc_unit`` and ``sc_fine`` (LVS in sign-off). The bias time
       constant comes from ``chukar/sizing/unit.py`` and is measured after extraction
       (Switched-capacitor units of the DCO, section 2). The carry test on the bank comes with
       ``coarse_bank`` (pending ``open:cell:coarse_bank``, ``dco:spec:carry_*``).
   * - 8
     - A dead oscillator reads as 11.9 GHz or 6.3 GHz from zero crossings of noise.
     - medium
     - Every window reports amplitude and crossing count, and below 0.1 V or 10 crossings
       no frequency is printed.
     - ``tests/test_measure_frequency.py`` (flat, noise-only and truncated traces reported
       dead; 0.099 V and 9 crossings dead, 0.101 V and 10 alive), used by the schematic
       runs. The benches of the top cell are pending ``dco:spec:f_top`` and the other rows.
   * - 9
     - Pushing at VDD plus and minus 30 mV runs the block at 1.05 V, outside the supply
       range.
     - medium
     - The slope is taken over 60 mV inside 1.08 to 1.32 V.
     - The schematic pushing runs take 1.08 to 1.14 V and 1.26 to 1.32 V
       (``tests/test_measure_core_tank.py``). The bench of the top cell is pending
       ``dco:spec:pushing``.
   * - 10
     - A layout fault in the top cell reaches no spec row through the project's own
       netlist.
     - medium
     - The fault's build re-runs the layout writer and the extraction; where sign-off refuses
       the netlist, the entry points at the check that fails, with a 'tool:' row.
     - Not covered yet. The fault entry comes with the top cell (pending
       ``open:fault:msb_open``).

2 Cases of the second plan review
=================================

A second review read the plan and the specification without simulating. The three cases
below held for the plan. None of the parts that they concern is built yet, so each is
entered here as a rule for that part, and the pending row that holds the part open is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 40 20

   * - No.
     - Case
     - Rule for the part
     - Pending row
   * - 1
     - The tank routes on Metal5 (about 0.09 ohm/sq) add about 1.8 ohm and 50 pH to the
       loop of a 1.1 nH inductor with 2.9 ohm, so the tank Q falls by about a third and
       f_top by about 2 %, while the budget counts the routes only as capacitance.
     - ``diff_route`` carries the tank on TopMetal1 or TopMetal2, short and wide. Its
       series R and L are figures of the sizing code and are written into the top netlist
       that every bench simulates.
     - ``open:cell:diff_route``
   * - 2
     - Bits 3 to 5 rise at seven carries (16 codes with codes 0 and 63), but the carry
       budget holds 8 codes, so the carries with the smallest steps (up to 55-56) are not
       run, and a weak bit 3 passes at 7-8 while it fails at 55-56.
     - The carry bench runs all seven carries and codes 0 and 63, 16 codes in all, and the
       CI budget holds 10 samples x 16 codes x 5 ns, about 17 core-minutes.
     - ``dco:spec:carry_min``, ``dco:spec:carry_max``
   * - 3
     - A jitter record of 200 ns cannot hold noise at a 1 MHz offset, so upconverted
       flicker is missed and the phase-noise figure can read about 9 dB low.
     - The phase-noise bench takes the bias and core flicker at 1 MHz from ``.noise``,
       multiplies it by simulated frequency sensitivities, and adds the resulting phase
       noise to the jitter figure before ``pn_1mhz_dbc`` is printed. The Leeson comparison
       states that it holds no flicker.
     - ``open:stretch:phase_noise``

The sizing code now holds the routes' series resistance (0.18 ohm for two 50 x 10 um
TopMetal1 wires) and an estimate of their loop inductance (35 pH) in its loss budget and
in the schematic runs. The route itself is not drawn yet.

The arithmetic of case 1 was repeated for the sized tank: at 5 GHz, 1.1 nH has a reactance
of 34.6 ohm, so Q = 12 leaves 2.88 ohm, and 1.8 ohm more gives an inductor Q of 7.4, which
is 0.62 of its value. The other two cases were checked against architecture sections 6
and 10 only.

3 Findings of the unit design
=============================

Two findings came from sizing and measuring the switched-capacitor units. Each is listed in
the following table with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - With 10 um bias devices the inverted pull-up loads each terminal in the off state,
       which holds 18.2 fF against 6.8 fF with the present bias devices, so a 2.8 um MIM
       gives 2.45 fF of step instead of 5.1 fF (``unit_figures`` at TT, the point
       whose hand calculation ``tests/test_sizing_unit.py`` holds).
     - high
     - Bias devices 0.15 um wide, pull-down 1 um and pull-up 3 um long; the sizing code
       sets the MIM and switch for the step on every build.
     - ``tests/test_sizing_unit.py`` (``size_unit`` meets the step);
       ``make characterise`` (Switched-capacitor units of the DCO, section 2).
   * - 12
     - With the kit's NQS models the off-state Q of a unit is 9 to 11, against 50 to 72
       quasi-static (``make sizing`` at commit 06bbf9d), so the off banks would take about a quarter of the inductor's
       conductance at the lowest code, where the quasi-static models and sign-off show
       about 4 %.
     - high
     - The loss budget carries the NQS figure. With it the start-up margin at the lowest
       code is 2.96 or more, and the schematic start-up at both SS, 1.08 V corners reaches
       0.826 V or more, so the 3 um pull-up stays.
     - ``python3 -m chukar.sizing.unit`` (Switched-capacitor units of the DCO, sections 3
       and 4); ``make sizing`` and ``make core-runs`` (Core sizing of the DCO at its DC
       point, sections 5 and 6).

4 Findings of the core sizing
=============================

Two findings came from the schematic runs of the core sizing. Each is listed in the
following table with the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A bank stand-in whose loss resistor ran from each tank node to VSS drew about 1 mA of
       DC current at the NQS loss and moved the DC point of the core (Core sizing of the
       DCO at its DC point, section 8).
     - medium
     - The stand-in is a capacitor in series with its resistor.
     - ``tests/test_measure_core_tank.py`` (admittance of the stand-in at 5 GHz).
   * - 14
     - With 20.8 kohm gate resistors on 0.6 pF coupling MIMs (12.5 ns), the frequency moved
       by up to 10 MHz inside a 5 to 13 ns pushing window, so pushing read 31 to 111 MHz/V
       over small changes of size (Core sizing of the DCO at its DC point, section 8).
     - high
     - 5.2 kohm and 14 um MIMs (1.5 ns), and the pushing window starts after five times the
       slower time constant of the sizing code.
     - ``tests/test_measure_core_tank.py`` (window from the settling time; a slow core is
       refused).

5 Findings of the library review
================================

A review of the units tried bad input on the library and 25 single-point mutants of
``chukar/`` (drawn with seed 20261223), of which pytest killed 14. Each case is listed in
the following table with its fix and the test that now fails on it. The probe's patches
are not in the repository, so each surviving mutant was made again from its description
and applied to a copy of commit cc1dad1. Every such copy failed the test named in the row,
except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - ``Kit.length_nm("Mim_a")`` returned 1140000000, the rule's plain 1.14 um read as
       metres.
     - medium
     - ``length_nm`` refuses a value without an SI prefix, and ``rule_nm`` refuses one
       with a prefix.
     - ``tests/test_devices.py`` (plain rule, prefixed value).
   * - 16
     - ``parse_si`` returned nan or inf for nan, inf and "1e400", and ``um_to_nm(inf)``
       raised OverflowError.
     - medium
     - Both refuse a value that is not finite with ValueError.
     - ``tests/test_units.py`` (values that are not finite, garbled lengths).
   * - 17
     - ``si_to_nm("-0.13u")`` gave -130.
     - low
     - ``um_to_nm`` refuses a negative length.
     - ``tests/test_units.py`` (negative length).
   * - 18
     - ``Kit(root, "nokit").device_library()`` returned SG13_dev once another kit had
       loaded it.
     - medium
     - The name and the technology file are checked before the loaded library is handed
       out.
     - ``tests/test_devices.py`` (wrong kit after the library is loaded).
   * - 19
     - ``python3 -m chukar.build --out ""`` wrote into the current folder, and an ``--out``
       that named a file raised FileExistsError.
     - low
     - The argument refuses an empty name, the current folder, a file and a path through
       a file, with a usage error.
     - ``tests/test_build.py``.
   * - 20
     - ``SwitchedCapUnit`` with ``mim=None`` was built; ``MosDevice(..., kit=None)``,
       ``Kit`` with its root as a string and a corner with ``cap = ["typ"]`` raised
       AttributeError or TypeError.
     - low
     - Every primitive checks its kit and the type of each device. A root given as a
       string is taken as a path, and any other root is refused. Passive corners and
       kinds must be strings.
     - ``tests/test_switched_cap.py`` (missing device, missing kit),
       ``tests/test_devices.py`` (root as a string, garbled root, missing kit),
       ``tests/test_spice.py`` (garbled corner).
   * - 21
     - Mutants that pytest missed: the temperature range check of ``Corner`` removed, the
       kind check of ``Tap`` removed, the bench threshold ``vdd / 2`` changed to
       ``vdd / 4``, the arguments ``cell`` and ``netlist`` of ``measure()`` swapped, the
       check that extraction wrote a file removed, and ``pull_up_sweep`` with its arguments
       swapped.
     - medium
     - Tests for each. ``measure()`` and ``pull_up_sweep`` check the types of their
       arguments, and the loop of the unit characterisation is a function of its own.
     - ``tests/test_spice.py`` (temperature just past each end), ``tests/test_devices.py``
       (unknown tap kinds), ``tests/test_measure_sc_unit.py`` (deck thresholds at 1.2 and
       1.08 V, swapped arguments, extraction that writes nothing, rows of
       ``characterise``), ``tests/test_sizing_unit.py`` (sweep at FF, 125 C against
       ``unit_figures``, swapped arguments).
   * - 22
     - A changed gate strap overlap or NWell column offset in ``switched_cap.py`` changed
       the GDS while pytest passed.
     - medium
     - A digest of the merged, flattened geometry of every layer of each built cell is
       committed in ``tests/cases/layout_digest.txt`` (``make digest``), and pytest
       compares a fresh build with it.
     - ``tests/test_library.py`` (committed digest). On copies of cc1dad1, sign-off's DRC
       and LVS passed with the NWell column's lower edge moved by +10, +400 and -50 nm,
       because the pmos PCell's own NWell encloses the device by NW_c. The digest test
       failed on all three. A 20 nm gap between the gate strap and the switch gate failed
       DRC (Gat.b) and the digest test, and LVS did not conclude (Magic ran past its
       time-out in both runs). A strap overlap cut from 10 nm to 0 nm at both ends leaves
       the mask unchanged, so DRC, LVS and the digest all pass on it, which is right.
   * - 23
     - ``chukar/sizing/unit.py`` imported ``chukar/sizing/design.py`` inside its ``main``,
       which imports it back through ``budget`` and ``core``.
     - low
     - The design's window and the unit steps moved to ``chukar/sizing/window.py``.
     - ``tests/test_imports.py`` (no import cycle in ``chukar/``; the same check finds the
       four-module cycle in commit c0db4a2). A second test imports every module with
       ``PDK_ROOT`` unset, so that a kit object built at import time fails.
   * - 24
     - Terminals of placed devices were taken by the order of their Metal1 shapes, which a
       rotation reverses. The switch's source was wired to TP and each pull-up's source to
       its plate, the reverse of the netlist, which LVS accepts for a symmetric device.
     - low
     - ``PlacedDevice.terminal`` names S, D and G from the PCell's pin boxes in its own
       frame. The switch is turned by 180 degrees and the pull-ups stand the other way up,
       so that the drawing follows the netlist.
     - ``tests/test_layout.py`` (terminals under rotation), ``tests/test_switched_cap.py``
       (device orientations).
   * - 25
     - The kit's PCell loader writes each preprocessed module to the shared temporary
       folder under a fixed name and deletes it, so processes that load the library at the
       same time remove each other's files. Five of six runs of the test in the next
       column failed on commit c0db4a2.
     - medium
     - ``Kit.device_library`` gives each load a temporary folder of its own.
     - ``tests/test_devices.py`` (six processes loading at once).

6 Findings of the core cells
============================

Drawing the pairs and the mirror, and bringing the core's VBN from a replica instead of
a bench source, gave the findings in the following table. The schematic runs named here
are ``make core-runs`` and ``make sizing``; the extracted figures are those of ``make
characterise-core`` (``doc/core_cells.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - The pair sizes of 30 and 10 fingers do not split into the four equal pieces of
       an even finger count that a common-centroid row pair (A B B A over B A A B) needs,
       with sources at both ends of every piece.
     - low
     - 24 and 8 fingers of 6.25 um, the same total widths. ``CrossCoupledPair`` refuses
       other splits.
     - ``tests/test_pair.py`` (refusals), ``tests/test_core.py`` (piece nodes).
   * - 27
     - The first replica (a mirror unit's current turned round by a PMOS mirror into a
       diode-connected pair copy over an rppd resistor) made VBN follow VDD by 0.38 V/V
       at SS, -40 C, 1.08 V. The PMOS mirror's output has only VDD - VBN, about 0.17 V,
       and the unit's drain sat at VDD less a PMOS Vsg. The schematic pushing at coarse 32,
       fine 4 was -107 MHz/V at ss_m40_1v08 and -120 MHz/V at ss_m40_1v08_bcs, against
       -54 MHz/V with VBN held by a source. Recorded attempts: PMOS mirror of 16 / 0.5,
       20 / 0.5, 16 / 1, 20 / 1 and 20 / 2 um (0.24 to 0.47 V/V, each depending mostly on
       where VBN sat); a 1 pF capacitor on VBN (-96 MHz/V, so ripple is not the cause); a
       tail of 0.35 and 0.5 um length (no gain); the replica resistor as a triode NMOS
       (0.12 V/V at -40 C but 0.46 to 0.69 V/V at 125 C).
     - high
     - A cascode with its gate on VBN (6.4 / 0.13 um) holds the unit's drain near the
       tail's drain, and the resistor was set to 0.5 / 9 um for balanced margins at
       SS, 125 C. VBN now follows VDD by 0.11 to 0.28 V/V at the four CI corners of the
       DC point (60 mV steps of one operating point each, a probe script that is not in
       the repository). The figures of the attempts above are probes of the intermediate
       designs with the same script and with pushing runs of ``core_tank``.
     - ``make core-runs`` at commit ece508b: every pushing figure is below 100 MHz/V in
       magnitude, the largest -81.2 MHz/V at ss_m40_1v08 and -94.3 MHz/V at
       ss_m40_1v08_bcs. ``tests/test_sizing_core.py`` (replica VBN inside the saturated
       window at three corners).
   * - 28
     - The cascode loop of row 27 also rests with no current at all, and from EN low it
       stayed there: no run oscillated. A long device pulling about 2 uA from the PMOS
       mirror gate charged the 0.8 pF on VBN too slowly (0.23 V after 40 ns, in probe
       runs of the intermediate designs that are not in the repository). A start-up
       that sensed VBN with a small inverter cut off near 0.4 to 0.55 V, where the loop
       gains little, and VBN reached only 0.5 V in 40 ns at SS, -40 C. A device bypassing
       the cascode raised the supply sensitivity back to 0.29 to 0.37 V/V.
     - high
     - While EN is low a PMOS holds VBN at VDD and an NMOS switch opens the resistor's
       path, so the replica comes down to its level from above when EN rises and never
       meets the resting state. The cascode is four times the pair copy, so that the loop
       gains well above one on the way down. Nothing flows from VDD with EN low.
     - ``make core-runs`` at commit ece508b (every start-up run reaches 0.6 V within
       15 ns of EN); ``make characterise-core`` at commit 803e217 (EN-low currents,
       start-up on the extracted cells).
   * - 29
     - At -40 C with EN low, the first transient step failed to converge with the NMOS
       gates at a few nV (core-runs at SS, -40 C, highest code). On the extracted cells
       with ``rfmode=1`` on the units, the first step from a 2 ps output step failed at
       SS, 125 C, highest code, whatever the tolerances or iteration limits, and with a
       5 ps output step it failed instead at SS, -40 C, highest code.
     - medium
     - ``.option rshunt=1e12`` (1 pA per volt on every node) in both start-up benches.
       ``benches/startup_cells.sp`` runs with a 5 ps output step and the 2 ps maximum
       step, and a run that fails within the first picosecond is run again with Gear
       integration and a 2 ps output step, and since row 60 also with a 1 ps output
       step and with Gear at 0.5 ps.
     - Every run of ``make core-runs`` at ece508b and of ``make characterise-core`` at
       803e217, where one of the eight start-up runs took the second setting;
       ``tests/test_measure_core_cells.py`` (the fallback's cases). The cause on the
       extracted cells is given in row 60. Whether the -40 C failure with EN low has the
       same cause was not checked.
   * - 30
     - The sizing budgeted the core at the kit's default ``pre_layout=1``, while sign-off's
       extraction writes ``pre_layout=0`` (design-review finding 16). The core's
       capacitance at the DC point at TT was 317 fF at ``pre_layout=1`` (``make sizing``
       at d80e5c0) and is 188.5 fF at ``pre_layout=0`` for the drawn pieces (``make
       sizing`` at ece508b).
     - high
     - The sizing code simulates the core at ``PRE_LAYOUT = 0``, as the extracted cells
       and the top are simulated.
     - ``tests/test_core.py`` (``pre_layout=0`` on every MOS line), ``make sizing``.
   * - 31
     - The extracted pairs hold 99 fF more differential capacitance than their own
       netlists at the same DC point and ``pre_layout``: 86 fF for xpair_p and 13 fF for
       xpair_n, against the 5 fF that the budget estimated for the core's wiring. About
       30 fF of it is wiring (15 fF between OUTP and OUTN in xpair_p); the rest is the RF
       model simulated finger by finger, as sign-off's extraction writes each finger as a
       device.
     - high
     - The budget carries the extraction's addition as a figure of ``make
       characterise-core`` (``CORE_EXTRA_F``), and the schematic runs carry it as a
       stand-in capacitor. The fixed MIM is 136.4 fF (``make sizing`` at ece508b).
     - ``make characterise-core`` at 803e217 (extracted against the budget within 0.2 %
       at the three corners), ``make core-runs`` at ece508b.
   * - 32
     - A mirror image of the pair wiring about the vertical axis does not exchange A and
       B in an A B B A row, and any net that crosses the axis meets its own image there.
     - low
     - The array and its wiring are the same drawing turned half a turn about the centre,
       with A and B exchanged. The OUTP and OUTN pins are exact mirror images.
     - ``tests/test_pair.py`` (symmetry); the extracted OUTP and OUTN agree within
       0.02 % in xpair_n and exactly in xpair_p.
   * - 33
     - The ntap1 PCells centre their contacts, so two ntap sides butted at a ring corner
       can place contacts closer than Cnt_b (28 violations on rings of 1.32 and 2 um inner
       height).
     - medium
     - ``GuardRing`` works out from probe instances the shortest Activ bridge (0 to 30
       nm) that clears Cnt_b, and draws it with the taps' NWell and nBuLay. ptap rings
       need none.
     - 16 trial rings of both kinds in sign-off's DRC while the ring was written (the
       trial cells are not in the repository); ``tests/test_guard_ring.py``; the rings of
       ``xpair_p`` and ``tail_mirror`` in every sign-off run.
   * - 34
     - Sign-off's LVS refuses the cell ``guard_ring`` because its schematic holds no
       device ("the schematic holds no device"); taps are wires to it.
     - low
     - A ``tool:`` row in ``signoff/pending`` for that item. DRC, PEX and LEF pass on the
       cell, and ``make check-layout`` stands in for the ring's closure.
     - ``signoff run signoff/dco.toml``, ``make check-layout``.
   * - 35
     - Limits of the own layout check: Metal1 must cover the whole tap polygon, so a ring
       with only a narrower Metal1 strip fails; the sides are split by the hole's box;
       "ring open" and "ring missing" are told apart by closing gaps of up to 8 um, and
       both fail.
     - low
     - Stated here; the rings of the library draw Metal1 over the whole tap.
     - ``tests/test_check_layout.py``.
   * - 36
     - With EN low the replica holds VBN at VDD, so the NMOS pair is on and only the
       tail, off, blocks the path from VDD. The core then draws 70.6 uA from VDD at FF,
       125 C, 1.32 V, the subthreshold leakage of 420 um of tail (0.56 uA at TT, 3.5 nA at
       SS, -40 C). The specification has no standby row, and nothing else flows.
     - low
     - Stated here and in ``doc/core_cells.rst``. Holding VBN at VSS instead would stack
       the off pair on the tail, but the replica's loop then starts from its resting state
       (row 28).
     - One operating point of the schematic core with EN low at each of the three
       corners, at commit ece508b (a probe script that is not in the repository), and
       ``make characterise-core`` at 803e217 (mirror EN-low currents).

7 Findings of the measurement review
====================================

The review of the core cells fed the measurement and sizing code 83 bad inputs and 25
mutants (random seed 7741). 57 inputs gave a clear error, 6 raised raw Python exceptions
and 20 passed silently or gave a wrong figure, and pytest killed 23 of the 25 mutants
(design-review finding 22). The rows below group those cases, and rows 46 to 49 are
further cases of the same kinds found while mending them. Every test named here fails
on the code of commit cdd5547 and passes after the mend, except the pins of row 45,
which pass on both and fail on the mutants.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 37
     - A start-up record that oscillates from 46 to 47 ns and then sits at +0.9 V gives
       0.85 V and no miss, because neither ``core_tank.misses`` nor
       ``core_cells.startup_misses`` reads the window's dead reason.
     - high
     - A dead window is a miss of its run in both, whatever its amplitude reads.
     - ``tests/test_measure_core_tank.py`` (``test_record_that_stops_is_a_miss``,
       ``test_misses_just_past_each_limit``), ``tests/test_measure_core_cells.py``
       (``test_dead_window_is_a_miss``).
   * - 38
     - White noise of 0.5 V rms reads 124.4 GHz by zero crossings and 42.9 GHz by FFT,
       and equal tones at 5.0 and 5.6 GHz read 5.612 and 4.995 GHz. Neither window is
       called dead, and nothing compares the two figures.
     - high
     - A window whose crossing intervals spread by more than 25 % of their median is
       dead. Every run reports both figures and their difference, and a difference above
       the agreement rows' 1 MHz (read from the limits file, the three rows held equal) is
       a miss.
     - ``tests/test_measure_frequency.py`` (noise, equal tones, spread just inside and
       past 25 %, agreement just inside and past 1 MHz in both orders, a garbled limit),
       ``tests/test_measure_core_tank.py`` and ``tests/test_measure_core_cells.py``
       (agreement misses in both orders, report columns).
   * - 39
     - A ``vdd#branch`` of +3 mA reads as -3 mA drawn with no miss, and a sample of 1e400
       reads as -inf with no miss.
     - high
     - A current that is not drawn from VDD is a miss. The wrdata reader refuses a number
       that is not finite, and a mean current that is not finite fails the run.
     - ``tests/test_measure_core_tank.py`` (``test_record_supply_current_sign``,
       ``test_record_infinite_current_sample``, ``test_current_not_drawn_is_a_miss``),
       ``tests/test_measure_frequency.py`` (1e400 and -1e999 in a wrdata file),
       ``tests/test_measure_core_cells.py`` (``test_startup_current_off``).
   * - 40
     - NaN is passed on: ``budget.tank_at`` with a NaN fixed capacitance returns 1.000 GHz
       (the search bound) and accepts -200 fF, ``extracted.main --limit nan`` passes a 22 %
       imbalance, ``core_cells.disagreements(bound=nan)`` returns nothing,
       ``core.check_saturation`` passes a NaN tail vds, and ``limits_from`` accepts a
       current max of -5 mA.
     - medium
     - Each tank item, each device figure, each limit and each bound is checked on
       construction or on use, as a positive (or, for a balance limit, non-negative) finite
       number. The resonance search fails on a susceptance that is not finite, and the
       saturation check fails on a margin that is not a number.
     - ``tests/test_sizing_budget.py`` (fixed MIM, items, unread inductor),
       ``tests/test_sizing_core.py`` (device figures, saturation),
       ``tests/test_measure_extracted.py`` (limit in the function and the command),
       ``tests/test_measure_core_cells.py`` (bound), ``tests/test_measure_core_tank.py``
       (limits file and ``Limits``).
   * - 41
     - ``core_cells.wiring_balance`` reads an extracted netlist cut before ``.ends`` (GP
       and GN 3.124 fF, ratio 1.0000, no miss), and ``node_capacitance_f`` counts a node
       of the same name in another subcircuit (OUTP 17.740 fF becomes 22.740 fF).
     - medium
     - The node capacitance is read from the named cell's subcircuit alone, which must
       be defined once, end with its own ``.ends`` and hold no other subcircuit. The
       command takes the cell from ``--cell`` or from the file's name.
     - ``tests/test_measure_extracted.py`` (the other cell first and last, cut, doubled,
       nested, wrongly ended and absent subcircuits), ``tests/test_measure_core_cells.py``
       (``test_wiring_balance_netlist_cut_before_its_end``).
   * - 42
     - ``StandIn.side()`` returns -5.06 ohm for a bank conductance of -1e-4 S and raises
       ZeroDivisionError at 0 S.
     - medium
     - The stand-in refuses a capacitance, conductance or frequency that is not a positive
       finite number.
     - ``tests/test_measure_core_tank.py``
       (``test_stand_in_refuses_what_has_no_series_form``).
   * - 43
     - Raw exceptions from ``pushing_supplies('1.2')``, ``core.settling`` with a reference
       gm of 0, ``start_up_margin(adm, '250')``, ``characterise(workers=-1)`` (only after
       a full sizing) and ``failed_at_start`` on "time = 1e-".
     - medium
     - Each argument is checked with the module's own error. A count of workers is refused
       by the command line before the sizing starts and by every pool of runs. A time
       that cannot be read is no first-step failure, so the solver's error stands.
     - ``tests/test_measure_core_tank.py`` (supplies, workers),
       ``tests/test_sizing_core.py`` (settling, margin), ``tests/test_measure_core_cells.py``
       (workers, unreadable times), ``tests/test_spice.py`` (``test_workers``).
   * - 44
     - ``spice.read_table(path, True)`` accepts a one-column table, and
       ``extracted.balance(inf, 1e-15)`` returns inf.
     - low
     - The width and the least row count must be whole numbers of one or more, and a
       balance takes finite capacitances only.
     - ``tests/test_spice.py`` (width, row count, garbled tables),
       ``tests/test_measure_extracted.py`` (infinite and NaN in both places).
   * - 45
     - Two mutants survived pytest: ``UNIT_EXTRA_F[("sc_fine", "off")]`` doubled in the
       budget, because nothing pinned that table or the fixed MIM, and the guard of
       ``spice.figures_from_output`` against a figure printed twice with different values
       deleted.
     - medium
     - The table is held to the extracted less the sizing figures of ``make
       characterise`` at commit 06bbf9d, kept in ``tests/cases/unit_extraction_tt.csv``,
       and the fixed MIM to 136.37 fF within 0.5 fF (``make sizing`` at cdd5547).
     - ``tests/test_sizing_budget.py`` (``test_unit_wiring_is_the_extraction_less_the_sizing``,
       ``test_fixed_mim_value``), ``tests/test_spice.py`` (figures printed twice in both
       orders). Both mutants, applied to a copy, fail these tests.
   * - 46
     - A window that holds ten crossings or more and then stops (oscillation from 46 to
       49 ns, then +0.9 V), or that decays from 0.84 V to 39 mV inside the window, is live
       and reads its peak amplitude. The probe did not try these.
     - high
     - A window is dead when no rising crossing falls within 1.5 median periods of either
       edge, or when the amplitude of its last two periods is below half of the window's.
     - ``tests/test_measure_frequency.py`` (``test_oscillation_that_stops_is_dead``,
       ``test_decaying_oscillation_is_dead``, edge gap and end amplitude just inside and
       past their limits).
   * - 47
     - A figure printed twice with different values was reported as garbled but its first
       value stayed among the returned figures, so a caller that did not name it in
       ``expect`` read it.
     - low
     - A figure printed twice with different values is dropped from the figures.
     - ``tests/test_spice.py`` (``test_figures_printed_twice``).
   * - 48
     - ``core_cells.extracted_netlist`` passed a file in which the cell's subcircuit is cut
       short whenever any ``.ends`` stood in it, for example that of another cell.
     - medium
     - It reads the cell's subcircuit with the same check as row 41.
     - ``tests/test_measure_core_cells.py`` (``test_extracted_netlist_cut_or_doubled``).
   * - 49
     - A count of 0 workers meant one per core in ``core_tank.run_all``, with no error.
     - low
     - ``spice.workers`` takes a positive whole number or None, and every pool and command
       line uses it.
     - ``tests/test_spice.py`` (``test_workers``), ``tests/test_measure_core_tank.py``
       (``test_run_all_refuses_workers``).

8 Findings of the bank bias and the simulation rate
===================================================

The bank units were redrawn with their bias through ``rhigh`` resistors from the inverted
bit, a bit driver was added, the tail was cut to 16 fingers and every run moved to the KLU
solver. The rows below cover design-review findings 18, 19, 25, 26 and 27 and the cases
found on the way, and rows 61 and 62 cover findings 20 and 24 on the settling of the
frequency (Core cells of the DCO, sections 6 and 7). Unit figures are those of ``make sizing`` and ``make characterise`` at
commit 54ae9da, driver figures those of ``python3 -m chukar.sizing.driver`` at 4ea62ce,
mirror figures those of ``make sizing`` and ``python3 -m chukar.measure.core_cells
--skip-startup`` at 118b931, and solver and rate figures those of ``make rate`` and
``python3 -m chukar.measure.rate --solvers`` at f6b4760 and 6513ca2.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 50
     - Design-review finding 18: the extracted DCO ran at 3.6 s of one core per simulated
       ns (2.95 s/ns with KLU) against the 1.3 s/ns of the plan, because the units' 284
       bias transistors were three quarters of all MOS and the tail had 70 fingers.
     - high
     - Resistor bias in the units (no MOS but the switch in ``sc_unit``, the switch and
       two pull-downs in ``sc_fine``), a tail of 16 fingers of 10 um, and KLU in every
       run. ``make rate`` measures the rate of a 10 ns start-up at TT on one core.
     - ``make rate`` on a quiet machine: 3.64 s/ns on the former cells (6513ca2) and
       2.28 and 2.06 s/ns on the present cells (5da60be, 9924c8f), which misses the
       1.8 s/ns aimed at. ``make rate-shares`` at 9924c8f puts about 1 s/ns each on the
       pairs' finger-by-finger RF devices and on the units, and 0.07 s/ns on the mirror
       (core cells report, section 5). The miss stays listed.
   * - 51
     - Design-review finding 19: with ``rfmode=1`` the MOS pull-up of the old unit is a
       distributed RC line at 5 GHz, and the off-state Q of ``sc_unit`` fell from 132 to
       17.8.
     - high
     - The pull-ups and the coarse unit's pull-downs are gone, and two ``rhigh``
       resistors from BN bias the switch terminals.
     - ``make characterise`` at 54ae9da: the extracted ``sc_unit`` at TT has an off-state
       Q of 37.2 quasi-static, 31.1 with the RF switch and 20.5 with the RF switch and the
       segmented resistor. ``tests/test_switched_cap.py`` (devices of each cell).
   * - 52
     - Design-review finding 25: the kit's resistor model puts the body capacitance at the
       two ends, so it cannot show the distributed loss at 5 GHz.
     - high
     - The sizing models the resistor as a 20-segment ladder with the kit's area and
       perimeter capacitance, states the off-state Q on both models, and the loss budget
       carries the segmented figure. ``make sizing`` fails when the coarse unit's
       segmented Q at TT, with the capacitance that extraction adds, is not above 17.8.
     - ``tests/test_sizing_budget.py`` (17.79 and 17.81, the corners in their places),
       ``tests/test_sizing_unit.py``. The bound holds with 18.1 in the sizing, a margin of
       2 %, and the extracted cell gives 20.5.
   * - 53
     - Design-review finding 26: the resistor's Q and its settling pull apart over the
       corners.
     - medium
     - The Q is stated at TT and at the low-resistance corner and 125 C, the time constant
       at TT and at the high-resistance corner and -40 C, with a bound of 6 ns on the
       latter. Every sweep and carry code will start from its own operating point.
     - ``make sizing``: segmented off-state Q of ``sc_unit`` 11.5 at TT and 8.5 at
       ff_125_1v32 (unit alone), time constant 1.54 ns at TT and 2.40 ns at ss_m40_1v08.
       ``tests/test_sizing_budget.py`` (5.99 and 6.01 ns).
   * - 54
     - Design-review finding 27: through its resistor alone the dithered fine cell starts
       to conduct 0.77 to 1.11 ns after its bit rises.
     - medium
     - ``sc_fine`` keeps an NMOS pull-down gated by B on each terminal.
     - ``make characterise`` at 54ae9da: turn-on of the extracted ``sc_fine`` 0.216 ns at
       TT, 0.362 ns at ss_m40_1v08 and 0.128 ns at ff_125_1v32.
   * - 55
     - The 70-unit tail cannot be redrawn as 16 equal fingers at the same width, because
       the kit's NMOS finger is at most 10 um. A narrow reference beside 10 um fingers
       conducts less per um, so the drawn ratio of 46.4 gives 57.6 to 63.9, and TAIL/IREF
       moves by -10.1 % at TT and -18.8 % at ff_125_1v32 against the 5 % asked. A 3.3 um
       reference that held TT and SS within 5 % made the schematic pushing -105.6 and
       -114.3 MHz/V at the two SS, -40 C corners.
     - medium
     - A 3.45 um reference and a 9.5 um replica resistor, chosen for the pushing at
       SS, -40 C. The ratio's spread over the three corners fell from 26 % to 6 %. The
       5 % requirement is a listed miss.
     - ``make sizing`` and ``make core-runs`` at 118b931 (tail margins 11 mV at
       ss_m40_1v08_bcs and 22 mV at ss_125_1v08, pushing -82.8 and -91.4 MHz/V at the SS,
       -40 C corners), ``tests/test_mirror.py``.
   * - 56
     - With KLU the operating point at ss_m40_1v08 warns of a singular matrix at a PSP
       noise node of the mirror, which the project's runner treats as an error. 5 of the
       22 schematic runs and the sizing sweep at that corner were affected.
     - medium
     - A KLU run that warns of a singular matrix is run again with the default solver,
       which must then run clean. Run to the end with KLU, the start-up agreed within
       0.003 % in amplitude and 0.0006 % in frequency.
     - ``tests/test_spice.py`` (the fallback, and the sizing sweep at ss_m40_1v08 kept as
       a listed miss of KLU alone). ``python3 -m chukar.measure.rate --solvers`` at
       f6b4760: KLU and the default solver agree within 0.0001 % in frequency and 0.004 %
       in amplitude at TT, lowest code, 51 ns, and KLU took 14 % less wall time.
   * - 57
     - With ``rfmode=1`` on the switch, the unit bench's transient stops on "timestep too
       small" after the bit falls.
     - low
     - The RF kinds of the unit are measured in AC only. Listed as a miss.
     - ``make characterise`` at 54ae9da.
   * - 58
     - Magic writes a floating net with about 2 fF to VSS at each resistor of both units,
       coupled by 0.23 fF (``sc_unit``) or 0.17 fF (``sc_fine``) to its terminal. If it is
       the resistor's body, that capacitance is counted twice.
     - low
     - Stated in the units' report. Not investigated further.
     - ``signoff extract`` at 54ae9da.
   * - 59
     - The former tail's TAIL / IREF rose by 26 % from SS, -40 C to FF, 125 C because the
       reference's drain sat 0.345 V above the tail's at SS, -40 C and 0.079 V at FF,
       125 C, and channel-length modulation at L = 0.2 um turned that into drain factors
       of 0.733 and 0.926. In the 16-finger tail the 3.45 um reference's narrow-width
       factor (1.378 to 1.241) falls as the drain factor rises, so the ratio rises by 6 %
       and stays 10.1 % low at TT and 18.8 % low at FF, 125 C against the 5 % asked.
     - medium
     - None. The present mirror is kept and the 5 % requirement is a listed miss. Series
       strings of tail fingers as reference and replica unit, at L = 0.2 and 0.13 um,
       made the ratio rise by 7.3 to 8.6 % from SS, -40 C to FF, 125 C, against the
       14.4 % needed. Two of them missed the
       pushing limit at SS, -40 C, and the one that met every limit left FF, 125 C 16.1 %
       low and slowed the start-up to 29.8 ns.
     - ``make mirror-ratio`` at 671345c (width, drain, CLM and DIBL factors),
       ``tests/test_measure_mirror_ratio.py``. The attempts through the code of
       ``make sizing`` and ``make core-runs`` at 5da60be with the mirror's netlist changed
       outside the repository (Core cells of the DCO, section 3.2).
   * - 60
     - The start-up run at SS, 125 C, highest code with ``rfmode=1`` on the units failed
       at the first time step with every setting of the bench. The kit's compiled PSP
       model ignores the initial condition of its NQS charge integrals, so every
       conducting ``rfmode=1`` device restarts its channel charge from zero at the first
       step and refills it within picoseconds (tank nodes 64 mV off, 169 mA from VDD in
       the first steps). The disturbance has decayed to 55 uV at EN.
     - medium
     - A run that fails within the first picosecond is run again with a 1 ps output
       step and then with Gear at 0.5 ps. A failed run is listed as a miss and the other
       runs still report. The model defect itself is outside the project and stays.
     - ``make characterise-core WORKERS=3`` at 651341b: all eight runs reach 0.6 V, the
       failing run with the 1 ps step. The two fallback runs, run again with another
       setting, agreed within 0.05 % in amplitude and 0.08 % in frequency.
       ``tests/test_measure_core_cells.py`` (a failed run among passing ones).
   * - 61
     - Design-review finding 20: a frequency was read before it had settled. After EN the
       replica's loop brings VBN, the NMOS pair's gates and TAIL to their levels with a
       time constant of 7 to 10 ns, and the frequency of the extracted DCO at coarse 32,
       fine 4 still moves by 26 to 36 MHz after the amplitude has settled. The schematic
       pushing runs, held high from their operating point, read 8 to 13 ns, and their
       frequency still changed by up to 1.6 MHz from 5 to 9 ns to 9 to 13 ns.
     - high
     - Every pushing run of ``make core-runs``, every start-up run of ``make
       characterise-core`` and every run of ``make pushing-cells`` reads its frequency
       through ``settled_window`` with ``SETTLING_TAU_S`` (10.4 ns, the slowest fit), so a
       projected residual above 0.1 MHz is a dead window and a miss. The runs were
       lengthened to 65 and 81 ns. With ``ptat_ref`` the replica's loop settles more
       slowly at ss_m40_1v08 (26 uA) and the boost fades over tens of ns, so the pushing
       runs now last 120 ns and the extracted start-up runs 161 ns, and every window of
       the runs at 016c1b3 settled (0.037 MHz at most).
     - ``tests/test_measure_settling.py`` (the constant against
       ``tests/cases/frequency_settling.csv``), ``tests/test_measure_core_tank.py`` (a
       drifting record is dead), ``tests/test_measure_pushing_cells.py``. ``python3 -m
       chukar.measure.settling --workers 3`` at b8e729b, ``python3 -m
       chukar.measure.pushing_cells --workers 3`` at 217dc17, ``python3 -m
       chukar.measure.core_tank --workers 2`` at bc167d8 (every schematic window
       settled, residual 0.030 MHz at most), ``make pushing-cells`` and ``python3 -m
       chukar.measure.core_cells --skip-cells --workers 4`` at 016c1b3.
   * - 62
     - Design-review finding 24: the sweep and carry lines ignore the settling. Each code
       of those benches is to start from its own operating point, but from the operating
       point with EN high the frequency at coarse 32, fine 4 takes 36.25 ns at TT and
       41.25 ns at ss_m40_1v08 to settle, because the onset of the oscillation lifts VBN
       by 35 to 61 mV. Started by ``.ic`` at the levels of a settled run, the six slow
       nodes are lifted in the same way (44 to 93 mV) and the frequency had not settled
       after 31 ns.
     - high
     - Not fixed, because the sweep and carry benches are not built yet
       (``dco:spec:overlap*``, ``dco:spec:coarse_step_*``, ``dco:spec:carry_*`` in
       ``signoff/pending``). Those benches must read every code through
       ``settled_window``, and an ``.ic`` of the bias nodes alone does not give a settled
       frequency about 1 ns after the start. A start that sets the tank's swing as well,
       or runs of about 45 ns per code, is needed.
     - ``python3 -m chukar.measure.settling --workers 3`` at b8e729b (held and ``.ic`` runs at tt,
       ss_m40_1v08 and ss_m40_1v08_bcs, Core cells of the DCO, section 6.3).
   * - 63
     - Design-review finding 21: after extraction the pushing at coarse 32, fine 4 misses
       its 100 MHz/V limit at SS, -40 C: -159.7 MHz/V at ss_m40_1v08_bcs and -142.1 MHz/V
       at ss_m40_1v08 (-25.2 MHz/V at TT). With 50 uA in the reference the tail sits in
       triode (TAIL at 0.115 to 0.148 V) and the amplitude follows the supply, 0.93 V per
       volt. The off units' bias gives +10 MHz/V, VBN following the supply -26 to
       -31 MHz/V, and the swing the rest.
     - high
     - IREF now comes from ``ptat_ref``, a current about proportional to absolute
       temperature, so the tail leaves triode at SS, -40 C (rows 70 to 74). On the
       extracted cells the pushing is -45.6 to +27.9 MHz/V at the six corners, -22.5 and +27.9 MHz/V at SS, -40 C (Core sizing of
       the DCO, section 11.3).
     - ``make pushing-parts`` at 219e784 (Core sizing of the DCO, section 10.1), ``make
       pushing-cells`` at 016c1b3.
   * - 64
     - Design-review finding 23: a fixed tail cannot hold both the start-up corner and the
       pushing corner current-limited. The IREF that puts the current-limited amplitude at
       0.85 V at coarse 32, fine 4 runs from 25.5 uA at ss_m40_1v08_bcs to 47.6 uA at
       ss_125_1v08, where the highest code reaches 0.692 V with 47.6 uA and 0.709 V with
       50 uA. At the cold corners that IREF slows the start-up at the highest code to
       33.05 ns (ss_m40_1v08) and 42.78 ns (ss_m40_1v08_bcs) against the 50 ns allowed.
     - high
     - ``ptat_ref`` gives 26.0 uA at ss_m40_1v08 and 43.9 uA at ss_125_1v08 (1.69 times),
       and its boost lifts IREF for the first tens of ns after EN. On the extracted cells
       every start-up run at SS, -40 C and SS, 125 C reaches 0.6 V within 27.3 ns in both model kinds, and reads 0.650 to 0.954 V 45 to 50
       ns after EN.
     - ``make pushing-parts`` at 219e784 (Core sizing of the DCO, sections 10.3 and 10.4),
       ``python3 -m chukar.measure.core_cells --skip-cells --workers 4`` at 016c1b3
       (section 11.4).
   * - 65
     - An ideal amplitude loop on IREF makes the pushing worse, +95 to +225 MHz/V at the
       four corners where it ran, because IREF also sets VBN through the replica and the PMOS
       pair's source-gate voltage, so lowering it to hold the amplitude lowers VBN and
       raises the output common level, and both raise the frequency.
     - medium
     - The amplitude loop on IREF is not built. A loop on the tail current alone, with VBN
       from a level of its own, was not tried.
     - ``make pushing-parts`` at 219e784 (Core sizing of the DCO, section 10.3).
   * - 66
     - The off units' terminals follow VDD through their ``rhigh`` bias from BN, and their
       switch junctions then give +9.5 to +10.1 MHz/V at 50 uA, in agreement with the 10.0
       to 12.3 MHz/V of the unit figures in the schematic runs.
     - low
     - Kept. A BN level that does not follow VDD would need a regulated supply for the bit
       driver's inverted outputs, and the corner bias meets the target without it.
     - ``make pushing-parts`` at 219e784 (Core sizing of the DCO, section 10.1).
   * - 67
     - The corner-bias runs at ss_m40_1v08 had not settled within 60 ns (0.13 to 0.15 MHz
       projected residual against 0.1 MHz), because the lower tail current slows the
       core's settling at -40 C.
     - low
     - A probe whose window has not settled is run again 20 ns longer, up to 100 ns, and
       those three runs settled at 80 ns.
     - ``make pushing-parts`` at 219e784, ``tests/test_measure_pushing_parts.py`` (stop
       times at and past each bound).
   * - 68
     - ``core_cells.startup_deck`` drives whole banks only (``bit_level``), so the start-up
       bench of the extracted cells cannot run the pushing code of coarse 32, fine 4.
     - low
     - ``chukar/measure/pushing_parts.py`` edits the deck, moving the off units to their
       own bit and BN nets, and fails on a deck that does not hold exactly one line of
       each unit and source that it edits. The start-up bench has since been given any
       code (row 61), and the probe module still carries its own edit.
     - ``tests/test_measure_pushing_parts.py`` (garbled decks).
   * - 69
     - The sizing code gave no amplitude figure, so a corner limited by the supply or a
       start-up below 0.6 V was seen only in a transient run.
     - medium
     - ``make sizing`` prints (4/pi) I Rp at the lowest, middle and highest codes of every
       corner with the supply as the clipping level, and fails when the lowest or
       highest code at ss_m40_1v08 or ss_125_1v08 falls below 0.6 V (Core sizing of the
       DCO at its DC point, section 5.1). It predicts 0.731 V at ss_125_1v08, highest
       code, where the extracted run reads 0.709 V.
     - ``tests/test_sizing_summary.py`` (a hand calculation, 0.1 % either side of the
       floor, garbled tail currents and supplies). ``make sizing`` at 1db9961.

9 Findings of the reference current and the pushing mend
=========================================================

The ideal 50 uA IREF of the benches was replaced by the cell ``ptat_ref``, with a start-up
boost, and the replica's resistor became an rhigh (Core sizing of the DCO, section 11).
Rows 63 and 64 above carry design-review findings 21 and 23 to the mend, and rows 61 and
62 findings 20 and 24. Probe figures marked so were solved outside the make targets, on
the kit's models, and cannot be printed again by a target of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 70
     - A beta multiplier in weak inversion without cascodes raised its current by 24 to
       29 % per volt of VDD at SS, -40 C, because the drain-induced barrier lowering of the
       wide device moves its threshold by a few mV per volt against a resistor drop of
       about 0.1 V. In a probe on the extracted core the pushing at ff_125_1v32 reached
       -95.3 MHz/V and ss_m40_1v08 did not settle within 65 ns.
     - high
     - NMOS cascodes on both drains of the pair, biased by the diode MCB. IREF now moves
       by 9.6 to 16.6 % per volt.
     - ``make reference`` at 016c1b3 (Core sizing of the DCO, section 11.1),
       ``tests/test_measure_reference.py`` (the sensitivity against a hand calculation,
       both signs, garbled figures). The uncascoded figures are probe figures.
   * - 71
     - The extracted reference conducted only 10 to 20 ns after EN, because the start-up
       node X fell through a pull-down of 0.15 / 10 um, and IREF then reached its value
       slowly. In a probe with the first cell, the core at ss_m40_1v08 did not reach
       0.6 V within 81 ns at either code, and at ss_125_1v08 it reached 0.6 V only 57 to
       69 ns after EN.
     - high
     - A pull-down of 0.15 / 2 um, start-up devices of 2 / 0.13 um, a copy of three units
       on X so that the stronger pull-down cannot hold it low once the loop runs, and the
       boost of row 72.
     - ``make reference`` at 016c1b3 (IREF within 2 % after 16 to 54 ns),
       ``python3 -m chukar.measure.core_cells --skip-cells --workers 4`` at 016c1b3
       (Core sizing of the DCO, section 11.4).
   * - 72
     - With IREF at its PTAT value the core starts slowly at SS, -40 C: 33 and 43 ns to
       0.6 V at the highest code in the probes of section 10.3, against a start-up row that
       reads the amplitude 45 to 50 ns after EN.
     - high
     - A boost from VDD into IREF, on while EN is high and node T, charged from EN
       through an rhigh of 0.5 / 55 um onto a PMOS gate of 5 / 3 um, is low. It lifts IREF
       to 1.3 to 2.2 times its final value in the first 10 ns and fades within about
       50 ns. A boost through a gate of 10 / 3 um faded only after 47 to 101 ns and kept
       the frequency of every 81 ns start-up run from settling.
     - ``make reference`` and ``python3 -m chukar.measure.core_cells --skip-cells
       --workers 4`` at 016c1b3, ``tests/test_reference.py``.
   * - 73
     - With IREF from the reference the replica's rppd of 0.5 / 9.5 um put VBN below its
       saturated window at both SS, -40 C corners at the DC point (tail margins of -24.1
       and -25.2 mV). An rppd of 0.5 / 13.5 um mended the margins but raised VBN at
       ff_125_1v32 to 1.031 V, and a probe on the extracted cells then read -119.4 MHz/V
       there.
     - high
     - The replica's resistor is an rhigh of 1 / 4.8 um, whose resistance falls with
       temperature as IREF rises. The least margin is 17.8 mV (tail, ss_m40_1v08_bcs).
     - ``make sizing`` at 016c1b3, ``tests/test_sizing_core.py`` (DC point saturated at
       every corner). The rppd figures are probe figures of ``core.dc_point``.
   * - 74
     - The reference's current follows the rppd's process corner by about 10 % either
       way, and the corner table pairs the low resistance with FF and the high one with
       SS. At 125 C IREF runs from 43.9 uA (ss_125_1v08) to 61.0 uA (ff_125_1v32), where
       the corner bias asked for 47.6 and 39.4 uA. The highest code at ss_125_1v08 and
       the pushing at ff_125_1v32 are the two ends of that spread.
     - medium
     - Kept, with both ends inside their rows (section 11). A reference whose resistor
       is trimmed, or does not follow the resistor corner, would widen the margins.
     - ``make reference`` at 016c1b3.
   * - 75
     - In ``make reference`` the trapezoidal rule left IREF's branch current ringing
       from step to step by about 2.4 uA once the boost had faded, and the start-up
       record never read as settled.
     - low
     - The reference bench runs with Gear.
     - ``make reference`` at 016c1b3.
   * - 76
     - The layout of ``ptat_ref`` with a boost rhigh of 27.5 um instead of 55 um failed
       LVS (the resistor's end lost its connection to EN), although the cell is drawn
       from its fields.
     - low
     - Not fixed. The boost's time constant was halved through the gate capacitor
       instead, which draws clean. The shorter resistor stays a listed weakness of the
       layout writer.
     - ``signoff run signoff/dco.toml --only drc,lvs,pex,lef,rebuilt`` on the working
       tree before commit 016c1b3.
   * - 92
     - At FF, -40 C, near 1.32 V the start-up of ``ptat_ref`` stays on, so IREF rises with
       VDD and the pushing on the built cells fails.
     - high
     - Not fixed. Pending row ``open:run:crossing_pushing``.
     - Probe on the extracted cells, outside the make targets.


10 Findings of the capacitor cells
==================================

The banks ``coarse_bank`` and ``fine_bank``, the bit drivers sized for each bit and the
fixed capacitor ``tank_cap`` were drawn and signed off, and the code table of the drawn
banks was measured after extraction (Tuning banks of the DCO, Fixed tank capacitor of the
DCO). Rows 77 to 79 and 88 carry design-review findings 7, 12, 14, 18, 19, 25 and 26 to the
drawn banks.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 25 25

   * - No.
     - Failing case
     - Severity
     - Resolution
     - Test or run
   * - 77
     - Design-review finding 12: a carry bench of 8 codes misses the carries with the
       smallest steps.
     - high
     - The code table of the drawn coarse bank is read at all 64 codes, and each of 10
       Monte Carlo samples at TT (seeds 11 to 20, written as ``.option seed``) gives the
       least and greatest of the seven carries, translated into frequency in the sizing's
       tank. Forecast ``carry_min`` 0.823 (55-56), ``carry_max`` 1.303 (15-16).
     - ``make characterise-banks`` at 97afe3f (Tuning banks of the DCO, section 7),
       ``tests/test_measure_banks.py`` (carry picker in both orders, rows just past 0.5
       and 1.5, fixed seeds).
   * - 78
     - Design-review findings 7 and 26: a code change settles through the bias resistors
       over several ns.
     - high
     - Measured on the drawn coarse bank at ``ss_m40_1v08``: within 0.1 MHz 10.59 ns after
       31 to 32, 13.99 ns after 0 to 63 and 15.99 ns after 63 to 0. Every sweep and carry
       code keeps its own operating point.
     - ``make characterise-banks`` at 97afe3f (section 8); ``tests/test_measure_banks.py``
       (exponential of known time constant, truncated and garbled records fail).
   * - 79
     - Design-review findings 14, 19 and 25 for the whole bank: off-state loss with NQS
       models and the distributed resistor.
     - medium
     - Measured: coarse bank off at TT Q 56.0 quasi-static, 48.5 with the RF switch, 32.8
       with the RF switch on the segmented rhigh (25.2 at ``ff_125_1v32``), above the
       assembled units' 37.2, 31.1 and 20.5, because the array's wiring is lossless. The
       loss budget still carries the unit figure.
     - ``make characterise-banks`` at 237c995 and 97afe3f (section 4).
   * - 80
     - The budget held one unit's extracted wiring but not the arrays'. The drawn banks
       added 77.4 fF at code 0 (65.1 coarse, 12.3 fine) and ``tank_cap``'s wiring 17.1 fF,
       so f_top read 5.217 GHz at TT, 5.143 at ``ss_m40_1v08`` and 5.288 at
       ``ff_125_1v32`` against 5.3 GHz.
     - high
     - The budget holds the banks' own capacitance at both ends of each bank
       (``BANK_EXTRA_F``) and the fixed capacitor as its MIMs plus its extracted wiring
       (13.20 fF). ``tank_cap`` shrank from 175.38 to 84.77 fF of MIMs. The forecast is
       5.550, 5.492 and 5.603 GHz at the lowest code.
     - ``make characterise-banks`` at 237c995 and 97afe3f (section 6),
       ``make characterise-tank-cap`` at 9f0915d, ``tests/test_sizing_budget.py`` (bank
       wiring against the committed table, the line between the ends, the MIM factor on
       the MIMs only).
   * - 81
     - The bit-4 carries (15-16, 47-48) are 1.10 to 1.13 of the mean capacitance step at
       every corner; the greatest frequency carry is 1.250 without mismatch at TT.
     - low
     - Kept, with 0.20 of margin to 1.5 under mismatch.
     - ``make characterise-banks`` at 97afe3f (section 4).
   * - 82
     - The ``set rndseed=1`` that ``chukar/spice.py`` writes into ``.spiceinit`` does not
       fix the kit's agauss draws, nor does ``option seed=1`` there; repeated runs drew
       differently.
     - medium
     - The bank Monte Carlo writes ``.option seed=N`` into each deck. ``chukar/spice.py``
       is unchanged, and no earlier run used the mismatch libraries.
     - ``tests/test_measure_banks.py`` (the kit draws once per instance and per seed).
   * - 83
     - The drawn coarse bank loads N more than P (291.5 against 294.2 fF at
       ``ss_m40_1v08``, code 0), so a figure from the current into P alone is not the
       differential one.
     - low
     - The code table takes the differential-mode admittance. The unit and ``tank_cap``
       benches take P's current, which equals it for their symmetric cells.
     - ``tests/test_measure_banks.py``; probe on the deck of ``make characterise-banks``
       at 34158e2.
   * - 84
     - The banks held 14 copies of the driver sized for the 32-unit bit, 18 fingers of
       each type, and sign-off writes each finger as a device. ``make rate`` ran the bank
       cells at 7.029 s/ns against 2.402 s/ns for single units with ideal bit sources,
       2.93 times, against a bound of 1.2.
     - high
     - Each load has its own driver, sized by the same share of the settling, with
       fingers up to the PCell's widest (10 um). The drivers fell from 504 to 68 MOS
       lines.
     - ``make rate`` at 2308fcb and at b5e2b49 (ratio 1.072 on a shared machine);
       ``tests/test_sizing_driver.py``. Row 88 gives the ratio at 466e647.
   * - 85
     - The coarse bank's twelve column bit lines cross every unit, and only four fit off
       the Metal5 plates. Each switch terminal sees 2.67 fF to B, BN and VSS against
       1.45 fF in ``sc_unit`` alone, plus 0.76 fF to its neighbours, so the bit-0 step is
       4.516 fF against the window's 5.097 fF and the full range 298.3 against 331.3 fF.
     - medium
     - Kept. The range rows still meet in the forecast (section 6 of the banks report).
       Lines off the plates would need about 27 % more area.
     - ``make characterise-banks`` at 97afe3f (sections 3 and 5), which lists both as
       misses.
   * - 86
     - The column trunks run over the spare slot of the coarse bank, so a dummy tied to
       VSS there would short P and N to VSS.
     - medium
     - The spare's MIMs have both plates on their own tank node, a small fixed load on P
       and N.
     - ``signoff run signoff/dco.toml`` (lvs of ``coarse_bank``), ``tests/test_bank.py``.
   * - 87
     - A first ``tank_cap`` in one ABBA row left P and N 3.3 % apart to VSS (4.05 against
       4.19 fF).
     - low
     - Two rows, the upper the lower turned by 180 degrees with P and N exchanged, which
       balances the nodes by construction (4.778 fF each).
     - ``make characterise-tank-cap`` at 9f0915d, ``tests/test_fixed_cap.py``.
   * - 88
     - Design-review finding 18 for the banks: the arrays' wiring, dummies and drivers
       cost simulation time.
     - high
     - ``make rate`` times the extracted core on single units and on the bank cells in
       turn and reports a miss above 1.2 times, from the medians of three runs of each
       kind taken in turn. At d226cc5 the medians were 2.685 and 3.736 s/ns, 1.392 times;
       single runs at 466e647 gave 1.154 to 1.279. The single-unit rate itself moved from
       2.299 to 3.025 s/ns within one run of the target, so this machine's timing drifts
       by more than the bound. A probe that merged every driver's fingers into one device
       per type still ran 1.34 times the single units (1.43 for the drawn banks in the
       same turns), so the rest lies in the arrays' wiring, dummies and nets. Not mended;
       a listed miss.
     - ``make rate`` at d226cc5 and 466e647; ``tests/test_measure_rate.py`` (just inside
       and past 1.2, both orders, medians, unequal counts and a bad bound fail). The probe
       ran outside the make targets.
   * - 89
     - Sign-off extracts capacitance only, so the Q of ``tank_cap`` (63124 at TT) is that
       of the kit model's series resistance. A probe with resistance extraction of the
       first design gave 886.
     - low
     - Stated in the reports. The tank's loss budget does not count the fixed capacitor.
     - Probe outside the make targets on the first design (8 MIMs of 3.77 um).
   * - 90
     - The driver sizing loop stalled when a share lay just above its target, because the
       widened width rounded back to the same value.
     - low
     - A device whose share is above target grows by at least 10 nm per finger.
     - ``tests/test_sizing_driver.py``.
   * - 91
     - ``MimDevice`` does not check the kit's ``cmim_maxC``; a square MIM at the area
       limit ``Mim_g`` is above it.
     - low
     - ``FixedCap`` checks it. ``MimDevice`` is unchanged, a listed weakness.
     - ``tests/test_fixed_cap.py``.
