* Duty-cycle corrector, behavioural
.subckt dcc clk clkb fall vdd vss

* clock loads
cin_clk clk vss 5f
cin_clkb clkb vss 5f

* control held at mid supply
bfall fall_open vss v = v(vdd,vss)/2
rfall fall_open fall 10k
.ends dcc
