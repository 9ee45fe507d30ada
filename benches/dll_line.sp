* DLL replica line, open loop

* Circuits under test. The corner header (models, temperature, vdd) is included ahead of this deck by the runner.
.include ../circuits/clock/dll.sp
.include ../circuits/clock/trim.sp
.include ../circuits/clock/clkbuf.sp

* Device bypass stays off, because the deck holds the detector's latch.
.options bypass=0

* supply
vddck vddck 0 {vdd}

* forwarded clock after the converter, as in the lock bench
vck cksrc 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
rck cksrc ck 100
rckb ckbsrc ckb 100

* DLL out of reset, with the stages it biases
vrst rst 0 0
xdll ck ckb rst vbp vbn lock vddck 0 dll
xtrim ck 0 0 0 0 vbp vbn cktrim vddck 0 trim
xclkbuf cktrim clk clkb vddck 0 clkbuf
cwcktrim cktrim 0 5f
cslclk clk 0 100f
cslclkb clkb 0 100f

* loop voltage forced
* The source holds the loop capacitor's node against the pump, so the loop is open. The bisection sets vctl.
.param vctl = 0
vctl xdll.vctl 0 {vctl}

.tran 20p 5n

.control
run
let half = v(vddck)[0] / 2

* detector inputs at the third edge
* Edges are counted from the operating point, where repd is low and refd falls with ckb before its first rise, so
* both inputs' first rises come from the first clock cycle and a line slower than a period is still paired with
* its own clock edge. A line that does not switch three times within the run is slower than any lock point, and
* the measure's preset of -1 stays.
let trep = -1
meas tran trep when v(xdll.repd) = half rise=3
meas tran tref when v(xdll.refd) = half rise=3
meas tran vctl_forced_v avg v(xdll.vctl) from=1n to=5n
print vctl_forced_v
if trep < 0
  echo line_switched = 0
else
  echo line_switched = 1
  let line_error_ps = (trep - tref) * 1e12
  print line_error_ps
end
.endc

.end
