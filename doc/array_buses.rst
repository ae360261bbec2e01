==========================
DURIS shunt array buses
==========================

1. Bus plan
===========

duris_array_tx and duris_array_rx tile 18 duris_unit instances in 5 columns and 4 rows, with the three units of the top row centred. The unit is 5.73 um wide and 7.56 um high and has one drain bar on Metal2, 0.62 um wide. Units left of the tile centre are mirrored, so every drain bar lies close to the centre line. The buses below are drawn by ``draw_array`` in duris/tiler.py, with the dimensions of the [buses] table of designs/spdt_78g.toml.

Each drain bar is widened on Metal2 into a landing 1.125 um wide, centred on the bar, which reaches from 0.95 um below the bar to 0.75 um above it. The landing thus fills the part of the drain column between the two groups of source contacts, where no ground Metal1 lies under it. It holds 15 Via2 to a Metal3 pad of the same size, and 15 Via3 join that pad to a Metal4 rail 2.07 um high across the row.

The four rails meet a TopMetal1 spine 2 um wide on the vertical centre line. At each crossing a hub, a stack of Metal4, Metal5 and TopMetal1 6 um wide and 4 um high, holds 112 Via4 and 24 TopVia1. A hub is centred between the control rail of its row and that of the row above, and always covers its rail. Port d is labelled on the spine where it crosses the rail of the second row, which is where the TopMetal2 line will land through TopVia2.

The control rails stay on Metal3, 0.2 um high and centred on each unit's control contact. They are joined at the left edge by a Metal4 spine 0.4 um wide, which carries the ctrl label.

Ground is the units' ptap-ring mesh on Metal1, led to the south side of the tile. A ground bar 6 um high on Metal1 to Metal5 runs along the south side, and a column 3 um wide on Metal1 to Metal5 runs up each side edge, outside the rings. Each column meets every ring row with a via stack over 4 um of height. No ground metal is drawn over the units, because metal there couples to the drain.

The ports of the arrays are listed in the table below.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - place
   * - d
     - TopMetal1
     - spine, at the rail of the second row
   * - ctrl
     - Metal4
     - control spine, at the first row
   * - gnd
     - Metal1
     - pin along the whole south edge of the ground bar, text at its middle

The tile is 35.25 um wide and 36.24 um high, including the ground columns and bar.

2. Measurement
==============

Each variant is compiled into its own folder under build/study/array_buses/ and extracted with ``signoff extract`` and ``parasitics = "rc"``. study/switch_bench.py runs the bench of ``make wiring`` at tt (doc/unit_wiring.rst, Section 2): d is driven with 1 V AC at 78 GHz, with ctrl at 1.2 V for Ron and at 0 V for Coff and the off-state series resistance. With y the current into d, Ron and the series resistance are Re(1/y), and Coff is Im(y) over 2 pi f.

The bus share of a variant is its extracted figure less that of 18 extracted units in parallel, and it is also given as a percentage of the schematic array. The reference figures of the present unit are listed below.

.. list-table::
   :header-rows: 1

   * - netlist
     - Ron (Ohm)
     - Coff (fF)
     - series R off (Ohm)
   * - schematic array
     - 3.331
     - 90.47
     - 0.615
   * - 18 extracted units in parallel
     - 3.699
     - 95.35
     - 0.970
   * - extracted array, first plan (r2_base)
     - 4.037
     - 109.86
     - 1.004
   * - extracted array, this plan
     - 3.854
     - 110.81
     - 0.815

The buses are allowed half of the array budgets of designs/spdt_78g.toml, that is 5 % of the schematic Ron (0.167 Ohm) and 4 % of its Coff (3.62 fF). ``duris wiring`` gives the same array figures as the study at tt.

3. Variants on the present unit
===============================

The second round was run on the present unit, starting from the first plan (r2_base). ``.venv/bin/python study/array_buses.py 'r2*'`` draws and measures every variant of this round and writes build/study/array_buses/table_r2.csv. The main variants are listed in the table below, where each row states how it differs from the row it names.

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
     - as r2_h with a 6 x 4 um hub (recommended, the [buses] table of the design file)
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

The recommended plan has a bus share of 0.155 Ohm (4.65 %) and 15.46 fF (17.09 %). Against the first plan it halves the bus Ron for 0.95 fF more Coff, and its Ron times Coff of 427 Ohm fF is 3.7 % lower. A 5 x 4 um hub (r2_h_5x4) gives 0.35 fF less, but leaves 0.001 Ohm of margin to the allowance. A 0.72 um landing or a grid of 6 columns and 3 rows gives 0.7 to 1 fF less, but exceeds the Ron allowance.

Every plan with the ground bar and columns, and with either a stack on every unit or a hub, has a Ron times Coff between 426 and 450 Ohm fF, whatever the rail metal, grid or via layout. Ron and Coff are therefore traded along one line. Only plans without a hub (r2x_rail_m5, r2_m3_hub2) or without the ground bar and columns (r2x_no_ground) lie well above it, at 460 to 470 Ohm fF.

4. Variants on the older unit
=============================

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
     - Metal3 rails as tall as the drain bar, a 2 um Metal4 spine and gnd at a ring corner (first tiler)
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

On the older unit, the first plan met the Ron allowance with 0.016 Ohm to spare and exceeded the Coff allowance by a factor of 4.7. Its Ron times Coff of 482 Ohm fF was 14 % below that of the first tiler. Two trims reach up to 0.35 fF less (tm1_left_pad0u3 and tm1_left_l12_p04 in the table file), but they leave under 0.005 Ohm of margin to the allowance.

A negative bus share of the off-state series resistance is expected in both rounds. The units alone reach ground through their own ring to one corner, while the array also reaches it through the bar and columns.

5. Ground label
===============

Magic takes a port label as a point at its text, whatever pin rectangle is drawn around it. A gnd pin along the whole south side with its text at the middle gave exactly the figures of a small label at the middle, and the same pin with its text at the left end gave exactly those of a label at the left corner. Two gnd labels, at the corner and the middle, also gave the corner's figures, because only one label of a net becomes its port node. Eight labels along the side gave 0.352 Ohm of bus Ron, between the corner's 0.397 Ohm and the middle's 0.122 Ohm, in the ground variant.

The gnd pin therefore spans the south side, where the Metal1 ground plane under the TopMetal2 line meets the array, and its text is placed at the middle of that side, under the line. Bus figures depend on that choice by about 0.27 Ohm, so they must be compared at the same label.

6. Limits
=========

The Coff allowance cannot be met with the present unit. Magic's fringe capacitance to the substrate is 35 aF/um per edge on Metal2, 29 aF/um on Metal4 and 37 aF/um on TopMetal1, and the drain bars of a full row span about 21 um, so the 18 units need about 100 um of rail and spine whatever the grid. The landing and pad of each unit add their edges on Metal2 and Metal3, and every Via1 to Via4 is taken as 9 Ohm, which sets how small those can be. Wider metal lowers Ron and adds Coff in about the same ratio, which is why the variants of section 3 keep Ron times Coff within 6 %.

A drain network that stays below TopMetal1 needs a hub where it meets the spine, and the hub must be several times larger than a unit's stack because it carries the current of a whole row. The TopMetal1 spine still carries every via up to TopMetal1, so the figures include all of the feed except TopVia2.

A lower Coff needs a unit whose drain bar spans more of its width, or a closer unit pitch along the rows.
