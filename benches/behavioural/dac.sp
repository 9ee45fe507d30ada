* Threshold DAC, behavioural
.subckt dac code5 code4 code3 code2 code1 code0 vcm_ref vtp vtn vzp vzn vdd vss

* code loads
cin5 code5 vss 2f
cin4 code4 vss 2f
cin3 code3 vss 2f
cin2 code2 vss 2f
cin1 code1 vss 2f
cin0 code0 vss 2f
rin_vcm vcm_ref vss 100k

* 6.3 mV a step about vcm_ref
bvt vt vss v = 6.3m*(32*u(v(code5,vss) - v(vdd,vss)/2) + 16*u(v(code4,vss) - v(vdd,vss)/2) + 8*u(v(code3,vss) - v(vdd,vss)/2) + 4*u(v(code2,vss) - v(vdd,vss)/2) + 2*u(v(code1,vss) - v(vdd,vss)/2) + u(v(code0,vss) - v(vdd,vss)/2))
bopen_tp opentp vss v = v(vcm_ref,vss) + v(vt,vss)/2
bopen_tn opentn vss v = v(vcm_ref,vss) - v(vt,vss)/2
bopen_z openz vss v = v(vcm_ref,vss)
rtp opentp vtp 500
rtn opentn vtn 500
rzp openz vzp 500
rzn openz vzn 500
.ends dac
