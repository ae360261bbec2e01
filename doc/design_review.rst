=============================
DURIS design review findings
=============================

1. Findings of the plan review
==============================

The findings below are those of the Design review of the DURIS plan (Sections 1 and 2), and each of them changed the plan. R17 to R21 come from its review of the two-row array plan, R22 to R26 from its review of the change to the kit's RF device model, and R27 to R31 from its review of the branch node after the sp bench. The table gives each finding with the test or run that now covers it. A finding that nothing covers yet has a row of its own in signoff/pending under ``duris:review:``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Feed inductance inside a branch never reaches the benches, because sign-off extracts C only. A few pH of feed moves S22 by 2 to 4 dB.
     - high
     - Compact arrays with a centre feed, a bounded feed length, and a series R-L per feed from the line model.
     - Partly. The arrays are drawn as one row of units with the drain fed at its centre, or as near-square tiles with a centre spine (test_cells). The design file bounds the landing (feed.longest_um), and duris/lines.py gives the feed's series R and L from the landing, the hub stack and the drain rail, with one inductance held to a hand calculation (test_lines). The sizer tunes the stub through the feed (3.22 pH for the sized tile of 17 units, doc/sizing.rst, Sections 1 and 3). The branch cells bring the array drain out apart from the node and centre the node pad over the array's feed point (doc/branch_cells.rst, Section 1). The sp bench places each feed from build/lines.spice between the node and the array drain of the extracted branch (doc/sp_bench.rst, Section 1). That feed comes from the sizing, and the feed read from drawn geometry needs duris_spdt (pending ``duris:review:R1``).
   * - R2
     - A cap_cmim stub end is not a short at 78 GHz, and sizing on it passes sign-off while the real capacitor fails S22.
     - high
     - cap_rfcmim for stub ends and DC blocks, with the plate reactance in the stub length.
     - duris_branch_tx and duris_branch_rx draw the stub end and the DC block as the kit's rfcmim PCell from the sizing, the DC block a 15 um plate on a 2 um feed and the stub end a 40 um plate on a 10 um feed, and pass drc, lvs and pex in ``signoff run``. With its wiring and the stub pad the stub end is +10.62 Ohm at the 81.50 GHz tuning frequency, which the sizer takes off the stub length (doc/sizing.rst, Section 1). test_branch holds the sizer's capacitor reactance at the tuning frequency and at 78 GHz to an ngspice deck of its own within 5 %. Extracted, the stub pin reads 1.010 + j10.535 Ohm at 81 GHz against the model's 0.932 + j10.537 Ohm (doc/branch_cells.rst, Section 5).
   * - R3
     - The PCell's Metal1 strips add about 21 % to the unit Coff, so the array agreement row fails and the stub detunes.
     - high
     - A wiring budget of 8 % of unit Coff, met by trimmed metal and straps on different metals, and characterisation of the extracted unit.
     - Partly. The unit is drawn as 2 fingers of 5 um with the drain contacted in the middle of its strip. ``make characterise`` measures the extracted unit at every process corner and writes the table that the sizer reads (doc/characterisation.rst). On the RF model its extracted Coff is 10.7 % over one device a finger at tt, against a target of 4 %, and test_characterise holds that share to the design file's budget as a listed miss (tests/misses.txt, pending ``duris:wiring:unit_coff``). The proof bench compares corner by corner with the same corner's sizer entry and counts units by gate width. The counts agree at tt, ss and ff, and coff_agreement misses at 35.8 to 38.5 % (doc/branch_cells.rst, Section 3, pending ``spdt:spec:coff_agreement``).
   * - R4
     - Sizing for isolation alone fails S22 at ss and 86 GHz.
     - high
     - The sizer picks the unit count and the tuning frequency together.
     - ``duris size`` chooses the unit count and the tuning frequency together in a 3-port model, with isolation at ss and S11 and S22 at every corner over every band point, and insertion loss at tt (doc/sizing.rst, Section 5). test_size holds the ss, 86 GHz point: a stub tuned at 78 GHz leaves its worst S22 at 86 GHz, and a higher tuning frequency lowers it. The figures that the sized design misses in the model are those of R24 (pending ``duris:size:*``).
   * - R5
     - The first insertion-loss budget was about 1 dB short.
     - medium
     - The restated budget and a sized per-unit gate resistor.
     - Partly. The gate resistor is a design-file value (3 kOhm for the present 2-finger unit), drawn as a straight rppd. ``make characterise`` sweeps it over 1.5, 3, 5, 10 and 20 kOhm on the RF model, where the extracted unit's off-state Q at tt is 4.77, 5.59, 6.01, 6.45 and 6.74 (views/unit_table.csv). The device's own substrate network sets it, so a larger resistor recovers little, and in the sizer's search the 20 kOhm unit's best design, 14 units, misses the held figures by 1.44 dB (doc/sizing.rst, Section 6). The sp bench gives the whole loss on the extracted branches, 4.26 dB at tt and 4.46 dB at ss (doc/sp_bench.rst, Section 3). Its split into the budget's terms is not built (pending ``duris:review:R5``).
   * - R6
     - ngspice refuses an LTRA line with loss conductance, and TXL has no AC response.
     - medium
     - Lumped RLGC ladders of at least 16 sections per quarter wave.
     - duris/lines.py writes each line as a ladder of plain R, L, C and G with at least 16 sections per quarter wave. Its Z0, eps_eff and loss agree with scikit-rf's MLine within 0.1 % and 2 %, and a quarter-wave ladder's S21 from ngspice agrees with the distributed line within 0.0007 dB and 0.04 degree at 78 GHz (test_lines, doc/sizing.rst, Section 2).
   * - R7
     - One array cell shared by both branches left the half_isolation_array fault nothing to patch.
     - medium
     - Separate TX and RX array and branch cells.
     - The arrays are separate cells, duris_array_tx and duris_array_rx, each with its own count in the sizing that the compiler reads (test_netlist, test_design, signoff lvs). The fault half_isolation_array is a compiler patch that draws and netlists duris_array_rx with 8 of its 17 units, and ``signoff run`` catches it on spec:isolation at 14.61 dB at ss (doc/sp_bench.rst, Section 5).
   * - R8
     - Two faults named no single failing row.
     - medium
     - stub_short and gate_resistors_shorted both fail spec:s22, and stub_short patches the drawn stubs only.
     - Partly. gate_resistors_shorted is a patch that replaces every rppd by a wire in schematic and layout. Under it s22 reads -9.10 to -8.40 dB over the corners, against -10.80 to -11.51 dB without it, so ``signoff run`` catches it on spec:s22 (doc/sp_bench.rst, Section 5). stub_short needs the drawn stubs (pending ``duris:review:R8``).
   * - R9
     - No step wrote the Touchstone view.
     - medium
     - acsk writes a .s3p per corner and state with scikit-rf.
     - Yes. The acsk bench writes spdt_CORNER_STATE.s3p with scikit-rf in each corner's run folder and reads it back, ``make touchstone`` and ``make views`` commit the tt files in views/, and ``make touchstone-check`` compares their insertion loss with signoff's table and report after ``signoff run`` (doc/acsk_bench.rst, Section 3).
   * - R10
     - No single line's capacitance can be read from the extracted switch.
     - medium
     - A line-only test layout extracted by Magic.
     - Not yet (pending ``duris:review:R10``).
   * - R11
     - Extracted with capacitance only, the arrays hid their wiring resistance. With resistance, the first RX array read Ron +54 %, Coff +20 % and three times the off-state series resistance of its schematic, which costs about 0.8 dB of insertion loss and 3.8 dB of isolation.
     - high
     - Every cell extracted with resistance, and a whole-cell measurement of Ron, Coff and off-state series resistance from Y11 at 78 GHz against the schematic, with budgets for the unit and the arrays.
     - Every cell is extracted with ``parasitics = "rc"`` (signoff/spdt.toml). ``make wiring`` measures all three cells at five corners and gates on the budgets, and test_wiring holds its bench to hand calculations. The budgets are not met (pending ``duris:wiring:*``, figures in doc/unit_wiring.rst).
   * - R12
     - Labels of gnd along every edge of an array model an ideal ground all round and read Ron about 0.45 Ohm low.
     - high
     - gnd labelled once, on the side where the return current leaves, and the Metal1 plane up to the line's return in the feed model.
     - Partly. The arrays carry one gnd label on the south side, at the middle of a ground bar (doc/array_buses.rst, test_cells). Magic was found to take the first label's text point as the port node, so the text's place matters and is fixed. The plane in the feed model needs the line model (pending ``duris:review:R12``).
   * - R13
     - sign-off extracts with nominal wiring, so ss figures miss the kit's high-resistance wiring and the 125 C rise of metal resistance (about +1.2 Ohm on the first array).
     - high
     - The characterise step reports ss with the high-resistance wiring and the temperature coefficient, and ff with the low variant, and the sizer uses them.
     - ``make wiring`` reports the corners ss_high (the kit's hrhc Magic variant at 125 C) and ff_low (lrlc at -40 C) for every cell, and ``make characterise`` reports the unit at the ss conditions with the high wiring and at the ff conditions with the low, for all five process corners. The sizer checks ss with the high-resistance wiring and ff with the low, for the arrays and the lines (doc/sizing.rst, Section 5).
   * - R14
     - Unit and array were held to the same 10 % and 8 % of the same base, so a unit at its budget left nothing for the buses, and the off array's wiring was missing from the insertion-loss budget.
     - high
     - One allowance for the array, split about evenly between units and buses, and the off array's wiring as a term of the insertion-loss budget.
     - Partly. The design file splits the allowance (units 5 % Ron and 4 % Coff, arrays 10 % and 8 %), and ``make wiring`` reports both levels. The sp bench's insertion loss holds the extracted off array with its wiring. The budget that names its share is not built (pending ``duris:review:R14``).
   * - R15
     - With contacts per strip from 1 to 7, the unit's Ron overhead ran from +31 % to +11 % while its Coff overhead ran from +7 % to +27 %, so no contact count met both budgets.
     - medium
     - The unit is traded on extracted Ron times Coff, with the contact count chosen from an extracted sweep.
     - study/unit_layout.py sweeps contacts, vias, straps, gate bar and finger split on the extracted unit, and the chosen unit has the lowest Ron times Coff of the 2-finger plateau (doc/unit_wiring.rst). The case held: no variant met both targets. The arrays use the 2-finger unit with the same strips and contacts, which the sizer ranked best of the characterised units (doc/sizing.rst, Section 6).
   * - R16
     - On a clean build no extracted array of the new unit count exists when the sizer runs, and a ratio taken from an extracted array would make coff_agreement pass by construction.
     - medium
     - An analytic model of the tile's buses feeds the sizer, and the proof bench compares it with the extracted arrays.
     - duris/buses.py gives the arrays' figures from the unit table and an analytic model of the tile's buses, and ``make compare`` holds it against extracted arrays of half, one and twice the design's unit count. The proof bench compares the sizer's array with the extracted one at every sign-off corner: at the sized 17 units its Coff is 1.74 % high at tt, 1.73 % at ss and 1.74 % at ff (doc/branch_cells.rst, Section 3). On the row of 6 to 26 units the bus model's Coff share at ss with high-resistance wiring misses by 26 to 90 %, and those cases stay listed in tests/misses.txt.

   * - R17
     - Two rows facing one drain rail were said to cut the bus capacitance to a third of the tile's, but the rail's edges and the drain extensions across each ring give 50 to 80 % of it.
     - high
     - The floorplan is chosen from a floor analysis and extracted drawings, on gate width per area, the number of drains and the unit's own share.
     - ``make floor`` gives the floor of nine plans at tt, ss and ff, and ``study/floor_plans.py`` draws and extracts the two tap-clean plans of lowest floor beside the previous tile (doc/array_buses.rst, Sections 3 and 4). The two facing plans have floors 3.5 and 1.0 points above the tile of the same unit. No plan reaches the 8 % gate, so ``duris:wiring:array_coff`` stays pending after three attempts.
   * - R18
     - At ss the sizer's entry takes high-resistance wiring while sign-off extracts with nominal wiring, which alone differs by 2 to 6 %.
     - medium
     - The proof bench takes the sizer's entry at nominal wiring for each corner.
     - The proof bench reads the sizer's array at the sign-off corner with nominal wiring (arrays.tx.array.ss and so on in build/size/spdt.json), which the sizer writes beside the high- and low-resistance entries that it sizes with (doc/branch_cells.rst, Section 3).
   * - R19
     - With the line landed over one row, the far rows' current crosses the array to the ground side, about 5 to 7 pH in series with the array, which fails S22 at ss.
     - high
     - The feed model includes the far rows' return, and the floorplan is chosen on L and C together.
     - The line ends over the middle of the array's spine, on a 10 by 12 um TopMetal1 pad, and the feed model gives the top stack, each row's hub stack by its share of the current and the rails' and spine's loop (doc/sizing.rst, Section 3). The sizer searches both plans at every count on their 3-port figures, which hold the feed's L and the array's C together, and takes the tile: for the sized 17 2-finger units its feed is 3.22 pH, and the row's best design (17 units with a via-stack return) misses the isolation target at ss by 0.58 dB and loses 0.92 dB more at ss (doc/sizing.rst, Sections 1 and 6). The sized tile passes drc, lvs and pex in ``signoff run`` and is extracted by ``make wiring``.
   * - R20
     - A row whose ground metal is cut off from the labelled bar still passes LVS and extraction through the ring's substrate node, while on silicon it returns through the substrate.
     - high
     - An own check that all gnd metal of an array, with the ring diffusion left out, forms one net holding the gnd label.
     - rules/ground.py in ``make check`` on both arrays (test_ground), and the fault ground_row_cut in ``signoff run``, which cuts the top row off its ground metal and must fail the rule.
   * - R21
     - The compiled netlist is always the smallest of the three Coff values, so a sizer without a bus model passes the 10 % spread while its stub resonates 1.6 GHz low.
     - high
     - The proof bench also prints the sizer's error against the extracted array alone, held within 3 % by an own check.
     - The proof bench prints sizer_coff_error_pct, and the own row sizer_coff_error in signoff/spdt.toml holds it within 3 % at every corner. On the RF model it first read 3.3 and 3.6 % at tt and ss, because the lone unit's body returned through its ring while the array's rings abut. The bus model now takes the change that tying every finger's body to gnd makes in the extracted unit (+0.02 fF at tt on the present unit, views/unit_table.csv), and on the present sizing the row reads 1.74, 1.73 and 1.74 % at tt, ss and ff (doc/branch_cells.rst, Section 3). The fault no_bus_capacitance patches a copy of the bus model to leave the buses' capacitance out, sizes again and must fail that row.
   * - R22
     - signoff's extraction carries rfmode=1 only onto fingers whose gate net keeps a schematic name, which held for the unit and for none of the 52 fingers of each array and branch, so the arrays were simulated on the default model.
     - high
     - Every simulated finger carries rfmode=1, by named gate nets or by an own netlist with a 'tool:' row, and a project check fails on any finger without it.
     - The compiler labels each unit's gate net with its flattened schematic name (xuN/g in the arrays, xa/xuN/g in the branches), and the extraction then keeps rfmode=1 on 4 of 4 fingers of duris_unit and 52 of 52 of each array and branch, so no 'tool:' row is needed. ``make rfmode`` (duris/rfmode.py) reads signoff's extraction of every cell, the committed schematics and the own Magic netlists, and fails on any finger without rfmode=1 (test_rfmode). The fault gate_label_dropped drops the last unit's label and must fail it.
   * - R23
     - A via-stack stub return puts ant and gnd of duris_spdt on one net, which signoff refuses, and the plan's claim that duris_spdt's LVS drops the switch transistors was wrong.
     - high
     - A via-stack return comes with a cap_rfcmim DC block at ANT, counted in the 3-port model.
     - The sizer weighs a via-stack return, with a cap_rfcmim DC block at ANT in the 3-port model, against 15 cap_rfcmim plates and feeds, and takes a 40 um plate with a 10 um feed, whose resonance lies below the band. The via stack holds isolation, S11 and S22 by 0.08 dB with 18 units but loses 0.24 dB more at tt (4.41 against 4.16 dB, the worse of the two tt points), and with mim.via_return = "compared" it is reported and never chosen, because the sp bench places no DC block at ANT (doc/sizing.rst, Sections 1 and 4). The branch cells draw the chosen form, and ``duris compile`` stops where the configured ports and the sizing's form disagree. tests/test_lines.py holds the via stack's R and L to a hand calculation, and tests/test_mim.py a capacitor return to a deck of its own.
   * - R24
     - On the RF model's extracted unit, a design sized on insertion loss fails isolation at ss, and signoff can prove the half-array fault only on a row that the design passes.
     - high
     - Isolation at ss and S11 and S22 are held first, and insertion loss is the row given up.
     - The sizer holds isolation at ss and S11 and S22 at every corner first, with their margins, and makes insertion loss as low as it goes among the designs that hold them (doc/sizing.rst, Section 5), tested with designs that trade the rows in both orders. In the model the sized 17 2-finger units miss the isolation target at ss by 0.14 dB and the S22 target at ff by 0.04 dB, both inside their limits, and insertion loss misses 4.0 dB at tt with 4.12 dB and at ss with 5.33 dB and meets it at ff with 3.42 dB. The row stands in signoff/pending with the floor and the recorded attempts (doc/sizing.rst, Sections 1 and 6).
   * - R25
     - The Q gain of narrower fingers appears only in one multi-finger device, not in one device a finger as Magic extracts it, so a sweep on the bare device would pick a worse unit.
     - medium
     - Finger width and count are swept on the extracted unit, the table shows both forms, and the compiled netlist's form is chosen so that the Coff agreement measures the layout.
     - The unit table gives both device models and both forms, and the sweeps of finger width at 20 um of gate, finger count and gate resistor run on the RF model with the device in both forms and as the extracted unit. At 2.5 um the one-device Q is 7.4 against 5.9 at 5 um, while the extracted unit's is 5.2 against 4.7 (doc/characterisation.rst, Sections 2 and 4.3). The compiled netlist is one device a finger with pre_layout=0, and the proof's Coff spread is given under both forms (doc/branch_cells.rst, Section 3).
   * - R26
     - The plan expected ron_coff to be met at tt, while the extracted unit on the RF model gives 271 fs at tt.
     - low
     - ron_coff is expected at ff only.
     - The unit bench of ``signoff run`` reads 283 fs at tt, 425 fs at ss and 229 fs at ff on the present 2-finger 3 kOhm unit, so the stretch row is met at ff only (pending ``duris:stretch:ron_coff``).
   * - R27
     - Cutting the node's load alone cannot close insertion loss at tt, because the stub end's feed and via stack add 0.73 Ohm to the kit's capacitor and tune the stub low.
     - high
     - The stub end's feed and via stack are in the sizer's model and the budget, and their wiring is cut in the layout.
     - The sizer's stub end is the kit's capacitor behind its wiring by squares and cuts, with the pad's extracted capacitance across the stub pin (duris/node.py). The stub end's ground stack carries its own gnd label, the stub pad's TopVia2 patch takes the pad's whole width, and the sized feed is 10 um. test_node holds the wiring to a hand calculation and the model to the extracted stub pin within 10 % in resistance and reactance (the model reads 0.932 + j10.537 Ohm at 81 GHz against 1.010 + j10.535 Ohm extracted, -7.7 % and 0.0 %; doc/branch_cells.rst, Section 5).
   * - R28
     - A check of the node net's capacitance alone leaves out the DC block's port side, nearly 40 % of the node's load, and passes a model that misses S22 at ss.
     - high
     - The model holds the block and its port side up to the port pin, and is checked as the node's admittance in circuit.
     - The 3-port model carries the node's wiring, its capacitance to the drain across the feed, the wiring across the DC block and the port side's wiring, all from a Magic extraction of the branch that the compiler draws for each candidate (duris/threeport.py, duris/node.py). study/branch_node.py drives the extracted node with the drain open and the port in 50 Ohm, and test_node holds the model's capacitance in circuit within 10 % (18.97 fF against 18.67 fF extracted at 81.5 GHz, +1.6 %, and 15.62 fF, -16.3 %, without the port side). The same test requires a model without the port side to fail that check.
   * - R29
     - Ranking the held designs on a tt tier with a margin empties the tier, and the worst corner then ranks on ss, where the row is out of reach.
     - medium
     - The held designs are ranked on insertion loss at tt, the worse of the control at vdd and at 1.08 V, and the design file states the tt margin as a number.
     - The sizer evaluates a fourth point, tt with the arrays' on state at the Monte Carlo row's control level (tt_1v08 of the unit table), and ranks the held designs on the worse of the two tt points (duris/size.py). switch.tt_loss_margin_db is 0.07 dB, and the report says whether the chosen design holds it. test_size holds the rule with designs that trade tt loss against the held rows and against ss loss in both orders, the worse of the two tt points in both orders, the margin just held and just past, and a sizing without the second tt point, which must fail.
   * - R30
     - Density fill in the line fields would move the lines' capacitance by 22 to 83 % and the quarter wave to about 58 GHz.
     - high
     - duris_spdt is a macro signed off without density, the compiler draws the kit's nofill shapes over every line's and stub's field, and the datasheet states the keep-out.
     - Not yet. It comes with duris_spdt (pending ``duris:review:R30``).
   * - R31
     - The lines step would add the node pad's capacitance a second time, and the ANT stem was left out.
     - medium
     - The pad's capacitance goes into the sizer's model only, and the lines step writes the ANT stem from the GDS.
     - Partly. The node pad is drawn in the branch cell, so its capacitance comes with the extracted branch and the sizer's node load, and build/lines.spice adds none (duris/line_netlist.py writes lines, stubs, feeds and block links only). The ANT stem needs the drawn duris_spdt (pending ``duris:review:R31``).

2. Cases from the second review
===============================

The second review gave two cases, which were found by reading the plan and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - rule now in the plan of the cell
     - status
   * - 1
     - The branch cell joins the array drain, the DC block and the node inside it, so a bench can add the feed only in series with the line. The port then sees the bare array resistance, and isolation reads about 1.7 dB better than the layout gives at ss and 86 GHz.
     - duris_branch_tx and duris_branch_rx bring the array drain out as a pin of its own. duris_spdt joins it to the node in metal, and every RF bench places the modelled feed, ground bus included, between the node and that pin.
     - Partly. duris_branch_tx and duris_branch_rx bring the array's drain out as the pin drain, apart from the node, and LVS compares them with six distinct ports (doc/branch_cells.rst, Section 1). The sp bench places the modelled feed between each node and drain pin of the extracted branches (doc/sp_bench.rst, Section 1). The metal join of node and drain comes with duris_spdt (pending ``duris:cell:duris_spdt``).
   * - 2
     - In duris_spdt the lines, stubs and branch nodes are all one net in LVS, and the benches join lines and branches in their own netlist. A quarter-wave line landed on the stub's capacitor end instead of the branch node would pass LVS, DRC and every RF row, so a dead TX path could be signed off.
     - An own connectivity check on duris_spdt: with the line and stub strips cut out of the layout, ANT, both branch nodes and both stub ends are separate nets, and each strip touches exactly its two intended nets.
     - Not built yet. The case holds for the plan by reading, since LVS compares strips as wires. The check comes with duris_spdt and stands in signoff/pending (``duris:review:second_case2``).
