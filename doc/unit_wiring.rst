==========================
DURIS switch unit wiring
==========================

1. Unit layout
==============

duris_unit holds one sg13_lv_nmos of 10 um total width (4 fingers of 2.5 um, length 0.13 um), a 3 kOhm rppd gate resistor folded once (w 0.5 um, 2.42 um per segment) and a closed ptap ring 0.44 um wide. The transistor is drawn by the SG13_dev nmos PCell and then flattened, so its contacts and Metal1 can be redrawn.

Each source strip is contacted in its lower two contact rows and each drain strip in its upper two. Source Metal1 runs down into the ring, which is the ground bus. Drain Metal1 is only a pad over the drain contacts, with one Via1 to a Metal2 drain bar that runs along the pads over the active. Drain and source metal therefore never run side by side, and the drain bar stays clear of the ring. The gate bar is poly above the active, contacted at its right end, and reaches the resistor on Metal2.

2. Drain wiring budget
======================

The wiring on the drain must stay under 8 % of the unit's device Coff (design file, ``[budget] unit_wiring_pct``). The figure is the sum of every extracted capacitance between net d and any other net, so capacitance to the gate behind its resistor is counted as if it were to ground. Coff is Im(Y11)/omega at 78 GHz into d of the schematic unit at tt, with the control at 0 V.

The table below gives the result of ``make wiring`` on the default design.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - C(d, gnd)
     - 0.233 fF
   * - C(d, every net)
     - 0.309 fF
   * - Coff, schematic unit, tt
     - 4.805 fF
   * - share
     - 6.44 %
   * - budget
     - 8.00 %

3. Layout variants
==================

Two ways of drawing the unit's contacts and two placements of the drain bar were drawn for several finger splits of the same 10 um device. Each was extracted with ``signoff extract``, and Coff was simulated for each finger split. The table below is the output of ``study/unit_wiring.py`` run on the tiler of this change. "Whole finger" contacts every row of every strip, as the PCell draws it, with a drain strip widened to 0.29 um to take a via. "Split" contacts the source low and the drain high. The drain bar lies either above the gate bar with a Metal2 strap from each drain pad, or over the active along the drain vias.

.. list-table::
   :header-rows: 1

   * - fingers x width
     - contact rows
     - contacts
     - drain bar
     - C(d, gnd) fF
     - C(d) total fF
     - Coff fF
     - share %
   * - 10 x 1.0 um
     - all
     - whole finger
     - above
     - 1.791
     - 2.002
     - 4.734
     - 42.3
   * - 10 x 1.0 um
     - 1 and 1
     - split
     - above
     - 0.638
     - 0.805
     - 4.734
     - 17.0
   * - 10 x 1.0 um
     - 1 and 1
     - split
     - over
     - 0.519
     - 0.621
     - 4.734
     - 13.1
   * - 5 x 2.0 um
     - 1 and 1
     - split
     - over
     - 0.284
     - 0.399
     - 5.128
     - 7.8
   * - 4 x 2.5 um
     - all
     - whole finger
     - over
     - 1.263
     - 1.382
     - 4.805
     - 28.8
   * - 4 x 2.5 um
     - 1 and 1
     - split
     - over
     - 0.191
     - 0.250
     - 4.805
     - 5.2
   * - 4 x 2.5 um
     - 2 and 2
     - split
     - above
     - 0.330
     - 0.449
     - 4.805
     - 9.3
   * - 4 x 2.5 um
     - 2 and 2
     - split
     - over
     - 0.233
     - 0.309
     - 4.805
     - 6.4
   * - 2 x 5.0 um
     - 2 and 2
     - split
     - over
     - 0.137
     - 0.187
     - 5.026
     - 3.7

Split contacts remove most of the drain-to-source coupling, and the bar over the active saves another 0.1 fF. Most of what remains is Magic's fringe of the drain metal to the substrate, which scales with the length of the drain bar. An even finger count puts source strips at both ends and so shortens the bar. That is why 4 fingers of 2.5 um were chosen over the 10 fingers of 1 um assumed in the plan, which reach only 13 % even with split contacts.

4. Caveats
==========

Contacting only part of each strip adds diffusion resistance along the strip, which grows with the finger width. Neither the kit's device model nor the C-only extraction carries it, so no simulated Ron includes it. The kit's ITF file gives no usable sheet resistance for salicided Activ, so it has not been estimated. Two contact rows on each side were kept for that reason, although one row gives 5.2 %. Fingers of 5 um meet the budget with the most margin but were not chosen, because their uncontacted length is twice that of 2.5 um fingers.

The figures come from Magic's extraction of the unit alone. In an array, the Metal3 and Metal4 drain buses add their own capacitance, which the plan books as array bus and not as unit wiring.
