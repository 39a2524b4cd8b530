# ucell-droop build

PYTHON ?= python3
UCELL_DROOP ?= ucell-droop
SIGNOFF ?= signoff
CORNER ?= tt_025C_1v80
LIBRARY = build/lib/$(CORNER)/ucell_$(CORNER).lib

.PHONY: models grid check sample clean

models:
	$(UCELL_DROOP) models --corner $(CORNER)

grid:
	$(UCELL_DROOP) grid

# Exit code 5 means pytest collected no tests, and it fails like any other code.
check:
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make check: pytest collected no tests" >&2; fi; \
	exit $$status
	$(SIGNOFF) run signoff/ucell.toml

sample:
	cp $(LIBRARY) doc/samples/ucell_$(CORNER).lib

clean:
	rm -rf build
