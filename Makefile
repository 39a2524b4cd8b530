# ucell-droop build

PYTHON ?= python3
VENV ?= .venv
SIGNOFF ?= signoff
CORNER ?= tt_025C_1v80
BIN = $(VENV)/bin
LIBRARY = build/lib/$(CORNER)/ucell_$(CORNER).lib
SAMPLE = build/lib/$(CORNER)/sample/ucell_$(CORNER).lib

.PHONY: models model grid rings findings check bench sample venv clean

# Make the virtual environment and install the package when either is missing or older than
# pyproject.toml, so that the two commands of the README work on a fresh clone without activation.
$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --disable-pip-version-check -q -e ".[test]"
	touch $@

venv: $(BIN)/.installed

# CELLS names a subset; the corner library still holds every characterised cell, so each one that
# cells.toml does not leave out whole must have been characterised before
models: $(BIN)/.installed
	$(BIN)/ucell-droop models $(CELLS) --corner $(CORNER)

# refit the supply model alone from the characterisation that `make models` left
model: $(BIN)/.installed
	$(BIN)/ucell-droop model --corner $(CORNER)

# time each ring in ngspice, in the model with and without its own drop and in OpenSTA, and write
# build/reports/rings.txt, build/ring/CELL.json and build/sdf/CELL_far.sdf
rings: $(BIN)/.installed
	$(BIN)/ucell-droop rings --corner $(CORNER)

# run the kit's own entries of each cell directly and write build/reports/findings.txt, findings.csv and
# one histogram an arc under build/reports/findings/; CELLS names a subset
findings: $(BIN)/.installed
	$(BIN)/ucell-droop findings $(CELLS) --corner $(CORNER)

grid: $(BIN)/.installed
	$(BIN)/ucell-droop grid

# Exit code 5 means pytest collected no tests, and it fails like any other code. signoff's
# bench commands call python3, so the environment's bin folder comes first on its PATH.
check: $(BIN)/.installed
	$(BIN)/python -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make check: pytest collected no tests" >&2; fi; \
	exit $$status
	PATH="$(abspath $(BIN)):$$PATH" $(SIGNOFF) run signoff/ucell.toml

# time clkinv_8's feedback loop alone on the far case around the longest ring that stays inside the swept
# supply, then against its ngspice ring on 11 and 101 stages of the strapped case and alone on 1001 stages
# of the pitched case, each ring in a process of its own, and then simulate its sweep through ucell-droop
# and through plain ngspice from empty stores; the 101-stage ngspice ring takes over an hour on one core
bench: $(BIN)/.installed
	$(BIN)/python -m ucell_droop.speed clkinv_8 --loop-case far --loop-long 79 81 101 --loop-only
	$(BIN)/python -m ucell_droop.speed clkinv_8 --loop-case strapped --loop-stages 11 101 --loop-long 1001 \
		--loop-long-case pitched

sample:
	cp $(SAMPLE) doc/samples/ucell_$(CORNER).lib

clean:
	rm -rf build
