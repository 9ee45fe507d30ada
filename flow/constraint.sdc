# Lane logic timing constraints
set lanes 8

# Create the clocks
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name tx_clk250 -period 4.0 [get_ports tx_clk250]
create_clock -name rx_clk125 -period 8.0 [get_ports rx_clk125]
set word_clocks {}
for {set l 0} {$l < $lanes} {incr l} {
  create_clock -name rx_clk250_$l -period 4.0 [get_ports "rx_clk250\[$l\]"]
  lappend word_clocks rx_clk250_$l
}
set_clock_uncertainty 0.1 [all_clocks]

# Derate every cell and net delay for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bound the crossings instead of cutting them.
# clk and tx_clk250 share a source and stay timed together. Every other pair of domains meets only at
# synchronisers and at the FIFO, whose Gray write pointer and words must each arrive within one period of the
# launching word clock, so the delay is bounded with the clock latencies ignored and hold is not checked.
proc bound_crossing {from to delay} {
  set_max_delay $delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
foreach word_clock $word_clocks {
  bound_crossing $word_clock rx_clk125 4.0
  bound_crossing clk $word_clock 4.0
}
bound_crossing clk rx_clk125 8.0
bound_crossing rx_clk125 clk 8.0

# Bound the asynchronous inputs, each of which reaches only a two-flip-flop synchroniser, by one logic clock
# period, and check no hold on them
set async_inputs [get_ports {rst dll_lock deskew_lock deskew_rail}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 8.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Drive and load the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Time the word pins against the transistor blocks' word clocks.
# The demuxes launch rx_word and the serialisers and delay trims take tx_word and delay within 1 ns of the edge.
for {set l 0} {$l < $lanes} {incr l} {
  set rx_word {}
  for {set b 0} {$b < 16} {incr b} {
    lappend rx_word [get_ports "rx_word\[[expr {16 * $l + $b}]\]"]
  }
  set_input_delay -max 1.0 -clock rx_clk250_$l $rx_word
  set_input_delay -min 0.2 -clock rx_clk250_$l $rx_word
  set delay_code {}
  for {set b 0} {$b < 4} {incr b} {
    lappend delay_code [get_ports "delay\[[expr {4 * $l + $b}]\]"]
  }
  set_output_delay -max 1.0 -clock rx_clk250_$l $delay_code
  set_output_delay -min 0.0 -clock rx_clk250_$l $delay_code
}
set_output_delay -max 1.0 -clock tx_clk250 [get_ports tx_word*]
set_output_delay -min 0.0 -clock tx_clk250 [get_ports tx_word*]

# Time the register, user-word and code pins at a fifth of the logic clock
set clk_ports [get_ports {reg_addr* reg_wdata* reg_write tx_data*}]
set_input_delay -max 1.6 -clock clk $clk_ports
set_input_delay -min 0.2 -clock clk $clk_ports
set clk_outputs [get_ports {reg_rdata* bst* vt* trim* cal* sel* train_done lane_ok* lane_flag*}]
set_output_delay -max 1.6 -clock clk $clk_outputs
set_output_delay -min 0.0 -clock clk $clk_outputs
set rx_outputs [get_ports {rx_data* rx_valid*}]
set_output_delay -max 1.6 -clock rx_clk125 $rx_outputs
set_output_delay -min 0.0 -clock rx_clk125 $rx_outputs
