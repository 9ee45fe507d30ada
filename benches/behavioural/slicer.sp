* Slicer, behavioural
.subckt slicer inp inn refp refn clk trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sign_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=1 t_rise=30p t_fall=30p)
.model decide d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=1p fall_delay=1p)
.model resolve d_buffer(rise_delay=100p fall_delay=100p)
.model keep_p d_lut(rise_delay=1p fall_delay=1p table_values="1011")
.model keep_n d_lut(rise_delay=1p fall_delay=1p table_values="1110")

* input and trim loads
cin_inp inp vss 5f
cin_inn inn vss 5f
cin_refp refp vss 5f
cin_refn refn vss 5f
cin_clk clk vss 5f
cin_trim4 trim4 vss 2f
cin_trim3 trim3 vss 2f
cin_trim2 trim2 vss 2f
cin_trim1 trim1 vss 2f
cin_trim0 trim0 vss 2f

* compare, with 2.6 mV a trim step about code 16
btrim trim vss v = 2.6m*(16*u(v(trim4,vss) - v(vdd,vss)/2) + 8*u(v(trim3,vss) - v(vdd,vss)/2) + 4*u(v(trim2,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + u(v(trim0,vss) - v(vdd,vss)/2) - 16)
bsign sign vss v = 0.5 + 0.5*tanh((v(inp,inn) - v(refp,refn) + v(trim,vss))/1m)
asign [sign] [dsign] sign_in
aclk [clk] [dclk] logic_in

* decide on clk rising, precharge both outputs while clk is low
adecide dsign dclk NULL NULL ddecision NULL decide
aresolve dclk dclk_late resolve
akeep_p [dclk_late ddecision] doutp keep_p
akeep_n [dclk_late ddecision] doutn keep_n

* drive outputs through 100 ohm
aoutputs [doutp doutn] [noutp noutn] logic_out
boutp outp_open vss v = v(noutp)*v(vdd,vss)
routp outp_open outp 100
boutn outn_open vss v = v(noutn)*v(vdd,vss)
routn outn_open outn 100
.ends slicer
