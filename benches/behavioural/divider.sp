* Input divider, behavioural
.subckt divider inp inn gp gn ref vdd vss

* halve each pad toward vdd
rtop_p vdd gp 5k
rbottom_p gp inp 5k
ctop_p vdd gp 50f
cbottom_p gp inp 50f
rtop_n vdd gn 5k
rbottom_n gn inn 5k
ctop_n vdd gn 50f
cbottom_n gn inn 50f

* unloaded midpoint
bref refopen vss v = (v(inp,vss) + v(inn,vss))/4 + v(vdd,vss)/2
rref refopen ref 2.5k
.ends divider
