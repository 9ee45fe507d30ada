# Lane block timing constraints

# Create the clocks
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name tx_clk250 -period 4.0 [get_ports tx_clk250]
create_clock -name rx_clk125 -period 8.0 [get_ports rx_clk125]
create_clock -name rx_clk250 -period 4.0 [get_ports rx_clk250]
set_clock_uncertainty 0.1 [all_clocks]

# Derate every cell and net delay for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bound the crossings as the top does.
# clk and tx_clk250 share a source and stay timed together. The other domains meet only at synchronisers and
# at the FIFO, whose Gray write pointer and words must each arrive within one period of the launching clock.
proc bound_crossing {from to delay} {
  set_max_delay $delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
bound_crossing rx_clk250 rx_clk125 4.0
bound_crossing clk rx_clk250 4.0
bound_crossing clk rx_clk125 8.0
bound_crossing rx_clk125 clk 8.0

# Bound the asynchronous reset, which reaches the lane's reset synchronisers and the FIFO's clear
set_input_delay 0.0 -clock clk [get_ports rst]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# Drive and load the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Time the word pins with the top's budgets at its ports, each output less what the top takes ahead of and
# after the block. rx_clk250 reaches the block straight from its port, and the top's port buffer took 0.47 ns
# on the delay pins, so they keep 0.5 ns. The top's tx_clk250 port stands in the middle of its bottom edge, and
# its tree is given 0.9 ns to the blocks, with 0.30 ns for the port buffer, so the transmit word keeps 1.2 ns.
# The top's own timing of tx_word checks the split. With 1.5 ns kept, the block missed by 0.178 ns: the
# flip-flop's clock to output took 0.78 ns at dfrtp_1 (1.01 ns at dfrtp_4 with the same load), after 0.51 ns of
# the block's clock tree, which leaves no room for the port buffer.
set_input_delay -max 1.0 -clock rx_clk250 [get_ports rx_word*]
set_input_delay -min 0.2 -clock rx_clk250 [get_ports rx_word*]
set_output_delay -max 1.5 -clock rx_clk250 [get_ports delay*]
set_output_delay -min 0.0 -clock rx_clk250 [get_ports delay*]
set_output_delay -max 2.2 -clock tx_clk250 [get_ports tx_word*]
set_output_delay -min 0.0 -clock tx_clk250 [get_ports tx_word*]

# Give the pins to and from the top's registers and ports half the logic clock period
set clk_inputs [get_ports {clear start abort abort_reason* tick_us vt_start* timeout_* write_* pattern* \
  prbs_word* tx_data*}]
set_input_delay -max 4.0 -clock clk $clk_inputs
set_input_delay -min 0.2 -clock clk $clk_inputs
set clk_outputs [get_ports {bst[*] vt[*] trim[*] cal sel codes_word* trims_word* status_word* window_word* \
  trained flagged done slip}]
set_output_delay -max 4.0 -clock clk $clk_outputs
set_output_delay -min 0.0 -clock clk $clk_outputs
set rx_outputs [get_ports {rx_data* rx_valid}]
set_output_delay -max 4.0 -clock rx_clk125 $rx_outputs
set_output_delay -min 0.0 -clock rx_clk125 $rx_outputs
