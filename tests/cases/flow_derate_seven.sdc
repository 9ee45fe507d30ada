###############################################################################
# Created by write_sdc
###############################################################################
current_design iwashi_logic
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_max_delay -ignore_clock_latency\
    -from [get_clocks {clk}]\
    -to [get_clocks {rx_clk125}] 8.0000
set_timing_derate -early 0.9300
set_timing_derate -late 1.0700
