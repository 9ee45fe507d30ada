* Forwarded-clock driver, behavioural
.subckt clkdrv ck ckb txp txn vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model match_mux d_buffer(rise_delay=25p fall_delay=25p)

* sense inputs
cin_ck ck vss 2f
cin_ckb ckb vss 2f
ainputs [ck] [dck] logic_in

* delay as the data mux
amux dck dq match_mux
aoutput [dq] [nq] logic_out

* one slice behind 50 ohm
bopen_p openp vss v = v(nq)*v(vdd,vss)
bopen_n openn vss v = (1 - v(nq))*v(vdd,vss)
rsource_p openp txp 50
rsource_n openn txn 50
.ends clkdrv
