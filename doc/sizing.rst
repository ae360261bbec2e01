==================
DURIS switch sizing
==================

1. Sized switch
===============

``duris size`` (``make size``, also run by ``make``) chooses the unit count of each branch array and the frequency at which the stubs are tuned, from the extracted unit table (views/unit_table.csv), the array bus model (doc/unit_wiring.rst, Section 9), the line model of Section 2 and the kit's cap_rfcmim. It writes build/size/spdt.json, and the compiler takes both arrays' unit counts from that file. The design file holds the bands, port impedances, margins, largest unit count, tuning range, stub impedance, capacitor sizes and the longest allowed branch feed, and the limits come from the specification's limits file.

The default design, sized by ``make size`` on 2026-12-22 on the kit's RF device model, is given below. Both branches are equal.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - units a branch
     - 13 units of 4 fingers of 5 um (260 um of gate)
   * - stub tuning frequency
     - 79.50 GHz
   * - quarter-wave lines
     - 50 Ohm, 17.34 um wide, 560.0 um long, eps_eff 2.944
   * - stubs
     - 50 Ohm, 17.34 um wide, 83.8 um long, 28.3 pH for the 141.8 fF the off array shows through its feed at tt
   * - stub end
     - cap_rfcmim of 15 um with a 2 um feed, +1.91 Ohm at 79.50 GHz, series resonance 69.0 GHz at tt
   * - DC blocks
     - cap_rfcmim of 15 um with a 2 um feed
   * - branch feed
     - 0.22 Ohm and 6.72 pH at tt (landing 0.72 pH, hub stack 1.52 pH, drain rail 4.48 pH)
   * - array at tt (bus model)
     - Ron 3.03 Ohm, Coff 116.6 fF, off-state series resistance 3.34 Ohm
   * - array at ss_high (bus model)
     - Ron 4.87 Ohm, Coff 118.5 fF, off-state series resistance 4.22 Ohm

The array's units are the extracted unit on the RF model, with the change that tying every finger's body to gnd makes in it (doc/characterisation.rst, Section 3), because in the array the rings abut and hold the bodies. The 3-port model's worst figures of that run are listed below, each the worst point of 71 to 76 GHz and 81 to 86 GHz in 0.5 GHz steps over both switch states. The targets are the specification's limits with the design file's margins (1 dB on isolation, 0.5 dB on S11 and S22, none on insertion loss).

.. list-table::
   :header-rows: 1

   * - corner
     - insertion loss
     - isolation
     - S11
     - S22
   * - tt
     - 6.91 dB (86 GHz)
     - 20.66 dB (86 GHz)
     - -8.79 dB (86 GHz)
     - -6.57 dB (71 GHz)
   * - ss, high-resistance wiring
     - 8.48 dB (86 GHz)
     - 19.16 dB (86 GHz)
     - -9.15 dB (86 GHz)
     - -5.69 dB (86 GHz)
   * - ff, low-resistance wiring
     - 6.13 dB (71 GHz)
     - 21.36 dB (86 GHz)
     - -7.33 dB (71 GHz)
     - -5.66 dB (71 GHz)
   * - target
     - at most 4.0 dB
     - at least 19.0 dB
     - at most -10.5 dB
     - at most -10.5 dB

The same sizing on the kit's default device model (``make size`` on 2026-12-21, before the RF model) gave 7.42, 9.66 and 7.19 dB of insertion loss, 20.67, 19.21 and 21.45 dB of isolation and -5.08, -4.28 and -4.26 dB of S22 at tt, ss and ff, also with 13 units. On the RF model the off array's Coff is 20 % lower, which moves the tuning to 79.50 GHz and brings S22 and the loss 1 to 1.5 dB closer, while its off-state series resistance is about twice as high.

Isolation at ss is met from 13 to 27 units at each count's best tuning frequency. No unit count meets insertion loss, S11 and S22 at the same time, so the sizing stands with those three figures missed, each listed in signoff/pending under ``duris:size:``. Section 7 gives the terms that cost the most.

2. Line model
=============

Lines and stubs are TopMetal2 strips over a Metal1 plane, described by duris/lines.py. The strip height (9.73 um, from the TopMetal2 bottom to the Metal1 top), the strip thickness (3.0 um), the permittivity (4.1) and both metals' sheet resistance are read from the kit's ITF process description. The oxide and nitride above the strip are left out, so the strip is treated as a microstrip with air above it. Z0 and eps_eff are the Hammerstad and Jensen closed forms with their thickness correction. The Kirschning and Jansen dispersion is left out, because it moves eps_eff by 0.2 % and Z0 by 0.03 % at 86 GHz.

Conductor loss uses the Hammerstad and Jensen form with its current-distribution factor and the mean surface resistance of the strip and the plane. Each surface resistance is taken from the skin depth at each frequency with the metal's finite thickness, which matters for the 0.42 um Metal1 plane (0.18 Ohm/sq at 78 GHz against 0.10 Ohm/sq for TopMetal2). Dielectric loss uses a loss tangent of 0.001, an assumption, because the ITF holds none. The model gives R, L, G and C per length. The 50 Ohm line has 12.1 kOhm/m at 78 GHz, about 0.57 dB a quarter wave. At ss and ff the sheet resistances are those of the wiring corners of Section 5.

Each line is written for ngspice as a ladder of plain R, L, C and G elements, because ngspice's LTRA refuses a nonzero G and TXL has no AC response (design review R6). A line gets at least 16 sections per quarter wave at the centre frequency, each under a twentieth of the wavelength at the design file's highest simulated frequency (110 GHz), and never fewer than 16 sections. The sections are symmetric (R/2 and L/2 either side of the shunt C and G), with R taken at the centre frequency because a SPICE resistor does not change with frequency.

The model is held by the checks below, all in tests/test_lines.py.

.. list-table::
   :header-rows: 1

   * - check
     - tolerance
     - result
   * - Z0 and eps_eff against scikit-rf's MLine on the same stack, at the 50 Ohm width
     - 0.1 %
     - within
   * - conductor loss against MLine, the plane set to TopMetal2 because MLine has one metal
     - 2 %
     - within (86.8 Np/m)
   * - dielectric loss against MLine
     - 2 %
     - within (1.22 Np/m)
   * - S21 of a 16-section quarter-wave ladder in an ngspice .ac run against the distributed line at 78 GHz
     - 0.01 dB and 0.1 degree
     - 0.0007 dB and 0.04 degree apart
   * - inductance of a 20 um landing of the 50 Ohm width, by a hand calculation written out in the test
     - 0.01 %
     - 5.7235 pH

The line's capacitance per length has not been compared with Magic's extraction of a line-only test layout, which waits for the line layouts (pending ``duris:review:R10``).

3. Branch feed
==============

The branch feed is the series path from the line's end to the array, which the sign-off extraction carries without inductance. The line ends over the array's hub, and the design file bounds the landing between them (2 um of a 10 um TopMetal2 strip). The feed model gives three parts, listed below with the default design's figures at tt.

.. list-table::
   :header-rows: 1

   * - part
     - model
     - resistance
     - inductance
   * - landing
     - strip over the plane, R and L per length from the line model
     - 0.040 Ohm
     - 0.72 pH
   * - hub stack
     - Metal4 to TopMetal2 over the 6 by 4 um hub, Rosa's formula for a rectangular bar; only the six TopVia2 cuts count in R, because the bus model holds the hub below TopMetal1
     - 0.183 Ohm
     - 1.52 pH
   * - drain rail
     - loop inductance of the Metal4 rail over the ground bar, by geometric mean distances, each segment weighted by the square of its share of the array's current
     - none (in the bus model)
     - 4.48 pH

The rail's share grows with the row's length, from 3.05 pH at 9 units to 4.48 pH at 13, and a tile of the same 13 units gives a feed 2.2 pH lower (Section 7). Rosa's formula runs 29 % (0.09 pH) above the cross-section integral for a stack as short as the TopVia2 level alone, which is a listed miss of tests/test_lines.py. The Metal1 plane between the array's gnd side and the line's return, and the landing vias from the rail to each unit, are not modelled yet (pending ``duris:review:R12`` and ``duris:review:R19``).

4. Capacitors
=============

The stub ends and DC blocks are the kit's cap_rfcmim, whose model holds the plate and feed inductance. duris/mim.py runs it in ngspice at each sign-off corner (cap_typ at 27 C, cap_wcs at 125 C, cap_bcs at -40 C) over one sweep that holds every band point and tuning frequency, as a one-port for the stub end and as a two-port Y matrix for the DC block. The 15 um plate with a 2 um feed gives the figures below.

.. list-table::
   :header-rows: 1

   * - corner
     - C at 1 GHz
     - X at 78 GHz
     - R at 78 GHz
     - series resonance
   * - tt
     - 339.98 fF
     - +1.656 Ohm
     - 0.825 Ohm
     - 69.01 GHz
   * - ss
     - 373.89 fF
     - +2.200 Ohm
     - 0.825 Ohm
     - 65.78 GHz
   * - ff
     - 306.15 fF
     - +0.992 Ohm
     - 0.825 Ohm
     - 72.74 GHz

tests/test_mim.py compares the tt run with a hand calculation from the model's own expressions in capacitors_mod.lib (339.98 fF at 1 GHz and +1.656 Ohm at 78 GHz, held within 2 % and 0.5 Ohm).

The stub's far end is returned either by a cap_rfcmim of the sizer's plate and feed or by a via stack from TopMetal2 into the Metal1 plane. ``lines.stub_via_return`` gives the stack as a feed part, with the cuts that the layout code places over the stub end on every level and Rosa's formula over the height from the top of Metal1 to the bottom of TopMetal2. For a 17.34 um square it gives 0.0465 Ohm and 1.399 pH at tt, which tests/test_lines.py holds to a hand calculation within 0.01 %. Rosa's formula is the long-bar form and gives 15.5 % (0.19 pH) more than the integral over the cross-section for a bar this squat, a listed miss of tests/test_lines.py. tests/test_mim.py runs a 26 um plate on a 10 um feed at tt in a deck of its own, driven by a current, and holds mim.run's 78 GHz impedance (0.551 + j5.117 Ohm) to it within 2 %. The same plate on a 2 um feed (0.935 + j8.105 Ohm) and the ss and ff corners (+j5.299 and +j4.895 Ohm) lie outside that window.

5. Model and rule
=================

The 3-port model is built in scikit-rf. Port 1 is ANT, which joins both quarter-wave lines. At each branch node the array sits behind its feed, the stub runs to its stub-end capacitor, and the DC block leads to port 2 (TX) or port 3 (RX). All ports are 50 Ohm. In the state TX on, the TX array is off and the RX array is on, and the other state is the mirror. Insertion loss is taken from the ANT port to the on port, isolation to the off port, S11 at ANT and S22 at the on port.

Each array is the bus model's figure at 78 GHz, fitted as a conductance with a parallel capacitance when on and as a series resistance and capacitance when off. The sizing corners and the wiring corners they take are listed below.

.. list-table::
   :header-rows: 1

   * - sizing corner
     - devices and capacitors
     - wiring of the arrays and lines
     - checked figures
   * - tt
     - tt, cap_typ, 27 C
     - nominal
     - none (the stub is tuned here)
   * - ss
     - ss, cap_wcs, 125 C
     - the kit's high-resistance variant at 125 C
     - isolation, S11, S22, insertion loss
   * - ff
     - ff, cap_bcs, -40 C
     - the low-resistance variant at -40 C
     - S11, S22, insertion loss

For each unit count from 1 to the design file's largest (40), and for each tuning frequency from 74 to 90 GHz in 0.25 GHz steps, the stub is cut on tt figures. Its inductance is L = 1/(omega^2 C) at the tuning frequency, where C is the capacitance the off array shows at the node through its feed, so the feed enters the stub. Its length is l = lambda/(2 pi) atan((omega L - X)/Z), with X the stub end's reactance at the tuning frequency and Z the stub's impedance. The line impedance is Z0 = sqrt(ZL ZS), 50 Ohm for equal ports, and its length is a quarter wave at 78 GHz. A tuning frequency past the feed's series resonance with the array gives no stub and is skipped.

The tuning frequency of greatest least margin is kept for each count. The smallest count that meets every checked figure is taken. Where no count does, the count of greatest least margin among those that meet isolation at ss is taken, and its misses are written with it. Where no count meets isolation at ss, the sizer stops with a message. A missed figure must stand in signoff/pending under ``duris:size:``, and a listed figure that is met fails the run too, so the list holds no stale row.

The checks of the model are in tests/test_size.py. The 3-port S matrix is compared with a nodal analysis of the same parts written without scikit-rf, for both states, with one stub a branch and with one stub at ANT, within 1e-9. A test places the array of design review R4 at ss with a stub tuned at 78 GHz and finds its worst S22 at 86 GHz, and a higher tuning frequency lowers it by more than 0.5 dB. Worst points, worst states and least margins are fed unequal values in both orders, each target is tested just past its limit, and a garbled unit table, a missing limits row and an unknown pending item fail. The stub equations are held by a hand calculation and by the reference thesis's table, as follows.

The thesis "E-Band SPDT RF Switch for a Class F PA in III-V Nanowire MOSFET Technology" lists in Table 3.1 (Section 3.5) the stub inductance for five values of Coff at 78 GHz. tests/fixtures/cut_stub_table.py cuts that table from the reference copy into tests/fixtures/stub_table.txt, and tests/test_stub_table.py recomputes every row. 41.6 fF gives 100.08 pH against 100 pH, every row is within 0.08 % of its listed inductance, and every listed stub length in wavelengths is met within the table's rounding.

6. Search
=========

The least margin of each unit count at its best tuning frequency, from the same run, is listed below. Counts above 34 give no stub in the tuning range, because the feed resonates with the array below 74 GHz.

.. list-table::
   :header-rows: 1

   * - units
     - best tuning
     - least margin
     - figure of least margin
   * - 5
     - 83.75 GHz
     - -3.81 dB
     - isolation at ss
   * - 7
     - 83.75 GHz
     - -2.03 dB
     - isolation at ss
   * - 8
     - 82.50 GHz
     - -1.58 dB
     - insertion loss at ss
   * - 9
     - 81.25 GHz
     - -2.08 dB
     - insertion loss at ss
   * - 11
     - 80.00 GHz
     - -3.40 dB
     - S22 at ss
   * - 13
     - 79.50 GHz
     - -4.84 dB
     - S22 at ff
   * - 15
     - 79.00 GHz
     - -5.99 dB
     - S22 at ff
   * - 18
     - 82.00 GHz
     - -8.52 dB
     - insertion loss at ss

Below 13 units isolation at ss misses its target, and above 8 units the match and the loss fall faster than isolation rises. The count of least misses overall is 8, 1.6 dB short, and the rule takes 13 because isolation is the figure the sizer may not give up.

The same run compares one stub at ANT with one stub a branch, as the first case of the sizing study. The ANT stub's length is searched up to half a wave for the least worst insertion loss at tt (430 um), because no length at ANT tunes out arrays that sit a quarter wave away. It gives 10.39 dB of insertion loss and -4.27 dB of S11 at tt, against 6.91 and -8.79 dB with a stub at each branch node, which confirms the branch-node stubs of the plan.

7. Loss and match terms
=======================

study/sizing_levers.py takes the sized 13 units, changes one term at a time, retunes the stub and gives the worst figures (build/study/sizing/levers.csv, run on 2026-12-22 on the RF model). The results are listed below.

.. list-table::
   :header-rows: 1

   * - change
     - tuning
     - IL at ss
     - isolation at ss
     - S22 at ss
     - IL at ff
     - S22 at ff
   * - as sized
     - 79.50 GHz
     - 8.48 dB
     - 19.16 dB
     - -5.69 dB
     - 6.13 dB
     - -5.66 dB
   * - no feed inductance
     - 80.00 GHz
     - 6.73 dB
     - 19.36 dB
     - -7.59 dB
     - 4.89 dB
     - -7.58 dB
   * - no feed resistance
     - 79.25 GHz
     - 8.37 dB
     - 19.40 dB
     - -5.68 dB
     - 6.00 dB
     - -5.74 dB
   * - lossless stub end
     - 79.00 GHz
     - 8.17 dB
     - 19.10 dB
     - -5.88 dB
     - 5.33 dB
     - -5.90 dB
   * - lossless lines and stubs
     - 78.50 GHz
     - 6.54 dB
     - 17.83 dB
     - -6.23 dB
     - 4.73 dB
     - -6.19 dB
   * - no series resistance in the off array
     - 79.00 GHz
     - 5.58 dB
     - 19.20 dB
     - -5.10 dB
     - 5.22 dB
     - -5.25 dB
   * - gate resistor 5 kOhm (the unit table's sweep)
     - 79.00 GHz
     - 8.52 dB
     - 19.14 dB
     - -5.48 dB
     - 6.05 dB
     - -5.61 dB
   * - gate resistor 20 kOhm
     - 79.00 GHz
     - 8.62 dB
     - 19.16 dB
     - -5.37 dB
     - 6.21 dB
     - -5.38 dB
   * - 2 fingers of 10 um a unit
     - 79.50 GHz
     - 8.24 dB
     - 19.15 dB
     - -5.83 dB
     - 5.94 dB
     - -5.81 dB
   * - tile plan of the same units
     - 79.25 GHz
     - 7.63 dB
     - 20.35 dB
     - -6.15 dB
     - 5.67 dB
     - -6.19 dB

No single term closes the gap. On the RF model the off array's series resistance costs most (2.9 dB of loss at ss), then the lines' own loss (1.9 dB) and the feed inductance (1.8 dB of loss and 1.9 dB of S22). The off array's series resistance is now mostly the devices' own substrate network, so a larger gate resistor does not recover it. A 5 or 20 kOhm resistor raises the unit's Coff more than its Q and loses 0.04 to 0.14 dB. The 2-finger unit of 10 um, the best Ron times Coff of the sweep, gains 0.24 dB. The tile plan of the same units, with a feed 2.2 pH shorter, gains 0.85 dB and 1.2 dB of isolation.

8. Not modelled
===============

The model leaves out the items below, and each is a pending row or a listed miss.

- duris_spdt is not drawn and the lines step does not read the drawn branches yet, so the feed is the design file's bound and the array's drawn plan, not a drawn branch (``duris:cell:duris_spdt``, ``duris:step:lines``). The extracted branch cells add 0.5 Ohm to the DC block and 0.7 Ohm to the stub end, which the sizer does not carry (doc/branch_cells.rst, Section 2).
- The sp and acsk benches that would judge the figures on extracted branches are not written (``duris:bench:sp``, ``duris:bench:acsk``).
- The bus model's Coff share at ss with high-resistance wiring runs 6 to 24 % below the extraction for rows of 6 to 26 units, and at ff with low-resistance wiring 17 to 27 % above it (views/bus_model.csv, tests/misses.txt).
- The bus model's off-state series resistance is taken from the units, whose ring tie lowers it, and from the buses. At 13 units and tt it reads 3.34 Ohm against 3.38 Ohm extracted (make wiring).
- The proof bench compares the sizer's array Coff with the compiled and extracted arrays at tt, ss and ff. The sizer is 0.21, 0.25 and 0.18 % high (doc/branch_cells.rst, Section 3). At tt its Ron of 3.03 Ohm is 2.5 % below make wiring's extraction of the 13-unit array (3.10 Ohm), which no bench checks.
