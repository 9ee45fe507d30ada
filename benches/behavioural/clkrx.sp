* Clock receiver, behavioural
.subckt clkrx inp inn ckp ckn nbias vdd vss

* termination and pad loads
rterm inp inn 100
rin_nbias nbias vss 100k

* one limiting stage with a 20 ps pole
blimit limit vss v = 0.2*tanh(v(inp,inn)/0.1)
rpole limit pole 1k
cpole pole vss 20f
bckp ckp vss v = v(vdd,vss) - 0.4 + v(pole,vss)
bckn ckn vss v = v(vdd,vss) - 0.4 - v(pole,vss)
.ends clkrx
