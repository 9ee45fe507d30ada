* Forwarded-clock path bench

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/pad/pad.sp
.include ../channel/trace12mm.sp
.include ../circuits/tx/mux2.sp
.include ../circuits/tx/sst.sp
.include ../circuits/tx/clkdrv.sp
.include ../circuits/bias/bias.sp
.include ../circuits/rx/term.sp
.include ../circuits/rx/divider.sp
.include ../circuits/rx/ctle.sp
.include ../circuits/rx/slicer.sp
.include ../circuits/clock/clkrx.sp
.include ../circuits/clock/c2c.sp
.include ../circuits/clock/dll.sp
.include ../circuits/clock/deskew.sp
.include ../circuits/clock/trim.sp
.include ../circuits/clock/quarter.sp
.include ../circuits/clock/clkbuf.sp
.include ../circuits/clock/dcc.sp

* supplies
vddtx vddtx 0 {vdd}
vddck vddck 0 {vdd}
vddrx vddrx 0 {vdd}

* transmit clock
* 1 GHz CMOS pair with 30 ps edges through 100 ohm, as the lane's transmit clock
vck cksrc 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
rck cksrc ck 100
rckb ckbsrc ckb 100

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
reven highsrc even 1k
rodd lowsrc odd 1k

* data lane
* Both bits pass a mux2 with even high and odd low, so the SST sends outer symbols that alternate on every
* clock edge and leave edge-aligned with the forwarded clock, which passes the same mux and driver slice.
xmux_m even odd ck ckb tx_b1 vddtx 0 mux2
xmux_l even odd ck ckb tx_b0 vddtx 0 mux2
xsst tx_b1 tx_b0 tx_b1b tx_b0b sst_p sst_n vddtx 0 sst
xpad_dtxp dtxp sst_p vddtx 0 pad
xpad_dtxn dtxn sst_n vddtx 0 pad
xchan_data dtxp dtxn drxp drxn trace12mm
xpad_drxp drxp drxp_core vddrx 0 pad
xpad_drxn drxn drxn_core vddrx 0 pad

* clock lane
xclkdrv ck ckb clkdrv_p clkdrv_n vddck 0 clkdrv
xpad_ctxp ctxp clkdrv_p vddck 0 pad
xpad_ctxn ctxn clkdrv_n vddck 0 pad
xchan_clk ctxp ctxn crxp crxn trace12mm
xpad_crxp crxp crxp_core vddck 0 pad
xpad_crxn crxn crxn_core vddck 0 pad

* data front end
xbias nb_ctle nb_clkrx vcm_ref vddrx 0 bias
xterm drxp_core drxn_core vddrx 0 term
xdivider drxp_core drxn_core gp gn ref vddrx 0 divider
xctle gp gn ref cal outp outn bst2 bst1 bst0 nb_ctle vddrx 0 ctle
cwoutp outp 0 20f
cwoutn outn 0 20f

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

* forwarded-clock path, as in the lane
xclkrx crxp_core crxn_core ckp ckn nb_clkrx vddck 0 clkrx
xc2c ckp ckn ckc ckcb vddck 0 c2c
xdll ckc ckcb rst vbp vbn dll_lock vddck 0 dll
xdeskew ckc fbc rst cky ckrep ckrepb attp attn deskew_lock deskew_rail vddck 0 deskew
xtrim cky highsrc lowsrc lowsrc lowsrc vbp vbn cktrim vddck 0 trim
xquarter cktrim vbp vbn ckq vddck 0 quarter
xclkbuf ckq fall clk clkb vddck 0 clkbuf
xdcc clk clkb fall vddck 0 dcc
cwckp ckp 0 5f
cwckn ckn 0 5f
cwckc ckc 0 10f
cwckcb ckcb 0 10f
crxdivck ckc 0 10f
crxdivckb ckcb 0 10f
cwcky cky 0 5f
cwcktrim cktrim 0 5f
cwckq ckq 0 5f

* deskew replicas, as in the lane
xclkbuf_rep cky fall ckrep ckrepb vddck 0 clkbuf
xclkrx_rep attp attn ckp_rep ckn_rep nb_clkrx vddck 0 clkrx
xc2c_rep ckp_rep ckn_rep fbc fbcb vddck 0 c2c
cwckp_rep ckp_rep 0 5f
cwckn_rep ckn_rep 0 5f
cwfbc fbc 0 10f
cwfbcb fbcb 0 10f

* trims at the other codes
* The lane's trim sits at code 8. Trims at codes 0, 4, 12 and 15 beside it, each with its quarter-period stage
* loaded as the buffers load the lane's, take the same edge from the line, so each code's phase is the code-8
* phase plus the difference of their quarter-period stages' edges. One window then gives every code.
xtrim0 cky lowsrc lowsrc lowsrc lowsrc vbp vbn cktrim0 vddck 0 trim
xtrim4 cky lowsrc highsrc lowsrc lowsrc vbp vbn cktrim4 vddck 0 trim
xtrim12 cky highsrc highsrc lowsrc lowsrc vbp vbn cktrim12 vddck 0 trim
xtrim15 cky highsrc highsrc highsrc highsrc vbp vbn cktrim15 vddck 0 trim
xquarter0 cktrim0 vbp vbn ckq0 vddck 0 quarter
xquarter4 cktrim4 vbp vbn ckq4 vddck 0 quarter
xquarter12 cktrim12 vbp vbn ckq12 vddck 0 quarter
xquarter15 cktrim15 vbp vbn ckq15 vddck 0 quarter
xcload0 ckq0 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ the buffers' input
xcload4 ckq4 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcload0
xcload12 ckq12 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcload0
xcload15 ckq15 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcload0

* loops held out of reset, loop capacitors preset near lock
* The slow corners share vdd, so an nfet diode at 300 uA (0.92 V at ss_hot, 0.96 V at ss_cold) tells them apart.
* The presets are the settled voltages of benches/clock_lock.sp at each corner, and the DCC's filters start at
* their settled means.
vrst rstsrc 0 0
rrst rstsrc rst 1k
vsense sensesup 0 {vdd}
isense sensesup sense 300u
xsense sense sense 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.param vdll = 1.009
.param vdeskew = 0.85
.param vfall = 1.2
.ic v(xdll.vctl) = {vdll} v(xdeskew.vctl) = {vdeskew} v(fall) = {vfall} v(xdcc.mp) = {vdd/2} v(xdcc.mn) = {vdd/2}

* Device bypass stays off, because the slicers and the loops' arbiters regenerate.
.options bypass=0

.control
op
if v(vddck) > 1.85
  alterparam vdll = 0.942
  alterparam vdeskew = 0.8
  alterparam vfall = 1.35
end
if v(vddck) < 1.75
  if v(sense) < 0.94
    alterparam vdll = 1.055
    alterparam vdeskew = 1.0
    alterparam vfall = 1.3
  else
    alterparam vdll = 1.121
    alterparam vdeskew = 0.985
    alterparam vfall = 1.3
  end
end
reset
tran 10p 8n
let half = v(vddck)[0] / 2
let vpadc = v(crxp) - v(crxn)
let vdata = v(outp) - v(outn)

* code-8 edges over three periods
* Each edge is found as the first one after the stage before it, so a delay longer than a period is read whole.
* The first clock edge at the pad, near 3 ns, still meets the stages' start-up and is left out.
let edge_ps = vector(3)
let w = 0
while w < 3
  let tw = 3.4e-9 + 1e-9 * w
  meas tran tpadw when vpadc = 0 rise=1 from=$&tw
  meas tran tckcw when v(ckc) = half rise=1 from=$&tpadw
  meas tran tckyw when v(cky) = half rise=1 from=$&tckcw
  meas tran ttrimw when v(cktrim) = half rise=1 from=$&tckyw
  meas tran tqw when v(ckq) = half rise=1 from=$&ttrimw
  meas tran tclkw when v(clk) = half rise=1 from=$&tqw
  let edge_ps[w] = (tclkw - tpadw) * 1e12
  let w = w + 1
end
let bias_wander_ps = maximum(edge_ps) - minimum(edge_ps)

* code 8 in detail
meas tran tpad when vpadc = 0 rise=1 from=3.4n
meas tran tckc when v(ckc) = half rise=1 from=$&tpad
meas tran tcky when v(cky) = half rise=1 from=$&tckc
meas tran ttrim when v(cktrim) = half rise=1 from=$&tcky
meas tran tq when v(ckq) = half rise=1 from=$&ttrim
meas tran tclk when v(clk) = half rise=1 from=$&tq
meas tran tclkf when v(clk) = half fall=1 from=$&tclk
meas tran tclk2 when v(clk) = half rise=1 from=$&tclkf
meas tran tclkb when v(clkb) = half rise=1 from=$&tclk
meas tran tclkbf when v(clkb) = half fall=1 from=$&tclkb
meas tran tclkb2 when v(clkb) = half rise=1 from=$&tclkbf
meas tran trep when v(ckrep) = half rise=1 from=$&tcky
meas tran tattp when v(attp) = v(attn) rise=1 from=$&trep
meas tran tfb when v(fbc) = half rise=1 from=$&trep
let tfbearly = tfb - 500e-12
meas tran tnext when v(ckc) = half rise=1 from=$&tfbearly

* other codes
meas tran tq0 when v(ckq0) = half rise=1 from=$&tcky
meas tran tq4 when v(ckq4) = half rise=1 from=$&tcky
meas tran tq12 when v(ckq12) = half rise=1 from=$&tcky
meas tran tq15 when v(ckq15) = half rise=1 from=$&tcky

* sampling phases against the eye centre
* The eye centre lies half a UI after the last data crossing at the CTLE output before the sampling edge.
let tlook = tclk - 500e-12
meas tran tcross when vdata = 0 cross=last from=$&tlook to=$&tclk
let tlookb = tclkb - 500e-12
meas tran tcrossb when vdata = 0 cross=last from=$&tlookb to=$&tclkb
let phase_code8_ui = (tclk - tcross - 250e-12) / 500e-12
let phase_b_code8_ui = (tclkb - tcrossb - 250e-12) / 500e-12
let phase_code0_ui = phase_code8_ui + (tq0 - tq) / 500e-12
let phase_code4_ui = phase_code8_ui + (tq4 - tq) / 500e-12
let phase_code12_ui = phase_code8_ui + (tq12 - tq) / 500e-12
let phase_code15_ui = phase_code8_ui + (tq15 - tq) / 500e-12
let trim_span_ps = (tq15 - tq0) * 1e12
let mid_phase_error_ui = abs(phase_code8_ui)
if abs(phase_b_code8_ui) > mid_phase_error_ui
  let mid_phase_error_ui = abs(phase_b_code8_ui)
end

* duty, skew and path delays
let duty_clk_pct = 100 * (tclkf - tclk) / (tclk2 - tclk)
let duty_clkb_pct = 100 * (tclkbf - tclkb) / (tclkb2 - tclkb)
let clkb_skew_ps = (tclkb - tclkf) * 1e12
let untracked_ps = (tckc - tpad) * 1e12
let line_ps = (tcky - tckc) * 1e12
let trim_code8_ps = (ttrim - tcky) * 1e12
let quarter_ps = (tq - ttrim) * 1e12
let buffer_ps = (tclk - tq) * 1e12
let real_edge_ps = (tclk - tpad) * 1e12
let replica_edge_ps = (trep - tpad) * 1e12
let replica_buffer_ps = (trep - tcky) * 1e12
let attenuator_ps = (tattp - trep) * 1e12
let replica_receiver_ps = (tfb - tattp) * 1e12
let deskew_error_ps = (tfb - tnext) * 1e12

* loop state and clock-path power
meas tran dll_vctl_v avg v(xdll.vctl) from=4n to=8n
meas tran deskew_vctl_v avg v(xdeskew.vctl) from=4n to=8n
meas tran dcc_fall_v avg v(fall) from=4n to=8n
meas tran deskew_rail_v avg v(deskew_rail) from=7.5n to=8n
let deskew_rail = 0
if deskew_rail_v > half
  let deskew_rail = 1
end

print trim_span_ps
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
print untracked_ps
print line_ps
print trim_code8_ps
print quarter_ps
print buffer_ps
print real_edge_ps
print replica_edge_ps
print replica_buffer_ps
print attenuator_ps
print replica_receiver_ps
print deskew_error_ps
print deskew_vctl_v
print deskew_rail
print dll_vctl_v
print dcc_fall_v
print bias_wander_ps
.endc

.end
