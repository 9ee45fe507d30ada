* Termination, behavioural
.subckt term inp inn vdd vss
rterm inp inn 100
.ends term
