# DURIS

DURIS sizes and compiles shunt-NMOS SPDT switches on IHP SG13G2. Its first design is an E-band transmit/receive switch for 71 to 76 GHz and 81 to 86 GHz, centred on 78 GHz. The antenna port feeds two quarter-wave TopMetal2 lines, and each line ends in a branch node with a shunt array of sg13_lv_nmos units, a shorted stub that tunes out the array's off capacitance, and a DC block to the branch port.

## 1. Set-up

Two commands build and check the default design on a machine with the tools of Section 2.

| command | what it does |
|---|---|
| `make` | makes a Python 3.11 venv in .venv, draws the unit of the default design (designs/spdt_78g.toml), characterises it at every process corner into build/unit/, sizes the switch into build/size/spdt.json, compiles the cells at the sized unit counts into netlists and layouts under build/, gives the arrays' figures from the bus model into build/buses/, and writes the lines, stubs and feeds of the RF testbenches into build/lines.spice |
| `make check` | does what `make` does, gives the floor analysis, compares the bus model with extracted arrays of three sizes, compares the sp testbench at tt with the sizer's model, runs the acsk bench at tt for the Touchstone view, runs the own tap, ground and rfmode rules, the wiring measurement, pytest and `signoff run signoff/spdt.toml`, prints signoff/pending, and then checks the Touchstone view against the run's figures |

The CI script .ci/run installs the Debian packages that are missing and then runs `make check`. Each flow step is a file target on the files it reads, so `make size` or `make compile` on a fresh clone builds the steps before it, and a step that is up to date is not run again.

## 2. Tools

The project needs the tools below. None of them is installed by the project.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, specification rows over corners, committed views and faults |
| ngspice | unit characterisation, wiring measurements, the proof bench, the sp and acsk benches and the kit's cap_rfcmim for the sizer |
| Magic | extraction in the kit's high- and low-resistance wiring variants, for the wiring measurement |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by `signoff` |
| IHP SG13G2 kit under $PDK_ROOT | device models and the SG13_dev PCells |

Python packages (numpy, scipy, scikit-rf, klayout, jinja2, psutil and pytest) come from PyPI into the venv. The kit's PCell library needs psutil.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row, cell, bench, view and fault of the plan that is not built or not met yet. No release is cut while that list holds a row.

## 3. Cells

The cells below are compiled from the design file, with the unit counts and branch dimensions of the sizing (Section 7), which the design file does not type. Layouts go to build/gds/ and are never committed. The schematics in cells/ are committed, and the sign-off compares them with the ones just built.

| cell | contents | ports |
|---|---|---|
| duris_unit | one sg13_lv_nmos of 2 fingers of 5 um, an rppd gate resistor and a closed ptap ring; the schematic writes one device a finger | d ctrl gnd |
| duris_array_tx | the sized TX count of duris_unit instances (17 at present) in the plan the sizer chose, one row or a near-square tile (a tile of 6 by 3 at present), with the drain fed at the middle | d ctrl gnd |
| duris_array_rx | the same for the RX branch | d ctrl gnd |
| duris_branch_tx | duris_array_tx, a cap_rfcmim DC block from the node to the port and, for a capacitor stub return, a cap_rfcmim stub end one stub length away, over a Metal1 plane; the array's drain is a pin of its own | node drain port ctrl gnd, with stub after drain for a capacitor return |
| duris_branch_rx | the same with duris_array_rx | as duris_branch_tx |

The buses of the arrays are described in doc/array_buses.rst, and their dimensions are the [buses] table of the design file. The branch cells take the line and stub widths, the stub length and the capacitor plates from the sizing and their other dimensions from the [branch] table, and doc/branch_cells.rst describes them. After a change to the netlister or the design file, `make cells` refreshes the committed schematics. After a change to a layout, `make views` refreshes the committed unit table (views/unit_table.csv), wiring table (views/wiring.csv) and bus model comparison (views/bus_model.csv), which the sign-off also compares with the ones just measured.

## 4. Wiring

Every cell is extracted with resistance and capacitance. `make wiring` simulates each cell's schematic and its extracted netlist at 78 GHz and compares on-state Ron, off-state Coff and off-state series resistance. It extracts copies of the layouts without the gate-net labels, because signoff's rc extraction of a labelled array is not repeatable to the digit that the committed tables need, and writes rfmode=1 on every finger itself. The corners are the three sign-off corners with the kit's nominal wiring, ss with the kit's high-resistance Magic variant at 125 C, and ff with the low-resistance variant at -40 C. The design file holds the budgets, and a budget that is missed must stand on signoff/pending. doc/unit_wiring.rst gives the method and the figures.

## 5. Characterisation

Every switch finger is simulated on the kit's RF model, sg13_lv_nmos with rfmode=1, which holds the gate and substrate networks that set the off-state loss at 78 GHz. The design file names the model (unit.model) and the compiled schematic's device form (unit.netlist_form), and the netlister writes rfmode on every finger. signoff's extraction keeps rfmode=1 only on fingers whose gate net keeps a schematic name, so the compiler labels each unit's gate net in the arrays and branches with its flattened schematic name. `make rfmode` (`duris rfmode`) fails if any finger of signoff's extraction of a cell, of a committed schematic or of an own Magic netlist lacks rfmode=1.

`make characterise` (`duris characterise`) runs the sign-off unit bench, benches/unit.sp, on the device and on the extracted duris_unit, under both device models, with the device as one multi-finger device and as one device a finger. It covers every corner of the kit's cornerMOSlv.lib at the conditions of the three sign-off corners, and tt at the 1.08 V control level of the Monte Carlo row. It writes build/unit/CORNER.json for each process corner, build/unit/worst.json and the committed views/unit_table.csv, with Ron, the on-state impedance at 78 GHz, Coff, off-state conductance and Q, and Ron times Coff. The extracted unit is also run with every finger's body tied to gnd, as the abutting rings hold it in an array, and the bus model takes that change. Sweeps of the gate resistor, the finger width and the finger count come from the design file and run on the RF model. A swept unit counts only once it passes the tap rule, drc and lvs, and the verdicts are committed as views/unit_variants.json. The sizer takes only the RF model on the extracted unit. `signoff run` runs the same bench on the extracted unit at its three corners for the stretch row ron_coff. doc/characterisation.rst gives the method and the figures.

## 6. Array bus model and floor analysis

The sizer needs an array's figures before the array is drawn. `make buses` (`duris buses DESIGN`, or `--units N` for another count) takes the sized count of units, or N, from the unit table and adds an analytic model of the tile's buses, built from the geometry that duris/array_cell.py records as it draws and from the kit's ITF and Magic rules. It prints the array's Ron, Coff and off-state series resistance with the bus share at every wiring corner and writes build/buses/model_N.json. `make compare` draws and extracts arrays of half, one and twice the sized unit count, measures them as `make wiring` does, and writes the model's and the extraction's bus shares side by side into build/buses/compare.csv. doc/unit_wiring.rst, Section 9, gives the model and the comparison.

`make floor` (`duris floor DESIGN`) gives the least Coff of each floorplan candidate, from the units' own share in the unit table and the least drain wiring that joins their drains, and runs the tap rule on each candidate's unit. It writes build/floor/floor.csv. study/floor_plans.py draws and extracts the candidates of lowest floor. `make ground` runs the own rule that every piece of gnd metal of an array forms one net with the gnd label. doc/array_buses.rst, Sections 3 to 6, gives the floor analysis, the choice of plan and the ground rule.

## 7. Sizing

`make size` (`duris size DESIGN`) chooses the unit count of each branch, the stubs' tuning frequency, the stub's return (a via stack into the plane, with a DC block at ANT, or a cap_rfcmim of the design file's plates and feeds), the array's plan and the unit, in a 3-port model of the switch. The arrays come from the unit table and the bus model, the lines, stubs and branch feeds from the project's analytic model of a TopMetal2 strip over a Metal1 plane (duris/lines.py, with the kit's ITF), and the capacitors from ngspice runs of the kit's cap_rfcmim (duris/mim.py). Isolation at ss and S11 and S22 at every corner are held first with the design file's margins, and insertion loss is then made as low as it goes. The search runs a nodal model, and the chosen design is run again in scikit-rf. It writes build/size/spdt.json and prints the sized figures, the misses, the best design of each return, plan and swept unit, the insertion-loss floor and a comparison with one stub at ANT. A missed figure must stand on signoff/pending under `duris:size:`. The model (duris/threeport.py) carries the branch node, the port side of the DC block and the stub end that the branch cell draws, from a Magic extraction of the branch that the compiler draws for each candidate (duris/node.py), and study/branch_node.py compares them with signoff's extraction. Among the designs that hold the three, the least insertion loss at tt wins, the worse of the control at 1.2 V and at 1.08 V. doc/sizing.rst gives the model, its checks and the present sizing, 17 units of 2 fingers of 5 um with 3 kOhm, which misses the isolation target at ss by 0.14 dB and the S22 target at ff by 0.04 dB in the model, each inside its limit, and misses insertion loss at every corner. study/sizing_levers.py gives the loss budget by term and the cost of each term, and study/line_return.py the line model's resistance against a second calculation.

## 8. Proof bench

`signoff run` runs the proof bench (`duris proof`, a command bench) at tt, ss and ff. For each array it compares the sizer's unit count and Coff at nominal wiring with the compiled schematic and the extracted layout, counts units by gate width and takes Coff from the Y11 testbench of `make wiring`. It prints unit_count_spread and coff_spread_pct for the rows unit_count_agreement and coff_agreement, and the sizer's Coff error against the extracted array for the project's own row sizer_coff_error (at most 3 %). doc/branch_cells.rst, Section 3, gives the method and the figures. In the make check run of 2026-12-23 the unit counts agree and the sizer is within 1.8 % at every corner, while coff_agreement misses at 35.8 to 38.5 %, which is the arrays' wiring (signoff/pending).

## 9. S-parameter testbench

`make lines` (`duris lines DESIGN`) writes build/lines.spice, the RLGC ladders of both quarter-wave lines and both stubs, each branch's feed from the node to the array drain and each block link, from the sizing until duris_spdt is drawn. `signoff run` runs benches/sp.sp on the extracted branch cells with that file at tt, ss and ff and over 40 mismatch samples. The deck has three 50 Ohm ports and sweeps both switch states, and its post script (`duris.sp_figures`) prints il_db, iso_db, s11_db and s22_db as the worst point of both bands and both states, and pass for mc_yield. `make spcompare` runs the testbench at tt and writes its difference from the sizer's model at three band points into build/sp/compare.csv, committed as views/sp_compare.csv. doc/sp_bench.rst gives the testbench, the figures at each corner beside the sizer's, and the faults it judges. In the make check run of 2026-12-22, isolation, S11 and S22 hold at every corner (S22 -11.09, -11.51 and -10.80 dB at tt, ss and ff), and insertion loss (4.26, 4.46 and 4.17 dB) and mc_yield miss (signoff/pending). The committed comparison agrees with the sizer within 0.29 dB in insertion loss and isolation and 0.70 dB in S11 and S22.

## 10. AC S-parameter bench and Touchstone view

`signoff run` runs the acsk bench (`duris acsk`, a command bench) at tt, ss and ff on the same extracted branches and lines as the sp testbench. It runs benches/sp.sp as it stands, then the same circuit with each port a source behind 50 Ohm and a current sense, in three `.ac` runs a state that drive ANT, TX and RX in turn. scikit-rf turns the port voltages and currents into the 3-port S matrix. The bench prints il_db, iso_db, s11_db and s22_db from that matrix, and delta_db, the largest difference from the `.sp` run in any S-parameter at any band point in either state, for the row sp_skrf_agreement (at most 0.3 dB). It writes spdt_CORNER_STATE.s3p for each state with scikit-rf into its run folder. `make touchstone` runs it at tt and copies the two tt files into build/touchstone/, `make views` commits them as views/spdt_tt_tx.s3p and views/spdt_tt_rx.s3p, and `make touchstone-check`, after `signoff run`, reads them back with scikit-rf and compares their insertion loss with signoff's table and report. doc/acsk_bench.rst gives the bench, its checks and the figures. At present delta_db is below 1e-6 dB at every corner.

## 11. Files

| path | contents |
|---|---|
| designs/ | design files, the only place a number of a design is typed; the unit counts come from the sizing |
| duris/ | the compiler: design reader, netlister, cell layouts (canvas.py, unit_cell.py, array_cell.py, branch_cell.py, compiler.py), unit characterisation, bus model, floor analysis, line model, cap_rfcmim runs, the sizer (size.py) with its 3-port model and power budget (threeport.py) and the drawn branch node and stub end (node.py), wiring measurement, own Magic extraction, the proof bench (proof.py), the rfmode check (rfmode.py), the lines netlist for the RF testbenches (line_netlist.py), the sp testbench's figures (sp_figures.py), the acsk bench (acsk.py) and the Touchstone view (touchstone.py) |
| rules/taps.py | own substrate-tap rule (KLayout Python) |
| rules/ground.py | own array ground connectivity rule (KLayout Python) |
| benches/ | ngspice benches that `signoff run` runs (unit.sp, sp.sp) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suites, their inputs (cases/), files cut from elsewhere with the commands that cut them (fixtures/) and the planted faults and patches (faults/) |
| views/ | generated views that are committed (unit_table.csv, unit_variants.json, wiring.csv, bus_model.csv, sp_compare.csv, and the Touchstone files spdt_tt_tx.s3p and spdt_tt_rx.s3p) |
| study/ | layout and sizing studies, which make and CI do not run, each writing to its own folder under build/study/ |
| doc/ | design notes and the design review table |
