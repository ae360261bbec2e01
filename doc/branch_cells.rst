================================
Branch cells and the proof bench
================================

1. Branch cells
===============

Each branch of the switch is a cell of its own, duris_branch_tx and duris_branch_rx, which holds its own array (duris_array_tx or duris_array_rx), a cap_rfcmim DC block from the branch node to the port and a cap_rfcmim stub end to ground. duris/branch_cell.py draws both from the kit's rfcmim PCell and the sizing, and the netlister writes their schematics from duris/templates/duris_branch.spice.j2. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - port
     - layer
     - net
   * - node
     - TopMetal2
     - the branch node, a square pad one line width wide, where the quarter-wave line, the stub and the feed to the array meet; it carries the DC block's PLUS
   * - drain
     - TopMetal1
     - the array's drain hub, apart from the node, so that the feed between them is drawn in duris_spdt and modelled in every RF testbench (second review, case 1)
   * - stub
     - TopMetal2
     - the far end of the stub, a pad one stub width wide over the stub end's PLUS
   * - port
     - TopMetal2
     - the branch port, a pad on a Metal5 to TopMetal2 stack at the DC block's MINUS
   * - ctrl
     - Metal4
     - the array's control bus
   * - gnd
     - Metal1
     - the array's ground bar, labelled at the same point as in the array

The array sits at the origin. The node pad lies one feed length (feed.longest_um, 2 um) north of the hub, so the landing that duris_spdt draws is the one that the sizer models. The DC block is placed east of the node with its feeds level with the node, raised where its ring would otherwise reach into the array. The stub end lies one stub length (83.8 um at present) north of the node pad, turned so that PLUS faces the stub, and its MINUS goes down a Metal5 to Metal1 stack into the plane. A Metal1 plane runs from the rings of the array to the stub end's stack and joins both capacitor rings. Square holes of 3 um on a 20 um grid keep every part of it narrower than the kit's 30 um limit for unslotted Metal1 (Slt.c.M1). The dimensions that are not sized are the [branch] table of the design file.

The plate sides (15 um) and the feed width (2 um) are the sizing's (mim.stub_um, mim.block_um, mim.feed_um in build/size/spdt.json). At 15 um the stub end is past its own series resonance (69.0 GHz), so its reactance at the 79.50 GHz tuning frequency is +1.91 Ohm, which the sizer takes off the stub length (doc/sizing.rst, Section 4). test_branch runs the kit's model in a deck of its own and holds both the sizer's reactance and the 78 GHz reactance of the sizer's ngspice runs to it within 5 %.

Both cells pass drc, lvs and pex with ``parasitics = "rc"`` in ``signoff run`` (2026-12-22). Each has 28 devices after merging: the 13 units' transistors and gate resistors, and the two capacitors.

2. Extracted capacitors
=======================

study/branch_wiring.py extracts both branches with ``signoff extract`` and compares each capacitor with its schematic at the sized tuning frequency, 79.50 GHz. The DC block is read as the series impedance from node to port, with every other pin shorted in AC, and the stub end as the impedance into the stub pin. The table below gives the run of 2026-12-22 on the present layout. TX and RX agree to the last digit.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - corner
     - DC block R schematic / extracted (Ohm)
     - DC block X schematic / extracted (Ohm)
     - stub end R schematic / extracted (Ohm)
     - stub end X schematic / extracted (Ohm)
   * - tt
     - 0.820 / 1.331
     - 1.902 / 1.906
     - 0.825 / 1.564
     - 1.915 / 1.919
   * - ss
     - 0.820 / 1.330
     - 2.432 / 2.438
     - 0.825 / 1.570
     - 2.449 / 2.462
   * - ff
     - 0.820 / 1.331
     - 1.256 / 1.258
     - 0.825 / 1.556
     - 1.264 / 1.260

The reactances agree within 0.015 Ohm, so the stub length that the sizer took stands. The extraction adds about 0.5 Ohm to the DC block and 0.7 Ohm to the stub end, which the sizer does not carry yet. The shares were found by moving the gnd label and by extracting the PCell alone:

- 0.275 Ohm a capacitor is the PCell's own feeds (0.22 Ohm of Metal5 on MINUS and 0.05 Ohm of TopMetal1 on PLUS). The kit's model already holds its feed through the 1/wfeed term of its series resistance, and Magic does not honour the PCell's noqrc marker layers, so this share is counted twice and the extracted figures are that much pessimistic.
- About 0.22 Ohm of the stub end is the plane from the stub end back to the gnd label on the array's ground bar. The stub's own return current flows in the same plane under the stub, which the line model already counts as the stub's loss, so part of this is counted twice too.
- The rest, about 0.24 Ohm a capacitor, is the pads, the TopVia2 arrays (25 under each pad, 1.1 Ohm a cut) and the Metal5 and TopMetal1 that join them to the feeds. An earlier draw with 9 cuts under each pad and a 1 um gap before the port pad and the ground stack added 0.10 to 0.11 Ohm more to each capacitor.

3. Proof bench
==============

The proof bench is a signoff command bench (``duris proof``, duris/proof.py) run at tt, ss and ff on the extracted arrays. At each corner it compares three views of each array:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - view
     - source of the unit count and Coff
   * - sizer
     - the count in build/size/spdt.json and that array's Coff at the corner with nominal wiring (arrays.tx.array.tt and so on), which is the wiring that signoff extracts with (design review R18)
   * - compiled
     - cells/duris_unit.spice and cells/duris_array_*.spice, the schematic array without wiring
   * - extracted
     - the array that signoff extracted, from $SIGNOFF_NETLIST

Coff comes from the Y11 testbench of ``make wiring`` (imaginary part of Y11 over omega at 78 GHz, the gate at 0 V behind its resistor), run under signoff's header for the corner. Units are counted by total sg13_lv_nmos gate width over the unit's 20 um, because Magic extracts a device a finger. Each array is compared with its own sizer entry, so the TX and RX sizings can differ later. The bench prints, for each array, the three counts, the three Coff values with the matching Y11 susceptance, unit_count_spread (largest count less smallest), coff_spread_pct (largest Coff less smallest, over smallest, in percent) and the sizer's signed error against the extracted array. The figures that the rows judge are the worse of the two arrays.

Because the compiled netlist always gives the least Coff, the spread would pass a sizer that left out the buses (design review R21). The bench therefore also prints sizer_coff_error_pct, the magnitude of the sizer's error against the extracted array, and the project's own row sizer_coff_error in signoff/spdt.toml holds it within 3 %, the stub's tuning window. The fault no_bus_capacitance patches a copy of the bus model so that it leaves the buses' capacitance out, sizes again and must fail that row.

Every finger that the bench simulates is on the kit's RF model. The compiled netlist is written as one device a finger with pre_layout=0 (doc/characterisation.rst, Section 2), the form that the extraction gives, so that the spread measures the layout and not the form. The figures of ``signoff sim signoff/spdt.toml proof`` at each corner (2026-12-22) are given below, for the compiled netlist in that form. TX and RX agree within 0.05 % at every corner, since both are 13 units of the same plan, and the RX figures are shown.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 12 14 14 16

   * - corner
     - sizer Coff (fF)
     - compiled Coff (fF)
     - extracted Coff (fF)
     - unit_count_spread
     - coff_spread_pct
     - sizer_coff_error_pct
   * - tt
     - 116.62
     - 95.61
     - 116.42
     - 0
     - 21.98
     - 0.21
   * - ss
     - 120.49
     - 99.75
     - 120.18
     - 0
     - 20.79
     - 0.25
   * - ff
     - 114.47
     - 93.29
     - 114.31
     - 0
     - 22.70
     - 0.18

The same bench on a scratch copy whose compiled netlist was one device of 4 fingers (unit.netlist_form = "multi", the kit's default pre_layout=1) read 97.95, 100.09 and 97.54 fF compiled, and a spread of 19.06, 20.38 and 17.36 % at tt, ss and ff. That form's smaller spread comes from the kit's estimate of the wiring, which pre_layout=1 adds to the schematic device, not from the layout, so the finger form is kept. Under either form coff_agreement is missed at every corner, because the extracted arrays sit 21 to 23 % over their schematic, which is the wiring budget that three recorded layout attempts have not met (doc/array_buses.rst, Section 4). It stays on signoff/pending with these figures.

The sizer's array Coff first read 3.3 % and 3.6 % low at tt and ss on the RF model, past the 3 % of sizer_coff_error. The lone unit's body returns to its one gnd label through the ring (53.6 Ohm at tt), while in the array the rings abut and the ground bars hold them. Tying every finger's body to gnd raises the lone extracted unit from 7.73 to 8.04 fF, and the same tie moves the extracted array by only 0.6 fF, so the units in the array are nearly tied already. The bus model now takes that change from the unit table's tied view, and the sizer agrees with the extraction within 0.3 % at every corner.

4. Checks
=========

test_proof holds the proof's figures: a spread just past and just within the locked 10 %, the worse array picked in both orders for each printed figure, a sizer entry that lacks a corner, a garbled or foreign sizing file, a Coff given as text, a netlist with no transistor, one without the array and one with a garbled width, and a unit count from a netlist of fingers with one finger short. It runs the bench at tt through ``signoff sim`` and recomputes each array's coff_spread_pct and signed sizer error from the three printed Y11 susceptances, with the formulas written out in the test. test_branch holds the ports, the array each branch places, the geometry against the sizing, the node apart from the drain, the capacitors clear of the array and the plane within the slot rule.

5. Not built
============

duris_spdt, which draws the lines, the stubs and the feed from each node to its array drain, is not built, and neither are the sp and acsk benches that would place the modelled feed between node and drain. The doubly counted feed resistance of Section 2 is not taken out of the extraction, and the sizer does not carry the extracted resistance of the capacitors.
