* Serialiser setup and hold margin

.param tset = 150p
.param thold = 150p

* Supplies
vdd vdd 0 {vdd}

* Clock, 1 GHz through 100 ohm
vck sck 0 pulse(0 {vdd} 0.485n 30p 30p 470p 1n)
vckb sckb 0 pulse({vdd} 0 0.485n 30p 30p 470p 1n)
rck sck ck 100
rckb sckb ckb 100

* Reset, first loading edge at 6.5 ns
vrst srst 0 pwl(0 {vdd} 2.725n {vdd} 2.775n 0)
rrst srst rst 1k

* Data, d0 rising tset before the loading edge on one serialiser and falling thold after it on the other
vset sset 0 pwl(0 0 {6.475n - tset} 0 {6.525n - tset} {vdd})
rset sset dset 1k
vhold shold 0 pwl(0 {vdd} {6.475n + thold} {vdd} {6.525n + thold} 0)
rhold shold dhold 1k

* Divider and serialisers
xdiv ck ckb rst ld clk250 clk125 vdd 0 txdiv
xsset 0 0 0 dset ld ck ckb qset vdd 0 ser4
xshold 0 0 0 dhold ld ck ckb qhold vdd 0 ser4

* Next stage, one mux2 on both outputs
xmux qset qhold ck ckb b vdd 0 mux2
cw_b b 0 30f

.include ../circuits/tx/txdiv.sp
.include ../circuits/tx/ser4.sp
.include ../circuits/tx/mux2.sp

.control
set failed = 0
set lo_s = -200e-12
set hi_s = 300e-12
set lo_h = -200e-12
set hi_h = 300e-12

* Bisect both windows together
* Loop state is held in shell variables, because every run starts a new plot.
repeat 8
  let ms = ($lo_s + $hi_s)/2
  let mh = ($lo_h + $hi_h)/2
  set msv = "$&ms"
  set mhv = "$&mh"
  alterparam tset = $msv
  alterparam thold = $mhv
  reset
  tran 2p 7.2n
  let vh = 0.5*v(vdd)[0]
  let qs = -10
  let qh = -10
  meas tran qs find v(qset) at=7.1n
  meas tran qh find v(qhold) at=7.1n
  if (qs lt -5) or (qh lt -5)
    echo "error: serialiser output not measured"
    set failed = 1
  end
  if qs gt vh
    set hi_s = $msv
  else
    set lo_s = $msv
  end
  if qh gt vh
    set hi_h = $mhv
  else
    set lo_h = $mhv
  end
  echo "step: setup $msv pass $&qs, hold $mhv pass $&qh"
  destroy all
end

* Print margins against the 300 ps window
* A bound left at 300 ps means no passing point was found, so the margin is reported as zero or less.
let setup = $hi_s
let hold = $hi_h
let msetup = 1e12*(300e-12 - setup)
let mhold = 1e12*(300e-12 - hold)
let setup = 1e12*setup
let hold = 1e12*hold
if $failed
  echo "error: margin search incomplete"
else
  echo "setup_needed_ps = $&setup"
  echo "hold_needed_ps = $&hold"
  echo "setup_margin_ps = $&msetup"
  echo "hold_margin_ps = $&mhold"
end
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
