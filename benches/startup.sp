* Clock path start-up

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/pad/pad.sp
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

* forwarded clock at the receive pads
* 1 GHz at the pad's 0.44 V differential swing about the line's common mode, with 150 ps edges through 50 ohm
* a side, in place of the driver and the package trace, so that microseconds of start-up stay affordable.
vclkp clkpsrc 0 pulse(0.46 1.34 0.5n 150p 150p 350p 1n)
vclkn clknsrc 0 pulse(1.34 0.46 0.5n 150p 150p 350p 1n)
rclkp clkpsrc crxp 50
rclkn clknsrc crxn 50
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

* reset and discharged loop capacitors
* rst is held high for 20 ns from time zero, the stated reset width, with every loop capacitor and the DCC's
* filters empty.
vrst rstsrc 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rrst rstsrc rst 1k
.ic v(xdll.vctl) = 0 v(xdeskew.vctl) = 0 v(fall) = 0 v(xdcc.mp) = 0 v(xdcc.mn) = 0

* Device bypass stays off, because the slicers and the loops' arbiters regenerate.
.options bypass=0

.control
tran 20p 3u
let half = v(vddck)[0] / 2
let release = 20e-9
let ddcc = abs(v(xdcc.mp) - v(xdcc.mn))
let duty_band = 0.02 * v(vddck)[0]

* lock times from the release of reset
* The DCC counts as settled once the means of clk and clkb stay within 2 % of vdd of each other, which is
* clk within 1 % of 50 % duty.
meas tran vctl_at_release find v(xdll.vctl) at=$&release
meas tran dll_lock_at when v(dll_lock) = half rise=1
meas tran deskew_lock_at when v(deskew_lock) = half rise=1
meas tran dcc_settle_at when ddcc = duty_band cross=last
meas tran deskew_rail_end find v(deskew_rail) at=3u
let dll_lock_us = (dll_lock_at - release) * 1e6
let deskew_lock_us = (deskew_lock_at - release) * 1e6
let deskew_after_dll_us = (deskew_lock_at - dll_lock_at) * 1e6
let dcc_settle_us = (dcc_settle_at - release) * 1e6
print vctl_at_release
print dll_lock_us
print deskew_lock_us
print deskew_after_dll_us
print dcc_settle_us
print deskew_rail_end
.endc

.end
