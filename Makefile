# epstick: the ep12 library

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SIGNOFF ?= signoff

.PHONY: all layout views test signoff check clean

# Every cell and view, under build/
all:
	$(PYTHON) -m epstick --to all

# Sticks, GDS, .mag and LEF only; never runs signoff extract
layout:
	$(PYTHON) -m epstick --to layout

# Copy the built views into the committed folders
views: all
	cp build/spice/ep12_*.spice cells/
	cp build/lef/*.lef lef/
	cp build/verilog/ep12_*.v verilog/

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/ep12.toml

# Tests, a rebuild from source, then the whole sign-off
check:
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build
