=====================
DURIS cell wiring
=====================

1. Cells and budgets
====================

Every cell is extracted with resistance and capacitance, because the wiring of the unit and the arrays is of the order of the arrays' Ron. The wiring of a cell is judged on the whole extracted cell against its schematic, from Y11 at 78 GHz into port d, so contacts, vias, straps, the gate node's capacitance and the ground return all count.

The budgets below are those of the design file ([budget]). They apply at tt, to the extracted figure over the schematic one. The arrays' Coff is a gate of ``make wiring`` and the others are targets. A budget that is missed fails the gate unless signoff/pending lists it under ``duris:wiring:``, and a listed budget that is met fails it too.

.. list-table::
   :header-rows: 1

   * - budget
     - limit
     - kind
   * - array Coff
     - 8 %
     - gate
   * - array Ron
     - 10 %
     - target
   * - unit Coff
     - 4 %
     - target
   * - unit Ron
     - 5 %
     - target

The units take about half of the arrays' allowance, so the buses keep the other half.

2. Measurement
==============

``make wiring`` (duris/wiring.py) extracts duris_unit, duris_array_tx and duris_array_rx with ``signoff extract`` and simulates each schematic and each extracted netlist in ngspice, one thread a run and one folder a run, in a pool sized to the cores. Port d is driven with 1 V AC at 78 GHz and y is the current into it.

The layouts carry a label on each unit's gate net, so that signoff's extraction keeps the RF model on every finger (doc/characterisation.rst, Section 2). With those labels signoff's rc extraction of an array is not repeatable. It spreads the first extraction's capacitance over the pieces of each net in the order of the pieces' names, which Magic numbers afresh in each run, and 2 of 48 extractions of the arrays gave 3.387 Ohm of off-state series resistance and 116.37 fF at tt where the others gave 3.365 Ohm and 116.42 fF. The committed tables must be rebuilt to the digit, so ``make wiring`` and ``make compare`` extract copies of the layouts that keep only the port labels, which gave one netlist in 48 runs, and write rfmode=1 on every finger themselves. ``make rfmode`` reads those netlists too. signoff's own extraction for its benches keeps the labels, and its figures move by that much from run to run.

.. list-table::
   :header-rows: 1

   * - figure
     - control
     - definition
   * - Ron
     - at the corner's vdd
     - Re(1/y)
   * - Coff
     - 0 V, the gate behind its resistor
     - Im(y)/omega, which holds Cds and Cgd in series with Cgs and the gate node's capacitance to ground
   * - on-state reactance
     - at the corner's vdd
     - Im(1/y), which the bus model of Section 9 needs and the budgets do not use
   * - off-state series resistance
     - 0 V
     - Re(1/y)

The corners are listed below. Process, vdd and temperature come from the locked limits, and the resistor library follows each corner's res setting.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - wiring
   * - tt
     - tt, 1.2 V, 27 C
     - nominal, sign-off's extraction
   * - ss
     - ss, 1.08 V, 125 C
     - nominal, sign-off's extraction
   * - ff
     - ff, 1.32 V, -40 C
     - nominal, sign-off's extraction
   * - ss_high
     - ss, 1.08 V, 125 C
     - the kit's high-resistance Magic variant (hrhc) at 125 C
   * - ff_low
     - ff, 1.32 V, -40 C
     - the kit's low-resistance Magic variant (lrlc) at -40 C

sign-off extracts with the kit's nominal wiring only. For ss_high and ff_low the layout is extracted by an own Magic run (duris/magic.py) twice, once in the nominal style and once in the variant. The variant's resistors are scaled by 1 + 0.35 %/K times the rise over 27 C, because neither the kit's ITF nor its Magic rules give a temperature coefficient. The figure reported is sign-off's nominal extraction plus the change between the two own runs, so that the differences between the two extraction scripts do not enter it. On the default design the own nominal run and sign-off's run agree within 0.6 % on Ron and 1.9 % on Coff at ss and ff.

The own run flattens the layout with the subcells' labels removed, writes pre_layout=0 on every extracted device as sign-off does, gives the folded rppd the schematic's segment length and bend count with postsim=1, and ties nets that only capacitors touch (the rppd body) to gnd through 1 POhm.

The measurement is held to hand calculations and a second extraction by tests/test_wiring.py, listed below.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - 1.00 Ohm in series with the unit schematic's d
     - Ron 1.00 Ohm higher, within 1 %
   * - 0.50 fF from d to gnd
     - Coff 0.50 fF higher, within 1 %
   * - linear capacitors, gate floating, with and without Cx from gate to gnd
     - Cds + Cgd (Cgs + Cx) / (Cgd + Cgs + Cx), within 0.5 %
   * - own nominal Magic run against sign-off's extraction, every cell at ss
     - Ron within 2 %, Coff within 6 %
   * - unit Ron at ss_high less ss, against a hand sum of the kit's cut resistances
     - within 10 % (7.37 Ohm against 7.34 Ohm)

The hand sum counts the drain strip's 6 contacts and 4 Via1 and the two source strips' 16 contacts, at 17 and 9 Ohm nominal and at 22 and 20 Ohm times 1.343 in the variant.

3. Results
==========

3.1 On the RF model
-------------------

Every finger is now simulated on the kit's RF model, and the schematic is one device a finger with pre_layout=0 (doc/characterisation.rst, Section 2). The figures of ``make wiring`` that views/wiring.csv holds (``make views`` of 2026-12-22, on the present sizing) are given below at tt. The sign-off compares that file with every new run.

.. list-table::
   :header-rows: 1

   * - cell
     - Ron schematic / extracted (Ohm)
     - Coff schematic / extracted (fF)
     - Rs off schematic / extracted (Ohm)
   * - duris_unit, 2 fingers of 5 um, 3 kOhm
     - 59.63 / 66.10 (+10.9 %)
     - 3.708 / 4.105 (+10.7 %)
     - 100.9 / 86.13
   * - duris_array_tx and duris_array_rx, 17 2-finger units as a 6 by 3 tile
     - 3.508 / 4.061 (+15.8 %)
     - 63.03 / 85.16 (+35.1 %)
     - 5.937 / 3.518

On the RF model the device's own substrate network sets the off-state series resistance, so the wiring no longer dominates it, and the array's extracted off-state series resistance is 40.7 % below its schematic's. The array's bodies are held by the abutting rings, while the lone schematic unit's are ideal, and both the rings and the buses enter that difference. The array's Coff is 35.1 % over the schematic against the gate of 8 %, and both budgets stay on signoff/pending.

The arrays of the table above are a 6 by 3 tile of 17 units of 2 fingers, the unit, count and plan of the present sizing (doc/sizing.rst, Section 1). The 4-finger unit sized before read 29.79 / 33.53 Ohm Ron (+12.6 %) and 7.355 / 7.729 fF Coff (+5.1 %) at tt. The row of 13 4-finger units read +35.5 % Ron, +21.7 % Coff and 3.376 Ohm of off-state series resistance at tt, and the 3 by 3 tile of 9 4-finger units +19.0 % and +22.9 %. Against the first arrays (18 units of 4 x 2.5 um, tiled), which read Ron 5.375 Ohm, Coff 103.7 fF and off-state series resistance 1.959 Ohm at tt for the RX array, the tile of 18 two-finger units of Section 6 read 3.854 Ohm, 110.8 fF and 0.815 Ohm, and the row of 9 four-finger units 4.221 Ohm, 102.3 fF and 1.283 Ohm.

3.2 On the default model
------------------------

The figures below are those of ``make wiring`` on 2026-12-21, before the change to the RF model, with the default model and a schematic of one device of 4 fingers. They are kept for the layout history of Sections 4 to 8.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - Ron schematic Ohm
     - Ron extracted Ohm
     - Ron %
     - Coff schematic fF
     - Coff extracted fF
     - Coff %
     - Rs off schematic Ohm
     - Rs off extracted Ohm
   * - duris_unit
     - tt
     - 30.060
     - 33.700
     - +12.1
     - 9.46
     - 10.21
     - +7.9
     - 6.327
     - 17.070
   * - duris_unit
     - ss
     - 43.160
     - 46.340
     - +7.4
     - 9.99
     - 10.74
     - +7.6
     - 5.082
     - 17.530
   * - duris_unit
     - ff
     - 24.510
     - 28.280
     - +15.4
     - 9.18
     - 9.89
     - +7.8
     - 7.470
     - 16.930
   * - duris_unit
     - ss_high
     - 43.160
     - 50.290
     - +16.5
     - 9.99
     - 10.66
     - +6.7
     - 5.082
     - 24.010
   * - duris_unit
     - ff_low
     - 24.510
     - 26.030
     - +6.2
     - 9.18
     - 9.86
     - +7.4
     - 7.470
     - 13.370
   * - duris_array_tx
     - tt
     - 2.313
     - 3.128
     - +35.3
     - 123.00
     - 147.10
     - +19.6
     - 0.487
     - 1.038
   * - duris_array_tx
     - ss
     - 3.320
     - 4.085
     - +23.0
     - 129.80
     - 154.70
     - +19.1
     - 0.391
     - 1.002
   * - duris_array_tx
     - ff
     - 1.886
     - 2.712
     - +43.9
     - 119.30
     - 142.60
     - +19.5
     - 0.575
     - 1.074
   * - duris_array_tx
     - ss_high
     - 3.320
     - 4.974
     - +49.8
     - 129.80
     - 156.10
     - +20.3
     - 0.391
     - 1.601
   * - duris_array_tx
     - ff_low
     - 1.886
     - 2.290
     - +21.5
     - 119.30
     - 139.80
     - +17.1
     - 0.575
     - 0.833
   * - duris_array_rx
     - tt
     - 2.313
     - 3.128
     - +35.3
     - 123.00
     - 147.10
     - +19.6
     - 0.487
     - 1.038
   * - duris_array_rx
     - ss
     - 3.320
     - 4.085
     - +23.0
     - 129.80
     - 154.70
     - +19.1
     - 0.391
     - 1.002
   * - duris_array_rx
     - ff
     - 1.886
     - 2.712
     - +43.9
     - 119.30
     - 142.60
     - +19.5
     - 0.575
     - 1.074
   * - duris_array_rx
     - ss_high
     - 3.320
     - 4.974
     - +49.8
     - 129.80
     - 156.10
     - +20.3
     - 0.391
     - 1.601
   * - duris_array_rx
     - ff_low
     - 1.886
     - 2.290
     - +21.5
     - 119.30
     - 139.80
     - +17.1
     - 0.575
     - 0.833

The budgets stood as follows at tt in that run.

.. list-table::
   :header-rows: 1

   * - budget
     - figure
     - limit
     - state
   * - array Coff
     - +19.6 %
     - 8 %
     - missed, on signoff/pending
   * - array Ron
     - +35.3 %
     - 10 %
     - missed, on signoff/pending
   * - unit Coff
     - +7.9 %
     - 4 %
     - missed, on signoff/pending
   * - unit Ron
     - +12.1 %
     - 5 %
     - missed, on signoff/pending

4. Unit layout
==============

The unit of this study holds one sg13_lv_nmos of 10 um total width (2 fingers of 5 um, length 0.13 um), a 3 kOhm rppd gate resistor folded once (w 0.5 um, 2.42 um per segment) and a closed ptap ring 0.44 um wide with contacts along all four sides. The design's unit has the same strips in 2 fingers of 5 um with a straight 3 kOhm resistor (doc/characterisation.rst, Section 1). The transistor is drawn by the SG13_dev nmos PCell and then flattened, so its contacts and Metal1 can be redrawn.

The single drain strip is contacted in the 6 middle rows of its 14. Over the middle of those rows, 2 x 2 Via1 on a Metal1 pad 0.62 um wide lift the drain to a Metal2 strap, which is the drain port. The pad lies between the source contact groups, so it faces no source Metal1. Each source strip is contacted in its 4 lowest and 4 highest rows, and its Metal1 runs out to the ring at both ends. The gate bar is poly below the active, contacted at its right end, and reaches the gate-side head of the resistor on Metal1 with no via. The control port is a Metal2 pad on the other head.

The layout is set by the [unit] keys and the resistor's place in the design file.

.. list-table::
   :header-rows: 1

   * - key
     - value
     - meaning
   * - drain_contacts, source_contacts
     - 6, 8
     - contact rows on each drain and each source strip
   * - contact_place
     - centre
     - ``centre`` puts the drain rows in the middle and splits the source rows between both ends, ``ends`` puts the drain rows at the top and the source rows at the bottom
   * - drain_vias, drain_via_columns
     - 2, 2
     - Via1 along and across each drain strip
   * - drain_metal
     - 2
     - strap over each drain strip on Metal2, or on Metal3 through stacked Via2 (the arrays take Metal2 only)
   * - drain_strap_um
     - 0.29
     - least width of the strap and of the bar that joins the straps
   * - drain_bar
     - over
     - bar at the top Via1 row (``over``) or above the active (``above``)
   * - gate_bar
     - bottom
     - poly gate bar below (``bottom``) or above (``top``) the fingers
   * - gate_strap_metal
     - 1
     - metal from the gate contact to the resistor head
   * - gate_resistor.place
     - side
     - resistor beside the device, or above it with the gate contact in the middle of a top gate bar

5. Unit variants
================

``study/unit_layout.py`` draws each variant, extracts it with ``signoff extract`` and simulates the schematic and the extracted netlist at 78 GHz and tt, each variant in its own folder under build/study/unit_layout/. The figure of merit is the extracted Ron times Coff, because more contacts lower Ron and raise Coff. The percentages are over each variant's own schematic (62.68 Ohm and 4.805 fF for 4 fingers, 59.95 Ohm and 5.026 fF for 2 fingers). The diffusion column estimates the series resistance of uncontacted diffusion (Section 8), which no simulation includes.

Names: ``c`` and ``v`` are 4 x 2.5 um variants. ``f2_`` are 2 x 5 um with drain rows at the top and source rows at the bottom of each strip, and ``f2c_`` are 2 x 5 um with the drain rows centred and the source rows split between both ends. ``dXsYvZ`` gives drain rows, source rows and Via1 per drain strip, and ``x2`` two Via1 columns. ``gb`` puts the gate bar below the active, ``m3`` stacks the drain strap to Metal3, ``top`` and ``above`` put the gate bar or drain bar on top, and ``strapNN`` is the strap width in hundredths of a um.

.. list-table::
   :header-rows: 1

   * - variant
     - fingers x um
     - layout
     - Ron Ohm
     - Coff fF
     - Ron Coff fs
     - Ron %
     - Coff %
     - diffusion Ohm
   * - base
     - 4 x 2.5
     - before this study: 2 drain and 2 source rows at the strip ends, 1 Via1, gate bar on top
     - 74.73
     - 5.294
     - 395.6
     - 19.2
     - 10.2
     - 6.29
   * - c1_1
     - 4 x 2.5
     - 1 row each, at the ends
     - 81.86
     - 5.238
     - 428.8
     - 30.6
     - 9.0
     - 10.22
   * - c3_3
     - 4 x 2.5
     - 3 rows each, at the ends
     - 72.35
     - 5.345
     - 386.7
     - 15.4
     - 11.2
     - 3.52
   * - c7_7
     - 4 x 2.5
     - every row contacted, drain and source Metal1 side by side
     - 69.06
     - 6.329
     - 437.0
     - 10.2
     - 31.7
     - 0.01
   * - v2
     - 4 x 2.5
     - 3 drain rows, 2 Via1
     - 71.03
     - 5.365
     - 381.1
     - 13.3
     - 11.7
     - 4.73
   * - v3_m2
     - 4 x 2.5
     - 4 drain and 3 source rows, 3 Via1, Metal2 strap
     - 68.59
     - 5.448
     - 373.7
     - 9.4
     - 13.4
     - 2.5
   * - v3_m3
     - 4 x 2.5
     - as v3_m2, strap stacked to Metal3
     - 70.02
     - 5.542
     - 388.0
     - 11.7
     - 15.3
     - 2.5
   * - bar_above
     - 4 x 2.5
     - base with the drain bar above the gate bar
     - 74.77
     - 5.393
     - 403.2
     - 19.3
     - 12.2
     - 6.29
   * - gate_bottom_m1
     - 4 x 2.5
     - base with the gate bar below the active and a Metal1 gate strap
     - 74.93
     - 5.314
     - 398.1
     - 19.5
     - 10.6
     - 6.29
   * - d4s3v3_gb_strap21
     - 4 x 2.5
     - v3_m2 with the gate bar below and a 0.21 um strap
     - 68.79
     - 5.402
     - 371.6
     - 9.7
     - 12.4
     - 2.5
   * - centre_d3s4v2
     - 4 x 2.5
     - 3 drain rows centred, 2 + 2 source rows, 2 Via1, gate bar below
     - 69.62
     - 5.344
     - 372.0
     - 11.1
     - 11.2
     - 0.81
   * - centre_d3s4v2x2
     - 4 x 2.5
     - as centre_d3s4v2 with 2 x 2 Via1
     - 68.38
     - 5.421
     - 370.7
     - 9.1
     - 12.8
     - 0.81
   * - f6c_d3s2v2
     - 6 x 1.67
     - 3 drain rows centred, 1 + 1 source rows, 2 Via1
     - 70.33
     - 5.503
     - 387.0
     - 9.0
     - 15.9
     - 0.38
   * - f2_d2s2
     - 2 x 5
     - 2 rows each at the ends, 1 Via1, gate bar on top
     - 81.91
     - 5.161
     - 422.7
     - 36.6
     - 2.7
     - 33.29
   * - f2_d7s7v5
     - 2 x 5
     - 7 rows each at the ends, 5 Via1
     - 66.37
     - 5.381
     - 357.1
     - 10.7
     - 7.1
     - 7.79
   * - f2_d14s14v12
     - 2 x 5
     - every row contacted, 12 Via1
     - 63.47
     - 6.503
     - 412.8
     - 5.9
     - 29.4
     - 0.01
   * - f2c_d1s7
     - 2 x 5
     - 1 drain row centred, 4 + 3 source rows
     - 87.68
     - 5.044
     - 442.2
     - 46.3
     - 0.4
     - 7.75
   * - f2c_d4s7
     - 2 x 5
     - 4 drain rows centred, 3 Via1
     - 69.03
     - 5.221
     - 360.4
     - 15.1
     - 3.9
     - 4.21
   * - f2c_d6s8v4
     - 2 x 5
     - 6 drain rows centred, 4 + 4 source rows, 4 Via1
     - 66.78
     - 5.316
     - 355.0
     - 11.4
     - 5.8
     - 2.44
   * - f2c_d6s8v2x2
     - 2 x 5
     - 6 drain rows centred, 4 + 4 source rows, 2 x 2 Via1 (chosen)
     - 66.59
     - 5.297
     - 352.7
     - 11.1
     - 5.4
     - 2.44
   * - f2c_d6s8v3x2
     - 2 x 5
     - as chosen with 3 x 2 Via1
     - 65.83
     - 5.337
     - 351.4
     - 9.8
     - 6.2
     - 2.44
   * - f2c_d7s8v3x2
     - 2 x 5
     - 7 drain rows, 3 x 2 Via1
     - 65.42
     - 5.366
     - 351.0
     - 9.1
     - 6.8
     - 1.89
   * - f2c_d14s7
     - 2 x 5
     - every drain row, 4 + 3 source rows
     - 63.88
     - 6.063
     - 387.3
     - 6.6
     - 20.6
     - 0.79
   * - f2c_d7s14
     - 2 x 5
     - 7 drain rows, every source row
     - 65.34
     - 5.713
     - 373.3
     - 9.0
     - 13.7
     - 1.35
   * - f2c_d7s7v1
     - 2 x 5
     - 7 drain rows centred, 1 Via1
     - 73.11
     - 5.236
     - 382.8
     - 21.9
     - 4.2
     - 2.14
   * - f2c_d6s8v5_m3
     - 2 x 5
     - 6 drain rows, 5 Via1, strap stacked to Metal3
     - 68.08
     - 5.477
     - 372.8
     - 13.6
     - 9.0
     - 2.44
   * - f2c_d6s8v5_top
     - 2 x 5
     - 6 drain rows, 5 Via1, gate bar on top with a Metal2 gate strap
     - 66.26
     - 5.426
     - 359.6
     - 10.5
     - 8.0
     - 2.44
   * - f2c_d6s8v2x2_above
     - 2 x 5
     - as f2c_d6s8v2x2 with the gate bar on top and the resistor above the device
     - 66.47
     - 5.266
     - 350.0
     - 10.9
     - 4.8
     - 2.44

Many 2-finger variants sit on a plateau of 351 to 356 fs. The chosen one, f2c_d6s8v2x2, has nearly the lowest product with the lower Coff of the plateau. The schematic product is 301 fs for 4 or 2 fingers, but the 2-finger devices start lower once extracted (Section 8). A second Via1 column halves the via resistance for the same strap length. Contacting every row of both strips puts drain and source Metal1 side by side and adds about 1 fF. A Metal3 strap adds a Via2 to every via and the Metal3 fringe, so it loses on both figures. The resistor above the device gives a narrower unit (3.57 um against 5.73 um) and 3 fs less. In the RX array with the second bus plan it gave 3.884 Ohm and 110.25 fF at tt, against 3.854 Ohm and 110.81 fF with the resistor beside the device, which is the same Ron times Coff within 0.3 %, so the resistor stays beside the device.

6. Array buses
==============

The arrays of the first two rounds tiled 18 units of this section in 5 columns and 4 rows with the left half mirrored. Each unit's Metal2 drain was widened into a landing with 15 Via2 to a Metal3 pad and 15 Via3 to a Metal4 rail across its row, and the rails met a TopMetal1 spine at the centre through one Metal4 to TopMetal1 stack a row. Split into 18 extracted units in parallel and the rest, that RX array's wiring at tt was +0.368 Ohm and +4.88 fF in the units and +0.155 Ohm and +15.46 fF in the buses. Shorting all drain wiring of the extracted array took its Ron from 3.854 to 3.431 Ohm, and shorting all ground wiring took it to 3.723 Ohm, so the drain path carried about three quarters of the wiring resistance.

The floor analysis of doc/array_buses.rst, Sections 3 and 4, then replaced it with one row of 9 units of 4 fingers, each with the strips, contacts and Via1 of the 2-finger unit and a straight 1.5 kOhm gate resistor. At tt that array's wiring was +0.403 Ohm and +6.74 fF in the units and +0.477 Ohm and +10.44 fF in the buses. The sizer then set the count to 13, and the row of 13 had +0.279 Ohm and +9.73 fF in the units and +0.536 Ohm and +14.37 fF in the buses (``make wiring``, 2026-12-21). Neither level meets its half of the allowance.

7. Why the budgets are not met
==============================

Each contact is 17 Ohm and each Via1 to Via4 9 Ohm in the kit's Magic rules, against a unit Ron of about 60 Ohm. Even with every row of both strips contacted and 12 Via1, the unit stays 5.9 % over its schematic Ron, and its Coff is then 29 % over, because drain and source Metal1 face each other along the whole strip. No contact count meets 5 % on Ron and 4 % on Coff together, as design review R15 expected.

Magic puts about 31 aF/um of fringe on each edge of a Metal3 line and 35 to 40 aF/um on Metal1 and Metal2, so a bus's capacitance goes with the length of its edges, not its width. Units at 5.73 um pitch need more than 100 um of rail and spine to join 18 drains, which is 6 fF or more before any via pad, against an array allowance of 7.2 fF of which the units already take 4.9 fF. Wider units need fewer drains joined, but each drain strip past the first crosses a source strip, so the 4-finger unit takes 7.9 % of the array's Coff by itself. Across both rounds of bus variants, every plan with a ground bar landed between 426 and 450 Ohm fF of array Ron times Coff, so lower Ron was bought with Coff along one line. Every via level of a pad adds about 30 aF per um of pad edge. Pads that cut the rail's via resistance therefore cost Coff, and thin Metal3 rails that save Coff cost 0.3 to 1 Ohm of Ron (doc/array_buses.rst). No layout tried met either array budget.

8. Caveats
==========

Magic gives diffusion no sheet resistance, so a strip contacted over only part of its length looks better in extraction than it is. The diffusion column of Section 5 estimates the missing series resistance for current fed evenly along each strip, with an assumed 7 Ohm/sq for salicided n+ Activ. The kit's ITF file gives no usable figure, and 7 Ohm/sq is the kit's figure for its salicided poly resistor. On that estimate the first unit (4 x 2.5 um) hides about 6.3 Ohm and the chosen one about 2.4 Ohm.

signoff extracts every finger as a separate device with ng=1 and pre_layout=0. The kit model sets the outer fringe capacitance cfrw to 2e-16/ng per device and pre_layout=0 trims the overlap length, so the bare extracted devices differ from the schematic device before any wiring: +0.5 % (4.829 against 4.805 fF) for 4 fingers of 2.5 um and -4.5 % (4.802 against 5.026 fF) for 2 fingers of 5 um. The 2-finger unit's Coff overhead of +5.4 % is therefore about +10 % of wiring over its bare extracted devices.

Magic takes the text point of a port's first label as its port node, not the labelled shape. The arrays' figures therefore depend on where the gnd text sits, and it is fixed at the middle of the south ground bar.

The resistor body is extracted as a net of its own, which sign-off ties to ground only through 1e15 Ohm, so its 0.66 fF to the substrate reaches neither resistor terminal.

Near-identical layouts differ by a few mOhm in Magic's resistance network, and overlapping vias read low until the layout is DRC clean, so only DRC-clean variants are compared.

9. Bus model
============

The sizer chooses the unit count before any array of that count is drawn, so it takes the array's figures from N extracted units (the unit table, doc/characterisation.rst) and an analytic model of the tile's buses, duris/buses.py. ``duris buses DESIGN --units N`` (``make buses`` at the sized count) prints them at every wiring corner and writes build/buses/model_N.json.

The model draws the array in memory with duris/array_cell.py and reads the bus geometry that it records while it draws: the landing and pad of each unit with their cut counts, each rail, hub and its cut counts, the spine, the ground bar and columns, the bands and the rings. The bus dimensions come from the [buses] table of the design file, which the array compiler reads too. The figures of the kit come from its ITF file and its Magic extraction rules, as listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - source
   * - sheet resistance of each metal, resistance of each cut
     - ITF (RPSQ, RPV), times the Magic variant's figure over its nominal one at ss_high and ff_low, times 1 + 0.35 %/K
   * - plate capacitance to the substrate
     - ITF dielectric stack below the metal, thickness over permittivity in series
   * - fringe of one edge
     - edge term of Sakurai and Tamaru's single-line formula, 1.40 eps (t/h)^0.222, with the stack's mean permittivity
   * - capacitance at ss_high and ff_low
     - times the Magic variant's area and perimeter coefficients over the nominal ones (hrhc, lrlc)

The drain path is a nodal network of the spine between the rails' centres, one hub a row (Via4 and TopVia1 by count), each rail by squares between the landings, and each landing's Via2 and Via3 by count. The ground path is the Metal1 of the rings, bands and bar as lines along each row boundary, the rings' sides between rows, the edge columns by squares of their parallel metals, and one ptap node joined to each ring through its contacts. Port gnd is the text point of the array's gnd label. Each unit is its on-state impedance, or its off-state admittance, at 78 GHz, split into equal branches from its drain to the points where its source Metal1 meets the ring. The branches are scaled so that the unit on its own, with its own ring and its gnd label at the ring's corner, gives back the unit table's figure. The buses' capacitance to ground loads the drain nodes in proportion to each part's own area and edges. Plate is counted over the part of a metal that no lower drain metal covers and fringe on every edge of every metal, as Magic counts it, and an edge facing drain metal of its own layer within 5 um keeps (2/pi) atan(gap/h) of its fringe. Drain metal facing ground metal of its own layer within 5 um gains a parallel-plate side term.

On the RF model the units of an array are taken with the change that tying every finger's body to gnd makes in the extracted unit (doc/characterisation.rst, Section 3), since the abutting rings hold the bodies in an array while the lone unit's body returns through its ring. That change counts in the model's bus share, because the extracted share is taken over the lone units. ``make compare`` of 2026-12-22 on the RF model, with the 6 um spine and d at the middle of the row's rail (doc/array_buses.rst, Section 6), gave the bus shares below at 13 units, and views/bus_model.csv holds every size.

.. list-table::
   :header-rows: 1

   * - corner
     - Ron share model / extracted (Ohm)
     - Coff share model / extracted (fF)
   * - tt
     - 0.4468 / 0.5248 (-14.9 %)
     - 16.15 / 15.82 (+2.0 %)
   * - ss_high
     - 0.9822 / 1.0707 (-8.3 %)
     - 15.82 / 17.91 (-11.7 %)
   * - ff_low
     - 0.2268 / 0.2850 (-20.4 %)
     - 15.16 / 12.96 (+17.0 %)

Without the ring tie the Coff share at tt was -23.8 % at 13 units, and the sizer's array Coff 3.3 % low against the extraction. The misses of 20 % that remain are listed in tests/misses.txt. The text and tables that follow are from the default model, on 2026-12-21.

The bus share of a figure is the array's figure less that of N units in parallel. The model is compared with extracted arrays of half, one and twice the sized unit count, each drawn by the compiler under build/buses/units_N/, extracted by ``signoff extract`` with rc and measured with the bench of ``make wiring`` (Section 2). The model is then fed the extracted unit of the same run, so the comparison tests the buses alone. ``make compare`` runs it and writes build/buses/compare.csv, which views/bus_model.csv holds and sign-off compares. The table below is from that run on 2026-12-21, with the shares in Ohm and fF and the model's error over the extraction.

.. list-table::
   :header-rows: 1

   * - units
     - corner
     - Ron share model
     - Ron share extracted
     - error
     - Coff share model
     - Coff share extracted
     - error
   * - 6
     - tt
     - 0.362
     - 0.444
     - -18.6 %
     - 6.73
     - 7.29
     - -7.7 %
   * - 6
     - ss_high
     - 0.950
     - 1.075
     - -11.6 %
     - 6.78
     - 9.15
     - -25.9 %
   * - 6
     - ff_low
     - 0.158
     - 0.210
     - -24.7 %
     - 6.25
     - 5.94
     - +5.2 %
   * - 13
     - tt
     - 0.447
     - 0.536
     - -16.5 %
     - 12.37
     - 14.37
     - -13.9 %
   * - 13
     - ss_high
     - 0.987
     - 1.106
     - -10.7 %
     - 10.85
     - 17.52
     - -38.1 %
   * - 13
     - ff_low
     - 0.227
     - 0.288
     - -21.1 %
     - 11.87
     - 11.61
     - +2.3 %
   * - 26
     - tt
     - 0.664
     - 0.757
     - -12.2 %
     - 17.55
     - 22.54
     - -22.1 %
   * - 26
     - ss_high
     - 1.284
     - 1.398
     - -8.1 %
     - 2.00
     - 19.84
     - -89.9 %
   * - 26
     - ff_low
     - 0.374
     - 0.439
     - -14.8 %
     - 20.37
     - 19.21
     - +6.0 %

The arrays are the default row at 6, 13 and 26 units of 4 fingers, half, one and twice the sized count. At tt the Ron share is within 20 % at every size and the Coff share at 6 and 13 units, and whole arrays agree closer, because the units carry most of each figure. At 13 units the model gives 3.040 Ohm and 145.1 fF at tt against 3.128 Ohm and 147.1 fF extracted, and 4.855 Ohm and 149.4 fF against 4.974 Ohm and 156.1 fF at ss_high. The Coff share misses by 22.1 % at 26 units and tt, and at ss_high by 26.0 %, 38.1 % and 89.9 % at 6, 13 and 26 units, where the model's array Coff at 26 units falls to 2.0 fF over its units. At ff_low the Ron share misses by 24.7 % and 21.2 % at 6 and 13 units. These six cases stand in tests/misses.txt. The model's off-state series resistance is 48 % above the extraction's at 13 units and tt (1.537 against 1.038 Ohm), which no test holds and which makes the sizer's insertion loss pessimistic. The lone 4-finger unit has 17 Ohm of off-state series resistance through its ring, and an Im(Y11) over omega reading falls by (omega R C) squared over one, so the lone unit's Coff and the model's core are both taken low where that resistance is high. That is one likely part of the ss_high misses, which grow with the row's length, and was not followed further.

The sizing of 2026-12-22 chose a 6 by 3 tile of 17 2-finger units, and views/bus_model.csv now holds the tiles of 8, 17 and 34 of them (``make views`` of 2026-12-22). The bus model's Coff share is within 12 % at every size and corner, while its Ron share is 23 to 26 % low at tt and 34 to 37 % low at ff_low, which are listed misses of tests/test_buses.py, and within 16 % at ss_high. The paragraphs above and the table describe the row of 6, 13 and 26 units that was compared before.

On the row of 4, 9 and 18 units, before the sizer chose the count, the same comparison was within 20 % at tt on both shares and missed at ss_high by 31.8 % and 48.8 % on the Coff share at 9 and 18 units, and at ff_low by 23.5 % and 24.0 % on the Ron share at 4 and 9 units (``make compare`` of 2026-12-21, 9 units then typed in the design file). At 9 units it gave 4.134 Ohm and 101.2 fF at tt against 4.221 Ohm and 102.3 fF extracted.

On the tile of 18 two-finger units of the first two rounds, the same comparison at 9, 18 and 36 units was within 20 % on both shares at tt and at ss_high, and missed at ff_low by -21.8 % to -26.6 % on Ron and by +22.5 % and +25.5 % on Coff at 18 and 36 units (``make compare`` of 2026-12-21 before the plan changed). At 18 units it gave 3.828 Ohm and 113.3 fF at tt against 3.854 Ohm and 110.8 fF extracted.

The shares do not scale as 1/N. On the row, from 6 to 26 units the extracted Ron share grows from 0.444 to 0.757 Ohm as the rail lengthens, and the Coff share grows by a factor of 3.1, not 4.3. The shares are taken from the extracted figures at the four significant figures that the tables publish, because sign-off's extraction of one layout moves them by about 1e-7 from run to run. On the tile, from 9 to 36 units the Ron share fell only from 0.166 to 0.140 Ohm and the Coff share grew by a factor of 3.0, not 4, because rails, hubs and spine grow with the tile's side and rows rather than with the unit count.

Three causes were found and mended while the model was brought to the extraction. The figures of the earlier forms come from development runs of the model on the same extractions and were not kept.

- Without the shielding of facing drain edges, the bus Coff read about +41 % at 18 units and tt. Magic's own runs on parts of the bus plan showed that an isolated part matches the per-edge sum within about 10 %, while neighbouring rails and pads of the same net take part of each other's fringe.
- With each unit tied to the mesh at its own gnd label and no ptap node, the Ron share read +45 % at 18 units. Magic extracts the abutting ptap of all rings as one node with no resistance, joined to each ring through its contacts, which is a second ground path across the whole tile.
- With resistive units and no bus capacitance in the on state, the Ron share read +12 % at 18 units and +47 % at 9. The buses' capacitance acts on the units' on-state reactance (about -11 Ohm for one unit at tt) and lowers Re(1/y) by about 0.1 Ohm at 9 units, which is why the unit table now carries the on-state impedance at 78 GHz.

The model's fringe coefficients run 7 % to 13 % above those of the kit's Magic rules (32.7 against 29.1 aF/um on Metal4), which accounts for most of the Coff excess at tt. The ptap node is an idealisation of the extraction and not of the silicon. The physical array's ground path is longer than both the extraction and the model show, and no figure here measures by how much.

9.1 Effect on the sized switch
------------------------------

study/bus_ron_share.py evaluates the sizer's 3-port model on the sizing of doc/sizing.rst. The tables below are of its first run, on the 6 kOhm sizing without the branch node in the model (17 units as a 6 by 3 tile, tuned at 82.25 GHz with a 56.11 um stub on a 40 um cap_rfcmim). Run again on the present 3 kOhm sizing with the node in the model, it gives +0.003 dB of insertion loss at tt with the extracted Ron and +0.048 dB with the extracted off-state series resistance too, and -0.07 dB of isolation (build/study/bus_ron_share.csv of 2026-12-22). The study runs the model with the arrays as the sizer models them, with each array's Ron taken from the extracted array of 17 units, and with its off-state series resistance taken from it as well. Xon and Coff stay as modelled. The ss and ff corners take the ss_high and ff_low rows of build/buses/compare.csv, which views/bus_model.csv holds, so no corner is scaled from another. The model's 17-unit rows of that table agree with the sizer's arrays within 0.1 %, and the change in Ron equals the error of the bus share within 0.1 mOhm (0.044 Ohm at tt). The arrays of the run are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - wiring
     - Ron sizer / extracted (Ohm)
     - off-state series R sizer / extracted (Ohm)
   * - tt
     - nominal
     - 4.038 / 4.082
     - 3.004 / 3.063
   * - ss
     - high
     - 6.134 / 6.185
     - 3.527 / 3.477
   * - ff
     - low
     - 3.086 / 3.119
     - 2.757 / 2.876

``.venv/bin/python study/bus_ron_share.py`` gave the worst figures below with the stub as sized, each change in brackets over the sizer's own figure (build/study/bus_ron_share.csv).

.. list-table::
   :header-rows: 1

   * - corner
     - arrays
     - insertion loss (dB)
     - isolation (dB)
     - S11 (dB)
     - S22 (dB)
   * - tt
     - sizer
     - 3.929
     - 21.596
     - -14.249
     - -11.485
   * - tt
     - extracted Ron
     - 3.932 (+0.003)
     - 21.524 (-0.072)
     - -14.265 (-0.016)
     - -11.483 (+0.002)
   * - tt
     - extracted Ron and series R
     - 3.962 (+0.033)
     - 21.520 (-0.076)
     - -14.248 (+0.002)
     - -11.462 (+0.023)
   * - ss
     - sizer
     - 5.155
     - 19.020
     - -14.710
     - -10.629
   * - ss
     - extracted Ron
     - 5.159 (+0.003)
     - 18.963 (-0.057)
     - -14.719 (-0.009)
     - -10.631 (-0.002)
   * - ss
     - extracted Ron and series R
     - 5.132 (-0.024)
     - 18.970 (-0.050)
     - -14.784 (-0.074)
     - -10.665 (-0.036)
   * - ff
     - sizer
     - 3.159
     - 22.949
     - -12.342
     - -10.533
   * - ff
     - extracted Ron
     - 3.161 (+0.002)
     - 22.884 (-0.065)
     - -12.353 (-0.011)
     - -10.531 (+0.002)
   * - ff
     - extracted Ron and series R
     - 3.219 (+0.061)
     - 22.877 (-0.072)
     - -12.336 (+0.006)
     - -10.516 (+0.018)

With the stub retuned by the sizer's own search at 17 units, the tuning stays at 82.25 GHz, the stub grows to 56.13 um where the series resistance is changed too, and every figure is within 0.01 dB of the table above.

The bus share's error therefore moves insertion loss by 0.003 dB at every corner. On that sizing the sp testbench read 0.53 dB more than the sizer at tt, so the error explains under 1 % of that gap, and the extracted series resistance brings the part explained to 0.03 dB. The larger effect is on isolation, which falls by 0.06 to 0.07 dB. At ss that sizing's switch then gives 18.96 dB against the sizer's target of 19.0 dB (the 18 dB limit and the design file's 1 dB margin), and no tuning of the sizer's range restores the margin at 17 units with the sized return.
