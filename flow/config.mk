# parity_compare on the ep12 platform
# EP12_ROOT is the repository, set by the Makefile that calls the flow

export DESIGN_NAME = parity_compare
export DESIGN_NICKNAME = parity_compare
export PLATFORM = ep12
export PLATFORM_DIR = $(EP12_ROOT)/build/platform/ep12

#-----------------------------------------------------
# Netlist mapped by block/synth.ys, and its constraints
export SYNTH_NETLIST_FILES = $(EP12_ROOT)/build/block/parity_compare.mapped.v
export SDC_FILE = $(EP12_ROOT)/flow/constraint.sdc

#-----------------------------------------------------
# Floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export OR_SEED = 12
