===============================
AC S-parameter bench and views
===============================

1. Bench
========

The acsk bench gives the switch's 3-port S matrix a second way, from ngspice ``.ac`` runs converted with scikit-rf, and compares it with the ``.sp`` run of benches/sp.sp. ``signoff run`` runs it as a command bench (``duris acsk``) at tt, ss and ff, on the same extracted duris_branch_tx and duris_branch_rx and the same build/lines.spice as the sp bench. The figure delta_db is the largest difference between the two runs in any of the nine S-parameters, in dB, at any of the 22 band points of 71 to 76 and 81 to 86 GHz, in either switch state. The row sp_skrf_agreement holds it within 0.3 dB at every corner.

The bench reads benches/sp.sp and runs it twice in its own run folder, under signoff's header and extracted netlist. The first run is the deck as it stands, in folder sp/. For the second, in folder ac/, the three port sources of the deck are taken out and each port is given the network below, which is the same for all three ports.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - element
     - role
   * - ``Vacsk_dN``
     - AC source of port N, 1 V when port N is driven and 0 V when it is terminated, 0 V DC
   * - ``Racsk_rN``
     - the port's impedance, taken from the z0 of the deck's port line (50 Ohm)
   * - ``Vacsk_iN``
     - 0 V source between the resistor and the port node, whose current is the current into the circuit

Each state is set with ``alterparam tx_on``, as in the sp deck, and the three ``.ac`` runs of a state drive ANT, TX and RX in turn over the sp deck's own sweep (31 points from 71 to 86 GHz). A run writes the three port voltages and the three sense currents. The port currents are measured by the sense sources and not worked out from the resistor, so a wrong termination shows in the result instead of cancelling out of it. The sp deck must have exactly three ports numbered 1 to 3 on distinct nodes, one ``sp lin`` sweep and a ``.param tx_on = 1`` line. Anything else stops the bench with an error, as does an ngspice error, a missing or garbled wrdata file, a missing band point or an S-parameter of zero magnitude.

2. S matrix
===========

At each frequency the three runs of a state give the port voltages V and currents I as 3 by 3 matrices, one column a run. The impedance matrix is Z = V I^-1, and scikit-rf's ``z2s`` converts it to S at 50 Ohm on every port. Port 1 is ANT, port 2 TX and port 3 RX, as in the sp deck. The bench prints il_db, iso_db, s11_db and s22_db from this matrix as the sp bench prints them from its own, the worst point of both bands and both states. It also prints delta_deg, the largest difference in phase over the same points. No row holds delta_deg, but a run whose phases differ would pass on delta_db alone, and the Touchstone files carry the phase.

Both runs solve the same circuit at the same operating point with the same small-signal solver, so they agree to the digits that ngspice writes. The comparison guards everything that lies between the solver and the figures: port numbering and order, the reference impedance, the sense of the port currents, and the switch state of each file. It does not check ngspice itself.

3. Touchstone files
===================

For each state the bench writes the S matrix with scikit-rf as spdt_CORNER_STATE.s3p into its run folder (spdt_tt_tx.s3p with the TX path on at tt). The files are in Hz, real and imaginary parts, 50 Ohm, with ten significant digits, and their comment lines name the design, the state, the corner, the port order and that the files are generated. Each file is read back with scikit-rf after it is written and must give the matrix written within 1e-8 in every S-parameter.

The files cover the sp sweep only, 71 to 86 GHz in 0.5 GHz steps, so they are a model of the switch in its bands and not over a wider range. Like the sp bench, they stand on lines, stubs and feeds from the sizing until duris_spdt is drawn (pending ``duris:step:lines``).

The view step makes the tt files a committed view. The make targets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - target
     - action
   * - ``make touchstone``
     - runs the bench at tt with ``signoff sim`` and copies spdt_tt_tx.s3p and spdt_tt_rx.s3p into build/touchstone/, reading each copy back
   * - ``make views``
     - copies them into views/, where signoff's rebuilt check compares them with build/touchstone/
   * - ``make touchstone-check``
     - after ``signoff run``, reads views/spdt_tt_*.s3p with scikit-rf and compares the worst insertion loss of both states with the tt value in signoff's spec/values.csv, and the worst of the run's files of all three corners with spec.insertion_loss in report.json, each within 1e-4 dB

``make check`` runs ``make touchstone`` before ``signoff run`` and ``make touchstone-check`` after it. The insertion loss in signoff's table and report comes from the sp bench, so the check ties the Touchstone view to the signed-off figure as well as to the acsk run.

4. Checks
=========

The tests below run in ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - test
     - what it holds
   * - known 3-port
     - a lossless 12-section LC ladder a quarter wave long at 78 GHz from port 1 to port 2, and 30 Ohm from port 2 to port 3, run through the bench's own deck reader and port networks; its S matrix from the ``.ac`` runs is within 1e-6 of the analytic matrix, from the ladder's ABCD matrix and the nodal admittances, from 60 to 96 GHz, and with ports 2 and 3 swapped it is 0.29 off and fails
   * - delta_db
     - differences of either sign, in either order of the two runs, in either state, the larger of two unequal differences, 0.299 and 0.301 dB against the locked 0.3 dB, a band point missing from either run, a state missing and an S-parameter of zero magnitude
   * - delta_deg
     - a conjugated matrix, which delta_db reads as zero, phase differences of either sign in either state, the larger of two unequal differences, phases either side of 180 degrees (2 degrees apart) and a band point missing from either run
   * - Touchstone
     - a file read back equals the matrix written, a change of one part in 10^7 and a shifted frequency are found, and a missing, garbled or 2-port file fails
   * - deck reader
     - benches/sp.sp gives ports ANT, TX and RX at 50 Ohm and its sweep, and a missing port, a repeated port number, a second sweep, no tx_on, no .endc, no .end or a garbled z0 fails
   * - recorded runs
     - the ``.ac`` runs of the bench at tt (tests/fixtures/acsk) give the figures that the sp bench printed at tt to 1e-4 dB, and agree with its recorded run (tests/fixtures/sp) within 1e-5 dB
   * - view
     - the view check with both figures agreeing, each 1.2e-4 dB off in either sign, the worst corner in either order, the ss files copied over the tt view, and a missing or garbled report, table, corner file or view file; the committed tt view of the present sizing reads back 4.2584 dB, the tt insertion loss of the sp bench (doc/sp_bench.rst, Section 3)

5. Figures
==========

The comparison figures of the ``make check`` of 2026-12-23 on the present sizing (doc/sizing.rst, Section 1) are listed below. The bench's il_db, iso_db, s11_db and s22_db equal the sp bench's at every corner to the four decimals that both print, so they are given once, in doc/sp_bench.rst, Section 3.

.. list-table::
   :header-rows: 1
   :widths: 10 15 30 15 30

   * - corner
     - delta_db
     - largest difference
     - delta_deg
     - largest difference
   * - tt
     - 1.25e-7
     - S33 at 82.5 GHz, RX on
     - 4.00e-7
     - S33 at 71 GHz, RX on
   * - ss
     - 6.99e-8
     - S33 at 74.5 GHz, RX on
     - 5.32e-7
     - S33 at 73 GHz, RX on
   * - ff
     - 5.95e-8
     - S22 at 76 GHz, TX on
     - 4.36e-7
     - S33 at 73.5 GHz, RX on

sp_skrf_agreement is met at every corner. The differences are the rounding of the nine digits that ngspice's wrdata writes for the ``.ac`` vectors. The spec group of ``signoff run`` took 72 s in that run on two cores. It is not run over the Monte Carlo samples, because no row takes its figures there, so no Touchstone file is written for a sample.
