* Clock path lock run

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/pad/pad.sp
.include ../channel/trace12mm.sp
.include ../circuits/tx/clkdrv.sp
.include ../circuits/tx/txdiv.sp
.include ../circuits/bias/bias.sp
.include ../circuits/clock/clkrx.sp
.include ../circuits/clock/c2c.sp
.include ../circuits/clock/dll.sp
.include ../circuits/clock/deskew.sp
.include ../circuits/clock/trim.sp
.include ../circuits/clock/quarter.sp
.include ../circuits/clock/clkbuf.sp
.include ../circuits/clock/dcc.sp

* supplies
vddck vddck 0 {vdd}
vddrx vddrx 0 {vdd}

* transmit clock
* 1 GHz CMOS pair with 30 ps edges through 100 ohm, as the lane's transmit clock
vck cksrc 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
rck cksrc ck 100
rckb ckbsrc ckb 100

* clock lane
xclkdrv ck ckb clkdrv_p clkdrv_n vddck 0 clkdrv
xpad_ctxp ctxp clkdrv_p vddck 0 pad
xpad_ctxn ctxn clkdrv_n vddck 0 pad
xchan_clk ctxp ctxn crxp crxn trace12mm
xpad_crxp crxp crxp_core vddck 0 pad
xpad_crxn crxn crxn_core vddck 0 pad
xbias nb_ctle nb_clkrx vcm_ref vddrx 0 bias

* forwarded-clock path, as in the lane
xclkrx crxp_core crxn_core ckp ckn nb_clkrx vddck 0 clkrx
xc2c ckp ckn ckc ckcb vddck 0 c2c
xdll ckc ckcb rst vbp vbn dll_lock vddck 0 dll
xdeskew ckc fbc rst cky ckrep ckrepb attp attn deskew_lock deskew_rail vddck 0 deskew
xtrim cky vddck 0 0 0 vbp vbn cktrim vddck 0 trim
xquarter cktrim vbp vbn ckq vddck 0 quarter
xclkbuf ckq fall clk clkb vddck 0 clkbuf
xdcc clk clkb fall vddck 0 dcc
xrxdiv125 ckc ckcb rst rx_load rx_clk250 clk125_rx vddck 0 txdiv
cwckp ckp 0 5f
cwckn ckn 0 5f
cwckc ckc 0 10f
cwckcb ckcb 0 10f
cwcky cky 0 5f
cwcktrim cktrim 0 5f
cwckq ckq 0 5f
cwrx_load rx_load 0 2f
cwrx_clk250 rx_clk250 0 2f
cwclk125_rx clk125_rx 0 10f

* slicer row estimate
* Three slicer clock inputs (about 17 fF each with their wiring), the RX divider, two demuxes and 30 fF of route.
cslclk clk 0 100f
cslclkb clkb 0 100f

* deskew replicas, as in the lane
xclkbuf_rep cky fall ckrep ckrepb vddck 0 clkbuf
xclkrx_rep attp attn ckp_rep ckn_rep nb_clkrx vddck 0 clkrx
xc2c_rep ckp_rep ckn_rep fbc fbcb vddck 0 c2c
cwckp_rep ckp_rep 0 5f
cwckn_rep ckn_rep 0 5f
cwfbc fbc 0 10f
cwfbcb fbcb 0 10f

* loops held out of reset, loop capacitors preset near lock
* The slow corners share vdd, so an nfet diode at 300 uA (0.92 V at ss_hot, 0.96 V at ss_cold) tells them apart.
* The presets are near each corner's settled voltages, as in benches/clock.sp, and the DCC's filters start at
* their means. The lane takes what this run settles to.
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
tran 10p 24n
let half = v(vddck)[0] / 2

* settled loop voltages over the last 8 ns
meas tran dll_vctl_v avg v(xdll.vctl) from=16n to=24n
meas tran deskew_vctl_v avg v(xdeskew.vctl) from=16n to=24n
meas tran dcc_fall_v avg v(fall) from=16n to=24n
meas tran dcc_clk_mean_v avg v(xdcc.mp) from=16n to=24n
meas tran dcc_clkb_mean_v avg v(xdcc.mn) from=16n to=24n
meas tran deskew_lock_v avg v(deskew_lock) from=22n to=24n
meas tran dll_lock_v avg v(dll_lock) from=22n to=24n
meas tran deskew_rail_v avg v(deskew_rail) from=22n to=24n
let deskew_locked = 0
if deskew_lock_v > half
  let deskew_locked = 1
end
let dll_locked = 0
if dll_lock_v > half
  let dll_locked = 1
end
let deskew_rail = 0
if deskew_rail_v > half
  let deskew_rail = 1
end
print dll_vctl_v
print deskew_vctl_v
print dcc_fall_v
print dcc_clk_mean_v
print dcc_clkb_mean_v
print dll_locked
print deskew_locked
print deskew_rail
.endc

.end
