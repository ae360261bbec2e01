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

The parts for the present sizing (doc/sizing.rst, Section 1: 17 2-finger 3 kOhm units as a tile, a 40 um cap_rfcmim stub return on a 10 um feed), as build/lines.spice holds them after ``make lines``, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - value
   * - line
     - 50 Ohm TopMetal2 over Metal1, 17.34 um wide, 560.0 um long, 16 sections
   * - stub
     - the same strip, 52.8 um long, 16 sections
   * - feed
     - 0.037 Ohm and 3.22 pH, the top stack's R (not drawn in the branch cell) and the whole feed's L (the extraction has the rails and spine for R only)
   * - block link
     - 7.05 pH for the 20.78 um of 4 um TopMetal2 from the node to the DC block, whose resistance (0.67 Ohm at 78 GHz in the line model) is extracted inside the branch cell

A sizing with a via-stack stub return has no stub pin on the branch cells, and ``duris lines`` stops on it.

3. Figures
==========

The figures of the testbench at each corner, from the ``make check`` run of 2026-12-22 on the redrawn branch (doc/branch_cells.rst, Section 5), are listed below beside the sizer's 3-port model of the same sizing (build/size/spdt.json), which now carries the branch node and the stub end. The limits are 4.0 dB insertion loss, 18 dB isolation and -10 dB for S11 and S22.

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
     - 4.26
     - 4.12
     - 4.46
     - 5.33
     - 4.17
     - 3.42
   * - isolation (dB)
     - 21.22
     - 21.50
     - 19.19
     - 18.86
     - 22.24
     - 22.95
   * - S11 (dB)
     - -13.55
     - -13.58
     - -14.70
     - -14.42
     - -12.97
     - -11.82
   * - S22 (dB)
     - -11.09
     - -11.38
     - -11.51
     - -11.06
     - -10.80
     - -10.46

Isolation, S11 and S22 hold at every corner. Insertion loss misses at every corner and stands in signoff/pending. The sizer's ss and ff figures are taken with high and low wiring resistance, while the testbench's are at nominal wiring, which is why the sizer's ss loss is the higher of the two. At ff the testbench reads 0.75 dB more loss than the sizer, a gap that the run of the 6 kOhm sizing showed too (4.24 against 3.16 dB) and that is not yet explained. The Monte Carlo row at tt and 1.08 V reads 4.298 to 4.303 dB of insertion loss and 20.40 to 20.43 dB of isolation over its 40 samples.

Before the node and stub end entered the sizer's model, the same bench read 4.46, 4.86 and 4.24 dB of insertion loss and -8.55, -8.00 and -8.84 dB of S22 at tt, ss and ff (make check of 2026-12-22), because the branch cell loaded each node with about 22 fF that the model left out and the stubs tuned low. Section 5 of doc/branch_cells.rst gives the node's load and the cuts that were made.

4. Against the sizer's model
============================

``make spcompare`` runs the testbench at tt with ``signoff sim`` and writes the difference from the sizer's model at 71, 76 and 86 GHz, both states and every figure, into build/sp/compare.csv, committed as views/sp_compare.csv. The largest differences of the committed run (2026-12-22) are listed below, against the agreement that test_sp_figures holds for each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - largest difference, bench less sizer
     - held within
   * - insertion loss
     - +0.287 dB at 71 GHz
     - 0.3 dB
   * - isolation
     - -0.273 dB at 71 GHz
     - 0.3 dB
   * - S11
     - -0.579 dB at 86 GHz
     - 1.5 dB
   * - S22
     - +0.698 dB at 76 GHz
     - 1.5 dB

Before the node and stub end were in the model the largest difference was +4.36 dB in S22 at 86 GHz. The bench's extra loss at 71 GHz is not split into terms here.

5. Monte Carlo and faults
=========================

mc_yield runs the testbench on 40 fixed-seed mismatch samples at tt with the control high at 1.08 V. In the ``make check`` run of 2026-12-22 no sample held insertion loss (4.298 to 4.303 dB), while isolation read 20.40 to 20.43 dB, so the yield is 0 and the row follows insertion_loss.

Two planted faults are judged on this testbench, and their outcomes in the ``make check`` run of 2026-12-22 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - fault
     - patch
     - outcome
   * - half_isolation_array
     - duris_array_rx drawn and netlisted with 8 of its 17 units, sizing and stub as they are
     - caught by spec:isolation, 14.61 dB at ss, 14.61 to 17.62 dB over the corners
   * - gate_resistors_shorted
     - every rppd a wire, in schematic and layout
     - caught by spec:s22, -8.40 dB at ss, -9.10 to -8.40 dB over the corners against -10.80 to -11.51 dB without the fault

6. Checks
=========

The ladder of one quarter-wave line between two 50 Ohm ports, run through the same port and ``sp`` set-up as the testbench, gives S21 within 0.0007 dB and 0.04 degree of the distributed line at 78 GHz. With the ladder's far end and return swapped, the same comparison is 2.85 dB and 134 degrees off and fails (test_ladder_sp). test_sp_figures holds the worst-point and both-state picks with unequal values in both orders, a band point just inside and just past each limit, a missing or repeated band point, garbled and empty wrdata files, and the recorded tt run (tests/fixtures/sp). test_line_netlist holds the parts of build/lines.spice to the sizing and the line model.
