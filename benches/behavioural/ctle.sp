* CTLE, behavioural
.subckt ctle gp gn ref cal outp outn bst2 bst1 bst0 nbias vdd vss
.param r_degen=1k r_load=185 c_top=482f gain=5.76 r_pole=1k c_pole=64f

* gate and control loads
cin_gp gp vss 20f
cin_gn gn vss 20f
cin_ref ref vss 5f
cin_cal cal vss 2f
cin_bst2 bst2 vss 2f
cin_bst1 bst1 vss 2f
cin_bst0 bst0 vss 2f
rin_nbias nbias vss 100k

* input, zeroed while cal ties the gates to ref
bin in vss v = v(gp,gn)*(1 - u(v(cal,vss) - v(vdd,vss)/2))

* zero and degeneration pole, a binary capacitor bank stepping with the boost code
rdegen in zero {r_degen}
cdegen in zero {c_top/8}
cbank2 in bank2 {c_top/2}
cbank1 in bank1 {c_top/4}
cbank0 in bank0 {c_top/8}
bswitch2 bank2 zero i = v(bank2,zero)*(1e-9 + u(v(bst2,vss) - v(vdd,vss)/2))
bswitch1 bank1 zero i = v(bank1,zero)*(1e-9 + u(v(bst1,vss) - v(vdd,vss)/2))
bswitch0 bank0 zero i = v(bank0,zero)*(1e-9 + u(v(bst0,vss) - v(vdd,vss)/2))
rload zero vss {r_load}

* output pole
bgain amp vss v = {gain}*v(zero,vss)
rpole amp pole {r_pole}
cpole pole vss {c_pole}

* outputs about the load common mode
boutp outp vss v = v(vdd,vss) - 0.4 + v(pole,vss)/2
boutn outn vss v = v(vdd,vss) - 0.4 - v(pole,vss)/2
.ends ctle
