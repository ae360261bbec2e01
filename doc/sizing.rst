===================
DURIS switch sizing
===================

1. Sized switch
===============

``duris size`` (``make size``, also run by ``make``) chooses the unit count of each branch array, the stubs' tuning frequency, the stub's return, the array's floorplan and the unit, from the extracted unit table (views/unit_table.csv), the array bus model (doc/unit_wiring.rst, Section 9), the line model of Section 2, the feed model of Section 3 and the kit's cap_rfcmim. It writes build/size/spdt.json, from which the compiler takes the unit count, the plan, the stub return and the branch geometry. The design file holds the unit, the bands, port impedances, margins, largest unit count, tuning range, stub impedance, capacitor plates and feeds and the landing bound, and the limits come from the specification's limits file.

The default design, sized by ``make size`` on 2026-12-22 with the drawn branch node and stub end in the model (design review R27 to R29), is given below. Both branches are equal.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - units a branch
     - 17 units of 2 fingers of 5 um with a 3 kOhm gate resistor (170 um of gate), drawn as a 6 by 3 tile
   * - stub tuning frequency
     - 81.50 GHz
   * - quarter-wave lines
     - 50 Ohm, 17.34 um wide, 560.0 um long, eps_eff 2.944
   * - stubs
     - 50 Ohm, 17.34 um wide, 52.8 um long, 36.0 pH for the 106.0 fF at the node at tt (the off array through its feed, and the node's and port's wiring)
   * - stub return
     - cap_rfcmim of 40 um with a 10 um feed, +10.62 Ohm at 81.50 GHz and tt with its wiring (0.11 Ohm) and the stub pad's 14.0 fF
   * - DC blocks
     - cap_rfcmim of 15 um with a 2 um feed at TX and RX, turned so that MINUS faces the node; a capacitor return needs none at ANT
   * - branch feed
     - 0.04 Ohm and 3.22 pH (top stack 0.67 pH, hub stacks 0.21 pH, drain rails and spine 2.33 pH), the line ending over the array's middle
   * - link from node to DC block
     - 20.78 um of 4 um wide TopMetal2, 0.67 Ohm and 7.05 pH at tt
   * - node and port wiring (Magic)
     - node 9.39 fF to gnd, 3.60 fF to the drain, 1.25 fF across the block, port side 3.51 fF
   * - array at tt (bus model)
     - Ron 4.02 Ohm, Coff 86.7 fF, off-state series resistance 3.42 Ohm
   * - array at ss_high (bus model)
     - Ron 6.12 Ohm, Coff 90.8 fF, off-state series resistance 3.91 Ohm

The worst figures of the 3-port model in that run are listed below beside those of the sizing before this change, whose model left out the node and stub end (the 6 kOhm unit, a 40 um stub end on a 5 um feed, tuned at 82.25 GHz). Each figure is the worst point of 71 to 76 GHz and 81 to 86 GHz in 0.5 GHz steps over both switch states. The targets are the specification's limits with the design file's margins (1 dB on isolation, 0.5 dB on S11 and S22, none on insertion loss).

.. list-table::
   :header-rows: 1

   * - corner
     - insertion loss
     - isolation
     - S11
     - S22
   * - tt
     - 4.12 dB (3.93 dB before)
     - 21.50 dB (21.60 dB)
     - -13.58 dB (-14.25 dB)
     - -11.38 dB (-11.48 dB)
   * - tt, control at 1.08 V
     - 4.16 dB
     - 20.65 dB
     - -13.82 dB
     - -11.37 dB
   * - ss, high-resistance wiring
     - 5.33 dB (5.16 dB)
     - 18.86 dB (19.02 dB)
     - -14.42 dB (-14.71 dB)
     - -11.06 dB (-10.63 dB)
   * - ff, low-resistance wiring
     - 3.42 dB (3.16 dB)
     - 22.95 dB (22.95 dB)
     - -11.82 dB (-12.34 dB)
     - -10.46 dB (-10.53 dB)
   * - target
     - at most 4.0 dB
     - at least 19.0 dB
     - at most -10.5 dB
     - at most -10.5 dB

With the drawn branch in the model, no capacitor return of the swept space holds isolation, S11 and S22 with their margins. The chosen design misses the isolation target at ss by 0.14 dB and the S22 target at ff by 0.04 dB, each still inside its limit, and both stand in signoff/pending (``duris:size:isolation``, ``duris:size:s22``). A via-stack return holds all three by 0.08 dB with 18 units, and is kept as a compared variant (Section 5). Insertion loss misses 4.0 dB at tt by 0.12 dB and at ss by 1.33 dB. The least tt loss of any design tried that holds the three with their margins is 4.20 dB (17 units of the 5 kOhm unit, via stack), and 3.82 dB holding them at their limits alone (15 units, 40 um plate on a 10 um feed), so the row at tt is out of reach with the margins held.

The 6 kOhm unit ranked below the 3 kOhm unit of the sweep by more than switch.unit_choice_db once the node was in the model, so the design file's gate resistor was changed to 3 kOhm. The redrawn branch and the model's choices are given in doc/branch_cells.rst, Section 5.

The 2-finger unit carries more wiring of its own than the 4-finger unit, and its extracted array sits about 38 % over its schematic in Coff. The sizer's figures take the extracted unit and the bus model, so the switch's figures include that wiring, but the proof's coff_agreement, already missed, is missed by more (doc/branch_cells.rst, Section 3).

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

The branch feed is the series path from the line's end to the array's units, which the sign-off extraction carries without inductance. The line ends right over the array's feed point, the middle of its TopMetal1 spine (doc/array_buses.rst, Section 6), so the design file's landing bound is 0 um. Under the line's end the array compiler draws a TopMetal1 pad of the design file's size (10 by 12 um), merged with the spine and the hubs it meets, and the TopVia2 cuts over it carry the whole feed current. lines.array_feed gives three parts, listed below with the sized tile's figures at tt.

.. list-table::
   :header-rows: 1

   * - part
     - model
     - resistance
     - inductance
   * - top stack
     - TopVia2 from the pad up to the line, Rosa's formula for a rectangular bar; only its 30 cuts count in R, because the bus model holds the array from TopMetal1 down
     - 0.037 Ohm
     - 0.67 pH
   * - hub stacks
     - each row's stack from its rail up to the spine, weighted by the square of the row's share of the current
     - none (in the bus model)
     - 0.21 pH
   * - drain rails and spine
     - loop inductance of the rails over the ground bar and of the spine over the edge columns, by geometric mean distances, each segment weighted by the square of its share of the current
     - none (in the bus model)
     - 2.33 pH

The feed is 3.22 pH, above the 3 pH target, because the 6 by 3 tile of 2-finger units has rails of six units. study/feed_grids.py draws the 17 units with 3 to 9 columns and retunes the sized return for each. Its run of 2026-12-22 (build/study/feed/grids.csv) is listed below. It was made on the earlier sizing of the 6 kOhm unit, with a 40 um stub end on a 5 um feed and without the branch node in the model, whose 6 by 3 tile had a 4.02 pH feed, and it was not run again on the present sizing. On that sizing the 6 by 3 tile that the compiler draws gave the least feed and the only held design.

.. list-table::
   :header-rows: 1

   * - grid
     - feed
     - Coff at tt
     - off-state series R at tt
     - least held margin
     - insertion loss at ss
   * - 3 by 6
     - 4.87 pH
     - 96.0 fF
     - 2.59 Ohm
     - -0.80 dB (S22 at ss)
     - 5.39 dB
   * - 4 by 5
     - 4.43 pH
     - 93.9 fF
     - 2.70 Ohm
     - -0.46 dB (S22 at ff)
     - 5.28 dB
   * - 5 by 4
     - 4.74 pH
     - 91.4 fF
     - 2.85 Ohm
     - -0.40 dB (S22 at ss)
     - 5.29 dB
   * - 6 by 3 (drawn)
     - 4.02 pH
     - 89.1 fF
     - 3.00 Ohm
     - +0.02 dB (isolation at ss)
     - 5.16 dB
   * - 7 by 3
     - 4.18 pH
     - 89.2 fF
     - 3.01 Ohm
     - +0.00 dB (isolation at ss)
     - 5.19 dB
   * - 9 by 2
     - 5.37 pH
     - 87.1 fF
     - 3.19 Ohm
     - -0.12 dB (isolation at ss)
     - 5.37 dB

The 9-unit tile of 4-finger units that the search passed on the way gave 2.71 pH, and the row of 13 that was sized before 6.72 pH (landing 0.72, hub stack 1.52 and rail 4.48 pH). With the 6 by 4 um hub as the landing the top stack had 6 cuts and 0.18 Ohm, which cost 0.15 dB of isolation at ss. Rosa's formula runs above the cross-section integral for stacks as short as these, which is a listed miss of tests/test_lines.py. The Metal1 plane between the array's gnd side and the line's return is not modelled yet (pending ``duris:review:R12``).

The branch cell places its node pad over the feed point and reaches the DC block on TopMetal2 clear of the array (doc/branch_cells.rst, Section 1). The sizer carries that link as a series R and L from the line model between the node and the DC block, the shorter of the two ways the branch cell can draw it.

4. Capacitors and stub returns
==============================

The DC blocks, and the stub ends where the return is a capacitor, are the kit's cap_rfcmim, whose model holds the plate and feed inductance. duris/mim.py runs it in ngspice at each sign-off corner (cap_typ at 27 C, cap_wcs at 125 C, cap_bcs at -40 C) over one sweep that holds every band point and tuning frequency, as a one-port for the stub end and as a two-port Y matrix for the DC block. The 15 um plate with a 2 um feed gives the figures below.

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

The stub's far end reaches the Metal1 plane either by a via stack or by a cap_rfcmim, and the sizer weighs every return on its 3-port figures. The via stack fills every cut level from TopMetal2 down to Metal1 under a square of the stub's width (lines.stub_via_return), 0.046 Ohm and 1.40 pH, held by a hand calculation in tests/test_lines.py. A via-stack return joins ANT to gnd in DC, so the model then puts a DC block of the same plate and feed in series with ANT (design review R23). The capacitors are the plates of the design file (10, 15, 26 and 40 um), each with those of the feeds of 2, 5, 10 and 20 um that fit both the plate and the stub pad's patch, and with the widest feed that fits both, run in ngspice at each corner as the DC blocks are. tests/test_mim.py compares the 26 um plate with a 10 um feed in a deck written apart from the sizer (0.551 + j5.117 Ohm at 78 GHz and tt). The best design of each return on the tile in the ``make size`` run of 2026-12-23, which gave the same sizing as Section 1, is listed below for the via stack and for the widest feed of each plate, with every 40 um form. The insertion loss at tt is the ranked one, the worse of the control at 1.2 V and at 1.08 V.

.. list-table::
   :header-rows: 1

   * - stub return
     - units
     - tuning
     - least held margin
     - insertion loss at tt
     - insertion loss at ss
   * - via stack, DC block at ANT (compared only)
     - 18
     - 80.00 GHz
     - +0.08 dB (S22 at ff)
     - 4.41 dB
     - 5.74 dB
   * - 10 um plate, 8.8 um feed
     - 14
     - 75.25 GHz
     - -1.80 dB (isolation at ss)
     - 4.48 dB
     - 5.49 dB
   * - 15 um plate, 13.8 um feed
     - 16
     - 78.25 GHz
     - -0.98 dB (S22 at ss)
     - 4.34 dB
     - 5.60 dB
   * - 26 um plate, 16.3 um feed
     - 17
     - 80.50 GHz
     - -0.23 dB (isolation at ss)
     - 4.28 dB
     - 5.52 dB
   * - 40 um plate, 2 um feed
     - 17
     - 81.00 GHz
     - -0.18 dB (isolation at ss)
     - 4.38 dB
     - 5.55 dB
   * - 40 um plate, 5 um feed
     - 17
     - 81.25 GHz
     - -0.16 dB (isolation at ss)
     - 4.20 dB
     - 5.36 dB
   * - 40 um plate, 10 um feed (sized)
     - 17
     - 81.50 GHz
     - -0.14 dB (isolation at ss)
     - 4.16 dB
     - 5.33 dB
   * - 40 um plate, 16.3 um feed
     - 17
     - 81.50 GHz
     - -0.15 dB (isolation at ss)
     - 4.17 dB
     - 5.34 dB

The small plates sit near their own series resonance, whose reactance slope narrows the band and fails S22 or isolation. The 40 um plates resonate below 30 GHz, so their reactance is an inductance that shortens the stub. They lose 0.24 dB less at tt and 0.41 dB less at ss than the via stack with its ANT block, which alone holds the three figures with their margins and is never chosen (Section 5). A wide feed lowers the plate's resistance but adds inductance, and 10 um is the best of the sweep. build/size/spdt.json lists all 16 returns.

5. Model and rule
=================

The 3-port model joins ANT to both quarter-wave lines, through the ANT DC block where the stub return is a via stack. At each branch node the array sits behind its feed, the stub runs to its return, and the link and DC block lead to port 2 (TX) or port 3 (RX). All ports are 50 Ohm. In the state TX on, the TX array is off and the RX array is on, and the other state is the mirror. Insertion loss is taken from ANT to the on port, isolation to the off port, S11 at ANT and S22 at the on port.

The model is duris/threeport.py. Each array is the bus model's figure at 78 GHz, fitted as a conductance with a parallel capacitance when on and as a series resistance and capacitance when off. The branch node also carries what the branch cell draws there, from a Magic extraction of the branch that the compiler draws for each candidate (doc/branch_cells.rst, Section 5): the node's wiring to gnd as a shunt, its capacitance to the drain across the feed, the wiring across the DC block and the port side's wiring to gnd after the block. The DC block's pins follow branch.block_plus, so a turned block puts the kit's MINUS at the node. A capacitor stub end is the kit's capacitor behind the stub end's wiring (pad cuts, TopMetal1 feed, both PCell feeds and the ground stack, by squares and cuts), with the stub pad's extracted capacitance across the stub pin. The sizing corners and the wiring corners they take are listed below.

.. list-table::
   :header-rows: 1

   * - sizing corner
     - devices and capacitors
     - wiring of the arrays and lines
     - checked figures
   * - tt
     - tt, cap_typ, 27 C
     - nominal
     - S11, S22, insertion loss (the stub is tuned here)
   * - ss
     - ss, cap_wcs, 125 C
     - the kit's high-resistance variant at 125 C
     - isolation, S11, S22, insertion loss
   * - ff
     - ff, cap_bcs, -40 C
     - the low-resistance variant at -40 C
     - S11, S22, insertion loss
   * - tt_1v08
     - tt, cap_typ, 27 C, the on array at the Monte Carlo row's 1.08 V
     - nominal
     - ranks the held designs

For each plan (row and tile), unit count from 1 to the design file's largest (24), stub return and tuning frequency from 74 to 90 GHz in 0.25 GHz steps, the stub is cut on tt figures. Its inductance is L = 1/(omega^2 C) at the tuning frequency, where C is the capacitance the off array shows at the node through its feed, and its length is l = lambda/(2 pi) atan((omega L - X)/Z), with X the return's reactance at the tuning frequency and Z the stub's impedance. The line impedance is Z0 = sqrt(ZL ZS), and its length is a quarter wave at 78 GHz.

The rule ranks designs as follows. Isolation at ss and S11 and S22 at every corner are held first, each with its margin. Among the designs that hold all of them, the one of least insertion loss at tt wins, taking the worse of the control at 1.2 V and at 1.08 V, the Monte Carlo row's condition. Insertion loss is out of reach at ss in every swept design, so ranking on the worst corner would rank on ss (design review R29). Where none holds them, the one of greatest least margin over those three figures wins, and then the one of less worst loss. The design file's switch.tt_loss_margin_db (0.07 dB, which covers the Monte Carlo spread and the ANT stem of duris_spdt) is kept below the limit at tt, and the report says whether the chosen design holds it. A via-stack return is sized and reported, but with mim.via_return = "compared" it is never chosen, because its DC block at ANT and its stack are drawn in duris_spdt and the sp bench does not place them. The tuning of best rank is kept for each count, return and plan, and the design of best rank over all of them is the sizing. A missed figure must stand in signoff/pending under ``duris:size:``, and a listed figure that is met fails the run, so the list holds no stale row.

The search runs the parts through plain ABCD and Y matrices over every tuning at once, because scikit-rf's cascades took about 25 ms a switch state. The chosen design is then run again through scikit-rf, and the sizer stops if any worst figure differs by more than 1e-6 dB. The node's extraction takes about 1.4 s a candidate, and a full ``make size`` takes about five minutes on one core.

The checks are in tests/test_size.py. The nodal model, the scikit-rf network and a nodal analysis written in the test agree within 1e-9 in S for both states, with and without an ANT block. The rule is tested with designs that trade the rows in both orders: one that holds isolation (or S11, or S22) just inside its target and misses loss by 0.01 dB against one that misses it by 0.01 dB and meets loss, and the first must win in either order. Among held designs the lower tt loss wins, also against a design of lower ss loss, the worse of the two tt points ranks, and among missed ones the greater margin wins, again in both orders. The tt margin is tested just held and just past, and a sizing without the 1.08 V point fails. A turned DC block must swap its Y matrix's pins. A test places the array of design review R4 at ss with a stub tuned at 78 GHz, finds its worst S22 at 86 GHz and lowers it by more than 0.5 dB with a higher tuning frequency. Worst points, worst states, least margins and the worst loss are fed unequal values in both orders, each target is tested just past its limit, and a garbled unit table, a missing limits row and an unknown pending item fail. The stub equations are held by a hand calculation and by the reference thesis's table, as follows.

The thesis "E-Band SPDT RF Switch for a Class F PA in III-V Nanowire MOSFET Technology" lists in Table 3.1 (Section 3.5) the stub inductance for five values of Coff at 78 GHz. tests/fixtures/cut_stub_table.py cuts that table from the reference copy into tests/fixtures/stub_table.txt, and tests/test_stub_table.py recomputes every row. 41.6 fF gives 100.08 pH against 100 pH, every row is within 0.08 % of its listed inductance, and every listed stub length in wavelengths is met within the table's rounding.

6. Search and floor
===================

The least held margin and the insertion loss of each unit count on the tile with the sized return (40 um plate, 10 um feed), at each count's best tuning, are listed below from the ``make size`` run of 2026-12-23 (the same sizing as Section 1).

.. list-table::
   :header-rows: 1

   * - units
     - tuning
     - least held margin
     - at the limits alone
     - insertion loss at tt, ss, ff
   * - 15
     - 82.25 GHz
     - -0.91 dB (isolation at ss)
     - +0.09 dB
     - 3.84, 5.00, 3.18 dB
   * - 16
     - 82.00 GHz
     - -0.50 dB (isolation at ss)
     - +0.50 dB
     - 3.97, 5.15, 3.32 dB
   * - 17
     - 81.50 GHz
     - -0.14 dB (isolation at ss)
     - +0.46 dB
     - 4.12, 5.33, 3.42 dB
   * - 18
     - 80.75 GHz
     - -0.19 dB (S22 at ss)
     - +0.31 dB
     - 4.29, 5.53, 3.51 dB
   * - 19
     - 80.75 GHz
     - -0.81 dB (S22 at ss)
     - -0.31 dB
     - 4.46, 5.71, 3.69 dB

Isolation at ss rises about 0.4 dB a unit of 2 fingers, while S22 at ss falls past 17 units, so no count holds both with their margins and 17 units has the greatest least margin. The row of 17 units with the same return gives 6.03 dB at ss and a held margin of -0.74 dB, because its rail is twice as long.

The swept units of the characterisation were searched on the tile at counts of about the same gate width. Each swept unit takes the design unit's ratio between its nominal view and the high- and low-resistance and tied views, because only the design unit is extracted in those. The design unit stays unless a swept unit ranks better by more than the design file's unit_choice_db (0.1 dB). The units of the same run are listed below, each with its best design. The insertion loss at tt is the ranked one, the worse of the control at 1.2 V and at 1.08 V.

.. list-table::
   :header-rows: 1

   * - unit
     - units
     - stub return
     - least held margin
     - insertion loss at tt
     - insertion loss at ss
   * - 2 fingers of 5 um, 3 kOhm (design unit)
     - 17
     - 40 um plate, 10 um feed
     - -0.14 dB
     - 4.16 dB
     - 5.33 dB
   * - gate resistor 5 kOhm
     - 17
     - 40 um plate, 10 um feed
     - -0.14 dB
     - 4.16 dB
     - 5.37 dB
   * - gate resistor 1.5 kOhm
     - 17
     - 40 um plate, 10 um feed
     - -0.15 dB
     - 4.36 dB
     - 5.48 dB
   * - 4 fingers of 5 um, 1.5 kOhm
     - 9
     - 40 um plate, 16.3 um feed
     - -0.16 dB
     - 4.27 dB
     - 5.41 dB
   * - 4 fingers of 2.5 um
     - 17
     - 40 um plate, 10 um feed
     - -0.30 dB
     - 4.42 dB
     - 5.65 dB
   * - gate resistor 10 kOhm
     - 16
     - 40 um plate, 10 um feed
     - -0.63 dB
     - 4.31 dB
     - 5.61 dB
   * - 1 finger of 10 um
     - 14
     - 40 um plate, 16.3 um feed
     - -1.04 dB
     - 5.25 dB
     - 6.56 dB
   * - 8 fingers of 1.25 um
     - 15
     - 40 um plate, 16.3 um feed
     - -1.04 dB
     - 4.47 dB
     - 5.69 dB
   * - gate resistor 20 kOhm
     - 14
     - 40 um plate, 16.3 um feed
     - -1.44 dB
     - 3.96 dB
     - 5.25 dB

No swept unit ranks better than the design unit by more than 0.1 dB. The held margins are read to more digits than the table shows: the design unit's is -0.1444 dB and the 5 kOhm unit's -0.1447 dB, so the design unit also ranks first on margin.

The least insertion loss of any design tried that holds isolation, S11 and S22 with their margins (both plans, every count, every return, every swept unit, each at its best tuning) is 4.20 dB at tt, 5.58 dB at ss and 3.30 dB at ff, all with 17 units of the 5 kOhm sweep unit and a via-stack return at 80.25 GHz, which the sizer compares and does not choose (Section 5). At tt, with the control at 1.2 V, it is 0.20 dB above 4.0 dB, and at ss 1.58 dB. Holding the three figures only at their limits, it is 3.82 dB at tt (15 units of the 5 kOhm unit, 40 um plate on a 10 um feed), 5.00 dB at ss (15 design units, the same return) and 3.06 dB at ff (15 units of the 5 kOhm unit, via stack). The off array's substrate loss, the leak into the on branch and the lines' own loss set it (Section 7), and none is a term that the layout can cut. The recorded attempts are listed below.

.. list-table::
   :header-rows: 1

   * - attempt
     - design
     - insertion loss at tt, ss, ff
     - isolation at ss
     - S22 worst
   * - first sizing (make size, 2026-12-21)
     - 13 units in a row, default device model, 15 um stub end, 6.7 pH feed
     - 7.42, 9.66, 7.19 dB
     - 19.21 dB
     - -4.26 dB
   * - RF-model re-size (make size, 2026-12-22)
     - 13 units in a row, RF model, 15 um stub end, 6.7 pH feed
     - 6.91, 8.48, 6.13 dB
     - 19.16 dB
     - -5.66 dB
   * - 2-finger tile, without the branch node in the model (make size, 2026-12-22)
     - 17 2-finger 6 kOhm units as a tile, 40 um stub end on a 5 um feed, 4.0 pH feed
     - 3.93, 5.16, 3.16 dB
     - 19.02 dB
     - -10.53 dB
   * - the drawn node and stub end in the model (make size, 2026-12-22, the present sizing)
     - 17 2-finger 3 kOhm units as a tile, 40 um stub end on a 10 um feed, 3.2 pH feed
     - 4.12, 5.33, 3.42 dB
     - 18.86 dB
     - -10.46 dB

The same run compares one stub at ANT with one stub a branch, as the first case of the sizing study. The ANT stub's length is searched up to half a wave for the least worst insertion loss at tt (408 um). It gives 7.66 dB of insertion loss and -4.84 dB of S11 at tt, against 4.12 and -13.58 dB with a stub at each branch node.

7. Loss budget
==============

study/sizing_levers.py splits the power incident at ANT at each corner's worst insertion-loss point into the share that each part takes, from the node voltages and currents of the sized switch (size.power_budget). The shares and the delivered power add up to one, and the delivered power equals the squared magnitude of S21 (tests/test_size.py). The dB column gives each term its share of the insertion loss in proportion to its power. The run of 2026-12-22 on the sizing of Section 1, with the drawn node and stub end in the model (build/study/sizing/budget.csv), gives the budget below.

.. list-table::
   :header-rows: 1

   * - term
     - tt, 86 GHz, TX on
     - ss, 86 GHz, TX on
     - ff, 71 GHz, TX on
   * - reflected at ANT
     - 3.9 %, 0.26 dB
     - 3.6 %, 0.27 dB
     - 6.6 %, 0.41 dB
   * - quarter-wave line
     - 12.5 %, 0.84 dB
     - 16.4 %, 1.23 dB
     - 6.7 %, 0.42 dB
   * - feed
     - 0.2 %, 0.01 dB
     - 0.2 %, 0.01 dB
     - 0.1 %, 0.01 dB
   * - off array
     - 17.8 %, 1.20 dB
     - 17.4 %, 1.31 dB
     - 11.7 %, 0.74 dB
   * - stub line
     - 3.3 %, 0.22 dB
     - 3.6 %, 0.27 dB
     - 4.0 %, 0.25 dB
   * - stub return (40 um plate, 10 um feed, with its wiring)
     - 5.0 %, 0.33 dB
     - 4.0 %, 0.30 dB
     - 8.4 %, 0.53 dB
   * - link and DC block at the port
     - 1.2 %, 0.08 dB
     - 1.1 %, 0.08 dB
     - 1.2 %, 0.08 dB
   * - leak into the on branch
     - 17.5 %, 1.18 dB
     - 24.5 %, 1.85 dB
     - 15.7 %, 0.99 dB
   * - insertion loss
     - 4.12 dB
     - 5.33 dB
     - 3.42 dB

The off array's series resistance, mostly the devices' own substrate network, and the leak into the on branch are the largest terms. At 86 GHz the quarter-wave line no longer turns the on array's short into an open, and the on branch takes that power in its line, array and port. The lines come next, because the thin Metal1 plane gives them a Q of about 12. There is no DC block at ANT with a capacitor return. The capacitor return with its wiring takes 0.3 to 0.5 dB, the link and the port's DC block together under 0.1 dB, and the feed 0.01 dB.

The same study removes one term at a time, retunes the stub and gives the worst figures (build/study/sizing/levers.csv), as listed below.

.. list-table::
   :header-rows: 1

   * - change
     - tuning
     - IL at tt, ss, ff
     - isolation at ss
     - S22 at ss
   * - as sized
     - 81.50 GHz
     - 4.12, 5.33, 3.42 dB
     - 18.86 dB
     - -11.06 dB
   * - no feed inductance
     - 82.00 GHz
     - 3.84, 4.99, 3.26 dB
     - 18.36 dB
     - -12.08 dB
   * - no feed resistance
     - 81.50 GHz
     - 4.11, 5.31, 3.41 dB
     - 18.90 dB
     - -11.07 dB
   * - lossless stub return
     - 81.25 GHz
     - 3.70, 4.92, 2.93 dB
     - 18.86 dB
     - -11.61 dB
   * - lossless quarter-wave lines
     - 82.50 GHz
     - 3.22, 3.95, 2.95 dB
     - 17.89 dB
     - -10.75 dB
   * - lossless stubs
     - 81.50 GHz
     - 3.84, 4.95, 3.16 dB
     - 18.88 dB
     - -11.69 dB
   * - no series resistance in the off array
     - 80.75 GHz
     - 2.91, 3.54, 2.52 dB
     - 19.23 dB
     - -10.62 dB
   * - lossless DC blocks
     - 81.25 GHz
     - 4.04, 5.25, 3.32 dB
     - 18.69 dB
     - -10.56 dB
   * - no block link
     - 82.00 GHz
     - 4.10, 5.28, 3.39 dB
     - 18.71 dB
     - -10.14 dB

No single term that the layout controls closes the gap at ss. Lossless lines or an off array without series resistance would meet 4.0 dB at ss, and neither is open to the layout. At tt, lossless lines would meet it with 3.22 dB, and a lossless stub return or stubs nearly so (3.70 and 3.84 dB), which is why the lines' own loss is the next lever (Section 7.1).

7.1 Line resistance
-------------------

After the node and stub end were carried and cut, insertion loss still misses 4.0 dB at tt, and the lines' own loss is the next term. The line model takes the conductor loss of Hammerstad and Jensen with the strip's and the plane's surface resistance averaged over the strip's width, so the Metal1 return is counted as if it were as narrow as the strip. study/line_return.py compares that with a second calculation, in which the plane carries the image current of a uniform strip, J(x) = (atan((x + w/2)/h) - atan((x - w/2)/h)) / (pi w), and its resistance is Rs times the integral of J squared. The figures at 78 GHz for the sized line are listed below (run of 2026-12-22).

.. list-table::
   :header-rows: 1

   * - calculation
     - strip (Ohm/mm)
     - Metal1 return (Ohm/mm)
     - total (Ohm/mm)
     - loss of one quarter-wave line
   * - line model
     - 4.34
     - 7.76
     - 12.11
     - 0.589 dB
   * - second, strip as the model
     - 4.34
     - 2.65
     - 6.99
     - 0.340 dB
   * - second, strip without current crowding
     - 5.81
     - 2.65
     - 8.46
     - 0.412 dB

The surface resistance is 100.8 mOhm/sq for TopMetal2 and 180.2 mOhm/sq for the 0.42 um Metal1 plane, whose thickness is about one skin depth at 78 GHz. The return current spreads over an effective width of 68.1 um against the strip's 17.34 um, so the model's return is about three times the second calculation's, and each line is 0.18 to 0.25 dB lossier in the model than in it. The sizer and the sp bench both use the line model, so both carry that difference. The plane's holes (3 um on a 20 um grid) and its edges are left out of both calculations. The model is kept as it is until a third figure decides between them, either Magic's extraction of the line-only test layout with its plane (design review R10) or scikit-rf's MLine, which takes the same Hammerstad and Jensen form and so cannot.

8. Not modelled
===============

The model leaves out the items below, and each is a pending row or a listed miss.

- duris_spdt is not drawn and the lines step does not read the drawn branches yet, so the lines and stubs come from the sizing, not from a drawn layout (``duris:cell:duris_spdt``, ``duris:step:lines``). The extracted branch cells add about 0.5 Ohm to each capacitor, which the sizer does not carry (doc/branch_cells.rst, Section 2).
- The sp and acsk benches that would judge the figures on extracted branches are not written (``duris:bench:sp``, ``duris:bench:acsk``).
- The Metal1 plane between the array's gnd side and the line's return is not in the feed (``duris:review:R12``).
- The swept units' high- and low-resistance and tied figures are scaled from the design unit's (Section 6).
- The floor is taken over each design's best tuning, not over every tuning.
