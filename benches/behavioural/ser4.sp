* 4:1 serialiser, behavioural
.subckt ser4 d3 d2 d1 d0 ld ck ckb q vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model load_or_shift d_lut(rise_delay=1p fall_delay=1p table_values="00011011")
.model load_only d_lut(rise_delay=1p fall_delay=1p table_values="0001")

* sense inputs
cin_d3 d3 vss 2f
cin_d2 d2 vss 2f
cin_d1 d1 vss 2f
cin_d0 d0 vss 2f
cin_ld ld vss 2f
cin_ck ck vss 2f
cin_ckb ckb vss 2f
ainputs [d3 d2 d1 d0 ld ck] [dd3 dd2 dd1 dd0 dld dck] logic_in

* select load or shift, then register
anext3 [dld dd3] dnext3 load_only
anext2 [dld dd2 ds3] dnext2 load_or_shift
anext1 [dld dd1 ds2] dnext1 load_or_shift
anext0 [dld dd0 ds1] dnext0 load_or_shift
as3 dnext3 dck NULL NULL ds3 NULL flop
as2 dnext2 dck NULL NULL ds2 NULL flop
as1 dnext1 dck NULL NULL ds1 NULL flop
as0 dnext0 dck NULL NULL ds0 NULL flop

* drive output through 100 ohm
aoutput [ds0] [nq] logic_out
bq q_open vss v = v(nq)*v(vdd,vss)
rq q_open q 100
.ends ser4
