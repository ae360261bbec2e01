================================
Branch cells and the proof bench
================================

1. Branch cells
===============

Each branch of the switch is a cell of its own, duris_branch_tx and duris_branch_rx, which holds its own array (duris_array_tx or duris_array_rx) and a cap_rfcmim DC block from the branch node to the port. The sizer chooses how the stub's far end is returned to the Metal1 plane (stub_return in build/size/spdt.json). With a via-stack return, the stack is drawn in duris_spdt at the stub's far end together with the DC block at ANT (mim.antenna_block), so the branch holds no part of the stub. With a capacitor return, the branch also holds a cap_rfcmim stub end to ground. duris/branch_cell.py draws both forms from the kit's rfcmim PCell and the sizing, and the netlister writes their schematics from duris/templates/duris_branch.spice.j2. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - port
     - layer
     - net
   * - node
     - TopMetal2
     - the branch node, a square pad one line width wide centred over the array's feed point, where the quarter-wave line, the stub and the feed to the array meet
   * - drain
     - TopMetal1
     - the array's drain, apart from the node, so that the feed between them is drawn in duris_spdt and modelled in every RF testbench (second review, case 1)
   * - stub
     - TopMetal2
     - capacitor return only, the far end of the stub, a pad one stub width wide over the stub end's PLUS
   * - port
     - TopMetal2
     - the branch port, a pad on a Metal5 to TopMetal2 stack at the DC block's MINUS, or on TopMetal1 and TopMetal2 at its PLUS when the block is turned
   * - ctrl
     - Metal4
     - the array's control bus
   * - gnd
     - Metal1
     - the array's ground bar, labelled at the same point as in the array

signoff/spdt.toml lists the capacitor-return ports, the sized form. ``duris compile`` stops with both port lists when the sizing's form and the configured ports differ, so a via-stack return needs the stub port taken out of both [[cell]] entries.

The array sits at the origin. The node pad is centred over the array's feed point (plan["d"] of the drawn array, the hub in the row plan and the middle of the TopMetal1 spine in the tile plan). No via joins node and drain in the branch, because duris_spdt draws that feed. The DC block is placed clear of the array. Its near plate is reached on TopMetal2 from the node's east edge to a TopVia2 patch (branch.via_patch_um, 4 um in the design file), and on TopMetal1 from the patch to the PCell's feed, so that no TopMetal1 of the node crosses the array's spine. The compiler takes the shorter of two links:

- east, with the block level with the node and its ring clear of the array's east edge,
- north, with the block above the array and a TopMetal2 riser 2.0 um (TM2.b) east of the stub's edge.

This link adds series length between the node and the DC block, which the sizer carries as a series R and L (doc/sizing.rst, Section 3). At the present sizing (17 units as a tile, the block turned) it is the east link, 20.78 um of 4 um TopMetal2, 0.67 Ohm and 7.05 pH at tt. The table below gives it for the 13-unit arrays of an earlier sizing with a 10 um patch, with R and L from ``lines.strip_feed`` for a 10 um TopMetal2 strip over Metal1 at 78 GHz on the typical ITF. The length is taken along the link from the node's edge to where the TopMetal1 feed leaves the patch.

.. list-table::
   :header-rows: 1

   * - bus plan
     - link
     - length
     - R at 78 GHz
     - L
   * - row
     - north
     - 29.2 um
     - 0.578 Ohm
     - 10.6 pH
   * - tile
     - east
     - 10.0 um
     - 0.198 Ohm
     - 3.62 pH

A capacitor stub end lies one stub length north of the node pad, turned so that PLUS faces the stub, and its MINUS goes down a Metal5 to Metal1 stack into the plane. Its plate and feed are the sizer's (stub_return.plate_um and stub_return.feed_um) and may differ from the DC block's (mim.block_um and mim.feed_um). The TopMetal1 patch under the stub pad takes the pad's whole width, so that the stub current crosses every TopVia2 cut that the pad holds (40 on a 17.34 um by 10 um pad).

The stub end's ground stack carries a gnd label of its own at its centre. The stub's return current leaves the stack into the plane under the stub line, whose loss the line model already carries, so the extraction must not also charge the plane from the stub end back to the array's gnd label. Magic joins labels of one name into one node. On the 17-unit tile of the earlier sizing of Section 5.1 (a 40 um stub end on a 5 um feed), the label lowered the extracted resistance from the stub end's MINUS to gnd from 0.41 Ohm to 0.17 Ohm.

The design file's branch.block_plus sets the side that the DC block's PLUS faces. With "node", as drawn above, PLUS (TopMetal1) faces the node and MINUS (Metal5) the port. With "port" the block is turned half a turn about its plate's centre, so that MINUS faces the node. The node's TopVia2 patch is then continued through TopVia1 to a Metal5 patch and the Metal5 feed, and the port pad is TopMetal1 and TopMetal2 only. The netlister swaps the block's pins in the branch schematics to match. An east link's Metal5 patch must clear the array's ground column, so it starts branch.clear_um past the array's east edge, and on the sized tile the link is 20.78 um long, against 10.0 um for the east link of the "node" form. The plane is also kept off the node's Metal5 patch. Without that cut the plane beside the ground column is wider than 10 um, and M1.f (0.6 um beside a wide line) fails against the array's own Metal1. The present sizing draws the "port" form, with a 4 um port pad and via patch and the stub end's 10 um feed (doc/sizing.rst, Section 1). That form passes drc, lvs and pex in ``signoff run``, and the "node" form passed them on the earlier sizing whose figures Section 5.1 gives. For the drawn branch of the present sizing, Magic's capacitance-only extraction in ``make size`` (node_load in build/size/spdt.json) gives the figures below for the nets of duris_branch_tx, each summed over the node's or port's subnodes (duris_branch_rx is drawn the same).

.. list-table::
   :header-rows: 1

   * - between
     - capacitance
   * - node and gnd or ctrl
     - 9.39 fF
   * - node and drain
     - 3.60 fF
   * - node and port, across the DC block
     - 1.25 fF
   * - port and gnd or ctrl
     - 3.51 fF

A Metal1 plane joins every capacitor ring to the array's ground. It starts on the array's north rings when the link runs north or a stub end is drawn, and on the array's east ground column when the link runs east. It reaches past the port pad and the highest ring, or up to the stub end's stack. Square holes of 3 um on a 20 um grid keep every part of it narrower than the kit's 30 um limit for unslotted Metal1 (Slt.c.M1). The dimensions that are not sized are the [branch] table of the design file.

Both forms pass drc, lvs and pex with ``parasitics = "rc"`` in ``signoff run signoff/spdt.toml --only drc,lvs,pex`` on both bus plans. The via-stack runs used the committed configuration. The capacitor runs used a scratch sizing with a 26 um stub end on a 10 um feed, with the stub port added to the configuration and the schematics for that run only. The DC block was 15 um on a 2 um feed and both arrays held 13 units in every run. The results are listed below, for duris_branch_tx (duris_branch_rx gives the same figures).

.. list-table::
   :header-rows: 1

   * - stub return
     - bus plan
     - devices matched
     - ports
     - extracted wiring
     - resistors
   * - via
     - row
     - 66
     - 5
     - 74.8 fF
     - 967
   * - via
     - tile
     - 66
     - 5
     - 80.3 fF
     - 765
   * - cap
     - row
     - 67
     - 6
     - 85.35 fF
     - 1114
   * - cap
     - tile
     - 67
     - 6
     - 90.9 fF
     - 986

test_branch draws both forms on both plans from the sizing cases good.json and cap_return.json. It holds the ports, the node centred over the feed point, no TopVia2 under the node, the node's TopMetal1 apart from the spine, the capacitors clear of the array, the shorter link, the stub end's own feed, the plane within the slot rule, the stub end's gnd label over its ground stack, and the turned DC block with Metal5 and TopVia1 under the node's patch and no Metal5 under the port pad. For a capacitor return in build/size/spdt.json, it also runs the kit's model in a deck of its own and holds the sizer's reactance at the tuning frequency and mim.run's at 78 GHz to it within 5 %.

2. Extracted capacitors
=======================

study/branch_wiring.py extracts both branches with ``signoff extract`` and compares each capacitor with its schematic at the tuning frequency of the sizing it reads, 79.50 GHz in the run below. The DC block is read as the series impedance from node to port, with every other pin shorted in AC, and a capacitor stub end as the impedance into the stub pin. The sizing was the 13-unit one, with its stub_return edited in a copy of build/size/spdt.json, and TX and RX agree to the last digit.

The DC block (15 um plate, 2 um feed) in the via-stack form is given below. The row plan has the north link and the tile plan the east link. The capacitor form gives the same DC block figures within 0.001 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 22

   * - corner
     - R row, schematic / extracted (Ohm)
     - X row, schematic / extracted (Ohm)
     - R tile, schematic / extracted (Ohm)
     - X tile, schematic / extracted (Ohm)
   * - tt
     - 0.820 / 1.345
     - 1.902 / 1.906
     - 0.820 / 1.327
     - 1.902 / 1.907
   * - ss
     - 0.820 / 1.345
     - 2.432 / 2.438
     - 0.820 / 1.326
     - 2.432 / 2.439
   * - ff
     - 0.820 / 1.346
     - 1.256 / 1.258
     - 0.820 / 1.328
     - 1.256 / 1.259

The stub end of the capacitor form (26 um plate, 10 um feed) is given below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 22

   * - corner
     - R row, schematic / extracted (Ohm)
     - X row, schematic / extracted (Ohm)
     - R tile, schematic / extracted (Ohm)
     - X tile, schematic / extracted (Ohm)
   * - tt
     - 0.551 / 1.086
     - 5.290 / 5.435
     - 0.551 / 1.183
     - 5.290 / 5.433
   * - ss
     - 0.551 / 1.088
     - 5.469 / 5.624
     - 0.551 / 1.185
     - 5.469 / 5.623
   * - ff
     - 0.551 / 1.084
     - 5.072 / 5.205
     - 0.551 / 1.181
     - 5.072 / 5.203

The DC block's reactance agrees within 0.007 Ohm. The extraction adds 0.51 to 0.53 Ohm to the DC block and 0.54 to 0.63 Ohm to the 26 um stub end, and raises the stub end's reactance by 0.13 to 0.16 Ohm (about 2.7 %). The sizer carries none of these yet. Signoff's extraction holds no inductance and no skin effect, so the link of Section 1 shows only as DC resistance. The row's DC block reads 0.018 Ohm above the tile's, against 0.38 Ohm between their links at 78 GHz in the line model.

The shares below were found on the earlier layout, whose stub end was a 15 um plate on a 2 um feed, by moving the gnd label and by extracting the PCell alone. They have not been measured again on the present layout.

- 0.275 Ohm a capacitor is the PCell's own feeds (0.22 Ohm of Metal5 on MINUS and 0.05 Ohm of TopMetal1 on PLUS). The kit's model already holds its feed through the 1/wfeed term of its series resistance, and Magic does not honour the PCell's noqrc marker layers, so this share is counted twice and the extracted figures are that much pessimistic.
- About 0.22 Ohm of the stub end was the plane from the stub end back to the gnd label on the array's ground bar. The stub's own return current flows in the same plane under the stub, which the line model already counts as the stub's loss, so part of this was counted twice too. The stub end's own gnd label (Section 1) now takes this share out of the extraction.
- The rest, about 0.24 Ohm a capacitor, is the pads, the TopVia2 arrays (25 under each pad, 1.1 Ohm a cut) and the Metal5 and TopMetal1 that join them to the feeds.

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

Every finger that the bench simulates is on the kit's RF model. The compiled netlist is written as one device a finger with pre_layout=0 (doc/characterisation.rst, Section 2), the form that the extraction gives, so that the spread measures the layout and not the form. The figures of the proof bench in ``make check`` at each corner (2026-12-23, the sized 6 by 3 tile of 17 2-finger 3 kOhm units) are given below, for the compiled netlist in that form. TX and RX are the same plan and agree, and the RX figures are shown.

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
     - 86.67
     - 63.03
     - 85.19
     - 0
     - 37.51
     - 1.74
   * - ss
     - 89.40
     - 65.83
     - 87.87
     - 0
     - 35.80
     - 1.73
   * - ff
     - 85.18
     - 61.49
     - 83.72
     - 0
     - 38.51
     - 1.74

The row of 13 4-finger units that was sized before read 21.98, 20.79 and 22.70 % of spread and a sizer error of 0.21, 0.25 and 0.18 % (``signoff sim signoff/spdt.toml proof``, 2026-12-22), and a 3 by 3 tile of 9 4-finger units, on the way to the present sizing, 25.5, 24.3 and 26.2 % with a sizer error of 2.0 %. The 2-finger unit carries more wiring of its own against its smaller device, so the spread grew, while the sizer stays within 1.8 % of the extraction.

On the row of 13 4-finger units, the same bench on a scratch copy whose compiled netlist was one device of 4 fingers (unit.netlist_form = "multi", the kit's default pre_layout=1) read 97.95, 100.09 and 97.54 fF compiled, and a spread of 19.06, 20.38 and 17.36 % at tt, ss and ff. That form's smaller spread comes from the kit's estimate of the wiring, which pre_layout=1 adds to the schematic device, not from the layout, so the finger form is kept. coff_agreement is missed at every corner: on the present tile the extracted arrays sit 35.8 to 38.5 % over their schematic, which is the wiring budget that three recorded layout attempts have not met (doc/array_buses.rst, Section 4). It stays on signoff/pending with these figures.

The sizer's array Coff first read 3.3 % and 3.6 % low at tt and ss on the RF model, past the 3 % of sizer_coff_error. The lone unit's body returns to its one gnd label through the ring (53.6 Ohm at tt), while in the array the rings abut and the ground bars hold them. Tying every finger's body to gnd raises the lone extracted unit from 7.73 to 8.04 fF, and the same tie moves the extracted array by only 0.6 fF, so the units in the array are nearly tied already. The bus model now takes that change from the unit table's tied view, and the sizer agreed with the extraction of the row of 13 within 0.3 % at every corner.

4. Checks
=========

test_proof holds the proof's figures: a spread just past and just within the locked 10 %, the worse array picked in both orders for each printed figure, a sizer entry that lacks a corner, a garbled or foreign sizing file, a Coff given as text, a netlist with no transistor, one without the array and one with a garbled width, and a unit count from a netlist of fingers with one finger short. It runs the bench at tt through ``signoff sim`` and recomputes each array's coff_spread_pct and signed sizer error from the three printed Y11 susceptances, with the formulas written out in the test. test_branch holds the ports, the array each branch places, the geometry against the sizing, the node apart from the drain, the capacitors clear of the array and the plane within the slot rule.

5. Node and stub-end load
=========================

The sizer's 3-port model carries what the branch cell draws at the line's end (duris/node.py). The compiler draws the TX branch of each candidate array, with a via-stack return so that no stub end enters the drawing, and Magic extracts its capacitances without resistance (about 1.4 s a candidate). The model takes the node's capacitance to gnd and ctrl as a shunt at the node, its capacitance to the drain across the feed, its capacitance to the port across the DC block and the port net's capacitance to gnd on the block's port side. A capacitor stub end is drawn once for each plate and feed on a stand-in branch of 12 units with a 100 um stub, which gives the stub pin's capacitance to gnd. Its series wiring is counted by squares and cuts: the pad's TopVia2 cuts, the TopMetal1 feed to the PCell, both PCell feeds (which Magic extracts beside the kit model's own feed term) and the Metal5 to Metal1 stack. The stub end is then the kit's capacitor behind that wiring, with the pad's capacitance across the stub pin.

study/branch_node.py checks the model against signoff's extraction of duris_branch_tx at tt. The node is driven with the drain open, the port in 50 Ohm and the stub pin shorted in AC, at the sizing's tuning frequency, and the stub pin with every other pin shorted at 81 GHz. The model must give the node's capacitance in circuit, and the stub pin's resistance and reactance, each within 10 %. A model of the node without the port side must fail the first check, because the port side is nearly 40 % of the load (design review R28). test_node holds both on the study's record (tests/fixtures/branch_node), and the figures of the present layout are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - extracted
     - error
   * - node capacitance in circuit, 81.50 GHz
     - 18.97 fF
     - 18.67 fF
     - +1.6 %
   * - the same without the port side
     - 15.62 fF
     - 18.67 fF
     - -16.3 %
   * - stub pin resistance, 81 GHz
     - 0.932 Ohm
     - 1.010 Ohm
     - -7.7 %
   * - stub pin reactance, 81 GHz
     - 10.537 Ohm
     - 10.535 Ohm
     - 0.0 %

The record is that of ``.venv/bin/python study/branch_node.py`` on the design of ``make all`` of 2026-12-22. The extraction holds no inductance and the sp bench places the link's from build/lines.spice, so the link is compared by its resistance alone. Before this change the node read 24.5 fF in circuit at 82.25 GHz and the stub pin 1.518 + j12.041 Ohm, against 0.79 + j11.16 Ohm for the kit's capacitor alone.

5.1 Choices
-----------

The choices that move the node's and the stub end's load were each drawn on the sizing of 2026-12-22 (17 units of the 6 kOhm unit as a tile, a 56.1 um stub tuned at 82.25 GHz on a 40 um plate with a 5 um feed), extracted with ``signoff extract`` and run in the sp bench at tt with that stub, not retuned. The node's capacitance is the in-circuit figure above at 82.25 GHz, and the stub pin is read at 81 GHz. The runs were made with scripts outside the project, and the sizer's own rank of each set came from ``duris size`` on a copy of the design file.

.. list-table::
   :header-rows: 1

   * - choice
     - node in circuit
     - stub pin
     - IL / iso / S11 / S22 at tt (dB)
   * - as drawn before (10 um port pad and via patch, PLUS to the node)
     - 24.48 fF
     - 1.518 + j12.041 Ohm
     - 4.460 / 20.79 / -12.55 / -8.55
   * - gnd label on the stub end's stack
     - 24.48 fF
     - 1.228 + j12.048 Ohm
     - 4.421 / 20.62 / -12.70 / -8.61
   * - port pad 5 um
     - 22.24 fF
     - 1.525 + j12.041 Ohm
     - 4.434 / 20.96 / -12.93 / -9.07
   * - port pad 4 um
     - 21.84 fF
     - 1.525 + j12.041 Ohm
     - 4.429 / 20.99 / -13.00 / -9.16
   * - via patch 6 um
     - 22.46 fF
     - 1.545 + j12.020 Ohm
     - 4.435 / 20.87 / -12.75 / -8.82
   * - via patch 4 um
     - 21.45 fF
     - 1.545 + j12.020 Ohm
     - 4.436 / 20.92 / -12.85 / -8.94
   * - port pad and via patch 4 um
     - 18.84 fF
     - 1.552 + j12.020 Ohm
     - 4.408 / 21.12 / -13.29 / -9.59
   * - stub pad 5 um tall
     - 24.48 fF
     - 1.552 + j11.952 Ohm
     - 4.465 / 20.81 / -12.59 / -8.61

Turning the DC block moves capacitance from the port side to the node, where the stub tunes it out. On 10 um pads, signoff's extraction of that sizing gave the node and port nets 9.09 and 8.69 fF to gnd with PLUS to the node and 12.38 and 5.45 fF with MINUS to the node, each summed over its subnodes. The sizer ranks the sets below by the least margin of isolation at ss and S11 and S22 at every corner, with the node and stub end in its model, on the 6 kOhm unit. None of them holds all three with their margins. The 10 um DC block's series reactance outweighs its smaller plate.

.. list-table::
   :header-rows: 1

   * - set (all with the stub end's gnd label)
     - best capacitor return
     - via-stack return
   * - 10 um port pad and via patch, PLUS to the node
     - -0.66 dB (40 um plate, 10 um feed)
     - -0.45 dB
   * - 4 um port pad and via patch, PLUS to the node
     - -0.41 dB (40 um plate, 10 um feed)
     - -0.18 dB
   * - the same with a 10 um DC block
     - -0.43 dB (40 um plate, 16.3 um feed)
     - -0.38 dB
   * - 4 um port pad and via patch, MINUS to the node
     - -0.27 dB (40 um plate, 10 um feed)
     - -0.04 dB

The last set is drawn. The node pad stays one line width wide, because the line ends on it, and the compiler keeps the shorter link (east on the tile). The node pad's own share is 2.47 fF to gnd and 3.46 fF to the drain, which the feed joins in duris_spdt.

6. Not built
============

duris_spdt, which draws the lines, the stubs, the via-stack return at each stub's far end, the DC block at ANT and the feed from each node to its array drain, is not built. The sp bench, and the acsk bench that runs its deck, place the modelled feed between node and drain (doc/sp_bench.rst, Section 1). The doubly counted feed resistance of Section 2 is not taken out of the extraction. The sizer carries the link between node and DC block as a series R and L from the line model (doc/sizing.rst, Section 3) and the stub end's wiring by squares and cuts (Section 5), but not the DC block's extracted resistance (Section 2).
