* TX divider, behavioural
.subckt txdiv ck ckb rst ld clk250 clk125 vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model gate_not d_inverter(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_nor d_nor(rise_delay=1p fall_delay=1p)

* sense inputs
cin_ck ck vss 2f
cin_ckb ckb vss 2f
cin_rst rst vss 2f
ainputs [ck ckb rst] [dck dckb drst] logic_in

* count ck rising edges from reset
acount0 dnext0 dck NULL drst dcount0 NULL flop
acount1 dnext1 dck NULL drst dcount1 NULL flop
anext0 dcount0 dnext0 gate_not
anext1 [dcount0 dcount1] dnext1 gate_xor

* load in count 3, so the fourth edge after reset loads
aload [dcount0 dcount1] dload gate_and

* word clocks on ck falling edges
anot1 dcount1 dcount1b gate_not
azero [dcount0 dcount1] dzero gate_nor
aone [dcount0 dcount1b] done gate_and
aword [dzero done] dword gate_or
aclk250 dword dckb NULL drst dclk250 NULL flop
aclk125 dhalf dclk250 NULL drst dclk125 NULL flop
ahalf dclk125 dhalf gate_not

* drive outputs through 100 ohm
aoutputs [dload dclk250 dclk125] [nld nclk250 nclk125] logic_out
bld ld_open vss v = v(nld)*v(vdd,vss)
rld ld_open ld 100
bclk250 clk250_open vss v = v(nclk250)*v(vdd,vss)
rclk250 clk250_open clk250 100
bclk125 clk125_open vss v = v(nclk125)*v(vdd,vss)
rclk125 clk125_open clk125 100
.ends txdiv
