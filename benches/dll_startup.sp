* DLL start-up bench

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/clock/dll.sp
.include ../circuits/clock/trim.sp
.include ../circuits/clock/clkbuf.sp

* Device bypass stays off, because the deck holds regenerating latches.
.options bypass=0

* reset width, latch state and run length
* The decision latch has no reset, and with a discharged capacitor the replica makes no edges to set it, so it
* keeps its power-up state. Early (late_start = 0) pumps the capacitor down, late (1) pumps it up from the slow
* side, and the runner covers both.
* The run stops settle_ns after lock rises, or 5 us plus settle_ns after the reset is released without a lock.
.param reset_ns = 160
.param late_start = 0
.param settle_ns = 200
.param release_ns = {reset_ns + 0.05}
.param stop_ns = {release_ns + 5000 + settle_ns}
.csparam reset_ns = {reset_ns}
.csparam late_start = {late_start}
.csparam settle_ns = {settle_ns}
.csparam release_ns = {release_ns}
.csparam stop_ns = {stop_ns}
.csparam half_vdd = {vdd / 2}

* supply
vddck vddck 0 {vdd}

* forwarded clock after the converter
* 1 GHz CMOS pair with 30 ps edges through 100 ohm, rising ck edges at 0.5 ns + k * 1 ns
vck cksrc 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
rck cksrc ck 100
rckb ckbsrc ckb 100

* reset
vrst rst 0 pwl(0 {vdd} {reset_ns * 1n} {vdd} {release_ns * 1n} 0)

* delay-locked bias and the stages it biases
xdll ck ckb rst vbp vbn lock vddck 0 dll
xtrim ck 0 0 0 0 vbp vbn cktrim vddck 0 trim
xclkbuf cktrim clk clkb vddck 0 clkbuf
cwcktrim cktrim 0 5f

* slicer row estimate
* Three slicer clock inputs (about 17 fF each with their wiring), the RX divider, two demuxes and 30 fF of route.
cslclk clk 0 100f
cslclkb clkb 0 100f

* discharged loop capacitor and the latch's power-up state
.ic v(xdll.vctl) = 0
.ic v(xdll.late) = {late_start * vdd} v(xdll.lateb) = {(1 - late_start) * vdd}
.ic v(xdll.setlateb) = {vdd} v(xdll.setearlyb) = {vdd}

.tran 20p {stop_ns * 1n} uic

.control
* run to lock, then settle_ns more
* The lock watch starts at the reset's release, because lock can glitch high before the reset reaches it.
let release = release_ns * 1e-9
let run_end = stop_ns * 1e-9
stop when time > $&release
run
delete all
stop when v(lock) > $&half_vdd
resume
let last = time[length(time) - 1]
if last < run_end - 1e-9
  let settle_end = last + settle_ns * 1e-9
  delete all
  stop when time > $&settle_end
  resume
end
let last = time[length(time) - 1]
let window = last - 10e-9
let edge_from = last - 5.4e-9

* Start every measure at -1e3, because a failed meas keeps the vector's old value.
let lock_at = -1e3
let vctl_final_v = -1e3
let vctl_min_v = -1e3
let vctl_max_v = -1e3
let ckb_edge = -1e3
let rep_edge = -1e3
let ck_edge = -1e3
let r1_edge = -1e3
let r2_edge = -1e3
let r3_edge = -1e3
let r4_edge = -1e3

* lock edge and settled loop
meas tran lock_at when v(lock) = $&half_vdd rise=1 from=$&release
meas tran vctl_final_v avg v(xdll.vctl) from=$&window to=$&last
meas tran vctl_min_v min v(xdll.vctl) from=$&window to=$&last
meas tran vctl_max_v max v(xdll.vctl) from=$&window to=$&last

* replica edge against ckb, as in the lock bench
meas tran ckb_edge when v(ckb) = $&half_vdd rise=1 from=$&edge_from
let rep_from = ckb_edge - 0.4e-9
meas tran rep_edge when v(xdll.rep) = $&half_vdd rise=1 from=$&rep_from

* replica delay, stage by stage
* Each stage's output edge is taken as the first after its input edge, which holds for stage delays under a
* period, so the sum tells a lock at half a period from the false lock at 1.5 periods.
meas tran ck_edge when v(ck) = $&half_vdd rise=1 from=$&edge_from
meas tran r1_edge when v(xdll.r1) = $&half_vdd fall=1 from=$&ck_edge
meas tran r2_edge when v(xdll.r2) = $&half_vdd rise=1 from=$&r1_edge
meas tran r3_edge when v(xdll.r3) = $&half_vdd fall=1 from=$&r2_edge
meas tran r4_edge when v(xdll.rep) = $&half_vdd rise=1 from=$&r3_edge

* print the figures, leaving out any whose measure failed
print reset_ns
print late_start
if lock_at > 0
  let lock_ns = (lock_at - release) * 1e9
  print lock_ns
else
  echo "dll_startup: no lock within the run"
end
if vctl_min_v > -1 & vctl_max_v > -1 & vctl_final_v > -1
  let vctl_ripple_mv = (vctl_max_v - vctl_min_v) * 1e3
  print vctl_final_v
  print vctl_ripple_mv
end
if ckb_edge > 0 & rep_edge > 0
  let rep_error_ps = (rep_edge - ckb_edge) * 1e12
  print rep_error_ps
end
if r4_edge > 0 & r3_edge > 0 & r2_edge > 0 & r1_edge > 0 & ck_edge > 0
  let rep_delay_ps = (r4_edge - ck_edge) * 1e12
  print rep_delay_ps
end
.endc

.end
