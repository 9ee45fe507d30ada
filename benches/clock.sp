* Forwarded-clock path bench

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/pad/pad.sp
.include ../channel/trace12mm.sp
.include ../circuits/bias/bias.sp
.include ../circuits/rx/term.sp
.include ../circuits/rx/divider.sp
.include ../circuits/rx/ctle.sp
.include ../circuits/rx/slicer.sp
.include ../circuits/clock/clkrx.sp
.include ../circuits/clock/c2c.sp
.include ../circuits/clock/dll.sp
.include ../circuits/clock/trim.sp
.include ../circuits/clock/clkbuf.sp

* Device bypass stays off, because the deck holds regenerating latches.
.options bypass=0

* supplies
vddck vddck 0 {vdd}
vddrx vddrx 0 {vdd}

* transmit side
* Both lanes carry the same 1 GHz square wave, 0 to vdd a side with 30 ps edges through 50 ohm, which is the
* forwarded clock on the clock lane and alternating outer symbols on the data lane, so the two leave edge-aligned.
vclkp clkpsrc 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vclkn clknsrc 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
rclkp clkpsrc ctxp 50
rclkn clknsrc ctxn 50
vdatp datpsrc 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vdatn datnsrc 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
rdatp datpsrc dtxp 50
rdatn datnsrc dtxn 50

* pads and package traces
xpad_ctxp ctxp ctxp_core vddck 0 pad
xpad_ctxn ctxn ctxn_core vddck 0 pad
xpad_dtxp dtxp dtxp_core vddrx 0 pad
xpad_dtxn dtxn dtxn_core vddrx 0 pad
xchan_clk ctxp ctxn crxp crxn trace12mm
xchan_data dtxp dtxn drxp drxn trace12mm
xpad_crxp crxp crxp_core vddck 0 pad
xpad_crxn crxn crxn_core vddck 0 pad
xpad_drxp drxp drxp_core vddrx 0 pad
xpad_drxn drxn drxn_core vddrx 0 pad

* data front end
xbias nb_ctle nb_clkrx vcm_ref vddrx 0 bias
xterm drxp_core drxn_core vddrx 0 term
xdivider drxp_core drxn_core gp gn ref vddrx 0 divider
xctle gp gn ref cal outp outn bst2 bst1 bst0 nb_ctle vddrx 0 ctle
cwoutp outp 0 20f
cwoutn outn 0 20f

* control inputs, CMOS levels through 1 kohm
* The CTLE sits at boost code 4, the middle of the eye search, and the slicers at trim code 16 (mid).
vlow lowsrc 0 0
vhigh highsrc 0 {vdd}
rcal lowsrc cal 1k
rbst2 highsrc bst2 1k
rbst1 lowsrc bst1 1k
rbst0 lowsrc bst0 1k
rtrimhi highsrc trimhi 1k
rtrimlo lowsrc trimlo 1k

* forwarded-clock path
xclkrx crxp_core crxn_core ckp ckn nb_clkrx vddck 0 clkrx
xc2c ckp ckn ckc ckcb vddck 0 c2c
xdll ckc ckcb rst vbp vbn lock vddck 0 dll
xtrim ckc code3 code2 code1 code0 vbp vbn cktrim vddck 0 trim
xclkbuf cktrim clk clkb vddck 0 clkbuf
cwckp ckp 0 5f
cwckn ckn 0 5f
cwckc ckc 0 10f
cwckcb ckcb 0 10f
cwcktrim cktrim 0 5f

* DLL held out of reset
* The loop starts at its lock voltage, which the runner bisects at the same corner (benches/dll_preset.py) and
* writes as an .ic line on xdll.vctl.
vrst rstsrc 0 0
rrst rstsrc rst 1k

* slicers, three on each clock phase, zero threshold
xsl_a_p outp outn vcm_ref vcm_ref clk trimhi trimlo trimlo trimlo trimlo sapp sapn vddrx 0 slicer
xsl_a_z outp outn vcm_ref vcm_ref clk trimhi trimlo trimlo trimlo trimlo sazp sazn vddrx 0 slicer
xsl_a_n outp outn vcm_ref vcm_ref clk trimhi trimlo trimlo trimlo trimlo sanp sann vddrx 0 slicer
xsl_b_p outp outn vcm_ref vcm_ref clkb trimhi trimlo trimlo trimlo trimlo sbpp sbpn vddrx 0 slicer
xsl_b_z outp outn vcm_ref vcm_ref clkb trimhi trimlo trimlo trimlo trimlo sbzp sbzn vddrx 0 slicer
xsl_b_n outp outn vcm_ref vcm_ref clkb trimhi trimlo trimlo trimlo trimlo sbnp sbnn vddrx 0 slicer

* divider, demux and route estimate
* RX divider and two demux clock inputs (about 20 fF) and the lane's 30 fF of route, on each phase.
cwclk clk 0 50f
cwclkb clkb 0 50f

* trim code walk
* The converter's coupling capacitors take about 10 ns to settle from the operating point, and the clock path's
* delay settles with them, so code 0 is held until 18.59 ns. Each later code is held for 10 ns. A code change
* kicks the edges that are inside the path when it comes, and the buffers take up to three periods to settle,
* so each code is read over six edges that enter the path from the third period after its change and leave it
* before the next change, averaged over the DLL's dither. The walk is 0, 4, 8, 12 and 15, and the k-th code
* after code 0 is set 40 ps before the edge that crosses the pad at 8.64 + 10k ns.
vcode3 code3src 0 pwl(0 0 28.59n 0 28.62n {vdd})
vcode2 code2src 0 pwl(0 0 18.59n 0 18.62n {vdd} 28.59n {vdd} 28.62n 0 38.59n 0 38.62n {vdd})
vcode1 code1src 0 pwl(0 0 48.59n 0 48.62n {vdd})
vcode0 code0src 0 pwl(0 0 48.59n 0 48.62n {vdd})
rcode3 code3src code3 1k
rcode2 code2src code2 1k
rcode1 code1src code1 1k
rcode0 code0src code0 1k

.control
tran 20p 59n
let half = v(vddck)[0] / 2
let vpadc = v(crxp) - v(crxn)
let vpadd = v(drxp) - v(drxn)
let vdata = v(outp) - v(outn)

* clock path delay at codes 0, 4, 8, 12 and 15
* Edge n of the k-th code of the walk is the first pad crossing after 11.4 + 10k + n ns, and leaves the path
* before the next change while the delay is under 1.9 ns, so a longer delay voids the run. Each clock edge is
* found as the first one after the stage before it, and through the trim's third stage, so that a delay longer
* than a period is read whole. The trim inverts, so its third stage and its output fall on the edge that clk
* rises with. spread_ps is the widest range of the six edges of any code.
let delay_ps = vector(5)
let spread_ps = 0
let k = 0
while k < 5
  let total = 0
  let lowest = 1e6
  let highest = -1e6
  let n = 0
  while n < 6
    let tw = (11.4 + 10 * k + n) * 1e-9
    meas tran tpad when vpadc = 0 rise=1 from=$&tw
    meas tran tck when v(ckc) = half rise=1 from=$&tpad
    meas tran tinner when v(xtrim.d3) = half fall=1 from=$&tck
    meas tran ttrim when v(cktrim) = half fall=1 from=$&tinner
    meas tran tclk when v(clk) = half rise=1 from=$&ttrim
    let edge_ps = (tclk - tpad) * 1e12
    if edge_ps > 1900
      echo error: a clock edge is still inside the path at the next code change, so the walk's reads are void
    end
    let total = total + edge_ps
    if edge_ps < lowest
      let lowest = edge_ps
    end
    if edge_ps > highest
      let highest = edge_ps
    end
    let n = n + 1
  end
  let delay_ps[k] = total / 6
  if highest - lowest > spread_ps
    let spread_ps = highest - lowest
  end
  let k = k + 1
end
let trim_span_ps = delay_ps[4] - delay_ps[0]
let mid_delay_ps = delay_ps[2]
let code0_delay_ps = delay_ps[0]
let code15_delay_ps = delay_ps[4]

* untracked delay, duty and clkb at mid code
* Taken on the middle edge of code 8's six, where the path has settled.
meas tran tpadm when vpadc = 0 rise=1 from=33.4n
meas tran tckm when v(ckc) = half rise=1 from=$&tpadm
meas tran tinnerm when v(xtrim.d3) = half fall=1 from=$&tckm
meas tran ttrimm when v(cktrim) = half fall=1 from=$&tinnerm
meas tran tclkm when v(clk) = half rise=1 from=$&ttrimm
meas tran tclkfm when v(clk) = half fall=1 from=$&tclkm
meas tran tclkbm when v(clkb) = half rise=1 from=$&tclkm
meas tran tclk2m when v(clk) = half rise=1 from=$&tclkfm
meas tran tclkbfm when v(clkb) = half fall=1 from=$&tclkbm
meas tran tclkb2m when v(clkb) = half rise=1 from=$&tclkbfm
let untracked_ps = (tckm - tpadm) * 1e12
* clkb_phase_error_ps is how far phase B's sampling edge sits from half a period after phase A's.
let clk_duty_pct = 100 * (tclkfm - tclkm) / (tclk2m - tclkm)
let duty_clk_pct = clk_duty_pct
let duty_clkb_pct = 100 * (tclkbfm - tclkbm) / (tclkb2m - tclkbm)
let clkb_skew_ps = (tclkbm - tclkfm) * 1e12
let clkb_phase_error_ps = (tclkbm - tclkm) * 1e12 - 500

* data path delay and sampling phase
* The eye centre lies half a UI after the data crossing at the CTLE output. The phase offset is taken modulo one
* UI, since both clock phases sample, and is positive when the clock is late. The error is its magnitude.
meas tran tpadd when vpadd = 0 rise=1 from=33.4n
meas tran tdata when vdata = 0 rise=1 from=$&tpadd
* The CTLE output can cross a few ps before the pad (phase lead at 1 GHz), so the delay is folded into one
* period about zero.
let data_next_ps = (tdata - tpadd) * 1e12
let data_delay_ps = data_next_ps - 1000 * floor((data_next_ps + 500) / 1000)
let offset_ui = (mid_delay_ps - data_delay_ps - 250) / 500
let mid_phase_offset_ui = offset_ui - floor(offset_ui + 0.5)

* phase of each code and of clkb against the eye centre
* Phases of the other codes are taken from code 8's by their delay difference, so they are not folded apart.
let phase_code0_ui = mid_phase_offset_ui + (delay_ps[0] - delay_ps[2]) / 500
let phase_code4_ui = mid_phase_offset_ui + (delay_ps[1] - delay_ps[2]) / 500
let phase_code8_ui = mid_phase_offset_ui
let phase_code12_ui = mid_phase_offset_ui + (delay_ps[3] - delay_ps[2]) / 500
let phase_code15_ui = mid_phase_offset_ui + (delay_ps[4] - delay_ps[2]) / 500
let phase_b_code8_ui = mid_phase_offset_ui + clkb_phase_error_ps / 500
let mid_phase_error_ui = abs(phase_code8_ui)
if abs(phase_b_code8_ui) > mid_phase_error_ui
  let mid_phase_error_ui = abs(phase_b_code8_ui)
end

* loop state and clock-path power
meas tran vctl_v avg v(xdll.vctl) from=11n to=58n
meas tran ick avg i(vddck) from=31n to=37n
let clock_power_mw = -ick * v(vddck)[0] * 1e3

print trim_span_ps
print code0_delay_ps
print mid_delay_ps
print code15_delay_ps
print spread_ps
print untracked_ps
print data_delay_ps
print mid_phase_offset_ui
print mid_phase_error_ui
print phase_code0_ui
print phase_code4_ui
print phase_code8_ui
print phase_code12_ui
print phase_code15_ui
print phase_b_code8_ui
print duty_clk_pct
print duty_clkb_pct
print clkb_skew_ps
print clkb_phase_error_ps
print vctl_v
print clock_power_mw
.endc

.end
