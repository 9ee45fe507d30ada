# Settings shared by the lane block and the top
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_SLOW_LIB := $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
KIT_FAST_LIB := $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export PLATFORM = sky130hd

# Read the SystemVerilog with slang, package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(IWASHI_ROOT)/rtl/iwashi_pkg.sv \
	$(filter-out %/iwashi_pkg.sv, $(sort $(wildcard $(IWASHI_ROOT)/rtl/*.sv)))

# Leave adders and counters to ABC. The platform's full-adder cells take about 1 ns a bit at the slow corner,
# which took the 32-bit error count to 13.8 ns against the 8 ns period at ss, -40 C and 1.60 V.
export ADDER_MAP_FILE :=

# Repair at both ends of the corners, with the kit's customary slow and fast views
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Bound the run time of timing repair. Each repair works on every failing endpoint for at most 500
# iterations, without the last-gasp pass, and the floorplan only removes the synthesis buffers instead of
# repairing timing before placement. The final timing at both corners is judged in full by flow/slack.tcl.
export TNS_END_PERCENT = 100
export MAX_REPAIR_TIMING_ITER = 500
export PRE_CTS_TCL = $(IWASHI_ROOT)/flow/repair_bound.tcl
export PRE_GLOBAL_ROUTE_TCL = $(IWASHI_ROOT)/flow/repair_bound.tcl
export SKIP_LAST_GASP = 1
export REMOVE_ABC_BUFFERS = 1

# Leave out the flow's metric reports, which flow/report.py does not read
export SKIP_REPORT_METRICS = 1

# Buffer the ports with buf_4. Left to itself, port buffering chose the delay buffer clkdlybuf4s15_1, which
# took 0.45 ns on the block's transmit word pins at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
