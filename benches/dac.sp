* Threshold DAC bench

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

* supply
vdda vdda 0 {vdd}

* line at its common mode, 50 ohm a side
vcm linecm 0 {vdd/2}
rsrcp linecm inp 50
rsrcn linecm inn 50

* front end
* The CTLE sets the data's common mode at the slicers, against which the reference pairs are judged.
xbias nb_ctle nb_clkrx vcm_ref vdda 0 bias
xterm inp inn vdda 0 term
xdiv inp inn gp gn ref vdda 0 divider
xctle gp gn ref cal outp outn bst2 bst1 bst0 nb_ctle vdda 0 ctle
vcal calsrc 0 0
rcal calsrc cal 1k
vbst bstsrc 0 {vdd}
rbst2 bstsrc bst2 1k
rbst1 bstsrc bst1 1k
rbst0 bstsrc bst0 1k

* DAC code
* Six pulse sources count through the 64 codes, one code every 100 ns with 1 ns edges, through 1 kohm each. Each
* code is read at the end of its slot, five time constants of the ladder's 20 kohm and 1 pF after its edges.
vcode0 code0src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rcode0 code0src code0 1k
vcode1 code1src 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)
rcode1 code1src code1 1k
vcode2 code2src 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)
rcode2 code2src code2 1k
vcode3 code3src 0 pulse(0 {vdd} 800n 1n 1n 799n 1600n)
rcode3 code3src code3 1k
vcode4 code4src 0 pulse(0 {vdd} 1600n 1n 1n 1599n 3200n)
rcode4 code4src code4 1k
vcode5 code5src 0 pulse(0 {vdd} 3200n 1n 1n 3199n 6400n)
rcode5 code5src code5 1k
xdac code5 code4 code3 code2 code1 code0 vcm_ref vtp vtn vzp vzn vdda 0 dac

* slicer load
* The lane's route and six slicers (circuits/rx/slicer.sp) in precharge load the references, two slicers each on
* +VT, 0 and -VT as in the lane.
xroute outp outn vtp vtn vzp vzn 0 route
vclk clksrc 0 0
rclk clksrc clk 100
vtrimhi trimhisrc 0 {vdd}
rtrimhi trimhisrc trimhi 1k
vtrimlo trimlosrc 0 0
rtrimlo trimlosrc trimlo 1k
xsl_a_p outp outn vtp vtn clk trimhi trimlo trimlo trimlo trimlo sapp sapn vdda 0 slicer
xsl_a_z outp outn vzp vzn clk trimhi trimlo trimlo trimlo trimlo sazp sazn vdda 0 slicer
xsl_a_n outp outn vtn vtp clk trimhi trimlo trimlo trimlo trimlo sanp sann vdda 0 slicer
xsl_b_p outp outn vtp vtn clk trimhi trimlo trimlo trimlo trimlo sbpp sbpn vdda 0 slicer
xsl_b_z outp outn vzp vzn clk trimhi trimlo trimlo trimlo trimlo sbzp sbzn vdda 0 slicer
xsl_b_n outp outn vtn vtp clk trimhi trimlo trimlo trimlo trimlo sbnp sbnn vdda 0 slicer

.control
* count through the codes
tran 1n 6400n 0 5n
let vt_line = v(vtp) - v(vtn)
let cm_line = (v(vtp) + v(vtn))/2 - (v(outp) + v(outn))/2
let vcm_ref_line = 1000*(v(vcm_ref) - (v(outp) + v(outn))/2)
let data_cm_line = (v(outp) + v(outn))/2

* threshold and its common mode against the data's, per code
set monotonic = 1
set cm_error = 0
set step_min = 1e6
set step_max = -1e6
set previous = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let read_at = ($code + 1)*100e-9 - 2e-9
  meas tran vt find vt_line at=$&read_at
  meas tran cm find cm_line at=$&read_at
  let vt_mv = 1000*vt
  let cm_mv = abs(1000*cm)
  set vt_$code = "$&vt_mv"
  if cm_mv > $cm_error
    set cm_error = "$&cm_mv"
  end

  * step from the code below
  if $code > 0
    let step = vt_mv - $previous
    if step <= 0
      set monotonic = 0
    end
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&vt_mv"
end

* figures
let full_scale_mv = $vt_63 - $vt_0
let step_mv = full_scale_mv/63
let step_min_mv = $step_min
let step_max_mv = $step_max
let monotonic = $monotonic
let cm_error_mv = $cm_error
meas tran vcm_ref_error_mv find vcm_ref_line at=98n
meas tran data_cm_v find data_cm_line at=98n
print full_scale_mv
print step_mv
print step_min_mv
print step_max_mv
print monotonic
print cm_error_mv
echo "vt_code0_mv = $vt_0"
echo "vt_code8_mv = $vt_8"
echo "vt_code16_mv = $vt_16"
echo "vt_code24_mv = $vt_24"
echo "vt_code32_mv = $vt_32"
echo "vt_code40_mv = $vt_40"
echo "vt_code48_mv = $vt_48"
echo "vt_code56_mv = $vt_56"
echo "vt_code63_mv = $vt_63"
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
