================================
DURIS unit-cell characterisation
================================

1. Unit and figures
===================

The switch unit duris_unit is one sg13_lv_nmos of 2 fingers of 5 um (l = 0.13 um) with a straight 3 kOhm rppd in its gate and a closed ptap ring, as set in designs/spdt_78g.toml. The sizer chose it from the units of the sweeps on the switch's figures (doc/sizing.rst, Sections 1 and 6). Every switch finger is simulated on the kit's RF model, sg13_lv_nmos with rfmode=1 (Section 2). ``duris characterise`` (``make characterise``, also run by ``make``) measures it in ngspice and writes the table that the sizer reads. Each figure is taken from the sign-off unit bench, benches/unit.sp, so the table and the ``unit`` bench of ``signoff run`` compute the same quantities in the same deck.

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

On the extracted unit in views/unit_table.csv (nominal wiring, each corner at its own process), Ron from the DC slope reads 4.4 % above Re(1/Y11) at 78 GHz at tt (69.04 against 66.10 Ohm), 8.9 % at ss (99.74 against 91.62 Ohm) and 3.1 % at ff (57.00 against 55.30 Ohm). Re(1/Y11) is the figure of ``make wiring``. The schematic of one device a finger shows nearly the same gap, 4.3 %, 8.4 % and 3.0 %. The DC slope is the definition that the plan gives for ron_ohm. The array bus model (doc/unit_wiring.rst, Section 9) takes the on-state impedance at 78 GHz, ron_rf_ohm and xon_ohm, because the buses' capacitance acts on the device's reactance.

2. Device models and forms
==========================

The kit's sg13_lv_nmos has two models. The default one (rfmode=0) has neither the gate electrode's resistance nor the substrate network, so at 78 GHz the off device looks almost lossless. The RF model (rfmode=1) holds both, and they set the off-state loss. The design file names the model (unit.model, "rf" or "default"), and the netlister writes the matching rfmode on every finger. A missing or unknown name stops the netlister. The design uses "rf", and the sizer and every bench take only the RF model.

The two models were compared at tt and 27 C in a deck of its own (tests/test_rf_model.py) and in the unit table. The table below gives the figures that deck and ``make characterise`` printed on 2026-12-22 for the 4-finger unit of 5 um with a 1.5 kOhm rppd, then the design's unit. The deck now runs on the present unit in every ``make check`` (test_rf_model), which holds it to the unit table and prints no figures, so the table was not taken again. For the present 2-finger unit with 3 kOhm, views/unit_table.csv gives at tt, behind the rppd, 5.026 fF and a Q of 36.7 on the default model against 4.183 fF and 5.62 on the RF model, and for the extracted unit at 1.2 V 69.04 Ohm, 5.283 fF and 21.9 against 69.04 Ohm, 4.105 fF and 5.59.

.. list-table::
   :header-rows: 1

   * - case
     - default model
     - RF model
   * - gate floating (1 POhm to ground), off-state Q
     - 674,000
     - 7.7
   * - behind the 1.5 kOhm rppd, off-state Q
     - 34.1
     - 5.9
   * - behind the 1.5 kOhm rppd, Coff
     - 9.46 fF
     - 7.54 fF
   * - gate tied to AC ground, Coff
     - 13.54 fF
     - 11.40 fF
   * - extracted unit at 1.2 V: Ron, Coff, Q
     - 35.0 Ohm, 10.21 fF, 11.6
     - 35.0 Ohm, 7.73 fF, 4.7

The device also depends on its form. The schematic can hold one device of the unit's fingers, or one device a finger as Magic extracts it. The finger form is written with pre_layout=0 and with the diffusion areas of strips shared between neighbouring fingers (0.95 um2 for half of a shared strip and 1.7 um2 for an outer strip), which are the values that the extraction gives the fingers. The kit's pre_layout=1, the default, adds an estimate of the wiring's overlap and fringe capacitance. On the 4-finger unit, the finger form with it read 9.18 fF at tt on the RF model, 19 % over the extracted unit, because that estimate and the extracted wiring both counted. With pre_layout=0 the present unit's finger form reads 3.708 fF at tt on the RF model, and the extracted unit is 10.7 % above it (4.105 fF, views/unit_table.csv), which is the drawn wiring alone.

The compiled netlist cells/duris_unit.spice therefore takes the finger form (unit.netlist_form = "fingers"), so that the proof bench's Coff agreement measures the layout and not the form. The proof's figures under both forms are given in doc/branch_cells.rst, Section 3.

3. Corners, views and sweeps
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

Each point of the design's unit is simulated under both models, in the views given below.

.. list-table::
   :header-rows: 1

   * - view, wiring, form
     - netlist
   * - device, none, multi
     - the unit rendered as one sg13_lv_nmos of the unit's fingers and the rppd, with no wiring
   * - device, none, fingers
     - the unit rendered as one device a finger with pre_layout=0, as compiled
   * - unit, nominal, fingers
     - the ``signoff extract`` netlist of duris_unit, with resistance and capacitance
   * - unit, high (ss only)
     - the nominal netlist plus the change that the kit's hrhc Magic variant makes in an own Magic extraction, with metal resistance raised by 0.35 %/K to 125 C
   * - unit, low (ff only)
     - the same with the lrlc variant at -40 C
   * - unit, tied
     - the nominal netlist with every finger's body on the gnd port

The extraction keeps rfmode=1 on every finger of duris_unit, and the characterise step stops if any finger of an extracted netlist lacks it. The lone unit's body returns to its one gnd label through the ring (53.6 Ohm at tt), while in an array the rings abut and the ground bars hold them. The tied view gives the unit as it sits in an array, and the bus model takes its change over the nominal view (doc/unit_wiring.rst, Section 9). On the RF model tying the bodies raises the present unit's extracted Coff from 4.105 to 4.127 fF and its Q from 5.59 to 5.68 at tt. On the default model it raises the Q from 21.9 to 25.7 (views/unit_table.csv), so on that model the ring, not the strips, holds down part of the extracted Q. The default-model rows run a copy of each extracted netlist with rfmode=0. The high and low views are made as in ``make wiring`` (doc/unit_wiring.rst, Section 2), so that the two extractions' other differences stay out of them.

Three sweeps are run at each sign-off corner's own process and conditions, on the RF model, in both device forms and as the extracted unit. The sweeps come from the [characterise] table of the design file and are listed below.

.. list-table::
   :header-rows: 1

   * - sweep
     - values
     - held
   * - gate resistor
     - 1.5, 3, 5, 10 and 20 kOhm
     - 2 fingers of 5 um
   * - finger width
     - 1.25, 2.5, 5 and 10 um
     - 10 um of gate and 3 kOhm, so 8, 4, 2 and 1 fingers
   * - finger count
     - 2, 4, 8 and 12 fingers of 5 um
     - the gate resistor times the gate width

A swept unit is drawn and extracted on its own. A narrower or wider finger keeps the design's contact density, so its contact rows scale with the width. Every resistor of the sweeps is drawn straight. Each swept unit must pass the tap rule (rules/taps.py) and signoff's drc and lvs before its figures count, and one that fails is left out of the table with the check that it failed (build/unit/variants.json, committed as views/unit_variants.json). Two units failed in the run that views/unit_variants.json holds: the units of 8 and 12 fingers of 5 um fail the tap rule, and are left out. The unit of 1.25 um fingers is drawn with one Via1 column on each drain strip, because the two-column pad would come within 0.18 um of the source Metal1 (rule M1.b) on so short a finger, and it passes every check.

Every ngspice run has one thread and a folder of its own under build/unit/runs/, and the runs go to a pool sized to the cores. No run draws a random number. The whole step took about 1 minute on 8 cores.

4. Results
==========

The figures of this section come from one run of ``make characterise`` on 2026-12-22 on the 4-finger unit with 1.5 kOhm, which was then the design's unit, and its sweeps about it. views/unit_table.csv now holds the run on the 2-finger unit with 3 kOhm and its sweeps about that unit, and ``signoff run`` holds the committed table equal to the one just built. With 6 kOhm the 2-finger unit's extracted figures at tt were 66.48 Ohm Ron and 4.141 fF Coff, and the unit bench read Ron times Coff of 287, 430 and 232 fs at tt, ss and ff. With 3 kOhm the bench reads 283, 425 and 229 fs (``make check`` of 2026-12-22). The gate resistor was changed when the branch node entered the sizer's model (doc/sizing.rst, Section 1). The tables below were not run again on either.

4.1 Unit at the sign-off corners
--------------------------------

The table below gives the design's unit at each sign-off corner's own process on the RF model, with the default model's extracted unit beside it.

.. list-table::
   :header-rows: 1

   * - process at condition
     - model, view
     - Ron (Ohm)
     - Coff (fF)
     - Q off
     - Ron Coff (fs)
   * - tt at tt
     - RF, device multi
     - 31.10
     - 7.535
     - 5.9
     - 234
   * - tt at tt
     - RF, device fingers
     - 31.10
     - 7.355
     - 4.9
     - 229
   * - tt at tt
     - RF, unit nominal
     - 35.03
     - 7.729
     - 4.7
     - 271
   * - tt at tt
     - default, unit nominal
     - 35.03
     - 10.211
     - 11.6
     - 358
   * - ss at ss
     - RF, device fingers
     - 46.44
     - 7.673
     - 4.4
     - 356
   * - ss at ss
     - RF, unit nominal
     - 50.38
     - 7.985
     - 4.3
     - 402
   * - ss at ss
     - RF, unit high
     - 54.62
     - 7.899
     - 4.1
     - 431
   * - ss at ss
     - default, unit nominal
     - 50.38
     - 10.742
     - 10.7
     - 541
   * - ff at ff
     - RF, device fingers
     - 25.07
     - 7.176
     - 5.3
     - 180
   * - ff at ff
     - RF, unit nominal
     - 29.01
     - 7.596
     - 5.0
     - 220
   * - ff at ff
     - RF, unit low
     - 26.69
     - 7.611
     - 5.2
     - 203
   * - ff at ff
     - default, unit nominal
     - 29.01
     - 9.893
     - 12.1
     - 287

On the RF model the extracted unit is 12.6 % above the device in the extracted form in Ron and 5.1 % above it in Coff at tt. The default model gave 25 to 35 % more Coff and more than twice the Q at every corner. The stretch row ron_coff (at most 250 fs) is met at ff only: the unit bench of ``signoff run`` reads 271 fs at tt, 402 fs at ss and 220 fs at ff.

4.2 Worst process at each condition
-----------------------------------

build/unit/worst.json names, for each condition, view, model and form, the process with the highest Ron, Coff, Goff and Ron Coff and the lowest Q. The ss process is the worst in Ron and Ron Coff at every sign-off condition, so the sizer takes its isolation corner from ss.

4.3 Gate resistor, finger width and finger count
------------------------------------------------

The sweeps at tt are given below, on the RF model at the tt process and condition. The Q columns give the device in both forms and the extracted unit.

.. list-table::
   :header-rows: 1

   * - unit
     - Q, one device
     - Q, a device a finger
     - Q, extracted
     - Ron (Ohm)
     - Coff (fF)
     - Ron Coff (fs)
   * - 1.5 kOhm, 4 x 5 um
     - 5.88
     - 4.87
     - 4.71
     - 35.03
     - 7.729
     - 271
   * - 3 kOhm, 4 x 5 um
     - 6.71
     - 5.33
     - 5.44
     - 35.09
     - 7.970
     - 280
   * - 5 kOhm, 4 x 5 um
     - 7.15
     - 5.57
     - 5.66
     - 35.25
     - 7.999
     - 282
   * - 10 kOhm, 4 x 5 um
     - 7.57
     - 5.84
     - 5.89
     - 35.47
     - 8.081
     - 287
   * - 20 kOhm, 4 x 5 um
     - 7.80
     - 6.07
     - 6.06
     - 35.65
     - 8.226
     - 293
   * - 1.5 kOhm, 16 x 1.25 um
     - 10.28
     - 4.83
     - 5.56
     - 37.72
     - 9.693
     - 366
   * - 1.5 kOhm, 8 x 2.5 um
     - 7.42
     - 4.80
     - 5.22
     - 36.01
     - 8.586
     - 309
   * - 1.5 kOhm, 2 x 10 um
     - 5.44
     - 5.11
     - 4.92
     - 34.85
     - 7.548
     - 263
   * - 3 kOhm, 2 x 5 um
     - 5.62
     - 5.26
     - 5.59
     - 69.04
     - 4.105
     - 283

Under the RF model the off-state loss is mostly the device's own substrate network. A gate resistor of 20 kOhm raises the extracted Q from 4.7 to 6.1 at tt, and costs 6 % of Coff and 8 % of Ron times Coff. Narrower fingers raise the Q of one multi-finger device (10.3 at 1.25 um and 7.4 at 2.5 um against 5.9 at 5 um), but not the Q of the form that the extraction gives, which stays between 4.7 and 5.6 and costs 11 to 25 % more Coff. That gain is the form's alone, so the narrow unit is no better on the switch's figures (design review R25). The 2-finger unit of 10 um gives the lowest Ron times Coff of the sweep at every corner (263 fs at tt, 387 fs at ss, 216 fs at ff), 3 % below the design's unit. The sweep rows at ss and ff are in views/unit_table.csv, and ``make characterise`` prints the best extracted unit for each figure.

The finger-count rows feed the floor analysis (doc/array_buses.rst, Section 3), which leaves out the candidates whose unit failed a check.

5. Checks
=========

The checks below are held by tests/test_characterise.py and tests/test_rf_model.py.

- The unit bench, run on 50 Ohm in parallel with 10 fF in place of the unit, reads Ron 50 Ohm, Coff 10 fF, Goff 20 mS and Q 0.245 within 0.5 %, and an on-state impedance of 47.17 - j11.56 Ohm, that of the same network at 78 GHz. Run on 100 Ohm beside 50 Ohm in series with 10 fF, it reads the Coff, Goff and Q of that network's admittance, so a swapped real and imaginary part or a factor of 2 fails.
- The table's device rows of one multi-finger device at tt under each model agree with the own deck within 1 % in Coff and 2 % in Q. The two models differ by 25 % in Coff and a factor of 6 in Q there, so a swapped model column fails.
- The reader fails on an empty, truncated or garbled ngspice output, on a run that printed an error, on a non-zero exit, on a negative figure, and on a Q or Ron times Coff that disagrees with the figures it comes from. The table reader fails on an unknown model or on an extracted row in any form but one device a finger.
- Each pick of a worst process, and each pick of the best swept unit, is fed unequal rows in both orders, and the picks keep the models and forms apart.
- A corner that cornerMOSlv.lib does not hold (nokit) stops the command with the list of those it holds, and leaves no table.
- The committed table is compared with views/wiring.csv for the same extracted unit at tt, ss with high wiring and ff with low, and for the compiled schematic. Coff and ron_rf_ohm agree within 0.5 % and the DC Ron within 10 %.
- The unit's wiring share at tt is held to the design file's unit budgets (design review R3). Both tests stand in tests/misses.txt as listed misses, with Coff at +5.1 % against 4 % and Ron at +12.6 % against 5 %.
- The swept units of 8 and 12 fingers of 5 um fail the tap rule and are left out of the table, so the finger-count sweep lacks them and the floor analysis leaves out its 12-finger plans.
