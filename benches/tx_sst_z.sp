* SST output impedance and open-circuit levels

* Supplies
vdd vdd 0 {vdd}
vb1 b1 0 0
vb0 b0 0 0

* Driver with both outputs forced near mid-rail
xsst b1 b0 b1b b0b txp txn vdd 0 sst
vfp txp 0 {vdd/2}
vfn txn 0 {vdd/2}

* Unloaded driver for the open-circuit levels
xopen b1 b0 ob1b ob0b otxp otxn vdd 0 sst

.include ../circuits/tx/sst.sp

.control
op
let vd = v(vdd)
set vdv = "$&vd"
set zlo = 1e9
set zhi = 0

* Step through the four codes
foreach code 0 1 2 3
  let bb1 = floor($code/2)
  let bb0 = $code - 2*bb1
  alter vb1 dc = bb1*$vdv
  alter vb0 dc = bb0*$vdv
  alter vfp dc = $vdv/2 - 0.01
  alter vfn dc = $vdv/2 - 0.01
  op
  let ip = i(vfp)
  let in = i(vfn)
  let voc = v(otxp)/$vdv
  set ipv = "$&ip"
  set inv = "$&in"
  set vocv = "$&voc"
  alter vfp dc = $vdv/2 + 0.01
  alter vfn dc = $vdv/2 + 0.01
  op
  let zp = 0.02/($ipv - i(vfp))
  let zn = 0.02/($inv - i(vfn))
  echo "voc$code = $vocv"
  echo "zp_ohm_code$code = $&zp"
  echo "zn_ohm_code$code = $&zn"
  let zlov = min($zlo, min(zp, zn))
  let zhiv = max($zhi, max(zp, zn))
  set zlo = "$&zlov"
  set zhi = "$&zhiv"
end

* Print extremes
echo "zout_min_ohm = $zlo"
echo "zout_max_ohm = $zhi"
* report the simulator's CPU time and peak memory
shell python3 $ROOT/benches/ngspice_usage.py
.endc

.end
