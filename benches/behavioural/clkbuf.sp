* Clock buffers, behavioural
.subckt clkbuf a clk clkb vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model buffer d_buffer(rise_delay=55p fall_delay=55p)

* sense inputs
cin_a a vss 5f
ainputs [a] [da] logic_in

* buffer that inverts the trim's output back, clkb the complement at the same edge
abuffer da dclk buffer
aoutput [dclk] [nclk] logic_out
bclk clk_open vss v = (1 - v(nclk))*v(vdd,vss)
rclk clk_open clk 100
bclkb clkb_open vss v = v(nclk)*v(vdd,vss)
rclkb clkb_open clkb 100
.ends clkbuf
