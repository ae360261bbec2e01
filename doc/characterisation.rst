================================
DURIS unit-cell characterisation
================================

1. Unit and figures
===================

The switch unit duris_unit is one sg13_lv_nmos of 2 fingers of 5 um (l = 0.13 um) with a 3 kOhm rppd in its gate and a closed ptap ring, as set in designs/spdt_78g.toml. ``duris characterise`` (``make characterise``, also run by ``make``) measures it in ngspice and writes the table that the sizer reads. Each figure is taken from the sign-off unit bench, benches/unit.sp, so the table and the ``unit`` bench of ``signoff run`` compute the same quantities in the same deck.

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

Two sweeps are run at each sign-off corner's own process and conditions, in the device and the nominal unit views. The gate resistor takes 1, 3 and 10 kOhm, and the finger width 2.5, 5 and 7.5 um with 2 fingers, from the [characterise] table of the design file. A swept unit is drawn and extracted on its own. A narrower or wider finger keeps the design's contact density, so its drain and source contact rows scale with the width (3 and 4 rows at 2.5 um, 9 and 12 at 7.5 um). The 1 kOhm resistor is drawn straight, because folded once its segments would fall under the PCell's least length of 0.5 um.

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
     - 62.20
     - 5.026
     - 67.2
     - 36.7
     - 313
   * - tt at tt
     - unit nominal
     - 68.96
     - 5.297
     - 117.9
     - 22.0
     - 365
   * - ss at ss
     - device
     - 92.87
     - 5.288
     - 59.6
     - 43.5
     - 491
   * - ss at ss
     - unit nominal
     - 99.66
     - 5.588
     - 120.1
     - 22.8
     - 557
   * - ss at ss
     - unit high
     - 107.40
     - 5.623
     - 174.0
     - 15.8
     - 604
   * - ff at ff
     - device
     - 50.14
     - 4.885
     - 75.3
     - 31.8
     - 245
   * - ff at ff
     - unit nominal
     - 56.92
     - 5.125
     - 120.1
     - 20.9
     - 292
   * - ff at ff
     - unit low
     - 52.87
     - 5.082
     - 97.6
     - 25.5
     - 269
   * - tt at tt_1v08
     - device
     - 72.66
     - 5.026
     - 67.2
     - 36.7
     - 365
   * - tt at tt_1v08
     - unit nominal
     - 79.43
     - 5.297
     - 117.9
     - 22.0
     - 421

At tt the extracted unit is 10.9 % above the device in Ron and 5.4 % above it in Coff. The stretch row ron_coff (at most 250 fs) is not met at any corner. The unit bench of ``signoff run`` prints 365.3 fs at tt, 556.9 fs at ss and 291.7 fs at ff, and the device alone is 313 fs at tt. The row stands in signoff/pending as ``duris:stretch:ron_coff``.

3.2 Worst process at each condition
-----------------------------------

build/unit/worst.json names, for each condition and view, the process with the highest Ron, Coff, Goff and Ron Coff and the lowest Q. The ss process is the worst in Ron, Coff and Ron Coff at every sign-off condition, in both views, so the sizer can take its isolation corner from ss alone. The lowest Q is at ff in the device view and mostly at ss in the unit view, where the wiring sets it. At tt the sf process is second in Ron (70.11 Ohm in the unit view against 71.41 Ohm at ss).

3.3 Gate resistor and finger width
----------------------------------

The sweeps at tt are given below. Both views are at the tt process and condition.

.. list-table::
   :header-rows: 1

   * - unit
     - device Q off
     - unit Q off
     - unit Ron (Ohm)
     - unit Coff (fF)
     - unit Ron Coff (fs)
   * - 1 kOhm, 2 x 5 um
     - 12.4
     - 10.8
     - 68.96
     - 5.317
     - 367
   * - 3 kOhm, 2 x 5 um
     - 36.7
     - 22.0
     - 68.96
     - 5.297
     - 365
   * - 10 kOhm, 2 x 5 um
     - 119.0
     - 36.2
     - 69.26
     - 5.402
     - 374
   * - 3 kOhm, 2 x 2.5 um
     - 20.1
     - 17.9
     - 140.70
     - 2.805
     - 395
   * - 3 kOhm, 2 x 7.5 um
     - 53.2
     - 23.1
     - 46.03
     - 7.789
     - 358

The device's off-state Q follows the gate resistor, but the extracted unit's does not. The unit's wiring adds about 50 uS of off-state conductance at tt, which is about 7.5 Ohm in series with 5.3 fF at 78 GHz, and it caps the unit's Q near 22 at 3 kOhm and 36 at 10 kOhm. This is the case of design review R14, in which a larger gate resistor recovers little while the wiring dominates. The unit's ground is labelled at one corner of its ring, so the ring's resistance is in series here. In the arrays the rings abut and share the current, so the unit figure is the upper end of that term.

The wider finger gives the lowest Ron times Coff of the sweep (358 fs against 365 fs), and the narrower one the highest. The sweep rows at ss and ff are in views/unit_table.csv.

4. Checks
=========

The checks below are held by tests/test_characterise.py.

- The unit bench, run on 50 Ohm in parallel with 10 fF in place of the unit, reads Ron 50 Ohm, Coff 10 fF, Goff 20 mS and Q 0.245 within 0.5 %, and an on-state impedance of 47.17 - j11.56 Ohm, that of the same network at 78 GHz. Run on 100 Ohm beside 50 Ohm in series with 10 fF, it reads the Coff, Goff and Q of that network's admittance, so a swapped real and imaginary part or a factor of 2 fails.
- The reader fails on an empty, truncated or garbled ngspice output, on a run that printed an error, on a non-zero exit, on a negative figure, and on a Q or Ron times Coff that disagrees with the figures it comes from.
- Each pick of a worst process is fed two unequal rows in both orders.
- A corner that cornerMOSlv.lib does not hold (nokit) stops the command with the list of those it holds, and leaves no table.
- The committed table is compared with views/wiring.csv for the same extracted unit at tt, ss with high wiring and ff with low. Coff and ron_rf_ohm agree within 0.5 % and the DC Ron within 10 %.
- The unit's wiring share at tt is held to the design file's unit budgets (design review R3). Both tests stand in tests/misses.txt as listed misses, with Coff at +5.4 % against 4 % and Ron at +10.9 % against 5 %.
