* Quarter-period stage, behavioural
.subckt quarter a vbp vbn y vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model quarter_delay d_buffer(rise_delay=300p fall_delay=300p)

* sense inputs
cin_a a vss 5f
rin_vbp vbp vss 100k
rin_vbn vbn vss 100k
ainputs [a] [da] logic_in

* fixed delay, a quarter period plus the attenuator's and the CTLE's delay
adelay da dy quarter_delay
aoutput [dy] [ny] logic_out
by y_open vss v = v(ny)*v(vdd,vss)
ry y_open y 100
.ends quarter
