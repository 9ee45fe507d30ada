* SST driver, behavioural
.subckt sst b1 b0 b1b b0b txp txn vdd vss

* sense inputs
cin_b1 b1 vss 10f
cin_b0 b0 vss 10f

* complements as test points
bb1b b1b vss v = v(vdd,b1)
bb0b b0b vss v = v(vdd,b0)

* weighted levels behind 50 ohm
bopen_p openp vss v = (2*v(b1,vss) + v(b0,vss))/3
bopen_n openn vss v = v(vdd,vss) - (2*v(b1,vss) + v(b0,vss))/3
rsource_p openp txp 50
rsource_n openn txn 50
.ends sst
