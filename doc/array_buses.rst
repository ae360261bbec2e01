==========================
DURIS shunt array buses
==========================

1. Bus plan
===========

duris_array_tx and duris_array_rx place the sizing's count of duris_unit instances in one row (plan "row", this section) or in a near-square tile (plan "tile", Section 8). The present sizing is a 6 by 3 tile of 17 2-finger 3 kOhm units (doc/sizing.rst, Section 1). The row below is given as drawn for the sizing of 2026-12-21, 13 units each, with the units left of the centre mirrored so every drain bar lies close to the centre. Its unit had 4 fingers of 5 um and a straight 1.5 kOhm rppd, and was 6.07 um wide and 7.56 um high. Its drain bar on Metal2 is 1.64 um long and 0.29 um high. The buses below are drawn by ``draw_array`` in duris/array_cell.py, with the dimensions of the [buses] table of designs/spdt_78g.toml and ``plan = "row"``.

Each drain bar is widened on Metal2 into a landing as long as the bar, which reaches from 0.95 um below the bar to 0.75 um above it. It holds 16 Via2 to a Metal3 pad of the same size, and 16 Via3 join that pad to a Metal4 rail 2.07 um high along the row (72.53 um long for 13 units). At the middle of the rail a feed stack of Metal4, Metal5 and TopMetal1, 6 um wide and 4 um high, holds 112 Via4 and 24 TopVia1. Port d is labelled on TopMetal1 over the stack, where the TopMetal2 line will land through TopVia2 (Section 6).

The unit's control contact sits at the height of its drain bar. A Metal3 control rail at that height would join every pad, so the array compiler moves it down, midway between the ring's lower side and the pads (1.565 um to 1.765 um above the row's base), and straps each control contact down to it on Metal3. A Metal4 spine 0.4 um wide at the left end joins the rail and carries the ctrl label. A control rail on Metal2, where it would cross the landings, is refused.

Ground is the units' ptap-ring mesh on Metal1. A ground bar 6 um high on Metal1 to Metal5 runs along the south side, under every ring, and a column 3 um wide on Metal1 to Metal5 stands at each end. The ports of the arrays are listed in the table below.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - place
   * - d
     - TopMetal1
     - feed stack at the middle of the rail
   * - ctrl
     - Metal4
     - control spine at the left end
   * - gnd
     - Metal1
     - pin along the whole south edge of the ground bar, text at its middle

The array of 13 units is 85.51 um wide and 13.59 um high with its ground bar and columns (1162 um2, from the built layout). The 9-unit row on which the plan was chosen (Section 4) was 61.23 um by 13.59 um, 832 um2 against 1278 um2 for the tile of Section 7 of 18 two-finger units (``signoff run`` area figures). The plan ``tile`` of the same table draws the units in the most nearly square grid whose last row is at least half full, with a rail a row, a hub a row and a TopMetal1 spine as wide as the hubs (6 um), and lands the line at the middle of the spine (Section 6). The earlier tiles of Sections 8 and 9 had a 2 um spine and took the grid without the fill rule. The sizer chooses the plan, and a sizing report that holds the key ``plan`` overrides ``buses.plan`` of the design file in the compiler and the bus model, and so in every step that reads the built arrays (``make wiring``, ``make compare`` and the proof bench).

2. Measurement
==============

Each variant is compiled into its own folder under build/study/array_buses/ and extracted with ``signoff extract`` and ``parasitics = "rc"``. study/switch_bench.py runs the bench of ``make wiring`` at tt (doc/unit_wiring.rst, Section 2): d is driven with 1 V AC at 78 GHz, with ctrl at 1.2 V for Ron and at 0 V for Coff and the off-state series resistance. With y the current into d, Ron and the series resistance are Re(1/y), and Coff is Im(y) over 2 pi f.

The bus share of a variant is its extracted figure less that of its extracted units in parallel, and it is also given as a percentage of the schematic array. The reference figures of the row of 13 4-finger units of that sizing, of the 9-unit row on which the plan was chosen, and of the tile of Section 8 are listed below (``make wiring`` and study/floor_plans.py, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - netlist
     - Ron (Ohm)
     - Coff (fF)
     - series R off (Ohm)
   * - schematic array, 13 units of 4 fingers
     - 2.313
     - 123.0
     - 0.487
   * - 13 extracted units in parallel
     - 2.592
     - 132.73
     - 1.313
   * - extracted array, one row of 13 (present)
     - 3.128
     - 147.1
     - 1.038
   * - schematic array, 9 units of 4 fingers
     - 3.341
     - 85.15
     - 0.703
   * - 9 extracted units in parallel
     - 3.744
     - 91.89
     - 1.897
   * - extracted array, one row of 9
     - 4.221
     - 102.33
     - 1.283
   * - schematic array, 18 units of 2 fingers
     - 3.331
     - 90.47
     - 0.615
   * - 18 extracted units in parallel
     - 3.699
     - 95.35
     - 0.970
   * - extracted array, tile of Section 8 (r2_h_6x4)
     - 3.854
     - 110.81
     - 0.815

The buses are allowed half of the array budgets of designs/spdt_78g.toml, that is 5 % of the schematic Ron and 4 % of its Coff (0.116 Ohm and 4.92 fF for the row of 13, 0.167 Ohm and 3.41 fF for the row of 9). The buses of the row of 13 take 0.536 Ohm (23.2 %) and 14.37 fF (11.7 %), those of the row of 9 took 0.477 Ohm (14.3 %) and 10.44 fF (12.3 %), and the units alone already take 7.9 % of Coff. The Ron share grows with the row, because the rail is longer. ``duris wiring`` gives the same array figures as the study at tt. The off-state series resistance of the units alone is higher than the array's, because each lone unit reaches ground through its own ring to one corner.

3. Floor analysis
=================

The floor of a plan is the least Coff that its units and drain wiring can give, before any via stack is placed for the feed. ``make floor`` (``duris floor DESIGN``, duris/floor.py) works it out for nine plans and writes build/floor/floor.csv. Each plan keeps the design's total gate width of 180 um, in units of 2, 4 or 12 fingers, and each unit keeps the product of its gate resistor and gate width, so its off-state Q stays.

The units' own share is N times the extracted unit's Coff less the device's, from the finger-count sweep of the unit table at nominal wiring. The least drain wiring is made of the parts below.

* A rail along each row from its first drain bar to its last, with the units left of the centre mirrored.
* For a tile, a spine of one unit height a row gap. For two rows facing one rail, each drain bar extended across its ring to the rail, as long as the bar. The far row's return to the ground bar is ground metal and adds no drain capacitance, so it is left out with the rest of the ground metal.
* At each unit, a square array of cuts on every level from Metal2 up to the rail metal, with a pad of its size on each metal between.

The rail metal (Metal3 to TopMetal1), its width and the cut count are chosen together for the least capacitance, with the drain wiring's Ron share held at half of the array's Ron budget (5 % of the schematic Ron). A rail fed at its middle and loaded evenly is taken at a twelfth of its end-to-end resistance. Capacitance is the bus model's plate per area and fringe per edge to the substrate from the kit's ITF (doc/unit_wiring.rst, Section 9). The feed stack, the control rails, ground metal and coupling to the units' metal beneath are left out, because every plan needs them, so the floor is a lower bound. The tap rule is run on each unit, and a unit that fails it cannot be drawn.

On the RF model, with one device a finger as the schematic, ``make floor`` of 2026-12-22 at the sized 13 units gives tile_4 the least tap-clean floor at tt, 15.2 % (13.7 % at ss, 16.2 % at ff), then facing_4 at 16.2 % and row_4 at 18.4 %. The 2-finger plans sit at 28.7 to 40.7 %, because the lone 2-finger unit's own share rises on the RF model, and the 12-finger plans are left out, since their unit fails the tap rule in characterise. Every floor is above the 10 % of coff_agreement and the gate of 8 %.

The floors of ``make floor`` on 2026-12-21, on the default model, are listed in the table below, as a percentage of the schematic array Coff.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 18 10 10 10

   * - plan
     - units
     - tap rule (um)
     - least drain wiring
     - floor tt
     - floor ss
     - floor ff
   * - tile_2
     - 18 x 2
     - 2.010
     - Metal3, 1.57 um, 88.9 um
     - 16.6 %
     - 16.3 %
     - 16.5 %
   * - facing_2
     - 18 x 2
     - 2.010
     - Metal3, 3.42 um, 39.1 um
     - 20.1 %
     - 19.7 %
     - 20.1 %
   * - row_2
     - 18 x 2
     - 2.010
     - Metal3, 5.29 um, 84.5 um
     - 20.1 %
     - 19.6 %
     - 20.1 %
   * - tile_4
     - 9 x 4
     - 2.795
     - Metal3, 1.28 um, 52.6 um
     - 14.7 %
     - 14.0 %
     - 14.8 %
   * - facing_4
     - 9 x 4
     - 2.795
     - Metal3, 1.93 um, 24.0 um
     - 15.7 %
     - 14.9 %
     - 15.8 %
   * - row_4
     - 9 x 4
     - 2.795
     - Metal3, 3.21 um, 48.2 um
     - 15.6 %
     - 14.8 %
     - 15.6 %
   * - tile_12
     - 3 x 12
     - 3.575, fails
     - Metal3, 1.02 um, 27.2 um
     - 11.6 %
     - 10.0 %
     - 12.2 %
   * - facing_12
     - 3 x 12
     - 3.575, fails
     - Metal3, 1.40 um, 13.9 um
     - 12.4 %
     - 10.8 %
     - 13.0 %
   * - row_12
     - 3 x 12
     - 3.575, fails
     - Metal3, 1.97 um, 24.1 um
     - 11.6 %
     - 10.0 %
     - 12.2 %

Every floor lies above the 8 % gate. The units' own share grows with the finger count (5.1 % for 2 fingers, 7.9 % for 4 and 8.0 % for 12 at tt), because every drain strip past the first needs its bar across a source strip, while the drain wiring falls from 11.5 % to 3.7 %. Two rows facing one rail need longer drain wiring than the tile of the same unit, because the Ron allowance makes a single rail wide and every drain bar runs on across its ring (review R17).

The 12-finger unit has the lowest floor but its active is 6.4 um wide, so its middle is 3.575 um from the nearest ring contact against the 3.0 um of the design file. A 6-finger unit reads 3.305 um and also fails. The 4-finger unit passes at 2.795 um with its resistor straight and fails at 3.030 um with it folded once, so the resistor is drawn straight. The 2-finger unit of this table is the one the design file gives with 2 fingers (a straight 3 kOhm resistor, 5.05 um by 8.57 um), not the folded one of Sections 7 and 8, and its own share is 0.25 fF lower.

The two tap-clean plans of lowest floor are tile_4 and row_4.

4. Drawn candidates and the choice
==================================

study/floor_plans.py draws and extracts tile_4 and row_4, and the tile of Section 8 (tile_2) for reference, with the same bus dimensions, and measures them with the bench of ``make wiring`` at tt, ss_high and ff_low. It also gives the bus model's figures from the geometry that duris/array_cell.py records. The run of 2026-12-21 is listed in the table below, with each figure's ratio to the schematic array in brackets.

.. list-table::
   :header-rows: 1
   :widths: 12 8 13 13 13 9 9 9

   * - plan
     - corner
     - Ron (Ohm)
     - Coff (fF)
     - series R off (Ohm)
     - model Ron
     - model Coff
     - model R off
   * - tile_2
     - tt
     - 3.854 (1.157)
     - 110.80 (1.225)
     - 0.815 (1.326)
     - 3.828
     - 113.30
     - 0.833
   * - tile_2
     - ss_high
     - 5.815 (1.221)
     - 118.60 (1.246)
     - 1.146 (2.326)
     - 5.781
     - 120.60
     - 1.252
   * - tile_4
     - tt
     - 3.990 (1.194)
     - 103.50 (1.215)
     - 0.964 (1.371)
     - 3.950
     - 103.30
     - 1.705
   * - tile_4
     - ss_high
     - 6.175 (1.287)
     - 110.60 (1.230)
     - 1.413 (2.503)
     - 6.109
     - 107.60
     - 2.643
   * - row_4
     - tt
     - 4.221 (1.264)
     - 102.30 (1.202)
     - 1.283 (1.825)
     - 4.134
     - 101.20
     - 1.951
   * - row_4
     - ss_high
     - 6.645 (1.386)
     - 109.00 (1.212)
     - 1.914 (3.390)
     - 6.521
     - 104.80
     - 3.145

Neither candidate is within the 8 % gate, so the one of lowest Coff is kept as the default, and that is row_4 (+20.2 % at tt against +21.5 % for tile_4). The choice costs Ron and loss. Against tile_4, row_4 has 5.8 % more Ron at tt (0.47 Ohm more at ss_high), 33 % more off-state series resistance, and a Ron times Coff of 432 against 413 Ohm fF. Against the tile of Section 8 it saves 8.5 fF and 446 um2 for 0.37 Ohm of Ron at tt and 0.47 Ohm of off-state series resistance.

A variant of tile_4 with landings no taller than the drain bar (tile_4_flat in study/floor_plans.py) gave 102.0 fF (1.198) and 4.370 Ohm (1.308) at tt. It is not kept, because it adds 9.5 % of Ron for 1.5 % of Coff.

This is the third attempt at the Coff budget. The first round (Section 9) reached +19.9 % at best on an older unit, and the second (Section 8) +22.5 % with the kept tile, +20.2 % at best over its variants. The best figure of the third is +20.2 % on row_4, against a least floor of 14.7 %, so ``duris:wiring:array_coff`` and ``spdt:spec:coff_agreement`` stay on signoff/pending.

The bus model follows the extraction within 1.1 % on the total Coff of row_4 at tt and within 4 % at ss_high, but its off-state series resistance is 52 % high at tt on the 4-finger units, against 2 % on the tile of Section 8. Its Coff share misses by 32 % and 49 % at ss_high for 9 and 18 units (views/bus_model.csv, tests/misses.txt).

At the sized count of 13 units (doc/sizing.rst) both candidates were drawn and extracted again (``study/floor_plans.py --fingers 52 tile_4 row_4``, 2026-12-21), with the figures below.

.. list-table::
   :header-rows: 1

   * - candidate
     - corner
     - Ron extracted (ratio)
     - Coff extracted (ratio)
     - series R off extracted
   * - tile_4
     - tt
     - 2.791 (1.207)
     - 148.33 (1.206)
     - 0.713
   * - tile_4
     - ss_high
     - 4.326 (1.303)
     - 158.38 (1.220)
     - 1.045
   * - row_4
     - tt
     - 3.128 (1.353)
     - 147.10 (1.196)
     - 1.038
   * - row_4
     - ss_high
     - 4.974 (1.498)
     - 156.12 (1.203)
     - 1.601

At 13 units the row keeps the lower Coff by 1.0 point, but the tile has 11 % less Ron at tt (13 % at ss_high), 31 % less off-state series resistance and a feed 2.2 pH lower (doc/sizing.rst, Section 3). On the sizer's model the tile lowers the insertion loss at ss by 1.3 dB (doc/sizing.rst, Section 7). The plan has not been changed here, because the feed that decides it is drawn with the branch cells, and the choice on L and C together stays open (pending ``duris:review:R19``).

5. Current path to the gnd side
===============================

The feed model of the line step needs the length and width of the path from d to the gnd side, where the line's return leaves the array. The figures of the drawn plans, read from the geometry that duris/array_cell.py records, are listed in the table below. Heights are above the top of the ground bar, which is the gnd side.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 20 18

   * - plan
     - d above the gnd side (um)
     - farthest drain above the gnd side (um)
     - drain path
     - return path
   * - row_4
     - 4.1
     - 4.1, one row
     - Metal4 rail 2.07 um high, 24.1 um each side of d
     - 54.6 um of ring mesh straight onto the 6 um bar, columns 3 um wide at both ends
   * - tile_4
     - 11.7
     - 19.2, top row of one unit
     - TopMetal1 spine 2 um wide, 17.2 um long, and rails 2.07 um high, 9.0 um each side
     - ring mesh of three rows, 24.3 um wide, and columns 3 um wide, 15.1 um high
   * - tile_2
     - 11.7
     - 26.9, top row of three units
     - TopMetal1 spine 2 um wide, 24.8 um long, and rails 2.07 um high, 10.7 um each side
     - ring mesh of four rows, 28.7 um wide, and columns 3 um wide, 22.7 um high

In the default row every drain current flows along the rail and straight down through its unit to the bar, so no far row returns across the array (review R19). The lateral run along the rail is the longer path, 24.1 um each side of d over the units' Metal1.

6. Feed point and branch feed
=============================

The line's end lands over port d, which the array compiler places at the middle of the spine. With an odd number of rows, d is on the middle row's hub and the line lands on that hub's TopMetal1. With an even number, d lies between the two middle hubs, and a TopMetal1 pad of the hub's size is drawn there, grown to meet a hub nearer than the TopMetal1 space of 1.64 um (TM1.b). The single row is the one-row case of the same rule. Since the sizing of 2026-12-22 the design file also gives a landing pad (buses.feed_pad_um, 10 by 12 um), drawn at d wherever it is larger than the hub and merged with the spine and the hubs it meets, because the 6 cuts of TopVia2 that fit a 6 by 4 um hub put 0.18 Ohm in series with the array, where the pad's 30 cuts put 0.04 Ohm (doc/sizing.rst, Section 3). The figures below were taken before the pad. The tile of 13 units is 5 columns by 3 rows (rows of 5, 5 and 3 units, 36.95 um by 28.71 um, 1061 um2), with d 11.655 um above the base of the first row. The tile of 15 units is 4 by 4, with the pad from 13.435 um to 18.18 um above that base.

``lines.array_feed`` gives the parts of the branch feed from the drawn plan, from the line's end down to the units, and ``size.feed_parts`` puts the landing strip of the design file (feed.longest_um) ahead of them. The parts are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - part
     - model
     - resistance
     - inductance
   * - landing
     - TopMetal2 strip of feed.landing_width_um over the plane, feed.longest_um long, or none where the line ends over d
     - strip model
     - strip model
   * - top stack
     - TopVia2 over the TopMetal1 under d, carrying the whole current, from the bottom of TopMetal1 to the bottom of TopMetal2 (4.8 um)
     - the TopVia2 cuts
     - Rosa's bar formula
   * - hub stacks
     - each row's stack from its rail to the bottom of TopMetal1 (1.88 um) at the square of the row's share of the current, and the hub under d with its mutual inductance to the top stack at the row's share
     - none (bus model)
     - Rosa's bar formula
   * - rail
     - rails over the ground bar and the spine between the edge columns, each segment at the square of its share (``lines.rail_feed``)
     - none (bus model)
     - loop inductance

A single row therefore has Rosa's formula over the whole 6.68 um from the rail to TopMetal2, as before. Rosa's long-bar form is 29 % above the cross-section integral for a stack as short as the TopVia2 level, which is a listed miss of tests/test_lines.py. The Metal1 rings nearer the rails are left out of the return and the hub's length counts as rail, so the rail's loop is overstated.

The bus model (``buses.array_figures`` with the unit table at nominal wiring) and ``lines.array_feed`` gave the figures below at the count of 13 4-finger units then sized and tt, each run on 2026-12-22. The feed is given with the 2 um landing of the design file, and without it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - drawing
     - Ron (Ohm)
     - Coff (fF)
     - series R off (Ohm)
     - feed L (pH)
   * - row, before and after
     - 3.026
     - 116.62
     - 3.336
     - 6.72, 6.00 without landing
   * - tile 4 by 4, d on the second row, 2 um spine (before)
     - 2.747
     - 119.95
     - 2.932
     - 4.53
   * - tile 5 by 3, d on the middle row, 6 um spine (after)
     - 2.752
     - 118.52
     - 3.003
     - 3.98, 3.25 without landing

Both plans at 13 units were compiled and passed ``signoff run signoff/spdt.toml --only drc,lvs,pex`` for the unit, arrays and branches, together with ``make taps``, ``make ground`` and ``duris wiring`` (``make wiring``'s gate passes with the budgets open on signoff/pending). The tile of 15 units, which draws the pad, passed the same sign-off checks and the tap and ground rules. The extracted arrays of 13 units are listed below (tt, ``duris wiring``).

.. list-table::
   :header-rows: 1

   * - plan
     - Ron (Ohm)
     - Coff (fF)
     - series R off (Ohm)
   * - row
     - 3.104
     - 116.33
     - 3.376
   * - tile 5 by 3
     - 2.786
     - 116.75
     - 3.123

Other levers were tried on the bus model only. On the row of 13, a 2.5 um rail lowers the feed by 0.12 pH for 0.34 fF, and Metal4 and Metal5 rails lower it by 0.38 pH for 5.0 fF, so neither was drawn. On the 4 by 4 tile of 13, a spine on Metal5 and TopMetal1 lowers it by 0.10 pH for 0.45 fF.

7. Ground connectivity
======================

The ptap rings extract as the substrate node, so neither LVS nor extraction notices a row whose ground metal is cut off from the labelled bar. rules/ground.py (``make ground``, in ``make check``) therefore joins the metals and cuts from Metal1 to TopMetal2, with contacts taken as ending on Metal1 so that the ring diffusion joins nothing. It requires every metal net that holds a ptap contact to be one net, and that net to hold the gnd text of the top cell. Both arrays pass with one gnd net of 612 ptap contacts. The planted fault ground_row_cut opens the top row's ring where it meets the bar or the row below, and must fail the rule in ``signoff run``.

8. Second round, tile of 2-finger units
=======================================

The second round was run on the 2-finger unit that the arrays used before the floor analysis (5.73 um by 7.56 um, a 3 kOhm rppd folded once), starting from the first plan (r2_base). ``.venv/bin/python study/array_buses.py 'r2*'`` draws and measures every variant of this round and writes build/study/array_buses/table_r2.csv. The main variants are listed in the table below, where each row states how it differs from the row it names.

.. list-table::
   :header-rows: 1
   :widths: 12 36 7 7 7 12 12 7

   * - variant
     - buses
     - Ron (Ohm)
     - Coff (fF)
     - R off (Ohm)
     - bus Ron (Ohm)
     - bus Coff (fF)
     - Ron Coff (Ohm fF)
   * - r2_base
     - first plan on this unit: TopMetal1 rails, landing as wide as the drain bar with 3 Via2, pads 0.5 um wider, 4 um ground bar with Metal4 and Metal5 columns
     - 4.037
     - 109.86
     - 1.004
     - 0.338 (10.14 %)
     - 14.51 (16.03 %)
     - 444
   * - r2_tall
     - landing and pads reaching 1 um below the bar, so 5 Via2 rows
     - 3.943
     - 111.13
     - 0.919
     - 0.244 (7.31 %)
     - 15.78 (17.44 %)
     - 438
   * - r2_tall_w1u2
     - as r2_tall with a landing 1.2 um wide, so 15 Via2
     - 3.857
     - 113.86
     - 0.829
     - 0.158 (4.73 %)
     - 18.50 (20.45 %)
     - 439
   * - r2_w0u72_p0u00
     - as r2_tall with a landing 0.72 um wide and pads no wider than it
     - 3.966
     - 108.73
     - 0.959
     - 0.267 (8.00 %)
     - 13.38 (14.79 %)
     - 431
   * - r2x_no_ground
     - as r2_tall_w1u2 without the ground bar and columns
     - 4.136
     - 113.65
     - 0.997
     - 0.437 (13.11 %)
     - 18.30 (20.23 %)
     - 470
   * - r2x_grid6
     - as r2_tall_w1u2 in 6 columns and 3 rows
     - 3.857
     - 113.78
     - 0.824
     - 0.157 (4.72 %)
     - 18.43 (20.37 %)
     - 439
   * - r2x_rail_m5
     - as r2_tall_w1u2 with Metal5 rails and one TopVia1 stack under the spine a row
     - 4.141
     - 111.08
     - 1.125
     - 0.441 (13.24 %)
     - 15.73 (17.39 %)
     - 460
   * - r2_m3_hub4
     - as r2_tall_w1u2 with Metal3 rails and a 4 x 4 um hub a row
     - 3.892
     - 111.89
     - 0.839
     - 0.192 (5.77 %)
     - 16.54 (18.28 %)
     - 435
   * - r2_m4h
     - as r2_tall_w1u2 with Metal4 rails, Metal3 pads no wider than the landing and a 6 x 5 um hub
     - 3.859
     - 112.24
     - 0.800
     - 0.159 (4.78 %)
     - 16.89 (18.67 %)
     - 433
   * - r2_f
     - as r2_m4h with a 1.125 um landing, a 7 x 4 um hub and a 2.07 um rail
     - 3.864
     - 111.35
     - 0.815
     - 0.165 (4.95 %)
     - 16.00 (17.69 %)
     - 430
   * - r2_f_sides
     - as r2_f with Metal2 over the vertical ring sides
     - 3.833
     - 115.37
     - 0.751
     - 0.134 (4.02 %)
     - 20.02 (22.13 %)
     - 442
   * - r2_f_col_m15
     - as r2_f with ground columns on Metal1 to Metal5
     - 3.853
     - 111.20
     - 0.810
     - 0.154 (4.61 %)
     - 15.85 (17.52 %)
     - 428
   * - r2_h
     - as r2_f_col_m15 with a 6 um ground bar
     - 3.845
     - 111.20
     - 0.802
     - 0.145 (4.36 %)
     - 15.85 (17.52 %)
     - 428
   * - r2_h_6x4
     - as r2_h with a 6 x 4 um hub (kept, the [buses] table of the design file)
     - 3.854
     - 110.81
     - 0.815
     - 0.155 (4.65 %)
     - 15.46 (17.09 %)
     - 427
   * - r2_h_5x4
     - as r2_h with a 5 x 4 um hub
     - 3.866
     - 110.46
     - 0.830
     - 0.166 (4.99 %)
     - 15.11 (16.70 %)
     - 427
   * - r2_h_w0u72
     - as r2_h with a 0.72 um landing
     - 3.881
     - 109.76
     - 0.842
     - 0.182 (5.47 %)
     - 14.41 (15.93 %)
     - 426
   * - r2_p_grid6
     - as r2_h_6x4 in 6 columns and 3 rows
     - 3.878
     - 110.14
     - 0.851
     - 0.179 (5.36 %)
     - 14.79 (16.34 %)
     - 427

With the first plan, the single column of 3 Via2 on the narrow drain bar, the 12 Via3 and 12 Via4 of each pad and its 4 TopVia1 set about 0.28 Ohm of the 0.34 Ohm bus share, because Magic takes 9 Ohm for each Via1 to Via4 and 2.2 Ohm for each TopVia1. The tall and wide landing removes most of it. Dropping the rails to Metal4, with Metal3 pads no wider than the landing, takes Via4 and TopVia1 out of every unit and puts them in one hub a row, which lowers the bus Coff by about 1.6 fF at the same Ron. Ground columns on Metal1 to Metal5 and a 6 um ground bar lower the bus Ron by 0.020 Ohm at no cost in Coff. That margin is spent on a smaller hub.

The plan kept from this round has a bus share of 0.155 Ohm (4.65 %) and 15.46 fF (17.09 %). Against the first plan it halves the bus Ron for 0.95 fF more Coff, and its Ron times Coff of 427 Ohm fF is 3.7 % lower. A 5 x 4 um hub (r2_h_5x4) gives 0.35 fF less, but leaves 0.001 Ohm of margin to the allowance. A 0.72 um landing or a grid of 6 columns and 3 rows gives 0.7 to 1 fF less, but exceeds the Ron allowance.

Every plan with the ground bar and columns, and with either a stack on every unit or a hub, has a Ron times Coff between 426 and 450 Ohm fF, whatever the rail metal, grid or via layout. Ron and Coff are therefore traded along one line. Only plans without a hub (r2x_rail_m5, r2_m3_hub2) or without the ground bar and columns (r2x_no_ground) lie well above it, at 460 to 470 Ohm fF.

9. First round, tile of an older unit
=====================================

The first round was run on an older unit with a wider drain bar, tiled in 4 columns and 5 rows. Its references were 3.482 Ohm and 86.49 fF for the schematic array and 4.151 Ohm and 95.41 fF for 18 extracted units, and its allowance was 0.174 Ohm and 3.46 fF. The main variants are listed in the table below. Each variant changes the one named before it unless its row says otherwise. The variants are kept in study/array_buses.py, but on the present unit they give other figures, and some of them (m3_top_s5) no longer extract.

.. list-table::
   :header-rows: 1
   :widths: 14 38 8 8 8 12 12

   * - variant
     - buses
     - Ron (Ohm)
     - Coff (fF)
     - R off (Ohm)
     - bus Ron (Ohm)
     - bus Coff (fF)
   * - base
     - Metal3 rails as tall as the drain bar, a 2 um Metal4 spine and gnd at a ring corner (first array compiler)
     - 5.375
     - 103.68
     - 1.959
     - 1.224 (35.14 %)
     - 8.27 (9.6 %)
   * - rail_m3_1u0
     - Metal3 rails 1.0 um tall
     - 5.070
     - 106.21
     - 1.677
     - 0.919 (26.38 %)
     - 10.80 (12.5 %)
   * - landing
     - rails 1.4 um and Metal2 landings 1.0 um above each drain bar, two Via2 rows
     - 4.899
     - 108.89
     - 1.507
     - 0.748 (21.47 %)
     - 13.48 (15.6 %)
   * - rail_m34
     - rails on Metal3 and Metal4
     - 4.768
     - 112.63
     - 1.245
     - 0.617 (17.72 %)
     - 17.22 (19.9 %)
   * - rail_m345
     - rails on Metal3 to Metal5, spine on Metal4 and Metal5
     - 4.729
     - 116.77
     - 1.130
     - 0.578 (16.59 %)
     - 21.36 (24.7 %)
   * - spine_3u
     - as rail_m345 with a 3 um spine
     - 4.703
     - 117.22
     - 1.096
     - 0.552 (15.85 %)
     - 21.81 (25.2 %)
   * - spine_3u_middle
     - as spine_3u, gnd at the middle of the south side
     - 4.467
     - 117.26
     - 0.967
     - 0.316 (9.08 %)
     - 21.85 (25.3 %)
   * - ring_copy
     - as spine_3u_middle with Metal2 over every ring side
     - 4.417
     - 123.82
     - 0.860
     - 0.266 (7.63 %)
     - 28.41 (32.9 %)
   * - bands
     - as spine_3u_middle with Metal2 and Metal3 straps over the ring rows
     - 4.565
     - 124.39
     - 0.922
     - 0.414 (11.89 %)
     - 28.98 (33.5 %)
   * - columns
     - as spine_3u_middle with edge columns and a 2 um south ground bar
     - 4.357
     - 118.32
     - 0.893
     - 0.207 (5.93 %)
     - 22.91 (26.5 %)
   * - tm1
     - rails and 3 um spine on TopMetal1, a Metal3 to Metal5 stack on each unit
     - 4.427
     - 117.12
     - 0.916
     - 0.276 (7.93 %)
     - 21.71 (25.1 %)
   * - edge_m3
     - Metal3 rails with edge columns and the ground bar
     - 4.551
     - 109.66
     - 1.282
     - 0.400 (11.48 %)
     - 14.25 (16.5 %)
   * - edge_tm1_s2
     - TopMetal1 rails and 2 um spine with edge columns and the ground bar
     - 4.305
     - 121.15
     - 0.819
     - 0.154 (4.43 %)
     - 25.74 (29.8 %)
   * - edge_tm1_feedmid
     - as edge_tm1_s2, d labelled at the tile centre instead of the middle rail
     - 4.305
     - 121.15
     - 0.819
     - 0.154 (4.43 %)
     - 25.74 (29.8 %)
   * - final
     - edge_tm1_s2 trimmed: pads 0.5 um wider than the landing, control rail 0.3 um
     - 4.342
     - 117.08
     - 0.903
     - 0.191 (5.48 %)
     - 21.67 (25.1 %)
   * - final_spine1u64
     - as final, 1.64 um spine
     - 4.344
     - 117.05
     - 0.906
     - 0.193 (5.55 %)
     - 21.64 (25.0 %)
   * - final_pad0
     - as final, pads no wider than the landing
     - 4.404
     - 113.51
     - 0.972
     - 0.253 (7.28 %)
     - 18.10 (20.9 %)
   * - final_col_out
     - as final, right ground column moved outside the tile
     - 4.335
     - 115.41
     - 0.919
     - 0.185 (5.30 %)
     - 20.00 (23.1 %)
   * - final_sides
     - as final, Metal2 over the vertical ring sides
     - 4.299
     - 118.86
     - 0.859
     - 0.148 (4.24 %)
     - 23.45 (27.1 %)
   * - combo
     - final with the right column outside, Metal2 ring sides and pads clear of the control spine
     - 4.299
     - 116.74
     - 0.881
     - 0.148 (4.25 %)
     - 21.33 (24.7 %)
   * - combo_pad_low
     - as combo, pads reaching 0.7 um below the drain bar
     - 4.247
     - 120.49
     - 0.789
     - 0.096 (2.75 %)
     - 25.08 (29.0 %)
   * - m3_spine4
     - Metal3 rails and 4 um Metal3 spine, control rails hop the spine on Metal4
     - 4.309
     - 114.53
     - 1.026
     - 0.158 (4.54 %)
     - 19.12 (22.1 %)
   * - m3_top_s4_bare
     - as m3_spine4 with rails over the whole landing, no Metal2 ring sides
     - 4.305
     - 111.80
     - 1.012
     - 0.154 (4.41 %)
     - 16.39 (18.9 %)
   * - m3_bare_ctrl_m5
     - as m3_top_s4_bare, control rails on Metal5
     - 4.310
     - 110.33
     - 1.033
     - 0.159 (4.56 %)
     - 14.92 (17.2 %)
   * - m3c5_ctrl0u4
     - as m3_bare_ctrl_m5 with a 4 um bar on Metal1 to Metal5, 3 um spine, 0.4 um control spine
     - 4.304
     - 108.63
     - 1.058
     - 0.153 (4.39 %)
     - 13.22 (15.3 %)
   * - m3c5_feed_tm1
     - as m3c5_ctrl0u4, d on a 6 x 4 um stack up to TopMetal1
     - 4.537
     - 110.85
     - 1.205
     - 0.386 (11.08 %)
     - 15.44 (17.9 %)
   * - m3c5_feed_tm1_l
     - as m3c5_ctrl0u4, d on a 10 x 4 um stack up to TopMetal1
     - 4.418
     - 112.45
     - 1.065
     - 0.267 (7.68 %)
     - 17.04 (19.7 %)
   * - tm1_ground
     - combo with the 4 um Metal1 to Metal5 bar and 0.4 um control spine
     - 4.275
     - 116.02
     - 0.872
     - 0.124 (3.56 %)
     - 20.61 (23.8 %)
   * - tm1_ground_c5
     - as tm1_ground, control rails on Metal5
     - 4.268
     - 117.53
     - 0.885
     - 0.117 (3.35 %)
     - 22.12 (25.6 %)
   * - tm1_ground_bare
     - as tm1_ground without Metal2 ring sides
     - 4.296
     - 114.23
     - 0.905
     - 0.145 (4.17 %)
     - 18.82 (21.8 %)
   * - tm1_bare_pad0u3
     - as tm1_ground_bare, pads 0.3 um wider than the landing
     - 4.320
     - 113.24
     - 0.938
     - 0.169 (4.86 %)
     - 17.83 (20.6 %)
   * - tm1_bare_land1u2
     - as tm1_ground_bare, landings 1.2 um
     - 4.312
     - 113.37
     - 0.891
     - 0.161 (4.62 %)
     - 17.96 (20.8 %)
   * - tm1_bare_left
     - as tm1_ground_bare, units left of the centre mirrored
     - 4.293
     - 112.77
     - 0.903
     - 0.142 (4.07 %)
     - 17.36 (20.1 %)
   * - first plan
     - as tm1_bare_left with 1.2 um landings and a 0.2 um control rail (r2_base on the present unit)
     - 4.309
     - 111.76
     - 0.935
     - 0.158 (4.55 %)
     - 16.35 (18.9 %)

On the older unit, the first plan met the Ron allowance with 0.016 Ohm to spare and exceeded the Coff allowance by a factor of 4.7. Its Ron times Coff of 482 Ohm fF was 14 % below that of the first array compiler. Two trims reach up to 0.35 fF less (tm1_left_pad0u3 and tm1_left_l12_p04 in the table file), but they leave under 0.005 Ohm of margin to the allowance.

A negative bus share of the off-state series resistance is expected in both rounds. The units alone reach ground through their own ring to one corner, while the array also reaches it through the bar and columns.

10. Ground label
================

Magic takes a port label as a point at its text, whatever pin rectangle is drawn around it. A gnd pin along the whole south side with its text at the middle gave exactly the figures of a small label at the middle, and the same pin with its text at the left end gave exactly those of a label at the left corner. Two gnd labels, at the corner and the middle, also gave the corner's figures, because only one label of a net becomes its port node. Eight labels along the side gave 0.352 Ohm of bus Ron, between the corner's 0.397 Ohm and the middle's 0.122 Ohm, in the ground variant.

The gnd pin therefore spans the south side, where the Metal1 ground plane under the TopMetal2 line meets the array, and its text is placed at the middle of that side, under the line. Bus figures depend on that choice by about 0.27 Ohm, so they must be compared at the same label.

11. Limits
==========

The Coff allowance could not be met with the 2-finger unit. Magic's fringe capacitance to the substrate is 35 aF/um per edge on Metal2, 29 aF/um on Metal4 and 37 aF/um on TopMetal1, and the drain bars of a full row span about 21 um, so the 18 units need about 100 um of rail and spine whatever the grid. The landing and pad of each unit add their edges on Metal2 and Metal3, and every Via1 to Via4 is taken as 9 Ohm, which sets how small those can be. Wider metal lowers Ron and adds Coff in about the same ratio, which is why the variants of section 3 keep Ron times Coff within 6 %.

A drain network that stays below TopMetal1 needs a hub where it meets the spine, and the hub must be several times larger than a unit's stack because it carries the current of a whole row. The TopMetal1 spine still carries every via up to TopMetal1, so the figures include all of the feed except TopVia2.

A lower Coff needs a unit whose drain bar spans more of its width, or a closer unit pitch along the rows. Sections 3 and 4 follow that lever to its end.
