# epstick: the ep12 library

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SIGNOFF ?= signoff
CORNERS ?= tt_025C_1v80 ss_100C_1v60
MORE_CORNERS ?= ff_n40C_1v95
CELLS = $(basename $(notdir $(wildcard cells/ep12_*.py)))
KIT_CELLS = $(shell $(PYTHON) -m epstick.datasheet --partners)

# Each step's command, shared by its target and by check
BUILD_CELLS = $(PYTHON) -m epstick --to all && $(PYTHON) -m epstick.breaks
CHECK_PINS = $(PYTHON) -m epstick.pins build/lef/ep12_*.lef
EXTRACT = $(SIGNOFF) extract signoff/ep12.toml $(CELLS) $(KIT_CELLS)
CHARACTERIZE = $(PYTHON) -m epstick.characterize
WRITE_VERILOG = $(PYTHON) -m epstick.verilog
DATASHEETS = $(PYTHON) -m epstick.datasheet
TIE_POWERUP = $(PYTHON) -m epstick.powerup ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95
SIGNOFF_RUN = $(SIGNOFF) run signoff/ep12.toml
PLATFORM = $(PYTHON) -m epstick.platform
BLOCK_SYNTH = mkdir -p build/block && yosys -q -l build/block/synth.log -s block/synth.ys
BLOCK_FLOW = mkdir -p build/block/flow && rm -rf build/block/flow/results build/block/flow/logs \
	build/block/flow/reports build/block/flow/objects && \
	$(MAKE) --no-print-directory -C build/block/flow -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk EP12_ROOT=$(CURDIR) \
	WORK_HOME=$(CURDIR)/build/block/flow NUM_CORES=$(shell nproc) > build/block/flow.log 2>&1 \
	|| { tail -40 build/block/flow.log; exit 1; }
BLOCK_CHECK = $(PYTHON) -m epstick.blockcheck

# Run a command and print its time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "time of $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells extract lib lib-corners verilog datasheets block layout views venv test test-netlist pins \
	tie-powerup signoff check clean

# Every cell and view, under build/
all: verilog datasheets

# Schematics, sticks, GDS, .mag and LEF of every cell, and the breaks report
cells:
	$(BUILD_CELLS)

# Sticks, GDS, .mag and LEF only; never runs signoff extract
layout:
	$(PYTHON) -m epstick --to layout

# The extracted netlists that the characteriser and the benches simulate
extract: cells
	$(EXTRACT)

# Liberty at the signed-off corners, and at any others on request
lib: extract
	$(CHARACTERIZE) $(CORNERS)

lib-corners: extract
	$(CHARACTERIZE) $(MORE_CORNERS)

# Verilog models with specify delays from the tt Liberty
verilog: lib
	$(WRITE_VERILOG)

# Each cell beside its nearest kit cell, from the same benches
datasheets: lib
	$(DATASHEETS)

# The proving block: platform, mapping, place and route, then its own checks
block: all
	$(PLATFORM)
	$(BLOCK_SYNTH)
	$(BLOCK_FLOW)
	$(BLOCK_CHECK)

# Copy the built views into the committed folders
views: all
	cp build/spice/ep12_*.spice cells/
	mkdir -p sticks && cp build/sticks/ep12_*.stk sticks/
	mkdir -p reports && cp build/reports/breaks.md reports/
	cp build/lef/*.lef lef/
	cp build/verilog/ep12_*.v verilog/
	mkdir -p lib && cp build/lib/ep12__*.lib lib/
	mkdir -p doc/datasheets && cp build/datasheets/pages/* doc/datasheets/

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
pins: cells
	$(CHECK_PINS)

# The tie's outputs during a supply ramp, on its extracted netlist
tie-powerup: extract
	$(TIE_POWERUP)

signoff: block
	$(SIGNOFF_RUN)

# Tests, a rebuild from source, then the whole sign-off
check:
	@$(call timed,pytest,$(MAKE) --no-print-directory test)
	@$(call timed,cells to GDS and LEF,$(BUILD_CELLS))
	@$(call timed,pin check,$(CHECK_PINS))
	@$(call timed,signoff extract,$(EXTRACT))
	@$(call timed,characterisation,$(CHARACTERIZE) $(CORNERS))
	@$(call timed,Verilog,$(WRITE_VERILOG))
	@$(call timed,datasheet benches,$(DATASHEETS))
	@$(call timed,tie power-up,$(TIE_POWERUP))
	@$(call timed,block platform and mapping,$(PLATFORM) && $(BLOCK_SYNTH))
	@$(call timed,block through ORFS,$(BLOCK_FLOW))
	@$(call timed,block instances and function,$(BLOCK_CHECK))
	@$(call timed,signoff run,$(SIGNOFF_RUN))

clean:
	rm -rf build
