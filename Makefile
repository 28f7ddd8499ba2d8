# epstick: the ep12 library

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CORNERS ?= tt_025C_1v80 ss_100C_1v60
MORE_CORNERS ?= ff_n40C_1v95
JOBS ?= $(shell nproc)

# The venv is finished once requirements.txt is copied into it
VENV_DONE = $(VENV)/requirements.txt
NEEDS_VENV = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV_DONE))

# Cells: every source in cells/, or those named with CELLS="..."
LIBRARY_CELLS := $(sort $(basename $(notdir $(wildcard cells/ep12_*.py))))
CELLS = $(LIBRARY_CELLS)
UNKNOWN_CELLS := $(filter-out $(LIBRARY_CELLS),$(CELLS))
ifneq ($(UNKNOWN_CELLS),)
$(error CELLS names $(UNKNOWN_CELLS), which has no source in cells/)
endif
ifeq ($(strip $(CELLS)),)
$(error CELLS names no cell)
endif
WHOLE_LIBRARY_GOALS = views block signoff check
ifneq ($(filter $(WHOLE_LIBRARY_GOALS),$(MAKECMDGOALS)),)
ifneq ($(sort $(CELLS)),$(LIBRARY_CELLS))
$(error $(filter $(WHOLE_LIBRARY_GOALS),$(MAKECMDGOALS)) needs every cell; run it without CELLS)
endif
endif

# Files of each cell's own target, and what they are built from
CELL_VIEWS = $(foreach cell,$(CELLS),build/mag/$(cell).mag build/gds/$(cell).gds \
	build/lef/$(cell).lef build/spice/$(cell).spice)
SITE_LEF = build/lef/ep12_site.lef
PACKAGE := $(wildcard epstick/*.py)

# Kit cells beside the named ones. Make ignores the status of $(shell), so it is checked here.
KIT_CELLS = $(shell $(PYTHON) -m epstick.datasheet --partners $(CELLS))$(if \
	$(filter 0,$(.SHELLSTATUS)),,$(error epstick.datasheet --partners failed))

# Each step's command, shared by its target and by check
BUILD_CELLS = rm -f $(CELL_VIEWS) $(SITE_LEF) && \
	$(MAKE) --no-print-directory -k $(PARALLEL) --output-sync=target cells
BREAKS = $(PYTHON) -m epstick.breaks $(CELLS)
CHECK_PINS = $(PYTHON) -m epstick.pins $(CELLS:%=build/lef/%.lef)
BUILD_CASES = $(PYTHON) tests/test_larger.py build/cases
SIGNOFF_CASES = $(SIGNOFF) run tests/cases/larger/cases.toml --only drc,lvs,lef
LARGER_CASES = $(BUILD_CASES) && $(SIGNOFF_CASES)
EXTRACT = $(SIGNOFF) extract signoff/ep12.toml $(CELLS) $(KIT_CELLS)
characterize = $(PYTHON) -m epstick.characterize $(1) --cells $(CELLS)
COMPARE_LIBERTY = $(PYTHON) -m epstick.libcompare $(foreach corner,$(CORNERS),\
	build/lib/ep12__$(corner).lib lib/ep12__$(corner).lib)
SECOND_SIMULATION = $(PYTHON) -m epstick.second --lib build/lib/ep12__tt_025C_1v80.lib \
	--extracted build/extracted --work build/second
WRITE_VERILOG = $(PYTHON) -m epstick.verilog $(CELLS)
DATASHEETS = $(PYTHON) -m epstick.datasheet $(CELLS)
TIE_POWERUP = $(PYTHON) -m epstick.powerup ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95
SIGNOFF_RUN = $(SIGNOFF) run signoff/ep12.toml
FLOW_PLATFORM = $(PYTHON) -m epstick.platform
BLOCK_SYNTH = mkdir -p build/block && yosys -q -l build/block/synth.log -s block/synth.ys
BLOCK_FLOW = mkdir -p build/block/flow && rm -rf build/block/flow/results build/block/flow/logs \
	build/block/flow/reports build/block/flow/objects && \
	$(MAKE) --no-print-directory -C build/block/flow -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk EP12_ROOT=$(CURDIR) \
	WORK_HOME=$(CURDIR)/build/block/flow NUM_CORES=$(shell nproc) > build/block/flow.log 2>&1 \
	|| { tail -40 build/block/flow.log; exit 1; }
BLOCK_CHECK = $(PYTHON) -m epstick.blockcheck
LISTED = $(PYTHON) -m epstick.listed
BLOCK_TIMING = $(PYTHON) -m epstick.timing

# Spread check's cell builds over the cores unless make already runs with -j
PARALLEL = $(if $(filter -j%,$(MAKEFLAGS)),,-j$(JOBS))

# Run a command and print its time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "time of $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells platform extract lib lib-corners verilog datasheets block layout views venv test \
	test-netlist pins tie-powerup signoff check clean compare-lib second $(LIBRARY_CELLS)
.DELETE_ON_ERROR:

# Every cell and view, under build/
all: verilog datasheets

# Schematics, sticks, GDS, .mag and LEF of every cell, and the breaks report
cells: layout
	$(BREAKS)

# Sticks, GDS, .mag and LEF only; never runs signoff extract
layout: platform $(CELL_VIEWS)

# One target a cell, also reached by its name (make ep12_inv_1)
build/mag/%.mag build/gds/%.gds build/lef/%.lef build/spice/%.spice: cells/%.py $(PACKAGE) \
		| $(NEEDS_VENV)
	$(PYTHON) -m epstick $*

$(LIBRARY_CELLS): %: build/mag/%.mag build/gds/%.gds build/lef/%.lef build/spice/%.spice

# Site LEF and track files of the row, written once for every cell
platform: $(SITE_LEF)

$(SITE_LEF): epstick/build.py epstick/platform.py epstick/template.py | $(NEEDS_VENV)
	$(PYTHON) -m epstick --platform

# The extracted netlists that the characteriser and the benches simulate
extract: cells
	$(EXTRACT)

# Liberty at the signed-off corners, and at any others on request
lib: extract
	$(call characterize,$(CORNERS))

lib-corners: extract
	$(call characterize,$(MORE_CORNERS))

# Every entry of the built Liberty against the committed one, within 1% or its floor
compare-lib: | $(NEEDS_VENV)
	$(COMPARE_LIBERTY)

# Four a21oi figures and one dfbbp setup from hand-written decks at a fine step
second: | $(NEEDS_VENV)
	$(SECOND_SIMULATION)

# Verilog models with specify delays from the tt Liberty
verilog: lib
	$(WRITE_VERILOG)

# Each cell beside its nearest kit cell, from the same benches
datasheets: lib
	$(DATASHEETS)

# The proving block: platform, mapping, place and route, then its own checks
block: all
	$(FLOW_PLATFORM)
	$(BLOCK_SYNTH)
	$(BLOCK_FLOW)
	$(BLOCK_CHECK)
	$(BLOCK_TIMING)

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
venv: $(VENV_DONE)

$(VENV_DONE): requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --disable-pip-version-check -q \
		-r requirements.txt
	cp requirements.txt $@

# One worker a core that this process may use, each file on one worker
TEST_WORKERS = $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")

test: | $(NEEDS_VENV)
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests

# The schematic writer's tests alone, for the planted fault
test-netlist: | $(NEEDS_VENV)
	$(PYTHON) -m pytest -q tests/test_netlist.py

# Every signal pin holds a track crossing with a pin square of li1
pins: cells
	$(CHECK_PINS)

# The cases of tests/cases/larger, built into build/cases, with drc, lvs and lef of their own
.PHONY: cases
cases: build/gds/ep12_tap.gds build/lef/ep12_tap.lef $(SITE_LEF) | $(NEEDS_VENV)
	$(LARGER_CASES)

# States, proof, breaks, sites and build time of every logic cell and larger case
.PHONY: bench-order
bench-order: | $(NEEDS_VENV)
	$(PYTHON) -m epstick.orderbench

# Every ladder attempt of the first eight orders of each logic cell and larger
# case, routed with the routing bounds only watched; fails where a bound refused
# a layout that routes
.PHONY: bench-bounds
bench-bounds: | $(NEEDS_VENV)
	$(PYTHON) -m epstick.boundbench

# Capture, hold, set, reset and both release orders of ep12_dfbbp_1, on its schematic
.PHONY: bench-dfbbp
bench-dfbbp: | $(NEEDS_VENV)
	$(PYTHON) -m epstick.ffbench tt_025C_1v80 ss_100C_1v60 --report reports/ep12_dfbbp_1_bench.md

# Capture from D and from SCD, hold, set, reset and both release orders of ep12_sdfbbp_1, on its schematic
.PHONY: bench-sdfbbp
bench-sdfbbp: | $(NEEDS_VENV)
	$(PYTHON) -m epstick.ffbench --cell ep12_sdfbbp_1 tt_025C_1v80 ss_100C_1v60 \
		--report reports/ep12_sdfbbp_1_bench.md

# The tie's outputs during a supply ramp, on its extracted netlist
tie-powerup: extract
	$(TIE_POWERUP)

signoff: block
	$(SIGNOFF_RUN)

# A rebuild from source, the tests on that build, then the whole sign-off
check: | $(NEEDS_VENV)
	@$(call timed,cells to GDS and LEF,$(BUILD_CELLS))
	@$(call timed,larger cases,$(BUILD_CASES))
	@$(call timed,pytest,EPSTICK_BUILT=$(CURDIR)/build EPSTICK_CASES=$(CURDIR)/build/cases \
		$(MAKE) --no-print-directory test)
	@$(call timed,pin check,$(CHECK_PINS))
	@$(call timed,larger cases sign-off,$(SIGNOFF_CASES))
	@$(call timed,signoff extract,$(EXTRACT))
	@$(call timed,characterisation,$(call characterize,$(CORNERS)))
	@$(call timed,Liberty against the committed,$(COMPARE_LIBERTY))
	@$(call timed,second simulation,$(SECOND_SIMULATION))
	@$(call timed,Verilog,$(WRITE_VERILOG))
	@$(call timed,datasheet benches,$(DATASHEETS))
	@$(call timed,tie power-up,$(TIE_POWERUP))
	@$(call timed,flip-flop schematic bench,$(MAKE) --no-print-directory bench-dfbbp)
	@$(call timed,scan flip-flop schematic bench,$(MAKE) --no-print-directory bench-sdfbbp)
	@$(call timed,block platform and mapping,$(FLOW_PLATFORM) && $(BLOCK_SYNTH))
	@$(call timed,block through ORFS,$(LISTED) epstick:block:flow '$(BLOCK_FLOW)')
	@$(call timed,block instances and function,$(LISTED) epstick:block:function '$(BLOCK_CHECK)')
	@$(call timed,block timing,$(LISTED) epstick:block:timing '$(BLOCK_TIMING)')
	@$(call timed,signoff run,$(SIGNOFF_RUN))

clean:
	rm -rf build
