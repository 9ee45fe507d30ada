* SR latch, behavioural
.subckt srlatch sb rb q qb vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model gate_nand d_nand(rise_delay=15p fall_delay=15p)

* sense inputs
cin_sb sb vss 3f
cin_rb rb vss 3f
ainputs [sb rb] [dsb drb] logic_in

* cross-coupled nand
aset [dsb dqb] dq gate_nand
areset [drb dq] dqb gate_nand

* drive outputs through 100 ohm
aoutputs [dq dqb] [nq nqb] logic_out
bq q_open vss v = v(nq)*v(vdd,vss)
rq q_open q 100
bqb qb_open vss v = v(nqb)*v(vdd,vss)
rqb qb_open qb 100
.ends srlatch
