=====================
S-parameter testbench
=====================

1. Testbench
============

benches/sp.sp is the S-parameter testbench of the switch. ``signoff run`` runs it as [[bench]] sp on the extracted duris_branch_tx and duris_branch_rx, with the lines, stubs, feeds and block links of build/lines.spice, at tt, ss and ff and over the 40 Monte Carlo samples of mc_yield. Three 50 Ohm ports drive the switch, and one ngspice ``sp`` sweep from 71 to 86 GHz in 0.5 GHz steps is run in each switch state. The control of the conducting path is at 0 V, so its shunt array is off, and the other control is at vdd. Every finger of the extracted branches carries rfmode=1 (``make rfmode`` checks the cells that signoff extracts).

Each branch is placed as the table below lists, from ANT outwards.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - part
     - from
     - between
   * - duris_line_tx, duris_line_rx
     - build/lines.spice
     - ANT and the branch node, over the gnd plane
   * - duris_stub_tx, duris_stub_rx
     - build/lines.spice
     - the branch node and the branch cell's stub pin, whose cap_rfcmim returns it to gnd
   * - duris_feed_tx, duris_feed_rx
     - build/lines.spice
     - the branch node and the array's drain pin
   * - duris_branch_tx, duris_branch_rx
     - signoff's rc extraction
     - array, DC block, stub end and the node pad
   * - duris_link_tx, duris_link_rx
     - build/lines.spice
     - the branch cell's port pin and the 50 Ohm port

Each state's wrdata file holds all nine S-parameters, which the acsk bench compares with its own ``.ac`` runs (doc/acsk_bench.rst). The post script (``duris.sp_figures``) reads the two wrdata files of the run, keeps the 22 band points of 71 to 76 and 81 to 86 GHz, and prints the worst point of both bands and both states. A band point missing from either file, a garbled line or a figure that is not finite stops it with an error, so the run gives no figure. The printed figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - figure
     - worst point of both bands and both states
   * - il_db
     - insertion loss of the conducting path, -20 log10 of S21 or S31
   * - iso_db
     - isolation of the other path
   * - s11_db
     - return loss at ANT, as a negative figure
   * - s22_db
     - return loss at the conducting path's port
   * - pass
     - 1 where insertion loss and isolation both hold the limits of signoff/spdt.limits.toml, else 0

2. Lines, stubs and feeds
=========================

``make lines`` (``duris lines DESIGN``) writes build/lines.spice from the sizing. duris_spdt is not drawn yet, so every length and width comes from build/size/spdt.json and the file's header says so. Lines and stubs are the ladders of duris/lines.py, symmetric RLGC sections with R taken at 78 GHz. Every part is at nominal sheet resistance and 27 C, as signoff extracts the branch cells, because the locked corners give a deck no wiring variant. The sizer's ss and ff use the high- and low-resistance wiring, so its figures there are not those of the testbench.

The parts for the present sizing (17 2-finger units as a tile, 40 um cap_rfcmim stub return) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - value
   * - line
     - 50 Ohm TopMetal2 over Metal1, 17.34 um wide, 560.0 um long, 16 sections
   * - stub
     - the same strip, 56.1 um long, 16 sections
   * - feed
     - 0.037 Ohm and 4.02 pH, the top stack's R (not drawn in the branch cell) and the whole feed's L (the extraction has the rails and spine for R only)
   * - block link
     - 3.62 pH, whose 0.20 Ohm is extracted inside the branch cell

A sizing with a via-stack stub return has no stub pin on the branch cells, and ``duris lines`` stops on it.

3. Figures
==========

The figures of the testbench at each corner, from the ``make check`` run of 2026-12-22, are listed below beside the sizer's 3-port model of the same sizing (build/size/spdt.json). The limits are 4.0 dB insertion loss, 18 dB isolation and -10 dB for S11 and S22.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - figure
     - tt bench
     - tt sizer
     - ss bench
     - ss sizer
     - ff bench
     - ff sizer
   * - insertion loss (dB)
     - 4.46
     - 3.93
     - 4.86
     - 5.16
     - 4.24
     - 3.16
   * - isolation (dB)
     - 20.79
     - 21.60
     - 18.83
     - 19.02
     - 21.76
     - 22.95
   * - S11 (dB)
     - -12.55
     - -14.25
     - -12.50
     - -14.71
     - -12.73
     - -12.34
   * - S22 (dB)
     - -8.55
     - -11.48
     - -8.00
     - -10.63
     - -8.84
     - -10.53

Isolation and S11 hold at every corner. Insertion loss and S22 miss at every corner, each at 86 GHz, and stand in signoff/pending. The sizer's ss and ff figures are taken with high and low wiring resistance, while the testbench's are at nominal wiring, which is why the sizer's ss loss is the higher of the two.

The testbench's match is best near 73 GHz, where S22 reads -14.7 dB at tt, so the stubs tune low. The node admittance of the extracted TX branch at tt, with its port in 50 Ohm and its array off, was taken by an ngspice run of the extracted netlist. The extracted array behind its modelled feed is 96.0 fF at 78.5 GHz against 97.4 fF in the sizer's model, so the array and feed agree. The rest of the branch cell, with the array's drain left off, is 24.9 fF against 3.0 fF for the DC block into 50 Ohm in the sizer's model. Magic gives the node net 15.3 fF of wiring capacitance, 9.1 fF to gnd, 4.3 fF to the drain and 1.5 fF to the port, from the node pad over the array and the link to the DC block. The sizer's model has none of it.

A shorter stub was tried outside the flow. build/lines.spice was written from a copy of the sizing with a 40 um stub, and ``signoff sim signoff/spdt.toml sp`` was run at each corner without mismatch. Nothing of that run is committed. It read 4.26, 4.64 and 4.12 dB of insertion loss and -10.78, -9.96 and -11.25 dB of S22 at tt, ss and ff, with isolation 21.2, 19.2 and 22.2 dB. S22 nearly holds, and insertion loss still misses, so the node load must enter the sizing before the stub is cut again.

4. Against the sizer's model
============================

``make spcompare`` runs the testbench at tt with ``signoff sim`` and writes the difference from the sizer's model at 71, 76 and 86 GHz, both states and every figure, into build/sp/compare.csv, committed as views/sp_compare.csv. The largest difference is +4.36 dB, in S22 at 86 GHz (-8.55 dB in the testbench against -12.91 dB in the model), and test_sp_figures holds it at most 4.4 dB. Insertion loss differs by +0.20 dB at 71 GHz and +0.53 dB at 86 GHz. The cause is the branch cell's node load of Section 3. The model's branch is the array from the bus model, the feed and the DC block's kit model alone.

5. Monte Carlo and faults
=========================

mc_yield runs the testbench on 40 fixed-seed mismatch samples at tt with the control high at 1.08 V. In the ``make check`` run of 2026-12-22 no sample held insertion loss (4.501 to 4.506 dB), while isolation read 20.08 to 20.11 dB, so the yield is 0 and the row follows insertion_loss.

Two planted faults are judged on this testbench, and their outcomes in the ``signoff run --only faults`` run of 2026-12-22 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - fault
     - patch
     - outcome
   * - half_isolation_array
     - duris_array_rx drawn and netlisted with 8 of its 17 units, sizing and stub as they are
     - caught by spec:isolation, 13.90 dB at ss, 13.90 to 17.19 dB over the corners
   * - gate_resistors_shorted
     - every rppd a wire, in schematic and layout
     - S22 -5.97 to -6.35 dB over the corners, but spec:s22 fails without the fault too, so the fault is open in signoff/pending

6. Checks
=========

The ladder of one quarter-wave line between two 50 Ohm ports, run through the same port and ``sp`` set-up as the testbench, gives S21 within 0.0007 dB and 0.04 degree of the distributed line at 78 GHz. With the ladder's far end and return swapped, the same comparison is 2.85 dB and 134 degrees off and fails (test_ladder_sp). test_sp_figures holds the worst-point and both-state picks with unequal values in both orders, a band point just inside and just past each limit, a missing or repeated band point, garbled and empty wrdata files, and the recorded tt run (tests/fixtures/sp). test_line_netlist holds the parts of build/lines.spice to the sizing and the line model.
