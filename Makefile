# ==============================================================================
# Makefile  DURIS build, checks and sign-off
# ==============================================================================

DESIGN      ?= spdt_78g
PYTHON      ?= python3.11
export PDK_ROOT ?= /opt/pdk
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

VENV        := .venv
PY          := $(VENV)/bin/python
DESIGN_FILE := designs/$(DESIGN).toml
CELLS       := duris_unit duris_array_tx duris_array_rx duris_branch_tx duris_branch_rx
GDS         := $(CELLS:%=build/gds/%.gds)
ARRAY_GDS   := build/gds/duris_array_tx.gds build/gds/duris_array_rx.gds

# ------------------------------------------------------------------------------
# Inputs and outputs of the flow
# ------------------------------------------------------------------------------

SOURCES     := $(wildcard duris/*.py duris/templates/*.j2)
SIGNOFF     := signoff/spdt.toml signoff/spdt.limits.toml
PENDING     := signoff/pending
SCHEMATICS  := $(CELLS:%=cells/%.spice)
SIZED_CELLS := $(filter-out duris_unit,$(CELLS))

# The venv is an order-only prerequisite of every step, and pyproject.toml
# stands in for it. Its python is a link to the shared interpreter, whose time
# moves whenever any venv on the machine is made.
FLOW_INPUTS := pyproject.toml $(DESIGN_FILE) $(SOURCES)

UNIT_GDS    := build/gds/duris_unit.gds
UNIT_FILES  := $(UNIT_GDS) build/cells/duris_unit.spice
COMPILED    := $(SIZED_CELLS:%=build/gds/%.gds) $(SIZED_CELLS:%=build/cells/%.spice)
UNIT_TABLE  := build/unit/unit_table.csv
SIZING      := build/size/spdt.json
BUS_MODEL   := build/buses/model.stamp
FLOOR_TABLE := build/floor/floor.csv
COMPARISON  := build/buses/compare.csv
WIRING      := build/wiring/wiring.csv build/wiring/wiring.json
LINES       := build/lines.spice
SP_COMPARE  := build/sp/compare.csv
TOUCHSTONE  := build/touchstone/spdt_tt_tx.s3p build/touchstone/spdt_tt_rx.s3p

.PHONY: sizing all venv unit compile characterise size buses floor compare lines spcompare cells \
        touchstone touchstone-check views taps ground wiring rfmode test signoff pending check clean

# A step that fails leaves no output behind, so the next make runs it again
# instead of building on a failed sizing.
.DELETE_ON_ERROR:

all: unit characterise size compile buses lines

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(PY)

venv: $(PY)

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# duris_unit alone, which the characterisation extracts before any array is sized
$(UNIT_FILES) &: $(FLOW_INPUTS) | $(PY)
	$(PY) -m duris.cli compile $(DESIGN_FILE) --unit-only --cells build/cells --gds build/gds

# unit table at every process corner, from the built duris_unit
# The unit layout is order-only because compile draws duris_unit again after
# sizing. The inputs of the unit are listed instead, so a change to them still
# reruns the characterisation.
$(UNIT_TABLE): $(FLOW_INPUTS) benches/unit.sp rules/taps.py $(SIGNOFF) cells/duris_unit.spice | $(PY) $(UNIT_GDS)
	$(PY) -m duris.cli characterise $(DESIGN_FILE)

# unit counts, stub and lines from the unit table
$(SIZING): $(FLOW_INPUTS) $(SIGNOFF) $(PENDING) $(UNIT_TABLE) | $(PY)
	$(PY) -m duris.cli size $(DESIGN_FILE)

# the arrays and branches at the sized unit counts, with duris_unit drawn again;
# the branches' ports must be those that signoff/spdt.toml lists
$(COMPILED) &: $(FLOW_INPUTS) $(SIZING) signoff/spdt.toml | $(PY)
	$(PY) -m duris.cli compile $(DESIGN_FILE) --cells build/cells --gds build/gds

# array Ron and Coff at the sized unit count, units from the table plus the bus
# model; the stamp stands for build/buses/model_N.json, whose N is the sized count
$(BUS_MODEL): $(FLOW_INPUTS) $(SIGNOFF) $(UNIT_TABLE) $(SIZING) | $(PY)
	$(PY) -m duris.cli buses $(DESIGN_FILE)
	touch $@

# least Coff of each floorplan candidate at the sized gate width, from the unit
# table's finger-count sweep
$(FLOOR_TABLE): $(FLOW_INPUTS) rules/taps.py $(SIGNOFF) $(UNIT_TABLE) $(SIZING) | $(PY)
	$(PY) -m duris.cli floor $(DESIGN_FILE)

# bus model against extracted arrays of half, one and twice the sized unit count
$(COMPARISON): $(FLOW_INPUTS) $(SIGNOFF) $(UNIT_TABLE) $(SIZING) | $(PY)
	$(PY) -m duris.cli buses $(DESIGN_FILE) --compare

# extracted against schematic at 78 GHz, on the committed schematics
# A missed budget (exit 1) still writes both files, and the wiring target
# below judges the report on every make.
$(WIRING) &: $(FLOW_INPUTS) $(SIGNOFF) $(PENDING) $(SCHEMATICS) $(UNIT_FILES) $(COMPILED) | $(PY)
	$(PY) -m duris.cli wiring $(DESIGN_FILE) || [ $$? -eq 1 ]

# lines, stubs, feeds and block links of both branches, from the sizing
$(LINES): $(FLOW_INPUTS) $(SIZING) | $(PY)
	$(PY) -m duris.cli lines $(DESIGN_FILE)

# the sp bench at tt on the extracted branches against the sizer's model
# signoff sim exits 1 on a missed row, which still leaves the figures; a run
# that gave none leaves no sp_figures.json in its emptied folder, and
# sp-compare stops there.
$(SP_COMPARE): $(FLOW_INPUTS) $(SIGNOFF) $(SIZING) $(LINES) $(COMPILED) benches/sp.sp | $(PY)
	signoff sim signoff/spdt.toml sp --corner tt --samples 0 || [ $$? -eq 1 ]
	$(PY) -m duris.cli sp-compare --out $@

# the acsk bench at tt, whose Touchstone files are the committed view; the
# collect step stops where the run wrote none
$(TOUCHSTONE) &: $(FLOW_INPUTS) $(SIGNOFF) $(SIZING) $(LINES) $(COMPILED) benches/sp.sp | $(PY)
	signoff sim signoff/spdt.toml acsk --corner tt --samples 0 || [ $$? -eq 1 ]
	$(PY) -m duris.cli touchstone $(DESIGN_FILE) --collect build/signoff/spdt.sim.acsk/spec/acsk/tt \
	    --views build/touchstone

unit: $(UNIT_FILES)

characterise: $(UNIT_TABLE)

size: $(SIZING)

compile: $(UNIT_FILES) $(COMPILED)

buses: $(BUS_MODEL)

floor: $(FLOOR_TABLE)

compare: $(COMPARISON)

lines: $(LINES)

spcompare: $(SP_COMPARE)

touchstone: $(TOUCHSTONE)

# refresh the committed schematics after a change to the netlister or design
# Only a schematic that differs is copied, because the characterisation and
# the wiring measurement read the committed ones and rerun on a newer file.
cells: $(UNIT_FILES) $(COMPILED)
	for cell in $(CELLS); do \
	    cmp -s build/cells/$$cell.spice cells/$$cell.spice || cp build/cells/$$cell.spice cells/; \
	done

# refresh the committed tables after a change to a layout, with the arrays sized
# and drawn again on the new unit table
# The wiring is measured again here, after the schematics are refreshed, and a
# missed budget (exit 1) still writes its table.
views: $(UNIT_TABLE) $(SIZING) cells $(COMPARISON) $(SP_COMPARE) $(TOUCHSTONE)
	$(PY) -m duris.cli wiring $(DESIGN_FILE) || [ $$? -eq 1 ]
	mkdir -p views
	cp build/unit/unit_table.csv views/unit_table.csv
	cp build/unit/variants.json views/unit_variants.json
	cp build/wiring/wiring.csv views/wiring.csv
	cp build/buses/compare.csv views/bus_model.csv
	cp $(SP_COMPARE) views/sp_compare.csv
	cp $(TOUCHSTONE) views/

# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

# reads the built layouts as they are, so a damaged copy is judged unrebuilt
taps: $(PY)
	$(PY) rules/taps.py --design $(DESIGN_FILE) $(GDS)

# the rings of each array on one metal net with the gnd label, the diffusion left out
ground: $(PY)
	$(PY) rules/ground.py $(ARRAY_GDS)

# the sizing's misses and unit choice against the sizing items of signoff/pending
sizing: $(SIZING)
	$(PY) -m duris.cli size $(DESIGN_FILE) --judge

# gated on the budgets of the design file and the wiring items of signoff/pending
wiring: $(WIRING)
	@$(PY) -c 'import json, sys; sys.exit(not json.load(open(sys.argv[1]))["pass"])' \
	    build/wiring/wiring.json || { echo "wiring: FAIL (build/wiring/wiring.json)"; exit 1; }

# every finger of the extracted cells, the committed schematics and the own
# Magic netlists of the unit and arrays on rfmode=1
WIRED_CELLS  := duris_unit duris_array_tx duris_array_rx
OWN_NETLISTS := $(foreach cell,$(WIRED_CELLS),build/wiring/signoff/netlists/$(cell).spice) \
                $(foreach variant,nominal high low,$(foreach cell,$(WIRED_CELLS),\
                    build/wiring/magic/$(variant)/$(cell)/$(cell).spice)) \
                $(foreach variant,nominal high_125c low_-40c,build/unit/magic/$(variant)/duris_unit.spice)

rfmode: $(WIRING) $(UNIT_TABLE) $(UNIT_FILES) $(COMPILED) | $(PY)
	$(PY) -m duris.cli rfmode signoff/spdt.toml $(addprefix --netlist ,$(OWN_NETLISTS))

test: $(PY)
	$(PY) -m pytest -q

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

pending:
	@echo "---- signoff/pending: items not built or not met ----"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@echo "---- $$(grep -cvE '^\s*(#|$$)' signoff/pending) rows ----"

signoff: pending
	signoff run signoff/spdt.toml

# the committed Touchstone view and the run's files against the figures of the
# last sign-off run
touchstone-check: $(PY)
	$(PY) -m duris.cli touchstone $(DESIGN_FILE)

check: unit characterise size sizing compile buses floor compare lines spcompare touchstone taps \
       ground wiring rfmode test signoff touchstone-check

clean:
	rm -rf build
