* TX half-rate mux, behavioural
.subckt mux2 even odd ck ckb q vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model select d_lut(rise_delay=10p fall_delay=10p table_values="01010011")
.model late d_buffer(rise_delay=15p fall_delay=15p)

* sense inputs
cin_even even vss 2f
cin_odd odd vss 2f
cin_ck ck vss 2f
cin_ckb ckb vss 2f
ainputs [even odd ck ckb] [deven dodd dck dckb] logic_in

* retime even on ck rising and odd a half cycle later
aeven deven dck NULL NULL dheld_even NULL flop
aodd_early dodd dck NULL NULL dodd_early NULL flop
aodd dodd_early dckb NULL NULL dheld_odd NULL flop

* show even while ck is high
* The select is delayed past the flops so that the mux never shows a stale bit.
alate dck dck_late late
aselect [dheld_odd dheld_even dck_late] dq select

* drive output through 100 ohm
aoutput [dq] [nq] logic_out
bq q_open vss v = v(nq)*v(vdd,vss)
rq q_open q 100
.ends mux2
