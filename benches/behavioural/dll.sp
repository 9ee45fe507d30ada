* Delay-locked bias, behavioural
.subckt dll ck ckb rst vbp vbn lock vdd vss

* clock and reset loads
cin_ck ck vss 5f
cin_ckb ckb vss 5f
cin_rst rst vss 3f

* loop capacitor held at its locked voltage
bhold holdopen vss v = v(vdd,vss)/2
rhold holdopen vctl 10k
cloop vctl vss 2p

* bias taken from the loop voltage, lock always asserted
bvbn vbnopen vss v = v(vctl,vss)
bvbp vbpopen vss v = v(vdd,vss) - v(vctl,vss)
rvbn vbnopen vbn 1k
rvbp vbpopen vbp 1k
block lock vss v = v(vdd,vss)
.ends dll
