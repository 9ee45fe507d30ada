# Lane block for the stock OpenROAD flow on sky130hd
IWASHI_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
include $(IWASHI_ROOT)/flow/common.mk

export DESIGN_NAME = iwashi_lane
export DESIGN_NICKNAME = iwashi_lane
export SDC_FILE = $(IWASHI_ROOT)/flow/iwashi_lane/constraint.sdc

export SLOW_LIB_FILES = $(KIT_SLOW_LIB)
export FAST_LIB_FILES = $(KIT_FAST_LIB)

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Keep the block below met5, where the top's grid and wires cross it.
# The block's grid is met1 rails and met4 stripes, and its supply pins are the met4 stripes.
export PDN_TCL = $(IWASHI_ROOT)/flow/iwashi_lane/pdn.tcl
export MAX_ROUTING_LAYER = met4

# Repair antennas with a margin at global route. A single violation left after detailed route costs another
# whole detailed route with its pin access, about 8 CPU-minutes for this block.
export POST_GLOBAL_ROUTE_TCL = $(IWASHI_ROOT)/flow/antenna_margin.tcl
