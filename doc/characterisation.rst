================================
DURIS unit-cell characterisation
================================

1. Unit and figures
===================

The switch unit duris_unit is one sg13_lv_nmos of 4 fingers of 5 um (l = 0.13 um) with a straight 1.5 kOhm rppd in its gate and a closed ptap ring, as set in designs/spdt_78g.toml. ``duris characterise`` (``make characterise``, also run by ``make``) measures it in ngspice and writes the table that the sizer reads. Each figure is taken from the sign-off unit bench, benches/unit.sp, so the table and the ``unit`` bench of ``signoff run`` compute the same quantities in the same deck.

The figures are defined in the table below. Port d is driven by a voltage source and the current into d is taken as Id, or as Y11 in the AC run.

.. list-table::
   :header-rows: 1

   * - figure
     - control
     - definition
   * - ron_ohm
     - at the condition's control level (vdd)
     - inverse least-squares slope of Id against Vds over -20 to +20 mV in 5 mV steps, at DC
   * - ron_rf_ohm
     - vdd
     - Re(1/Y11) at 78 GHz
   * - xon_ohm
     - vdd
     - Im(1/Y11) at 78 GHz, the on-state reactance, negative where the device's capacitance dominates
   * - coff_ff
     - 0 V, the gate behind its resistor
     - Im(Y11)/omega at 78 GHz, which holds Cds and Cgd in series with Cgs and the gate node's capacitance
   * - goff_us
     - 0 V
     - Re(Y11) at 78 GHz, the off-state conductance
   * - q_off
     - 0 V
     - Im(Y11)/Re(Y11)
   * - ron_coff_fs
     - both
     - ron_ohm times coff_ff

Ron from the DC slope reads 3.6 % (tt) to 8.2 % (ss) above Re(1/Y11) at 78 GHz, the figure of ``make wiring``, and the schematic shows the same gap. The DC slope is the definition that the plan gives for ron_ohm. The array bus model (doc/unit_wiring.rst, Section 9) takes the on-state impedance at 78 GHz, ron_rf_ohm and xon_ohm, because the buses' capacitance acts on the device's reactance.

2. Corners, views and sweeps
============================

Every process corner of the kit's cornerMOSlv.lib (tt, ss, ff, sf and fs) is run at the temperature, control level and resistor corner of each of the three sign-off corners. The extra condition tt_1v08 is taken from the locked limits, where the Monte Carlo row is stated at 1.08 V, and is run at the tt process only. The conditions are listed below.

.. list-table::
   :header-rows: 1

   * - condition
     - temperature
     - control level
     - resistor library
   * - tt
     - 27 C
     - 1.2 V
     - res_typ
   * - ss
     - 125 C
     - 1.08 V
     - res_wcs
   * - ff
     - -40 C
     - 1.32 V
     - res_bcs
   * - tt_1v08
     - 27 C
     - 1.08 V
     - res_typ

Each point is simulated in up to four views, given below.

.. list-table::
   :header-rows: 1

   * - view
     - netlist
   * - device, wiring none
     - the schematic cells/duris_unit.spice: the kit's nmos and rppd models with no wiring
   * - unit, wiring nominal
     - the ``signoff extract`` netlist of duris_unit, with resistance and capacitance
   * - unit, wiring high (ss only)
     - the nominal netlist plus the change that the kit's hrhc Magic variant makes in an own Magic extraction, with metal resistance raised by 0.35 %/K to 125 C
   * - unit, wiring low (ff only)
     - the same with the lrlc variant at -40 C

The high and low views are made as in ``make wiring`` (doc/unit_wiring.rst, Section 2), so that the two extractions' other differences stay out of them.

Three sweeps are run at each sign-off corner's own process and conditions, in the device and the nominal unit views. The gate resistor takes 0.5, 1.5 and 5 kOhm, the finger width 2.5, 5 and 7.5 um with 4 fingers, and the finger count 2, 4 and 12 with the gate resistor scaled to keep its product with the gate width, from the [characterise] table of the design file. A swept unit is drawn and extracted on its own. A narrower or wider finger keeps the design's contact density, so its drain and source contact rows scale with the width (3 and 4 rows at 2.5 um, 9 and 12 at 7.5 um). Every resistor of the sweeps is drawn straight, as the design's is, because the folded 4-finger unit fails the tap rule (doc/array_buses.rst, Section 3).

Every ngspice run has one thread and a folder of its own under build/unit/runs/, and the runs go to a pool sized to the cores. No run draws a random number.

3. Results
==========

All figures in this section come from one run of ``make characterise`` on 2026-12-21, on the tree that added this document. views/unit_table.csv holds every row of that run, and ``signoff run`` holds the committed table equal to the one just built.

3.1 Unit at the sign-off corners
--------------------------------

The table below gives the unit at each sign-off corner's own process. The device row has no wiring.

.. list-table::
   :header-rows: 1

   * - process at condition
     - view
     - Ron (Ohm)
     - Coff (fF)
     - Goff (uS)
     - Q off
     - Ron Coff (fs)
   * - tt at tt
     - device
     - 31.10
     - 9.461
     - 136.1
     - 34.1
     - 294
   * - tt at tt
     - unit nominal
     - 35.03
     - 10.210
     - 430.5
     - 11.6
     - 358
   * - ss at ss
     - device
     - 46.44
     - 9.986
     - 121.8
     - 40.2
     - 464
   * - ss at ss
     - unit nominal
     - 50.38
     - 10.740
     - 489.9
     - 10.8
     - 541
   * - ss at ss
     - unit high
     - 54.62
     - 10.660
     - 663.0
     - 7.9
     - 582
   * - ff at ff
     - device
     - 25.07
     - 9.179
     - 151.3
     - 29.7
     - 230
   * - ff at ff
     - unit nominal
     - 29.01
     - 9.893
     - 400.8
     - 12.1
     - 287
   * - ff at ff
     - unit low
     - 26.69
     - 9.861
     - 314.7
     - 15.4
     - 263
   * - tt at tt_1v08
     - device
     - 36.33
     - 9.461
     - 136.1
     - 34.1
     - 344
   * - tt at tt_1v08
     - unit nominal
     - 40.27
     - 10.210
     - 430.5
     - 11.6
     - 411

The unit is that of the design file, 4 fingers of 5 um with a straight 1.5 kOhm gate resistor (``make characterise``, 2026-12-21). At tt the extracted unit is 12.6 % above the device in Ron and 7.9 % above it in Coff. The stretch row ron_coff (at most 250 fs) is not met at any corner. The unit bench of ``signoff run`` prints 358 fs at tt, 541 fs at ss and 287 fs at ff, and the device alone is 294 fs at tt. The row stands in signoff/pending as ``duris:stretch:ron_coff``.

3.2 Worst process at each condition
-----------------------------------

build/unit/worst.json names, for each condition and view, the process with the highest Ron, Coff, Goff and Ron Coff and the lowest Q. The ss process is the worst in Ron, Coff and Ron Coff at every sign-off condition, in both views, so the sizer can take its isolation corner from ss alone. The lowest Q is at ff in the device view and mostly at ss in the unit view, where the wiring sets it. At tt the sf process is second in Ron (35.61 Ohm in the unit view against 36.26 Ohm at ss).

3.3 Gate resistor, finger width and finger count
----------------------------------------------

The sweeps at tt are given below. Both views are at the tt process and condition.

.. list-table::
   :header-rows: 1

   * - unit
     - device Q off
     - unit Q off
     - unit Ron (Ohm)
     - unit Coff (fF)
     - unit Ron Coff (fs)
   * - 0.5 kOhm, 4 x 5 um
     - 11.9
     - 7.6
     - 35.03
     - 10.320
     - 361
   * - 1.5 kOhm, 4 x 5 um
     - 34.1
     - 11.6
     - 35.03
     - 10.210
     - 358
   * - 5 kOhm, 4 x 5 um
     - 114.5
     - 34.3
     - 35.25
     - 10.350
     - 365
   * - 1.5 kOhm, 4 x 2.5 um
     - 18.0
     - 15.9
     - 71.18
     - 5.407
     - 385
   * - 1.5 kOhm, 4 x 7.5 um
     - 50.1
     - 14.8
     - 23.49
     - 15.150
     - 356
   * - 3 kOhm, 2 x 5 um
     - 36.7
     - 21.9
     - 69.04
     - 5.283
     - 365
   * - 0.5 kOhm, 12 x 5 um
     - 32.8
     - 7.7
     - 12.17
     - 29.460
     - 358

The device's off-state Q follows the gate resistor, but the extracted unit's does not. The unit's wiring adds about 290 uS of off-state conductance at tt to the 4-finger unit, against about 50 uS to the 2-finger unit of the previous design, and it caps the unit's Q near 12 at 1.5 kOhm and 34 at 5 kOhm. The 2-finger unit keeps a Q of 22 at the same product of gate resistor and width, so the wider unit's own wiring, not the resistor, sets its loss, and the cause was not traced. This is the case of design review R14, in which a larger gate resistor recovers little while the wiring dominates. The unit's ground is labelled at one corner of its ring, so the ring's resistance is in series here. In the arrays the rings abut and share the current, so the unit figure is the upper end of that term.

The finger-count rows keep the gate resistor times the gate width of the design's unit, and they feed the floor analysis (doc/array_buses.rst, Section 3). The wider finger gives the lowest Ron times Coff of the width sweep (356 fs against 358 fs), and the narrower one the highest. The sweep rows at ss and ff are in views/unit_table.csv.

4. Checks
=========

The checks below are held by tests/test_characterise.py.

- The unit bench, run on 50 Ohm in parallel with 10 fF in place of the unit, reads Ron 50 Ohm, Coff 10 fF, Goff 20 mS and Q 0.245 within 0.5 %, and an on-state impedance of 47.17 - j11.56 Ohm, that of the same network at 78 GHz. Run on 100 Ohm beside 50 Ohm in series with 10 fF, it reads the Coff, Goff and Q of that network's admittance, so a swapped real and imaginary part or a factor of 2 fails.
- The reader fails on an empty, truncated or garbled ngspice output, on a run that printed an error, on a non-zero exit, on a negative figure, and on a Q or Ron times Coff that disagrees with the figures it comes from.
- Each pick of a worst process is fed two unequal rows in both orders.
- A corner that cornerMOSlv.lib does not hold (nokit) stops the command with the list of those it holds, and leaves no table.
- The committed table is compared with views/wiring.csv for the same extracted unit at tt, ss with high wiring and ff with low. Coff and ron_rf_ohm agree within 0.5 % and the DC Ron within 10 %.
- The unit's wiring share at tt is held to the design file's unit budgets (design review R3). Both tests stand in tests/misses.txt as listed misses, with Coff at +7.9 % against 4 % and Ron at +12.6 % against 5 %.
