* Delay trim, behavioural
.subckt trim a code3 code2 code1 code0 vbp vbn y vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model base d_buffer(rise_delay=440p fall_delay=440p)
.model step1 d_buffer(rise_delay=20p fall_delay=20p)
.model step2 d_buffer(rise_delay=40p fall_delay=40p)
.model step4 d_buffer(rise_delay=80p fall_delay=80p)
.model step8 d_buffer(rise_delay=160p fall_delay=160p)
.model pick d_lut(rise_delay=1p fall_delay=1p table_values="01010011")

* sense inputs
cin_a a vss 5f
cin3 code3 vss 2f
cin2 code2 vss 2f
cin1 code1 vss 2f
cin0 code0 vss 2f
rin_vbp vbp vss 100k
rin_vbn vbn vss 100k
ainputs [a code3 code2 code1 code0] [da dcode3 dcode2 dcode1 dcode0] logic_in

* base delay, then binary steps of 20 ps
abase da dbase base
adelay0 dbase dlate0 step1
apick0 [dbase dlate0 dcode0] dtap0 pick
adelay1 dtap0 dlate1 step2
apick1 [dtap0 dlate1 dcode1] dtap1 pick
adelay2 dtap1 dlate2 step4
apick2 [dtap1 dlate2 dcode2] dtap2 pick
adelay3 dtap2 dlate3 step8
apick3 [dtap2 dlate3 dcode3] dtap3 pick

* drive the inverted output through 100 ohm, as the seven transistor stages invert
aoutput [dtap3] [ny] logic_out
by y_open vss v = (1 - v(ny))*v(vdd,vss)
ry y_open y 100
.ends trim
