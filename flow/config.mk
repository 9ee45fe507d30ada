# Lane logic top for the stock OpenROAD flow on sky130hd
IWASHI_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
include $(IWASHI_ROOT)/flow/common.mk

export DESIGN_NAME = iwashi_logic
export DESIGN_NICKNAME = iwashi_logic
export SDC_FILE = $(IWASHI_ROOT)/flow/constraint.sdc

# Place the hardened lane block, hardened first by flow/run.sh.
# The top reads flow/run.sh's copy of the block's abstract, with antenna gate areas on the inputs, and a copy
# of the slow view under the typical name, which only synthesis reads. Each corner list carries the block's
# own view, because the platform never adds a block's corner views there.
LANE_RESULTS = $(WORK_HOME)/results/$(PLATFORM)/iwashi_lane/base
LANE_VIEWS = $(WORK_HOME)/lane_views
export ADDITIONAL_LEFS = $(LANE_VIEWS)/iwashi_lane.lef
export ADDITIONAL_LIBS = $(LANE_VIEWS)/iwashi_lane_typ.lib
export ADDITIONAL_GDS = $(LANE_RESULTS)/6_final.gds
export SLOW_LIB_FILES = $(KIT_SLOW_LIB) $(LANE_RESULTS)/iwashi_lane_slow.lib
export FAST_LIB_FILES = $(KIT_FAST_LIB) $(LANE_RESULTS)/iwashi_lane_fast.lib

# Floorplan and placement.
# The block's abstract blocks met1 to met4 over its whole area, so every top wire runs in the channels or on
# met5. The lanes stand in two rows of four, each centred in its own part of the core, with the platform's
# 40 um halo. At 50 % utilisation (channels about 187 um wide) global route was still clearing overflow after
# 26.6 minutes, and at 35 % it routed with no overflow and used 22 % of the resources.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 0.5
export MACRO_PLACE_HALO = 40 40
export MACRO_PLACEMENT_TCL = $(IWASHI_ROOT)/flow/lane_placement.tcl
export PLACE_DENSITY = 0.45
export PRE_IO_PLACEMENT_TCL = $(IWASHI_ROOT)/flow/clock_pins.tcl

# Bound the top's routing by count. Global route keeps the stock 30 iterations against overflow, and detailed
# route stops after 30 iterations. The antenna repair after detailed route is skipped, and the violations it
# would have repaired are counted in the final check instead. On 652f246 its 1,412 diodes left the top's second
# detailed route with 19,579 violations, still 364 after eight iterations and 54 minutes into the bench, where
# the first had reached none 37 minutes in.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose
export DETAILED_ROUTE_END_ITERATION = 30
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Build the top's clock trees without the blocks' insertion delay. Balanced against it, the top's registers sat
# 2.3 ns down a six-level tree of clk, so train_done missed its 1.6 ns output budget and reg_addr took 3.1 ns of
# hold buffers. The lane block repairs hold on its own inputs, which take only 0.2 ns after its clock pin.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
