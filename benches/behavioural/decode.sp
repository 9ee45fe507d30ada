* Decode, behavioural
.subckt decode t2 t1 t0 cal b1 b0 vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model table_b1 d_lut(rise_delay=30p fall_delay=30p table_values="0011001101010101")
.model table_b0 d_lut(rise_delay=30p fall_delay=30p table_values="0101110100001111")

* sense inputs
cin_t2 t2 vss 3f
cin_t1 t1 vss 3f
cin_t0 t0 vss 3f
cin_cal cal vss 3f
ainputs [t2 t1 t0 cal] [dt2 dt1 dt0 dcal] logic_in

* thermometer to binary, or the outer slicers in calibration
ab1 [dt2 dt1 dt0 dcal] db1 table_b1
ab0 [dt2 dt1 dt0 dcal] db0 table_b0

* drive outputs through 100 ohm
aoutputs [db1 db0] [nb1 nb0] logic_out
bb1 b1_open vss v = v(nb1)*v(vdd,vss)
rb1 b1_open b1 100
bb0 b0_open vss v = v(nb0)*v(vdd,vss)
rb0 b0_open b0 100
.ends decode
