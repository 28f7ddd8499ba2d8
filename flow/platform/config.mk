# ep12 platform for OpenROAD-flow-scripts
# PLATFORM_DIR is build/platform/ep12, written by epstick.platform

#-----------------------------------------------------
# Process and technology
export PROCESS = 130
# The kit's technology LEF as it is; the site comes with the cells in the merged LEF
export TECH_LEF = $(PLATFORM_DIR)/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/ep12_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/ep12__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

#-----------------------------------------------------
# Cells
export PLACE_SITE = unitep12
export TAP_CELL_NAME = ep12_tap
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export TIEHI_CELL_AND_PORT = ep12_tie HI
export TIELO_CELL_AND_PORT = ep12_tie LO
export FILL_CELLS ?= ep12_decap_8 ep12_decap_4 ep12_fill_1
export MIN_BUF_CELL_AND_PORTS = ep12_buf_2 A X
export CTS_BUF_LIST ?= ep12_buf_2
export REMOVE_CELLS_FOR_LEC = ep12_tap*
export DONT_USE_CELLS += ep12_tap ep12_fill_1 ep12_fill_4 ep12_decap_4 ep12_decap_8

# Port diodes and the physical-only cell that filler placement never picks,
# since ep12_decap_4 comes first among the four-site fillers
export POST_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/block_cells.tcl
export FIXED_PHYSICAL_CELLS ?= ep12_fill_4

#-----------------------------------------------------
# Placement and routing
export PLACE_DENSITY ?= 0.55
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

#-----------------------------------------------------
# Layout views
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/ep12.lyt

#-----------------------------------------------------
# Supplies
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
