* 1:4 demux, behavioural
.subckt demux4 d ck ck2 ck4 q3 q2 q1 q0 vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model shift d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p)
.model hold d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)

* sense inputs
cin_d d vss 3f
cin_ck ck vss 3f
cin_ck2 ck2 vss 3f
cin_ck4 ck4 vss 3f
ainputs [d ck ck4] [dd dck dck4] logic_in

* shift in on ck, newest at s3
* The shift flops are slower than the ck4 path so that a word is caught before the edge that ends it.
as3 dd dck NULL NULL ds3 NULL shift
as2 ds3 dck NULL NULL ds2 NULL shift
as1 ds2 dck NULL NULL ds1 NULL shift
as0 ds1 dck NULL NULL ds0 NULL shift

* hold the word on ck4 rising, earliest symbol at q0
aq3 ds3 dck4 NULL NULL dq3 NULL hold
aq2 ds2 dck4 NULL NULL dq2 NULL hold
aq1 ds1 dck4 NULL NULL dq1 NULL hold
aq0 ds0 dck4 NULL NULL dq0 NULL hold

* drive outputs through 100 ohm
aoutputs [dq3 dq2 dq1 dq0] [nq3 nq2 nq1 nq0] logic_out
bq3 q3_open vss v = v(nq3)*v(vdd,vss)
rq3 q3_open q3 100
bq2 q2_open vss v = v(nq2)*v(vdd,vss)
rq2 q2_open q2 100
bq1 q1_open vss v = v(nq1)*v(vdd,vss)
rq1 q1_open q1 100
bq0 q0_open vss v = v(nq0)*v(vdd,vss)
rq0 q0_open q0 100
.ends demux4
