* RX divider, behavioural
.subckt rxdiv clk clkb rst ck2 ck4 ck2a ck4a clk250 vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.model gate_not d_inverter(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=0)
.model latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* sense inputs
cin_clk clk vss 5f
cin_clkb clkb vss 5f
cin_rst rst vss 3f
ainputs [clk rst] [dclk drst] logic_in

* release reset through two flops on clk
azero dzero low
async1 dzero dclk drst NULL dsync1 NULL flop
async2 dsync1 dclk drst NULL dsync2 NULL flop

* count clk rising edges
acount0 dnext0 dclk NULL dsync2 dcount0 NULL flop
acount1 dnext1 dclk NULL dsync2 dcount1 NULL flop
anext0 dcount0 dnext0 gate_not
anext1 [dcount0 dcount1] dnext1 gate_xor

* retime the state for phase A through latches open while clk is low
aclkn dclk dclkn gate_not
alatch2 dcount0 dclkn NULL NULL dcount0a NULL latch
alatch4 dcount1 dclkn NULL NULL dcount1a NULL latch

* drive outputs through 100 ohm
aoutputs [dcount0 dcount1 dcount1] [nck2 nck4 nclk250] logic_out
bck2 ck2_open vss v = v(nck2)*v(vdd,vss)
rck2 ck2_open ck2 100
bck4 ck4_open vss v = v(nck4)*v(vdd,vss)
rck4 ck4_open ck4 100
bclk250 clk250_open vss v = v(nclk250)*v(vdd,vss)
rclk250 clk250_open clk250 100
aoutputsa [dcount0a dcount1a] [nck2a nck4a] logic_out
bck2a ck2a_open vss v = v(nck2a)*v(vdd,vss)
rck2a ck2a_open ck2a 100
bck4a ck4a_open vss v = v(nck4a)*v(vdd,vss)
rck4a ck4a_open ck4a 100
.ends rxdiv
