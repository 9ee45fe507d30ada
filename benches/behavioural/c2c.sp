* CML-to-CMOS, behavioural
.subckt c2c ckp ckn ck ckb vdd vss
.model sign_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model convert d_buffer(rise_delay=60p fall_delay=60p)

* sense the pair
cin_ckp ckp vss 5f
cin_ckn ckn vss 5f
bsign sign vss v = 0.5 + 0.5*tanh(v(ckp,ckn)/1m)
asign [sign] [dsign] sign_in

* convert to CMOS
aconvert dsign dck convert
aoutput [dck] [nck] logic_out
bck ck_open vss v = v(nck)*v(vdd,vss)
rck ck_open ck 100
bckb ckb_open vss v = (1 - v(nck))*v(vdd,vss)
rckb ckb_open ckb 100
.ends c2c
