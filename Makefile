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

.PHONY: all venv unit compile characterise size buses floor compare cells views taps ground \
        wiring test signoff pending check clean

all: unit characterise size compile buses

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
unit: $(PY)
	$(PY) -m duris.cli compile $(DESIGN_FILE) --unit-only --cells build/cells --gds build/gds

# unit table at every process corner, from the built duris_unit
characterise: $(PY)
	$(PY) -m duris.cli characterise $(DESIGN_FILE)

# unit counts, stub and lines from the unit table, written to build/size/spdt.json
size: $(PY)
	$(PY) -m duris.cli size $(DESIGN_FILE)

# the unit and both arrays, at the unit counts of build/size/spdt.json
compile: $(PY)
	$(PY) -m duris.cli compile $(DESIGN_FILE) --cells build/cells --gds build/gds

# array Ron and Coff at the sized unit count, units from the table plus the bus model
buses: $(PY)
	$(PY) -m duris.cli buses $(DESIGN_FILE)

# least Coff of each floorplan candidate at the sized gate width, from the unit
# table's finger-count sweep
floor: $(PY)
	$(PY) -m duris.cli floor $(DESIGN_FILE)

# bus model against extracted arrays of half, one and twice the sized unit count
compare: $(PY)
	$(PY) -m duris.cli buses $(DESIGN_FILE) --compare

# refresh the committed schematics after a change to the netlister or design
cells: compile
	cp $(CELLS:%=build/cells/%.spice) cells/

# refresh the committed tables after a change to a layout, with the arrays sized
# and drawn again on the new unit table; a missed wiring budget (exit 1) still
# writes its table
views: characterise size cells compare
	$(PY) -m duris.cli wiring $(DESIGN_FILE) || [ $$? -eq 1 ]
	mkdir -p views
	cp build/unit/unit_table.csv views/unit_table.csv
	cp build/wiring/wiring.csv views/wiring.csv
	cp build/buses/compare.csv views/bus_model.csv

# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

# reads the built layouts as they are, so a damaged copy is judged unrebuilt
taps: $(PY)
	$(PY) rules/taps.py --design $(DESIGN_FILE) $(GDS)

# the rings of each array on one metal net with the gnd label, the diffusion left out
ground: $(PY)
	$(PY) rules/ground.py $(ARRAY_GDS)

# extracted against schematic at 78 GHz, gated on the budgets of the design file
wiring: $(PY)
	$(PY) -m duris.cli wiring $(DESIGN_FILE)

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

check: unit characterise size compile buses floor compare taps ground wiring test signoff

clean:
	rm -rf build
