# epstick: the ep12 library

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SIGNOFF ?= signoff

# Run a command and print its time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "time of $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all layout views venv test test-netlist pins tie-powerup signoff check clean

# Every cell and view, under build/
all:
	$(PYTHON) -m epstick --to all
	$(PYTHON) -m epstick.breaks

# Sticks, GDS, .mag and LEF only; never runs signoff extract
layout:
	$(PYTHON) -m epstick --to layout

# Copy the built views into the committed folders
views: all
	cp build/spice/ep12_*.spice cells/
	mkdir -p sticks && cp build/sticks/ep12_*.stk sticks/
	mkdir -p reports && cp build/reports/breaks.md reports/
	cp build/lef/*.lef lef/
	cp build/verilog/ep12_*.v verilog/

# hdl21 and sky130-hdl21 7.0.0 with the rest, in a venv of their own
venv:
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The schematic writer's tests alone, for the planted fault
test-netlist:
	$(PYTHON) -m pytest -q tests/test_netlist.py

# Every signal pin holds a track crossing with a pin square of li1
pins: all
	$(PYTHON) -m epstick.pins build/lef/ep12_*.lef

# The tie's outputs during a supply ramp, on its extracted netlist
tie-powerup: all
	$(SIGNOFF) extract signoff/ep12.toml ep12_tie
	$(PYTHON) -m epstick.powerup ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95

signoff: all
	$(SIGNOFF) run signoff/ep12.toml

# Tests, a rebuild from source, then the whole sign-off
check:
	@$(call timed,pytest,$(MAKE) --no-print-directory test)
	@$(call timed,cells and views,$(MAKE) --no-print-directory all)
	@$(call timed,pin check,$(MAKE) --no-print-directory pins)
	@$(call timed,tie power-up,$(MAKE) --no-print-directory tie-powerup)
	@$(call timed,signoff run,$(SIGNOFF) run signoff/ep12.toml)

clean:
	rm -rf build
