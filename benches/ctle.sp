* CTLE front-end bench

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/bias/bias.sp
.include ../circuits/rx/term.sp
.include ../circuits/rx/divider.sp
.include ../circuits/rx/ctle.sp
.include ../circuits/rx/dac.sp
.include ../circuits/rx/slicer.sp
.include ../circuits/route.sp

* Device bypass stays off, because the deck holds regenerating latches.
.options bypass=0

* supplies
* The front end (termination, divider, CTLE) has its own supply so that its power is read alone.
vddfe vddfe 0 {vdd}
vdda vdda 0 {vdd}

* line source, 50 ohm a side at the line common mode
vcm linecm 0 {vdd/2}
vdiff srcp linecm dc 0 ac 0.5
ecomp srcn linecm srcp linecm -1
rsrcp srcp inp 50
rsrcn srcn inn 50

* output impedance probe, off except in its own AC run
iprobe outn outp dc 0 ac 0

* front end
xbias nb_ctle nb_clkrx vcm_ref vdda 0 bias
xterm inp inn vddfe 0 term
xdiv inp inn gp gn ref vddfe 0 divider
xctle gp gn ref cal outp outn bst2 bst1 bst0 nb_ctle vddfe 0 ctle

* control inputs, CMOS levels through 1 kohm
vcal calsrc 0 0
rcal calsrc cal 1k
vbst2 bst2src 0 {vdd}
rbst2 bst2src bst2 1k
vbst1 bst1src 0 {vdd}
rbst1 bst1src bst1 1k
vbst0 bst0src 0 {vdd}
rbst0 bst0src bst0 1k

* slicer load
* Six slicers (circuits/rx/slicer.sp) and the lane's route load the CTLE. Phase A's three evaluate with clk high and
* phase B's three precharge with clkb low, the state in which the CTLE sees its heaviest load. The DAC sits at code 24
* and feeds their reference pairs as in the lane.
vclk clksrc 0 {vdd}
rclk clksrc clk 100
vclkb clkbsrc 0 0
rclkb clkbsrc clkb 100
vtrimhi trimhisrc 0 {vdd}
rtrimhi trimhisrc trimhi 1k
vtrimlo trimlosrc 0 0
rtrimlo trimlosrc trimlo 1k
rcodehi trimhisrc codehi 1k
rcodelo trimlosrc codelo 1k
rtrimup trimhisrc trimup 1k
xdac codelo codehi codehi codelo codelo codelo vcm_ref vtp vtn vzp vzn vdda 0 dac
xroute outp outn vtp vtn vzp vzn 0 route

* phase A, evaluating
* With clk held high, each latch also has a DC solution at its balance point, where the solver lands. A resistor
* from each output to the rail that its decision drives it to removes that solution, and carries no current once
* the latch has decided. The zero slicer sits one trim step above centre so that its decision with no input is
* defined.
rdecapp sapp 0 1k
rdecapn sapn vdda 1k
rdecazp sazp 0 1k
rdecazn sazn vdda 1k
rdecanp sanp vdda 1k
rdecann sann 0 1k
xsl_a_p outp outn vtp vtn clk trimhi trimlo trimlo trimlo trimlo sapp sapn vdda 0 slicer
xsl_a_z outp outn vzp vzn clk trimhi trimlo trimlo trimlo trimup sazp sazn vdda 0 slicer
xsl_a_n outp outn vtn vtp clk trimhi trimlo trimlo trimlo trimlo sanp sann vdda 0 slicer

* phase B, precharging
xsl_b_p outp outn vtp vtn clkb trimhi trimlo trimlo trimlo trimlo sbpp sbpn vdda 0 slicer
xsl_b_z outp outn vzp vzn clkb trimhi trimlo trimlo trimlo trimlo sbzp sbzn vdda 0 slicer
xsl_b_n outp outn vtn vtp clkb trimhi trimlo trimlo trimlo trimlo sbnp sbnn vdda 0 slicer

.control
set wr_singlescale
set wr_vecnames

* operating point at the line common mode
op
let vsupply = v(vddfe)
let out_cm_v = (v(outp) + v(outn))/2
let power_mw = -i(vddfe)*vsupply*1000
let vcm_ref_v = v(vcm_ref)
let dac_vt_mv = 1000*(v(vtp) - v(vtn))
print out_cm_v
print power_mw
print vcm_ref_v
print dac_vt_mv

* PAM4 levels at the receive pad
* The termination and divider are linear, so one operating point gives the source-to-pad ratio and each level is
* then set exactly. Separate operating points replace a DC sweep because the six precharged slicers make every
* sweep point slow to converge. Results are carried between plots in variables.
alter vdiff dc=0.5
op
let value = (v(inp) - v(inn))/0.5
set pad_ratio = "$&value"
let vset = -0.56/$pad_ratio
alter vdiff dc=$&vset
op
let value = v(outp) - v(outn)
set lvl0 = "$&value"
let value = v(xctle.srcp)
set srcp_low = "$&value"
let value = v(xctle.srcn)
set srcn_low = "$&value"
let vset = -0.19/$pad_ratio
alter vdiff dc=$&vset
op
let value = v(outp) - v(outn)
set lvl1 = "$&value"
let value = v(gp) - v(gn)
set gate0 = "$&value"
let vset = 0.19/$pad_ratio
alter vdiff dc=$&vset
op
let value = v(outp) - v(outn)
set lvl2 = "$&value"
let value = v(gp) - v(gn)
set gate1 = "$&value"
let vset = 0.56/$pad_ratio
alter vdiff dc=$&vset
op
let value = v(outp) - v(outn)
set lvl3 = "$&value"
let value = v(xctle.srcp)
set srcp_high = "$&value"
let value = v(xctle.srcn)
set srcn_high = "$&value"
alter vdiff dc=0

* linearity, gain and tail headroom
* The tails' sources sit on the tail drains, so the source voltage is the tail Vds.
let step_low = $lvl1 - $lvl0
let step_mid = $lvl2 - $lvl1
let step_high = $lvl3 - $lvl2
let step_min = (step_low + step_mid - abs(step_low - step_mid))/2
let step_min = (step_min + step_high - abs(step_min - step_high))/2
let rlm = 3*step_min/($lvl3 - $lvl0)
let dc_gain = ($lvl2 - $lvl1)/($gate1 - $gate0)
let tail_low = ($srcp_low + $srcn_low - abs($srcp_low - $srcn_low))/2
let tail_high = ($srcp_high + $srcn_high - abs($srcp_high - $srcn_high))/2
let tail_vds_mv = 1000*(tail_low + tail_high - abs(tail_low - tail_high))/2
print rlm
print dc_gain
print tail_vds_mv

* top code response
* The zero and poles come from benches/ctle_fit.py, run after this deck on ctle_ac.dat and ctle_zout.dat. It fits
* one pole to the output impedance, and one zero and one pole to the gate-to-output response divided by that
* impedance, which is the Norton transconductance of the pair and its tail network.
ac dec 40 1e6 20e9
let hpad = (v(outp) - v(outn))/(v(inp) - v(inn))
let hdb = db(hpad)
meas ac top_low find hdb at=1e6
meas ac top_1g find hdb at=1e9
let boost_top_db = top_1g - top_low
print boost_top_db
let vg = v(xctle.gatep) - v(xctle.gaten)
let vo = v(outp) - v(outn)
wrdata ctle_ac.dat vg vo
let divdb = db((v(gp) - v(gn))/(v(inp) - v(inn)))
let gatedb = db((v(xctle.gatep) - v(xctle.gaten))/(v(inp) - v(inn)))
meas ac div_low find divdb at=1e6
meas ac div_max max divdb from=1e6 to=3e9
meas ac div_min min divdb from=1e6 to=3e9
let divider_flat_db = (div_max - div_min + abs(div_max + div_min - 2*div_low))/2
print divider_flat_db
meas ac gate_3g find gatedb at=3e9
let gate_droop_3g_db = div_low - gate_3g
print gate_droop_3g_db

* top code output impedance
alter vdiff acmag=0
alter iprobe acmag=1
ac dec 40 1e6 20e9
let zo = v(outp) - v(outn)
wrdata ctle_zout.dat zo
alter vdiff acmag=0.5
alter iprobe acmag=0

* lowest code response
alter vbst2 dc=0
alter vbst1 dc=0
alter vbst0 dc=0
ac dec 40 1e6 20e9
let hpad = (v(outp) - v(outn))/(v(inp) - v(inn))
let hdb = db(hpad)
meas ac low_low find hdb at=1e6
meas ac low_1g find hdb at=1e9
let boost_low_db = low_1g - low_low
print boost_low_db
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
