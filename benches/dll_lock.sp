* DLL lock bench

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/clock/dll.sp
.include ../circuits/clock/trim.sp
.include ../circuits/clock/clkbuf.sp

* Device bypass stays off, because the deck holds regenerating latches.
.options bypass=0

* supply
vddck vddck 0 {vdd}

* forwarded clock after the converter
* 1 GHz CMOS pair with 30 ps edges through 100 ohm, rising ck edges at 0.5 ns + k * 1 ns
vck cksrc 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
rck cksrc ck 100
rckb ckbsrc ckb 100

* reset
* A 0.2 ns pulse clears the detector and lock flops and lifts the preset loop capacitor by about 20 mV, as the
* lane's reset does.
vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)

* delay-locked bias and the stages it biases
xdll ck ckb rst vbp vbn lock vddck 0 dll
xtrim ck 0 0 0 0 vbp vbn cktrim vddck 0 trim
xclkbuf cktrim clk clkb vddck 0 clkbuf
cwcktrim cktrim 0 5f

* slicer row estimate
* Three slicer clock inputs (about 17 fF each with their wiring), the RX divider, two demuxes and 30 fF of route.
cslclk clk 0 100f
cslclkb clkb 0 100f

* loop capacitor preset
* The loop capacitor starts at the line's open-loop lock point, which benches/dll_preset.py bisects at the same
* corner and writes here.
.param vstart = 0
.ic v(xdll.vctl) = {vstart}

.tran 20p 60n

.control
run
let half = v(vddck)[0] / 2

* lock flag and loop voltage over the last 20 ns
* The bang-bang loop dithers a few mV about its lock, so the drift is the change of the loop voltage's mean from
* the first to the second 10 ns.
let lock_at = -1
meas tran lock_at when v(lock) = half rise=1
meas tran lock_end_v find v(lock) at=60n
meas tran vctl_final_v avg v(xdll.vctl) from=40n to=60n
meas tran vctl_first_v avg v(xdll.vctl) from=40n to=50n
meas tran vctl_last_v avg v(xdll.vctl) from=50n to=60n
meas tran vctl_min_v min v(xdll.vctl) from=40n to=60n
meas tran vctl_max_v max v(xdll.vctl) from=40n to=60n
meas tran ckb_edge when v(ckb) = half rise=55
meas tran rep_edge when v(xdll.rep) = half rise=1 from=54.6n
let locked = 0
if lock_end_v > half
  let locked = 1
end
let lock_ns = (lock_at - 0.25e-9) * 1e9
let rep_error_ps = (rep_edge - ckb_edge) * 1e12
let vctl_ripple_mv = (vctl_max_v - vctl_min_v) * 1e3
let vctl_drift_mv = (vctl_last_v - vctl_first_v) * 1e3
print locked
print lock_ns
print vctl_final_v
print vctl_drift_mv
print vctl_ripple_mv
print rep_error_ps
.endc

.end
