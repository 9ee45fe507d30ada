* Pad and ESD, behavioural
.subckt pad pad core vdd vss
rmetal pad core 1
cpad pad vss 200f
.ends pad
