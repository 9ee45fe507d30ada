* Deskew loop, behavioural
.subckt deskew a fb rst y rep repb attp attn lock rail vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model line_delay d_buffer(rise_delay=200p fall_delay=200p)

* sense inputs
cin_a a vss 5f
cin_fb fb vss 5f
cin_rst rst vss 3f
cin_rep rep vss 5f
cin_repb repb vss 5f
ainputs [a] [da] logic_in

* line held at its mid delay
adelay da dy line_delay
aoutput [dy] [ny] logic_out
by y_open vss v = v(ny)*v(vdd,vss)
ry y_open y 100

* attenuator, rep into the replica receiver at the pad's swing
batt attp_open attn_open v = 0.88*(v(rep,vss)/v(vdd,vss) - 0.5)
ratt_p attp_open attp 50
ratt_n attn_open attn 50
bcm attn_open vss v = v(vdd,vss)/2

* flags, locked and off the rails
block lock vss v = v(vdd,vss)
brail rail vss v = 0
.ends deskew
